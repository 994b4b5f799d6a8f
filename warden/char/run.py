import os
import shutil
import subprocess
import time
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from dataclasses import dataclass, field
from pathlib import Path

from . import deck, measure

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


def simulate(job, text):
    folder = job.folder
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text(text)
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    shutil.copy(Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    environment = dict(os.environ, PDK_ROOT=pdk_root, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              env=environment)
    if done.returncode != 0:
        raise CharError(f"{folder / 'deck.sp'}: ngspice exited with {done.returncode}, see run.log")
    log_text = (folder / "run.log").read_text()
    for line in log_text.splitlines():
        if line.lower().startswith("error") or "fatal" in line.lower():
            raise CharError(f"{folder / 'deck.sp'}: {line.strip()}")
    return measure.read_waves(folder / "waves.txt")


def metered(time, meter, start, stop):
    return measure.metered_charge(time, meter, start, stop, deck.CHARGE_PF * 1e-12, deck.CHARGE_OHM)


def level_check(value, vdd, level, what):
    if abs(value - level * vdd) > HELD * vdd:
        raise measure.MeasureError(f"{what} is at {value:.4g} V, not held at {level}")


def run_arc(job):
    cell, sequence, vdd = job.cell, job.sequence, job.corner.vdd
    text, when = deck.arc_deck(cell, sequence, job.slews[job.slew], job.loads, job.corner, job.netlist)
    waves = simulate(job, text)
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


def run_pin(job):
    cell, sequence, vdd = job.cell, job.sequence, job.corner.vdd
    text, when = deck.arc_deck(cell, sequence, PIN_SLEW_NS, job.loads, job.corner, job.netlist)
    waves = simulate(job, text)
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


def run_states(job):
    cell, vdd = job.cell, job.corner.vdd
    text, end = deck.state_deck(cell, job.corner, job.netlist, job.loads[0])
    waves = simulate(job, text)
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


RUNNERS = {"arc": run_arc, "pin": run_pin, "states": run_states}


def execute(job):
    started = time.monotonic()
    try:
        RUNNERS[job.kind](job)
        job.seconds = time.monotonic() - started
        # a measured run keeps its deck and log; the deck remakes its waveforms
        (job.folder / "waves.txt").unlink()
    except (measure.MeasureError, deck.DeckError) as error:
        raise CharError(f"{job.folder / 'deck.sp'}: {error}") from None
    return job


def run_all(jobs, workers, perform=execute):
    """Runs the jobs in a pool; the first failure cancels the rest and is raised."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(perform, job) for job in jobs]
        done, pending = wait(futures, return_when=FIRST_EXCEPTION)
        for future in pending:
            future.cancel()
        for future in done:
            error = future.exception()
            if error is not None:
                pool.shutdown(wait=True, cancel_futures=True)
                raise error
    return jobs
