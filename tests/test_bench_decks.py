import os
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches" / "domino"
VDD = 1.2
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = ([-+0-9.eE]+)\s*$")

# each cell copy of a deck is replaced by a source or a load whose figures are known
HOLDING_COPIES = ("held0_a", "held0_b", "held0_low", "held1_a", "held1_b", "held1_swap")
PARKED_COPIES = ("low_y0_none", "low_y0_a", "low_y0_b", "low_y0_ab", "low_y1_none", "low_y1_a", "low_y1_b",
                 "low_y1_ab", "high_y0_none", "high_y1_a", "high_y1_b", "high_y1_ab", "high_y1_none")


class DeckError(RuntimeError):
    pass


def run(deck, folder):
    """{figure: value} that ngspice printed; a failed run raises."""
    if shutil.which("ngspice") is None:
        raise DeckError("ngspice is not on PATH")
    path = folder / "deck.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True,
                            env={**os.environ, "OMP_NUM_THREADS": "1", "ROOT": str(ROOT)}, timeout=300)
    if result.returncode:
        raise DeckError(f"ngspice exited with {result.returncode}: {result.stdout[-400:]}")
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    if not figures:
        raise DeckError("the deck printed no figure")
    return figures


def stubbed(name, replace, stop=None):
    """The deck with vdd set and each cell instance handed to replace(words); stop cuts the transient short."""
    lines = (BENCHES / name).read_text().splitlines()
    out = [lines[0], f".param vdd={VDD}"]
    for line in lines[1:]:
        words = line.split()
        if words and words[0].startswith("X"):
            line = replace(words)
        elif stop and words and words[0] == "tran":
            line = " ".join(words[:2] + [stop] + words[3:])
        out.append(line)
    return "\n".join(out) + "\n"


def unsaved(deck):
    """The deck without its save commands, so that ngspice keeps every vector."""
    return "\n".join(line for line in deck.splitlines() if not line.strip().startswith("save ")) + "\n"


def pwl(level, events):
    """A level with short excursions to (time in ns, value)."""
    points = [(0.0, level)]
    for time, value in events:
        points += [(time - 0.01, level), (time, value), (time + 0.01, level)]
    return "pwl(" + " ".join(f"{time}n {value}" for time, value in points) + ")"


def holding(waves, stop=None):
    def replace(words):
        copy = words[0][1:].lower()
        level, events = waves[copy]
        return f"V{copy.upper()}_STUB {words[4]} 0 {pwl(level, events)}"
    return stubbed("holding.sp", replace, stop)


# held0_a is pushed below VSS in precharge, held0_b rises in evaluation, held1_a dips and overshoots
# in evaluation, held1_swap overshoots in precharge
BASE = {
    "held0_a": (0.0, [(2.05, -0.13)]),
    "held0_b": (0.0, [(3.1, 0.10)]),
    "held0_low": (0.0, [(3.1, 0.05)]),
    "held1_a": (VDD, [(3.1, 0.95), (3.2, 1.30)]),
    "held1_b": (VDD, []),
    "held1_swap": (VDD, [(2.05, 1.25)]),
}


def percent(volts):
    return 100 * volts / VDD


@pytest.mark.parametrize("swap", [False, True], ids=["in_order", "swapped"])
def test_holding_picks_the_worst_copy_in_both_orders(tmp_path, swap):
    waves = dict(BASE)
    if swap:
        waves["held0_a"], waves["held0_b"] = BASE["held0_b"], BASE["held0_a"]
    figures = run(holding(waves), tmp_path)
    assert figures["holding_distance_pct"] == pytest.approx(percent(0.13), abs=0.01)
    assert figures["worst_distance_pct"] == pytest.approx(percent(0.10), abs=0.01)
    assert figures["lowest_dip_pct"] == pytest.approx(percent(0.95), abs=0.01)
    assert figures["worst_beyond_rail_pct"] == pytest.approx(percent(0.13), abs=0.01)


@pytest.mark.parametrize("swap", [False, True], ids=["in_order", "swapped"])
def test_holding_takes_the_jump_of_a_held_zero_with_every_input_low(tmp_path, swap):
    waves = dict(BASE)
    waves["held0_low"] = (0.0, [(10004.1, 0.11)])
    if swap:
        waves["held0_low"], waves["held0_b"] = waves["held0_b"], waves["held0_low"]
    figures = run(holding(waves), tmp_path)
    assert figures["worst_distance_pct"] == pytest.approx(percent(0.11), abs=0.01)
    assert figures["held0_low_rise_after_park_pct" if not swap else "held0_b_rise_after_park_pct"] == pytest.approx(
        percent(0.11), abs=0.01)


@pytest.mark.parametrize("overshoot", [0.119, 0.121], ids=["inside_10pct", "just_past_10pct"])
def test_holding_counts_an_excursion_past_the_rail(tmp_path, overshoot):
    waves = {copy: (level, []) for copy, (level, _) in BASE.items()}
    waves["held1_swap"] = (VDD, [(5.0, VDD + overshoot)])
    figures = run(holding(waves), tmp_path)
    assert figures["holding_distance_pct"] == pytest.approx(percent(overshoot), abs=0.01)
    assert (figures["holding_distance_pct"] > 10) == (overshoot > 0.12)


def test_holding_leaves_a_held_one_above_vdd_at_a_clock_rise_to_the_dip_row(tmp_path):
    waves = {copy: (level, []) for copy, (level, _) in BASE.items()}
    waves["held1_a"] = (VDD, [(3.2, VDD + 0.2)])
    figures = run(holding(waves), tmp_path)
    assert figures["holding_distance_pct"] == pytest.approx(0, abs=0.01)
    assert figures["worst_beyond_rail_pct"] == pytest.approx(percent(0.2), abs=0.01)


def test_holding_fails_when_the_run_stops_early(tmp_path):
    with pytest.raises(DeckError, match="holding: the transient stopped"):
        run(holding(BASE, stop="5u"), tmp_path)


def parked(currents, stop=None):
    """Each copy draws currents[copy] nA from its supply; a negative value pushes current into it."""
    def replace(words):
        if words[-1] == "INV_X1":
            return f"R{words[0][1:]}_STUB {words[3]} 0 1T"
        copy = words[0][1:].lower()
        supply, output = words[5], words[4]
        current = currents.get(copy, 1.0)
        load = (f"I{copy.upper()}_STUB 0 {supply} {-current}n" if current < 0
                else f"R{copy.upper()}_STUB {supply} 0 {VDD / (current * 1e-9):.6g}")
        return load + f"\nR{copy.upper()}_OUTPUT {output} 0 1meg"
    return stubbed("parked.sp", replace, stop)


@pytest.mark.parametrize("low, high", [(1.0, 2.0), (2.0, 1.0)], ids=["low_smaller", "high_smaller"])
def test_parked_ratio_divides_by_the_smaller_reference(tmp_path, low, high):
    currents = {"low_y0_none": low, "high_y0_none": high, "low_y1_a": 10.5, "high_y1_none": 100.0}
    figures = run(parked(currents), tmp_path)
    assert figures["reference_na"] == pytest.approx(1.0, rel=1e-3)
    assert figures["parked_ratio"] == pytest.approx(10.5, rel=1e-3)


@pytest.mark.parametrize("first, second", [(9.9, 10.1), (10.1, 9.9)], ids=["larger_last", "larger_first"])
def test_parked_ratio_picks_the_largest_state_in_both_orders(tmp_path, first, second):
    figures = run(parked({"low_y1_a": first, "high_y1_b": second}), tmp_path)
    assert figures["parked_ratio"] == pytest.approx(10.1, rel=1e-3)


def test_parked_fails_on_a_reference_that_is_not_positive(tmp_path):
    with pytest.raises(DeckError, match="reference current is not positive"):
        run(parked({"low_y0_none": -1.0}), tmp_path)


def test_parked_fails_when_the_run_stops_early(tmp_path):
    with pytest.raises(DeckError, match="parked: the transient stopped"):
        run(parked({}, stop="5u"), tmp_path)


def test_garbled_output_raises(tmp_path):
    with pytest.raises(DeckError, match="no figure"):
        run("garbled deck\nV1 a 0 1\nR1 a 0 1k\n.control\nop\necho parked_ratio = nan\n.endc\n.end\n", tmp_path)


# each cell of cascade.sp is replaced by a source on its output, or by a resistor where no wave is
# given. The domino clock rises at 28.06 ns, and Y of a held 1 rises in the third evaluation.
CLOCK = [(0, 0), (28.04, 0), (28.08, VDD)]
RISEN = [(0, 0), (20.3, 0), (20.4, VDD)]


def wave(points):
    return "pwl(" + " ".join(f"{time}n {value}" for time, value in points) + ")"


def dipped(level, at=28.3):
    return RISEN + [(at - 0.1, VDD), (at, level), (at + 0.1, VDD)]


def base():
    return {
        "clock_a": CLOCK, "clock_c": CLOCK, "clock_held0": CLOCK, "clock_sdom": CLOCK,
        "y_a": dipped(0.9), "y_c": dipped(0.9), "y_sdom": dipped(1.1), "y_held0": [(0, 0)],
        "fanout_a": [(0, 0)], "fanout_c": [(0, 0)], "fanout_sdom": [(0, 0)],
    }


def cascade(waves, stop=None):
    def replace(words):
        output = words[-4]
        name = words[0][1:].upper()
        if output in waves:
            return f"V{name}_STUB {output} 0 {wave(waves[output])}"
        return f"R{name}_STUB {output} 0 1meg"
    return stubbed("cascade.sp", replace, stop)


@pytest.mark.parametrize("a, c", [(0.70, 0.65), (0.65, 0.70)], ids=["c_lower", "a_lower"])
def test_cascade_dip_is_the_lower_of_both_paths_in_both_orders(tmp_path, a, c):
    waves = base() | {"y_a": dipped(a), "y_c": dipped(c)}
    figures = run(cascade(waves), tmp_path)
    assert figures["cascade_a_dip_pct"] == pytest.approx(percent(a), abs=0.01)
    assert figures["cascade_c_dip_pct"] == pytest.approx(percent(c), abs=0.01)
    assert figures["cascade_dip_pct"] == pytest.approx(percent(0.65), abs=0.01)
    assert figures["sdom_cascade_dip_pct"] == pytest.approx(percent(1.1), abs=0.01)


@pytest.mark.parametrize("level", [0.599, 0.601], ids=["just_below_50pct", "just_above_50pct"])
def test_cascade_dip_just_past_half_of_vdd(tmp_path, level):
    figures = run(cascade(base() | {"y_c": dipped(level)}), tmp_path)
    assert figures["cascade_dip_pct"] == pytest.approx(percent(level), abs=0.01)
    assert (figures["cascade_dip_pct"] >= 50) == (level > 0.6)


def test_cascade_dip_is_timed_from_the_clock_rise(tmp_path):
    figures = run(cascade(base() | {"y_a": dipped(0.7, at=28.3)}), tmp_path)
    assert figures["cascade_a_dip_after_clock_ps"] == pytest.approx(240, abs=1)


def test_cascade_dip_leaves_out_the_precharge_before_the_fourth_evaluation(tmp_path):
    y_a = RISEN + [(25.9, VDD), (26.0, 0.3), (26.1, VDD), (28.2, VDD), (28.3, 0.9), (28.4, VDD)]
    figures = run(cascade(base() | {"y_a": y_a}), tmp_path)
    assert figures["cascade_a_dip_pct"] == pytest.approx(percent(0.9), abs=0.01)


@pytest.mark.parametrize("a, c", [(0.05, 0.04), (0.04, 0.05)], ids=["a_higher", "c_higher"])
def test_cascade_fanout_rise_is_the_higher_of_both_paths_in_both_orders(tmp_path, a, c):
    pulse = lambda level: [(0, 0), (28.3, 0), (28.35, level), (28.4, 0)]  # noqa: E731
    figures = run(cascade(base() | {"fanout_a": pulse(a), "fanout_c": pulse(c)}), tmp_path)
    assert figures["cascade_fanout_rise_pct"] == pytest.approx(percent(0.05), abs=0.01)


@pytest.mark.parametrize("level", [0.119, 0.121], ids=["inside_10pct", "just_past_10pct"])
def test_cascade_held0_counts_precharge_and_evaluation(tmp_path, level):
    y_held0 = [(0, 0), (25.9, 0), (26.0, level), (26.1, 0), (28.2, 0), (28.3, 0.05), (28.4, 0)]
    figures = run(cascade(base() | {"y_held0": y_held0}), tmp_path)
    assert figures["cascade_held0_pct"] == pytest.approx(percent(level), abs=0.01)
    assert (figures["cascade_held0_pct"] > 10) == (level > 0.12)


def test_cascade_held0_leaves_out_the_first_evaluation(tmp_path):
    y_held0 = [(0, 0), (4.2, 0), (4.3, VDD), (4.4, 0), (28.2, 0), (28.3, 0.05), (28.4, 0)]
    figures = run(cascade(base() | {"y_held0": y_held0}), tmp_path)
    assert figures["cascade_held0_pct"] == pytest.approx(percent(0.05), abs=0.01)


@pytest.mark.parametrize("a, c", [(1.07, 1.2), (1.2, 1.07)], ids=["a_short", "c_short"])
def test_cascade_first_evaluation_is_the_lower_in_both_orders(tmp_path, a, c):
    risen = lambda level: [(0, 0), (20.3, 0), (20.4, level)]  # noqa: E731
    figures = run(cascade(base() | {"y_a": risen(a), "y_c": risen(c)}), tmp_path)
    assert figures["cascade_first_eval_pct"] == pytest.approx(percent(1.07), abs=0.01)
    assert figures["cascade_first_eval_pct"] < 90


def test_cascade_y_that_never_rises_gives_no_first_evaluation(tmp_path):
    figures = run(cascade(base() | {"y_a": [(0, 0)]}), tmp_path)
    assert figures["cascade_first_eval_pct"] == pytest.approx(0, abs=0.01)


def test_cascade_without_a_clock_rise_prints_no_dip_time(tmp_path):
    figures = run(cascade(base() | {"clock_a": [(0, 0)]}), tmp_path)
    assert "cascade_a_dip_after_clock_ps" not in figures


def test_cascade_fails_when_the_run_stops_early(tmp_path):
    with pytest.raises(DeckError, match="cascade: the transient stopped"):
        run(cascade(base(), stop="30n"), tmp_path)


@pytest.mark.parametrize("copy", ["y_a", "y_c", "y_sdom"])
def test_cascade_held0_counts_the_precharge_before_the_rise_of_each_held_copy(tmp_path, copy):
    early = [(0, 0), (18.9, 0), (19.0, VDD)]
    figures = run(cascade(base() | {copy: early}), tmp_path)
    assert figures["cascade_held0_pct"] == pytest.approx(100, abs=0.01)


def test_cascade_held0_leaves_out_the_first_two_evaluations_of_a_held_copy(tmp_path):
    fallen_late = [(0, VDD), (13.0, VDD), (13.1, 0)] + dipped(1.1)[1:]
    figures = run(cascade(base() | {"y_sdom": fallen_late}), tmp_path)
    assert figures["cascade_held0_pct"] == pytest.approx(0, abs=0.01)


def test_cascade_held0_leaves_out_the_rise_of_a_held_copy(tmp_path):
    figures = run(cascade(base()), tmp_path)
    assert figures["cascade_held0_pct"] == pytest.approx(0, abs=0.01)


def ramps(level, edges):
    """A level that ramps over 20 ps to each (time in ns of its 50 % point, new level)."""
    points = [(0.0, level)]
    for time, value in edges:
        points += [(time - 0.01, level), (time + 0.01, value)]
        level = value
    return "pwl(" + " ".join(f"{time}n {value}" for time, value in points) + ")"


# each cell of delay.sp drives Y through 50 % at known times, and CLK_E inside each copy
DELAY_Y = {
    "dom_clk": (0.0, [(3.138, VDD), (4.080, 0.0)]),
    "dom_a": (0.0, [(3.431, VDD)]),
    "sdom_clk": (0.0, [(3.221, VDD)]),
    "sdom_a": (0.0, [(3.491, VDD)]),
    "sdom_fall": (VDD, [(3.195, 0.0)]),
}
CLK_E = (0.0, [(3.072, VDD), (4.085, 0.0)])


def delay():
    def replace(words):
        copy = words[0][1:].lower()
        return (f".subckt STUB_{copy.upper()} a b clk y vdd vss\nV_Y y 0 {ramps(*DELAY_Y[copy])}\n"
                f"V_CLK_E clk_e 0 {ramps(*CLK_E)}\n.ends\n" + " ".join(words[:-1]) + f" STUB_{copy.upper()}")
    return stubbed("delay.sp", replace)


def test_delay_figures_from_known_edges(tmp_path):
    figures = run(delay(), tmp_path)
    assert figures["dom_or2_clk_rise_to_y_rise_ps"] == pytest.approx(138, abs=0.1)
    assert figures["dom_or2_a_rise_to_y_rise_ps"] == pytest.approx(131, abs=0.1)
    assert figures["dom_or2_clk_fall_to_y_fall_ps"] == pytest.approx(80, abs=0.1)
    assert figures["sdom_or2_clk_rise_to_y_rise_ps"] == pytest.approx(221, abs=0.1)
    assert figures["sdom_or2_a_rise_to_y_rise_ps"] == pytest.approx(191, abs=0.1)
    assert figures["sdom_or2_clk_rise_to_y_fall_ps"] == pytest.approx(195, abs=0.1)
    assert figures["sdom_or2_clk_rise_to_clk_e_rise_ps"] == pytest.approx(72, abs=0.1)
    assert figures["sdom_or2_clk_fall_to_clk_e_fall_ps"] == pytest.approx(85, abs=0.1)


# each copy of cost.sp draws 1 uA from its supply, so 2.4 fJ in a cycle of 2 ns, and drives Y
COST_Y = {
    "sdom": (0.0, [(3.221, VDD), (7.195, 0.0), (11.491, VDD)]),
    "mn5_on_clk": (0.0, [(3.150, VDD), (7.100, 0.0), (11.481, VDD)]),
    "nine_device": (0.3, [(11.250, 0.0), (11.450, VDD)]),
}


def cost():
    def replace(words):
        copy = words[0][1:].lower()
        return (f"V{copy.upper()}_STUB {words[4]} 0 {ramps(*COST_Y[copy])}\n"
                f"R{copy.upper()}_STUB {words[5]} 0 {VDD / 1e-6:.6g}")
    return stubbed("cost.sp", replace)


def test_cost_figures_from_known_edges_and_currents(tmp_path):
    figures = run(cost(), tmp_path)
    assert figures["sdom_held_0_cycle_energy_fj"] == pytest.approx(2.4, abs=1e-3)
    assert figures["clock_delay_held_0_cycle_energy_cost_fj"] == pytest.approx(0, abs=1e-3)
    assert figures["clock_delay_clk_rise_to_y_rise_cost_ps"] == pytest.approx(71, abs=0.1)
    assert figures["clock_delay_clk_rise_to_y_fall_cost_ps"] == pytest.approx(95, abs=0.1)
    assert figures["mn5_and_keeper_a_rise_to_y_rise_cost_ps"] == pytest.approx(31, abs=0.1)
    assert figures["nine_device_y_at_clk_rise_from_0_pct"] == pytest.approx(25, abs=0.01)


SAVED = {
    "parked": lambda: parked({"low_y0_none": 1.0, "high_y0_none": 2.0, "low_y1_a": 10.5}),
    "cascade": lambda: cascade(base() | {"y_held0": [(0, 0), (25.9, 0), (26.0, 0.05), (26.1, 0)]}),
    "delay": delay,
    "cost": cost,
}


@pytest.mark.parametrize("name", SAVED)
def test_save_keeps_every_vector_that_the_measures_read(tmp_path, name):
    deck = SAVED[name]()
    assert "\nsave " in deck or "\n  save " in deck
    (tmp_path / "saved").mkdir()
    (tmp_path / "every").mkdir()
    assert run(deck, tmp_path / "saved") == run(unsaved(deck), tmp_path / "every")


def test_save_that_leaves_out_a_measured_vector_loses_its_figure(tmp_path):
    deck = SAVED["cascade"]().replace("save v(vdd) v(y_held0)", "save v(vdd)")
    (tmp_path / "saved").mkdir()
    (tmp_path / "every").mkdir()
    assert "cascade_held0_pct" not in run(deck, tmp_path / "saved")
    assert "cascade_held0_pct" in run(unsaved(deck), tmp_path / "every")
