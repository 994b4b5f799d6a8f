import re

import pytest

from warden.char import cells, deck

VDD = 1.2
CORNER = deck.Corner("typ_1p20V_25C", "tt", VDD, 25.0)


def points_of(text, source):
    line = next(line for line in text.splitlines() if line.startswith(f"{source} "))
    numbers = re.search(r"pwl\((.*)\)", line).group(1).replace("n", "").split()
    return [(float(numbers[index]), float(numbers[index + 1])) for index in range(0, len(numbers), 2)]


def flat(points):
    return [value for point in points for value in point]


def test_waveform_with_setup_steps():
    start = {"A": 0, "CLK": 0}
    steps = ({"CLK": 1}, {"CLK": 0}, {"A": 1})
    clock = deck.waveform("CLK", start, steps, VDD, 2.0, edge=(True, 8.0, 0.5))
    assert flat(clock) == pytest.approx(flat([(0, 0), (1.975, 0), (2.025, VDD), (3.975, VDD), (4.025, 0),
                                              (8.0, 0), (8.5, VDD)]))
    data = deck.waveform("A", start, steps, VDD, 2.0)
    assert flat(data) == pytest.approx(flat([(0, 0), (5.975, 0), (6.025, VDD)]))
    assert deck.waveform("B", start, steps, VDD, 2.0) == [(0, 0)]


@pytest.mark.parametrize("slew", [deck.SLEWS_NS[0], deck.SLEWS_NS[2], deck.SLEWS_NS[-1]])
def test_measured_ramp_lasts_slew_over_0_6(tmp_path, slew):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt INV_X1 A Y VDD VSS\n.ends INV_X1\n")
    cell = cells.inv_x1()
    sequence = cell.arcs[0].fall[0]
    text, when = deck.arc_deck(cell, sequence, slew, (0.001, 0.039), CORNER, netlist)
    (begin, low), (end, high) = points_of(text, "VA")[-2:]
    assert (low, high) == (0, VDD)
    assert begin == pytest.approx(when.edge_start, abs=1e-6)
    assert end - begin == pytest.approx(slew / 0.6, rel=1e-5)


def test_waveform_refuses_pin_already_at_its_edge_level():
    with pytest.raises(deck.DeckError, match="already high"):
        deck.waveform("A", {"A": 0}, ({"A": 1},), VDD, 2.0, edge=(True, 4.0, 0.3))
    with pytest.raises(deck.DeckError, match="already low"):
        deck.waveform("A", {"A": 0}, (), VDD, 2.0, edge=(False, 4.0, 0.3))


def test_subcircuit_ports(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt INV_X1B Z A VDD VSS\n.ends\n.SUBCKT INV_X1 Y A VDD VSS\n.ENDS\n")
    assert deck.subcircuit_ports(netlist, "INV_X1") == ("Y", "A", "VDD", "VSS")
    with pytest.raises(deck.DeckError, match="no .subckt INV_X2"):
        deck.subcircuit_ports(netlist, "INV_X2")


def test_instance_follows_port_order_and_refuses_open_port():
    connections = {"A": "in_a", "Y": "out_0", "VDD": "vdd_0", "VSS": "vss"}
    line = deck.instance(0, ("Y", "A", "VDD", "VSS"), "INV_X1", connections)
    assert line == "X0 out_0 in_a vdd_0 vss INV_X1"
    del connections["VDD"]
    with pytest.raises(deck.DeckError, match="port VDD"):
        deck.instance(0, ("Y", "A", "VDD", "VSS"), "INV_X1", connections)


def test_arc_deck_has_one_supply_and_load_per_copy(tmp_path):
    netlist = tmp_path / "DOM_OR2.spice"
    netlist.write_text(".subckt DOM_OR2 A B CLK Y VDD VSS\n.ends DOM_OR2\n")
    cell = next(cell for cell in cells.library() if cell.name == "DOM_OR2")
    loads = (0.001, 0.039, 0.3)
    text, _ = deck.arc_deck(cell, cell.arcs[0].rise[0], 0.174, loads, CORNER, netlist)
    lines = text.splitlines()
    supplies = [line for line in lines if line.startswith("VDD")]
    assert supplies == [f"VDD{copy} vdd_{copy} 0 1.2" for copy in range(3)]
    capacitors = [line for line in lines if line.startswith("CL")]
    assert capacitors == ["CL0 out_0 0 1f", "CL1 out_1 0 39f", "CL2 out_2 0 300f"]
    assert [line for line in lines if line.startswith("X")] == [
        f"X{copy} in_a in_b in_clk out_{copy} vdd_{copy} vss DOM_OR2" for copy in range(3)]
    assert sorted(line.split()[0] for line in lines if re.match(r"V(A|B|CLK) ", line)) == ["VA", "VB", "VCLK"]


@pytest.mark.parametrize("cell", [cell for cell in cells.library() + cells.kit_library() if not cell.physical],
                         ids=lambda cell: cell.name)
def test_every_sequence_of_the_libraries_makes_a_deck(tmp_path, cell):
    ports = list(cell.inputs) + [cell.output, cell.supply, cell.ground]
    netlist = tmp_path / "cell.spice"
    netlist.write_text(f".subckt {cell.name} {' '.join(ports)}\n.ends\n")
    sequences = [sequence for _, _, _, sequence in cell.sequences()]
    sequences += [sequence for pins in cell.pin_runs.values() for sequence in pins]
    for sequence in sequences:
        text, _ = deck.arc_deck(cell, sequence, deck.SLEWS_NS[0], deck.LOADS_PF, CORNER, netlist)
        assert text.count(f" {cell.name}\n") == len(deck.LOADS_PF)
    if cell.states:
        text, _ = deck.state_deck(cell, CORNER, netlist, deck.LOADS_PF[0])
        assert text.count(f" {cell.name}\n") == len(cell.states)


@pytest.mark.parametrize("cell", cells.kit_library(), ids=lambda cell: cell.name)
def test_kit_cells_keep_the_kit_points(cell):
    slews, loads = cell.grid or (deck.DENSE_SLEWS_NS, deck.DENSE_LOADS_PF)
    assert list(slews) == sorted(slews) and list(loads) == sorted(loads)
    assert set(deck.SLEWS_NS) <= set(slews) <= set(deck.DENSE_SLEWS_NS)
    assert set(deck.LOADS_PF) <= set(loads) <= set(deck.DENSE_LOADS_PF)
