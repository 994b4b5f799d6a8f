import re
import subprocess
from pathlib import Path

import pytest

from warden.char.parse import read_liberty

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "tests/cases/constraints/violations.v"
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C")
PERIOD = 10.0
SLEW = 0.0186
# every check is broken by this much, so each slack must come out at its negative
BROKEN_BY = 0.05
SLACK = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((VIOLATED|MET)\)", re.MULTILINE)
PULSE = re.compile(r"^Pin: (\S+)\n(?:.*\n)*?\s*(-?\d+\.\d+)\s+slack \((VIOLATED|MET)\)", re.MULTILINE)


def constraint(library, cell, pin, timing_type, edge):
    group = library.find("cell", cell).find("pin", pin)
    for timing in group.all("timing"):
        if timing.attributes.get("timing_type") == timing_type:
            return timing.find(f"{edge}_constraint").table().values[0][0]
    raise AssertionError(f"{cell}/{pin} has no {timing_type}")


def width(library, cell, edge):
    for timing in library.find("cell", cell).find("pin", "CLK").all("timing"):
        if timing.attributes.get("timing_type") == "min_pulse_width":
            return timing.find(f"{edge}_constraint").table().values[0][0]
    raise AssertionError(f"{cell} has no min_pulse_width")


def script(lib):
    library = read_liberty(lib)
    high = width(library, "SDOM_OR2", "rise") - BROKEN_BY
    low = width(library, "SDOM_OR2", "fall") - BROKEN_BY
    delays = {
        # a fall after CLK rises less the setup, a fall before CLK rises plus the hold
        "a_setup_rising": ("-max", PERIOD - constraint(library, "SDOM_OR2", "A", "setup_rising", "fall") + BROKEN_BY),
        "a_hold_rising": ("-min", constraint(library, "SDOM_OR2", "A", "hold_rising", "fall") - BROKEN_BY),
        "d_setup_rising": ("-max", PERIOD - constraint(library, "DOM_OR2", "A", "setup_rising", "fall") + BROKEN_BY),
        "d_hold_rising": ("-min", constraint(library, "DOM_OR2", "A", "hold_rising", "fall") - BROKEN_BY),
        # a rise after CLK falls less the setup, and next-cycle data before CLK falls plus the hold
        "a_setup_falling": ("-max", PERIOD / 2 - constraint(library, "SDOM_OR2", "A", "setup_falling", "rise")
                            + BROKEN_BY),
        "a_hold_falling": ("-clock_fall -min", constraint(library, "SDOM_OR2", "A", "hold_falling", "rise")
                           - BROKEN_BY),
    }
    lines = [
        f"read_liberty {lib}",
        f"read_verilog {NETLIST}",
        "link_design violations",
        f"create_clock -name clk -period {PERIOD} -waveform {{0 {PERIOD / 2}}} [get_ports clk]",
        f"create_clock -name high -period {PERIOD} -waveform {{0 {high:.6f}}} [get_ports clk_high]",
        f"create_clock -name low -period {PERIOD} -waveform {{0 {PERIOD - low:.6f}}} [get_ports clk_low]",
        f"set_input_transition {SLEW} [all_inputs]",
        f"set_clock_transition {SLEW} [all_clocks]",
    ]
    for port, (flags, delay) in delays.items():
        lines.append(f"set_input_delay -clock clk {flags} {delay:.6f} [get_ports {port}]")
    reports = {
        "SDOM_OR2 setup_rising": "-fall_to [get_pins setup_rising/A] -path_delay max",
        "SDOM_OR2 hold_rising": "-fall_to [get_pins hold_rising/A] -path_delay min",
        "SDOM_OR2 setup_falling": "-rise_to [get_pins setup_falling/A] -path_delay max",
        "SDOM_OR2 hold_falling": "-rise_to [get_pins hold_falling/A] -path_delay min",
        "DOM_OR2 setup_rising": "-fall_to [get_pins dom_setup_rising/A] -path_delay max",
        "DOM_OR2 hold_rising": "-fall_to [get_pins dom_hold_rising/A] -path_delay min",
    }
    for name, selection in reports.items():
        lines.append(f'puts "== {name}"')
        lines.append(f"report_checks {selection} -digits 4")
    lines.append('puts "== min_pulse_width"')
    lines.append("report_check_types -min_pulse_width -violators -verbose -digits 4")
    return "\n".join(lines) + "\n", list(reports)


def slacks(report, names):
    """The slack of each named section of an OpenSTA report, and each pulse-width check by its pin."""
    sections = re.split(r"^== (.*)$", report, flags=re.MULTILINE)
    found = {}
    for name, body in zip(sections[1::2], sections[2::2]):
        if name == "min_pulse_width":
            for pin, value, _ in PULSE.findall(body):
                found[pin] = float(value)
            continue
        values = SLACK.findall(body)
        if len(values) != 1:
            raise ValueError(f"section {name} holds {len(values)} slacks")
        found[name] = float(values[0][0])
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"no slack for {', '.join(missing)}")
    return found


@pytest.mark.parametrize("corner", CORNERS)
def test_each_constraint_kind_shows_its_violation(tmp_path, corner):
    lib = ROOT / f"lib/warden_sg13g2_{corner}.lib"
    text, names = script(lib)
    (tmp_path / "violations.tcl").write_text(text)
    done = subprocess.run(["sta", "-no_splash", "-exit", "violations.tcl"], cwd=tmp_path, capture_output=True,
                          text=True, timeout=120)
    report = done.stdout + done.stderr
    (tmp_path / "violations.log").write_text(report)
    assert done.returncode == 0, report
    found = slacks(report, names)
    for name in names:
        assert found[name] == pytest.approx(-BROKEN_BY, abs=0.001), f"{name}: {found[name]}"
    pulses = {"SDOM_OR2 high": "width_high/CLK", "SDOM_OR2 low": "width_low/CLK"}
    for name, pin in pulses.items():
        assert pin in found, f"{name}: no pulse-width check on {pin}"
        assert found[pin] == pytest.approx(-BROKEN_BY, abs=0.001), f"{name}: {found[pin]}"
    # OpenSTA checks pulse widths on sequential cells only, so the combinational DOM_OR2's CLK gets none;
    # signoff/pending holds the tool row, and this fails once OpenSTA does check them
    assert "dom_width_high/CLK" not in found and "dom_width_low/CLK" not in found


def test_slacks_refuse_a_garbled_report():
    with pytest.raises(ValueError, match="no slack"):
        slacks("Error: no such pin\n", ["SDOM_OR2 setup_rising"])
    with pytest.raises(ValueError, match="holds 0 slacks"):
        slacks("== SDOM_OR2 setup_rising\n  slack (VIOLATED)\n", ["SDOM_OR2 setup_rising"])


def test_slacks_read_a_met_and_a_violated_check():
    report = ("== a\n   0.0100   slack (MET)\n== b\n  -0.0200   slack (VIOLATED)\n"
              "== min_pulse_width\nPin: x/CLK\nCheck: sequential_clock_pulse_width\n  -0.01   slack (VIOLATED)\n")
    assert slacks(report, ["a", "b"]) == {"a": 0.01, "b": -0.02, "x/CLK": -0.01}
