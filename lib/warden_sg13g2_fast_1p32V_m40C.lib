/* made by python -m warden.char --library warden --limits signoff/warden.limits.toml --corner fast_1p32V_m40C --netlists build/extracted --lef build/lef/INV_X1.lef --lef build/lef/TIEHI.lef --lef build/lef/TIELO.lef --lef build/lef/TAP.lef --lef build/lef/FILL_X1.lef --lef build/lef/FILL_X2.lef --lef build/lef/FILL_X4.lef --lef build/lef/DOM_OR2.lef --lef build/lef/SDOM_OR2.lef --out build/lib --committed lib */
library (warden_sg13g2_fast_1p32V_m40C) {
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
  nom_temperature : -40;
  nom_voltage : 1.32;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  voltage_map (VDD, 1.32);
  voltage_map (VSS, 0);
  operating_conditions (warden_sg13g2_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : warden_sg13g2_fast_1p32V_m40C;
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
    cell_leakage_power : 108.449;
    leakage_power () {
      value : 65.6974;
      when : "!A";
    }
    leakage_power () {
      value : 151.201;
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
            "0.0154403, 0.0557506, 0.0832581, 0.128682, 0.204675, 0.331257, 0.542106", \
            "0.0288137, 0.0871136, 0.114757, 0.160195, 0.236217, 0.362762, 0.573869", \
            "0.035326, 0.114851, 0.146332, 0.191744, 0.26765, 0.394338, 0.605317", \
            "0.0431783, 0.152814, 0.197655, 0.254267, 0.331343, 0.457761, 0.668667", \
            "0.0517557, 0.201756, 0.265489, 0.347213, 0.45154, 0.585518, 0.796244", \
            "0.0584977, 0.261966, 0.350774, 0.466876, 0.617756, 0.809688, 1.05157", \
            "0.0589118, 0.332732, 0.454491, 0.615425, 0.828817, 1.10578, 1.45903" \
          );
        }
        rise_transition (TIMING_DELAY) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00956468, 0.0663224, 0.106356, 0.172838, 0.284813, 0.470167, 0.781613", \
            "0.0250279, 0.0718003, 0.107531, 0.173063, 0.284504, 0.470788, 0.781866", \
            "0.0353321, 0.0896156, 0.119404, 0.177078, 0.284605, 0.471124, 0.780228", \
            "0.0518388, 0.127406, 0.15774, 0.204649, 0.297112, 0.471358, 0.7819", \
            "0.0790738, 0.184757, 0.227892, 0.283689, 0.360183, 0.506523, 0.788187", \
            "0.125287, 0.271782, 0.333013, 0.413085, 0.51533, 0.647033, 0.879051", \
            "0.207958, 0.408365, 0.493888, 0.607036, 0.754798, 0.943093, 1.18626" \
          );
        }
        cell_fall (TIMING_DELAY) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0148388, 0.048863, 0.0719852, 0.110118, 0.173925, 0.280263, 0.457467", \
            "0.0297363, 0.0820765, 0.105218, 0.143413, 0.207271, 0.313645, 0.490872", \
            "0.0378799, 0.110151, 0.13833, 0.176728, 0.240527, 0.346871, 0.524086", \
            "0.0492162, 0.150373, 0.190692, 0.241385, 0.307638, 0.413837, 0.590946", \
            "0.0643441, 0.205029, 0.263364, 0.337173, 0.430745, 0.54863, 0.725443", \
            "0.0846321, 0.278758, 0.361157, 0.467487, 0.604287, 0.776776, 0.992939", \
            "0.111798, 0.376052, 0.491166, 0.641785, 0.838335, 1.09034, 1.40863" \
          );
        }
        fall_transition (TIMING_DELAY) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00793022, 0.0528731, 0.084758, 0.137731, 0.226583, 0.374831, 0.621831", \
            "0.0225685, 0.059171, 0.0866545, 0.137719, 0.226615, 0.37483, 0.621811", \
            "0.0326106, 0.0772124, 0.0990021, 0.143161, 0.226807, 0.374833, 0.621831", \
            "0.0491675, 0.112081, 0.136478, 0.171496, 0.241566, 0.376758, 0.621798", \
            "0.0768696, 0.166768, 0.20169, 0.246683, 0.306084, 0.415721, 0.631909", \
            "0.123911, 0.252877, 0.303144, 0.36839, 0.451846, 0.558269, 0.72853", \
            "0.207525, 0.389791, 0.462807, 0.557002, 0.678473, 0.832029, 1.02706" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00533823, 0.00583698, 0.00590188, 0.00594643, 0.00597577, 0.00599429, 0.00600574", \
            "0.00581033, 0.00566866, 0.00572923, 0.00580189, 0.0058692, 0.00592171, 0.00595869", \
            "0.00658503, 0.00591167, 0.00585925, 0.00585561, 0.00588267, 0.00591927, 0.00595226", \
            "0.00833637, 0.00683785, 0.00654277, 0.0063147, 0.00616527, 0.00608393, 0.00604604", \
            "0.0121099, 0.0093884, 0.00866743, 0.00797942, 0.00737833, 0.00691155, 0.00658313", \
            "0.0199499, 0.0155576, 0.0141408, 0.0126461, 0.0111525, 0.00978374, 0.00863989", \
            "0.0359667, 0.0294994, 0.0270386, 0.0242299, 0.021183, 0.0180849, 0.0151475" \
          );
        }
        fall_power (POWER) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.00106679, -0.000552096, -0.000496609, -0.000459465, -0.000435394, -0.000420334, -0.000411055", \
            "-0.000711138, -0.000734481, -0.000658918, -0.000584444, -0.000522858, -0.000478004, -0.000447701", \
            "2.24477e-05, -0.000556855, -0.00057135, -0.000550147, -0.000513804, -0.000478287, -0.00045036", \
            "0.00175166, 0.000248324, 2.91613e-06, -0.000170731, -0.000276962, -0.000334285, -0.000363574", \
            "0.00553031, 0.00259754, 0.00190739, 0.00128469, 0.000767701, 0.000378722, 0.000105493", \
            "0.0135086, 0.00857752, 0.00708933, 0.00559935, 0.0041829, 0.00293802, 0.00192798", \
            "0.029801, 0.0224159, 0.0196802, 0.0166601, 0.0135452, 0.0105367, 0.00779936" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0037321;
      rise_capacitance : 0.00373214;
      fall_capacitance : 0.00373206;
      max_transition : 2.5074;
    }
  }
  cell (TIEHI) {
    area : 9.6768;
    cell_leakage_power : 41.7924;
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
    cell_leakage_power : 76.8679;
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
    cell_leakage_power : 591.782;
    leakage_power () {
      value : 740.429;
      when : "CLK & !A & !B";
    }
    leakage_power () {
      value : 610.392;
      when : "!CLK & !A & !B";
    }
    leakage_power () {
      value : 454.883;
      when : "CLK & !A & B";
    }
    leakage_power () {
      value : 615.459;
      when : "!CLK & !A & B";
    }
    leakage_power () {
      value : 454.883;
      when : "CLK & A & !B";
    }
    leakage_power () {
      value : 615.459;
      when : "!CLK & A & !B";
    }
    leakage_power () {
      value : 631.372;
      when : "CLK & A & B";
    }
    leakage_power () {
      value : 611.377;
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
            "0.0975784, 0.143542, 0.173624, 0.222389, 0.303136, 0.436975, 0.659515", \
            "0.12173, 0.167509, 0.197766, 0.246803, 0.327848, 0.461933, 0.684657", \
            "0.142982, 0.188335, 0.218572, 0.267695, 0.348896, 0.483171, 0.706049", \
            "0.178166, 0.223366, 0.253622, 0.30278, 0.383994, 0.518406, 0.741464", \
            "0.236007, 0.281284, 0.311509, 0.360866, 0.44266, 0.577668, 0.801091", \
            "0.330223, 0.3776, 0.408281, 0.458195, 0.540829, 0.677262, 0.902793", \
            "0.484811, 0.537997, 0.570574, 0.622628, 0.708061, 0.847999, 1.07757" \
          );
        }
        rise_transition (TIMING_DELAY) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0472182, 0.104772, 0.145287, 0.212592, 0.325585, 0.51419, 0.828633", \
            "0.0472752, 0.104781, 0.145291, 0.21261, 0.325583, 0.514189, 0.828652", \
            "0.0484918, 0.10507, 0.145364, 0.21261, 0.32561, 0.514178, 0.82863", \
            "0.0518084, 0.107082, 0.146866, 0.213538, 0.325981, 0.514157, 0.828634", \
            "0.0582871, 0.110819, 0.149923, 0.216159, 0.328169, 0.515689, 0.829161", \
            "0.070137, 0.118906, 0.156305, 0.221158, 0.332396, 0.519592, 0.832532", \
            "0.0884163, 0.134047, 0.169453, 0.232171, 0.341942, 0.528118, 0.840161" \
          );
        }
        cell_fall (TIMING_DELAY) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0570723, 0.0845156, 0.102152, 0.130655, 0.177641, 0.25522, 0.383949", \
            "0.0862815, 0.113721, 0.131404, 0.159953, 0.206978, 0.284588, 0.413333", \
            "0.106986, 0.134695, 0.152497, 0.180995, 0.227961, 0.305543, 0.43427", \
            "0.136386, 0.164358, 0.182218, 0.210874, 0.257902, 0.335306, 0.463844", \
            "0.177071, 0.206096, 0.224114, 0.252901, 0.300044, 0.377544, 0.505959", \
            "0.232939, 0.264891, 0.283491, 0.312785, 0.360546, 0.438654, 0.56727", \
            "0.310539, 0.348145, 0.368705, 0.399506, 0.448723, 0.528991, 0.660139" \
          );
        }
        fall_transition (TIMING_DELAY) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.037574, 0.0704833, 0.0938822, 0.132498, 0.196968, 0.304187, 0.482733", \
            "0.0392997, 0.0708217, 0.0939938, 0.132541, 0.196977, 0.304195, 0.482731", \
            "0.0439336, 0.0727517, 0.0952929, 0.13316, 0.19719, 0.304257, 0.482705", \
            "0.0519451, 0.0772155, 0.0987931, 0.135623, 0.198631, 0.30504, 0.483033", \
            "0.0649317, 0.0855636, 0.105321, 0.140618, 0.202566, 0.307837, 0.484671", \
            "0.0849085, 0.101223, 0.118353, 0.150947, 0.210586, 0.314213, 0.489639", \
            "0.115254, 0.128644, 0.143356, 0.172098, 0.227827, 0.32895, 0.502419" \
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
            "0.0910255, 0.136755, 0.166791, 0.215507, 0.296175, 0.429878, 0.652154", \
            "0.119693, 0.165111, 0.195335, 0.244395, 0.325452, 0.459509, 0.682047", \
            "0.14428, 0.188789, 0.218859, 0.267893, 0.349075, 0.483307, 0.706026", \
            "0.182499, 0.225978, 0.255778, 0.304575, 0.38554, 0.519781, 0.742622", \
            "0.239051, 0.281896, 0.311246, 0.359819, 0.441021, 0.575647, 0.798703", \
            "0.318746, 0.364457, 0.393882, 0.442512, 0.524159, 0.660009, 0.88526", \
            "0.429976, 0.484514, 0.516372, 0.567056, 0.651022, 0.790031, 1.01977" \
          );
        }
        rise_transition (TIMING_DELAY) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0469231, 0.104465, 0.144967, 0.21226, 0.325213, 0.5137, 0.828072", \
            "0.0470198, 0.104476, 0.144968, 0.212257, 0.325212, 0.513705, 0.828096", \
            "0.0483527, 0.104764, 0.145042, 0.212263, 0.32521, 0.51371, 0.828089", \
            "0.0527295, 0.106924, 0.146604, 0.213225, 0.325613, 0.513705, 0.82806", \
            "0.0624036, 0.111549, 0.150032, 0.216005, 0.327992, 0.515391, 0.828636", \
            "0.0790715, 0.121984, 0.157465, 0.221016, 0.332046, 0.519449, 0.832333", \
            "0.101064, 0.14112, 0.172843, 0.231394, 0.338862, 0.525295, 0.838894" \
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
            "0.0919098, 0.137757, 0.167849, 0.216649, 0.297442, 0.431337, 0.653932", \
            "0.120669, 0.166187, 0.196475, 0.245601, 0.326795, 0.46103, 0.683894", \
            "0.145446, 0.190069, 0.220197, 0.269314, 0.350618, 0.485049, 0.708086", \
            "0.184101, 0.227701, 0.257556, 0.306432, 0.387518, 0.521957, 0.74512", \
            "0.241294, 0.284244, 0.313641, 0.362296, 0.443605, 0.578421, 0.80179", \
            "0.322305, 0.368216, 0.397706, 0.446419, 0.528187, 0.664227, 0.88979", \
            "0.435963, 0.490733, 0.522678, 0.573476, 0.657591, 0.796814, 1.02689" \
          );
        }
        rise_transition (TIMING_DELAY) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0472261, 0.104777, 0.145287, 0.212604, 0.325592, 0.514147, 0.82864", \
            "0.047303, 0.104788, 0.145295, 0.212605, 0.325596, 0.514149, 0.828636", \
            "0.0486242, 0.105062, 0.145353, 0.212597, 0.325581, 0.51418, 0.828631", \
            "0.0530388, 0.107214, 0.146907, 0.213549, 0.32598, 0.514156, 0.828636", \
            "0.0625869, 0.111814, 0.15035, 0.21634, 0.32835, 0.515833, 0.829231", \
            "0.0795069, 0.122311, 0.157888, 0.221358, 0.332399, 0.519873, 0.832883", \
            "0.101477, 0.141507, 0.173332, 0.231771, 0.33923, 0.525715, 0.83942" \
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
            "0.0182472, 0.0212723, 0.0227293, 0.0247717, 0.0278498, 0.0327102, 0.0406228", \
            "0.0176697, 0.0207867, 0.0223608, 0.0245656, 0.0278111, 0.0328097, 0.0408201", \
            "0.0181489, 0.0211613, 0.0227788, 0.0250742, 0.0284391, 0.0335558, 0.0416621", \
            "0.0200516, 0.0228307, 0.024439, 0.0267913, 0.0302789, 0.0355494, 0.0438021", \
            "0.0251302, 0.0275888, 0.0291008, 0.0313919, 0.034939, 0.040363, 0.0488125", \
            "0.0361775, 0.0383375, 0.0397579, 0.0419782, 0.0454594, 0.0508808, 0.059489", \
            "0.0584569, 0.0603092, 0.0616334, 0.0637615, 0.0671918, 0.0726579, 0.0813444" \
          );
        }
        fall_power (POWER) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0406338, 0.0411036, 0.0411707, 0.0412168, 0.0412468, 0.0412655, 0.0412653", \
            "0.0405208, 0.0409956, 0.0411126, 0.0412071, 0.0412758, 0.0413219, 0.0413386", \
            "0.0411564, 0.0415546, 0.0416825, 0.0417959, 0.0418847, 0.0419472, 0.0419761", \
            "0.0429427, 0.0431774, 0.0432972, 0.0434177, 0.0435233, 0.0436037, 0.0436464", \
            "0.0471284, 0.0470562, 0.0471355, 0.0472369, 0.047342, 0.0474333, 0.0474883", \
            "0.0564544, 0.0557726, 0.0557583, 0.0557877, 0.0558483, 0.0559219, 0.0559759", \
            "0.075836, 0.0740397, 0.0738308, 0.0737028, 0.073629, 0.0735963, 0.0735813" \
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
            "0.0196528, 0.0227581, 0.0242203, 0.0262823, 0.0293875, 0.0342717, 0.0421969", \
            "0.0195004, 0.0225077, 0.0241078, 0.0263752, 0.0297048, 0.0347844, 0.0428565", \
            "0.0201644, 0.0229847, 0.0245909, 0.0269242, 0.0303719, 0.0355871, 0.0437795", \
            "0.022021, 0.0245191, 0.0260589, 0.0283838, 0.031905, 0.0372592, 0.0456101", \
            "0.0260943, 0.0281876, 0.0295912, 0.0318084, 0.0353025, 0.0407479, 0.049276", \
            "0.034236, 0.0359066, 0.0371466, 0.0391885, 0.0425424, 0.0479539, 0.056604", \
            "0.049546, 0.0508676, 0.0519867, 0.0538801, 0.0570735, 0.0623691, 0.0710487" \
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
            "0.0196565, 0.0227671, 0.0242334, 0.0263004, 0.0294124, 0.0343055, 0.0422452", \
            "0.0195134, 0.0225222, 0.0241245, 0.0263955, 0.0297306, 0.0348183, 0.0429038", \
            "0.0201886, 0.0230088, 0.0246166, 0.0269532, 0.0304062, 0.0356301, 0.043836", \
            "0.0220648, 0.0245612, 0.0261019, 0.0284292, 0.0319553, 0.0373179, 0.0456823", \
            "0.0261702, 0.0282603, 0.0296628, 0.0318801, 0.0353766, 0.0408285, 0.0493691", \
            "0.0343668, 0.036031, 0.0372702, 0.0393122, 0.0426681, 0.0480851, 0.0567471", \
            "0.0497675, 0.0510812, 0.0521996, 0.054093, 0.0572879, 0.0625878, 0.0712773" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00134821;
      rise_capacitance : 0.00119505;
      fall_capacitance : 0.00150136;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (CONSTRAINT) {
          index_1 ("0.0186, 1.263");
          index_2 ("0.0186, 1.263");
          values ( \
            "-0.02077, -0.02374", \
            "0.04543, -0.10789" \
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
            "0.089365, 0.33631", \
            "0.323685, 0.576185" \
          );
        }
      }
      internal_power () {
        rise_power (scalar) { values ("0.00173315"); }
        fall_power (scalar) { values ("0.000867765"); }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00120103;
      rise_capacitance : 0.00104754;
      fall_capacitance : 0.00135453;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (CONSTRAINT) {
          index_1 ("0.0186, 1.263");
          index_2 ("0.0186, 1.263");
          values ( \
            "-0.02077, -0.02374", \
            "0.04543, -0.10789" \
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
            "0.089365, 0.33631", \
            "0.323685, 0.576185" \
          );
        }
      }
      internal_power () {
        rise_power (scalar) { values ("0.00174632"); }
        fall_power (scalar) { values ("0.000853448"); }
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
      capacitance : 0.00314123;
      rise_capacitance : 0.00314397;
      fall_capacitance : 0.00313849;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (WIDTH) {
          index_1 ("0.0186, 1.263");
          values ("1.42155, 2.12805");
        }
        fall_constraint (WIDTH) {
          index_1 ("0.0186, 1.263");
          values ("0.097445, 2.12805");
        }
      }
      internal_power () {
        rise_power (scalar) { values ("-0.0026604"); }
        fall_power (scalar) { values ("0.00265828"); }
      }
    }
  }
  cell (SDOM_OR2) {
    area : 50.8032;
    cell_leakage_power : 871.894;
    leakage_power () {
      value : 1739.23;
      when : "CLK & !A & !B";
    }
    leakage_power () {
      value : 1131.91;
      when : "!CLK & !A & !B & !Y";
    }
    leakage_power () {
      value : 275.482;
      when : "!CLK & !A & !B & Y";
    }
    leakage_power () {
      value : 970.926;
      when : "CLK & !A & B";
    }
    leakage_power () {
      value : 1129.1;
      when : "!CLK & !A & B & !Y";
    }
    leakage_power () {
      value : 282.486;
      when : "!CLK & !A & B & Y";
    }
    leakage_power () {
      value : 970.925;
      when : "CLK & A & !B";
    }
    leakage_power () {
      value : 1129.1;
      when : "!CLK & A & !B & !Y";
    }
    leakage_power () {
      value : 282.486;
      when : "!CLK & A & !B & Y";
    }
    leakage_power () {
      value : 1147.41;
      when : "CLK & A & B";
    }
    leakage_power () {
      value : 1125.14;
      when : "!CLK & A & B & !Y";
    }
    leakage_power () {
      value : 278.536;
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
            "0.155601, 0.20986, 0.246511, 0.306378, 0.405743, 0.570363, 0.843615", \
            "0.186954, 0.241147, 0.277795, 0.337663, 0.437029, 0.601649, 0.874902", \
            "0.215212, 0.268921, 0.305467, 0.365255, 0.464563, 0.629144, 0.902371", \
            "0.265382, 0.317748, 0.353708, 0.412962, 0.511833, 0.676088, 0.949091", \
            "0.345057, 0.396756, 0.432589, 0.491721, 0.590232, 0.753744, 1.02619", \
            "0.476991, 0.528284, 0.563852, 0.623214, 0.722685, 0.888177, 1.16225", \
            "0.707816, 0.765155, 0.802593, 0.864069, 0.966578, 1.13594, 1.41594" \
          );
        }
        rise_transition (TIMING_DELAY) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.108058, 0.178517, 0.225501, 0.301066, 0.424088, 0.627111, 0.963439", \
            "0.108047, 0.178514, 0.225499, 0.301066, 0.424087, 0.627111, 0.963439", \
            "0.108208, 0.178567, 0.22553, 0.301068, 0.424091, 0.627136, 0.96344", \
            "0.11316, 0.180929, 0.226955, 0.301635, 0.424148, 0.627147, 0.963425", \
            "0.125977, 0.190189, 0.234712, 0.307572, 0.42808, 0.62885, 0.963556", \
            "0.151684, 0.20978, 0.250987, 0.320485, 0.438489, 0.63774, 0.970068", \
            "0.198086, 0.250048, 0.286652, 0.349374, 0.459992, 0.654191, 0.985073" \
          );
        }
        cell_fall (TIMING_DELAY) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.144799, 0.260965, 0.340916, 0.471381, 0.686065, 1.03676, 1.60914", \
            "0.178094, 0.298861, 0.381683, 0.516489, 0.73758, 1.0975, 1.68307", \
            "0.199918, 0.318561, 0.400251, 0.533446, 0.752238, 1.10891, 1.68984", \
            "0.238155, 0.348444, 0.424677, 0.550265, 0.758332, 1.09985, 1.65931", \
            "0.301244, 0.421391, 0.495216, 0.609817, 0.802417, 1.12398, 1.65672", \
            "0.415175, 0.567275, 0.657119, 0.791873, 0.996017, 1.31569, 1.85162", \
            "0.606388, 0.804779, 0.917677, 1.0832, 1.32785, 1.68863, 2.22775" \
          );
        }
        fall_transition (TIMING_DELAY) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.217594, 0.3668, 0.463994, 0.617089, 0.861812, 1.2542, 1.88832", \
            "0.226224, 0.379109, 0.478254, 0.634151, 0.882885, 1.28079, 1.92246", \
            "0.223157, 0.374223, 0.472834, 0.627798, 0.875238, 1.27123, 1.91049", \
            "0.220272, 0.359737, 0.452011, 0.600082, 0.840946, 1.2283, 1.85551", \
            "0.240889, 0.371434, 0.453719, 0.586138, 0.807286, 1.17732, 1.79177", \
            "0.315697, 0.46705, 0.552162, 0.679129, 0.882857, 1.2271, 1.81864", \
            "0.452904, 0.631653, 0.72706, 0.867131, 1.0772, 1.39848, 1.93514" \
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
            "0.132121, 0.185877, 0.222317, 0.28197, 0.381144, 0.545615, 0.818771", \
            "0.161517, 0.215349, 0.251832, 0.311515, 0.410693, 0.57515, 0.848286", \
            "0.187831, 0.24097, 0.277283, 0.336827, 0.435894, 0.600261, 0.873325", \
            "0.231373, 0.283467, 0.319202, 0.37808, 0.476567, 0.640479, 0.913203", \
            "0.299742, 0.349778, 0.384921, 0.443393, 0.541675, 0.704792, 0.976796", \
            "0.406105, 0.455055, 0.489436, 0.547016, 0.644543, 0.808203, 1.08131", \
            "0.57334, 0.623849, 0.658454, 0.716187, 0.814046, 0.978692, 1.25417" \
          );
        }
        rise_transition (TIMING_DELAY) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.107898, 0.178482, 0.225481, 0.301065, 0.424083, 0.627148, 0.963421", \
            "0.107979, 0.178504, 0.225501, 0.301057, 0.424084, 0.627148, 0.963421", \
            "0.108926, 0.178746, 0.22559, 0.301082, 0.424085, 0.627149, 0.963421", \
            "0.113174, 0.181453, 0.227616, 0.302304, 0.424469, 0.627149, 0.963411", \
            "0.121226, 0.186677, 0.232059, 0.306142, 0.427779, 0.629271, 0.963986", \
            "0.136575, 0.196871, 0.240089, 0.312255, 0.433052, 0.634666, 0.968998", \
            "0.158459, 0.21494, 0.255044, 0.323787, 0.44163, 0.64229, 0.977482" \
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
            "0.131701, 0.1856, 0.22209, 0.281797, 0.381019, 0.54553, 0.818717", \
            "0.161049, 0.214948, 0.251469, 0.311197, 0.410426, 0.574929, 0.848104", \
            "0.187344, 0.240538, 0.276882, 0.336467, 0.435583, 0.6, 0.87311", \
            "0.23091, 0.282961, 0.318712, 0.377626, 0.476159, 0.64012, 0.912893", \
            "0.299483, 0.349508, 0.38464, 0.443089, 0.541322, 0.704477, 0.976534", \
            "0.405997, 0.454985, 0.489372, 0.546958, 0.644485, 0.808123, 1.08116", \
            "0.573372, 0.623949, 0.658587, 0.716365, 0.814273, 0.978968, 1.25447" \
          );
        }
        rise_transition (TIMING_DELAY) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.107912, 0.17848, 0.225489, 0.301069, 0.424092, 0.627156, 0.963437", \
            "0.107986, 0.178512, 0.225507, 0.301066, 0.424092, 0.627156, 0.963437", \
            "0.108863, 0.178739, 0.225593, 0.301087, 0.424094, 0.62716, 0.963436", \
            "0.112958, 0.181285, 0.227472, 0.302203, 0.424446, 0.627114, 0.963432", \
            "0.121157, 0.186531, 0.231844, 0.305929, 0.427578, 0.629088, 0.963953", \
            "0.136522, 0.196721, 0.239952, 0.312126, 0.432852, 0.63446, 0.968761", \
            "0.15844, 0.214818, 0.255034, 0.323678, 0.441491, 0.642122, 0.977263" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0511684, 0.0584042, 0.0629919, 0.0702975, 0.0820993, 0.101193, 0.132178", \
            "0.0506381, 0.0578584, 0.0624453, 0.0697511, 0.0815521, 0.100645, 0.131628", \
            "0.0509963, 0.0581033, 0.0626652, 0.0699494, 0.0817336, 0.100814, 0.13179", \
            "0.0531031, 0.0598164, 0.0642611, 0.0714298, 0.08311, 0.10211, 0.133022", \
            "0.0588953, 0.0650985, 0.0693088, 0.0762928, 0.0877735, 0.106544, 0.137264", \
            "0.0724396, 0.0780246, 0.0819399, 0.0884897, 0.0996242, 0.118249, 0.148798", \
            "0.101815, 0.107098, 0.110713, 0.116789, 0.127195, 0.14526, 0.175498" \
          );
        }
        fall_power (POWER) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0534152, 0.0588942, 0.0627303, 0.0688996, 0.0788513, 0.0947052, 0.120026", \
            "0.0534415, 0.0590471, 0.0629855, 0.0693213, 0.0795136, 0.0956958, 0.121478", \
            "0.0535949, 0.0590421, 0.062919, 0.069174, 0.0792686, 0.0953312, 0.12094", \
            "0.054456, 0.0592694, 0.0628195, 0.0686682, 0.0782712, 0.0937237, 0.11856", \
            "0.0572532, 0.0621029, 0.0651722, 0.0701606, 0.0787812, 0.0932295, 0.116989", \
            "0.0644422, 0.0705117, 0.0740032, 0.079268, 0.0873246, 0.10063, 0.123655", \
            "0.0787308, 0.0865127, 0.0906556, 0.0967385, 0.105722, 0.119068, 0.139699" \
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
            "0.0452217, 0.0521328, 0.0566157, 0.0638226, 0.0755411, 0.094573, 0.125519", \
            "0.0454947, 0.0524418, 0.0569351, 0.0641437, 0.0758546, 0.0948736, 0.125806", \
            "0.0464486, 0.053272, 0.0577346, 0.0649149, 0.0765982, 0.0955921, 0.126502", \
            "0.0490247, 0.0555247, 0.0598556, 0.0668916, 0.0784423, 0.0973202, 0.128139", \
            "0.0545456, 0.0604662, 0.0645617, 0.0713541, 0.0826635, 0.101252, 0.131804", \
            "0.0654324, 0.0706746, 0.0743952, 0.0807018, 0.0914664, 0.109609, 0.139786", \
            "0.085482, 0.090268, 0.0936416, 0.0994189, 0.109456, 0.126742, 0.156093" \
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
            "0.0453378, 0.0522951, 0.0567973, 0.064023, 0.075758, 0.0948028, 0.125762", \
            "0.0456056, 0.0525823, 0.0570912, 0.0643185, 0.0760487, 0.0950848, 0.126034", \
            "0.0465653, 0.0534131, 0.0578896, 0.0650866, 0.0767896, 0.0958022, 0.126728", \
            "0.0491394, 0.055654, 0.0599952, 0.0670461, 0.0786148, 0.0975133, 0.12835", \
            "0.0546722, 0.0606138, 0.064714, 0.0715115, 0.0828279, 0.101434, 0.132005", \
            "0.0655667, 0.070838, 0.0745658, 0.0808806, 0.0916559, 0.109809, 0.139997", \
            "0.0856308, 0.090425, 0.0938046, 0.0995926, 0.109644, 0.12695, 0.156322" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0013583;
      rise_capacitance : 0.00118715;
      fall_capacitance : 0.00152945;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (CONSTRAINT) {
          index_1 ("0.0186, 1.263");
          index_2 ("0.0186, 1.263");
          values ( \
            "0.013615, -0.06334", \
            "0.042905, -0.203425" \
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
            "0.121685, 0.445895", \
            "0.402465, 0.710515" \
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
            "0.14643, 0.42923", \
            "0.42721, 0.727685" \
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
            "0.003515, 0.080275", \
            "-0.123235, -0.207385" \
          );
        }
      }
      internal_power () {
        rise_power (scalar) { values ("0.00442685"); }
        fall_power (scalar) { values ("0.0011631"); }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0012167;
      rise_capacitance : 0.00104498;
      fall_capacitance : 0.00138842;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (CONSTRAINT) {
          index_1 ("0.0186, 1.263");
          index_2 ("0.0186, 1.263");
          values ( \
            "0.00907, -0.09502", \
            "0.040885, -0.20491" \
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
            "0.12421, 0.449935", \
            "0.403475, 0.71203" \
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
            "0.145925, 0.428725", \
            "0.42721, 0.72718" \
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
            "0.003515, 0.079265", \
            "-0.124225, -0.209365" \
          );
        }
      }
      internal_power () {
        rise_power (scalar) { values ("0.00476267"); }
        fall_power (scalar) { values ("0.000821872"); }
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
      capacitance : 0.00734093;
      rise_capacitance : 0.00734422;
      fall_capacitance : 0.00733763;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (WIDTH) {
          index_1 ("0.0186, 1.263");
          values ("1.25945, 2.12805");
        }
        fall_constraint (WIDTH) {
          index_1 ("0.0186, 1.263");
          values ("0.059065, 2.12805");
        }
      }
      internal_power () {
        rise_power (scalar) { values ("0.00428342"); }
        fall_power (scalar) { values ("0.0126396"); }
      }
    }
  }
}
