import pytest

from warden.char import compare
from warden.char.parse import LibertyError, parse_liberty

TEMPLATE = """library (test) {{
  lu_table_template (DELAY) {{
    variable_1 : input_net_transition;
    index_1 ("0.01, 0.1");
  }}
  cell (INV) {{
    area : 1.2;
    pin (A) {{ direction : input; capacitance : {capacitance}; }}
    pin (Y) {{
      direction : output;
      timing () {{
        related_pin : "A";
        cell_rise (DELAY) {{ values ("{delay}, 1.0"); }}
      }}
    }}
  }}
}}
"""


def library(delay=0.1, capacitance=0.002):
    return parse_liberty(TEMPLATE.format(delay=delay, capacitance=capacitance))


def listed(old, new):
    _, larger = compare.report(compare.compare(old, new))
    return [entry.where for entry in larger]


@pytest.mark.parametrize("step, shown", [(0.0021, True), (0.0019, False)])
def test_time_past_both_bounds_is_listed(step, shown):
    # 2.1 ps on 100 ps is also 2.1 %, past both bounds; 1.9 ps is within the absolute one
    assert bool(listed(library(), library(delay=0.1 + step))) is shown


def test_time_within_one_percent_of_a_long_delay_agrees():
    # 3 ps on 1 ns is 0.3 %
    assert listed(library(delay=1.0), library(delay=1.003)) == []


@pytest.mark.parametrize("share, shown", [(1.0101, True), (1.0099, False)])
def test_capacitance_past_one_percent_is_listed(share, shown):
    assert bool(listed(library(), library(capacitance=0.002 * share))) is shown


@pytest.mark.parametrize("order", [1, -1])
def test_both_orders_list_the_same_entries_largest_first(order):
    old, new = (library(), library(delay=0.11, capacitance=0.0021))[::order]
    _, larger = compare.report(compare.compare(old, new))
    assert [entry.where for entry in larger] == ["cell(INV)/pin(Y)/timing(A,,)/cell_rise(DELAY)[0][0]",
                                                 "cell(INV)/pin(A).capacitance"]


def test_entry_in_one_library_only_fails():
    other = parse_liberty(TEMPLATE.format(delay=0.1, capacitance=0.002).replace("area : 1.2;", ""))
    with pytest.raises(LibertyError, match="in one library only"):
        compare.compare(library(), other)


def test_garbled_library_fails(tmp_path, capsys):
    good, bad = tmp_path / "good.lib", tmp_path / "bad.lib"
    good.write_text(TEMPLATE.format(delay=0.1, capacitance=0.002))
    bad.write_text(TEMPLATE.format(delay="0.1 0.2", capacitance="x"))
    assert compare.main([str(good), str(bad)]) == 1
    assert capsys.readouterr().err.startswith("no comparison")
    assert compare.main([str(good), str(tmp_path / "missing.lib")]) == 1
