/* case library for tests/test_char_targets.py in ns and pF, with made-up delays. Both indices hold
   0.001 and 0.0186, so a slew read as a load picks another entry, and every entry differs. */
library (targets_ns) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  voltage_unit : "1V";
  lu_table_template (DELAY) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.001, 0.0186, 0.05");
    index_2 ("0.001, 0.0186, 0.05");
  }
  power_lut_template (POWER) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.001, 0.0186, 0.05");
    index_2 ("0.001, 0.0186, 0.05");
  }
  cell (DOM_OR2) {
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pin (A) { direction : input; capacitance : 0.001; }
    pin (B) { direction : input; capacitance : 0.001; }
    pin (CLK) { direction : input; capacitance : 0.002; }
    pin (Y) {
      direction : output;
      function : "CLK & (A | B)";
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (DELAY) {
          values ("0.711, 0.712, 0.713", "0.721, 0.722, 0.723", "0.731, 0.732, 0.733");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (DELAY) {
          values ("0.811, 0.812, 0.813", "0.821, 0.822, 0.823", "0.831, 0.832, 0.833");
        }
      }
    }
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
        cell_fall (DELAY) {
          values ("0.211, 0.212, 0.213", "0.221, 0.222, 0.223", "0.231, 0.232, 0.233");
        }
        cell_rise (DELAY) {
          values ("0.111, 0.112, 0.113", "0.121, 0.122, 0.123", "0.131, 0.132, 0.133");
        }
        rise_transition (DELAY) {
          values ("0.311, 0.312, 0.313", "0.321, 0.322, 0.323", "0.331, 0.332, 0.333");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "CLK & !A";
        cell_rise (DELAY) {
          values ("0.511, 0.512, 0.513", "0.521, 0.522, 0.523", "0.531, 0.532, 0.533");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "CLK & !B";
        cell_fall (DELAY) {
          values ("0.241, 0.242, 0.243", "0.251, 0.252, 0.253", "0.261, 0.262, 0.263");
        }
        cell_rise (DELAY) {
          values ("0.141, 0.142, 0.143", "0.151, 0.152, 0.153", "0.161, 0.162, 0.163");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER) {
          values ("0.911, 0.912, 0.913", "0.921, 0.922, 0.923", "0.931, 0.932, 0.933");
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.001;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("0.02"); }
      }
    }
    pin (B) { direction : input; capacitance : 0.001; }
    pin (CLK) { direction : input; clock : true; capacitance : 0.002; }
  }
}
