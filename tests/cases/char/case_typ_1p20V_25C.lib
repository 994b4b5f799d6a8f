/* case library for tests/test_char_parse.py and tests/test_char_verilog.py,
   typ_1p20V_25C with made-up delays and timing checks */
library (case_typ_1p20V_25C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  nom_voltage : 1.2;
  nom_temperature : 25;
  operating_conditions (case_typ_1p20V_25C) { process : 1; temperature : 25; voltage : 1.2; }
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
            "0.027, 0.077, 0.127", \
            "0.057, 0.107, 0.157", \
            "0.087, 0.137, 0.187" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.034, 0.084, 0.134", \
            "0.064, 0.114, 0.164", \
            "0.094, 0.144, 0.194" \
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
          values ("0.052, 0.031", "0.148, 0.127");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        fall_constraint (CONSTRAINT) {
          index_1 ("0.0186, 1.263");
          index_2 ("0.0186, 1.263");
          values ("-0.024, -0.045", "0.072, 0.051");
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
          values ("0.057, 0.036", "0.153, 0.132");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        fall_constraint (CONSTRAINT) {
          index_1 ("0.0186, 1.263");
          index_2 ("0.0186, 1.263");
          values ("-0.019, -0.04", "0.077, 0.056");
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
          values ("0.214, 0.357");
        }
        fall_constraint (WIDTH) {
          index_1 ("0.0186, 1.263");
          values ("0.121, 0.264");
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
            "0.041, 0.091, 0.141", \
            "0.071, 0.121, 0.171", \
            "0.101, 0.151, 0.201" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        cell_rise (delay_3x3) {
          values ( \
            "0.048, 0.098, 0.148", \
            "0.078, 0.128, 0.178", \
            "0.108, 0.158, 0.208" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        cell_rise (delay_3x3) {
          values ( \
            "0.055, 0.105, 0.155", \
            "0.085, 0.135, 0.185", \
            "0.115, 0.165, 0.215" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.062, 0.112, 0.162", \
            "0.092, 0.142, 0.192", \
            "0.122, 0.172, 0.222" \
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
          values ("0.078, 0.057", "0.174, 0.153");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        fall_constraint (CONSTRAINT) {
          index_1 ("0.0186, 1.263");
          index_2 ("0.0186, 1.263");
          values ("0.026, 0.005", "0.122, 0.101");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (CONSTRAINT) {
          index_1 ("0.0186, 1.263");
          index_2 ("0.0186, 1.263");
          values ("-0.05, -0.071", "0.046, 0.025");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (CONSTRAINT) {
          index_1 ("0.0186, 1.263");
          index_2 ("0.0186, 1.263");
          values ("0.132, 0.111", "0.228, 0.207");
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
          values ("0.084, 0.063", "0.18, 0.159");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        fall_constraint (CONSTRAINT) {
          index_1 ("0.0186, 1.263");
          index_2 ("0.0186, 1.263");
          values ("0.022, 0.001", "0.118, 0.097");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (CONSTRAINT) {
          index_1 ("0.0186, 1.263");
          index_2 ("0.0186, 1.263");
          values ("-0.046, -0.067", "0.05, 0.029");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (CONSTRAINT) {
          index_1 ("0.0186, 1.263");
          index_2 ("0.0186, 1.263");
          values ("0.139, 0.118", "0.235, 0.214");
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
          values ("0.297, 0.44");
        }
        fall_constraint (WIDTH) {
          index_1 ("0.0186, 1.263");
          values ("0.136, 0.279");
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
            "0.069, 0.119, 0.169", \
            "0.099, 0.149, 0.199", \
            "0.129, 0.179, 0.229" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.076, 0.126, 0.176", \
            "0.106, 0.156, 0.206", \
            "0.136, 0.186, 0.236" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_3x3) {
          values ( \
            "0.083, 0.133, 0.183", \
            "0.113, 0.163, 0.213", \
            "0.143, 0.193, 0.243" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        cell_rise (delay_3x3) {
          values ( \
            "0.09, 0.14, 0.19", \
            "0.12, 0.17, 0.22", \
            "0.15, 0.2, 0.25" \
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
