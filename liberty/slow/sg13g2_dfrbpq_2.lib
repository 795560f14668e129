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
  lu_table_template (delay_sg13g2_dfrbpq_2_7x8) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.006841, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
  }
  cell (sg13g2_dfrbpq_2) {
    area : 50.8032;
    cell_leakage_power : 2683.54;
    leakage_power () {
      value : 2592.28;
      when : "!CLK&!D&!RESET_B&!Q";
    }
    leakage_power () {
      value : 2683.6;
      when : "!CLK&!D&RESET_B&!Q";
    }
    leakage_power () {
      value : 2750.38;
      when : "!CLK&!D&RESET_B&Q";
    }
    leakage_power () {
      value : 2627.67;
      when : "!CLK&D&!RESET_B&!Q";
    }
    leakage_power () {
      value : 3318.89;
      when : "!CLK&D&RESET_B&!Q";
    }
    leakage_power () {
      value : 2508.5;
      when : "!CLK&D&RESET_B&Q";
    }
    leakage_power () {
      value : 2465.6;
      when : "CLK&!D&!RESET_B&!Q";
    }
    leakage_power () {
      value : 2587.74;
      when : "CLK&!D&RESET_B&!Q";
    }
    leakage_power () {
      value : 2472.02;
      when : "CLK&!D&RESET_B&Q";
    }
    leakage_power () {
      value : 2501;
      when : "CLK&D&!RESET_B&!Q";
    }
    leakage_power () {
      value : 3085.63;
      when : "CLK&D&RESET_B&!Q";
    }
    leakage_power () {
      value : 2609.16;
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
            "0.241563, 0.260773, 0.351309, 0.419014, 0.530617, 0.716734, 1.02844, 1.54563", \
            "0.276279, 0.295499, 0.386128, 0.453793, 0.565355, 0.75189, 1.06201, 1.58023", \
            "0.309476, 0.328701, 0.41931, 0.486965, 0.598625, 0.785035, 1.09611, 1.61299", \
            "0.363892, 0.383121, 0.473728, 0.54143, 0.653015, 0.839477, 1.14995, 1.66815", \
            "0.444023, 0.463269, 0.553866, 0.621538, 0.733132, 0.919912, 1.23056, 1.74804", \
            "0.55686, 0.576185, 0.666745, 0.734397, 0.845999, 1.03274, 1.34309, 1.86078", \
            "0.709289, 0.728935, 0.819559, 0.887208, 0.998726, 1.18529, 1.4963, 2.01356" \
          );
        }
        rise_transition (delay_sg13g2_dfrbpq_2_7x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.006841, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0267498, 0.0415515, 0.158347, 0.254064, 0.413186, 0.679796, 1.1245, 1.86565", \
            "0.0267665, 0.0415528, 0.15834, 0.254063, 0.413193, 0.679814, 1.12446, 1.86563", \
            "0.0267739, 0.0415677, 0.158358, 0.254136, 0.413214, 0.679852, 1.12452, 1.86564", \
            "0.0268002, 0.0415719, 0.158361, 0.254058, 0.413132, 0.679867, 1.12446, 1.86566", \
            "0.0268885, 0.0416411, 0.158346, 0.254074, 0.413188, 0.679874, 1.12452, 1.86563", \
            "0.0272201, 0.041883, 0.158393, 0.254099, 0.413204, 0.679895, 1.12447, 1.86566", \
            "0.0283834, 0.0427343, 0.158513, 0.254203, 0.413139, 0.679873, 1.12447, 1.86566" \
          );
        }
        cell_fall (delay_sg13g2_dfrbpq_2_7x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.006841, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.235381, 0.253475, 0.333948, 0.391863, 0.486906, 0.645497, 0.910326, 1.34983", \
            "0.27044, 0.288537, 0.369103, 0.42695, 0.522019, 0.680799, 0.944583, 1.38523", \
            "0.304119, 0.322215, 0.40277, 0.460617, 0.555712, 0.714149, 0.979035, 1.41826", \
            "0.357579, 0.375675, 0.456226, 0.514077, 0.609306, 0.767721, 1.03188, 1.47224", \
            "0.433831, 0.451928, 0.532457, 0.590346, 0.685513, 0.844036, 1.10839, 1.54843", \
            "0.536253, 0.554348, 0.634878, 0.692673, 0.78784, 0.946198, 1.21071, 1.65057", \
            "0.668427, 0.686496, 0.766989, 0.824788, 0.919929, 1.0787, 1.34259, 1.78289" \
          );
        }
        fall_transition (delay_sg13g2_dfrbpq_2_7x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.006841, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0240266, 0.0375857, 0.130933, 0.20674, 0.333273, 0.545859, 0.900264, 1.49094", \
            "0.0240211, 0.037587, 0.130926, 0.206748, 0.333274, 0.54581, 0.900236, 1.49092", \
            "0.0240171, 0.0375837, 0.130949, 0.206729, 0.333285, 0.545904, 0.900257, 1.4909", \
            "0.0240153, 0.037589, 0.130958, 0.206719, 0.333345, 0.545861, 0.9002, 1.49094", \
            "0.0240296, 0.0375864, 0.130926, 0.206719, 0.333395, 0.545806, 0.900195, 1.49093", \
            "0.0240219, 0.037587, 0.130933, 0.206748, 0.333375, 0.54591, 0.900197, 1.49092", \
            "0.0239755, 0.0375508, 0.130915, 0.206765, 0.3333, 0.545804, 0.900244, 1.49093" \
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
            "0.331576, 0.35013, 0.431082, 0.488905, 0.584125, 0.743161, 1.00663, 1.44664", \
            "0.366061, 0.384617, 0.465654, 0.52358, 0.618643, 0.777049, 1.04141, 1.48152", \
            "0.40056, 0.419121, 0.500167, 0.558046, 0.653055, 0.811692, 1.07573, 1.51533", \
            "0.45943, 0.477992, 0.559026, 0.616902, 0.711916, 0.870578, 1.13475, 1.57476", \
            "0.546332, 0.564896, 0.645923, 0.703772, 0.798773, 0.957405, 1.22135, 1.66098", \
            "0.668326, 0.686904, 0.767947, 0.825793, 0.92082, 1.07958, 1.34335, 1.78351", \
            "0.834866, 0.853467, 0.934524, 0.992384, 1.08739, 1.24612, 1.51004, 1.95003" \
          );
        }
        fall_transition (delay_sg13g2_dfrbpq_2_7x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.006841, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0258306, 0.0391327, 0.131487, 0.207032, 0.333478, 0.545845, 0.900262, 1.49095", \
            "0.0258318, 0.0391344, 0.131476, 0.207028, 0.333489, 0.545938, 0.900237, 1.49094", \
            "0.025834, 0.0391348, 0.131508, 0.207035, 0.3335, 0.545896, 0.90027, 1.49093", \
            "0.0258375, 0.0391319, 0.131486, 0.207041, 0.33341, 0.545903, 0.900238, 1.49092", \
            "0.0258414, 0.0391341, 0.131492, 0.207031, 0.33341, 0.545835, 0.900215, 1.49095", \
            "0.0259181, 0.0391853, 0.131523, 0.207029, 0.333428, 0.545832, 0.90026, 1.49095", \
            "0.0260737, 0.0393151, 0.131512, 0.207049, 0.333409, 0.545839, 0.900244, 1.49096" \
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
            "0.338891, 0.356821, 0.437238, 0.495184, 0.590291, 0.749408, 1.01383, 1.45366", \
            "0.374137, 0.392069, 0.47255, 0.530461, 0.625515, 0.78444, 1.04838, 1.48868", \
            "0.409681, 0.427612, 0.508098, 0.566071, 0.66116, 0.81985, 1.08456, 1.52453", \
            "0.480378, 0.498306, 0.578779, 0.636712, 0.731878, 0.890605, 1.15497, 1.59506", \
            "0.604132, 0.622072, 0.702573, 0.760545, 0.855759, 1.01463, 1.27905, 1.7191", \
            "0.78489, 0.802857, 0.883436, 0.941455, 1.03672, 1.19596, 1.46035, 1.90051", \
            "1.03074, 1.04875, 1.12942, 1.18748, 1.28282, 1.44197, 1.70645, 2.14698" \
          );
        }
        fall_transition (delay_sg13g2_dfrbpq_2_7x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.006841, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0234853, 0.0371312, 0.13076, 0.206712, 0.333264, 0.545803, 0.90019, 1.49093", \
            "0.0234887, 0.0371134, 0.130768, 0.206643, 0.333264, 0.545795, 0.900208, 1.49094", \
            "0.0234895, 0.0371129, 0.130762, 0.206696, 0.333262, 0.545828, 0.900228, 1.4909", \
            "0.0234888, 0.0371142, 0.13075, 0.206649, 0.33326, 0.545905, 0.900251, 1.49091", \
            "0.0235243, 0.0371517, 0.130759, 0.206724, 0.333324, 0.545797, 0.900234, 1.49094", \
            "0.0236707, 0.0372468, 0.130774, 0.206647, 0.333369, 0.545802, 0.900239, 1.49094", \
            "0.0239752, 0.0374646, 0.130822, 0.206705, 0.33336, 0.545847, 0.900201, 1.49091" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00356275;
      rise_capacitance : 0.00355982;
      rise_capacitance_range (0.00355852, 0.00355982);
      fall_capacitance : 0.00356275;
      fall_capacitance_range (0.00356074, 0.00356275);
      max_transition : 2.5074;
    }
    pin (D) {
      direction : input;
      capacitance : 0.00163016;
      rise_capacitance : 0.00162883;
      rise_capacitance_range (0.000869203, 0.00162883);
      fall_capacitance : 0.00163016;
      fall_capacitance_range (0.000995769, 0.00163016);
      max_transition : 2.5074;
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.00407376;
      rise_capacitance : 0.00407376;
      rise_capacitance_range (0.00353293, 0.00407376);
      fall_capacitance : 0.00405025;
      fall_capacitance_range (0.00352488, 0.00405025);
      max_transition : 2.5074;
    }
    ff (IQ, IQN) {
      clear : "!RESET_B";
      clocked_on : "CLK";
      next_state : "D";
    }
  }
}
