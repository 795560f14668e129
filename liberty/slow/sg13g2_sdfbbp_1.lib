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
            "0.477138, 0.497705, 0.520489, 0.567998, 0.635142, 0.746497, 0.933255, 1.24358, 1.76093", \
            "0.511001, 0.531567, 0.554341, 0.60191, 0.668904, 0.780573, 0.966428, 1.27773, 1.79477", \
            "0.564062, 0.584634, 0.607406, 0.654928, 0.721982, 0.833256, 1.01947, 1.33083, 1.84814", \
            "0.639295, 0.659859, 0.682619, 0.730164, 0.797239, 0.908343, 1.09467, 1.40526, 1.92275", \
            "0.740156, 0.760719, 0.783501, 0.831001, 0.898067, 1.00934, 1.19551, 1.50622, 2.0238", \
            "0.870675, 0.891265, 0.914026, 0.961542, 1.02853, 1.13977, 1.32638, 1.6372, 2.15438" \
          );
        }
        rise_transition (delay_sg13g2_sdfbbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0303354, 0.0591762, 0.0915795, 0.159478, 0.255363, 0.414402, 0.681062, 1.12575, 1.86689", \
            "0.0303253, 0.0591839, 0.0915805, 0.159494, 0.255378, 0.414419, 0.681136, 1.12577, 1.86687", \
            "0.0303651, 0.0591709, 0.0915852, 0.159484, 0.255352, 0.414504, 0.68107, 1.12573, 1.86686", \
            "0.0303424, 0.0591813, 0.0915993, 0.159498, 0.255373, 0.414425, 0.681081, 1.12573, 1.86689", \
            "0.0303632, 0.0591822, 0.0915738, 0.15949, 0.255396, 0.414504, 0.681072, 1.12576, 1.86688", \
            "0.0303974, 0.0592339, 0.0915688, 0.159481, 0.25536, 0.414424, 0.681125, 1.12573, 1.86689", \
            "0.030526, 0.0592375, 0.0915912, 0.159518, 0.255443, 0.414397, 0.681145, 1.12576, 1.86689" \
          );
        }
        cell_fall (delay_sg13g2_sdfbbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.369747, 0.391191, 0.412039, 0.453237, 0.510567, 0.605506, 0.763403, 1.02811, 1.46797", \
            "0.403845, 0.425304, 0.446178, 0.487429, 0.544701, 0.63946, 0.798178, 1.06148, 1.50175", \
            "0.436098, 0.457556, 0.478426, 0.519698, 0.576921, 0.6717, 0.829742, 1.09475, 1.53426", \
            "0.488899, 0.510361, 0.531223, 0.572487, 0.629757, 0.724617, 0.882686, 1.14682, 1.58654", \
            "0.567104, 0.588558, 0.609419, 0.650674, 0.70798, 0.80265, 0.960994, 1.22493, 1.66475", \
            "0.67789, 0.699336, 0.720196, 0.761435, 0.818748, 0.913329, 1.07173, 1.33588, 1.77576", \
            "0.82853, 0.849929, 0.870761, 0.911986, 0.969356, 1.06399, 1.22213, 1.48667, 1.92622" \
          );
        }
        fall_transition (delay_sg13g2_sdfbbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0257649, 0.0505457, 0.0764236, 0.130071, 0.20627, 0.33305, 0.545502, 0.899891, 1.49066", \
            "0.025776, 0.0505331, 0.076395, 0.130098, 0.206224, 0.333, 0.545584, 0.899898, 1.49062", \
            "0.0257603, 0.0505342, 0.0764108, 0.130097, 0.206227, 0.332969, 0.545491, 0.899948, 1.49063", \
            "0.025774, 0.050536, 0.076391, 0.130071, 0.206223, 0.33303, 0.545487, 0.899924, 1.49066", \
            "0.0258204, 0.0505907, 0.0763744, 0.13008, 0.206226, 0.332967, 0.545492, 0.899895, 1.49066", \
            "0.0258138, 0.0506213, 0.0764564, 0.130081, 0.206242, 0.332982, 0.54555, 0.899884, 1.49064", \
            "0.0259603, 0.0506379, 0.0765699, 0.13012, 0.206262, 0.333054, 0.545537, 0.899927, 1.49065" \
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
            "0.335212, 0.356467, 0.377268, 0.418515, 0.475798, 0.5705, 0.728725, 0.99304, 1.43219", \
            "0.369818, 0.391073, 0.411875, 0.453123, 0.510389, 0.605122, 0.763281, 1.0273, 1.46711", \
            "0.430397, 0.451656, 0.472469, 0.513722, 0.570997, 0.66564, 0.823996, 1.08832, 1.52807", \
            "0.520613, 0.541739, 0.562511, 0.603735, 0.661044, 0.755619, 0.914254, 1.17812, 1.61786", \
            "0.64428, 0.665078, 0.68576, 0.726939, 0.78419, 0.878724, 1.03724, 1.30127, 1.74058", \
            "0.806098, 0.826031, 0.846488, 0.887482, 0.944684, 1.03915, 1.19773, 1.4611, 1.90078" \
          );
        }
        fall_transition (delay_sg13g2_sdfbbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0266261, 0.0511517, 0.0768882, 0.130503, 0.206625, 0.333263, 0.545565, 0.899936, 1.49064", \
            "0.0266317, 0.05114, 0.0768715, 0.130504, 0.206573, 0.333283, 0.545598, 0.899958, 1.49066", \
            "0.0266417, 0.0511362, 0.076865, 0.130506, 0.206572, 0.333222, 0.545564, 0.899892, 1.49065", \
            "0.026643, 0.0511507, 0.076889, 0.130516, 0.206644, 0.333194, 0.545567, 0.899942, 1.49062", \
            "0.0267657, 0.0512182, 0.0769815, 0.13057, 0.206654, 0.333182, 0.545617, 0.899949, 1.49063", \
            "0.0270815, 0.0514228, 0.0771233, 0.130626, 0.206694, 0.333173, 0.545582, 0.899955, 1.49066", \
            "0.0280381, 0.05202, 0.0774209, 0.130865, 0.206795, 0.333232, 0.545575, 0.899895, 1.49066" \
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
            "0.184033, 0.207361, 0.231105, 0.27922, 0.346651, 0.458016, 0.64436, 0.954851, 1.47176", \
            "0.218523, 0.241891, 0.265634, 0.313811, 0.381124, 0.492424, 0.679069, 0.988849, 1.507", \
            "0.253509, 0.276906, 0.300639, 0.348825, 0.416203, 0.527439, 0.713399, 1.02477, 1.54213", \
            "0.321059, 0.343988, 0.367595, 0.415715, 0.483113, 0.594284, 0.780457, 1.09127, 1.60878", \
            "0.428139, 0.448572, 0.471347, 0.518846, 0.585782, 0.697016, 0.883264, 1.19368, 1.71121", \
            "0.576807, 0.593649, 0.614867, 0.661074, 0.727364, 0.837961, 1.02372, 1.3344, 1.85165", \
            "0.771756, 0.78492, 0.804117, 0.84809, 0.913207, 1.02299, 1.2083, 1.51834, 2.03526" \
          );
        }
        rise_transition (delay_sg13g2_sdfbbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0261398, 0.0571701, 0.0905522, 0.159113, 0.255266, 0.41445, 0.681216, 1.12574, 1.86688", \
            "0.0261527, 0.0571698, 0.0905527, 0.159119, 0.255277, 0.414468, 0.681123, 1.1257, 1.86687", \
            "0.0261827, 0.0571759, 0.090562, 0.15912, 0.255285, 0.414507, 0.681192, 1.12572, 1.86686", \
            "0.0265111, 0.0573509, 0.0906771, 0.159217, 0.255268, 0.414502, 0.681138, 1.12572, 1.86687", \
            "0.0294944, 0.0588001, 0.0914382, 0.159536, 0.255486, 0.414547, 0.681187, 1.12572, 1.86688", \
            "0.0360117, 0.0623868, 0.0933749, 0.160382, 0.255868, 0.414761, 0.681308, 1.12577, 1.86689", \
            "0.0468951, 0.0701885, 0.0978976, 0.162381, 0.256961, 0.415402, 0.681594, 1.12582, 1.86688" \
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
            "0.180855, 0.204215, 0.228009, 0.276135, 0.343521, 0.454745, 0.641388, 0.951703, 1.46859", \
            "0.215368, 0.238762, 0.262571, 0.310749, 0.377974, 0.489177, 0.675794, 0.985809, 1.50396", \
            "0.250243, 0.273671, 0.297479, 0.345649, 0.412958, 0.524127, 0.710309, 1.02159, 1.53892", \
            "0.316918, 0.339828, 0.363469, 0.411599, 0.478845, 0.59008, 0.776196, 1.08699, 1.60462", \
            "0.421222, 0.441635, 0.464407, 0.511854, 0.578841, 0.69005, 0.876567, 1.1866, 1.70436", \
            "0.562528, 0.579709, 0.601242, 0.647639, 0.714079, 0.824878, 1.01091, 1.32175, 1.83902", \
            "0.735936, 0.75069, 0.770705, 0.816295, 0.88229, 0.99281, 1.17881, 1.48901, 2.00676" \
          );
        }
        rise_transition (delay_sg13g2_sdfbbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0259857, 0.0571085, 0.0905293, 0.159056, 0.255176, 0.414345, 0.681111, 1.1257, 1.86688", \
            "0.0260272, 0.0571154, 0.090541, 0.159091, 0.255154, 0.41435, 0.681047, 1.12569, 1.86685", \
            "0.0260385, 0.0571216, 0.0905124, 0.159096, 0.255203, 0.414434, 0.681125, 1.12572, 1.86688", \
            "0.0263377, 0.0572523, 0.0905556, 0.159059, 0.255142, 0.414363, 0.681099, 1.12569, 1.86686", \
            "0.0290164, 0.0585049, 0.0912278, 0.159305, 0.255248, 0.414454, 0.681066, 1.12569, 1.86687", \
            "0.0345673, 0.061548, 0.092838, 0.160054, 0.255622, 0.414473, 0.681072, 1.12574, 1.86687", \
            "0.044404, 0.0680882, 0.096682, 0.161682, 0.256437, 0.414838, 0.681148, 1.12575, 1.86686" \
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
            "0.236486, 0.257927, 0.278847, 0.320267, 0.377782, 0.472733, 0.631608, 0.89577, 1.33554", \
            "0.266794, 0.288239, 0.30918, 0.350622, 0.40813, 0.503272, 0.661329, 0.926243, 1.36641", \
            "0.294888, 0.316327, 0.337242, 0.378677, 0.43616, 0.531091, 0.690024, 0.953896, 1.39424", \
            "0.350878, 0.3722, 0.393076, 0.434434, 0.49191, 0.586732, 0.745626, 1.00976, 1.44952", \
            "0.448286, 0.468356, 0.488904, 0.530051, 0.587382, 0.682066, 0.840495, 1.10509, 1.54501", \
            "0.59304, 0.610505, 0.630312, 0.670862, 0.727895, 0.822386, 0.980751, 1.24452, 1.68465", \
            "0.793769, 0.807179, 0.82575, 0.865083, 0.921539, 1.01556, 1.17331, 1.43686, 1.8764" \
          );
        }
        fall_transition (delay_sg13g2_sdfbbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0265594, 0.0510908, 0.0768291, 0.130506, 0.206569, 0.33319, 0.545689, 0.900046, 1.49067", \
            "0.0265754, 0.0511229, 0.0768512, 0.13049, 0.206573, 0.333247, 0.545748, 0.900032, 1.49063", \
            "0.0265592, 0.0511146, 0.0768381, 0.1305, 0.206583, 0.333207, 0.545698, 0.900013, 1.49066", \
            "0.0266599, 0.0511525, 0.0768584, 0.130532, 0.206589, 0.333208, 0.545773, 0.899995, 1.49067", \
            "0.0284436, 0.0522269, 0.0775751, 0.13089, 0.20678, 0.333253, 0.545703, 0.900021, 1.49065", \
            "0.0329986, 0.055093, 0.0794802, 0.132017, 0.20752, 0.3336, 0.545822, 0.900035, 1.49064", \
            "0.0426863, 0.0616479, 0.0840044, 0.134688, 0.209323, 0.334684, 0.546324, 0.900259, 1.4907" \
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
            "0.337301, 0.377498, 0.408155, 0.4611, 0.529993, 0.642021, 0.828679, 1.13931, 1.65715", \
            "0.369549, 0.409748, 0.4404, 0.493362, 0.56221, 0.674341, 0.86087, 1.17216, 1.68958", \
            "0.422337, 0.462547, 0.4932, 0.546146, 0.615056, 0.727076, 0.913724, 1.22446, 1.74231", \
            "0.500509, 0.540737, 0.571393, 0.624341, 0.693236, 0.805287, 0.992037, 1.30282, 1.82047", \
            "0.611224, 0.6515, 0.682152, 0.735081, 0.803979, 0.915973, 1.10276, 1.41352, 1.93109", \
            "0.761585, 0.802061, 0.832745, 0.885686, 0.954611, 1.06661, 1.25336, 1.56427, 2.08174" \
          );
        }
        rise_transition (delay_sg13g2_sdfbbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0393968, 0.0734934, 0.10484, 0.168253, 0.260022, 0.416681, 0.682619, 1.12721, 1.86834", \
            "0.039399, 0.073483, 0.104851, 0.168254, 0.260016, 0.416675, 0.682657, 1.12715, 1.86832", \
            "0.0394043, 0.0734843, 0.104867, 0.168241, 0.259996, 0.416666, 0.682649, 1.12715, 1.86834", \
            "0.039427, 0.0735204, 0.104891, 0.16829, 0.260008, 0.416671, 0.68262, 1.12721, 1.86831", \
            "0.0394903, 0.0735675, 0.10491, 0.168258, 0.260034, 0.4167, 0.682641, 1.12719, 1.86834", \
            "0.0396497, 0.0736751, 0.105039, 0.168324, 0.260111, 0.416686, 0.682648, 1.12721, 1.86832", \
            "0.0402828, 0.0741111, 0.105266, 0.168597, 0.260093, 0.416707, 0.682637, 1.12719, 1.86834" \
          );
        }
        cell_fall (delay_sg13g2_sdfbbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.363705, 0.410324, 0.443523, 0.495916, 0.558577, 0.656295, 0.815091, 1.07953, 1.52037", \
            "0.398971, 0.445606, 0.478832, 0.531278, 0.594129, 0.691542, 0.851083, 1.11529, 1.55523", \
            "0.432835, 0.47947, 0.512697, 0.565189, 0.627925, 0.725682, 0.884508, 1.14977, 1.58909", \
            "0.485895, 0.532531, 0.565756, 0.61821, 0.681011, 0.778188, 0.937755, 1.20248, 1.64227", \
            "0.561137, 0.607762, 0.640981, 0.693407, 0.756191, 0.853391, 1.0126, 1.27669, 1.71713", \
            "0.66199, 0.70862, 0.741846, 0.794276, 0.857021, 0.954308, 1.11371, 1.37763, 1.81793", \
            "0.792502, 0.839128, 0.87236, 0.924789, 0.987548, 1.08477, 1.2441, 1.50888, 1.9485" \
          );
        }
        fall_transition (delay_sg13g2_sdfbbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0481207, 0.0810968, 0.107122, 0.155339, 0.223738, 0.343412, 0.551456, 0.904112, 1.49447", \
            "0.0481311, 0.0810894, 0.107156, 0.155344, 0.223788, 0.343414, 0.551551, 0.904118, 1.49448", \
            "0.0481223, 0.0810984, 0.107135, 0.155354, 0.223749, 0.343393, 0.551464, 0.904121, 1.49451", \
            "0.0481325, 0.0811001, 0.107141, 0.155382, 0.223768, 0.343388, 0.551455, 0.904139, 1.49451", \
            "0.0481231, 0.0811259, 0.107126, 0.155353, 0.223822, 0.343491, 0.551455, 0.904091, 1.49451", \
            "0.0481397, 0.0811011, 0.107147, 0.155419, 0.223812, 0.343496, 0.551452, 0.904138, 1.49451", \
            "0.0482023, 0.0811448, 0.107209, 0.155434, 0.22379, 0.343383, 0.55147, 0.904146, 1.49448" \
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
            "0.266081, 0.308424, 0.341002, 0.397531, 0.469109, 0.581705, 0.76822, 1.07916, 1.59666", \
            "0.300687, 0.34303, 0.375605, 0.43213, 0.503719, 0.616357, 0.802972, 1.11351, 1.63103", \
            "0.361279, 0.403587, 0.436142, 0.492665, 0.564262, 0.676951, 0.863708, 1.17442, 1.69214", \
            "0.450896, 0.493609, 0.526272, 0.582836, 0.654435, 0.767082, 0.953761, 1.26455, 1.78202", \
            "0.572987, 0.616826, 0.64982, 0.706536, 0.778013, 0.890624, 1.07737, 1.38808, 1.90579", \
            "0.73041, 0.777542, 0.811536, 0.868737, 0.940081, 1.05259, 1.23926, 1.55005, 2.06773" \
          );
        }
        rise_transition (delay_sg13g2_sdfbbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0411893, 0.0777291, 0.111282, 0.176109, 0.266263, 0.419653, 0.682359, 1.12603, 1.86715", \
            "0.0411898, 0.0777393, 0.111292, 0.176104, 0.266219, 0.41958, 0.682426, 1.12604, 1.86714", \
            "0.0411966, 0.0777306, 0.11129, 0.176087, 0.266219, 0.419595, 0.682402, 1.12609, 1.86717", \
            "0.0412324, 0.0777937, 0.111351, 0.176119, 0.266252, 0.419644, 0.682374, 1.12604, 1.86717", \
            "0.0423073, 0.0785666, 0.111901, 0.176314, 0.266274, 0.419571, 0.682409, 1.12603, 1.86717", \
            "0.0449345, 0.0805636, 0.113311, 0.177003, 0.266396, 0.419431, 0.682348, 1.12605, 1.86714", \
            "0.0514988, 0.0859255, 0.117114, 0.178705, 0.26701, 0.419458, 0.682269, 1.12606, 1.86715" \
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
            "0.121497, 0.156896, 0.184496, 0.233115, 0.29679, 0.395103, 0.555002, 0.819368, 1.25957", \
            "0.156087, 0.191328, 0.218936, 0.267713, 0.331385, 0.42968, 0.589527, 0.854044, 1.29414", \
            "0.191168, 0.226237, 0.253857, 0.302786, 0.366488, 0.464843, 0.624758, 0.889247, 1.3295", \
            "0.256323, 0.293103, 0.321043, 0.3705, 0.433842, 0.531743, 0.691705, 0.956369, 1.39659", \
            "0.351155, 0.396427, 0.42807, 0.480851, 0.544178, 0.641089, 0.800285, 1.0647, 1.50489", \
            "0.478195, 0.538528, 0.577966, 0.63749, 0.703019, 0.801006, 0.96062, 1.22512, 1.66504", \
            "0.642518, 0.724107, 0.776408, 0.847788, 0.919539, 1.02061, 1.18068, 1.44511, 1.88545" \
          );
        }
        fall_transition (delay_sg13g2_sdfbbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0320139, 0.062061, 0.0901547, 0.145926, 0.221581, 0.345121, 0.551696, 0.901336, 1.49113", \
            "0.0319942, 0.0621418, 0.0902744, 0.145981, 0.221591, 0.345175, 0.551619, 0.901276, 1.49113", \
            "0.032096, 0.0623243, 0.0905002, 0.146069, 0.221597, 0.345184, 0.551588, 0.901278, 1.49111", \
            "0.0370371, 0.0651311, 0.0925172, 0.146715, 0.221908, 0.345085, 0.551324, 0.901239, 1.4911", \
            "0.0510782, 0.0798083, 0.105785, 0.154738, 0.226438, 0.346786, 0.551194, 0.9012, 1.49109", \
            "0.0753287, 0.108254, 0.132362, 0.17526, 0.241667, 0.356552, 0.556151, 0.90321, 1.49177", \
            "0.113565, 0.153945, 0.17664, 0.216112, 0.273646, 0.377166, 0.56625, 0.907974, 1.49466" \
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
            "0.118672, 0.153809, 0.18108, 0.228078, 0.289196, 0.385583, 0.544005, 0.807719, 1.2475", \
            "0.153299, 0.188269, 0.215543, 0.262644, 0.323783, 0.420142, 0.578523, 0.842446, 1.28205", \
            "0.188297, 0.223076, 0.250343, 0.297462, 0.358696, 0.455093, 0.613552, 0.877429, 1.31725", \
            "0.252477, 0.289035, 0.316523, 0.363439, 0.424619, 0.520955, 0.679489, 0.943539, 1.38334", \
            "0.344975, 0.389675, 0.420302, 0.468289, 0.530043, 0.626025, 0.784448, 1.04839, 1.4882", \
            "0.467757, 0.526245, 0.560302, 0.61476, 0.677607, 0.773447, 0.931807, 1.19572, 1.63536", \
            "0.623225, 0.695595, 0.74045, 0.807153, 0.87168, 0.966907, 1.12458, 1.38805, 1.82788" \
          );
        }
        fall_transition (delay_sg13g2_sdfbbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.031808, 0.0614217, 0.0885228, 0.141803, 0.214362, 0.336746, 0.545065, 0.897766, 1.48833", \
            "0.0317961, 0.0614924, 0.0885824, 0.141848, 0.214388, 0.336621, 0.545007, 0.8977, 1.48836", \
            "0.0319278, 0.0616371, 0.0886756, 0.141824, 0.214271, 0.336506, 0.544917, 0.897744, 1.48838", \
            "0.0371714, 0.0644148, 0.0902192, 0.142144, 0.214176, 0.336273, 0.544865, 0.897687, 1.48834", \
            "0.0509488, 0.0779699, 0.101638, 0.149222, 0.217252, 0.336994, 0.544642, 0.897682, 1.48836", \
            "0.0739407, 0.101786, 0.124826, 0.165159, 0.225931, 0.340158, 0.54605, 0.89839, 1.4886", \
            "0.106529, 0.140729, 0.163965, 0.192998, 0.24056, 0.34452, 0.547217, 0.899483, 1.48973" \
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
            "0.16788, 0.209903, 0.242533, 0.299214, 0.371091, 0.485662, 0.674268, 0.98541, 1.50313", \
            "0.198205, 0.240207, 0.272838, 0.329541, 0.40144, 0.516091, 0.704387, 1.01592, 1.5339", \
            "0.226372, 0.26825, 0.3008, 0.357483, 0.429389, 0.543946, 0.732629, 1.0437, 1.56181", \
            "0.281928, 0.324031, 0.356557, 0.41317, 0.485027, 0.59961, 0.788201, 1.09935, 1.61726", \
            "0.372023, 0.419749, 0.45471, 0.513071, 0.585, 0.699293, 0.887703, 1.19886, 1.71687", \
            "0.501676, 0.560722, 0.601727, 0.665702, 0.739748, 0.853809, 1.04255, 1.35346, 1.87129", \
            "0.676761, 0.754714, 0.808295, 0.885841, 0.965734, 1.08061, 1.26859, 1.57957, 2.09754" \
          );
        }
        rise_transition (delay_sg13g2_sdfbbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0406382, 0.0771897, 0.110988, 0.176053, 0.269375, 0.425244, 0.687859, 1.12781, 1.86733", \
            "0.0406276, 0.0772006, 0.111005, 0.176052, 0.269398, 0.425337, 0.687944, 1.12785, 1.86736", \
            "0.0406055, 0.0772074, 0.111064, 0.176123, 0.269377, 0.425238, 0.687813, 1.12781, 1.86734", \
            "0.0423489, 0.0778973, 0.111402, 0.176274, 0.269367, 0.425214, 0.6877, 1.12776, 1.86733", \
            "0.0508695, 0.0872218, 0.119424, 0.180884, 0.271562, 0.425611, 0.687456, 1.12762, 1.86733", \
            "0.0675281, 0.107885, 0.139391, 0.196146, 0.281397, 0.431347, 0.690066, 1.12834, 1.86738", \
            "0.0954854, 0.147331, 0.181436, 0.23147, 0.304909, 0.44497, 0.696497, 1.13128, 1.86906" \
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
