import os
import pathlib

import pytest

from warden.char.parse import LibertyError, parse_liberty, read_liberty

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "char"
KIT = (pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
       / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib")

TEMPLATE = """library (small) {
  lu_table_template (t3x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.2, 0.3");
    index_2 ("0.01, 0.02");
  }
  cell (X) {
    pin (Y) {
      timing () {
%s
      }
    }
  }
}
"""


def table_text(body):
    return TEMPLATE % body


def test_case_library_reads_back():
    library = read_liberty(CASES / "case_typ_1p20V_25C.lib")
    assert library.kind == "library" and library.args == ["case_typ_1p20V_25C"]
    assert library.attributes["time_unit"] == "1ns"
    assert library.attributes["capacitive_load_unit"] == ["1", "pf"]
    assert [cell.name for cell in library.all("cell")][:3] == ["INV_X1", "DOM_OR2", "SDOM_OR2"]
    inverter = library.find("cell", "INV_X1")
    output = inverter.find("pin", "Y")
    assert output.attributes == {"direction": "output", "function": "!A"}
    timing = output.find("timing")
    assert timing.args == [] and timing.attributes["related_pin"] == "A"
    rise = timing.find("cell_rise").table()
    assert rise.variables == ["input_net_transition", "total_output_net_capacitance"]
    assert rise.index_1 == [0.0186, 0.0966, 0.174]
    assert rise.index_2 == [0.001, 0.0234, 0.039]
    assert rise.values == [[0.027, 0.077, 0.127], [0.057, 0.107, 0.157], [0.087, 0.137, 0.187]]


def test_table_takes_index_from_template():
    library = read_liberty(CASES / "case_typ_1p20V_25C.lib")
    latch = library.find("cell", "SDOM_OR2")
    assert latch.find("latch").args == ["IQ", "IQN"]
    assert latch.find("latch").attributes == {"enable": "CLK", "data_in": "A | B"}
    clock = latch.find("pin", "Y").all("timing")[0]
    assert clock.attributes["timing_type"] == "rising_edge"
    fall = clock.find("cell_fall").table()
    assert fall.index_1 == [0.0186, 0.0966, 0.174] and fall.index_2 == [0.001, 0.0234, 0.039]
    assert fall.values[1] == [0.106, 0.156, 0.206]


def test_find_and_all():
    library = read_liberty(CASES / "case_typ_1p20V_25C.lib")
    assert library.find("cell", "NAND2_X1") is None
    assert len(library.find("cell", "DOM_OR2").find("pin", "Y").all("timing")) == 3
    with pytest.raises(LibertyError, match="3 groups timing"):
        library.find("cell", "DOM_OR2").find("pin", "Y").find("timing")


def test_one_dimension_and_scalar_tables():
    text = """library (small) {
  power_lut_template (p3) { variable_1 : input_transition_time; index_1 ("0.1, 0.2, 0.3"); }
  cell (X) { pin (A) { internal_power () {
    rise_power (p3) { values ("1, 2, 3"); }
    fall_power (scalar) { values ("4"); }
  } } }
}
"""
    power = parse_liberty(text).find("cell").find("pin").find("internal_power")
    rise = power.find("rise_power").table()
    assert rise.variables == ["input_transition_time"]
    assert rise.index_1 == [0.1, 0.2, 0.3] and rise.index_2 == []
    assert rise.values == [[1.0], [2.0], [3.0]]
    assert power.find("fall_power").table().values == [[4.0]]


def test_syntax_forms():
    text = """/* a comment
   over two lines */
library (small) {
  comment : "a \\
b" ;
  capacitive_load_unit (1,pf);
  area : 2
  pin (A) { direction : input; };
  pin (B) { direction : input; }
  statetable ("CLK GATE", "int_GATE") {
    table : "L L : - : L ,\\
             H - : - : N ";
  }
  define (my_flag, cell, boolean);
  bus (D) { pin (D[3:0]) { direction : input; } }
}
"""
    library = parse_liberty(text)
    assert library.attributes["comment"] == "a b"
    assert library.attributes["capacitive_load_unit"] == ["1", "pf"]
    assert library.attributes["area"] == "2"
    assert [pin.name for pin in library.all("pin")] == ["A", "B"]
    assert library.find("statetable").args == ["CLK GATE", "int_GATE"]
    assert library.find("statetable").attributes["table"] == "L L : - : L ,             H - : - : N "
    assert library.attributes["define"] == ["my_flag", "cell", "boolean"]
    assert library.find("bus", "D").find("pin").name == "D[3:0]"


def test_repeated_complex_attribute_keeps_every_value():
    library = parse_liberty("library (small) {\n  wire_load (w) {\n    fanout_length (1, 0.5);\n"
                            "    fanout_length (5, 2.5);\n  }\n}\n")
    wire_load = library.find("wire_load", "w")
    assert wire_load.every("fanout_length") == [["1", "0.5"], ["5", "2.5"]]
    assert wire_load.attributes["fanout_length"] == ["5", "2.5"]


@pytest.mark.parametrize("text, line, message", [
    ("library (a) {\n  cell (X) {\n    area : 1;\n}\n", 5, r"library \(a\) opened on line 1 is not closed"),
    ("library (a) {\n  cell (X) {\n  }\n}\n}\n", 5, r"unbalanced braces: '\}' closes no group"),
    ("library (a) {\n  cell (X) {\n    area : 1 2;\n  }\n}\n", 3, r"stray token '2'"),
    ("library (a) {\n  cell (X) {\n    area 1;\n  }\n}\n", 3, r"stray token '1' after area"),
    ("library (a) {\n  cell (X) {\n    ) area : 1;\n  }\n}\n", 3, r"stray token '\)'"),
    ("library (a) {\n  cell (X Y) {\n  }\n}\n", 2, r"stray token 'Y' in the arguments of cell"),
    ("library (a) {\n  pin (A) { }\n  pin (B) { } x\n}\n", 4, r"stray token '\}' after x"),
    ("library (a) {\n  cell (X) {\n  }\n}\ncell (Y) {\n}\n", 5, r"stray token 'cell' after the library"),
    ("library (a) {\n  comment : \"open;\n  area : 1;\n}\n", 2, r"unterminated string"),
    ("library (a) {\n  area : 1;\n}\n\"tail", 4, r"unterminated string"),
    ("library (a) {\n  /* open\n  area : 1;\n}\n", 2, r"unterminated comment"),
    ("library (a) {\n  area : 1 \\ 2;\n}\n", 2, r"stray character '\\\\'"),
    ("cell (X) {\n}\n", 1, r"stray token 'cell', expected library"),
    ("/* nothing */\n", 2, r"no library group"),
    (table_text('        cell_rise (t3x2) {\n          values ("1, 2", "3, 4, 5", "6, 7");\n        }'),
     12, r"row 2 has 3 values for 2 entries of index_2"),
    (table_text('        cell_rise (t3x2) {\n          values ("1, 2", "3, 4");\n        }'),
     12, r"2 rows of values for 3 entries of index_1"),
    (table_text('        cell_rise (t3x2) {\n          index_2 ("0.01, 0.02, 0.04");\n'
                '          values ("1, 2", "3, 4", "5, 6");\n        }'),
     13, r"row 1 has 2 values for 3 entries of index_2"),
    (table_text('        cell_rise (t3x2) {\n          values ("1, 2", "3, x", "5, 6");\n        }'),
     12, r"values of cell_rise \(t3x2\) is not a list of numbers"),
    (table_text('        cell_rise (t9) {\n          values ("1, 2", "3, 4", "5, 6");\n        }'),
     11, r"names no template of the library"),
])
def test_garbled_input_fails(text, line, message):
    with pytest.raises(LibertyError, match=message) as error:
        parse_liberty(text, source="garbled.lib")
    assert error.value.line == line
    assert str(error.value).startswith(f"garbled.lib:{line}: ")


def test_missing_file_fails(tmp_path):
    with pytest.raises(LibertyError, match="cannot read: No such file or directory") as error:
        read_liberty(tmp_path / "absent.lib")
    assert str(tmp_path / "absent.lib") in str(error.value)


def test_kit_library_reads():
    library = read_liberty(KIT)
    assert len(library.all("cell")) == 84
    inverter = library.find("cell", "sg13g2_inv_1").find("pin", "Y").find("timing")
    rise = inverter.find("cell_rise").table()
    assert len(rise.index_1) == 7 and len(rise.index_2) == 7
    assert len(rise.values) == 7 and all(len(row) == 7 for row in rise.values)
    assert rise.index_1[1] == 0.0966 and rise.index_2[1] == 0.0234
    assert rise.values[0][0] == 0.0205647 and rise.values[6][6] == 2.05537
    assert library.find("wire_load", "Zero").every("fanout_length")[2] == ["20", "0.01"]
