import pytest

from warden.char import measure, run
from warden.char.__main__ import worst

VDD = 1.2
NS = 1e-9


def write(tmp_path, text):
    path = tmp_path / "waves.txt"
    path.write_text(text)
    return path


def test_read_waves_good_file(tmp_path):
    path = write(tmp_path, " time  v(out_0)  i(VDD0)\n 0  0  0\n\n 1e-9  0.6  -2e-6\n 2e-9  1.2  -1e-6\n")
    waves = measure.read_waves(path)
    assert waves.time == [0.0, 1e-9, 2e-9]
    assert waves["V(OUT_0)"] == [0.0, 0.6, 1.2]
    assert waves["i(vdd0)"] == [0.0, -2e-6, -1e-6]
    with pytest.raises(measure.MeasureError, match="no vector"):
        waves["v(out_1)"]


@pytest.mark.parametrize("text, message", [
    (None, "no waveform file"),
    ("", "empty"),
    ("v(a) v(b)\n0 1\n1 2\n", "no time column"),
    ("time v(a)\n0 1\n1e-9 2 3\n", "3 fields"),
    ("time v(a)\n0 1\n1e-9 high\n", "not a number"),
    ("time v(a)\n0 1\n1e-9 nan\n", "not finite"),
    ("time v(a)\n0 1\n", "fewer than two"),
    ("time v(a)\n0 1\n2e-9 2\n2e-9 3\n", "does not increase"),
    ("time v(a)\n0 1\n2e-9 2\n1e-9 3\n", "does not increase"),
])
def test_read_waves_refuses_bad_file(tmp_path, text, message):
    path = tmp_path / "waves.txt" if text is None else write(tmp_path, text)
    with pytest.raises(measure.MeasureError, match=message):
        measure.read_waves(path)


def test_edge_of_rising_output():
    # 20 % at 1.25 ns, 50 % at 5/3 ns, 80 % at 13/6 ns
    time = [0, 1 * NS, 1.5 * NS, 2.5 * NS, 4 * NS]
    values = [0, 0, 0.4 * VDD, VDD, VDD]
    middle, slew = measure.edge(time, values, VDD, True, 0.5 * NS, "Y")
    assert middle == pytest.approx(5 / 3 * NS, abs=1e-15)
    assert slew == pytest.approx(11 / 12 * NS, abs=1e-15)


def test_edge_of_falling_output_after_a_glitch():
    # the dip before the edge's start time is not the edge
    time = [0, 0.2 * NS, 0.4 * NS, 1 * NS, 2 * NS, 3 * NS]
    values = [VDD, 0.5, VDD, VDD, 0, 0]
    middle, slew = measure.edge(time, values, VDD, False, 0.5 * NS, "Y")
    assert middle == pytest.approx(1.5 * NS, abs=1e-15)
    assert slew == pytest.approx(0.6 * NS, abs=1e-15)


@pytest.mark.parametrize("top", [0.49 * VDD, 0.79 * VDD])
def test_edge_refuses_incomplete_rise(top):
    time = [0, 1 * NS, 2 * NS, 3 * NS]
    with pytest.raises(measure.MeasureError, match="does not rise"):
        measure.edge(time, [0, 0, top, top], VDD, True, 0, "Y")


@pytest.mark.parametrize("level", [0, 1])
def test_settled_bound(level):
    rail = level * VDD
    away = 0.02 * VDD
    inside = rail - away + 1e-6 if level else rail + away - 1e-6
    past = rail - away - 1e-6 if level else rail + away + 1e-6
    measure.settled([0.6, inside], VDD, level, "Y")
    with pytest.raises(measure.MeasureError, match="ends at"):
        measure.settled([0.6, past], VDD, level, "Y")


@pytest.mark.parametrize("level", [0, 1])
def test_level_check_bound(level):
    rail = level * VDD
    away = 0.1 * VDD
    inside = rail - away + 1e-6 if level else rail + away - 1e-6
    past = rail - away - 1e-6 if level else rail + away + 1e-6
    run.level_check(inside, VDD, level, "Y")
    with pytest.raises(measure.MeasureError, match="not held"):
        run.level_check(past, VDD, level, "Y")


def test_integral_of_constant_and_ramp():
    time = [0, 1 * NS, 2 * NS, 4 * NS]
    assert measure.integral(time, [3.0] * 4, 0.5 * NS, 3 * NS) == pytest.approx(7.5 * NS, rel=1e-12)
    ramp = [2.0 * moment / NS for moment in time]
    # the integral of 2 t over [0.5, 3] ns is 3^2 - 0.5^2 in ns^2, times 1/ns
    assert measure.integral(time, ramp, 0.5 * NS, 3 * NS) == pytest.approx(8.75 * NS, rel=1e-12)
    with pytest.raises(measure.MeasureError, match="outside"):
        measure.integral(time, ramp, 0.5 * NS, 5 * NS)


@pytest.mark.parametrize("rises, expected", [
    # 2 uA for 5 ns at 1.2 V is 12 fJ, less 0.5 fJ of leakage, less 7.2 fJ of C*V^2 on a rise
    (True, 4.3e-15),
    (False, 11.5e-15),
])
def test_supply_energy_takes_load_off_rise_only(rises, expected):
    energy = measure.supply_energy(10e-15, VDD, 1 * NS, 6 * NS, 1e-7, 5e-15, rises)
    assert energy == pytest.approx(expected, rel=1e-12)


def test_metered_charge_counts_the_meter_resistor():
    # 1 pF rising by 2 mV holds 2 fC, and 1 V on 1 Gohm for 5 ns passes 5 fC more
    time = [0, 1 * NS, 6 * NS, 10 * NS]
    meter = [1.0, 1.0, 1.002, 1.002]
    charge = measure.metered_charge(time, meter, 1 * NS, 6 * NS, 1e-12, 1e9)
    assert charge == pytest.approx(2e-15 + 1.001 * 5 * NS / 1e9, rel=1e-12)


def test_worst_entry_by_entry():
    low, high = [[1.0, 2.0], [3.0, 4.0]], [[1.5, 2.5], [3.5, 4.5]]
    assert worst([low, high]) == high
    assert worst([high, low]) == high
    mixed_a, mixed_b = [[1.0, 5.0], [3.0, 2.0]], [[2.0, 4.0], [3.0, 7.0]]
    assert worst([mixed_a, mixed_b]) == [[2.0, 5.0], [3.0, 7.0]]
    assert worst([mixed_b, mixed_a]) == [[2.0, 5.0], [3.0, 7.0]]
