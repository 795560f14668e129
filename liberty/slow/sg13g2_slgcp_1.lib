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
  lu_table_template (delay_sg13g2_slgcp_1_8x9) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.78, 2.5074");
    index_2 ("0.001, 0.003493, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (sg13g2_slgcp_1) {
    area : 30.8448;
    clock_gating_integrated_cell : "latch_posedge_precontrol";
    cell_leakage_power : 2083.95;
    leakage_power () {
      value : 1676.44;
      when : "!CLK&!GATE&!SCE&!GCLK";
    }
    leakage_power () {
      value : 1937.68;
      when : "!CLK&!GATE&SCE&!GCLK";
    }
    leakage_power () {
      value : 1829.82;
      when : "!CLK&GATE&!SCE&!GCLK";
    }
    leakage_power () {
      value : 1654.93;
      when : "!CLK&GATE&SCE&!GCLK";
    }
    leakage_power () {
      value : 1788.26;
      when : "CLK&!GATE&!SCE&!GCLK";
    }
    leakage_power () {
      value : 2311.9;
      when : "CLK&!GATE&!SCE&GCLK";
    }
    leakage_power () {
      value : 2516.75;
      when : "CLK&!GATE&SCE&!GCLK";
    }
    leakage_power () {
      value : 2346.42;
      when : "CLK&!GATE&SCE&GCLK";
    }
    leakage_power () {
      value : 2408.9;
      when : "CLK&GATE&!SCE&!GCLK";
    }
    leakage_power () {
      value : 2238.6;
      when : "CLK&GATE&!SCE&GCLK";
    }
    leakage_power () {
      value : 2234.01;
      when : "CLK&GATE&SCE&!GCLK";
    }
    leakage_power () {
      value : 2063.74;
      when : "CLK&GATE&SCE&GCLK";
    }
    pin (int_GATE) {
      direction : internal;
      internal_node : "int_GATE";
    }
    pin (GCLK) {
      direction : output;
      clock_gate_out_pin : true;
      state_function : "CLK * int_GATE";
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        cell_rise (delay_sg13g2_slgcp_1_8x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.78, 2.5074");
          index_2 ("0.001, 0.003493, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.110358, 0.125806, 0.168253, 0.217901, 0.28573, 0.397452, 0.584142, 0.894318, 1.41216", \
            "0.140451, 0.155801, 0.198139, 0.247877, 0.31577, 0.427499, 0.613899, 0.925162, 1.44269", \
            "0.168902, 0.184222, 0.226517, 0.276248, 0.344201, 0.455921, 0.642592, 0.953168, 1.47074", \
            "0.21669, 0.233356, 0.27702, 0.326971, 0.394904, 0.506692, 0.693421, 1.004, 1.52196", \
            "0.286321, 0.305875, 0.352794, 0.403642, 0.471985, 0.584, 0.770522, 1.08115, 1.59879", \
            "0.380031, 0.404995, 0.459671, 0.51278, 0.581457, 0.693342, 0.880129, 1.19097, 1.70832", \
            "0.437819, 0.466338, 0.527496, 0.583276, 0.652714, 0.764574, 0.95117, 1.262, 1.77952", \
            "0.504193, 0.536617, 0.605984, 0.666159, 0.737368, 0.849661, 1.03622, 1.34682, 1.86449" \
          );
        }
        rise_transition (delay_sg13g2_slgcp_1_8x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.78, 2.5074");
          index_2 ("0.001, 0.003493, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.029408, 0.0436788, 0.0943365, 0.16187, 0.257481, 0.416528, 0.683272, 1.12796, 1.86911", \
            "0.0294267, 0.0436962, 0.0943474, 0.161881, 0.257518, 0.41658, 0.683319, 1.12797, 1.8691", \
            "0.0300213, 0.0440646, 0.0945082, 0.161964, 0.257498, 0.416619, 0.683268, 1.12798, 1.86912", \
            "0.0349753, 0.0484035, 0.0968419, 0.162996, 0.25779, 0.416586, 0.683361, 1.12797, 1.8691", \
            "0.044993, 0.0578983, 0.103188, 0.167037, 0.260376, 0.418016, 0.683823, 1.12793, 1.8691", \
            "0.0628185, 0.0765649, 0.117755, 0.176118, 0.265522, 0.420954, 0.685915, 1.12949, 1.8697", \
            "0.0749198, 0.090045, 0.130427, 0.185137, 0.271038, 0.423702, 0.687502, 1.13075, 1.87064", \
            "0.0892613, 0.106234, 0.147654, 0.198898, 0.280355, 0.428826, 0.69006, 1.1325, 1.87196" \
          );
        }
        cell_fall (delay_sg13g2_slgcp_1_8x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.78, 2.5074");
          index_2 ("0.001, 0.003493, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0904542, 0.103888, 0.140294, 0.182699, 0.240529, 0.335564, 0.494261, 0.758352, 1.19838", \
            "0.124964, 0.13825, 0.174673, 0.217236, 0.275167, 0.370234, 0.528884, 0.793193, 1.23325", \
            "0.158882, 0.17218, 0.208681, 0.251324, 0.309319, 0.404517, 0.563393, 0.827626, 1.26745", \
            "0.212479, 0.227214, 0.265141, 0.308121, 0.366146, 0.4614, 0.620355, 0.884411, 1.32478", \
            "0.286023, 0.303573, 0.34464, 0.38841, 0.44682, 0.542439, 0.70116, 0.965225, 1.40524", \
            "0.380444, 0.402689, 0.45047, 0.496322, 0.555059, 0.65036, 0.809352, 1.07389, 1.51357", \
            "0.435747, 0.461018, 0.514042, 0.562115, 0.621524, 0.716767, 0.875545, 1.13984, 1.58001", \
            "0.496087, 0.524736, 0.58433, 0.635868, 0.696714, 0.792228, 0.95088, 1.21501, 1.65506" \
          );
        }
        fall_transition (delay_sg13g2_slgcp_1_8x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.78, 2.5074");
          index_2 ("0.001, 0.003493, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0241653, 0.0357877, 0.0766261, 0.130598, 0.206808, 0.333654, 0.546188, 0.900532, 1.49124", \
            "0.0242477, 0.0359201, 0.0767128, 0.130609, 0.206849, 0.333663, 0.546176, 0.900552, 1.49122", \
            "0.0252133, 0.0365332, 0.0769165, 0.130744, 0.206866, 0.333657, 0.546126, 0.900508, 1.49121", \
            "0.0314045, 0.0418412, 0.0799523, 0.132208, 0.207511, 0.333748, 0.546189, 0.900552, 1.49124", \
            "0.0426161, 0.0523743, 0.0870879, 0.137048, 0.210911, 0.335857, 0.547349, 0.900844, 1.49135", \
            "0.0606847, 0.0708665, 0.101867, 0.146899, 0.217037, 0.339852, 0.550624, 0.903368, 1.49274", \
            "0.0727218, 0.0837525, 0.113788, 0.15576, 0.222747, 0.343219, 0.552587, 0.905212, 1.49419", \
            "0.0870554, 0.0993147, 0.129501, 0.168638, 0.231741, 0.348543, 0.555734, 0.907414, 1.4963" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      clock_gate_clock_pin : true;
      capacitance : 0.00578877;
      rise_capacitance : 0.00578877;
      rise_capacitance_range (0.00512795, 0.00578877);
      fall_capacitance : 0.00578797;
      fall_capacitance_range (0.00512895, 0.00578797);
      max_transition : 2.5074;
    }
    pin (GATE) {
      direction : input;
      clock_gate_enable_pin : true;
      capacitance : 0.00265577;
      rise_capacitance : 0.00265577;
      rise_capacitance_range (0.00158559, 0.00265577);
      fall_capacitance : 0.00265528;
      fall_capacitance_range (0.00157457, 0.00265528);
      max_transition : 2.5074;
    }
    pin (SCE) {
      direction : input;
      clock_gate_test_pin : true;
      capacitance : 0.00253533;
      rise_capacitance : 0.0025346;
      rise_capacitance_range (0.00192695, 0.0025346);
      fall_capacitance : 0.00253533;
      fall_capacitance_range (0.00192703, 0.00253533);
      max_transition : 2.5074;
    }
    statetable ("CLK GATE SCE", "int_GATE") {
      table : "L L L : - : L,\
L L H : - : H,\
L H L : - : H,\
L H H : - : H,\
H - - : - : N";
    }
  }
}
