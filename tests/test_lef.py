import random

import klayout.db as db
import pytest

from warden import lef
from warden import template as t
from warden.layout.build import CELL_INFO

CELLS = sorted(CELL_INFO)


def parse_macro(text):
    """SIZE, SITE, pins with direction, use and rects, and obstruction rects, in nm."""
    macro = {"pins": {}, "obs": {}}
    target = None
    layer = None
    for line in text.splitlines():
        words = line.replace(";", "").split()
        if not words:
            continue
        if words[0] == "SIZE":
            macro["size"] = (words[1], words[3])
        elif words[0] == "SITE":
            macro["site"] = words[1]
        elif words[0] == "PIN":
            target = macro["pins"].setdefault(words[1], {"rects": {}})
        elif words[0] in ("DIRECTION", "USE") and target is not None:
            target[words[0].lower()] = words[1]
        elif words[0] == "OBS":
            target = {"rects": macro["obs"]}
        elif words[0] == "LAYER":
            layer = words[1]
        elif words[0] == "RECT":
            left, bottom, right, top = (round(float(word) * 1000) for word in words[1:5])
            target["rects"].setdefault(layer, db.Region()).insert(db.Box(left, bottom, right, top))
    return macro


def covered(macro, metal):
    region = db.Region()
    for pin in macro["pins"].values():
        region += pin["rects"].get(metal, db.Region())
    region += macro["obs"].get(metal, db.Region())
    return region


@pytest.fixture(scope="module")
def abstracts(gds_dir):
    return {name: parse_macro(lef.cell_text(gds_dir / f"{name}.gds", name)) for name in CELLS}


def refused(directory, name, match, capsys):
    """The variant makes cell_text raise and main return non-zero."""
    with pytest.raises(lef.AbstractError, match=match):
        lef.cell_text(directory / f"{name}.gds", name)
    assert lef.main(["--gds", str(directory), "--out", str(directory / "lef"), name]) != 0
    assert "lef:" in capsys.readouterr().err


def relabel(cell, net, position=None):
    """Drop every label of net and, given a position, put one there."""
    shapes = cell.cell.shapes(cell.index("Metal1.text"))
    for shape in [shape for shape in shapes.each() if shape.is_text() and shape.text.string == net]:
        shapes.erase(shape)
    if position is not None:
        shapes.insert(db.Text(net, db.Trans(*position)))


def pin_centre(cell, net):
    label = next(text for text in cell.texts("Metal1.text") if text.string == net)
    return label.x, label.y


def pin_of(cell, net):
    x, y = pin_centre(cell, net)
    pin = cell.region("Metal1.pin").interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1)))
    assert pin.count() == 1
    return pin


# the abstract of the drawn cells

def test_main_writes_every_cell(gds_dir, tmp_path):
    assert lef.main(["--gds", str(gds_dir), "--out", str(tmp_path)]) == 0
    written = sorted(path.stem for path in tmp_path.glob("*.lef"))
    assert written == sorted(CELLS + [t.SITE_NAME])


def test_inverter_size_and_site(abstracts):
    assert abstracts["INV_X1"]["size"] == ("1.920", "5.040")
    assert abstracts["INV_X1"]["site"] == "WardenSite"


def test_inverter_pin_direction_and_use(abstracts):
    pins = abstracts["INV_X1"]["pins"]
    found = {name: (pin["direction"], pin["use"]) for name, pin in pins.items()}
    assert found == {"A": ("INPUT", "SIGNAL"), "Y": ("OUTPUT", "SIGNAL"),
                     "VDD": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND")}


@pytest.mark.parametrize("name", CELLS)
def test_every_metal1_shape_is_in_pin_or_obs(load, abstracts, name):
    metal = load(name).region("Metal1")
    assert not metal.is_empty()
    assert (metal - covered(abstracts[name], "Metal1")).is_empty()


@pytest.mark.parametrize("name", CELLS)
def test_abstract_covers_no_more_than_metal1(load, abstracts, name):
    assert (covered(abstracts[name], "Metal1") - load(name).region("Metal1")).is_empty()


@pytest.mark.parametrize("name", CELLS)
@pytest.mark.parametrize("net, y", [("VSS", 0), ("VDD", t.ROW_HEIGHT)])
def test_power_pin_holds_full_width_rail(load, abstracts, name, net, y):
    width = load(name).width
    rail = db.Region(db.Box(0, y - t.RAIL_WIDTH // 2, width, y + t.RAIL_WIDTH // 2))
    assert (rail - abstracts[name]["pins"][net]["rects"]["Metal1"]).is_empty()


def test_site_size():
    assert "SIZE 0.480 BY 5.040 ;" in lef.site_text()
    assert f"SITE {t.SITE_NAME}" in lef.site_text()


def test_site_file_written(gds_dir, tmp_path):
    lef.main(["--gds", str(gds_dir), "--out", str(tmp_path), "INV_X1"])
    assert "SIZE 0.480 BY 5.040 ;" in (tmp_path / "WardenSite.lef").read_text()


# refused inputs

def test_grown_pin_shape_refused(load, tmp_path, capsys):
    cell = load("INV_X1")
    cell.replace("Metal1.pin", cell.region("Metal1.pin") + pin_of(cell, "A").sized(100, 0))
    cell.write(tmp_path / "INV_X1.gds")
    refused(tmp_path, "INV_X1", "pin shape of A .* is off its net's Metal1", capsys)


def test_moved_pin_shape_refused(load, tmp_path, capsys):
    cell = load("INV_X1")
    output = pin_of(cell, "Y")
    cell.replace("Metal1.pin", (cell.region("Metal1.pin") - output) + output.moved(0, 200))
    cell.write(tmp_path / "INV_X1.gds")
    refused(tmp_path, "INV_X1", "pin shape of Y .* is off its net's Metal1", capsys)


def test_detached_pin_shape_off_metal_refused(load, tmp_path, capsys):
    cell = load("INV_X1")
    # on the VDD column at x 610..770, sticking out 130 nm to its right
    cell.cell.shapes(cell.index("Metal1.pin")).insert(db.Box(610, 3700, 900, 4000))
    cell.write(tmp_path / "INV_X1.gds")
    refused(tmp_path, "INV_X1", "off its net's Metal1", capsys)


def test_label_on_no_pin_shape_refused(load, tmp_path, capsys):
    cell = load("INV_X1")
    relabel(cell, "A", (t.track_x(0), t.track_y(6)))
    cell.write(tmp_path / "INV_X1.gds")
    refused(tmp_path, "INV_X1", r"label A at \(0.240, 2.520\) is on no Metal1.pin shape", capsys)


def test_second_label_on_one_pin_refused(load, tmp_path, capsys):
    cell = load("INV_X1")
    x, y = pin_centre(cell, "A")
    cell.cell.shapes(cell.index("Metal1.text")).insert(db.Text("Y", db.Trans(x, y + 200)))
    cell.write(tmp_path / "INV_X1.gds")
    refused(tmp_path, "INV_X1", "Y and A share one Metal1 shape", capsys)


def test_metal_short_between_pins_refused(load, tmp_path, capsys):
    cell = load("INV_X1")
    a, y = pin_centre(cell, "A")[0], pin_centre(cell, "Y")[0]
    bridge = db.Box(a, t.track_y(5), y, t.track_y(5) + t.METAL1_WIDTH)
    cell.replace("Metal1", cell.region("Metal1") + db.Region(bridge))
    cell.write(tmp_path / "INV_X1.gds")
    refused(tmp_path, "INV_X1", "Y and A share one Metal1 shape", capsys)


def test_missing_layout_refused(tmp_path, capsys):
    refused(tmp_path, "INV_X1", "no such layout", capsys)


def test_garbled_layout_refused(tmp_path, capsys):
    (tmp_path / "INV_X1.gds").write_bytes(random.Random(5040).randbytes(4096))
    refused(tmp_path, "INV_X1", "not a readable layout", capsys)


def test_truncated_layout_refused(gds_dir, tmp_path, capsys):
    whole = (gds_dir / "INV_X1.gds").read_bytes()
    (tmp_path / "INV_X1.gds").write_bytes(whole[:len(whole) // 2])
    refused(tmp_path, "INV_X1", "not a readable layout", capsys)


def test_missing_boundary_refused(load, tmp_path, capsys):
    cell = load("INV_X1")
    cell.cell.shapes(cell.index("prBoundary")).clear()
    cell.write(tmp_path / "INV_X1.gds")
    refused(tmp_path, "INV_X1", "INV_X1 has no prBoundary", capsys)


@pytest.mark.parametrize("net", ["A", "VDD"])
def test_pin_without_label_refused(load, tmp_path, capsys, net):
    cell = load("INV_X1")
    relabel(cell, net)
    cell.write(tmp_path / "INV_X1.gds")
    refused(tmp_path, "INV_X1", "has no label|have no label", capsys)


def test_pin_shape_without_label_refused(load, tmp_path, capsys):
    cell = load("TIEHI")
    # the unlabelled strip joining the nmos drain to both gates
    strip = cell.region("Metal1") & db.Region(db.Box(1090, 1000, 1310, 1400))
    assert not strip.is_empty()
    assert (strip & cell.region("Metal1.pin")).is_empty()
    cell.replace("Metal1.pin", cell.region("Metal1.pin") + strip)
    cell.write(tmp_path / "TIEHI.gds")
    refused(tmp_path, "TIEHI", "no label", capsys)


def test_unknown_cell_refused(gds_dir):
    with pytest.raises(lef.AbstractError, match="nokit is not a cell of warden_sg13g2"):
        lef.cell_text(gds_dir / "INV_X1.gds", "nokit")
