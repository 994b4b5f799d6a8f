import os
import subprocess
from pathlib import Path

import pytest

from warden.char import second

ROOT = Path(__file__).resolve().parent.parent
STUB = ROOT / "tests/cases/char/stub_domino.spice"
VDD = 1.2


def test_short_takes_thirty_percent_or_ten_picoseconds():
    assert second.short(0.1) == pytest.approx(0.07)
    assert second.short(0.02) == pytest.approx(0.01)
    assert second.short(-0.027) == pytest.approx(-0.037)


@pytest.mark.parametrize("margins", [[-3.0, 5.0], [5.0, -3.0]])
def test_least_margin_and_deepest_miss_in_both_orders(margins):
    assert second.least(margins) == -3.0
    assert second.deepest_miss(margins) == 3.0


@pytest.mark.parametrize("output, message", [
    ("nothing printed\n", "0 margin lines"),
    ("margin = 1.0\nmargin = 2.0\n", "2 margin lines"),
    ("margin = nan-ish\n", "not a number"),
])
def test_garbled_output_fails(output, message):
    with pytest.raises(second.SecondError, match=message):
        second.margin_of(output, "deck.sp")


def test_missing_constraint_fails(tmp_path):
    lib = tmp_path / "lib.lib"
    lib.write_text('library (x) { cell (DOM_OR2) { pin (A) { direction : input; } } }\n')
    from warden.char.parse import read_liberty
    with pytest.raises(second.SecondError, match="no fall setup_rising"):
        second.published(read_liberty(lib), "DOM_OR2", second.ENTRIES["DOM_OR2"][0])


def header():
    # the stand-in holds no device of the kit, so no model is loaded
    return ".temp 25\n"


@pytest.mark.parametrize("share, passes", [(0.89, False), (0.91, True)])
def test_held_one_just_past_and_just_inside_ninety_percent(tmp_path, share, passes):
    netlist = tmp_path / "stub.spice"
    netlist.write_text(STUB.read_text().replace("y_share=0.5", f"y_share={share}").replace("STUB", "SDOM_OR2"))
    entry = second.ENTRIES["SDOM_OR2"][0]
    text = second.trial_deck(header(), netlist, "SDOM_OR2", entry, 1.0, 0.001, VDD, True, False)
    margin = second.simulate(tmp_path, "trial", text)
    assert margin == pytest.approx((share - 0.9) * 100, abs=1e-6)
    assert (margin >= 0) is passes


@pytest.mark.parametrize("share, passes", [(0.89, False), (0.91, True)])
def test_recovered_dynamic_node_just_past_and_just_inside(tmp_path, share, passes):
    netlist = tmp_path / "stub.spice"
    netlist.write_text(STUB.read_text().replace("dyn_share=0.5", f"dyn_share={share}").replace("STUB", "DOM_OR2"))
    entry = second.ENTRIES["DOM_OR2"][3]
    text = second.trial_deck(header(), netlist, "DOM_OR2", entry, 0.1, 0.3, VDD, False)
    margin = second.simulate(tmp_path, "trial", text)
    assert (margin >= 0) is passes


def test_a_run_that_errors_fails(tmp_path):
    netlist = tmp_path / "stub.spice"
    netlist.write_text(STUB.read_text().replace("STUB", "DOM_OR2").replace("EY Y", "EY Y nowhere"))
    entry = second.ENTRIES["DOM_OR2"][0]
    with pytest.raises(second.SecondError):
        second.simulate(tmp_path, "trial", second.trial_deck(header(), netlist, "DOM_OR2", entry, 0.0, 0.001, VDD,
                                                              False))


def test_command_without_its_environment_fails():
    done = subprocess.run(["python3", "-m", "warden.char.second", "DOM_OR2"], cwd=ROOT, capture_output=True,
                          text=True, env={"PATH": os.environ["PATH"]})
    assert done.returncode == 1
    assert "second simulation failed" in done.stderr
