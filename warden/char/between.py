import itertools
import sys
from dataclasses import dataclass
from pathlib import Path

from warden.char import deck
from warden.char.parse import LibertyError, read_liberty
from warden.char.targets import TargetError, load_unit_ff, time_unit_ps
from warden.hardening.common import StudyError, run, setting
from warden.timing import TimingError, table_value

CELL = "INV_X1"
INPUT = "A"
OUTPUT = "Y"
SLEW = "input_net_transition"
LOAD = "total_output_net_capacitance"
# a lookup passes within 5 % or 2 ps of the simulated cell, the bound that the library's Liberty is held to
BOUND_SHARE = 0.05
BOUND_PS = 2.0
# the middle points lie between the table's index points up to these, and two more points inside them
HIGHEST_SLEW_NS = 0.33
HIGHEST_LOAD_PF = 0.0234
EXTRA_POINTS = ((0.25, 0.01), (0.05, 0.01))
# the input settles before its ramp, and the output after it
START_NS = 0.2
SETTLE_NS = 1.5
STEP_PS = 1
TABLES = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}


class BetweenError(Exception):
    pass


@dataclass(frozen=True)
class Lookup:
    table: str
    slew: float
    load: float
    liberty_ps: float
    simulated_ps: float

    @property
    def difference_ps(self):
        return self.liberty_ps - self.simulated_ps

    @property
    def error(self):
        return self.difference_ps / self.simulated_ps

    @property
    def misses(self):
        return abs(self.error) > BOUND_SHARE and abs(self.difference_ps) > BOUND_PS


def middles(index, highest):
    kept = [value for value in index if value <= highest * (1 + 1e-9)]
    return kept, [(low + high) / 2 for low, high in zip(kept, kept[1:])]


def points(slews, loads):
    """The points between index points: a middle in slew or in load or both, and the extra points."""
    index_slews, middle_slews = middles(slews, HIGHEST_SLEW_NS)
    index_loads, middle_loads = middles(loads, HIGHEST_LOAD_PF)
    found = list(itertools.product(middle_slews, index_loads + middle_loads))
    found += itertools.product(index_slews, middle_loads)
    found += [point for point in EXTRA_POINTS if point not in found]
    return sorted(found)


def timing_group(library):
    cell = library.find("cell", CELL)
    pin = cell.find("pin", OUTPUT) if cell is not None else None
    if pin is None:
        raise BetweenError(f"no pin {CELL}/{OUTPUT}")
    found = [timing for timing in pin.all("timing") if timing.attributes.get("related_pin") == INPUT]
    if len(found) != 1:
        raise BetweenError(f"{CELL}/{OUTPUT} has {len(found)} timing groups from {INPUT}, expected one")
    return found[0]


def tables(library):
    """Each delay and transition table of the arc, by name."""
    timing = timing_group(library)
    found = {}
    for name in itertools.chain(*TABLES.values()):
        group = timing.find(name)
        if group is None:
            raise BetweenError(f"{CELL}/{OUTPUT} from {INPUT} has no {name}")
        if set(group.table().variables) != {SLEW, LOAD}:
            raise BetweenError(f"{CELL} {name} is indexed by {group.table().variables}, expected {SLEW} and {LOAD}")
        found[name] = group
    return found


def grid(group):
    table = group.table()
    if table.variables[0] == SLEW:
        return list(table.index_1), list(table.index_2)
    return list(table.index_2), list(table.index_1)


def lookup(group, slew, load):
    try:
        return table_value(group, {SLEW: slew, LOAD: load})
    except TimingError as error:
        raise BetweenError(str(error)) from None


def edge_deck(header, netlist, edge, points_, vdd):
    """One copy of the cell a point, each driven by its own straight ramp; Y rises when A falls."""
    ports = deck.subcircuit_ports(netlist, CELL)
    nodes = {"VDD": "vdd", "VSS": "0"}
    rising = edge == "rise"
    start, end = (1, 0) if rising else (0, 1)
    lines = [f"* {CELL} {INPUT} to {OUTPUT} {edge} between the table's points", header, f'.include "{netlist}"',
             f"VDD vdd 0 {vdd:g}"]
    measures = []
    longest = 0.0
    for number, (slew, load) in enumerate(points_):
        ramp = slew * deck.RAMP_PER_SLEW
        longest = max(longest, ramp)
        source = deck.ramp_source(f"{INPUT}{number}", [(0, start), (START_NS + ramp / 2, end)], vdd, ramp)
        lines.append(source)
        names = {**nodes, INPUT: f"{INPUT.lower()}{number}", OUTPUT: f"{OUTPUT.lower()}{number}"}
        missing = [port for port in ports if port not in names]
        if missing:
            raise BetweenError(f"{netlist}: {CELL} port {' '.join(missing)} has no node in the deck")
        lines.append(f"X{number} {' '.join(names[port] for port in ports)} {CELL}")
        lines.append(f"C{number} {names[OUTPUT]} 0 {load * 1e3:.6g}f")
        into, out = names[INPUT], names[OUTPUT]
        direction = "rise" if rising else "fall"
        measures.append(f"meas tran delay{number} trig v({into}) val={vdd / 2:g} {'fall' if rising else 'rise'}=1 "
                        f"targ v({out}) val={vdd / 2:g} {direction}=1")
        first, second = (0.2, 0.8) if rising else (0.8, 0.2)
        measures.append(f"meas tran transition{number} trig v({out}) val={first * vdd:g} {direction}=1 "
                        f"targ v({out}) val={second * vdd:g} {direction}=1")
    stop = START_NS + longest + SETTLE_NS
    lines += [".control", "set num_threads=1", f"tran {STEP_PS}p {stop:.6f}n 0 {STEP_PS}p"]
    lines += measures
    for number in range(len(points_)):
        lines.append(f'echo "delay{number} = $&delay{number}"')
        lines.append(f'echo "transition{number} = $&transition{number}"')
    lines += ["quit 0", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder, edge, text, count):
    """Each copy's delay and transition in ps; a figure that is not a time after the input fails."""
    names = [f"{kind}{number}" for number in range(count) for kind in ("delay", "transition")]
    printed = run(folder, f"between_{edge}", text, names)
    figures = []
    for number in range(count):
        pair = tuple(printed[f"{kind}{number}"] * 1e12 for kind in ("delay", "transition"))
        if not min(pair) > 0:
            raise BetweenError(f"{folder}/between_{edge}.sp: copy {number} gives {pair} ps, not times after the input")
        figures.append(pair)
    return figures


def compare(library, found, points_, edge):
    """The Liberty's lookups of one output edge against the simulated figures at the same points."""
    time_scale, load_scale = time_unit_ps(library), load_unit_ff(library) / 1e3
    groups = tables(library)
    lookups = []
    for (slew, load), figures in zip(points_, found):
        for name, simulated in zip(TABLES[edge], figures):
            value = lookup(groups[name], slew * 1e3 / time_scale, load / load_scale) * time_scale
            lookups.append(Lookup(name, slew, load, value, simulated))
    return lookups


def worst(lookups, key):
    """The lookup furthest off by the key, whichever its sign."""
    if not lookups:
        raise BetweenError("no lookup to judge")
    return max(lookups, key=lambda found: abs(key(found)))


def figures(between, index):
    farthest = worst(between, lambda found: found.error)
    return {
        "inv_x1_between_misses": sum(found.misses for found in between),
        "inv_x1_between_worst_pct": 100 * farthest.error,
        "inv_x1_between_worst_ps": worst(between, lambda found: found.difference_ps).difference_ps,
        "inv_x1_index_worst_pct": 100 * worst(index, lambda found: found.error).error,
    }


def report(lookups):
    lines = ["table slew_ns load_pf liberty_ps simulated_ps error_pct misses"]
    for found in lookups:
        lines.append(f"{found.table} {found.slew:g} {found.load:g} {found.liberty_ps:.3f} {found.simulated_ps:.3f} "
                     f"{100 * found.error:+.2f} {'yes' if found.misses else 'no'}")
    return "\n".join(lines) + "\n"


def shared_grid(groups):
    """The index of the arc's tables, which the points are taken from; tables of different grids fail."""
    grids = {name: grid(group) for name, group in groups.items()}
    first = next(iter(grids.values()))
    differ = sorted(name for name, found in grids.items() if found != first)
    if differ:
        raise BetweenError(f"{CELL} {', '.join(differ)} not on the grid of {next(iter(grids))}")
    return first


def check(library, header, netlist, folder, vdd):
    time_scale, load_scale = time_unit_ps(library), load_unit_ff(library) / 1e3
    slews, loads = shared_grid(tables(library))
    slews, loads = [value * time_scale / 1e3 for value in slews], [value * load_scale for value in loads]
    between = points(slews, loads)
    index = list(itertools.product(middles(slews, HIGHEST_SLEW_NS)[0], middles(loads, HIGHEST_LOAD_PF)[0]))
    found = []
    for edge in TABLES:
        text = edge_deck(header, netlist, edge, between + index, vdd)
        found += compare(library, simulate(folder, edge, text, len(between) + len(index)), between + index, edge)
    between = [lookup_ for lookup_ in found if (lookup_.slew, lookup_.load) not in index]
    index = [lookup_ for lookup_ in found if (lookup_.slew, lookup_.load) in index]
    (Path(folder) / "between.txt").write_text(report(between) + "\n" + report(index))
    return figures(between, index)


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    if arguments:
        print("usage: python -m warden.char.between, with signoff's environment set", file=sys.stderr)
        return 2
    try:
        bench = setting()
        library = read_liberty(Path(f"lib/warden_sg13g2_{bench.corner}.lib"))
        found = check(library, bench.header, bench.netlist, bench.folder, bench.vdd)
    except (OSError, LibertyError, TargetError, BetweenError, StudyError, deck.DeckError) as error:
        print(f"no figure: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
