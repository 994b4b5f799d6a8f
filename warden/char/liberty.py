from .constraints import CONSTRAINT_SLEWS_NS

HEADER = """\
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.006;
  default_input_pin_cap : 0.006;
  default_leakage_power_density : 0;
  default_max_capacitance : {max_capacitance};
  default_max_transition : {max_transition};
  default_output_pin_cap : 0;
  in_place_swap_mode : match_footprint;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : {temp};
  nom_voltage : {vdd};
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  voltage_map (VDD, {vdd});
  voltage_map (VSS, 0);
  operating_conditions ({library}) {{
    process : 1;
    temperature : {temp};
    voltage : {vdd};
  }}
  default_operating_conditions : {library};
  lu_table_template (TIMING_DELAY) {{
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("{slews}");
    index_2 ("{loads}");
  }}
  lu_table_template (CONSTRAINT) {{
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("{constraint_slews}");
    index_2 ("{constraint_slews}");
  }}
  lu_table_template (WIDTH) {{
    variable_1 : constrained_pin_transition;
    index_1 ("{constraint_slews}");
  }}
  power_lut_template (POWER) {{
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("{slews}");
    index_2 ("{loads}");
  }}
"""

CONSTRAINT_ORDER = ("setup_rising", "hold_rising", "setup_falling", "hold_falling")

TABLES = {
    "rise": (("cell_rise", "delay"), ("rise_transition", "slew")),
    "fall": (("cell_fall", "delay"), ("fall_transition", "slew")),
}


def number(value):
    text = f"{value:.6g}"
    return "0" if text == "-0" else text


def indices(values):
    return ", ".join(number(value) for value in values)


def table(lines, indent, name, template, rows, grid):
    pad = " " * indent
    lines.append(f"{pad}{name} ({template}) {{")
    lines.append(f'{pad}  index_1 ("{indices(grid[0])}");')
    lines.append(f'{pad}  index_2 ("{indices(grid[1])}");')
    lines.append(f"{pad}  values ( \\")
    for index, row in enumerate(rows):
        end = ", \\" if index < len(rows) - 1 else " \\"
        lines.append(f'{pad}    "{indices(row)}"{end}')
    lines.append(f"{pad}  );")
    lines.append(f"{pad}}}")


def width(lines, indent, name, values):
    pad = " " * indent
    lines.append(f"{pad}{name} (WIDTH) {{")
    lines.append(f'{pad}  index_1 ("{indices(CONSTRAINT_SLEWS_NS)}");')
    lines.append(f'{pad}  values ("{indices(values)}");')
    lines.append(f"{pad}}}")


def scalar(lines, indent, name, value):
    pad = " " * indent
    lines.append(f'{pad}{name} (scalar) {{ values ("{number(value)}"); }}')


def write_cell(lines, cell, figures, area, max_capacitance, grid):
    lines.append(f"  cell ({cell.name}) {{")
    lines.append(f"    area : {number(area)};")
    if cell.physical:
        lines.append("    dont_touch : true;")
        lines.append("    dont_use : true;")
        if cell.name.startswith("FILL"):
            lines.append("    is_filler_cell : true;")
    leakage = figures.get("leakage", [])
    lines.append(f"    cell_leakage_power : {number(sum(leakage) / len(leakage) if leakage else 0)};")
    for state, value in zip(cell.states, leakage):
        if state.when:
            lines.append("    leakage_power () {")
            lines.append(f"      value : {number(value)};")
            lines.append(f'      when : "{state.when}";')
            lines.append("    }")
    lines.append(f"    pg_pin ({cell.supply}) {{ pg_type : primary_power; voltage_name : VDD; }}")
    lines.append(f"    pg_pin ({cell.ground}) {{ pg_type : primary_ground; voltage_name : VSS; }}")
    if cell.latch:
        enable, data = cell.latch
        lines.append(f'    latch (IQ, IQN) {{ enable : "{enable}"; data_in : "{data}"; }}')
    if cell.flop:
        clock, data, clear = cell.flop
        lines.append(f'    ff (IQ, IQN) {{ next_state : "{data}"; clocked_on : "{clock}"; clear : "{clear}"; }}')
    if cell.output:
        function = "IQ" if cell.latch or cell.flop else cell.function
        lines.append(f"    pin ({cell.output}) {{")
        lines.append("      direction : output;")
        lines.append(f'      function : "{function}";')
        lines.append(f"      related_power_pin : {cell.supply};")
        lines.append(f"      related_ground_pin : {cell.ground};")
        if cell.arcs:
            lines.append(f"      min_capacitance : {number(grid[1][0])};")
            lines.append(f"      max_capacitance : {number(max_capacitance)};")
        for number_, arc in enumerate(cell.arcs):
            tables = figures["arcs"][number_]
            lines.append("      timing () {")
            lines.append(f'        related_pin : "{arc.related}";')
            lines.append(f"        timing_sense : {arc.sense};")
            lines.append(f"        timing_type : {arc.timing_type};")
            if arc.when:
                lines.append(f'        when : "{arc.when}";')
            for edge in ("rise", "fall"):
                if edge in tables:
                    for name, key in TABLES[edge]:
                        table(lines, 8, name, "TIMING_DELAY", tables[edge][key], grid)
            lines.append("      }")
        for number_, arc in enumerate(cell.arcs):
            tables = figures["arcs"][number_]
            lines.append("      internal_power () {")
            lines.append(f'        related_pin : "{arc.related}";')
            if arc.when:
                lines.append(f'        when : "{arc.when}";')
            for edge in ("rise", "fall"):
                if edge in tables:
                    table(lines, 8, f"{edge}_power", "POWER", tables[edge]["energy"], grid)
            lines.append("      }")
        lines.append("    }")
    for pin in cell.inputs:
        pins = figures["pins"].get(pin, {})
        lines.append(f"    pin ({pin}) {{")
        lines.append("      direction : input;")
        lines.append(f"      related_power_pin : {cell.supply};")
        lines.append(f"      related_ground_pin : {cell.ground};")
        if pin == cell.clock:
            lines.append("      clock : true;")
        rise, fall = pins["rise"]["capacitance"], pins["fall"]["capacitance"]
        lines.append(f"      capacitance : {number((rise + fall) / 2)};")
        lines.append(f"      rise_capacitance : {number(rise)};")
        lines.append(f"      fall_capacitance : {number(fall)};")
        lines.append(f"      max_transition : {number(grid[0][-1])};")
        checks = figures.get("constraints", {"pins": {}, "width": {}})
        for timing_type in CONSTRAINT_ORDER:
            tables = checks["pins"].get(pin, {}).get(timing_type)
            if not tables:
                continue
            lines.append("      timing () {")
            lines.append(f'        related_pin : "{cell.clock}";')
            lines.append(f"        timing_type : {timing_type};")
            for edge in ("rise", "fall"):
                if edge in tables:
                    table(lines, 8, f"{edge}_constraint", "CONSTRAINT", tables[edge],
                          (CONSTRAINT_SLEWS_NS, CONSTRAINT_SLEWS_NS))
            lines.append("      }")
        if pin == cell.clock and checks["width"]:
            lines.append("      timing () {")
            lines.append(f'        related_pin : "{pin}";')
            lines.append("        timing_type : min_pulse_width;")
            for edge in ("rise", "fall"):
                if edge in checks["width"]:
                    width(lines, 8, f"{edge}_constraint", checks["width"][edge])
            lines.append("      }")
        if "energy" in pins["rise"] and "energy" in pins["fall"]:
            lines.append("      internal_power () {")
            scalar(lines, 8, "rise_power", pins["rise"]["energy"])
            scalar(lines, 8, "fall_power", pins["fall"]["energy"])
            lines.append("      }")
        lines.append("    }")
    lines.append("  }")


def write_library(path, library, corner, cells, figures, areas, max_capacitance, command, grid):
    lines = [f"/* made by {command} */", f"library ({library}) {{"]
    lines.append(HEADER.format(
        library=library, temp=number(corner.temp), vdd=number(corner.vdd),
        slews=indices(grid[0]), loads=indices(grid[1]),
        max_capacitance=number(grid[1][-1]), max_transition=number(grid[0][-1]),
        constraint_slews=indices(CONSTRAINT_SLEWS_NS)).rstrip("\n"))
    for cell in cells:
        write_cell(lines, cell, figures[cell.name], areas[cell.name], max_capacitance[cell.name], cell.grid or grid)
    lines.append("}")
    path.write_text("\n".join(lines) + "\n")
