import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

CELL = "SDOM_OR2"
# the devices whose fingers the study sets, each named explicitly so that a later change of the
# generator's or the CDL's default leaves every candidate as it is
SIZED = ("MN2", "MN4", "MPO", "MN5", "MNO")
CANDIDATES = {
    "today": {"MN2": 1, "MN4": 1, "MPO": 1, "MN5": 1, "MNO": 1},
    "mn2": {"MN2": 2, "MN4": 1, "MPO": 1, "MN5": 1, "MNO": 1},
    "mn4": {"MN2": 1, "MN4": 2, "MPO": 1, "MN5": 1, "MNO": 1},
    "footers": {"MN2": 2, "MN4": 2, "MPO": 1, "MN5": 1, "MNO": 1},
    "footers_mpo": {"MN2": 2, "MN4": 2, "MPO": 2, "MN5": 1, "MNO": 1},
    "mpo": {"MN2": 1, "MN4": 1, "MPO": 2, "MN5": 1, "MNO": 1},
}
# the layout generator draws fingers of these devices, and MN5 and MNO single
DRAWN = ("MN2", "MN4", "MPO")
STAND_IN_INPUTS = 6
SUPPLIES = ("VDD", "VSS")
DEVICE = re.compile(r"^(\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\s+(.*)$", re.IGNORECASE)
VALUE = re.compile(r"(\w+)=(\S+)")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class CandidateError(Exception):
    pass


def candidate(name):
    if name not in CANDIDATES:
        raise CandidateError(f"no candidate {name}; there are {', '.join(CANDIDATES)}")
    return CANDIDATES[name]


def layout_fingers(name):
    """The --fingers argument of the layout generator for a candidate."""
    counts = candidate(name)
    single = [device for device in SIZED if device not in DRAWN and counts[device] != 1]
    if single:
        raise CandidateError(f"{name}: the generator draws {', '.join(single)} single only")
    return ",".join(f"{device}={counts[device]}" for device in DRAWN)


def number(text):
    """A SPICE number with an optional scale letter."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([fpnum]?)", text.strip().lower())
    if not match:
        raise CandidateError(f"'{text}' is not a number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def subcircuit(text, cell):
    """The lines of one .subckt, from its header to its .ends."""
    lines = text.splitlines()
    start = [index for index, line in enumerate(lines) if re.match(rf"\.subckt\s+{cell}\s", line, re.IGNORECASE)]
    if len(start) != 1:
        raise CandidateError(f"{len(start)} subcircuits named {cell}")
    for end in range(start[0] + 1, len(lines)):
        if re.match(r"\.ends\b", lines[end], re.IGNORECASE):
            return lines[start[0]:end + 1]
    raise CandidateError(f"no .ends after .subckt {cell}")


def sized_schematic(text, counts):
    """The CDL of SDOM_OR2 with m set on every sized device; each must appear once with m=1 today."""
    seen = set()
    out = []
    for line in text.splitlines():
        match = DEVICE.match(line)
        if match and match.group(1).upper() in counts:
            device = match.group(1).upper()
            if device in seen:
                raise CandidateError(f"{device} appears twice")
            if len(re.findall(r"\bm=\d+\b", line)) != 1:
                raise CandidateError(f"{device} has no single m= in: {line}")
            seen.add(device)
            line = re.sub(r"\bm=\d+\b", f"m={counts[device]}", line)
        out.append(line)
    missing = sorted(set(counts) - seen)
    if missing:
        raise CandidateError(f"no device {', '.join(missing)} in the schematic")
    return "\n".join(out) + "\n"


def sized_counts(text):
    """The m of each sized device in a CDL of SDOM_OR2."""
    counts = {}
    for line in subcircuit(text, CELL):
        match = DEVICE.match(line)
        if match and match.group(1).upper() in SIZED:
            found = re.findall(r"\bm=(\d+)\b", line)
            if len(found) != 1 or match.group(1).upper() in counts:
                raise CandidateError(f"{match.group(1)} has no single m= or appears twice")
            counts[match.group(1).upper()] = int(found[0])
    return counts


def stand_in(text, wiring=None):
    """The eight-input stand-in: the candidate's SDOM_OR2 with six more off pull-down devices, and
    optionally a capacitor to VSS on each net holding that net's extracted wiring."""
    lines = text.rstrip("\n").splitlines()
    ends = [index for index, line in enumerate(lines) if re.match(r"\.ends\b", line, re.IGNORECASE)]
    if len(ends) != 1:
        raise CandidateError(f"{len(ends)} .ends in the schematic")
    added = [f"MNX{index} N_DYN VSS N_FOOT VSS sg13_lv_nmos w=1u l=130n ng=1 m=1"
             for index in range(3, 3 + STAND_IN_INPUTS)]
    for net, farads in sorted((wiring or {}).items()):
        added.append(f"CW_{net} {net} VSS {farads:.6g}")
    return "\n".join(lines[:ends[0]] + added + lines[ends[0]:]) + "\n"


def base_net(node):
    """The schematic net of an extracted node: NET and its pieces NET__*."""
    return node.split("__")[0].upper()


def wiring(text, cell=CELL):
    """The wiring capacitance on each net of the extracted cell in F, every capacitor on a net's pieces
    counted, those between two pieces of one net left out, and the supplies left out."""
    totals = defaultdict(float)
    found = 0
    for line in subcircuit(text, cell):
        fields = line.split()
        if not fields or not fields[0].upper().startswith("C"):
            continue
        if len(fields) != 4:
            raise CandidateError(f"unread capacitor: {line}")
        found += 1
        first, second = base_net(fields[1]), base_net(fields[2])
        if first == second:
            continue
        farads = number(fields[3])
        for net in (first, second):
            if net not in SUPPLIES and net != "0":
                totals[net] += farads
    if not found:
        raise CandidateError(f"no capacitor in the extracted {cell}")
    return dict(totals)


def widths(lines, extracted):
    """Total width in µm of each kind of device: model, gate net, the two channel nets and length."""
    totals = defaultdict(float)
    for line in lines:
        match = DEVICE.match(line)
        if not match:
            if re.match(r"\s*[mx]", line, re.IGNORECASE):
                raise CandidateError(f"unread device: {line}")
            continue
        _, drain, gate, source, _, model = match.groups()[:6]
        values = {key.lower(): value for key, value in VALUE.findall(match.group(7))}
        try:
            width, length = number(values["w"]), number(values["l"])
        except KeyError as error:
            raise CandidateError(f"no {error.args[0]} in: {line}") from None
        copies = 1
        if not extracted:
            copies = int(values.get("m", "1")) * int(values.get("ng", "1"))
        nets = tuple(sorted((base_net(drain), base_net(source))))
        key = (model.lower(), base_net(gate), nets, round(length * 1e9))
        totals[key] += copies * width * 1e6
    return totals


def device_difference(schematic_text, extracted_text, cell=CELL):
    """Lines naming each kind of device whose total width differs between the two netlists."""
    drawn = widths(subcircuit(extracted_text, cell), True)
    wanted = widths(subcircuit(schematic_text, cell), False)
    differences = []
    for key in sorted(set(drawn) | set(wanted)):
        if abs(drawn.get(key, 0.0) - wanted.get(key, 0.0)) > 1e-3:
            model, gate, (first, second), length = key
            differences.append(f"{model} gate {gate} between {first} and {second}, l={length}n: "
                               f"{drawn.get(key, 0.0):.3f} µm extracted, "
                               f"{wanted.get(key, 0.0):.3f} µm in the schematic")
    return differences


def check(schematic_path, netlists):
    """Every extracted netlist of the cell must hold the schematic's devices, width for width."""
    schematic = Path(schematic_path).read_text()
    checked = 0
    for path in netlists:
        differences = device_difference(schematic, Path(path).read_text())
        if differences:
            raise CandidateError(f"{path} is not the layout of {schematic_path}:\n  " + "\n  ".join(differences))
        checked += 1
    if not checked:
        raise CandidateError("no extracted netlist to check")
    return checked


def write_schematics(name, cells, out):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    for path in sorted(Path(cells).glob("*.cdl")):
        text = path.read_text()
        if path.stem == CELL:
            text = sized_schematic(text, candidate(name))
        (out / path.name).write_text(text)


def write_stand_in(schematics, out, extracted=None):
    schematics, out = Path(schematics), Path(out)
    out.mkdir(parents=True, exist_ok=True)
    for path in sorted(schematics.glob("*.cdl")):
        text = path.read_text()
        if path.stem == CELL:
            text = stand_in(text, wiring(Path(extracted).read_text()) if extracted else None)
        (out / path.name).write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m warden.studies.candidates")
    commands = parser.add_subparsers(dest="command", required=True)
    fingers = commands.add_parser("fingers", help="print the layout generator's --fingers of a candidate")
    fingers.add_argument("candidate")
    schematics = commands.add_parser("schematics", help="write a candidate's CDL of every cell")
    schematics.add_argument("candidate")
    schematics.add_argument("--cells", default="cells")
    schematics.add_argument("--out", required=True)
    stand = commands.add_parser("stand-in", help="write the eight-input stand-in beside the other cells' CDL")
    stand.add_argument("--schematics", required=True)
    stand.add_argument("--wiring", help="the extracted SDOM_OR2 whose wiring is lumped to VSS per net")
    stand.add_argument("--out", required=True)
    checked = commands.add_parser("check", help="compare extracted netlists of SDOM_OR2 with its CDL")
    checked.add_argument("--schematic", required=True)
    checked.add_argument("netlists", nargs="*")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "fingers":
            print(layout_fingers(arguments.candidate))
        elif arguments.command == "schematics":
            write_schematics(arguments.candidate, arguments.cells, arguments.out)
        elif arguments.command == "stand-in":
            write_stand_in(arguments.schematics, arguments.out, arguments.wiring)
        else:
            count = check(arguments.schematic, arguments.netlists)
            print(f"{count} extracted netlists hold the devices of {arguments.schematic}")
    except (CandidateError, OSError) as error:
        print(f"sizing candidates: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
