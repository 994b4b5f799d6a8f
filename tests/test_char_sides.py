import dataclasses

import pytest

from warden.char import cells, deck, run
from test_char_runs import CORNER, INVERTER, NETLIST


def result(delay, slew=0.05, energy=1.0, loads=2):
    return {"delay": [delay] * loads, "slew": [slew] * loads, "energy": [energy] * loads}


def probes(*sides):
    """Each side's results at the first and last slew, the same at both."""
    return {number: [values, values] for number, values in enumerate(sides)}


def test_a_side_within_the_tolerance_is_left_out():
    assert run.kept_sides(probes(result(0.2), result(0.2 - 0.49e-3))) == [0]
    assert run.kept_sides(probes(result(0.2 - 0.49e-3), result(0.2))) == [1]


def test_a_side_just_past_the_tolerance_is_kept():
    assert run.kept_sides(probes(result(0.2), result(0.2 - 0.51e-3))) == [0]
    assert run.kept_sides(probes(result(0.2 - 0.51e-3), result(0.2))) == [1]
    assert run.kept_sides(probes(result(0.2, energy=1.0), result(0.2, energy=1.0051))) == [1]
    assert run.kept_sides(probes(result(0.2, energy=1.0049), result(0.2, energy=1.0))) == [0]


def test_sides_that_are_worst_in_different_tables_are_both_kept():
    slow, costly = result(0.3, energy=1.0), result(0.2, energy=1.2)
    assert run.kept_sides(probes(slow, costly, result(0.1))) == [0, 1]
    assert run.kept_sides(probes(result(0.1), costly, slow)) == [1, 2]


def test_a_side_worst_at_one_load_only_is_kept():
    uneven = {"delay": [0.2, 0.5], "slew": [0.05, 0.05], "energy": [1.0, 1.0]}
    assert run.kept_sides(probes(result(0.3), uneven)) == [0, 1]
    assert run.kept_sides(probes(uneven, result(0.3))) == [0, 1]


def test_a_side_worst_at_one_slew_only_is_kept():
    sides = {0: [result(0.2), result(0.9)], 1: [result(0.3), result(0.8)]}
    assert run.kept_sides(sides) == [0, 1]


@pytest.mark.parametrize("sides", [
    pytest.param({0: [result(0.2), result(0.2)], 1: [result(0.2)]}, id="missing-slew"),
    pytest.param({0: [result(0.2), result(0.2)], 1: [result(0.2, loads=1), result(0.2, loads=1)]}, id="loads"),
    pytest.param({0: [result(0.2), {"delay": [0.2, 0.2]}], 1: [result(0.2), result(0.2)]}, id="missing-table"),
    pytest.param({0: [], 1: []}, id="empty"),
])
def test_garbled_probes_fail(sides):
    with pytest.raises(run.CharError):
        run.kept_sides(sides)


def test_identical_sides_run_once_between_the_probes(tmp_path):
    # B drives nothing, so both side states give the same edge
    sides = tuple(cells.Sequence(f"B at {level}, A rises and Y falls", {"A": 0, "B": 0}, steps, "A", True, 1, 0)
                  for level, steps in ((0, ()), (1, ({"B": 1},))))
    arc = cells.Arc("A", "Y", "combinational", "negative_unate", None, fall=sides)
    cell = dataclasses.replace(INVERTER, inputs=("A", "B"), states=(), pin_runs={}, arcs=(arc,))
    slews = deck.SLEWS_NS[:3]
    jobs = run.jobs_for(cell, CORNER, NETLIST, tmp_path, slews=slews, loads=(0.001, 0.039))
    groups = run.grouped(jobs)
    assert len(groups) == 1
    run.run_all(groups, 1)
    ran = {(job.side, job.slew) for job in jobs if job.result}
    assert ran == {(0, 0), (0, 1), (0, 2), (1, 0), (1, 2)}
    assert [(job.side, job.slew) for job in jobs if job.left_out] == [(1, 1)]
    first, last = ([job.result["delay"] for job in jobs if job.slew == slew] for slew in (0, 2))
    assert first[0] == pytest.approx(first[1], abs=run.SIDE_NS) and last[0] == pytest.approx(last[1], abs=run.SIDE_NS)
    assert sorted(path.name for path in (tmp_path / CORNER.name / cell.name / "A-Y.fall").glob("prefix*.sp")) == [
        "prefix.1.sp"]


def test_largest_groups_go_first(tmp_path):
    jobs = run.jobs_for(cells.kit_dfrbpq(), CORNER, NETLIST, tmp_path, *cells.KIT_FLOP_GRID)
    groups = run.grouped(jobs)
    sizes = [len(group.jobs) for group in groups]
    assert sizes == sorted(sizes, reverse=True) and sizes[0] == 4 * len(cells.KIT_FLOP_GRID[0])
    singles = [group.jobs[0].kind for group in groups if len(group.jobs) == 1]
    assert singles == ["states"] + ["pin"] * 6
    assert sum(sizes) == len(jobs)


class NoSession:
    def __init__(self, folder):
        self.folder = folder


def fake_group(tmp_path, monkeypatch, delay):
    """A group of two side states at three slews, whose runs give delay(side, slew) at every entry."""
    sides = tuple(cells.Sequence(f"side {side}", {"A": 0, "B": 0}, ({"B": side},), "A", True, 1, 0) for side in (0, 1))
    arc = cells.Arc("A", "Y", "combinational", "negative_unate", None, fall=sides)
    cell = dataclasses.replace(INVERTER, inputs=("A", "B"), states=(), pin_runs={}, arcs=(arc,))
    jobs = run.jobs_for(cell, CORNER, NETLIST, tmp_path, slews=deck.SLEWS_NS[:3], loads=(0.001,))

    def ran(job, *_):
        value = delay(job.side, job.slew)
        job.result = {"delay": [value], "slew": [0.05], "energy": [1.0]} if value is not None else {"delay": [0.1]}

    monkeypatch.setattr(run.session, "Session", NoSession)
    monkeypatch.setattr(run, "run_job", ran)
    (group,) = run.grouped(jobs)
    return group


@pytest.mark.xfail(strict=True, reason="the side states are chosen at the outer two slews only, so one that is "
                                       "worst only between them is left out there")
def test_a_side_worst_only_between_the_outer_slews_runs_there(tmp_path, monkeypatch):
    group = fake_group(tmp_path, monkeypatch, lambda side, slew: 0.3 if (side, slew) == (1, 1) else 0.2 - 0.1 * side)
    run.perform(group)
    assert not any(job.left_out for job in group.jobs)


def test_garbled_probe_names_the_group(tmp_path, monkeypatch):
    group = fake_group(tmp_path, monkeypatch, lambda side, slew: None if side else 0.2)
    with pytest.raises(run.CharError, match=str(group.folder)):
        run.perform(group)
