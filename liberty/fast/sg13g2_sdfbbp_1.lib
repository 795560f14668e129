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
  lu_table_template (delay_sg13g2_sdfbbp_1_7x9) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (sg13g2_sdfbbp_1) {
    area : 63.504;
    cell_leakage_power : 1571.64;
    leakage_power () {
      value : 1302.65;
      when : "!CLK&!D&!RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 1601.83;
      when : "!CLK&!D&!RESET_B&!SCD&!SCE&SET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 1285.04;
      when : "!CLK&!D&!RESET_B&!SCD&SCE&!SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 1584.23;
      when : "!CLK&!D&!RESET_B&!SCD&SCE&SET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 1322.12;
      when : "!CLK&!D&!RESET_B&SCD&!SCE&!SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 1621.29;
      when : "!CLK&!D&!RESET_B&SCD&!SCE&SET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 1386.88;
      when : "!CLK&!D&!RESET_B&SCD&SCE&!SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 1581.64;
      when : "!CLK&!D&!RESET_B&SCD&SCE&SET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 1447.99;
      when : "!CLK&!D&RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 1584.8;
      when : "!CLK&!D&RESET_B&!SCD&!SCE&SET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 1631.75;
      when : "!CLK&!D&RESET_B&!SCD&!SCE&SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 1430.39;
      when : "!CLK&!D&RESET_B&!SCD&SCE&!SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 1567.2;
      when : "!CLK&!D&RESET_B&!SCD&SCE&SET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 1614.14;
      when : "!CLK&!D&RESET_B&!SCD&SCE&SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 1467.46;
      when : "!CLK&!D&RESET_B&SCD&!SCE&!SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 1604.27;
      when : "!CLK&!D&RESET_B&SCD&!SCE&SET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 1651.22;
      when : "!CLK&!D&RESET_B&SCD&!SCE&SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 1526.44;
      when : "!CLK&!D&RESET_B&SCD&SCE&!SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 1610.51;
      when : "!CLK&!D&RESET_B&SCD&SCE&SET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 1635.39;
      when : "!CLK&!D&RESET_B&SCD&SCE&SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 1431.44;
      when : "!CLK&D&!RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 1626.2;
      when : "!CLK&D&!RESET_B&!SCD&!SCE&SET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 1250.23;
      when : "!CLK&D&!RESET_B&!SCD&SCE&!SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 1549.41;
      when : "!CLK&D&!RESET_B&!SCD&SCE&SET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 1432.1;
      when : "!CLK&D&!RESET_B&SCD&!SCE&!SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 1626.87;
      when : "!CLK&D&!RESET_B&SCD&!SCE&SET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 1428.16;
      when : "!CLK&D&!RESET_B&SCD&SCE&!SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 1622.92;
      when : "!CLK&D&!RESET_B&SCD&SCE&SET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 1571;
      when : "!CLK&D&RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 1655.07;
      when : "!CLK&D&RESET_B&!SCD&!SCE&SET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 1679.96;
      when : "!CLK&D&RESET_B&!SCD&!SCE&SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 1395.58;
      when : "!CLK&D&RESET_B&!SCD&SCE&!SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 1532.39;
      when : "!CLK&D&RESET_B&!SCD&SCE&SET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 1579.33;
      when : "!CLK&D&RESET_B&!SCD&SCE&SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 1571.66;
      when : "!CLK&D&RESET_B&SCD&!SCE&!SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 1655.74;
      when : "!CLK&D&RESET_B&SCD&!SCE&SET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 1680.62;
      when : "!CLK&D&RESET_B&SCD&!SCE&SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 1567.72;
      when : "!CLK&D&RESET_B&SCD&SCE&!SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 1651.79;
      when : "!CLK&D&RESET_B&SCD&SCE&SET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 1676.67;
      when : "!CLK&D&RESET_B&SCD&SCE&SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 1442.58;
      when : "CLK&!D&!RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 1620.02;
      when : "CLK&!D&!RESET_B&!SCD&!SCE&SET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 1424.97;
      when : "CLK&!D&!RESET_B&!SCD&SCE&!SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 1602.41;
      when : "CLK&!D&!RESET_B&!SCD&SCE&SET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 1462.04;
      when : "CLK&!D&!RESET_B&SCD&!SCE&!SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 1639.48;
      when : "CLK&!D&!RESET_B&SCD&!SCE&SET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 1432.15;
      when : "CLK&!D&!RESET_B&SCD&SCE&!SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 1657.66;
      when : "CLK&!D&!RESET_B&SCD&SCE&SET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 1582.14;
      when : "CLK&!D&RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 1603;
      when : "CLK&!D&RESET_B&!SCD&!SCE&SET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 1691.09;
      when : "CLK&!D&RESET_B&!SCD&!SCE&SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 1564.52;
      when : "CLK&!D&RESET_B&!SCD&SCE&!SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 1585.39;
      when : "CLK&!D&RESET_B&!SCD&SCE&SET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 1673.48;
      when : "CLK&!D&RESET_B&!SCD&SCE&SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 1601.6;
      when : "CLK&!D&RESET_B&SCD&!SCE&!SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 1622.46;
      when : "CLK&!D&RESET_B&SCD&!SCE&SET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 1710.55;
      when : "CLK&!D&RESET_B&SCD&!SCE&SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 1571.7;
      when : "CLK&!D&RESET_B&SCD&SCE&!SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 1640.64;
      when : "CLK&!D&RESET_B&SCD&SCE&SET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 1680.65;
      when : "CLK&!D&RESET_B&SCD&SCE&SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 1476.7;
      when : "CLK&D&!RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 1702.22;
      when : "CLK&D&!RESET_B&!SCD&!SCE&SET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 1390.15;
      when : "CLK&D&!RESET_B&!SCD&SCE&!SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 1567.6;
      when : "CLK&D&!RESET_B&!SCD&SCE&SET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 1477.36;
      when : "CLK&D&!RESET_B&SCD&!SCE&!SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 1702.88;
      when : "CLK&D&!RESET_B&SCD&!SCE&SET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 1473.42;
      when : "CLK&D&!RESET_B&SCD&SCE&!SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 1698.94;
      when : "CLK&D&!RESET_B&SCD&SCE&SET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 1616.26;
      when : "CLK&D&RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 1685.2;
      when : "CLK&D&RESET_B&!SCD&!SCE&SET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 1725.21;
      when : "CLK&D&RESET_B&!SCD&!SCE&SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 1529.71;
      when : "CLK&D&RESET_B&!SCD&SCE&!SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 1550.58;
      when : "CLK&D&RESET_B&!SCD&SCE&SET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 1638.67;
      when : "CLK&D&RESET_B&!SCD&SCE&SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 1616.93;
      when : "CLK&D&RESET_B&SCD&!SCE&!SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 1685.86;
      when : "CLK&D&RESET_B&SCD&!SCE&SET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 1725.88;
      when : "CLK&D&RESET_B&SCD&!SCE&SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 1612.98;
      when : "CLK&D&RESET_B&SCD&SCE&!SET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 1681.92;
      when : "CLK&D&RESET_B&SCD&SCE&SET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 1721.93;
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
            "0.185447, 0.194267, 0.203647, 0.22298, 0.250226, 0.295239, 0.370693, 0.497482, 0.707856", \
            "0.213825, 0.222643, 0.23203, 0.251379, 0.278555, 0.323862, 0.399282, 0.525682, 0.735014", \
            "0.232196, 0.241017, 0.250399, 0.269731, 0.296969, 0.342073, 0.41769, 0.544079, 0.754248", \
            "0.258112, 0.266928, 0.276305, 0.295648, 0.322856, 0.367927, 0.443439, 0.569176, 0.778842", \
            "0.293401, 0.302217, 0.311599, 0.330929, 0.358154, 0.403123, 0.478846, 0.603912, 0.815518", \
            "0.340405, 0.349232, 0.358604, 0.377945, 0.405158, 0.450288, 0.525515, 0.651377, 0.861039", \
            "0.403084, 0.411911, 0.421295, 0.440609, 0.467834, 0.512899, 0.58824, 0.714664, 0.923667" \
          );
        }
        rise_transition (delay_sg13g2_sdfbbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0133058, 0.024999, 0.0382008, 0.0661913, 0.105881, 0.171814, 0.282379, 0.466833, 0.774143", \
            "0.0133117, 0.0249999, 0.0382116, 0.0661955, 0.105876, 0.171833, 0.282384, 0.466775, 0.774144", \
            "0.0133185, 0.0250038, 0.0382165, 0.0661877, 0.105879, 0.171836, 0.2824, 0.466849, 0.774177", \
            "0.0133083, 0.0250008, 0.0381952, 0.0661848, 0.105888, 0.171838, 0.282386, 0.466782, 0.774128", \
            "0.0133332, 0.0249977, 0.0381999, 0.0661837, 0.105887, 0.171818, 0.282367, 0.466759, 0.774155", \
            "0.0133401, 0.0250382, 0.0382192, 0.0662056, 0.105877, 0.17188, 0.28242, 0.466766, 0.774118", \
            "0.0133534, 0.0250519, 0.0382361, 0.0661931, 0.105879, 0.171823, 0.282486, 0.46679, 0.774111" \
          );
        }
        cell_fall (delay_sg13g2_sdfbbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.157948, 0.166847, 0.175335, 0.191922, 0.214807, 0.252647, 0.315883, 0.421389, 0.597752", \
            "0.185402, 0.194301, 0.202794, 0.219392, 0.242316, 0.280125, 0.343351, 0.450006, 0.625114", \
            "0.20433, 0.213228, 0.22172, 0.238315, 0.261236, 0.299081, 0.36226, 0.467582, 0.643855", \
            "0.232052, 0.240948, 0.249442, 0.266033, 0.288925, 0.326792, 0.389922, 0.49585, 0.671667", \
            "0.271592, 0.28048, 0.288968, 0.305548, 0.328464, 0.366261, 0.42998, 0.535316, 0.710363", \
            "0.326211, 0.33507, 0.34355, 0.360125, 0.383012, 0.420819, 0.484372, 0.589283, 0.765311", \
            "0.400668, 0.409475, 0.417941, 0.434507, 0.457381, 0.495153, 0.558324, 0.663914, 0.839042" \
          );
        }
        fall_transition (delay_sg13g2_sdfbbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0111485, 0.021256, 0.0317959, 0.053789, 0.0851197, 0.137446, 0.225196, 0.371597, 0.615748", \
            "0.0111503, 0.0212635, 0.0318015, 0.053804, 0.0851182, 0.13744, 0.225214, 0.371665, 0.615665", \
            "0.011151, 0.0212542, 0.0318, 0.0538005, 0.0851357, 0.137399, 0.225175, 0.371598, 0.6157", \
            "0.0111617, 0.0212745, 0.0318181, 0.0537974, 0.0851375, 0.137402, 0.225188, 0.371612, 0.615726", \
            "0.0111863, 0.0212713, 0.0318117, 0.053799, 0.0851314, 0.137403, 0.225232, 0.371631, 0.615718", \
            "0.0112235, 0.0213305, 0.0318529, 0.0537999, 0.0851235, 0.137444, 0.225195, 0.371617, 0.615658", \
            "0.0113414, 0.0213719, 0.0319065, 0.0538206, 0.0851324, 0.13748, 0.225201, 0.371699, 0.615715" \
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
            "0.130822, 0.139626, 0.148092, 0.164674, 0.187574, 0.225332, 0.288612, 0.39387, 0.569792", \
            "0.160288, 0.169093, 0.177561, 0.194152, 0.217088, 0.25491, 0.317955, 0.423133, 0.599037", \
            "0.182088, 0.190871, 0.199338, 0.215923, 0.238835, 0.276606, 0.339885, 0.445695, 0.622082", \
            "0.212541, 0.221256, 0.229698, 0.246278, 0.269173, 0.30694, 0.370172, 0.475661, 0.650989", \
            "0.253807, 0.262371, 0.270772, 0.287311, 0.310204, 0.347961, 0.41125, 0.51659, 0.692307", \
            "0.307869, 0.316068, 0.324363, 0.340818, 0.363668, 0.401353, 0.464693, 0.570332, 0.746076", \
            "0.374523, 0.382044, 0.39014, 0.406431, 0.429166, 0.46682, 0.529899, 0.634861, 0.811199" \
          );
        }
        fall_transition (delay_sg13g2_sdfbbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0116036, 0.0215799, 0.0320455, 0.0540014, 0.0852973, 0.137527, 0.225274, 0.37168, 0.615659", \
            "0.0116148, 0.0215803, 0.0320594, 0.0540242, 0.0852919, 0.137554, 0.225278, 0.371647, 0.615758", \
            "0.0116275, 0.0216113, 0.0320549, 0.0540176, 0.0852851, 0.137508, 0.225275, 0.371764, 0.615702", \
            "0.0117146, 0.0216538, 0.0320987, 0.0540146, 0.0853392, 0.137525, 0.225297, 0.371668, 0.61572", \
            "0.0118828, 0.0217667, 0.0321722, 0.0540932, 0.0853607, 0.137523, 0.225283, 0.371673, 0.615658", \
            "0.0123364, 0.0220864, 0.0323709, 0.0541983, 0.0853903, 0.137559, 0.225307, 0.371724, 0.615757", \
            "0.0133787, 0.0227939, 0.0328574, 0.0543905, 0.0855222, 0.137617, 0.225318, 0.371652, 0.615702" \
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
            "0.0780989, 0.088015, 0.0978034, 0.117418, 0.144706, 0.18985, 0.265296, 0.391761, 0.599934", \
            "0.108797, 0.118679, 0.128442, 0.148046, 0.175341, 0.220487, 0.295831, 0.422403, 0.631854", \
            "0.134083, 0.14336, 0.152926, 0.172384, 0.199618, 0.244676, 0.319869, 0.445977, 0.655593", \
            "0.169414, 0.177741, 0.186966, 0.206148, 0.233237, 0.278225, 0.353761, 0.478848, 0.689473", \
            "0.214246, 0.221806, 0.230696, 0.249575, 0.276507, 0.321383, 0.396511, 0.521714, 0.73143", \
            "0.27096, 0.277369, 0.285588, 0.303708, 0.330181, 0.374675, 0.44969, 0.575636, 0.784355", \
            "0.340806, 0.345554, 0.353112, 0.370278, 0.396088, 0.440128, 0.514867, 0.639996, 0.849032" \
          );
        }
        rise_transition (delay_sg13g2_sdfbbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0113582, 0.0239944, 0.0376645, 0.0659426, 0.105757, 0.171762, 0.282405, 0.466759, 0.774111", \
            "0.0114067, 0.0240191, 0.0376661, 0.0659607, 0.105752, 0.171755, 0.282417, 0.466841, 0.774166", \
            "0.0120616, 0.0243393, 0.0378396, 0.0660076, 0.105778, 0.171762, 0.282423, 0.466756, 0.774104", \
            "0.0135239, 0.025126, 0.0382778, 0.0661973, 0.105858, 0.17179, 0.282358, 0.466785, 0.774171", \
            "0.0159314, 0.0266668, 0.0391584, 0.0665869, 0.106079, 0.171919, 0.28245, 0.466783, 0.774109", \
            "0.0192309, 0.0292047, 0.0406572, 0.0672299, 0.106344, 0.171981, 0.282451, 0.466755, 0.774107", \
            "0.0234228, 0.0327966, 0.0429317, 0.0681873, 0.106705, 0.172189, 0.282444, 0.466809, 0.774128" \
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
            "0.129324, 0.146599, 0.159653, 0.181904, 0.210212, 0.255771, 0.331588, 0.457554, 0.667283", \
            "0.156775, 0.174053, 0.187112, 0.209371, 0.237707, 0.283278, 0.359037, 0.485641, 0.695178", \
            "0.175694, 0.192978, 0.206033, 0.22829, 0.256623, 0.302201, 0.377932, 0.503902, 0.714257", \
            "0.203405, 0.220695, 0.233751, 0.255998, 0.284326, 0.329879, 0.405615, 0.53167, 0.741288", \
            "0.2429, 0.260216, 0.273275, 0.295527, 0.323848, 0.369394, 0.445165, 0.57111, 0.780847", \
            "0.297377, 0.314783, 0.327866, 0.350131, 0.378473, 0.42398, 0.499795, 0.625607, 0.835746", \
            "0.371575, 0.389149, 0.402288, 0.424599, 0.452968, 0.498514, 0.574162, 0.700052, 0.909822" \
          );
        }
        rise_transition (delay_sg13g2_sdfbbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0171705, 0.0318016, 0.044972, 0.0711422, 0.108786, 0.173238, 0.283212, 0.467503, 0.774782", \
            "0.0171724, 0.0318147, 0.0449665, 0.0711458, 0.108811, 0.17325, 0.283225, 0.467443, 0.774833", \
            "0.0171879, 0.0318243, 0.0449836, 0.07115, 0.108791, 0.173238, 0.283188, 0.467525, 0.774784", \
            "0.0172165, 0.03186, 0.0450086, 0.0711686, 0.108833, 0.173263, 0.283189, 0.467451, 0.774809", \
            "0.0173255, 0.0319176, 0.0450609, 0.0711873, 0.108823, 0.173277, 0.283281, 0.467449, 0.774765", \
            "0.0175774, 0.0321494, 0.04523, 0.0712977, 0.108855, 0.173276, 0.283237, 0.467475, 0.774802", \
            "0.018082, 0.0325478, 0.0455768, 0.0715166, 0.109021, 0.173333, 0.283229, 0.46748, 0.774773" \
          );
        }
        cell_fall (delay_sg13g2_sdfbbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.153797, 0.172947, 0.186735, 0.208524, 0.234269, 0.273491, 0.337429, 0.443071, 0.619821", \
            "0.182175, 0.201324, 0.215122, 0.236922, 0.262611, 0.302111, 0.365744, 0.471934, 0.647388", \
            "0.200545, 0.219695, 0.233487, 0.255279, 0.281014, 0.320359, 0.384409, 0.490099, 0.66596", \
            "0.226459, 0.245608, 0.259399, 0.281195, 0.306919, 0.346218, 0.410225, 0.515179, 0.691183", \
            "0.261748, 0.280896, 0.294687, 0.316478, 0.342193, 0.381408, 0.44536, 0.550325, 0.72706", \
            "0.30875, 0.3279, 0.341694, 0.363489, 0.389198, 0.428552, 0.492279, 0.597445, 0.773572", \
            "0.371425, 0.390584, 0.404379, 0.426175, 0.451886, 0.491154, 0.554979, 0.660854, 0.836289" \
          );
        }
        fall_transition (delay_sg13g2_sdfbbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0199317, 0.033874, 0.04501, 0.0653107, 0.0935697, 0.142668, 0.228126, 0.37352, 0.617222", \
            "0.0199364, 0.0338672, 0.0450099, 0.0652925, 0.0935526, 0.14266, 0.22814, 0.373433, 0.617246", \
            "0.0199331, 0.0338783, 0.0449969, 0.0652842, 0.0935634, 0.14267, 0.228099, 0.37346, 0.617285", \
            "0.0199333, 0.0338768, 0.0449982, 0.0653004, 0.0935762, 0.142676, 0.228146, 0.373422, 0.617178", \
            "0.0199478, 0.033878, 0.0450094, 0.0652929, 0.0936006, 0.142632, 0.228119, 0.373411, 0.617278", \
            "0.0199593, 0.0338979, 0.0450131, 0.0653135, 0.0936121, 0.142648, 0.228138, 0.373407, 0.617234", \
            "0.0199988, 0.0339159, 0.0450613, 0.0653428, 0.0935858, 0.142723, 0.228118, 0.373475, 0.617216" \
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
            "0.100801, 0.119236, 0.13321, 0.156983, 0.186334, 0.232473, 0.309062, 0.434833, 0.644994", \
            "0.130269, 0.148697, 0.162668, 0.186442, 0.215818, 0.262023, 0.338477, 0.464432, 0.673797", \
            "0.151976, 0.170455, 0.184429, 0.208194, 0.237559, 0.283756, 0.360264, 0.486302, 0.696219", \
            "0.18212, 0.200792, 0.214832, 0.238627, 0.26797, 0.31421, 0.390668, 0.5167, 0.726355", \
            "0.222671, 0.241825, 0.256018, 0.279869, 0.309154, 0.355455, 0.431837, 0.55788, 0.767795", \
            "0.274931, 0.295346, 0.309981, 0.334001, 0.363204, 0.409668, 0.486008, 0.611951, 0.821704", \
            "0.337968, 0.360936, 0.376672, 0.401093, 0.430195, 0.477344, 0.553568, 0.67951, 0.889237" \
          );
        }
        rise_transition (delay_sg13g2_sdfbbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0182778, 0.0339736, 0.0479456, 0.0744232, 0.112908, 0.176943, 0.28544, 0.467788, 0.774383", \
            "0.0182858, 0.0339885, 0.0479589, 0.074419, 0.112886, 0.176978, 0.285424, 0.467843, 0.774393", \
            "0.0185203, 0.0341416, 0.048049, 0.0744558, 0.112896, 0.17693, 0.285406, 0.46775, 0.774407", \
            "0.019047, 0.0346051, 0.0484202, 0.0746597, 0.112985, 0.176971, 0.28545, 0.467755, 0.774352", \
            "0.0202747, 0.0356168, 0.0491279, 0.0751511, 0.113207, 0.176968, 0.285305, 0.46773, 0.774351", \
            "0.0230398, 0.0380768, 0.05093, 0.0763739, 0.113853, 0.17715, 0.285358, 0.467663, 0.774418", \
            "0.0280063, 0.0431891, 0.0548347, 0.0793284, 0.115356, 0.177734, 0.285373, 0.467716, 0.774438" \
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
            "0.052431, 0.067199, 0.0784479, 0.0975699, 0.122175, 0.16076, 0.224065, 0.329381, 0.504856", \
            "0.0830678, 0.0977455, 0.108971, 0.128056, 0.15273, 0.191343, 0.254646, 0.359884, 0.535271", \
            "0.105681, 0.122273, 0.134115, 0.153381, 0.177972, 0.216475, 0.279835, 0.385135, 0.56084", \
            "0.136624, 0.156355, 0.169221, 0.189814, 0.214712, 0.253207, 0.316523, 0.421923, 0.597192", \
            "0.177126, 0.200129, 0.215041, 0.238532, 0.263729, 0.302067, 0.3652, 0.47067, 0.646217", \
            "0.227328, 0.253357, 0.27342, 0.299458, 0.324906, 0.362968, 0.425863, 0.530774, 0.70666", \
            "0.284577, 0.319503, 0.343152, 0.370837, 0.396224, 0.433866, 0.496299, 0.601092, 0.776437" \
          );
        }
        fall_transition (delay_sg13g2_sdfbbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0135588, 0.0257899, 0.037067, 0.0588515, 0.0887598, 0.139094, 0.225214, 0.370885, 0.614761", \
            "0.0145336, 0.0262713, 0.0373199, 0.0589011, 0.0886601, 0.139005, 0.225207, 0.370801, 0.614868", \
            "0.0181009, 0.0295655, 0.0398983, 0.0601379, 0.0890111, 0.138873, 0.22506, 0.370755, 0.614778", \
            "0.0237309, 0.0357999, 0.0456741, 0.0640919, 0.091103, 0.139677, 0.225263, 0.370871, 0.614848", \
            "0.0314791, 0.0455607, 0.055118, 0.0705112, 0.0942992, 0.140717, 0.22583, 0.371274, 0.615141", \
            "0.0415213, 0.0588376, 0.0676713, 0.0791024, 0.0983965, 0.141993, 0.226106, 0.371575, 0.615505", \
            "0.0564291, 0.0756255, 0.0821476, 0.0883196, 0.102701, 0.14334, 0.226555, 0.371666, 0.615623" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00395536;
      rise_capacitance : 0.00395536;
      rise_capacitance_range (0.00395383, 0.00395536);
      fall_capacitance : 0.00395504;
      fall_capacitance_range (0.0039543, 0.00395504);
      max_transition : 2.5074;
    }
    pin (D) {
      direction : input;
      capacitance : 0.00225108;
      rise_capacitance : 0.00225108;
      rise_capacitance_range (0.00122058, 0.00225108);
      fall_capacitance : 0.00225088;
      fall_capacitance_range (0.00126318, 0.00225088);
      max_transition : 2.5074;
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.0022518;
      rise_capacitance : 0.00225108;
      rise_capacitance_range (0.00225061, 0.00225108);
      fall_capacitance : 0.0022518;
      fall_capacitance_range (0.00225107, 0.0022518);
      max_transition : 2.5074;
    }
    pin (SCD) {
      direction : input;
      capacitance : 0.00210382;
      rise_capacitance : 0.00210382;
      rise_capacitance_range (0.00163284, 0.00210382);
      fall_capacitance : 0.00210086;
      fall_capacitance_range (0.00163055, 0.00210086);
      max_transition : 2.5074;
    }
    pin (SCE) {
      direction : input;
      capacitance : 0.00442248;
      rise_capacitance : 0.00442225;
      rise_capacitance_range (0.00328989, 0.00442225);
      fall_capacitance : 0.00442248;
      fall_capacitance_range (0.0033701, 0.00442248);
      max_transition : 2.5074;
    }
    pin (SET_B) {
      direction : input;
      capacitance : 0.00651867;
      rise_capacitance : 0.00651867;
      rise_capacitance_range (0.00501736, 0.00651867);
      fall_capacitance : 0.00646154;
      fall_capacitance_range (0.00501642, 0.00646154);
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
