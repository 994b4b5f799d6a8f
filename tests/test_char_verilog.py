import pathlib
import re
import shutil
import subprocess
import sys

import pytest

from warden.char import verilog
from warden.char.parse import parse_liberty, read_liberty

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "char"
BEHAVIOUR = ROOT / "warden" / "char" / "behaviour"
LIBERTY = {"typ": CASES / "case_typ_1p20V_25C.lib",
           "slow": CASES / "case_slow_1p08V_125C.lib",
           "fast": CASES / "case_fast_1p32V_m40C.lib"}
CELLS = ["INV_X1", "DOM_OR2", "SDOM_OR2", "TIEHI", "TIELO", "TAP", "FILL_X1", "FILL_X2", "FILL_X4"]
POINT = "    // min:typ:max from fast:typ:slow at an input slew of 0.0966 ns and a load of 0.0234 pF"
CHECK_POINT = ("    // min:typ:max from fast:typ:slow at a data slew of 0.0186 ns "
               "and a clock slew of 0.0186 ns")
WIDTH_POINT = "    // min:typ:max from fast:typ:slow at a clock slew of 0.0186 ns"
TIMING_CHECK = re.compile(r"\s*\$(setuphold|setup|hold|width)\(")
# the setup and hold groups of the case libraries, as (pin, timing_type, edge) per cell
CONSTRAINTS = {
    "DOM_OR2": [(pin, timing_type, "fall") for pin in "AB"
                for timing_type in ("setup_rising", "hold_rising")],
    "SDOM_OR2": [(pin, timing_type, edge) for pin in "AB"
                 for timing_type, edge in (("setup_rising", "fall"), ("hold_rising", "fall"),
                                           ("setup_falling", "rise"), ("hold_falling", "rise"))],
}
SCALES = {"fast": 0.5, "typ": 1.0, "slow": 2.0}

# the simulated corner of each iverilog delay selection
SELECTIONS = {"min": "fast", "typ": "typ", "max": "slow"}

BENCH = """`timescale 1ns/1ps
module bench;
  reg A = 1'b1, SA = 1'b0, SB = 1'b0, CLK = 1'b0;
  wire Y_INV, Y_SDOM;
  INV_X1 inverter (.A(A), .Y(Y_INV));
  SDOM_OR2 domino (.A(SA), .B(SB), .CLK(CLK), .Y(Y_SDOM));
  always @(Y_INV) if ($realtime > 8) $display("INV_X1 %.4f %b", $realtime, Y_INV);
  always @(Y_SDOM) if ($realtime > 8) $display("SDOM_OR2 %.4f %b", $realtime, Y_SDOM);
  initial begin
    #2 CLK = 1'b1;
    #2 CLK = 1'b0;
    #6 A = 1'b0;
    #10 A = 1'b1;
    #10 SA = 1'b1;
    #10 CLK = 1'b1;
    #10 CLK = 1'b0;
    #5 SA = 1'b0;
    #5 CLK = 1'b1;
    #10 SA = 1'b1;
    #10 $finish;
  end
endmodule
"""

FLOP = """library (flop) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (t2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966");
    index_2 ("0.001, 0.0234");
  }
  cell (DFF_X1) {
    ff (IQ, IQN) { clocked_on : "!CLK"; next_state : "D"; }
    pin (CLK) { direction : input; }
    pin (D) { direction : input; }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_rise (t2) { values ("9, 9", "9, 0.25"); }
        cell_fall (t2) { values ("9, 9", "9, 0.35"); }
      }
    }
    pin (QX) {
      direction : output;
      function : "D";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (t2) { values ("9, 9", "9, 0.45"); }
      }
    }
  }
}
"""

FLOP_BEHAVIOUR = """module DFF_X1 (CLK, D, Q, QX);
  input CLK, D;
  output Q, QX;
  reg Q, QX;

  always @(negedge CLK)
    Q <= D;
  always @(posedge CLK)
    QX <= D;
endmodule
"""


def run(out, liberty=LIBERTY, behaviour=BEHAVIOUR):
    return verilog.main(["--typ", str(liberty["typ"]), "--slow", str(liberty["slow"]),
                         "--fast", str(liberty["fast"]), "--behaviour", str(behaviour), "--out", str(out)])


@pytest.fixture(scope="module")
def generated(tmp_path_factory):
    out = tmp_path_factory.mktemp("verilog")
    assert run(out) == 0
    return out


def entries(cell, related, edge, timing_type="combinational"):
    """The delays of one timing group at the chosen entry, fast, typ and slow, read through the parser."""
    found = []
    for corner in verilog.CORNERS:
        pin = read_liberty(LIBERTY[corner]).find("cell", cell).find("pin", "Y")
        timing, = [timing for timing in pin.all("timing") if timing.attributes["related_pin"] == related
                   and timing.attributes.get("timing_type", "combinational") == timing_type]
        table = timing.find(f"cell_{edge}").table()
        found.append(table.values[table.index_1.index(verilog.SLEW_NS)][table.index_2.index(verilog.LOAD_PF)])
    return found


def triplet(*args):
    return ":".join(f"{value:.4f}" for value in entries(*args))


def limits(cell, pin, timing_type, edge):
    """The limits of one constraint group at the chosen entry, fast, typ and slow, read through the parser."""
    found = []
    for corner in verilog.CORNERS:
        groups = read_liberty(LIBERTY[corner]).find("cell", cell).find("pin", pin).all("timing")
        timing, = [timing for timing in groups if timing.attributes["timing_type"] == timing_type]
        table = timing.find(f"{edge}_constraint").table()
        if timing_type == "min_pulse_width":
            found.append(table.values[verilog.CLOCK_SLEW_INDEX][0])
        else:
            found.append(table.values[verilog.DATA_SLEW_INDEX][verilog.CLOCK_SLEW_INDEX])
    return found


def limit_triplet(*args):
    return ":".join(f"{value:.4f}" for value in limits(*args))


def setuphold(cell, pin, clock_edge, data_edge):
    edge = "fall" if data_edge == "negedge" else "rise"
    timing = "rising" if clock_edge == "posedge" else "falling"
    return (f"    $setuphold({clock_edge} CLK, {data_edge} {pin}, "
            f"{limit_triplet(cell, pin, f'setup_{timing}', edge)}, "
            f"{limit_triplet(cell, pin, f'hold_{timing}', edge)});")


def widths(cell):
    return [WIDTH_POINT,
            f"    $width(posedge CLK, {limit_triplet(cell, 'CLK', 'min_pulse_width', 'rise')});",
            f"    $width(negedge CLK, {limit_triplet(cell, 'CLK', 'min_pulse_width', 'fall')});"]


def specify_lines(text):
    found = re.search(r"\n  specify\n(.*?)\n  endspecify\n", text, re.DOTALL)
    return found[1].splitlines() if found else None


def edited(tmp_path, corners, edit):
    """The case libraries with an edit of the text of some corners."""
    corners = (corners,) if isinstance(corners, str) else corners
    liberty = {}
    for name, path in LIBERTY.items():
        text = path.read_text()
        liberty[name] = tmp_path / path.name
        liberty[name].write_text(edit(text) if name in corners else text)
    return liberty


def mutated(tmp_path, corners, old, new, after=""):
    """The case libraries with the first text after another replaced in some corners."""
    def edit(text):
        start = text.index(old, text.index(after))
        return text[:start] + new + text[start + len(old):]
    return edited(tmp_path, corners, edit)


def dropped(tmp_path, cell, pin, timing_type, corners=verilog.CORNERS):
    """The case libraries without the timing group of one type in one pin of a cell."""
    group = re.compile(r'      timing \(\) \{\n        related_pin : "CLK";\n        timing_type : '
                       + timing_type + r';\n.*?\n      \}\n', re.DOTALL)

    def edit(text):
        found = group.search(text, text.index(f"    pin ({pin}) {{", text.index(f"  cell ({cell}) {{")))
        return text[:found.start()] + text[found.end():]
    return edited(tmp_path, corners, edit)


def inverter_library(groups, scale):
    """INV_X1 with one timing group A to Y per (rise, fall), each delay at the chosen entry."""
    timing = "".join(f"""      timing () {{
        related_pin : "A";
        when : "{when}";
        cell_rise (t2) {{ values ("9, 9", "9, {rise * scale}"); }}
        cell_fall (t2) {{ values ("9, 9", "9, {fall * scale}"); }}
      }}
""" for when, (rise, fall) in zip(("B", "!B"), groups))
    return f"""library (pick) {{
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (t2) {{
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966");
    index_2 ("0.001, 0.0234");
  }}
  cell (INV_X1) {{
    pin (A) {{ direction : input; }}
    pin (Y) {{
      direction : output;
      function : "!A";
{timing}    }}
  }}
}}
"""


def inverter_corners(tmp_path, groups):
    liberty = {}
    for corner, scale in SCALES.items():
        liberty[corner] = tmp_path / f"pick_{corner}.lib"
        liberty[corner].write_text(inverter_library(groups, scale))
    return liberty


def behaviour_folder(tmp_path, leave_out=(), replace=None):
    folder = tmp_path / "behaviour"
    folder.mkdir()
    for path in BEHAVIOUR.glob("*.v"):
        if path.stem not in leave_out:
            (folder / path.name).write_text(path.read_text())
    for name, text in (replace or {}).items():
        (folder / f"{name}.v").write_text(text)
    return folder


def compile_models(paths, folder, selection="typ"):
    """Compile with iverilog, whose only message may be the one it gives for every timing check line."""
    assert shutil.which("iverilog"), "iverilog is not on PATH"
    compiled = folder / "models.vvp"
    run = subprocess.run(["iverilog", "-gspecify", f"-T{selection}", "-Wall", "-o", str(compiled),
                          *map(str, paths)], capture_output=True, text=True)
    expected = [f"{path}:{number}: warning: Timing checks are not supported."
                for path in paths for number, line in enumerate(path.read_text().splitlines(), 1)
                if TIMING_CHECK.match(line)]
    assert run.returncode == 0 and [line.rstrip() for line in run.stderr.splitlines()] == expected, run.stderr
    return compiled


def test_case_delays_differ():
    for args in (("INV_X1", "A", "rise"), ("INV_X1", "A", "fall"), ("DOM_OR2", "A", "rise"),
                 ("DOM_OR2", "CLK", "rise"), ("DOM_OR2", "CLK", "fall"),
                 ("SDOM_OR2", "CLK", "rise", "rising_edge"), ("SDOM_OR2", "CLK", "fall", "rising_edge"),
                 ("SDOM_OR2", "A", "rise")):
        fast, typical, slow = entries(*args)
        assert fast < typical < slow
    assert entries("INV_X1", "A", "rise") != entries("INV_X1", "A", "fall")
    assert (entries("SDOM_OR2", "CLK", "rise", "rising_edge")
            != entries("SDOM_OR2", "CLK", "fall", "rising_edge"))


def test_specify_holds_the_triplets(generated):
    expected = {
        "INV_X1": [f"    (A => Y) = ({triplet('INV_X1', 'A', 'rise')}, {triplet('INV_X1', 'A', 'fall')});"],
        "DOM_OR2": [f"    (A => Y) = ({triplet('DOM_OR2', 'A', 'rise')});",
                    f"    (B => Y) = ({triplet('DOM_OR2', 'B', 'rise')});",
                    f"    (CLK => Y) = ({triplet('DOM_OR2', 'CLK', 'rise')}, "
                    f"{triplet('DOM_OR2', 'CLK', 'fall')});"],
        "SDOM_OR2": [f"    (posedge CLK => (Y +: A)) = ({triplet('SDOM_OR2', 'CLK', 'rise', 'rising_edge')}, "
                     f"{triplet('SDOM_OR2', 'CLK', 'fall', 'rising_edge')});",
                     f"    (A => Y) = ({triplet('SDOM_OR2', 'A', 'rise')});",
                     f"    (B => Y) = ({triplet('SDOM_OR2', 'B', 'rise')});"],
    }
    expected["DOM_OR2"] += [CHECK_POINT, setuphold("DOM_OR2", "A", "posedge", "negedge"),
                            setuphold("DOM_OR2", "B", "posedge", "negedge"), *widths("DOM_OR2")]
    expected["SDOM_OR2"] += [CHECK_POINT, setuphold("SDOM_OR2", "A", "posedge", "negedge"),
                             setuphold("SDOM_OR2", "A", "negedge", "posedge"),
                             setuphold("SDOM_OR2", "B", "posedge", "negedge"),
                             setuphold("SDOM_OR2", "B", "negedge", "posedge"), *widths("SDOM_OR2")]
    for name, lines in expected.items():
        assert specify_lines((generated / f"{name}.v").read_text()) == [POINT, *lines]


def test_inverter_line_by_hand(generated):
    # typ 0.02 + 0.03 + 0.05 + 0.007 = 0.107 at entry (1, 1) of table 1, fast 0.75 and slow 1.6 times that
    assert specify_lines((generated / "INV_X1.v").read_text())[1] == \
        "    (A => Y) = (0.0803:0.1070:0.1712, 0.0855:0.1140:0.1824);"


def test_cells_without_timing_have_no_specify(generated):
    for name in ("TIEHI", "TIELO", "TAP", "FILL_X1", "FILL_X2", "FILL_X4"):
        assert "specify" not in (generated / f"{name}.v").read_text()


def test_model_is_the_behaviour_with_header(generated):
    assert sorted(path.stem for path in generated.glob("*.v")) == sorted(CELLS)
    for name in CELLS:
        lines = (generated / f"{name}.v").read_text().splitlines(keepends=True)
        assert lines[0].startswith(f"// made by python -m warden.char.verilog --typ {LIBERTY['typ']} "
                                   f"--slow {LIBERTY['slow']} --fast {LIBERTY['fast']} "
                                   f"--behaviour {BEHAVIOUR} ")
        assert lines[0].endswith(f"; behaviour from {BEHAVIOUR / name}.v\n")
        assert lines[1] == "`timescale 1ns/1ps\n"
        body = re.sub(r"\n  specify\n.*?  endspecify\n", "", "".join(lines[2:]), flags=re.DOTALL)
        assert body == (BEHAVIOUR / f"{name}.v").read_text()


def test_module_entry_states_its_command(tmp_path):
    words = ["--typ", "tests/cases/char/case_typ_1p20V_25C.lib",
             "--slow", "tests/cases/char/case_slow_1p08V_125C.lib",
             "--fast", "tests/cases/char/case_fast_1p32V_m40C.lib",
             "--behaviour", "warden/char/behaviour", "--out", str(tmp_path)]
    run = subprocess.run([sys.executable, "-m", "warden.char.verilog", *words], cwd=ROOT,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    first = (tmp_path / "INV_X1.v").read_text().splitlines()[0]
    assert first == ("// made by python -m warden.char.verilog " + " ".join(words)
                     + "; behaviour from warden/char/behaviour/INV_X1.v")


def test_every_model_compiles(generated, tmp_path):
    compile_models(sorted(generated.glob("*.v")), tmp_path)


@pytest.mark.parametrize("selection", SELECTIONS)
def test_simulated_delays_are_the_corner_entries(generated, tmp_path, selection):
    bench = tmp_path / "bench.v"
    bench.write_text(BENCH)
    compiled = compile_models([generated / "INV_X1.v", generated / "SDOM_OR2.v", bench], tmp_path, selection)
    run = subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True)
    assert run.returncode == 0 and not run.stderr.strip(), run.stderr
    corner = verilog.CORNERS.index(SELECTIONS[selection])
    expected = [("INV_X1", 10 + entries("INV_X1", "A", "rise")[corner], "1"),
                ("INV_X1", 20 + entries("INV_X1", "A", "fall")[corner], "0"),
                ("SDOM_OR2", 40 + entries("SDOM_OR2", "CLK", "rise", "rising_edge")[corner], "1"),
                ("SDOM_OR2", 60 + entries("SDOM_OR2", "CLK", "fall", "rising_edge")[corner], "0"),
                ("SDOM_OR2", 70 + entries("SDOM_OR2", "A", "rise")[corner], "1")]
    printed = [line.split() for line in run.stdout.splitlines() if line.startswith(("INV_X1", "SDOM_OR2"))]
    assert [(name, value) for name, _, value in printed] == [(name, value) for name, _, value in expected]
    # the simulator keeps 1 ps of the four decimals
    for (_, time, _), (_, want, _) in zip(printed, expected):
        assert float(time) == pytest.approx(want, abs=0.0006)


@pytest.mark.parametrize("groups", [[(0.3, 0.1), (0.2, 0.4)], [(0.2, 0.4), (0.3, 0.1)]])
def test_larger_of_two_groups(tmp_path, groups):
    out = tmp_path / "out"
    assert run(out, inverter_corners(tmp_path, groups), behaviour_folder(tmp_path)) == 0
    assert specify_lines((out / "INV_X1.v").read_text())[1] == \
        "    (A => Y) = (0.1500:0.3000:0.6000, 0.2000:0.4000:0.8000);"


def test_variables_in_either_order(tmp_path):
    # loads on index_1 and slews on index_2; entry (1, 1) of a 3 by 2 table
    text = FLOP.replace('variable_1 : input_net_transition;\n    variable_2 : total_output_net_capacitance;\n'
                        '    index_1 ("0.0186, 0.0966");\n    index_2 ("0.001, 0.0234");',
                        'variable_1 : total_output_net_capacitance;\n    variable_2 : input_net_transition;\n'
                        '    index_1 ("0.001, 0.0234, 0.039");\n    index_2 ("0.0186, 0.0966");')
    text = text.replace('values ("9, 9", "9, 0.25")', 'values ("9, 9", "9, 0.25", "9, 9")')
    text = text.replace('values ("9, 9", "9, 0.35")', 'values ("9, 9", "9, 0.35", "9, 9")')
    text = text.replace('values ("9, 9", "9, 0.45")', 'values ("9, 9", "9, 0.45", "9, 9")')
    library = parse_liberty(text)
    arcs = {corner: verilog.cell_arcs(library, "DFF_X1", "flop.lib") for corner in verilog.CORNERS}
    lines = verilog.specify("DFF_X1", arcs, dict.fromkeys(verilog.CORNERS, "flop.lib"))
    assert lines[0] == POINT
    assert lines[1] == "    (negedge CLK => (Q +: D)) = (0.2500:0.2500:0.2500, 0.3500:0.3500:0.3500);"


def test_flip_flop_paths(tmp_path):
    liberty = {}
    for corner in verilog.CORNERS:
        liberty[corner] = tmp_path / f"flop_{corner}.lib"
        liberty[corner].write_text(FLOP)
    out = tmp_path / "out"
    assert run(out, liberty, behaviour_folder(tmp_path, replace={"DFF_X1": FLOP_BEHAVIOUR})) == 0
    text = (out / "DFF_X1.v").read_text()
    # QX's function names no latch or flip-flop, so its edge path takes QX itself as data
    assert specify_lines(text) == [
        POINT,
        "    (negedge CLK => (Q +: D)) = (0.2500:0.2500:0.2500, 0.3500:0.3500:0.3500);",
        "    (posedge CLK => (QX +: QX)) = (0.4500:0.4500:0.4500);"]
    compile_models([out / "DFF_X1.v"], tmp_path)


@pytest.mark.parametrize("corner, old, new, message", [
    ("slow", "  cell (SDOM_OR2) {", "  cell (SDOM_OR3) {", r"cell SDOM_OR2 is missing from \S*case_slow"),
    ("fast", "  cell (TAP) {", "  cell (TAP_X2) {\n  }\n  cell (TAP) {",
     r"cell TAP_X2 is missing from \S*case_typ"),
    ("typ", 'time_unit : "1ns"', 'time_unit : "1ps"', r"time_unit is 1ps, expected 1ns"),
    ("fast", "capacitive_load_unit (1, pf)", "capacitive_load_unit (1, ff)",
     r"capacitive_load_unit is \['1', 'ff'\]"),
    ("fast", "        timing_type : combinational;\n", "        timing_type : three_state_enable;\n",
     r"cell INV_X1, pin Y, timing on line 33 of \S*case_fast\S*: "
     r"timing_type three_state_enable is not written"),
    ("typ", "variable_1 : input_net_transition;", "variable_1 : constrained_pin_transition;",
     r"cell INV_X1, pin Y, timing on line 33 of \S*case_typ\S*: cell_rise on line 37 has variables"),
    ("slow", 'index_2 ("0.001, 0.0234, 0.039");\n  }', 'index_2 ("0.001, 0.024, 0.039");\n  }',
     r"cell DOM_OR2, pin Y, timing on line \d+ of \S*case_slow\S*: cell_rise on line \d+: load \(pF\) 0.0234 is "
     r"no point in its index \(0.001, 0.024, 0.039\)"),
    ("fast", "        cell_fall (delay_3x3) {\n          index_1",
     "        cell_x (delay_3x3) {\n          index_1",
     r"cell INV_X1: combinational A to Y has \['fall', 'rise'\] in \S*case_typ\S* "
     r"but \['rise'\] in \S*case_fast"),
    ("slow", '        related_pin : "B";\n        timing_sense : positive_unate;\n',
     '        related_pin : "CLK";\n        timing_type : falling_edge;\n',
     r"cell DOM_OR2: combinational B to Y has \['rise'\] in \S*case_typ\S* but \[\] in \S*case_slow"),
    ("typ", "  cell (TIEHI) {\n    area : 3.6288;\n", "  cell (TIEHI) {\n    area : 3.6288;\n    area 2;\n",
     r"case_typ_1p20V_25C.lib:\d+: stray token '2' after area"),
    ("typ", "  cell (TIELO) {", "  cell (INV_X1) {\n  }\n  cell (TIELO) {",
     r"case_typ_1p20V_25C.lib:\d+: 2 groups cell \(INV_X1\) in library"),
])
def test_bad_liberty_fails(tmp_path, capsys, corner, old, new, message):
    out = tmp_path / "out"
    assert run(out, mutated(tmp_path, corner, old, new)) == 1
    assert re.search(message, capsys.readouterr().err)
    assert not out.exists()


def test_path_only_in_one_corner_fails(tmp_path, capsys):
    extra = ('      timing () {\n        related_pin : "CLK";\n        timing_type : falling_edge;\n'
             '        cell_rise (delay_3x3) {\n'
             '          values ("1, 2, 3", "4, 5, 6", "7, 8, 9");\n'
             '        }\n      }\n')
    old = '      timing () {\n        related_pin : "B";'
    assert run(tmp_path / "out", mutated(tmp_path, "fast", old, extra + old)) == 1
    assert re.search(r"cell DOM_OR2: falling_edge CLK to Y in \S*case_fast\S* but not in \S*case_typ",
                     capsys.readouterr().err)


def test_too_small_table_fails(tmp_path, capsys):
    groups = [(0.3, 0.1)]
    liberty = inverter_corners(tmp_path, groups)
    text = liberty["typ"].read_text().replace('index_2 ("0.001, 0.0234")', 'index_2 ("0.001")')
    text = text.replace('"9, 9", "9, 0.3"', '"9", "0.3"').replace('"9, 9", "9, 0.1"', '"9", "0.1"')
    liberty["typ"].write_text(text)
    assert run(tmp_path / "out", liberty, behaviour_folder(tmp_path)) == 1
    assert "load (pF) 0.0234 is no point in its index (0.001)" in capsys.readouterr().err


@pytest.mark.parametrize("loads, values, expected", [
    ("0.001, 0.0066, 0.0234", '"9, 9, 9", "9, 9, VALUE"', None),
    ("0.001, 0.0234, 0.0234", '"9, 9, 9", "9, VALUE, 9"', "load (pF) 0.0234 is twice in its index"),
])
def test_delay_is_taken_at_the_slew_and_load_by_value(tmp_path, capsys, loads, values, expected):
    liberty = inverter_corners(tmp_path, [(0.3, 0.1)])
    for corner, scale in SCALES.items():
        text = liberty[corner].read_text().replace('index_2 ("0.001, 0.0234")', f'index_2 ("{loads}")')
        for edge, value in (("rise", 0.3), ("fall", 0.1)):
            text = text.replace(f'cell_{edge} (t2) {{ values ("9, 9", "9, {value * scale}"); }}',
                                f'cell_{edge} (t2) {{ values ({values.replace("VALUE", str(value * scale))}); }}')
        liberty[corner].write_text(text)
    code = run(tmp_path / "out", liberty, behaviour_folder(tmp_path))
    if expected is None:
        assert code == 0
        model = (tmp_path / "out" / "INV_X1.v").read_text()
        assert f"{0.3 * SCALES['fast']:.4f}:{0.3 * SCALES['typ']:.4f}:{0.3 * SCALES['slow']:.4f}" in model
    else:
        assert code == 1
        assert expected in capsys.readouterr().err


def test_missing_liberty_file_fails(tmp_path, capsys):
    liberty = dict(LIBERTY, slow=tmp_path / "absent.lib")
    assert run(tmp_path / "out", liberty) == 1
    assert f"{tmp_path / 'absent.lib'}: cannot read" in capsys.readouterr().err


@pytest.mark.parametrize("leave_out, replace, message", [
    (["DOM_OR2"], None, r"cell DOM_OR2 has no behaviour file \S*DOM_OR2.v"),
    ([], {"INV_X1": "module INV_X1 (A, Y);\n  input A;\n  output Y;\n  assign Y = !A;\n"},
     r"cell INV_X1: \S*INV_X1.v has 0 endmodule lines, expected one"),
    ([], {"INV_X1": "module INV_X2 (A, Y);\n  input A;\n  output Y;\n  assign Y = !A;\nendmodule\n"},
     r"cell INV_X1: \S*INV_X1.v declares modules \['INV_X2'\], expected INV_X1"),
])
def test_bad_behaviour_fails(tmp_path, capsys, leave_out, replace, message):
    out = tmp_path / "out"
    assert run(out, behaviour=behaviour_folder(tmp_path, leave_out, replace)) == 1
    assert re.search(message, capsys.readouterr().err)
    assert not out.exists()


def test_case_limits_differ():
    for cell, groups in CONSTRAINTS.items():
        found = {(pin, timing_type): limits(cell, pin, timing_type, edge)
                 for pin, timing_type, edge in groups}
        for (pin, timing_type), triple in found.items():
            assert len(set(triple)) == 3
            if timing_type.startswith("setup_"):
                assert triple != found[(pin, timing_type.replace("setup_", "hold_"))]
        high, low = (limits(cell, "CLK", "min_pulse_width", edge) for edge in ("rise", "fall"))
        assert len(set(high)) == 3 and len(set(low)) == 3 and high != low
    assert min(limits("DOM_OR2", "A", "hold_rising", "fall")) < 0
    assert min(limits("SDOM_OR2", "A", "setup_falling", "rise")) < 0


def test_check_lines_by_hand(generated):
    dynamic = specify_lines((generated / "DOM_OR2.v").read_text())
    assert "    $setuphold(posedge CLK, negedge A, 0.0410:0.0520:0.0830, -0.0310:-0.0240:-0.0120);" in dynamic
    assert dynamic[-1] == "    $width(negedge CLK, 0.0930:0.1210:0.1880);"
    static = specify_lines((generated / "SDOM_OR2.v").read_text())
    assert "    $setuphold(negedge CLK, posedge A, -0.0610:-0.0500:-0.0330, 0.1070:0.1320:0.1860);" in static


def test_check_signals_are_inputs(generated):
    # iverilog does not resolve the signals of timing checks, so an unknown pin would compile
    count = 0
    for path in generated.glob("*.v"):
        text = path.read_text()
        inputs = {name for names in re.findall(r"^\s*input\s+([^;]+);", text, re.MULTILINE)
                  for name in re.split(r"\s*,\s*", names.strip())}
        for line in text.splitlines():
            if TIMING_CHECK.match(line):
                count += 1
                assert set(re.findall(r"(?:posedge|negedge) (\w+)", line)) <= inputs, line
    assert count == 10


def test_clock_from_an_edge_arc(generated, tmp_path):
    out = tmp_path / "out"
    assert run(out, mutated(tmp_path, verilog.CORNERS, "      clock : true;\n", "", "cell (SDOM_OR2)")) == 0
    assert "clock" not in (tmp_path / LIBERTY["typ"].name).read_text().split("cell (SDOM_OR2)")[1]
    assert (out / "SDOM_OR2.v").read_text().split("\n", 1)[1] == \
        (generated / "SDOM_OR2.v").read_text().split("\n", 1)[1]


@pytest.mark.parametrize("cell, pin, timing_type, old, new", [
    ("SDOM_OR2", "A", "hold_rising",
     "$setuphold(posedge CLK, negedge A, 0.0640:0.0780:0.1150, 0.0180:0.0260:0.0440);",
     "$setup(negedge A, posedge CLK, 0.0640:0.0780:0.1150);"),
    ("SDOM_OR2", "A", "setup_falling",
     "$setuphold(negedge CLK, posedge A, -0.0610:-0.0500:-0.0330, 0.1070:0.1320:0.1860);",
     "$hold(negedge CLK, posedge A, 0.1070:0.1320:0.1860);"),
])
def test_lone_setup_or_hold(generated, tmp_path, cell, pin, timing_type, old, new):
    out = tmp_path / "out"
    assert run(out, dropped(tmp_path, cell, pin, timing_type)) == 0
    before = specify_lines((generated / f"{cell}.v").read_text())
    assert specify_lines((out / f"{cell}.v").read_text()) == [new.join(line.split(old)) for line in before]
    assert f"    {old}" in before
    compile_models([out / f"{cell}.v"], tmp_path)


def test_zero_width_is_written(tmp_path):
    out = tmp_path / "out"
    assert run(out, mutated(tmp_path, "typ", 'values ("0.214, 0.357");', 'values ("0, 0.357");')) == 0
    assert specify_lines((out / "DOM_OR2.v").read_text())[-2] == \
        "    $width(posedge CLK, 0.1620:0.0000:0.3370);"
    compile_models([out / "DOM_OR2.v"], tmp_path)


def test_compile_check_fails_on_a_garbled_check(generated, tmp_path):
    broken = tmp_path / "DOM_OR2.v"
    broken.write_text((generated / "DOM_OR2.v").read_text().replace("0.0410:0.0520:0.0830", "0.0410:0.0520"))
    with pytest.raises(AssertionError, match="syntax error"):
        compile_models([broken], tmp_path)


TABLE = '(CONSTRAINT) { values ("0.01, 0.02", "0.03, 0.04"); }'
AFTER_A = "      capacitance : 0.002;\n"


def group(timing_type, table):
    return (f'      timing () {{\n        related_pin : "CLK";\n        timing_type : {timing_type};\n'
            f"        {table}\n      }}\n")


@pytest.mark.parametrize("corner, old, new, after, message", [
    ("typ", "        fall_constraint (CONSTRAINT) {", "        fall_limit (CONSTRAINT) {", "",
     r"cell DOM_OR2, pin A, timing on line 63 of \S*case_typ\S*: "
     r"neither rise_constraint nor fall_constraint"),
    ("fast", "        timing_type : hold_rising;\n",
     f"        timing_type : hold_rising;\n        rise_constraint {TABLE}\n", "cell (SDOM_OR2)",
     r"cell SDOM_OR2, pin A, timing on line 181 of \S*case_fast\S*: "
     r"both rise_constraint and fall_constraint"),
    ("slow", 'related_pin : "CLK";\n        timing_type : hold_rising;',
     'related_pin : "A";\n        timing_type : hold_rising;', "    pin (B)",
     r"cell DOM_OR2, pin B, timing on line 94 of \S*case_slow\S*: a hold_rising check related to \['A'\], "
     r"but the clock is CLK"),
    ("fast", "      clock : true;\n", "", "",
     r"cell DOM_OR2, pin A, timing on line 63 of \S*case_fast\S*: a setup_rising check related to \['CLK'\], "
     r"but the cell has no clock"),
    ("typ", AFTER_A, AFTER_A + "      clock : true;\n", "cell (DOM_OR2)",
     r"cell DOM_OR2, pin A, timing on line 64 of \S*case_typ\S*: a setup_rising check related to \['CLK'\], "
     r"but the cell names clocks A, CLK"),
    ("typ", AFTER_A, AFTER_A + group("min_pulse_width", 'rise_constraint (WIDTH) { values ("0.2, 0.3"); }'),
     "cell (DOM_OR2)",
     r"cell DOM_OR2, pin A, timing on line 63 of \S*case_typ\S*: "
     r"a min_pulse_width of pin A, but the clock is CLK"),
    ("typ", AFTER_A, AFTER_A + group("setup_rising", f"fall_constraint {TABLE}"), "cell (DOM_OR2)",
     r"cell DOM_OR2, pin A, timing on line 68 of \S*case_typ\S*: a second setup of negedge A at posedge CLK, "
     r"the first on line 63"),
    ("typ", "    variable_2 : related_pin_transition;", "    variable_2 : total_output_net_capacitance;", "",
     r"cell DOM_OR2, pin A, timing on line 63 of \S*case_typ\S*: fall_constraint on line 66 has variables "
     r"\['constrained_pin_transition', 'total_output_net_capacitance'\], "
     r"expected constrained_pin_transition and related_pin_transition"),
    ("slow", "lu_table_template (WIDTH) {\n    variable_1 : constrained_pin_transition;",
     "lu_table_template (WIDTH) {\n    variable_1 : related_pin_transition;", "",
     r"cell DOM_OR2, pin CLK, timing on line 108 of \S*case_slow\S*: "
     r"rise_constraint on line 111 has variables \['related_pin_transition'\], "
     r"expected constrained_pin_transition"),
    ("slow", 'index_1 ("0.0186, 1.263");', 'index_1 ("0.02, 1.263");', "    pin (B)",
     r"cell DOM_OR2: the limits of setup of negedge B at posedge CLK and hold of negedge B at posedge CLK "
     r"are at slews \[\(0.0186, 0.0186\), \(0.02, 0.0186\)\] across corners"),
    ("fast", AFTER_A, AFTER_A + group("setup_falling", f"rise_constraint {TABLE}"), "    pin (B)",
     r"cell DOM_OR2: setup of posedge B at negedge CLK on line 85 of \S*case_fast\S* is not in \S*case_typ"),
    ("typ", "        fall_constraint (WIDTH) {", "        fall_x (WIDTH) {", "",
     r"cell DOM_OR2: low pulse width of CLK on line 108 of \S*case_fast\S* is not in \S*case_typ"),
    ("typ", 'values ("0.214, 0.357");', 'values ("-0.0001, 0.357");', "",
     r"cell DOM_OR2: high pulse width of CLK on line 108 of \S*case_typ\S* has the limits "
     r"0.1620:-0.0001:0.3370, negative where only \$setuphold takes a negative limit"),
    ("typ", "timing_type : hold_rising;", "timing_type : recovery_rising;", "cell (SDOM_OR2)",
     r"cell SDOM_OR2, pin A, timing on line 181 of \S*case_typ\S*: "
     r"timing_type recovery_rising is not written"),
    ("typ", '          values ("0.052, 0.031", "0.148, 0.127");\n', "", "",
     r"case_typ_1p20V_25C.lib:66: fall_constraint \(CONSTRAINT\) has no values"),
])
def test_bad_check_fails(tmp_path, capsys, corner, old, new, after, message):
    out = tmp_path / "out"
    assert run(out, mutated(tmp_path, corner, old, new, after)) == 1
    assert re.search(message, capsys.readouterr().err)
    assert not out.exists()


@pytest.mark.parametrize("cell, pin, timing_type, corners, message", [
    ("SDOM_OR2", "B", "hold_falling", "slow",
     r"cell SDOM_OR2: hold of posedge B at negedge CLK on line 239 of \S*case_typ\S* is not in \S*case_slow"),
    ("SDOM_OR2", "A", "hold_falling", verilog.CORNERS,
     r"cell SDOM_OR2: setup of posedge A at negedge CLK on line 190 of \S*case_typ\S* has the limits "
     r"-0.0610:-0.0500:-0.0330, negative where only \$setuphold takes a negative limit"),
    ("DOM_OR2", "B", "setup_rising", verilog.CORNERS,
     r"cell DOM_OR2: hold of negedge B at posedge CLK on line 85 of \S*case_typ\S* has the limits "
     r"-0.0270:-0.0190:-0.0080, negative where only \$setuphold takes a negative limit"),
])
def test_missing_check_fails(tmp_path, capsys, cell, pin, timing_type, corners, message):
    out = tmp_path / "out"
    assert run(out, dropped(tmp_path, cell, pin, timing_type, corners)) == 1
    assert re.search(message, capsys.readouterr().err)
    assert not out.exists()


@pytest.mark.parametrize("pins, timing_type, table, message", [
    (("CLK", "D"), "hold_rising", 'fall_constraint (CONSTRAINT) { values ("0.05"); }',
     "fall_constraint on line 13 has 0 data and 0 clock slews, too few for entry 0, 0"),
    (("D", "CLK"), "min_pulse_width", 'rise_constraint (WIDTH) { values ("0.05"); }',
     "rise_constraint on line 13 has 0 slews, too few for entry 0"),
])
def test_too_small_constraint_table_fails(pins, timing_type, table, message):
    # templates without an index give tables of one value
    clock = {pin: " clock : true;" if pin == "CLK" else "" for pin in pins}
    text = f"""library (checks) {{
  lu_table_template (CONSTRAINT) {{
    variable_1 : constrained_pin_transition; variable_2 : related_pin_transition;
  }}
  lu_table_template (WIDTH) {{ variable_1 : constrained_pin_transition; }}
  cell (LATCH) {{
    pin ({pins[0]}) {{ direction : input;{clock[pins[0]]} }}
    pin ({pins[1]}) {{
      direction : input;{clock[pins[1]]}
      timing () {{
        related_pin : "CLK";
        timing_type : {timing_type};
        {table}
      }}
    }}
  }}
}}
"""
    with pytest.raises(verilog.ModelError, match=re.escape(message)):
        verilog.cell_checks(parse_liberty(text), "LATCH", "checks.lib")
