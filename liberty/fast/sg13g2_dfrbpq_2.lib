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
  lu_table_template (delay_sg13g2_dfrbpq_2_7x8) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.006841, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
  }
  cell (sg13g2_dfrbpq_2) {
    area : 50.8032;
    cell_leakage_power : 1126.57;
    leakage_power () {
      value : 1042.29;
      when : "!CLK&!D&!RESET_B&!Q";
    }
    leakage_power () {
      value : 1143.18;
      when : "!CLK&!D&RESET_B&!Q";
    }
    leakage_power () {
      value : 1064.98;
      when : "!CLK&!D&RESET_B&Q";
    }
    leakage_power () {
      value : 1022.24;
      when : "!CLK&D&!RESET_B&!Q";
    }
    leakage_power () {
      value : 1241.46;
      when : "!CLK&D&RESET_B&!Q";
    }
    leakage_power () {
      value : 1099.77;
      when : "!CLK&D&RESET_B&Q";
    }
    leakage_power () {
      value : 1098.14;
      when : "CLK&!D&!RESET_B&!Q";
    }
    leakage_power () {
      value : 1200.52;
      when : "CLK&!D&RESET_B&!Q";
    }
    leakage_power () {
      value : 1099;
      when : "CLK&!D&RESET_B&Q";
    }
    leakage_power () {
      value : 1078.09;
      when : "CLK&D&!RESET_B&!Q";
    }
    leakage_power () {
      value : 1285.26;
      when : "CLK&D&RESET_B&!Q";
    }
    leakage_power () {
      value : 1143.88;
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
            "0.103768, 0.112036, 0.149496, 0.176975, 0.222142, 0.297809, 0.424227, 0.634038", \
            "0.132044, 0.140315, 0.177781, 0.205274, 0.250528, 0.326254, 0.45288, 0.661186", \
            "0.151539, 0.159815, 0.197284, 0.22477, 0.26999, 0.345574, 0.471146, 0.681452", \
            "0.179936, 0.188224, 0.225677, 0.253168, 0.298345, 0.374152, 0.500522, 0.710012", \
            "0.22009, 0.228431, 0.265888, 0.29337, 0.338592, 0.414183, 0.54055, 0.750102", \
            "0.275053, 0.283546, 0.321067, 0.348552, 0.39377, 0.469311, 0.594759, 0.805126", \
            "0.349292, 0.358112, 0.395818, 0.423264, 0.468454, 0.543993, 0.66954, 0.879741" \
          );
        }
        rise_transition (delay_sg13g2_dfrbpq_2_7x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.006841, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0117195, 0.0181337, 0.0660749, 0.10563, 0.171543, 0.282111, 0.466522, 0.773877", \
            "0.0117333, 0.0181433, 0.0660877, 0.105627, 0.171567, 0.282143, 0.466562, 0.773857", \
            "0.0117598, 0.0181687, 0.0660814, 0.105635, 0.171532, 0.282114, 0.466521, 0.773849", \
            "0.0118197, 0.0182206, 0.0660935, 0.105633, 0.171536, 0.282156, 0.466547, 0.773881", \
            "0.0120307, 0.0183935, 0.0661317, 0.105654, 0.171562, 0.282117, 0.466544, 0.773898", \
            "0.0125575, 0.0188514, 0.0662115, 0.105698, 0.17155, 0.282164, 0.466508, 0.773888", \
            "0.0136108, 0.0198377, 0.0664343, 0.105791, 0.171603, 0.282199, 0.46651, 0.773904" \
          );
        }
        cell_fall (delay_sg13g2_dfrbpq_2_7x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.006841, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.102604, 0.11028, 0.143274, 0.166459, 0.204443, 0.267958, 0.373971, 0.550203", \
            "0.130925, 0.138599, 0.1716, 0.194803, 0.23288, 0.296234, 0.402773, 0.57731", \
            "0.149486, 0.157159, 0.190148, 0.213338, 0.251362, 0.314858, 0.420015, 0.596634", \
            "0.175729, 0.183401, 0.216389, 0.239583, 0.277558, 0.340995, 0.447015, 0.622726", \
            "0.211397, 0.219065, 0.252041, 0.27523, 0.31317, 0.376727, 0.482415, 0.658633", \
            "0.258596, 0.266248, 0.299209, 0.322384, 0.360319, 0.423876, 0.529478, 0.705018", \
            "0.321045, 0.328688, 0.361632, 0.384806, 0.422765, 0.485997, 0.591652, 0.767238" \
          );
        }
        fall_transition (delay_sg13g2_dfrbpq_2_7x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.006841, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0104658, 0.0161694, 0.0544079, 0.0855234, 0.137675, 0.225508, 0.371879, 0.615937", \
            "0.0104642, 0.0161646, 0.054397, 0.085536, 0.137674, 0.225551, 0.371954, 0.615931", \
            "0.0104629, 0.0161656, 0.0544108, 0.0855407, 0.137675, 0.225501, 0.371835, 0.615993", \
            "0.0104599, 0.0161608, 0.0543954, 0.0855214, 0.137687, 0.225509, 0.371872, 0.615918", \
            "0.0104455, 0.0161523, 0.0544049, 0.0855267, 0.137693, 0.225434, 0.371939, 0.615962", \
            "0.0104091, 0.0161129, 0.0544018, 0.0855179, 0.137733, 0.225429, 0.371874, 0.615897", \
            "0.0104329, 0.0161138, 0.0543675, 0.0855224, 0.137713, 0.225521, 0.371898, 0.61589" \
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
            "0.138779, 0.146645, 0.179865, 0.203072, 0.241066, 0.304701, 0.410226, 0.586328", \
            "0.167102, 0.17497, 0.208206, 0.231419, 0.26944, 0.332655, 0.438435, 0.613622", \
            "0.186863, 0.194731, 0.227963, 0.251175, 0.289186, 0.352558, 0.458054, 0.633932", \
            "0.21558, 0.223448, 0.256677, 0.279895, 0.317875, 0.381223, 0.487117, 0.662492", \
            "0.256508, 0.264385, 0.297626, 0.320829, 0.358754, 0.422275, 0.528053, 0.703433", \
            "0.314546, 0.322431, 0.355668, 0.378881, 0.41683, 0.480098, 0.585298, 0.761218", \
            "0.397818, 0.405728, 0.438986, 0.462194, 0.500087, 0.563481, 0.668562, 0.844532" \
          );
        }
        fall_transition (delay_sg13g2_dfrbpq_2_7x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.006841, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.011241, 0.0168571, 0.0546967, 0.0857094, 0.137826, 0.225471, 0.371862, 0.615941", \
            "0.0112395, 0.0168559, 0.0546949, 0.0856948, 0.137815, 0.225467, 0.371964, 0.61593", \
            "0.0112437, 0.0168604, 0.0546912, 0.0857058, 0.137763, 0.225472, 0.371839, 0.615902", \
            "0.011255, 0.0168662, 0.0546999, 0.0857298, 0.137766, 0.225492, 0.371849, 0.616003", \
            "0.01129, 0.0168958, 0.0547004, 0.0857031, 0.13783, 0.225452, 0.371864, 0.615882", \
            "0.011347, 0.0169425, 0.0547083, 0.0857117, 0.13778, 0.225486, 0.371879, 0.615899", \
            "0.0114742, 0.0170519, 0.054745, 0.0857441, 0.137784, 0.225565, 0.371873, 0.615943" \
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
            "0.142926, 0.150525, 0.183416, 0.206595, 0.244528, 0.308075, 0.41375, 0.589391", \
            "0.174359, 0.181959, 0.21486, 0.238057, 0.276091, 0.339322, 0.445528, 0.621135", \
            "0.203117, 0.210714, 0.243621, 0.266815, 0.304778, 0.368196, 0.473675, 0.64989", \
            "0.247155, 0.254757, 0.287667, 0.310848, 0.348842, 0.41211, 0.518016, 0.693661", \
            "0.308203, 0.315821, 0.348752, 0.371945, 0.409927, 0.473425, 0.578711, 0.754544", \
            "0.390674, 0.398316, 0.43127, 0.454482, 0.492443, 0.55573, 0.661092, 0.837331", \
            "0.502977, 0.51065, 0.543643, 0.566847, 0.60481, 0.668251, 0.773454, 0.949269" \
          );
        }
        fall_transition (delay_sg13g2_dfrbpq_2_7x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.006841, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0102635, 0.0159673, 0.0543014, 0.0854845, 0.137665, 0.225436, 0.371878, 0.615905", \
            "0.0102681, 0.0159701, 0.054326, 0.0854795, 0.13766, 0.225458, 0.371902, 0.615932", \
            "0.0102746, 0.0159826, 0.0543256, 0.0854764, 0.13766, 0.225547, 0.371905, 0.615951", \
            "0.0103099, 0.0160029, 0.0543166, 0.0854735, 0.137662, 0.225509, 0.371962, 0.615895", \
            "0.0103868, 0.0160718, 0.0543379, 0.0854872, 0.137661, 0.225432, 0.371836, 0.615895", \
            "0.0105012, 0.0161634, 0.0543568, 0.085493, 0.137719, 0.225512, 0.371861, 0.615954", \
            "0.0106762, 0.0163235, 0.0544139, 0.0855152, 0.137685, 0.225445, 0.371837, 0.615898" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00395496;
      rise_capacitance : 0.0039541;
      rise_capacitance_range (0.0039523, 0.0039541);
      fall_capacitance : 0.00395496;
      fall_capacitance_range (0.00395455, 0.00395496);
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
      rise_capacitance_range (0.00405704, 0.00463236);
      fall_capacitance : 0.00461292;
      fall_capacitance_range (0.00404345, 0.00461292);
      max_transition : 2.5074;
    }
    ff (IQ, IQN) {
      clear : "!RESET_B";
      clocked_on : "CLK";
      next_state : "D";
    }
  }
}
