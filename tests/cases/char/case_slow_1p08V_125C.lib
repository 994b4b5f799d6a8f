/* case library for tests/test_char_parse.py and tests/test_char_verilog.py,
   slow_1p08V_125C with made-up delays and timing checks */
library (case_slow_1p08V_125C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  nom_voltage : 1.08;
  nom_temperature : 125;
  operating_conditions (case_slow_1p08V_125C) { process : 1; temperature : 125; voltage : 1.08; }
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
            "0.0432, 0.1232, 0.2032", \
            "0.0912, 0.1712, 0.2512", \
            "0.1392, 0.2192, 0.2992" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.0544, 0.1344, 0.2144", \
            "0.1024, 0.1824, 0.2624", \
            "0.1504, 0.2304, 0.3104" \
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
          values ("0.083, 0.062", "0.179, 0.158");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        fall_constraint (CONSTRAINT) {
          index_1 ("0.0186, 1.263");
          index_2 ("0.0186, 1.263");
          values ("-0.012, -0.033", "0.084, 0.063");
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
          values ("0.091, 0.07", "0.187, 0.166");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        fall_constraint (CONSTRAINT) {
          index_1 ("0.0186, 1.263");
          index_2 ("0.0186, 1.263");
          values ("-0.008, -0.029", "0.088, 0.067");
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
          values ("0.337, 0.48");
        }
        fall_constraint (WIDTH) {
          index_1 ("0.0186, 1.263");
          values ("0.188, 0.331");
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
            "0.0656, 0.1456, 0.2256", \
            "0.1136, 0.1936, 0.2736", \
            "0.1616, 0.2416, 0.3216" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        cell_rise (delay_3x3) {
          values ( \
            "0.0768, 0.1568, 0.2368", \
            "0.1248, 0.2048, 0.2848", \
            "0.1728, 0.2528, 0.3328" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        cell_rise (delay_3x3) {
          values ( \
            "0.088, 0.168, 0.248", \
            "0.136, 0.216, 0.296", \
            "0.184, 0.264, 0.344" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.0992, 0.1792, 0.2592", \
            "0.1472, 0.2272, 0.3072", \
            "0.1952, 0.2752, 0.3552" \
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
          values ("0.115, 0.094", "0.211, 0.19");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        fall_constraint (CONSTRAINT) {
          index_1 ("0.0186, 1.263");
          index_2 ("0.0186, 1.263");
          values ("0.044, 0.023", "0.14, 0.119");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (CONSTRAINT) {
          index_1 ("0.0186, 1.263");
          index_2 ("0.0186, 1.263");
          values ("-0.033, -0.054", "0.063, 0.042");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (CONSTRAINT) {
          index_1 ("0.0186, 1.263");
          index_2 ("0.0186, 1.263");
          values ("0.186, 0.165", "0.282, 0.261");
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
          values ("0.123, 0.102", "0.219, 0.198");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        fall_constraint (CONSTRAINT) {
          index_1 ("0.0186, 1.263");
          index_2 ("0.0186, 1.263");
          values ("0.039, 0.018", "0.135, 0.114");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (CONSTRAINT) {
          index_1 ("0.0186, 1.263");
          index_2 ("0.0186, 1.263");
          values ("-0.029, -0.05", "0.067, 0.046");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (CONSTRAINT) {
          index_1 ("0.0186, 1.263");
          index_2 ("0.0186, 1.263");
          values ("0.195, 0.174", "0.291, 0.27");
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
          values ("0.418, 0.561");
        }
        fall_constraint (WIDTH) {
          index_1 ("0.0186, 1.263");
          values ("0.207, 0.35");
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
            "0.1104, 0.1904, 0.2704", \
            "0.1584, 0.2384, 0.3184", \
            "0.2064, 0.2864, 0.3664" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.1216, 0.2016, 0.2816", \
            "0.1696, 0.2496, 0.3296", \
            "0.2176, 0.2976, 0.3776" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_3x3) {
          values ( \
            "0.1328, 0.2128, 0.2928", \
            "0.1808, 0.2608, 0.3408", \
            "0.2288, 0.3088, 0.3888" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        cell_rise (delay_3x3) {
          values ( \
            "0.144, 0.224, 0.304", \
            "0.192, 0.272, 0.352", \
            "0.24, 0.32, 0.4" \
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
