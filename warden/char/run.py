import multiprocessing
import time
from concurrent.futures import FIRST_EXCEPTION, ProcessPoolExecutor, wait
from concurrent.futures.process import BrokenProcessPool
from dataclasses import dataclass, field
from pathlib import Path

from . import deck, measure, session

# a level counts as held when it is within this share of VDD of its rail
HELD = 0.1
PIN_SLEW_NS = deck.SLEWS_NS[0]
PIN_LOAD_PF = deck.LOADS_PF[0]
LEAKAGE_WINDOW_NS = 10e3
# the side states of an arc run at its first and last slew, and at the slews between only those needed
# so that some side kept comes within these of the worst side at every entry of those two slews
SIDE_NS = 0.5e-3
SIDE_SHARE = 0.005
SIDE_KEYS = ("delay", "slew", "energy")


class CharError(Exception):
    pass


@dataclass
class Job:
    kind: str
    cell: object
    corner: deck.Corner
    netlist: Path
    folder: Path
    arc: int = 0
    edge: str = ""
    side: int = 0
    slew: int = 0
    pin: str = ""
    sequence: object = None
    loads: tuple = ()
    slews: tuple = ()
    result: dict = field(default_factory=dict)
    seconds: float = 0.0
    left_out: bool = False


@dataclass
class Group:
    """Runs of one cell, corner, arc and edge in one ngspice process, each side state from its own prefix."""
    folder: Path
    jobs: list

    def adopt(self, done):
        for job, finished in zip(self.jobs, done.jobs):
            job.result, job.seconds, job.left_out = finished.result, finished.seconds, finished.left_out


def grouped(jobs):
    """The runs of each arc and edge in one group, which its side states and slews share; every other run alone."""
    found = {}
    for job in jobs:
        if job.kind == "arc":
            key = (job.cell.name, job.corner.name, job.arc, job.edge)
            folder = job.folder.parent / job.folder.name.rsplit(".", 2)[0]
        else:
            key, folder = id(job), job.folder
        found.setdefault(key, Group(folder, []))
        found[key].jobs.append(job)
    # the largest groups first and a leakage run before a pin run, so that the pool ends on short items
    return sorted(found.values(), key=lambda group: (-len(group.jobs), group.jobs[0].kind != "states"))


def jobs_for(cell, corner, netlist, runs, slews=deck.SLEWS_NS, loads=deck.LOADS_PF):
    """Every run that the cell needs at one corner."""
    base = Path(runs) / corner.name / cell.name
    found = []
    for number, arc in enumerate(cell.arcs):
        for edge in ("rise", "fall"):
            for side, sequence in enumerate(getattr(arc, edge)):
                for slew in range(len(slews)):
                    folder = base / f"{arc.related}-{arc.output}.{edge}.{side}.{slew}"
                    found.append(Job("arc", cell, corner, netlist, folder, arc=number, edge=edge,
                                     side=side, slew=slew, sequence=sequence, loads=loads, slews=slews))
    for pin, sequences in cell.pin_runs.items():
        for sequence in sequences:
            edge = "rise" if sequence.rising else "fall"
            found.append(Job("pin", cell, corner, netlist, base / f"{pin}.{edge}", pin=pin, edge=edge,
                             sequence=sequence, loads=(PIN_LOAD_PF,)))
    if cell.states:
        found.append(Job("states", cell, corner, netlist, base / "states", loads=(PIN_LOAD_PF,)))
    return found


def metered(time, meter, start, stop):
    return measure.metered_charge(time, meter, start, stop, deck.CHARGE_PF * 1e-12, deck.CHARGE_OHM)


def level_check(value, vdd, level, what):
    if abs(value - level * vdd) > HELD * vdd:
        raise measure.MeasureError(f"{what} is at {value:.4g} V, not held at {level}")


def arc_deck(job):
    return deck.arc_deck(job.cell, job.sequence, job.slews[job.slew], job.loads, job.corner, job.netlist)


def pin_deck(job):
    return deck.arc_deck(job.cell, job.sequence, PIN_SLEW_NS, job.loads, job.corner, job.netlist)


def states_deck(job):
    return deck.state_deck(job.cell, job.corner, job.netlist, job.loads[0])


def measure_arc(job, waves, when):
    cell, sequence, vdd = job.cell, job.sequence, job.corner.vdd
    time = waves.time
    seconds = 1e-9
    start = when.edge_start * seconds
    source = waves[f"v(in_{sequence.pin.lower()})"]
    into = measure.first_crossing(time, source, measure.DELAY_LEVEL * vdd, sequence.rising, start, sequence.pin)
    rises = sequence.after > sequence.before
    delays, slews, energies = [], [], []
    for copy, load in enumerate(job.loads):
        out = waves[f"v(out_{copy})"]
        what = f"{cell.output} of the copy at {load:g} pF"
        level_check(measure.value_at(time, out, start), vdd, sequence.before, what + " before the edge")
        middle, slew = measure.edge(time, out, vdd, rises, start, what)
        measure.settled(out, vdd, sequence.after, what)
        quiet = measure.mean_current(time, waves[f"i(VDD{copy})"], start - 0.3 * seconds, start - 0.05 * seconds)
        charge = metered(time, waves[f"v(q_{copy})"], start - 0.05 * seconds, time[-1])
        energy = measure.supply_energy(charge, vdd, start - 0.05 * seconds, time[-1], quiet * vdd, load * 1e-12, rises)
        delays.append((middle - into) / seconds)
        slews.append(slew / seconds)
        energies.append(energy * 1e12)
    job.result = {"delay": delays, "slew": slews, "energy": energies}


def measure_pin(job, waves, when):
    cell, sequence, vdd = job.cell, job.sequence, job.corner.vdd
    time = waves.time
    seconds = 1e-9
    start = when.edge_start * seconds
    out = waves["v(out_0)"]
    level_check(measure.value_at(time, out, start), vdd, sequence.before, f"{cell.output} before the edge")
    level_check(out[-1], vdd, sequence.after, f"{cell.output} at the end")
    charge = metered(time, waves["v(q_in)"], start - 0.05 * seconds, time[-1])
    if not sequence.rising:
        charge = -charge
    quiet = measure.mean_current(time, waves["i(VDD0)"], start - 0.3 * seconds, start - 0.05 * seconds)
    supplied = metered(time, waves["v(q_0)"], start - 0.05 * seconds, time[-1])
    energy = measure.supply_energy(supplied, vdd, start - 0.05 * seconds, time[-1], quiet * vdd, 0.0, False)
    job.result = {"capacitance": charge / vdd * 1e12}
    if sequence.before == sequence.after:
        job.result["energy"] = energy * 1e12


def measure_states(job, waves, end):
    cell, vdd = job.cell, job.corner.vdd
    time = waves.time
    seconds = 1e-9
    stop = time[-1]
    powers = []
    for copy, state in enumerate(cell.states):
        if cell.output:
            level_check(waves[f"v(out_{copy})"][-1], vdd, state.output, f"{cell.output} in state {state.when or 'one'}")
        start = stop - LEAKAGE_WINDOW_NS * seconds
        # every source counts, so gate leakage fed by the inputs is in the figure
        power = measure.mean_current(time, waves[f"i(VDD{copy})"], start, stop) * vdd
        for pin in cell.inputs:
            level = waves[f"v(in_{pin.lower()}_{copy})"][-1]
            power += measure.mean_current(time, waves[f"i(V{pin}_{copy})"], start, stop) * level
        powers.append(power * 1e12)
    job.result = {"leakage": powers}


KINDS = {"arc": (arc_deck, measure_arc), "pin": (pin_deck, measure_pin), "states": (states_deck, measure_states)}


def covers(value, worst, key):
    return value >= worst - (SIDE_SHARE * abs(worst) if key == "energy" else SIDE_NS)


def kept_sides(probes):
    """The side states to run between the first and last slew, from each side's results at those two."""
    sides = sorted(probes)
    counts = {len(probes[side]) for side in sides}
    if len(counts) != 1 or not counts.pop():
        raise CharError("the side states do not have results at the same slews")
    entries = []
    for key in SIDE_KEYS:
        for probe in range(len(probes[sides[0]])):
            lengths = {len(probes[side][probe].get(key, ())) for side in sides}
            if len(lengths) != 1 or not min(lengths):
                raise CharError(f"the side states do not give the same number of {key} values")
            for load in range(lengths.pop()):
                values = {side: probes[side][probe][key][load] for side in sides}
                entries.append((key, values, max(values.values())))
    kept = []
    left = entries
    while left:
        # the side that covers most of what is left, then the one that is itself the worst most often
        side = max(sides, key=lambda side: (sum(covers(values[side], worst, key) for key, values, worst in left),
                                            sum(values[side] == worst for _, values, worst in left), -side))
        kept.append(side)
        left = [(key, values, worst) for key, values, worst in left if not covers(values[side], worst, key)]
    return sorted(kept)


def run_job(job, ngspice, restarts, name="prefix"):
    """One run from the kept circuit of its side state, which the first run of that side starts."""
    started = time.monotonic()
    make, measured = KINDS[job.kind]
    try:
        text, when = make(job)
        if job.side not in restarts:
            # the slews of an arc share every input step before the measured edge
            restarts[job.side] = session.Restart(ngspice, session.read_deck(text),
                                                 when.edge_start if job.kind == "arc" else None, name)
        waves = restarts[job.side].run(session.read_deck(text), job.folder)
    except session.SessionError as error:
        raise CharError(str(error)) from None
    except (measure.MeasureError, deck.DeckError) as error:
        raise CharError(f"{job.folder / 'deck.sp'}: {error}") from None
    try:
        measured(job, waves, when)
    except measure.MeasureError as error:
        raise CharError(f"{job.folder / 'deck.sp'}: {error}") from None
    job.seconds = time.monotonic() - started


def perform(item):
    """Runs a group, or a constraint search, in this process, which must be a fresh one."""
    if not isinstance(item, Group):
        return item.perform()
    try:
        ngspice = session.Session(item.folder)
    except session.SessionError as error:
        raise CharError(f"{item.folder}: {error}") from None
    restarts = {}
    sides = sorted({job.side for job in item.jobs})
    if len(sides) == 1:
        for job in item.jobs:
            run_job(job, ngspice, restarts)
        return item
    slews = sorted({job.slew for job in item.jobs})
    probes = (slews[0], slews[-1])
    for job in item.jobs:
        if job.slew in probes:
            run_job(job, ngspice, restarts, f"prefix.{job.side}")
    try:
        kept = kept_sides({side: [job.result for job in item.jobs if job.side == side and job.slew in probes]
                           for side in sides})
    except CharError as error:
        raise CharError(f"{item.folder}: {error}") from None
    for job in item.jobs:
        if job.slew not in probes:
            if job.side in kept:
                run_job(job, ngspice, restarts, f"prefix.{job.side}")
            else:
                job.left_out = True
    return item


def fresh():
    """Processes forked from a server that has imported the characteriser but never started ngspice."""
    context = multiprocessing.get_context("forkserver")
    context.set_forkserver_preload(["warden.char.run", "warden.char.constraints"])
    return context


def run_all(items, workers):
    """Runs each item in a process of its own, in a pool; the first failure cancels the rest and is raised."""
    with ProcessPoolExecutor(max_workers=workers, mp_context=fresh(), max_tasks_per_child=1) as pool:
        futures = {pool.submit(perform, item): item for item in items}
        done, pending = wait(futures, return_when=FIRST_EXCEPTION)
        for future in pending:
            future.cancel()
        failed = [future for future in done if future.exception() is not None]
        if failed:
            pool.shutdown(wait=True, cancel_futures=True)
            error = failed[0].exception()
            if isinstance(error, BrokenProcessPool):
                # a crash of ngspice takes its process down, and the deck written last is the one it ran
                decks = [path for future in failed for path in Path(futures[future].folder).rglob("*.sp")]
                last = max(decks, key=lambda path: path.stat().st_mtime) if decks else futures[failed[0]].folder
                raise CharError(f"{last}: the process running it ended without a result") from None
            raise error
        for future, item in futures.items():
            item.adopt(future.result())
    return items


def execute(item):
    """One group or search in a process of its own; a lone run becomes a group."""
    if isinstance(item, Job):
        run_all([Group(item.folder, [item])], 1)
        return item
    run_all([item], 1)
    return item


def isolated(function, *arguments):
    """A function's result from a fresh process, for work that starts ngspice."""
    with ProcessPoolExecutor(max_workers=1, mp_context=fresh(), max_tasks_per_child=1) as pool:
        return pool.submit(function, *arguments).result()
