/* Written by usher-tables (usher write) from its own ngspice tables. */
library (usher_fast) {
  comment : "usher-tables fast: tables from ngspice runs on the kit netlists; header facts from sg13g2_stdcell_fast_1p32V_m40C";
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
  nom_temperature : -40;
  nom_voltage : 1.32;
  operating_conditions (sg13g2_stdcell_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : sg13g2_stdcell_fast_1p32V_m40C;
  lu_table_template (delay_sg13g2_dfrbp_1_7x9) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (sg13g2_dfrbp_1) {
    area : 52.6176;
    cell_leakage_power : 1112.68;
    leakage_power () {
      value : 969.182;
      when : "!CLK&!D&!RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 1070.08;
      when : "!CLK&!D&RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 1169.53;
      when : "!CLK&!D&RESET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 949.136;
      when : "!CLK&D&!RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 1168.35;
      when : "!CLK&D&RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 1204.32;
      when : "!CLK&D&RESET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 1025.03;
      when : "CLK&!D&!RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 1127.41;
      when : "CLK&!D&RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 1203.55;
      when : "CLK&!D&RESET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 1004.98;
      when : "CLK&D&!RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 1212.15;
      when : "CLK&D&RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 1248.43;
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
            "0.118498, 0.127258, 0.136712, 0.15615, 0.183379, 0.228427, 0.304019, 0.429541, 0.640617", \
            "0.146986, 0.15575, 0.165208, 0.184646, 0.211892, 0.257027, 0.332847, 0.459735, 0.667786", \
            "0.16659, 0.175352, 0.184798, 0.204231, 0.231512, 0.276583, 0.352165, 0.477769, 0.688302", \
            "0.195086, 0.203858, 0.213297, 0.232722, 0.259965, 0.30504, 0.380973, 0.506482, 0.716044", \
            "0.236065, 0.244786, 0.254196, 0.273569, 0.300786, 0.345963, 0.42122, 0.547132, 0.757875", \
            "0.293715, 0.302191, 0.311482, 0.330757, 0.357926, 0.402945, 0.478698, 0.604106, 0.814492", \
            "0.373124, 0.381076, 0.390116, 0.409155, 0.436187, 0.481135, 0.556721, 0.68187, 0.89275" \
          );
        }
        rise_transition (delay_sg13g2_dfrbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0129642, 0.0243565, 0.0377176, 0.0658578, 0.105583, 0.171513, 0.282029, 0.466469, 0.77373", \
            "0.012975, 0.0243773, 0.037723, 0.0658419, 0.105586, 0.171507, 0.282028, 0.466427, 0.773738", \
            "0.0129999, 0.0243697, 0.0377298, 0.0658388, 0.105578, 0.17151, 0.282028, 0.466427, 0.773771", \
            "0.0130072, 0.0243927, 0.0377256, 0.065845, 0.105587, 0.171508, 0.282024, 0.466481, 0.773768", \
            "0.0131141, 0.0244425, 0.0377641, 0.0658759, 0.105605, 0.171518, 0.282084, 0.466486, 0.773806", \
            "0.013565, 0.0246745, 0.0378757, 0.065912, 0.105613, 0.171521, 0.282038, 0.466392, 0.77373", \
            "0.0148208, 0.0253747, 0.0382509, 0.0660637, 0.10573, 0.171604, 0.282057, 0.466433, 0.773806" \
          );
        }
        cell_fall (delay_sg13g2_dfrbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.10855, 0.117457, 0.125968, 0.142598, 0.165528, 0.203396, 0.266544, 0.372688, 0.549652", \
            "0.13697, 0.145875, 0.154387, 0.171019, 0.19396, 0.231906, 0.29508, 0.40147, 0.576147", \
            "0.155699, 0.164596, 0.173111, 0.18974, 0.212675, 0.250471, 0.313867, 0.418995, 0.59543", \
            "0.182247, 0.191146, 0.199658, 0.216292, 0.239247, 0.277064, 0.340233, 0.445966, 0.622246", \
            "0.218431, 0.227331, 0.23584, 0.252464, 0.275407, 0.313227, 0.376916, 0.481929, 0.658584", \
            "0.266159, 0.275057, 0.283568, 0.30019, 0.323137, 0.360948, 0.424428, 0.52998, 0.705188", \
            "0.329199, 0.338091, 0.346594, 0.363205, 0.386122, 0.423899, 0.487167, 0.592665, 0.768256" \
          );
        }
        fall_transition (delay_sg13g2_dfrbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0105373, 0.020515, 0.0311798, 0.0533136, 0.0846696, 0.136943, 0.224678, 0.371186, 0.615155", \
            "0.0105337, 0.0205153, 0.0311505, 0.0533071, 0.0846606, 0.136932, 0.224689, 0.37111, 0.615155", \
            "0.0105446, 0.0205129, 0.0311494, 0.0532939, 0.0846796, 0.136933, 0.224721, 0.371112, 0.615186", \
            "0.0105363, 0.0205126, 0.0311525, 0.0532802, 0.0846799, 0.136925, 0.224669, 0.371198, 0.615203", \
            "0.0105469, 0.0205013, 0.0311614, 0.0532881, 0.0846696, 0.13694, 0.224729, 0.371128, 0.615151", \
            "0.0105107, 0.0204942, 0.0311413, 0.0532902, 0.0846627, 0.136922, 0.224694, 0.371207, 0.615142", \
            "0.0105191, 0.0204932, 0.0311423, 0.0532837, 0.0846688, 0.136973, 0.224765, 0.371104, 0.615159" \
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
            "0.158995, 0.166705, 0.174921, 0.191339, 0.214183, 0.251974, 0.315485, 0.420253, 0.597269", \
            "0.187583, 0.195296, 0.203517, 0.219944, 0.242833, 0.280649, 0.343845, 0.449857, 0.624425", \
            "0.207422, 0.215132, 0.223352, 0.239784, 0.262647, 0.300461, 0.363724, 0.46867, 0.64501", \
            "0.236109, 0.24382, 0.252034, 0.268468, 0.291291, 0.329125, 0.392271, 0.497545, 0.67359", \
            "0.277043, 0.284743, 0.292958, 0.309374, 0.332216, 0.369933, 0.43328, 0.538398, 0.71414", \
            "0.335503, 0.343196, 0.351402, 0.367807, 0.39065, 0.428402, 0.491503, 0.596981, 0.772201", \
            "0.42052, 0.428161, 0.436343, 0.452729, 0.47557, 0.513283, 0.576643, 0.682054, 0.857773" \
          );
        }
        fall_transition (delay_sg13g2_dfrbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.012454, 0.0216265, 0.0319039, 0.0537533, 0.0849793, 0.137136, 0.224775, 0.371148, 0.615223", \
            "0.0124419, 0.0216304, 0.0318987, 0.0537365, 0.0849767, 0.137143, 0.224796, 0.371232, 0.615201", \
            "0.0124468, 0.0216215, 0.0319214, 0.053744, 0.0849943, 0.137124, 0.224793, 0.371122, 0.615194", \
            "0.0124606, 0.0216303, 0.0319161, 0.0537325, 0.08501, 0.137138, 0.224788, 0.371133, 0.615238", \
            "0.0124887, 0.0216425, 0.0319068, 0.0537648, 0.0849946, 0.13719, 0.224852, 0.37114, 0.615224", \
            "0.0125165, 0.0216664, 0.0319274, 0.0537652, 0.0850031, 0.137165, 0.224793, 0.371149, 0.615155", \
            "0.0126156, 0.0217289, 0.0319705, 0.0538043, 0.0849975, 0.137161, 0.224829, 0.371129, 0.615244" \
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
            "0.151127, 0.159999, 0.1685, 0.1851, 0.208023, 0.245786, 0.309231, 0.415172, 0.590361", \
            "0.182542, 0.191418, 0.19992, 0.216529, 0.239487, 0.277284, 0.34036, 0.446417, 0.622301", \
            "0.211268, 0.220146, 0.228643, 0.245256, 0.268211, 0.305993, 0.369272, 0.474758, 0.650132", \
            "0.255489, 0.264349, 0.272853, 0.289469, 0.31239, 0.35027, 0.41324, 0.519001, 0.694698", \
            "0.317015, 0.325849, 0.334339, 0.350947, 0.373883, 0.411716, 0.47525, 0.580452, 0.756006", \
            "0.400401, 0.409182, 0.417651, 0.434247, 0.457182, 0.49501, 0.558308, 0.663526, 0.839259", \
            "0.514116, 0.522818, 0.531264, 0.547844, 0.570762, 0.608517, 0.671906, 0.777232, 0.95266" \
          );
        }
        fall_transition (delay_sg13g2_dfrbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0103762, 0.0204027, 0.0310717, 0.0531928, 0.0846243, 0.136898, 0.22476, 0.371136, 0.615194", \
            "0.0103784, 0.0204044, 0.0310674, 0.0531987, 0.0846089, 0.136912, 0.224674, 0.371203, 0.615203", \
            "0.0103945, 0.0204201, 0.0310665, 0.0532242, 0.0846134, 0.13694, 0.224681, 0.371117, 0.615219", \
            "0.0104178, 0.0204235, 0.0310933, 0.0532021, 0.0846403, 0.136922, 0.224702, 0.371104, 0.615148", \
            "0.0104951, 0.0204845, 0.0311134, 0.0532353, 0.084612, 0.136946, 0.224713, 0.37112, 0.615179", \
            "0.0106189, 0.0205703, 0.0311714, 0.0532738, 0.0846542, 0.13694, 0.224682, 0.371108, 0.615189", \
            "0.0107856, 0.0206497, 0.0312514, 0.0533079, 0.0846679, 0.136907, 0.224691, 0.371093, 0.615148" \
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
            "0.083931, 0.10205, 0.115871, 0.138831, 0.167437, 0.213132, 0.289051, 0.414801, 0.625324", \
            "0.112353, 0.130472, 0.14429, 0.167238, 0.195854, 0.241622, 0.317375, 0.444058, 0.653243", \
            "0.131079, 0.149195, 0.163005, 0.185947, 0.214561, 0.260213, 0.336266, 0.46191, 0.672221", \
            "0.157631, 0.175741, 0.189555, 0.212493, 0.241093, 0.286768, 0.362644, 0.488348, 0.698699", \
            "0.193871, 0.21191, 0.225701, 0.248636, 0.27724, 0.322836, 0.398598, 0.52447, 0.734747", \
            "0.241708, 0.259599, 0.273321, 0.296203, 0.324795, 0.370416, 0.446139, 0.571898, 0.781897", \
            "0.304725, 0.322602, 0.336248, 0.359003, 0.387496, 0.43308, 0.508836, 0.634869, 0.844483" \
          );
        }
        rise_transition (delay_sg13g2_dfrbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0171433, 0.0332912, 0.0468823, 0.0726589, 0.109704, 0.173613, 0.28332, 0.467493, 0.774861", \
            "0.0171308, 0.0332819, 0.0468821, 0.0726727, 0.109709, 0.173617, 0.283375, 0.467476, 0.774821", \
            "0.0171289, 0.033273, 0.0468732, 0.0726726, 0.109688, 0.17361, 0.2833, 0.467557, 0.774842", \
            "0.0171023, 0.0332793, 0.0468995, 0.0726915, 0.109693, 0.173619, 0.283317, 0.467481, 0.774871", \
            "0.0170095, 0.0332258, 0.0468818, 0.0726852, 0.109754, 0.173623, 0.283338, 0.467472, 0.774814", \
            "0.0169242, 0.0330823, 0.0467438, 0.0726168, 0.109699, 0.173597, 0.283358, 0.467476, 0.774823", \
            "0.0171283, 0.0330947, 0.0466106, 0.0724052, 0.109499, 0.173531, 0.283212, 0.467415, 0.774787" \
          );
        }
        cell_fall (delay_sg13g2_dfrbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0910975, 0.112084, 0.127256, 0.150339, 0.176777, 0.216462, 0.280466, 0.385965, 0.562142", \
            "0.119585, 0.140546, 0.15572, 0.178824, 0.205285, 0.24503, 0.308996, 0.41518, 0.590023", \
            "0.139164, 0.160112, 0.175288, 0.198404, 0.224873, 0.264614, 0.328661, 0.434248, 0.610105", \
            "0.167668, 0.188549, 0.203714, 0.226851, 0.253338, 0.293108, 0.357119, 0.462665, 0.638527", \
            "0.208401, 0.229407, 0.244611, 0.267791, 0.2943, 0.334102, 0.39816, 0.50365, 0.679478", \
            "0.264856, 0.286818, 0.302365, 0.325789, 0.352411, 0.392258, 0.456317, 0.562007, 0.73754", \
            "0.341321, 0.365861, 0.382547, 0.40681, 0.433822, 0.473892, 0.538056, 0.643679, 0.81941" \
          );
        }
        fall_transition (delay_sg13g2_dfrbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.020648, 0.03678, 0.0484805, 0.0683551, 0.0958698, 0.144061, 0.228801, 0.37362, 0.617238", \
            "0.0206687, 0.0368283, 0.0485383, 0.0683864, 0.0959077, 0.144091, 0.228841, 0.373641, 0.617265", \
            "0.020775, 0.0369359, 0.0486249, 0.0684379, 0.0959434, 0.144102, 0.228847, 0.373644, 0.617277", \
            "0.0209543, 0.0370709, 0.0487435, 0.0685447, 0.0959757, 0.144137, 0.228879, 0.373668, 0.617246", \
            "0.0218186, 0.0376759, 0.0492045, 0.0687995, 0.0961247, 0.144205, 0.228831, 0.373672, 0.617259", \
            "0.024527, 0.0398336, 0.0508718, 0.0698827, 0.0967338, 0.144537, 0.229082, 0.373778, 0.617375", \
            "0.029888, 0.045173, 0.0553736, 0.0729572, 0.0986816, 0.145661, 0.22969, 0.374092, 0.617483" \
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
            "0.129203, 0.151842, 0.168281, 0.193786, 0.223963, 0.270559, 0.347076, 0.472609, 0.683283", \
            "0.157789, 0.180431, 0.196873, 0.222377, 0.252602, 0.299222, 0.375391, 0.501509, 0.710651", \
            "0.177626, 0.200262, 0.2167, 0.242208, 0.272415, 0.318983, 0.395237, 0.521328, 0.73177", \
            "0.206297, 0.228943, 0.245371, 0.270859, 0.301046, 0.347617, 0.423759, 0.549738, 0.75944", \
            "0.247172, 0.269849, 0.286289, 0.311786, 0.341978, 0.388519, 0.464628, 0.590677, 0.80079", \
            "0.305551, 0.328266, 0.344702, 0.370191, 0.40038, 0.446944, 0.523045, 0.6491, 0.859072", \
            "0.390286, 0.413185, 0.429682, 0.455237, 0.485477, 0.532063, 0.60815, 0.734261, 0.944166" \
          );
        }
        rise_transition (delay_sg13g2_dfrbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0241439, 0.0420902, 0.0555609, 0.0801403, 0.115481, 0.177696, 0.286, 0.469419, 0.776566", \
            "0.0241371, 0.0420947, 0.0555522, 0.0801488, 0.115492, 0.177718, 0.285954, 0.469502, 0.776603", \
            "0.0241553, 0.0421042, 0.0555771, 0.0801615, 0.115494, 0.177702, 0.286029, 0.469417, 0.776566", \
            "0.0242135, 0.042157, 0.0555994, 0.0801691, 0.11551, 0.177687, 0.285967, 0.469457, 0.776639", \
            "0.0243751, 0.0422889, 0.0557279, 0.0802828, 0.115533, 0.177691, 0.285961, 0.469366, 0.77656", \
            "0.0247025, 0.0425189, 0.0559059, 0.0804042, 0.115618, 0.177744, 0.285953, 0.469349, 0.77646", \
            "0.025508, 0.0431435, 0.0564278, 0.080799, 0.11596, 0.17793, 0.286077, 0.469452, 0.776546" \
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
            "0.126875, 0.144459, 0.157823, 0.180209, 0.208598, 0.254151, 0.329967, 0.456027, 0.665586", \
            "0.158288, 0.175872, 0.189237, 0.211623, 0.240031, 0.285628, 0.361355, 0.487348, 0.697334", \
            "0.187008, 0.204588, 0.217942, 0.240326, 0.268731, 0.31432, 0.39009, 0.516095, 0.725774", \
            "0.231131, 0.248768, 0.262128, 0.284502, 0.312893, 0.35853, 0.434288, 0.560205, 0.770278", \
            "0.292419, 0.310235, 0.32365, 0.346059, 0.37445, 0.420032, 0.495887, 0.622009, 0.831603", \
            "0.375422, 0.393543, 0.407045, 0.42949, 0.457886, 0.503494, 0.579286, 0.70537, 0.915415", \
            "0.488615, 0.50716, 0.520793, 0.543313, 0.571739, 0.617327, 0.693108, 0.819198, 1.02892" \
          );
        }
        rise_transition (delay_sg13g2_dfrbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0171835, 0.0324741, 0.045652, 0.0714909, 0.108886, 0.173302, 0.283209, 0.467465, 0.77481", \
            "0.0171945, 0.0324865, 0.0456515, 0.0714945, 0.10889, 0.173272, 0.283195, 0.467465, 0.774869", \
            "0.0172364, 0.0325309, 0.045684, 0.0715111, 0.108895, 0.173328, 0.283276, 0.467487, 0.774793", \
            "0.0175357, 0.0327614, 0.04585, 0.0716152, 0.108944, 0.173308, 0.283223, 0.467475, 0.774796", \
            "0.018148, 0.033227, 0.0461985, 0.0717975, 0.109022, 0.173302, 0.28318, 0.46749, 0.774801", \
            "0.0190972, 0.0339589, 0.0467717, 0.0721397, 0.109193, 0.173358, 0.283178, 0.467466, 0.774693", \
            "0.0203655, 0.034967, 0.0475153, 0.0726135, 0.109502, 0.173513, 0.283326, 0.467456, 0.774744" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00395564;
      rise_capacitance : 0.00395564;
      rise_capacitance_range (0.00395404, 0.00395564);
      fall_capacitance : 0.00395498;
      fall_capacitance_range (0.00395455, 0.00395498);
      max_transition : 2.5074;
    }
    pin (D) {
      direction : input;
      capacitance : 0.00182052;
      rise_capacitance : 0.00182052;
      rise_capacitance_range (0.000947424, 0.00182052);
      fall_capacitance : 0.00181973;
      fall_capacitance_range (0.00107937, 0.00181973);
      max_transition : 2.5074;
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.00463236;
      rise_capacitance : 0.00463236;
      rise_capacitance_range (0.00405708, 0.00463236);
      fall_capacitance : 0.00461289;
      fall_capacitance_range (0.00404345, 0.00461289);
      max_transition : 2.5074;
    }
    ff (IQ, IQN) {
      clear : "!RESET_B";
      clocked_on : "CLK";
      next_state : "D";
    }
  }
}
