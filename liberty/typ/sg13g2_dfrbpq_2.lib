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
  lu_table_template (delay_sg13g2_dfrbpq_2_7x8) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.006841, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
  }
  cell (sg13g2_dfrbpq_2) {
    area : 50.8032;
    cell_leakage_power : 534.018;
    leakage_power () {
      value : 488.038;
      when : "!CLK&!D&!RESET_B&!Q";
    }
    leakage_power () {
      value : 515.632;
      when : "!CLK&!D&RESET_B&!Q";
    }
    leakage_power () {
      value : 562.159;
      when : "!CLK&!D&RESET_B&Q";
    }
    leakage_power () {
      value : 487.063;
      when : "!CLK&D&!RESET_B&!Q";
    }
    leakage_power () {
      value : 626.648;
      when : "!CLK&D&RESET_B&!Q";
    }
    leakage_power () {
      value : 537.68;
      when : "!CLK&D&RESET_B&Q";
    }
    leakage_power () {
      value : 487.273;
      when : "CLK&!D&!RESET_B&!Q";
    }
    leakage_power () {
      value : 519.976;
      when : "CLK&!D&RESET_B&!Q";
    }
    leakage_power () {
      value : 545.826;
      when : "CLK&!D&RESET_B&Q";
    }
    leakage_power () {
      value : 486.299;
      when : "CLK&D&!RESET_B&!Q";
    }
    leakage_power () {
      value : 595.279;
      when : "CLK&D&RESET_B&!Q";
    }
    leakage_power () {
      value : 556.338;
      when : "CLK&D&RESET_B&Q";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.6;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_sg13g2_dfrbpq_2_7x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.006841, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.154656, 0.167039, 0.225051, 0.268271, 0.339481, 0.458344, 0.657874, 0.987863", \
            "0.187562, 0.199951, 0.257998, 0.301166, 0.372338, 0.491052, 0.68909, 1.0199", \
            "0.214257, 0.226647, 0.284696, 0.327916, 0.399261, 0.518539, 0.717463, 1.04638", \
            "0.254211, 0.266608, 0.32464, 0.367858, 0.439117, 0.558327, 0.756399, 1.08739", \
            "0.311237, 0.323661, 0.381671, 0.42491, 0.496217, 0.615269, 0.813091, 1.14377", \
            "0.389632, 0.402178, 0.460202, 0.503419, 0.574637, 0.693854, 0.892573, 1.22245", \
            "0.494374, 0.507268, 0.56539, 0.608585, 0.679762, 0.798841, 0.996778, 1.32726" \
          );
        }
        rise_transition (delay_sg13g2_dfrbpq_2_7x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.006841, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0172277, 0.0268546, 0.10229, 0.164227, 0.267173, 0.439651, 0.727419, 1.20688", \
            "0.0172459, 0.0268693, 0.102294, 0.164233, 0.267113, 0.439654, 0.727352, 1.20687", \
            "0.0172534, 0.0268765, 0.102296, 0.164258, 0.26712, 0.439669, 0.727414, 1.20689", \
            "0.0172922, 0.0269142, 0.102304, 0.164229, 0.267108, 0.439665, 0.727354, 1.20689", \
            "0.0174171, 0.0269952, 0.10231, 0.164216, 0.267134, 0.439647, 0.727352, 1.2069", \
            "0.0178677, 0.0273409, 0.102356, 0.164255, 0.267163, 0.439721, 0.727335, 1.20687", \
            "0.0189763, 0.028284, 0.102519, 0.164294, 0.267187, 0.439682, 0.727352, 1.20687" \
          );
        }
        cell_fall (delay_sg13g2_dfrbpq_2_7x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.006841, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.150254, 0.161663, 0.210813, 0.245537, 0.302414, 0.397575, 0.556548, 0.819591", \
            "0.183676, 0.195085, 0.244268, 0.278956, 0.335834, 0.430794, 0.588318, 0.851912", \
            "0.209968, 0.221379, 0.270561, 0.305315, 0.362356, 0.457699, 0.615891, 0.877845", \
            "0.248142, 0.259551, 0.308721, 0.343422, 0.400366, 0.49578, 0.653871, 0.917232", \
            "0.300487, 0.311895, 0.361059, 0.395762, 0.452749, 0.547731, 0.705728, 0.968734", \
            "0.369184, 0.380584, 0.42973, 0.464445, 0.521385, 0.616578, 0.774339, 1.0376", \
            "0.457964, 0.469339, 0.518446, 0.553152, 0.610101, 0.70471, 0.863478, 1.12591" \
          );
        }
        fall_transition (delay_sg13g2_dfrbpq_2_7x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.006841, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0153155, 0.0236747, 0.0797393, 0.125246, 0.201423, 0.329612, 0.543147, 0.899278", \
            "0.0153127, 0.0236813, 0.0797499, 0.125256, 0.201485, 0.329581, 0.543188, 0.899323", \
            "0.0153176, 0.023679, 0.0797482, 0.125259, 0.201517, 0.329522, 0.543152, 0.899339", \
            "0.0153183, 0.0236781, 0.0797547, 0.125241, 0.201438, 0.329529, 0.543241, 0.899274", \
            "0.0153205, 0.0236781, 0.0797708, 0.125266, 0.201497, 0.329608, 0.543169, 0.89929", \
            "0.0153132, 0.0236572, 0.0797336, 0.125262, 0.201459, 0.329578, 0.543158, 0.899303", \
            "0.0152538, 0.0236259, 0.0797181, 0.125243, 0.201432, 0.329506, 0.54315, 0.899277" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        when : "!CLK";
        sdf_cond : "CLK == 1'b0";
        cell_fall (delay_sg13g2_dfrbpq_2_7x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.006841, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.207157, 0.218824, 0.268275, 0.302973, 0.359893, 0.455177, 0.612986, 0.876295", \
            "0.240025, 0.251694, 0.301182, 0.335931, 0.39281, 0.487868, 0.645465, 0.908708", \
            "0.268505, 0.280174, 0.329663, 0.364385, 0.42133, 0.516217, 0.674282, 0.937546", \
            "0.311167, 0.32284, 0.372319, 0.407083, 0.463982, 0.558998, 0.716853, 0.980126", \
            "0.371758, 0.383434, 0.432918, 0.467654, 0.524535, 0.619398, 0.777209, 1.04079", \
            "0.455772, 0.467461, 0.516955, 0.551687, 0.608577, 0.703387, 0.861849, 1.12445", \
            "0.571297, 0.58301, 0.632518, 0.667258, 0.724115, 0.818977, 0.977218, 1.23996" \
          );
        }
        fall_transition (delay_sg13g2_dfrbpq_2_7x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.006841, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0163619, 0.0245877, 0.0801245, 0.125464, 0.201605, 0.32953, 0.54318, 0.899335", \
            "0.016361, 0.0245815, 0.0801069, 0.125496, 0.201524, 0.329529, 0.543161, 0.89928", \
            "0.0163617, 0.0245796, 0.0801103, 0.125485, 0.201547, 0.329543, 0.543178, 0.899309", \
            "0.0163762, 0.0245853, 0.0800999, 0.125474, 0.201523, 0.329544, 0.543256, 0.899334", \
            "0.0163996, 0.0246162, 0.0801318, 0.125459, 0.201512, 0.329636, 0.543258, 0.899314", \
            "0.0164648, 0.0246645, 0.0801669, 0.125477, 0.201543, 0.329529, 0.543152, 0.89928", \
            "0.016593, 0.024762, 0.080178, 0.125489, 0.201559, 0.32955, 0.543185, 0.899321" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        when : "CLK";
        sdf_cond : "CLK == 1'b1";
        cell_fall (delay_sg13g2_dfrbpq_2_7x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.006841, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.21585, 0.227156, 0.276199, 0.310905, 0.36776, 0.463161, 0.621603, 0.884403", \
            "0.249539, 0.260845, 0.309924, 0.344668, 0.401645, 0.496928, 0.654452, 0.918023", \
            "0.283137, 0.294442, 0.343514, 0.378283, 0.435135, 0.530604, 0.688576, 0.951714", \
            "0.343976, 0.35528, 0.404365, 0.439118, 0.496046, 0.590861, 0.749699, 1.01251", \
            "0.434886, 0.446205, 0.495312, 0.530078, 0.58709, 0.682418, 0.840092, 1.10372", \
            "0.559315, 0.570662, 0.619806, 0.654563, 0.711515, 0.806549, 0.964769, 1.2278", \
            "0.724359, 0.73574, 0.784955, 0.819731, 0.876724, 0.971874, 1.1298, 1.39382" \
          );
        }
        fall_transition (delay_sg13g2_dfrbpq_2_7x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.006841, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0150214, 0.0234034, 0.0796311, 0.125202, 0.201398, 0.329496, 0.543149, 0.899284", \
            "0.0150222, 0.0234042, 0.079621, 0.125188, 0.201396, 0.329529, 0.543245, 0.899271", \
            "0.0150236, 0.0234115, 0.0796424, 0.125193, 0.20142, 0.329506, 0.543161, 0.899315", \
            "0.0150381, 0.0234166, 0.079644, 0.125197, 0.201475, 0.329499, 0.54316, 0.899295", \
            "0.0151057, 0.0234654, 0.079642, 0.125187, 0.201473, 0.329527, 0.543247, 0.899319", \
            "0.0152586, 0.0235787, 0.0796625, 0.125212, 0.201406, 0.329609, 0.543241, 0.899276", \
            "0.0154872, 0.0237776, 0.0797234, 0.125221, 0.201414, 0.3295, 0.543208, 0.899307" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00374779;
      rise_capacitance : 0.00374779;
      rise_capacitance_range (0.00374568, 0.00374779);
      fall_capacitance : 0.00374649;
      fall_capacitance_range (0.00374481, 0.00374649);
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
      capacitance : 0.00433128;
      rise_capacitance : 0.00433128;
      rise_capacitance_range (0.00378073, 0.00433128);
      fall_capacitance : 0.00431424;
      fall_capacitance_range (0.00376638, 0.00431424);
      max_transition : 2.5074;
    }
    ff (IQ, IQN) {
      clear : "!RESET_B";
      clocked_on : "CLK";
      next_state : "D";
    }
  }
}
