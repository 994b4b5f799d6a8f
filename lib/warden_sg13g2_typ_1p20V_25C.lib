/* made by python -m warden.char --library warden --limits signoff/warden.limits.toml --corner typ_1p20V_25C --netlists build/extracted --lef build/lef/INV_X1.lef --lef build/lef/TIEHI.lef --lef build/lef/TIELO.lef --lef build/lef/TAP.lef --lef build/lef/FILL_X1.lef --lef build/lef/FILL_X2.lef --lef build/lef/FILL_X4.lef --lef build/lef/DOM_OR2.lef --lef build/lef/SDOM_OR2.lef --out build/lib */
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
            "0.139326, 0.210155, 0.256807, 0.332699, 0.458639, 0.667597, 1.01521", \
            "0.167815, 0.238515, 0.285394, 0.361589, 0.487807, 0.69701, 1.04478", \
            "0.194449, 0.264914, 0.311921, 0.38835, 0.514853, 0.724321, 1.0723", \
            "0.241905, 0.311748, 0.358595, 0.435044, 0.561769, 0.771512, 1.11978", \
            "0.319837, 0.389569, 0.436528, 0.513201, 0.64006, 0.850049, 1.1986", \
            "0.447501, 0.518277, 0.565415, 0.642539, 0.770556, 0.982149, 1.332", \
            "0.658277, 0.734587, 0.78293, 0.86144, 0.99146, 1.20609, 1.56063" \
          );
        }
        rise_transition (TIMING_DELAY) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0658014, 0.155556, 0.218581, 0.323142, 0.498618, 0.791342, 1.27949", \
            "0.0658145, 0.155554, 0.218569, 0.32318, 0.498629, 0.791288, 1.27936", \
            "0.065915, 0.155561, 0.21857, 0.323177, 0.498614, 0.79134, 1.27949", \
            "0.0686296, 0.156387, 0.218951, 0.323196, 0.498567, 0.791333, 1.27949", \
            "0.0747585, 0.160018, 0.221925, 0.325376, 0.499791, 0.791515, 1.27936", \
            "0.0867042, 0.166794, 0.227264, 0.329991, 0.503976, 0.79502, 1.28117", \
            "0.10795, 0.180175, 0.237623, 0.337936, 0.510789, 0.801785, 1.28804" \
          );
        }
        cell_fall (TIMING_DELAY) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0823513, 0.122943, 0.149055, 0.191326, 0.261108, 0.376473, 0.567928", \
            "0.114897, 0.155587, 0.181771, 0.224105, 0.293926, 0.409321, 0.600793", \
            "0.143977, 0.184781, 0.210973, 0.253308, 0.323162, 0.43857, 0.630057", \
            "0.186649, 0.228185, 0.254568, 0.297002, 0.366676, 0.481977, 0.6734", \
            "0.245728, 0.288626, 0.315203, 0.357732, 0.427586, 0.542796, 0.7337", \
            "0.324859, 0.37143, 0.398505, 0.441289, 0.511272, 0.626505, 0.817404", \
            "0.431067, 0.485516, 0.514384, 0.558308, 0.629109, 0.745091, 0.93646" \
          );
        }
        fall_transition (TIMING_DELAY) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0517589, 0.0997761, 0.133687, 0.18957, 0.282904, 0.438089, 0.69624", \
            "0.0520442, 0.0998019, 0.133733, 0.189566, 0.2829, 0.438086, 0.696331", \
            "0.0550943, 0.100459, 0.134036, 0.189644, 0.282934, 0.438097, 0.696319", \
            "0.0639095, 0.104592, 0.136681, 0.19105, 0.283586, 0.438209, 0.696396", \
            "0.0794483, 0.113567, 0.143796, 0.196426, 0.287056, 0.44017, 0.697283", \
            "0.104189, 0.130443, 0.15733, 0.20669, 0.29494, 0.446318, 0.701229", \
            "0.141222, 0.161337, 0.183658, 0.227488, 0.310659, 0.458565, 0.711171" \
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
            "0.129982, 0.200491, 0.247107, 0.322977, 0.448857, 0.65772, 1.00505", \
            "0.161036, 0.23137, 0.278251, 0.354499, 0.48077, 0.689949, 1.03753", \
            "0.191262, 0.261133, 0.308073, 0.384525, 0.511123, 0.720616, 1.06847", \
            "0.243236, 0.31172, 0.358258, 0.434517, 0.561154, 0.770882, 1.119", \
            "0.325861, 0.393073, 0.439338, 0.515443, 0.641875, 0.851557, 1.19988", \
            "0.454542, 0.522644, 0.568723, 0.64489, 0.772154, 0.983245, 1.33271", \
            "0.654794, 0.731092, 0.778698, 0.856464, 0.98596, 1.20041, 1.55505" \
          );
        }
        rise_transition (TIMING_DELAY) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0655046, 0.15525, 0.218256, 0.322851, 0.498286, 0.790818, 1.27876", \
            "0.0655337, 0.155253, 0.218257, 0.322846, 0.498249, 0.790893, 1.27891", \
            "0.065685, 0.155252, 0.218266, 0.322817, 0.498252, 0.790896, 1.27891", \
            "0.0687161, 0.156104, 0.218647, 0.322891, 0.498266, 0.790892, 1.27885", \
            "0.0765181, 0.159883, 0.221683, 0.325035, 0.499396, 0.791156, 1.27891", \
            "0.0929291, 0.16786, 0.227357, 0.329742, 0.503762, 0.794651, 1.28075", \
            "0.118824, 0.184566, 0.239247, 0.337858, 0.510252, 0.801381, 1.28779" \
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
            "0.130903, 0.201523, 0.248197, 0.324135, 0.450154, 0.659216, 1.00689", \
            "0.161978, 0.232428, 0.279363, 0.355677, 0.48209, 0.691456, 1.03939", \
            "0.192313, 0.262301, 0.309301, 0.385824, 0.512554, 0.722246, 1.07044", \
            "0.24458, 0.313181, 0.35978, 0.436113, 0.5629, 0.772809, 1.12129", \
            "0.327742, 0.395073, 0.441392, 0.517577, 0.644124, 0.854059, 1.20269", \
            "0.457423, 0.525639, 0.571778, 0.648027, 0.775415, 0.986705, 1.33651", \
            "0.659399, 0.735874, 0.783559, 0.861425, 0.99106, 1.20572, 1.56069" \
          );
        }
        rise_transition (TIMING_DELAY) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0657989, 0.155566, 0.218578, 0.323183, 0.498636, 0.791339, 1.27948", \
            "0.0658217, 0.155563, 0.218583, 0.323153, 0.498569, 0.791332, 1.27949", \
            "0.0659704, 0.155569, 0.218585, 0.323146, 0.498612, 0.791345, 1.27949", \
            "0.0689895, 0.156414, 0.218963, 0.323176, 0.498598, 0.791345, 1.27949", \
            "0.0767947, 0.160159, 0.221935, 0.325381, 0.499719, 0.791589, 1.27949", \
            "0.0932663, 0.168179, 0.22765, 0.330045, 0.504045, 0.795009, 1.28111", \
            "0.119157, 0.184868, 0.23957, 0.338178, 0.510587, 0.801769, 1.28828" \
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
            "0.0146717, 0.0170022, 0.0181261, 0.0197212, 0.0221578, 0.0260404, 0.032391", \
            "0.0141264, 0.016553, 0.0177495, 0.0194392, 0.0219662, 0.0259175, 0.0323131", \
            "0.0141145, 0.0165232, 0.0177697, 0.0195363, 0.0221517, 0.0261828, 0.0326392", \
            "0.0146907, 0.01701, 0.0182874, 0.0201283, 0.0228515, 0.0269974, 0.033553", \
            "0.016574, 0.0187481, 0.0200112, 0.0218865, 0.0247044, 0.0289867, 0.0356843", \
            "0.0210831, 0.0231362, 0.0243528, 0.0261915, 0.0290239, 0.0334259, 0.0403031", \
            "0.0303038, 0.0323283, 0.0335448, 0.0353924, 0.0382482, 0.0426808, 0.0496754" \
          );
        }
        fall_power (POWER) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0319742, 0.032331, 0.032377, 0.032408, 0.0324277, 0.0324383, 0.0325524", \
            "0.0315608, 0.0319624, 0.0320411, 0.0321001, 0.0321406, 0.032165, 0.0322875", \
            "0.031579, 0.031976, 0.0320735, 0.0321525, 0.0322105, 0.032248, 0.0323802", \
            "0.0319541, 0.0323002, 0.0324097, 0.0325082, 0.0325865, 0.0326407, 0.0327871", \
            "0.0330751, 0.0333118, 0.0334178, 0.0335254, 0.0336208, 0.0336929, 0.0338575", \
            "0.0358533, 0.0358929, 0.0359739, 0.0360722, 0.0361727, 0.0362591, 0.0364485", \
            "0.0422428, 0.0419076, 0.0419248, 0.0419753, 0.0420477, 0.0421253, 0.0423401" \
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
            "0.0157587, 0.0181434, 0.0192699, 0.0208816, 0.0233414, 0.0272455, 0.0336104", \
            "0.0155177, 0.017891, 0.0191138, 0.0208509, 0.0234361, 0.0274423, 0.0338794", \
            "0.015723, 0.0180384, 0.0192994, 0.0211131, 0.0237988, 0.0279035, 0.03442", \
            "0.0166213, 0.0187995, 0.0200541, 0.0219059, 0.0246802, 0.0289021, 0.0355324", \
            "0.0187912, 0.0207985, 0.0220088, 0.0238472, 0.0266653, 0.030992, 0.0377606", \
            "0.0232376, 0.0251085, 0.0262649, 0.0280563, 0.0308668, 0.0352628, 0.0421827", \
            "0.0318196, 0.0336512, 0.0347965, 0.0365735, 0.0393809, 0.0438231, 0.0508893" \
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
            "0.0157561, 0.0181447, 0.0192733, 0.0208873, 0.0233504, 0.0272595, 0.033632", \
            "0.0155229, 0.0178971, 0.0191212, 0.0208598, 0.0234473, 0.0274574, 0.0339022", \
            "0.0157332, 0.0180483, 0.0193102, 0.0211252, 0.0238132, 0.0279217, 0.0344452", \
            "0.0166387, 0.0188169, 0.0200725, 0.0219253, 0.0247022, 0.0289286, 0.0355664", \
            "0.0188216, 0.0208287, 0.0220395, 0.0238794, 0.0266994, 0.0310306, 0.0378065", \
            "0.0232873, 0.0251591, 0.026316, 0.0281084, 0.0309212, 0.035322, 0.0422492", \
            "0.0319154, 0.033747, 0.034893, 0.0366711, 0.0394805, 0.0439263, 0.050999" \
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
            "-0.0260371, -0.0608418", \
            "-0.0540742, -0.19426" \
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
            "0.118387, 0.437957", \
            "0.448807, 0.747664" \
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
            "-0.0260371, -0.0608418", \
            "-0.0540742, -0.19426" \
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
            "0.118387, 0.437957", \
            "0.448807, 0.747664" \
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
          values ("2.17864, 2.50687");
        }
        fall_constraint (WIDTH) {
          index_1 ("0.0186, 1.263");
          values ("0.0665098, 2.12805");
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
            "0.223341, 0.307432, 0.364507, 0.457947, 0.613263, 0.870807, 1.2985", \
            "0.258633, 0.342826, 0.399945, 0.493421, 0.648761, 0.906318, 1.33402", \
            "0.292221, 0.376409, 0.433545, 0.527041, 0.682398, 0.939971, 1.36768", \
            "0.356119, 0.439467, 0.496437, 0.58981, 0.745088, 1.00261, 1.43029", \
            "0.464595, 0.546283, 0.602296, 0.694682, 0.849145, 1.10606, 1.53333", \
            "0.636332, 0.7174, 0.773638, 0.866526, 1.02158, 1.27827, 1.70519", \
            "0.924052, 1.00842, 1.06541, 1.16063, 1.31952, 1.58244, 2.01637" \
          );
        }
        rise_transition (TIMING_DELAY) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.154783, 0.267943, 0.343032, 0.463546, 0.657984, 0.975964, 1.50128", \
            "0.154737, 0.267938, 0.343006, 0.463557, 0.657975, 0.975964, 1.50128", \
            "0.154726, 0.267947, 0.343025, 0.46355, 0.657984, 0.975964, 1.50128", \
            "0.155187, 0.268018, 0.343034, 0.463539, 0.65798, 0.975966, 1.50128", \
            "0.165452, 0.273341, 0.346536, 0.465292, 0.658365, 0.97597, 1.50128", \
            "0.188538, 0.290087, 0.360573, 0.476513, 0.666779, 0.980711, 1.50249", \
            "0.232132, 0.32395, 0.388946, 0.498885, 0.684797, 0.99699, 1.5164" \
          );
        }
        cell_fall (TIMING_DELAY) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.200416, 0.363494, 0.47631, 0.661246, 0.967154, 1.46921, 2.29176", \
            "0.239789, 0.410743, 0.5288, 0.721806, 1.04007, 1.56046, 2.40973", \
            "0.27157, 0.444157, 0.563369, 0.758188, 1.07921, 1.60367, 2.45892", \
            "0.323059, 0.493224, 0.611381, 0.804808, 1.1239, 1.64563, 2.49695", \
            "0.413092, 0.578802, 0.688728, 0.871268, 1.17537, 1.67603, 2.49733", \
            "0.556486, 0.748915, 0.86269, 1.03395, 1.30676, 1.76734, 2.53548", \
            "0.817757, 1.07168, 1.21496, 1.42481, 1.7359, 2.19857, 2.95641" \
          );
        }
        fall_transition (TIMING_DELAY) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.295705, 0.516159, 0.659, 0.883285, 1.2395, 1.80726, 2.72315", \
            "0.312435, 0.539013, 0.685519, 0.915237, 1.27927, 1.85841, 2.7896", \
            "0.31535, 0.543714, 0.691118, 0.922114, 1.28805, 1.86974, 2.80455", \
            "0.315529, 0.539976, 0.686849, 0.917111, 1.28201, 1.86207, 2.79503", \
            "0.328747, 0.534219, 0.668758, 0.885129, 1.23788, 1.80556, 2.72117", \
            "0.39153, 0.586373, 0.70241, 0.888524, 1.19765, 1.71939, 2.6", \
            "0.565176, 0.793668, 0.91765, 1.10059, 1.38023, 1.84623, 2.66093" \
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
            "0.190585, 0.274099, 0.330939, 0.424136, 0.579236, 0.836622, 1.26362", \
            "0.222422, 0.306212, 0.363118, 0.456347, 0.611436, 0.868791, 1.29585", \
            "0.253575, 0.337217, 0.394138, 0.48739, 0.642491, 0.899839, 1.32696", \
            "0.309922, 0.392137, 0.448657, 0.541575, 0.696411, 0.953552, 1.38062", \
            "0.402808, 0.483675, 0.539804, 0.631828, 0.785724, 1.0421, 1.46874", \
            "0.553571, 0.632933, 0.688333, 0.780266, 0.934519, 1.19104, 1.61727", \
            "0.800682, 0.881652, 0.937476, 1.03, 1.18528, 1.44419, 1.87466" \
          );
        }
        rise_transition (TIMING_DELAY) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.154532, 0.267904, 0.342997, 0.463547, 0.657975, 0.975955, 1.50127", \
            "0.15455, 0.267911, 0.343001, 0.46355, 0.657975, 0.975956, 1.50127", \
            "0.154616, 0.267922, 0.343004, 0.463549, 0.657975, 0.975956, 1.50127", \
            "0.156854, 0.268644, 0.343271, 0.463575, 0.657969, 0.975955, 1.50127", \
            "0.163664, 0.273268, 0.347049, 0.466194, 0.659233, 0.976024, 1.50127", \
            "0.176679, 0.281339, 0.353836, 0.472292, 0.664851, 0.980567, 1.50315", \
            "0.199511, 0.29665, 0.365993, 0.481656, 0.67303, 0.989342, 1.51217" \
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
            "0.189923, 0.273625, 0.330541, 0.423816, 0.578983, 0.836423, 1.26346", \
            "0.221739, 0.305666, 0.36263, 0.455924, 0.611088, 0.868508, 1.29562", \
            "0.252858, 0.336563, 0.393528, 0.486837, 0.642003, 0.899417, 1.32659", \
            "0.309111, 0.39137, 0.447922, 0.540885, 0.695774, 0.95298, 1.38011", \
            "0.402095, 0.482907, 0.538993, 0.631049, 0.784993, 1.04143, 1.46813", \
            "0.553052, 0.632401, 0.687787, 0.779694, 0.933893, 1.19038, 1.61668", \
            "0.800388, 0.881369, 0.937195, 1.02972, 1.18499, 1.44388, 1.87428" \
          );
        }
        rise_transition (TIMING_DELAY) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.154542, 0.267914, 0.343003, 0.463544, 0.657958, 0.975976, 1.50128", \
            "0.154546, 0.267909, 0.343033, 0.46354, 0.657981, 0.975965, 1.50129", \
            "0.15463, 0.26792, 0.343009, 0.463552, 0.657956, 0.975976, 1.50128", \
            "0.156714, 0.268599, 0.343257, 0.463583, 0.65798, 0.975968, 1.50128", \
            "0.163431, 0.273012, 0.346818, 0.466009, 0.659126, 0.976029, 1.50129", \
            "0.176609, 0.281111, 0.353616, 0.472006, 0.664552, 0.980313, 1.50301", \
            "0.199442, 0.296425, 0.365796, 0.48148, 0.672803, 0.989043, 1.51183" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0416658, 0.0479147, 0.0518332, 0.0580377, 0.0680027, 0.0840058, 0.109846", \
            "0.041093, 0.0473653, 0.0512861, 0.0574951, 0.0674587, 0.0834642, 0.109305", \
            "0.0411023, 0.0473763, 0.051303, 0.0575155, 0.0674861, 0.0834925, 0.109335", \
            "0.0416583, 0.0478462, 0.0517605, 0.0579618, 0.0679236, 0.0839255, 0.109765", \
            "0.043693, 0.0495629, 0.0533691, 0.0594622, 0.0693218, 0.0852429, 0.111025", \
            "0.0491288, 0.05447, 0.0580817, 0.0639464, 0.0736269, 0.0893677, 0.114978", \
            "0.061084, 0.0660144, 0.069406, 0.0750234, 0.0843904, 0.100041, 0.12566" \
          );
        }
        fall_power (POWER) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0422703, 0.0465813, 0.049542, 0.0543139, 0.062014, 0.0743358, 0.0941117", \
            "0.0421374, 0.0466239, 0.0497068, 0.0546641, 0.0626401, 0.0753607, 0.0956823", \
            "0.0421498, 0.046647, 0.049749, 0.0547415, 0.0627754, 0.0755813, 0.0960123", \
            "0.0423722, 0.0467152, 0.0497648, 0.054703, 0.0626753, 0.0754146, 0.0957585", \
            "0.0434538, 0.0473286, 0.0500481, 0.054598, 0.0621215, 0.0743184, 0.0940048", \
            "0.0461458, 0.0503227, 0.0527791, 0.0565579, 0.062879, 0.0737938, 0.0920867", \
            "0.0527918, 0.0581854, 0.0610606, 0.0652945, 0.0715771, 0.0812509, 0.098142" \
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
            "0.0366484, 0.0426552, 0.046497, 0.05263, 0.062535, 0.0784994, 0.103857", \
            "0.0367364, 0.0427903, 0.0466367, 0.0527683, 0.062665, 0.0786177, 0.103986", \
            "0.0370751, 0.0431283, 0.0469814, 0.0531184, 0.0630161, 0.0789655, 0.104345", \
            "0.0383505, 0.0442486, 0.0480661, 0.0541683, 0.0640343, 0.0799558, 0.105334", \
            "0.041277, 0.0469355, 0.0506433, 0.0566162, 0.0663485, 0.0821505, 0.107458", \
            "0.04725, 0.0525179, 0.0560498, 0.0618271, 0.0713597, 0.0869399, 0.112015", \
            "0.0585261, 0.063471, 0.0668073, 0.0723104, 0.0814928, 0.0967244, 0.121469" \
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
            "0.036737, 0.0427861, 0.0466403, 0.0527878, 0.0627065, 0.0786826, 0.104044", \
            "0.0368235, 0.0429042, 0.0467658, 0.0529119, 0.0628235, 0.0787898, 0.104168", \
            "0.0371719, 0.0432414, 0.047106, 0.0532563, 0.0631691, 0.0791345, 0.104522", \
            "0.038448, 0.0443621, 0.048186, 0.0542988, 0.0641774, 0.0801136, 0.105504", \
            "0.0413877, 0.0470466, 0.0507594, 0.0567409, 0.0664846, 0.0823, 0.107621", \
            "0.0473796, 0.0526497, 0.0561846, 0.0619655, 0.071502, 0.0870903, 0.112179", \
            "0.05865, 0.0636047, 0.0669472, 0.0724543, 0.0816428, 0.0968832, 0.121634" \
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
            "0.0148223, -0.10048", \
            "-0.0656758, -0.333479" \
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
            "0.16573, 0.582947", \
            "0.537576, 0.919285" \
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
            "0.218006, 0.538563", \
            "0.588865, 0.900545" \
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
            "0.00693164, 0.134168", \
            "-0.22133, -0.190393" \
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
            "0.00791797, -0.142053", \
            "-0.0676094, -0.339279" \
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
            "0.169676, 0.588865", \
            "0.539549, 0.921258" \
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
            "0.21702, 0.537576", \
            "0.587879, 0.899559" \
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
            "0.00693164, 0.132195", \
            "-0.22133, -0.191359" \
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
          values ("1.79688, 2.41706");
        }
        fall_constraint (WIDTH) {
          index_1 ("0.0186, 1.263");
          values ("0.0821332, 2.12805");
        }
      }
      internal_power () {
        rise_power (scalar) { values ("0.0037135"); }
        fall_power (scalar) { values ("0.0103075"); }
      }
    }
  }
}
