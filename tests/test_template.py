import re

import klayout.db as db
import pytest

from warden import template as t
from warden.layout.build import GENERATORS

CELLS = sorted(GENERATORS)

# bottom to top, from the VSS rail centre to the VDD rail centre
BUDGET = ("VSS_RING_TOP", "NMOS_BOTTOM", "NMOS_TOP", "NMOS_PAD_CONT", "NMOS_PAD_TOP",
          "PTAP_INNER_TOP", "PTAP_OUTER_TOP", "NWELL_BOTTOM", "NTAP_OUTER_BOTTOM",
          "NTAP_INNER_BOTTOM", "PMOS_PAD_BOTTOM", "PMOS_PAD_CONT", "PMOS_BOTTOM",
          "PMOS_TOP", "VDD_RING_BOTTOM")


def test_row_height_is_twelve_y_tracks():
    assert t.ROW_HEIGHT == 12 * t.TRACK_Y
    assert t.ROW_HEIGHT % t.TRACK_Y == 0
    assert t.um(t.ROW_HEIGHT) == 5.04
    assert t.um(t.TRACK_Y) == 0.42


def test_site_width_is_x_track_pitch():
    assert t.SITE_WIDTH == t.TRACK_X
    assert t.track_x(1) - t.track_x(0) == t.SITE_WIDTH


def test_x_tracks_sit_mid_site():
    assert t.TRACK_X_OFFSET * 2 == t.SITE_WIDTH


def test_budget_bands_are_non_negative():
    edges = [0] + [getattr(t, name) for name in BUDGET] + [t.ROW_HEIGHT]
    bands = {f"{low}..{high}": top - bottom
             for low, high, bottom, top in zip(["0", *BUDGET], [*BUDGET, "ROW_HEIGHT"], edges, edges[1:])}
    assert all(width >= 0 for width in bands.values()), bands


def test_budget_bands_tile_the_row():
    edges = [0] + [getattr(t, name) for name in BUDGET] + [t.ROW_HEIGHT]
    assert edges == sorted(edges)
    assert sum(top - bottom for bottom, top in zip(edges, edges[1:])) == t.ROW_HEIGHT


def test_budget_band_widths_match_their_parts():
    assert t.VSS_RING_TOP == t.RING_WIDTH // 2
    assert t.ROW_HEIGHT - t.VDD_RING_BOTTOM == t.RING_WIDTH // 2
    assert t.NMOS_TOP - t.NMOS_BOTTOM == t.NMOS_ROW
    assert t.PMOS_TOP - t.PMOS_BOTTOM == t.PMOS_ROW
    assert t.PTAP_OUTER_TOP - t.PTAP_INNER_TOP == t.RING_WIDTH
    assert t.NTAP_INNER_BOTTOM - t.NTAP_OUTER_BOTTOM == t.RING_WIDTH


def test_budget_is_on_grid():
    for name in BUDGET + ("NMOS_ROW", "PMOS_ROW", "D_MAX"):
        assert getattr(t, name) % t.GRID == 0, name


def test_d_max_exceeds_both_ring_distances():
    assert t.D_MAX > t.RING_DISTANCE_BELOW
    assert t.D_MAX > t.RING_DISTANCE_ABOVE


def test_d_max_is_larger_distance_plus_margin():
    larger = t.RING_DISTANCE_BELOW if t.RING_DISTANCE_BELOW > t.RING_DISTANCE_ABOVE else t.RING_DISTANCE_ABOVE
    assert t.D_MAX == larger + t.SPACING_MARGIN


def _template_with(name, value):
    with open(t.__file__) as file:
        source = file.read()
    source, count = re.subn(rf"^{name} = .*$", f"{name} = {value}", source, flags=re.M)
    assert count == 1, name
    namespace = {}
    exec(compile(source, t.__file__, "exec"), namespace)
    return namespace


@pytest.mark.parametrize("gate_space", [200, 600])
def test_d_max_picks_larger_distance_in_either_order(gate_space):
    # 200 leaves the distance above larger, 600 the distance below
    rows = _template_with("PSD_GATE_SPACE", gate_space)
    below, above = rows["RING_DISTANCE_BELOW"], rows["RING_DISTANCE_ABOVE"]
    assert below != above
    assert (below > above) == (gate_space == 600)
    assert rows["D_MAX"] == (below if below > above else above) + rows["SPACING_MARGIN"]


@pytest.mark.parametrize("name", CELLS)
@pytest.mark.parametrize("net, y", [("VSS", 0), ("VDD", t.ROW_HEIGHT)])
def test_rail_metal_spans_cell_centred_on_row_edge(load, name, net, y):
    cell = load(name)
    rail = db.Region(db.Box(0, y - t.RAIL_WIDTH // 2, cell.width, y + t.RAIL_WIDTH // 2))
    metal = cell.region("Metal1")
    assert (rail - metal).is_empty()
    # nothing of the rail's metal reaches past the cell edge
    assert metal.interacting(rail).bbox().left == 0
    assert metal.interacting(rail).bbox().right == cell.width


@pytest.mark.parametrize("name", CELLS)
@pytest.mark.parametrize("net, y", [("VSS", 0), ("VDD", t.ROW_HEIGHT)])
def test_rail_pin_spans_cell_centred_on_row_edge(load, name, net, y):
    cell = load(name)
    labels = [text for text in cell.texts("Metal1.text") if text.string == net]
    assert len(labels) == 1
    label = labels[0]
    pins = cell.region("Metal1.pin").interacting(db.Region(db.Box(label.x - 1, label.y - 1, label.x + 1, label.y + 1)))
    box = pins.bbox()
    assert (box.left, box.right) == (0, cell.width)
    assert (box.bottom + box.top) // 2 == y
    assert box.height() == t.RAIL_WIDTH


@pytest.mark.parametrize("name", CELLS)
def test_cell_width_is_whole_sites(load, name):
    box = load(name).region("prBoundary").bbox()
    assert (box.left, box.bottom, box.top) == (0, 0, t.ROW_HEIGHT)
    assert box.width() % t.SITE_WIDTH == 0
