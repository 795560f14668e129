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
  lu_table_template (delay_sg13g2_inv_1_13x10) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
    index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (sg13g2_inv_1) {
    area : 5.4432;
    cell_leakage_power : 114.961;
    leakage_power () {
      value : 75.5548;
      when : "!A&Y";
    }
    leakage_power () {
      value : 154.367;
      when : "A&!Y";
    }
    pin (Y) {
      direction : output;
      function : "!(A)";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_sg13g2_inv_1_13x10) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0146441, 0.0199748, 0.0250696, 0.0350934, 0.0548611, 0.0822061, 0.127308, 0.20278, 0.328551, 0.538088", \
            "0.0221563, 0.0320628, 0.0394304, 0.0505862, 0.0703275, 0.0977241, 0.142888, 0.218367, 0.344097, 0.553633", \
            "0.0266285, 0.0395632, 0.0492828, 0.0642768, 0.086261, 0.113627, 0.158809, 0.234344, 0.360082, 0.569635", \
            "0.0297611, 0.0450196, 0.056619, 0.0746725, 0.101157, 0.129437, 0.17458, 0.250088, 0.375874, 0.585448", \
            "0.0322982, 0.0494927, 0.0626453, 0.0832861, 0.113729, 0.145272, 0.190428, 0.265938, 0.391703, 0.601249", \
            "0.0361475, 0.0565799, 0.0722827, 0.0972047, 0.134446, 0.173191, 0.222281, 0.297769, 0.423477, 0.633019", \
            "0.0391442, 0.0621457, 0.0799756, 0.108405, 0.151298, 0.196258, 0.252966, 0.329642, 0.45533, 0.664813", \
            "0.0433735, 0.0706615, 0.09194, 0.126092, 0.178214, 0.233601, 0.303906, 0.393238, 0.519263, 0.728627", \
            "0.0462164, 0.0770153, 0.101131, 0.139966, 0.199612, 0.263559, 0.345421, 0.44971, 0.58324, 0.792565", \
            "0.0495932, 0.0860886, 0.114808, 0.161261, 0.233087, 0.310854, 0.411681, 0.541441, 0.705174, 0.92042", \
            "0.0511616, 0.0922492, 0.124729, 0.177411, 0.259183, 0.348189, 0.464442, 0.615439, 0.807043, 1.04811", \
            "0.0513614, 0.0996985, 0.138226, 0.201037, 0.299029, 0.406215, 0.547293, 0.73282, 0.971135, 1.27228", \
            "0.0493508, 0.10334, 0.146816, 0.217834, 0.328948, 0.450959, 0.612333, 0.82576, 1.10251, 1.45496" \
          );
        }
        rise_transition (delay_sg13g2_inv_1_13x10) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00862928, 0.0143684, 0.0211686, 0.0355199, 0.0642163, 0.104176, 0.170308, 0.28095, 0.465357, 0.772742", \
            "0.0172907, 0.0238811, 0.0286443, 0.0393235, 0.0648256, 0.104179, 0.170295, 0.28098, 0.465448, 0.772761", \
            "0.0231614, 0.0318736, 0.0383767, 0.0484893, 0.0701586, 0.105605, 0.17028, 0.280949, 0.465383, 0.772745", \
            "0.0282569, 0.0386261, 0.0464113, 0.0585057, 0.0783172, 0.110505, 0.171195, 0.280976, 0.465348, 0.772794", \
            "0.0327709, 0.0445553, 0.0534695, 0.0673047, 0.0880222, 0.117521, 0.174542, 0.280949, 0.465353, 0.772729", \
            "0.0410464, 0.0551102, 0.0659236, 0.082809, 0.107824, 0.135362, 0.186246, 0.28467, 0.465358, 0.772734", \
            "0.0483524, 0.0645025, 0.0768687, 0.0963316, 0.12524, 0.155658, 0.202063, 0.293706, 0.466143, 0.772716", \
            "0.061783, 0.0812724, 0.0962524, 0.119961, 0.155527, 0.192798, 0.240678, 0.321263, 0.478672, 0.772821", \
            "0.0741693, 0.0963909, 0.113535, 0.140772, 0.181875, 0.225188, 0.280369, 0.356688, 0.501611, 0.779207", \
            "0.0975219, 0.123718, 0.14443, 0.177472, 0.227672, 0.281097, 0.349238, 0.436962, 0.565289, 0.815106", \
            "0.119135, 0.148754, 0.172414, 0.210251, 0.267937, 0.329655, 0.409086, 0.510811, 0.642319, 0.870316", \
            "0.160012, 0.195411, 0.223365, 0.269073, 0.339084, 0.414467, 0.512196, 0.638392, 0.798959, 1.01264", \
            "0.199244, 0.238631, 0.270531, 0.322333, 0.402691, 0.489412, 0.602116, 0.748848, 0.935976, 1.17437" \
          );
        }
        cell_fall (delay_sg13g2_inv_1_13x10) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0141565, 0.0188362, 0.0231338, 0.0315412, 0.0480914, 0.0709597, 0.108707, 0.17187, 0.27712, 0.452508", \
            "0.0225137, 0.0313845, 0.0379175, 0.0479135, 0.064481, 0.0874197, 0.125221, 0.188396, 0.293615, 0.468965", \
            "0.0278813, 0.0396301, 0.0483707, 0.0617829, 0.0812946, 0.104216, 0.14203, 0.20525, 0.31049, 0.485854", \
            "0.0319212, 0.0459191, 0.056429, 0.0726539, 0.0963021, 0.1209, 0.158684, 0.221882, 0.327152, 0.502564", \
            "0.0353287, 0.0512272, 0.0632329, 0.0818805, 0.109163, 0.137275, 0.175412, 0.238598, 0.343876, 0.519256", \
            "0.0409296, 0.0600007, 0.0745142, 0.0972476, 0.130828, 0.165501, 0.20902, 0.272183, 0.377392, 0.55276", \
            "0.0455989, 0.0672829, 0.0838797, 0.110011, 0.148914, 0.189314, 0.239958, 0.30583, 0.410997, 0.586342", \
            "0.05317, 0.079167, 0.099206, 0.130968, 0.178715, 0.228815, 0.291937, 0.371682, 0.478474, 0.653662", \
            "0.0593362, 0.0888695, 0.111746, 0.148173, 0.203245, 0.261471, 0.335278, 0.428628, 0.546029, 0.721107", \
            "0.0693432, 0.104591, 0.132085, 0.176134, 0.243238, 0.314811, 0.406447, 0.523291, 0.669753, 0.856115", \
            "0.077536, 0.117368, 0.14863, 0.198928, 0.275943, 0.358543, 0.464972, 0.601643, 0.773611, 0.988875", \
            "0.0909541, 0.138037, 0.175364, 0.23579, 0.328987, 0.429651, 0.560318, 0.729763, 0.945089, 1.21509", \
            "0.102141, 0.154893, 0.197062, 0.265714, 0.372143, 0.487647, 0.638277, 0.834762, 1.08627, 1.40355" \
          );
        }
        fall_transition (delay_sg13g2_inv_1_13x10) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00702501, 0.0114715, 0.0167553, 0.028146, 0.0509372, 0.0826704, 0.135204, 0.22312, 0.369553, 0.613627", \
            "0.0148693, 0.0202448, 0.0242559, 0.0321861, 0.0518229, 0.0826673, 0.135176, 0.223045, 0.369533, 0.613588", \
            "0.0205707, 0.0277439, 0.0330331, 0.0413275, 0.0574368, 0.0846627, 0.13519, 0.223084, 0.369481, 0.613658", \
            "0.0255565, 0.0342078, 0.0405805, 0.0504134, 0.0657163, 0.089944, 0.13674, 0.223045, 0.369514, 0.613589", \
            "0.0300487, 0.0399764, 0.0473104, 0.0585991, 0.0754061, 0.0971804, 0.14059, 0.223421, 0.369602, 0.613603", \
            "0.038282, 0.0504013, 0.0593776, 0.0732238, 0.0935543, 0.115229, 0.153, 0.228397, 0.369499, 0.613595", \
            "0.045671, 0.0597291, 0.0701278, 0.0862017, 0.109783, 0.134486, 0.169251, 0.238307, 0.371713, 0.613648", \
            "0.0592621, 0.0765724, 0.0894121, 0.109233, 0.138464, 0.168841, 0.207667, 0.267038, 0.386662, 0.614634", \
            "0.0718187, 0.0918484, 0.106754, 0.129811, 0.163836, 0.199233, 0.244056, 0.303127, 0.41109, 0.624055", \
            "0.0950235, 0.119558, 0.137962, 0.16652, 0.208651, 0.252683, 0.308386, 0.379679, 0.476406, 0.66383", \
            "0.116834, 0.144965, 0.166311, 0.19956, 0.248648, 0.299932, 0.365049, 0.447821, 0.55378, 0.721407", \
            "0.158286, 0.191973, 0.218118, 0.259156, 0.320063, 0.383728, 0.464612, 0.56795, 0.698564, 0.866358", \
            "0.198607, 0.23601, 0.26595, 0.313438, 0.38439, 0.458627, 0.552982, 0.673822, 0.8264, 1.01982" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.00395451;
      rise_capacitance : 0.00395376;
      rise_capacitance_range (0.00395376, 0.00395376);
      fall_capacitance : 0.00395451;
      fall_capacitance_range (0.00395451, 0.00395451);
      max_transition : 2.5074;
    }
  }
}
