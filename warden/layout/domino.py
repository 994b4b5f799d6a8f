import itertools
from collections import defaultdict
from dataclasses import dataclass, field

from warden import pcells
from warden import template as t

# every device on N_DYN or N_FOOT spans its row, so the rings face it within d_max
NMOS_WIDTH = t.NMOS_ROW
PMOS_WIDTH = t.PMOS_ROW

# the free sizes of cells/DOM_OR2.cdl and cells/SDOM_OR2.cdl, whose reasons are in doc/sizing.rst
SIZES = {
    "keeper_length": 1100,
    "hold_nmos_length": 600,
    "hold_pmos_length": 300,
    "keeper_nmos_width": 300,
    "keeper_pmos_width": 300,
    "delay_nmos_lengths": (130, 130),
    "delay_pmos_lengths": (200, 130),
    "delay_nmos_width": 300,
    "delay_pmos_width": 900,
}
# fingers of the stage's devices, each finger a full-row device
FINGERS = {"MN2": 1, "MN4": 1, "MPO": 1}

HALF_CUT = t.CONT_SIZE // 2
PAD_HALF = HALF_CUT + t.METAL1_ENDCAP
STUB_HALF = t.VIA1_SIZE // 2 + t.VIA1_ENCLOSURE
RISE_HALF = 110
INPUT_HALF = 145
LANE_HALF = t.VIA1_SIZE // 2 + t.VIA1_ENCLOSURE
VIA_REACH = t.VIA1_SIZE // 2 + t.VIA1_ENDCAP
# gate pads carry their Metal1 endcaps along x, so the columns may rise close below them
NMOS_CUTS = (t.NMOS_BOTTOM + t.CONT_ACTIV_ENCLOSURE, t.NMOS_PAD_CONT - t.METAL1_SPACE - t.METAL1_ENDCAP)
PMOS_CUTS = (t.PMOS_PAD_CONT + t.CONT_SIZE + t.METAL1_SPACE + t.METAL1_ENDCAP, t.PMOS_TOP - t.CONT_ACTIV_ENCLOSURE)
# centre distance of a column that rises past a gate pad
RISE_CLEARANCE = RISE_HALF + t.METAL1_SPACE + PAD_HALF

# Metal2 in the NMOS row: N_FOOT joins on a low lane, N_DYN leaves each column through a via
FOOT_LANE_Y = 545
DYN_VIA_Y = 965
# Metal1 lane over the NMOS row for other nets with more than one column
HIGH_LANE = (1280, 1440)
UNDER_HIGH_LANE = HIGH_LANE[0] - t.METAL1_SPACE - t.METAL1_ENDCAP
PMOS_VIA_Y = 3700
# Metal2 lanes across the channel between the rings, and one over the PMOS row
LOW, MIDDLE, HIGH = t.track_y(5), t.track_y(6), t.track_y(7)
PMOS_LANE_Y = t.track_y(10)
# a Metal1 jog in the channel between the lanes
JOG_Y = (t.track_y(5) + t.track_y(6)) // 2
INPUT_TOP = MIDDLE + VIA_REACH
# widening of the clock delay's first region, so that a track for the clock always fits
CLOCK_ROOM = 20


def nearest_track(x):
    return t.track_x(round((x - t.TRACK_X_OFFSET) / t.TRACK_X))


def parallel(*branches):
    return ("parallel", branches)


def series(*items):
    return ("series", items)


NETWORKS = {"OR2": parallel("A", "B")}


def network_devices(network):
    """(input, upper net, lower net) of each pull-down device, N_DYN on top."""
    devices = []
    names = (f"N_SERIES{index}" for index in itertools.count(1))

    def expand(item, upper, lower):
        if isinstance(item, str):
            devices.append((item, upper, lower))
            return
        kind, parts = item
        if not parts:
            raise pcells.LayoutError(f"an empty {kind} group")
        if kind == "parallel":
            for part in parts:
                expand(part, upper, lower)
        elif kind == "series":
            nodes = [upper] + [next(names) for _ in parts[:-1]] + [lower]
            for part, top, bottom in zip(parts, nodes, nodes[1:]):
                expand(part, top, bottom)
        else:
            raise pcells.LayoutError(f"a network group is parallel or series, not {kind!r}")

    expand(network, "N_DYN", "N_FOOT")
    return devices


def network_chains(devices):
    """Diffusion chains that hold every device once, the first one starting on N_FOOT.

    Each chain is (nets of its regions, inputs of its gates). Odd nodes beyond one
    pair are joined by dummy edges, and the Euler trail is cut at each of them.
    """
    degree = defaultdict(int)
    for _, upper, lower in devices:
        degree[upper] += 1
        degree[lower] += 1
    odd = sorted((net for net, count in degree.items() if count % 2), key=lambda net: (net != "N_FOOT", net))
    edges = list(devices)
    start = odd[0] if odd else "N_FOOT"
    for first, second in zip(odd[2::2], odd[3::2]):
        edges.append((None, first, second))
    adjacency = defaultdict(list)
    for index, (_, upper, lower) in reversed(list(enumerate(edges))):
        adjacency[upper].append((index, lower))
        adjacency[lower].append((index, upper))
    used, stack, trail = set(), [(start, None)], []
    while stack:
        net, _ = stack[-1]
        while adjacency[net] and adjacency[net][-1][0] in used:
            adjacency[net].pop()
        if adjacency[net]:
            index, other = adjacency[net].pop()
            used.add(index)
            stack.append((other, index))
        else:
            trail.append(stack.pop())
    trail.reverse()
    chains, nets, inputs = [], [trail[0][0]], []
    for net, edge in trail[1:]:
        if edges[edge][0] is None:
            chains.append((nets, inputs))
            nets, inputs = [net], []
        else:
            nets.append(net)
            inputs.append(edges[edge][0])
    chains.append((nets, inputs))
    return [chain if chain[0][0] == "N_FOOT" or chain[0][-1] != "N_FOOT"
            else (chain[0][::-1], chain[1][::-1]) for chain in chains]


@dataclass
class Chain:
    """A strip whose regions and gates carry net names.

    rising names the regions whose column leaves the row through the pad row, and
    pads the gates with a Metal1 pad, each with its offset from the gate centre. The
    pads of the gates in pins, and the column of the region snap, sit on Metal2 tracks.
    extra gives regions a least widening (before, after) their column.
    """

    kind: str
    nets: list
    gates: list
    width: int
    lengths: list = field(default_factory=list)
    pads: dict = field(default_factory=dict)
    rising: set = field(default_factory=set)
    limits: dict = field(default_factory=dict)
    pins: set = field(default_factory=set)
    snap: int | None = None
    extra: dict = field(default_factory=dict)
    x: int = 0
    strip: pcells.Strip = None

    def plan(self, x=None):
        if x is not None:
            self.x = x
        self._plan()
        if self.snap is not None:
            self.x += (t.TRACK_X_OFFSET - self.column(self.snap)) % t.TRACK_X
            self._plan()
        for _ in range(2):
            for index in self.pins:
                self.pads[index] = nearest_track(self.gate_x(index)) - self.gate_x(index)
            self._plan()
        off = [index for index in self.pins if (self.pad_x(index) - t.TRACK_X_OFFSET) % t.TRACK_X]
        if off:
            raise pcells.LayoutError(f"the pads of gates {off} do not settle on Metal2 tracks")
        return self

    def _plan(self):
        lengths = self.lengths or [t.POLY_WIDTH] * len(self.gates)
        contacted = [not net.startswith("N_SERIES") or self.nets.count(net) > 1 for net in self.nets]
        gates = [pcells.Gate(length=length, offset=self.pads.get(index))
                 for index, length in enumerate(lengths)]
        widen = []
        for index in range(len(self.nets)):
            before = after = 0
            if index in self.rising:
                if index > 0 and index - 1 in self.pads:
                    before = self._clearance(lengths[index - 1], -self.pads[index - 1])
                if index < len(self.gates) and index in self.pads:
                    after = self._clearance(lengths[index], self.pads[index])
            least = self.extra.get(index, (0, 0))
            widen.append((max(before, least[0]), max(after, least[1])))
        self.strip = pcells.plan_strip(pcells.Strip(self.kind, self.x, self.width, gates, contacted, widen))

    @staticmethod
    def _clearance(length, offset_away):
        """Extra diffusion that keeps a rising column clear of a pad beside it."""
        distance = t.CONT_GATE_SPACE + HALF_CUT + length // 2 + offset_away
        return max(0, -(-(RISE_CLEARANCE - distance) // t.GRID) * t.GRID)

    @property
    def right(self):
        return self.strip.right

    def column(self, index):
        return self.strip.regions[index][2]

    def columns(self, net):
        return [self.column(index) for index, name in enumerate(self.nets)
                if name == net and self.column(index) is not None]

    def gate_x(self, index):
        left, right = self.strip.gate_spans[index]
        return (left + right) // 2 // t.GRID * t.GRID

    def pad_x(self, index):
        return self.gate_x(index) + self.pads[index]

    def spans(self):
        low, high = NMOS_CUTS if self.kind == "nmos" else PMOS_CUTS
        result = []
        for index, net in enumerate(self.nets):
            if self.column(index) is None:
                result.append(False)
                continue
            limit = self.limits.get(index, (low, high))
            result.append((max(low, limit[0]), min(high, limit[1])))
        return result


class Wiring:
    """Metal and vias of one cell, in its builder."""

    def __init__(self, builder):
        self.builder = builder

    def m1(self, x1, y1, x2, y2):
        self.builder.box("Metal1", min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))

    def m2(self, x1, y1, x2, y2):
        self.builder.box("Metal2", min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))

    def via(self, x, y, metal1="vertical", metal2="horizontal"):
        """A Via1 cut with pads on both metals, each with its endcaps along the given direction."""
        half = t.VIA1_SIZE // 2
        self.builder.box("Via1", x - half, y - half, x + half, y + half)
        for layer, direction in (("Metal1", metal1), ("Metal2", metal2)):
            if direction == "vertical":
                self.builder.box(layer, x - LANE_HALF, y - VIA_REACH, x + LANE_HALF, y + VIA_REACH)
            else:
                self.builder.box(layer, x - VIA_REACH, y - LANE_HALF, x + VIA_REACH, y + LANE_HALF)

    def lane(self, y, vias, reach=()):
        """A Metal2 lane at y through vias at each x of vias, and out to each x of reach."""
        xs = sorted(list(vias) + list(reach))
        self.m2(xs[0] - VIA_REACH, y - LANE_HALF, xs[-1] + VIA_REACH, y + LANE_HALF)
        for x in vias:
            self.via(x, y)

    def pad(self, kind, x):
        cut = t.NMOS_PAD_CONT if kind == "nmos" else t.PMOS_PAD_CONT
        self.m1(x - PAD_HALF, cut, x + PAD_HALF, cut + t.CONT_SIZE)

    def stub(self, kind, x, y, half=STUB_HALF):
        """Metal1 from a gate pad to y, for a via or a pin."""
        self.pad(kind, x)
        cut = t.NMOS_PAD_CONT if kind == "nmos" else t.PMOS_PAD_CONT
        self.m1(x - half, min(y, cut), x + half, max(y, cut + t.CONT_SIZE))

    def column(self, chain, index, low=None, high=None, half=HALF_CUT):
        """Metal1 over a cut column, stretched to low or high where the net leaves it."""
        x = chain.column(index)
        cut_low, cut_high = chain.strip.columns[index]
        bottom = cut_low - t.METAL1_ENDCAP if low is None else min(low, cut_low - t.METAL1_ENDCAP)
        top = cut_high + t.METAL1_ENDCAP if high is None else max(high, cut_high + t.METAL1_ENDCAP)
        self.m1(x - half, bottom, x + half, top)
        return x

    def to_rail(self, chain, index):
        if chain.kind == "nmos":
            self.column(chain, index, low=0)
        else:
            self.column(chain, index, high=t.ROW_HEIGHT)

    def foot_via(self, chain, index):
        x = self.column(chain, index)
        self.via(x, FOOT_LANE_Y, metal1="horizontal")
        return x

    def dyn_via(self, chain, index, lane_y, rise_x=None):
        """A via on an N_DYN column and Metal2 from it to the lane at lane_y.

        An nmos column runs along its row to rise at rise_x, so that its Metal2 stays
        off the input pins of the pull-down network.
        """
        x = self.column(chain, index)
        y = DYN_VIA_Y if chain.kind == "nmos" else PMOS_VIA_Y
        self.via(x, y, metal1="horizontal")
        if rise_x is not None:
            self.m2(min(x, rise_x) - LANE_HALF, y - LANE_HALF, max(x, rise_x) + LANE_HALF, y + LANE_HALF)
            x = rise_x
        self.m2(x - LANE_HALF, y - LANE_HALF if chain.kind == "nmos" else y + LANE_HALF,
                x + LANE_HALF, lane_y)
        return x

    def pin(self, net, x1, y1, x2, y2):
        self.builder.pin(net, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))

    def name(self, net, x, y):
        self.builder.label("Metal1.text", net, x, y)


def place(nmos, pmos, anchors):
    """Packs each row from the left, then moves strips right until each anchor lines up.

    anchors pairs a pmos strip with a function of the planned strips that gives the
    x its anchor point must move by (positive moves the pmos strip, negative the nmos).
    """
    def pack(chains, index, x):
        for chain in chains[index:]:
            chain.plan(x)
            x = chain.right + t.ACTIV_SPACE

    pack(nmos, 0, t.DEVICE_EDGE_SPACE)
    pack(pmos, 0, t.DEVICE_EDGE_SPACE)
    for _ in range(2 * len(anchors) + 2):
        moved = False
        for pmos_index, (nmos_index, offset) in anchors.items():
            shift = offset()
            if shift > 0:
                pack(pmos, pmos_index, pmos[pmos_index].x + shift)
            elif shift < 0:
                pack(nmos, nmos_index, nmos[nmos_index].x - shift)
            moved = moved or shift != 0
        if not moved:
            return
    raise pcells.LayoutError("the aligned strips do not settle")


def build(name, nmos, pmos, anchors):
    place(nmos, pmos, anchors)
    right = max(chain.right for chain in nmos + pmos) + t.DEVICE_EDGE_SPACE
    builder = pcells.Builder(name, -(-right // t.SITE_WIDTH))
    pcells.boundary(builder)
    pcells.rails(builder)
    pcells.rings(builder)
    wire = Wiring(builder)
    for chain in nmos + pmos:
        chain.strip.contacted = chain.spans()
        pcells.draw_strip(builder, chain.strip)
        for index in range(len(chain.nets)):
            if chain.column(index) is not None:
                wire.column(chain, index)
    # the pSD of two pmos strips closer than its spacing is joined, or it leaves a notch
    for left, right in zip(pmos, pmos[1:]):
        low, high = left.strip.right + t.PSD_STRIP_OVERHANG, right.strip.x - t.PSD_STRIP_OVERHANG
        if 0 < high - low < t.PSD_SPACE:
            bottom = max(left.strip.bottom, right.strip.bottom) - t.PSD_GATE_SPACE
            builder.box("pSD", low, bottom, high, t.PMOS_TOP + t.PSD_GATE_SPACE)
    return builder, wire


def pdn_chains(network):
    chains = network_chains(network_devices(network))
    if chains[0][0][0] != "N_FOOT":
        raise pcells.LayoutError("the pull-down network has no chain that starts on N_FOOT")
    for nets, _ in chains:
        split = sorted({net for net in nets if net.startswith("N_SERIES") and nets.count(net) > 1})
        if split:
            raise pcells.LayoutError(f"the inner nets {' '.join(split)} lie on two columns, which dom() and sdom() do not join")
    return chains


def dom(name="DOM_OR2", network=NETWORKS["OR2"], keeper_length=SIZES["keeper_length"]):
    (first_nets, first_inputs), *others = pdn_chains(network)
    if others:
        raise pcells.LayoutError(f"{name}: a network of more than one chain is not drawn by dom()")
    nmos = Chain("nmos", ["Y", "VSS"] + first_nets, ["N_DYN", "CLK"] + first_inputs, NMOS_WIDTH,
                 pads={index: 0 for index in range(2 + len(first_inputs))}, rising={0},
                 pins=set(range(1, 2 + len(first_inputs))), snap=0)
    pmos = Chain("pmos", ["Y", "VDD", "N_DYN", "VDD"], ["N_DYN", "CLK", "Y"], PMOS_WIDTH,
                 lengths=[t.POLY_WIDTH, t.POLY_WIDTH, keeper_length], pads={0: 0, 1: 0, 2: 0}, rising={0},
                 pins={1})
    builder, wire = build(name, [nmos], [pmos], {0: (0, lambda: nmos.column(0) - pmos.column(0))})
    # output and its pin
    y_x = nmos.column(0)
    wire.column(nmos, 0, high=t.PMOS_PAD_CONT, half=RISE_HALF)
    wire.column(pmos, 0, low=t.NMOS_PAD_CONT, half=RISE_HALF)
    wire.pin("Y", y_x - RISE_HALF, nmos.strip.columns[0][0], y_x + RISE_HALF, pmos.strip.columns[0][1])
    # n_dyn into the output inverter
    gate_x = nmos.pad_x(0)
    wire.stub("nmos", gate_x, t.PMOS_PAD_CONT)
    wire.pad("pmos", gate_x)
    # clock
    clock_x = nmos.pad_x(1)
    wire.stub("nmos", clock_x, t.PMOS_PAD_CONT, half=RISE_HALF)
    wire.pad("pmos", clock_x)
    wire.pin("CLK", clock_x - RISE_HALF, t.NMOS_PAD_CONT, clock_x + RISE_HALF, t.PMOS_PAD_CONT + t.CONT_SIZE)
    # inputs
    for index, net in enumerate(first_inputs, start=2):
        x = nmos.pad_x(index)
        wire.stub("nmos", x, INPUT_TOP, half=INPUT_HALF)
        wire.pin(net, x - INPUT_HALF, t.NMOS_PAD_CONT, x + INPUT_HALF, INPUT_TOP)
    # rails
    for chain in (nmos, pmos):
        for index, net in enumerate(chain.nets):
            if net in ("VSS", "VDD"):
                wire.to_rail(chain, index)
    # n_foot
    feet = [wire.foot_via(nmos, index) for index, net in enumerate(nmos.nets) if net == "N_FOOT"]
    if len(feet) > 1:
        wire.lane(FOOT_LANE_Y, [], feet)
    # n_dyn
    dyn = [wire.dyn_via(nmos, index, HIGH, gate_x) for index, net in enumerate(nmos.nets) if net == "N_DYN"]
    dyn.append(wire.dyn_via(pmos, 2, HIGH))
    wire.lane(HIGH, [gate_x], dyn)
    # keeper gate from the output, over the pmos row
    keeper_x = pmos.pad_x(2)
    wire.stub("pmos", keeper_x, PMOS_LANE_Y + VIA_REACH)
    wire.via(keeper_x, PMOS_LANE_Y)
    wire.via(y_x, PMOS_LANE_Y)
    wire.lane(PMOS_LANE_Y, [], [y_x, keeper_x])
    label_inner(wire, [nmos, pmos])
    return builder


def footer_order(clock_fingers, stack_fingers):
    """Nets and gates of the footer strip: MN3 first, then every finger of MN2 and MN4 in one run.

    The clock gates stay together, so that one poly bar in the pad row feeds them all.
    """
    edges = [("CLK", "N_FOOT", "N_STACK")] * clock_fingers + [("CLK", "N_STACK", "VSS")] * stack_fingers
    for start, first in (("N_STACK", "N_FOOT"), ("N_FOOT", "N_STACK")):
        trail = euler_trail(edges, first)
        if trail is not None:
            return [start, first] + trail, ["Y"] + ["CLK"] * len(edges)
    raise pcells.LayoutError(f"no single strip holds MN3 and {clock_fingers} fingers of MN2 and {stack_fingers} of MN4")


def euler_trail(edges, start):
    """Nets after start along a trail that uses every (gate, net, net) edge once, or None."""
    degree = defaultdict(int)
    adjacency = defaultdict(list)
    for index, (_, upper, lower) in enumerate(edges):
        degree[upper] += 1
        degree[lower] += 1
        adjacency[upper].append((index, lower))
        adjacency[lower].append((index, upper))
    odd = [net for net, count in degree.items() if count % 2]
    if odd and start not in odd or len(odd) > 2 or not edges or start not in degree:
        return None
    used, stack, trail = set(), [start], []
    while stack:
        net = stack[-1]
        while adjacency[net] and adjacency[net][-1][0] in used:
            adjacency[net].pop()
        if adjacency[net]:
            index, other = adjacency[net].pop()
            used.add(index)
            stack.append(other)
        else:
            trail.append(stack.pop())
    if len(used) != len(edges):
        return None
    return trail[::-1][1:]


def alternating(first, second, fingers):
    """Regions of one device folded into fingers, starting on first."""
    return [(first, second)[index % 2] for index in range(fingers + 1)]


def checked_fingers(name, fingers):
    unknown = sorted(set(fingers) - set(FINGERS))
    if unknown:
        raise pcells.LayoutError(f"{name}: the generator draws fingers of {', '.join(FINGERS)} only, not of {', '.join(unknown)}")
    counts = dict(FINGERS, **fingers)
    wrong = [device for device, count in counts.items() if not isinstance(count, int) or count < 1]
    if wrong:
        raise pcells.LayoutError(f"{name}: fingers of {', '.join(wrong)} must be whole numbers from 1")
    return counts


def sdom(name="SDOM_OR2", network=NETWORKS["OR2"], sizes=SIZES, fingers=FINGERS):
    fingers = checked_fingers(name, fingers)
    (first_nets, first_inputs), *others = pdn_chains(network)
    if others:
        raise pcells.LayoutError(f"{name}: a network of more than one chain is not drawn by sdom()")
    hold = [t.POLY_WIDTH, sizes["hold_nmos_length"]], [t.POLY_WIDTH, sizes["hold_pmos_length"]]
    keeper_fit = stacked(*hold, {0, 1})
    delay_fit = stacked(sizes["delay_nmos_lengths"], sizes["delay_pmos_lengths"], {1})
    keeper_n = Chain("nmos", ["Y_N", "VSS", "Y"], ["Y", "Y_N"], sizes["keeper_nmos_width"],
                     lengths=hold[0], pads=keeper_fit[0][0], extra=keeper_fit[0][1], rising={0, 2})
    footer_nets, footer_gates = footer_order(fingers["MN2"], fingers["MN4"])
    stack_columns = [index for index, net in enumerate(footer_nets) if net == "N_STACK"]
    # columns between the N_STACK columns keep their cuts under the lane that joins those
    under_lane = {index: (0, UNDER_HIGH_LANE) for index in range(stack_columns[0] + 1, stack_columns[-1])
                  if footer_nets[index] != "N_STACK"}
    footers = Chain("nmos", footer_nets, footer_gates, NMOS_WIDTH, pads={0: 0}, limits=under_lane)
    # the delay's first column keeps a Metal2 track free for the clock between it and MPK
    delay_n = Chain("nmos", ["CLK_N", "VSS", "CLK_E"], ["CLK", "CLK_N"], sizes["delay_nmos_width"],
                    lengths=list(sizes["delay_nmos_lengths"]), pads=delay_fit[0][0], rising={0, 2},
                    extra={0: (CLOCK_ROOM, 0), **delay_fit[0][1]})
    stage = Chain("nmos", ["Y", "N_BUF"] + first_nets, ["CLK_E", "N_DYN"] + first_inputs, NMOS_WIDTH,
                  pads={index: 0 for index in range(2 + len(first_inputs))}, rising={0},
                  pins=set(range(2, 2 + len(first_inputs))), snap=0)
    keeper_p = Chain("pmos", ["Y_N", "VDD", "Y"], ["Y", "Y_N"], sizes["keeper_pmos_width"],
                     lengths=hold[1], pads=keeper_fit[1][0], extra=keeper_fit[1][1], rising={0, 2})
    precharge = Chain("pmos", ["VDD", "N_DYN", "VDD"], ["Y", "CLK"], PMOS_WIDTH,
                      lengths=[sizes["keeper_length"], t.POLY_WIDTH], pads={0: 0})
    delay_p = Chain("pmos", ["CLK_N", "VDD", "CLK_E"], ["CLK", "CLK_N"], sizes["delay_pmos_width"],
                    lengths=list(sizes["delay_pmos_lengths"]), pads=delay_fit[1][0], rising={0, 2},
                    extra={0: (CLOCK_ROOM, 0), **delay_fit[1][1]})
    output = Chain("pmos", alternating("Y", "VDD", fingers["MPO"]), ["N_DYN"] * fingers["MPO"], PMOS_WIDTH,
                   pads={index: 0 for index in range(fingers["MPO"])}, rising={0})
    nmos = [keeper_n, footers, delay_n, stage]
    pmos = [keeper_p, precharge, delay_p, output]
    anchors = {
        0: (0, lambda: keeper_n.column(0) - keeper_p.column(0)),
        1: (1, lambda: footers.gate_x(2) - precharge.gate_x(1)),
        2: (2, lambda: delay_n.column(0) - delay_p.column(0)),
        3: (3, lambda: stage.column(0) - output.column(0)),
    }
    # the keeper's gate pad sits over MN3's, so one Metal1 line feeds both from Y
    place(nmos, pmos, anchors)
    precharge.pads[0] = footers.pad_x(0) - precharge.gate_x(0)
    left, right = precharge.strip.gate_spans[0]
    if not left <= footers.pad_x(0) <= right:
        raise pcells.LayoutError(f"{name}: MPK of {right - left} nm does not reach over MN3")
    builder, wire = build(name, nmos, pmos, anchors)
    for chain in nmos + pmos:
        for index, net in enumerate(chain.nets):
            if net in ("VSS", "VDD"):
                wire.to_rail(chain, index)

    def joined(lower, upper, index):
        """One Metal1 line through both rows on aligned columns."""
        x = lower.column(index)
        wire.column(lower, index, high=upper.strip.columns[index][1] + t.METAL1_ENDCAP, half=RISE_HALF)
        return x

    def gate_line(lower_x, upper_x=None):
        """Both gate pads and the Metal1 between them."""
        wire.stub("nmos", lower_x, t.PMOS_PAD_CONT)
        wire.pad("pmos", lower_x if upper_x is None else upper_x)
        return lower_x

    # output keeper
    keeper_sense = joined(keeper_n, keeper_p, 0)
    keeper_output = joined(keeper_n, keeper_p, 2)
    keeper_input = gate_line(keeper_n.pad_x(0))
    keeper_hold = gate_line(keeper_n.pad_x(1))
    wire.lane(LOW, [keeper_sense, keeper_hold])
    # footers: N_STACK over the row, the clock on poly bars across both rows
    stacks = footers.columns("N_STACK")
    for x in stacks:
        wire.m1(x - HALF_CUT, NMOS_CUTS[0], x + HALF_CUT, HIGH_LANE[1])
    wire.m1(stacks[0] - HALF_CUT, HIGH_LANE[0], stacks[-1] + HALF_CUT, HIGH_LANE[1])
    keeper_gates = gate_line(footers.pad_x(0))
    # the clock contacts sit on a track between MPK and the delay's first column
    lowest = precharge.strip.gate_spans[0][1] + t.POLY_SPACE + HALF_CUT + t.CONT_POLY_ENCLOSURE
    highest = delay_n.column(0) - RISE_HALF - t.METAL1_SPACE - PAD_HALF
    clock_x = t.track_x(-(-(lowest - t.TRACK_X_OFFSET) // t.TRACK_X))
    if clock_x > highest:
        raise pcells.LayoutError(f"{name}: no Metal2 track for the clock between {lowest} and {highest} nm")
    clock_bar(builder, "nmos", footers.strip.gate_spans[1][0], delay_n, 0, clock_x)
    clock_bar(builder, "pmos", precharge.strip.gate_spans[1][0], delay_p, 0, clock_x)
    wire.pad("nmos", clock_x)
    wire.pad("pmos", clock_x)
    wire.m1(clock_x - RISE_HALF, t.NMOS_PAD_CONT, clock_x + RISE_HALF, t.PMOS_PAD_CONT + t.CONT_SIZE)
    wire.pin("CLK", clock_x - RISE_HALF, t.NMOS_PAD_CONT, clock_x + RISE_HALF, t.PMOS_PAD_CONT + t.CONT_SIZE)
    # clock delay
    inverted = joined(delay_n, delay_p, 0)
    delayed = joined(delay_n, delay_p, 2)
    second = gate_line(delay_n.pad_x(1))
    wire.m1(inverted - RISE_HALF, JOG_Y - LANE_HALF, second + STUB_HALF, JOG_Y + LANE_HALF)
    # stage: output, MN5 and MNO
    output_x = joined(stage, output, 0)
    wire.pin("Y", output_x - RISE_HALF, stage.strip.columns[0][0], output_x + RISE_HALF, output.strip.columns[0][1])
    wire.stub("nmos", stage.pad_x(0), LOW + VIA_REACH)
    wire.lane(LOW, [delayed, stage.pad_x(0)])
    buffer_x, pull_up_x = stage.pad_x(1), output.pad_x(0)
    wire.stub("nmos", buffer_x, HIGH + VIA_REACH, half=PAD_HALF)
    wire.stub("pmos", pull_up_x, HIGH - VIA_REACH, half=PAD_HALF)
    # more fingers of MPO put a pad bar over MNO's stub, so the join fills the gap up to it
    join_top = HIGH + VIA_REACH
    if fingers["MPO"] > 1:
        join_top = t.PMOS_PAD_CONT + t.CONT_SIZE
        wire.m1(pull_up_x - PAD_HALF, t.PMOS_PAD_CONT, output.pad_x(fingers["MPO"] - 1) + PAD_HALF, join_top)
        for index in range(1, fingers["MPO"]):
            wire.pad("pmos", output.pad_x(index))
    wire.m1(min(buffer_x, pull_up_x) - PAD_HALF, HIGH - VIA_REACH, max(buffer_x, pull_up_x) + PAD_HALF, join_top)
    for index, net in enumerate(first_inputs, start=2):
        x = stage.pad_x(index)
        wire.stub("nmos", x, INPUT_TOP, half=INPUT_HALF)
        wire.pin(net, x - INPUT_HALF, t.NMOS_PAD_CONT, x + INPUT_HALF, INPUT_TOP)
    # n_foot on the low lane, n_dyn and y across the channel
    feet = [wire.foot_via(chain, index) for chain in (footers, stage)
            for index, net in enumerate(chain.nets) if net == "N_FOOT"]
    wire.lane(FOOT_LANE_Y, [], feet)
    dyn = [wire.dyn_via(stage, index, HIGH, buffer_x) for index, net in enumerate(stage.nets) if net == "N_DYN"]
    dyn.append(wire.dyn_via(precharge, 1, HIGH))
    wire.lane(HIGH, [buffer_x], dyn)
    # y crosses the cell over the pmos row, far from n_dyn, whose rise at each fall of CLK
    # couples into a held 1; MPK's pad steps onto its gate, clear of the VDD column beside it
    wire.lane(MIDDLE, [keeper_input, keeper_output])
    keeper_up = precharge.gate_x(0)
    wire.m1(keeper_gates - STUB_HALF, t.PMOS_PAD_CONT, keeper_up + STUB_HALF, t.PMOS_PAD_CONT + t.CONT_SIZE)
    wire.m1(keeper_up - STUB_HALF, t.PMOS_PAD_CONT, keeper_up + STUB_HALF, PMOS_LANE_Y + VIA_REACH)
    more_outputs = [output.column(index) for index, net in enumerate(output.nets) if net == "Y" and index > 0]
    wire.lane(PMOS_LANE_Y, [keeper_output, keeper_up, output_x] + more_outputs)
    label_inner(wire, nmos + pmos)
    return builder


def stacked(nmos_lengths, pmos_lengths, padded):
    """Pads and least widening that line up a two-gate nmos strip under a pmos one.

    Both strips start on the same column. The shorter gate of each pair gets extra
    diffusion after it, so that the next gate and the last column line up, and its pad
    moves onto the centre of the longer gate.
    """
    fits = ({}, {}), ({}, {})
    for index, (nmos, pmos) in enumerate(zip(nmos_lengths, pmos_lengths)):
        shorter = 0 if nmos < pmos else 1
        difference = abs(pmos - nmos)
        if difference % (2 * t.GRID):
            raise pcells.LayoutError(f"gate lengths {nmos} and {pmos} nm do not centre on the {t.GRID} nm grid")
        for side in (0, 1):
            if index in padded:
                fits[side][0][index] = difference // 2 if side == shorter and difference else 0
        if difference:
            fits[shorter][1][index + 1] = (difference, 0)
    return fits


def clock_bar(builder, kind, left, chain, index, contact_x):
    """Poly in the pad row from the gate at left to a gate of another strip, with one contact."""
    right = chain.strip.gate_spans[index][1]
    if kind == "nmos":
        low, high, cut = t.NMOS_PAD_CONT - t.CONT_POLY_ENCLOSURE, t.NMOS_PAD_TOP, t.NMOS_PAD_CONT
        builder.box("GatPoly", chain.strip.gate_spans[index][0], chain.strip.top, right, high)
    else:
        low, high, cut = t.PMOS_PAD_BOTTOM, t.PMOS_PAD_CONT + t.CONT_SIZE + t.CONT_POLY_ENCLOSURE, t.PMOS_PAD_CONT
        builder.box("GatPoly", chain.strip.gate_spans[index][0], low, right, chain.strip.bottom)
    reach = HALF_CUT + t.CONT_POLY_ENCLOSURE
    builder.box("GatPoly", min(left, contact_x - reach), low, max(right, contact_x + reach), high)
    builder.box("Cont", contact_x - HALF_CUT, cut, contact_x + HALF_CUT, cut + t.CONT_SIZE)


def label_inner(wire, chains):
    """Names the inner nets on one column each, for probes and the spacing rule."""
    named = set()
    for chain in chains:
        for index, net in enumerate(chain.nets):
            if net in ("VDD", "VSS", "Y") or net in named or chain.column(index) is None:
                continue
            low, high = chain.strip.columns[index]
            wire.name(net, chain.column(index), (low + high) // 2 // t.GRID * t.GRID)
            named.add(net)


PINS = {"A": "INPUT", "B": "INPUT", "CLK": "INPUT", "Y": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"}
# the dynamic nodes that the spacing rule binds
DYNAMIC = ("N_DYN", "N_FOOT")
GENERATORS = {
    "DOM_OR2": (dom, {"class": "CORE", "pins": PINS, "dynamic": DYNAMIC}),
    "SDOM_OR2": (sdom, {"class": "CORE", "pins": PINS, "dynamic": DYNAMIC}),
}
