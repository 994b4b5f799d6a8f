import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from warden.char import targets
from warden.char.parse import LibertyError, parse_liberty, read_liberty

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/targets"
NS = (CASES / "sdom_or2_ns.lib").read_text()
PS = (CASES / "sdom_or2_ps.lib").read_text()
PORTS = CASES / "sdom_or2_ports.spice"
COMMITTED = ROOT / "lib/warden_sg13g2_typ_1p20V_25C.lib"
CLK, A = targets.ARCS


def figures(text):
    return targets.figures(parse_liberty(text))


def changed(text, old, new, count=1):
    assert text.count(old) >= count, old
    return text.replace(old, new, count)


def test_entry_at_the_slew_row_and_load_column():
    # both indices hold 0.001 and 0.0186, so a swapped axis would give 112 and 142, and DOM_OR2, the B arc
    # and the CLK power table of the case hold 7xx, 5xx and 9xx
    assert figures(NS) == {CLK.figure: pytest.approx(121.0, abs=1e-9), A.figure: pytest.approx(151.0, abs=1e-9)}


def test_a_template_with_the_load_first_is_read_by_its_variables():
    swapped = changed(NS, "variable_1 : input_net_transition;\n    variable_2 : total_output_net_capacitance;",
                      "variable_1 : total_output_net_capacitance;\n    variable_2 : input_net_transition;")
    # slew 0.0186 is now index_2's second point and load 0.001 index_1's first
    assert figures(swapped) == {CLK.figure: pytest.approx(112.0), A.figure: pytest.approx(142.0)}
    swapped = changed(PS, 'variable_1 : input_net_transition;\n    variable_2 : total_output_net_capacitance;\n'
                      '    index_1 ("1, 18.6, 50");\n    index_2 ("0.5, 1, 2");',
                      'variable_1 : total_output_net_capacitance;\n    variable_2 : input_net_transition;\n'
                      '    index_1 ("0.5, 1, 2");\n    index_2 ("18.6, 30, 50");')
    # load 1 fF is index_1's second point and slew 18.6 ps index_2's first
    assert figures(swapped) == {CLK.figure: pytest.approx(120.0), A.figure: pytest.approx(150.0)}


def test_rise_tables_not_fall_whichever_comes_first():
    # the CLK arc writes cell_fall before cell_rise, the A arc too, and the ps case the other way round
    assert figures(NS)[CLK.figure] == pytest.approx(121.0)
    assert figures(PS)[CLK.figure] == pytest.approx(121.0)
    without_rise = changed(NS, 'cell_rise (DELAY) {\n          values ("0.111',
                           'rise_power (DELAY) {\n          values ("0.111')
    with pytest.raises(targets.TargetError, match="has no cell_rise"):
        figures(without_rise)


def test_ps_and_ff_units_give_the_same_figures():
    assert figures(PS) == {CLK.figure: pytest.approx(121.0), A.figure: pytest.approx(151.0)}


def test_load_unit_number_scales_the_load_index():
    text = changed(NS, "capacitive_load_unit (1,pf);", "capacitive_load_unit (1000,ff);")
    assert figures(text) == figures(NS)


def test_time_unit_scales_index_and_values():
    text = changed(changed(PS, 'time_unit : "1ps";', 'time_unit : "10ps";'), '"1, 18.6, 50"', '"0.1, 1.86, 5"')
    assert figures(text) == {CLK.figure: pytest.approx(1210.0), A.figure: pytest.approx(1510.0)}


@pytest.mark.parametrize("old, new, message", [
    ('time_unit : "1ns";', 'time_unit : "1ps";', r"slew \(ps\) 18.6 is no point"),
    ('time_unit : "1ns";', 'time_unit : "10ps";', r"slew \(ps\) 18.6 is no point"),
    ("capacitive_load_unit (1,pf);", "capacitive_load_unit (1,ff);", r"load \(fF\) 1 is no point"),
])
def test_a_wrong_unit_finds_no_index_point(old, new, message):
    with pytest.raises(targets.TargetError, match=message):
        figures(changed(NS, old, new))


@pytest.mark.parametrize("old, new, message", [
    ('  time_unit : "1ns";\n', "", "time_unit is None"),
    ('time_unit : "1ns";', 'time_unit : "1 ns";', "time_unit is '1 ns'"),
    ('time_unit : "1ns";', 'time_unit : "1fortnight";', "time_unit is '1fortnight'"),
    ("  capacitive_load_unit (1,pf);\n", "", "capacitive_load_unit is None"),
    ("capacitive_load_unit (1,pf);", "capacitive_load_unit (1,xf);", "capacitive_load_unit is"),
    ("capacitive_load_unit (1,pf);", "capacitive_load_unit (one,pf);", "'one' is not a number"),
    ("capacitive_load_unit (1,pf);", "capacitive_load_unit (0,pf);", "not a positive number"),
    ("capacitive_load_unit (1,pf);", "capacitive_load_unit (pf);", "capacitive_load_unit is"),
])
def test_missing_or_garbled_unit_fails(old, new, message):
    with pytest.raises(targets.TargetError, match=message):
        figures(changed(NS, old, new))


@pytest.mark.parametrize("slew, load", [(18.7, 1.0), (18.5, 1.0), (18.6, 1.1), (18.6, 0.9), (10.0, 1.0)])
def test_a_point_between_index_points_fails(slew, load):
    with pytest.raises(targets.TargetError, match="is no point in its index"):
        targets.entry(parse_liberty(NS), CLK, slew, load)


def test_index_points_next_to_the_target_are_exact():
    library = parse_liberty(NS)
    assert targets.entry(library, CLK, 50.0, 1.0) == pytest.approx(131.0)
    assert targets.entry(library, CLK, 18.6, 18.6) == pytest.approx(122.0)
    assert targets.entry(library, CLK, 1.0, 1.0) == pytest.approx(111.0)


def test_an_index_that_holds_the_slew_twice_fails():
    text = changed(NS, 'index_1 ("0.001, 0.0186, 0.05");', 'index_1 ("0.0186, 0.0186, 0.05");')
    with pytest.raises(targets.TargetError, match="is twice in its index"):
        figures(text)


def test_an_index_from_the_table_overrides_the_template():
    text = changed(PS, 'cell_rise (DELAY) {\n          values ("110',
                   'cell_rise (DELAY) {\n          index_1 ("18.6, 30, 50");\n          values ("110')
    assert figures(text)[CLK.figure] == pytest.approx(111.0)


@pytest.mark.parametrize("old, new, message", [
    ("cell (SDOM_OR2)", "cell (SDOM_OR4)", "no cell SDOM_OR2"),
    ("    pin (Y) {\n      direction : output;\n      function : \"IQ\";",
     "    pin (Z) {\n      direction : output;\n      function : \"IQ\";", "SDOM_OR2 has no pin Y"),
    ('related_pin : "CLK";\n        timing_sense : non_unate;', 'related_pin : "D";\n        timing_sense : non_unate;',
     "0 rising_edge timing groups related to CLK"),
    ("timing_type : rising_edge;", "timing_type : falling_edge;", "0 rising_edge timing groups related to CLK"),
    ('related_pin : "A";\n        timing_sense : positive_unate;\n        timing_type : combinational;\n        when',
     'related_pin : "C";\n        timing_sense : positive_unate;\n        timing_type : combinational;\n        when',
     "0 combinational timing groups related to A"),
    ('related_pin : "B";\n        timing_sense : positive_unate;',
     'related_pin : "A";\n        timing_sense : positive_unate;',
     "2 combinational timing groups related to A"),
    ('timing_sense : positive_unate;\n        timing_type : combinational;\n        when : "CLK & !B";',
     'timing_sense : negative_unate;\n        timing_type : combinational;\n        when : "CLK & !B";',
     "timing_sense negative_unate, expected positive_unate"),
    ('        timing_sense : positive_unate;\n        timing_type : combinational;\n        when : "CLK & !B";',
     '        timing_type : combinational;\n        when : "CLK & !B";',
     "timing_sense none, expected positive_unate"),
])
def test_missing_cell_pin_or_arc_fails(old, new, message):
    with pytest.raises(targets.TargetError, match=message):
        figures(changed(NS, old, new))


def test_an_arc_without_timing_type_is_combinational():
    text = changed(NS, 'timing_type : combinational;\n        when : "CLK & !B";', 'when : "CLK & !B";')
    assert figures(text)[A.figure] == pytest.approx(151.0)


def test_a_table_of_other_variables_fails():
    text = changed(NS, "variable_2 : total_output_net_capacitance;", "variable_2 : related_pin_transition;")
    with pytest.raises(targets.TargetError, match="variables are"):
        figures(text)


@pytest.mark.parametrize("old, new", [
    ('"0.121, 0.122, 0.123"', '"0.12x1, 0.122, 0.123"'),
    ('"0.121, 0.122, 0.123"', '"0.121, 0.122"'),
    ('index_2 ("0.001, 0.0186, 0.05");\n  }\n  power', 'index_2 ("0.001, 0.01.86, 0.05");\n  }\n  power'),
    ('values ("0.111, 0.112, 0.113", "0.121', 'values ("0.111, 0.112, 0.113" "0.121'),
])
def test_garbled_number_fails(old, new):
    with pytest.raises(LibertyError):
        figures(changed(NS, old, new))


@pytest.mark.parametrize("word", ["nan", "inf"])
def test_an_entry_that_is_no_finite_number_fails(word):
    with pytest.raises(targets.TargetError, match=f"is {word}"):
        figures(changed(NS, '"0.121, 0.122, 0.123"', f'"{word}, 0.122, 0.123"'))


def test_ports_of_the_netlist_agree_with_the_pins(tmp_path):
    library = parse_liberty(NS)
    targets.check_ports(library, PORTS)
    lower = tmp_path / "lower.spice"
    lower.write_text(PORTS.read_text().replace(".subckt SDOM_OR2 A B CLK Y VDD VSS",
                                               ".SUBCKT sdom_or2 a b clk y vdd vss"))
    targets.check_ports(library, lower)


@pytest.mark.parametrize("ports", ["A B CLK Y VDD", "A B C CLK Y VDD VSS", "A B CLK Q VDD VSS"])
def test_ports_that_differ_from_the_pins_fail(tmp_path, ports):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(PORTS.read_text().replace("A B CLK Y VDD VSS", ports, 1))
    with pytest.raises(targets.TargetError, match="in the Liberty and ports"):
        targets.check_ports(parse_liberty(NS), netlist)


def run(folder, corner="case", netlist=PORTS, arguments=()):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment["PYTHONPATH"] = str(ROOT)
    if corner is not None:
        environment["SIGNOFF_CORNER"] = corner
    if netlist is not None:
        environment["SIGNOFF_NETLIST"] = str(netlist)
    return subprocess.run([sys.executable, "-m", "warden.char.targets", *arguments], cwd=folder, env=environment,
                          capture_output=True, text=True)


@pytest.fixture
def project(tmp_path):
    (tmp_path / "lib").mkdir()
    shutil.copy(CASES / "sdom_or2_ns.lib", tmp_path / "lib/warden_sg13g2_case.lib")
    return tmp_path


def test_command_prints_both_figures_of_the_corner(project):
    done = run(project)
    assert done.returncode == 0, done.stderr
    assert done.stdout == "sdom_or2_lib_clk_rise_to_y_rise_ps = 121\nsdom_or2_lib_a_rise_to_y_rise_ps = 151\n"


@pytest.mark.parametrize("corner, netlist, message", [
    (None, PORTS, "SIGNOFF_CORNER is not set"),
    ("case", None, "SIGNOFF_NETLIST is not set"),
    ("other", PORTS, "cannot read"),
    ("case", Path("missing.spice"), "missing.spice"),
])
def test_command_without_its_inputs_fails(project, corner, netlist, message):
    done = run(project, corner, netlist)
    assert done.returncode == 1 and done.stdout == ""
    assert message in done.stderr


def test_command_fails_on_a_garbled_liberty(project):
    path = project / "lib/warden_sg13g2_case.lib"
    path.write_text(path.read_text().replace('"0.121, 0.122, 0.123"', '"0.121, 0.122 0.123 0.124"'))
    done = run(project)
    assert done.returncode == 1 and done.stdout == ""
    assert "row 2 has 4 values" in done.stderr


def test_command_takes_no_arguments(project):
    assert run(project, arguments=["SDOM_OR2"]).returncode == 2


def read_off(text, pin):
    """The cell_rise of SDOM_OR2's Y from a pin at 0.0186 ns and 0.001 pF, found in the text without the parser."""
    assert re.search(r'(?m)^  time_unit : "1ns";$', text) and re.search(r"(?m)^  capacitive_load_unit \(1,pf\);$", text)
    cell = text[text.index("  cell (SDOM_OR2) {"):]
    output = cell[cell.index("    pin (Y) {"):]
    output = output[:output.index("\n    }\n")]
    arc = re.search(rf'      timing \(\) {{\n        related_pin : "{pin}";\n(?:        \w+ : [^\n]*;\n)*'
                    r'        cell_rise \(TIMING_DELAY\) {\n          index_1 \("([^"]*)"\);\n'
                    r'          index_2 \("([^"]*)"\);\n'
                    r'          values \( \\\n((?:            "[^"]*",? \\\n)+)', output)
    slews, loads = arc[1].split(", "), arc[2].split(", ")
    rows = [row.split(", ") for row in re.findall(r'"([^"]*)"', arc[3])]
    return float(rows[slews.index("0.0186")][loads.index("0.001")]) * 1000


def test_committed_liberty_figures_equal_the_table_read_off_the_text():
    text = COMMITTED.read_text()
    found = targets.figures(read_liberty(COMMITTED))
    assert found[CLK.figure] == pytest.approx(read_off(text, "CLK"), rel=1e-12)
    assert found[A.figure] == pytest.approx(read_off(text, "A"), rel=1e-12)
    # the A arc of the same cell and table is not the CLK arc's
    assert found[CLK.figure] != found[A.figure]
