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
            "0.313015, 0.326099, 0.34066, 0.371028, 0.41394, 0.484913, 0.603579, 0.802563, 1.13166", \
            "0.339167, 0.352243, 0.366798, 0.397161, 0.440012, 0.511124, 0.631133, 0.828882, 1.15949", \
            "0.376938, 0.390009, 0.404566, 0.434898, 0.477735, 0.548773, 0.668612, 0.866586, 1.19774", \
            "0.428579, 0.441656, 0.456205, 0.486557, 0.529384, 0.600483, 0.719664, 0.918949, 1.24797", \
            "0.496524, 0.509601, 0.524159, 0.554493, 0.597343, 0.668323, 0.787704, 0.986485, 1.31651", \
            "0.584674, 0.597766, 0.612333, 0.642654, 0.68544, 0.756571, 0.875518, 1.07314, 1.40466" \
          );
        }
        rise_transition (delay_sg13g2_sdfbbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.019614, 0.0380841, 0.05898, 0.102892, 0.164927, 0.267876, 0.440366, 0.728086, 1.2076", \
            "0.0196086, 0.0380849, 0.0589757, 0.102886, 0.16492, 0.267832, 0.44045, 0.728054, 1.20756", \
            "0.0196182, 0.0380738, 0.05897, 0.102896, 0.164932, 0.267833, 0.440362, 0.728063, 1.2076", \
            "0.0196124, 0.0380742, 0.0589908, 0.102921, 0.164932, 0.267887, 0.440374, 0.728054, 1.20759", \
            "0.0196148, 0.0381028, 0.0589762, 0.102914, 0.164954, 0.267836, 0.440384, 0.728116, 1.20758", \
            "0.0196293, 0.038099, 0.0590122, 0.102884, 0.164973, 0.267872, 0.440364, 0.728116, 1.20756", \
            "0.0197856, 0.0381794, 0.0589858, 0.102923, 0.165002, 0.267865, 0.440368, 0.728097, 1.20755" \
          );
        }
        cell_fall (delay_sg13g2_sdfbbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.234374, 0.247702, 0.260384, 0.285178, 0.31954, 0.376215, 0.470832, 0.629526, 0.892525", \
            "0.266532, 0.279864, 0.292557, 0.317376, 0.351737, 0.408312, 0.503212, 0.661169, 0.92421", \
            "0.292385, 0.305718, 0.318407, 0.343227, 0.377541, 0.434312, 0.529449, 0.687498, 0.950259", \
            "0.331284, 0.34461, 0.357307, 0.382122, 0.416444, 0.472964, 0.568121, 0.725924, 0.988917", \
            "0.387135, 0.400451, 0.413145, 0.437968, 0.472265, 0.528996, 0.623844, 0.781693, 1.04546", \
            "0.464471, 0.477773, 0.490452, 0.515281, 0.549583, 0.606175, 0.701385, 0.859323, 1.12236", \
            "0.568554, 0.581799, 0.594462, 0.619279, 0.653583, 0.710196, 0.804763, 0.962711, 1.22622" \
          );
        }
        fall_transition (delay_sg13g2_sdfbbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0161623, 0.0311311, 0.0466041, 0.0787942, 0.124627, 0.200967, 0.329058, 0.542694, 0.898867", \
            "0.0161697, 0.0311177, 0.0466094, 0.0787933, 0.124604, 0.200934, 0.329049, 0.542793, 0.898832", \
            "0.0161607, 0.03112, 0.046599, 0.078793, 0.124599, 0.20092, 0.32908, 0.542693, 0.898835", \
            "0.0161622, 0.0311445, 0.0466192, 0.0788027, 0.124617, 0.200931, 0.32912, 0.542804, 0.898826", \
            "0.0161728, 0.0311289, 0.0466311, 0.0788563, 0.124582, 0.200941, 0.329031, 0.542702, 0.898861", \
            "0.0162165, 0.0311438, 0.0466524, 0.0788133, 0.124592, 0.201004, 0.329119, 0.542802, 0.89883", \
            "0.0162997, 0.0312102, 0.04672, 0.0789074, 0.124627, 0.200935, 0.329153, 0.542692, 0.898832" \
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
            "0.225367, 0.238582, 0.251247, 0.276063, 0.310423, 0.367044, 0.462115, 0.619978, 0.882264", \
            "0.255155, 0.268369, 0.281033, 0.305853, 0.340192, 0.396823, 0.491768, 0.64903, 0.912682", \
            "0.300807, 0.31396, 0.326607, 0.351417, 0.385758, 0.442427, 0.537273, 0.694774, 0.958125", \
            "0.363898, 0.376896, 0.389503, 0.414277, 0.448605, 0.505247, 0.599786, 0.758039, 1.02104", \
            "0.447744, 0.460353, 0.472856, 0.497578, 0.531817, 0.588436, 0.682989, 0.840759, 1.10411", \
            "0.554786, 0.56655, 0.578836, 0.603382, 0.637536, 0.694033, 0.788906, 0.946818, 1.20965" \
          );
        }
        fall_transition (delay_sg13g2_sdfbbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0166966, 0.0315172, 0.0469219, 0.0790911, 0.124818, 0.201157, 0.329104, 0.542761, 0.898839", \
            "0.0166977, 0.0315252, 0.0469205, 0.0790899, 0.124821, 0.201089, 0.329099, 0.542732, 0.898886", \
            "0.0167139, 0.0315093, 0.0469089, 0.0791096, 0.124856, 0.201129, 0.329143, 0.542758, 0.898847", \
            "0.0167764, 0.0315503, 0.0469613, 0.0790922, 0.124852, 0.201093, 0.329129, 0.542703, 0.898893", \
            "0.0169157, 0.0316811, 0.0470193, 0.0791596, 0.124884, 0.201131, 0.329106, 0.542695, 0.898828", \
            "0.0173204, 0.0318959, 0.0472039, 0.07925, 0.124887, 0.201092, 0.329121, 0.542757, 0.898885", \
            "0.018349, 0.032532, 0.0475969, 0.0794907, 0.125055, 0.201154, 0.329126, 0.542699, 0.898839" \
          );
        }
      }
      timing () {
        related_pin : "SET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (delay_sg13g2_sdfbbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.117485, 0.132405, 0.147637, 0.178415, 0.221335, 0.292344, 0.411501, 0.61012, 0.939368", \
            "0.150555, 0.165514, 0.180745, 0.211531, 0.254498, 0.325674, 0.445112, 0.642916, 0.973906", \
            "0.182667, 0.197473, 0.212646, 0.243434, 0.286412, 0.357373, 0.47708, 0.674876, 1.00561", \
            "0.235206, 0.248716, 0.263466, 0.293926, 0.3367, 0.407639, 0.526699, 0.725441, 1.05551", \
            "0.307369, 0.319039, 0.333101, 0.363015, 0.405562, 0.476307, 0.595619, 0.79381, 1.12343", \
            "0.396736, 0.407296, 0.420829, 0.450248, 0.492563, 0.5631, 0.682012, 0.879264, 1.21017", \
            "0.510345, 0.518466, 0.530533, 0.558283, 0.599598, 0.669464, 0.787623, 0.985583, 1.31538" \
          );
        }
        rise_transition (delay_sg13g2_sdfbbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0167448, 0.0367208, 0.058278, 0.10261, 0.164774, 0.2678, 0.440425, 0.728083, 1.20757", \
            "0.0167551, 0.0367265, 0.0582981, 0.102591, 0.164767, 0.267789, 0.44039, 0.728033, 1.20757", \
            "0.0168549, 0.0367651, 0.0582926, 0.102622, 0.164771, 0.267835, 0.440335, 0.72806, 1.20759", \
            "0.0181445, 0.0373679, 0.0586067, 0.102715, 0.164834, 0.267821, 0.440401, 0.728072, 1.20758", \
            "0.0209407, 0.0388107, 0.0593661, 0.103044, 0.165, 0.267864, 0.440328, 0.728112, 1.20755", \
            "0.0258467, 0.0419265, 0.0610852, 0.103821, 0.165332, 0.26803, 0.440354, 0.728045, 1.20758", \
            "0.0326583, 0.0472612, 0.0642732, 0.105122, 0.165943, 0.268264, 0.440439, 0.728074, 1.20755" \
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
            "0.224235, 0.249834, 0.269406, 0.303329, 0.347411, 0.418869, 0.537961, 0.736633, 1.06679", \
            "0.250082, 0.275685, 0.295254, 0.329185, 0.373265, 0.444873, 0.564202, 0.762701, 1.09289", \
            "0.288964, 0.314576, 0.33415, 0.368077, 0.412143, 0.48363, 0.602931, 0.801418, 1.13173", \
            "0.34479, 0.370414, 0.389985, 0.4239, 0.467968, 0.539574, 0.658772, 0.857257, 1.1881", \
            "0.422015, 0.447715, 0.46729, 0.501216, 0.545295, 0.616831, 0.736081, 0.934652, 1.26498", \
            "0.525769, 0.5517, 0.571339, 0.605298, 0.649387, 0.720913, 0.840115, 1.0385, 1.36907" \
          );
        }
        rise_transition (delay_sg13g2_sdfbbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0249478, 0.0469616, 0.0673436, 0.108531, 0.167969, 0.269295, 0.441321, 0.728955, 1.20844", \
            "0.0249468, 0.0469518, 0.0673464, 0.108538, 0.167977, 0.269329, 0.441332, 0.728932, 1.20847", \
            "0.0249526, 0.0469618, 0.0673586, 0.108532, 0.168001, 0.269327, 0.441416, 0.728918, 1.20845", \
            "0.0249926, 0.0469941, 0.0673707, 0.10854, 0.168, 0.269357, 0.441411, 0.728919, 1.20845", \
            "0.0250638, 0.0470262, 0.0673978, 0.108545, 0.168012, 0.269354, 0.441323, 0.729013, 1.20847", \
            "0.0252887, 0.0472086, 0.0675217, 0.108641, 0.168024, 0.269366, 0.441383, 0.728945, 1.20848", \
            "0.0258812, 0.0476318, 0.0678516, 0.108826, 0.168184, 0.269356, 0.441347, 0.728926, 1.20848" \
          );
        }
        cell_fall (delay_sg13g2_sdfbbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.230047, 0.259488, 0.280351, 0.312939, 0.351381, 0.410405, 0.505726, 0.66385, 0.927924", \
            "0.263706, 0.293152, 0.314028, 0.34665, 0.385148, 0.443828, 0.539332, 0.698412, 0.960513", \
            "0.289858, 0.319301, 0.340176, 0.372785, 0.411277, 0.470013, 0.566305, 0.724063, 0.987351", \
            "0.327628, 0.357069, 0.377932, 0.410534, 0.44898, 0.507832, 0.603791, 0.76251, 1.02569", \
            "0.37927, 0.408705, 0.429569, 0.462177, 0.500618, 0.559515, 0.65524, 0.814108, 1.07652", \
            "0.447214, 0.476655, 0.497521, 0.530125, 0.568557, 0.627366, 0.723181, 0.881911, 1.14441", \
            "0.535361, 0.56481, 0.585684, 0.618279, 0.656731, 0.715467, 0.811356, 0.969116, 1.23256" \
          );
        }
        fall_transition (delay_sg13g2_sdfbbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0303101, 0.0509148, 0.0670495, 0.0963588, 0.137332, 0.208841, 0.333553, 0.545706, 0.90136", \
            "0.0303112, 0.050922, 0.0670571, 0.0963754, 0.137344, 0.208875, 0.333541, 0.545601, 0.901411", \
            "0.0303087, 0.0509262, 0.0670576, 0.09637, 0.137412, 0.208875, 0.333561, 0.54571, 0.901351", \
            "0.030309, 0.0509148, 0.0670506, 0.096357, 0.13742, 0.208829, 0.333624, 0.545608, 0.901354", \
            "0.0303101, 0.0509252, 0.0670466, 0.0963679, 0.137323, 0.208909, 0.333552, 0.545603, 0.901409", \
            "0.0303191, 0.0509287, 0.0670674, 0.0963891, 0.13735, 0.208957, 0.333573, 0.545595, 0.901386", \
            "0.0303761, 0.0509702, 0.0671066, 0.0964087, 0.137382, 0.208872, 0.333569, 0.545615, 0.901353" \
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
            "0.181376, 0.20839, 0.229153, 0.265224, 0.310894, 0.382812, 0.502007, 0.700321, 1.03052", \
            "0.211167, 0.238167, 0.258918, 0.294976, 0.340645, 0.412629, 0.53182, 0.730043, 1.06046", \
            "0.256542, 0.283717, 0.304514, 0.340577, 0.386216, 0.458214, 0.577427, 0.775705, 1.10644", \
            "0.318904, 0.346584, 0.367521, 0.403655, 0.449246, 0.521236, 0.640425, 0.838773, 1.16917", \
            "0.400859, 0.429907, 0.451241, 0.487561, 0.53305, 0.60493, 0.724164, 0.922637, 1.25279", \
            "0.503426, 0.535806, 0.558252, 0.595056, 0.640394, 0.712201, 0.831383, 1.02969, 1.36006" \
          );
        }
        rise_transition (delay_sg13g2_sdfbbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0261546, 0.0496357, 0.0712844, 0.11321, 0.171711, 0.271081, 0.441212, 0.728346, 1.20778", \
            "0.0261621, 0.0496312, 0.0712659, 0.113219, 0.17169, 0.271071, 0.441213, 0.728257, 1.20774", \
            "0.0261816, 0.0496528, 0.0712797, 0.113188, 0.171679, 0.271048, 0.441253, 0.728348, 1.20778", \
            "0.0266871, 0.0500356, 0.0715414, 0.113283, 0.171648, 0.271054, 0.441204, 0.728305, 1.20777", \
            "0.0279171, 0.0509689, 0.0722234, 0.113579, 0.171736, 0.271021, 0.441181, 0.72832, 1.20776", \
            "0.0308353, 0.0532816, 0.0738607, 0.114313, 0.171977, 0.270944, 0.441131, 0.728331, 1.20774", \
            "0.0369599, 0.058834, 0.07788, 0.116253, 0.172617, 0.271048, 0.44115, 0.72826, 1.20778" \
          );
        }
      }
      timing () {
        related_pin : "SET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_sg13g2_sdfbbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.078129, 0.100354, 0.117337, 0.146089, 0.182998, 0.240807, 0.335576, 0.493229, 0.756141", \
            "0.111352, 0.133355, 0.150326, 0.179115, 0.216155, 0.273953, 0.368748, 0.526565, 0.789416", \
            "0.142794, 0.165232, 0.182244, 0.210914, 0.247979, 0.305754, 0.400664, 0.558269, 0.821316", \
            "0.189548, 0.21606, 0.23449, 0.263652, 0.30078, 0.358367, 0.453146, 0.610914, 0.873866", \
            "0.252445, 0.285792, 0.306033, 0.338206, 0.375929, 0.433531, 0.528379, 0.686071, 0.949051", \
            "0.333318, 0.373628, 0.398627, 0.436932, 0.475398, 0.532687, 0.627173, 0.784961, 1.04794", \
            "0.43288, 0.47934, 0.515035, 0.559405, 0.598561, 0.655501, 0.749502, 0.906964, 1.16979" \
          );
        }
        fall_transition (delay_sg13g2_sdfbbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0201961, 0.0384109, 0.0549731, 0.0869094, 0.130274, 0.203541, 0.328902, 0.541315, 0.897407", \
            "0.0202156, 0.0385058, 0.0550389, 0.0868964, 0.130205, 0.203434, 0.32885, 0.541345, 0.897347", \
            "0.0223073, 0.0394042, 0.0555352, 0.087007, 0.130126, 0.203316, 0.328717, 0.541313, 0.897345", \
            "0.0292571, 0.0460107, 0.0610026, 0.0900498, 0.131295, 0.203388, 0.328628, 0.541342, 0.897387", \
            "0.0406868, 0.0582171, 0.0725624, 0.0980486, 0.135591, 0.205071, 0.329285, 0.541615, 0.897389", \
            "0.0567716, 0.0777339, 0.0918896, 0.111499, 0.14251, 0.207255, 0.329961, 0.542389, 0.898079", \
            "0.0743481, 0.104507, 0.117966, 0.129557, 0.15151, 0.209869, 0.330733, 0.54262, 0.898595" \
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
