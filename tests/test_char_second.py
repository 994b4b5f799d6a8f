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


def test_clk_low_width_runs_at_both_ends_of_the_load_range(monkeypatch):
    monkeypatch.setattr(second, "largest_load", lambda library, cell: 0.3)
    for cell in ("DOM_OR2", "SDOM_OR2"):
        entries = {entry.name: entry for entry in second.ENTRIES[cell]}
        assert second.loads(entries["width_high"], None, cell) == {"": 0.3}
        assert second.loads(entries["width_low"], None, cell) == {"": 0.3, "_light": 0.001}
    setup = second.ENTRIES["DOM_OR2"][0]
    assert second.loads(setup, None, "DOM_OR2") == {"": second.SMALLEST_LOAD_PF}


def fake_check(monkeypatch, tmp_path, margins):
    """check() of DOM_OR2 with each trial's margin taken from its load and whether it is short."""
    monkeypatch.setattr(second, "published", lambda library, cell, entry: 0.1)
    monkeypatch.setattr(second, "largest_load", lambda library, cell: 0.3)
    monkeypatch.setattr(second, "trial_deck", lambda header, netlist, cell, entry, value, load, *rest:
                        (entry.name, load, value < 0.1))
    ran = []

    def simulate(folder, name, text):
        ran.append(name)
        entry, load, short_ = text
        return margins.get((entry, load, short_), 5.0)

    monkeypatch.setattr(second, "simulate", simulate)
    return second.check("DOM_OR2", None, "", tmp_path / "cell.spice", tmp_path, VDD), ran


@pytest.mark.parametrize("light, heavy", [(-6.8, 2.0), (2.0, -6.8)])
def test_each_load_has_its_margin_and_the_short_miss_is_the_deeper_in_both_orders(monkeypatch, tmp_path, light,
                                                                                   heavy):
    margins = {("width_low", 0.001, False): light, ("width_low", 0.3, False): heavy,
               ("width_low", 0.001, True): -12.0, ("width_low", 0.3, True): 3.0}
    figures, ran = fake_check(monkeypatch, tmp_path, margins)
    assert figures["dom_or2_width_low_light_margin_pct"] == light
    assert figures["dom_or2_width_low_margin_pct"] == heavy
    assert figures["dom_or2_width_low_short_miss_pct"] == 12.0
    assert {"width_low_works", "width_low_short", "width_low_light_works", "width_low_light_short"} <= set(ran)
    assert "dom_or2_width_high_light_margin_pct" not in figures
    margins[("width_low", 0.001, True)], margins[("width_low", 0.3, True)] = 3.0, -12.0
    assert fake_check(monkeypatch, tmp_path, margins)[0]["dom_or2_width_low_short_miss_pct"] == 12.0


def test_a_short_trial_that_passes_at_both_loads_is_no_miss(monkeypatch, tmp_path):
    margins = {("width_low", 0.001, True): 0.5, ("width_low", 0.3, True): 4.0}
    figures, _ = fake_check(monkeypatch, tmp_path, margins)
    assert figures["dom_or2_width_low_short_miss_pct"] == -0.5
