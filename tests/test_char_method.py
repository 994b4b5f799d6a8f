from pathlib import Path

import pytest

from warden.char import cells, constraints, deck, run
from warden.char.constraints import HOLD_FALLING, SETUP_HELD_0, WIDTH_HIGH_FALL, WIDTH_LOW
from test_char_session import CORNER, DOM, FAST, SDOM, SLOW, pooled, schematic

SLEWS = (deck.SLEWS_NS[0], deck.SLEWS_NS[5])
LOADS = (0.001, 0.108)
PICOSECOND_NS = 0.001
TRAPEZOIDAL = deck.METHOD.replace("method=gear", "method=trap")
WHY_GEAR = "trapezoidal integration is past its bound here, so every run keeps gear"


def sample(netlists, folder):
    """A fixed sample: two arcs and INV_X1's fall at two slews, DOM_OR2's pin and leakage runs, and four searches."""
    jobs = []
    for cell, arc, edge in ((DOM, 0, "rise"), (SDOM, 0, "fall"), (cells.inv_x1(), 0, "fall")):
        jobs += [job for job in run.jobs_for(cell, CORNER, netlists[cell.name], folder, SLEWS, LOADS)
                 if job.kind == "arc" and job.arc == arc and job.edge == edge and job.side == 0]
    jobs += [job for job in run.jobs_for(DOM, CORNER, netlists["DOM_OR2"], folder) if job.kind in ("pin", "states")]
    searches = [constraints.Search(SDOM, kind, "A", corner, netlists["SDOM_OR2"], folder / f"{kind.name}.{corner.name}",
                                   FAST, FAST, 0.108 if kind.largest_load else 0.001)
                for kind, corner in ((SETUP_HELD_0, CORNER), (HOLD_FALLING, CORNER), (WIDTH_LOW, CORNER),
                                     (WIDTH_HIGH_FALL, SLOW))]
    return run.grouped(jobs), searches


def perform_with(method, item):
    """One group or search with its integration set in the process that runs it."""
    deck.METHOD = method
    return run.perform(item)


@pytest.fixture(scope="module")
def both(tmp_path_factory):
    folder = tmp_path_factory.mktemp("method")
    netlists = {name: schematic(folder, name) for name in ("DOM_OR2", "SDOM_OR2", "INV_X1")}
    items, calls = {}, {}
    for method in (TRAPEZOIDAL, deck.METHOD):
        groups, searches = sample(netlists, folder / method.split()[0].split("=")[1])
        items[method] = (groups, searches)
        for index, item in enumerate(groups + searches):
            calls[method, index] = (perform_with, (method, item))
    done = pooled(calls)
    found = {}
    for method, (groups, searches) in items.items():
        for index, item in enumerate(groups + searches):
            item.adopt(done[method, index])
        found[method] = ({job.folder.name: job.result for group in groups for job in group.jobs},
                         [search.value for search in searches])
    assert all("method=trap" in path.read_text() for path in (folder / "trap").rglob("deck.sp"))
    assert all("method=gear" in path.read_text() for path in (folder / "gear").rglob("deck.sp"))
    return found


def runs_of(both, kind):
    trapezoidal, gear = both[TRAPEZOIDAL][0], both[deck.METHOD][0]
    return [(trapezoidal[name], gear[name]) for name in sorted(gear) if kind(name)]


@pytest.mark.xfail(reason=WHY_GEAR, strict=False)
def test_trapezoidal_delays_and_slews_within_a_picosecond_of_gear(both):
    pairs = runs_of(both, lambda name: "-" in name)
    assert len(pairs) == 6
    for mine, theirs in pairs:
        for key in ("delay", "slew"):
            assert mine[key] == pytest.approx(theirs[key], abs=PICOSECOND_NS)


@pytest.mark.xfail(reason=WHY_GEAR, strict=False)
def test_trapezoidal_pin_energy_within_one_percent_of_gear(both):
    for mine, theirs in runs_of(both, lambda name: name.endswith((".rise", ".fall"))):
        assert mine.get("energy") == pytest.approx(theirs.get("energy"), rel=0.01)


@pytest.mark.xfail(reason=WHY_GEAR, strict=False)
def test_trapezoidal_leakage_within_one_percent_of_gear(both):
    for mine, theirs in runs_of(both, lambda name: name == "states"):
        assert mine["leakage"] == pytest.approx(theirs["leakage"], rel=0.01)


@pytest.mark.xfail(reason=WHY_GEAR, strict=False)
def test_trapezoidal_constraints_within_a_picosecond_of_gear(both):
    assert both[TRAPEZOIDAL][1] == pytest.approx(both[deck.METHOD][1], abs=PICOSECOND_NS)
