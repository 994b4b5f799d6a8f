/* made by python -m warden.char --library warden --limits signoff/warden.limits.toml --corner slow_1p08V_125C --netlists build/extracted --lef build/lef/INV_X1.lef --lef build/lef/TIEHI.lef --lef build/lef/TIELO.lef --lef build/lef/TAP.lef --lef build/lef/FILL_X1.lef --lef build/lef/FILL_X2.lef --lef build/lef/FILL_X4.lef --lef build/lef/DOM_OR2.lef --lef build/lef/SDOM_OR2.lef --out build/lib --committed lib */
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
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.0864, 0.108, 0.144, 0.18, 0.24, 0.3");
          values ( \
            "0.0285133, 0.0414597, 0.0539462, 0.0785465, 0.127272, 0.194894, 0.306652, 0.400088, 0.493611, 0.649342, 0.805173, 1.0647, 1.32436", \
            "0.0453525, 0.058393, 0.0708948, 0.0956395, 0.144593, 0.212414, 0.324219, 0.417785, 0.511193, 0.667095, 0.822699, 1.08249, 1.34198", \
            "0.0579969, 0.0754658, 0.0884145, 0.113105, 0.16211, 0.229966, 0.341933, 0.435454, 0.529049, 0.68483, 0.840719, 1.10026, 1.35999", \
            "0.0757613, 0.101204, 0.119877, 0.148242, 0.19717, 0.265064, 0.376989, 0.470675, 0.564197, 0.72008, 0.87592, 1.13553, 1.39531", \
            "0.0993665, 0.137062, 0.16495, 0.207257, 0.267906, 0.33597, 0.447968, 0.541544, 0.635201, 0.791042, 0.947005, 1.20659, 1.4664", \
            "0.115491, 0.162938, 0.198275, 0.252194, 0.32935, 0.407354, 0.519274, 0.612771, 0.70644, 0.862218, 1.01823, 1.27774, 1.53766", \
            "0.127958, 0.18344, 0.225114, 0.289095, 0.380946, 0.473517, 0.590714, 0.684238, 0.777832, 0.933626, 1.08956, 1.34913, 1.60894", \
            "0.14705, 0.215329, 0.267403, 0.348424, 0.465855, 0.584318, 0.729584, 0.827268, 0.920842, 1.07652, 1.23236, 1.49188, 1.75154", \
            "0.161205, 0.239871, 0.300427, 0.395699, 0.535074, 0.676358, 0.849521, 0.964613, 1.06372, 1.21958, 1.37524, 1.63468, 1.89438", \
            "0.181462, 0.276824, 0.351194, 0.469496, 0.645536, 0.826386, 1.04851, 1.19605, 1.32265, 1.50323, 1.66148, 1.92078, 2.18051", \
            "0.195612, 0.30418, 0.389617, 0.526729, 0.733113, 0.947326, 1.21244, 1.38869, 1.53992, 1.75511, 1.93985, 2.20718, 2.46694" \
          );
        }
        rise_transition (TIMING_DELAY) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.0864, 0.108, 0.144, 0.18, 0.24, 0.3");
          values ( \
            "0.019716, 0.0370237, 0.0544623, 0.0892409, 0.158721, 0.255739, 0.416214, 0.54965, 0.68458, 0.907629, 1.13212, 1.50499, 1.87961", \
            "0.0247281, 0.0384432, 0.0544557, 0.0890437, 0.158675, 0.255815, 0.415671, 0.550328, 0.683503, 0.908424, 1.13102, 1.50546, 1.87779", \
            "0.0349661, 0.0456183, 0.0590355, 0.0900288, 0.158746, 0.25571, 0.41622, 0.54954, 0.684635, 0.907469, 1.13228, 1.50541, 1.87996", \
            "0.0516296, 0.0659584, 0.076377, 0.100681, 0.161057, 0.255659, 0.415526, 0.550311, 0.684208, 0.908027, 1.13204, 1.50674, 1.87979", \
            "0.0787601, 0.0994181, 0.114968, 0.139043, 0.184949, 0.265137, 0.416523, 0.549386, 0.684693, 0.907246, 1.13244, 1.50586, 1.88032", \
            "0.100999, 0.128267, 0.147851, 0.177418, 0.221981, 0.289884, 0.426563, 0.551759, 0.684713, 0.906601, 1.13264, 1.50675, 1.88086", \
            "0.120911, 0.153568, 0.177234, 0.21191, 0.263445, 0.32377, 0.447348, 0.563425, 0.689431, 0.90722, 1.13246, 1.50592, 1.88037", \
            "0.155306, 0.196957, 0.227626, 0.272784, 0.337935, 0.405388, 0.507768, 0.609086, 0.721473, 0.92164, 1.13511, 1.50482, 1.87945", \
            "0.186476, 0.235292, 0.271874, 0.327075, 0.404382, 0.483326, 0.583122, 0.673279, 0.773205, 0.957364, 1.15647, 1.51064, 1.87992", \
            "0.242533, 0.303084, 0.349311, 0.421704, 0.521748, 0.622356, 0.746255, 0.830495, 0.912541, 1.06754, 1.2439, 1.5623, 1.90388", \
            "0.294185, 0.364429, 0.418352, 0.503963, 0.624423, 0.745637, 0.892525, 0.991333, 1.07816, 1.21206, 1.36783, 1.65474, 1.97034" \
          );
        }
        cell_fall (TIMING_DELAY) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.0864, 0.108, 0.144, 0.18, 0.24, 0.3");
          values ( \
            "0.0264498, 0.0374487, 0.0480582, 0.068949, 0.110374, 0.167904, 0.262951, 0.342488, 0.422026, 0.554565, 0.687111, 0.907986, 1.12888", \
            "0.0432736, 0.0548824, 0.0655473, 0.0865964, 0.128215, 0.185866, 0.280997, 0.360571, 0.440122, 0.572689, 0.705243, 0.926143, 1.14703", \
            "0.0559144, 0.0718885, 0.0835778, 0.104575, 0.146237, 0.20395, 0.299146, 0.378737, 0.458319, 0.590898, 0.723466, 0.944382, 1.16527", \
            "0.0744813, 0.0976583, 0.114696, 0.14058, 0.182339, 0.240045, 0.335279, 0.414898, 0.494499, 0.627102, 0.759686, 0.980618, 1.20152", \
            "0.100114, 0.134836, 0.160334, 0.198996, 0.254246, 0.313061, 0.408151, 0.487735, 0.567326, 0.699925, 0.832511, 1.05345, 1.27436", \
            "0.119394, 0.162774, 0.195184, 0.244502, 0.314931, 0.385931, 0.481499, 0.560962, 0.640481, 0.773015, 0.90557, 1.12647, 1.34737", \
            "0.134646, 0.185649, 0.223993, 0.282655, 0.366581, 0.450992, 0.555179, 0.634469, 0.713879, 0.846305, 0.978795, 1.19964, 1.4205", \
            "0.159183, 0.22259, 0.270808, 0.345396, 0.452932, 0.561167, 0.693608, 0.78173, 0.861037, 0.993144, 1.12544, 1.34608, 1.56683", \
            "0.178674, 0.252416, 0.308828, 0.396903, 0.524878, 0.654156, 0.812201, 0.917039, 1.00709, 1.14043, 1.27243, 1.49277, 1.71334", \
            "0.209711, 0.300104, 0.369998, 0.480281, 0.642768, 0.80849, 1.01165, 1.14624, 1.26151, 1.42598, 1.56721, 1.78678, 2.00679", \
            "0.234677, 0.338163, 0.419104, 0.547683, 0.739173, 0.936248, 1.17909, 1.34009, 1.47793, 1.6742, 1.8423, 2.08222, 2.30171" \
          );
        }
        fall_transition (TIMING_DELAY) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.0864, 0.108, 0.144, 0.18, 0.24, 0.3");
          values ( \
            "0.0157977, 0.029545, 0.0433921, 0.071096, 0.126521, 0.203785, 0.331445, 0.438351, 0.545297, 0.723341, 0.901372, 1.19837, 1.49544", \
            "0.0210922, 0.0314096, 0.0437822, 0.0710934, 0.126545, 0.203808, 0.331496, 0.438339, 0.545289, 0.723276, 0.901502, 1.19826, 1.49531", \
            "0.0307189, 0.0390376, 0.0488015, 0.0724552, 0.126536, 0.203748, 0.331524, 0.438294, 0.545376, 0.7233, 0.901524, 1.19835, 1.49549", \
            "0.0465367, 0.0580006, 0.066911, 0.0842438, 0.130007, 0.203744, 0.331523, 0.438299, 0.545376, 0.723304, 0.901521, 1.19835, 1.49549", \
            "0.0726582, 0.0903194, 0.103116, 0.122351, 0.155982, 0.216051, 0.332766, 0.438295, 0.545376, 0.723302, 0.901522, 1.19835, 1.49549", \
            "0.094866, 0.117659, 0.13404, 0.158552, 0.194504, 0.243148, 0.34589, 0.442914, 0.545803, 0.723342, 0.901412, 1.19842, 1.49549", \
            "0.114527, 0.142135, 0.161954, 0.191297, 0.233378, 0.278637, 0.368926, 0.457776, 0.553976, 0.723972, 0.901504, 1.19838, 1.49551", \
            "0.149399, 0.185903, 0.212122, 0.24994, 0.303689, 0.358314, 0.433136, 0.50756, 0.591425, 0.7444, 0.908625, 1.19838, 1.49548", \
            "0.180755, 0.22356, 0.255883, 0.302608, 0.367128, 0.431625, 0.512457, 0.574749, 0.647601, 0.785097, 0.93647, 1.20797, 1.49582", \
            "0.237025, 0.291547, 0.332706, 0.395541, 0.480256, 0.563867, 0.665497, 0.733991, 0.794371, 0.904769, 1.03284, 1.2716, 1.5322", \
            "0.288486, 0.352481, 0.402177, 0.477473, 0.580797, 0.682233, 0.803802, 0.884288, 0.954272, 1.05642, 1.16413, 1.37373, 1.6096" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.0864, 0.108, 0.144, 0.18, 0.24, 0.3");
          values ( \
            "0.00357818, 0.00369577, 0.0037497, 0.00379933, 0.00383572, 0.00385401, 0.00386571, 0.00387028, 0.00387306, 0.00387584, 0.00387751, 0.00387911, 0.0038804", \
            "0.00344392, 0.00353707, 0.00360162, 0.00368096, 0.00375561, 0.00379961, 0.00383037, 0.00384299, 0.00385084, 0.00385889, 0.0038638, 0.00386873, 0.00387204", \
            "0.00342172, 0.00348297, 0.00353462, 0.00361068, 0.00369701, 0.00375531, 0.00379951, 0.00381849, 0.00383055, 0.00384312, 0.00385092, 0.00385886, 0.00386403", \
            "0.0034509, 0.00347032, 0.00349637, 0.00354759, 0.00362574, 0.0036922, 0.00375072, 0.00377811, 0.00379624, 0.00381578, 0.00382822, 0.00384118, 0.00384954", \
            "0.0035926, 0.00355782, 0.00354755, 0.00355139, 0.00358501, 0.00363375, 0.00369202, 0.0037245, 0.00374791, 0.00377487, 0.003793, 0.00381274, 0.00382572", \
            "0.00377665, 0.00369944, 0.00366071, 0.00362582, 0.00361434, 0.00363254, 0.00367238, 0.00370038, 0.00372272, 0.00375056, 0.00377048, 0.00379322, 0.00380868", \
            "0.00398094, 0.00386621, 0.00380234, 0.00373301, 0.00367978, 0.00366565, 0.00368001, 0.00369835, 0.00371572, 0.00373992, 0.0037587, 0.00378148, 0.00379763", \
            "0.0044286, 0.00424604, 0.00413659, 0.0040049, 0.00387504, 0.00379762, 0.00375405, 0.00374553, 0.0037461, 0.00375409, 0.0037642, 0.0037799, 0.00379295", \
            "0.0049095, 0.00466615, 0.00451468, 0.00432509, 0.0041235, 0.0039852, 0.00388168, 0.00384215, 0.00382134, 0.00380613, 0.0038019, 0.00380365, 0.0038089", \
            "0.00592867, 0.00558007, 0.00535193, 0.0050545, 0.00471774, 0.0044629, 0.00424025, 0.0041351, 0.00406623, 0.00399477, 0.00395255, 0.0039135, 0.00389343", \
            "0.00699357, 0.00655633, 0.00625965, 0.00586207, 0.0053973, 0.00503074, 0.00469133, 0.00451974, 0.0044004, 0.00426699, 0.00418044, 0.00409057, 0.00403668" \
          );
        }
        fall_power (POWER) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.0864, 0.108, 0.144, 0.18, 0.24, 0.3");
          values ( \
            "-0.000364234, -0.000250577, -0.000202236, -0.000159669, -0.000129504, -0.000114647, -0.000105243, -0.000101588, -9.93434e-05, -9.70104e-05, -9.56019e-05, -9.4289e-05, -9.35765e-05", \
            "-0.000516715, -0.000408614, -0.000340137, -0.00026284, -0.000195865, -0.000158554, -0.000133303, -0.000123121, -0.000116808, -0.00011029, -0.000106315, -0.000102396, -0.000100096", \
            "-0.000547835, -0.000471959, -0.000411554, -0.000330145, -0.000247069, -0.000195374, -0.000158107, -0.00014255, -0.000132771, -0.000122601, -0.000116338, -0.000110042, -0.000106273", \
            "-0.000520553, -0.000493184, -0.000458952, -0.000396718, -0.000312739, -0.000249096, -0.000197423, -0.000174365, -0.000159425, -0.000143545, -0.000133572, -0.000123341, -0.000117098", \
            "-0.000369304, -0.000402289, -0.000409765, -0.00039861, -0.00035389, -0.000300362, -0.000244324, -0.000215561, -0.000195665, -0.000173438, -0.000158894, -0.000143449, -0.000133745", \
            "-0.000161051, -0.000238103, -0.000277058, -0.000310404, -0.000315406, -0.000291464, -0.000251288, -0.000226303, -0.000207522, -0.000185198, -0.000169865, -0.000152969, -0.000142029", \
            "5.73279e-05, -5.69302e-05, -0.000122163, -0.000193135, -0.00024459, -0.000254282, -0.000237747, -0.000221028, -0.000206455, -0.000187354, -0.000173281, -0.000156977, -0.000146007", \
            "0.000535416, 0.000356978, 0.000245793, 0.000108649, -2.78979e-05, -0.000107404, -0.000150653, -0.000159963, -0.000161262, -0.00015752, -0.000152015, -0.000143439, -0.000136542", \
            "0.00106563, 0.000832086, 0.00068057, 0.000484836, 0.00027101, 0.000122955, 1.22859e-05, -3.10775e-05, -5.55437e-05, -7.69802e-05, -8.74119e-05, -9.51956e-05, -9.82027e-05", \
            "0.00226112, 0.00193586, 0.00171449, 0.00141449, 0.00105854, 0.000776866, 0.000521283, 0.000396521, 0.000312207, 0.000220332, 0.00016165, 0.000100546, 6.29183e-05", \
            "0.00334826, 0.00294753, 0.00266598, 0.00227392, 0.00179342, 0.00139785, 0.00101915, 0.000823396, 0.000685334, 0.000528119, 0.000423197, 0.000309439, 0.000236709" \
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
            "0.215641, 0.325843, 0.398665, 0.517331, 0.714431, 1.04174, 1.58644", \
            "0.247223, 0.357352, 0.430379, 0.549293, 0.746605, 1.07405, 1.61882", \
            "0.276975, 0.387029, 0.460264, 0.579456, 0.777093, 1.10481, 1.64974", \
            "0.33489, 0.444417, 0.517805, 0.637361, 0.835457, 1.16363, 1.70894", \
            "0.436694, 0.545634, 0.618665, 0.738078, 0.936348, 1.2649, 1.81061", \
            "0.604598, 0.714287, 0.787812, 0.907944, 1.10702, 1.43605, 1.9824", \
            "0.883135, 0.997691, 1.07232, 1.19398, 1.39563, 1.72875, 2.27903" \
          );
        }
        rise_transition (TIMING_DELAY) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0981874, 0.236909, 0.334125, 0.495647, 0.766742, 1.21869, 1.97209", \
            "0.0981789, 0.236911, 0.334125, 0.495651, 0.766742, 1.21869, 1.97217", \
            "0.0982162, 0.236894, 0.334119, 0.49567, 0.766713, 1.21865, 1.97237", \
            "0.0985987, 0.236927, 0.334124, 0.495662, 0.766727, 1.21866, 1.97236", \
            "0.104701, 0.239247, 0.335414, 0.496034, 0.766719, 1.21866, 1.97236", \
            "0.117331, 0.246731, 0.341782, 0.501041, 0.769928, 1.21987, 1.97236", \
            "0.14045, 0.260841, 0.352832, 0.510432, 0.778741, 1.22759, 1.9777" \
          );
        }
        cell_fall (TIMING_DELAY) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.125484, 0.191942, 0.234906, 0.304758, 0.420287, 0.61161, 0.929361", \
            "0.159224, 0.225771, 0.268829, 0.338708, 0.454273, 0.645612, 0.963392", \
            "0.193438, 0.260103, 0.303217, 0.373165, 0.488781, 0.680157, 0.997963", \
            "0.252402, 0.319546, 0.362625, 0.432517, 0.548174, 0.73955, 1.05738", \
            "0.337238, 0.40618, 0.449607, 0.519575, 0.634871, 0.82589, 1.14353", \
            "0.452571, 0.525456, 0.569386, 0.639524, 0.755011, 0.94579, 1.26243", \
            "0.604753, 0.687068, 0.732573, 0.803454, 0.919151, 1.11004, 1.4266" \
          );
        }
        fall_transition (TIMING_DELAY) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0792724, 0.158522, 0.214587, 0.30615, 0.459631, 0.714955, 1.13987", \
            "0.0793809, 0.158549, 0.214443, 0.306153, 0.45962, 0.714949, 1.13987", \
            "0.0798401, 0.15855, 0.214585, 0.306134, 0.459616, 0.714947, 1.13986", \
            "0.0865422, 0.160158, 0.215198, 0.306336, 0.459651, 0.714965, 1.13988", \
            "0.103539, 0.168742, 0.220923, 0.309514, 0.461238, 0.715524, 1.13992", \
            "0.13386, 0.186933, 0.235571, 0.320723, 0.468937, 0.719827, 1.14215", \
            "0.181763, 0.22182, 0.263612, 0.342161, 0.485198, 0.732859, 1.15134" \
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
            "0.20108, 0.310867, 0.383651, 0.502313, 0.699404, 1.02661, 1.57104", \
            "0.232676, 0.342407, 0.41545, 0.534421, 0.731811, 1.05925, 1.60382", \
            "0.265142, 0.374685, 0.44794, 0.567268, 0.765056, 1.09285, 1.63768", \
            "0.328461, 0.436953, 0.510205, 0.629765, 0.82799, 1.15628, 1.70153", \
            "0.436309, 0.542941, 0.615402, 0.734375, 0.932476, 1.26089, 1.80652", \
            "0.609391, 0.715437, 0.787865, 0.907059, 1.10546, 1.43399, 1.98002", \
            "0.886051, 0.998747, 1.07223, 1.19286, 1.39378, 1.72642, 2.27655" \
          );
        }
        rise_transition (TIMING_DELAY) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0978942, 0.23659, 0.333797, 0.495314, 0.766355, 1.21822, 1.97162", \
            "0.0978866, 0.236583, 0.333796, 0.495325, 0.766339, 1.2182, 1.97176", \
            "0.0979233, 0.236594, 0.333796, 0.495324, 0.766338, 1.21819, 1.97176", \
            "0.0985122, 0.236614, 0.333798, 0.49533, 0.766317, 1.21818, 1.97178", \
            "0.105408, 0.239058, 0.335239, 0.495862, 0.766286, 1.21819, 1.97148", \
            "0.121705, 0.247039, 0.341591, 0.500829, 0.769683, 1.21951, 1.97154", \
            "0.152378, 0.263554, 0.353476, 0.510305, 0.778351, 1.22729, 1.97724" \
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
            "0.202009, 0.311897, 0.384733, 0.503475, 0.700696, 1.02812, 1.57292", \
            "0.233617, 0.343448, 0.41655, 0.535595, 0.733114, 1.06077, 1.60569", \
            "0.266111, 0.375761, 0.449071, 0.568481, 0.7664, 1.09441, 1.6396", \
            "0.329547, 0.438178, 0.511487, 0.631131, 0.829486, 1.15798, 1.70359", \
            "0.437742, 0.544501, 0.617023, 0.736097, 0.93428, 1.26297, 1.80892", \
            "0.611513, 0.717678, 0.790164, 0.909436, 1.10794, 1.43672, 1.98309", \
            "0.889385, 1.00225, 1.07581, 1.19655, 1.3976, 1.73049, 2.28099" \
          );
        }
        rise_transition (TIMING_DELAY) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0981938, 0.236902, 0.334119, 0.495653, 0.76674, 1.21869, 1.9722", \
            "0.0982086, 0.236891, 0.334118, 0.495668, 0.766718, 1.21865, 1.97236", \
            "0.0982321, 0.236905, 0.334116, 0.495665, 0.766722, 1.21866, 1.97236", \
            "0.0987863, 0.236923, 0.334116, 0.49567, 0.766707, 1.21864, 1.97237", \
            "0.105723, 0.239354, 0.335476, 0.496077, 0.766722, 1.21867, 1.97236", \
            "0.121955, 0.247334, 0.341878, 0.501087, 0.769991, 1.21991, 1.97236", \
            "0.15242, 0.263749, 0.353752, 0.510561, 0.778649, 1.2277, 1.9774" \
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
            "0.0116672, 0.0134656, 0.0143195, 0.0155448, 0.0174345, 0.020463, 0.0254314", \
            "0.0113425, 0.0131881, 0.014077, 0.0153425, 0.0172655, 0.0203152, 0.0252948", \
            "0.0112254, 0.0130664, 0.0139882, 0.0153003, 0.0172723, 0.0203626, 0.0253708", \
            "0.0113424, 0.0131655, 0.0141282, 0.0155053, 0.0175549, 0.0207179, 0.0257829", \
            "0.0121216, 0.0138751, 0.0148561, 0.0162874, 0.0184225, 0.0216825, 0.0268351", \
            "0.0142222, 0.015895, 0.0168654, 0.0183166, 0.0205205, 0.0238916, 0.0291687", \
            "0.0188119, 0.0204788, 0.0214396, 0.0228824, 0.0250997, 0.0285649, 0.0339997" \
          );
        }
        fall_power (POWER) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0250568, 0.0253186, 0.0253512, 0.0253728, 0.0253862, 0.0254198, 0.0250945", \
            "0.024731, 0.0250224, 0.0250701, 0.0251032, 0.0251243, 0.0251631, 0.0248479", \
            "0.0246102, 0.0249206, 0.0249847, 0.0250331, 0.0250664, 0.0251138, 0.0248009", \
            "0.0246164, 0.0249203, 0.0249998, 0.0250665, 0.0251161, 0.0251763, 0.0248653", \
            "0.0249209, 0.0251782, 0.0252654, 0.0253469, 0.0254139, 0.0254904, 0.0251771", \
            "0.025851, 0.0260122, 0.0260924, 0.0261782, 0.0262578, 0.0263521, 0.0260239", \
            "0.0282423, 0.0282384, 0.0282926, 0.0283644, 0.0284432, 0.0285516, 0.0281763" \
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
            "0.0125489, 0.0143536, 0.0152108, 0.0164494, 0.0183571, 0.0214022, 0.0263819", \
            "0.0124118, 0.0142227, 0.0151262, 0.0164187, 0.0183753, 0.0214572, 0.0264616", \
            "0.0123905, 0.0141907, 0.0151345, 0.0164863, 0.0185074, 0.0216449, 0.0266904", \
            "0.0127594, 0.0145075, 0.0154757, 0.0168842, 0.0189863, 0.0222082, 0.0273243", \
            "0.0138871, 0.0155411, 0.0164996, 0.0179279, 0.02009, 0.0234018, 0.0286128", \
            "0.0163376, 0.0179136, 0.018848, 0.0202683, 0.0224608, 0.025851, 0.0311735", \
            "0.0211818, 0.0227674, 0.0237006, 0.0251223, 0.0273353, 0.0307935, 0.0362525" \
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
            "0.0125489, 0.0143529, 0.0152101, 0.0164489, 0.0183576, 0.0214048, 0.0263884", \
            "0.0124152, 0.0142255, 0.0151286, 0.0164211, 0.018378, 0.0214614, 0.0264692", \
            "0.0123928, 0.0141923, 0.0151362, 0.0164882, 0.01851, 0.0216491, 0.026698", \
            "0.0127669, 0.0145154, 0.0154837, 0.0168922, 0.0189947, 0.0222176, 0.0273363", \
            "0.0138973, 0.0155515, 0.01651, 0.0179388, 0.0201019, 0.0234151, 0.0286288", \
            "0.0163591, 0.0179353, 0.01887, 0.0202909, 0.0224842, 0.0258762, 0.031202", \
            "0.0212128, 0.0227983, 0.0237323, 0.0251551, 0.0273698, 0.0308307, 0.0362934" \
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
            "-0.03463, -0.107395", \
            "-0.13561, -0.31777" \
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
            "0.17572, 0.57568", \
            "0.593355, 0.95645" \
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
            "-0.03463, -0.107395", \
            "-0.13561, -0.31777" \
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
            "0.17572, 0.57568", \
            "0.593355, 0.95645" \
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
          values ("3.34712, 3.75061");
        }
        fall_constraint (WIDTH) {
          index_1 ("0.0186, 1.263");
          values ("0.18279, 2.12805");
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
            "0.344593, 0.472273, 0.55901, 0.701119, 0.937441, 1.3295, 1.98117", \
            "0.381362, 0.509334, 0.596137, 0.738295, 0.974658, 1.36674, 2.01842", \
            "0.417808, 0.545842, 0.632675, 0.774861, 1.01124, 1.40334, 2.05503", \
            "0.489901, 0.617892, 0.704744, 0.846954, 1.08338, 1.4755, 2.12719", \
            "0.627124, 0.753806, 0.840403, 0.982431, 1.21871, 1.61077, 2.26238", \
            "0.856182, 0.981801, 1.06787, 1.20863, 1.44375, 1.83496, 2.48597", \
            "1.22411, 1.35247, 1.44011, 1.58394, 1.82289, 2.21742, 2.86996" \
          );
        }
        rise_transition (TIMING_DELAY) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.221081, 0.394562, 0.510469, 0.697099, 0.998914, 1.48631, 2.28903", \
            "0.221058, 0.394557, 0.510486, 0.697103, 0.998913, 1.48631, 2.28903", \
            "0.221031, 0.394556, 0.510464, 0.697096, 0.998913, 1.48631, 2.28903", \
            "0.220987, 0.394548, 0.510472, 0.697094, 0.998925, 1.48635, 2.28876", \
            "0.22305, 0.394894, 0.510542, 0.697103, 0.998914, 1.48631, 2.28903", \
            "0.244184, 0.407412, 0.519286, 0.702128, 1.0008, 1.48637, 2.28903", \
            "0.289371, 0.440585, 0.547238, 0.724928, 1.01893, 1.49879, 2.29384" \
          );
        }
        cell_fall (TIMING_DELAY) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.324552, 0.5946, 0.781624, 1.08779, 1.59397, 2.42437, 3.78428", \
            "0.367083, 0.648952, 0.843591, 1.16159, 1.68575, 2.5426, 3.94064", \
            "0.406286, 0.692552, 0.890114, 1.21259, 1.74356, 2.61045, 4.02295", \
            "0.473871, 0.762598, 0.961904, 1.28718, 1.82242, 2.69565, 4.11726", \
            "0.5866, 0.869558, 1.06638, 1.38836, 1.91907, 2.78594, 4.1986", \
            "0.784113, 1.06782, 1.24816, 1.54902, 2.05172, 2.88038, 4.23989", \
            "1.1101, 1.45183, 1.64938, 1.94279, 2.39436, 3.15488, 4.42942" \
          );
        }
        fall_transition (TIMING_DELAY) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.471628, 0.842191, 1.08211, 1.45885, 2.05508, 3.00211, 4.52712", \
            "0.496092, 0.875226, 1.12036, 1.50454, 2.1117, 3.07448, 4.62085", \
            "0.504511, 0.88741, 1.13457, 1.52171, 2.13332, 3.10175, 4.65587", \
            "0.508875, 0.894666, 1.14319, 1.53229, 2.14651, 3.11903, 4.67818", \
            "0.511981, 0.887163, 1.13387, 1.5213, 2.13318, 3.10197, 4.65654", \
            "0.552293, 0.891894, 1.11364, 1.4717, 2.0566, 3.00416, 4.53044", \
            "0.704687, 1.03572, 1.22569, 1.53026, 2.03468, 2.89097, 4.35023" \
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
            "0.290938, 0.418266, 0.504803, 0.64671, 0.882896, 1.27494, 1.92651", \
            "0.323535, 0.451216, 0.537797, 0.679693, 0.915822, 1.30781, 1.95932", \
            "0.356359, 0.484178, 0.570819, 0.712754, 0.948899, 1.34087, 1.99236", \
            "0.421667, 0.549018, 0.635622, 0.77754, 1.01366, 1.40558, 2.05701", \
            "0.53887, 0.663818, 0.749572, 0.890748, 1.12624, 1.51766, 2.16871", \
            "0.732349, 0.856101, 0.941557, 1.08251, 1.31672, 1.70704, 2.3572", \
            "1.05306, 1.17777, 1.26342, 1.40485, 1.64136, 2.03466, 2.68618" \
          );
        }
        rise_transition (TIMING_DELAY) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.220722, 0.394503, 0.510447, 0.697083, 0.998903, 1.4863, 2.28901", \
            "0.220739, 0.394503, 0.510448, 0.69709, 0.998906, 1.4863, 2.28902", \
            "0.220781, 0.394505, 0.510456, 0.697085, 0.998903, 1.4863, 2.28901", \
            "0.220964, 0.394533, 0.510466, 0.697087, 0.998905, 1.4863, 2.28902", \
            "0.226195, 0.396768, 0.511598, 0.697309, 0.998916, 1.4863, 2.28902", \
            "0.239925, 0.40603, 0.519354, 0.703352, 1.00252, 1.48735, 2.28903", \
            "0.26543, 0.421621, 0.5324, 0.714672, 1.01342, 1.49708, 2.29479" \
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
            "0.289602, 0.417284, 0.503944, 0.645963, 0.882235, 1.27436, 1.92598", \
            "0.32244, 0.450311, 0.536989, 0.67899, 0.91522, 1.30729, 1.95887", \
            "0.355257, 0.48319, 0.56991, 0.711943, 0.948183, 1.34025, 1.9918", \
            "0.420354, 0.547793, 0.63445, 0.776442, 1.01264, 1.40465, 2.05616", \
            "0.537356, 0.662341, 0.748124, 0.889345, 1.12489, 1.5164, 2.1675", \
            "0.731083, 0.854745, 0.940136, 1.08099, 1.31524, 1.70562, 2.35585", \
            "1.05198, 1.17666, 1.26229, 1.40368, 1.64011, 2.03325, 2.68479" \
          );
        }
        rise_transition (TIMING_DELAY) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.220773, 0.394515, 0.51046, 0.697099, 0.998914, 1.48631, 2.28903", \
            "0.22077, 0.39452, 0.510444, 0.6971, 0.998914, 1.48631, 2.28903", \
            "0.220818, 0.394521, 0.51044, 0.697092, 0.998913, 1.48631, 2.28903", \
            "0.22098, 0.394557, 0.510459, 0.6971, 0.998914, 1.48631, 2.28903", \
            "0.22603, 0.396613, 0.511554, 0.697296, 0.99891, 1.48632, 2.28904", \
            "0.239489, 0.405648, 0.518967, 0.703, 1.00226, 1.48726, 2.28904", \
            "0.265296, 0.421383, 0.532075, 0.714291, 1.01295, 1.49662, 2.29446" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0323302, 0.0368716, 0.0396934, 0.0441538, 0.05128, 0.0626762, 0.0810521", \
            "0.0318833, 0.0364389, 0.0392632, 0.043725, 0.0508517, 0.0622484, 0.0806237", \
            "0.0317561, 0.036321, 0.0391482, 0.0436123, 0.0507407, 0.0621387, 0.080514", \
            "0.0318742, 0.0364474, 0.0392801, 0.0437493, 0.0508818, 0.0622841, 0.0806592", \
            "0.0326409, 0.0371642, 0.039992, 0.0444587, 0.0515898, 0.0629913, 0.0813647", \
            "0.0348016, 0.0390738, 0.0418226, 0.0462186, 0.05328, 0.0646245, 0.0829508", \
            "0.0400149, 0.0439743, 0.0466199, 0.0508924, 0.0578148, 0.0691013, 0.0873361" \
          );
        }
        fall_power (POWER) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.033958, 0.0377177, 0.0402669, 0.0443499, 0.0509083, 0.06141, 0.0781615", \
            "0.0338663, 0.0377664, 0.040406, 0.0446239, 0.0513861, 0.0621741, 0.0793141", \
            "0.0338311, 0.0377724, 0.0404415, 0.0447089, 0.0515457, 0.0624445, 0.079733", \
            "0.0338578, 0.0377965, 0.0404783, 0.0447711, 0.0516504, 0.062615, 0.0799933", \
            "0.0341355, 0.0379012, 0.0405207, 0.0447478, 0.0515541, 0.062437, 0.0797273", \
            "0.0352838, 0.0387318, 0.0410206, 0.044844, 0.0511948, 0.0615598, 0.0782459", \
            "0.038134, 0.0420551, 0.0442263, 0.0474844, 0.052719, 0.0618318, 0.077283" \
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
            "0.0281855, 0.0325683, 0.0353434, 0.0397627, 0.0468636, 0.0582565, 0.0766093", \
            "0.0282444, 0.0326418, 0.0354135, 0.0398252, 0.0469156, 0.0582983, 0.0766429", \
            "0.0283222, 0.0327425, 0.0355213, 0.0399357, 0.0470261, 0.058406, 0.0767469", \
            "0.028796, 0.0332054, 0.0359868, 0.0404038, 0.0474921, 0.0588669, 0.0772015", \
            "0.0302541, 0.034525, 0.0372655, 0.0416435, 0.0486942, 0.0600356, 0.0783406", \
            "0.0334078, 0.0374994, 0.0401604, 0.0444335, 0.051365, 0.0625872, 0.0807934", \
            "0.0395883, 0.0434613, 0.0460042, 0.0501333, 0.0569064, 0.0679647, 0.0859696" \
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
            "0.0282589, 0.0326692, 0.0354542, 0.0398836, 0.046993, 0.0583924, 0.0767497", \
            "0.0283181, 0.0327391, 0.0355206, 0.039944, 0.0470454, 0.0584369, 0.0767879", \
            "0.0283994, 0.0328371, 0.035625, 0.0400512, 0.0471525, 0.058542, 0.0768905", \
            "0.0288748, 0.0332966, 0.0360836, 0.0405095, 0.0476081, 0.0589926, 0.0773352", \
            "0.0303493, 0.0346239, 0.037368, 0.0417502, 0.0488091, 0.0601571, 0.0784708", \
            "0.0335068, 0.0375992, 0.0402613, 0.0445387, 0.0514742, 0.0627036, 0.0809173", \
            "0.0396925, 0.0435692, 0.0461139, 0.0502454, 0.0570208, 0.0680826, 0.0860939" \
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
            "0.01311, -0.16828", \
            "-0.16729, -0.479635" \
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
            "0.25147, 0.77162", \
            "0.707485, 1.17915" \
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
            "0.336815, 0.68678", \
            "0.785255, 1.1125" \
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
            "0.01008, 0.194405", \
            "-0.302425, -0.159865" \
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
            "0.001505, -0.22372", \
            "-0.17026, -0.490525" \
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
            "0.25854, 0.7797", \
            "0.709505, 1.18219" \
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
            "0.3353, 0.68476", \
            "0.784245, 1.10997" \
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
            "0.01008, 0.19289", \
            "-0.30292, -0.160855" \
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
          values ("2.95524, 3.6986");
        }
        fall_constraint (WIDTH) {
          index_1 ("0.0186, 1.263");
          values ("0.11411, 2.12805");
        }
      }
      internal_power () {
        rise_power (scalar) { values ("0.00329511"); }
        fall_power (scalar) { values ("0.0083035"); }
      }
    }
  }
}
