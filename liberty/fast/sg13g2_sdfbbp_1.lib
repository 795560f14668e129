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
            "0.213825, 0.222642, 0.232028, 0.25138, 0.278568, 0.323847, 0.399258, 0.525627, 0.735011", \
            "0.232197, 0.241017, 0.250394, 0.269736, 0.296921, 0.342083, 0.417525, 0.544083, 0.75425", \
            "0.258111, 0.266927, 0.276308, 0.295648, 0.322805, 0.36792, 0.443591, 0.569139, 0.778861", \
            "0.293402, 0.302214, 0.311595, 0.330931, 0.358141, 0.403237, 0.478726, 0.603889, 0.815552", \
            "0.340402, 0.349233, 0.358614, 0.377957, 0.405101, 0.450259, 0.525671, 0.651227, 0.860968", \
            "0.403078, 0.411911, 0.421291, 0.440641, 0.467834, 0.512939, 0.588728, 0.715042, 0.923564" \
          );
        }
        rise_transition (delay_sg13g2_sdfbbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0133058, 0.024999, 0.0382008, 0.0661913, 0.105881, 0.171814, 0.282379, 0.466833, 0.774143", \
            "0.0133098, 0.0250063, 0.038205, 0.0661808, 0.105897, 0.171836, 0.282385, 0.466771, 0.774142", \
            "0.0133139, 0.0250138, 0.0381956, 0.0662073, 0.105876, 0.171857, 0.282388, 0.466855, 0.774175", \
            "0.0133111, 0.0249952, 0.0381969, 0.0661848, 0.105882, 0.171832, 0.282442, 0.466776, 0.774136", \
            "0.013338, 0.0250047, 0.0382224, 0.066201, 0.105874, 0.171856, 0.282449, 0.466783, 0.774131", \
            "0.01337, 0.0250426, 0.0382303, 0.0661841, 0.10588, 0.171811, 0.282398, 0.466797, 0.77412", \
            "0.0133879, 0.0250435, 0.0382188, 0.0662252, 0.105902, 0.171901, 0.282395, 0.466773, 0.774108" \
          );
        }
        cell_fall (delay_sg13g2_sdfbbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.157948, 0.166847, 0.175335, 0.191922, 0.214807, 0.252647, 0.315883, 0.421389, 0.597752", \
            "0.185402, 0.194302, 0.202791, 0.219394, 0.242305, 0.280128, 0.343333, 0.449991, 0.625118", \
            "0.20433, 0.213227, 0.221716, 0.238309, 0.261238, 0.299124, 0.362273, 0.467561, 0.643859", \
            "0.232054, 0.240948, 0.249435, 0.266026, 0.288952, 0.326733, 0.389889, 0.495878, 0.671661", \
            "0.271591, 0.280479, 0.288968, 0.305548, 0.328431, 0.366314, 0.429951, 0.535371, 0.710382", \
            "0.326208, 0.335072, 0.34355, 0.36012, 0.383036, 0.42077, 0.484245, 0.589275, 0.765369", \
            "0.400669, 0.409482, 0.417949, 0.434526, 0.457411, 0.495206, 0.558788, 0.664189, 0.839145" \
          );
        }
        fall_transition (delay_sg13g2_sdfbbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0111485, 0.021256, 0.0317959, 0.053789, 0.0851197, 0.137446, 0.225196, 0.371597, 0.615748", \
            "0.0111493, 0.021259, 0.0317943, 0.0537973, 0.08516, 0.137405, 0.225213, 0.37167, 0.615667", \
            "0.011156, 0.0212554, 0.0317974, 0.0537965, 0.0851241, 0.137406, 0.225174, 0.371598, 0.615696", \
            "0.0111556, 0.0212615, 0.0317992, 0.0538049, 0.0851354, 0.137398, 0.225183, 0.371598, 0.615735", \
            "0.0111745, 0.0212874, 0.0318116, 0.0537977, 0.0851615, 0.137422, 0.225181, 0.371674, 0.615705", \
            "0.011244, 0.0213083, 0.0318343, 0.0538016, 0.0851272, 0.137397, 0.225188, 0.371613, 0.615645", \
            "0.0113361, 0.0214124, 0.0318806, 0.0538249, 0.0851779, 0.137483, 0.225309, 0.371624, 0.61566" \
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
            "0.160288, 0.169092, 0.177561, 0.194151, 0.217085, 0.254912, 0.31794, 0.42316, 0.599037", \
            "0.182088, 0.190873, 0.199335, 0.215926, 0.238838, 0.276585, 0.339773, 0.445691, 0.62208", \
            "0.21254, 0.221256, 0.2297, 0.246273, 0.269193, 0.306954, 0.37011, 0.475647, 0.650985", \
            "0.253807, 0.262373, 0.270773, 0.287316, 0.310192, 0.347938, 0.411324, 0.516559, 0.69233", \
            "0.30787, 0.316066, 0.324369, 0.340818, 0.363668, 0.401381, 0.46479, 0.570284, 0.746066", \
            "0.374526, 0.382041, 0.390139, 0.406428, 0.429162, 0.466793, 0.530075, 0.634974, 0.811217" \
          );
        }
        fall_transition (delay_sg13g2_sdfbbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0116036, 0.0215799, 0.0320455, 0.0540014, 0.0852973, 0.137527, 0.225274, 0.37168, 0.615659", \
            "0.0116152, 0.0215882, 0.0320497, 0.0540082, 0.0852854, 0.137557, 0.225281, 0.37165, 0.615757", \
            "0.0116321, 0.0216108, 0.03206, 0.053999, 0.0852881, 0.137513, 0.22528, 0.371762, 0.615704", \
            "0.0117123, 0.0216662, 0.0320922, 0.0540176, 0.0852935, 0.13757, 0.225288, 0.371665, 0.615723", \
            "0.0118857, 0.021783, 0.0321751, 0.0540999, 0.0853132, 0.137599, 0.225279, 0.371654, 0.61567", \
            "0.0123578, 0.022067, 0.0323965, 0.0541835, 0.0853746, 0.13759, 0.225305, 0.371669, 0.615724", \
            "0.0134719, 0.0227568, 0.0328559, 0.0544137, 0.0855056, 0.137658, 0.225345, 0.371746, 0.615697" \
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
            "0.0799782, 0.0898641, 0.0996185, 0.119236, 0.146555, 0.191723, 0.267019, 0.393559, 0.601962", \
            "0.110959, 0.120823, 0.130558, 0.150167, 0.177468, 0.222638, 0.298035, 0.424978, 0.634307", \
            "0.137226, 0.146501, 0.156054, 0.175523, 0.202791, 0.247891, 0.323172, 0.449245, 0.658566", \
            "0.174693, 0.182998, 0.192172, 0.211338, 0.238449, 0.283455, 0.358985, 0.484282, 0.695017", \
            "0.22527, 0.232436, 0.241063, 0.259688, 0.286478, 0.331233, 0.406686, 0.53235, 0.741985", \
            "0.291432, 0.297448, 0.305485, 0.323278, 0.349552, 0.394015, 0.468944, 0.594329, 0.803965", \
            "0.375803, 0.380647, 0.388272, 0.405154, 0.430646, 0.474472, 0.549109, 0.674237, 0.883771" \
          );
        }
        rise_transition (delay_sg13g2_sdfbbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0114723, 0.0240189, 0.0376736, 0.0659934, 0.105831, 0.171823, 0.282465, 0.466784, 0.774106", \
            "0.0115321, 0.024052, 0.0377143, 0.065982, 0.105812, 0.171828, 0.282423, 0.466855, 0.774158", \
            "0.0122013, 0.0243961, 0.0379084, 0.0660787, 0.105864, 0.171889, 0.282445, 0.466777, 0.774108", \
            "0.0138064, 0.0253049, 0.0384091, 0.0663215, 0.105988, 0.171901, 0.282433, 0.46678, 0.77418", \
            "0.0165587, 0.0271424, 0.039449, 0.0667597, 0.106206, 0.172078, 0.282539, 0.466784, 0.774158", \
            "0.0203868, 0.03039, 0.0414382, 0.0676587, 0.106655, 0.172329, 0.282742, 0.466892, 0.774153", \
            "0.0255019, 0.03558, 0.0452739, 0.0695717, 0.107651, 0.172946, 0.283091, 0.467176, 0.774172" \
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
            "0.0781204, 0.0880335, 0.0978229, 0.117437, 0.144727, 0.189869, 0.265314, 0.391794, 0.599952", \
            "0.108818, 0.118699, 0.128459, 0.148068, 0.175344, 0.220514, 0.29586, 0.422401, 0.631875", \
            "0.134112, 0.143391, 0.152955, 0.172411, 0.199665, 0.2447, 0.319939, 0.445996, 0.655616", \
            "0.169462, 0.177788, 0.187019, 0.206194, 0.233273, 0.278193, 0.353651, 0.478892, 0.689515", \
            "0.214346, 0.221896, 0.230785, 0.249662, 0.276553, 0.321477, 0.396585, 0.521774, 0.731473", \
            "0.271022, 0.277439, 0.28566, 0.303789, 0.330255, 0.374748, 0.449785, 0.575671, 0.784488", \
            "0.340959, 0.345709, 0.353276, 0.370445, 0.396282, 0.440263, 0.514955, 0.640234, 0.849256" \
          );
        }
        rise_transition (delay_sg13g2_sdfbbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0113526, 0.0239921, 0.0376599, 0.0659426, 0.105757, 0.171762, 0.282406, 0.466759, 0.774111", \
            "0.0114025, 0.0240202, 0.0376662, 0.0659643, 0.105748, 0.171749, 0.282377, 0.466841, 0.774168", \
            "0.0120566, 0.0243546, 0.0378415, 0.0660313, 0.105781, 0.171767, 0.282421, 0.466756, 0.774104", \
            "0.0135232, 0.0251326, 0.0382862, 0.0662289, 0.105854, 0.17181, 0.282361, 0.466787, 0.774166", \
            "0.0159193, 0.0266788, 0.0391402, 0.0666012, 0.106043, 0.171898, 0.282421, 0.466788, 0.774114", \
            "0.019226, 0.0292222, 0.0406764, 0.0672311, 0.106362, 0.172019, 0.282415, 0.46678, 0.774136", \
            "0.023403, 0.0328358, 0.042938, 0.0681916, 0.1067, 0.172196, 0.282461, 0.46677, 0.774152" \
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
            "0.103182, 0.112049, 0.120552, 0.137203, 0.160165, 0.198161, 0.261669, 0.367462, 0.542725", \
            "0.125536, 0.134398, 0.142897, 0.15953, 0.182509, 0.220398, 0.283781, 0.38878, 0.564816", \
            "0.146481, 0.155103, 0.163533, 0.180107, 0.203047, 0.24086, 0.304294, 0.409667, 0.584757", \
            "0.179472, 0.187486, 0.195748, 0.212192, 0.235061, 0.27279, 0.336084, 0.44152, 0.617449", \
            "0.228131, 0.23508, 0.243014, 0.259182, 0.281881, 0.3195, 0.38273, 0.488176, 0.663657", \
            "0.296859, 0.302217, 0.30967, 0.325305, 0.347693, 0.385123, 0.448006, 0.552848, 0.728756", \
            "0.389861, 0.392899, 0.399833, 0.414799, 0.436544, 0.473521, 0.536153, 0.640879, 0.816195" \
          );
        }
        fall_transition (delay_sg13g2_sdfbbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0115807, 0.0215693, 0.0320353, 0.0539942, 0.0853146, 0.137527, 0.225267, 0.371763, 0.615734", \
            "0.0115941, 0.0215666, 0.0320534, 0.053997, 0.0853123, 0.137555, 0.225311, 0.371651, 0.615658", \
            "0.0119368, 0.0217927, 0.032205, 0.0540996, 0.0853287, 0.137539, 0.225386, 0.371751, 0.615726", \
            "0.0129784, 0.0224831, 0.0326877, 0.0543754, 0.0854876, 0.137662, 0.225395, 0.371687, 0.615702", \
            "0.015171, 0.0239801, 0.0336818, 0.0549951, 0.0859016, 0.13784, 0.225416, 0.371781, 0.615754", \
            "0.0190277, 0.027062, 0.0358372, 0.056284, 0.0867384, 0.138462, 0.225725, 0.37185, 0.615708", \
            "0.0248858, 0.0324339, 0.0400092, 0.0587394, 0.0882751, 0.139434, 0.226535, 0.372307, 0.615885" \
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
            "0.156775, 0.174054, 0.187109, 0.209368, 0.237705, 0.283277, 0.359027, 0.485629, 0.69518", \
            "0.175693, 0.192977, 0.206033, 0.22829, 0.256625, 0.302197, 0.377915, 0.503902, 0.714258", \
            "0.203407, 0.220694, 0.233749, 0.256006, 0.284331, 0.329866, 0.405599, 0.531669, 0.74128", \
            "0.242898, 0.260213, 0.273272, 0.295528, 0.323841, 0.369402, 0.445143, 0.57112, 0.780865", \
            "0.297373, 0.31478, 0.327867, 0.350129, 0.378476, 0.423988, 0.499805, 0.625594, 0.835785", \
            "0.371571, 0.389146, 0.402287, 0.424599, 0.452958, 0.498474, 0.574215, 0.700097, 0.909896" \
          );
        }
        rise_transition (delay_sg13g2_sdfbbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0171705, 0.0318016, 0.044972, 0.0711422, 0.108786, 0.173238, 0.283212, 0.467503, 0.774782", \
            "0.017173, 0.0318139, 0.0449679, 0.0711337, 0.108807, 0.173241, 0.283206, 0.467439, 0.774834", \
            "0.0171874, 0.0318277, 0.0449801, 0.0711631, 0.108788, 0.173245, 0.283188, 0.467528, 0.774788", \
            "0.017216, 0.0318546, 0.0450138, 0.071152, 0.108802, 0.173285, 0.283189, 0.467454, 0.774813", \
            "0.0173256, 0.0319222, 0.045061, 0.0711881, 0.108853, 0.173281, 0.283218, 0.46744, 0.774786", \
            "0.0176112, 0.0321586, 0.0452411, 0.0712946, 0.108891, 0.173264, 0.283198, 0.467451, 0.774769", \
            "0.0180796, 0.0325609, 0.0455855, 0.0715263, 0.109048, 0.173335, 0.283312, 0.46753, 0.774814" \
          );
        }
        cell_fall (delay_sg13g2_sdfbbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.153797, 0.172947, 0.186735, 0.208524, 0.234269, 0.273491, 0.337429, 0.443071, 0.619821", \
            "0.182174, 0.201324, 0.215122, 0.236918, 0.262612, 0.302115, 0.36578, 0.471889, 0.647388", \
            "0.200546, 0.219696, 0.233488, 0.255277, 0.280983, 0.320374, 0.384319, 0.490088, 0.66596", \
            "0.22646, 0.245607, 0.259401, 0.281195, 0.306883, 0.346203, 0.410395, 0.515176, 0.691191", \
            "0.261746, 0.280892, 0.294684, 0.316474, 0.342183, 0.381506, 0.44537, 0.550362, 0.727071", \
            "0.308749, 0.327903, 0.341694, 0.363487, 0.389169, 0.428535, 0.492262, 0.597453, 0.773567", \
            "0.371412, 0.390581, 0.404375, 0.426176, 0.451883, 0.491188, 0.554906, 0.660795, 0.836303" \
          );
        }
        fall_transition (delay_sg13g2_sdfbbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0199317, 0.033874, 0.04501, 0.0653107, 0.0935697, 0.142668, 0.228126, 0.37352, 0.617222", \
            "0.0199344, 0.0338727, 0.0450042, 0.0652875, 0.0935733, 0.142641, 0.228128, 0.373433, 0.617247", \
            "0.0199379, 0.0338834, 0.0449994, 0.0653231, 0.093573, 0.14266, 0.228117, 0.373471, 0.617286", \
            "0.0199396, 0.0338711, 0.0449955, 0.065286, 0.0935631, 0.14266, 0.228167, 0.37343, 0.617176", \
            "0.0199454, 0.0338694, 0.045002, 0.0652896, 0.0935783, 0.142633, 0.228094, 0.373407, 0.617265", \
            "0.0199501, 0.0339043, 0.0450152, 0.0653548, 0.0936462, 0.142662, 0.228148, 0.373404, 0.617193", \
            "0.0200016, 0.0339308, 0.0450669, 0.0653285, 0.0936514, 0.142707, 0.228183, 0.373409, 0.617184" \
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
            "0.130269, 0.148696, 0.162668, 0.186442, 0.21582, 0.262018, 0.338468, 0.464431, 0.673797", \
            "0.151976, 0.170457, 0.184428, 0.208191, 0.23755, 0.283764, 0.360255, 0.486302, 0.696217", \
            "0.18212, 0.200793, 0.214832, 0.238626, 0.267972, 0.314212, 0.390683, 0.516696, 0.726357", \
            "0.22267, 0.241825, 0.256017, 0.279868, 0.309156, 0.355437, 0.431867, 0.557882, 0.767792", \
            "0.274929, 0.295343, 0.30998, 0.334, 0.36321, 0.409685, 0.486005, 0.611964, 0.821705", \
            "0.33796, 0.360933, 0.376664, 0.401086, 0.430196, 0.477336, 0.553604, 0.679538, 0.889265" \
          );
        }
        rise_transition (delay_sg13g2_sdfbbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0182778, 0.0339736, 0.0479456, 0.0744232, 0.112908, 0.176943, 0.28544, 0.467788, 0.774383", \
            "0.0182896, 0.0339888, 0.0479589, 0.0744326, 0.112888, 0.176966, 0.285404, 0.467845, 0.774393", \
            "0.018516, 0.0341424, 0.0480481, 0.0744558, 0.112899, 0.176928, 0.285411, 0.467747, 0.77441", \
            "0.0190454, 0.0346016, 0.048416, 0.0746703, 0.113038, 0.176952, 0.285433, 0.467755, 0.774351", \
            "0.0202804, 0.0356101, 0.0491244, 0.0751571, 0.113213, 0.177029, 0.285316, 0.467713, 0.774352", \
            "0.0230368, 0.0380654, 0.0509588, 0.0763963, 0.11382, 0.177199, 0.285305, 0.467694, 0.774406", \
            "0.0280028, 0.0432209, 0.0548512, 0.0794141, 0.115366, 0.17775, 0.285461, 0.467686, 0.774426" \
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
            "0.0539939, 0.0690253, 0.0804813, 0.100471, 0.126222, 0.165636, 0.229646, 0.33521, 0.510756", \
            "0.0849288, 0.0998607, 0.111322, 0.131476, 0.157196, 0.196545, 0.260549, 0.366074, 0.541607", \
            "0.108436, 0.125374, 0.137572, 0.158374, 0.183888, 0.222917, 0.28674, 0.392272, 0.568039", \
            "0.140957, 0.161351, 0.175396, 0.19802, 0.22406, 0.263306, 0.327039, 0.432489, 0.608109", \
            "0.184549, 0.209654, 0.226934, 0.252492, 0.279744, 0.319498, 0.383372, 0.489021, 0.66469", \
            "0.241954, 0.272751, 0.294372, 0.324476, 0.354478, 0.395897, 0.460332, 0.566029, 0.741703", \
            "0.316075, 0.353442, 0.37974, 0.416166, 0.451344, 0.496929, 0.56396, 0.671183, 0.847912" \
          );
        }
        fall_transition (delay_sg13g2_sdfbbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0138898, 0.0262368, 0.0378299, 0.0608197, 0.0920557, 0.142936, 0.22806, 0.372224, 0.615718", \
            "0.0146928, 0.0266727, 0.03825, 0.0609393, 0.0920799, 0.142861, 0.227951, 0.372301, 0.615802", \
            "0.018428, 0.0301423, 0.0411149, 0.0624515, 0.0927172, 0.142993, 0.227777, 0.372151, 0.615704", \
            "0.0245581, 0.0371495, 0.0478179, 0.0676193, 0.0963587, 0.145044, 0.228514, 0.372358, 0.61582", \
            "0.0338193, 0.0484706, 0.0590077, 0.0772958, 0.103512, 0.14951, 0.23084, 0.373701, 0.616539", \
            "0.04691, 0.064564, 0.0756208, 0.0949332, 0.117914, 0.159046, 0.235708, 0.375778, 0.617895", \
            "0.0646394, 0.0858007, 0.10144, 0.124008, 0.144262, 0.179169, 0.248467, 0.383559, 0.622387" \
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
            "0.0524392, 0.0672194, 0.0784701, 0.0975938, 0.122179, 0.160773, 0.224082, 0.329404, 0.504884", \
            "0.0830751, 0.097766, 0.108993, 0.128064, 0.152739, 0.191353, 0.254662, 0.359911, 0.535302", \
            "0.105694, 0.122302, 0.134147, 0.153388, 0.177981, 0.216495, 0.279861, 0.385162, 0.560877", \
            "0.136652, 0.1564, 0.169276, 0.189833, 0.214738, 0.253249, 0.316549, 0.42197, 0.597246", \
            "0.177181, 0.200221, 0.215068, 0.23857, 0.263783, 0.302113, 0.365323, 0.470759, 0.646312", \
            "0.227453, 0.253425, 0.273492, 0.299552, 0.325017, 0.363104, 0.425996, 0.530915, 0.706815", \
            "0.284726, 0.319659, 0.343325, 0.371005, 0.39642, 0.434098, 0.496509, 0.60136, 0.776676" \
          );
        }
        fall_transition (delay_sg13g2_sdfbbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0135761, 0.0257925, 0.0370686, 0.058854, 0.088758, 0.139099, 0.225217, 0.370885, 0.614762", \
            "0.0145514, 0.0262594, 0.0373397, 0.0588823, 0.0886447, 0.139, 0.225207, 0.370796, 0.614867", \
            "0.0181243, 0.0295635, 0.0398937, 0.0601546, 0.0890567, 0.138877, 0.225048, 0.370755, 0.614782", \
            "0.0237779, 0.0358059, 0.0456831, 0.0640868, 0.0911037, 0.139694, 0.225261, 0.370874, 0.614841", \
            "0.0315516, 0.04557, 0.0551401, 0.0705472, 0.0943895, 0.140743, 0.225874, 0.371265, 0.615131", \
            "0.0415588, 0.0588542, 0.0676992, 0.0790922, 0.0984564, 0.142054, 0.226204, 0.371481, 0.615533", \
            "0.0564583, 0.0756644, 0.0821902, 0.0883672, 0.102714, 0.14337, 0.226564, 0.371687, 0.615646" \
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
            "0.0733801, 0.091671, 0.105659, 0.129497, 0.158933, 0.205882, 0.282438, 0.408553, 0.61806", \
            "0.0957991, 0.113968, 0.127897, 0.151695, 0.181157, 0.227953, 0.304506, 0.430512, 0.640493", \
            "0.115289, 0.134541, 0.148874, 0.172797, 0.202174, 0.248944, 0.32547, 0.451454, 0.661217", \
            "0.144896, 0.166557, 0.182213, 0.207432, 0.237247, 0.283952, 0.360367, 0.486316, 0.696023", \
            "0.187419, 0.213333, 0.231698, 0.259627, 0.290503, 0.337011, 0.413647, 0.53972, 0.749395", \
            "0.246743, 0.278837, 0.301948, 0.335806, 0.369816, 0.417423, 0.494033, 0.620099, 0.8298", \
            "0.327669, 0.366906, 0.396514, 0.440489, 0.48194, 0.53415, 0.613715, 0.741594, 0.952369" \
          );
        }
        rise_transition (delay_sg13g2_sdfbbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0179311, 0.0337343, 0.0478074, 0.0744153, 0.112898, 0.176976, 0.285449, 0.467793, 0.774349", \
            "0.0180329, 0.0338099, 0.0478768, 0.0744524, 0.112887, 0.17696, 0.285404, 0.467759, 0.774365", \
            "0.0200773, 0.0357623, 0.0493042, 0.0751409, 0.113132, 0.176941, 0.285325, 0.467743, 0.77435", \
            "0.0240289, 0.0406071, 0.0540374, 0.0786231, 0.115462, 0.178072, 0.285651, 0.46768, 0.774406", \
            "0.0312168, 0.0499759, 0.0635493, 0.0862477, 0.120509, 0.181044, 0.287172, 0.468439, 0.774667", \
            "0.0427809, 0.0658326, 0.0813245, 0.102683, 0.132532, 0.188573, 0.29076, 0.4699, 0.775525", \
            "0.0604667, 0.0895723, 0.109435, 0.132881, 0.158767, 0.208299, 0.303187, 0.477204, 0.779781" \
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
