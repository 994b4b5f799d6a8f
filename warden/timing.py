import argparse
import dataclasses
import os
import re
import subprocess
import sys
from pathlib import Path

from warden.char.parse import LibertyError, read_liberty

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "block/timing.tcl"
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C")
SECTIONS = ("checks", "pulse_widths", "domino_clocks", "domino_inputs", "parasitics")
CONSTANT_DRIVERS = ("TIEHI", "TIELO")
# a computed pulse width and OpenSTA's own must agree this well where both exist
AGREEMENT_NS = 0.001
# computed slacks are rounded to the precision of the printed arrivals, so float noise is no violation
DIGITS = 9
STA_TIMEOUT_S = 600

NUMBER = r"-?\d+\.\d+"
KNOWN_WARNING = re.compile(r"Warning 1113: cell \S+/SDOM_\w+ CLK -> Y latch enable rising_edge is inconsistent "
                           r"with CLK -> \w+ setup_rising check\.")
CLOCK = re.compile(rf"clock (\S+) period ({NUMBER}) rise ({NUMBER}) fall ({NUMBER})")
CHECK = re.compile(rf"check (\w+) (min|max) (\S+) data (rise|fall) clock (rise|fall|none) start (\S+) "
                   rf"slack ({NUMBER})")
CAP = re.compile(r"path_cap_reached (\S+) (min|max)")
CLOCKS = re.compile(r"clocks (\S+) (\S+) (\d+)((?: \S+)*)")
ARRIVAL = re.compile(rf"arrival (\S+) (rise|fall) (min|max) source (rise|fall) at ({NUMBER}) (clocked|unclocked) "
                     rf"slew ({NUMBER})")
INPUT = re.compile(rf"input (\S+) (\S+) driver (\S+) slew ({NUMBER}) ({NUMBER})")
FALL = re.compile(rf"fall (\S+) (min|max) ({NUMBER}) (clocked|unclocked)")
ANNOTATION = re.compile(r"Found (\d+) (unannotated|partially unannotated) drivers\.")
PULSE_LINES = {
    "pin": re.compile(r"Pin: (\S+)"),
    "check": re.compile(r"Check: (\w+)"),
    "header": re.compile(r"\s*Delay\s+Time\s+Description"),
    "rule": re.compile(r"-+"),
    "edge": re.compile(rf"\s*{NUMBER}\s+{NUMBER}\s+clock (\S+) \((rise|fall) edge\)"),
    "latency": re.compile(rf"\s*{NUMBER}\s+{NUMBER}\s+clock (?:source latency|network delay \((?:propagated|ideal)\))"),
    "pessimism": re.compile(rf"\s*{NUMBER}\s+{NUMBER}\s+clock reconvergence pessimism"),
    "open": re.compile(rf"\s*({NUMBER})\s+open edge arrival time"),
    "close": re.compile(rf"\s*({NUMBER})\s+close edge arrival time"),
    "required": re.compile(rf"\s*({NUMBER})\s+required pulse width \((high|low)\)"),
    "actual": re.compile(rf"\s*({NUMBER})\s+actual pulse width"),
    "slack": re.compile(rf"\s*({NUMBER})\s+slack \((?:MET|VIOLATED)\)"),
    "point": re.compile(rf"\s*{NUMBER}\s+{NUMBER}\s+\S+"),
}


class TimingError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Check:
    role: str
    path: str
    endpoint: str
    data: str
    clock: str
    start: str
    slack: float

    @property
    def kind(self):
        clock = "" if self.clock == "none" else f" clock {self.clock}"
        return f"{self.role}{clock} data {self.data}"


@dataclasses.dataclass(frozen=True)
class PulseWidth:
    pin: str
    level: str
    open: float
    close: float
    required: float
    actual: float
    slack: float


@dataclasses.dataclass
class ClockPin:
    pin: str
    cell: str
    clocks: list
    # (edge, min or max) to the source edges and arrivals of its paths, and its slew
    arrivals: dict = dataclasses.field(default_factory=dict)
    slews: dict = dataclasses.field(default_factory=dict)


@dataclasses.dataclass
class DominoInput:
    pin: str
    cell: str
    driver: str
    slews: tuple
    falls: dict = dataclasses.field(default_factory=lambda: {"min": [], "max": []})
    unclocked: bool = False


@dataclasses.dataclass
class CornerTiming:
    corner: str
    clocks: dict
    checks: list
    capped: list
    widths: list
    clock_pins: dict
    inputs: list
    unannotated: list


@dataclasses.dataclass(frozen=True)
class Row:
    """One judged figure of the report."""
    kind: str
    where: str
    slack: float
    detail: str = ""


# report of one corner

def parse(text, corner):
    """The figures of one corner from the output of block/timing.tcl; anything not understood is an error."""
    lines = text.splitlines()
    for line in lines:
        if line.startswith("warden_timing error: "):
            raise TimingError(f"{corner}: {line[len('warden_timing error: '):]}")
    if not lines or lines[0] != f"warden_timing begin {corner}":
        raise TimingError(f"{corner}: the report does not begin with 'warden_timing begin {corner}'")
    if lines[-1] != f"warden_timing end {corner}":
        raise TimingError(f"{corner}: the report is truncated, it does not end with 'warden_timing end {corner}'")
    clocks, bodies = {}, {}
    number = 1
    while number < len(lines) - 1:
        line = lines[number]
        section = re.fullmatch(r"section (\w+)", line)
        if section:
            name = section.group(1)
            if name not in SECTIONS:
                raise TimingError(f"{corner}: line {number + 1}: unknown section {name}")
            if name in bodies:
                raise TimingError(f"{corner}: line {number + 1}: section {name} twice")
            try:
                end = lines.index(f"end {name}", number + 1, len(lines) - 1)
            except ValueError:
                raise TimingError(f"{corner}: section {name} is not closed") from None
            bodies[name] = (number + 2, lines[number + 1:end])
            number = end + 1
            continue
        found = CLOCK.fullmatch(line)
        if found:
            clocks[found.group(1)] = tuple(float(value) for value in found.group(2, 3, 4))
        elif not KNOWN_WARNING.fullmatch(line):
            raise TimingError(f"{corner}: line {number + 1}: unparsed line: {line!r}")
        number += 1
    missing = [name for name in SECTIONS if name not in bodies]
    if missing:
        raise TimingError(f"{corner}: no section {', '.join(missing)}")
    checks, capped = parse_checks(corner, *bodies["checks"])
    return CornerTiming(corner, clocks, checks, capped, parse_pulse_widths(corner, *bodies["pulse_widths"]),
                        parse_clock_pins(corner, *bodies["domino_clocks"]),
                        parse_inputs(corner, *bodies["domino_inputs"]),
                        parse_parasitics(corner, *bodies["parasitics"]))


def unparsed(corner, first, offset, line, section):
    return TimingError(f"{corner}: line {first + offset}: unparsed line in section {section}: {line!r}")


def parse_checks(corner, first, body):
    checks, capped = [], []
    for offset, line in enumerate(body):
        found = CHECK.fullmatch(line)
        if found:
            checks.append(Check(*found.group(1, 2, 3, 4, 5, 6), float(found.group(7))))
            continue
        found = CAP.fullmatch(line)
        if found:
            capped.append(found.group(1, 2))
            continue
        raise unparsed(corner, first, offset, line, "checks")
    return checks, capped


def parse_pulse_widths(corner, first, body):
    widths, block = [], None

    def close(block):
        missing = [key for key in ("pin", "level", "open", "close", "required", "actual", "slack")
                   if key not in block]
        if missing:
            raise TimingError(f"{corner}: pulse-width check at line {block['line']} has no "
                              f"{', '.join(missing)}")
        widths.append(PulseWidth(block["pin"], block["level"], block["open"], block["close"],
                                 block["required"], block["actual"], block["slack"]))

    for offset, line in enumerate(body):
        if not line.strip():
            continue
        kind = next((name for name, pattern in PULSE_LINES.items() if pattern.fullmatch(line)), None)
        if kind is None:
            raise unparsed(corner, first, offset, line, "pulse_widths")
        found = PULSE_LINES[kind].fullmatch(line)
        if kind == "pin":
            if block is not None:
                close(block)
            block = {"line": first + offset, "pin": found.group(1)}
            continue
        if block is None:
            raise TimingError(f"{corner}: line {first + offset}: pulse-width line before any 'Pin:'")
        if kind == "required":
            block["required"], block["level"] = float(found.group(1)), found.group(2)
        elif kind in ("open", "close", "actual", "slack"):
            block[kind] = float(found.group(1))
    if block is not None:
        close(block)
    return widths


def parse_clock_pins(corner, first, body):
    pins = {}
    for offset, line in enumerate(body):
        found = CLOCKS.fullmatch(line)
        if found:
            pin, cell, count, names = found.groups()
            names = names.split()
            if int(count) != len(names):
                raise unparsed(corner, first, offset, line, "domino_clocks")
            pins[pin] = ClockPin(pin, cell, names)
            continue
        found = ARRIVAL.fullmatch(line)
        if found and found.group(1) in pins:
            pin, edge, min_max, source, arrival, launch, slew = found.groups()
            if launch == "unclocked":
                raise TimingError(f"{corner}: an unclocked path reaches the clock pin {pin}")
            pins[pin].arrivals.setdefault((edge, min_max), []).append((source, float(arrival)))
            pins[pin].slews[(edge, min_max)] = float(slew)
            continue
        raise unparsed(corner, first, offset, line, "domino_clocks")
    return pins


def parse_inputs(corner, first, body):
    inputs = {}
    for offset, line in enumerate(body):
        found = INPUT.fullmatch(line)
        if found:
            pin, cell, driver, low, high = found.groups()
            inputs[pin] = DominoInput(pin, cell, driver, (float(low), float(high)))
            continue
        found = FALL.fullmatch(line)
        if found and found.group(1) in inputs:
            pin, min_max, arrival, launch = found.groups()
            if launch == "unclocked":
                inputs[pin].unclocked = True
            else:
                inputs[pin].falls[min_max].append(float(arrival))
            continue
        raise unparsed(corner, first, offset, line, "domino_inputs")
    return list(inputs.values())


def parse_parasitics(corner, first, body):
    counts, names, current = {}, [], None
    for offset, line in enumerate(body):
        found = ANNOTATION.fullmatch(line)
        if found and found.group(2) not in counts:
            current = found.group(2)
            counts[current] = int(found.group(1))
            continue
        if current is not None and re.fullmatch(r" \S+", line):
            names.append(line.strip())
            continue
        raise unparsed(corner, first, offset, line, "parasitics")
    if set(counts) != {"unannotated", "partially unannotated"} or sum(counts.values()) != len(names):
        raise TimingError(f"{corner}: the parasitics section does not give both driver counts with their names")
    return names


# Liberty tables

def interpolate(points, values, at):
    """Linear in one index, extrapolated past its ends by the end segments, as OpenSTA does."""
    if len(points) == 1:
        return values[0]
    segment = 0
    while segment < len(points) - 2 and at > points[segment + 1]:
        segment += 1
    low, high = points[segment], points[segment + 1]
    share = (at - low) / (high - low)
    return values[segment] + share * (values[segment + 1] - values[segment])


def table_value(group, at):
    """A table of a Liberty group at the given values of its template variables."""
    table = group.table()
    if not table.index_1:
        return table.values[0][0]
    if len(table.variables) != (2 if table.index_2 else 1):
        raise TimingError(f"{group.label()} on line {group.line} names no template variables")
    unknown = [name for name in table.variables if name not in at]
    if unknown:
        raise TimingError(f"{group.label()} on line {group.line} is indexed by {', '.join(unknown)}")
    first = at[table.variables[0]]
    if not table.index_2:
        return interpolate(table.index_1, [row[0] for row in table.values], first)
    second = at[table.variables[1]]
    return interpolate(table.index_1, [interpolate(table.index_2, row, second) for row in table.values], first)


def constraint(library, cell, pin, timing_type, edge):
    """The one constraint group of a pin, related to CLK, of one timing type and edge."""
    cell_group = library.find("cell", cell)
    pin_group = cell_group.find("pin", pin) if cell_group is not None else None
    if pin_group is None:
        raise TimingError(f"the Liberty has no pin {cell}/{pin}")
    found = [timing.find(f"{edge}_constraint") for timing in pin_group.all("timing")
             if timing.attributes.get("timing_type") == timing_type
             and timing.attributes.get("related_pin") == "CLK"]
    found = [group for group in found if group is not None]
    if len(found) != 1:
        raise TimingError(f"the Liberty has {len(found)} {timing_type} {edge}_constraint tables on {cell}/{pin}")
    return found[0]


def worst_value(group, data_slews, clock_slews):
    """The greatest of a table over the slew ranges, at their corners, since a bilinear table peaks there."""
    return max(table_value(group, {"constrained_pin_transition": data, "related_pin_transition": clock})
               for data in data_slews for clock in clock_slews)


# checks OpenSTA does not apply

def clock_edges(corner, pin, clocks):
    """Per edge at the pin: its clock edge time, latest and earliest arrival and slews."""
    if len(pin.clocks) != 1:
        raise TimingError(f"{corner}: {pin.pin} is reached by {len(pin.clocks)} clocks, "
                          f"{' '.join(pin.clocks) or 'none'}; one is needed")
    name = pin.clocks[0]
    if name not in clocks:
        raise TimingError(f"{corner}: clock {name} at {pin.pin} is not among the clocks printed")
    period, rise, fall = clocks[name]
    edges = {}
    for edge in ("rise", "fall"):
        found = {}
        for min_max in ("min", "max"):
            paths = pin.arrivals.get((edge, min_max))
            if not paths:
                raise TimingError(f"{corner}: {pin.pin} has no {min_max} {edge} arrival")
            sources = {source for source, _ in paths}
            if len(sources) != 1:
                raise TimingError(f"{corner}: the {edge} at {pin.pin} comes from both edges of {name}")
            found[min_max] = (sources.pop(), [arrival for _, arrival in paths])
        if found["min"][0] != found["max"][0]:
            raise TimingError(f"{corner}: the {edge} at {pin.pin} comes from both edges of {name}")
        source = found["min"][0]
        edges[edge] = {"time": rise if source == "rise" else fall, "early": min(found["min"][1]),
                       "late": max(found["max"][1]),
                       "slews": (pin.slews[(edge, "min")], pin.slews[(edge, "max")])}
    return period, edges


def pulse_width(period, edges, level):
    """OpenSTA's width: the earliest closing edge less the latest opening edge, a period later if its
    clock edge comes first."""
    opening, closing = ("rise", "fall") if level == "high" else ("fall", "rise")
    offset = period if edges[opening]["time"] > edges[closing]["time"] else 0.0
    return edges[closing]["early"] + offset - edges[opening]["late"], edges[opening]["late"], \
        edges[closing]["early"] + offset


def computed_widths(corner, timing, library):
    """The min pulse width at every domino CLK pin from the clock arrivals.

    The table is read at the greatest slew of either edge at the pin: the library was characterised with
    one slew on both edges, and OpenSTA reads it at the closing edge only."""
    rows, widths = [], {}
    for pin in sorted(timing.clock_pins.values(), key=lambda item: item.pin):
        period, edges = clock_edges(corner, pin, timing.clocks)
        slews = edges["rise"]["slews"] + edges["fall"]["slews"]
        for level, edge in (("high", "rise"), ("low", "fall")):
            group = constraint(library, pin.cell, "CLK", "min_pulse_width", edge)
            required = max(table_value(group, {"constrained_pin_transition": slew}) for slew in slews)
            width, opened, closed = pulse_width(period, edges, level)
            widths[(pin.pin, level)] = width
            rows.append(Row(f"min_pulse_width {level} (computed)", pin.pin, round(width - required, DIGITS),
                            f"open {opened:.6f} close {closed:.6f} width {width:.6f} required {required:.6f}"))
    return rows, widths


def domino_rule(corner, timing, library):
    """Every falling arrival at a domino input lies after the clock falls and a setup before it rises again."""
    rows = []
    for item in sorted(timing.inputs, key=lambda entry: entry.pin):
        if item.driver in CONSTANT_DRIVERS:
            rows.append(Row("domino rule", item.pin, None, f"constant, driven by {item.driver}"))
            continue
        if item.unclocked:
            raise TimingError(f"{corner}: {item.pin} (driven by {item.driver}) falls on a path no clock "
                              "launches, an input without input delay")
        if not item.falls["min"] or not item.falls["max"]:
            raise TimingError(f"{corner}: {item.pin} (driven by {item.driver}) has no falling arrival")
        instance = item.pin.rsplit("/", 1)[0]
        clock_pin = timing.clock_pins.get(f"{instance}/CLK")
        if clock_pin is None:
            raise TimingError(f"{corner}: no clock arrivals at {instance}/CLK")
        period, edges = clock_edges(corner, clock_pin, timing.clocks)
        precharge = edges["fall"]["late"]
        next_rise = edges["rise"]["early"] + (period if edges["rise"]["time"] <= edges["fall"]["time"] else 0.0)
        setup = worst_value(constraint(library, item.cell, item.pin.rsplit("/", 1)[1], "setup_rising", "fall"),
                            item.slews, edges["rise"]["slews"])
        earliest, latest = min(item.falls["min"]), max(item.falls["max"])
        slack = round(min(earliest - precharge, next_rise - setup - latest), DIGITS)
        rows.append(Row("domino rule", item.pin, slack,
                        f"falls {earliest:.6f} to {latest:.6f}, window {precharge:.6f} to {next_rise - setup:.6f} "
                        f"(next rise {next_rise:.6f} less setup {setup:.6f})"))
    return rows


# judgement

def judge(timing, library):
    """The judged rows of one corner, and the failures among them."""
    rows, failures = [], []
    for endpoint, min_max in timing.capped:
        failures.append(f"{timing.corner}: {endpoint} reached the cap of {min_max} paths, so a check kind "
                        "may be missing")
    worst = {}
    for check in timing.checks:
        key = (check.kind, check.endpoint)
        if key not in worst or check.slack < worst[key].slack:
            worst[key] = check
    for check in worst.values():
        latch = ", a latch check, 0 while the latch borrows" if check.role.startswith("latch") else ""
        rows.append(Row(check.kind, check.endpoint, check.slack, f"from {check.start}{latch}"))
    computed, widths = computed_widths(timing.corner, timing, library)
    for width in timing.widths:
        rows.append(Row(f"min_pulse_width {width.level}", width.pin, width.slack,
                        f"open {width.open:.6f} close {width.close:.6f} width {width.actual:.6f} "
                        f"required {width.required:.6f}"))
        mine = widths.get((width.pin, width.level))
        if mine is not None and abs(mine - width.actual) > AGREEMENT_NS:
            failures.append(f"{timing.corner}: the computed {width.level} width at {width.pin} is {mine:.6f}, "
                            f"OpenSTA's {width.actual:.6f}")
    rows += computed
    rows += domino_rule(timing.corner, timing, library)
    for item in timing.inputs:
        if item.driver in CONSTANT_DRIVERS:
            continue
        for path in ("max", "min"):
            if not any(check.endpoint == item.pin and check.path == path for check in timing.checks):
                failures.append(f"{timing.corner}: OpenSTA times no {path} check at {item.pin}")
    if timing.unannotated:
        failures.append(f"{timing.corner}: {len(timing.unannotated)} drivers without parasitics: "
                        f"{' '.join(timing.unannotated)}")
    for row in rows:
        if row.slack is not None and row.slack < 0.0:
            failures.append(f"{timing.corner}: {row.kind} at {row.where}: slack {row.slack:.6f}")
    return rows, failures


def worst_rows(rows):
    """The least slack of each kind, the first found where two are equal."""
    found = {}
    for row in rows:
        if row.slack is None:
            continue
        if row.kind not in found or row.slack < found[row.kind].slack:
            found[row.kind] = row
    return [found[kind] for kind in sorted(found)]


def report(results, failures, sources):
    lines = [f"block timing by OpenSTA with {SCRIPT.relative_to(ROOT)} and the checks of warden/timing.py"]
    lines += [f"{name}: {value}" for name, value in sources]
    for corner, rows in results:
        lines.append("")
        lines.append(f"corner {corner}")
        lines.append("  worst slack of each check kind (ns)")
        for row in worst_rows(rows):
            lines.append(f"    {row.kind:<44} {row.slack:>12.6f}  {row.where}  {row.detail}")
        lines.append("  domino rule at each domino input (ns)")
        for row in rows:
            if row.kind == "domino rule":
                slack = "" if row.slack is None else f"slack {row.slack:.6f}  "
                lines.append(f"    {row.where:<24} {slack}{row.detail}")
    lines.append("")
    for failure in failures:
        lines.append(f"failure: {failure}")
    lines.append("verdict: " + ("fail" if failures else "pass") + f", {len(failures)} failures")
    return "\n".join(lines) + "\n"


# runs

def run_corner(corner, liberty, netlist, top, sdc, spef, folder, sta="sta"):
    folder.mkdir(parents=True, exist_ok=True)
    # OpenSTA runs in the corner's folder, so the inputs are given as absolute paths
    environment = dict(os.environ, WARDEN_CORNER=corner, WARDEN_TOP=top,
                       **{name: str(Path(path).resolve()) for name, path in (
                           ("WARDEN_LIBERTY", liberty), ("WARDEN_NETLIST", netlist), ("WARDEN_SDC", sdc),
                           ("WARDEN_SPEF", spef))})
    try:
        done = subprocess.run([sta, "-no_splash", "-exit", str(SCRIPT)], cwd=folder, env=environment,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=STA_TIMEOUT_S)
    except FileNotFoundError:
        raise TimingError(f"{corner}: no OpenSTA program {sta}") from None
    except subprocess.TimeoutExpired:
        raise TimingError(f"{corner}: OpenSTA ran past {STA_TIMEOUT_S} s") from None
    (folder / "sta.log").write_text(done.stdout)
    if done.returncode != 0:
        message = next((line for line in done.stdout.splitlines() if line.startswith("warden_timing error: ")
                        or line.startswith("Error")), f"exit status {done.returncode}")
        raise TimingError(f"{corner}: OpenSTA failed: {message}; log in {folder / 'sta.log'}")
    return done.stdout


def corner_arguments(values):
    corners = {}
    for value in values:
        name, separator, path = value.partition("=")
        if not separator or not path:
            raise TimingError(f"--corner {value}: give NAME=LIBERTY")
        if name not in CORNERS:
            raise TimingError(f"--corner {value}: the corners are {', '.join(CORNERS)}")
        if name in corners:
            raise TimingError(f"--corner {name} given twice")
        corners[name] = Path(path)
    missing = [name for name in CORNERS if name not in corners]
    if missing:
        raise TimingError(f"no --corner for {', '.join(missing)}; all three are timed")
    return corners


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m warden.timing",
                                     description="time the block at the three corners with OpenSTA")
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--top", required=True)
    parser.add_argument("--sdc", required=True)
    parser.add_argument("--spef", required=True)
    parser.add_argument("--corner", action="append", default=[], metavar="NAME=LIBERTY")
    parser.add_argument("--runs", default="build/block_timing")
    parser.add_argument("--report", default="build/block_timing/report.txt")
    parser.add_argument("--sta", default="sta")
    args = parser.parse_args(argv)
    report_path = Path(args.report)
    report_path.parent.mkdir(parents=True, exist_ok=True)
    report_path.unlink(missing_ok=True)
    try:
        corners = corner_arguments(args.corner)
        for label, path in [("netlist", args.netlist), ("SDC", args.sdc), ("SPEF", args.spef)] + \
                [(f"{name} Liberty", path) for name, path in corners.items()]:
            if not Path(path).is_file():
                raise TimingError(f"no {label} file {path}")
        results, failures = [], []
        for corner, liberty in corners.items():
            text = run_corner(corner, liberty, args.netlist, args.top, args.sdc, args.spef,
                              Path(args.runs) / corner, args.sta)
            timing = parse(text, corner)
            try:
                library = read_liberty(liberty)
            except LibertyError as error:
                raise TimingError(f"{corner}: {error}") from None
            if not library.name.endswith(f"_{corner}"):
                raise TimingError(f"the Liberty given for {corner} is library {library.name}")
            # OpenSTA prints in the Liberty's units, and the script's figures are read as ns
            if library.attributes.get("time_unit") != "1ns":
                raise TimingError(f"{corner}: the Liberty's time unit is {library.attributes.get('time_unit')}, "
                                  "not 1ns")
            rows, found = judge(timing, library)
            (Path(args.runs) / corner / "rows.txt").write_text(
                "".join(f"{row.kind}\t{row.where}\t{'' if row.slack is None else f'{row.slack:.9f}'}\t{row.detail}\n"
                        for row in rows))
            results.append((corner, rows))
            failures += found
    except TimingError as error:
        report_path.write_text(f"block timing stopped: {error}\nverdict: error\n")
        print(f"timing: {error}", file=sys.stderr)
        return 2
    sources = [("netlist", args.netlist), ("top", args.top), ("SDC", args.sdc), ("parasitics", args.spef)]
    sources += [(f"Liberty {name}", path) for name, path in corners.items()]
    report_path.write_text(report(results, failures, sources))
    for failure in failures:
        print(failure, file=sys.stderr)
    print(f"timing: {'fail' if failures else 'pass'} at {len(corners)} corners, "
          f"{len(failures)} failures; report in {report_path}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
