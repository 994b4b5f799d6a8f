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
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.0864, 0.108, 0.144, 0.18, 0.24, 0.3");
          values ( \
            "0.0205301, 0.0288057, 0.0368437, 0.0526433, 0.083875, 0.127113, 0.198587, 0.258328, 0.318051, 0.417636, 0.517054, 0.683013, 0.848879", \
            "0.0338831, 0.0449947, 0.0532632, 0.0690482, 0.100394, 0.143785, 0.21533, 0.275127, 0.334834, 0.434438, 0.53406, 0.699869, 0.865891", \
            "0.0421479, 0.0572883, 0.0685422, 0.0858574, 0.117156, 0.160537, 0.232152, 0.291973, 0.351766, 0.451404, 0.550836, 0.716884, 0.882716", \
            "0.0532148, 0.0745741, 0.0905286, 0.115041, 0.150732, 0.194093, 0.265673, 0.325502, 0.385347, 0.484991, 0.584521, 0.750554, 0.916269", \
            "0.0675531, 0.0974308, 0.120324, 0.155963, 0.207944, 0.261226, 0.333434, 0.393212, 0.452967, 0.55262, 0.652163, 0.818061, 0.984104", \
            "0.0771576, 0.113429, 0.141516, 0.185831, 0.251048, 0.317962, 0.401334, 0.461254, 0.521051, 0.620577, 0.720216, 0.886131, 1.05198", \
            "0.084491, 0.125909, 0.158236, 0.209644, 0.286185, 0.365043, 0.463127, 0.529183, 0.589152, 0.688719, 0.788177, 0.954131, 1.11986", \
            "0.0952559, 0.144916, 0.184113, 0.247088, 0.342207, 0.441434, 0.565307, 0.648578, 0.720519, 0.824772, 0.92449, 1.09015, 1.25612", \
            "0.102645, 0.159186, 0.203998, 0.276346, 0.38663, 0.50307, 0.649303, 0.747666, 0.832568, 0.95474, 1.06045, 1.22638, 1.39233", \
            "0.112606, 0.179886, 0.233732, 0.321292, 0.45619, 0.600527, 0.784401, 0.908739, 1.01639, 1.17103, 1.30459, 1.49611, 1.66467", \
            "0.118135, 0.19437, 0.255541, 0.355466, 0.510344, 0.677369, 0.892199, 1.03877, 1.16616, 1.34904, 1.5067, 1.73324, 1.92861" \
          );
        }
        rise_transition (TIMING_DELAY) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.0864, 0.108, 0.144, 0.18, 0.24, 0.3");
          values ( \
            "0.0126594, 0.0237264, 0.0350176, 0.0575206, 0.10267, 0.165438, 0.269445, 0.356259, 0.442643, 0.588353, 0.731928, 0.974802, 1.2175", \
            "0.0219759, 0.0291923, 0.0377958, 0.0580591, 0.102575, 0.165532, 0.269031, 0.356369, 0.443175, 0.58774, 0.733089, 0.97323, 1.21681", \
            "0.0302101, 0.0393605, 0.0464274, 0.0631764, 0.103482, 0.165402, 0.269482, 0.356198, 0.442842, 0.588369, 0.731964, 0.975015, 1.21736", \
            "0.0434068, 0.0564234, 0.0661911, 0.0811838, 0.113964, 0.168433, 0.269507, 0.356012, 0.443199, 0.5883, 0.732645, 0.975263, 1.21681", \
            "0.0642108, 0.083033, 0.0972369, 0.118828, 0.150978, 0.194203, 0.280188, 0.359978, 0.443235, 0.588239, 0.732531, 0.974085, 1.21753", \
            "0.0810236, 0.104775, 0.122654, 0.149847, 0.189819, 0.231785, 0.30623, 0.377439, 0.455009, 0.590389, 0.733298, 0.974981, 1.21501", \
            "0.0962452, 0.123739, 0.144878, 0.176893, 0.22394, 0.272781, 0.340803, 0.405212, 0.475896, 0.603529, 0.737552, 0.975209, 1.21707", \
            "0.124027, 0.157588, 0.1837, 0.223961, 0.283722, 0.34478, 0.421801, 0.476989, 0.53739, 0.648946, 0.771723, 0.988467, 1.21953", \
            "0.148986, 0.187093, 0.217388, 0.265652, 0.335728, 0.40774, 0.49753, 0.559043, 0.61348, 0.712739, 0.824692, 1.02548, 1.24102", \
            "0.194694, 0.241244, 0.278268, 0.337798, 0.425671, 0.517371, 0.631032, 0.707049, 0.773341, 0.870458, 0.963988, 1.13872, 1.331", \
            "0.238689, 0.291538, 0.333832, 0.401466, 0.504573, 0.61302, 0.747372, 0.836841, 0.915556, 1.02826, 1.12837, 1.28173, 1.45521" \
          );
        }
        cell_fall (TIMING_DELAY) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.0864, 0.108, 0.144, 0.18, 0.24, 0.3");
          values ( \
            "0.0189281, 0.0255751, 0.0319831, 0.0445679, 0.0694562, 0.10397, 0.160966, 0.208649, 0.256324, 0.335782, 0.415233, 0.547637, 0.680044", \
            "0.0323412, 0.0421139, 0.0493007, 0.0619163, 0.0869058, 0.12151, 0.178576, 0.226287, 0.27399, 0.353459, 0.432919, 0.565347, 0.697764", \
            "0.0410643, 0.0544938, 0.0644009, 0.0795389, 0.104544, 0.139156, 0.196248, 0.243984, 0.291693, 0.371185, 0.450657, 0.58309, 0.715497", \
            "0.053472, 0.0725823, 0.0867732, 0.10842, 0.139651, 0.174428, 0.231493, 0.279222, 0.326937, 0.406429, 0.485909, 0.618346, 0.750779", \
            "0.0703773, 0.0978051, 0.118474, 0.150332, 0.196337, 0.243073, 0.302623, 0.350268, 0.397935, 0.477384, 0.556834, 0.689257, 0.821668", \
            "0.0829244, 0.116427, 0.142081, 0.182036, 0.240186, 0.299269, 0.372308, 0.421731, 0.4693, 0.548636, 0.628022, 0.760367, 0.892747", \
            "0.092686, 0.131592, 0.16138, 0.208159, 0.276777, 0.346771, 0.433158, 0.490947, 0.540938, 0.620167, 0.699465, 0.831731, 0.964048", \
            "0.108772, 0.156008, 0.192565, 0.250542, 0.336756, 0.42556, 0.535396, 0.608694, 0.671821, 0.762437, 0.842472, 0.974487, 1.10664", \
            "0.121664, 0.175749, 0.217847, 0.285054, 0.385892, 0.490685, 0.62099, 0.707999, 0.782859, 0.890054, 0.982436, 1.11749, 1.24942", \
            "0.142208, 0.207138, 0.25833, 0.340611, 0.465498, 0.596989, 0.762303, 0.873218, 0.968711, 1.10531, 1.22269, 1.39066, 1.53548", \
            "0.158761, 0.232244, 0.290912, 0.385484, 0.5301, 0.683625, 0.878294, 1.00969, 1.12314, 1.28553, 1.42506, 1.62439, 1.79581" \
          );
        }
        fall_transition (TIMING_DELAY) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.0864, 0.108, 0.144, 0.18, 0.24, 0.3");
          values ( \
            "0.00967591, 0.0177235, 0.0261096, 0.0428677, 0.0763784, 0.123093, 0.200344, 0.264946, 0.329571, 0.437314, 0.545137, 0.724645, 0.904243", \
            "0.0182888, 0.0235856, 0.0295369, 0.043791, 0.0763917, 0.1231, 0.200302, 0.26494, 0.329646, 0.437374, 0.545069, 0.724612, 0.904247", \
            "0.0260484, 0.0331531, 0.0386053, 0.0496454, 0.0780075, 0.123119, 0.20033, 0.264966, 0.329615, 0.437352, 0.545126, 0.724569, 0.90415", \
            "0.0386601, 0.0488242, 0.0564595, 0.0681263, 0.0898963, 0.128077, 0.20051, 0.264917, 0.329624, 0.437356, 0.54511, 0.72464, 0.904261", \
            "0.058725, 0.0744936, 0.0857445, 0.102513, 0.127384, 0.156286, 0.215231, 0.271646, 0.331825, 0.43738, 0.54506, 0.72452, 0.904165", \
            "0.0759483, 0.0955018, 0.110087, 0.131782, 0.1628, 0.195085, 0.244055, 0.29296, 0.346846, 0.443612, 0.546276, 0.724642, 0.904261", \
            "0.091204, 0.114682, 0.131849, 0.157856, 0.194595, 0.232227, 0.280464, 0.323016, 0.371297, 0.460135, 0.555991, 0.726055, 0.904231", \
            "0.118893, 0.147928, 0.170024, 0.203473, 0.250922, 0.298619, 0.357769, 0.398439, 0.437437, 0.512325, 0.596297, 0.749519, 0.913951", \
            "0.144287, 0.177658, 0.203677, 0.244108, 0.30079, 0.357922, 0.427765, 0.474825, 0.516188, 0.581038, 0.65461, 0.792743, 0.944416", \
            "0.190047, 0.23296, 0.264989, 0.315891, 0.388546, 0.462422, 0.551991, 0.611277, 0.662694, 0.737033, 0.802533, 0.915273, 1.04448", \
            "0.234133, 0.282443, 0.320566, 0.379159, 0.46637, 0.554737, 0.662441, 0.733272, 0.794185, 0.881275, 0.957118, 1.06796, 1.17842" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.0864, 0.108, 0.144, 0.18, 0.24, 0.3");
          values ( \
            "0.00437677, 0.00452951, 0.00461488, 0.00470335, 0.00477462, 0.00481254, 0.00483757, 0.00484753, 0.00485365, 0.00485987, 0.00486365, 0.00486746, 0.00486976", \
            "0.00428887, 0.00435955, 0.00442312, 0.00451973, 0.00463172, 0.00470818, 0.00476648, 0.00479159, 0.00480757, 0.00482428, 0.00483467, 0.00484535, 0.00485188", \
            "0.00433921, 0.00435794, 0.00438915, 0.00445395, 0.00455418, 0.0046389, 0.00471277, 0.00474713, 0.00476981, 0.00479419, 0.0048097, 0.00482591, 0.00483598", \
            "0.00452497, 0.00447571, 0.00446042, 0.00446445, 0.00450923, 0.00457309, 0.00464724, 0.00468766, 0.00471643, 0.00474925, 0.00477116, 0.00479491, 0.00481012", \
            "0.00501373, 0.00486634, 0.00478358, 0.00469368, 0.00462648, 0.00461172, 0.00463381, 0.00465842, 0.00468076, 0.00471099, 0.00473394, 0.0047613, 0.00478017", \
            "0.00557021, 0.00534197, 0.00520342, 0.00503545, 0.00486995, 0.00477358, 0.0047229, 0.00471495, 0.00471746, 0.00472895, 0.00474203, 0.00476142, 0.00477682", \
            "0.00616354, 0.00586467, 0.00567573, 0.00543679, 0.00518088, 0.00500638, 0.00487903, 0.00483224, 0.00480847, 0.00479203, 0.00478815, 0.00479119, 0.00479755", \
            "0.00740964, 0.0069923, 0.00671358, 0.00634517, 0.00592262, 0.00560091, 0.00532143, 0.00519126, 0.00510708, 0.00502094, 0.00497071, 0.00492469, 0.00490094", \
            "0.00870409, 0.00819057, 0.00783411, 0.00734829, 0.00677112, 0.00631065, 0.00588311, 0.00566805, 0.00551957, 0.00535515, 0.00524949, 0.00514074, 0.00507579", \
            "0.011364, 0.0107004, 0.0102161, 0.00952506, 0.00866381, 0.00794359, 0.00723326, 0.00685133, 0.00657285, 0.00624383, 0.00601607, 0.00576156, 0.00559522", \
            "0.014083, 0.0133038, 0.0127173, 0.0118531, 0.010735, 0.00977155, 0.00879247, 0.00824892, 0.0078421, 0.0073465, 0.00699106, 0.00657798, 0.00629639" \
          );
        }
        fall_power (POWER) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.0864, 0.108, 0.144, 0.18, 0.24, 0.3");
          values ( \
            "-0.000682948, -0.000522387, -0.000442709, -0.000366424, -0.000308873, -0.000279469, -0.000260464, -0.000252983, -0.000248414, -0.00024378, -0.000240954, -0.000238102, -0.00023639", \
            "-0.00081198, -0.000714217, -0.000635964, -0.000531288, -0.000425689, -0.000360602, -0.000313944, -0.000294523, -0.000282357, -0.000269785, -0.000262028, -0.000254111, -0.000249295", \
            "-0.000777524, -0.000738207, -0.000690122, -0.00060586, -0.000497415, -0.00041834, -0.000355716, -0.000328163, -0.000310455, -0.000291792, -0.000280094, -0.00026801, -0.000260589", \
            "-0.000606289, -0.000642729, -0.000645529, -0.000619893, -0.000551027, -0.000478565, -0.00040799, -0.000373197, -0.000349615, -0.000323725, -0.000306964, -0.000289216, -0.000278077", \
            "-0.000124151, -0.000266741, -0.000343048, -0.000419113, -0.000461311, -0.000454011, -0.000418575, -0.000392492, -0.00037177, -0.000346254, -0.000328213, -0.000307817, -0.000294342", \
            "0.000463394, 0.000234646, 9.82793e-05, -6.2738e-05, -0.000212143, -0.000288979, -0.000321537, -0.000323868, -0.000320201, -0.000311109, -0.00030229, -0.000290358, -0.000281473", \
            "0.00103509, 0.000731809, 0.000541952, 0.000306421, 6.36663e-05, -9.10245e-05, -0.000193696, -0.000228404, -0.000245419, -0.000257422, -0.000261117, -0.000261255, -0.000259245", \
            "0.00231777, 0.00189076, 0.001606, 0.00123258, 0.000812683, 0.000502287, 0.000243077, 0.00012648, 5.21249e-05, -2.41848e-05, -6.99415e-05, -0.000114691, -0.000140589", \
            "0.00372982, 0.00320291, 0.00283711, 0.00233954, 0.00175495, 0.00129554, 0.000875514, 0.00066694, 0.000523622, 0.000364274, 0.000260193, 0.000149338, 7.94403e-05", \
            "0.00635298, 0.00566982, 0.00517134, 0.00445895, 0.00357527, 0.00284661, 0.00213997, 0.00176571, 0.00149573, 0.00117995, 0.000962942, 0.000720617, 0.000561028", \
            "0.00925397, 0.00845131, 0.0078474, 0.00695566, 0.00580109, 0.00481251, 0.00381788, 0.00326995, 0.00286189, 0.00236725, 0.00201406, 0.00160427, 0.00132411" \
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
