import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from warden.char import deck
from warden.char.parse import LibertyError, read_liberty

SLEW_NS = 0.0186
# a straight ramp whose 20 % to 80 % time is the slew
RAMP_NS = SLEW_NS / 0.6
SMALLEST_LOAD_PF = 0.001
# a trial short of the published value moves it by 30 %, and by 10 ps at least
SHORT_SHARE = 0.3
SHORT_LEAST_NS = 0.01
PHASE_NS = 4.0
PRINTED = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$", re.MULTILINE)


class SecondError(Exception):
    pass


@dataclass(frozen=True)
class Entry:
    name: str
    pin: str
    timing_type: str
    edge: str
    # also simulated at the smallest load, where the CLK-low width of DOM_OR2 is longest
    light: bool = False


ENTRIES = {
    "DOM_OR2": (
        Entry("setup_rising", "A", "setup_rising", "fall"),
        Entry("hold_rising", "A", "hold_rising", "fall"),
        Entry("width_high", "CLK", "min_pulse_width", "rise"),
        Entry("width_low", "CLK", "min_pulse_width", "fall", light=True),
    ),
    "SDOM_OR2": (
        Entry("width_high", "CLK", "min_pulse_width", "rise"),
        Entry("width_low", "CLK", "min_pulse_width", "fall", light=True),
    ),
}


def published(library, cell, entry):
    """The first table entry, at the smallest slews, of one constraint of the Liberty."""
    pin = library.find("cell", cell).find("pin", entry.pin)
    for timing in pin.all("timing"):
        if timing.attributes.get("timing_type") == entry.timing_type:
            table = timing.find(f"{entry.edge}_constraint")
            if table is None:
                break
            return table.table().values[0][0]
    raise SecondError(f"{cell}: no {entry.edge} {entry.timing_type} on pin {entry.pin}")


def largest_load(library, cell):
    value = library.find("cell", cell).find("pin", "Y").attributes.get("max_capacitance")
    if value is None:
        raise SecondError(f"{cell}: Y states no max_capacitance")
    return float(value)


def short(value):
    return value - max(SHORT_SHARE * abs(value), SHORT_LEAST_NS)


def sequence(entry, value, held, falling):
    """Clock and data points, the end, the measures and the margin of one trial at a value, in ns."""
    p = PHASE_NS
    if entry.name == "setup_rising":
        clock = [(0, 0), (p, 1), (2 * p, 0), (4 * p, 1), (5 * p, 0)]
        data = [(0, 0), (2 * p + 1, 1), (4 * p - value, 0)]
        measures = [f"meas tran dyn min v(x1.n_dyn) from={4 * p}n to={5 * p - 0.1}n",
                    f"meas tran out max v(y) from={4 * p}n to={5 * p - 0.1}n"]
        return clock, data, 6 * p, measures, "min(dyn / vdd - 0.9, 0.1 - out / vdd)"
    if entry.name == "hold_rising":
        clock = [(0, 0), (p, 1), (2 * p, 0), (4 * p, 1), (5 * p, 0)]
        data = [(0, 0), (2 * p + 1, 1), (4 * p + value, 0)]
        check = 6 * p - 0.1 if held else 5 * p - 0.1
        measures = [f"meas tran out find v(y) at={check}n", f"meas tran peak max v(y) from={4 * p}n to={check}n"]
        return clock, data, 6 * p, measures, "min(out, peak) / vdd - 0.9"
    if entry.name == "width_high":
        clock = [(0, 0), (p, 1), (2 * p, 0), (4 * p, 1), (4 * p + value, 0)]
        data = [(0, 1), (2 * p + 1, 0)] if falling else [(0, 0), (2 * p + 1, 1)]
        # Y within 10 % of its new level when CLK falls through 50 %, and a held level still there at the
        # end of the next precharge
        measures = [f"meas tran fell find v(y) at={4 * p + value}n"]
        later = 5 * p + value if held else 4 * p + value
        measures.append(f"meas tran later find v(y) at={later}n")
        margin = "0.1 - max(fell, later) / vdd" if falling else "min(fell, later) / vdd - 0.9"
        return clock, data, later + 0.1, measures, margin
    if entry.name == "width_low":
        clock = [(0, 0), (p, 1), (2 * p, 0), (2 * p + value, 1)]
        end = 2 * p + value + RAMP_NS / 2
        measures = [f"meas tran dyn max v(x1.n_dyn) from={2 * p}n to={end}n"]
        return clock, [(0, 1)], end + 0.1, measures, "dyn / vdd - 0.9"
    raise SecondError(f"no sequence for {entry.name}")


def trial_deck(header, netlist, cell, entry, value, load, vdd, held, falling=False):
    clock, data, end, measures, margin = sequence(entry, value, held, falling)
    ports = deck.subcircuit_ports(netlist, cell)
    nodes = {"A": "a", "B": "b", "CLK": "clk", "Y": "y", "VDD": "vdd", "VSS": "0"}
    lines = [f"* {cell} {entry.name} at {value * 1e3:.2f} ps", header, f'.include "{netlist}"',
             f"VDD vdd 0 {vdd:g}", deck.ramp_source("CLK", clock, vdd, RAMP_NS),
             deck.ramp_source("A", data, vdd, RAMP_NS), "VB b 0 0",
             f"X1 {' '.join(nodes[port] for port in ports)} {cell}", f"CL y 0 {load * 1e3:.6g}f",
             ".control", "set num_threads=1", f"tran 1p {end:.6f}n 0 20p"]
    lines += measures
    lines += [f"let vdd = {vdd:g}", f"let margin = 100 * ({margin})", 'echo "margin = $&margin"', "quit 0",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def margin_of(output, deck_path):
    """The margin that a trial's ngspice run printed, in % of VDD; anything else fails."""
    found = [value for name, value in PRINTED.findall(output) if name == "margin"]
    if len(found) != 1:
        raise SecondError(f"{deck_path}: {len(found)} margin lines in the output")
    try:
        return float(found[0])
    except ValueError:
        raise SecondError(f"{deck_path}: margin '{found[0]}' is not a number") from None


def simulate(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(output)
    if done.returncode != 0 or re.search(r"^\s*error", output, re.IGNORECASE | re.MULTILINE):
        raise SecondError(f"{path}: ngspice failed")
    return margin_of(output, path)


def least(margins):
    return min(margins)


def deepest_miss(margins):
    """How far the worst of the trials short of a value misses its criterion, in % of VDD."""
    return -min(margins)


def loads(entry, library, cell):
    """The loads of one entry by the suffix of their figures: a pulse width at the largest load, and the
    entries marked light also at the smallest."""
    if entry.timing_type != "min_pulse_width":
        return {"": SMALLEST_LOAD_PF}
    found = {"": largest_load(library, cell)}
    if entry.light:
        found["_light"] = SMALLEST_LOAD_PF
    return found


def check(cell, library, header, netlist, folder, vdd):
    held = cell == "SDOM_OR2"
    figures = {}
    for entry in ENTRIES[cell]:
        value = published(library, cell, entry)
        # the published CLK-high width of an SDOM cell is the larger of a rise and a fall from a held 1
        edges = (False, True) if held and entry.name == "width_high" else (False,)
        prefix = f"{cell.lower()}_{entry.name}"
        figures[f"{prefix}_ps"] = value * 1e3
        misses = []
        for suffix, load in loads(entry, library, cell).items():
            works = []
            for falling in edges:
                name = f"{entry.name}{'_fall' if falling else ''}{suffix}"
                works.append(simulate(folder, f"{name}_works",
                                      trial_deck(header, netlist, cell, entry, value, load, vdd, held, falling)))
                misses.append(simulate(folder, f"{name}_short", trial_deck(header, netlist, cell, entry, short(value),
                                                                           load, vdd, held, falling)))
            figures[f"{prefix}{suffix}_margin_pct"] = least(works)
        # the short trial need fail only at the load that sets the published value
        figures[f"{prefix}_short_miss_pct"] = deepest_miss(misses)
    return figures


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    if len(arguments) != 1 or arguments[0] not in ENTRIES:
        print(f"usage: python -m warden.char.second {'|'.join(ENTRIES)}", file=sys.stderr)
        return 2
    cell = arguments[0]
    try:
        corner = os.environ["SIGNOFF_CORNER"]
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        library = read_liberty(Path(f"lib/warden_sg13g2_{corner}.lib"))
        figures = check(cell, library, header, netlist, folder, vdd)
    except (KeyError, ValueError, OSError, LibertyError, SecondError, deck.DeckError) as error:
        print(f"second simulation failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
