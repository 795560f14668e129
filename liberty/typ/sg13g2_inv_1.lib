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
  lu_table_template (delay_sg13g2_inv_1_13x10) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
    index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (sg13g2_inv_1) {
    area : 5.4432;
    cell_leakage_power : 60.0938;
    leakage_power () {
      value : 40.6588;
      when : "!A&Y";
    }
    leakage_power () {
      value : 79.5287;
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
            "0.0193955, 0.0277112, 0.0357585, 0.0515083, 0.0825863, 0.125618, 0.196702, 0.315667, 0.513814, 0.844098", \
            "0.0317324, 0.043577, 0.0521252, 0.0677983, 0.098995, 0.142165, 0.21331, 0.332258, 0.530434, 0.860719", \
            "0.039274, 0.0553936, 0.0670607, 0.0846913, 0.115849, 0.15905, 0.230274, 0.349314, 0.547529, 0.877832", \
            "0.0447602, 0.0643861, 0.0786464, 0.100234, 0.132626, 0.17581, 0.247075, 0.366132, 0.564405, 0.894764", \
            "0.0492205, 0.0718267, 0.0883783, 0.113441, 0.149478, 0.19265, 0.263899, 0.382985, 0.581303, 0.911653", \
            "0.0562338, 0.0838066, 0.104282, 0.135478, 0.180306, 0.226534, 0.297744, 0.416847, 0.615177, 0.945568", \
            "0.0617742, 0.0934051, 0.117147, 0.153614, 0.206197, 0.259723, 0.331695, 0.450802, 0.649103, 0.979482", \
            "0.0701944, 0.108445, 0.137537, 0.182818, 0.248832, 0.316117, 0.399614, 0.518855, 0.717117, 1.04747", \
            "0.0764678, 0.12014, 0.1536, 0.206134, 0.283553, 0.362887, 0.461228, 0.586991, 0.785246, 1.11556", \
            "0.0854537, 0.137876, 0.178404, 0.242691, 0.3389, 0.438745, 0.563066, 0.718297, 0.921542, 1.25174", \
            "0.0916056, 0.151134, 0.19742, 0.271273, 0.38284, 0.49992, 0.64662, 0.830129, 1.05766, 1.38807", \
            "0.0992039, 0.170139, 0.225728, 0.315059, 0.451459, 0.596666, 0.781086, 1.01346, 1.30129, 1.66067", \
            "0.103159, 0.183292, 0.246389, 0.348294, 0.504942, 0.672975, 0.888571, 1.16262, 1.50333, 1.92457" \
          );
        }
        rise_transition (delay_sg13g2_inv_1_13x10) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0109331, 0.0219168, 0.0331111, 0.0554917, 0.100279, 0.162612, 0.265769, 0.438435, 0.726136, 1.20565", \
            "0.0204408, 0.0277929, 0.036189, 0.056065, 0.100254, 0.162604, 0.265742, 0.438366, 0.726124, 1.20567", \
            "0.0280618, 0.0378684, 0.0450766, 0.0614575, 0.101157, 0.162648, 0.265808, 0.438367, 0.72614, 1.20562", \
            "0.0345847, 0.0464606, 0.0552255, 0.0697856, 0.105411, 0.163124, 0.265736, 0.438443, 0.726104, 1.20567", \
            "0.0403207, 0.054149, 0.0641806, 0.0797026, 0.111866, 0.165932, 0.26578, 0.438367, 0.726089, 1.20567", \
            "0.0505226, 0.0677874, 0.0802539, 0.0992495, 0.128924, 0.176659, 0.268781, 0.438424, 0.726135, 1.20563", \
            "0.0594825, 0.0797149, 0.0944215, 0.116579, 0.149136, 0.191746, 0.276899, 0.438849, 0.72611, 1.20566", \
            "0.0754736, 0.100597, 0.119132, 0.147126, 0.187276, 0.229518, 0.303229, 0.450082, 0.726173, 1.20562", \
            "0.0898875, 0.119012, 0.140731, 0.173843, 0.221154, 0.26978, 0.337532, 0.471645, 0.731497, 1.20562", \
            "0.115879, 0.151559, 0.178514, 0.220183, 0.280272, 0.341099, 0.417677, 0.533204, 0.764955, 1.20889", \
            "0.139681, 0.180717, 0.211969, 0.260663, 0.331768, 0.403828, 0.493307, 0.60923, 0.817897, 1.23147", \
            "0.184118, 0.233329, 0.27157, 0.3318, 0.421083, 0.512855, 0.625944, 0.767812, 0.957465, 1.31978", \
            "0.225678, 0.281274, 0.325238, 0.394952, 0.499154, 0.607588, 0.742069, 0.909019, 1.11919, 1.44402" \
          );
        }
        cell_fall (delay_sg13g2_inv_1_13x10) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0180497, 0.0247659, 0.0311842, 0.0437141, 0.068379, 0.102651, 0.159204, 0.253879, 0.41163, 0.674515", \
            "0.0305607, 0.0409886, 0.0483871, 0.0609465, 0.0858471, 0.120129, 0.176726, 0.271354, 0.429066, 0.691981", \
            "0.038705, 0.0528984, 0.063153, 0.0785787, 0.103494, 0.137872, 0.194551, 0.289243, 0.446991, 0.709886", \
            "0.0448943, 0.0623274, 0.0748996, 0.093832, 0.121125, 0.155495, 0.212144, 0.3069, 0.464697, 0.727597", \
            "0.0500648, 0.070284, 0.0849475, 0.107024, 0.138529, 0.173181, 0.229846, 0.324606, 0.482383, 0.745321", \
            "0.0585286, 0.0834994, 0.101786, 0.129439, 0.168857, 0.208776, 0.265377, 0.360106, 0.517919, 0.780863", \
            "0.0654801, 0.0943831, 0.115774, 0.148291, 0.194736, 0.241645, 0.301059, 0.395697, 0.553464, 0.816401", \
            "0.0766912, 0.112118, 0.138664, 0.179461, 0.238212, 0.297544, 0.37064, 0.467209, 0.624825, 0.887679", \
            "0.0857273, 0.126539, 0.157348, 0.205089, 0.274436, 0.34475, 0.431222, 0.538878, 0.696329, 0.959008", \
            "0.100156, 0.14971, 0.187504, 0.246674, 0.333814, 0.423027, 0.533081, 0.669426, 0.839528, 1.10183", \
            "0.111697, 0.168377, 0.211916, 0.280497, 0.382432, 0.487796, 0.618369, 0.780291, 0.979525, 1.24496", \
            "0.129993, 0.198149, 0.250982, 0.33493, 0.461147, 0.593346, 0.759065, 0.96557, 1.21913, 1.5311", \
            "0.144568, 0.221914, 0.282304, 0.378808, 0.525004, 0.679408, 0.87462, 1.11968, 1.42131, 1.7912" \
          );
        }
        fall_transition (delay_sg13g2_inv_1_13x10) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00819224, 0.0161724, 0.0244842, 0.041111, 0.0743598, 0.120671, 0.197267, 0.325497, 0.539289, 0.895399", \
            "0.0166847, 0.0223186, 0.0280776, 0.04212, 0.0743699, 0.120672, 0.197351, 0.325506, 0.539214, 0.895356", \
            "0.0237624, 0.0314984, 0.0371822, 0.0480669, 0.0760656, 0.120698, 0.197289, 0.325605, 0.539189, 0.895371", \
            "0.0299421, 0.0394014, 0.0462158, 0.056842, 0.0810812, 0.122141, 0.197309, 0.325503, 0.539245, 0.895332", \
            "0.0354685, 0.0465903, 0.0544828, 0.0665541, 0.08811, 0.125838, 0.197517, 0.325503, 0.539281, 0.895331", \
            "0.0454154, 0.0595133, 0.0694681, 0.0843027, 0.106094, 0.13792, 0.202675, 0.325493, 0.539177, 0.895399", \
            "0.0542671, 0.0710427, 0.0828609, 0.100363, 0.12553, 0.154265, 0.212505, 0.327806, 0.539179, 0.895333", \
            "0.0701795, 0.091481, 0.106652, 0.129048, 0.160531, 0.192909, 0.241447, 0.343089, 0.540552, 0.895373", \
            "0.084571, 0.109687, 0.127745, 0.154571, 0.192041, 0.229801, 0.278038, 0.367696, 0.550427, 0.895398", \
            "0.110638, 0.142135, 0.165074, 0.199496, 0.247828, 0.295721, 0.354948, 0.434041, 0.590901, 0.905454", \
            "0.134563, 0.171333, 0.198378, 0.239318, 0.297199, 0.354561, 0.424391, 0.512576, 0.64934, 0.936035", \
            "0.178951, 0.224209, 0.258083, 0.309931, 0.384234, 0.458423, 0.548136, 0.658525, 0.797737, 1.03669", \
            "0.22064, 0.272672, 0.312202, 0.373129, 0.461328, 0.550213, 0.657931, 0.789279, 0.951461, 1.17073" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.00374901;
      rise_capacitance : 0.00374841;
      rise_capacitance_range (0.00374841, 0.00374841);
      fall_capacitance : 0.00374901;
      fall_capacitance_range (0.00374901, 0.00374901);
      max_transition : 2.5074;
    }
  }
}
