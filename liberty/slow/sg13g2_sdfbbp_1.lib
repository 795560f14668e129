/* Written by usher-tables (usher write) from its own ngspice tables. */
library (usher_slow) {
  comment : "usher-tables slow: tables from ngspice runs on the kit netlists; header facts from sg13g2_stdcell_slow_1p08V_125C";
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
  nom_temperature : 125;
  nom_voltage : 1.08;
  operating_conditions (sg13g2_stdcell_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : sg13g2_stdcell_slow_1p08V_125C;
  lu_table_template (delay_sg13g2_sdfbbp_1_7x9) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (sg13g2_sdfbbp_1) {
    area : 63.504;
    cell_leakage_power : 3451.19;
    leakage_power () {
      value : 2465.53;
      when : "!CLK&!D&!RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 2812.23;
      when : "!CLK&!D&!RESET_B&!SCD&!SCE&SET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 2666.13;
      when : "!CLK&!D&!RESET_B&!SCD&SCE&!SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 3012.81;
      when : "!CLK&!D&!RESET_B&!SCD&SCE&SET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 2506.72;
      when : "!CLK&!D&!RESET_B&SCD&!SCE&!SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 2853.42;
      when : "!CLK&!D&!RESET_B&SCD&!SCE&SET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 3461.86;
      when : "!CLK&!D&!RESET_B&SCD&SCE&!SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 4209.74;
      when : "!CLK&!D&!RESET_B&SCD&SCE&SET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 2603.81;
      when : "!CLK&!D&RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 3402.19;
      when : "!CLK&!D&RESET_B&!SCD&!SCE&SET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 3582.65;
      when : "!CLK&!D&RESET_B&!SCD&!SCE&SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 2804.4;
      when : "!CLK&!D&RESET_B&!SCD&SCE&!SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 3602.78;
      when : "!CLK&!D&RESET_B&!SCD&SCE&SET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 3783.23;
      when : "!CLK&!D&RESET_B&!SCD&SCE&SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 2644.99;
      when : "!CLK&!D&RESET_B&SCD&!SCE&!SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 3443.37;
      when : "!CLK&!D&RESET_B&SCD&!SCE&SET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 3623.83;
      when : "!CLK&!D&RESET_B&SCD&!SCE&SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 3549.2;
      when : "!CLK&!D&RESET_B&SCD&SCE&!SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 3960.82;
      when : "!CLK&!D&RESET_B&SCD&SCE&SET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 3905.45;
      when : "!CLK&!D&RESET_B&SCD&SCE&SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 3091.05;
      when : "!CLK&D&!RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 3838.94;
      when : "!CLK&D&!RESET_B&!SCD&!SCE&SET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 2700.19;
      when : "!CLK&D&!RESET_B&!SCD&SCE&!SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 3046.88;
      when : "!CLK&D&!RESET_B&!SCD&SCE&SET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 2959.3;
      when : "!CLK&D&!RESET_B&SCD&!SCE&!SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 3707.19;
      when : "!CLK&D&!RESET_B&SCD&!SCE&SET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 3248.57;
      when : "!CLK&D&!RESET_B&SCD&SCE&!SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 3996.44;
      when : "!CLK&D&!RESET_B&SCD&SCE&SET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 3178.4;
      when : "!CLK&D&RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 3590.02;
      when : "!CLK&D&RESET_B&!SCD&!SCE&SET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 3534.64;
      when : "!CLK&D&RESET_B&!SCD&!SCE&SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 2838.46;
      when : "!CLK&D&RESET_B&!SCD&SCE&!SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 3636.84;
      when : "!CLK&D&RESET_B&!SCD&SCE&SET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 3817.29;
      when : "!CLK&D&RESET_B&!SCD&SCE&SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 3046.65;
      when : "!CLK&D&RESET_B&SCD&!SCE&!SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 3458.21;
      when : "!CLK&D&RESET_B&SCD&!SCE&SET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 3402.88;
      when : "!CLK&D&RESET_B&SCD&!SCE&SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 3335.91;
      when : "!CLK&D&RESET_B&SCD&SCE&!SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 3747.47;
      when : "!CLK&D&RESET_B&SCD&SCE&SET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 3692.14;
      when : "!CLK&D&RESET_B&SCD&SCE&SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 3107.76;
      when : "CLK&!D&!RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 2868.49;
      when : "CLK&!D&!RESET_B&!SCD&!SCE&SET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 3308.37;
      when : "CLK&!D&!RESET_B&!SCD&SCE&!SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 3069.09;
      when : "CLK&!D&!RESET_B&!SCD&SCE&SET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 3148.96;
      when : "CLK&!D&!RESET_B&SCD&!SCE&!SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 2909.68;
      when : "CLK&!D&!RESET_B&SCD&!SCE&SET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 3749.07;
      when : "CLK&!D&!RESET_B&SCD&SCE&!SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 4023.31;
      when : "CLK&!D&!RESET_B&SCD&SCE&SET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 3195.13;
      when : "CLK&!D&RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 3458.46;
      when : "CLK&!D&RESET_B&!SCD&!SCE&SET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 3551.36;
      when : "CLK&!D&RESET_B&!SCD&!SCE&SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 3395.68;
      when : "CLK&!D&RESET_B&!SCD&SCE&!SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 3659.05;
      when : "CLK&!D&RESET_B&!SCD&SCE&SET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 3751.96;
      when : "CLK&!D&RESET_B&!SCD&SCE&SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 3236.27;
      when : "CLK&!D&RESET_B&SCD&!SCE&!SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 3499.65;
      when : "CLK&!D&RESET_B&SCD&!SCE&SET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 3592.54;
      when : "CLK&!D&RESET_B&SCD&!SCE&SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 3836.38;
      when : "CLK&!D&RESET_B&SCD&SCE&!SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 4613.29;
      when : "CLK&!D&RESET_B&SCD&SCE&SET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 4192.66;
      when : "CLK&!D&RESET_B&SCD&SCE&SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 3378.23;
      when : "CLK&D&!RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 3652.51;
      when : "CLK&D&!RESET_B&!SCD&!SCE&SET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 3342.43;
      when : "CLK&D&!RESET_B&!SCD&SCE&!SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 3103.15;
      when : "CLK&D&!RESET_B&!SCD&SCE&SET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 3246.52;
      when : "CLK&D&!RESET_B&SCD&!SCE&!SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 3520.76;
      when : "CLK&D&!RESET_B&SCD&!SCE&SET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 3535.78;
      when : "CLK&D&!RESET_B&SCD&SCE&!SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 3810.02;
      when : "CLK&D&!RESET_B&SCD&SCE&SET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 3465.61;
      when : "CLK&D&RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 4242.48;
      when : "CLK&D&RESET_B&!SCD&!SCE&SET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 3821.85;
      when : "CLK&D&RESET_B&!SCD&!SCE&SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 3429.75;
      when : "CLK&D&RESET_B&!SCD&SCE&!SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 3693.11;
      when : "CLK&D&RESET_B&!SCD&SCE&SET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 3785.97;
      when : "CLK&D&RESET_B&!SCD&SCE&SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 3333.83;
      when : "CLK&D&RESET_B&SCD&!SCE&!SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 4110.73;
      when : "CLK&D&RESET_B&SCD&!SCE&SET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 3690.06;
      when : "CLK&D&RESET_B&SCD&!SCE&SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 3623.08;
      when : "CLK&D&RESET_B&SCD&SCE&!SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 4400;
      when : "CLK&D&RESET_B&SCD&SCE&SET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 3979.31;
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
            "0.44187, 0.462417, 0.485172, 0.532646, 0.599586, 0.711308, 0.896771, 1.20812, 1.72628", \
            "0.47714, 0.497702, 0.520485, 0.567979, 0.635142, 0.746502, 0.933252, 1.24358, 1.76093", \
            "0.511003, 0.531567, 0.554359, 0.601867, 0.669002, 0.780502, 0.966442, 1.27764, 1.79477", \
            "0.56406, 0.584623, 0.607403, 0.65493, 0.721976, 0.833273, 1.01949, 1.33083, 1.84814", \
            "0.639298, 0.659853, 0.682643, 0.730138, 0.79714, 0.908343, 1.0947, 1.40527, 1.92274", \
            "0.740157, 0.760717, 0.783491, 0.830954, 0.898033, 1.00937, 1.1954, 1.50622, 2.02381", \
            "0.870674, 0.891247, 0.91402, 0.961545, 1.0286, 1.1396, 1.32615, 1.63718, 2.15438" \
          );
        }
        rise_transition (delay_sg13g2_sdfbbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0303354, 0.0591762, 0.0915795, 0.159478, 0.255363, 0.414402, 0.681062, 1.12575, 1.86689", \
            "0.0303265, 0.0591822, 0.0915605, 0.159489, 0.255384, 0.414421, 0.68114, 1.12577, 1.86687", \
            "0.0303431, 0.0591948, 0.0915833, 0.15948, 0.255374, 0.414491, 0.681075, 1.12573, 1.86686", \
            "0.0303467, 0.0591953, 0.0915544, 0.159528, 0.255379, 0.414417, 0.681079, 1.12573, 1.86689", \
            "0.0303364, 0.0591924, 0.0915942, 0.159543, 0.25546, 0.414513, 0.681073, 1.12576, 1.86688", \
            "0.0303653, 0.0592381, 0.0916011, 0.159498, 0.255359, 0.414491, 0.681124, 1.12575, 1.86689", \
            "0.0304904, 0.0592638, 0.0916112, 0.159538, 0.255432, 0.414424, 0.681085, 1.12571, 1.86689" \
          );
        }
        cell_fall (delay_sg13g2_sdfbbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.369747, 0.391191, 0.412039, 0.453237, 0.510567, 0.605506, 0.763403, 1.02811, 1.46797", \
            "0.40385, 0.425311, 0.446169, 0.487437, 0.544698, 0.639462, 0.79818, 1.06148, 1.50175", \
            "0.436098, 0.457551, 0.478427, 0.519693, 0.576919, 0.671711, 0.829744, 1.09477, 1.53426", \
            "0.4889, 0.510354, 0.531228, 0.572477, 0.629753, 0.724626, 0.882678, 1.14682, 1.58654", \
            "0.567105, 0.588553, 0.609423, 0.650673, 0.707988, 0.802679, 0.961016, 1.22493, 1.66475", \
            "0.677891, 0.699336, 0.720191, 0.761447, 0.818745, 0.913285, 1.07166, 1.33587, 1.77576", \
            "0.828543, 0.849937, 0.870796, 0.912037, 0.969306, 1.06387, 1.22216, 1.48668, 1.92622" \
          );
        }
        fall_transition (delay_sg13g2_sdfbbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0257649, 0.0505457, 0.0764236, 0.130071, 0.20627, 0.33305, 0.545502, 0.899891, 1.49066", \
            "0.0257686, 0.0505518, 0.0763969, 0.1301, 0.206221, 0.333008, 0.545582, 0.8999, 1.49062", \
            "0.0257567, 0.0505542, 0.0763863, 0.13014, 0.206236, 0.332969, 0.545489, 0.899946, 1.49063", \
            "0.0257839, 0.0505313, 0.0764177, 0.130091, 0.206227, 0.333041, 0.545487, 0.899928, 1.49066", \
            "0.0257952, 0.0505574, 0.0764292, 0.130123, 0.206307, 0.332956, 0.545522, 0.899896, 1.49066", \
            "0.0258116, 0.0505632, 0.0763954, 0.130087, 0.206269, 0.333033, 0.545483, 0.899888, 1.49064", \
            "0.0260475, 0.0506283, 0.0764265, 0.130117, 0.206259, 0.332964, 0.545582, 0.899957, 1.49064" \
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
            "0.300523, 0.321764, 0.342551, 0.383709, 0.441078, 0.535763, 0.694346, 0.957685, 1.39779", \
            "0.335212, 0.356468, 0.377266, 0.418516, 0.475798, 0.570502, 0.728726, 0.99304, 1.43219", \
            "0.369814, 0.391077, 0.411881, 0.453123, 0.510455, 0.605117, 0.763277, 1.02728, 1.46711", \
            "0.430399, 0.451657, 0.472466, 0.513703, 0.570986, 0.665631, 0.823987, 1.08832, 1.52807", \
            "0.520615, 0.541736, 0.562518, 0.603731, 0.661043, 0.755642, 0.91427, 1.17813, 1.61786", \
            "0.64428, 0.665075, 0.685756, 0.726924, 0.784182, 0.878726, 1.0373, 1.30127, 1.74058", \
            "0.806089, 0.826026, 0.846485, 0.887505, 0.944656, 1.03921, 1.19765, 1.46113, 1.90078" \
          );
        }
        fall_transition (delay_sg13g2_sdfbbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0266261, 0.0511517, 0.0768882, 0.130503, 0.206625, 0.333263, 0.545565, 0.899936, 1.49064", \
            "0.02663, 0.0511662, 0.0768943, 0.130513, 0.206576, 0.333284, 0.545603, 0.899959, 1.49066", \
            "0.0266504, 0.0511329, 0.0768833, 0.130537, 0.206618, 0.333237, 0.545563, 0.899893, 1.49065", \
            "0.0266336, 0.0511362, 0.0768859, 0.130533, 0.206636, 0.333188, 0.545567, 0.899947, 1.49062", \
            "0.0267669, 0.051223, 0.0769551, 0.130577, 0.206654, 0.333183, 0.54559, 0.89994, 1.49063", \
            "0.0271237, 0.0514605, 0.0770593, 0.13061, 0.206632, 0.33319, 0.545596, 0.899943, 1.49066", \
            "0.0280217, 0.0520223, 0.0774777, 0.130775, 0.206732, 0.333204, 0.545623, 0.89989, 1.49066" \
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
            "0.180767, 0.204134, 0.227934, 0.276069, 0.343441, 0.454661, 0.641312, 0.951622, 1.46851", \
            "0.215282, 0.23868, 0.262495, 0.310672, 0.377893, 0.489099, 0.675715, 0.985735, 1.50389", \
            "0.250158, 0.27359, 0.297402, 0.345592, 0.412864, 0.52403, 0.710234, 1.02157, 1.53884", \
            "0.316825, 0.339746, 0.363384, 0.411482, 0.478759, 0.590009, 0.776105, 1.08691, 1.60454", \
            "0.421076, 0.441486, 0.46428, 0.511713, 0.57873, 0.68993, 0.876413, 1.18647, 1.70423", \
            "0.562204, 0.579428, 0.600956, 0.647409, 0.713791, 0.824617, 1.01062, 1.3215, 1.83878", \
            "0.735598, 0.75036, 0.770198, 0.815658, 0.881656, 0.992289, 1.17831, 1.4885, 2.00623" \
          );
        }
        rise_transition (delay_sg13g2_sdfbbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0259805, 0.0571074, 0.0905348, 0.159056, 0.255176, 0.414345, 0.68111, 1.1257, 1.86688", \
            "0.0260111, 0.0571419, 0.0905346, 0.15908, 0.255154, 0.414343, 0.681046, 1.12569, 1.86685", \
            "0.0260005, 0.0571624, 0.0905243, 0.159048, 0.2552, 0.414426, 0.681123, 1.12572, 1.86688", \
            "0.026327, 0.0572562, 0.0905548, 0.159083, 0.255152, 0.414351, 0.681087, 1.12569, 1.86686", \
            "0.0289939, 0.0585078, 0.0911997, 0.159323, 0.255339, 0.414423, 0.681086, 1.12569, 1.86688", \
            "0.0345453, 0.0615384, 0.0928563, 0.160047, 0.255694, 0.414484, 0.681078, 1.12574, 1.86687", \
            "0.0443599, 0.0681289, 0.0965734, 0.161747, 0.256428, 0.414924, 0.68116, 1.1257, 1.86686" \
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
            "0.303207, 0.343385, 0.374017, 0.426911, 0.495815, 0.607999, 0.794465, 1.10562, 1.62322", \
            "0.337305, 0.377501, 0.408149, 0.461106, 0.529992, 0.64202, 0.82868, 1.13931, 1.65715", \
            "0.369548, 0.409744, 0.440401, 0.493351, 0.562211, 0.674353, 0.860871, 1.17217, 1.68958", \
            "0.422339, 0.462545, 0.493199, 0.546148, 0.615042, 0.727078, 0.913729, 1.22446, 1.74231", \
            "0.500512, 0.540736, 0.571393, 0.624348, 0.693268, 0.805295, 0.992031, 1.30282, 1.82047", \
            "0.611223, 0.651497, 0.682158, 0.735098, 0.803995, 0.915976, 1.10276, 1.41353, 1.93109", \
            "0.761588, 0.802063, 0.832761, 0.885723, 0.954641, 1.06665, 1.25337, 1.56427, 2.08174" \
          );
        }
        rise_transition (delay_sg13g2_sdfbbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0393968, 0.0734934, 0.10484, 0.168253, 0.260022, 0.416681, 0.682619, 1.12721, 1.86834", \
            "0.039396, 0.0734866, 0.10484, 0.16826, 0.260008, 0.416676, 0.682652, 1.12715, 1.86832", \
            "0.0394089, 0.0735016, 0.104838, 0.168265, 0.259992, 0.416674, 0.682653, 1.12716, 1.86834", \
            "0.0394201, 0.0735003, 0.10485, 0.168239, 0.260001, 0.416671, 0.682622, 1.12721, 1.86831", \
            "0.0395105, 0.0735894, 0.104933, 0.168288, 0.260081, 0.416689, 0.682661, 1.1272, 1.86834", \
            "0.0396587, 0.0736839, 0.10497, 0.168362, 0.260052, 0.416671, 0.682623, 1.12721, 1.86832", \
            "0.0401985, 0.0741089, 0.105279, 0.168503, 0.260099, 0.416719, 0.682695, 1.1272, 1.86833" \
          );
        }
        cell_fall (delay_sg13g2_sdfbbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.363705, 0.410324, 0.443523, 0.495916, 0.558577, 0.656295, 0.815091, 1.07953, 1.52037", \
            "0.398973, 0.445609, 0.478837, 0.531278, 0.594129, 0.691542, 0.851084, 1.11529, 1.55523", \
            "0.432836, 0.479474, 0.51271, 0.565174, 0.627932, 0.725605, 0.884513, 1.14969, 1.58909", \
            "0.485896, 0.532527, 0.565762, 0.618207, 0.681005, 0.778203, 0.937752, 1.20248, 1.64227", \
            "0.561136, 0.607759, 0.64099, 0.693436, 0.756139, 0.853374, 1.0126, 1.2767, 1.71713", \
            "0.661995, 0.708616, 0.741839, 0.794263, 0.857039, 0.954335, 1.11369, 1.37765, 1.81793", \
            "0.792507, 0.839134, 0.872348, 0.924812, 0.987528, 1.08476, 1.24403, 1.50889, 1.9485" \
          );
        }
        fall_transition (delay_sg13g2_sdfbbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0481207, 0.0810968, 0.107122, 0.155339, 0.223738, 0.343412, 0.551456, 0.904112, 1.49447", \
            "0.0481213, 0.0810857, 0.107145, 0.155346, 0.223795, 0.343413, 0.551551, 0.904117, 1.49448", \
            "0.0481219, 0.0810826, 0.107134, 0.155334, 0.223748, 0.34338, 0.551461, 0.904119, 1.49451", \
            "0.0481317, 0.0811033, 0.10712, 0.15542, 0.223739, 0.343382, 0.551459, 0.904143, 1.49451", \
            "0.048134, 0.0810898, 0.107184, 0.155389, 0.223893, 0.343448, 0.551452, 0.904098, 1.49451", \
            "0.0481515, 0.0811119, 0.107154, 0.155381, 0.223764, 0.343443, 0.551526, 0.904115, 1.49451", \
            "0.0481937, 0.0811267, 0.107194, 0.155453, 0.223755, 0.343459, 0.55144, 0.904143, 1.49449" \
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
            "0.231394, 0.273723, 0.306289, 0.362729, 0.434386, 0.54695, 0.733747, 1.04408, 1.56193", \
            "0.266082, 0.308426, 0.341004, 0.397535, 0.469109, 0.581705, 0.76822, 1.07916, 1.59666", \
            "0.300685, 0.343031, 0.37561, 0.43213, 0.50373, 0.616347, 0.802972, 1.11348, 1.63103", \
            "0.36128, 0.403587, 0.436145, 0.492657, 0.564267, 0.676948, 0.863707, 1.17442, 1.69215", \
            "0.450897, 0.493607, 0.526273, 0.582839, 0.654437, 0.76709, 0.953764, 1.26455, 1.78202", \
            "0.572984, 0.616827, 0.649819, 0.706528, 0.778016, 0.890627, 1.07735, 1.38807, 1.90579", \
            "0.730415, 0.777544, 0.811538, 0.868757, 0.940078, 1.05257, 1.23925, 1.55005, 2.06773" \
          );
        }
        rise_transition (delay_sg13g2_sdfbbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0411893, 0.0777291, 0.111282, 0.176109, 0.266263, 0.419653, 0.682359, 1.12603, 1.86715", \
            "0.0412038, 0.0777568, 0.111287, 0.176103, 0.266214, 0.419576, 0.682423, 1.12604, 1.86714", \
            "0.0411956, 0.0777543, 0.111301, 0.176087, 0.266245, 0.419596, 0.682405, 1.12609, 1.86717", \
            "0.0412388, 0.0777828, 0.111319, 0.176112, 0.26627, 0.419619, 0.682387, 1.12603, 1.86717", \
            "0.0422835, 0.0785618, 0.11193, 0.176303, 0.266303, 0.419508, 0.682416, 1.12604, 1.86717", \
            "0.0448887, 0.0805302, 0.113342, 0.176946, 0.266424, 0.419451, 0.682326, 1.12604, 1.86714", \
            "0.0514821, 0.0858292, 0.117154, 0.178739, 0.266973, 0.419387, 0.682262, 1.1261, 1.86715" \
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
            "0.11864, 0.153725, 0.18099, 0.227981, 0.289132, 0.385484, 0.543882, 0.807564, 1.24731", \
            "0.153266, 0.188186, 0.215453, 0.262548, 0.323715, 0.420043, 0.578401, 0.842296, 1.28187", \
            "0.188266, 0.222994, 0.250259, 0.297367, 0.358626, 0.454987, 0.613424, 0.877248, 1.31706", \
            "0.252445, 0.288943, 0.31643, 0.363322, 0.424537, 0.520841, 0.67935, 0.943375, 1.38314", \
            "0.344923, 0.389538, 0.420125, 0.468188, 0.529924, 0.625853, 0.784258, 1.04817, 1.48793", \
            "0.467674, 0.525991, 0.559945, 0.614554, 0.677352, 0.773155, 0.931482, 1.19534, 1.63492", \
            "0.623072, 0.694926, 0.740109, 0.806716, 0.871143, 0.966337, 1.12396, 1.38737, 1.82711" \
          );
        }
        fall_transition (delay_sg13g2_sdfbbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0317405, 0.0613737, 0.088513, 0.141783, 0.214332, 0.336709, 0.545041, 0.897764, 1.48833", \
            "0.03172, 0.0614389, 0.088564, 0.141832, 0.21436, 0.336589, 0.544982, 0.897698, 1.48836", \
            "0.0318697, 0.0616067, 0.0886662, 0.1418, 0.214206, 0.336468, 0.544899, 0.897742, 1.48838", \
            "0.0370877, 0.0643591, 0.0901694, 0.142122, 0.21417, 0.336222, 0.544851, 0.897686, 1.48834", \
            "0.050834, 0.0778564, 0.101666, 0.149173, 0.2172, 0.336981, 0.544643, 0.897681, 1.48836", \
            "0.0737349, 0.10174, 0.124754, 0.165054, 0.225771, 0.340046, 0.545981, 0.898412, 1.4886", \
            "0.106034, 0.140646, 0.163858, 0.192809, 0.240441, 0.344506, 0.547177, 0.899526, 1.48973" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00356372;
      rise_capacitance : 0.00355967;
      rise_capacitance_range (0.00355715, 0.00355967);
      fall_capacitance : 0.00356372;
      fall_capacitance_range (0.00356199, 0.00356372);
      max_transition : 2.5074;
    }
    pin (D) {
      direction : input;
      capacitance : 0.00202352;
      rise_capacitance : 0.00202203;
      rise_capacitance_range (0.0011083, 0.00202203);
      fall_capacitance : 0.00202352;
      fall_capacitance_range (0.00114925, 0.00202352);
      max_transition : 2.5074;
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.002019;
      rise_capacitance : 0.002019;
      rise_capacitance_range (0.00201774, 0.002019);
      fall_capacitance : 0.00201891;
      fall_capacitance_range (0.00201775, 0.00201891);
      max_transition : 2.5074;
    }
    pin (SCD) {
      direction : input;
      capacitance : 0.00185381;
      rise_capacitance : 0.00185381;
      rise_capacitance_range (0.00142155, 0.00185381);
      fall_capacitance : 0.00184756;
      fall_capacitance_range (0.00141822, 0.00184756);
      max_transition : 2.5074;
    }
    pin (SCE) {
      direction : input;
      capacitance : 0.00395264;
      rise_capacitance : 0.00395264;
      rise_capacitance_range (0.00295767, 0.00395264);
      fall_capacitance : 0.00395205;
      fall_capacitance_range (0.00302525, 0.00395205);
      max_transition : 2.5074;
    }
    pin (SET_B) {
      direction : input;
      capacitance : 0.00581208;
      rise_capacitance : 0.00581208;
      rise_capacitance_range (0.00440036, 0.00581208);
      fall_capacitance : 0.00573916;
      fall_capacitance_range (0.0043961, 0.00573916);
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
