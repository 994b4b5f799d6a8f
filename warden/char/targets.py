import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from warden.char import deck
from warden.char.parse import LibertyError, read_liberty

CELL = "SDOM_OR2"
OUTPUT = "Y"
SLEW_PS = 18.6
LOAD_FF = 1.0
SLEW = "input_net_transition"
LOAD = "total_output_net_capacitance"
# the time units that the Liberty reference allows
TIME_UNITS_PS = {"1ps": 1.0, "10ps": 10.0, "100ps": 100.0, "1ns": 1000.0}
LOAD_UNITS_FF = {"ff": 1.0, "pf": 1000.0}
# an index point within a billionth of the target is the target
SAME = 1e-9


class TargetError(Exception):
    pass


@dataclass(frozen=True)
class Arc:
    figure: str
    pin: str
    timing_type: str
    sense: str
    table: str


ARCS = (
    # a rising_edge arc starts at the CLK rise whatever its timing_sense says
    Arc("sdom_or2_lib_clk_rise_to_y_rise_ps", "CLK", "rising_edge", "", "cell_rise"),
    # a positive_unate cell_rise starts at the A rise
    Arc("sdom_or2_lib_a_rise_to_y_rise_ps", "A", "combinational", "positive_unate", "cell_rise"),
)


def time_unit_ps(library):
    unit = library.attributes.get("time_unit")
    if not isinstance(unit, str) or unit.strip().lower() not in TIME_UNITS_PS:
        raise TargetError(f"time_unit is {unit!r}, not one of {', '.join(TIME_UNITS_PS)}")
    return TIME_UNITS_PS[unit.strip().lower()]


def load_unit_ff(library):
    unit = library.attributes.get("capacitive_load_unit")
    if not isinstance(unit, list) or len(unit) != 2 or unit[1].strip().lower() not in LOAD_UNITS_FF:
        raise TargetError(f"capacitive_load_unit is {unit!r}, not (number, ff) or (number, pf)")
    try:
        scale = float(unit[0])
    except ValueError:
        raise TargetError(f"capacitive_load_unit is {unit!r}, and {unit[0]!r} is not a number") from None
    if not math.isfinite(scale) or scale <= 0:
        raise TargetError(f"capacitive_load_unit is {unit!r}, not a positive number")
    return scale * LOAD_UNITS_FF[unit[1].strip().lower()]


def timing_group(library, arc):
    cell = library.find("cell", CELL)
    if cell is None:
        raise TargetError(f"no cell {CELL}")
    pin = cell.find("pin", OUTPUT)
    if pin is None:
        raise TargetError(f"{CELL} has no pin {OUTPUT}")
    # a timing group without timing_type is combinational in Liberty
    found = [timing for timing in pin.all("timing")
             if arc.pin in str(timing.attributes.get("related_pin", "")).split()
             and timing.attributes.get("timing_type", "combinational") == arc.timing_type]
    if len(found) != 1:
        lines = f", lines {', '.join(str(timing.line) for timing in found)}" if found else ""
        raise TargetError(f"{CELL} pin {OUTPUT} has {len(found)} {arc.timing_type} timing groups related to "
                          f"{arc.pin}{lines}, expected one")
    timing = found[0]
    sense = timing.attributes.get("timing_sense", "none")
    if arc.sense and sense != arc.sense:
        raise TargetError(f"{CELL} pin {OUTPUT}, the arc from {arc.pin} on line {timing.line} has timing_sense "
                          f"{sense}, expected {arc.sense}")
    return timing


def position(index, target, scale, what, label):
    """The place of the target in an index whose values, times the scale, are in the target's unit."""
    found = [place for place, value in enumerate(index) if math.isclose(value * scale, target, rel_tol=SAME)]
    if len(found) != 1:
        points = ", ".join(f"{value:g}" for value in index)
        raise TargetError(f"{label}: {what} {target:g} is {'twice' if found else 'no point'} in its index ({points})")
    return found[0]


def entry(library, arc, slew_ps=SLEW_PS, load_ff=LOAD_FF):
    """The table entry of an arc at one slew and load, in ps; a point between index points fails."""
    time_scale, load_scale = time_unit_ps(library), load_unit_ff(library)
    timing = timing_group(library, arc)
    where = f"{CELL} pin {OUTPUT}, the arc from {arc.pin} on line {timing.line}"
    group = timing.find(arc.table)
    if group is None:
        raise TargetError(f"{where} has no {arc.table}")
    label = f"{where}, {arc.table}"
    table = group.table()
    if len(table.variables) != 2 or set(table.variables) != {SLEW, LOAD}:
        raise TargetError(f"{label}: variables are {table.variables}, expected {SLEW} and {LOAD}")
    slews, loads = (table.index_1, table.index_2) if table.variables[0] == SLEW else (table.index_2, table.index_1)
    slew = position(slews, slew_ps, time_scale, "slew (ps)", label)
    load = position(loads, load_ff, load_scale, "load (fF)", label)
    row, column = (slew, load) if table.variables[0] == SLEW else (load, slew)
    value = table.values[row][column]
    if not math.isfinite(value):
        raise TargetError(f"{label}: the entry at {slew_ps:g} ps and {load_ff:g} fF is {value}")
    return value * time_scale


def check_ports(library, netlist):
    """The Liberty's pins of the cell are the ports of the netlist's subcircuit, so both are of one cell."""
    cell = library.find("cell", CELL)
    if cell is None:
        raise TargetError(f"no cell {CELL}")
    pins = {group.name.upper() for group in cell.groups if group.kind in ("pin", "pg_pin")}
    ports = {port.upper() for port in deck.subcircuit_ports(netlist, CELL)}
    if pins != ports:
        raise TargetError(f"{CELL} has pins {' '.join(sorted(pins))} in the Liberty and ports "
                          f"{' '.join(sorted(ports))} in {netlist}")


def figures(library):
    return {arc.figure: entry(library, arc) for arc in ARCS}


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    if arguments:
        print("usage: python -m warden.char.targets, with SIGNOFF_CORNER and SIGNOFF_NETLIST set", file=sys.stderr)
        return 2
    missing = [name for name in ("SIGNOFF_CORNER", "SIGNOFF_NETLIST") if not os.environ.get(name)]
    if missing:
        print(f"no figure: {' and '.join(missing)} {'is' if len(missing) == 1 else 'are'} not set", file=sys.stderr)
        return 1
    path = Path(f"lib/warden_sg13g2_{os.environ['SIGNOFF_CORNER']}.lib")
    try:
        library = read_liberty(path)
        check_ports(library, os.environ["SIGNOFF_NETLIST"])
        found = figures(library)
    except (LibertyError, deck.DeckError, OSError) as error:
        print(f"no figure: {error}", file=sys.stderr)
        return 1
    except TargetError as error:
        print(f"no figure: {path}: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
