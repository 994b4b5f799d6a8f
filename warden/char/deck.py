import re
from dataclasses import dataclass
from pathlib import Path

SLEWS_NS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
LOADS_PF = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)

# the kit's grid with a point in each wide gap, so that interpolation between points holds
DENSE_SLEWS_NS = (0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074)
DENSE_LOADS_PF = (0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.0864, 0.108, 0.144, 0.18, 0.24, 0.3)

# a 20 % to 80 % slew is 60 % of a straight rail-to-rail ramp
RAMP_PER_SLEW = 1 / 0.6
SETUP_RAMP_NS = 0.05

# set-up steps and the settling after the measured edge grow with the largest load
GAP_NS = 1.5
GAP_NS_PER_PF = 20.0
SETTLE_NS = 2.0
SETTLE_NS_PER_PF = 30.0
# slow nodes such as a footer node charged through the network settle over microseconds
HOLD_NS = 100e3
HOLD_MAX_STEP_NS = 1e3
MAX_STEP_NS = 0.5

# trtol below the default keeps fast output edges after slow input ramps within a picosecond
# the supply charge is integrated by the simulator on a capacitor of CHARGE_PF, fed by a copy of
# the supply current, because a trapezoidal sum over the saved points of a gear run misses up to
# a fifth of it; the resistor only gives the node a DC level
CHARGE_PF = 1.0
CHARGE_OHM = 1e9

OPTIONS = ".option klu {method} chgtol=1e-16 abstol=1.2e-09 trtol=0.5"
# trapezoidal integration moved the pin runs' energies by up to 32 %, the leakage by a factor of 29 and
# a CLK-high width at ss by 2.5 ps against gear, so every run integrates with gear
METHOD = "method=gear reltol=1e-3"


class DeckError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass(frozen=True)
class Timing:
    gap: float
    edge_start: float
    ramp: float
    edge_mid: float
    end: float


def subcircuit_ports(netlist, cell):
    text = Path(netlist).read_text()
    text = re.sub(r"\n\+", " ", text)
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", text, re.IGNORECASE | re.MULTILINE)
    if not match:
        raise DeckError(f"{netlist}: no .subckt {cell}")
    return tuple(port for port in match.group(1).split() if "=" not in port)


def timing(steps, slew, loads):
    gap = GAP_NS + GAP_NS_PER_PF * max(loads)
    ramp = slew * RAMP_PER_SLEW
    edge_start = gap * (len(steps) + 1)
    end = edge_start + ramp + SETTLE_NS + SETTLE_NS_PER_PF * max(loads)
    return Timing(gap, edge_start, ramp, edge_start + ramp / 2, end)


def pwl(points):
    text = " ".join(f"{t:.6g}n {v:.6g}" for t, v in points)
    return f"pwl({text})"


def ramp_source(pin, points, vdd, width):
    """A pwl source of a pin from (time in ns, share of VDD) points, each edge a straight ramp of the given
    width centred on its time."""
    text = [f"0 {points[0][1] * vdd:g}"]
    level = points[0][1]
    for moment, new in points[1:]:
        text.append(f"{moment - width / 2:.6f}n {level * vdd:g}")
        text.append(f"{moment + width / 2:.6f}n {new * vdd:g}")
        level = new
    return f"V{pin} {pin.lower()} 0 pwl({' '.join(text)})"


def waveform(pin, start, steps, vdd, gap, edge=None):
    """Points of one input: sharp set-up steps at multiples of gap, then the measured ramp."""
    level = start.get(pin, 0)
    points = [(0.0, level * vdd)]
    for index, step in enumerate(steps):
        if pin in step and step[pin] != level:
            middle = gap * (index + 1)
            points.append((middle - SETUP_RAMP_NS / 2, level * vdd))
            level = step[pin]
            points.append((middle + SETUP_RAMP_NS / 2, level * vdd))
    if edge is not None:
        rising, begin, ramp = edge
        if level == int(rising):
            raise DeckError(f"{pin} is already {'high' if rising else 'low'} before its measured edge")
        points.append((begin, level * vdd))
        points.append((begin + ramp, int(rising) * vdd))
    return points


def header(title, corner, netlist):
    return [
        f"* {title}",
        f".lib cornerMOSlv.lib mos_{corner.process}",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
        f'.include "{Path(netlist).resolve()}"',
        OPTIONS.format(method=METHOD),
        "VSS vss 0 0",
    ]


def instance(copy, ports, cell, connections):
    nodes = []
    for port in ports:
        if port not in connections:
            raise DeckError(f"{cell}: port {port} of the netlist has no connection in the deck")
        nodes.append(connections[port])
    return f"X{copy} {' '.join(nodes)} {cell}"


def control(end, step, saved, out, largest=None):
    return [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        f"tran {step:.6g}n {end:.6g}n 0 {largest or step * 10:.6g}n",
        "let reached = time[length(time) - 1]",
        f"if reached < {end:.6g}e-9 - 1e-13",
        '  echo "deck: the transient stopped at $&reached s"',
        "  quit 1",
        "end",
        f"wrdata {out} {' '.join(saved)}",
        "quit 0",
        ".endc",
        ".end",
    ]


def charge_meter(source, node):
    """A node whose voltage times CHARGE_PF is the charge that a source has delivered."""
    return [
        f"FQ_{node} {node} 0 {source} 1",
        f"CQ_{node} {node} 0 {CHARGE_PF:g}p",
        f"RQ_{node} {node} 0 {CHARGE_OHM:g}",
    ]


def arc_deck(cell, sequence, slew, loads, corner, netlist, out="waves.txt"):
    """One sequence at one input slew, with a copy of the cell for each load."""
    ports = subcircuit_ports(netlist, cell.name)
    when = timing(sequence.steps, slew, loads)
    lines = header(f"{cell.name} {sequence.pin} {'rise' if sequence.rising else 'fall'}, "
                   f"slew {slew:g} ns, {sequence.about}", corner, netlist)
    for pin in cell.inputs:
        edge = (sequence.rising, when.edge_start, when.ramp) if pin == sequence.pin else None
        points = waveform(pin, sequence.start, sequence.steps, corner.vdd, when.gap, edge)
        lines.append(f"V{pin} in_{pin.lower()} 0 {pwl(points)}")
    saved = [f"v(in_{sequence.pin.lower()})", f"i(V{sequence.pin})", "v(q_in)"]
    lines += charge_meter(f"V{sequence.pin}", "q_in")
    for copy, load in enumerate(loads):
        connections = {pin: f"in_{pin.lower()}" for pin in cell.inputs}
        connections[cell.output] = f"out_{copy}"
        connections[cell.supply] = f"vdd_{copy}"
        connections[cell.ground] = "vss"
        lines.append(f"VDD{copy} vdd_{copy} 0 {corner.vdd:g}")
        lines.append(instance(copy, ports, cell.name, connections))
        lines.append(f"CL{copy} out_{copy} 0 {load * 1e3:.6g}f")
        lines += charge_meter(f"VDD{copy}", f"q_{copy}")
        saved += [f"v(out_{copy})", f"i(VDD{copy})", f"v(q_{copy})"]
    lines += control(when.end, min(when.ramp / 20, 0.002), saved, out, MAX_STEP_NS)
    return "\n".join(lines) + "\n", when


def state_deck(cell, corner, netlist, load, out="waves.txt"):
    """Every leakage state of the cell at once, a copy of the cell and its own inputs for each."""
    ports = subcircuit_ports(netlist, cell.name)
    longest = max(len(state.steps) for state in cell.states)
    gap = GAP_NS + GAP_NS_PER_PF * load
    end = gap * (longest + 1) + HOLD_NS
    lines = header(f"{cell.name} leakage states", corner, netlist)
    saved = []
    for copy, state in enumerate(cell.states):
        connections = {}
        for pin in cell.inputs:
            points = waveform(pin, state.start, state.steps, corner.vdd, gap)
            lines.append(f"V{pin}_{copy} in_{pin.lower()}_{copy} 0 {pwl(points)}")
            connections[pin] = f"in_{pin.lower()}_{copy}"
            saved += [f"v(in_{pin.lower()}_{copy})", f"i(V{pin}_{copy})"]
        if cell.output:
            connections[cell.output] = f"out_{copy}"
            lines.append(f"CL{copy} out_{copy} 0 {load * 1e3:.6g}f")
            saved.append(f"v(out_{copy})")
        connections[cell.supply] = f"vdd_{copy}"
        connections[cell.ground] = "vss"
        lines.append(f"VDD{copy} vdd_{copy} 0 {corner.vdd:g}")
        lines.append(instance(copy, ports, cell.name, connections))
        saved.append(f"i(VDD{copy})")
    lines += control(end, 0.01, saved, out, HOLD_MAX_STEP_NS)
    return "\n".join(lines) + "\n", end
