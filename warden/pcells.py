"""Every coordinate is in database units of 1 nm."""

from dataclasses import dataclass, field

import klayout.db as db

from warden import template as t


class LayoutError(ValueError):
    """A parameter that cannot give a legal layout."""


def _on_grid(name, value):
    if int(value) != value or int(value) % t.GRID:
        raise LayoutError(f"{name} = {value} nm is off the {t.GRID} nm grid")


class Builder:
    """One top cell in a fresh layout, with the kit's layers."""

    def __init__(self, name, sites):
        if sites < 1 or int(sites) != sites:
            raise LayoutError(f"{name}: a cell needs a whole number of sites, not {sites}")
        self.layout = db.Layout()
        self.layout.dbu = t.DBU_UM
        self.cell = self.layout.create_cell(name)
        self.name = name
        self.sites = int(sites)
        self.width = self.sites * t.SITE_WIDTH
        self.layers = {key: self.layout.layer(*value) for key, value in t.LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        for label, value in (("x1", x1), ("y1", y1), ("x2", x2), ("y2", y2)):
            _on_grid(f"{layer} {label}", value)
        if x2 <= x1 or y2 <= y1:
            raise LayoutError(f"{self.name}: empty {layer} box ({x1}, {y1}; {x2}, {y2})")
        shape = db.Box(int(x1), int(y1), int(x2), int(y2))
        self.cell.shapes(self.layers[layer]).insert(shape)
        return shape

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layers[layer]).insert(db.Text(text, db.Trans(int(x), int(y))))

    def pin(self, net, x1, y1, x2, y2, layer="Metal1"):
        """A pin shape on its metal, with the net's name at its centre."""
        self.box(layer, x1, y1, x2, y2)
        self.box(f"{layer}.pin", x1, y1, x2, y2)
        self.label(f"{layer}.text", net, (x1 + x2) // 2 // t.GRID * t.GRID, (y1 + y2) // 2 // t.GRID * t.GRID)

    def region(self, layer):
        return db.Region(self.cell.begin_shapes_rec(self.layers[layer])).merged()

    def write(self, path):
        for layer in self.layers.values():
            shapes = self.cell.shapes(layer)
            texts = [shape.text for shape in shapes.each() if shape.is_text()]
            merged = db.Region(shapes).merged()
            shapes.clear()
            shapes.insert(merged)
            for text in texts:
                shapes.insert(text)
        self.layout.write(str(path))


def contact_positions(low, high, size=t.CONT_SIZE, space=t.CONT_SPACE):
    """Lower edges of as many cuts as fit in [low, high], centred."""
    span = high - low
    if span < size:
        return []
    count = (span - size) // (size + space) + 1
    used = count * size + (count - 1) * space
    start = low + (span - used) // 2 // t.GRID * t.GRID
    return [start + index * (size + space) for index in range(count)]


def contact(builder, x_centre, y_centre):
    half = t.CONT_SIZE // 2
    return builder.box("Cont", x_centre - half, y_centre - half, x_centre + half, y_centre + half)


def contact_column(builder, x_centre, low, high):
    """Contacts in a column whose cuts lie within [low, high]; returns their y span."""
    cuts = contact_positions(low, high)
    if not cuts:
        raise LayoutError(f"{builder.name}: no contact fits between {low} and {high} nm")
    half = t.CONT_SIZE // 2
    for y in cuts:
        builder.box("Cont", x_centre - half, y, x_centre + half, y + t.CONT_SIZE)
    return cuts[0], cuts[-1] + t.CONT_SIZE


def via1(builder, x_centre, y_centre, metal1=True):
    """A Via1 cut with its Metal2 pad and, unless the Metal1 is drawn, a Metal1 pad."""
    half = t.VIA1_SIZE // 2
    builder.box("Via1", x_centre - half, y_centre - half, x_centre + half, y_centre + half)
    cap = half + t.VIA1_ENDCAP
    side = half + t.VIA1_ENCLOSURE
    builder.box("Metal2", x_centre - side, y_centre - cap, x_centre + side, y_centre + cap)
    if metal1:
        builder.box("Metal1", x_centre - side, y_centre - cap, x_centre + side, y_centre + cap)


@dataclass
class Gate:
    """One gate of a strip.

    pad is the x centre of its contact pad. offset places the pad relative to the gate's
    centre instead, once the strip is laid out. With neither, the gate has no pad.
    """

    length: int = t.POLY_WIDTH
    pad: int | None = None
    offset: int | None = None


@dataclass
class Strip:
    """Devices of one type in series along one diffusion of one width.

    contacted lists, for each diffusion region from left to right (one more than
    the gates), whether it carries a contact column: False, True for the full
    width, or a (low, high) span that the cuts must keep within. widen gives, for
    each region, extra diffusion (before, after) the cut column, to keep a rising
    column clear of the neighbouring gate pads. x is the left edge of the diffusion.
    """

    kind: str
    x: int
    width: int
    gates: list
    contacted: list
    widen: list = field(default_factory=list)
    regions: list = field(default_factory=list)
    gate_spans: list = field(default_factory=list)
    columns: list = field(default_factory=list)
    bottom: int = 0
    top: int = 0
    right: int = 0


def _check_strip(strip):
    if strip.kind not in ("nmos", "pmos"):
        raise LayoutError(f"device kind {strip.kind!r} is neither nmos nor pmos")
    if not strip.gates:
        raise LayoutError("a transistor strip needs at least one device")
    if len(strip.contacted) != len(strip.gates) + 1:
        raise LayoutError(f"{len(strip.gates)} gates need {len(strip.gates) + 1} diffusion regions")
    if strip.widen and len(strip.widen) != len(strip.contacted):
        raise LayoutError(f"widen gives {len(strip.widen)} regions, the strip has {len(strip.contacted)}")
    for before, after in strip.widen:
        _on_grid("region widening", before)
        _on_grid("region widening", after)
        if before < 0 or after < 0:
            raise LayoutError(f"a region cannot be narrowed ({before}, {after})")
    _on_grid("device width", strip.width)
    _on_grid("strip x", strip.x)
    if strip.width < t.MIN_DEVICE_WIDTH:
        raise LayoutError(f"device width {strip.width} nm is under the minimum {t.MIN_DEVICE_WIDTH} nm")
    row = t.NMOS_ROW if strip.kind == "nmos" else t.PMOS_ROW
    if strip.width > row:
        raise LayoutError(f"device width {strip.width} nm exceeds the {strip.kind} row of {row} nm")
    if any(span is not False for span in strip.contacted) and strip.width < t.MIN_CONTACTED_WIDTH:
        raise LayoutError(f"device width {strip.width} nm is too narrow for a contact")
    for gate in strip.gates:
        _on_grid("gate length", gate.length)
        if gate.length < t.POLY_WIDTH:
            raise LayoutError(f"gate length {gate.length} nm is under the minimum {t.POLY_WIDTH} nm")


def plan_strip(strip):
    """Regions, gate spans and the right edge of a strip, without drawing it."""
    _check_strip(strip)
    if strip.kind == "nmos":
        strip.bottom, strip.top = t.NMOS_BOTTOM, t.NMOS_BOTTOM + strip.width
    else:
        strip.bottom, strip.top = t.PMOS_TOP - strip.width, t.PMOS_TOP
    last = len(strip.gates)
    widen = strip.widen or [(0, 0)] * (last + 1)
    x = strip.x
    strip.regions, strip.gate_spans = [], []
    for index, (span, (before, after)) in enumerate(zip(strip.contacted, widen)):
        if span is False:
            size = t.SD_EXTENSION if index in (0, last) else t.POLY_SPACE
            centre = None
        else:
            left_clear = t.CONT_ACTIV_ENCLOSURE if index == 0 else t.CONT_GATE_SPACE
            right_clear = t.CONT_ACTIV_ENCLOSURE if index == last else t.CONT_GATE_SPACE
            size = left_clear + t.CONT_SIZE + right_clear
            centre = x + before + left_clear + t.CONT_SIZE // 2
        size += before + after
        strip.regions.append((x, x + size, centre))
        x += size
        if index < last:
            strip.gate_spans.append((x, x + strip.gates[index].length))
            x += strip.gates[index].length
    strip.right = x
    return strip


def draw_strip(builder, strip):
    """Diffusion, gates, contacts and gate pads of one strip; fills its spans in place."""
    plan_strip(strip)
    builder.box("Activ", strip.x, strip.bottom, strip.right, strip.top)
    for (left, right), gate in zip(strip.gate_spans, strip.gates):
        _draw_gate(builder, strip, left, right, gate)
    strip.columns = []
    for (left, right, centre), span in zip(strip.regions, strip.contacted):
        if centre is None:
            strip.columns.append(None)
            continue
        low, high = strip.bottom + t.CONT_ACTIV_ENCLOSURE, strip.top - t.CONT_ACTIV_ENCLOSURE
        if span is not True:
            low, high = max(low, span[0]), min(high, span[1])
        strip.columns.append(contact_column(builder, centre, low, high))
    if strip.kind == "pmos":
        builder.box("pSD", strip.x - t.PSD_STRIP_OVERHANG, strip.bottom - t.PSD_GATE_SPACE,
                    strip.right + t.PSD_STRIP_OVERHANG, strip.top + t.PSD_GATE_SPACE)
    return strip


def pad_centre(gate, left, right):
    """x of a gate's pad, or None."""
    if gate.pad is not None:
        return gate.pad
    if gate.offset is not None:
        return (left + right) // 2 // t.GRID * t.GRID + gate.offset
    return None


def _draw_gate(builder, strip, left, right, gate):
    pad = pad_centre(gate, left, right)
    if strip.kind == "nmos":
        low = strip.bottom - t.POLY_ENDCAP
        high = t.NMOS_PAD_TOP if pad is not None else strip.top + t.POLY_ENDCAP
        pad_low, pad_high, cut = t.NMOS_PAD_CONT - t.CONT_POLY_ENCLOSURE, t.NMOS_PAD_TOP, t.NMOS_PAD_CONT
    else:
        low = t.PMOS_PAD_BOTTOM if pad is not None else strip.bottom - t.POLY_ENDCAP
        high = strip.top + t.POLY_ENDCAP
        pad_low, pad_high, cut = t.PMOS_PAD_BOTTOM, t.PMOS_PAD_CONT + t.CONT_SIZE + t.CONT_POLY_ENCLOSURE, t.PMOS_PAD_CONT
    builder.box("GatPoly", left, low, right, high)
    if pad is not None:
        half = t.CONT_SIZE // 2 + t.CONT_POLY_ENCLOSURE
        builder.box("GatPoly", min(left, pad - half), pad_low, max(right, pad + half), pad_high)
        builder.box("Cont", pad - t.CONT_SIZE // 2, cut, pad + t.CONT_SIZE // 2, cut + t.CONT_SIZE)


def pad_metal(strip_kind):
    """Metal1 y span over a gate pad contact."""
    cut = t.NMOS_PAD_CONT if strip_kind == "nmos" else t.PMOS_PAD_CONT
    return cut - t.METAL1_ENDCAP, cut + t.CONT_SIZE + t.METAL1_ENDCAP


def rails(builder):
    """VSS and VDD Metal1 rails over the full width, labelled as pins."""
    half = t.RAIL_WIDTH // 2
    builder.pin("VSS", 0, -half, builder.width, half)
    builder.pin("VDD", 0, t.ROW_HEIGHT - half, builder.width, t.ROW_HEIGHT + half)


def rings(builder, contacted=True):
    """The ptap1 ring around the NMOS row and the ntap1 ring around the PMOS row.

    Vertical sides are centred on the cell edges, so that neighbours share them. A cell
    too narrow for a hole gets solid tap diffusion. Contacts sit under the rails only.
    """
    half = t.RING_WIDTH // 2
    width = builder.width
    hole = width - t.RING_WIDTH >= t.ACTIV_SPACE
    taps = []
    for bottom, top, inner_bottom, inner_top in (
            (-half, t.PTAP_OUTER_TOP, half, t.PTAP_INNER_TOP),
            (t.NTAP_OUTER_BOTTOM, t.ROW_HEIGHT + half, t.NTAP_INNER_BOTTOM, t.ROW_HEIGHT - half)):
        outline = db.Region(db.Box(-half, bottom, width + half, top))
        if hole:
            outline -= db.Region(db.Box(half, inner_bottom, width - half, inner_top))
        builder.cell.shapes(builder.layers["Activ"]).insert(outline)
        taps.append(outline)
    builder.cell.shapes(builder.layers["pSD"]).insert(taps[0].sized(t.PSD_TIE_ENCLOSURE))
    well = t.NWELL_OVERHANG
    builder.box("NWell", -well, t.NWELL_BOTTOM, width + well, t.ROW_HEIGHT + well)
    if contacted:
        for x in range(t.RING_CONT_OFFSET, width, t.RING_CONT_PITCH):
            contact(builder, x, 0)
            contact(builder, x, t.ROW_HEIGHT)


def boundary(builder):
    builder.box("prBoundary", 0, 0, builder.width, t.ROW_HEIGHT)
