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
  lu_table_template (delay_sg13g2_dfrbp_1_7x9) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (sg13g2_dfrbp_1) {
    area : 52.6176;
    cell_leakage_power : 2602.02;
    leakage_power () {
      value : 2273.31;
      when : "!CLK&!D&!RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 2364.64;
      when : "!CLK&!D&RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 3143.76;
      when : "!CLK&!D&RESET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 2308.71;
      when : "!CLK&D&!RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 2999.94;
      when : "!CLK&D&RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 2901.84;
      when : "!CLK&D&RESET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 2146.65;
      when : "CLK&!D&!RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 2268.77;
      when : "CLK&!D&RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 2865.36;
      when : "CLK&!D&RESET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 2182.04;
      when : "CLK&D&!RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 2766.67;
      when : "CLK&D&RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 3002.51;
      when : "CLK&D&RESET_B&Q&!Q_N";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_sg13g2_dfrbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.278803, 0.299279, 0.322375, 0.370154, 0.437237, 0.548661, 0.734744, 1.04578, 1.56342", \
            "0.313822, 0.334309, 0.357406, 0.405175, 0.4724, 0.583718, 0.769691, 1.07967, 1.59806", \
            "0.347284, 0.367768, 0.390865, 0.438698, 0.505948, 0.617329, 0.803455, 1.11467, 1.63092", \
            "0.401776, 0.422278, 0.445384, 0.493211, 0.560323, 0.671496, 0.858196, 1.16806, 1.68634", \
            "0.481998, 0.502512, 0.525597, 0.573369, 0.640531, 0.75174, 0.938278, 1.24866, 1.7659", \
            "0.595842, 0.616335, 0.639367, 0.687117, 0.754228, 0.865466, 1.05208, 1.36194, 1.88003", \
            "0.753813, 0.773852, 0.796685, 0.844254, 0.911274, 1.02255, 1.20885, 1.51944, 2.03691" \
          );
        }
        rise_transition (delay_sg13g2_dfrbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0296175, 0.0578235, 0.0905843, 0.158694, 0.254577, 0.413596, 0.680176, 1.12485, 1.86598", \
            "0.0295922, 0.0578488, 0.0905524, 0.158757, 0.254625, 0.413588, 0.680256, 1.12479, 1.86595", \
            "0.0296366, 0.057817, 0.0905606, 0.158767, 0.254575, 0.413601, 0.680187, 1.12484, 1.86597", \
            "0.0296246, 0.0578267, 0.0905654, 0.1587, 0.254578, 0.413612, 0.68018, 1.12481, 1.86595", \
            "0.029653, 0.057842, 0.0905772, 0.158701, 0.254592, 0.413692, 0.680231, 1.12483, 1.86595", \
            "0.0298048, 0.0579188, 0.0905984, 0.158732, 0.254611, 0.413607, 0.680246, 1.12479, 1.86596", \
            "0.0305029, 0.0582256, 0.0907716, 0.158805, 0.254737, 0.413618, 0.680187, 1.12484, 1.86595" \
          );
        }
        cell_fall (delay_sg13g2_dfrbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.251185, 0.272612, 0.29354, 0.334864, 0.392147, 0.486928, 0.645013, 0.909823, 1.34955", \
            "0.286257, 0.307702, 0.328641, 0.369996, 0.427341, 0.521987, 0.680883, 0.944292, 1.38468", \
            "0.319989, 0.341435, 0.362374, 0.40376, 0.461144, 0.555882, 0.713548, 0.97856, 1.41783", \
            "0.373745, 0.39519, 0.416142, 0.457497, 0.514933, 0.609647, 0.767883, 1.03214, 1.47235", \
            "0.450589, 0.47203, 0.492981, 0.534338, 0.591761, 0.686469, 0.844752, 1.10886, 1.54886", \
            "0.554093, 0.575527, 0.59646, 0.637806, 0.695176, 0.789825, 0.947925, 1.21229, 1.65221", \
            "0.687457, 0.708891, 0.729827, 0.771178, 0.828541, 0.923142, 1.08169, 1.34558, 1.78572" \
          );
        }
        fall_transition (delay_sg13g2_dfrbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0243817, 0.0488685, 0.0749797, 0.128808, 0.205009, 0.331681, 0.544188, 0.898643, 1.48933", \
            "0.0243682, 0.0488648, 0.0749171, 0.128819, 0.205017, 0.331691, 0.544224, 0.898577, 1.48932", \
            "0.0243665, 0.0488748, 0.0749268, 0.128817, 0.205009, 0.331674, 0.544183, 0.898635, 1.48936", \
            "0.0244002, 0.048847, 0.074914, 0.128833, 0.204996, 0.331698, 0.544177, 0.898598, 1.48935", \
            "0.0243575, 0.0488875, 0.0749332, 0.128823, 0.205003, 0.33169, 0.544244, 0.898585, 1.48933", \
            "0.0244016, 0.0488551, 0.0749269, 0.128833, 0.205012, 0.331683, 0.544187, 0.898639, 1.48936", \
            "0.0243506, 0.0488358, 0.0749334, 0.128848, 0.205002, 0.331774, 0.544243, 0.898617, 1.48936" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        when : "!CLK";
        sdf_cond : "CLK == 1'b0";
        cell_fall (delay_sg13g2_dfrbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.381544, 0.399831, 0.420023, 0.460812, 0.518164, 0.612692, 0.770967, 1.03444, 1.4749", \
            "0.416217, 0.434533, 0.454726, 0.495627, 0.552766, 0.647373, 0.805644, 1.06956, 1.50952", \
            "0.450979, 0.469284, 0.489494, 0.530384, 0.58763, 0.682185, 0.840277, 1.10457, 1.54387", \
            "0.510139, 0.528452, 0.54865, 0.589527, 0.646685, 0.741106, 0.899547, 1.16332, 1.60329", \
            "0.597076, 0.615377, 0.635571, 0.676466, 0.73358, 0.82812, 0.98668, 1.25013, 1.6901", \
            "0.71897, 0.737251, 0.757451, 0.798289, 0.85547, 0.950026, 1.10841, 1.37238, 1.81192", \
            "0.885818, 0.904059, 0.924227, 0.965066, 1.02221, 1.11662, 1.27523, 1.53854, 1.9786" \
          );
        }
        fall_transition (delay_sg13g2_dfrbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0289135, 0.0513712, 0.0765882, 0.129858, 0.205633, 0.332028, 0.544322, 0.898617, 1.48937", \
            "0.0288981, 0.0513273, 0.0765716, 0.129793, 0.20563, 0.332046, 0.544421, 0.898621, 1.48934", \
            "0.0288892, 0.051371, 0.0765574, 0.129797, 0.20563, 0.332042, 0.544334, 0.898658, 1.48933", \
            "0.028891, 0.0513389, 0.0765648, 0.129858, 0.205662, 0.332018, 0.544338, 0.89862, 1.48933", \
            "0.0289486, 0.0513737, 0.0765679, 0.1298, 0.205633, 0.332023, 0.544414, 0.898652, 1.48933", \
            "0.0289861, 0.0513799, 0.0766081, 0.129854, 0.205638, 0.332041, 0.544372, 0.898648, 1.48936", \
            "0.0290748, 0.0514612, 0.0766533, 0.12988, 0.205694, 0.332042, 0.5444, 0.898652, 1.48935" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        when : "CLK";
        sdf_cond : "CLK == 1'b1";
        cell_fall (delay_sg13g2_dfrbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.359653, 0.381054, 0.401999, 0.443308, 0.500722, 0.595414, 0.754368, 1.01859, 1.45859", \
            "0.394905, 0.416325, 0.437286, 0.478694, 0.536051, 0.630654, 0.789664, 1.05343, 1.4935", \
            "0.430438, 0.451854, 0.472812, 0.514214, 0.571652, 0.666276, 0.824593, 1.08941, 1.52952", \
            "0.501098, 0.522519, 0.543478, 0.584862, 0.642333, 0.737022, 0.895368, 1.15967, 1.59975", \
            "0.624883, 0.646304, 0.667266, 0.708662, 0.766146, 0.860851, 1.01953, 1.28397, 1.724", \
            "0.806557, 0.827913, 0.848866, 0.89028, 0.947739, 1.04252, 1.20161, 1.4659, 1.90582", \
            "1.05474, 1.07595, 1.09686, 1.13826, 1.19583, 1.2908, 1.44995, 1.71417, 2.15462" \
          );
        }
        fall_transition (delay_sg13g2_dfrbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0239601, 0.0485626, 0.0746733, 0.128689, 0.204904, 0.331637, 0.544216, 0.898628, 1.48936", \
            "0.0239545, 0.0485983, 0.0746814, 0.128648, 0.204885, 0.331627, 0.544237, 0.898589, 1.48935", \
            "0.0239633, 0.0485645, 0.0746772, 0.128631, 0.204917, 0.331626, 0.544165, 0.898589, 1.48932", \
            "0.0239699, 0.0485771, 0.074687, 0.128652, 0.204903, 0.331698, 0.544186, 0.898609, 1.48934", \
            "0.0239837, 0.0485931, 0.0746879, 0.128627, 0.204889, 0.331619, 0.544215, 0.898627, 1.48935", \
            "0.0241338, 0.0486675, 0.0747414, 0.128661, 0.20488, 0.331638, 0.544238, 0.898629, 1.48936", \
            "0.0244305, 0.0488416, 0.0748298, 0.12871, 0.204914, 0.331726, 0.544222, 0.898576, 1.48932" \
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
        cell_rise (delay_sg13g2_dfrbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.193771, 0.235792, 0.268046, 0.322291, 0.391549, 0.503906, 0.690477, 1.00164, 1.51947", \
            "0.228854, 0.270886, 0.303147, 0.35741, 0.426759, 0.538958, 0.72566, 1.03629, 1.55458", \
            "0.262594, 0.30462, 0.336876, 0.391167, 0.460523, 0.572806, 0.759053, 1.07075, 1.58788", \
            "0.316351, 0.358377, 0.390629, 0.4449, 0.514221, 0.626271, 0.813256, 1.12402, 1.64207", \
            "0.393168, 0.435223, 0.467477, 0.521721, 0.591042, 0.703041, 0.889732, 1.20066, 1.71875", \
            "0.49667, 0.538706, 0.570947, 0.625208, 0.694505, 0.8066, 0.99342, 1.30423, 1.82215", \
            "0.63021, 0.672009, 0.704176, 0.7584, 0.827711, 0.939786, 1.12653, 1.43773, 1.95539" \
          );
        }
        rise_transition (delay_sg13g2_dfrbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0391358, 0.0769403, 0.10908, 0.171281, 0.261648, 0.417257, 0.682787, 1.12729, 1.86846", \
            "0.039122, 0.0769148, 0.109041, 0.171305, 0.261709, 0.417258, 0.682769, 1.1273, 1.86845", \
            "0.0391007, 0.076908, 0.109033, 0.171275, 0.261609, 0.417264, 0.682821, 1.12729, 1.86844", \
            "0.0390823, 0.0768745, 0.109015, 0.171253, 0.261643, 0.417244, 0.682826, 1.1273, 1.86845", \
            "0.0391379, 0.0769388, 0.109102, 0.171299, 0.261701, 0.417242, 0.682863, 1.12729, 1.86846", \
            "0.0390922, 0.0769711, 0.109128, 0.17136, 0.261762, 0.417247, 0.682825, 1.1273, 1.86842", \
            "0.0389365, 0.0767463, 0.109007, 0.171313, 0.261732, 0.417385, 0.682865, 1.12728, 1.86843" \
          );
        }
        cell_fall (delay_sg13g2_dfrbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.212497, 0.263271, 0.29943, 0.354437, 0.418468, 0.516558, 0.67576, 0.940468, 1.38051", \
            "0.247487, 0.298297, 0.334473, 0.389515, 0.453639, 0.551594, 0.711005, 0.974963, 1.4153", \
            "0.280931, 0.331736, 0.367922, 0.423016, 0.487183, 0.585161, 0.74421, 1.0091, 1.44861", \
            "0.335466, 0.386157, 0.422336, 0.47745, 0.541608, 0.639524, 0.799063, 1.06329, 1.50355", \
            "0.415654, 0.466254, 0.50244, 0.557608, 0.621839, 0.719801, 0.879359, 1.14369, 1.58368", \
            "0.52927, 0.579895, 0.616088, 0.671311, 0.735595, 0.833626, 0.9932, 1.25767, 1.69768", \
            "0.685047, 0.737416, 0.774089, 0.829602, 0.894017, 0.99216, 1.15182, 1.41622, 1.85629" \
          );
        }
        fall_transition (delay_sg13g2_dfrbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0497157, 0.0878339, 0.114945, 0.161792, 0.228401, 0.346007, 0.552509, 0.904428, 1.49464", \
            "0.0497485, 0.0878769, 0.114964, 0.161795, 0.228398, 0.34599, 0.552536, 0.904473, 1.49468", \
            "0.0497922, 0.0879324, 0.115014, 0.161793, 0.228427, 0.346024, 0.552628, 0.904448, 1.49466", \
            "0.0498282, 0.0880108, 0.115105, 0.161877, 0.228406, 0.345946, 0.552597, 0.904458, 1.49465", \
            "0.0501213, 0.0883104, 0.115406, 0.162076, 0.228605, 0.346028, 0.552564, 0.904445, 1.49466", \
            "0.0513314, 0.0890278, 0.115898, 0.162346, 0.228717, 0.346081, 0.552607, 0.904476, 1.49467", \
            "0.0567505, 0.0926059, 0.118416, 0.163857, 0.229399, 0.346576, 0.552795, 0.90452, 1.49469" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        when : "!CLK";
        sdf_cond : "CLK == 1'b0";
        cell_rise (delay_sg13g2_dfrbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.310295, 0.365106, 0.403641, 0.463374, 0.53588, 0.649446, 0.837034, 1.1475, 1.66599", \
            "0.344967, 0.399805, 0.438342, 0.498183, 0.570513, 0.684138, 0.871247, 1.18294, 1.70081", \
            "0.379728, 0.43456, 0.473113, 0.532944, 0.605342, 0.71897, 0.906257, 1.2174, 1.73509", \
            "0.438891, 0.493721, 0.532254, 0.592067, 0.664412, 0.777947, 0.965519, 1.27674, 1.79479", \
            "0.525786, 0.580638, 0.619167, 0.67897, 0.751311, 0.864863, 1.05226, 1.36346, 1.88126", \
            "0.647503, 0.702498, 0.741061, 0.800853, 0.87319, 0.98675, 1.17409, 1.48535, 2.00322", \
            "0.813982, 0.869272, 0.907907, 0.967733, 1.04007, 1.15364, 1.34106, 1.65218, 2.17006" \
          );
        }
        rise_transition (delay_sg13g2_dfrbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0579211, 0.0985381, 0.129256, 0.187567, 0.273579, 0.425471, 0.688478, 1.13196, 1.87294", \
            "0.0579111, 0.0985219, 0.129276, 0.187565, 0.273633, 0.425444, 0.688493, 1.13196, 1.87294", \
            "0.0579175, 0.0985269, 0.129267, 0.187544, 0.273555, 0.425468, 0.688436, 1.13199, 1.87296", \
            "0.0579185, 0.0985346, 0.129292, 0.187563, 0.273667, 0.425443, 0.688435, 1.13196, 1.87295", \
            "0.0580358, 0.0986463, 0.129355, 0.187611, 0.273608, 0.425531, 0.688481, 1.13196, 1.87294", \
            "0.0584408, 0.0989215, 0.129571, 0.187748, 0.273584, 0.4254, 0.688351, 1.13193, 1.87296", \
            "0.0594548, 0.0996148, 0.130107, 0.188092, 0.273837, 0.425483, 0.688353, 1.13174, 1.87275" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        when : "CLK";
        sdf_cond : "CLK == 1'b1";
        cell_rise (delay_sg13g2_dfrbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.303214, 0.343917, 0.37505, 0.428079, 0.497188, 0.609382, 0.7964, 1.1075, 1.62528", \
            "0.338467, 0.379187, 0.410325, 0.463452, 0.532474, 0.644605, 0.831554, 1.14253, 1.66034", \
            "0.373996, 0.414713, 0.445852, 0.498965, 0.568051, 0.680203, 0.867091, 1.17815, 1.69631", \
            "0.444655, 0.48537, 0.516495, 0.569594, 0.638656, 0.750857, 0.937722, 1.24899, 1.76682", \
            "0.568353, 0.609114, 0.64024, 0.693338, 0.762433, 0.874653, 1.0617, 1.37276, 1.8909", \
            "0.749529, 0.790699, 0.821925, 0.875047, 0.944143, 1.05644, 1.24364, 1.55488, 2.07332", \
            "0.996652, 1.03876, 1.07024, 1.12349, 1.19263, 1.30499, 1.49234, 1.80383, 2.32213" \
          );
        }
        rise_transition (delay_sg13g2_dfrbp_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0391237, 0.074645, 0.105896, 0.168563, 0.260074, 0.416721, 0.68267, 1.12725, 1.86842", \
            "0.0391136, 0.0746568, 0.105905, 0.168577, 0.260001, 0.416754, 0.682764, 1.12729, 1.86845", \
            "0.0391129, 0.0746401, 0.105945, 0.168572, 0.260108, 0.416768, 0.682667, 1.12724, 1.86844", \
            "0.0391508, 0.0746574, 0.105929, 0.168613, 0.260053, 0.416779, 0.682686, 1.12728, 1.8684", \
            "0.0394868, 0.0748826, 0.106064, 0.168668, 0.260104, 0.4167, 0.682692, 1.12722, 1.86842", \
            "0.0407366, 0.0757468, 0.10665, 0.168936, 0.260086, 0.41667, 0.68269, 1.12721, 1.86838", \
            "0.0432764, 0.0774777, 0.10786, 0.169589, 0.26038, 0.416739, 0.68255, 1.12711, 1.86828" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00356239;
      rise_capacitance : 0.00355895;
      rise_capacitance_range (0.00355828, 0.00355895);
      fall_capacitance : 0.00356239;
      fall_capacitance_range (0.00356058, 0.00356239);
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
      capacitance : 0.00407374;
      rise_capacitance : 0.00407374;
      rise_capacitance_range (0.00353287, 0.00407374);
      fall_capacitance : 0.0040502;
      fall_capacitance_range (0.00352483, 0.0040502);
      max_transition : 2.5074;
    }
    ff (IQ, IQN) {
      clear : "!RESET_B";
      clocked_on : "CLK";
      next_state : "D";
    }
  }
}
