import argparse
import collections
import pathlib
import re
import shlex
import sys

from warden.char.parse import LibertyError, read_liberty

# each delay is the table entry at these positions, 0.0966 ns and 0.0234 pF in the kit's grid
SLEW_INDEX = 1
LOAD_INDEX = 1

CORNERS = ("fast", "typ", "slow")
SLEW = "input_net_transition"
LOAD = "total_output_net_capacitance"
EDGES = {"combinational": "", "rising_edge": "posedge ", "falling_edge": "negedge "}
CHECK_PREFIXES = ("setup_", "hold_", "recovery_", "removal_", "skew_", "non_seq_", "nochange_")
CHECK_TYPES = ("min_pulse_width", "minimum_period")
STATES = (("latch", "data_in"), ("ff", "next_state"))
IDENTIFIER = re.compile(r"[A-Za-z_]\w*")

Delay = collections.namedtuple("Delay", "value slew load")
Arc = collections.namedtuple("Arc", "timing_type related output data")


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
        row, column = SLEW_INDEX, LOAD_INDEX
    elif table.variables == [LOAD, SLEW]:
        slews, loads = table.index_2, table.index_1
        row, column = LOAD_INDEX, SLEW_INDEX
    else:
        raise ModelError(f"{where}: {table_group.kind} on line {table_group.line} has variables "
                         f"{table.variables}, expected {SLEW} and {LOAD}")
    if len(slews) <= SLEW_INDEX or len(loads) <= LOAD_INDEX:
        raise ModelError(f"{where}: {table_group.kind} on line {table_group.line} has {len(slews)} slews "
                         f"and {len(loads)} loads, too few for entry {SLEW_INDEX}, {LOAD_INDEX}")
    return Delay(table.values[row][column], slews[SLEW_INDEX], loads[LOAD_INDEX])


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
    """Arc -> {"rise": Delay, "fall": Delay}, the larger where several timing groups share an arc."""
    cell = library.find("cell", name)
    inputs = {pin.name for pin in cell.all("pin") if pin.attributes.get("direction") == "input"}
    arcs = {}
    for pin in cell.all("pin"):
        for timing in pin.all("timing"):
            where = f"cell {name}, pin {pin.name}, timing on line {timing.line} of {source}"
            timing_type = timing.attributes.get("timing_type", "combinational")
            if timing_type.startswith(CHECK_PREFIXES) or timing_type in CHECK_TYPES:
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
                        if edge not in delays or delay.value > delays[edge].value:
                            delays[edge] = delay
    return arcs


def describe(arc):
    return f"{arc.timing_type} {arc.related} to {arc.output}"


def specify(name, arcs, sources):
    """The lines of the specify block from the arcs of each corner."""
    lines = []
    point = None
    for arc, typical in arcs["typ"].items():
        for corner in ("fast", "slow"):
            if arcs[corner].get(arc, {}).keys() != typical.keys():
                raise ModelError(f"cell {name}: {describe(arc)} has {sorted(typical)} in "
                                 f"{sources['typ']} but {sorted(arcs[corner].get(arc, {}))} in "
                                 f"{sources[corner]}")
        delays = {edge: [arcs[corner][arc][edge] for corner in CORNERS]
                  for edge in ("rise", "fall") if edge in typical}
        points = {(delay.slew, delay.load) for picks in delays.values() for delay in picks}
        if len(points) > 1:
            raise ModelError(f"cell {name}: {describe(arc)} has its delays at slews and loads "
                             f"{sorted(points)} across corners and edges")
        if points != {point}:
            point = points.pop()
            lines.append(f"    // min:typ:max from fast:typ:slow at an input slew of {point[0]:g} ns "
                         f"and a load of {point[1]:g} pF")
        triplets = [":".join(f"{delay.value:.4f}" for delay in picks) for picks in delays.values()]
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
        arcs = {}
        for corner in CORNERS:
            try:
                arcs[corner] = cell_arcs(libraries[corner], name, sources[corner])
            except LibertyError as error:
                error.source = sources[corner]
                raise
        texts[name] = model(name, path, specify(name, arcs, sources), command)
    return texts


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the Verilog of each cell with the delays of "
                                                 "its three Liberty corners")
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
