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
  lu_table_template (delay_sg13g2_sdfbbp_1_7x9) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (sg13g2_sdfbbp_1) {
    area : 63.504;
    cell_leakage_power : 724.354;
    leakage_power () {
      value : 584.741;
      when : "!CLK&!D&!RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 670.71;
      when : "!CLK&!D&!RESET_B&!SCD&!SCE&SET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 598.105;
      when : "!CLK&!D&!RESET_B&!SCD&SCE&!SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 684.074;
      when : "!CLK&!D&!RESET_B&!SCD&SCE&SET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 591.366;
      when : "!CLK&!D&!RESET_B&SCD&!SCE&!SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 677.335;
      when : "!CLK&!D&!RESET_B&SCD&!SCE&SET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 648.151;
      when : "!CLK&!D&!RESET_B&SCD&SCE&!SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 749.884;
      when : "!CLK&!D&!RESET_B&SCD&SCE&SET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 632.98;
      when : "!CLK&!D&RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 757.921;
      when : "!CLK&!D&RESET_B&!SCD&!SCE&SET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 783.02;
      when : "!CLK&!D&RESET_B&!SCD&!SCE&SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 646.344;
      when : "!CLK&!D&RESET_B&!SCD&SCE&!SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 771.285;
      when : "!CLK&!D&RESET_B&!SCD&SCE&SET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 796.384;
      when : "!CLK&!D&RESET_B&!SCD&SCE&SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 639.605;
      when : "!CLK&!D&RESET_B&SCD&!SCE&!SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 764.546;
      when : "!CLK&!D&RESET_B&SCD&!SCE&SET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 789.645;
      when : "!CLK&!D&RESET_B&SCD&!SCE&SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 687.181;
      when : "!CLK&!D&RESET_B&SCD&SCE&!SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 764.916;
      when : "!CLK&!D&RESET_B&SCD&SCE&SET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 748.461;
      when : "!CLK&!D&RESET_B&SCD&SCE&SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 656.493;
      when : "!CLK&D&!RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 758.226;
      when : "!CLK&D&!RESET_B&!SCD&!SCE&SET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 592.567;
      when : "!CLK&D&!RESET_B&!SCD&SCE&!SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 678.536;
      when : "!CLK&D&!RESET_B&!SCD&SCE&SET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 630.983;
      when : "!CLK&D&!RESET_B&SCD&!SCE&!SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 732.715;
      when : "!CLK&D&!RESET_B&SCD&!SCE&SET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 639.575;
      when : "!CLK&D&!RESET_B&SCD&SCE&!SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 741.308;
      when : "!CLK&D&!RESET_B&SCD&SCE&SET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 695.523;
      when : "!CLK&D&RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 773.258;
      when : "!CLK&D&RESET_B&!SCD&!SCE&SET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 756.802;
      when : "!CLK&D&RESET_B&!SCD&!SCE&SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 640.806;
      when : "!CLK&D&RESET_B&!SCD&SCE&!SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 765.747;
      when : "!CLK&D&RESET_B&!SCD&SCE&SET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 790.846;
      when : "!CLK&D&RESET_B&!SCD&SCE&SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 670.012;
      when : "!CLK&D&RESET_B&SCD&!SCE&!SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 747.745;
      when : "!CLK&D&RESET_B&SCD&!SCE&SET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 731.292;
      when : "!CLK&D&RESET_B&SCD&!SCE&SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 678.605;
      when : "!CLK&D&RESET_B&SCD&SCE&!SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 756.339;
      when : "!CLK&D&RESET_B&SCD&SCE&SET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 739.885;
      when : "!CLK&D&RESET_B&SCD&SCE&SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 672.743;
      when : "CLK&!D&!RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 684.228;
      when : "CLK&!D&!RESET_B&!SCD&!SCE&SET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 686.107;
      when : "CLK&!D&!RESET_B&!SCD&SCE&!SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 697.592;
      when : "CLK&!D&!RESET_B&!SCD&SCE&SET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 679.355;
      when : "CLK&!D&!RESET_B&SCD&!SCE&!SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 690.854;
      when : "CLK&!D&!RESET_B&SCD&!SCE&SET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 679.462;
      when : "CLK&!D&!RESET_B&SCD&SCE&!SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 777.46;
      when : "CLK&!D&!RESET_B&SCD&SCE&SET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 711.772;
      when : "CLK&!D&RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 771.439;
      when : "CLK&!D&RESET_B&!SCD&!SCE&SET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 773.052;
      when : "CLK&!D&RESET_B&!SCD&!SCE&SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 725.136;
      when : "CLK&!D&RESET_B&!SCD&SCE&!SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 784.803;
      when : "CLK&!D&RESET_B&!SCD&SCE&SET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 786.416;
      when : "CLK&!D&RESET_B&!SCD&SCE&SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 718.397;
      when : "CLK&!D&RESET_B&SCD&!SCE&!SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 778.064;
      when : "CLK&!D&RESET_B&SCD&!SCE&SET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 779.678;
      when : "CLK&!D&RESET_B&SCD&!SCE&SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 718.493;
      when : "CLK&!D&RESET_B&SCD&SCE&!SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 864.671;
      when : "CLK&!D&RESET_B&SCD&SCE&SET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 779.772;
      when : "CLK&!D&RESET_B&SCD&SCE&SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 687.805;
      when : "CLK&D&!RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 785.802;
      when : "CLK&D&!RESET_B&!SCD&!SCE&SET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 680.553;
      when : "CLK&D&!RESET_B&!SCD&SCE&!SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 692.054;
      when : "CLK&D&!RESET_B&!SCD&SCE&SET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 662.281;
      when : "CLK&D&!RESET_B&SCD&!SCE&!SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 760.291;
      when : "CLK&D&!RESET_B&SCD&!SCE&SET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 670.873;
      when : "CLK&D&!RESET_B&SCD&SCE&!SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 768.883;
      when : "CLK&D&!RESET_B&SCD&SCE&SET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 726.834;
      when : "CLK&D&RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 873.012;
      when : "CLK&D&RESET_B&!SCD&!SCE&SET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 788.114;
      when : "CLK&D&RESET_B&!SCD&!SCE&SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 719.598;
      when : "CLK&D&RESET_B&!SCD&SCE&!SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 779.265;
      when : "CLK&D&RESET_B&!SCD&SCE&SET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 780.875;
      when : "CLK&D&RESET_B&!SCD&SCE&SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 701.324;
      when : "CLK&D&RESET_B&SCD&!SCE&!SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 847.502;
      when : "CLK&D&RESET_B&SCD&!SCE&SET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 762.603;
      when : "CLK&D&RESET_B&SCD&!SCE&SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 709.916;
      when : "CLK&D&RESET_B&SCD&SCE&!SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 856.095;
      when : "CLK&D&RESET_B&SCD&SCE&SET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 771.197;
      when : "CLK&D&RESET_B&SCD&SCE&SET_B&Q&!Q_N";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_sg13g2_sdfbbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.279354, 0.292427, 0.306981, 0.337314, 0.380152, 0.451289, 0.56978, 0.768769, 1.1001", \
            "0.313016, 0.326091, 0.340649, 0.371033, 0.413929, 0.48491, 0.603586, 0.802569, 1.13166", \
            "0.339167, 0.352242, 0.366797, 0.39717, 0.44005, 0.510925, 0.631165, 0.828876, 1.15949", \
            "0.376933, 0.390022, 0.404576, 0.434941, 0.477785, 0.548805, 0.668577, 0.866597, 1.19774", \
            "0.428574, 0.441656, 0.456198, 0.486559, 0.529405, 0.600574, 0.719828, 0.918997, 1.24796", \
            "0.496521, 0.509602, 0.52416, 0.554527, 0.597309, 0.668379, 0.787353, 0.98665, 1.31651", \
            "0.584679, 0.597767, 0.612341, 0.642677, 0.68555, 0.756673, 0.875296, 1.07333, 1.40467" \
          );
        }
        rise_transition (delay_sg13g2_sdfbbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.019614, 0.0380841, 0.05898, 0.102892, 0.164927, 0.267876, 0.440366, 0.728086, 1.2076", \
            "0.0196163, 0.0380865, 0.0589888, 0.10292, 0.164958, 0.267831, 0.440454, 0.728052, 1.20756", \
            "0.0196153, 0.0380667, 0.0590013, 0.102921, 0.164924, 0.267835, 0.44037, 0.728056, 1.2076", \
            "0.0196278, 0.0380771, 0.0589743, 0.102904, 0.164969, 0.267871, 0.44036, 0.728045, 1.20759", \
            "0.0196369, 0.0381048, 0.0590024, 0.10293, 0.164914, 0.267913, 0.440388, 0.728109, 1.20758", \
            "0.0196341, 0.038091, 0.0589854, 0.102928, 0.164918, 0.267883, 0.44045, 0.728064, 1.20756", \
            "0.019805, 0.038142, 0.0590632, 0.102901, 0.164984, 0.267851, 0.440429, 0.72809, 1.20755" \
          );
        }
        cell_fall (delay_sg13g2_sdfbbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.234374, 0.247702, 0.260384, 0.285178, 0.31954, 0.376215, 0.470832, 0.629526, 0.892525", \
            "0.26653, 0.279863, 0.29255, 0.317388, 0.351703, 0.408312, 0.503221, 0.661168, 0.924209", \
            "0.292386, 0.30572, 0.318403, 0.34324, 0.377597, 0.434331, 0.529444, 0.687501, 0.950259", \
            "0.331285, 0.344613, 0.357301, 0.382125, 0.416444, 0.472964, 0.568083, 0.725916, 0.988913", \
            "0.387136, 0.400458, 0.413144, 0.437978, 0.47228, 0.528961, 0.623951, 0.781677, 1.04546", \
            "0.464468, 0.477774, 0.49046, 0.515284, 0.549596, 0.606316, 0.701425, 0.859262, 1.12235", \
            "0.568563, 0.581801, 0.594469, 0.619249, 0.65358, 0.710204, 0.80529, 0.962835, 1.22621" \
          );
        }
        fall_transition (delay_sg13g2_sdfbbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0161623, 0.0311311, 0.0466041, 0.0787942, 0.124627, 0.200967, 0.329058, 0.542694, 0.898867", \
            "0.0161602, 0.0311212, 0.0466048, 0.0787905, 0.124639, 0.200954, 0.329048, 0.542791, 0.898832", \
            "0.0161652, 0.0311243, 0.0466184, 0.0787997, 0.124598, 0.200923, 0.329099, 0.542692, 0.898834", \
            "0.016168, 0.0311529, 0.0466242, 0.0788436, 0.124592, 0.200931, 0.329146, 0.542798, 0.898829", \
            "0.0161905, 0.0311439, 0.0466352, 0.0788494, 0.124596, 0.200921, 0.329068, 0.542735, 0.898864", \
            "0.016233, 0.0311714, 0.046655, 0.0788153, 0.124603, 0.200932, 0.329135, 0.542764, 0.898829", \
            "0.0163663, 0.0312632, 0.0466805, 0.078868, 0.124629, 0.200926, 0.329046, 0.542735, 0.898831" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_sg13g2_sdfbbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.192296, 0.205504, 0.218156, 0.242961, 0.277254, 0.333864, 0.428911, 0.586098, 0.84995", \
            "0.225368, 0.238582, 0.251243, 0.276058, 0.310404, 0.367044, 0.462115, 0.61998, 0.882264", \
            "0.255156, 0.26837, 0.281032, 0.305851, 0.340222, 0.396798, 0.491743, 0.649028, 0.912682", \
            "0.300807, 0.313963, 0.326606, 0.351429, 0.385752, 0.442438, 0.537268, 0.694777, 0.958125", \
            "0.363897, 0.376894, 0.389498, 0.414295, 0.44859, 0.5052, 0.599765, 0.75805, 1.02104", \
            "0.447746, 0.460353, 0.472865, 0.497574, 0.531822, 0.588448, 0.682936, 0.840742, 1.10411", \
            "0.554791, 0.566552, 0.578835, 0.603374, 0.637529, 0.694116, 0.788613, 0.946827, 1.20964" \
          );
        }
        fall_transition (delay_sg13g2_sdfbbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0166966, 0.0315172, 0.0469219, 0.0790911, 0.124818, 0.201157, 0.329104, 0.542761, 0.898839", \
            "0.0166945, 0.0315234, 0.046918, 0.0790894, 0.124812, 0.201093, 0.329102, 0.542732, 0.898887", \
            "0.0167025, 0.0315115, 0.0469232, 0.0790894, 0.124829, 0.201107, 0.329162, 0.542761, 0.898847", \
            "0.0167682, 0.0315564, 0.0469535, 0.079107, 0.124829, 0.201075, 0.329123, 0.542696, 0.898893", \
            "0.0169228, 0.0316462, 0.0470203, 0.0791754, 0.124843, 0.201093, 0.329126, 0.5427, 0.898827", \
            "0.0173281, 0.0319079, 0.0472129, 0.0792808, 0.124882, 0.201157, 0.329091, 0.542714, 0.89889", \
            "0.0183723, 0.032599, 0.047653, 0.0794472, 0.125073, 0.201197, 0.329106, 0.542814, 0.898861" \
          );
        }
      }
      timing () {
        related_pin : "SET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        when : "!RESET_B";
        sdf_cond : "RESET_B == 1'b0";
        cell_rise (delay_sg13g2_sdfbbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.119962, 0.134844, 0.150023, 0.180812, 0.223752, 0.294865, 0.413658, 0.612359, 0.941802", \
            "0.15307, 0.167985, 0.183173, 0.213982, 0.256999, 0.328112, 0.44736, 0.645625, 0.976147", \
            "0.185631, 0.200416, 0.215556, 0.246333, 0.289332, 0.36037, 0.480123, 0.677848, 1.00843", \
            "0.23983, 0.253344, 0.268069, 0.298563, 0.341415, 0.412339, 0.531051, 0.730058, 1.06023", \
            "0.31601, 0.327519, 0.341437, 0.371271, 0.413793, 0.484432, 0.603452, 0.801314, 1.13107", \
            "0.416971, 0.426285, 0.439068, 0.467763, 0.509678, 0.580067, 0.698383, 0.896527, 1.22614", \
            "0.546258, 0.553554, 0.565233, 0.59235, 0.633258, 0.702979, 0.820927, 1.01847, 1.34827" \
          );
        }
        rise_transition (delay_sg13g2_sdfbbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0168687, 0.0367673, 0.0583267, 0.102653, 0.164849, 0.267854, 0.440474, 0.728072, 1.20758", \
            "0.0168972, 0.0367828, 0.0583192, 0.102659, 0.164858, 0.267905, 0.440466, 0.728068, 1.20759", \
            "0.0170277, 0.0368351, 0.0583639, 0.102669, 0.164858, 0.267944, 0.44039, 0.728045, 1.20758", \
            "0.0184274, 0.0375014, 0.0587254, 0.102813, 0.164914, 0.267918, 0.440476, 0.728114, 1.2076", \
            "0.0216761, 0.0392353, 0.0596233, 0.103211, 0.165164, 0.268032, 0.44043, 0.728133, 1.20756", \
            "0.0271364, 0.042892, 0.0616375, 0.104072, 0.165605, 0.268278, 0.440587, 0.728103, 1.20757", \
            "0.0344298, 0.0491362, 0.0655313, 0.105779, 0.166447, 0.268933, 0.441018, 0.728275, 1.20759" \
          );
        }
      }
      timing () {
        related_pin : "SET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        when : "RESET_B";
        sdf_cond : "RESET_B == 1'b1";
        cell_rise (delay_sg13g2_sdfbbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.117529, 0.132447, 0.147678, 0.178454, 0.221374, 0.292385, 0.411534, 0.610157, 0.939403", \
            "0.150597, 0.165552, 0.180783, 0.21159, 0.254555, 0.325718, 0.445152, 0.642947, 0.973943", \
            "0.182712, 0.197518, 0.212691, 0.243457, 0.286468, 0.357428, 0.477126, 0.674923, 1.00565", \
            "0.235272, 0.248773, 0.263525, 0.293976, 0.336802, 0.407688, 0.526794, 0.725503, 1.05556", \
            "0.307493, 0.319155, 0.333204, 0.363122, 0.405665, 0.476444, 0.595712, 0.793938, 1.12352", \
            "0.397019, 0.407557, 0.421071, 0.450493, 0.492725, 0.563343, 0.682296, 0.879459, 1.21037", \
            "0.510564, 0.51869, 0.530762, 0.558521, 0.599849, 0.669709, 0.787865, 0.985948, 1.31571" \
          );
        }
        rise_transition (delay_sg13g2_sdfbbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0167465, 0.0367221, 0.0582799, 0.10261, 0.164773, 0.2678, 0.440426, 0.728082, 1.20757", \
            "0.0167682, 0.0367219, 0.0582944, 0.102603, 0.164762, 0.267779, 0.440383, 0.728031, 1.20757", \
            "0.0168585, 0.0367776, 0.0583145, 0.102601, 0.164781, 0.267794, 0.440334, 0.728067, 1.20759", \
            "0.0181208, 0.0373508, 0.0586126, 0.102754, 0.164867, 0.267808, 0.440377, 0.72806, 1.20757", \
            "0.0209743, 0.0388116, 0.0593832, 0.103048, 0.164972, 0.267874, 0.440326, 0.728097, 1.20755", \
            "0.0258694, 0.0419125, 0.0610747, 0.103767, 0.165343, 0.267987, 0.440347, 0.728048, 1.20759", \
            "0.03267, 0.0472585, 0.0643002, 0.105162, 0.165958, 0.268272, 0.44052, 0.728024, 1.20756" \
          );
        }
      }
      timing () {
        related_pin : "SET_B";
        timing_sense : negative_unate;
        timing_type : clear;
        when : "!RESET_B";
        sdf_cond : "RESET_B == 1'b0";
        cell_fall (delay_sg13g2_sdfbbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.149702, 0.16301, 0.175726, 0.200615, 0.235054, 0.291859, 0.386991, 0.544939, 0.807851", \
            "0.176199, 0.189514, 0.202239, 0.227164, 0.261596, 0.318471, 0.413312, 0.571651, 0.835088", \
            "0.201893, 0.215176, 0.227881, 0.252778, 0.287199, 0.343898, 0.438568, 0.596572, 0.859952", \
            "0.248228, 0.260939, 0.273496, 0.298301, 0.332662, 0.389365, 0.483973, 0.641972, 0.905449", \
            "0.318726, 0.330136, 0.34235, 0.366888, 0.401098, 0.457656, 0.552292, 0.709869, 0.9729", \
            "0.418332, 0.427559, 0.439138, 0.463116, 0.49704, 0.553411, 0.647754, 0.805723, 1.06802", \
            "0.553692, 0.559941, 0.570684, 0.593738, 0.627012, 0.683064, 0.777183, 0.934606, 1.19726" \
          );
        }
        fall_transition (delay_sg13g2_sdfbbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0166617, 0.0314882, 0.0469082, 0.0791042, 0.124826, 0.20109, 0.329169, 0.542864, 0.89884", \
            "0.016666, 0.0315042, 0.0469221, 0.0790725, 0.124874, 0.201087, 0.329256, 0.542779, 0.898856", \
            "0.0166875, 0.0315273, 0.0469209, 0.0790736, 0.124824, 0.201083, 0.329178, 0.542806, 0.898907", \
            "0.0174643, 0.0319962, 0.047243, 0.0792862, 0.12494, 0.201215, 0.329233, 0.54277, 0.898877", \
            "0.0195714, 0.0333752, 0.0481707, 0.0798249, 0.125267, 0.201288, 0.329234, 0.542833, 0.898866", \
            "0.0241709, 0.0364735, 0.0504051, 0.0811641, 0.126118, 0.201807, 0.329434, 0.542969, 0.898897", \
            "0.0320604, 0.0426334, 0.0547915, 0.083838, 0.127892, 0.203001, 0.330275, 0.543185, 0.898951" \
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
        cell_rise (delay_sg13g2_sdfbbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.192079, 0.217672, 0.237235, 0.271127, 0.315217, 0.386793, 0.505925, 0.704633, 1.03505", \
            "0.224231, 0.249834, 0.2694, 0.303327, 0.347414, 0.41887, 0.537963, 0.736632, 1.06679", \
            "0.250082, 0.275686, 0.295253, 0.329189, 0.373282, 0.444875, 0.56421, 0.762705, 1.09289", \
            "0.288962, 0.314577, 0.334149, 0.368072, 0.412134, 0.483624, 0.602931, 0.801415, 1.13173", \
            "0.344786, 0.370416, 0.389983, 0.423914, 0.467969, 0.539565, 0.658772, 0.85725, 1.1881", \
            "0.422012, 0.447713, 0.467294, 0.501214, 0.545288, 0.616798, 0.73608, 0.934651, 1.26497", \
            "0.525771, 0.551699, 0.571337, 0.605294, 0.649378, 0.720933, 0.840181, 1.03845, 1.36905" \
          );
        }
        rise_transition (delay_sg13g2_sdfbbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0249478, 0.0469616, 0.0673436, 0.108531, 0.167969, 0.269295, 0.441321, 0.728955, 1.20844", \
            "0.0249478, 0.0469741, 0.0673375, 0.108529, 0.167976, 0.269324, 0.441334, 0.728937, 1.20847", \
            "0.0249582, 0.0469643, 0.0673607, 0.108534, 0.168016, 0.269306, 0.441416, 0.728921, 1.20845", \
            "0.0249882, 0.0469846, 0.0673873, 0.108531, 0.168048, 0.269375, 0.441391, 0.72894, 1.20845", \
            "0.0250485, 0.0470487, 0.0674125, 0.108554, 0.167972, 0.269298, 0.441378, 0.729009, 1.20847", \
            "0.0252781, 0.0472083, 0.0675141, 0.108645, 0.168019, 0.269368, 0.441335, 0.729004, 1.20849", \
            "0.0258784, 0.0476849, 0.0678565, 0.108843, 0.168191, 0.26935, 0.441353, 0.72893, 1.20849" \
          );
        }
        cell_fall (delay_sg13g2_sdfbbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.230047, 0.259488, 0.280351, 0.312939, 0.351381, 0.410405, 0.505726, 0.66385, 0.927924", \
            "0.263705, 0.293155, 0.314024, 0.346671, 0.385165, 0.443827, 0.539328, 0.698414, 0.960513", \
            "0.289859, 0.319302, 0.340167, 0.372795, 0.411283, 0.469963, 0.566336, 0.72407, 0.987351", \
            "0.327628, 0.357074, 0.377938, 0.41055, 0.449029, 0.507841, 0.603778, 0.762512, 1.02569", \
            "0.37927, 0.408705, 0.42957, 0.462178, 0.500624, 0.559536, 0.655266, 0.814104, 1.07652", \
            "0.447216, 0.476651, 0.497515, 0.530133, 0.568546, 0.627372, 0.723119, 0.88193, 1.14441", \
            "0.535357, 0.564803, 0.58568, 0.618282, 0.656688, 0.715522, 0.811185, 0.969303, 1.23255" \
          );
        }
        fall_transition (delay_sg13g2_sdfbbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0303101, 0.0509148, 0.0670495, 0.0963588, 0.137332, 0.208841, 0.333553, 0.545706, 0.90136", \
            "0.030313, 0.0509109, 0.0670388, 0.0963526, 0.137339, 0.208882, 0.33354, 0.545596, 0.901411", \
            "0.030316, 0.0509373, 0.0670412, 0.0963627, 0.137421, 0.208921, 0.333582, 0.545709, 0.901353", \
            "0.0303178, 0.0509294, 0.0670502, 0.0963835, 0.1374, 0.208896, 0.333642, 0.545599, 0.901353", \
            "0.0303166, 0.0509178, 0.0670762, 0.0963775, 0.137389, 0.208861, 0.333554, 0.54561, 0.901407", \
            "0.0303504, 0.0509291, 0.0670693, 0.0964011, 0.137392, 0.208884, 0.333552, 0.545632, 0.901389", \
            "0.0303639, 0.050979, 0.0671084, 0.0964378, 0.137466, 0.208953, 0.333531, 0.545598, 0.901358" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (delay_sg13g2_sdfbbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.148305, 0.175312, 0.196071, 0.232116, 0.277732, 0.349691, 0.46899, 0.66702, 0.997856", \
            "0.181376, 0.20839, 0.229152, 0.265225, 0.310887, 0.38281, 0.502006, 0.700323, 1.03052", \
            "0.211168, 0.238165, 0.258919, 0.29498, 0.340654, 0.412639, 0.531812, 0.730041, 1.06046", \
            "0.256542, 0.283719, 0.304512, 0.340581, 0.386224, 0.458218, 0.577424, 0.775703, 1.10644", \
            "0.318904, 0.346583, 0.367518, 0.403659, 0.449234, 0.52122, 0.640437, 0.838768, 1.16917", \
            "0.400855, 0.429906, 0.451243, 0.487562, 0.53305, 0.604953, 0.72415, 0.922623, 1.25279", \
            "0.503424, 0.535804, 0.558246, 0.59505, 0.640393, 0.712208, 0.83138, 1.02967, 1.36006" \
          );
        }
        rise_transition (delay_sg13g2_sdfbbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0261546, 0.0496357, 0.0712844, 0.11321, 0.171711, 0.271081, 0.441212, 0.728346, 1.20778", \
            "0.0261578, 0.0496554, 0.0712706, 0.113184, 0.171708, 0.271082, 0.441217, 0.728258, 1.20774", \
            "0.0261752, 0.0496545, 0.0713174, 0.11319, 0.171682, 0.271093, 0.441268, 0.728349, 1.20778", \
            "0.0266965, 0.0500375, 0.0715606, 0.113297, 0.171655, 0.271017, 0.441186, 0.728308, 1.20777", \
            "0.0279198, 0.0509619, 0.0722212, 0.11358, 0.17172, 0.271007, 0.44119, 0.728312, 1.20777", \
            "0.0308483, 0.0532687, 0.0739084, 0.11432, 0.172017, 0.270935, 0.441163, 0.728262, 1.20775", \
            "0.0369349, 0.0588435, 0.0778946, 0.116309, 0.172623, 0.271054, 0.441243, 0.728286, 1.20777" \
          );
        }
      }
      timing () {
        related_pin : "SET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        when : "!RESET_B";
        sdf_cond : "RESET_B == 1'b0";
        cell_fall (delay_sg13g2_sdfbbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0802335, 0.102753, 0.120006, 0.150059, 0.188628, 0.247778, 0.343586, 0.50163, 0.764774", \
            "0.113477, 0.135789, 0.153038, 0.183215, 0.22185, 0.281001, 0.376822, 0.535015, 0.798131", \
            "0.145426, 0.168125, 0.185469, 0.21589, 0.254368, 0.313315, 0.409219, 0.567259, 0.830585", \
            "0.193619, 0.22059, 0.239647, 0.271589, 0.309818, 0.368109, 0.463484, 0.621664, 0.884858", \
            "0.259103, 0.293536, 0.3165, 0.351834, 0.391194, 0.450079, 0.545722, 0.703817, 0.966871", \
            "0.345055, 0.389832, 0.419314, 0.460405, 0.502575, 0.562831, 0.658672, 0.816911, 1.08039", \
            "0.456869, 0.513287, 0.551092, 0.601277, 0.649481, 0.713652, 0.810955, 0.969325, 1.23253" \
          );
        }
        fall_transition (delay_sg13g2_sdfbbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0205006, 0.0389848, 0.056195, 0.0897886, 0.135282, 0.209372, 0.333239, 0.543586, 0.899024", \
            "0.0204817, 0.0391244, 0.0563436, 0.0898148, 0.135299, 0.209392, 0.33319, 0.543643, 0.899059", \
            "0.0223623, 0.0400295, 0.0570546, 0.0900436, 0.135384, 0.20933, 0.333138, 0.543543, 0.89899", \
            "0.0295434, 0.047203, 0.0633241, 0.0936152, 0.137182, 0.209725, 0.332816, 0.543515, 0.899018", \
            "0.0417438, 0.0613797, 0.0765491, 0.103978, 0.144843, 0.214586, 0.335035, 0.544363, 0.899181", \
            "0.0605306, 0.0840094, 0.0984755, 0.123923, 0.159958, 0.224244, 0.339926, 0.54688, 0.900776", \
            "0.0870493, 0.114765, 0.130125, 0.159332, 0.189766, 0.2449, 0.35067, 0.551448, 0.903127" \
          );
        }
      }
      timing () {
        related_pin : "SET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        when : "RESET_B";
        sdf_cond : "RESET_B == 1'b1";
        cell_fall (delay_sg13g2_sdfbbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0781456, 0.100396, 0.11738, 0.146138, 0.183022, 0.240843, 0.335623, 0.493293, 0.756219", \
            "0.111366, 0.133395, 0.150371, 0.179168, 0.21618, 0.273989, 0.368796, 0.526624, 0.789495", \
            "0.142811, 0.165273, 0.182293, 0.210963, 0.248006, 0.305808, 0.400716, 0.558335, 0.821399", \
            "0.189572, 0.216123, 0.234556, 0.263682, 0.300827, 0.358431, 0.453216, 0.611, 0.873968", \
            "0.252486, 0.285886, 0.306148, 0.338271, 0.376021, 0.433635, 0.528495, 0.686201, 0.949213", \
            "0.333402, 0.373848, 0.398728, 0.437071, 0.475565, 0.532852, 0.6274, 0.785213, 1.04823", \
            "0.433137, 0.479561, 0.515241, 0.559713, 0.598918, 0.65587, 0.749871, 0.907385, 1.17027" \
          );
        }
        fall_transition (delay_sg13g2_sdfbbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.020231, 0.0384349, 0.054973, 0.0869168, 0.130288, 0.203554, 0.32891, 0.541316, 0.897407", \
            "0.0202458, 0.0385365, 0.0550418, 0.086902, 0.130247, 0.203446, 0.328856, 0.541347, 0.897347", \
            "0.0223384, 0.0394297, 0.0555293, 0.0869985, 0.130158, 0.203336, 0.328732, 0.541314, 0.897346", \
            "0.0293174, 0.046052, 0.0610368, 0.0900682, 0.131341, 0.203356, 0.328651, 0.541352, 0.897386", \
            "0.0407961, 0.0582372, 0.0725671, 0.098017, 0.135594, 0.205148, 0.329229, 0.541615, 0.897389", \
            "0.0569695, 0.0777583, 0.0919224, 0.111553, 0.142618, 0.207212, 0.330063, 0.542392, 0.898084", \
            "0.0744746, 0.104539, 0.118056, 0.129742, 0.151654, 0.210015, 0.330776, 0.542604, 0.898606" \
          );
        }
      }
      timing () {
        related_pin : "SET_B";
        timing_sense : positive_unate;
        timing_type : preset;
        when : "!RESET_B";
        sdf_cond : "RESET_B == 1'b0";
        cell_rise (delay_sg13g2_sdfbbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.106044, 0.132834, 0.153621, 0.189763, 0.235555, 0.308658, 0.428957, 0.627599, 0.957776", \
            "0.132581, 0.159313, 0.180063, 0.216211, 0.26205, 0.335183, 0.455495, 0.654208, 0.985064", \
            "0.158229, 0.184916, 0.205626, 0.241729, 0.287529, 0.360638, 0.481017, 0.679508, 1.01007", \
            "0.201179, 0.230446, 0.252166, 0.288892, 0.334561, 0.407597, 0.527858, 0.726427, 1.05689", \
            "0.264303, 0.299012, 0.323527, 0.362767, 0.409341, 0.48217, 0.602447, 0.800925, 1.13144", \
            "0.350729, 0.394955, 0.425449, 0.470609, 0.519376, 0.592029, 0.712055, 0.91069, 1.24115", \
            "0.467776, 0.524583, 0.565105, 0.622901, 0.678381, 0.753663, 0.873214, 1.07141, 1.4017" \
          );
        }
        rise_transition (delay_sg13g2_sdfbbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0257519, 0.0492884, 0.0710987, 0.113183, 0.173625, 0.274499, 0.444453, 0.729315, 1.20789", \
            "0.0257163, 0.0492886, 0.0710965, 0.113211, 0.173614, 0.274501, 0.444487, 0.72934, 1.20789", \
            "0.0262874, 0.0495141, 0.0712352, 0.113256, 0.173619, 0.2745, 0.44438, 0.729297, 1.20785", \
            "0.0303522, 0.0537443, 0.0746767, 0.114984, 0.174398, 0.274444, 0.444327, 0.729289, 1.20788", \
            "0.0385064, 0.0636233, 0.0840115, 0.121903, 0.178779, 0.276863, 0.44515, 0.729461, 1.20784", \
            "0.0526112, 0.0829866, 0.103871, 0.137619, 0.188831, 0.282613, 0.44803, 0.730747, 1.20857", \
            "0.0740729, 0.114162, 0.139532, 0.171147, 0.213026, 0.297484, 0.454729, 0.733238, 1.21" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00374963;
      rise_capacitance : 0.00374963;
      rise_capacitance_range (0.00374733, 0.00374963);
      fall_capacitance : 0.00374714;
      fall_capacitance_range (0.0037449, 0.00374714);
      max_transition : 2.5074;
    }
    pin (D) {
      direction : input;
      capacitance : 0.00213719;
      rise_capacitance : 0.00213719;
      rise_capacitance_range (0.00115677, 0.00213719);
      fall_capacitance : 0.00212998;
      fall_capacitance_range (0.00120197, 0.00212998);
      max_transition : 2.5074;
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.00213222;
      rise_capacitance : 0.00213222;
      rise_capacitance_range (0.00213148, 0.00213222);
      fall_capacitance : 0.00213178;
      fall_capacitance_range (0.00213075, 0.00213178);
      max_transition : 2.5074;
    }
    pin (SCD) {
      direction : input;
      capacitance : 0.00196902;
      rise_capacitance : 0.00196902;
      rise_capacitance_range (0.00151635, 0.00196902);
      fall_capacitance : 0.00196652;
      fall_capacitance_range (0.00151394, 0.00196652);
      max_transition : 2.5074;
    }
    pin (SCE) {
      direction : input;
      capacitance : 0.00417915;
      rise_capacitance : 0.00417915;
      rise_capacitance_range (0.00311552, 0.00417915);
      fall_capacitance : 0.00417571;
      fall_capacitance_range (0.00318923, 0.00417571);
      max_transition : 2.5074;
    }
    pin (SET_B) {
      direction : input;
      capacitance : 0.00615646;
      rise_capacitance : 0.00615646;
      rise_capacitance_range (0.00469061, 0.00615646);
      fall_capacitance : 0.00608719;
      fall_capacitance_range (0.00468906, 0.00608719);
      max_transition : 2.5074;
    }
    ff (IQ, IQN) {
      clear : "!RESET_B";
      clear_preset_var1 : H;
      clear_preset_var2 : L;
      clocked_on : "CLK";
      next_state : "(SCE*SCD)+(!SCE*D)";
      preset : "!SET_B";
    }
  }
}
