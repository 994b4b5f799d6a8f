import math
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import deck, measure, run, session

# the data and clock slews of the 2 by 2 constraint tables, and the clock slews of the pulse widths
CONSTRAINT_SLEWS_NS = (0.0186, 1.263)
# pass criteria of the architecture, as shares of VDD
HIGH = 0.9
LOW = 0.1
# trials lie on a grid of this step from zero, or from the shortest pulse, so that a search gives the
# same value from any bracket that holds the answer
RESOLUTION_NS = 0.0005
# a search from a committed value tries the grid point at or above it and the one below, and a bracket
# that misses the answer widens by doubling, at most this many times
WIDENINGS = 30
# inputs of the same parallel group share tables where their one-point searches agree this well
SHARED_NS = 0.002
# the published value lies past the last passing trial by 2 ps and 1 % of its size, as a second
# simulation at the value itself differed from the search's by up to 7 ps on a slow output edge
GUARD_NS = 0.002
GUARD_SHARE = 0.01
SETUP_STEP_NS = 0.05
TRIAL_MAX_STEP_NS = 0.1


class SearchError(Exception):
    pass


@dataclass(frozen=True)
class Edge:
    pin: str
    level: int
    middle: float
    ramp: float


@dataclass(frozen=True)
class Kind:
    name: str
    timing_type: str
    data_rising: bool
    about: str
    bracket: tuple
    largest_load: bool = False
    restart: bool = True


@dataclass(frozen=True)
class Trial:
    start: dict
    edges: tuple
    end: float
    window: tuple
    check: float


@dataclass
class Search:
    cell: object
    kind: Kind
    pin: str
    corner: deck.Corner
    netlist: Path
    folder: Path
    data_slew: float
    clock_slew: float
    load: float
    hint: float | None = None
    trials: list = field(default_factory=list)
    value: float | None = None
    seconds: float = 0.0
    runs: object = field(default=None, repr=False, compare=False)

    def __getstate__(self):
        # the kept circuit stays in the process that runs the search
        return {**self.__dict__, "runs": None}

    def perform(self):
        return execute(self)

    def adopt(self, done):
        self.trials, self.value, self.seconds = done.trials, done.value, done.seconds


SETUP_HELD_0 = Kind(
    "setup_held_0", "setup_rising", False,
    "Y held at 0, the input high in precharge falls before CLK rises; N_DYN stays above 90 % and Y within "
    "10 % of 0 through evaluation", (-0.5, 1.5))
# these two kinds run the whole sequence in every trial: restarted from the prefix, a slow edge of Y
# moved by 0.14 ps and 0.89 ps against a full run, past the 0.1 ps that a restart must meet
SETUP_HELD_1 = Kind(
    "setup_held_1", "setup_rising", False,
    "Y held at 1, the input high through precharge falls before CLK rises; Y ends evaluation below 10 % and "
    "N_DYN above 90 %", (-0.5, 1.5), restart=False)
HOLD_RISING = Kind(
    "hold_rising", "hold_rising", False,
    "Y held at 0, the input high in precharge falls after CLK rises; Y reaches 90 % and is held", (-0.5, 1.5),
    restart=False)
SETUP_FALLING = Kind(
    "setup_falling", "setup_falling", True,
    "Y evaluated to 0, the input rises before CLK falls; Y is at 90 % or more at the end of the next precharge",
    (-0.5, 1.5))
HOLD_FALLING = Kind(
    "hold_falling", "hold_falling", True,
    "Y evaluated to 0, next-cycle data rises after CLK falls; Y stays within 10 % of 0 through precharge",
    (-1.0, 1.0))
WIDTH_HIGH_RISE = Kind(
    "width_high_rise", "min_pulse_width", True,
    "the input high in precharge, CLK high for the trial width; Y is at 90 % when CLK falls and a held 1 "
    "still at the end of the next precharge", (0.02, 4.0), True)
WIDTH_HIGH_FALL = Kind(
    "width_high_fall", "min_pulse_width", False,
    "Y held at 1, the input falls in precharge, CLK high for the trial width; Y is below 10 % when CLK falls "
    "and at the end of the next precharge",
    (0.02, 6.0), True)
WIDTH_LOW = Kind(
    "width_low", "min_pulse_width", False,
    "N_DYN discharged by an evaluation, CLK low for the trial width; N_DYN recovers to 90 %", (0.02, 2.0), True)
# at a light load Y falls within a short precharge and couples N_DYN down, so the CLK-low width is
# searched at both ends of the load range and the larger published
WIDTH_LOW_LIGHT = Kind(
    "width_low_light", "min_pulse_width", False,
    "N_DYN discharged by an evaluation, CLK low for the trial width at the smallest load; N_DYN recovers to 90 %",
    (0.02, 2.0))


def kinds_for(cell):
    if not cell.domino:
        return ()
    if cell.latch:
        return (SETUP_HELD_0, SETUP_HELD_1, HOLD_RISING, SETUP_FALLING, HOLD_FALLING,
                WIDTH_HIGH_RISE, WIDTH_HIGH_FALL, WIDTH_LOW, WIDTH_LOW_LIGHT)
    return (SETUP_HELD_0, HOLD_RISING, WIDTH_HIGH_RISE, WIDTH_LOW, WIDTH_LOW_LIGHT)


def clock_low(kind):
    """Whether a kind searches the CLK-low width, the fall_constraint of min_pulse_width."""
    return kind.name in (WIDTH_LOW.name, WIDTH_LOW_LIGHT.name)


def phase(load, data, clock):
    """A clock phase long enough for the ramps and for the output to settle at the load."""
    return 2.0 + 20.0 * load + 2 * max(data, clock)


def trial(kind, cell, pin, offset, data_slew, clock_slew, load):
    """The edges of one trial at an offset between the data and clock edges, or at a pulse width."""
    data = data_slew * deck.RAMP_PER_SLEW
    clock = clock_slew * deck.RAMP_PER_SLEW
    period = phase(load, data, clock)
    sharp = SETUP_STEP_NS
    held = cell.latch is not None
    start = {name: 0 for name in cell.inputs}
    edges = []

    def clock_at(*moments):
        for index, moment in enumerate(moments):
            edges.append(Edge("CLK", (index + 1) % 2, moment, clock))

    if kind.name == SETUP_HELD_0.name or kind.name == HOLD_RISING.name:
        # an evaluation of zeros holds Y at 0, the input rises in precharge
        rise = 3 * period
        clock_at(period, 2 * period, rise, rise + period)
        edges.append(Edge(pin, 1, 2 * period + 0.5, sharp))
        fall = rise - offset if kind.name == SETUP_HELD_0.name else rise + offset
        edges.append(Edge(pin, 0, fall, data))
        if kind.name == SETUP_HELD_0.name:
            return Trial(start, tuple(edges), rise + period, (rise - clock / 2, rise + period - clock / 2),
                         rise + period - clock / 2)
        check = rise + 2 * period - clock / 2 if held else rise + period - clock / 2
        return Trial(start, tuple(edges), rise + 2 * period, (rise, check), check)
    if kind.name == SETUP_HELD_1.name:
        rise = 3 * period
        start[pin] = 1
        clock_at(period, 2 * period, rise, rise + period)
        edges.append(Edge(pin, 0, rise - offset, data))
        check = rise + period - clock / 2
        return Trial(start, tuple(edges), rise + period, (rise, check), check)
    if kind.name == SETUP_FALLING.name or kind.name == HOLD_FALLING.name:
        fall = 3 * period
        clock_at(period, fall)
        moment = fall - offset if kind.name == SETUP_FALLING.name else fall + offset
        edges.append(Edge(pin, 1, moment, data))
        check = fall + period
        return Trial(start, tuple(edges), check + 0.1, (fall, check), check)
    if kind.name == WIDTH_HIGH_RISE.name or kind.name == WIDTH_HIGH_FALL.name:
        rise = 3 * period
        if kind.name == WIDTH_HIGH_RISE.name:
            edges.append(Edge(pin, 1, 2 * period + 0.5, sharp))
        else:
            start[pin] = 1
            edges.append(Edge(pin, 0, 2 * period + 0.5, sharp))
        clock_at(period, 2 * period, rise, rise + offset)
        # Y is judged when CLK falls through 50 %, and a held level again at the end of the next precharge
        end = rise + offset + period if held else rise + offset
        return Trial(start, tuple(edges), end + 0.1, (rise + offset, end), rise + offset)
    if clock_low(kind):
        fall = 2 * period
        start[pin] = 1
        clock_at(period, fall, fall + offset)
        check = fall + offset + clock / 2
        return Trial(start, tuple(edges), check + 0.1, (fall, check), check)
    raise SearchError(f"no trial for {kind.name}")


def points(pin, start, edges, vdd):
    level = start.get(pin, 0)
    found = [(0.0, level * vdd)]
    for edge in sorted((edge for edge in edges if edge.pin == pin), key=lambda edge: edge.middle):
        if edge.level == level:
            raise deck.DeckError(f"{pin} is already at {edge.level} before its edge at {edge.middle:.4g} ns")
        begin = edge.middle - edge.ramp / 2
        if begin < found[-1][0] - 1e-9:
            raise deck.DeckError(f"{pin} moves at {edge.middle:.4g} ns before its last ramp has ended")
        if begin > found[-1][0] + 1e-9:
            found.append((begin, level * vdd))
        level = edge.level
        found.append((begin + edge.ramp, level * vdd))
    return found


def trial_deck(cell, kind, pin, trial_, corner, netlist, load):
    ports = deck.subcircuit_ports(netlist, cell.name)
    lines = deck.header(f"{cell.name} {kind.name} of {pin}: {kind.about}", corner, netlist)
    for pin in cell.inputs:
        lines.append(f"V{pin} in_{pin.lower()} 0 {deck.pwl(points(pin, trial_.start, trial_.edges, corner.vdd))}")
    connections = {pin: f"in_{pin.lower()}" for pin in cell.inputs}
    connections[cell.output] = "out"
    connections[cell.supply] = "vdd"
    connections[cell.ground] = "vss"
    lines.append(f"VDD vdd 0 {corner.vdd:g}")
    lines.append(deck.instance(0, ports, cell.name, connections))
    lines.append(f"CL out 0 {load * 1e3:.6g}f")
    saved = ["v(out)", "v(x0.n_dyn)"]
    lines += deck.control(trial_.end, 0.002, saved, "waves.txt", TRIAL_MAX_STEP_NS)
    return "\n".join(lines) + "\n"


def margin(kind, waves, trial_, vdd):
    """The continuous measure of a trial: not below zero where the trial passes."""
    time = waves.time
    seconds = 1e-9
    out, dynamic = waves["v(out)"], waves["v(x0.n_dyn)"]
    start, stop = trial_.window[0] * seconds, trial_.window[1] * seconds
    check = trial_.check * seconds

    def extreme(values, highest):
        inside = [value for moment, value in zip(time, values) if start <= moment <= stop]
        if not inside:
            raise measure.MeasureError("no time point in the trial's window")
        return max(inside) if highest else min(inside)

    if kind.name == SETUP_HELD_0.name:
        return min(extreme(dynamic, False) / vdd - HIGH, LOW - extreme(out, True) / vdd)
    if kind.name == SETUP_HELD_1.name:
        return min(LOW - measure.value_at(time, out, check) / vdd,
                   measure.value_at(time, dynamic, check) / vdd - HIGH)
    if kind.name == WIDTH_HIGH_RISE.name:
        return min(measure.value_at(time, out, check), measure.value_at(time, out, stop)) / vdd - HIGH
    if kind.name in (HOLD_RISING.name, SETUP_FALLING.name):
        return measure.value_at(time, out, check) / vdd - HIGH
    if kind.name == HOLD_FALLING.name:
        return LOW - extreme(out, True) / vdd
    if kind.name == WIDTH_HIGH_FALL.name:
        return LOW - max(measure.value_at(time, out, check), measure.value_at(time, out, stop)) / vdd
    if clock_low(kind):
        return extreme(dynamic, True) / vdd - HIGH
    raise SearchError(f"no measure for {kind.name}")


def search_deck(search, offset):
    trial_ = trial(search.kind, search.cell, search.pin, offset, search.data_slew, search.clock_slew, search.load)
    text = trial_deck(search.cell, search.kind, search.pin, trial_, search.corner, search.netlist, search.load)
    return trial_, session.read_deck(text)


def start(search):
    """The kept circuit of a search, whose prefix every trial of the kind's own bracket shares."""
    low, high = bracket(search.kind, search.clock_slew)
    first, last = search_deck(search, low)[1], search_deck(search, high)[1]
    differs = session.diverge(first, last) if search.kind.restart else None
    search.runs = session.Restart(session.Session(search.folder), first, differs)


def try_offset(search, offset):
    if search.runs is None:
        start(search)
    trial_, deck_ = search_deck(search, offset)
    folder = search.folder / f"trial{len(search.trials)}"
    waves = search.runs.run(deck_, folder)
    try:
        value = margin(search.kind, waves, trial_, search.corner.vdd)
    except measure.MeasureError as error:
        raise measure.MeasureError(f"{folder / 'deck.sp'}: {error}") from None
    search.trials.append((offset, value))
    return value


def bracket(kind, clock_slew):
    low, high = kind.bracket
    if kind.timing_type == "min_pulse_width":
        # no pulse is shorter than its own ramp, a full-swing triangle
        shortest = clock_slew * deck.RAMP_PER_SLEW
        if shortest > low:
            low, high = shortest, high + shortest - low
    return low, high


def shortest(kind, clock_slew):
    """The shortest pulse of a width search, its own ramp; None for other kinds."""
    return clock_slew * deck.RAMP_PER_SLEW if kind.timing_type == "min_pulse_width" else None


def bisect(search):
    """The smallest offset on the grid whose trial passes, with the one below it failing."""
    least = shortest(search.kind, search.clock_slew)
    origin = least or 0.0
    known = {}

    def point(value, upward):
        steps = (value - origin) / RESOLUTION_NS
        steps = math.ceil(steps - 1e-6) if upward else math.floor(steps + 1e-6)
        return round(steps)

    def passes(step):
        if step not in known:
            known[step] = try_offset(search, origin + step * RESOLUTION_NS) >= 0
        return known[step]

    if search.hint is None:
        low, high = bracket(search.kind, search.clock_slew)
        low, high = point(low, False), point(high, True)
    else:
        high = point(search.hint, True)
        low = high - 1
    if least is not None:
        low = max(low, 0)
    width = max(high - low, 1)
    for _ in range(WIDENINGS):
        if passes(high):
            break
        low, high, width = high, high + width, 2 * width
    else:
        raise SearchError(f"{search.folder}: no trial passes up to {origin + low * RESOLUTION_NS:.4g} ns")
    for _ in range(WIDENINGS):
        if least is not None and low <= 0:
            # no pulse is shorter than its own ramp, which is returned at once where it passes
            low = 0
            if passes(low):
                return origin
            break
        if not passes(low):
            break
        low, high, width = low - width, low, 2 * width
    else:
        raise SearchError(f"{search.folder}: every trial passes down to {origin + high * RESOLUTION_NS:.4g} ns")
    while high - low > 1:
        middle = (low + high) // 2
        if passes(middle):
            high = middle
        else:
            low = middle
    return origin + high * RESOLUTION_NS


def guarded(found):
    return found + GUARD_NS + GUARD_SHARE * abs(found)


def unguarded(value):
    """The search's value behind a published one."""
    if value >= GUARD_NS:
        return (value - GUARD_NS) / (1 + GUARD_SHARE)
    return (value - GUARD_NS) / (1 - GUARD_SHARE)


def execute(search):
    started = time.monotonic()
    try:
        search.value = guarded(bisect(search))
    except session.SessionError as error:
        raise run.CharError(str(error)) from None
    except (measure.MeasureError, deck.DeckError) as error:
        raise run.CharError(f"{search.folder}: {error}") from None
    search.seconds = time.monotonic() - started
    return search


def committed(library, cell, kind, pin, data_slew, clock_slew):
    """The value that a committed Liberty publishes for one search, None where it has none."""
    if library is None:
        return None
    found = library.find("cell", cell.name)
    if found is None:
        return None
    if kind.timing_type == "min_pulse_width":
        pin, edge = cell.clock, "fall" if clock_low(kind) else "rise"
    else:
        edge = "rise" if kind.data_rising else "fall"
    found = found.find("pin", pin)
    if found is None:
        return None
    for timing in found.all("timing"):
        if timing.attributes.get("timing_type") != kind.timing_type:
            continue
        table = timing.find(f"{edge}_constraint")
        if table is None:
            return None
        table = table.table()
        slews = [round(value, 6) for value in table.index_1]
        if kind.timing_type == "min_pulse_width":
            if round(clock_slew, 6) not in slews:
                return None
            return table.values[slews.index(round(clock_slew, 6))][0]
        clocks = [round(value, 6) for value in table.index_2]
        if round(data_slew, 6) not in slews or round(clock_slew, 6) not in clocks:
            return None
        return table.values[slews.index(round(data_slew, 6))][clocks.index(round(clock_slew, 6))]
    return None


def key(search):
    return (search.cell.name, search.kind.name, search.pin, f"{search.data_slew:g}", f"{search.clock_slew:g}")


def write_found(path, searches, command):
    """Each search's own value, off the grid and without the guard, for the next search to start from."""
    lines = [f"# made by {command}"]
    for search in sorted(searches, key=key):
        lines.append(" ".join(key(search)) + f" {unguarded(search.value):.6f}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_found(path):
    """The values that write_found wrote, by search; a line that does not read fails."""
    found = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        try:
            if len(fields) != 6:
                raise ValueError
            found[tuple(fields[:5])] = float(fields[5])
        except ValueError:
            raise SearchError(f"{path}:{number}: not a search and its value: {line.strip()}") from None
    return found


def groups(cell):
    """The input pins of the cell's parallel group; the first one's tables stand for the group."""
    return tuple(pin for pin in cell.inputs if pin != cell.clock)


def searches_for(cell, corner, netlist, runs, pins=None, one_point=False):
    base = Path(runs) / corner.name / cell.name
    found = []
    for kind in kinds_for(cell):
        load = cell.max_capacitance if kind.largest_load else deck.LOADS_PF[0]
        if kind.timing_type == "min_pulse_width":
            if pins is not None:
                continue
            points_ = [(CONSTRAINT_SLEWS_NS[0], clock) for clock in CONSTRAINT_SLEWS_NS]
            chosen = groups(cell)[:1]
        else:
            points_ = [(data, clock) for data in CONSTRAINT_SLEWS_NS for clock in CONSTRAINT_SLEWS_NS]
            chosen = pins if pins is not None else groups(cell)[:1]
        if one_point:
            points_ = points_[:1]
        for pin in chosen:
            for data, clock in points_:
                folder = base / f"{kind.name}.{pin}.{data:g}.{clock:g}"
                found.append(Search(cell, kind, pin, corner, netlist, folder, data, clock, load))
    return found


def disagreements(searches):
    """One-point searches of the other pins of a group against the first pin's, as report lines."""
    lines, unshared = [], set()
    for search in searches:
        first = groups(search.cell)[0]
        if search.pin == first:
            continue
        for other in searches:
            if (other.cell is search.cell and other.corner == search.corner and other.kind is search.kind
                    and other.pin == first and (other.data_slew, other.clock_slew) ==
                    (search.data_slew, search.clock_slew)):
                difference = abs(search.value - other.value)
                # the tolerance keeps a difference of exactly 2 ps, as floats, within the bound
                agree = difference <= SHARED_NS + 1e-9
                lines.append(f"{search.cell.name} {search.corner.name} {search.kind.name}: {first} "
                             f"{other.value * 1e3:.1f} ps, {search.pin} {search.value * 1e3:.1f} ps, "
                             f"{'shared' if agree else 'own tables'}")
                if not agree:
                    unshared.add((search.cell.name, search.corner.name, search.pin))
                break
        else:
            raise SearchError(f"{search.folder}: no search of {first} at the same point")
    return lines, unshared


def tables(cell, corner, searches):
    """Liberty constraint tables of one cell and corner from its searches."""
    mine = [search for search in searches
            if search.cell is cell and search.corner == corner and search.value is not None]
    found = {"pins": {}, "width": {}}

    def grid(kind, pin):
        values = {(search.data_slew, search.clock_slew): search.value for search in mine
                  if search.kind is kind and search.pin == pin}
        if kind.timing_type == "min_pulse_width":
            wanted = [(CONSTRAINT_SLEWS_NS[0], clock) for clock in CONSTRAINT_SLEWS_NS]
            if any(point not in values for point in wanted):
                raise run.CharError(f"{cell.name} {corner.name}: the {kind.name} search misses a point")
            return [values[point] for point in wanted]
        rows = []
        for data in CONSTRAINT_SLEWS_NS:
            if any((data, clock) not in values for clock in CONSTRAINT_SLEWS_NS):
                raise run.CharError(f"{cell.name} {corner.name}: the {kind.name} search of {pin} misses a point")
            rows.append([values[(data, clock)] for clock in CONSTRAINT_SLEWS_NS])
        return rows

    kinds = kinds_for(cell)
    own = {search.pin for search in mine if search.kind.timing_type != "min_pulse_width"
           and len([other for other in mine if other.pin == search.pin and other.kind is search.kind]) > 1}
    for pin in groups(cell):
        source = pin if pin in own else groups(cell)[0]
        entries = {}
        for kind in kinds:
            if kind.timing_type == "min_pulse_width":
                continue
            edge = "rise" if kind.data_rising else "fall"
            rows = grid(kind, source)
            entry = entries.setdefault(kind.timing_type, {})
            if edge in entry:
                rows = [[max(pair) for pair in zip(old, new)] for old, new in zip(entry[edge], rows)]
            entry[edge] = rows
        found["pins"][pin] = entries
    for kind in kinds:
        if kind.timing_type == "min_pulse_width":
            edge = "fall" if clock_low(kind) else "rise"
            values = grid(kind, groups(cell)[0])
            if edge in found["width"]:
                values = [max(pair) for pair in zip(found["width"][edge], values)]
            found["width"][edge] = values
    return found
