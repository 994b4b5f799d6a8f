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
HOLDING_COPIES = ("held0_a", "held0_b", "held1_a", "held1_b", "held1_swap")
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
                            env={**os.environ, "OMP_NUM_THREADS": "1"}, timeout=300)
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


def stubbed(name, replace):
    """The deck with vdd set and each cell instance handed to replace(words)."""
    lines = (BENCHES / name).read_text().splitlines()
    out = [lines[0], f".param vdd={VDD}"]
    for line in lines[1:]:
        words = line.split()
        out.append(replace(words) if words and words[0].startswith("X") else line)
    return "\n".join(out) + "\n"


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
    deck = stubbed("holding.sp", replace)
    if stop:
        deck = deck.replace("tran 0.5p 10.005u 0 10n", f"tran 0.5p {stop} 0 10n")
    return deck


# held0_a is pushed below VSS in precharge, held0_b rises in evaluation, held1_a dips and overshoots
# in evaluation, held1_swap overshoots in precharge
BASE = {
    "held0_a": (0.0, [(2.05, -0.13)]),
    "held0_b": (0.0, [(3.1, 0.10)]),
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
    deck = stubbed("parked.sp", replace)
    if stop:
        deck = deck.replace("tran 0.5p 10.004u 0 10n", f"tran 0.5p {stop} 0 10n")
    return deck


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
