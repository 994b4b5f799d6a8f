import klayout.db as db
import pytest

from warden import access, gds, lef, pcells
from warden import template as t
from warden.layout.build import CELL_INFO, GENERATORS


def strip(x, low, high, half_width=105):
    return db.Region(db.Box(x - half_width, low, x + half_width, high))


@pytest.mark.parametrize("name", sorted(GENERATORS))
def test_every_signal_pin_has_two_access_points(name, tmp_path):
    builder = GENERATORS[name][0]()
    path = tmp_path / f"{name}.gds"
    builder.write(path)
    layout, cell = gds.read_cell(path, name, lef.AbstractError)
    pins, obstructions = lef.pins_and_obstructions(layout, cell, set(CELL_INFO[name]["pins"]))
    metal = {pin: by_metal["Metal1"] for pin, by_metal in pins.items()}
    assert access.short_pins(metal, builder.width, obstructions.get("Metal2")) == {}


def test_strip_over_two_tracks_has_two_points():
    x = t.track_x(1)
    low = t.track_y(2) - t.VIA1_SIZE // 2 - t.VIA1_ENDCAP
    high = t.track_y(3) + t.VIA1_SIZE // 2 + t.VIA1_ENDCAP
    assert access.points(strip(x, low, high), 960) == [(x, t.track_y(2)), (x, t.track_y(3))]


def test_strip_one_grid_short_loses_a_point():
    x = t.track_x(1)
    low = t.track_y(2) - t.VIA1_SIZE // 2 - t.VIA1_ENDCAP
    high = t.track_y(3) + t.VIA1_SIZE // 2 + t.VIA1_ENDCAP - t.GRID
    assert access.short_pins({"A": strip(x, low, high)}, 960) == {"A": [(x, t.track_y(2))]}


def test_strip_off_track_has_no_point():
    x = t.track_x(1) + 30
    assert access.points(strip(x, 0, 2000), 960) == []


def test_strip_too_narrow_for_enclosure():
    x = t.track_x(1)
    narrow = t.VIA1_SIZE // 2 + t.VIA1_ENCLOSURE - t.GRID
    assert access.points(strip(x, 500, 700, narrow), 960) == []


def test_no_pins_fails():
    with pytest.raises(ValueError):
        access.short_pins({}, 960)


def test_via1_pad_is_one_access_point():
    builder = pcells.Builder("nokit_via", 2)
    x, y = t.track_x(1), t.track_y(5)
    pcells.via1(builder, x, y)
    assert access.points(builder.region("Metal1"), builder.width) == [(x, y)]
    pad = builder.region("Metal2").bbox()
    assert min(pad.width(), pad.height()) >= t.METAL2_WIDTH
    assert builder.region("Via1").bbox() == db.Box(x - 95, y - 95, x + 95, y + 95)


def test_via1_without_metal1_pad():
    builder = pcells.Builder("nokit_via", 2)
    pcells.via1(builder, t.track_x(0), t.track_y(3), metal1=False)
    assert builder.region("Metal1").is_empty()


@pytest.mark.parametrize("gap, kept", [(t.METAL2_SPACE, 2), (t.METAL2_SPACE - t.GRID, 1)], ids=["at_space", "inside_space"])
def test_metal2_of_the_cell_blocks_a_point_within_its_space(gap, kept):
    x = t.track_x(1)
    low = t.track_y(2) - t.VIA1_SIZE // 2 - t.VIA1_ENDCAP
    high = t.track_y(3) + t.VIA1_SIZE // 2 + t.VIA1_ENDCAP
    # a lane above the upper point, as close as the gap allows to its smaller pad
    bottom = t.track_y(3) + t.VIA1_SIZE // 2 + t.VIA1_ENCLOSURE + gap
    lane = db.Region(db.Box(0, bottom, 960, bottom + t.METAL2_WIDTH))
    assert len(access.points(strip(x, low, high, 145), 960, lane)) == kept


@pytest.mark.parametrize("order", [0, 1], ids=["lane_first", "lane_last"])
def test_short_pins_judges_each_pin_against_the_same_blockage(order):
    x, other = t.track_x(1), t.track_x(3)
    low = t.track_y(2) - t.VIA1_SIZE // 2 - t.VIA1_ENDCAP
    high = t.track_y(3) + t.VIA1_SIZE // 2 + t.VIA1_ENDCAP
    lane = db.Region(db.Box(x - 100, t.track_y(2) - 100, x + 100, t.track_y(3) + 100))
    pins = [("A", strip(x, low, high)), ("B", strip(other, low, high))]
    if order:
        pins.reverse()
    assert access.short_pins(dict(pins), 1920, lane) == {"A": []}
