import os
import shutil
import subprocess
from pathlib import Path

import pytest

from warden.hardening import charge, common

VDD = 1.2
PORTS = ("A", "B", "CLK", "Y", "VDD", "VSS")
STRIKES = {strike.name: strike for strike in charge.STRIKES["SDOM_OR2"]}
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def answer(monkeypatch, output):
    """Every ngspice run prints the given output."""
    def ngspice(command, cwd, capture_output, text):
        return subprocess.CompletedProcess(command, 0, output, "")
    monkeypatch.setattr(common.subprocess, "run", ngspice)


def environment(folder, netlist="cells.spice", header=".temp 25\n"):
    return common.Setting("typ_1p20V_25C", header, Path(netlist), folder, VDD)


def levels(start, highest, lowest):
    return f"start = {start}\nhighest = {highest}\nlowest = {lowest}\n"


@pytest.mark.parametrize("strike, output, flips", [
    ("y0_evaluation", levels(0.2, 50.1, -3.0), True),
    ("y0_evaluation", levels(0.2, 49.9, -3.0), False),
    ("y1_parked", levels(99.8, 103.0, 49.9), True),
    ("y1_parked", levels(99.8, 103.0, 50.1), False),
])
def test_trial_just_past_and_just_inside_half_of_vdd(tmp_path, monkeypatch, strike, output, flips):
    answer(monkeypatch, output)
    assert charge.trial(environment(tmp_path), "SDOM_OR2", PORTS, STRIKES[strike], 10.0, "trial") is flips


@pytest.mark.parametrize("output, message", [
    ("", "no start, highest, lowest"),
    ("start = 0.1\nhighest = 12.0\n", "no lowest"),
    (levels(0.1, "12.0e", -1.0), "not a number"),
    (levels(0.1, 12.0, -1.0) + levels(0.1, 12.0, -1.0), "printed twice"),
    ("Error: measure  y_highest  (MAX) : out of interval\n" + levels(0.1, 12.0, -1.0), "ngspice failed"),
    (levels(45.0, 47.0, 44.0), "not held at 0"),
])
def test_missing_garbled_or_unsettled_output_fails(tmp_path, monkeypatch, output, message):
    answer(monkeypatch, output)
    with pytest.raises(common.StudyError, match=message):
        charge.trial(environment(tmp_path), "SDOM_OR2", PORTS, STRIKES["y0_precharge"], 10.0, "trial")


@pytest.mark.parametrize("highest, message", [(20.0, "high end 200 does not flip"), (80.0, "low end 0 already flips")])
def test_bracket_that_does_not_hold_fails_and_names_the_node(tmp_path, monkeypatch, highest, message):
    answer(monkeypatch, levels(0.1, highest, -1.0))
    with pytest.raises(common.StudyError, match=f"SDOM_OR2 n_foot_evaluation: the {message}"):
        charge.critical(environment(tmp_path), "SDOM_OR2", PORTS, STRIKES["n_foot_evaluation"])


@pytest.mark.parametrize("strike, rail", [("y0_evaluation", "VSS"), ("y1_evaluation", "VDD")])
def test_plain_capacitor_flips_at_half_its_charge_at_vdd(tmp_path, strike, rail):
    # the resistor only gives Y its level for the operating point
    netlist = tmp_path / "plain.spice"
    netlist.write_text(f".subckt PLAIN A B CLK Y VDD VSS\nC1 Y VSS 20f\nR1 Y {rail} 1T\n.ends\n")
    value = charge.critical(environment(tmp_path, netlist), "PLAIN", PORTS, STRIKES[strike])
    assert value == pytest.approx(20 * VDD / 2, rel=0.02)


def test_kit_gate_flips_at_the_charge_a_slow_ramp_takes_to_half_of_vdd(tmp_path, monkeypatch):
    # the gate of a kit NMOS whose channel sits on VSS: a real capacitance and no restoring current
    shutil.copy(PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", tmp_path / ".spiceinit")
    monkeypatch.setenv("PDK_ROOT", str(PDK_ROOT))
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    header = ".lib cornerMOSlv.lib mos_tt\n.temp 25\n"
    netlist = tmp_path / "gate.spice"
    netlist.write_text(".subckt GATE A B CLK Y VDD VSS\nXC VSS Y VSS VSS sg13_lv_nmos w=10u l=1u\n"
                       "R1 Y VSS 1T\n.ends\n")
    ramp = [header, f'.include "{netlist}"', "X1 0 0 0 y 0 0 GATE", f"VY y 0 pwl(0 0 10n {VDD / 2:g})",
            ".control", "tran 10p 10n", "meas tran drawn integ i(vy) from=0 to=10n", "let taken = -1e15 * drawn",
            'echo "taken = $&taken"', "quit 0", ".endc", ".end"]
    taken = common.run(tmp_path, "ramp", "\n".join(ramp) + "\n", ("taken",))["taken"]
    value = charge.critical(environment(tmp_path, netlist, header), "GATE", PORTS, STRIKES["y0_evaluation"])
    assert value == pytest.approx(taken, rel=0.02)


@pytest.mark.parametrize("arguments", [[], ["NAND2"], ["DOM_OR2", "SDOM_OR2"]])
def test_wrong_usage_exits_two(arguments, capsys):
    assert charge.main(arguments) == 2
    assert "usage" in capsys.readouterr().err


def test_bench_without_its_environment_exits_one(monkeypatch, capsys):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert charge.main(["DOM_OR2"]) == 1
    assert "is not set" in capsys.readouterr().err


def test_figures_print_as_name_and_number(monkeypatch, capsys):
    monkeypatch.setattr(charge, "setting", lambda: None)
    monkeypatch.setattr(charge, "study", lambda environment, cell: {"dom_or2_qcrit_n_dyn_evaluation_fc": 13.96484375})
    assert charge.main(["DOM_OR2"]) == 0
    assert capsys.readouterr().out == "dom_or2_qcrit_n_dyn_evaluation_fc = 13.96\n"
