/* case library for tests/test_char_parse.py and tests/test_char_verilog.py,
   fast_1p32V_m40C with made-up delays and timing checks */
library (case_fast_1p32V_m40C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  nom_voltage : 1.32;
  nom_temperature : -40;
  operating_conditions (case_fast_1p32V_m40C) { process : 1; temperature : -40; voltage : 1.32; }
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174");
    index_2 ("0.001, 0.0234, 0.039");
  }
  lu_table_template (CONSTRAINT) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 1.263");
    index_2 ("0.0186, 1.263");
  }
  lu_table_template (WIDTH) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 1.263");
  }
  cell (INV_X1) {
    area : 3.6288;
    pin (A) { direction : input; capacitance : 0.002; }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.02025, 0.05775, 0.09525", \
            "0.04275, 0.08025, 0.11775", \
            "0.06525, 0.10275, 0.14025" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.0255, 0.063, 0.1005", \
            "0.048, 0.0855, 0.123", \
            "0.0705, 0.108, 0.1455" \
          );
        }
      }
    }
  }
  cell (DOM_OR2) {
    area : 9.0720;
    pin (A) {
      direction : input;
      capacitance : 0.002;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (CONSTRAINT) {
          index_1 ("0.0186, 1.263");
          index_2 ("0.0186, 1.263");
          values ("0.041, 0.02", "0.137, 0.116");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        fall_constraint (CONSTRAINT) {
          index_1 ("0.0186, 1.263");
          index_2 ("0.0186, 1.263");
          values ("-0.031, -0.052", "0.065, 0.044");
        }
      }
    }
    pin (B) {
      direction : input;
      capacitance : 0.002;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (CONSTRAINT) {
          index_1 ("0.0186, 1.263");
          index_2 ("0.0186, 1.263");
          values ("0.045, 0.024", "0.141, 0.12");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        fall_constraint (CONSTRAINT) {
          index_1 ("0.0186, 1.263");
          index_2 ("0.0186, 1.263");
          values ("-0.027, -0.048", "0.069, 0.048");
        }
      }
    }
    pin (CLK) {
      direction : input;
      capacitance : 0.003;
      clock : true;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (WIDTH) {
          index_1 ("0.0186, 1.263");
          values ("0.162, 0.305");
        }
        fall_constraint (WIDTH) {
          index_1 ("0.0186, 1.263");
          values ("0.093, 0.236");
        }
      }
    }
    pin (Y) {
      direction : output;
      function : "CLK & (A | B)";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_3x3) {
          values ( \
            "0.03075, 0.06825, 0.10575", \
            "0.05325, 0.09075, 0.12825", \
            "0.07575, 0.11325, 0.15075" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        cell_rise (delay_3x3) {
          values ( \
            "0.036, 0.0735, 0.111", \
            "0.0585, 0.096, 0.1335", \
            "0.081, 0.1185, 0.156" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        cell_rise (delay_3x3) {
          values ( \
            "0.04125, 0.07875, 0.11625", \
            "0.06375, 0.10125, 0.13875", \
            "0.08625, 0.12375, 0.16125" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.0465, 0.084, 0.1215", \
            "0.069, 0.1065, 0.144", \
            "0.0915, 0.129, 0.1665" \
          );
        }
      }
    }
  }
  cell (SDOM_OR2) {
    area : 12.7008;
    latch (IQ, IQN) { enable : "CLK"; data_in : "A | B"; }
    pin (A) {
      direction : input;
      capacitance : 0.002;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (CONSTRAINT) {
          index_1 ("0.0186, 1.263");
          index_2 ("0.0186, 1.263");
          values ("0.064, 0.043", "0.16, 0.139");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        fall_constraint (CONSTRAINT) {
          index_1 ("0.0186, 1.263");
          index_2 ("0.0186, 1.263");
          values ("0.018, -0.003", "0.114, 0.093");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (CONSTRAINT) {
          index_1 ("0.0186, 1.263");
          index_2 ("0.0186, 1.263");
          values ("-0.061, -0.082", "0.035, 0.014");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (CONSTRAINT) {
          index_1 ("0.0186, 1.263");
          index_2 ("0.0186, 1.263");
          values ("0.107, 0.086", "0.203, 0.182");
        }
      }
    }
    pin (B) {
      direction : input;
      capacitance : 0.002;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (CONSTRAINT) {
          index_1 ("0.0186, 1.263");
          index_2 ("0.0186, 1.263");
          values ("0.069, 0.048", "0.165, 0.144");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        fall_constraint (CONSTRAINT) {
          index_1 ("0.0186, 1.263");
          index_2 ("0.0186, 1.263");
          values ("0.015, -0.006", "0.111, 0.09");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (CONSTRAINT) {
          index_1 ("0.0186, 1.263");
          index_2 ("0.0186, 1.263");
          values ("-0.057, -0.078", "0.039, 0.018");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (CONSTRAINT) {
          index_1 ("0.0186, 1.263");
          index_2 ("0.0186, 1.263");
          values ("0.113, 0.092", "0.209, 0.188");
        }
      }
    }
    pin (CLK) {
      direction : input;
      capacitance : 0.003;
      clock : true;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (WIDTH) {
          index_1 ("0.0186, 1.263");
          values ("0.241, 0.384");
        }
        fall_constraint (WIDTH) {
          index_1 ("0.0186, 1.263");
          values ("0.105, 0.248");
        }
      }
    }
    pin (Y) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_3x3) {
          values ( \
            "0.05175, 0.08925, 0.12675", \
            "0.07425, 0.11175, 0.14925", \
            "0.09675, 0.13425, 0.17175" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.057, 0.0945, 0.132", \
            "0.0795, 0.117, 0.1545", \
            "0.102, 0.1395, 0.177" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_3x3) {
          values ( \
            "0.06225, 0.09975, 0.13725", \
            "0.08475, 0.12225, 0.15975", \
            "0.10725, 0.14475, 0.18225" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        cell_rise (delay_3x3) {
          values ( \
            "0.0675, 0.105, 0.1425", \
            "0.09, 0.1275, 0.165", \
            "0.1125, 0.15, 0.1875" \
          );
        }
      }
    }
  }
  cell (TIEHI) {
    area : 3.6288;
    pin (Y) { direction : output; function : "1"; }
  }
  cell (TIELO) {
    area : 3.6288;
    pin (Y) { direction : output; function : "0"; }
  }
  cell (TAP) {
    area : 1.8144;
  }
  cell (FILL_X1) {
    area : 0.9072;
  }
  cell (FILL_X2) {
    area : 1.8144;
  }
  cell (FILL_X4) {
    area : 3.6288;
  }
}
