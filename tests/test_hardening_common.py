import pytest

from warden.hardening import common


def deck(*lines):
    return "\n".join(["* divider", "V1 a 0 1.2", "R1 a b 1k", "R2 b 0 1k", ".control", "op", *lines, "quit 0",
                      ".endc", ".end"]) + "\n"


def test_printed_figures_are_read(tmp_path):
    found = common.run(tmp_path, "divider", deck('let half = v(b)', 'echo "half = $&half"'), ("half",))
    assert found == {"half": pytest.approx(0.6)}


@pytest.mark.parametrize("lines, message", [
    pytest.param(('echo "other = 1"',), "no half", id="missing"),
    pytest.param(('echo "half = 0.6"', 'echo "half = 0.6"'), "printed twice", id="twice"),
    pytest.param(('echo "half = nan-ish"',), "not a number", id="garbled"),
    pytest.param(("let broken = v(nowhere)",), "ngspice failed", id="error"),
])
def test_bad_output_fails(tmp_path, lines, message):
    with pytest.raises(common.StudyError, match=message):
        common.run(tmp_path, "divider", deck(*lines), ("half",))


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(common.StudyError, match="did not start"):
        common.run(tmp_path, "divider", deck(), ("half",))


def test_bisection_ends_within_its_resolution():
    for threshold in (3.1, 96.9):
        found = common.bisect(lambda value: value >= threshold, 0.0, 200.0, 12)
        assert threshold <= found <= threshold + 200.0 / 2 ** 12


def test_bisection_of_a_threshold_on_a_grid_point_returns_it():
    assert common.bisect(lambda value: value >= 50.0, 0.0, 200.0, 8) == 50.0
    assert common.bisect(lambda value: value > 50.0, 0.0, 200.0, 8) == 50.0 + 200.0 / 2 ** 8


@pytest.mark.parametrize("low, high, count, message", [
    pytest.param(60.0, 200.0, 12, "already flips", id="low-flips"),
    pytest.param(0.0, 40.0, 12, "does not flip", id="high-holds"),
    pytest.param(100.0, 0.0, 12, "no bracket", id="reversed"),
    pytest.param(0.0, 200.0, 0, "no bracket", id="no-steps"),
])
def test_bracket_that_does_not_hold_fails(low, high, count, message):
    with pytest.raises(common.StudyError, match=message):
        common.bisect(lambda value: value >= 50.0, low, high, count)


def test_setting_outside_signoff_fails(tmp_path):
    with pytest.raises(common.StudyError, match="SIGNOFF_CORNER"):
        common.setting({})
    header = tmp_path / "header.spice"
    environment = {"SIGNOFF_CORNER": "typ_1p20V_25C", "SIGNOFF_HEADER": str(header),
                   "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_DIR": str(tmp_path),
                   "SIGNOFF_VDD": "1.2"}
    with pytest.raises(common.StudyError):
        common.setting(environment)
    header.write_text(".temp 25\n")
    assert common.setting(environment).vdd == 1.2
    with pytest.raises(common.StudyError):
        common.setting(dict(environment, SIGNOFF_VDD="high"))
