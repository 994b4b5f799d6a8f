/* made by python -m warden.char --library warden --limits signoff/warden.limits.toml --corner typ_1p20V_25C --netlists build/extracted --lef build/lef/INV_X1.lef --lef build/lef/TIEHI.lef --lef build/lef/TIELO.lef --lef build/lef/TAP.lef --lef build/lef/FILL_X1.lef --lef build/lef/FILL_X2.lef --lef build/lef/FILL_X4.lef --lef build/lef/DOM_OR2.lef --lef build/lef/SDOM_OR2.lef --out build/lib --committed lib */
library (warden_sg13g2_typ_1p20V_25C) {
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
  nom_temperature : 25;
  nom_voltage : 1.2;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  operating_conditions (warden_sg13g2_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : warden_sg13g2_typ_1p20V_25C;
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
    cell_leakage_power : 57.9983;
    leakage_power () {
      value : 37.4781;
      when : "!A";
    }
    leakage_power () {
      value : 78.5184;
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
            "0.020534, 0.083883, 0.127321, 0.198572, 0.318011, 0.517134, 0.849017", \
            "0.0421392, 0.117182, 0.160706, 0.232148, 0.351738, 0.5509, 0.882861", \
            "0.0532095, 0.150751, 0.19415, 0.265683, 0.385318, 0.584601, 0.916493", \
            "0.0674394, 0.207974, 0.261315, 0.333402, 0.452978, 0.652095, 0.983979", \
            "0.0846, 0.285844, 0.365041, 0.463122, 0.589038, 0.788211, 1.12002", \
            "0.102747, 0.386483, 0.50311, 0.649202, 0.832588, 1.06039, 1.39227", \
            "0.118241, 0.509847, 0.677458, 0.892382, 1.16585, 1.50673, 1.92882" \
          );
        }
        rise_transition (TIMING_DELAY) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0126798, 0.103161, 0.165666, 0.269237, 0.442938, 0.733433, 1.21436", \
            "0.0301896, 0.104021, 0.165628, 0.26932, 0.442704, 0.733274, 1.21532", \
            "0.043381, 0.114258, 0.168782, 0.269121, 0.443441, 0.733404, 1.21792", \
            "0.0639302, 0.15154, 0.194223, 0.280577, 0.443534, 0.732395, 1.21793", \
            "0.0968093, 0.224811, 0.272843, 0.34115, 0.476364, 0.738949, 1.21681", \
            "0.148624, 0.337155, 0.408004, 0.497872, 0.613379, 0.824897, 1.24015", \
            "0.238417, 0.506477, 0.612754, 0.748166, 0.915726, 1.12867, 1.45698" \
          );
        }
        cell_fall (TIMING_DELAY) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0189281, 0.0695135, 0.104036, 0.160982, 0.25633, 0.415234, 0.680029", \
            "0.0410601, 0.104557, 0.139224, 0.19626, 0.291691, 0.450648, 0.715488", \
            "0.0534135, 0.139569, 0.174468, 0.23148, 0.326907, 0.485874, 0.750722", \
            "0.0703513, 0.196246, 0.243097, 0.302611, 0.397885, 0.556759, 0.821584", \
            "0.0927108, 0.276714, 0.346723, 0.433121, 0.540872, 0.699391, 0.963936", \
            "0.121645, 0.385711, 0.490777, 0.620976, 0.782834, 0.982439, 1.24945", \
            "0.158821, 0.529765, 0.683349, 0.878276, 1.12304, 1.42493, 1.79571" \
          );
        }
        fall_transition (TIMING_DELAY) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00967314, 0.076837, 0.123252, 0.200337, 0.329614, 0.545033, 0.904007", \
            "0.0260487, 0.0786437, 0.123272, 0.200324, 0.32964, 0.545006, 0.904067", \
            "0.0385794, 0.0902142, 0.128278, 0.200704, 0.329626, 0.545018, 0.904045", \
            "0.0589042, 0.128175, 0.156485, 0.215458, 0.331862, 0.544968, 0.90413", \
            "0.0913051, 0.195472, 0.232356, 0.280791, 0.371403, 0.556018, 0.903988", \
            "0.143894, 0.302067, 0.358053, 0.42842, 0.516234, 0.654393, 0.944273", \
            "0.234099, 0.467991, 0.554988, 0.662954, 0.795223, 0.957307, 1.17851" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00437677, 0.0047747, 0.00481256, 0.0048376, 0.00485369, 0.00486368, 0.00486979", \
            "0.00434073, 0.0045551, 0.00463961, 0.00471331, 0.00477019, 0.00480995, 0.00483614", \
            "0.00452767, 0.00451106, 0.00457461, 0.00464842, 0.00471728, 0.00477173, 0.00481048", \
            "0.00501365, 0.00462615, 0.00461143, 0.00463364, 0.00468067, 0.00473388, 0.00478015", \
            "0.00616605, 0.0051811, 0.00500648, 0.00487916, 0.00480868, 0.00478837, 0.00479774", \
            "0.00871761, 0.00677585, 0.00631466, 0.00588665, 0.00552271, 0.00525206, 0.00507766", \
            "0.0141035, 0.0107435, 0.00978108, 0.00880239, 0.00785171, 0.00699935, 0.00630248" \
          );
        }
        fall_power (POWER) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000682911, -0.000308873, -0.000279467, -0.000260462, -0.000248387, -0.000240815, -0.000236193", \
            "-0.000777334, -0.000497428, -0.000418369, -0.000355744, -0.000310451, -0.000279978, -0.000260425", \
            "-0.000597061, -0.000544568, -0.000473431, -0.000404228, -0.000347016, -0.000305146, -0.000276825", \
            "-0.000115797, -0.000453771, -0.000447273, -0.000413069, -0.000367634, -0.000325203, -0.000292258", \
            "0.0010425, 6.84864e-05, -8.67551e-05, -0.000190071, -0.00024248, -0.0002588, -0.000257545", \
            "0.00365225, 0.00166993, 0.00121357, 0.00080034, 0.000459298, 0.000209242, 4.18503e-05", \
            "0.00924935, 0.00578567, 0.00479858, 0.00380496, 0.00285005, 0.00200313, 0.00131411" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00360662;
      rise_capacitance : 0.00360664;
      fall_capacitance : 0.00360661;
      max_transition : 2.5074;
    }
  }
  cell (TIEHI) {
    area : 9.6768;
    cell_leakage_power : 15.014;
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
    cell_leakage_power : 19.7519;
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
    cell_leakage_power : 228.433;
    leakage_power () {
      value : 295.338;
      when : "CLK & !A & !B";
    }
    leakage_power () {
      value : 230.65;
      when : "!CLK & !A & !B";
    }
    leakage_power () {
      value : 173.665;
      when : "CLK & !A & B";
    }
    leakage_power () {
      value : 248.996;
      when : "!CLK & !A & B";
    }
    leakage_power () {
      value : 173.665;
      when : "CLK & A & !B";
    }
    leakage_power () {
      value : 248.995;
      when : "!CLK & A & !B";
    }
    leakage_power () {
      value : 208.169;
      when : "CLK & A & B";
    }
    leakage_power () {
      value : 247.987;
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
            "0.139339, 0.210171, 0.256823, 0.332714, 0.45866, 0.667609, 1.01523", \
            "0.167813, 0.238512, 0.285392, 0.361587, 0.487805, 0.697008, 1.04478", \
            "0.19446, 0.264926, 0.311932, 0.38836, 0.514863, 0.72433, 1.07231", \
            "0.241905, 0.311745, 0.35859, 0.435043, 0.561763, 0.771518, 1.11978", \
            "0.319849, 0.389568, 0.436527, 0.513196, 0.640064, 0.850023, 1.19861", \
            "0.4475, 0.518277, 0.565415, 0.642538, 0.770556, 0.982148, 1.332", \
            "0.658275, 0.734587, 0.782929, 0.86144, 0.991461, 1.20609, 1.56063" \
          );
        }
        rise_transition (TIMING_DELAY) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0657993, 0.155557, 0.218582, 0.323138, 0.498608, 0.791343, 1.27949", \
            "0.0658146, 0.155554, 0.218569, 0.32318, 0.498629, 0.791288, 1.27936", \
            "0.0659166, 0.155559, 0.21857, 0.323177, 0.498614, 0.79134, 1.27949", \
            "0.0686311, 0.156393, 0.218947, 0.323218, 0.498616, 0.791341, 1.27949", \
            "0.0747455, 0.160027, 0.221937, 0.325367, 0.499731, 0.791594, 1.27948", \
            "0.0867009, 0.166795, 0.227264, 0.329994, 0.503976, 0.79502, 1.28117", \
            "0.108021, 0.180173, 0.237628, 0.337936, 0.510789, 0.801786, 1.28804" \
          );
        }
        cell_fall (TIMING_DELAY) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0823554, 0.12294, 0.149049, 0.191307, 0.261109, 0.37647, 0.567931", \
            "0.114879, 0.155577, 0.181757, 0.224085, 0.293912, 0.409306, 0.600781", \
            "0.143964, 0.18478, 0.210974, 0.253321, 0.323163, 0.438573, 0.630056", \
            "0.186659, 0.228194, 0.254576, 0.297005, 0.366684, 0.481984, 0.673408", \
            "0.24574, 0.288628, 0.315203, 0.357726, 0.427584, 0.542795, 0.733699", \
            "0.32489, 0.371455, 0.398519, 0.441324, 0.511293, 0.626526, 0.817415", \
            "0.430994, 0.485468, 0.514356, 0.558298, 0.629082, 0.745076, 0.936437" \
          );
        }
        fall_transition (TIMING_DELAY) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.051789, 0.0997747, 0.13374, 0.18957, 0.282914, 0.438088, 0.696314", \
            "0.0520563, 0.0997412, 0.133742, 0.189551, 0.282908, 0.438083, 0.696304", \
            "0.0550736, 0.100449, 0.13402, 0.189641, 0.28293, 0.438097, 0.6963", \
            "0.0639119, 0.104592, 0.136683, 0.19105, 0.283586, 0.438209, 0.696396", \
            "0.0794462, 0.113565, 0.143797, 0.196422, 0.287025, 0.44016, 0.697284", \
            "0.104173, 0.130477, 0.15727, 0.2067, 0.294878, 0.446325, 0.701159", \
            "0.141141, 0.161292, 0.18355, 0.227428, 0.310638, 0.458571, 0.711135" \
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
            "0.129977, 0.200488, 0.247101, 0.322972, 0.448852, 0.657715, 1.00504", \
            "0.161039, 0.231371, 0.278253, 0.354501, 0.480772, 0.689951, 1.03753", \
            "0.191268, 0.26114, 0.308082, 0.384538, 0.51113, 0.720616, 1.06848", \
            "0.243227, 0.311717, 0.358256, 0.434505, 0.56116, 0.770853, 1.11899", \
            "0.325888, 0.39309, 0.439352, 0.51546, 0.641893, 0.851579, 1.1999", \
            "0.454595, 0.522675, 0.56876, 0.644934, 0.772204, 0.983298, 1.33277", \
            "0.654734, 0.731094, 0.778701, 0.856468, 0.985967, 1.20042, 1.55505" \
          );
        }
        rise_transition (TIMING_DELAY) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.065504, 0.155244, 0.218256, 0.322851, 0.498286, 0.790819, 1.27876", \
            "0.0655389, 0.155254, 0.218257, 0.322846, 0.498249, 0.790893, 1.27891", \
            "0.0656861, 0.155246, 0.218262, 0.322829, 0.498191, 0.790889, 1.27891", \
            "0.0687266, 0.156124, 0.218661, 0.322845, 0.498222, 0.790897, 1.27891", \
            "0.0765581, 0.159887, 0.221683, 0.325038, 0.499402, 0.791156, 1.27891", \
            "0.0929688, 0.167856, 0.227353, 0.329739, 0.503759, 0.794626, 1.28069", \
            "0.118873, 0.184363, 0.239235, 0.337859, 0.510253, 0.801373, 1.28779" \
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
            "0.130893, 0.201514, 0.248183, 0.324135, 0.450144, 0.659209, 1.00688", \
            "0.161981, 0.232429, 0.279365, 0.355677, 0.482099, 0.691464, 1.0394", \
            "0.192316, 0.262299, 0.309301, 0.385827, 0.512564, 0.722246, 1.07045", \
            "0.244571, 0.313172, 0.359771, 0.436106, 0.562884, 0.772804, 1.12128", \
            "0.327745, 0.395083, 0.441406, 0.517591, 0.644139, 0.85407, 1.20271", \
            "0.45742, 0.525624, 0.571764, 0.648013, 0.775401, 0.986688, 1.33649", \
            "0.659375, 0.735863, 0.783546, 0.861411, 0.991052, 1.2057, 1.56068" \
          );
        }
        rise_transition (TIMING_DELAY) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0657987, 0.155549, 0.218569, 0.323183, 0.498642, 0.791329, 1.27948", \
            "0.06582, 0.155562, 0.218585, 0.32314, 0.498603, 0.791344, 1.27949", \
            "0.065981, 0.155569, 0.218585, 0.323139, 0.498595, 0.791344, 1.27949", \
            "0.0689964, 0.156408, 0.218957, 0.323185, 0.498618, 0.791344, 1.27949", \
            "0.0768389, 0.160169, 0.221945, 0.325378, 0.499728, 0.791591, 1.27949", \
            "0.0932633, 0.168164, 0.227654, 0.330045, 0.504045, 0.79501, 1.28112", \
            "0.119188, 0.184842, 0.239577, 0.338171, 0.510615, 0.801802, 1.28826" \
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
            "0.0146709, 0.0170041, 0.0181272, 0.019722, 0.0221582, 0.0260405, 0.0323911", \
            "0.0141251, 0.0165517, 0.0177483, 0.019438, 0.021965, 0.0259163, 0.0323119", \
            "0.0141158, 0.0165248, 0.0177712, 0.0195375, 0.0221526, 0.0261834, 0.0326396", \
            "0.014689, 0.0170084, 0.0182857, 0.0201267, 0.02285, 0.0269961, 0.0335517", \
            "0.0165726, 0.0187463, 0.0200095, 0.0218849, 0.0247028, 0.0289854, 0.0356829", \
            "0.02108, 0.0231322, 0.0243488, 0.0261877, 0.0290225, 0.0334245, 0.0403017", \
            "0.0303032, 0.0323246, 0.0335413, 0.0353893, 0.0382455, 0.0426785, 0.0496743" \
          );
        }
        fall_power (POWER) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0319719, 0.03233, 0.032376, 0.0324068, 0.0324268, 0.0324375, 0.032558", \
            "0.0315631, 0.0319646, 0.0320434, 0.0321025, 0.032143, 0.0321677, 0.03229", \
            "0.0315755, 0.0319737, 0.0320713, 0.0321506, 0.0322087, 0.0322458, 0.032377", \
            "0.0319509, 0.0322964, 0.0324057, 0.032504, 0.0325823, 0.0326365, 0.0327821", \
            "0.0330826, 0.0333163, 0.0334216, 0.0335288, 0.0336236, 0.0336953, 0.0338589", \
            "0.0358963, 0.035934, 0.0360135, 0.0361105, 0.0362099, 0.0362956, 0.0364836", \
            "0.0421751, 0.0418443, 0.0418641, 0.0419168, 0.0419914, 0.0420706, 0.0422856" \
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
            "0.015758, 0.0181431, 0.0192698, 0.0208816, 0.0233414, 0.0272455, 0.0336104", \
            "0.0155178, 0.0178908, 0.0191135, 0.0208507, 0.0234359, 0.0274421, 0.0338792", \
            "0.0157194, 0.0180347, 0.0192959, 0.02111, 0.0237958, 0.0279009, 0.0344181", \
            "0.0166254, 0.018804, 0.0200588, 0.0219105, 0.0246846, 0.0289063, 0.0355366", \
            "0.0187889, 0.020796, 0.0220063, 0.0238446, 0.0266628, 0.0309898, 0.0377587", \
            "0.0232289, 0.0251007, 0.0262575, 0.0280494, 0.0308604, 0.0352569, 0.0421773", \
            "0.0318284, 0.0336585, 0.0348038, 0.0365808, 0.0393882, 0.0438302, 0.050896" \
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
            "0.0157555, 0.018144, 0.0192727, 0.0208867, 0.0233501, 0.027259, 0.0336318", \
            "0.0155225, 0.0178971, 0.019121, 0.0208597, 0.0234473, 0.0274575, 0.033902", \
            "0.0157307, 0.0180454, 0.0193072, 0.0211225, 0.0238108, 0.0279198, 0.0344437", \
            "0.0166426, 0.0188215, 0.020077, 0.02193, 0.0247066, 0.0289327, 0.0355701", \
            "0.018819, 0.0208261, 0.0220367, 0.0238763, 0.0266968, 0.0310281, 0.0378043", \
            "0.0232849, 0.0251567, 0.0263136, 0.0281059, 0.0309185, 0.0353192, 0.0422462", \
            "0.0319192, 0.0337508, 0.0348968, 0.0366749, 0.0394839, 0.0439295, 0.0510012" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00134278;
      rise_capacitance : 0.00119572;
      fall_capacitance : 0.00148984;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (CONSTRAINT) {
          index_1 ("0.0186, 1.263");
          index_2 ("0.0186, 1.263");
          values ( \
            "-0.02671, -0.060865", \
            "-0.053935, -0.19501" \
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
            "0.11815, 0.43731", \
            "0.44842, 0.74738" \
          );
        }
      }
      internal_power () {
        rise_power (scalar) { values ("0.00145164"); }
        fall_power (scalar) { values ("0.000671575"); }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00119569;
      rise_capacitance : 0.00104829;
      fall_capacitance : 0.0013431;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (CONSTRAINT) {
          index_1 ("0.0186, 1.263");
          index_2 ("0.0186, 1.263");
          values ( \
            "-0.02671, -0.060865", \
            "-0.053935, -0.19501" \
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
            "0.11815, 0.43731", \
            "0.44842, 0.74738" \
          );
        }
      }
      internal_power () {
        rise_power (scalar) { values ("0.0014621"); }
        fall_power (scalar) { values ("0.000655511"); }
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
      capacitance : 0.00300298;
      rise_capacitance : 0.00300571;
      fall_capacitance : 0.00300024;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (WIDTH) {
          index_1 ("0.0186, 1.263");
          values ("2.17855, 2.50629");
        }
        fall_constraint (WIDTH) {
          index_1 ("0.0186, 1.263");
          values ("0.13431, 2.12805");
        }
      }
      internal_power () {
        rise_power (scalar) { values ("-0.0021225"); }
        fall_power (scalar) { values ("0.00210915"); }
      }
    }
  }
  cell (SDOM_OR2) {
    area : 50.8032;
    cell_leakage_power : 369.939;
    leakage_power () {
      value : 555.579;
      when : "CLK & !A & !B";
    }
    leakage_power () {
      value : 434.072;
      when : "!CLK & !A & !B & !Y";
    }
    leakage_power () {
      value : 212.901;
      when : "!CLK & !A & !B & Y";
    }
    leakage_power () {
      value : 386.651;
      when : "CLK & !A & B";
    }
    leakage_power () {
      value : 450.013;
      when : "!CLK & !A & B & !Y";
    }
    leakage_power () {
      value : 231.507;
      when : "!CLK & !A & B & Y";
    }
    leakage_power () {
      value : 386.651;
      when : "CLK & A & !B";
    }
    leakage_power () {
      value : 450.013;
      when : "!CLK & A & !B & !Y";
    }
    leakage_power () {
      value : 231.507;
      when : "!CLK & A & !B & Y";
    }
    leakage_power () {
      value : 421.155;
      when : "CLK & A & B";
    }
    leakage_power () {
      value : 448.876;
      when : "!CLK & A & B & !Y";
    }
    leakage_power () {
      value : 230.343;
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
            "0.223402, 0.307425, 0.364499, 0.45794, 0.613256, 0.8708, 1.29849", \
            "0.258604, 0.342798, 0.399916, 0.493393, 0.648732, 0.90629, 1.33399", \
            "0.292227, 0.376413, 0.433548, 0.527045, 0.682402, 0.939974, 1.36769", \
            "0.356058, 0.439436, 0.496408, 0.589783, 0.745058, 1.00258, 1.43026", \
            "0.464593, 0.546281, 0.602292, 0.694679, 0.849142, 1.10606, 1.53333", \
            "0.636324, 0.717394, 0.773633, 0.866521, 1.02158, 1.27827, 1.7052", \
            "0.924029, 1.0084, 1.0654, 1.1607, 1.31957, 1.58248, 2.0164" \
          );
        }
        rise_transition (TIMING_DELAY) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.154774, 0.267941, 0.343024, 0.463542, 0.657985, 0.975964, 1.50128", \
            "0.15474, 0.267938, 0.343011, 0.46355, 0.657955, 0.975975, 1.50128", \
            "0.15471, 0.267943, 0.343021, 0.46355, 0.657984, 0.975964, 1.50128", \
            "0.155201, 0.268023, 0.343043, 0.463549, 0.657957, 0.975976, 1.50128", \
            "0.165443, 0.27334, 0.346536, 0.465292, 0.658365, 0.97597, 1.50128", \
            "0.188537, 0.290081, 0.360507, 0.476509, 0.666777, 0.980711, 1.50249", \
            "0.232257, 0.323991, 0.388907, 0.498921, 0.684801, 0.99699, 1.5164" \
          );
        }
        cell_fall (TIMING_DELAY) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.20051, 0.363574, 0.476438, 0.661428, 0.967409, 1.46959, 2.29231", \
            "0.239703, 0.410706, 0.528791, 0.721783, 1.04005, 1.56043, 2.40971", \
            "0.271567, 0.444153, 0.563364, 0.758181, 1.0792, 1.60366, 2.4589", \
            "0.323055, 0.493224, 0.611398, 0.804809, 1.12391, 1.64565, 2.49696", \
            "0.413134, 0.578815, 0.688728, 0.87125, 1.17534, 1.67597, 2.49723", \
            "0.556497, 0.748896, 0.862666, 1.03395, 1.30679, 1.76734, 2.53549", \
            "0.817759, 1.07168, 1.21496, 1.42481, 1.7359, 2.19857, 2.95641" \
          );
        }
        fall_transition (TIMING_DELAY) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.29584, 0.516277, 0.659169, 0.883501, 1.23977, 1.80759, 2.72359", \
            "0.312344, 0.538964, 0.685487, 0.915185, 1.2793, 1.85838, 2.79001", \
            "0.315347, 0.54371, 0.691113, 0.922108, 1.28804, 1.86973, 2.80453", \
            "0.315537, 0.539987, 0.68686, 0.917104, 1.28202, 1.86207, 2.79443", \
            "0.328702, 0.53419, 0.668735, 0.885087, 1.23784, 1.80548, 2.72108", \
            "0.391512, 0.586365, 0.702383, 0.888483, 1.19762, 1.7195, 2.6002", \
            "0.565175, 0.793669, 0.91765, 1.10059, 1.38023, 1.84623, 2.66093" \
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
            "0.190575, 0.274104, 0.330943, 0.424139, 0.57924, 0.836624, 1.26362", \
            "0.222424, 0.306217, 0.363124, 0.456353, 0.611443, 0.868799, 1.29586", \
            "0.253574, 0.337217, 0.394138, 0.48739, 0.642491, 0.89984, 1.32696", \
            "0.309943, 0.392132, 0.448651, 0.54157, 0.696405, 0.953545, 1.38062", \
            "0.402767, 0.483652, 0.539782, 0.631807, 0.785707, 1.04209, 1.46872", \
            "0.55357, 0.632932, 0.688332, 0.780265, 0.934518, 1.19104, 1.61727", \
            "0.800685, 0.881649, 0.937472, 1.02999, 1.18528, 1.44419, 1.87466" \
          );
        }
        rise_transition (TIMING_DELAY) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.154552, 0.267898, 0.34301, 0.463535, 0.657948, 0.975963, 1.50127", \
            "0.154552, 0.267911, 0.343001, 0.463549, 0.657975, 0.975956, 1.50127", \
            "0.154617, 0.267922, 0.343005, 0.463547, 0.657974, 0.975956, 1.50127", \
            "0.156832, 0.268636, 0.343267, 0.46357, 0.657969, 0.975956, 1.50127", \
            "0.163585, 0.273265, 0.347047, 0.466184, 0.659233, 0.976025, 1.50127", \
            "0.176678, 0.281339, 0.353836, 0.472292, 0.664851, 0.980567, 1.50315", \
            "0.199453, 0.296587, 0.365975, 0.481661, 0.673025, 0.989345, 1.51216" \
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
            "0.189894, 0.273599, 0.330514, 0.423783, 0.578956, 0.836395, 1.26343", \
            "0.221735, 0.30566, 0.362623, 0.455919, 0.611082, 0.868501, 1.29561", \
            "0.252858, 0.336562, 0.393527, 0.486836, 0.642002, 0.899415, 1.32659", \
            "0.30911, 0.391363, 0.447916, 0.540878, 0.69577, 0.952972, 1.3801", \
            "0.402096, 0.482908, 0.538993, 0.631046, 0.784994, 1.04143, 1.46813", \
            "0.553065, 0.632411, 0.687797, 0.779702, 0.9339, 1.19039, 1.61668", \
            "0.800392, 0.881371, 0.937198, 1.02972, 1.185, 1.44389, 1.87428" \
          );
        }
        rise_transition (TIMING_DELAY) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.154542, 0.267911, 0.342994, 0.463552, 0.657977, 0.975963, 1.50128", \
            "0.154544, 0.26791, 0.343029, 0.463543, 0.657983, 0.975966, 1.50128", \
            "0.15463, 0.26792, 0.343009, 0.463552, 0.657956, 0.975976, 1.50128", \
            "0.156708, 0.268594, 0.343263, 0.463584, 0.657978, 0.975966, 1.50128", \
            "0.163446, 0.273027, 0.346814, 0.466007, 0.659094, 0.97604, 1.50129", \
            "0.17667, 0.281076, 0.353628, 0.472005, 0.664551, 0.980314, 1.50301", \
            "0.199478, 0.296433, 0.365799, 0.481479, 0.672796, 0.989044, 1.51183" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0416586, 0.0479118, 0.0518303, 0.058035, 0.0680002, 0.0840033, 0.109844", \
            "0.0410926, 0.0473645, 0.0512854, 0.0574926, 0.0674594, 0.0834665, 0.109304", \
            "0.0410995, 0.0473742, 0.0513008, 0.0575136, 0.0674843, 0.0834906, 0.109334", \
            "0.04166, 0.0478483, 0.0517612, 0.0579631, 0.0679253, 0.0839289, 0.109765", \
            "0.0436905, 0.0495619, 0.0533673, 0.0594602, 0.0693197, 0.0852408, 0.111023", \
            "0.0491289, 0.0544701, 0.0580815, 0.0639463, 0.0736179, 0.0893581, 0.114969", \
            "0.0610738, 0.0660057, 0.0693983, 0.0750161, 0.0843836, 0.100037, 0.12566" \
          );
        }
        fall_power (POWER) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0422701, 0.0465815, 0.0495446, 0.0543164, 0.0620197, 0.0743431, 0.094123", \
            "0.0421317, 0.0466246, 0.0497067, 0.0546629, 0.0626406, 0.0753572, 0.0956722", \
            "0.0421498, 0.0466469, 0.049749, 0.0547413, 0.0627752, 0.0755811, 0.0960121", \
            "0.0423711, 0.046715, 0.0497643, 0.0547025, 0.0626778, 0.0754086, 0.0957684", \
            "0.0434539, 0.0473294, 0.0500497, 0.0545964, 0.0621222, 0.0743173, 0.0940029", \
            "0.0461442, 0.0503219, 0.0527765, 0.0565594, 0.0628768, 0.0737935, 0.0920854", \
            "0.0527922, 0.058186, 0.0610612, 0.0652951, 0.0715777, 0.0812515, 0.0981425" \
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
            "0.0366543, 0.0426564, 0.0464976, 0.0526305, 0.062536, 0.0785023, 0.103857", \
            "0.0367385, 0.0427924, 0.0466388, 0.0527706, 0.0626673, 0.0786201, 0.103988", \
            "0.0370759, 0.0431289, 0.0469819, 0.0531189, 0.0630167, 0.0789661, 0.104345", \
            "0.0383435, 0.0442463, 0.0480632, 0.0541657, 0.0640318, 0.0799534, 0.105332", \
            "0.0412686, 0.0469293, 0.050638, 0.0566112, 0.0663445, 0.082147, 0.107455", \
            "0.0472522, 0.0525201, 0.056052, 0.0618293, 0.0713619, 0.086942, 0.112016", \
            "0.0585268, 0.0634715, 0.0668098, 0.0723127, 0.0814926, 0.0967268, 0.12147" \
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
            "0.0367343, 0.0427826, 0.0466387, 0.0527874, 0.0627026, 0.0786773, 0.104042", \
            "0.0368233, 0.0429038, 0.0467651, 0.052912, 0.0628237, 0.0787894, 0.104167", \
            "0.0371723, 0.0432417, 0.0471063, 0.0532566, 0.0631694, 0.0791348, 0.104522", \
            "0.0384492, 0.0443614, 0.0481869, 0.0542997, 0.0641787, 0.0801139, 0.105505", \
            "0.0413899, 0.0470471, 0.0507586, 0.0567405, 0.0664852, 0.0823016, 0.107621", \
            "0.0473775, 0.0526494, 0.0561837, 0.0619645, 0.0715012, 0.0870896, 0.112178", \
            "0.0586538, 0.0636081, 0.0669508, 0.072458, 0.0816452, 0.0968871, 0.121637" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00135444;
      rise_capacitance : 0.0011942;
      fall_capacitance : 0.00151468;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (CONSTRAINT) {
          index_1 ("0.0186, 1.263");
          index_2 ("0.0186, 1.263");
          values ( \
            "0.014625, -0.100465", \
            "-0.06631, -0.33361" \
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
            "0.16562, 0.58275", \
            "0.537805, 0.91908" \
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
            "0.217635, 0.538815", \
            "0.588305, 0.900395" \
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
            "0.00705, 0.1333", \
            "-0.221245, -0.190555" \
          );
        }
      }
      internal_power () {
        rise_power (scalar) { values ("0.00358757"); }
        fall_power (scalar) { values ("0.000868689"); }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00121292;
      rise_capacitance : 0.00105217;
      fall_capacitance : 0.00137367;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (CONSTRAINT) {
          index_1 ("0.0186, 1.263");
          index_2 ("0.0186, 1.263");
          values ( \
            "0.007555, -0.14254", \
            "-0.06829, -0.33955" \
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
            "0.16966, 0.588305", \
            "0.53932, 0.9211" \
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
            "0.21713, 0.537805", \
            "0.5878, 0.89888" \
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
            "0.006545, 0.13229", \
            "-0.222235, -0.191545" \
          );
        }
      }
      internal_power () {
        rise_power (scalar) { values ("0.00386357"); }
        fall_power (scalar) { values ("0.000583731"); }
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
      capacitance : 0.00698906;
      rise_capacitance : 0.00699252;
      fall_capacitance : 0.0069856;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (WIDTH) {
          index_1 ("0.0186, 1.263");
          values ("1.79627, 2.4164");
        }
        fall_constraint (WIDTH) {
          index_1 ("0.0186, 1.263");
          values ("0.08179, 2.12805");
        }
      }
      internal_power () {
        rise_power (scalar) { values ("0.0037135"); }
        fall_power (scalar) { values ("0.0103075"); }
      }
    }
  }
}
