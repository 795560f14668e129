/* Written by usher-tables (usher write) from its own ngspice tables. */
library (usher_typ) {
  comment : "usher-tables typ: tables from ngspice runs on the kit netlists; header facts from sg13g2_stdcell_typ_1p20V_25C";
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (sg13g2_stdcell_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : sg13g2_stdcell_typ_1p20V_25C;
  lu_table_template (delay_sg13g2_dfrbp_1_7x9) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (sg13g2_dfrbp_1) {
    area : 52.6176;
    cell_leakage_power : 527.663;
    leakage_power () {
      value : 454.294;
      when : "!CLK&!D&!RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 481.89;
      when : "!CLK&!D&RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 610.584;
      when : "!CLK&!D&RESET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 453.319;
      when : "!CLK&D&!RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 592.904;
      when : "!CLK&D&RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 586.105;
      when : "!CLK&D&RESET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 453.529;
      when : "CLK&!D&!RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 486.232;
      when : "CLK&!D&RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 594.249;
      when : "CLK&!D&RESET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 452.555;
      when : "CLK&D&!RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 561.535;
      when : "CLK&D&RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 604.762;
      when : "CLK&D&RESET_B&Q&!Q_N";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_sg13g2_dfrbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.178921, 0.191944, 0.206677, 0.237176, 0.280075, 0.35136, 0.470007, 0.66909, 0.999672", \
            "0.212161, 0.225182, 0.239923, 0.270463, 0.313388, 0.384234, 0.50271, 0.701369, 1.03102", \
            "0.238912, 0.251949, 0.266683, 0.297235, 0.340171, 0.411194, 0.530166, 0.729381, 1.05904", \
            "0.278938, 0.291973, 0.306703, 0.337235, 0.380113, 0.45108, 0.569892, 0.768867, 1.0994", \
            "0.336143, 0.349196, 0.363914, 0.394411, 0.437279, 0.50836, 0.627659, 0.825866, 1.15634", \
            "0.416423, 0.42935, 0.443993, 0.474416, 0.517248, 0.588442, 0.707726, 0.906139, 1.2351", \
            "0.527015, 0.539361, 0.553746, 0.583968, 0.626674, 0.697636, 0.81661, 1.01507, 1.34443" \
          );
        }
        rise_transition (delay_sg13g2_dfrbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0192405, 0.0372493, 0.0583607, 0.102478, 0.164496, 0.267376, 0.439856, 0.727597, 1.20706", \
            "0.0192445, 0.0372524, 0.0583641, 0.102452, 0.164509, 0.267405, 0.439866, 0.72751, 1.20702", \
            "0.0192551, 0.0372748, 0.0583649, 0.102467, 0.164499, 0.267435, 0.439957, 0.727584, 1.20705", \
            "0.019274, 0.0372822, 0.0583754, 0.102447, 0.164542, 0.267398, 0.439958, 0.727499, 1.20705", \
            "0.0193158, 0.0372965, 0.0583744, 0.102482, 0.164498, 0.267461, 0.439844, 0.727512, 1.20702", \
            "0.0195293, 0.0374074, 0.0584314, 0.102475, 0.164522, 0.267416, 0.439844, 0.727523, 1.20703", \
            "0.020522, 0.0378618, 0.0586653, 0.102581, 0.164595, 0.267406, 0.439878, 0.727515, 1.20704" \
          );
        }
        cell_fall (delay_sg13g2_dfrbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.15889, 0.172193, 0.184894, 0.209726, 0.24404, 0.300879, 0.395352, 0.554392, 0.817728", \
            "0.192345, 0.205656, 0.21837, 0.243255, 0.277654, 0.334128, 0.428985, 0.586818, 0.84996", \
            "0.218791, 0.232095, 0.244814, 0.269692, 0.304068, 0.36091, 0.456347, 0.614474, 0.876227", \
            "0.257255, 0.270559, 0.283272, 0.308148, 0.342476, 0.399129, 0.494544, 0.652503, 0.91615", \
            "0.310175, 0.323477, 0.336181, 0.361069, 0.395386, 0.452062, 0.546898, 0.705119, 0.967376", \
            "0.379675, 0.392973, 0.405682, 0.430543, 0.46486, 0.521549, 0.616862, 0.774526, 1.03796", \
            "0.469219, 0.48251, 0.49521, 0.520058, 0.554363, 0.611099, 0.705441, 0.864014, 1.12715" \
          );
        }
        fall_transition (delay_sg13g2_dfrbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0151874, 0.0299708, 0.045612, 0.0779575, 0.123799, 0.20012, 0.3282, 0.541866, 0.89801", \
            "0.0151865, 0.029972, 0.0456239, 0.0780007, 0.123829, 0.200188, 0.328201, 0.541916, 0.898001", \
            "0.0152035, 0.0299669, 0.0456036, 0.0779553, 0.123798, 0.200229, 0.328271, 0.541896, 0.898035", \
            "0.0151861, 0.0299642, 0.0455962, 0.0779816, 0.123841, 0.200131, 0.328273, 0.541909, 0.898011", \
            "0.0151959, 0.0299681, 0.0456197, 0.0779711, 0.12384, 0.200144, 0.328198, 0.54186, 0.89804", \
            "0.0152126, 0.0299696, 0.0455993, 0.0779619, 0.123801, 0.200138, 0.328226, 0.541863, 0.897994", \
            "0.0151756, 0.0299363, 0.0456062, 0.0779364, 0.123796, 0.20017, 0.328194, 0.541881, 0.897995" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_sg13g2_dfrbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.236608, 0.248064, 0.260354, 0.284961, 0.319164, 0.375731, 0.470728, 0.628483, 0.892123", \
            "0.2697, 0.281168, 0.293471, 0.318083, 0.35227, 0.408875, 0.503867, 0.66138, 0.9243", \
            "0.298378, 0.309842, 0.322139, 0.346752, 0.381045, 0.437503, 0.532492, 0.690281, 0.953562", \
            "0.355909, 0.369176, 0.381881, 0.406733, 0.441102, 0.497735, 0.592317, 0.751177, 1.01408", \
            "0.44727, 0.460506, 0.473207, 0.498057, 0.532416, 0.589102, 0.684543, 0.841978, 1.10545", \
            "0.572816, 0.585981, 0.598659, 0.623529, 0.657902, 0.714625, 0.809779, 0.967492, 1.23112", \
            "0.739941, 0.752978, 0.765621, 0.790468, 0.824842, 0.881517, 0.976193, 1.13464, 1.3984" \
          );
        }
        fall_transition (delay_sg13g2_dfrbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0178873, 0.0314997, 0.0466333, 0.0786108, 0.124222, 0.20039, 0.328306, 0.541887, 0.898045", \
            "0.0178857, 0.0315148, 0.0466506, 0.0786091, 0.124227, 0.200411, 0.328317, 0.541928, 0.898006", \
            "0.0178749, 0.0314931, 0.0466286, 0.0786319, 0.124222, 0.20043, 0.328373, 0.541874, 0.898003", \
            "0.0178836, 0.0314926, 0.0466411, 0.0786107, 0.124286, 0.200475, 0.32832, 0.541975, 0.898034", \
            "0.0178967, 0.0315142, 0.0466355, 0.0786336, 0.124278, 0.200358, 0.328327, 0.541988, 0.898058", \
            "0.0179427, 0.0315408, 0.0466989, 0.0786245, 0.124282, 0.200362, 0.328426, 0.541874, 0.898016", \
            "0.0180484, 0.0316529, 0.0467331, 0.0786573, 0.124275, 0.200373, 0.328427, 0.541914, 0.898014" \
          );
        }
      }
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_sg13g2_dfrbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.122639, 0.149303, 0.169857, 0.204592, 0.248898, 0.320712, 0.439912, 0.638778, 0.969586", \
            "0.156103, 0.182768, 0.203328, 0.238097, 0.282473, 0.35393, 0.473151, 0.671556, 1.00191", \
            "0.182545, 0.209213, 0.229771, 0.264535, 0.308883, 0.380603, 0.500117, 0.698789, 1.02874", \
            "0.220997, 0.247679, 0.268234, 0.302974, 0.347278, 0.41887, 0.538314, 0.737466, 1.06784", \
            "0.273906, 0.300593, 0.321145, 0.355894, 0.400213, 0.471815, 0.591356, 0.79002, 1.12002", \
            "0.343475, 0.370064, 0.390592, 0.425337, 0.469638, 0.541274, 0.660721, 0.859522, 1.18977", \
            "0.43312, 0.459553, 0.479963, 0.514597, 0.558876, 0.630441, 0.749716, 0.948056, 1.27875" \
          );
        }
        rise_transition (delay_sg13g2_dfrbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0246606, 0.0489419, 0.0698723, 0.1104, 0.168995, 0.269653, 0.441417, 0.728976, 1.20853", \
            "0.0246383, 0.0489212, 0.0698539, 0.110395, 0.16901, 0.269654, 0.441406, 0.729069, 1.20854", \
            "0.0246344, 0.0489369, 0.0698522, 0.110426, 0.168971, 0.269664, 0.44141, 0.728968, 1.20849", \
            "0.0246586, 0.0489367, 0.0698698, 0.110393, 0.169035, 0.269687, 0.441415, 0.729043, 1.20853", \
            "0.0246366, 0.0489862, 0.0699078, 0.110429, 0.169022, 0.269651, 0.441394, 0.729038, 1.20851", \
            "0.0245516, 0.0489118, 0.0699043, 0.110471, 0.169064, 0.269715, 0.441427, 0.729053, 1.20853", \
            "0.0246371, 0.0487196, 0.0696351, 0.110262, 0.16898, 0.269633, 0.441397, 0.728946, 1.20849" \
          );
        }
        cell_fall (delay_sg13g2_dfrbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.136508, 0.168805, 0.191724, 0.22613, 0.265511, 0.325016, 0.420584, 0.579095, 0.842484", \
            "0.169726, 0.202032, 0.224972, 0.259428, 0.298894, 0.358065, 0.453648, 0.611857, 0.874618", \
            "0.196497, 0.228753, 0.251682, 0.286166, 0.325625, 0.38507, 0.481003, 0.639283, 0.901767", \
            "0.236505, 0.268712, 0.291657, 0.326176, 0.36565, 0.425008, 0.520965, 0.67929, 0.942624", \
            "0.293702, 0.325817, 0.348746, 0.383276, 0.422793, 0.482199, 0.578034, 0.736429, 0.999444", \
            "0.373346, 0.405887, 0.428936, 0.463563, 0.503129, 0.562597, 0.658474, 0.816711, 1.07986", \
            "0.481064, 0.51607, 0.539934, 0.575098, 0.614882, 0.674519, 0.770418, 0.92871, 1.19184" \
          );
        }
        fall_transition (delay_sg13g2_dfrbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0314061, 0.0555217, 0.0723757, 0.100816, 0.14067, 0.210831, 0.334431, 0.545897, 0.901483", \
            "0.0314543, 0.0555682, 0.0724239, 0.100847, 0.140672, 0.210891, 0.334509, 0.545949, 0.901483", \
            "0.0314577, 0.0556037, 0.0724726, 0.100874, 0.140743, 0.2108, 0.334504, 0.545906, 0.901503", \
            "0.0315981, 0.0557756, 0.0726539, 0.100972, 0.140713, 0.210883, 0.334541, 0.545918, 0.901487", \
            "0.0319617, 0.0560198, 0.0728157, 0.101099, 0.140856, 0.210962, 0.334492, 0.545963, 0.901507", \
            "0.0338485, 0.0572379, 0.0736866, 0.101597, 0.141032, 0.211037, 0.334535, 0.545936, 0.901524", \
            "0.03963, 0.0618389, 0.0771905, 0.103749, 0.14238, 0.211774, 0.334883, 0.546101, 0.901521" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (delay_sg13g2_dfrbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.192212, 0.226276, 0.250587, 0.288709, 0.334879, 0.407355, 0.527273, 0.725386, 1.05668", \
            "0.225767, 0.259379, 0.283704, 0.321842, 0.368014, 0.440499, 0.560198, 0.758852, 1.08896", \
            "0.25935, 0.288049, 0.312368, 0.350489, 0.39673, 0.469206, 0.58883, 0.787088, 1.11822", \
            "0.320144, 0.346074, 0.365967, 0.399974, 0.444127, 0.515784, 0.635059, 0.833765, 1.16423", \
            "0.411262, 0.437378, 0.457308, 0.491325, 0.535439, 0.607121, 0.726654, 0.925152, 1.25567", \
            "0.536287, 0.562845, 0.582888, 0.616963, 0.661111, 0.732795, 0.85225, 1.05083, 1.38146", \
            "0.702546, 0.729857, 0.750104, 0.784276, 0.82844, 0.900133, 1.01958, 1.21838, 1.54922" \
          );
        }
        rise_transition (delay_sg13g2_dfrbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0354968, 0.0617066, 0.0819064, 0.120147, 0.176108, 0.274522, 0.444781, 0.731684, 1.21105", \
            "0.0354904, 0.0617123, 0.0819146, 0.120156, 0.176153, 0.274534, 0.444716, 0.731632, 1.21106", \
            "0.0354895, 0.0617079, 0.0819127, 0.120147, 0.176123, 0.274537, 0.444693, 0.731684, 1.21104", \
            "0.0355414, 0.0617655, 0.0819302, 0.120176, 0.176129, 0.274581, 0.444719, 0.731648, 1.21107", \
            "0.0356669, 0.0618638, 0.0820319, 0.120211, 0.176114, 0.274512, 0.444669, 0.731629, 1.21104", \
            "0.0360699, 0.0621482, 0.0822635, 0.12039, 0.176286, 0.274507, 0.444579, 0.731575, 1.21099", \
            "0.037077, 0.0628008, 0.082714, 0.120617, 0.176342, 0.274584, 0.444639, 0.731544, 1.21089" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00374977;
      rise_capacitance : 0.00374977;
      rise_capacitance_range (0.00374758, 0.00374977);
      fall_capacitance : 0.00374648;
      fall_capacitance_range (0.00374482, 0.00374648);
      max_transition : 2.5074;
    }
    pin (D) {
      direction : input;
      capacitance : 0.00172232;
      rise_capacitance : 0.00172232;
      rise_capacitance_range (0.000908067, 0.00172232);
      fall_capacitance : 0.00172115;
      fall_capacitance_range (0.00103593, 0.00172115);
      max_transition : 2.5074;
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.00433122;
      rise_capacitance : 0.00433122;
      rise_capacitance_range (0.00378067, 0.00433122);
      fall_capacitance : 0.00431419;
      fall_capacitance_range (0.00376634, 0.00431419);
      max_transition : 2.5074;
    }
    ff (IQ, IQN) {
      clear : "!RESET_B";
      clocked_on : "CLK";
      next_state : "D";
    }
  }
}
