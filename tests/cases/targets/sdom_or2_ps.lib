/* case library for tests/test_char_targets.py in ps and fF, with the figures of the case in ns and pF
   at other places of its tables */
library (targets_ps) {
  delay_model : table_lookup;
  time_unit : "1ps";
  capacitive_load_unit (1,ff);
  voltage_unit : "1V";
  lu_table_template (DELAY) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 18.6, 50");
    index_2 ("0.5, 1, 2");
  }
  cell (SDOM_OR2) {
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    latch (IQ, IQN) { enable : "CLK"; data_in : "A | B"; }
    pin (Y) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (DELAY) {
          values ("110, 111, 112", "120, 121, 122", "130, 131, 132");
        }
        cell_fall (DELAY) {
          values ("210, 211, 212", "220, 221, 222", "230, 231, 232");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "CLK & !B";
        cell_rise (DELAY) {
          values ("140, 141, 142", "150, 151, 152", "160, 161, 162");
        }
      }
    }
    pin (A) { direction : input; capacitance : 1; }
    pin (B) { direction : input; capacitance : 1; }
    pin (CLK) { direction : input; clock : true; capacitance : 2; }
  }
}
