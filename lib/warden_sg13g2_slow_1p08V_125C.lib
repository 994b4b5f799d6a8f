/* made by python -m warden.char --library warden --limits signoff/warden.limits.toml --corner slow_1p08V_125C --netlists build/extracted --lef build/lef/INV_X1.lef --lef build/lef/TIEHI.lef --lef build/lef/TIELO.lef --lef build/lef/TAP.lef --lef build/lef/FILL_X1.lef --lef build/lef/FILL_X2.lef --lef build/lef/FILL_X4.lef --lef build/lef/DOM_OR2.lef --lef build/lef/SDOM_OR2.lef --out build/lib */
library (warden_sg13g2_slow_1p08V_125C) {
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
  default_max_capacitance : 0.3;
  default_max_transition : 2.5074;
  default_output_pin_cap : 0;
  in_place_swap_mode : match_footprint;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  voltage_map (VDD, 1.08);
  voltage_map (VSS, 0);
  operating_conditions (warden_sg13g2_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : warden_sg13g2_slow_1p08V_125C;
  lu_table_template (TIMING_DELAY) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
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
  power_lut_template (POWER) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (INV_X1) {
    area : 9.6768;
    cell_leakage_power : 303.454;
    leakage_power () {
      value : 131.916;
      when : "!A";
    }
    leakage_power () {
      value : 474.993;
      when : "A";
    }
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0285128, 0.127452, 0.194959, 0.306661, 0.493477, 0.804999, 1.3244", \
            "0.0579344, 0.162183, 0.23015, 0.341926, 0.529041, 0.840705, 1.36015", \
            "0.0757689, 0.197244, 0.265248, 0.377092, 0.564301, 0.876033, 1.39549", \
            "0.0994764, 0.267921, 0.336061, 0.44798, 0.635126, 0.946913, 1.4665", \
            "0.128039, 0.380679, 0.473617, 0.59062, 0.777646, 1.08933, 1.60888", \
            "0.161712, 0.533992, 0.676431, 0.849369, 1.06357, 1.37514, 1.89403", \
            "0.195682, 0.732389, 0.947486, 1.21222, 1.53958, 1.93941, 2.46684" \
          );
        }
        rise_transition (TIMING_DELAY) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0196842, 0.159514, 0.255922, 0.415406, 0.683875, 1.13342, 1.88173", \
            "0.0349971, 0.159813, 0.255603, 0.416064, 0.684636, 1.13285, 1.87638", \
            "0.0516573, 0.161838, 0.255767, 0.416151, 0.684637, 1.13208, 1.87677", \
            "0.0788041, 0.18575, 0.265065, 0.416463, 0.684522, 1.13342, 1.87927", \
            "0.120584, 0.264387, 0.324028, 0.447391, 0.688997, 1.13351, 1.88066", \
            "0.187282, 0.405886, 0.48326, 0.585203, 0.773281, 1.15594, 1.88201", \
            "0.294404, 0.627307, 0.745859, 0.89243, 1.07733, 1.36914, 1.96956" \
          );
        }
        cell_fall (TIMING_DELAY) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0264589, 0.110493, 0.167981, 0.262976, 0.422033, 0.687111, 1.12887", \
            "0.0558694, 0.146375, 0.204057, 0.299159, 0.45832, 0.723463, 1.16527", \
            "0.0742897, 0.18237, 0.240082, 0.335277, 0.494487, 0.759674, 1.20151", \
            "0.100123, 0.253977, 0.313101, 0.408097, 0.567237, 0.832408, 1.27425", \
            "0.134745, 0.366154, 0.451043, 0.555139, 0.713784, 0.978679, 1.42037", \
            "0.178513, 0.524388, 0.653873, 0.811864, 1.00669, 1.27194, 1.71276", \
            "0.234405, 0.737807, 0.936015, 1.17881, 1.47756, 1.84194, 2.30136" \
          );
        }
        fall_transition (TIMING_DELAY) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0157968, 0.127417, 0.203996, 0.331481, 0.545306, 0.901472, 1.49539", \
            "0.0307213, 0.127331, 0.203915, 0.331513, 0.545351, 0.901512, 1.49543", \
            "0.0465298, 0.130881, 0.203959, 0.33142, 0.545203, 0.901298, 1.49523", \
            "0.072783, 0.156475, 0.216288, 0.333301, 0.545258, 0.901351, 1.49528", \
            "0.114535, 0.234412, 0.278856, 0.36953, 0.553878, 0.901283, 1.49522", \
            "0.180661, 0.368691, 0.432095, 0.512781, 0.648129, 0.936531, 1.49583", \
            "0.288658, 0.582774, 0.682623, 0.80526, 0.955062, 1.16451, 1.6097" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0035784, 0.0038358, 0.00385405, 0.00386575, 0.0038731, 0.00387755, 0.00388042", \
            "0.00342358, 0.00369823, 0.00375627, 0.00380019, 0.00383099, 0.00385121, 0.00386419", \
            "0.0034523, 0.00362658, 0.0036929, 0.00375124, 0.0037966, 0.00382846, 0.00384968", \
            "0.00359297, 0.00358531, 0.00363403, 0.00369227, 0.00374811, 0.00379314, 0.0038258", \
            "0.00398081, 0.00367946, 0.00366533, 0.00367971, 0.00371547, 0.00375852, 0.00379749", \
            "0.00491168, 0.00412366, 0.00398521, 0.0038817, 0.00382135, 0.0038019, 0.00380888", \
            "0.00700545, 0.00540171, 0.00503474, 0.00469499, 0.00440364, 0.00418305, 0.00403856" \
          );
        }
        fall_power (POWER) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000364246, -0.000129509, -0.00011464, -0.000105224, -9.92974e-05, -9.55933e-05, -9.35152e-05", \
            "-0.000547814, -0.000247029, -0.000195335, -0.000158072, -0.000132714, -0.000116293, -0.000106175", \
            "-0.000519843, -0.000312473, -0.000248879, -0.000197256, -0.000159258, -0.000133429, -0.000116935", \
            "-0.000364311, -0.000350112, -0.000297134, -0.000241789, -0.000193791, -0.00015761, -0.000132867", \
            "5.20355e-05, -0.000248776, -0.000257423, -0.000239866, -0.000207742, -0.000174043, -0.000146411", \
            "0.00114929, 0.00034614, 0.00018999, 6.84485e-05, -1.1745e-05, -5.56406e-05, -7.64696e-05", \
            "0.003389, 0.00182844, 0.00143111, 0.00104903, 0.000710256, 0.000442286, 0.000250274" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00348825;
      rise_capacitance : 0.00348823;
      fall_capacitance : 0.00348826;
      max_transition : 2.5074;
    }
  }
  cell (TIEHI) {
    area : 9.6768;
    cell_leakage_power : 5.14136;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pin (Y) {
      direction : output;
      function : "1";
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
  }
  cell (TIELO) {
    area : 9.6768;
    cell_leakage_power : 3.96856;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pin (Y) {
      direction : output;
      function : "0";
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
  }
  cell (TAP) {
    area : 2.4192;
    dont_touch : true;
    dont_use : true;
    cell_leakage_power : 0;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
  }
  cell (FILL_X1) {
    area : 2.4192;
    dont_touch : true;
    dont_use : true;
    is_filler_cell : true;
    cell_leakage_power : 0;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
  }
  cell (FILL_X2) {
    area : 4.8384;
    dont_touch : true;
    dont_use : true;
    is_filler_cell : true;
    cell_leakage_power : 0;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
  }
  cell (FILL_X4) {
    area : 9.6768;
    dont_touch : true;
    dont_use : true;
    is_filler_cell : true;
    cell_leakage_power : 0;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
  }
  cell (DOM_OR2) {
    area : 21.7728;
    cell_leakage_power : 770.89;
    leakage_power () {
      value : 895.329;
      when : "CLK & !A & !B";
    }
    leakage_power () {
      value : 567.727;
      when : "!CLK & !A & !B";
    }
    leakage_power () {
      value : 878.614;
      when : "CLK & !A & B";
    }
    leakage_power () {
      value : 686.684;
      when : "!CLK & !A & B";
    }
    leakage_power () {
      value : 878.614;
      when : "CLK & A & !B";
    }
    leakage_power () {
      value : 686.684;
      when : "!CLK & A & !B";
    }
    leakage_power () {
      value : 884.445;
      when : "CLK & A & B";
    }
    leakage_power () {
      value : 689.029;
      when : "!CLK & A & B";
    }
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pin (Y) {
      direction : output;
      function : "CLK & (A | B)";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A | B";
        cell_rise (TIMING_DELAY) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.215635, 0.32584, 0.398661, 0.517327, 0.714427, 1.04173, 1.58644", \
            "0.247248, 0.357374, 0.430402, 0.549313, 0.746625, 1.07407, 1.61884", \
            "0.276979, 0.387031, 0.460269, 0.57946, 0.777097, 1.10481, 1.64975", \
            "0.334868, 0.44439, 0.517778, 0.637335, 0.835434, 1.16361, 1.70892", \
            "0.43672, 0.545651, 0.618691, 0.738098, 0.936379, 1.26493, 1.81063", \
            "0.604622, 0.714285, 0.787809, 0.907947, 1.10701, 1.43604, 1.9824", \
            "0.883137, 0.997695, 1.07232, 1.19398, 1.39564, 1.72876, 2.27903" \
          );
        }
        rise_transition (TIMING_DELAY) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0981638, 0.236911, 0.334127, 0.495644, 0.766742, 1.21869, 1.97205", \
            "0.0981931, 0.236909, 0.334123, 0.495653, 0.76674, 1.21869, 1.97221", \
            "0.0982183, 0.236892, 0.334119, 0.49567, 0.766712, 1.21865, 1.97237", \
            "0.098599, 0.236927, 0.334123, 0.495663, 0.766726, 1.21866, 1.97236", \
            "0.104648, 0.239239, 0.335387, 0.496075, 0.766728, 1.21866, 1.97236", \
            "0.117217, 0.246776, 0.341765, 0.501018, 0.769938, 1.21987, 1.97236", \
            "0.140509, 0.260854, 0.352831, 0.510432, 0.778741, 1.22759, 1.9777" \
          );
        }
        cell_fall (TIMING_DELAY) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.125531, 0.191931, 0.234949, 0.304767, 0.420315, 0.61163, 0.929396", \
            "0.159231, 0.225759, 0.268836, 0.338708, 0.45428, 0.645617, 0.963393", \
            "0.193415, 0.260079, 0.303195, 0.373144, 0.488758, 0.680134, 0.997936", \
            "0.252434, 0.31959, 0.362639, 0.432578, 0.548197, 0.739588, 1.0574", \
            "0.337236, 0.406172, 0.4496, 0.519589, 0.634866, 0.825882, 1.14352", \
            "0.452587, 0.525476, 0.569405, 0.639545, 0.755037, 0.945821, 1.26246", \
            "0.604765, 0.687064, 0.732567, 0.803471, 0.919174, 1.11008, 1.42664" \
          );
        }
        fall_transition (TIMING_DELAY) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0792727, 0.158522, 0.214516, 0.306171, 0.459684, 0.714949, 1.13987", \
            "0.0793756, 0.158518, 0.214587, 0.306161, 0.459677, 0.714955, 1.13987", \
            "0.0798459, 0.158554, 0.214586, 0.30614, 0.459632, 0.714948, 1.13987", \
            "0.0865784, 0.160118, 0.215298, 0.306356, 0.459708, 0.714933, 1.13984", \
            "0.103541, 0.168687, 0.220997, 0.30954, 0.461214, 0.715567, 1.14", \
            "0.1339, 0.18691, 0.235536, 0.320709, 0.468911, 0.719833, 1.14215", \
            "0.181743, 0.221806, 0.263664, 0.342166, 0.485217, 0.732817, 1.15129" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "CLK & !B";
        cell_rise (TIMING_DELAY) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.201076, 0.310858, 0.38364, 0.502305, 0.699394, 1.0266, 1.57104", \
            "0.232692, 0.342413, 0.415446, 0.534423, 0.731806, 1.05924, 1.60382", \
            "0.265146, 0.374689, 0.447942, 0.567272, 0.765058, 1.09285, 1.63768", \
            "0.328453, 0.436958, 0.510201, 0.62977, 0.827983, 1.15626, 1.70155", \
            "0.43628, 0.542923, 0.615383, 0.734355, 0.932455, 1.26087, 1.80649", \
            "0.609376, 0.715419, 0.787839, 0.907023, 1.10542, 1.43398, 1.97999", \
            "0.886041, 0.998736, 1.07222, 1.19285, 1.39376, 1.72642, 2.27654" \
          );
        }
        rise_transition (TIMING_DELAY) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0978947, 0.236599, 0.333805, 0.495307, 0.766358, 1.21823, 1.97152", \
            "0.0979074, 0.2366, 0.333803, 0.495314, 0.766355, 1.21822, 1.97164", \
            "0.0979235, 0.2366, 0.333801, 0.495321, 0.766344, 1.2182, 1.97176", \
            "0.0985169, 0.23663, 0.333829, 0.495293, 0.766358, 1.21823, 1.97142", \
            "0.105459, 0.239067, 0.335238, 0.495861, 0.766287, 1.21819, 1.97147", \
            "0.121666, 0.247023, 0.34162, 0.500784, 0.769643, 1.21947, 1.97176", \
            "0.151973, 0.263402, 0.353448, 0.510276, 0.778383, 1.22724, 1.97725" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "CLK & !A";
        cell_rise (TIMING_DELAY) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.202044, 0.311925, 0.384758, 0.503501, 0.700719, 1.02814, 1.57294", \
            "0.233642, 0.343473, 0.41656, 0.535612, 0.733124, 1.06077, 1.60571", \
            "0.266107, 0.375758, 0.449067, 0.568476, 0.766395, 1.0944, 1.63959", \
            "0.32955, 0.438174, 0.511486, 0.631128, 0.829487, 1.15799, 1.7036", \
            "0.43774, 0.544491, 0.617013, 0.736088, 0.934269, 1.26296, 1.80891", \
            "0.611503, 0.717681, 0.790157, 0.909429, 1.10795, 1.43672, 1.98309", \
            "0.889324, 1.00218, 1.07574, 1.19646, 1.39749, 1.73037, 2.28084" \
          );
        }
        rise_transition (TIMING_DELAY) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0981947, 0.23691, 0.334124, 0.495648, 0.766742, 1.21869, 1.97213", \
            "0.0981997, 0.236904, 0.334118, 0.495658, 0.766735, 1.21868, 1.97233", \
            "0.0982321, 0.236905, 0.334116, 0.495665, 0.766723, 1.21866, 1.97236", \
            "0.0987942, 0.236922, 0.334117, 0.495672, 0.7667, 1.21864, 1.97238", \
            "0.105708, 0.239357, 0.335479, 0.496074, 0.76672, 1.21866, 1.97236", \
            "0.121935, 0.247293, 0.3419, 0.501125, 0.769984, 1.21992, 1.97235", \
            "0.152194, 0.263702, 0.353744, 0.510557, 0.778707, 1.22759, 1.97779" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        when : "A | B";
        rise_power (POWER) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.011666, 0.0134674, 0.0143213, 0.0155467, 0.0174364, 0.0204649, 0.0254332", \
            "0.0113463, 0.0131909, 0.0140795, 0.0153448, 0.0172676, 0.0203171, 0.0252966", \
            "0.0112264, 0.0130674, 0.0139893, 0.0153014, 0.0172734, 0.0203636, 0.0253718", \
            "0.0113415, 0.0131644, 0.0141273, 0.0155047, 0.0175546, 0.020718, 0.0257833", \
            "0.0121236, 0.0138766, 0.0148579, 0.0162894, 0.0184246, 0.0216848, 0.0268373", \
            "0.0142246, 0.0158958, 0.0168659, 0.018317, 0.020521, 0.023892, 0.0291691", \
            "0.0188101, 0.020477, 0.0214381, 0.0228811, 0.0251015, 0.0285667, 0.0340015" \
          );
        }
        fall_power (POWER) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0250581, 0.0253188, 0.0253514, 0.0253731, 0.0253865, 0.0254207, 0.0250943", \
            "0.0247305, 0.0250217, 0.025069, 0.0251022, 0.0251233, 0.0251616, 0.0248398", \
            "0.0246119, 0.0249223, 0.0249865, 0.025035, 0.0250682, 0.025115, 0.0247955", \
            "0.0246123, 0.024917, 0.0249968, 0.0250637, 0.0251136, 0.0251736, 0.024856", \
            "0.0249274, 0.0251844, 0.0252714, 0.0253528, 0.0254199, 0.0254961, 0.0251761", \
            "0.0258283, 0.0259904, 0.026071, 0.026157, 0.0262368, 0.026331, 0.0259961", \
            "0.0283101, 0.0283072, 0.0283622, 0.0284344, 0.0285135, 0.028621, 0.0282384" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "CLK & !B";
        rise_power (POWER) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0125481, 0.0143531, 0.0152103, 0.016449, 0.0183569, 0.0214021, 0.0263819", \
            "0.0124133, 0.0142236, 0.0151269, 0.0164191, 0.0183755, 0.0214573, 0.0264617", \
            "0.0123908, 0.0141911, 0.0151348, 0.0164865, 0.0185075, 0.021645, 0.0266904", \
            "0.0127589, 0.0145072, 0.0154756, 0.016884, 0.0189862, 0.0222082, 0.0273243", \
            "0.0138872, 0.0155411, 0.0164996, 0.0179279, 0.0200899, 0.0234015, 0.0286123", \
            "0.016342, 0.017917, 0.0188513, 0.0202715, 0.0224637, 0.0258538, 0.0311761", \
            "0.0211712, 0.0227566, 0.0236897, 0.0251113, 0.0273242, 0.0307825, 0.0362417" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "CLK & !A";
        rise_power (POWER) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0125503, 0.014354, 0.0152109, 0.0164495, 0.018358, 0.0214052, 0.0263887", \
            "0.012418, 0.0142279, 0.0151309, 0.016423, 0.0183796, 0.0214627, 0.0264702", \
            "0.0123931, 0.0141925, 0.0151363, 0.0164884, 0.0185102, 0.0216493, 0.0266982", \
            "0.0127651, 0.0145133, 0.0154817, 0.0168904, 0.0189932, 0.0222164, 0.0273355", \
            "0.0139013, 0.015556, 0.0165148, 0.0179438, 0.0201069, 0.0234199, 0.0286333", \
            "0.0163577, 0.017933, 0.0188675, 0.0202883, 0.0224815, 0.0258735, 0.0311993", \
            "0.0212318, 0.0228176, 0.0237509, 0.025173, 0.0273868, 0.0308468, 0.0363095" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00133305;
      rise_capacitance : 0.0011891;
      fall_capacitance : 0.00147699;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (CONSTRAINT) {
          index_1 ("0.0186, 1.263");
          index_2 ("0.0186, 1.263");
          values ( \
            "-0.0347383, -0.107248", \
            "-0.135285, -0.317043" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        fall_constraint (CONSTRAINT) {
          index_1 ("0.0186, 1.263");
          index_2 ("0.0186, 1.263");
          values ( \
            "0.175594, 0.576043", \
            "0.593797, 0.956766" \
          );
        }
      }
      internal_power () {
        rise_power (scalar) { values ("0.00124535"); }
        fall_power (scalar) { values ("0.000489939"); }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00118598;
      rise_capacitance : 0.00104175;
      fall_capacitance : 0.00133021;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (CONSTRAINT) {
          index_1 ("0.0186, 1.263");
          index_2 ("0.0186, 1.263");
          values ( \
            "-0.0347383, -0.107248", \
            "-0.135285, -0.317043" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        fall_constraint (CONSTRAINT) {
          index_1 ("0.0186, 1.263");
          index_2 ("0.0186, 1.263");
          values ( \
            "0.175594, 0.576043", \
            "0.593797, 0.956766" \
          );
        }
      }
      internal_power () {
        rise_power (scalar) { values ("0.00125334"); }
        fall_power (scalar) { values ("0.000478543"); }
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
      capacitance : 0.00287801;
      rise_capacitance : 0.00288022;
      fall_capacitance : 0.00287581;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (WIDTH) {
          index_1 ("0.0186, 1.263");
          values ("3.34847, 3.75128");
        }
        fall_constraint (WIDTH) {
          index_1 ("0.0186, 1.263");
          values ("0.0918979, 2.12805");
        }
      }
      internal_power () {
        rise_power (scalar) { values ("-0.00166957"); }
        fall_power (scalar) { values ("0.00165908"); }
      }
    }
  }
  cell (SDOM_OR2) {
    area : 50.8032;
    cell_leakage_power : 1553.6;
    leakage_power () {
      value : 1416.19;
      when : "CLK & !A & !B";
    }
    leakage_power () {
      value : 1166.36;
      when : "!CLK & !A & !B & !Y";
    }
    leakage_power () {
      value : 1367.79;
      when : "!CLK & !A & !B & Y";
    }
    leakage_power () {
      value : 2106.75;
      when : "CLK & !A & B";
    }
    leakage_power () {
      value : 1306.35;
      when : "!CLK & !A & B & !Y";
    }
    leakage_power () {
      value : 1482.03;
      when : "!CLK & !A & B & Y";
    }
    leakage_power () {
      value : 2106.75;
      when : "CLK & A & !B";
    }
    leakage_power () {
      value : 1306.35;
      when : "!CLK & A & !B & !Y";
    }
    leakage_power () {
      value : 1482.03;
      when : "!CLK & A & !B & Y";
    }
    leakage_power () {
      value : 2112.57;
      when : "CLK & A & B";
    }
    leakage_power () {
      value : 1307.33;
      when : "!CLK & A & B & !Y";
    }
    leakage_power () {
      value : 1482.71;
      when : "!CLK & A & B & Y";
    }
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    latch (IQ, IQN) { enable : "CLK"; data_in : "A | B"; }
    pin (Y) {
      direction : output;
      function : "IQ";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      min_capacitance : 0.001;
      max_capacitance : 0.108;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.344614, 0.472277, 0.559014, 0.701121, 0.937446, 1.3295, 1.98117", \
            "0.381364, 0.509336, 0.596139, 0.738297, 0.974661, 1.36674, 2.01842", \
            "0.417817, 0.545862, 0.632694, 0.774879, 1.01126, 1.40336, 2.05505", \
            "0.489917, 0.617909, 0.704761, 0.846972, 1.08339, 1.47552, 2.12721", \
            "0.62711, 0.753796, 0.840393, 0.982421, 1.2187, 1.61076, 2.26237", \
            "0.856189, 0.981803, 1.06788, 1.20864, 1.44376, 1.83497, 2.48598", \
            "1.2241, 1.35246, 1.4401, 1.58394, 1.82289, 2.21742, 2.86995" \
          );
        }
        rise_transition (TIMING_DELAY) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.221089, 0.394564, 0.510479, 0.697106, 0.998913, 1.48631, 2.28903", \
            "0.221057, 0.394557, 0.510485, 0.697103, 0.998913, 1.48631, 2.28903", \
            "0.221048, 0.394561, 0.51046, 0.6971, 0.998914, 1.48631, 2.28903", \
            "0.221001, 0.394548, 0.510472, 0.697094, 0.998926, 1.48637, 2.28901", \
            "0.223052, 0.394893, 0.51055, 0.697104, 0.998913, 1.48631, 2.28903", \
            "0.244072, 0.407431, 0.519257, 0.702131, 1.0008, 1.48637, 2.28903", \
            "0.289355, 0.440547, 0.547243, 0.724953, 1.01892, 1.49873, 2.29386" \
          );
        }
        cell_fall (TIMING_DELAY) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.324522, 0.594505, 0.781486, 1.08759, 1.59366, 2.42391, 3.78359", \
            "0.367073, 0.64896, 0.843613, 1.16157, 1.68574, 2.5426, 3.9406", \
            "0.406205, 0.692556, 0.890113, 1.2126, 1.74357, 2.61046, 4.02298", \
            "0.4738, 0.762593, 0.96189, 1.28716, 1.82242, 2.69564, 4.11727", \
            "0.586651, 0.869565, 1.0664, 1.38839, 1.91912, 2.78599, 4.19867", \
            "0.78407, 1.06785, 1.24819, 1.54908, 2.05182, 2.8805, 4.24006", \
            "1.11009, 1.45182, 1.64936, 1.94276, 2.39433, 3.15484, 4.42935" \
          );
        }
        fall_transition (TIMING_DELAY) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.471483, 0.842, 1.0819, 1.45855, 2.05479, 3.0017, 4.52657", \
            "0.49609, 0.87527, 1.12032, 1.50455, 2.11169, 3.07446, 4.62082", \
            "0.50457, 0.887459, 1.13466, 1.52172, 2.13317, 3.10187, 4.65571", \
            "0.508794, 0.894655, 1.14314, 1.53232, 2.14646, 3.11905, 4.67752", \
            "0.511974, 0.887165, 1.13391, 1.52134, 2.13309, 3.10211, 4.65623", \
            "0.552383, 0.891916, 1.11366, 1.47176, 2.05669, 3.00426, 4.53057", \
            "0.704652, 1.03565, 1.22564, 1.53021, 2.03463, 2.8909, 4.34969" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "CLK & !B";
        cell_rise (TIMING_DELAY) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.290906, 0.418265, 0.504811, 0.646719, 0.882901, 1.27495, 1.92651", \
            "0.323559, 0.451233, 0.537813, 0.679707, 0.91584, 1.30783, 1.95933", \
            "0.356407, 0.484197, 0.570835, 0.712765, 0.948918, 1.3409, 1.99238", \
            "0.421684, 0.549041, 0.635644, 0.777562, 1.01368, 1.4056, 2.05703", \
            "0.538848, 0.663798, 0.749552, 0.890728, 1.12622, 1.51764, 2.16869", \
            "0.732333, 0.856092, 0.94155, 1.0825, 1.31671, 1.70703, 2.35719", \
            "1.05307, 1.17777, 1.26342, 1.40485, 1.64136, 2.03465, 2.68617" \
          );
        }
        rise_transition (TIMING_DELAY) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.220751, 0.394495, 0.510467, 0.697095, 0.998906, 1.4863, 2.28901", \
            "0.220745, 0.394492, 0.510451, 0.697087, 0.998905, 1.4863, 2.28902", \
            "0.220746, 0.394496, 0.510451, 0.697076, 0.998892, 1.4863, 2.28901", \
            "0.220983, 0.394542, 0.51046, 0.697087, 0.998905, 1.4863, 2.28902", \
            "0.226197, 0.396768, 0.511597, 0.697309, 0.998915, 1.4863, 2.28902", \
            "0.239663, 0.406055, 0.519379, 0.703351, 1.00252, 1.48735, 2.28903", \
            "0.265502, 0.421656, 0.532386, 0.71467, 1.01342, 1.49708, 2.29479" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "CLK & !A";
        cell_rise (TIMING_DELAY) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.289614, 0.41727, 0.503928, 0.645946, 0.882217, 1.27434, 1.92596", \
            "0.322434, 0.450325, 0.537003, 0.679005, 0.915235, 1.30731, 1.95888", \
            "0.355262, 0.483211, 0.569934, 0.711968, 0.94821, 1.34027, 1.99183", \
            "0.420379, 0.547823, 0.634478, 0.776469, 1.01267, 1.40468, 2.05619", \
            "0.537337, 0.662322, 0.748105, 0.889327, 1.12487, 1.51638, 2.16748", \
            "0.731063, 0.854731, 0.940124, 1.08098, 1.31524, 1.70562, 2.35585", \
            "1.05202, 1.17668, 1.2623, 1.40369, 1.64011, 2.03325, 2.68479" \
          );
        }
        rise_transition (TIMING_DELAY) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.220789, 0.394526, 0.510432, 0.697095, 0.998914, 1.48631, 2.28903", \
            "0.220763, 0.394515, 0.510452, 0.697101, 0.998914, 1.48631, 2.28903", \
            "0.220775, 0.39452, 0.510455, 0.697099, 0.998915, 1.48631, 2.28903", \
            "0.221015, 0.39456, 0.510482, 0.697104, 0.998915, 1.48631, 2.28903", \
            "0.226031, 0.396615, 0.511555, 0.697296, 0.99891, 1.48632, 2.28904", \
            "0.239423, 0.405645, 0.518989, 0.703001, 1.00227, 1.48726, 2.28904", \
            "0.265387, 0.421423, 0.532056, 0.714287, 1.01295, 1.49662, 2.29446" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0323327, 0.0368732, 0.0396949, 0.0441554, 0.0512815, 0.0626778, 0.0810539", \
            "0.0318846, 0.0364403, 0.0392646, 0.0437265, 0.0508532, 0.0622499, 0.0806252", \
            "0.0317587, 0.0363238, 0.0391509, 0.0436151, 0.0507434, 0.0621414, 0.0805167", \
            "0.0318733, 0.0364464, 0.0392792, 0.0437484, 0.0508809, 0.0622832, 0.0806577", \
            "0.0326436, 0.0371663, 0.0399941, 0.0444607, 0.0515918, 0.0629933, 0.0813667", \
            "0.0348029, 0.0390747, 0.0418251, 0.0462211, 0.0532826, 0.0646271, 0.0829533", \
            "0.0399962, 0.0439568, 0.0466005, 0.050873, 0.0578053, 0.0690925, 0.0873293" \
          );
        }
        fall_power (POWER) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0339577, 0.0377166, 0.0402653, 0.0443463, 0.050906, 0.0614037, 0.0781536", \
            "0.0338664, 0.0377695, 0.0404051, 0.0446241, 0.0513836, 0.0621743, 0.0793136", \
            "0.0338326, 0.0377716, 0.0404422, 0.044711, 0.0515448, 0.0624421, 0.0797281", \
            "0.0338563, 0.0377965, 0.040478, 0.044773, 0.0516494, 0.0626164, 0.0799982", \
            "0.0341353, 0.0379011, 0.0405217, 0.04475, 0.0515553, 0.0624357, 0.0797247", \
            "0.0352831, 0.0387321, 0.0410202, 0.0448442, 0.0511953, 0.0615607, 0.0782472", \
            "0.0381342, 0.042054, 0.0442252, 0.0474842, 0.0527191, 0.0618319, 0.0772833" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "CLK & !B";
        rise_power (POWER) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0281868, 0.0325683, 0.0353437, 0.0397631, 0.0468636, 0.0582564, 0.0766091", \
            "0.0282444, 0.0326423, 0.0354144, 0.0398262, 0.0469165, 0.0582994, 0.076644", \
            "0.0283234, 0.0327449, 0.0355234, 0.0399382, 0.047029, 0.0584087, 0.0767501", \
            "0.0287968, 0.0332057, 0.0359869, 0.0404039, 0.0474923, 0.0588671, 0.0772017", \
            "0.0302588, 0.0345299, 0.0372704, 0.0416483, 0.048699, 0.0600403, 0.0783452", \
            "0.0334061, 0.0374988, 0.0401597, 0.0444327, 0.0513646, 0.0625866, 0.0807928", \
            "0.0395817, 0.0434551, 0.045998, 0.050127, 0.0568999, 0.0679579, 0.0859625" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "CLK & !A";
        rise_power (POWER) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0282562, 0.0326679, 0.0354529, 0.0398822, 0.0469916, 0.0583909, 0.0767483", \
            "0.0283165, 0.0327397, 0.0355214, 0.0399449, 0.0470463, 0.0584378, 0.0767888", \
            "0.0284006, 0.0328394, 0.035627, 0.0400534, 0.0471545, 0.058544, 0.0768926", \
            "0.0288811, 0.0332978, 0.0360849, 0.0405107, 0.047609, 0.0589935, 0.0773362", \
            "0.0303521, 0.034627, 0.0373711, 0.0417534, 0.0488124, 0.0601605, 0.0784742", \
            "0.0335066, 0.0376001, 0.0402636, 0.0445392, 0.0514759, 0.0627052, 0.0809191", \
            "0.0396868, 0.0435622, 0.0461067, 0.0502377, 0.0570126, 0.0680739, 0.0860848" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00134544;
      rise_capacitance : 0.00119287;
      fall_capacitance : 0.00149801;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (CONSTRAINT) {
          index_1 ("0.0186, 1.263");
          index_2 ("0.0186, 1.263");
          values ( \
            "0.0138359, -0.168156", \
            "-0.167189, -0.479465" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        fall_constraint (CONSTRAINT) {
          index_1 ("0.0186, 1.263");
          index_2 ("0.0186, 1.263");
          values ( \
            "0.251541, 0.771336", \
            "0.707225, 1.17968" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (CONSTRAINT) {
          index_1 ("0.0186, 1.263");
          index_2 ("0.0186, 1.263");
          values ( \
            "0.337352, 0.686512", \
            "0.785145, 1.11261" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (CONSTRAINT) {
          index_1 ("0.0186, 1.263");
          index_2 ("0.0186, 1.263");
          values ( \
            "0.010877, 0.19532", \
            "-0.302541, -0.159455" \
          );
        }
      }
      internal_power () {
        rise_power (scalar) { values ("0.00313861"); }
        fall_power (scalar) { values ("0.000540528"); }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00120384;
      rise_capacitance : 0.00105081;
      fall_capacitance : 0.00135687;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (CONSTRAINT) {
          index_1 ("0.0186, 1.263");
          index_2 ("0.0186, 1.263");
          values ( \
            "0.002, -0.223264", \
            "-0.17009, -0.4901" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        fall_constraint (CONSTRAINT) {
          index_1 ("0.0186, 1.263");
          index_2 ("0.0186, 1.263");
          values ( \
            "0.258445, 0.780213", \
            "0.710184, 1.18263" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (CONSTRAINT) {
          index_1 ("0.0186, 1.263");
          index_2 ("0.0186, 1.263");
          values ( \
            "0.335379, 0.685525", \
            "0.784158, 1.10965" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (CONSTRAINT) {
          index_1 ("0.0186, 1.263");
          index_2 ("0.0186, 1.263");
          values ( \
            "0.00989063, 0.193348", \
            "-0.302541, -0.160422" \
          );
        }
      }
      internal_power () {
        rise_power (scalar) { values ("0.00336254"); }
        fall_power (scalar) { values ("0.000310629"); }
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
      capacitance : 0.00669097;
      rise_capacitance : 0.00669278;
      fall_capacitance : 0.00668916;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (WIDTH) {
          index_1 ("0.0186, 1.263");
          values ("2.95589, 3.69993");
        }
        fall_constraint (WIDTH) {
          index_1 ("0.0186, 1.263");
          values ("0.114357, 2.12805");
        }
      }
      internal_power () {
        rise_power (scalar) { values ("0.00329511"); }
        fall_power (scalar) { values ("0.0083035"); }
      }
    }
  }
}
