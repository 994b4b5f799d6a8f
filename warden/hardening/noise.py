import itertools
import math
import sys
from pathlib import Path

from warden.char.deck import DeckError, subcircuit_ports
from warden.hardening.common import StudyError, bisect, run, setting

CELLS = ("DOM_OR2", "SDOM_OR2")
# the smallest load of the tables
LOAD_FF = 1.0
EDGE_NS = 0.01
CLOCK_RISE_NS = 0.5
# SDOM_OR2 comes out of the first precharge with Y at 1, and evaluation with the inputs low takes it
# under 1 mV in 1.5 ns at tt; every run checks that Y is within 5 % of VDD of 0 when the noise starts.
START_NS = 2.0
SETTLED_SHARE = 0.05

# The sweep starts later than the pulses, because its first step of 1.8 mV on the inputs reads Y's
# recovery as gain: with MN4 drawn in two fingers, at slow 25 C, Y stood 2.45 mV below VSS at 2 ns and
# the first step read a gain of 1.36. By 5.3 ns it had settled within 5 uV.
SWEEP_START_NS = 20.0
# The ramp runs from 0 to VDD, together on A and B. N_DYN follows the keeper's fight with the inputs
# slowly: on DOM_OR2 at tt a 20 ns ramp read UNG 20 mV above the DC transfer curve, and slowing 1.28 us
# to 5 us moved it by 0.3 mV, so 2 us is slow enough.
SWEEP_NS = 2000.0
SWEEP_POINTS = 600

THESIS_WIDTH_PS = 30
# The curve starts at 100 ps. In 50 ps SDOM_OR2 flips only at 4.0 VDD at tt 25 C and 4.5 VDD at tt
# -40 C, because the footer stack and not A's overdrive limits how fast N_DYN falls, and at ss 125 C no
# amplitude up to 6 VDD flips either cell. Amplitudes run from 0 to 5 VDD; no coupled noise reaches that,
# so a point above 2 VDD means that width cannot flip the cell in practice.
WIDTHS_PS = (100, 150, 200, 300, 400, 700, 1000, 2000)
TOP_SHARE = 5.0
# to 12 mV at tt
STEPS = 9
# Y watched 1 ns after the pulse; 3 ns moved no point
WATCH_NS = 1.0
# 5 ps moved only the 50 ps point, by 1 %
STEP_LIMIT_PS = 10


def unity_level(levels, outputs):
    """The input level where dV(Y)/dV(in) first reaches 1, between the two sampled gains around it."""
    if len(levels) != len(outputs) or len(levels) < 3:
        raise StudyError(f"{len(levels)} input levels against {len(outputs)} outputs")
    if not all(math.isfinite(value) for value in (*levels, *outputs)):
        raise StudyError("the sweep holds a value that is not a number")
    below = None
    for index in range(len(levels) - 1):
        step = levels[index + 1] - levels[index]
        if step <= 0:
            raise StudyError(f"the input level does not rise after {levels[index]:g} V")
        gain = (outputs[index + 1] - outputs[index]) / step
        middle = (levels[index] + levels[index + 1]) / 2
        if gain >= 1:
            if below is None:
                raise StudyError(f"the gain is {gain:.3g} at the first step already")
            level, previous = below
            return level + (1 - previous) * (middle - level) / (gain - previous)
        below = (middle, gain)
    raise StudyError(f"the gain does not reach 1 up to {levels[-1]:g} V")


def flipped(peak, vdd):
    return peak > vdd / 2


def ante(curve):
    """ANTE = (1/K) * sum of V**2 * T over the K points of the curve, in V**2 ns, with V the least amplitude
    that flips and T the pulse width."""
    points = list(curve)
    if not points:
        raise StudyError("no points on the noise immunity curve")
    return sum(amplitude ** 2 * width_ps / 1000 for width_ps, amplitude in points) / len(points)


def read_sweep(path, points):
    """Input levels and Y from a sweep that wrdata wrote; a missing, short or garbled file fails."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise StudyError(f"{path}: {error.strerror}") from None
    if not lines or lines[0].split() != ["time", "v(in)", "v(y)"]:
        raise StudyError(f"{path}: no time, v(in) and v(y) columns")
    levels, outputs = [], []
    for line in lines[1:]:
        try:
            _, level, output = (float(word) for word in line.split())
        except ValueError:
            raise StudyError(f"{path}: unread line {line!r}") from None
        levels.append(level)
        outputs.append(output)
    if len(levels) != points:
        raise StudyError(f"{path}: {len(levels)} rows where ngspice sampled {points}")
    return levels, outputs


def pwl(points):
    return "pwl(" + " ".join(f"{moment:.6g}n {level:.6g}" for moment, level in points) + ")"


def pulse(width_ps, amplitude):
    """A trapezoid from START_NS whose width is taken at half its amplitude."""
    width = width_ps / 1000
    return pwl([(0, 0), (START_NS, 0), (START_NS + EDGE_NS, amplitude), (START_NS + width, amplitude),
                (START_NS + width + EDGE_NS, 0)])


def circuit(title, where, cell, inputs):
    """The cell with its clock high after a precharge, a load on Y and the given input sources."""
    try:
        ports = subcircuit_ports(where.netlist, cell)
    except (DeckError, OSError) as error:
        raise StudyError(str(error)) from None
    nodes = {"CLK": "clk", "Y": "y", "VDD": "vdd", "VSS": "0"}
    nodes.update((pin, node) for pin, (node, _) in inputs.items())
    if set(ports) != set(nodes):
        raise StudyError(f"{where.netlist}: {cell} has ports {' '.join(ports)}")
    sources = {node: source for node, source in inputs.values()}
    clock = pwl([(0, 0), (CLOCK_RISE_NS, 0), (CLOCK_RISE_NS + EDGE_NS, where.vdd)])
    return [f"* {cell} {title}", where.header, f'.include "{where.netlist.resolve()}"',
            f"VDD vdd 0 {where.vdd:g}", f"VCLK clk 0 {clock}",
            *(f"V{node.upper()} {node} 0 {source}" for node, source in sources.items()),
            f"X1 {' '.join(nodes[port] for port in ports)} {cell}", f"CL y 0 {LOAD_FF:g}f"]


def together(source):
    return {"A": ("in", source), "B": ("in", source)}


def sweep_deck(where, cell, name):
    step = SWEEP_NS / SWEEP_POINTS
    end = SWEEP_START_NS + SWEEP_NS
    lines = circuit("unity noise gain", where, cell, together(pwl([(0, 0), (SWEEP_START_NS, 0), (end, where.vdd)])))
    # The trapezoidal rule rings at steps this long: on SDOM_OR2 at ff -40 C, Y swung by 0.1 mV from
    # point to point and started 3 mV below 0. Gear's rule agreed with 0.1 ns steps to 0.04 mV.
    lines += [".options method=gear", ".control", "set num_threads=1",
              f"tran {step:.6g}n {end:.6g}n {SWEEP_START_NS:g}n {step:.6g}n", "linearize v(in) v(y)",
              "set wr_singlescale", "set wr_vecnames", f"wrdata {name}.txt v(in) v(y)",
              "let points = length(v(y))", 'echo "points = $&points"', "quit 0", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pulse_deck(where, cell, inputs, width_ps, title):
    end = START_NS + width_ps / 1000 + EDGE_NS + WATCH_NS
    lines = circuit(title, where, cell, inputs)
    lines += [".control", "set num_threads=1", f"tran 1p {end:.6g}n 0 {STEP_LIMIT_PS}p",
              f"meas tran y_start find v(y) at={START_NS:g}n",
              f"meas tran y_peak max v(y) from={START_NS:g}n to={end:.6g}n",
              'echo "settled = $&y_start"', 'echo "peak = $&y_peak"', "quit 0", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def settled(level, where, name):
    if abs(level) > SETTLED_SHARE * where.vdd:
        raise StudyError(f"{name}: Y is at {level:.3g} V, not at 0, when the noise starts")


def unity_noise_gain(where, cell):
    name = "unity_noise_gain"
    found = run(where.folder, name, sweep_deck(where, cell, name), ("points",))
    levels, outputs = read_sweep(where.folder / f"{name}.txt", int(found["points"]))
    settled(outputs[0], where, name)
    return unity_level(levels, outputs)


def peak(where, cell, name, inputs, width_ps, title):
    found = run(where.folder, name, pulse_deck(where, cell, inputs, width_ps, title), ("settled", "peak"))
    settled(found["settled"], where, name)
    return found["peak"]


def thesis_peak(where, cell):
    source = pulse(THESIS_WIDTH_PS, where.vdd)
    return peak(where, cell, f"pulse_{THESIS_WIDTH_PS}ps", together(source), THESIS_WIDTH_PS,
                f"{THESIS_WIDTH_PS} ps pulses of VDD on every input")


def immunity(where, cell, width_ps):
    """The least amplitude of a pulse on A that flips Y, B held low."""
    trials = itertools.count(1)

    def flips(amplitude):
        name = f"immunity_{width_ps}ps_trial{next(trials):02d}"
        inputs = {"A": ("a", pulse(width_ps, amplitude)), "B": ("b", "0")}
        title = f"{width_ps} ps pulse of {amplitude:.4g} V on A"
        return flipped(peak(where, cell, name, inputs, width_ps, title), where.vdd)

    try:
        return bisect(flips, 0.0, TOP_SHARE * where.vdd, STEPS)
    except StudyError as error:
        raise StudyError(f"{width_ps} ps on A: {error}") from None


def study(cell, where, widths=WIDTHS_PS):
    """UNG, the 30 ps peak and the curve at the given widths, with its ANTE where it has every width."""
    prefix = cell.lower()
    figures = {f"{prefix}_ung_v": unity_noise_gain(where, cell),
               f"{prefix}_pulse_{THESIS_WIDTH_PS}ps_peak_v": thesis_peak(where, cell)}
    curve = [(width, immunity(where, cell, width)) for width in widths]
    for width, amplitude in curve:
        figures[f"{prefix}_immunity_{width}ps_v"] = amplitude
    if tuple(widths) == WIDTHS_PS:
        figures[f"{prefix}_ante_v2ns"] = ante(curve)
    return figures


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    widths = WIDTHS_PS
    if len(arguments) == 3 and arguments[1] == "--width" and arguments[2].isdigit():
        widths = (int(arguments[2]),)
        arguments = arguments[:1]
    if len(arguments) != 1 or arguments[0] not in CELLS or not all(width in WIDTHS_PS for width in widths):
        print(f"usage: python3 -m warden.hardening.noise {'|'.join(CELLS)} [--width PS]", file=sys.stderr)
        return 2
    try:
        figures = study(arguments[0], setting(), widths)
    except (StudyError, OSError) as error:
        print(f"noise study of {arguments[0]} failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
