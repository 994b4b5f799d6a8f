import os
import re
import shutil
from pathlib import Path

import pytest

from warden.hardening import noise
from warden.hardening.common import Setting, StudyError, run

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
VDD = 1.2


def sampled(function, count=101):
    levels = [index / (count - 1) for index in range(count)]
    return levels, [function(level) for level in levels]


def bend(slope):
    """Y at half the input up to 0.6 V, and at the given slope above."""
    return lambda level: 0.5 * level if level <= 0.6 else 0.3 + slope * (level - 0.6)


def write_sweep(path, levels, outputs):
    rows = [f"{index * 1e-9:.10e} {level:.10e} {output:.10e}"
            for index, (level, output) in enumerate(zip(levels, outputs))]
    path.write_text("\n".join([" time v(in) v(y)", *rows]) + "\n")
    return path


# gain

def test_square_law_reaches_unity_at_half_a_volt():
    # the gain of in**2 is 2 * in
    assert noise.unity_level(*sampled(lambda level: level ** 2)) == pytest.approx(0.5, abs=1e-9)


def test_gain_just_past_one_is_found_where_it_starts():
    # gain 0.5 up to the middle 0.595 V and 1.001 from 0.605 V
    expected = 0.595 + 0.01 * 0.5 / 0.501
    assert noise.unity_level(*sampled(bend(1.001))) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("function, match", [
    (bend(0.999), "does not reach 1"),
    (lambda level: 0.9 * level, "does not reach 1"),
    (lambda level: 2 * level, "first step"),
], ids=["just_short", "never", "from_the_start"])
def test_gain_that_does_not_rise_to_one_fails(function, match):
    with pytest.raises(StudyError, match=match):
        noise.unity_level(*sampled(function))


def test_sweep_read_from_file_gives_the_level(tmp_path):
    levels, outputs = sampled(lambda level: level ** 2)
    path = write_sweep(tmp_path / "sweep.txt", levels, outputs)
    assert noise.unity_level(*noise.read_sweep(path, len(levels))) == pytest.approx(0.5, abs=1e-9)


@pytest.mark.parametrize("text, match", [
    (None, "No such file"),
    ("", "no time"),
    (" time v(a) v(y)\n0 0 0\n", "no time"),
    (" time v(in) v(y)\n0 0 0\n1e-9 0.01\n", "unread line"),
    (" time v(in) v(y)\n0 0 0\n1e-9 0.01 volts\n", "unread line"),
    (" time v(in) v(y)\n0 0 0\n1e-9 0.01 0\n", "2 rows where ngspice sampled 3"),
], ids=["missing", "empty", "other_columns", "short_row", "word", "cut_short"])
def test_bad_sweep_output_fails(tmp_path, text, match):
    path = tmp_path / "sweep.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(StudyError, match=match):
        noise.read_sweep(path, 3)


def test_sweep_with_a_value_that_is_not_a_number_fails(tmp_path):
    levels, outputs = sampled(lambda level: level ** 2)
    outputs[40] = float("nan")
    path = write_sweep(tmp_path / "sweep.txt", levels, outputs)
    with pytest.raises(StudyError, match="not a number"):
        noise.unity_level(*noise.read_sweep(path, len(levels)))


# flip and ANTE

def test_flip_is_past_half_of_vdd():
    assert noise.flipped(0.6001, VDD)
    assert not noise.flipped(0.5999, VDD)


@pytest.mark.parametrize("order", [1, -1], ids=["short_first", "long_first"])
def test_ante_is_the_mean_of_amplitude_squared_times_width(order):
    # (1.5**2 * 0.1 + 0.8**2 * 0.4 + 0.6**2 * 2.0) / 3 = (0.225 + 0.256 + 0.72) / 3 V**2 ns
    curve = [(100, 1.5), (400, 0.8), (2000, 0.6)][::order]
    assert noise.ante(curve) == pytest.approx(1.201 / 3)


def test_ante_of_no_points_fails():
    with pytest.raises(StudyError):
        noise.ante([])


# command

@pytest.mark.parametrize("arguments", [[], ["NAND2"], ["DOM_OR2", "SDOM_OR2"], ["DOM_OR2", "--width", "50"],
                                       ["DOM_OR2", "--width"]], ids=["none", "other", "two", "width", "no-width"])
def test_wrong_usage_exits_2(arguments, capsys):
    assert noise.main(arguments) == 2
    assert "usage" in capsys.readouterr().err


def test_one_width_gives_its_point_and_no_ante(monkeypatch):
    monkeypatch.setattr(noise, "unity_noise_gain", lambda where, cell: 0.6)
    monkeypatch.setattr(noise, "thesis_peak", lambda where, cell: 0.05)
    monkeypatch.setattr(noise, "immunity", lambda where, cell, width: 1000 / width)
    one = noise.study("DOM_OR2", None, (100,))
    assert one == {"dom_or2_ung_v": 0.6, "dom_or2_pulse_30ps_peak_v": 0.05, "dom_or2_immunity_100ps_v": 10.0}
    every = noise.study("DOM_OR2", None)
    assert every["dom_or2_ante_v2ns"] == pytest.approx(noise.ante((width, 1000 / width) for width in noise.WIDTHS_PS))


def test_outside_signoff_exits_1(monkeypatch, capsys):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert noise.main(["DOM_OR2"]) == 1
    captured = capsys.readouterr()
    assert "SIGNOFF_CORNER is not set" in captured.err
    assert captured.out == ""


def test_the_sweep_holds_the_inputs_low_until_it_starts_recording(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt SDOM_OR2 A B CLK Y VDD VSS\n.ends SDOM_OR2\n")
    deck = noise.sweep_deck(Setting("typ_1p20V_25C", ".temp 25", netlist, tmp_path, VDD), "SDOM_OR2", "sweep")
    start = f"{noise.SWEEP_START_NS:g}n"
    assert f"VIN in 0 pwl(0n 0 {start} 0 " in deck
    assert re.search(rf"^tran \S+ \S+ {start} ", deck, re.MULTILINE)
    assert noise.SWEEP_START_NS >= noise.START_NS + 3


# second calculation

@pytest.fixture
def schematic(tmp_path, monkeypatch):
    """DOM_OR2's CDL with the kit's tt models, whose devices are subcircuits."""
    text = (ROOT / "cells" / "DOM_OR2.cdl").read_text()
    netlist = tmp_path / "DOM_OR2.spice"
    netlist.write_text(re.sub(r"^M", "XM", text, flags=re.MULTILINE))
    shutil.copy(PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", tmp_path / ".spiceinit")
    monkeypatch.setenv("PDK_ROOT", str(PDK_ROOT))
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    monkeypatch.setenv("OMP_NUM_THREADS", "1")
    header = "\n".join([".lib cornerMOSlv.lib mos_tt", ".temp 25", f".param vdd={VDD}"])
    return Setting("typ_1p20V_25C", header, netlist, tmp_path, VDD)


def test_swept_unity_gain_matches_the_dc_transfer_curve(schematic):
    swept = noise.unity_noise_gain(schematic, "DOM_OR2")
    # CLK high, N_DYN precharged and Y at 0, both inputs on one source
    deck = ["* DOM_OR2 transfer in evaluation", schematic.header, f'.include "{schematic.netlist}"',
            f"VDD vdd 0 {VDD}", f"VCLK clk 0 {VDD}", "VIN in 0 0", "X1 in in clk y vdd 0 DOM_OR2",
            f".nodeset v(x1.n_dyn)={VDD} v(y)=0", ".control", "set num_threads=1", f"dc VIN 0 {VDD} 1m",
            "let gain = deriv(v(y))", "meas dc level when gain=1 rise=1", "meas dc low find v(y) at=0",
            'echo "transfer_ung = $&level"', 'echo "transfer_y = $&low"', "quit 0", ".endc", ".end"]
    found = run(schematic.folder, "transfer", "\n".join(deck) + "\n", ("transfer_ung", "transfer_y"))
    assert abs(found["transfer_y"]) < 0.01 * VDD
    assert 0.3 * VDD < found["transfer_ung"] < 0.7 * VDD
    assert swept == pytest.approx(found["transfer_ung"], rel=0.03)
