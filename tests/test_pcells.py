import klayout.db as db
import pytest

from warden import pcells
from warden import template as t
from warden.layout.build import CELL_INFO, GENERATORS

CELLS = sorted(GENERATORS)
DEVICE_CELLS = [name for name in CELLS if CELL_INFO[name]["class"] not in ("CORE WELLTAP", "CORE SPACER")]
# strip placement of INV_X1
STRIP_X = t.track_x(2) - 660


def ptap_ring(cell):
    return ((cell.region("Activ") & cell.region("pSD")) - cell.region("NWell")).merged()


def ntap_ring(cell):
    return ((cell.region("Activ") & cell.region("NWell")) - cell.region("pSD")).merged()


def nmos_gates(cell):
    return (cell.region("GatPoly") & cell.region("Activ")) - cell.region("NWell")


def pmos_gates(cell):
    return cell.region("GatPoly") & cell.region("Activ") & cell.region("NWell")


def nmos_activ(cell):
    return cell.region("Activ") - cell.region("NWell") - cell.region("pSD")


def open_gates(ring, gates):
    """Gate area that lies in no hole of the ring."""
    return gates - ring.holes()


def faces_ring(ring, box, above):
    """True if the ring lies within D_MAX of the box edge along its whole span."""
    if above:
        probe = db.Box(box.left, box.top, box.right, box.top + t.D_MAX)
    else:
        probe = db.Box(box.left, box.bottom - t.D_MAX, box.right, box.bottom)
    shadow = db.Region()
    for polygon in (ring & db.Region(probe)).each():
        for part in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            shadow.insert(db.Box(part.bbox().left, 0, part.bbox().right, 1))
    return (db.Region(db.Box(box.left, 0, box.right, 1)) - shadow).is_empty()


def builder(sites=4):
    return pcells.Builder("TEST", sites)


def strip(kind="nmos", width=740, gates=None, contacted=None, x=STRIP_X):
    gates = [pcells.Gate()] if gates is None else gates
    contacted = [True] * (len(gates) + 1) if contacted is None else contacted
    return pcells.Strip(kind, x, width, gates, contacted)


# rings around device groups

@pytest.mark.parametrize("ring, gates", [(ptap_ring, nmos_gates), (ntap_ring, pmos_gates)],
                         ids=["ptap", "ntap"])
@pytest.mark.parametrize("name", CELLS)
def test_ring_encloses_every_gate(load, name, ring, gates):
    cell = load(name)
    found = ring(cell)
    assert found.count() == 1
    assert open_gates(found, gates(cell)).is_empty()


@pytest.mark.parametrize("name", CELLS)
def test_gates_only_in_device_cells(load, name):
    cell = load(name)
    has_gates = not (nmos_gates(cell).is_empty() or pmos_gates(cell).is_empty())
    assert has_gates == (name in DEVICE_CELLS)


@pytest.mark.parametrize("name", CELLS)
def test_solid_taps_only_without_devices(load, name):
    cell = load(name)
    solid = ptap_ring(cell).holes().is_empty() or ntap_ring(cell).holes().is_empty()
    if solid:
        assert name not in DEVICE_CELLS
        assert cell.region("GatPoly").is_empty()


# gaps in the left ptap side and the right ntap side of the four-site INV_X1
@pytest.mark.parametrize("ring, gates, gap", [
    (ptap_ring, nmos_gates, (-150, 800, 150, 1000)),
    (ntap_ring, pmos_gates, (4 * t.SITE_WIDTH - 150, 3600, 4 * t.SITE_WIDTH + 150, 3800)),
], ids=["ptap", "ntap"])
def test_ring_with_gap_reports_open(load, tmp_path, ring, gates, gap):
    cell = load("INV_X1")
    assert open_gates(ring(cell), gates(cell)).is_empty()
    cell.replace("Activ", cell.region("Activ") - db.Region(db.Box(*gap)))
    cut = load("INV_X1", cell.write(tmp_path / "INV_X1.gds"))
    assert ring(cut).count() == 1
    assert not open_gates(ring(cut), gates(cut)).is_empty()


NARROW_ABOVE = pytest.mark.xfail(strict=True, reason=(
    "listed miss: draw_strip puts an nmos strip on NMOS_BOTTOM whatever its width, so a device "
    "narrower than NMOS_ROW leaves PTAP_INNER_TOP - NMOS_BOTTOM - width (700 nm for INV_X1) to "
    "the ring above, beyond D_MAX = 540 nm; the spacing rule binds only N_DYN and N_FOOT"))
# cells with an NMOS device narrower than the row: the static cells, and SDOM_OR2's keeper and clock delay
NARROW_CELLS = {"INV_X1", "TIEHI", "TIELO", "SDOM_OR2"}
RING_CASES = [pytest.param(name, above, id=f"{name}-{'above' if above else 'below'}",
                           marks=NARROW_ABOVE if above and name in NARROW_CELLS else ())
              for name in DEVICE_CELLS for above in (False, True)]


@pytest.mark.parametrize("name, above", RING_CASES)
def test_nmos_activ_faces_ptap_ring_within_d_max(load, name, above):
    cell = load(name)
    boxes = [polygon.bbox() for polygon in nmos_activ(cell).each()]
    assert boxes
    assert all(faces_ring(ptap_ring(cell), box, above=above) for box in boxes)


def test_full_row_nmos_faces_ptap_ring_within_d_max():
    cell = builder()
    pcells.rings(cell)
    drawn = pcells.draw_strip(cell, strip(width=t.NMOS_ROW))
    box = db.Box(drawn.x, drawn.bottom, drawn.right, drawn.top)
    ring = cell.region("Activ") - db.Region(box)
    assert faces_ring(ring, box, above=True)
    assert faces_ring(ring, box, above=False)


@pytest.mark.parametrize("sites, hole", [(1, False), (2, True), (4, True)])
def test_rings_leave_hole_only_when_wide_enough(sites, hole):
    cell = builder(sites)
    pcells.rings(cell)
    ring = cell.region("Activ")
    assert ring.count() == 2
    assert (not ring.holes().is_empty()) == hole


# strip and cell parameters

def test_width_off_grid_raises():
    with pytest.raises(pcells.LayoutError, match="device width = 742 nm is off the 5 nm grid"):
        pcells.draw_strip(builder(), strip(width=742))


def test_width_just_under_minimum_raises():
    width = t.MIN_DEVICE_WIDTH - 5
    with pytest.raises(pcells.LayoutError, match=f"{width} nm is under the minimum {t.MIN_DEVICE_WIDTH} nm"):
        pcells.draw_strip(builder(), strip(width=width, contacted=[False, False]))


def test_width_at_minimum_uncontacted_passes():
    drawn = pcells.draw_strip(builder(), strip(width=t.MIN_DEVICE_WIDTH, contacted=[False, False]))
    assert drawn.top - drawn.bottom == t.MIN_DEVICE_WIDTH


def test_contacted_width_under_minimum_raises():
    width = t.MIN_CONTACTED_WIDTH - 5
    with pytest.raises(pcells.LayoutError, match=f"{width} nm is too narrow for a contact"):
        pcells.draw_strip(builder(), strip(width=width, contacted=[True, False]))


def test_contacted_width_at_minimum_passes():
    cell = builder()
    pcells.draw_strip(cell, strip(width=t.MIN_CONTACTED_WIDTH))
    assert cell.region("Cont").count() == 2


def test_short_gate_raises():
    with pytest.raises(pcells.LayoutError, match="gate length 125 nm is under the minimum 130 nm"):
        pcells.draw_strip(builder(), strip(gates=[pcells.Gate(length=125)]))


def test_no_devices_raises():
    with pytest.raises(pcells.LayoutError, match="at least one device"):
        pcells.draw_strip(builder(), strip(gates=[], contacted=[True]))


@pytest.mark.parametrize("regions", [1, 3])
def test_wrong_region_count_raises(regions):
    with pytest.raises(pcells.LayoutError, match="1 gates need 2 diffusion regions"):
        pcells.draw_strip(builder(), strip(contacted=[True] * regions))


def test_unknown_device_kind_raises():
    with pytest.raises(pcells.LayoutError, match="'nokit' is neither nmos nor pmos"):
        pcells.draw_strip(builder(), strip(kind="nokit"))


@pytest.mark.parametrize("kind, row", [("nmos", t.NMOS_ROW), ("pmos", t.PMOS_ROW)])
def test_width_above_row_raises(kind, row):
    with pytest.raises(pcells.LayoutError, match=f"exceeds the {kind} row of {row} nm"):
        pcells.draw_strip(builder(), strip(kind, width=row + 5))


@pytest.mark.parametrize("kind, row", [("nmos", t.NMOS_ROW), ("pmos", t.PMOS_ROW)])
def test_width_at_row_passes(kind, row):
    drawn = pcells.draw_strip(builder(), strip(kind, width=row))
    assert drawn.top - drawn.bottom == row


@pytest.mark.parametrize("sites", [0, 1.5])
def test_cell_without_whole_sites_raises(sites):
    with pytest.raises(pcells.LayoutError, match=f"whole number of sites, not {sites}"):
        pcells.Builder("TEST", sites)


def test_box_off_grid_raises():
    with pytest.raises(pcells.LayoutError, match="Metal1 x2 = 162 nm is off the 5 nm grid"):
        builder().box("Metal1", 0, 0, 162, 160)


def test_empty_box_raises():
    with pytest.raises(pcells.LayoutError, match="empty Metal1 box"):
        builder().box("Metal1", 160, 0, 160, 160)


def test_contact_column_without_room_raises():
    with pytest.raises(pcells.LayoutError, match="no contact fits"):
        pcells.contact_column(builder(), 240, 0, t.CONT_SIZE - 5)


# least and largest picks

@pytest.mark.parametrize("pad", [t.track_x(0), t.track_x(3)], ids=["pad_left", "pad_right"])
def test_gate_pad_poly_spans_gate_and_pad(pad):
    cell = builder()
    drawn = pcells.draw_strip(cell, strip(gates=[pcells.Gate(pad=pad)]))
    left, right = drawn.gate_spans[0]
    half = t.CONT_SIZE // 2 + t.CONT_POLY_ENCLOSURE
    assert (pad < left) == (pad == t.track_x(0))
    band = cell.region("GatPoly") & db.Region(db.Box(-t.ROW_HEIGHT, t.NMOS_PAD_CONT, 2 * t.ROW_HEIGHT, t.NMOS_PAD_CONT + 1))
    assert (band.bbox().left, band.bbox().right) == (min(left, pad - half), max(right, pad + half))
    assert (cell.region("Cont").interacting(band) - cell.region("GatPoly")).is_empty()


@pytest.mark.parametrize("span", [(0, 900), (900, t.ROW_HEIGHT)], ids=["span_low", "span_high"])
def test_contact_span_keeps_within_span_and_diffusion(span):
    cell = builder()
    drawn = pcells.draw_strip(cell, strip(contacted=[span, True]))
    low, high = drawn.columns[0]
    assert low >= max(drawn.bottom + t.CONT_ACTIV_ENCLOSURE, span[0])
    assert high <= min(drawn.top - t.CONT_ACTIV_ENCLOSURE, span[1])
    assert high - low >= t.CONT_SIZE
