import shutil
import subprocess
from pathlib import Path

import pytest

from warden.hardening.common import StudyError
from warden.studies import candidates, sizing

CASES = Path(__file__).resolve().parent / "cases" / "sizing"
ROOT = Path(__file__).resolve().parent.parent
WANTED = {"domino_holding.holding_distance_pct", "domino_holding.lowest_dip_pct",
          "sdom_or2_charge.sdom_or2_qcrit_n_dyn_evaluation_fc", "domino_delay.sdom_or2_clk_rise_to_y_rise_ps"}
LOGS = {("domino_holding", "typ_1p20V_25C_temp_25.0", "run.log"): "holding_run.txt",
        ("sdom_or2_charge", "typ_1p20V_25C_temp_25.0", "command.log"): "charge_command.txt",
        ("domino_delay", "typ_1p20V_25C_cload_23.4f_temp_25.0", "run.log"): "delay_run.txt"}


def lay_out(folder, changes=None):
    """The case's run logs in the folders that signoff sim writes, with some lines replaced."""
    for (bench, point, name), case in LOGS.items():
        text = (CASES / case).read_text()
        for old, new in (changes or {}).get(bench, []):
            assert old in text
            text = text.replace(old, new)
        place = folder / "spec" / bench / point
        place.mkdir(parents=True, exist_ok=True)
        (place / name).write_text(text)
    return (CASES / "runs.txt").read_text()


def test_runs_are_read_from_their_logs_by_corner_temperature_and_load(tmp_path):
    runs = sizing.read_output(lay_out(tmp_path), tmp_path, WANTED)
    assert sorted(runs) == [("typ_1p20V_25C", 25.0, 1.0), ("typ_1p20V_25C", 25.0, 23.4)]
    plain = runs[("typ_1p20V_25C", 25.0, 1.0)]
    # the summary stops before holding_distance_pct, which only the log gives
    assert plain["domino_holding.holding_distance_pct"] == pytest.approx(7.81217)
    assert plain["domino_holding.lowest_dip_pct"] == pytest.approx(90.3974)
    assert plain["sdom_or2_charge.sdom_or2_qcrit_n_dyn_evaluation_fc"] == pytest.approx(15.62)
    assert runs[("typ_1p20V_25C", 25.0, 23.4)] == {"domino_delay.sdom_or2_clk_rise_to_y_rise_ps": pytest.approx(305.16)}


@pytest.mark.parametrize("line, message", [
    ("domino_holding typ_1p20V_25C temp=25.0: ngspice: Error: no such vector y; see run.log", "the run failed"),
    ("domino_holding typ_1p20V_25C temp=25.0: supply=1.2, lowest_dip_pct=none", "lowest_dip_pct has no value"),
    ("domino_holding typ_1p20V_25C temp=25.0: supply=1.2, lowest_dip_pct=9o.4", "not a number"),
    ("domino_holding typ_1p20V_25C: supply=1.2", "unread line"),
    ("domino_holding typ_1p20V_25C cload=1f: supply=1.2", "no temperature"),
    ("domino_delay typ_1p20V_25C cload=23.4x temp=25.0: supply=1.2", "'23.4x' is not a number"),
    ("Traceback (most recent call last):", "unread line"),
])
def test_a_failed_or_garbled_summary_line_fails(tmp_path, line, message):
    lay_out(tmp_path)
    with pytest.raises(StudyError, match=message):
        sizing.read_output(line + "\n", tmp_path, WANTED)


@pytest.mark.parametrize("changes, message", [
    ({"domino_holding": [("holding_distance_pct = 7.81217\n", "")]}, "no holding_distance_pct"),
    ({"domino_holding": [("holding_distance_pct = 7.81217", "holding_distance_pct = 7.8x")]}, "not a number"),
    ({"domino_holding": [("holding_distance_pct = 7.81217", "holding_distance_pct = nan")]}, "not a finite number"),
    ({"domino_holding": [("lowest_dip_pct = 90.3974", "lowest_dip_pct = 90.3974\nlowest_dip_pct = 80.1")]},
     "printed twice"),
    ({"domino_holding": [("lowest_dip_pct = 90.3974", "lowest_dip_pct = 90.5")]}, "where signoff read 90.397"),
    ({"sdom_or2_charge": [("sdom_or2_qcrit_n_dyn_evaluation_fc = 15.62\n", "")]}, "no sdom_or2_qcrit_n_dyn"),
])
def test_a_missing_garbled_or_disagreeing_log_fails(tmp_path, changes, message):
    text = lay_out(tmp_path, changes)
    with pytest.raises(StudyError, match=message):
        sizing.read_output(text, tmp_path, WANTED)


def test_a_load_in_farads_is_read_in_femtofarads(tmp_path):
    text = lay_out(tmp_path).replace("cload=23.4f", "cload=2.34e-14")
    (tmp_path / "spec" / "domino_delay" / "typ_1p20V_25C_cload_23.4f_temp_25.0").rename(
        tmp_path / "spec" / "domino_delay" / "typ_1p20V_25C_cload_2.34e-14_temp_25.0")
    assert ("typ_1p20V_25C", 25.0, 23.4) in sizing.read_output(text, tmp_path, WANTED)


def test_a_missing_log_fails(tmp_path):
    text = lay_out(tmp_path)
    shutil.rmtree(tmp_path / "spec" / "domino_delay")
    with pytest.raises(StudyError, match="command.log"):
        sizing.read_output(text, tmp_path, WANTED)


def test_no_run_at_all_fails(tmp_path):
    with pytest.raises(StudyError, match="no run"):
        sizing.read_output("Not a sign-off. Extracted netlists\n", tmp_path, WANTED)


def test_limits_are_the_non_stretch_rows_and_the_constraint_rows_are_left_out():
    rows, left = sizing.study_rows(sizing.read_limits((CASES / "limits.toml").read_text()),
                                   {"domino_holding", "cascade", "domino_delay"})
    assert [(row.name, row.low, row.high) for row in rows] == [("sdom_or2_holding_distance", None, 10),
                                                                ("cascade_dip", 50, None)]
    assert left == [("sdom_or2_width_high_works", "sdom_or2_constraints")]


def test_the_limits_that_stand_are_read_from_signoff_warden_toml():
    rows = sizing.read_limits((ROOT / "signoff" / "warden.toml").read_text())
    kept, left = sizing.study_rows(rows, sizing.SPEC_BENCHES)
    bounds = {row.name: (row.low, row.high) for row in kept}
    assert bounds["sdom_or2_holding_distance"] == (None, 10)
    assert bounds["sdom_or2_holding_dip"] == (80, None)
    assert bounds["cascade_dip"] == (50, None)
    assert bounds["sdom_or2_parked_ratio"] == (None, 10)
    constraints = [(row.name, row.figure.split(".")[0]) for row in rows
                   if row.figure.split(".")[0].endswith("_constraints")]
    assert len(constraints) == 14 and set(constraints) <= set(left)
    assert all(row.figure.split(".")[0] in sizing.SPEC_BENCHES for row in kept)


@pytest.mark.parametrize("text, message", [
    ('[[spec]]\nname = "x"\nfigure = "cascade.y"\n', "no limit"),
    ('[[spec]]\nname = "x"\nmin = 1\n', "no figure"),
    ('[[spec]\nname = "x"\n', "cannot be read"),
    ('[[spec]]\nname = "x"\nfigure = "cascade.y"\nstretch = true\n', "no specification row"),
])
def test_a_row_without_limit_or_figure_or_a_garbled_file_fails(text, message):
    with pytest.raises(StudyError, match=message):
        sizing.read_limits(text)


@pytest.mark.parametrize("row, value, passes", [
    (sizing.Row("distance", "b.f", high=10), 10.0, True),
    (sizing.Row("distance", "b.f", high=10), 10.001, False),
    (sizing.Row("dip", "b.f", low=50), 50.0, True),
    (sizing.Row("dip", "b.f", low=50), 49.999, False),
])
def test_a_row_passes_at_its_limit_and_fails_just_past_it(row, value, passes):
    assert row.passes(value) is passes


ROWS = [sizing.Row("sdom_or2_holding_distance", "domino_holding.holding_distance_pct", high=10),
        sizing.Row("cascade_dip", "cascade.cascade_dip_pct", low=50)]
BASE = {"domino_holding.holding_distance_pct": 8.0, "cascade.cascade_dip_pct": 58.0,
        sizing.FASTEST: 221.0, sizing.TIE_BREAK: 191.0,
        "sdom_or2_noise.sdom_or2_ung_v": 0.6, "sdom_or2_noise.sdom_or2_immunity_100ps_v": 1.4,
        **{name: 15.62 for name in sizing.CHARGES}}


def study(**changes):
    """Every candidate with the base figures at every point; changes[candidate] = {figure: value} at the
    slow corner and 125 C, or {(figure, corner, temp): value}."""
    data = {}
    for candidate in ("today", "mn4", "footers", "footers_mpo"):
        runs = {}
        for corner, temp in sizing.points():
            runs[(corner, temp, 1.0)] = dict(BASE)
        for key, value in changes.get(candidate, {}).items():
            name, corner, temp = key if isinstance(key, tuple) else (key, "slow_1p08V_125C", 125.0)
            runs[(corner, temp, 1.0)][name] = value
        data[candidate] = {"benches": runs}
    return data


@pytest.mark.parametrize("name, value, fails", [
    ("domino_holding.holding_distance_pct", 10.0, False),
    ("domino_holding.holding_distance_pct", 10.01, True),
    ("cascade.cascade_dip_pct", 50.0, False),
    ("cascade.cascade_dip_pct", 49.99, True),
])
def test_rule_one_removes_a_candidate_just_past_a_limit_at_one_point(name, value, fails):
    found = sizing.rule_one(study(mn4={name: value}), "mn4", ROWS)
    assert bool(found) is fails
    if fails:
        assert found == [(ROWS[0].name if "holding" in name else ROWS[1].name, "slow_1p08V_125C", 125.0, value)]


@pytest.mark.parametrize("printed, fails", [
    (15.58, False),
    (15.53, True),
    (18.65, False),
])
def test_rule_two_takes_one_bisection_step_as_its_only_tolerance(printed, fails):
    # today's 15.62 fC is 320 steps of 200/4096 fC, 15.58 is 319 and 15.53 is 318
    name = "sdom_or2_charge.sdom_or2_qcrit_y1_parked_fc"
    found = sizing.rule_two(study(footers={(name, "fast_1p32V_m40C", -40.0): printed}), "footers")
    assert bool(found) is fails
    assert sizing.RESOLUTION_FC == pytest.approx(200 / 4096)


@pytest.mark.parametrize("value, steps", [(15.62, (320, 320)), (15.58, (319, 319)), (104.0, (2129, 2130)),
                                          (0.04883, (1, 1))])
def test_a_printed_charge_stands_for_the_steps_that_round_to_it(value, steps):
    assert sizing.charge_steps(value) == steps


@pytest.mark.parametrize("value, message", [(15.60, "no whole number of bisection steps"), (0.0, "not positive")])
def test_a_charge_that_is_no_whole_number_of_steps_fails(value, message):
    with pytest.raises(StudyError, match=message):
        sizing.charge_steps(value)


def test_a_comparison_that_four_digits_cannot_decide_fails():
    name = "sdom_or2_charge.sdom_or2_qcrit_n_foot_evaluation_fc"
    data = study(today={name: 104.0}, mn4={name: 103.9})
    with pytest.raises(StudyError, match="cannot be judged from four digits"):
        sizing.rule_two(data, "mn4")


@pytest.mark.parametrize("share, fails", [(-0.0999, False), (-0.1001, True), (0.0999, False), (0.1001, True)])
def test_rule_three_holds_ung_and_the_100ps_point_within_ten_percent(share, fails):
    for name, base in (("sdom_or2_noise.sdom_or2_ung_v", 0.6), ("sdom_or2_noise.sdom_or2_immunity_100ps_v", 1.4)):
        found = sizing.rule_three(study(footers_mpo={name: base * (1 + share)}), "footers_mpo")
        assert bool(found) is fails


def test_rule_three_fails_on_a_reference_that_is_not_positive():
    with pytest.raises(StudyError, match="not positive"):
        sizing.rule_three(study(today={"sdom_or2_noise.sdom_or2_ung_v": 0.0}), "mn4")


@pytest.mark.parametrize("faster, slower", [("mn4", "footers"), ("footers", "mn4")])
def test_the_fastest_is_chosen_in_either_order(faster, slower):
    typical = (sizing.FASTEST, "typ_1p20V_25C", 25.0)
    data = study(**{faster: {typical: 200.0}, slower: {typical: 200.5}})
    assert sizing.fastest(data, ["today", faster, slower]) == faster
    assert sizing.fastest(data, [slower, "today", faster]) == faster


@pytest.mark.parametrize("first, second", [("mn4", "footers"), ("footers", "mn4")])
def test_a_tie_is_broken_by_a_rise_to_y_rise_in_either_order(first, second):
    clock, data_rise = (sizing.FASTEST, "typ_1p20V_25C", 25.0), (sizing.TIE_BREAK, "typ_1p20V_25C", 25.0)
    data = study(**{first: {clock: 200.0, data_rise: 170.0}, second: {clock: 200.0, data_rise: 169.9}})
    assert sizing.fastest(data, [first, second]) == second
    assert sizing.fastest(data, [second, first]) == second


def test_the_fastest_is_read_at_the_typical_corner_and_25_c_only():
    data = study(mn4={sizing.FASTEST: 100.0}, footers={(sizing.FASTEST, "typ_1p20V_25C", 25.0): 210.0})
    assert sizing.fastest(data, ["today", "mn4", "footers"]) == "footers"


def test_select_leaves_out_what_a_rule_removes_and_takes_it_back_without_that_rule():
    typical = (sizing.FASTEST, "typ_1p20V_25C", 25.0)
    data = study(footers_mpo={typical: 180.0, "cascade.cascade_dip_pct": 41.0}, footers={typical: 190.0})
    found = sizing.verdicts(data, ["today", "mn4", "footers", "footers_mpo"], ROWS)
    assert sizing.select(data, found) == "footers"
    assert sizing.select(data, found, (2, 3)) == "footers_mpo"


def test_a_missing_figure_fails():
    data = study()
    del data["mn4"]["benches"][("typ_1p20V_25C", 25.0, 1.0)][sizing.TIE_BREAK]
    with pytest.raises(StudyError, match="no domino_delay.sdom_or2_a_rise_to_y_rise_ps of mn4"):
        sizing.fastest(data, ["today", "mn4"])
    with pytest.raises(StudyError, match="no cascade.cascade_dip_pct of footers"):
        data["footers"]["benches"][("fast_1p32V_m40C", 125.0, 1.0)].pop("cascade.cascade_dip_pct")
        sizing.rule_one(data, "footers", ROWS)


LIBERTY = """library (x) {
  capacitive_load_unit (1, pf);
  cell (DOM_OR2) {
    pin (CLK) {
      capacitance : 0.004;
      rise_capacitance : 0.004;
      fall_capacitance : 0.004;
    }
  }
  cell (SDOM_OR2) {
    pin (A) {
      capacitance : 0.002;
    }
    pin (CLK) {
      direction : input;
      capacitance : 0.00698906;
      rise_capacitance : 0.00699252;
      fall_capacitance : 0.0069856;
    }
  }
}
"""


def test_the_liberty_clk_capacitance_is_that_of_the_named_cell_in_ff():
    found = sizing.liberty_capacitance(LIBERTY, "SDOM_OR2", "CLK")
    assert found == {"capacitance": pytest.approx(6.98906), "rise_capacitance": pytest.approx(6.99252),
                     "fall_capacitance": pytest.approx(6.9856)}
    with pytest.raises(StudyError, match="no cell SDOM_OR4"):
        sizing.liberty_capacitance(LIBERTY, "SDOM_OR4", "CLK")
    with pytest.raises(StudyError, match="has no rise_capacitance"):
        sizing.liberty_capacitance(LIBERTY.replace("rise_capacitance : 0.00699252", "rise : 1"), "SDOM_OR2", "CLK")


def test_the_liberty_clk_capacitance_follows_the_load_unit():
    in_ff = LIBERTY.replace("(1, pf)", "(1, ff)").replace("0.00698906", "6.98906")
    assert sizing.liberty_capacitance(in_ff, "SDOM_OR2", "CLK")["capacitance"] == pytest.approx(6.98906)
    with pytest.raises(StudyError, match="capacitive_load_unit"):
        sizing.liberty_capacitance(LIBERTY.replace("  capacitive_load_unit (1, pf);\n", ""), "SDOM_OR2", "CLK")
    with pytest.raises(StudyError, match="the Liberty file"):
        sizing.liberty_capacitance(LIBERTY.replace("cell (SDOM_OR2) {", "cell (SDOM_OR2 {"), "SDOM_OR2", "CLK")


def test_the_clock_pin_deck_reads_a_plain_capacitor_as_its_value(tmp_path):
    """The deck on a stand-in cell whose CLK is a 7 fF capacitor to VSS must read 7 fF on both edges."""
    deck = (ROOT / "benches" / "sizing" / "clock_pin.sp").read_text().split("\n", 1)
    stub = (".param vdd=1.2\n.subckt SDOM_OR2 A B CLK Y VDD VSS\nCCLK CLK VSS 7f\nRY Y VSS 1k\n"
            "RA A VSS 1k\nRB B VSS 1k\n.ends SDOM_OR2\n")
    (tmp_path / "clock.sp").write_text(deck[0] + "\n" + stub + deck[1])
    done = subprocess.run(["ngspice", "-b", "clock.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    found = sizing.read_log_text(done.stdout, ["sdom_or2_clk_rise_capacitance_ff", "sdom_or2_clk_fall_capacitance_ff",
                                               "sdom_or2_clk_capacitance_ff"], "clock.sp")
    assert found["sdom_or2_clk_rise_capacitance_ff"] == pytest.approx(7.0, rel=2e-3)
    assert found["sdom_or2_clk_fall_capacitance_ff"] == pytest.approx(7.0, rel=2e-3)
    assert found["sdom_or2_clk_capacitance_ff"] == pytest.approx(7.0, rel=2e-3)


@pytest.mark.parametrize("name, fingers", [("today", "MN2=1,MN4=1,MPO=1"), ("mn4", "MN2=1,MN4=2,MPO=1"),
                                           ("footers", "MN2=2,MN4=2,MPO=1"), ("footers_mpo", "MN2=2,MN4=2,MPO=2")])
def test_each_candidate_names_every_drawn_finger_count(name, fingers):
    assert candidates.layout_fingers(name) == fingers
    assert set(candidates.CANDIDATES[name]) == {"MN2", "MN4", "MPO", "MN5", "MNO"}


def test_an_unknown_candidate_fails():
    with pytest.raises(candidates.CandidateError, match="no candidate mn5"):
        candidates.layout_fingers("mn5")


def test_the_candidate_schematic_sets_m_on_every_sized_device():
    text = candidates.sized_schematic((ROOT / "cells" / "SDOM_OR2.cdl").read_text(),
                                      candidates.CANDIDATES["footers_mpo"])
    devices = {line.split()[0]: line for line in text.splitlines() if line.startswith("M")}
    assert [devices[name].split()[-1] for name in ("MN2", "MN4", "MPO", "MN5", "MNO", "MN3", "MPK")] == \
        ["m=2", "m=2", "m=2", "m=1", "m=1", "m=1", "m=1"]
    assert len(devices) == 18


@pytest.mark.parametrize("change, message", [
    (("MN5 Y CLK_E", "MN6 Y CLK_E"), "no device MN5"),
    (("MPO Y N_DYN VDD VDD sg13_lv_pmos w=1.12u l=130n ng=1 m=1\n",
      "MPO Y N_DYN VDD VDD sg13_lv_pmos w=1.12u l=130n ng=1 m=1\nMPO Y N_DYN VDD VDD sg13_lv_pmos w=1u l=130n m=1\n"),
     "twice"),
    (("MN4 N_STACK CLK VSS VSS sg13_lv_nmos w=1u l=130n ng=1 m=1", "MN4 N_STACK CLK VSS VSS sg13_lv_nmos w=1u l=130n"),
     "no single m="),
])
def test_a_schematic_without_a_sized_device_or_with_it_twice_fails(change, message):
    text = (ROOT / "cells" / "SDOM_OR2.cdl").read_text()
    assert change[0] in text
    with pytest.raises(candidates.CandidateError, match=message):
        candidates.sized_schematic(text.replace(change[0], change[1], 1), candidates.CANDIDATES["mn4"])


def test_two_extracted_fingers_match_m_2_and_one_does_not():
    extracted, schematic = (CASES / "extracted.spice").read_text(), (CASES / "schematic.cdl").read_text()
    assert candidates.device_difference(schematic, extracted) == []
    single = schematic.replace("w=1u l=130n ng=1 m=2", "w=1u l=130n ng=1 m=1")
    assert candidates.device_difference(single, extracted) == [
        "sg13_lv_nmos gate CLK between N_STACK and VSS, l=130n: 2.000 µm extracted, 1.000 µm in the schematic"]
    doubled = schematic.replace("sg13_lv_pmos w=1.12u l=130n ng=1 m=1", "sg13_lv_pmos w=1.12u l=130n ng=1 m=2")
    assert candidates.device_difference(doubled, extracted) == [
        "sg13_lv_pmos gate N_DYN between VDD and Y, l=130n: 1.120 µm extracted, 2.240 µm in the schematic"]


def test_a_layout_that_is_not_its_candidate_fails_loudly(tmp_path):
    (tmp_path / "schematic.cdl").write_text((CASES / "schematic.cdl").read_text().replace("m=2", "m=1"))
    with pytest.raises(candidates.CandidateError, match="is not the layout of"):
        candidates.check(tmp_path / "schematic.cdl", [CASES / "extracted.spice"])
    with pytest.raises(candidates.CandidateError, match="no extracted netlist"):
        candidates.check(CASES / "schematic.cdl", [])


def test_the_wiring_of_each_net_sums_its_pieces_and_leaves_out_the_supplies_and_the_net_itself():
    found = candidates.wiring((CASES / "extracted.spice").read_text())
    assert found == {"Y": pytest.approx(5e-16), "N_DYN": pytest.approx(1e-16), "N_STACK": pytest.approx(3e-17),
                     "CLK": pytest.approx(3e-17)}


@pytest.mark.parametrize("old, new, message", [
    ("Cw4 CLK__label2xt0 n_stack__label7xt1 3e-17", "Cw4 CLK__label2xt0 n_stack__label7xt1", "unread capacitor"),
    ("Cw4 CLK__label2xt0 n_stack__label7xt1 3e-17", "Cw4 CLK__label2xt0 n_stack__label7xt1 3x-17", "not a number"),
])
def test_a_garbled_capacitor_fails(old, new, message):
    with pytest.raises(candidates.CandidateError, match=message):
        candidates.wiring((CASES / "extracted.spice").read_text().replace(old, new))


def test_an_extracted_cell_without_capacitors_fails():
    text = "\n".join(line for line in (CASES / "extracted.spice").read_text().splitlines() if not line.startswith("Cw"))
    with pytest.raises(candidates.CandidateError, match="no capacitor"):
        candidates.wiring(text)


def test_the_stand_in_adds_six_off_inputs_and_the_lumped_wiring_inside_the_cell():
    text = candidates.stand_in((CASES / "schematic.cdl").read_text(), {"Y": 5e-16, "N_DYN": 1e-16})
    lines = text.splitlines()
    added = [line for line in lines if line.startswith(("MNX", "CW_"))]
    assert added == [f"MNX{index} N_DYN VSS N_FOOT VSS sg13_lv_nmos w=1u l=130n ng=1 m=1" for index in range(3, 9)] + \
        ["CW_N_DYN N_DYN VSS 1e-16", "CW_Y Y VSS 5e-16"]
    assert lines[-1] == ".ENDS" and lines[0].startswith(".SUBCKT SDOM_OR2 A B CLK Y VDD VSS")


def test_the_report_checks_each_candidates_cdl_and_its_extracted_cells(tmp_path):
    cells = tmp_path / "mn4" / "cells"
    cells.mkdir(parents=True)
    text = candidates.sized_schematic((ROOT / "cells" / "SDOM_OR2.cdl").read_text(), candidates.CANDIDATES["mn4"])
    (cells / "SDOM_OR2.cdl").write_text(text)
    assert candidates.sized_counts(text) == candidates.CANDIDATES["mn4"]
    with pytest.raises(StudyError, match="no extracted netlist"):
        sizing.check_candidate(tmp_path, "mn4")
    run = tmp_path / "mn4" / "benches" / "spec" / "domino_delay" / "typ_1p20V_25C_temp_25.0"
    run.mkdir(parents=True)
    (run / "cells.spice").write_text((CASES / "extracted.spice").read_text())
    with pytest.raises(StudyError, match="is not the layout of"):
        sizing.check_candidate(tmp_path, "mn4")
    with pytest.raises(StudyError, match="not the fingers of footers"):
        shutil.copytree(tmp_path / "mn4", tmp_path / "footers")
        sizing.check_candidate(tmp_path, "footers")


def test_the_report_names_the_choice_and_what_each_rule_cost():
    typical = (sizing.FASTEST, "typ_1p20V_25C", 25.0)
    data = study(footers_mpo={typical: 137.0, "sdom_or2_noise.sdom_or2_immunity_100ps_v": 1.0},
                 footers={typical: 179.0})
    for runs in data.values():
        for figures in runs["benches"].values():
            figures.update({sizing.CLOCK: 6.982, "domino_cost.sdom_held_0_cycle_energy_fj": 14.4,
                            "domino_holding.lowest_dip_pct": 90.0,
                            "domino_delay.sdom_or2_clk_rise_to_y_fall_ps": 195.0})
        runs["load"] = {(corner, temp, 23.4): dict(figures) for (corner, temp, _), figures in runs["benches"].items()}
        runs["standin"] = runs["standin_wired"] = runs["benches"]
    liberty = sizing.liberty_capacitance(LIBERTY, "SDOM_OR2", "CLK")
    text, chosen = sizing.write(data, ROWS, [("sdom_or2_width_high_works", "sdom_or2_constraints")], liberty,
                                "commit abc1234", ["today", "mn4", "footers", "footers_mpo"])
    assert chosen == "footers"
    assert text.splitlines()[0] == (".. generated by make sizing-study (python3 -m warden.studies.sizing) "
                                    "at commit abc1234")
    assert "   * - 3, UNG and the 100 ps point within 10 % of today's\n     - footers_mpo\n     - footers\n" \
           "     - 179.0\n     - footers_mpo\n     - 137.0\n" in text
    assert "The study chooses footers, with 2 fingers on MN2 and MN4 and one finger on MPO, MN5 and MNO." in text
    assert "0.10 % below the Liberty's" in text
