import pytest

from warden.char import cells, deck, liberty
from warden.char.parse import read_liberty

GRID = ((0.05, 0.2, 0.8), (0.001, 0.1))
CORNER = deck.Corner("typ_1p20V_25C", "tt", 1.2, 25.0)
COMMAND = "python -m warden.char --library warden --corner typ_1p20V_25C"


def table(base, grid=GRID):
    """Unequal entries, base + 10 per slew step + 1 per load step."""
    return [[base + 10 * slew + load for load in range(len(grid[1]))] for slew in range(len(grid[0]))]


def figures_for(cell, number):
    base = 100 * number
    arcs = []
    for arc in cell.arcs:
        grid = cell.grid or GRID
        arcs.append({edge: {"delay": table(base, grid), "slew": table(base + 0.5, grid),
                            "energy": table(base + 0.25, grid)}
                     for edge in ("rise", "fall") if getattr(arc, edge)})
    pins = {pin: {"rise": {"capacitance": 0.002 + number * 1e-4, "energy": 0.01},
                  "fall": {"capacitance": 0.004 + number * 1e-4, "energy": 0.02}} for pin in cell.inputs}
    leakage = [base + state for state in range(len(cell.states))]
    return {"arcs": arcs, "pins": pins, "leakage": leakage}


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    library = cells.library()
    figures = {cell.name: figures_for(cell, number) for number, cell in enumerate(library)}
    path = tmp_path_factory.mktemp("lib") / "warden_sg13g2_typ_1p20V_25C.lib"
    liberty.write_library(path, "warden_sg13g2_typ_1p20V_25C", CORNER, library, figures,
                          {cell.name: 1.5 for cell in library},
                          {cell.name: cell.max_capacitance for cell in library}, COMMAND, GRID)
    return path, read_liberty(path)


def test_header(written):
    path, library = written
    assert path.read_text().splitlines()[0] == f"/* made by {COMMAND} */"
    assert library.kind == "library" and library.args == ["warden_sg13g2_typ_1p20V_25C"]
    assert float(library.attributes["nom_voltage"]) == 1.2


def test_functions_and_latch(written):
    _, library = written
    latch_cell = library.find("cell", "SDOM_OR2")
    latch = latch_cell.find("latch")
    assert latch.args == ["IQ", "IQN"]
    assert latch.attributes == {"enable": "CLK", "data_in": "A | B"}
    assert latch_cell.find("pin", "Y").attributes["function"] == "IQ"
    assert library.find("cell", "DOM_OR2").find("pin", "Y").attributes["function"] == "CLK & (A | B)"


def test_table_entry_at_slew_and_load(written):
    _, library = written
    number = [cell.name for cell in cells.library()].index("DOM_OR2")
    timing = library.find("cell", "DOM_OR2").find("pin", "Y").all("timing")[0]
    assert timing.attributes["related_pin"] == "CLK"
    rise = timing.find("cell_rise").table()
    assert rise.index_1 == list(GRID[0]) and rise.index_2 == list(GRID[1])
    # slew 0.8 ns, load 0.001 pF
    assert rise.values[2][0] == 100 * number + 20
    assert rise.values == table(100 * number)


def test_pin_capacitance_is_mean_of_rise_and_fall(written):
    _, library = written
    pin = library.find("cell", "INV_X1").find("pin", "A")
    assert float(pin.attributes["rise_capacitance"]) == pytest.approx(0.002)
    assert float(pin.attributes["fall_capacitance"]) == pytest.approx(0.004)
    assert float(pin.attributes["capacitance"]) == pytest.approx(0.003)


def test_leakage_states(written):
    _, library = written
    number = [cell.name for cell in cells.library()].index("SDOM_OR2")
    cell = library.find("cell", "SDOM_OR2")
    states = cells.library()[number].states
    found = [(group.attributes["when"], float(group.attributes["value"]))
             for group in cell.all("leakage_power")]
    assert found == [(state.when, 100 * number + index) for index, state in enumerate(states)]
    assert found[0][0] == "CLK & !A & !B"
    assert float(cell.attributes["cell_leakage_power"]) == pytest.approx(100 * number + (len(states) - 1) / 2)
    inverter = library.find("cell", "INV_X1")
    assert [group.attributes["when"] for group in inverter.all("leakage_power")] == ["!A", "A"]


def test_cell_of_its_own_grid(tmp_path):
    own = cells.Cell(name="OWN_INV", inputs=("A",), output="Y", function="!A", arcs=cells.inv_x1().arcs,
                     states=cells.inv_x1().states, pin_runs=cells.inv_x1().pin_runs,
                     grid=((0.05, 0.8), (0.001, 0.01, 0.1)))
    library = [cells.inv_x1(), own]
    figures = {cell.name: figures_for(cell, number) for number, cell in enumerate(library)}
    rows = [[1.0, 2.0, 3.0], [4.0, 5.0, 6.0]]
    figures["OWN_INV"]["arcs"] = [{edge: {key: rows for key in ("delay", "slew", "energy")}
                                   for edge in ("rise", "fall")}]
    path = tmp_path / "own.lib"
    liberty.write_library(path, "own", CORNER, library, figures, {cell.name: 1.5 for cell in library},
                          {cell.name: 0.3 for cell in library}, COMMAND, GRID)
    written = read_liberty(path)
    template = written.find("lu_table_template", "TIMING_DELAY")
    assert template.numbers("index_1", template.attributes["index_1"]) == list(GRID[0])
    mine = written.find("cell", "OWN_INV").find("pin", "Y").find("timing").find("cell_rise").table()
    assert mine.index_1 == [0.05, 0.8] and mine.index_2 == [0.001, 0.01, 0.1]
    assert mine.values[1][2] == 6.0
    other = written.find("cell", "INV_X1").find("pin", "Y").find("timing").find("cell_rise").table()
    assert other.index_1 == list(GRID[0]) and other.index_2 == list(GRID[1])


def test_inverter_tables_hold_the_kit_points_and_more(written):
    _, library = written
    rise = library.find("cell", "INV_X1").find("pin", "Y").find("timing").find("cell_rise").table()
    assert set(deck.SLEWS_NS) < set(rise.index_1) and set(deck.LOADS_PF) < set(rise.index_2)
    assert {0.0038, 0.0066, 0.0122} < set(rise.index_2) and 0.0576 in rise.index_1
    assert rise.values == table(0, cells.INV_X1_GRID)
