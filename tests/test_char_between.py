import math
import os
import subprocess
from pathlib import Path

import pytest

from warden.char import between, deck
from warden.hardening.common import StudyError
from warden.char.parse import parse_liberty

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.2


# points between the index points

def test_points_of_the_kit_grid():
    found = between.points(deck.SLEWS_NS, deck.LOADS_PF)
    middle_slews = [0.0576, 0.1353, 0.2517]
    assert len(found) == 3 * 3 + 4 * 1 + 2
    assert (pytest.approx(0.0576), pytest.approx(0.0122)) in found
    assert (pytest.approx(0.3294), pytest.approx(0.0122)) in found
    assert (0.25, 0.01) in found and (0.05, 0.01) in found
    for slew, load in found:
        assert slew <= 0.33 and load <= 0.0234
        on_grid = (any(math.isclose(slew, value) for value in deck.SLEWS_NS)
                   and any(math.isclose(load, value) for value in deck.LOADS_PF))
        assert not on_grid
    assert sorted({round(slew, 6) for slew, _ in found} - set(deck.SLEWS_NS)) == sorted(
        [0.05, 0.25] + middle_slews)


@pytest.mark.parametrize("last, kept", [(0.33, 3), (0.3301, 2)])
def test_slew_index_just_inside_and_just_past_the_highest(last, kept):
    found, middle = between.middles((0.1, 0.2, last), between.HIGHEST_SLEW_NS)
    assert len(found) == kept and len(middle) == kept - 1


@pytest.mark.parametrize("last, kept", [(0.0234, 3), (0.0235, 2)])
def test_load_index_just_inside_and_just_past_the_highest(last, kept):
    found, middle = between.middles((0.001, 0.01, last), between.HIGHEST_LOAD_PF)
    assert len(found) == kept and len(middle) == kept - 1


# the bounds

@pytest.mark.parametrize("liberty, simulated, misses", [
    (105.01, 100.0, True),
    (104.99, 100.0, False),
    (94.99, 100.0, True),
    (95.01, 100.0, False),
    (32.01, 30.0, True),
    (31.99, 30.0, False),
    (27.99, 30.0, True),
    (28.01, 30.0, False),
])
def test_a_lookup_misses_past_both_five_percent_and_two_picoseconds(liberty, simulated, misses):
    assert between.Lookup("cell_rise", 0.05, 0.01, liberty, simulated).misses is misses


def lookup(liberty, simulated):
    return between.Lookup("cell_rise", 0.25, 0.01, liberty, simulated)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_both_orders(order):
    lookups = [lookup(107.8, 126.2), lookup(41.0, 37.0), lookup(20.0, 20.1)][::order]
    index = [lookup(53.2, 53.4), lookup(12.7, 12.5)][::order]
    found = between.figures(lookups, index)
    assert found["inv_x1_between_misses"] == 2
    assert found["inv_x1_between_worst_pct"] == pytest.approx(100 * (107.8 - 126.2) / 126.2)
    assert found["inv_x1_between_worst_ps"] == pytest.approx(107.8 - 126.2)
    assert found["inv_x1_index_worst_pct"] == pytest.approx(100 * 0.2 / 12.5)


def test_no_lookup_fails():
    with pytest.raises(between.BetweenError, match="no lookup"):
        between.figures([], [lookup(1.0, 1.0)])


# the Liberty

def library_with(names, values=(0.01, 0.03, 0.02, 0.06), moved=()):
    """INV_X1's arc from A with each named table on one 2 by 2 grid in ns and pF, the moved ones on another."""
    tables = "".join(f"""
        {name} (T) {{
          index_1 ("0.02, 0.1");
          index_2 ("{'0.001, 0.03' if name in moved else '0.001, 0.021'}");
          values ("{values[0]}, {values[1]}", "{values[2]}, {values[3]}");
        }}""" for name in names)
    return parse_liberty(f"""library (case) {{
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (T) {{ variable_1 : input_net_transition; variable_2 : total_output_net_capacitance; }}
  cell (INV_X1) {{
    pin (Y) {{
      timing () {{
        related_pin : "A";
        timing_sense : negative_unate;{tables}
      }}
    }}
  }}
}}
""")


NAMES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


def test_lookup_is_bilinear_in_the_library_units():
    library = library_with(NAMES)
    simulated = [(30.0, 40.0)]
    found = between.compare(library, simulated, [(0.06, 0.011)], "rise")
    # the middle of the four entries, 0.01, 0.03, 0.02 and 0.06 ns
    assert found[0].liberty_ps == pytest.approx(30.0)
    assert found[0].simulated_ps == 30.0 and found[1].simulated_ps == 40.0
    assert [lookup_.table for lookup_ in found] == ["cell_rise", "rise_transition"]


def test_tables_on_one_grid_give_it():
    assert between.shared_grid(between.tables(library_with(NAMES))) == ([0.02, 0.1], [0.001, 0.021])


def test_a_table_on_another_grid_fails():
    with pytest.raises(between.BetweenError, match="fall_transition not on the grid of cell_rise"):
        between.shared_grid(between.tables(library_with(NAMES, moved=("fall_transition",))))


def test_missing_table_fails():
    with pytest.raises(between.BetweenError, match="no fall_transition"):
        between.tables(library_with(NAMES[:3]))


def test_missing_arc_fails():
    library = parse_liberty('library (case) { cell (INV_X1) { pin (Y) { direction : output; } } }\n')
    with pytest.raises(between.BetweenError, match="0 timing groups"):
        between.tables(library)


# the simulator's output

def printing(tmp_path, lines):
    """A deck that prints the given lines, as a run of the bench would."""
    echoes = "\n".join(f'echo "{line}"' for line in lines)
    return f"* printed figures\nV1 a 0 0\nR1 a 0 1k\n.control\nop\n{echoes}\nquit 0\n.endc\n.end\n"


@pytest.mark.parametrize("lines, message", [
    (["delay0 = 1e-11"], "no transition0"),
    (["delay0 = 1e-11", "transition0 = 2e-11", "delay0 = 1e-11"], "printed twice"),
    (["delay0 = 1e-11", "transition0 = not-a-number"], "not a number"),
])
def test_garbled_output_fails(tmp_path, lines, message):
    with pytest.raises(StudyError, match=message):
        between.simulate(tmp_path, "rise", printing(tmp_path, lines), 1)


def test_a_time_before_the_input_fails(tmp_path):
    with pytest.raises(between.BetweenError, match="not times after the input"):
        between.simulate(tmp_path, "rise", printing(tmp_path, ["delay0 = -1e-12", "transition0 = 2e-11"]), 1)


def test_printed_figures_read_in_picoseconds(tmp_path):
    found = between.simulate(tmp_path, "rise", printing(tmp_path, ["delay0 = 1.5e-11", "transition0 = 2.5e-11"]), 1)
    assert found == [(pytest.approx(15.0), pytest.approx(25.0))]


# the measure against a closed form: an ideal inverter through a resistor into the load

RESISTANCE = 10e3
STUB = f"""* an ideal inverter that drives Y through {RESISTANCE:g} ohm
.subckt INV_X1 A Y VDD VSS
E1 inner VSS VDD A 1
R1 inner Y {RESISTANCE:g}
.ends INV_X1
"""


def ramp_response(time, ramp, tau):
    """The RC output, as a share of the swing, for an input that ramps from 0 to 1 over the ramp."""
    if time <= ramp:
        return (time - tau * (1 - math.exp(-time / tau))) / ramp
    at_end = (ramp - tau * (1 - math.exp(-ramp / tau))) / ramp
    return 1 - (1 - at_end) * math.exp(-(time - ramp) / tau)


def crossing(level, ramp, tau):
    low, high = 0.0, ramp + 20 * tau
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if ramp_response(middle, ramp, tau) < level else (low, middle)
    return (low + high) / 2


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_delay_and_transition_match_the_closed_form(tmp_path, edge):
    netlist = tmp_path / "stub.spice"
    netlist.write_text(STUB)
    points = [(0.0186, 0.001), (0.25, 0.01)]
    text = between.edge_deck(".temp 25", netlist, edge, points, VDD)
    found = between.simulate(tmp_path, edge, text, len(points))
    for (slew, load), (delay, transition) in zip(points, found):
        ramp, tau = slew / 0.6 * 1e-9, RESISTANCE * load * 1e-12
        expected_delay = crossing(0.5, ramp, tau) - ramp / 2
        expected_transition = crossing(0.8, ramp, tau) - crossing(0.2, ramp, tau)
        assert delay == pytest.approx(expected_delay * 1e12, rel=0.002)
        assert transition == pytest.approx(expected_transition * 1e12, rel=0.002)


def test_a_run_that_errors_fails(tmp_path):
    netlist = tmp_path / "stub.spice"
    netlist.write_text(STUB.replace("R1 inner Y", "R1 inner"))
    text = between.edge_deck(".temp 25", netlist, "rise", [(0.0186, 0.001)], VDD)
    with pytest.raises(StudyError, match="ngspice failed"):
        between.simulate(tmp_path, "rise", text, 1)


def test_an_output_that_never_switches_fails(tmp_path):
    netlist = tmp_path / "stub.spice"
    netlist.write_text(STUB.replace("E1 inner VSS VDD A 1", "E1 inner VSS VSS A 0"))
    text = between.edge_deck(".temp 25", netlist, "rise", [(0.0186, 0.001)], VDD)
    with pytest.raises(StudyError):
        between.simulate(tmp_path, "rise", text, 1)


def test_command_without_its_environment_fails():
    done = subprocess.run(["python3", "-m", "warden.char.between"], cwd=ROOT, capture_output=True, text=True,
                          env={"PATH": os.environ["PATH"]})
    assert done.returncode == 1
    assert "no figure" in done.stderr
