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
  lu_table_template (delay_sg13g2_slgcp_1_8x9) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.78, 2.5074");
    index_2 ("0.001, 0.003493, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (sg13g2_slgcp_1) {
    area : 30.8448;
    clock_gating_integrated_cell : "latch_posedge_precontrol";
    cell_leakage_power : 845.913;
    leakage_power () {
      value : 798.683;
      when : "!CLK&!GATE&!SCE&!GCLK";
    }
    leakage_power () {
      value : 732.396;
      when : "!CLK&!GATE&SCE&!GCLK";
    }
    leakage_power () {
      value : 787.259;
      when : "!CLK&GATE&!SCE&!GCLK";
    }
    leakage_power () {
      value : 799.799;
      when : "!CLK&GATE&SCE&!GCLK";
    }
    leakage_power () {
      value : 830.605;
      when : "CLK&!GATE&!SCE&!GCLK";
    }
    leakage_power () {
      value : 876.572;
      when : "CLK&!GATE&!SCE&GCLK";
    }
    leakage_power () {
      value : 851.862;
      when : "CLK&!GATE&SCE&!GCLK";
    }
    leakage_power () {
      value : 841.843;
      when : "CLK&!GATE&SCE&GCLK";
    }
    leakage_power () {
      value : 906.725;
      when : "CLK&GATE&!SCE&!GCLK";
    }
    leakage_power () {
      value : 896.708;
      when : "CLK&GATE&!SCE&GCLK";
    }
    leakage_power () {
      value : 919.264;
      when : "CLK&GATE&SCE&!GCLK";
    }
    leakage_power () {
      value : 909.244;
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
            "0.049027, 0.0556815, 0.0735366, 0.0939291, 0.121507, 0.166927, 0.242677, 0.368348, 0.578385", \
            "0.0702827, 0.0772004, 0.09528, 0.115719, 0.14336, 0.188689, 0.264267, 0.390372, 0.599557", \
            "0.0851748, 0.0926975, 0.111558, 0.132335, 0.160158, 0.205466, 0.281054, 0.406703, 0.616681", \
            "0.106548, 0.11521, 0.135672, 0.156879, 0.184766, 0.230248, 0.30602, 0.431812, 0.641645", \
            "0.136333, 0.146705, 0.170521, 0.193151, 0.22156, 0.267111, 0.342835, 0.468825, 0.67851", \
            "0.176688, 0.189138, 0.218298, 0.244388, 0.274763, 0.321641, 0.39838, 0.524782, 0.734549", \
            "0.201583, 0.21517, 0.247625, 0.276476, 0.308783, 0.357052, 0.43518, 0.563086, 0.77352", \
            "0.229966, 0.244715, 0.280757, 0.313052, 0.348232, 0.398651, 0.478731, 0.609161, 0.822066" \
          );
        }
        rise_transition (delay_sg13g2_slgcp_1_8x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.78, 2.5074");
          index_2 ("0.001, 0.003493, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0127272, 0.0187478, 0.0396681, 0.0674437, 0.106903, 0.172763, 0.283351, 0.467766, 0.775125", \
            "0.0141861, 0.0200098, 0.0402565, 0.0676685, 0.106986, 0.172815, 0.283418, 0.467767, 0.7751", \
            "0.0164706, 0.0222216, 0.0419359, 0.0688535, 0.107682, 0.173073, 0.283414, 0.467768, 0.775111", \
            "0.0206352, 0.0265547, 0.0451378, 0.0708514, 0.108959, 0.173935, 0.28402, 0.468046, 0.775109", \
            "0.0273328, 0.0339739, 0.05212, 0.0758906, 0.112149, 0.175657, 0.285094, 0.468862, 0.775734", \
            "0.0374568, 0.045182, 0.0649605, 0.0872322, 0.121097, 0.182143, 0.289414, 0.471473, 0.777107", \
            "0.0444405, 0.052712, 0.0741358, 0.0963905, 0.129014, 0.188733, 0.294953, 0.475925, 0.7799", \
            "0.0531159, 0.0618854, 0.0853654, 0.108473, 0.14019, 0.19823, 0.30346, 0.48403, 0.786375" \
          );
        }
        cell_fall (delay_sg13g2_slgcp_1_8x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.78, 2.5074");
          index_2 ("0.001, 0.003493, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0409579, 0.0465956, 0.0615447, 0.078638, 0.101764, 0.139677, 0.203109, 0.308327, 0.484078", \
            "0.0687083, 0.074631, 0.0899259, 0.107135, 0.130349, 0.168375, 0.231746, 0.337503, 0.51239", \
            "0.0862127, 0.0928122, 0.108884, 0.126398, 0.149827, 0.187859, 0.25123, 0.356495, 0.532514", \
            "0.109638, 0.117372, 0.134962, 0.152878, 0.176322, 0.214468, 0.278081, 0.383416, 0.559091", \
            "0.139766, 0.149017, 0.169425, 0.188497, 0.212313, 0.250472, 0.313973, 0.419522, 0.595308", \
            "0.17734, 0.188438, 0.21325, 0.235005, 0.260259, 0.299208, 0.363202, 0.469069, 0.644773", \
            "0.199121, 0.21128, 0.238905, 0.262826, 0.289558, 0.329469, 0.394277, 0.501059, 0.677366", \
            "0.222667, 0.23596, 0.266776, 0.293473, 0.32241, 0.363916, 0.430022, 0.538384, 0.716352" \
          );
        }
        fall_transition (delay_sg13g2_slgcp_1_8x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.78, 2.5074");
          index_2 ("0.001, 0.003493, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0101935, 0.0150068, 0.0317452, 0.0539096, 0.0852716, 0.137606, 0.225354, 0.371755, 0.615807", \
            "0.0121178, 0.0166163, 0.0325324, 0.0542357, 0.0854046, 0.137634, 0.225412, 0.371792, 0.615803", \
            "0.0149783, 0.0192827, 0.034428, 0.0556186, 0.0862869, 0.138102, 0.225631, 0.371806, 0.615892", \
            "0.0195095, 0.0238929, 0.0378569, 0.0577888, 0.0877829, 0.139236, 0.226527, 0.372343, 0.615969", \
            "0.026217, 0.0310535, 0.044381, 0.0625658, 0.0908611, 0.141022, 0.227669, 0.373567, 0.616896", \
            "0.0362039, 0.041759, 0.0558364, 0.0724566, 0.0984909, 0.146474, 0.231485, 0.376059, 0.618628", \
            "0.0431008, 0.0490651, 0.0641151, 0.0804485, 0.105255, 0.151802, 0.23577, 0.379657, 0.62126", \
            "0.0517195, 0.0581011, 0.0744901, 0.0910836, 0.114849, 0.159754, 0.242495, 0.385847, 0.626438" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      clock_gate_clock_pin : true;
      capacitance : 0.00646484;
      rise_capacitance : 0.00646484;
      rise_capacitance_range (0.00577064, 0.00646484);
      fall_capacitance : 0.00646183;
      fall_capacitance_range (0.00576587, 0.00646183);
      max_transition : 2.5074;
    }
    pin (GATE) {
      direction : input;
      clock_gate_enable_pin : true;
      capacitance : 0.00295447;
      rise_capacitance : 0.00295246;
      rise_capacitance_range (0.0017274, 0.00295246);
      fall_capacitance : 0.00295447;
      fall_capacitance_range (0.00172034, 0.00295447);
      max_transition : 2.5074;
    }
    pin (SCE) {
      direction : input;
      clock_gate_test_pin : true;
      capacitance : 0.00284841;
      rise_capacitance : 0.00284804;
      rise_capacitance_range (0.00220417, 0.00284804);
      fall_capacitance : 0.00284841;
      fall_capacitance_range (0.00220428, 0.00284841);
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
