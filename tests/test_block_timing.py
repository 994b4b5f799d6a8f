import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

import spef_cases
from warden import timing
from warden.char.parse import read_liberty

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/block_timing"
BLOCK = ROOT / "block/designs/src/warden_central/warden_central.v"
BLOCK_SDC = ROOT / "block/designs/warden_sg13g2/warden_central/constraint.sdc"
TYP = "typ_1p20V_25C"
LIBERTY = {corner: ROOT / f"lib/warden_sg13g2_{corner}.lib" for corner in timing.CORNERS}
PERIOD = 10.0
# the first index of the constraint tables, so a limit at this slew is a table entry
SLEW = 0.0186
# each constructed check misses or meets its limit by this much
MARGIN = 0.001
# what the 1 ohm, 0.1 fF wires of the cases' parasitics and float rounding move a slack by
CLOSE = 1e-4


SPEF = None


# the cases' parasitics, written once for the module by tests/spef_cases.py
@pytest.fixture(scope="module", autouse=True)
def parasitics(tmp_path_factory):
    global SPEF
    SPEF = spef_cases.write(tmp_path_factory.mktemp("parasitics"))


def block_spef():
    return SPEF / "warden_central.spef"


@pytest.fixture(scope="module")
def library():
    return read_liberty(LIBERTY[TYP])


def limit(library, cell, pin, timing_type, edge):
    return timing.constraint(library, cell, pin, timing_type, edge).table().values[0][0]


def corner_flags(liberty=None):
    liberty = liberty or LIBERTY
    return [flag for corner, path in liberty.items() for flag in ("--corner", f"{corner}={path}")]


def judge_typ(folder, netlist, top, sdc, spef, library):
    text = timing.run_corner(TYP, LIBERTY[TYP], netlist, top, sdc, spef, folder)
    return timing.judge(timing.parse(text, TYP), library)


def slack(rows, kind, where):
    found = [row.slack for row in rows if row.kind == kind and row.where == where]
    assert len(found) == 1, f"{len(found)} rows {kind} at {where}"
    return found[0]


def failed_at(failures, kind, where):
    return [failure for failure in failures if f"{kind} at {where}:" in failure]


# constructed cases, timed by OpenSTA at the typical corner

def edges_sdc(path, a_max=8.0, a_min=6.0, b_fall_max=7.0, b_rise_min=1.0):
    path.write_text("\n".join([
        f"create_clock -name clk -period {PERIOD} -waveform {{0 {PERIOD / 2}}} [get_ports clk]",
        f"set_clock_transition {SLEW} [get_clocks clk]",
        f"set_input_transition {SLEW} [all_inputs]",
        f"set_input_delay -clock clk -max {a_max:.6f} [get_ports a]",
        f"set_input_delay -clock clk -min {a_min:.6f} [get_ports a]",
        # b falls in precharge and rises after clk falls, for the hold_falling of SDOM_OR2
        f"set_input_delay -clock clk -fall -max {b_fall_max:.6f} [get_ports b]",
        "set_input_delay -clock clk -fall -min 6.0 [get_ports b]",
        "set_input_delay -clock clk -clock_fall -rise -max 1.0 -add_delay [get_ports b]",
        f"set_input_delay -clock clk -clock_fall -rise -min {b_rise_min:.6f} -add_delay [get_ports b]",
    ]) + "\n")
    return path


def judge_edges(folder, library, **delays):
    folder.mkdir()
    return judge_typ(folder, CASES / "edges.v", "edges", edges_sdc(folder / "edges.sdc", **delays),
                     SPEF / "edges.spef", library)


def test_setup_of_a_dom_input_fails_just_past_its_limit(tmp_path, library):
    setup = limit(library, "DOM_OR2", "A", "setup_rising", "fall")
    kind = "setup clock rise data fall"
    rows, failures = judge_edges(tmp_path / "late", library, a_max=PERIOD - setup + MARGIN)
    assert slack(rows, kind, "u_dom/A") == pytest.approx(-MARGIN, abs=CLOSE)
    assert failed_at(failures, kind, "u_dom/A")
    rows, failures = judge_edges(tmp_path / "in_time", library, a_max=PERIOD - setup - MARGIN)
    assert slack(rows, kind, "u_dom/A") == pytest.approx(MARGIN, abs=CLOSE)
    assert failures == []


def test_hold_of_an_sdom_input_fails_just_past_its_limit(tmp_path, library):
    hold = limit(library, "SDOM_OR2", "B", "hold_falling", "rise")
    kind = "hold clock fall data rise"
    rows, failures = judge_edges(tmp_path / "early", library, b_rise_min=hold - MARGIN)
    assert slack(rows, kind, "u_sdom/B") == pytest.approx(-MARGIN, abs=CLOSE)
    assert len(failures) == 1 and failed_at(failures, kind, "u_sdom/B")
    rows, failures = judge_edges(tmp_path / "held", library, b_rise_min=hold + MARGIN)
    assert slack(rows, kind, "u_sdom/B") == pytest.approx(MARGIN, abs=CLOSE)
    assert failures == []


def test_a_late_fall_into_an_sdom_input_fails_the_latch_check_and_the_domino_rule(tmp_path, library):
    # OpenSTA times the setup_rising of the latch form as a latch setup that reads 0 while it borrows
    setup = limit(library, "SDOM_OR2", "B", "setup_rising", "fall")
    kind = "latch_setup clock fall data fall"
    rows, failures = judge_edges(tmp_path / "late", library, b_fall_max=PERIOD - setup + MARGIN)
    assert slack(rows, kind, "u_sdom/B") == pytest.approx(-MARGIN, abs=CLOSE)
    assert slack(rows, "domino rule", "u_sdom/B") == pytest.approx(-MARGIN, abs=CLOSE)
    assert len(failures) == 2
    rows, failures = judge_edges(tmp_path / "in_time", library, b_fall_max=PERIOD - setup - MARGIN)
    assert slack(rows, kind, "u_sdom/B") == pytest.approx(0.0, abs=CLOSE)
    assert slack(rows, "domino rule", "u_sdom/B") == pytest.approx(MARGIN, abs=CLOSE)
    assert failures == []


def test_a_fall_just_inside_evaluation_breaks_the_domino_rule(tmp_path, library):
    # OpenSTA's setup and hold both pass this fall, which comes just before clk falls
    rows, failures = judge_edges(tmp_path / "inside", library, a_min=PERIOD / 2 - MARGIN)
    assert slack(rows, "domino rule", "u_dom/A") == pytest.approx(-MARGIN, abs=CLOSE)
    assert len(failures) == 1 and failed_at(failures, "domino rule", "u_dom/A")
    rows, failures = judge_edges(tmp_path / "outside", library, a_min=PERIOD / 2 + MARGIN)
    assert slack(rows, "domino rule", "u_dom/A") == pytest.approx(MARGIN, abs=CLOSE)
    assert failures == []


def test_tied_inputs_are_constant_and_an_input_without_arrival_fails(tmp_path, library):
    rows, failures = judge_edges(tmp_path / "tied", library)
    constants = {row.where: row.detail for row in rows if row.kind == "domino rule" and row.slack is None}
    assert constants == {"u_dom/B": "constant, driven by TIELO", "u_sdom/A": "constant, driven by TIELO"}
    with pytest.raises(timing.TimingError, match="u_sdom/B .*falls on a path no clock launches"):
        judge_typ(tmp_path, CASES / "edges.v", "edges", CASES / "unconstrained.sdc", SPEF / "edges.spef",
                  library)


def widths_sdc(path, library, margin):
    lines = []
    for cell, tag in (("DOM_OR2", "dom"), ("SDOM_OR2", "sdom")):
        high = limit(library, cell, "CLK", "min_pulse_width", "rise") + margin
        low = limit(library, cell, "CLK", "min_pulse_width", "fall") + margin
        lines.append(f"create_clock -name {tag}_high -period {PERIOD} -waveform {{0 {high:.6f}}} "
                     f"[get_ports clk_{tag}_high]")
        lines.append(f"create_clock -name {tag}_low -period {PERIOD} -waveform {{0 {PERIOD - low:.6f}}} "
                     f"[get_ports clk_{tag}_low]")
    lines.append(f"set_clock_transition {SLEW} [all_clocks]")
    # propagated clocks take their slew at the port from the input transition
    lines.append(f"set_input_transition {SLEW} [all_inputs]")
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("margin", (-MARGIN, MARGIN))
def test_pulse_widths_fail_just_below_their_limits(tmp_path, library, margin):
    sdc = widths_sdc(tmp_path / "widths.sdc", library, margin)
    rows, failures = judge_typ(tmp_path, CASES / "widths.v", "widths", sdc, SPEF / "widths.spef", library)
    for kind, where in (("min_pulse_width high", "u_sdom_high/CLK"), ("min_pulse_width low", "u_sdom_low/CLK"),
                        ("min_pulse_width high (computed)", "u_dom_high/CLK"),
                        ("min_pulse_width low (computed)", "u_dom_low/CLK"),
                        ("min_pulse_width high (computed)", "u_sdom_high/CLK"),
                        ("min_pulse_width low (computed)", "u_sdom_low/CLK")):
        assert slack(rows, kind, where) == pytest.approx(margin, abs=CLOSE), f"{kind} at {where}"
        assert bool(failed_at(failures, kind, where)) == (margin < 0)
    if margin > 0:
        assert failures == []
    # OpenSTA checks pulse widths on sequential cells only, so DOM_OR2's come from warden.timing alone
    assert not [row for row in rows if row.kind.startswith("min_pulse_width") and "computed" not in row.kind
                and row.where.startswith("u_dom")]


def test_computed_widths_match_openstas_on_the_sdom_cell(tmp_path, library):
    # clk high for 3 ns of 8, so a swapped edge would be 2 ns off
    text = timing.run_corner(TYP, LIBERTY[TYP], BLOCK, "warden_central", CASES / "asymmetric.sdc", block_spef(),
                             tmp_path)
    parsed = timing.parse(text, TYP)
    openstas = {(width.pin, width.level): width.actual for width in parsed.widths}
    assert set(openstas) == {("u_or_abcd/CLK", "high"), ("u_or_abcd/CLK", "low")}
    _, computed = timing.computed_widths(TYP, parsed, library)
    for level, nominal in (("high", 5.0), ("low", 3.0)):
        actual = openstas[("u_or_abcd/CLK", level)]
        assert actual == pytest.approx(nominal, abs=0.05)
        assert computed[("u_or_abcd/CLK", level)] == pytest.approx(actual, abs=0.001)
        # the DOM_OR2 on the same net sees the same clock arrivals
        assert computed[("u_or_ab/CLK", level)] == pytest.approx(actual, abs=0.001)
    assert timing.judge(parsed, library)[1] == []


# the judge on crafted report text: one DOM_OR2 and one SDOM_OR2 on clk, clk high from 0 to HIGH

CRAFTED_PERIOD = 8.0


def pulse_block(pin, level, opened, closed, required, slack):
    rule = "-" * 71
    return [f"Pin: {pin}", "Check: sequential_clock_pulse_width", "",
            "         Delay           Time   Description", rule,
            f"   0.000000000 {opened:14.9f}   clock clk (rise edge)",
            f"   0.000000000 {opened:14.9f}   clock network delay (propagated)",
            f"   0.000000000 {opened:14.9f}   {pin}",
            f"               {opened:14.9f}   open edge arrival time", "",
            f"   0.000000000 {closed:14.9f}   clock clk (fall edge)",
            f"   0.000000000 {closed:14.9f}   clock network delay (propagated)",
            f"   0.000000000 {closed:14.9f}   {pin}",
            f"   0.000000000 {closed:14.9f}   clock reconvergence pessimism",
            f"               {closed:14.9f}   close edge arrival time", rule,
            f"               {required:14.9f}   required pulse width ({level})",
            f"               {closed - opened:14.9f}   actual pulse width", rule,
            f"               {slack}   slack (MET)", ""]


def crafted(high=4.0, setups=("1.000000000",), holds=("1.000000000",), sdom_slack="1.000000000", falls=None,
            rises=None, sdom_width=None):
    """A report of block/timing.tcl's form; falls and rises are (min or max, arrival) lines."""
    falls = falls if falls is not None else (("min", high + 1.0), ("max", high + 2.0))
    rises = rises if rises is not None else (("min", 0.0), ("max", 0.0))
    sdom_width = high if sdom_width is None else sdom_width
    lines = [f"warden_timing begin {TYP}",
             f"clock clk period {CRAFTED_PERIOD:.9f} rise 0.000000000 fall {high:.9f}", "section checks"]
    lines += [f"check setup max u_dom/A data fall clock rise start {start} slack {value}"
              for start, value in zip("abcd", setups)]
    lines += [f"check hold min u_dom/A data fall clock rise start {start} slack {value}"
              for start, value in zip("abcd", holds)]
    lines += ["end checks", "section pulse_widths"]
    lines += pulse_block("u_sdom/CLK", "high", 0.0, sdom_width, 1.5, sdom_slack)
    lines += pulse_block("u_sdom/CLK", "low", high, CRAFTED_PERIOD, 0.5, "1.000000000")
    lines += ["end pulse_widths", "section domino_clocks"]
    for pin, cell in (("u_dom/CLK", "DOM_OR2"), ("u_sdom/CLK", "SDOM_OR2")):
        lines.append(f"clocks {pin} {cell} 1 clk")
        lines += [f"arrival {pin} rise {min_max} source rise at {value:.9f} clocked slew {SLEW}"
                  for min_max, value in rises]
        lines += [f"arrival {pin} fall {min_max} source fall at {high:.9f} clocked slew {SLEW}"
                  for min_max in ("min", "max")]
    lines += ["end domino_clocks", "section domino_inputs",
              f"input u_dom/A DOM_OR2 driver port slew {SLEW} {SLEW}"]
    lines += [f"fall u_dom/A {min_max} {value:.9f} clocked" for min_max, value in falls]
    lines += [f"input {pin} {cell} driver TIELO slew 0.000000 0.000000"
              for pin, cell in (("u_dom/B", "DOM_OR2"), ("u_sdom/A", "SDOM_OR2"), ("u_sdom/B", "SDOM_OR2"))]
    lines += ["end domino_inputs", "section parasitics", "Found 0 unannotated drivers.",
              "Found 0 partially unannotated drivers.", "end parasitics", f"warden_timing end {TYP}"]
    return "\n".join(lines) + "\n"


def judge_text(text, library):
    return timing.judge(timing.parse(text, TYP), library)


def test_crafted_report_passes(library):
    rows, failures = judge_text(crafted(), library)
    assert failures == []
    assert slack(rows, "setup clock rise data fall", "u_dom/A") == 1.0


@pytest.mark.parametrize("kind, field", (("setup clock rise data fall", "setups"),
                                         ("hold clock rise data fall", "holds")))
def test_a_check_at_zero_passes_and_just_below_fails(library, kind, field):
    assert judge_text(crafted(**{field: ("0.000000000",)}), library)[1] == []
    failures = judge_text(crafted(**{field: ("-0.000001000",)}), library)[1]
    assert failures == [f"{TYP}: {kind} at u_dom/A: slack -0.000001"]


def test_openstas_pulse_width_at_zero_passes_and_just_below_fails(library):
    assert judge_text(crafted(sdom_slack="0.000000000"), library)[1] == []
    failures = judge_text(crafted(sdom_slack="-0.000001000"), library)[1]
    assert failures == [f"{TYP}: min_pulse_width high at u_sdom/CLK: slack -0.000001"]


def test_computed_pulse_width_at_zero_passes_and_just_below_fails(library):
    high = limit(library, "DOM_OR2", "CLK", "min_pulse_width", "rise")
    rows, failures = judge_text(crafted(high=high), library)
    assert slack(rows, "min_pulse_width high (computed)", "u_dom/CLK") == 0.0
    assert failures == []
    failures = judge_text(crafted(high=high - 1e-6), library)[1]
    assert failures == [f"{TYP}: min_pulse_width high (computed) at u_dom/CLK: slack -0.000001"]


def test_domino_window_edges_pass_and_a_femtosecond_past_fails(library):
    setup = limit(library, "DOM_OR2", "A", "setup_rising", "fall")
    last = CRAFTED_PERIOD - setup
    rows, failures = judge_text(crafted(falls=(("min", 4.0), ("max", last))), library)
    assert slack(rows, "domino rule", "u_dom/A") == 0.0
    assert failures == []
    for falls in ((("min", 4.0 - 1e-6), ("max", 5.0)), (("min", 4.0), ("max", last + 1e-6))):
        failures = judge_text(crafted(falls=falls), library)[1]
        assert failures == [f"{TYP}: domino rule at u_dom/A: slack -0.000001"]


@pytest.mark.parametrize("order", (1, -1))
def test_the_worst_of_two_unequal_figures_is_taken_in_either_order(library, order):
    text = crafted(setups=("0.500000000", "0.250000000")[::order],
                   falls=(("min", 5.2), ("min", 5.1), ("max", 6.0), ("max", 6.5))[::order],
                   rises=(("min", 0.0), ("max", 0.0), ("max", 0.1))[::order], sdom_width=3.9)
    rows, failures = judge_text(text, library)
    setups = [row for row in rows if row.kind == "setup clock rise data fall"]
    assert [(row.slack, row.detail) for row in setups] == [(0.25, "from b" if order == 1 else "from a")]
    rule = next(row for row in rows if row.kind == "domino rule" and row.where == "u_dom/A")
    assert "falls 5.100000 to 6.500000" in rule.detail
    width = next(row for row in rows if row.kind == "min_pulse_width high (computed)" and row.where == "u_dom/CLK")
    assert "width 3.900000" in width.detail
    assert failures == []
    pair = [timing.Row("k", "x", 0.3), timing.Row("k", "y", 0.1)][::order]
    assert [row.where for row in timing.worst_rows(pair)] == ["y"]


def test_an_input_without_arrival_fails_unless_a_tie_cell_drives_it(library):
    with pytest.raises(timing.TimingError, match="u_dom/A .*has no falling arrival"):
        judge_text(crafted(falls=()), library)


def test_a_capped_path_count_fails(library):
    text = crafted().replace("end checks", "path_cap_reached u_dom/A max\nend checks")
    assert judge_text(text, library)[1] == [
        f"{TYP}: u_dom/A reached the cap of max paths, so a check kind may be missing"]


def test_a_computed_width_unlike_openstas_fails(library):
    failures = judge_text(crafted(sdom_width=4.002), library)[1]
    assert failures == [f"{TYP}: the computed high width at u_sdom/CLK is 4.000000, OpenSTA's 4.002000"]


# the block at the three corners, and inputs that are missing or garbled

@pytest.fixture(scope="module")
def block_run(tmp_path_factory):
    runs = tmp_path_factory.mktemp("block")
    done = subprocess.run([sys.executable, "-m", "warden.timing", "--netlist", str(BLOCK), "--top", "warden_central",
                           "--sdc", str(BLOCK_SDC), "--spef", str(block_spef()), *corner_flags(), "--runs", str(runs),
                           "--report", str(runs / "report.txt")],
                          cwd=ROOT, capture_output=True, text=True, timeout=300)
    return done, runs


def test_block_passes_at_three_corners(block_run):
    done, runs = block_run
    assert done.returncode == 0, done.stdout + done.stderr
    report = (runs / "report.txt").read_text()
    assert report.endswith("verdict: pass, 0 failures\n")
    for corner in timing.CORNERS:
        assert f"corner {corner}" in report
    for kind in ("setup clock rise data fall", "hold clock rise data fall", "hold clock fall data rise",
                 "latch_setup clock rise data rise", "min_pulse_width high", "min_pulse_width low (computed)"):
        assert re.search(rf"^    {re.escape(kind)} +\d+\.\d+ ", report, re.MULTILINE), kind
    assert "u_ready/A                constant, driven by TIEHI" in report


def sta_log(block_run):
    return (block_run[1] / TYP / "sta.log").read_text()


@pytest.mark.parametrize("garble, message", (
    (lambda text: text.replace("end checks", "check setup max u_or_ab/A data fall clock rise start a "
                                             "slack 1.0e-3\nend checks"), "unparsed line in section checks"),
    (lambda text: text.rsplit("\n", 2)[0] + "\n", "truncated"),
    (lambda text: re.sub(r"section domino_inputs\n.*?end domino_inputs\n", "", text, flags=re.DOTALL),
     "no section domino_inputs"),
    (lambda text: re.sub(r"^.*actual pulse width\n", "", text, count=1, flags=re.MULTILINE), "has no actual"),
    (lambda text: text.replace("end checks\n", "end checks\nWarning 1554: a warning nobody expects\n"),
     "unparsed line"),
    (lambda text: text.replace("section checks\n", "section checks\nwarden_timing error: no design\n"),
     "no design"),
))
def test_a_garbled_report_fails(block_run, library, garble, message):
    text = sta_log(block_run)
    timing.judge(timing.parse(text, TYP), library)
    with pytest.raises(timing.TimingError, match=message):
        timing.judge(timing.parse(garble(text), TYP), library)


def run_cli(tmp_path, *arguments):
    report = tmp_path / "report.txt"
    code = timing.main(["--netlist", str(BLOCK), "--top", "warden_central", "--sdc", str(BLOCK_SDC),
                        "--runs", str(tmp_path / "runs"), "--report", str(report), *arguments])
    return code, report.read_text()


def test_a_negative_slack_fails_the_run(tmp_path, capsys):
    # the data fall 0.5 ns into evaluation, past the setup of DOM_OR2 and the domino rule at every corner
    late = tmp_path / "late.sdc"
    late.write_text(BLOCK_SDC.read_text().replace("-max 2.0", "-max 4.5"))
    code = timing.main(["--netlist", str(BLOCK), "--top", "warden_central", "--sdc", str(late), "--spef",
                        str(block_spef()), *corner_flags(), "--runs", str(tmp_path / "runs"), "--report",
                        str(tmp_path / "report.txt")])
    assert code == 1
    report = (tmp_path / "report.txt").read_text()
    for corner in timing.CORNERS:
        assert f"failure: {corner}: setup clock rise data fall at u_or_ab/A: slack -" in report
        assert f"failure: {corner}: domino rule at u_or_ab/A: slack -" in report
    assert re.search(r"^verdict: fail, \d+ failures$", report, re.MULTILINE)


def test_a_truncated_opensta_output_fails_the_run(tmp_path, block_run, capsys):
    # a stand-in for sta that prints the first half of a real report
    log = block_run[1] / TYP / "sta.log"
    half = len(log.read_text().splitlines()) // 2
    program = tmp_path / "sta"
    program.write_text(f"#!/bin/sh\nhead -n {half} {log}\n")
    program.chmod(0o755)
    code, report = run_cli(tmp_path, "--spef", str(block_spef()), "--sta", str(program), *corner_flags())
    assert code == 2
    assert "truncated" in capsys.readouterr().err
    assert report.endswith("verdict: error\n")


@pytest.mark.parametrize("liberty, message", (
    ({corner: path for corner, path in LIBERTY.items() if corner != "fast_1p32V_m40C"},
     "no --corner for fast_1p32V_m40C"),
    ({**LIBERTY, "slow_1p08V_125C": ROOT / "lib/no_such.lib"}, "no slow_1p08V_125C Liberty file"),
    ({**LIBERTY, "fast_1p32V_m40C": LIBERTY["slow_1p08V_125C"]},
     "the Liberty given for fast_1p32V_m40C is library warden_sg13g2_slow_1p08V_125C"),
))
def test_a_missing_or_mismatched_corner_fails(tmp_path, capsys, liberty, message):
    code, report = run_cli(tmp_path, "--spef", str(block_spef()), *corner_flags(liberty))
    assert code == 2
    assert message in capsys.readouterr().err
    assert report.endswith("verdict: error\n")


def test_the_timed_corners_are_those_of_the_specification():
    limits = tomllib.loads((ROOT / "signoff/warden.limits.toml").read_text())
    assert sorted(timing.CORNERS) == sorted(entry["name"] for entry in limits["corner"])


def test_missing_parasitics_fail(tmp_path, capsys, library):
    code, _ = run_cli(tmp_path, "--spef", str(tmp_path / "6_final.spef"), *corner_flags())
    assert code == 2
    assert "no SPEF file" in capsys.readouterr().err
    # the script refuses it too, if it is run on its own
    with pytest.raises(timing.TimingError, match="cannot read WARDEN_SPEF"):
        timing.run_corner(TYP, LIBERTY[TYP], BLOCK, "warden_central", BLOCK_SDC, tmp_path / "6_final.spef",
                          tmp_path / "alone")
    # and a SPEF that leaves a net out fails the judgement
    partial = tmp_path / "partial.spef"
    block = (block_spef()).read_text()
    partial.write_text(re.sub(r"\*D_NET or_cd .*?\*END\n", "", block, flags=re.DOTALL))
    rows, failures = judge_typ(tmp_path / "partial", BLOCK, "warden_central", BLOCK_SDC, partial, library)
    assert failures == [f"{TYP}: 1 drivers without parasitics: u_or_cd/Y"]
