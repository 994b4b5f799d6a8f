from pathlib import Path

import pytest

from warden.char import cells, constraints, deck, run
from warden.char.constraints import HOLD_FALLING, SETUP_HELD_0, SETUP_HELD_1, WIDTH_LOW
from test_char_session import CORNER, DOM, FAST, SDOM, pooled, schematic

SLEWS = (deck.SLEWS_NS[0], deck.SLEWS_NS[5])
LOADS = (0.001, 0.108)
PICOSECOND_NS = 0.001
# gear at the trials' own tolerance, so that the comparison is of the integration method alone
GEAR = deck.TRIALS.replace("method=trap", "method=gear")


def sample(netlists, folder):
    """A fixed sample of runs and searches: two arcs at two slews and four constraints at the fast slews."""
    jobs = []
    for cell, arc, edge in ((DOM, 0, "rise"), (SDOM, 0, "fall"), (cells.inv_x1(), 0, "fall")):
        jobs += [job for job in run.jobs_for(cell, CORNER, netlists[cell.name], folder, SLEWS, LOADS)
                 if job.kind == "arc" and job.arc == arc and job.edge == edge and job.side == 0]
    searches = [constraints.Search(SDOM, kind, "A", CORNER, netlists["SDOM_OR2"], folder / kind.name, FAST, FAST,
                                   0.108 if kind.largest_load else 0.001)
                for kind in (SETUP_HELD_0, SETUP_HELD_1, HOLD_FALLING, WIDTH_LOW)]
    return run.grouped(jobs), searches


def perform_with(method, item):
    """One group or search with the tables' and trials' integration set in the process that runs it."""
    deck.TABLES = deck.TRIALS = method
    return run.perform(item)


@pytest.fixture(scope="module")
def both(tmp_path_factory):
    folder = tmp_path_factory.mktemp("method")
    netlists = {name: schematic(folder, name) for name in ("DOM_OR2", "SDOM_OR2", "INV_X1")}
    items, calls = {}, {}
    for method in (deck.TRIALS, GEAR):
        groups, searches = sample(netlists, folder / method.split()[0])
        items[method] = (groups, searches)
        for index, item in enumerate(groups + searches):
            calls[method, index] = (perform_with, (method, item))
    done = pooled(calls)
    found = {}
    for method, (groups, searches) in items.items():
        for index, item in enumerate(groups + searches):
            item.adopt(done[method, index])
        found[method] = ([job.result for group in groups for job in group.jobs], [search.value for search in searches])
    decks = sorted(folder.glob("*/*/*/*/deck.sp")) + sorted(folder.glob("*/*/trial0/deck.sp"))
    assert any("method=trap" in path.read_text() for path in decks)
    assert any("method=gear" in path.read_text() for path in decks)
    return found


def test_trapezoidal_delays_and_slews_within_a_picosecond_of_gear(both):
    trapezoidal, gear = both[deck.TRIALS][0], both[GEAR][0]
    assert "method=trap" in deck.TRIALS and "method=gear" in GEAR
    for mine, theirs in zip(trapezoidal, gear):
        for key in ("delay", "slew"):
            assert mine[key] == pytest.approx(theirs[key], abs=PICOSECOND_NS)


def test_trapezoidal_constraints_within_a_picosecond_of_gear(both):
    assert both[deck.TRIALS][1] == pytest.approx(both[GEAR][1], abs=PICOSECOND_NS)
