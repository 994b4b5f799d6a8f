from pathlib import Path

HEADER = """*SPEF "IEEE 1481-1998"
*DESIGN "{name}"
*DATE "none"
*VENDOR "Domino-Warden tests"
*PROGRAM "tests/spef_cases.py"
*VERSION "1"
*DESIGN_FLOW "NETLIST_TYPE_VERILOG"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*PORTS
{ports}
"""


def net(name, connections, caps, resistors):
    """One net: connections as (node, direction, cell or None for a port), caps to ground in fF, and
    resistors in ohm between nodes."""
    lines = [f"*D_NET {name} {sum(value for _, value in caps):.3f}", "*CONN"]
    for node, direction, cell in connections:
        lines.append(f"*P {node} {direction}" if cell is None else f"*I {node} {direction} *D {cell}")
    lines.append("*CAP")
    lines += [f"{number} {node} {value}" for number, (node, value) in enumerate(caps, 1)]
    lines.append("*RES")
    lines += [f"{number} {first} {second} {value}" for number, (first, second, value) in enumerate(resistors, 1)]
    lines.append("*END")
    return "\n".join(lines) + "\n"


def star(name, driver, loads, cap=0.1, resistance=1.0):
    """A driver with one resistor to each load, and the same cap on every node."""
    nodes = [driver] + loads
    return net(name, nodes, [(node, cap) for node, _, _ in nodes],
               [(driver[0], node, resistance) for node, _, _ in loads])


def spef(name, ports, nets):
    text = HEADER.format(name=name, ports="\n".join(f"{port} {direction}" for port, direction in ports))
    return text + "\n" + "\n".join(nets)


def edges():
    return spef("edges", [("clk", "I"), ("a", "I"), ("b", "I"), ("y_dom", "O"), ("y_sdom", "O")], [
        star("clk", ("clk", "I", None), [("u_dom:CLK", "I", "DOM_OR2"), ("u_sdom:CLK", "I", "SDOM_OR2")]),
        star("a", ("a", "I", None), [("u_dom:A", "I", "DOM_OR2")]),
        star("b", ("b", "I", None), [("u_sdom:B", "I", "SDOM_OR2")]),
        star("low", ("u_tie_low:Y", "O", "TIELO"), [("u_dom:B", "I", "DOM_OR2"), ("u_sdom:A", "I", "SDOM_OR2")]),
        star("y_dom", ("u_dom:Y", "O", "DOM_OR2"), [("y_dom", "O", None)]),
        star("y_sdom", ("u_sdom:Y", "O", "SDOM_OR2"), [("y_sdom", "O", None)]),
    ])


def widths():
    cells = [("u_dom_high", "DOM_OR2", "dom_high"), ("u_dom_low", "DOM_OR2", "dom_low"),
             ("u_sdom_high", "SDOM_OR2", "sdom_high"), ("u_sdom_low", "SDOM_OR2", "sdom_low")]
    nets = [star(f"clk_{tag}", (f"clk_{tag}", "I", None), [(f"{instance}:CLK", "I", cell)])
            for instance, cell, tag in cells]
    nets.append(star("low", ("u_tie_low:Y", "O", "TIELO"),
                     [(f"{instance}:{pin}", "I", cell) for instance, cell, _ in cells for pin in ("A", "B")]))
    nets += [star(f"y_{tag}", (f"{instance}:Y", "O", cell), [(f"y_{tag}", "O", None)])
             for instance, cell, tag in cells]
    ports = [(f"clk_{tag}", "I") for _, _, tag in cells] + [(f"y_{tag}", "O") for _, _, tag in cells]
    return spef("widths", ports, nets)


def two_node(name, driver, load, cap, resistance):
    """A wire of one resistor with half its cap at each end."""
    return net(name, [driver, load], [(driver[0], cap / 2), (load[0], cap / 2)], [(driver[0], load[0], resistance)])


def block():
    """Wires of about the routed block's size on the netlist of warden_central."""
    clock_loads = [("u_or_ab:CLK", "I", "DOM_OR2", 1.0, 25.0), ("u_or_cd:CLK", "I", "DOM_OR2", 1.0, 25.0),
                   ("u_or_abcd:CLK", "I", "SDOM_OR2", 1.5, 35.0), ("u_ready:CLK", "I", "DOM_OR2", 1.5, 35.0)]
    clock = net("clock_domino", [("u_clock:Y", "O", "INV_X1")] + [load[:3] for load in clock_loads],
                [("u_clock:Y", 1.0), ("clock_domino:1", 2.0)] + [(load[0], load[3]) for load in clock_loads],
                [("u_clock:Y", "clock_domino:1", 20.0)] + [("clock_domino:1", load[0], load[4])
                                                          for load in clock_loads])
    nets = [two_node("clk", ("clk", "I", None), ("u_clock:A", "I", "INV_X1"), 3.0, 40.0)]
    for port, pin in (("a", "u_or_ab:A"), ("b", "u_or_ab:B"), ("c", "u_or_cd:A"), ("d", "u_or_cd:B")):
        nets.append(two_node(port, (port, "I", None), (pin, "I", "DOM_OR2"), 2.0, 30.0))
    nets.append(clock)
    nets.append(two_node("or_ab", ("u_or_ab:Y", "O", "DOM_OR2"), ("u_or_abcd:A", "I", "SDOM_OR2"), 1.5, 25.0))
    nets.append(two_node("or_cd", ("u_or_cd:Y", "O", "DOM_OR2"), ("u_or_abcd:B", "I", "SDOM_OR2"), 1.5, 25.0))
    nets.append(two_node("y", ("u_or_abcd:Y", "O", "SDOM_OR2"), ("y", "O", None), 2.0, 30.0))
    nets.append(two_node("ready", ("u_ready:Y", "O", "DOM_OR2"), ("ready", "O", None), 2.0, 30.0))
    nets.append(two_node("high", ("u_tie_high:Y", "O", "TIEHI"), ("u_ready:A", "I", "DOM_OR2"), 0.5, 10.0))
    nets.append(two_node("low", ("u_tie_low:Y", "O", "TIELO"), ("u_ready:B", "I", "DOM_OR2"), 0.5, 10.0))
    ports = [(port, "I") for port in ("clk", "a", "b", "c", "d")] + [("y", "O"), ("ready", "O")]
    return spef("warden_central", ports, nets)


def write(folder):
    """The three cases' parasitics in a folder, by their design names."""
    folder = Path(folder)
    for name, text in (("edges", edges()), ("widths", widths()), ("warden_central", block())):
        (folder / f"{name}.spef").write_text(text)
    return folder
