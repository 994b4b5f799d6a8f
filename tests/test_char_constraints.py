import itertools
import math
import re
from pathlib import Path

import pytest

from warden.char import cells, constraints, deck, measure, run
from warden.char.parse import parse_liberty
from warden.char.constraints import (HOLD_FALLING, HOLD_RISING, SETUP_FALLING, SETUP_HELD_0, SETUP_HELD_1,
                                     WIDTH_HIGH_FALL, WIDTH_HIGH_RISE, WIDTH_LOW, WIDTH_LOW_LIGHT)

ROOT = Path(__file__).resolve().parent.parent
CORNER = deck.Corner("typ_1p20V_25C", "tt", 1.2, 25.0)
VDD = CORNER.vdd
FAST, SLOW = constraints.CONSTRAINT_SLEWS_NS
SDOM = cells.sdom_or2()
DOM = cells.dom_or2()
SLEWS = list(itertools.product(constraints.CONSTRAINT_SLEWS_NS, repeat=2))


def moves(trial_, pin):
    """The (50 % time, new level) of each edge of a pin in the waveform that the deck is given."""
    found = constraints.points(pin, trial_.start, trial_.edges, VDD)
    time, values = [moment for moment, _ in found], [value for _, value in found]
    rising = measure.crossings(time, values, VDD / 2, True)
    falling = measure.crossings(time, values, VDD / 2, False)
    return sorted([(moment, 1) for moment in rising] + [(moment, 0) for moment in falling])


def levels(edges):
    return [level for _, level in edges]


def at(edges):
    return [moment for moment, _ in edges]


def make(kind, offset, data, clock, cell=SDOM):
    return constraints.trial(kind, cell, "A", offset, data, clock, 0.001)


# trial sequences

@pytest.mark.parametrize("data, clock", SLEWS)
def test_setup_held_0_falls_before_clock_rises(data, clock):
    trial_ = make(SETUP_HELD_0, 0.3, data, clock)
    edges, clk = moves(trial_, "A"), moves(trial_, "CLK")
    assert trial_.start == {"A": 0, "B": 0, "CLK": 0}
    assert levels(clk) == [1, 0, 1, 0] and levels(edges) == [1, 0]
    assert at(clk)[1] < at(edges)[0] < at(clk)[2]
    assert at(edges)[1] == pytest.approx(at(clk)[2] - 0.3)
    assert moves(trial_, "B") == []


@pytest.mark.parametrize("data, clock", SLEWS)
def test_setup_held_1_falls_before_clock_rises(data, clock):
    trial_ = make(SETUP_HELD_1, 0.3, data, clock)
    edges, clk = moves(trial_, "A"), moves(trial_, "CLK")
    assert trial_.start == {"A": 1, "B": 0, "CLK": 0}
    assert levels(clk) == [1, 0, 1, 0] and levels(edges) == [0]
    assert at(clk)[1] < at(edges)[0] == pytest.approx(at(clk)[2] - 0.3)


@pytest.mark.parametrize("data, clock", SLEWS)
def test_setup_falling_rises_before_clock_falls(data, clock):
    trial_ = make(SETUP_FALLING, 0.3, data, clock)
    edges, clk = moves(trial_, "A"), moves(trial_, "CLK")
    assert trial_.start["A"] == 0
    assert levels(clk) == [1, 0] and levels(edges) == [1]
    assert at(clk)[0] < at(edges)[0] == pytest.approx(at(clk)[1] - 0.3)


@pytest.mark.parametrize("data, clock", SLEWS)
def test_hold_falling_rises_after_clock_falls(data, clock):
    trial_ = make(HOLD_FALLING, 0.3, data, clock)
    edges, clk = moves(trial_, "A"), moves(trial_, "CLK")
    assert trial_.start["A"] == 0
    assert levels(clk) == [1, 0] and levels(edges) == [1]
    assert at(edges)[0] == pytest.approx(at(clk)[1] + 0.3)
    assert at(edges)[0] < trial_.check < trial_.end


@pytest.mark.parametrize("data, clock", SLEWS)
def test_hold_rising_falls_after_clock_rises(data, clock):
    trial_ = make(HOLD_RISING, 0.3, data, clock)
    edges, clk = moves(trial_, "A"), moves(trial_, "CLK")
    assert trial_.start["A"] == 0
    assert levels(clk) == [1, 0, 1, 0] and levels(edges) == [1, 0]
    assert at(clk)[1] < at(edges)[0] < at(clk)[2]
    assert at(edges)[1] == pytest.approx(at(clk)[2] + 0.3)


@pytest.mark.parametrize("data, clock", SLEWS)
@pytest.mark.parametrize("kind, start, clock_levels, pulse", [
    (WIDTH_HIGH_RISE, 0, [1, 0, 1, 0], (2, 3)),
    (WIDTH_HIGH_FALL, 1, [1, 0, 1, 0], (2, 3)),
    (WIDTH_LOW, 1, [1, 0, 1], (1, 2)),
    (WIDTH_LOW_LIGHT, 1, [1, 0, 1], (1, 2)),
])
def test_width_pulse_is_the_trial_width(kind, start, clock_levels, pulse, data, clock):
    trial_ = make(kind, 2.5, data, clock)
    clk = moves(trial_, "CLK")
    assert trial_.start["A"] == start
    assert levels(clk) == clock_levels
    assert at(clk)[pulse[1]] - at(clk)[pulse[0]] == pytest.approx(2.5)
    edges = moves(trial_, "A")
    if constraints.clock_low(kind):
        assert edges == []
    else:
        assert levels(edges) == [1 - start] and at(clk)[1] < at(edges)[0] < at(clk)[2]


# input waveforms

def test_edge_to_the_present_level_fails():
    with pytest.raises(deck.DeckError, match="already at 0"):
        constraints.points("A", {"A": 0}, (constraints.Edge("A", 0, 1.0, 0.05),), VDD)
    rises = (constraints.Edge("A", 1, 1.0, 0.05), constraints.Edge("A", 1, 2.0, 0.05))
    with pytest.raises(deck.DeckError, match="already at 1"):
        constraints.points("A", {}, rises, VDD)


def test_ramp_before_the_last_ended_fails():
    edges = (constraints.Edge("A", 1, 1.0, 0.1), constraints.Edge("A", 0, 1.099, 0.1))
    with pytest.raises(deck.DeckError, match="before its last ramp"):
        constraints.points("A", {}, edges, VDD)


def test_triangle_pulse_is_allowed():
    edges = (constraints.Edge("A", 1, 1.0, 0.1), constraints.Edge("A", 0, 1.1, 0.1))
    found = constraints.points("A", {}, edges, VDD)
    # the peak is one point, since ngspice warns of a pwl time repeated
    assert [moment for moment, _ in found] == pytest.approx([0.0, 0.95, 1.05, 1.15])
    assert [value for _, value in found] == [0.0, 0.0, VDD, 0.0]


# bisection on a synthetic margin

RESOLUTION = constraints.RESOLUTION_NS


def synthetic(monkeypatch, tmp_path, kind, crossing, hint=None, clock=FAST):
    def fake(search, offset):
        search.trials.append((offset, offset - crossing))
        return offset - crossing
    monkeypatch.setattr(constraints, "try_offset", fake)
    return constraints.Search(SDOM, kind, "A", CORNER, tmp_path / "SDOM_OR2.spice", tmp_path, FAST, clock, 0.001,
                              hint=hint)


def on_grid(value, origin=0.0):
    """The smallest grid point at or above a value."""
    steps = (value - origin) / RESOLUTION
    return origin + RESOLUTION * (int(steps) + (steps > int(steps)))


@pytest.mark.parametrize("crossing, widenings", [
    (0.3, 0),
    (-0.4999, 0),
    (1.4999, 0),
    (5.4, 2),
    (-4.4, 2),
])
def test_cold_search_finds_the_grid_point_above_the_crossing(monkeypatch, tmp_path, crossing, widenings):
    search = synthetic(monkeypatch, tmp_path, SETUP_HELD_0, crossing)
    found = constraints.bisect(search)
    assert found == pytest.approx(on_grid(crossing))
    # two ends, the widenings, and a bisection of the last bracket down to one grid step
    last = 2.0 * 2 ** widenings / RESOLUTION
    assert len(search.trials) <= 2 + widenings + math.ceil(math.log2(last))
    assert any(offset == pytest.approx(found - RESOLUTION) and value < 0 for offset, value in search.trials)


@pytest.mark.parametrize("crossing", [0.0123, -0.0411, 0.7])
def test_warm_search_from_its_own_value_takes_two_trials(monkeypatch, tmp_path, crossing):
    search = synthetic(monkeypatch, tmp_path, SETUP_HELD_0, crossing, hint=on_grid(crossing))
    assert constraints.bisect(search) == pytest.approx(on_grid(crossing))
    assert [offset for offset, _ in search.trials] == pytest.approx([on_grid(crossing), on_grid(crossing) - RESOLUTION])


@pytest.mark.parametrize("step", [1, -1])
def test_warm_search_one_grid_step_off_takes_three_or_four_trials(monkeypatch, tmp_path, step):
    crossing = on_grid(0.0123)
    search = synthetic(monkeypatch, tmp_path, SETUP_HELD_0, crossing, hint=crossing + step * RESOLUTION)
    assert constraints.bisect(search) == pytest.approx(crossing)
    assert len(search.trials) <= 4


@pytest.mark.parametrize("miss", [1.2, -1.2, 3.7, -3.7])
def test_warm_bracket_that_misses_by_more_than_a_nanosecond_widens(monkeypatch, tmp_path, miss):
    crossing = 0.2071
    search = synthetic(monkeypatch, tmp_path, SETUP_HELD_0, crossing, hint=crossing + miss)
    assert constraints.bisect(search) == pytest.approx(on_grid(crossing))
    widths = sorted(abs(offset - (crossing + miss)) for offset, _ in search.trials)
    # the bracket doubles, so it reaches the answer in a count of trials that grows with the log of the miss
    assert len(search.trials) <= 2 * (2 + int(abs(miss) / RESOLUTION).bit_length()) + 2
    assert widths[-1] >= abs(miss)


def test_same_value_from_a_cold_and_a_warm_bracket(monkeypatch, tmp_path):
    cold = constraints.bisect(synthetic(monkeypatch, tmp_path, HOLD_RISING, 0.1234567))
    for hint in (0.1234567, 0.13, -0.9, 2.5):
        assert constraints.bisect(synthetic(monkeypatch, tmp_path, HOLD_RISING, 0.1234567, hint=hint)) == cold


def test_search_that_never_passes_fails(monkeypatch, tmp_path):
    search = synthetic(monkeypatch, tmp_path, SETUP_HELD_0, 1e12)
    with pytest.raises(constraints.SearchError, match="no trial passes"):
        constraints.bisect(search)
    assert len(search.trials) == constraints.WIDENINGS


def test_search_that_always_passes_fails(monkeypatch, tmp_path):
    search = synthetic(monkeypatch, tmp_path, SETUP_HELD_0, -1e9, hint=0.1)
    with pytest.raises(constraints.SearchError, match="every trial passes"):
        constraints.bisect(search)


@pytest.mark.parametrize("hint", [None, 0.5, 3.0])
def test_pulse_that_passes_at_its_ramp_is_the_ramp(monkeypatch, tmp_path, hint):
    search = synthetic(monkeypatch, tmp_path, WIDTH_LOW, 0.01, hint=hint)
    shortest = FAST * deck.RAMP_PER_SLEW
    assert constraints.bisect(search) == pytest.approx(shortest)
    assert [value >= 0 for _, value in search.trials][-1]
    assert search.trials[-1][0] == pytest.approx(shortest)


@pytest.mark.parametrize("kind", [WIDTH_LOW, WIDTH_HIGH_RISE])
def test_pulse_whose_low_end_passes_above_the_ramp_searches_down(monkeypatch, tmp_path, kind):
    shortest = SLOW * deck.RAMP_PER_SLEW
    crossing = shortest + 0.2003
    search = synthetic(monkeypatch, tmp_path, kind, crossing, hint=crossing + 0.5, clock=SLOW)
    found = constraints.bisect(search)
    assert found == pytest.approx(on_grid(crossing, shortest))
    assert found > shortest
    assert min(offset for offset, _ in search.trials) >= shortest - 1e-12


def test_pulse_search_grid_starts_at_the_ramp(monkeypatch, tmp_path):
    shortest = SLOW * deck.RAMP_PER_SLEW
    search = synthetic(monkeypatch, tmp_path, WIDTH_HIGH_FALL, shortest + 0.10001, clock=SLOW)
    found = constraints.bisect(search)
    assert (found - shortest) / RESOLUTION == pytest.approx(round((found - shortest) / RESOLUTION))


@pytest.mark.parametrize("found", [0.3, 0.0015, 0.0, -0.0005, -0.3])
def test_guard_is_undone_for_a_warm_start(found):
    assert constraints.unguarded(constraints.guarded(found)) == pytest.approx(found)


@pytest.mark.parametrize("kind, clock, expected", [
    (WIDTH_LOW, FAST, (0.031, 2.011)),
    (WIDTH_LOW, SLOW, (2.105, 4.085)),
    (WIDTH_HIGH_FALL, SLOW, (2.105, 8.085)),
    (SETUP_HELD_0, SLOW, (-0.5, 1.5)),
])
def test_bracket_of_a_pulse_starts_at_the_clock_ramp(kind, clock, expected):
    assert constraints.bracket(kind, clock) == pytest.approx(expected)


# pass criteria

def waves(trial_, out, dynamic, node=None, moment=None, share=None):
    """Y and N_DYN at rest levels, as shares of VDD, but one node at share at one moment."""
    moments = {0.0, *trial_.window, trial_.end}
    if moment is not None:
        moments |= {moment - 0.001, moment, moment + 0.001}
    moments = sorted(moments)
    rest = {"v(out)": out, "v(x0.n_dyn)": dynamic}
    columns = {name: [(share if name == node and point == moment else level) * VDD for point in moments]
               for name, level in rest.items()}
    return measure.Waves([point * 1e-9 for point in moments], columns)


def middle(trial_):
    return sum(trial_.window) / 2


def stop(trial_):
    return trial_.window[1]


def check(trial_):
    return trial_.check


@pytest.mark.parametrize("kind, cell, out, dynamic, node, where, limit, above", [
    (SETUP_HELD_0, SDOM, 0, 1, "v(x0.n_dyn)", middle, constraints.HIGH, True),
    (SETUP_HELD_0, SDOM, 0, 1, "v(out)", middle, constraints.LOW, False),
    (SETUP_HELD_0, DOM, 0, 1, "v(out)", middle, constraints.LOW, False),
    (SETUP_HELD_1, SDOM, 0, 1, "v(out)", check, constraints.LOW, False),
    (SETUP_HELD_1, SDOM, 0, 1, "v(x0.n_dyn)", check, constraints.HIGH, True),
    (HOLD_RISING, SDOM, 1, 0, "v(out)", check, constraints.HIGH, True),
    (HOLD_RISING, DOM, 1, 0, "v(out)", check, constraints.HIGH, True),
    (SETUP_FALLING, SDOM, 1, 0, "v(out)", check, constraints.HIGH, True),
    (HOLD_FALLING, SDOM, 0, 1, "v(out)", middle, constraints.LOW, False),
    (WIDTH_HIGH_RISE, SDOM, 1, 0, "v(out)", check, constraints.HIGH, True),
    (WIDTH_HIGH_RISE, SDOM, 1, 0, "v(out)", stop, constraints.HIGH, True),
    (WIDTH_HIGH_RISE, DOM, 1, 0, "v(out)", check, constraints.HIGH, True),
    (WIDTH_HIGH_FALL, SDOM, 0, 1, "v(out)", check, constraints.LOW, False),
    (WIDTH_HIGH_FALL, SDOM, 0, 1, "v(out)", stop, constraints.LOW, False),
    (WIDTH_LOW, SDOM, 1, 0, "v(x0.n_dyn)", middle, constraints.HIGH, True),
    (WIDTH_LOW, DOM, 0, 0, "v(x0.n_dyn)", middle, constraints.HIGH, True),
    (WIDTH_LOW_LIGHT, SDOM, 1, 0, "v(x0.n_dyn)", middle, constraints.HIGH, True),
    (WIDTH_LOW_LIGHT, DOM, 0, 0, "v(x0.n_dyn)", middle, constraints.HIGH, True),
])
@pytest.mark.parametrize("step", [0.001, -0.001])
def test_margin_at_the_limits(kind, cell, out, dynamic, node, where, limit, above, step):
    trial_ = make(kind, 0.5, FAST, FAST, cell)
    found = constraints.margin(kind, waves(trial_, out, dynamic, node, where(trial_), limit + step), trial_, VDD)
    assert found == pytest.approx(step if above else -step)


@pytest.mark.parametrize("kind", [HOLD_RISING, WIDTH_HIGH_RISE])
def test_margin_of_a_held_one_lost_in_precharge(kind):
    # Y rises at the CLK rise and falls in the next precharge, as a DOM_OR2 output does
    trials = {cell.name: make(kind, 1.0, FAST, FAST, cell) for cell in (DOM, SDOM)}
    found = {}
    for cell in (DOM, SDOM):
        trial_ = trials[cell.name]
        clk = moves(trial_, "CLK")
        moments = sorted({0.0, at(clk)[2] - 0.05, at(clk)[2], at(clk)[3] + 0.05, at(clk)[3] + 0.1, trial_.end})
        out = [VDD if at(clk)[2] <= moment <= at(clk)[3] + 0.05 else 0.0 for moment in moments]
        wave = measure.Waves([moment * 1e-9 for moment in moments], {"v(out)": out, "v(x0.n_dyn)": [0.0] * len(out)})
        found[cell.name] = constraints.margin(kind, wave, trial_, VDD)
    assert found["DOM_OR2"] >= 0 > found["SDOM_OR2"]


@pytest.mark.parametrize("kind", [SETUP_HELD_0, HOLD_FALLING, WIDTH_LOW, WIDTH_LOW_LIGHT])
def test_margin_of_an_empty_window_fails(kind):
    trial_ = make(kind, 0.5, FAST, FAST)
    wave = measure.Waves([0.0, trial_.window[0] * 0.5e-9, trial_.end * 1e-9],
                         {"v(out)": [0.0] * 3, "v(x0.n_dyn)": [VDD] * 3})
    with pytest.raises(measure.MeasureError, match="no time point"):
        constraints.margin(kind, wave, trial_, VDD)


# shared tables of a parallel group

def search(kind, pin, value, data=FAST, clock=FAST, cell=SDOM):
    found = constraints.Search(cell, kind, pin, CORNER, Path(f"{cell.name}.spice"),
                               Path(f"runs/{kind.name}.{pin}.{data:g}.{clock:g}"), data, clock, 0.001)
    found.value = value
    return found


@pytest.mark.parametrize("other", [0.302, 0.298])
def test_pins_two_picoseconds_apart_share_tables(other):
    lines, unshared = constraints.disagreements([search(SETUP_HELD_0, "A", 0.3), search(SETUP_HELD_0, "B", other)])
    assert unshared == set()
    assert lines[0].endswith("shared")


@pytest.mark.parametrize("other", [0.3021, 0.2979])
def test_pins_further_apart_get_own_tables(other):
    lines, unshared = constraints.disagreements([search(SETUP_HELD_0, "B", other), search(SETUP_HELD_0, "A", 0.3)])
    assert unshared == {("SDOM_OR2", CORNER.name, "B")}
    assert lines[0].endswith("own tables")


def test_pin_without_a_first_pin_search_at_its_point_fails():
    searches = [search(SETUP_HELD_0, "A", 0.1, data=SLOW), search(SETUP_HELD_0, "B", 0.1)]
    with pytest.raises(constraints.SearchError, match="no search of A at the same point"):
        constraints.disagreements(searches)


# Liberty tables

def full(values, cell=SDOM):
    """A value for each search of a cell on pin A, from a value of each kind at each point."""
    found = []
    for kind in constraints.kinds_for(cell):
        if kind.timing_type == "min_pulse_width":
            points = [(FAST, clock) for clock in constraints.CONSTRAINT_SLEWS_NS]
        else:
            points = SLEWS
        for point, value in zip(points, values.get(kind, itertools.repeat(0.1))):
            found.append(search(kind, "A", value, *point, cell=cell))
    return found


def test_setup_of_both_held_levels_is_the_larger():
    searches = full({SETUP_HELD_0: [0.1, 0.4, 0.3, 0.2], SETUP_HELD_1: [0.2, 0.3, 0.4, 0.1]})
    found = constraints.tables(SDOM, CORNER, searches)
    assert found["pins"]["A"]["setup_rising"]["fall"] == [[0.2, 0.4], [0.4, 0.2]]
    assert found["pins"]["B"] == found["pins"]["A"]


def test_clock_high_width_is_the_larger_of_rise_and_fall():
    searches = full({WIDTH_HIGH_RISE: [0.5, 0.7], WIDTH_HIGH_FALL: [0.6, 0.65], WIDTH_LOW: [0.3, 0.35]})
    found = constraints.tables(SDOM, CORNER, searches)
    assert found["width"] == {"rise": [0.6, 0.7], "fall": [0.3, 0.35]}


@pytest.mark.parametrize("heavy, light, expected", [
    ([0.3, 2.11], [0.5, 2.105], [0.5, 2.11]),
    ([0.5, 2.105], [0.3, 2.11], [0.5, 2.11]),
])
def test_clock_low_width_is_the_larger_of_both_loads_in_both_orders(heavy, light, expected):
    for cell in (SDOM, DOM):
        searches = full({WIDTH_LOW: heavy, WIDTH_LOW_LIGHT: light}, cell)
        assert constraints.tables(cell, CORNER, searches)["width"]["fall"] == expected


def test_clock_low_width_is_searched_at_both_ends_of_the_load_range(tmp_path):
    for cell in (SDOM, DOM):
        found = {(search.kind.name, search.clock_slew): search.load
                 for search in constraints.searches_for(cell, CORNER, tmp_path / "cell.spice", tmp_path)
                 if search.kind.timing_type == "min_pulse_width"}
        for clock in constraints.CONSTRAINT_SLEWS_NS:
            assert found["width_low", clock] == cell.max_capacitance
            assert found["width_low_light", clock] == deck.LOADS_PF[0] == 0.001


@pytest.mark.parametrize("kind, point", [(SETUP_HELD_1, (SLOW, FAST)), (WIDTH_HIGH_FALL, (FAST, SLOW)),
                                         (WIDTH_LOW_LIGHT, (FAST, FAST))])
def test_missing_point_fails(kind, point):
    searches = [found for found in full({}) if (found.kind, (found.data_slew, found.clock_slew)) != (kind, point)]
    with pytest.raises(run.CharError, match="misses a point"):
        constraints.tables(SDOM, CORNER, searches)


def test_published_value_carries_the_guard(monkeypatch):
    monkeypatch.setattr(constraints, "bisect", lambda found: -0.3 if found.kind is HOLD_FALLING else 0.3)
    searches = full({})
    for found in searches:
        found.value = None
        constraints.execute(found)
    published = constraints.tables(SDOM, CORNER, searches)["pins"]["A"]
    guard = constraints.GUARD_NS + constraints.GUARD_SHARE * 0.3
    assert published["setup_rising"]["fall"] == [[pytest.approx(0.3 + guard)] * 2] * 2
    assert published["hold_falling"]["rise"] == [[pytest.approx(-0.3 + guard)] * 2] * 2


# searches in ngspice

@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    text = (ROOT / "cells" / "SDOM_OR2.cdl").read_text()
    converted, count = re.subn(r"^M", "XM", text, flags=re.MULTILINE)
    assert count == 18
    path = tmp_path_factory.mktemp("netlist") / "SDOM_OR2.spice"
    path.write_text(converted)
    return path


NGSPICE_KINDS = [SETUP_HELD_0, SETUP_HELD_1, SETUP_FALLING, HOLD_FALLING]


@pytest.fixture(scope="module")
def searched(netlist, tmp_path_factory):
    """Cold searches of four kinds on the schematic SDOM_OR2, each in a process of its own."""
    folder = tmp_path_factory.mktemp("searches")
    searches = [constraints.Search(SDOM, kind, "A", CORNER, netlist, folder / kind.name, FAST, FAST, 0.001)
                for kind in NGSPICE_KINDS]
    return run.run_all(searches, 2)


@pytest.mark.parametrize("index", range(len(NGSPICE_KINDS)), ids=[kind.name for kind in NGSPICE_KINDS])
def test_search_in_ngspice(searched, netlist, tmp_path, index):
    found = searched[index]
    offset = constraints.unguarded(found.value)
    assert [value for trial, value in found.trials if trial == pytest.approx(offset)][0] >= 0
    assert [value for trial, value in found.trials if trial == pytest.approx(offset - RESOLUTION)][0] < 0
    fresh = constraints.Search(SDOM, found.kind, "A", CORNER, netlist, tmp_path / "fresh", FAST, FAST, 0.001)
    assert run.isolated(constraints.try_offset, fresh, offset - 0.010) < 0


# values of a committed Liberty that start the searches

COMMITTED = """library (committed) {
  lu_table_template (CONSTRAINT) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 1.263");
    index_2 ("0.0186, 1.263");
  }
  lu_table_template (WIDTH) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 1.263");
  }
  cell (SDOM_OR2) {
    pin (A) {
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (CONSTRAINT) { values ("0.11, 0.12", "0.21, 0.22"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (CONSTRAINT) { values ("0.31, 0.32", "0.41, 0.42"); }
      }
    }
    pin (CLK) {
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (WIDTH) { values ("1.5, 2.5"); }
        fall_constraint (WIDTH) { values ("0.05, 2.1"); }
      }
    }
  }
}
"""


@pytest.mark.parametrize("kind, data, clock, expected", [
    (SETUP_HELD_0, FAST, FAST, 0.11),
    (SETUP_HELD_1, FAST, SLOW, 0.12),
    (SETUP_HELD_0, SLOW, FAST, 0.21),
    (HOLD_FALLING, SLOW, SLOW, 0.42),
    (WIDTH_HIGH_RISE, FAST, SLOW, 2.5),
    (WIDTH_HIGH_FALL, FAST, FAST, 1.5),
    (WIDTH_LOW, FAST, FAST, 0.05),
    (WIDTH_LOW_LIGHT, FAST, SLOW, 2.1),
    (HOLD_RISING, FAST, FAST, None),
    (SETUP_FALLING, FAST, FAST, None),
])
def test_committed_value_of_each_entry(kind, data, clock, expected):
    library = parse_liberty(COMMITTED)
    found = constraints.committed(library, SDOM, kind, "A", data, clock)
    assert found == (pytest.approx(expected) if expected is not None else None)


def test_committed_value_of_another_cell_or_slew_is_none():
    library = parse_liberty(COMMITTED)
    assert constraints.committed(library, DOM, SETUP_HELD_0, "A", FAST, FAST) is None
    assert constraints.committed(library, SDOM, SETUP_HELD_0, "B", FAST, FAST) is None
    assert constraints.committed(library, SDOM, SETUP_HELD_0, "A", 0.5, FAST) is None
    assert constraints.committed(None, SDOM, SETUP_HELD_0, "A", FAST, FAST) is None


# each search's own value, for the next search to start from

def test_own_values_read_back(tmp_path):
    searches = [search(SETUP_HELD_1, "A", constraints.guarded(-0.0475), SLOW, FAST),
                search(WIDTH_LOW, "A", constraints.guarded(0.0825))]
    path = tmp_path / "case.searches"
    constraints.write_found(path, searches, "the test")
    assert path.read_text().startswith("# made by the test")
    found = constraints.read_found(path)
    assert found[constraints.key(searches[0])] == pytest.approx(-0.0475)
    assert found[constraints.key(searches[1])] == pytest.approx(0.0825)


@pytest.mark.parametrize("line", ["SDOM_OR2 setup_held_1 A 0.0186 0.0186", "SDOM_OR2 setup_held_1 A 0.0186 0.0186 x"])
def test_garbled_own_value_fails(tmp_path, line):
    path = tmp_path / "case.searches"
    path.write_text(f"# made by the test\n{line}\n")
    with pytest.raises(constraints.SearchError, match=":2: not a search"):
        constraints.read_found(path)


def test_own_value_goes_before_the_liberty_entry():
    from warden.char import __main__ as driver
    library = parse_liberty(COMMITTED)
    held_1 = search(SETUP_HELD_1, "A", None)
    held_0 = search(SETUP_HELD_0, "A", None)
    own = {constraints.key(held_1): -0.0475}
    driver.warm([held_1, held_0], {CORNER.name: (library, own)})
    assert held_1.hint == pytest.approx(-0.0475)
    assert held_0.hint == pytest.approx(constraints.unguarded(0.11))
