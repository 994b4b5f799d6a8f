import argparse
import collections
import pathlib
import re
import shlex
import sys

from warden.char.parse import LibertyError, read_liberty
from warden.char.targets import TargetError, position

# each delay is the table entry at the kit's second slew and second load, which every cell's grid holds
SLEW_NS = 0.0966
LOAD_PF = 0.0234
# each timing check limit is the table entry at these positions, 0.0186 ns data and clock slews in the grid
DATA_SLEW_INDEX = 0
CLOCK_SLEW_INDEX = 0

CORNERS = ("fast", "typ", "slow")
SLEW = "input_net_transition"
LOAD = "total_output_net_capacitance"
EDGES = {"combinational": "", "rising_edge": "posedge ", "falling_edge": "negedge "}
CHECK_TYPES = {"setup_rising": ("setup", "posedge"), "hold_rising": ("hold", "posedge"),
               "setup_falling": ("setup", "negedge"), "hold_falling": ("hold", "negedge"),
               "min_pulse_width": ("width", None)}
CONSTRAINT_EDGES = {"rise": "posedge", "fall": "negedge"}
CONSTRAINED = "constrained_pin_transition"
RELATED = "related_pin_transition"
STATES = (("latch", "data_in"), ("ff", "next_state"))
IDENTIFIER = re.compile(r"[A-Za-z_]\w*")

Arc = collections.namedtuple("Arc", "timing_type related output data")
Limit = collections.namedtuple("Limit", "value slews line")
Check = collections.namedtuple("Check", "kind clock clock_edge data data_edge")


class ModelError(Exception):
    pass


def check_units(library, source):
    if library.attributes.get("time_unit") != "1ns":
        raise ModelError(f"{source}: time_unit is {library.attributes.get('time_unit')}, expected 1ns")
    load_unit = [word.lower() for word in library.attributes.get("capacitive_load_unit", [])]
    if load_unit != ["1", "pf"]:
        raise ModelError(f"{source}: capacitive_load_unit is {load_unit}, expected (1, pf)")


def pick(table_group, where):
    table = table_group.table()
    if table.variables == [SLEW, LOAD]:
        slews, loads = table.index_1, table.index_2
    elif table.variables == [LOAD, SLEW]:
        slews, loads = table.index_2, table.index_1
    else:
        raise ModelError(f"{where}: {table_group.kind} on line {table_group.line} has variables "
                         f"{table.variables}, expected {SLEW} and {LOAD}")
    label = f"{where}: {table_group.kind} on line {table_group.line}"
    try:
        slew = position(slews, SLEW_NS, 1.0, "slew (ns)", label)
        load = position(loads, LOAD_PF, 1.0, "load (pF)", label)
    except TargetError as error:
        raise ModelError(str(error)) from None
    row, column = (slew, load) if table.variables == [SLEW, LOAD] else (load, slew)
    return table.values[row][column]


def data_pin(cell, output, inputs):
    """The first input of the data of the latch or flip-flop behind an output, else the output."""
    named = set(IDENTIFIER.findall(output.attributes.get("function", "")))
    for kind, attribute in STATES:
        for state in cell.all(kind):
            if named & set(state.args):
                for name in IDENTIFIER.findall(state.attributes.get(attribute, "")):
                    if name in inputs:
                        return name
    return output.name


def cell_arcs(library, name, source):
    """Arc -> {"rise": delay, "fall": delay}, the larger where several timing groups share an arc."""
    cell = library.find("cell", name)
    inputs = {pin.name for pin in cell.all("pin") if pin.attributes.get("direction") == "input"}
    arcs = {}
    for pin in cell.all("pin"):
        for timing in pin.all("timing"):
            where = f"cell {name}, pin {pin.name}, timing on line {timing.line} of {source}"
            timing_type = timing.attributes.get("timing_type", "combinational")
            if timing_type in CHECK_TYPES:
                continue
            if timing_type not in EDGES:
                raise ModelError(f"{where}: timing_type {timing_type} is not written")
            if pin.attributes.get("direction") not in ("output", "inout"):
                raise ModelError(f"{where}: a {timing_type} arc to a pin of direction "
                                 f"{pin.attributes.get('direction')}")
            related = timing.attributes.get("related_pin", "").split()
            if not related:
                raise ModelError(f"{where}: no related_pin")
            tables = {edge: timing.find(f"cell_{edge}") for edge in ("rise", "fall")}
            if not any(tables.values()):
                raise ModelError(f"{where}: neither cell_rise nor cell_fall")
            data = None if timing_type == "combinational" else data_pin(cell, pin, inputs)
            for other in related:
                delays = arcs.setdefault(Arc(timing_type, other, pin.name, data), {})
                for edge, group in tables.items():
                    if group is not None:
                        delay = pick(group, where)
                        if edge not in delays or delay > delays[edge]:
                            delays[edge] = delay
    return arcs


def describe(arc):
    return f"{arc.timing_type} {arc.related} to {arc.output}"


def clocks_of(cell):
    """The pins marked as clocks and the related pins of edge-triggered arcs."""
    clocks = {pin.name for pin in cell.all("pin") if pin.attributes.get("clock") == "true"}
    for pin in cell.all("pin"):
        for timing in pin.all("timing"):
            if timing.attributes.get("timing_type") in ("rising_edge", "falling_edge"):
                clocks.update(timing.attributes.get("related_pin", "").split())
    return clocks


def limit(table_group, where, line, width):
    table = table_group.table()
    if width:
        if table.variables != [CONSTRAINED]:
            raise ModelError(f"{where}: {table_group.kind} on line {table_group.line} has variables "
                             f"{table.variables}, expected {CONSTRAINED}")
        if len(table.index_1) <= CLOCK_SLEW_INDEX:
            raise ModelError(f"{where}: {table_group.kind} on line {table_group.line} has "
                             f"{len(table.index_1)} slews, too few for entry {CLOCK_SLEW_INDEX}")
        return Limit(table.values[CLOCK_SLEW_INDEX][0], (table.index_1[CLOCK_SLEW_INDEX],), line)
    if table.variables != [CONSTRAINED, RELATED]:
        raise ModelError(f"{where}: {table_group.kind} on line {table_group.line} has variables "
                         f"{table.variables}, expected {CONSTRAINED} and {RELATED}")
    if len(table.index_1) <= DATA_SLEW_INDEX or len(table.index_2) <= CLOCK_SLEW_INDEX:
        raise ModelError(f"{where}: {table_group.kind} on line {table_group.line} has "
                         f"{len(table.index_1)} data and {len(table.index_2)} clock slews, "
                         f"too few for entry {DATA_SLEW_INDEX}, {CLOCK_SLEW_INDEX}")
    return Limit(table.values[DATA_SLEW_INDEX][CLOCK_SLEW_INDEX],
                 (table.index_1[DATA_SLEW_INDEX], table.index_2[CLOCK_SLEW_INDEX]), line)


def cell_checks(library, name, source):
    """Check -> Limit for the setup, hold and pulse width groups of a cell."""
    cell = library.find("cell", name)
    clocks = clocks_of(cell)
    if not clocks:
        clock_text = "the cell has no clock"
    elif len(clocks) == 1:
        clock_text = f"the clock is {next(iter(clocks))}"
    else:
        clock_text = f"the cell names clocks {', '.join(sorted(clocks))}"
    checks = {}
    for pin in cell.all("pin"):
        for timing in pin.all("timing"):
            timing_type = timing.attributes.get("timing_type")
            if timing_type not in CHECK_TYPES:
                continue
            where = f"cell {name}, pin {pin.name}, timing on line {timing.line} of {source}"
            kind, clock_edge = CHECK_TYPES[timing_type]
            related = timing.attributes.get("related_pin", "").split()
            if len(clocks) != 1 or related != list(clocks):
                raise ModelError(f"{where}: a {timing_type} check related to {related}, but {clock_text}")
            tables = {edge: timing.find(f"{edge}_constraint") for edge in CONSTRAINT_EDGES}
            present = [edge for edge, group in tables.items() if group is not None]
            if not present:
                raise ModelError(f"{where}: neither rise_constraint nor fall_constraint")
            if kind == "width":
                if pin.name not in clocks:
                    raise ModelError(f"{where}: a min_pulse_width of pin {pin.name}, but {clock_text}")
                found = [(Check(kind, pin.name, CONSTRAINT_EDGES[edge], None, None), tables[edge])
                         for edge in present]
            else:
                if len(present) > 1:
                    raise ModelError(f"{where}: both rise_constraint and fall_constraint, so the data "
                                     "edge of the check is not known")
                edge, = present
                found = [(Check(kind, related[0], clock_edge, pin.name, CONSTRAINT_EDGES[edge]),
                          tables[edge])]
            for check, group in found:
                if check in checks:
                    raise ModelError(f"{where}: a second {describe_check(check)}, the first on line "
                                     f"{checks[check].line}")
                checks[check] = limit(group, where, timing.line, kind == "width")
    return checks


def describe_check(check):
    if check.kind == "width":
        level = "high" if check.clock_edge == "posedge" else "low"
        return f"{level} pulse width of {check.clock}"
    return f"{check.kind} of {check.data_edge} {check.data} at {check.clock_edge} {check.clock}"


def slew_comment(point):
    if len(point) == 1:
        return f"    // min:typ:max from fast:typ:slow at a clock slew of {point[0]:g} ns"
    return (f"    // min:typ:max from fast:typ:slow at a data slew of {point[0]:g} ns "
            f"and a clock slew of {point[1]:g} ns")


def timing_checks(name, checks, sources):
    """The timing check lines of the specify block from the checks of each corner."""
    for corner in ("fast", "slow"):
        for have, lack in (("typ", corner), (corner, "typ")):
            for check, found in checks[have].items():
                if check not in checks[lack]:
                    raise ModelError(f"cell {name}: {describe_check(check)} on line {found.line} of "
                                     f"{sources[have]} is not in {sources[lack]}")
    # a setup and a hold of the same data edge and clock edge make one $setuphold
    statements = {}
    for check in checks["typ"]:
        key = check if check.kind == "width" else check._replace(kind=None)
        statements.setdefault(key, {})[check.kind] = check
    lines = []
    point = None
    for key, members in statements.items():
        limits = {kind: [checks[corner][check] for corner in CORNERS] for kind, check in members.items()}
        points = {found.slews for picks in limits.values() for found in picks}
        if len(points) > 1:
            named = " and ".join(map(describe_check, members.values()))
            raise ModelError(f"cell {name}: the limits of {named} are at slews {sorted(points)} "
                             "across corners")
        if points != {point}:
            point = points.pop()
            lines.append(slew_comment(point))
        triplets = {kind: ":".join(f"{found.value:.4f}" for found in picks) for kind, picks in limits.items()}
        clock = f"{key.clock_edge} {key.clock}"
        data = f"{key.data_edge} {key.data}"
        if len(members) == 2:
            lines.append(f"    $setuphold({clock}, {data}, {triplets['setup']}, {triplets['hold']});")
            continue
        (kind, check), = members.items()
        # the standard allows negative limits in $setuphold and $recrem only
        if any(found.value < 0 for found in limits[kind]):
            raise ModelError(f"cell {name}: {describe_check(check)} on line {checks['typ'][check].line} of "
                             f"{sources['typ']} has the limits {triplets[kind]}, negative where only "
                             "$setuphold takes a negative limit")
        if kind == "width":
            lines.append(f"    $width({clock}, {triplets[kind]});")
        elif kind == "setup":
            lines.append(f"    $setup({data}, {clock}, {triplets[kind]});")
        else:
            lines.append(f"    $hold({clock}, {data}, {triplets[kind]});")
    return lines


def specify(name, arcs, sources):
    """The lines of the specify block from the arcs of each corner."""
    lines = []
    for arc, typical in arcs["typ"].items():
        for corner in ("fast", "slow"):
            if arcs[corner].get(arc, {}).keys() != typical.keys():
                raise ModelError(f"cell {name}: {describe(arc)} has {sorted(typical)} in "
                                 f"{sources['typ']} but {sorted(arcs[corner].get(arc, {}))} in "
                                 f"{sources[corner]}")
        delays = {edge: [arcs[corner][arc][edge] for corner in CORNERS]
                  for edge in ("rise", "fall") if edge in typical}
        if not lines:
            lines.append(f"    // min:typ:max from fast:typ:slow at an input slew of {SLEW_NS:g} ns "
                         f"and a load of {LOAD_PF:g} pF")
        triplets = [":".join(f"{delay:.4f}" for delay in picks) for picks in delays.values()]
        target = arc.output if arc.data is None else f"({arc.output} +: {arc.data})"
        lines.append(f"    ({EDGES[arc.timing_type]}{arc.related} => {target}) = "
                     f"({', '.join(triplets)});")
    for corner in ("fast", "slow"):
        extra = sorted(map(describe, arcs[corner].keys() - arcs["typ"].keys()))
        if extra:
            raise ModelError(f"cell {name}: {', '.join(extra)} in {sources[corner]} "
                             f"but not in {sources['typ']}")
    return lines


def model(name, behaviour, lines, command):
    text = behaviour.read_text()
    modules = re.findall(r"^\s*module\s+(\w+)", text, re.MULTILINE)
    if modules != [name]:
        raise ModelError(f"cell {name}: {behaviour} declares modules {modules}, expected {name}")
    ends = [found.start() for found in re.finditer(r"^[ \t]*endmodule\b", text, re.MULTILINE)]
    if len(ends) != 1:
        raise ModelError(f"cell {name}: {behaviour} has {len(ends)} endmodule lines, expected one")
    if lines:
        block = "\n  specify\n" + "\n".join(lines) + "\n  endspecify\n"
        text = text[:ends[0]] + block + text[ends[0]:]
    return f"// made by {command}; behaviour from {behaviour}\n`timescale 1ns/1ps\n{text}"


def models(sources, behaviour, command):
    """NAME -> Verilog text for every cell of the typical library."""
    libraries = {}
    for corner in CORNERS:
        libraries[corner] = read_liberty(sources[corner])
        check_units(libraries[corner], sources[corner])
    names = {corner: [cell.name for cell in libraries[corner].all("cell")] for corner in CORNERS}
    everyone = names["typ"] + sorted(set(names["fast"] + names["slow"]) - set(names["typ"]))
    for name in everyone:
        for corner in CORNERS:
            if name not in names[corner]:
                raise ModelError(f"cell {name} is missing from {sources[corner]}")
    texts = {}
    for name in names["typ"]:
        path = behaviour / f"{name}.v"
        if not path.is_file():
            raise ModelError(f"cell {name} has no behaviour file {path}")
        arcs, checks = {}, {}
        for corner in CORNERS:
            try:
                arcs[corner] = cell_arcs(libraries[corner], name, sources[corner])
                checks[corner] = cell_checks(libraries[corner], name, sources[corner])
            except LibertyError as error:
                error.source = sources[corner]
                raise
        lines = specify(name, arcs, sources) + timing_checks(name, checks, sources)
        texts[name] = model(name, path, lines, command)
    return texts


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the Verilog of each cell with the delays and "
                                                 "timing checks of its three Liberty corners")
    for corner in ("typ", "slow", "fast"):
        parser.add_argument(f"--{corner}", required=True)
    parser.add_argument("--behaviour", default="warden/char/behaviour")
    parser.add_argument("--out", default="verilog")
    args = parser.parse_args(argv)
    command = "python -m warden.char.verilog " + shlex.join(
        ["--typ", args.typ, "--slow", args.slow, "--fast", args.fast,
         "--behaviour", args.behaviour, "--out", args.out])
    sources = {corner: pathlib.Path(getattr(args, corner)) for corner in CORNERS}
    behaviour = pathlib.Path(args.behaviour)
    try:
        texts = models(sources, behaviour, command)
    except (LibertyError, ModelError) as error:
        print(f"verilog: {error}", file=sys.stderr)
        return 1
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name, text in texts.items():
        (out / f"{name}.v").write_text(text)
    unused = sorted(path.stem for path in behaviour.glob("*.v") if path.stem not in texts)
    print(f"verilog: wrote {len(texts)} cells to {out}"
          + (f"; no Liberty cell for the behaviour of {' '.join(unused)}" if unused else ""))
    return 0


if __name__ == "__main__":
    sys.exit(main())
