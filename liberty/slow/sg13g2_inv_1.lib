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
  lu_table_template (delay_sg13g2_inv_1_13x10) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
    index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (sg13g2_inv_1) {
    area : 5.4432;
    cell_leakage_power : 304.164;
    leakage_power () {
      value : 132.957;
      when : "!A&Y";
    }
    leakage_power () {
      value : 475.371;
      when : "A&!Y";
    }
    pin (Y) {
      direction : output;
      function : "!(A)";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_sg13g2_inv_1_13x10) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0265563, 0.039592, 0.0521358, 0.0766463, 0.125204, 0.192556, 0.303912, 0.4903, 0.800814, 1.31834", \
            "0.0428597, 0.0564649, 0.0689697, 0.0936577, 0.142466, 0.209981, 0.321347, 0.507652, 0.818245, 1.3358", \
            "0.0544953, 0.0732317, 0.0865695, 0.111194, 0.160057, 0.227689, 0.339204, 0.525622, 0.836223, 1.3538", \
            "0.0633555, 0.0865672, 0.103147, 0.128725, 0.177558, 0.245219, 0.356789, 0.543308, 0.853941, 1.37155", \
            "0.0706776, 0.097898, 0.117323, 0.146377, 0.195172, 0.262825, 0.37447, 0.561031, 0.871702, 1.38933", \
            "0.0824198, 0.116676, 0.141203, 0.177842, 0.23065, 0.298275, 0.4099, 0.59653, 0.907274, 1.42494", \
            "0.0917519, 0.132018, 0.161057, 0.204442, 0.265857, 0.333844, 0.445442, 0.632092, 0.94286, 1.46056", \
            "0.106188, 0.156505, 0.193302, 0.248603, 0.32678, 0.405252, 0.516856, 0.703428, 1.0142, 1.53192", \
            "0.117267, 0.175849, 0.219185, 0.284822, 0.377905, 0.471111, 0.588348, 0.774895, 1.08561, 1.6033", \
            "0.133806, 0.205738, 0.25984, 0.342888, 0.461873, 0.581245, 0.727063, 0.917929, 1.22849, 1.74609", \
            "0.145923, 0.228683, 0.291566, 0.389095, 0.530326, 0.672735, 0.846599, 1.06095, 1.37159, 1.88907", \
            "0.162834, 0.262987, 0.340027, 0.461152, 0.639553, 0.821672, 1.04493, 1.31941, 1.65793, 2.17527", \
            "0.174001, 0.288283, 0.376774, 0.516983, 0.726018, 0.941879, 1.20821, 1.53614, 1.93604, 2.46174" \
          );
        }
        rise_transition (delay_sg13g2_inv_1_13x10) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0168278, 0.0341252, 0.0514141, 0.0860139, 0.155212, 0.251568, 0.411023, 0.677779, 1.12248, 1.86364", \
            "0.0227642, 0.0358308, 0.0515881, 0.0860064, 0.155228, 0.251595, 0.410936, 0.677836, 1.12247, 1.86365", \
            "0.0325859, 0.0435767, 0.0564325, 0.0869467, 0.155208, 0.251584, 0.410941, 0.677756, 1.1225, 1.86365", \
            "0.0408083, 0.0539458, 0.064492, 0.0914015, 0.155386, 0.251605, 0.410979, 0.677753, 1.1225, 1.86363", \
            "0.0482639, 0.0633324, 0.0743978, 0.0981139, 0.157684, 0.251577, 0.410925, 0.677789, 1.12245, 1.86363", \
            "0.0616639, 0.080537, 0.094186, 0.11587, 0.167496, 0.25381, 0.410936, 0.677757, 1.12246, 1.86366", \
            "0.0734726, 0.0959829, 0.111946, 0.136469, 0.182026, 0.261298, 0.411324, 0.677805, 1.12249, 1.86363", \
            "0.0942876, 0.12339, 0.14381, 0.174268, 0.219228, 0.286603, 0.421654, 0.677763, 1.12248, 1.86365", \
            "0.11266, 0.147498, 0.172052, 0.208254, 0.260196, 0.320531, 0.442399, 0.682563, 1.12249, 1.86365", \
            "0.145184, 0.189618, 0.221494, 0.268416, 0.333919, 0.401205, 0.503125, 0.715053, 1.12533, 1.86364", \
            "0.174436, 0.226705, 0.264828, 0.3214, 0.399857, 0.478508, 0.579266, 0.767193, 1.14721, 1.86366", \
            "0.227534, 0.292384, 0.340776, 0.41394, 0.516112, 0.616648, 0.740312, 0.906459, 1.23415, 1.88668", \
            "0.276413, 0.351234, 0.408, 0.495042, 0.618224, 0.739348, 0.885803, 1.07013, 1.35786, 1.95362" \
          );
        }
        cell_fall (delay_sg13g2_inv_1_13x10) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0248366, 0.0360088, 0.046641, 0.0674646, 0.108675, 0.1659, 0.260531, 0.418862, 0.68271, 1.12245", \
            "0.0410761, 0.0533207, 0.0640115, 0.0850287, 0.126481, 0.183847, 0.27841, 0.436732, 0.700619, 1.14038", \
            "0.0529017, 0.0699347, 0.0820786, 0.103048, 0.144581, 0.202023, 0.296746, 0.45511, 0.719019, 1.15879", \
            "0.0621739, 0.0832733, 0.098354, 0.121082, 0.162583, 0.220045, 0.314818, 0.473266, 0.737196, 1.17699", \
            "0.0700191, 0.0947651, 0.112453, 0.138898, 0.180678, 0.238163, 0.33294, 0.491429, 0.755379, 1.1952", \
            "0.0829837, 0.114191, 0.136538, 0.169899, 0.217225, 0.274582, 0.369365, 0.527875, 0.79187, 1.23171", \
            "0.0936246, 0.13044, 0.15692, 0.196479, 0.252355, 0.311196, 0.405878, 0.564392, 0.82837, 1.26821", \
            "0.110824, 0.15713, 0.190812, 0.241305, 0.31256, 0.383962, 0.479326, 0.637655, 0.901562, 1.34137", \
            "0.124685, 0.178929, 0.218751, 0.27883, 0.363778, 0.448674, 0.553048, 0.711102, 0.974843, 1.41458", \
            "0.146777, 0.214033, 0.264116, 0.340491, 0.449377, 0.558273, 0.691122, 0.858361, 1.12165, 1.56107", \
            "0.164435, 0.242318, 0.300921, 0.391061, 0.520672, 0.650823, 0.809348, 1.0044, 1.26882, 1.70783", \
            "0.192364, 0.287467, 0.359894, 0.472767, 0.637449, 0.804417, 1.00842, 1.25864, 1.56418, 2.00202", \
            "0.214492, 0.323536, 0.407293, 0.538855, 0.732833, 0.93141, 1.17528, 1.4746, 1.83887, 2.29709" \
          );
        }
        fall_transition (delay_sg13g2_inv_1_13x10) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0132191, 0.0270094, 0.040794, 0.0683837, 0.123549, 0.200331, 0.32742, 0.540096, 0.894511, 1.48525", \
            "0.0192724, 0.0290097, 0.0412508, 0.0683735, 0.123539, 0.200406, 0.327359, 0.540039, 0.894535, 1.48526", \
            "0.0280492, 0.0369681, 0.0464429, 0.0698312, 0.123543, 0.200363, 0.327472, 0.540019, 0.894527, 1.48526", \
            "0.0357656, 0.0466523, 0.0547955, 0.0747743, 0.124175, 0.200333, 0.327347, 0.540093, 0.894465, 1.48525", \
            "0.0428358, 0.0554635, 0.0646718, 0.0818801, 0.127159, 0.200338, 0.327378, 0.540123, 0.894462, 1.48523", \
            "0.0557028, 0.0716965, 0.0830132, 0.100337, 0.138043, 0.204235, 0.327371, 0.540032, 0.894519, 1.48522", \
            "0.0672289, 0.0864205, 0.0997872, 0.1199, 0.153488, 0.212856, 0.328681, 0.540122, 0.894518, 1.48526", \
            "0.0877454, 0.112867, 0.130136, 0.155496, 0.192, 0.240118, 0.342046, 0.540689, 0.89453, 1.48522", \
            "0.10605, 0.136462, 0.157363, 0.187756, 0.230536, 0.275844, 0.365148, 0.54888, 0.894474, 1.48524", \
            "0.138602, 0.178152, 0.205684, 0.245467, 0.300119, 0.355047, 0.429658, 0.586558, 0.901889, 1.48523", \
            "0.16792, 0.215224, 0.24857, 0.296984, 0.362922, 0.42789, 0.508903, 0.642845, 0.929831, 1.48579", \
            "0.221116, 0.281175, 0.324384, 0.388104, 0.475014, 0.55903, 0.660887, 0.789632, 1.02613, 1.52221", \
            "0.270053, 0.340429, 0.391966, 0.46878, 0.574624, 0.676704, 0.798485, 0.948903, 1.15758, 1.5998" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.00355681;
      rise_capacitance : 0.00355678;
      rise_capacitance_range (0.00355678, 0.00355678);
      fall_capacitance : 0.00355681;
      fall_capacitance_range (0.00355681, 0.00355681);
      max_transition : 2.5074;
    }
  }
}
