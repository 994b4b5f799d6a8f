/* made by python -m warden.char --library warden --limits signoff/warden.limits.toml --corner fast_1p32V_m40C --netlists build/extracted --lef build/lef/INV_X1.lef --lef build/lef/TIEHI.lef --lef build/lef/TIELO.lef --lef build/lef/TAP.lef --lef build/lef/FILL_X1.lef --lef build/lef/FILL_X2.lef --lef build/lef/FILL_X4.lef --lef build/lef/DOM_OR2.lef --lef build/lef/SDOM_OR2.lef --out build/lib */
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
            "0.0353321, 0.0896157, 0.119404, 0.177078, 0.284605, 0.471124, 0.780228", \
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
            "0.00175166, 0.000248324, 2.91614e-06, -0.000170731, -0.000276962, -0.000334285, -0.000363574", \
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
            "0.0975804, 0.143547, 0.173621, 0.222385, 0.30313, 0.436963, 0.659518", \
            "0.121726, 0.167503, 0.197767, 0.246797, 0.327847, 0.461934, 0.684657", \
            "0.142993, 0.188347, 0.218585, 0.267707, 0.348908, 0.483182, 0.706063", \
            "0.17817, 0.223371, 0.253627, 0.302791, 0.384001, 0.518415, 0.741469", \
            "0.236006, 0.281287, 0.311513, 0.360871, 0.442665, 0.577679, 0.801098", \
            "0.33023, 0.377579, 0.408258, 0.458173, 0.540806, 0.677231, 0.902765", \
            "0.484812, 0.537997, 0.570574, 0.622628, 0.708062, 0.847999, 1.07757" \
          );
        }
        rise_transition (TIMING_DELAY) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0472164, 0.104775, 0.145288, 0.212602, 0.325591, 0.51416, 0.828677", \
            "0.0472764, 0.104784, 0.145293, 0.212597, 0.32559, 0.514163, 0.828674", \
            "0.0484935, 0.105069, 0.145363, 0.212603, 0.32559, 0.514163, 0.828675", \
            "0.0518179, 0.107075, 0.146865, 0.213536, 0.325979, 0.514161, 0.828645", \
            "0.0582696, 0.110818, 0.149924, 0.216159, 0.328168, 0.515692, 0.829169", \
            "0.0700578, 0.11885, 0.156305, 0.221167, 0.332395, 0.519585, 0.832445", \
            "0.0884142, 0.134051, 0.169453, 0.232171, 0.341942, 0.528118, 0.840162" \
          );
        }
        cell_fall (TIMING_DELAY) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0570747, 0.0845104, 0.102159, 0.130658, 0.177634, 0.255225, 0.383947", \
            "0.0862825, 0.113723, 0.131406, 0.159956, 0.206982, 0.284588, 0.413335", \
            "0.106984, 0.134686, 0.152494, 0.181, 0.227965, 0.305541, 0.434263", \
            "0.136391, 0.164363, 0.182223, 0.210879, 0.257907, 0.335311, 0.463848", \
            "0.177062, 0.206094, 0.224112, 0.252899, 0.300041, 0.377542, 0.505957", \
            "0.232909, 0.264884, 0.283485, 0.312777, 0.360539, 0.438648, 0.567266", \
            "0.310551, 0.348141, 0.3687, 0.3995, 0.448716, 0.528984, 0.660132" \
          );
        }
        fall_transition (TIMING_DELAY) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0375888, 0.0705118, 0.0939742, 0.132495, 0.196951, 0.304185, 0.482712", \
            "0.0392998, 0.0708449, 0.0941069, 0.132537, 0.196979, 0.30419, 0.482734", \
            "0.0439398, 0.0727637, 0.095291, 0.133161, 0.197223, 0.304258, 0.482755", \
            "0.0519464, 0.077242, 0.0987931, 0.135623, 0.198631, 0.305041, 0.483033", \
            "0.0649317, 0.0855636, 0.105321, 0.140618, 0.202566, 0.307837, 0.484673", \
            "0.0849106, 0.101199, 0.11831, 0.150946, 0.210585, 0.314216, 0.489637", \
            "0.115269, 0.128662, 0.143347, 0.172086, 0.227852, 0.328987, 0.502416" \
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
            "0.0910293, 0.136762, 0.166787, 0.215503, 0.296185, 0.42988, 0.65215", \
            "0.119695, 0.165112, 0.195336, 0.244395, 0.325453, 0.45951, 0.682048", \
            "0.144271, 0.188784, 0.218855, 0.267887, 0.349056, 0.483295, 0.706018", \
            "0.182496, 0.225975, 0.255774, 0.304571, 0.385535, 0.519776, 0.742616", \
            "0.239029, 0.281898, 0.31125, 0.359822, 0.44102, 0.575652, 0.798714", \
            "0.318806, 0.364456, 0.39388, 0.442514, 0.524159, 0.660005, 0.885286", \
            "0.430173, 0.484487, 0.516347, 0.567033, 0.651006, 0.790021, 1.01977" \
          );
        }
        rise_transition (TIMING_DELAY) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0469273, 0.104467, 0.144971, 0.212271, 0.325203, 0.513709, 0.828011", \
            "0.0470187, 0.104476, 0.144968, 0.212257, 0.325212, 0.513705, 0.828096", \
            "0.048354, 0.104766, 0.145039, 0.212265, 0.325212, 0.5137, 0.828067", \
            "0.0527251, 0.106923, 0.146604, 0.213225, 0.325613, 0.513705, 0.82806", \
            "0.0623383, 0.111514, 0.150012, 0.216015, 0.327986, 0.51537, 0.828646", \
            "0.0790428, 0.121991, 0.157421, 0.221019, 0.332014, 0.519426, 0.832321", \
            "0.101322, 0.140982, 0.172742, 0.231402, 0.338874, 0.525338, 0.838841" \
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
            "0.091909, 0.13776, 0.167843, 0.216641, 0.297445, 0.431329, 0.653932", \
            "0.12067, 0.166187, 0.196474, 0.245609, 0.326799, 0.461042, 0.683896", \
            "0.145453, 0.190079, 0.220207, 0.269319, 0.350626, 0.485053, 0.708094", \
            "0.184099, 0.227701, 0.257556, 0.306433, 0.387519, 0.521959, 0.745121", \
            "0.241294, 0.284245, 0.313642, 0.362297, 0.443606, 0.578422, 0.801793", \
            "0.322388, 0.368191, 0.397681, 0.446397, 0.528163, 0.664195, 0.889789", \
            "0.436351, 0.490754, 0.522699, 0.573492, 0.657599, 0.796824, 1.02689" \
          );
        }
        rise_transition (TIMING_DELAY) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0472268, 0.104777, 0.145289, 0.21261, 0.325584, 0.514158, 0.828676", \
            "0.0472998, 0.104782, 0.145289, 0.212595, 0.325588, 0.514186, 0.828595", \
            "0.0486342, 0.105064, 0.145359, 0.212606, 0.325593, 0.514155, 0.828649", \
            "0.0530374, 0.107216, 0.146907, 0.213549, 0.32598, 0.514156, 0.828638", \
            "0.062598, 0.111813, 0.150351, 0.216341, 0.32835, 0.515834, 0.829233", \
            "0.0793346, 0.122355, 0.157757, 0.221362, 0.332364, 0.519885, 0.832913", \
            "0.10154, 0.141049, 0.172886, 0.23176, 0.33923, 0.525691, 0.839331" \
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
            "0.0182531, 0.0212741, 0.0227311, 0.0247733, 0.0278516, 0.0327119, 0.0406243", \
            "0.0176736, 0.0207897, 0.0223636, 0.0245682, 0.0278138, 0.0328119, 0.0408223", \
            "0.0181544, 0.0211669, 0.0227842, 0.025079, 0.0284436, 0.0335593, 0.0416653", \
            "0.0200506, 0.0228297, 0.024438, 0.0267905, 0.0302781, 0.0355487, 0.0438015", \
            "0.0251304, 0.0275899, 0.0291019, 0.031393, 0.0349403, 0.0403646, 0.0488142", \
            "0.0361766, 0.0383378, 0.0397583, 0.0419784, 0.0454593, 0.0508808, 0.0594872", \
            "0.0584554, 0.0603077, 0.061632, 0.0637601, 0.0671905, 0.0726566, 0.0813432" \
          );
        }
        fall_power (POWER) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0406355, 0.0411037, 0.0411706, 0.0412166, 0.0412467, 0.0412656, 0.0412644", \
            "0.0405205, 0.0409959, 0.041113, 0.0412076, 0.0412764, 0.0413223, 0.0413392", \
            "0.0411609, 0.04156, 0.0416876, 0.0418009, 0.0418897, 0.0419523, 0.0419807", \
            "0.0429319, 0.043166, 0.0432855, 0.0434059, 0.0435112, 0.0435915, 0.0436341", \
            "0.0470965, 0.0470255, 0.0471046, 0.0472058, 0.0473109, 0.0474022, 0.0474573", \
            "0.0564004, 0.0557227, 0.055709, 0.0557389, 0.0558, 0.055874, 0.0559285", \
            "0.0758837, 0.0740847, 0.0738753, 0.0737467, 0.0736723, 0.073639, 0.0736239" \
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
            "0.0196575, 0.0227607, 0.0242225, 0.026284, 0.0293886, 0.034273, 0.0421987", \
            "0.0195007, 0.0225082, 0.0241083, 0.0263758, 0.0297055, 0.0347851, 0.0428573", \
            "0.0201647, 0.0229858, 0.0245923, 0.0269256, 0.0303734, 0.0355885, 0.0437807", \
            "0.0220254, 0.0245235, 0.0260633, 0.0283881, 0.031909, 0.0372628, 0.0456132", \
            "0.0260937, 0.0281881, 0.0295918, 0.031809, 0.0353034, 0.0407488, 0.0492771", \
            "0.0342309, 0.0359024, 0.0371425, 0.0391843, 0.0425387, 0.04795, 0.0566", \
            "0.0495219, 0.0508501, 0.0519704, 0.053865, 0.0570596, 0.0623564, 0.071037" \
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
            "0.0196563, 0.0227669, 0.0242333, 0.0263003, 0.0294118, 0.0343053, 0.042245", \
            "0.0195135, 0.0225225, 0.0241248, 0.0263959, 0.0297309, 0.034819, 0.042905", \
            "0.0201896, 0.0230087, 0.0246163, 0.0269526, 0.0304057, 0.0356292, 0.0438348", \
            "0.022066, 0.0245634, 0.0261045, 0.0284322, 0.0319584, 0.0373211, 0.0456854", \
            "0.0261686, 0.0282588, 0.0296613, 0.0318786, 0.0353751, 0.040827, 0.0493676", \
            "0.0343614, 0.0360281, 0.0372673, 0.0393091, 0.042665, 0.0480815, 0.056744", \
            "0.0497481, 0.0510698, 0.0521886, 0.054082, 0.0572766, 0.0625761, 0.0712654" \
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
            "-0.0202363, -0.0241035", \
            "0.0463848, -0.107248" \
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
            "0.0897832, 0.336365", \
            "0.323543, 0.576043" \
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
            "-0.0202363, -0.0241035", \
            "0.0463848, -0.107248" \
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
            "0.0897832, 0.336365", \
            "0.323543, 0.576043" \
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
          values ("1.42297, 2.12805");
        }
        fall_constraint (WIDTH) {
          index_1 ("0.0186, 1.263");
          values ("0.0489334, 2.12805");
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
            "0.155597, 0.20986, 0.246509, 0.306377, 0.405742, 0.570362, 0.843614", \
            "0.186937, 0.241157, 0.277806, 0.337674, 0.437039, 0.60166, 0.874912", \
            "0.215171, 0.268909, 0.305456, 0.365245, 0.464552, 0.629133, 0.902361", \
            "0.265384, 0.317752, 0.353712, 0.412966, 0.511837, 0.676091, 0.949094", \
            "0.345059, 0.396758, 0.432592, 0.491724, 0.590235, 0.753747, 1.02619", \
            "0.476994, 0.528282, 0.563836, 0.623198, 0.722669, 0.888161, 1.16223", \
            "0.7078, 0.765154, 0.802592, 0.864095, 0.966607, 1.13597, 1.41596" \
          );
        }
        rise_transition (TIMING_DELAY) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.108053, 0.17851, 0.225499, 0.30107, 0.424088, 0.627111, 0.963439", \
            "0.108056, 0.178514, 0.225504, 0.301077, 0.424087, 0.627111, 0.963439", \
            "0.10821, 0.178566, 0.225522, 0.301079, 0.424091, 0.627136, 0.963441", \
            "0.113165, 0.180929, 0.226954, 0.301635, 0.424145, 0.627149, 0.963426", \
            "0.125977, 0.190188, 0.234711, 0.307571, 0.42808, 0.628851, 0.963556", \
            "0.15175, 0.209761, 0.251001, 0.320489, 0.438493, 0.637745, 0.970084", \
            "0.198208, 0.250055, 0.286664, 0.349391, 0.459981, 0.654188, 0.985071" \
          );
        }
        cell_fall (TIMING_DELAY) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.144778, 0.260963, 0.340872, 0.471323, 0.685981, 1.03665, 1.60898", \
            "0.178065, 0.298878, 0.381696, 0.516497, 0.737591, 1.0975, 1.6831", \
            "0.199916, 0.318558, 0.400244, 0.533443, 0.752234, 1.1089, 1.68983", \
            "0.238148, 0.34847, 0.424701, 0.550291, 0.758355, 1.09989, 1.65936", \
            "0.301247, 0.421394, 0.49522, 0.609822, 0.802424, 1.12399, 1.65673", \
            "0.415165, 0.567267, 0.657111, 0.791864, 0.996012, 1.31568, 1.85164", \
            "0.606386, 0.80478, 0.917677, 1.08319, 1.32784, 1.68863, 2.22776" \
          );
        }
        fall_transition (TIMING_DELAY) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.217509, 0.366753, 0.46394, 0.617002, 0.861736, 1.2541, 1.88819", \
            "0.226269, 0.379115, 0.478246, 0.634218, 0.882901, 1.28076, 1.92233", \
            "0.223166, 0.374209, 0.472815, 0.627791, 0.875232, 1.27123, 1.91048", \
            "0.220296, 0.35976, 0.452034, 0.600127, 0.840964, 1.22832, 1.85555", \
            "0.240892, 0.371437, 0.453722, 0.586142, 0.80729, 1.17734, 1.79179", \
            "0.315687, 0.467063, 0.552122, 0.679115, 0.882843, 1.22702, 1.81863", \
            "0.452885, 0.631655, 0.727077, 0.867117, 1.0772, 1.39844, 1.93493" \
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
            "0.132127, 0.185881, 0.222321, 0.281974, 0.381148, 0.545619, 0.818775", \
            "0.161512, 0.215344, 0.251827, 0.311509, 0.410688, 0.575144, 0.84828", \
            "0.187856, 0.240976, 0.277288, 0.336832, 0.4359, 0.600267, 0.873331", \
            "0.231369, 0.283468, 0.319203, 0.378081, 0.476569, 0.640479, 0.913204", \
            "0.299756, 0.349791, 0.384933, 0.4434, 0.541681, 0.704795, 0.976798", \
            "0.406098, 0.455051, 0.489431, 0.547009, 0.644536, 0.808196, 1.0813", \
            "0.57325, 0.623786, 0.658395, 0.716136, 0.814002, 0.978656, 1.25414" \
          );
        }
        rise_transition (TIMING_DELAY) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.107901, 0.178482, 0.225482, 0.301064, 0.424083, 0.627149, 0.963421", \
            "0.107978, 0.178501, 0.225501, 0.301057, 0.424084, 0.627148, 0.963421", \
            "0.108927, 0.178746, 0.225589, 0.301086, 0.424084, 0.627149, 0.96342", \
            "0.11317, 0.181442, 0.227616, 0.302308, 0.424468, 0.627137, 0.963406", \
            "0.121245, 0.186667, 0.232059, 0.306147, 0.427794, 0.629236, 0.964001", \
            "0.136662, 0.196875, 0.240052, 0.312273, 0.433051, 0.634704, 0.968985", \
            "0.158446, 0.214976, 0.255149, 0.323824, 0.441646, 0.642291, 0.977483" \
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
            "0.131707, 0.185604, 0.222093, 0.281799, 0.381021, 0.545533, 0.818721", \
            "0.161052, 0.214952, 0.251473, 0.311202, 0.41043, 0.574934, 0.848108", \
            "0.187332, 0.24052, 0.276862, 0.336446, 0.435561, 0.599977, 0.873086", \
            "0.230917, 0.28296, 0.31871, 0.377623, 0.476156, 0.640116, 0.912889", \
            "0.299461, 0.349493, 0.384628, 0.443075, 0.541309, 0.704463, 0.976518", \
            "0.405944, 0.454958, 0.489355, 0.54695, 0.644486, 0.808129, 1.08118", \
            "0.573406, 0.623958, 0.658593, 0.716365, 0.814268, 0.978957, 1.25445" \
          );
        }
        rise_transition (TIMING_DELAY) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.107912, 0.178483, 0.225488, 0.301062, 0.424095, 0.62716, 0.963435", \
            "0.107985, 0.178512, 0.225508, 0.301066, 0.424092, 0.627156, 0.963437", \
            "0.108879, 0.17874, 0.225594, 0.30109, 0.424093, 0.62716, 0.963434", \
            "0.112977, 0.18128, 0.227473, 0.302212, 0.424441, 0.627154, 0.963426", \
            "0.121118, 0.186489, 0.231858, 0.305928, 0.427579, 0.629092, 0.963953", \
            "0.136413, 0.196796, 0.239921, 0.312125, 0.432853, 0.634459, 0.968744", \
            "0.158599, 0.21485, 0.255077, 0.323672, 0.441469, 0.642123, 0.977265" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0511653, 0.0584049, 0.0629926, 0.0702982, 0.0820999, 0.101194, 0.132178", \
            "0.0506388, 0.0578551, 0.0624436, 0.0697482, 0.0815488, 0.100641, 0.131625", \
            "0.0509985, 0.0581057, 0.062668, 0.0699521, 0.0817363, 0.100817, 0.131793", \
            "0.0531015, 0.0598162, 0.0642621, 0.0714294, 0.08311, 0.10211, 0.133022", \
            "0.0588965, 0.0650998, 0.0693101, 0.0762919, 0.0877724, 0.106542, 0.137265", \
            "0.0724465, 0.0780275, 0.0819431, 0.088493, 0.0996344, 0.118259, 0.148807", \
            "0.101812, 0.107095, 0.110706, 0.116784, 0.127227, 0.145309, 0.175547" \
          );
        }
        fall_power (POWER) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0534108, 0.0588933, 0.0627287, 0.0688976, 0.0788484, 0.0947016, 0.120021", \
            "0.053447, 0.0590468, 0.0629875, 0.0693229, 0.0795162, 0.0956979, 0.121482", \
            "0.0535971, 0.0590417, 0.0629185, 0.069174, 0.0792686, 0.0953311, 0.12094", \
            "0.0544565, 0.0592694, 0.0628196, 0.0686699, 0.0782676, 0.0937249, 0.118561", \
            "0.0572524, 0.0621022, 0.0651714, 0.0701599, 0.0787807, 0.0932293, 0.116988", \
            "0.0644479, 0.0705181, 0.0740034, 0.0792716, 0.087329, 0.100637, 0.123657", \
            "0.078726, 0.086511, 0.090656, 0.0967359, 0.105719, 0.119066, 0.139689" \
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
            "0.0452224, 0.052133, 0.0566159, 0.0638226, 0.075541, 0.0945729, 0.125519", \
            "0.0454905, 0.0524384, 0.0569318, 0.0641405, 0.0758514, 0.0948704, 0.125803", \
            "0.0464509, 0.0532733, 0.057736, 0.0649154, 0.0765989, 0.0955928, 0.126503", \
            "0.0490176, 0.0555209, 0.0598519, 0.0668894, 0.078438, 0.0973173, 0.128136", \
            "0.0545526, 0.0604704, 0.0645673, 0.0713587, 0.0826677, 0.101252, 0.131807", \
            "0.0654357, 0.0706787, 0.0743996, 0.0807049, 0.0914715, 0.109618, 0.139791", \
            "0.0854728, 0.0902638, 0.0936379, 0.0994158, 0.109454, 0.126741, 0.156092" \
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
            "0.045337, 0.0522958, 0.0567976, 0.0640218, 0.0757598, 0.0948032, 0.125759", \
            "0.0456039, 0.052581, 0.0570899, 0.0643172, 0.0760474, 0.0950836, 0.126033", \
            "0.0465611, 0.0534078, 0.0578834, 0.0650795, 0.0767823, 0.0957949, 0.12672", \
            "0.0491407, 0.0556548, 0.0599955, 0.0670473, 0.0786141, 0.0975129, 0.128349", \
            "0.0547057, 0.0606306, 0.0647319, 0.0715274, 0.0828429, 0.101447, 0.132018", \
            "0.0655658, 0.0708386, 0.0745669, 0.0808804, 0.0916567, 0.109813, 0.139994", \
            "0.0856582, 0.0904447, 0.0938241, 0.0996112, 0.109662, 0.126967, 0.156338" \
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
            "0.0138359, -0.0627754", \
            "0.0434258, -0.202961" \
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
            "0.122332, 0.445848", \
            "0.402449, 0.710184" \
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
            "0.14699, 0.430066", \
            "0.427107, 0.727938" \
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
            "0.00397266, 0.0809062", \
            "-0.123684, -0.206828" \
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
            "0.0089043, -0.0946797", \
            "0.0414531, -0.204895" \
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
            "0.124305, 0.450779", \
            "0.403436, 0.712156" \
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
            "0.146004, 0.42908", \
            "0.427107, 0.727938" \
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
            "0.00397266, 0.0799199", \
            "-0.123684, -0.208762" \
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
          values ("1.26014, 2.12805");
        }
        fall_constraint (WIDTH) {
          index_1 ("0.0186, 1.263");
          values ("0.0586981, 2.12805");
        }
      }
      internal_power () {
        rise_power (scalar) { values ("0.00428342"); }
        fall_power (scalar) { values ("0.0126396"); }
      }
    }
  }
}
