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
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.0864, 0.108, 0.144, 0.18, 0.24, 0.3");
          values ( \
            "0.0154523, 0.0206373, 0.0257304, 0.0358056, 0.0556893, 0.0832486, 0.12868, 0.166667, 0.204677, 0.267986, 0.331201, 0.436665, 0.542222", \
            "0.0238977, 0.0332783, 0.0403771, 0.0513891, 0.0712762, 0.0988645, 0.144343, 0.182369, 0.220407, 0.283718, 0.347042, 0.452559, 0.557895", \
            "0.0288047, 0.0411047, 0.0505268, 0.0652473, 0.0871117, 0.114665, 0.160143, 0.198176, 0.236202, 0.299509, 0.362873, 0.468385, 0.573707", \
            "0.0352592, 0.051637, 0.0643867, 0.0846278, 0.11481, 0.146248, 0.191719, 0.229715, 0.267691, 0.330967, 0.394365, 0.499853, 0.60525", \
            "0.0432149, 0.0651004, 0.0823958, 0.110301, 0.152789, 0.197582, 0.254277, 0.293332, 0.331299, 0.394565, 0.457844, 0.563225, 0.668713", \
            "0.0482366, 0.0742231, 0.0948411, 0.128386, 0.18005, 0.235228, 0.305451, 0.353239, 0.39491, 0.458487, 0.521677, 0.626953, 0.732432", \
            "0.0517546, 0.0810849, 0.10446, 0.142602, 0.201725, 0.265406, 0.34712, 0.40293, 0.451518, 0.52203, 0.585608, 0.690946, 0.796153", \
            "0.0562367, 0.0909438, 0.118819, 0.164441, 0.23566, 0.313062, 0.413753, 0.483027, 0.543582, 0.63133, 0.707673, 0.818562, 0.923903", \
            "0.0584856, 0.0977553, 0.129294, 0.181077, 0.26207, 0.350751, 0.466716, 0.547193, 0.617868, 0.720398, 0.809814, 0.939024, 1.05162", \
            "0.0599603, 0.106258, 0.143702, 0.205397, 0.302464, 0.409178, 0.55005, 0.648599, 0.735483, 0.862779, 0.974287, 1.13573, 1.27607", \
            "0.0591216, 0.110797, 0.152969, 0.222738, 0.33288, 0.454308, 0.615389, 0.728435, 0.828868, 0.976321, 1.10577, 1.29448, 1.45901" \
          );
        }
        rise_transition (TIMING_DELAY) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.0864, 0.108, 0.144, 0.18, 0.24, 0.3");
          values ( \
            "0.00951737, 0.0154765, 0.0224098, 0.0368849, 0.0658192, 0.106052, 0.173029, 0.228728, 0.284355, 0.377837, 0.470432, 0.625591, 0.781205", \
            "0.0186098, 0.0248712, 0.0295138, 0.0404553, 0.0663207, 0.106237, 0.172815, 0.228502, 0.284823, 0.377725, 0.470742, 0.62623, 0.77993", \
            "0.0250234, 0.0332836, 0.0396308, 0.0495029, 0.0715361, 0.107612, 0.172715, 0.228619, 0.284826, 0.377616, 0.470892, 0.626199, 0.780386", \
            "0.0353134, 0.0464103, 0.0551979, 0.0687189, 0.0892565, 0.119337, 0.176758, 0.229633, 0.28478, 0.377368, 0.471044, 0.626041, 0.780952", \
            "0.051921, 0.0672211, 0.0791776, 0.0983247, 0.127147, 0.157521, 0.204509, 0.249118, 0.296951, 0.381813, 0.47181, 0.625453, 0.781462", \
            "0.0659378, 0.0844931, 0.0990518, 0.122325, 0.157705, 0.194971, 0.242998, 0.282042, 0.324238, 0.401442, 0.484012, 0.628239, 0.781524", \
            "0.078873, 0.100083, 0.116647, 0.143566, 0.184338, 0.227833, 0.283387, 0.321379, 0.360073, 0.430209, 0.506879, 0.643294, 0.787008", \
            "0.103023, 0.128071, 0.14843, 0.180895, 0.230469, 0.283998, 0.352339, 0.399193, 0.440674, 0.503258, 0.570431, 0.691963, 0.822018", \
            "0.125119, 0.153562, 0.176971, 0.214154, 0.271238, 0.333112, 0.412759, 0.467437, 0.515096, 0.585493, 0.647524, 0.757261, 0.878429", \
            "0.167417, 0.201188, 0.229067, 0.273786, 0.343171, 0.41832, 0.516493, 0.584068, 0.643131, 0.72922, 0.80563, 0.915522, 1.01979", \
            "0.208151, 0.246117, 0.276433, 0.328269, 0.407657, 0.493996, 0.606672, 0.684945, 0.754766, 0.855441, 0.943258, 1.07172, 1.18511" \
          );
        }
        cell_fall (TIMING_DELAY) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.0864, 0.108, 0.144, 0.18, 0.24, 0.3");
          values ( \
            "0.0148358, 0.0193553, 0.0236556, 0.032115, 0.0488132, 0.0719383, 0.110097, 0.142012, 0.173921, 0.227094, 0.280262, 0.368868, 0.457465", \
            "0.0239671, 0.0324173, 0.0387709, 0.0486011, 0.0653138, 0.0884818, 0.126681, 0.158628, 0.19055, 0.243743, 0.296918, 0.385536, 0.474146", \
            "0.0297026, 0.0409374, 0.0494405, 0.0626495, 0.0820458, 0.105188, 0.14339, 0.175333, 0.207261, 0.260458, 0.31364, 0.402265, 0.490871", \
            "0.0378612, 0.0530567, 0.0647194, 0.0830701, 0.110177, 0.138262, 0.176689, 0.208607, 0.240514, 0.293694, 0.346861, 0.435479, 0.524084", \
            "0.0491456, 0.069904, 0.0860141, 0.111707, 0.150322, 0.190632, 0.241349, 0.275771, 0.307631, 0.36073, 0.413833, 0.502389, 0.590945", \
            "0.0576102, 0.0823896, 0.101845, 0.133064, 0.180439, 0.23043, 0.293574, 0.336347, 0.373557, 0.428134, 0.481187, 0.569654, 0.65814", \
            "0.0643404, 0.0926059, 0.114826, 0.150616, 0.205254, 0.263314, 0.337135, 0.387232, 0.430755, 0.493692, 0.548646, 0.637037, 0.72547", \
            "0.0753755, 0.109149, 0.13589, 0.179172, 0.245717, 0.317028, 0.408611, 0.471174, 0.525622, 0.604282, 0.672575, 0.771311, 0.860075", \
            "0.0844703, 0.122622, 0.153045, 0.202435, 0.278814, 0.361097, 0.467437, 0.540505, 0.604315, 0.69664, 0.776806, 0.892489, 0.992975", \
            "0.0993078, 0.144388, 0.180769, 0.240147, 0.332557, 0.432822, 0.563315, 0.653626, 0.732922, 0.848262, 0.948725, 1.09388, 1.21976", \
            "0.111768, 0.16216, 0.203337, 0.270785, 0.376276, 0.49132, 0.641774, 0.746291, 0.838366, 0.97281, 1.09037, 1.26074, 1.40867" \
          );
        }
        fall_transition (TIMING_DELAY) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.0864, 0.108, 0.144, 0.18, 0.24, 0.3");
          values ( \
            "0.00793729, 0.0125278, 0.0179023, 0.0294226, 0.052476, 0.0846068, 0.137713, 0.182175, 0.226585, 0.300752, 0.374834, 0.498213, 0.621725", \
            "0.0163688, 0.0213366, 0.0251757, 0.0333175, 0.0533109, 0.0845815, 0.137701, 0.182141, 0.226619, 0.300694, 0.374793, 0.498243, 0.621708", \
            "0.0225004, 0.029246, 0.0343603, 0.0423927, 0.0588386, 0.0865401, 0.137712, 0.182177, 0.226595, 0.300756, 0.374835, 0.498204, 0.621734", \
            "0.0326054, 0.0420674, 0.0491411, 0.0600424, 0.0767628, 0.0988749, 0.142989, 0.183813, 0.226799, 0.300689, 0.374772, 0.498242, 0.621729", \
            "0.0494313, 0.0623131, 0.0723351, 0.0881938, 0.111531, 0.136293, 0.171422, 0.204922, 0.241565, 0.307203, 0.376754, 0.498232, 0.621752", \
            "0.0636892, 0.0798729, 0.0922795, 0.111565, 0.140528, 0.170872, 0.209846, 0.238533, 0.270166, 0.328373, 0.391494, 0.503935, 0.622601", \
            "0.0768416, 0.0955751, 0.110021, 0.132497, 0.166128, 0.20154, 0.24651, 0.27758, 0.306056, 0.358136, 0.415689, 0.520075, 0.631762", \
            "0.101252, 0.123899, 0.141735, 0.169956, 0.211365, 0.255361, 0.311212, 0.349298, 0.38284, 0.432178, 0.48091, 0.571614, 0.671342", \
            "0.123936, 0.15027, 0.171132, 0.203531, 0.2518, 0.302949, 0.368162, 0.412586, 0.451473, 0.508169, 0.558273, 0.638902, 0.728498", \
            "0.166566, 0.197979, 0.22346, 0.263899, 0.323985, 0.387253, 0.46821, 0.523639, 0.5721, 0.642221, 0.703551, 0.793282, 0.873087", \
            "0.207571, 0.243203, 0.272402, 0.318454, 0.388658, 0.462643, 0.556997, 0.621612, 0.678276, 0.760346, 0.831937, 0.935822, 1.02707" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.0864, 0.108, 0.144, 0.18, 0.24, 0.3");
          values ( \
            "0.00533581, 0.00548992, 0.00559602, 0.00572213, 0.0058361, 0.00590128, 0.00594605, 0.00596424, 0.00597552, 0.00598707, 0.00599413, 0.0060013, 0.00600564", \
            "0.00548507, 0.00547498, 0.00549682, 0.00556033, 0.00566882, 0.00576204, 0.00584306, 0.00588056, 0.00590523, 0.0059317, 0.0059485, 0.00596603, 0.00597692", \
            "0.00580865, 0.00570474, 0.0056604, 0.00563751, 0.00566809, 0.0057288, 0.00580157, 0.00584105, 0.00586896, 0.00590058, 0.00592155, 0.00594417, 0.00595859", \
            "0.00658311, 0.00634658, 0.00620632, 0.00604573, 0.00591142, 0.00585898, 0.00585525, 0.00586817, 0.00588231, 0.00590286, 0.00591897, 0.00593849, 0.00595204", \
            "0.00833341, 0.00790945, 0.00762565, 0.00725235, 0.0068363, 0.0065415, 0.00631365, 0.00621999, 0.0061644, 0.00611184, 0.00608324, 0.00605819, 0.00604551", \
            "0.0101901, 0.00963177, 0.00923659, 0.00868944, 0.00803349, 0.00751664, 0.00705458, 0.00683283, 0.00668483, 0.00652566, 0.00642549, 0.00632288, 0.00626081", \
            "0.0120977, 0.0114339, 0.0109481, 0.010252, 0.00938225, 0.00866168, 0.00797397, 0.0076209, 0.00737334, 0.00709311, 0.00690725, 0.00670706, 0.00657993", \
            "0.0159859, 0.0151606, 0.0145325, 0.013592, 0.0123485, 0.0112598, 0.0101516, 0.00954359, 0.00909519, 0.00855946, 0.00818374, 0.00775658, 0.00747084", \
            "0.0199318, 0.0189835, 0.0182447, 0.0171089, 0.0155482, 0.0141302, 0.0126352, 0.011786, 0.0111425, 0.0103502, 0.0097762, 0.00910185, 0.00863587", \
            "0.0279086, 0.0267769, 0.0258693, 0.0244296, 0.0223544, 0.020367, 0.018175, 0.0168813, 0.0158717, 0.0145856, 0.0136181, 0.0124347, 0.0115822", \
            "0.035949, 0.0346828, 0.0336476, 0.0319737, 0.0294906, 0.0270271, 0.0242178, 0.0225194, 0.0211719, 0.0194223, 0.018077, 0.016391, 0.0151442" \
          );
        }
        fall_power (POWER) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.0864, 0.108, 0.144, 0.18, 0.24, 0.3");
          values ( \
            "-0.00106678, -0.000885537, -0.000774745, -0.000653729, -0.000552082, -0.000496603, -0.000459463, -0.000444568, -0.000435392, -0.000426026, -0.00042029, -0.000414453, -0.000410916", \
            "-0.000988679, -0.000966499, -0.000920549, -0.000830356, -0.000708202, -0.00061726, -0.000544575, -0.000512451, -0.000491763, -0.000469925, -0.000456221, -0.000442035, -0.00043329", \
            "-0.000708145, -0.00078872, -0.000810732, -0.00079883, -0.000733033, -0.000657945, -0.000583811, -0.000547227, -0.000522454, -0.000495284, -0.000477707, -0.000459088, -0.000447405", \
            "3.63082e-05, -0.000198173, -0.00032607, -0.000458195, -0.000546403, -0.000562823, -0.000543684, -0.000524946, -0.000509244, -0.000489419, -0.000475211, -0.00045903, -0.000448292", \
            "0.00176997, 0.00131037, 0.00101528, 0.000647321, 0.000266844, 1.92352e-05, -0.000157385, -0.000226475, -0.00026697, -0.000305594, -0.000327332, -0.000347595, -0.000358913", \
            "0.00360886, 0.00298697, 0.00255783, 0.00198556, 0.001342, 0.00086803, 0.000469752, 0.000286949, 0.000167399, 4.01411e-05, -3.99657e-05, -0.000122985, -0.000174316", \
            "0.00551801, 0.00476976, 0.00423158, 0.0034807, 0.00259152, 0.0019004, 0.00127717, 0.000970527, 0.000760386, 0.000526419, 0.000372706, 0.000207271, 0.000101467", \
            "0.00965063, 0.00871062, 0.00800203, 0.00695746, 0.00562424, 0.00451642, 0.003442, 0.00287103, 0.00245699, 0.00196869, 0.0016291, 0.00124398, 0.000985598", \
            "0.0134906, 0.012406, 0.0115653, 0.0102857, 0.00857141, 0.00708104, 0.0055912, 0.00477818, 0.00417635, 0.00345071, 0.00293469, 0.00233711, 0.00192831", \
            "0.0215989, 0.0203015, 0.0192622, 0.0176214, 0.0152906, 0.0131203, 0.0108295, 0.00953322, 0.00854752, 0.0073209, 0.00641745, 0.0053325, 0.00456309", \
            "0.0297891, 0.0283373, 0.0271494, 0.0252326, 0.0224153, 0.0196755, 0.0166547, 0.0148974, 0.0135411, 0.011825, 0.0105359, 0.00895254, 0.00780224" \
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
