import dataclasses
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from warden.char import cells, constraints, deck, run
from warden.char import __main__ as driver
from warden.char.parse import read_liberty

CASES = Path(__file__).resolve().parent / "cases" / "char"
NETLIST = CASES / "inverter.spice"
CORNER = deck.Corner("typ_1p20V_25C", "tt", 1.2, 25.0)
VDD = CORNER.vdd
SLEW = deck.SLEWS_NS[1]
LOADS = (0.001, 0.039, 0.108)
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
INVERTER = cells.inv_x1(name="INVERTER")


def spice(folder, text):
    """Runs a deck of the test's own and gives the values that its control block prints."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    shutil.copy(PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    environment = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          env=environment)
    assert done.returncode == 0, done.stdout + done.stderr
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", done.stdout, re.MULTILINE)}


def header(title):
    return [f"* {title}", ".lib cornerMOSlv.lib mos_tt", ".temp 25", f'.include "{NETLIST}"', "VSS vss 0 0"]


def arc_jobs(folder, cell=INVERTER, netlist=NETLIST, loads=LOADS):
    return [job for job in run.jobs_for(cell, CORNER, netlist, folder, slews=(SLEW,), loads=loads)
            if job.kind == "arc"]


def test_failed_run_names_its_deck(tmp_path):
    job = arc_jobs(tmp_path, netlist=CASES / "inverter_bad_model.spice", loads=(0.001,))[0]
    with pytest.raises(run.CharError) as error:
        run.execute(job)
    assert str(job.folder / "deck.sp") in str(error.value)


def test_output_that_does_not_switch_fails(tmp_path):
    # B drives no device, so Y stays high when it rises
    sequence = cells.Sequence("B rises and Y falls", {"A": 0, "B": 0}, (), "B", True, 1, 0)
    arc = cells.Arc("B", "Y", "combinational", "negative_unate", None, fall=(sequence,))
    cell = dataclasses.replace(INVERTER, inputs=("A", "B"), states=(), pin_runs={}, arcs=(arc,))
    with pytest.raises(run.CharError, match="does not fall"):
        run.execute(arc_jobs(tmp_path, cell=cell, loads=(0.001,))[0])


def test_output_at_wrong_level_before_edge_fails(tmp_path):
    sequence = cells.Sequence("A rises and Y rises", {"A": 0}, (), "A", True, 0, 1)
    arc = cells.Arc("A", "Y", "combinational", "positive_unate", None, rise=(sequence,))
    cell = dataclasses.replace(INVERTER, arcs=(arc,))
    with pytest.raises(run.CharError, match="not held at 0"):
        run.execute(arc_jobs(tmp_path, cell=cell, loads=(0.001,))[0])


def fill_and_drop(dropped, left_out=lambda job: False):
    def fake(items, workers):
        jobs = [job for item in items for job in (item.jobs if isinstance(item, run.Group) else [item])]
        for job in jobs:
            if dropped(job):
                continue
            if isinstance(job, constraints.Search):
                job.value, job.trials = 0.01, [(0.01, 0.0)]
            elif left_out(job):
                job.left_out = True
            elif job.kind == "arc":
                job.result = {key: [0.1 + 0.01 * job.side] * len(job.loads) for key in ("delay", "slew", "energy")}
            elif job.kind == "pin":
                job.result = {"capacitance": 0.002, "energy": 0.01}
            else:
                job.result = {"leakage": [1.0] * len(job.cell.states)}
        return items
    return fake


def inverter_job(kind, **values):
    return lambda job: (job.cell.name == "INV_X1" and job.kind == kind
                        and all(getattr(job, key) == value for key, value in values.items()))


def characterise(tmp_path, monkeypatch, dropped, extra=(), left_out=lambda job: False):
    library = cells.library()
    limits = tmp_path / "limits.toml"
    limits.write_text(f'[[corner]]\nname = "{CORNER.name}"\nprocess = "tt"\nvdd = 1.2\ntemp = 25\n')
    lef = tmp_path / "cells.lef"
    lef.write_text("".join(f"MACRO {cell.name}\n  SIZE 1.44 BY 3.78 ;\nEND {cell.name}\n"
                           for cell in library))
    netlists = tmp_path / "netlists"
    netlists.mkdir()
    for cell in library:
        (netlists / f"{cell.name}.spice").touch()
    out = tmp_path / "lib"
    monkeypatch.setattr(run, "run_all", fill_and_drop(dropped, left_out))
    code = driver.main(["--limits", str(limits), "--corner", CORNER.name, "--netlists", str(netlists),
                        "--lef", str(lef), "--runs", str(tmp_path / "runs"), "--out", str(out), "-j", "1",
                        *extra])
    return code, sorted(out.glob("*.lib"))


def test_complete_runs_write_liberty(tmp_path, monkeypatch):
    code, written = characterise(tmp_path, monkeypatch, lambda job: False)
    assert code == 0
    assert [path.name for path in written] == [f"warden_sg13g2_{CORNER.name}.lib"]


def clock_rise(side=None, slew=None):
    return lambda job: (job.cell.name == "DOM_OR2" and job.kind == "arc" and job.arc == 0 and job.edge == "rise"
                        and side in (None, job.side) and slew in (None, job.slew))


def test_table_takes_the_worst_of_the_side_states_run(tmp_path, monkeypatch):
    code, written = characterise(tmp_path, monkeypatch, lambda job: False, left_out=clock_rise(2, 3))
    assert code == 0
    timing = read_liberty(written[0]).find("cell", "DOM_OR2").find("pin", "Y").all("timing")[0]
    rows = timing.find("cell_rise").table().values
    assert [row[0] for row in rows] == [pytest.approx(0.11 if slew == 3 else 0.12) for slew in range(len(rows))]


def test_garbled_committed_liberty_stops_before_any_run(tmp_path, monkeypatch, capsys):
    committed = tmp_path / "committed"
    committed.mkdir()
    (committed / f"warden_sg13g2_{CORNER.name}.lib").write_text("library (warden_sg13g2) { cell (A) { area : ; ")
    code, written = characterise(tmp_path, monkeypatch, lambda job: False, ["--committed", str(committed)])
    assert code == 1 and written == []
    assert capsys.readouterr().err.startswith("characterisation not started")


def test_missing_committed_liberty_starts_every_search_wide(tmp_path, monkeypatch, capsys):
    code, _ = characterise(tmp_path, monkeypatch, lambda job: False, ["--committed", str(tmp_path / "none")])
    assert code == 0
    assert "starts from its wide bracket" in capsys.readouterr().out


@pytest.mark.parametrize("dropped, message", [
    pytest.param(inverter_job("arc", edge="rise", slew=3), "the A rise table misses a slew", id="slew"),
    pytest.param(inverter_job("pin", pin="A", edge="fall"), "pin A lacks a rise or a fall run", id="pin"),
    pytest.param(inverter_job("states"), "leakage", id="states"),
    pytest.param(lambda job: isinstance(job, constraints.Search) and job.kind is constraints.HOLD_RISING
                 and job.cell.name == "SDOM_OR2" and job.data_slew != job.clock_slew, "misses a point", id="search"),
])
def test_missing_run_writes_no_liberty(tmp_path, monkeypatch, capsys, dropped, message):
    code, written = characterise(tmp_path, monkeypatch, dropped)
    assert code == 1
    error = capsys.readouterr().err
    assert error.startswith("no Liberty written") and message in error
    assert written == []


@pytest.mark.parametrize("dropped, left_out, message", [
    pytest.param(clock_rise(1, 3), clock_rise(2, 3), "the CLK rise table misses a slew", id="neither"),
    pytest.param(lambda job: False, clock_rise(slew=3), "no side state of the CLK rise table ran", id="every-side"),
])
def test_side_states_left_out_without_a_run_write_no_liberty(tmp_path, monkeypatch, capsys, dropped, left_out,
                                                              message):
    code, written = characterise(tmp_path, monkeypatch, dropped, left_out=left_out)
    assert code == 1
    error = capsys.readouterr().err
    assert error.startswith("no Liberty written") and message in error
    assert written == []


@pytest.fixture(scope="module")
def leakage(tmp_path_factory):
    folder = tmp_path_factory.mktemp("leakage")
    jobs = run.jobs_for(INVERTER, CORNER, NETLIST, folder / "runs")
    job = next(job for job in jobs if job.kind == "states")
    characterised = run.execute(job).result["leakage"]
    lines = header("inverter leakage with A low and A high")
    for copy, level in enumerate((0, 1)):
        lines += [f"VDD{copy} supply_{copy} 0 {VDD}", f"VA{copy} a_{copy} 0 {level * VDD}",
                  f"X{copy} y_{copy} a_{copy} supply_{copy} vss INVERTER"]
    lines += [".control", "set num_threads=1", "option numdgt=9", "op"]
    for copy, name in enumerate(("low", "high")):
        lines += [f"let {name} = -i(VDD{copy}) * {VDD} - i(VA{copy}) * v(a_{copy})", f"print {name}"]
    lines += [".endc", ".end"]
    printed = spice(folder / "own", "\n".join(lines) + "\n")
    return characterised, [printed["low"] * 1e12, printed["high"] * 1e12]


def test_leakage_second_simulation(leakage):
    characterised, own = leakage
    assert [state.when for state in INVERTER.states] == ["!A", "A"]
    assert characterised == pytest.approx(own, rel=0.03)
    # the states differ by more than the tolerance, so a swapped pair would fail
    assert characterised[::-1] != pytest.approx(own, rel=0.03)


def own_energy(folder, rising_output):
    """Internal energy of one edge at the largest load, from the supply charge over the same window."""
    when = deck.timing((), SLEW, LOADS)
    load = max(LOADS)
    before, after = (VDD, 0) if rising_output else (0, VDD)
    ramp = SLEW / 0.6
    start, stop = when.edge_start - 0.05, when.end
    lines = header(f"inverter energy, Y {'rises' if rising_output else 'falls'}") + [
        f"VDD supply 0 {VDD}",
        f"VA a 0 pwl(0 {before} {when.edge_start}n {before} {when.edge_start + ramp}n {after})",
        "X1 y a supply vss INVERTER",
        f"CL y 0 {load * 1e3}f",
        ".control", "set num_threads=1", "option numdgt=9",
        f"tran 1p {stop}n 0 1p",
        f"meas tran quiet avg i(VDD) from={when.edge_start - 0.3}n to={start}n",
        f"meas tran charge integ i(VDD) from={start}n to={stop}n",
        "print quiet", "print charge", ".endc", ".end"]
    printed = spice(folder, "\n".join(lines) + "\n")
    energy = -printed["charge"] * VDD + printed["quiet"] * VDD * (stop - start) * 1e-9
    if rising_output:
        energy -= load * 1e-12 * VDD ** 2
    return energy * 1e12


@pytest.fixture(scope="module")
def energy(tmp_path_factory):
    folder = tmp_path_factory.mktemp("energy")
    characterised = {job.edge: run.execute(job).result["energy"][-1] for job in arc_jobs(folder / "runs")}
    own = {edge: own_energy(folder / edge, edge == "rise") for edge in ("rise", "fall")}
    return characterised, own


def test_energy_second_simulation_discriminates(energy):
    _, own = energy
    assert abs(own["rise"] - own["fall"]) > 0.05 * max(abs(own["rise"]), abs(own["fall"]))
    # a factor of 2 or C*V^2 taken off the wrong edge moves a figure by far more than 5 %
    switching = max(LOADS) * VDD ** 2
    assert switching > 2 * abs(own["rise"]) and switching > 2 * abs(own["fall"])


def test_energy_second_simulation_fall(energy):
    characterised, own = energy
    assert characterised["fall"] == pytest.approx(own["fall"], rel=0.05)


def test_energy_second_simulation_rise(energy):
    characterised, own = energy
    assert characterised["rise"] == pytest.approx(own["rise"], rel=0.05)
