from pathlib import Path

HERE = Path(__file__).resolve().parent
HEADER = """// made by python tests/cases/block_timing/write_spef.py for the timing tests, not an extraction
*SPEF "IEEE 1481-1998"
*DESIGN "{name}"
*DATE "none"
*VENDOR "Domino-Warden tests"
*PROGRAM "tests/cases/block_timing/write_spef.py"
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


def net(name, driver, loads):
    """A star from the driver, each node a port (cell None) or an instance pin."""
    nodes = [driver] + loads
    lines = [f"*D_NET {name} {0.1 * len(nodes):.1f}", "*CONN"]
    for node, direction, cell in nodes:
        lines.append(f"*P {node} {direction}" if cell is None else f"*I {node} {direction} *D {cell}")
    lines.append("*CAP")
    lines += [f"{number} {node} 0.1" for number, (node, _, _) in enumerate(nodes, 1)]
    lines.append("*RES")
    lines += [f"{number} {driver[0]} {node} 1.0" for number, (node, _, _) in enumerate(loads, 1)]
    lines.append("*END")
    return "\n".join(lines) + "\n"


def spef(name, ports, nets):
    text = HEADER.format(name=name, ports="\n".join(f"{port} {direction}" for port, direction in ports))
    return text + "\n" + "\n".join(net(*item) for item in nets)


def edges():
    return spef("edges", [("clk", "I"), ("a", "I"), ("b", "I"), ("y_dom", "O"), ("y_sdom", "O")], [
        ("clk", ("clk", "I", None), [("u_dom:CLK", "I", "DOM_OR2"), ("u_sdom:CLK", "I", "SDOM_OR2")]),
        ("a", ("a", "I", None), [("u_dom:A", "I", "DOM_OR2")]),
        ("b", ("b", "I", None), [("u_sdom:B", "I", "SDOM_OR2")]),
        ("low", ("u_tie_low:Y", "O", "TIELO"), [("u_dom:B", "I", "DOM_OR2"), ("u_sdom:A", "I", "SDOM_OR2")]),
        ("y_dom", ("u_dom:Y", "O", "DOM_OR2"), [("y_dom", "O", None)]),
        ("y_sdom", ("u_sdom:Y", "O", "SDOM_OR2"), [("y_sdom", "O", None)]),
    ])


def widths():
    cells = [("u_dom_high", "DOM_OR2", "dom_high"), ("u_dom_low", "DOM_OR2", "dom_low"),
             ("u_sdom_high", "SDOM_OR2", "sdom_high"), ("u_sdom_low", "SDOM_OR2", "sdom_low")]
    nets = [(f"clk_{tag}", (f"clk_{tag}", "I", None), [(f"{instance}:CLK", "I", cell)])
            for instance, cell, tag in cells]
    nets.append(("low", ("u_tie_low:Y", "O", "TIELO"),
                 [(f"{instance}:{pin}", "I", cell) for instance, cell, _ in cells for pin in ("A", "B")]))
    nets += [(f"y_{tag}", (f"{instance}:Y", "O", cell), [(f"y_{tag}", "O", None)]) for instance, cell, tag in cells]
    ports = [(f"clk_{tag}", "I") for _, _, tag in cells] + [(f"y_{tag}", "O") for _, _, tag in cells]
    return spef("widths", ports, nets)


if __name__ == "__main__":
    (HERE / "edges.spef").write_text(edges())
    (HERE / "widths.spef").write_text(widths())
