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
        when : "!CLK";
        sdf_cond : "CLK == 1'b0";
        cell_fall (delay_sg13g2_dfrbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.236607, 0.248065, 0.260353, 0.284961, 0.319159, 0.375731, 0.470728, 0.628483, 0.892123", \
            "0.269702, 0.281168, 0.293472, 0.318077, 0.35227, 0.408875, 0.503867, 0.661474, 0.9243", \
            "0.298377, 0.309844, 0.322138, 0.346753, 0.381045, 0.437503, 0.532493, 0.690188, 0.953562", \
            "0.341106, 0.352569, 0.364874, 0.389473, 0.423686, 0.48037, 0.575344, 0.733352, 0.996314", \
            "0.401681, 0.413127, 0.425426, 0.450027, 0.484248, 0.540826, 0.635372, 0.793767, 1.0567", \
            "0.485807, 0.497237, 0.509522, 0.534101, 0.568309, 0.624905, 0.719642, 0.87779, 1.14069", \
            "0.602594, 0.613972, 0.62623, 0.650795, 0.684985, 0.741515, 0.836299, 0.994497, 1.25719" \
          );
        }
        fall_transition (delay_sg13g2_dfrbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0178883, 0.031501, 0.0466376, 0.0786108, 0.124223, 0.20039, 0.328306, 0.541874, 0.897995", \
            "0.0178914, 0.0315167, 0.0466549, 0.0786115, 0.124227, 0.200412, 0.328317, 0.54193, 0.897999", \
            "0.0178786, 0.031495, 0.04663, 0.0786317, 0.124222, 0.200431, 0.328374, 0.541874, 0.898003", \
            "0.0178873, 0.0314951, 0.0466429, 0.0786116, 0.124286, 0.200476, 0.32832, 0.541975, 0.898034", \
            "0.0179233, 0.0315219, 0.0466399, 0.0786416, 0.124281, 0.200358, 0.32833, 0.541988, 0.89803", \
            "0.0179602, 0.0315482, 0.0467078, 0.0786284, 0.124282, 0.200368, 0.328427, 0.541874, 0.898017", \
            "0.01807, 0.0316629, 0.0467437, 0.0786646, 0.124271, 0.200383, 0.328428, 0.541914, 0.898016" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        when : "CLK";
        sdf_cond : "CLK == 1'b1";
        cell_fall (delay_sg13g2_dfrbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.227824, 0.241087, 0.253781, 0.278619, 0.312895, 0.36961, 0.464852, 0.62285, 0.885708", \
            "0.261505, 0.274772, 0.287478, 0.312312, 0.346665, 0.403396, 0.498823, 0.656115, 0.919736", \
            "0.29509, 0.308359, 0.321062, 0.345929, 0.380288, 0.437017, 0.532441, 0.69028, 0.953376", \
            "0.355908, 0.369176, 0.381881, 0.406732, 0.441096, 0.497735, 0.592316, 0.751177, 1.01408", \
            "0.447266, 0.460505, 0.473202, 0.498056, 0.532409, 0.589101, 0.684542, 0.841977, 1.10545", \
            "0.572805, 0.585968, 0.598649, 0.623519, 0.657892, 0.714582, 0.80977, 0.967482, 1.23111", \
            "0.739923, 0.752963, 0.765604, 0.790451, 0.824824, 0.8815, 0.976176, 1.13462, 1.39839" \
          );
        }
        fall_transition (delay_sg13g2_dfrbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0149653, 0.0298057, 0.0454455, 0.0778415, 0.123762, 0.200068, 0.32821, 0.541887, 0.898045", \
            "0.0149816, 0.0298134, 0.045453, 0.0778579, 0.123765, 0.200122, 0.328206, 0.541872, 0.898006", \
            "0.0149826, 0.0298031, 0.0454573, 0.0778447, 0.123704, 0.20015, 0.328261, 0.541849, 0.897993", \
            "0.014979, 0.0298239, 0.0454681, 0.0778379, 0.123744, 0.200081, 0.328209, 0.541855, 0.898001", \
            "0.0150503, 0.0298588, 0.0454892, 0.0778435, 0.123767, 0.200082, 0.328277, 0.541872, 0.898058", \
            "0.0151872, 0.0299406, 0.0455364, 0.0778873, 0.123798, 0.200115, 0.328213, 0.541838, 0.897991", \
            "0.0154548, 0.0301087, 0.0456381, 0.077927, 0.123776, 0.200076, 0.328208, 0.541862, 0.898013" \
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
        when : "!CLK";
        sdf_cond : "CLK == 1'b0";
        cell_rise (delay_sg13g2_dfrbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.192211, 0.226277, 0.250586, 0.288709, 0.334876, 0.407355, 0.527273, 0.725386, 1.05668", \
            "0.225308, 0.25938, 0.283704, 0.321836, 0.368014, 0.440499, 0.560198, 0.758861, 1.08896", \
            "0.253982, 0.288051, 0.312368, 0.350491, 0.39673, 0.469206, 0.588831, 0.787098, 1.11822", \
            "0.296696, 0.330773, 0.355087, 0.3932, 0.439393, 0.511957, 0.631649, 0.830348, 1.16094", \
            "0.357191, 0.391324, 0.415649, 0.453754, 0.499911, 0.572423, 0.692038, 0.890737, 1.22145", \
            "0.441151, 0.475409, 0.499762, 0.537879, 0.584049, 0.656569, 0.776161, 0.974752, 1.30526", \
            "0.557575, 0.592111, 0.616513, 0.654652, 0.70083, 0.773336, 0.89293, 1.0916, 1.42211" \
          );
        }
        rise_transition (delay_sg13g2_dfrbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0355137, 0.0617174, 0.0819141, 0.120149, 0.176108, 0.274524, 0.444781, 0.731684, 1.21105", \
            "0.0355073, 0.0617234, 0.0819204, 0.120158, 0.176155, 0.274535, 0.444716, 0.731632, 1.21106", \
            "0.0355119, 0.0617204, 0.0819199, 0.12015, 0.176125, 0.274538, 0.444693, 0.731684, 1.21104", \
            "0.0355773, 0.0617891, 0.0819448, 0.120182, 0.176132, 0.274582, 0.44472, 0.731648, 1.21107", \
            "0.0357403, 0.0619151, 0.0820616, 0.120228, 0.176119, 0.274513, 0.444671, 0.731631, 1.21104", \
            "0.0361793, 0.0622317, 0.0823221, 0.120419, 0.176299, 0.274575, 0.44458, 0.731577, 1.21099", \
            "0.0371709, 0.0628913, 0.0827854, 0.120667, 0.176409, 0.274592, 0.444639, 0.731544, 1.21089" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        when : "CLK";
        sdf_cond : "CLK == 1'b1";
        cell_rise (delay_sg13g2_dfrbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.192085, 0.218013, 0.237912, 0.271928, 0.316013, 0.387652, 0.507056, 0.705555, 1.03595", \
            "0.225767, 0.251697, 0.271605, 0.305633, 0.349774, 0.421414, 0.540857, 0.739221, 1.06983", \
            "0.25935, 0.285281, 0.305182, 0.339213, 0.383355, 0.454994, 0.574502, 0.772827, 1.10338", \
            "0.320143, 0.346074, 0.365968, 0.399973, 0.444123, 0.515784, 0.635059, 0.833765, 1.16423", \
            "0.411259, 0.437377, 0.457306, 0.491321, 0.535439, 0.60712, 0.726654, 0.925152, 1.25567", \
            "0.536276, 0.562832, 0.582878, 0.616952, 0.661102, 0.73275, 0.85224, 1.05082, 1.38145", \
            "0.702529, 0.72984, 0.750088, 0.784259, 0.828423, 0.900116, 1.01956, 1.21836, 1.54921" \
          );
        }
        rise_transition (delay_sg13g2_dfrbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0247586, 0.0477273, 0.0680638, 0.108805, 0.168047, 0.26935, 0.441346, 0.728955, 1.20849", \
            "0.0247691, 0.0477252, 0.0680651, 0.108815, 0.168018, 0.26929, 0.441351, 0.729002, 1.20852", \
            "0.0247772, 0.0477267, 0.0680726, 0.10883, 0.167981, 0.269295, 0.441372, 0.729002, 1.20852", \
            "0.0249033, 0.0478297, 0.0681319, 0.108857, 0.168012, 0.269298, 0.44134, 0.728991, 1.20852", \
            "0.0255259, 0.0482776, 0.068447, 0.10897, 0.168061, 0.269289, 0.441383, 0.72898, 1.20847", \
            "0.0267837, 0.0491474, 0.0690709, 0.109336, 0.168245, 0.269339, 0.44124, 0.728875, 1.20844", \
            "0.0288075, 0.0505598, 0.0700896, 0.109874, 0.168471, 0.269443, 0.441307, 0.728843, 1.20836" \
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
