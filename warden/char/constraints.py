import time
from dataclasses import dataclass, field
from pathlib import Path

from . import deck, measure, run

# the data and clock slews of the 2 by 2 constraint tables, and the clock slews of the pulse widths
CONSTRAINT_SLEWS_NS = (0.0186, 1.263)
# pass criteria of the architecture, as shares of VDD
HIGH = 0.9
LOW = 0.1
# a search is a fixed count of trials: the two ends of its bracket, then bisections
BISECTIONS = 11
WIDENINGS = 3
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
    trials: list = field(default_factory=list)
    value: float | None = None
    seconds: float = 0.0


SETUP_HELD_0 = Kind(
    "setup_held_0", "setup_rising", False,
    "Y held at 0, the input high in precharge falls before CLK rises; N_DYN stays above 90 % and Y within "
    "10 % of 0 through evaluation", (-0.5, 1.5))
SETUP_HELD_1 = Kind(
    "setup_held_1", "setup_rising", False,
    "Y held at 1, the input high through precharge falls before CLK rises; Y ends evaluation below 10 % and "
    "N_DYN above 90 %", (-0.5, 1.5))
HOLD_RISING = Kind(
    "hold_rising", "hold_rising", False,
    "Y held at 0, the input high in precharge falls after CLK rises; Y reaches 90 % and is held", (-0.5, 1.5))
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


def kinds_for(cell):
    if not cell.domino:
        return ()
    if cell.latch:
        return (SETUP_HELD_0, SETUP_HELD_1, HOLD_RISING, SETUP_FALLING, HOLD_FALLING,
                WIDTH_HIGH_RISE, WIDTH_HIGH_FALL, WIDTH_LOW)
    return (SETUP_HELD_0, HOLD_RISING, WIDTH_HIGH_RISE, WIDTH_LOW)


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

    if kind is SETUP_HELD_0 or kind is HOLD_RISING:
        # an evaluation of zeros holds Y at 0, the input rises in precharge
        rise = 3 * period
        clock_at(period, 2 * period, rise, rise + period)
        edges.append(Edge(pin, 1, 2 * period + 0.5, sharp))
        fall = rise - offset if kind is SETUP_HELD_0 else rise + offset
        edges.append(Edge(pin, 0, fall, data))
        if kind is SETUP_HELD_0:
            return Trial(start, tuple(edges), rise + period, (rise - clock / 2, rise + period - clock / 2),
                         rise + period - clock / 2)
        check = rise + 2 * period - clock / 2 if held else rise + period - clock / 2
        return Trial(start, tuple(edges), rise + 2 * period, (rise, check), check)
    if kind is SETUP_HELD_1:
        rise = 3 * period
        start[pin] = 1
        clock_at(period, 2 * period, rise, rise + period)
        edges.append(Edge(pin, 0, rise - offset, data))
        check = rise + period - clock / 2
        return Trial(start, tuple(edges), rise + period, (rise, check), check)
    if kind is SETUP_FALLING or kind is HOLD_FALLING:
        fall = 3 * period
        clock_at(period, fall)
        moment = fall - offset if kind is SETUP_FALLING else fall + offset
        edges.append(Edge(pin, 1, moment, data))
        check = fall + period
        return Trial(start, tuple(edges), check + 0.1, (fall, check), check)
    if kind is WIDTH_HIGH_RISE or kind is WIDTH_HIGH_FALL:
        rise = 3 * period
        if kind is WIDTH_HIGH_RISE:
            edges.append(Edge(pin, 1, 2 * period + 0.5, sharp))
        else:
            start[pin] = 1
            edges.append(Edge(pin, 0, 2 * period + 0.5, sharp))
        clock_at(period, 2 * period, rise, rise + offset)
        # Y is judged when CLK falls through 50 %, and a held level again at the end of the next precharge
        end = rise + offset + period if held else rise + offset
        return Trial(start, tuple(edges), end + 0.1, (rise + offset, end), rise + offset)
    if kind is WIDTH_LOW:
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

    if kind is SETUP_HELD_0:
        return min(extreme(dynamic, False) / vdd - HIGH, LOW - extreme(out, True) / vdd)
    if kind is SETUP_HELD_1:
        return min(LOW - measure.value_at(time, out, check) / vdd,
                   measure.value_at(time, dynamic, check) / vdd - HIGH)
    if kind is WIDTH_HIGH_RISE:
        return min(measure.value_at(time, out, check), measure.value_at(time, out, stop)) / vdd - HIGH
    if kind in (HOLD_RISING, SETUP_FALLING):
        return measure.value_at(time, out, check) / vdd - HIGH
    if kind is HOLD_FALLING:
        return LOW - extreme(out, True) / vdd
    if kind is WIDTH_HIGH_FALL:
        return LOW - max(measure.value_at(time, out, check), measure.value_at(time, out, stop)) / vdd
    if kind is WIDTH_LOW:
        return extreme(dynamic, True) / vdd - HIGH
    raise SearchError(f"no measure for {kind.name}")


def try_offset(search, offset):
    cell, kind = search.cell, search.kind
    trial_ = trial(kind, cell, search.pin, offset, search.data_slew, search.clock_slew, search.load)
    job = run.Job("trial", cell, search.corner, search.netlist, search.folder / f"trial{len(search.trials)}")
    waves = run.simulate(job, trial_deck(cell, kind, search.pin, trial_, search.corner, search.netlist, search.load))
    value = margin(kind, waves, trial_, search.corner.vdd)
    (job.folder / "waves.txt").unlink()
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


def bisect(search):
    """The smallest offset of the bracket whose trial passes, to a fixed count of trials."""
    low, high = bracket(search.kind, search.clock_slew)
    width = high - low
    for _ in range(WIDENINGS + 1):
        if try_offset(search, high) >= 0:
            break
        high += width
    else:
        raise SearchError(f"{search.folder}: no trial passes up to {high - width:.4g} ns")
    for _ in range(WIDENINGS + 1):
        if try_offset(search, low) < 0:
            break
        if search.kind.timing_type == "min_pulse_width":
            return low
        low -= width
    else:
        raise SearchError(f"{search.folder}: every trial passes down to {low + width:.4g} ns")
    for _ in range(BISECTIONS):
        middle = (low + high) / 2
        if try_offset(search, middle) >= 0:
            high = middle
        else:
            low = middle
    return high


def execute(search):
    started = time.monotonic()
    try:
        found = bisect(search)
        search.value = found + GUARD_NS + GUARD_SHARE * abs(found)
    except (measure.MeasureError, deck.DeckError) as error:
        raise run.CharError(f"{search.folder}: {error}") from None
    search.seconds = time.monotonic() - started
    return search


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
            edge = "fall" if kind is WIDTH_LOW else "rise"
            values = grid(kind, groups(cell)[0])
            if edge in found["width"]:
                values = [max(pair) for pair in zip(found["width"][edge], values)]
            found["width"][edge] = values
    return found
