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
  lu_table_template (delay_sg13g2_slgcp_1_8x9) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.78, 2.5074");
    index_2 ("0.001, 0.003493, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (sg13g2_slgcp_1) {
    area : 30.8448;
    clock_gating_integrated_cell : "latch_posedge_precontrol";
    cell_leakage_power : 406.071;
    leakage_power () {
      value : 379.06;
      when : "!CLK&!GATE&!SCE&!GCLK";
    }
    leakage_power () {
      value : 340.235;
      when : "!CLK&!GATE&SCE&!GCLK";
    }
    leakage_power () {
      value : 362.832;
      when : "!CLK&GATE&!SCE&!GCLK";
    }
    leakage_power () {
      value : 332.102;
      when : "!CLK&GATE&SCE&!GCLK";
    }
    leakage_power () {
      value : 394.314;
      when : "CLK&!GATE&!SCE&!GCLK";
    }
    leakage_power () {
      value : 469.246;
      when : "CLK&!GATE&!SCE&GCLK";
    }
    leakage_power () {
      value : 445.669;
      when : "CLK&!GATE&SCE&!GCLK";
    }
    leakage_power () {
      value : 409.713;
      when : "CLK&!GATE&SCE&GCLK";
    }
    leakage_power () {
      value : 468.265;
      when : "CLK&GATE&!SCE&!GCLK";
    }
    leakage_power () {
      value : 432.31;
      when : "CLK&GATE&!SCE&GCLK";
    }
    leakage_power () {
      value : 437.533;
      when : "CLK&GATE&SCE&!GCLK";
    }
    leakage_power () {
      value : 401.578;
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
            "0.0704692, 0.0803475, 0.107551, 0.139293, 0.182603, 0.253913, 0.373142, 0.571055, 0.901826", \
            "0.0972903, 0.107089, 0.134157, 0.165954, 0.209355, 0.280654, 0.399684, 0.598124, 0.928266", \
            "0.119586, 0.130014, 0.157702, 0.189548, 0.232958, 0.304347, 0.423403, 0.621744, 0.951916", \
            "0.152721, 0.164493, 0.19365, 0.225985, 0.269657, 0.34101, 0.460122, 0.658571, 0.989119", \
            "0.198021, 0.212391, 0.245012, 0.278186, 0.321885, 0.393363, 0.512738, 0.711022, 1.04107", \
            "0.258452, 0.276548, 0.31623, 0.352264, 0.396787, 0.468246, 0.587349, 0.78575, 1.11615", \
            "0.295999, 0.316219, 0.360919, 0.39989, 0.445713, 0.517683, 0.636948, 0.83528, 1.16565", \
            "0.338843, 0.361287, 0.411817, 0.455008, 0.503272, 0.576427, 0.696517, 0.895296, 1.22563" \
          );
        }
        rise_transition (delay_sg13g2_slgcp_1_8x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.78, 2.5074");
          index_2 ("0.001, 0.003493, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0185622, 0.0277976, 0.0606199, 0.104328, 0.166224, 0.269131, 0.441689, 0.729375, 1.20894", \
            "0.0188615, 0.0280068, 0.0606891, 0.104382, 0.166208, 0.269101, 0.441761, 0.729448, 1.2089", \
            "0.0212837, 0.0300868, 0.061745, 0.10477, 0.166313, 0.269118, 0.441674, 0.729367, 1.2089", \
            "0.0260767, 0.0345737, 0.0647433, 0.106772, 0.167492, 0.269684, 0.441812, 0.729431, 1.20892", \
            "0.0347532, 0.0435507, 0.0712569, 0.110598, 0.169774, 0.271184, 0.442885, 0.730068, 1.20901", \
            "0.0479026, 0.0583351, 0.0852241, 0.120419, 0.175692, 0.274172, 0.444584, 0.731351, 1.21008", \
            "0.0565931, 0.0681714, 0.0962506, 0.129596, 0.182124, 0.278025, 0.446647, 0.732525, 1.21091", \
            "0.0671357, 0.0798823, 0.110334, 0.142628, 0.192255, 0.284864, 0.451067, 0.735297, 1.21245" \
          );
        }
        cell_fall (delay_sg13g2_slgcp_1_8x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.78, 2.5074");
          index_2 ("0.001, 0.003493, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0600333, 0.0684559, 0.0907674, 0.116318, 0.150963, 0.207742, 0.302768, 0.460496, 0.723724", \
            "0.0927664, 0.101086, 0.123429, 0.149115, 0.183855, 0.240762, 0.33563, 0.493603, 0.756497", \
            "0.119197, 0.128195, 0.151271, 0.177087, 0.211892, 0.268919, 0.363757, 0.521779, 0.784838", \
            "0.156053, 0.166434, 0.191045, 0.217409, 0.252511, 0.309656, 0.404566, 0.562803, 0.825911", \
            "0.204254, 0.216965, 0.244774, 0.272095, 0.307308, 0.364424, 0.459663, 0.6179, 0.880621", \
            "0.264676, 0.280564, 0.314118, 0.343998, 0.380116, 0.43728, 0.532249, 0.690333, 0.953579", \
            "0.299948, 0.317682, 0.355239, 0.387464, 0.424754, 0.482346, 0.577411, 0.73546, 0.998606", \
            "0.338475, 0.358203, 0.400506, 0.43598, 0.475274, 0.533892, 0.629458, 0.787891, 1.05109" \
          );
        }
        fall_transition (delay_sg13g2_slgcp_1_8x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.78, 2.5074");
          index_2 ("0.001, 0.003493, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0151536, 0.0222265, 0.0467433, 0.0791076, 0.124942, 0.201258, 0.32936, 0.543054, 0.899116", \
            "0.015571, 0.0225696, 0.046906, 0.0791684, 0.124978, 0.201296, 0.329387, 0.543027, 0.899183", \
            "0.0186342, 0.0251425, 0.048294, 0.0798896, 0.125233, 0.201382, 0.329517, 0.543084, 0.899165", \
            "0.024224, 0.0303566, 0.0519998, 0.0825044, 0.127038, 0.202417, 0.330017, 0.543132, 0.899175", \
            "0.0331792, 0.0394768, 0.0590493, 0.0871335, 0.130008, 0.204526, 0.331611, 0.544434, 0.899819", \
            "0.0462359, 0.0535165, 0.072254, 0.0971541, 0.13674, 0.208425, 0.334067, 0.546558, 0.901602", \
            "0.0548183, 0.0628652, 0.0821944, 0.105705, 0.143057, 0.212593, 0.336518, 0.548152, 0.902901", \
            "0.0652463, 0.0741413, 0.0947695, 0.117373, 0.152514, 0.219183, 0.341004, 0.551182, 0.904999" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      clock_gate_clock_pin : true;
      capacitance : 0.00610864;
      rise_capacitance : 0.00610864;
      rise_capacitance_range (0.00543607, 0.00610864);
      fall_capacitance : 0.00610567;
      fall_capacitance_range (0.00542917, 0.00610567);
      max_transition : 2.5074;
    }
    pin (GATE) {
      direction : input;
      clock_gate_enable_pin : true;
      capacitance : 0.00279864;
      rise_capacitance : 0.00279864;
      rise_capacitance_range (0.00165348, 0.00279864);
      fall_capacitance : 0.00279589;
      fall_capacitance_range (0.0016449, 0.00279589);
      max_transition : 2.5074;
    }
    pin (SCE) {
      direction : input;
      clock_gate_test_pin : true;
      capacitance : 0.00268292;
      rise_capacitance : 0.00268292;
      rise_capacitance_range (0.00205391, 0.00268292);
      fall_capacitance : 0.00268137;
      fall_capacitance_range (0.00205401, 0.00268137);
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
