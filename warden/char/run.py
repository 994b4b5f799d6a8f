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


@dataclass
class Group:
    """Runs of one cell and corner that share their set-up sequence, in one ngspice process."""
    folder: Path
    jobs: list

    def adopt(self, done):
        for job, finished in zip(self.jobs, done.jobs):
            job.result, job.seconds = finished.result, finished.seconds


def grouped(jobs):
    """The runs of each arc, edge and side state in one group, which its slews share; every other run alone."""
    found = {}
    for job in jobs:
        if job.kind == "arc":
            key = (job.cell.name, job.corner.name, job.arc, job.edge, job.side)
            folder = job.folder.parent / job.folder.name.rsplit(".", 1)[0]
        else:
            key, folder = id(job), job.folder
        found.setdefault(key, Group(folder, []))
        found[key].jobs.append(job)
    return list(found.values())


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


def perform(item):
    """Runs a group, or a constraint search, in this process, which must be a fresh one."""
    if not isinstance(item, Group):
        return item.perform()
    runs = None
    for job in item.jobs:
        started = time.monotonic()
        make, measured = KINDS[job.kind]
        try:
            text, when = make(job)
            if runs is None:
                # the slews of an arc share every input step before the measured edge
                runs = session.Restart(session.Session(item.folder), session.read_deck(text),
                                       when.edge_start if job.kind == "arc" else None)
            waves = runs.run(session.read_deck(text), job.folder)
        except session.SessionError as error:
            raise CharError(str(error)) from None
        except (measure.MeasureError, deck.DeckError) as error:
            raise CharError(f"{job.folder / 'deck.sp'}: {error}") from None
        try:
            measured(job, waves, when)
        except measure.MeasureError as error:
            raise CharError(f"{job.folder / 'deck.sp'}: {error}") from None
        job.seconds = time.monotonic() - started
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
