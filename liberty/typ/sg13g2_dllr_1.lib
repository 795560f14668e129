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
  lu_table_template (delay_sg13g2_dllr_1_7x9) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (sg13g2_dllr_1) {
    area : 34.4736;
    cell_leakage_power : 484.825;
    leakage_power () {
      value : 459.593;
      when : "!D&!GATE_N&!RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 477.347;
      when : "!D&!GATE_N&RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 435.728;
      when : "!D&GATE_N&!RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 453.483;
      when : "!D&GATE_N&RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 497.65;
      when : "!D&GATE_N&RESET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 454.091;
      when : "D&!GATE_N&!RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 532.121;
      when : "D&!GATE_N&RESET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 502.389;
      when : "D&GATE_N&!RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 520.144;
      when : "D&GATE_N&RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 515.707;
      when : "D&GATE_N&RESET_B&Q&!Q_N";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.3;
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_sg13g2_dllr_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.19437, 0.219497, 0.238813, 0.272448, 0.31645, 0.388151, 0.507273, 0.706366, 1.03709", \
            "0.225354, 0.250489, 0.269808, 0.303487, 0.347532, 0.419035, 0.538485, 0.736854, 1.06768", \
            "0.247082, 0.27222, 0.291542, 0.325231, 0.369232, 0.440824, 0.56064, 0.759625, 1.08924", \
            "0.278371, 0.303515, 0.322842, 0.356529, 0.400559, 0.472032, 0.591595, 0.789888, 1.12088", \
            "0.322365, 0.347516, 0.366845, 0.400539, 0.444544, 0.516232, 0.6356, 0.833918, 1.16506", \
            "0.383768, 0.408939, 0.428273, 0.46198, 0.505997, 0.577571, 0.697109, 0.89551, 1.2264", \
            "0.468821, 0.494081, 0.513433, 0.547153, 0.591187, 0.662835, 0.782337, 0.981037, 1.31175" \
          );
        }
        rise_transition (delay_sg13g2_dllr_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0242901, 0.0462242, 0.0666028, 0.107935, 0.167614, 0.269186, 0.441287, 0.728971, 1.20845", \
            "0.0242992, 0.0462124, 0.0665997, 0.107934, 0.167608, 0.269226, 0.441289, 0.72893, 1.20846", \
            "0.0242929, 0.0462128, 0.0666146, 0.107965, 0.167605, 0.269192, 0.441365, 0.728912, 1.20845", \
            "0.0243051, 0.0462317, 0.0666066, 0.107928, 0.167599, 0.269153, 0.441294, 0.729004, 1.20844", \
            "0.0243239, 0.0462392, 0.0666232, 0.107951, 0.16759, 0.26914, 0.441281, 0.728973, 1.20848", \
            "0.0243978, 0.046301, 0.0666651, 0.107963, 0.167682, 0.269226, 0.441385, 0.728919, 1.20844", \
            "0.0246789, 0.0465086, 0.066858, 0.10811, 0.167731, 0.269166, 0.441319, 0.728939, 1.20844" \
          );
        }
        cell_fall (delay_sg13g2_dllr_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.163883, 0.183828, 0.199335, 0.226207, 0.261147, 0.318111, 0.413036, 0.572405, 0.835107", \
            "0.194367, 0.214303, 0.229841, 0.25669, 0.291638, 0.348519, 0.443578, 0.601179, 0.865138", \
            "0.215557, 0.235486, 0.251018, 0.277867, 0.312846, 0.369769, 0.465213, 0.62405, 0.885457", \
            "0.244742, 0.264666, 0.280195, 0.30703, 0.341983, 0.398975, 0.493978, 0.651566, 0.915862", \
            "0.283652, 0.303572, 0.319094, 0.345929, 0.380875, 0.43776, 0.53273, 0.691406, 0.954533", \
            "0.333826, 0.353764, 0.369289, 0.396126, 0.431058, 0.488033, 0.582948, 0.741503, 1.00459", \
            "0.395179, 0.415189, 0.430743, 0.457604, 0.492539, 0.549485, 0.644488, 0.802553, 1.06586" \
          );
        }
        fall_transition (delay_sg13g2_dllr_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0174557, 0.034624, 0.0501492, 0.0808777, 0.125027, 0.200396, 0.328244, 0.541865, 0.898022", \
            "0.0174628, 0.0346281, 0.0501609, 0.0808891, 0.125019, 0.200417, 0.328338, 0.541978, 0.898041", \
            "0.0174623, 0.0346268, 0.0501608, 0.0808925, 0.125096, 0.200392, 0.328233, 0.541864, 0.898039", \
            "0.0174879, 0.0346412, 0.0501563, 0.0808914, 0.125032, 0.200474, 0.32825, 0.541886, 0.898022", \
            "0.0175125, 0.0346866, 0.0501807, 0.0809193, 0.125049, 0.200388, 0.328279, 0.541868, 0.898057", \
            "0.0176214, 0.0347368, 0.0502371, 0.0809754, 0.125078, 0.200393, 0.328287, 0.541931, 0.898054", \
            "0.01789, 0.0349706, 0.0503867, 0.0811005, 0.125147, 0.200397, 0.328341, 0.541894, 0.898047" \
          );
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (delay_sg13g2_dllr_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.213814, 0.238757, 0.258011, 0.291591, 0.335566, 0.407008, 0.526741, 0.723886, 1.05528", \
            "0.246098, 0.271052, 0.290301, 0.323916, 0.367969, 0.4394, 0.559328, 0.757754, 1.0872", \
            "0.271159, 0.296108, 0.315366, 0.348985, 0.392962, 0.464263, 0.584163, 0.781649, 1.11312", \
            "0.306343, 0.33129, 0.350547, 0.384182, 0.428146, 0.499635, 0.619118, 0.818204, 1.14862", \
            "0.353806, 0.378762, 0.398024, 0.43163, 0.475605, 0.546886, 0.666817, 0.865797, 1.19505", \
            "0.417098, 0.442065, 0.461327, 0.494955, 0.538846, 0.610361, 0.729512, 0.929027, 1.25851", \
            "0.502129, 0.527128, 0.546385, 0.580011, 0.623866, 0.695349, 0.814615, 1.01287, 1.34358" \
          );
        }
        rise_transition (delay_sg13g2_dllr_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0241736, 0.0460694, 0.0665037, 0.107909, 0.16761, 0.269164, 0.441297, 0.728999, 1.20847", \
            "0.0241773, 0.0460566, 0.0665076, 0.107906, 0.167602, 0.269198, 0.441361, 0.728919, 1.20847", \
            "0.0241826, 0.0460575, 0.0665242, 0.107903, 0.16761, 0.269169, 0.441295, 0.728975, 1.20844", \
            "0.024178, 0.0460576, 0.0664976, 0.107926, 0.167643, 0.269225, 0.441285, 0.728926, 1.20846", \
            "0.0242067, 0.0460713, 0.0665245, 0.10791, 0.167578, 0.269157, 0.441279, 0.728931, 1.20846", \
            "0.024213, 0.0460844, 0.0665557, 0.107932, 0.167664, 0.269177, 0.441307, 0.72898, 1.20848", \
            "0.0243501, 0.0462085, 0.0665557, 0.107944, 0.167619, 0.269157, 0.441331, 0.728932, 1.20847" \
          );
        }
        cell_fall (delay_sg13g2_dllr_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.160312, 0.180425, 0.19595, 0.222719, 0.257578, 0.314387, 0.409316, 0.567845, 0.830346", \
            "0.192569, 0.212691, 0.228222, 0.255023, 0.289899, 0.346724, 0.441606, 0.599239, 0.862862", \
            "0.219864, 0.239981, 0.255511, 0.282316, 0.317223, 0.374092, 0.469105, 0.627273, 0.889697", \
            "0.260202, 0.280323, 0.295856, 0.322665, 0.357549, 0.414396, 0.509481, 0.667069, 0.930099", \
            "0.316697, 0.336837, 0.352377, 0.379192, 0.414096, 0.471055, 0.565722, 0.723481, 0.987107", \
            "0.394156, 0.414367, 0.429935, 0.456773, 0.491662, 0.548547, 0.643378, 0.801499, 1.06454", \
            "0.49983, 0.520228, 0.535863, 0.562765, 0.597678, 0.654571, 0.749401, 0.90729, 1.17043" \
          );
        }
        fall_transition (delay_sg13g2_dllr_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0179274, 0.0348352, 0.0502749, 0.0809204, 0.125061, 0.200415, 0.328269, 0.541875, 0.89801", \
            "0.0179345, 0.03485, 0.0502735, 0.0809127, 0.125057, 0.200441, 0.328348, 0.541973, 0.89806", \
            "0.0179418, 0.0348624, 0.0502761, 0.0809578, 0.125034, 0.200437, 0.328248, 0.541869, 0.898008", \
            "0.018009, 0.0348952, 0.0503067, 0.0809298, 0.125059, 0.200404, 0.328246, 0.541964, 0.898012", \
            "0.0181105, 0.0349842, 0.0503591, 0.0809905, 0.125057, 0.2004, 0.328345, 0.541946, 0.898032", \
            "0.0183832, 0.0351731, 0.0505122, 0.0810381, 0.125114, 0.200492, 0.32826, 0.541893, 0.898062", \
            "0.0190095, 0.0356174, 0.0508308, 0.0813065, 0.125316, 0.200424, 0.328269, 0.541882, 0.898014" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_sg13g2_dllr_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0685819, 0.0886312, 0.104876, 0.13317, 0.169513, 0.22675, 0.321442, 0.478879, 0.741887", \
            "0.101609, 0.1215, 0.137763, 0.166162, 0.202574, 0.25982, 0.354506, 0.512193, 0.774929", \
            "0.130535, 0.151511, 0.167976, 0.196441, 0.232781, 0.290013, 0.384726, 0.542295, 0.805365", \
            "0.171418, 0.196004, 0.214239, 0.244014, 0.280431, 0.337463, 0.432148, 0.589873, 0.852869", \
            "0.224725, 0.255658, 0.277295, 0.309837, 0.34638, 0.403223, 0.497816, 0.65554, 0.918327", \
            "0.290414, 0.330741, 0.358148, 0.395442, 0.431961, 0.488219, 0.582401, 0.739967, 1.00293", \
            "0.367812, 0.420054, 0.45531, 0.498003, 0.535385, 0.595974, 0.691865, 0.850204, 1.11349" \
          );
        }
        fall_transition (delay_sg13g2_dllr_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0177661, 0.0360195, 0.052675, 0.0846335, 0.12812, 0.20183, 0.328495, 0.542203, 0.898265", \
            "0.0179765, 0.0361821, 0.0527666, 0.0845561, 0.128024, 0.20174, 0.328485, 0.542115, 0.898266", \
            "0.0210283, 0.0380061, 0.0538224, 0.0848038, 0.127943, 0.201534, 0.328533, 0.542229, 0.898292", \
            "0.027495, 0.0447174, 0.0596543, 0.0882674, 0.129382, 0.201732, 0.328796, 0.542258, 0.89828", \
            "0.0377794, 0.0569043, 0.0710315, 0.095488, 0.132887, 0.204229, 0.330456, 0.543239, 0.898661", \
            "0.0526481, 0.0763194, 0.090047, 0.107732, 0.140735, 0.208925, 0.332789, 0.545071, 0.900286", \
            "0.0736593, 0.103578, 0.115864, 0.130946, 0.16033, 0.221298, 0.339406, 0.548379, 0.902655" \
          );
        }
      }
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
      max_capacitance : 0.3;
      timing () {
        related_pin : "D";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_sg13g2_dllr_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.200386, 0.215666, 0.231027, 0.262014, 0.305068, 0.376217, 0.495013, 0.695029, 1.0253", \
            "0.230869, 0.246138, 0.261536, 0.292464, 0.335616, 0.406783, 0.525726, 0.724817, 1.05588", \
            "0.252062, 0.267325, 0.28271, 0.313674, 0.356757, 0.427831, 0.548206, 0.746403, 1.07657", \
            "0.28125, 0.2965, 0.311887, 0.342798, 0.385894, 0.457005, 0.576135, 0.774794, 1.10581", \
            "0.320175, 0.33542, 0.35079, 0.381736, 0.424835, 0.496105, 0.614853, 0.813815, 1.14454", \
            "0.370394, 0.385621, 0.400984, 0.43189, 0.47502, 0.5462, 0.665512, 0.864356, 1.1953", \
            "0.431875, 0.447087, 0.462441, 0.493365, 0.53634, 0.607639, 0.727439, 0.926056, 1.25643" \
          );
        }
        rise_transition (delay_sg13g2_dllr_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0159451, 0.0363242, 0.0580184, 0.102413, 0.164653, 0.267701, 0.440308, 0.728025, 1.20755", \
            "0.0159496, 0.0363131, 0.0580248, 0.102433, 0.164654, 0.2677, 0.440337, 0.728102, 1.20758", \
            "0.0159524, 0.0363316, 0.0580395, 0.102435, 0.164648, 0.267732, 0.440313, 0.728017, 1.20758", \
            "0.0159627, 0.0363175, 0.0580215, 0.102435, 0.16466, 0.267691, 0.440315, 0.728052, 1.20759", \
            "0.0159668, 0.0363327, 0.0580273, 0.10244, 0.164679, 0.2677, 0.440309, 0.728015, 1.20758", \
            "0.0160167, 0.0363548, 0.0580429, 0.102435, 0.164701, 0.267723, 0.440353, 0.728101, 1.20757", \
            "0.01613, 0.0363623, 0.0580489, 0.102487, 0.164663, 0.267755, 0.44039, 0.728071, 1.20757" \
          );
        }
        cell_fall (delay_sg13g2_dllr_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.236192, 0.24949, 0.262189, 0.287012, 0.321378, 0.378389, 0.472714, 0.631988, 0.895354", \
            "0.267175, 0.280481, 0.293184, 0.31804, 0.35247, 0.409157, 0.504265, 0.662117, 0.925825", \
            "0.288904, 0.302213, 0.314923, 0.339793, 0.374194, 0.43098, 0.526578, 0.685141, 0.947303", \
            "0.320198, 0.333507, 0.346219, 0.371091, 0.405481, 0.462089, 0.557101, 0.71504, 0.978566", \
            "0.3642, 0.377512, 0.390223, 0.415107, 0.449514, 0.50639, 0.601316, 0.759488, 1.02323", \
            "0.425634, 0.438943, 0.451659, 0.47654, 0.510945, 0.567829, 0.663071, 0.821129, 1.08427", \
            "0.510825, 0.524108, 0.536819, 0.561706, 0.596116, 0.65301, 0.74832, 0.906041, 1.16916" \
          );
        }
        fall_transition (delay_sg13g2_dllr_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0160065, 0.0310385, 0.0465259, 0.0787576, 0.124616, 0.200914, 0.329107, 0.542701, 0.898886", \
            "0.0160114, 0.0310265, 0.0465378, 0.0787881, 0.12456, 0.200903, 0.329057, 0.542804, 0.898834", \
            "0.0160161, 0.0310261, 0.0465456, 0.0787544, 0.124579, 0.200917, 0.329046, 0.542693, 0.898841", \
            "0.0160185, 0.0310451, 0.0465319, 0.0787854, 0.124565, 0.200928, 0.329155, 0.542684, 0.898895", \
            "0.016043, 0.031048, 0.0465656, 0.0787562, 0.124572, 0.200947, 0.329151, 0.542704, 0.898832", \
            "0.0160355, 0.0310522, 0.0465935, 0.0787818, 0.124592, 0.200955, 0.329041, 0.542689, 0.898883", \
            "0.016156, 0.0311038, 0.0465575, 0.0788671, 0.124572, 0.200933, 0.329061, 0.542708, 0.898842" \
          );
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (delay_sg13g2_dllr_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.197064, 0.21225, 0.227594, 0.258441, 0.301419, 0.372496, 0.491201, 0.690195, 1.02101", \
            "0.229317, 0.244517, 0.259863, 0.290727, 0.333806, 0.404867, 0.523907, 0.722672, 1.05334", \
            "0.256613, 0.271814, 0.287152, 0.318043, 0.361036, 0.432233, 0.552176, 0.749598, 1.08082", \
            "0.296975, 0.312168, 0.327512, 0.358376, 0.401392, 0.472484, 0.591939, 0.789626, 1.11987", \
            "0.353512, 0.368697, 0.384028, 0.414901, 0.457922, 0.528935, 0.647529, 0.846841, 1.17813", \
            "0.431093, 0.446259, 0.461574, 0.492406, 0.535424, 0.606749, 0.725336, 0.924459, 1.25493", \
            "0.537068, 0.55217, 0.567484, 0.598304, 0.64134, 0.712486, 0.831162, 1.03034, 1.36082" \
          );
        }
        rise_transition (delay_sg13g2_dllr_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0159585, 0.0363219, 0.0580351, 0.102433, 0.164639, 0.267731, 0.440329, 0.728018, 1.20755", \
            "0.0159658, 0.036321, 0.0580223, 0.102427, 0.164637, 0.267701, 0.44037, 0.728096, 1.20756", \
            "0.0159804, 0.0363464, 0.0580323, 0.102418, 0.164693, 0.267694, 0.440348, 0.728017, 1.2076", \
            "0.015974, 0.0363417, 0.0580331, 0.102416, 0.16464, 0.267717, 0.44032, 0.728108, 1.20756", \
            "0.0159916, 0.0363564, 0.0580303, 0.102459, 0.164695, 0.267758, 0.440395, 0.728061, 1.20759", \
            "0.0160326, 0.0363522, 0.0580367, 0.10247, 0.164659, 0.26777, 0.440333, 0.728106, 1.20756", \
            "0.0161838, 0.0364385, 0.0580517, 0.102474, 0.164689, 0.267764, 0.440317, 0.728016, 1.20759" \
          );
        }
        cell_fall (delay_sg13g2_dllr_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.255477, 0.268751, 0.281419, 0.306197, 0.340575, 0.397154, 0.492898, 0.649021, 0.913636", \
            "0.287762, 0.301045, 0.313709, 0.338521, 0.372967, 0.429607, 0.525285, 0.68332, 0.945343", \
            "0.312825, 0.326103, 0.338772, 0.363584, 0.397962, 0.454564, 0.549631, 0.706811, 0.970688", \
            "0.348006, 0.361285, 0.373954, 0.398775, 0.433152, 0.489797, 0.584776, 0.743862, 1.00712", \
            "0.395481, 0.408756, 0.421433, 0.446228, 0.480608, 0.537048, 0.632313, 0.791195, 1.0532", \
            "0.458786, 0.472059, 0.484719, 0.50953, 0.543832, 0.600458, 0.695657, 0.854386, 1.11684", \
            "0.543837, 0.55713, 0.569792, 0.594589, 0.628851, 0.685416, 0.780493, 0.938447, 1.20181" \
          );
        }
        fall_transition (delay_sg13g2_dllr_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0159916, 0.0310122, 0.0465232, 0.0787468, 0.124549, 0.200938, 0.329032, 0.542703, 0.898849", \
            "0.0159956, 0.0310201, 0.0465426, 0.0787603, 0.124551, 0.200908, 0.329048, 0.542692, 0.898857", \
            "0.015988, 0.0310323, 0.0465407, 0.0787454, 0.124596, 0.200906, 0.32909, 0.542759, 0.89884", \
            "0.0159981, 0.0310148, 0.0465321, 0.0787651, 0.124577, 0.200972, 0.329052, 0.542713, 0.898852", \
            "0.0160111, 0.0310277, 0.0465257, 0.0787542, 0.124556, 0.200901, 0.329029, 0.542803, 0.89886", \
            "0.0160184, 0.0310681, 0.0465315, 0.0787977, 0.124575, 0.201022, 0.329141, 0.542788, 0.898847", \
            "0.0160917, 0.0310643, 0.0465538, 0.0787551, 0.124586, 0.20092, 0.329033, 0.542802, 0.898897" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (delay_sg13g2_dllr_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.105263, 0.120563, 0.135916, 0.166773, 0.209721, 0.2809, 0.400412, 0.598401, 0.928047", \
            "0.138204, 0.153539, 0.168875, 0.199748, 0.242813, 0.313748, 0.433134, 0.630421, 0.961908", \
            "0.168629, 0.183604, 0.198831, 0.229657, 0.272698, 0.343729, 0.462382, 0.660728, 0.991173", \
            "0.214844, 0.228576, 0.243389, 0.27392, 0.316763, 0.387776, 0.50677, 0.705318, 1.03465", \
            "0.277338, 0.289285, 0.303382, 0.333388, 0.375966, 0.446879, 0.565604, 0.763801, 1.09442", \
            "0.356524, 0.366429, 0.379498, 0.408608, 0.450651, 0.521202, 0.639877, 0.838148, 1.16844", \
            "0.45143, 0.459008, 0.47091, 0.49863, 0.539909, 0.609654, 0.727921, 0.925711, 1.25579" \
          );
        }
        rise_transition (delay_sg13g2_dllr_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0162236, 0.0364926, 0.0581581, 0.10253, 0.164758, 0.267834, 0.440369, 0.728087, 1.20755", \
            "0.0162555, 0.0364957, 0.0581686, 0.102531, 0.164733, 0.267755, 0.440324, 0.728018, 1.20759", \
            "0.0164675, 0.0365983, 0.0582163, 0.102568, 0.164744, 0.267758, 0.440312, 0.728082, 1.20754", \
            "0.0178423, 0.037226, 0.0585174, 0.102696, 0.164798, 0.267747, 0.440315, 0.728051, 1.20755", \
            "0.0206364, 0.0386584, 0.0592802, 0.103003, 0.164947, 0.267777, 0.440406, 0.72803, 1.20756", \
            "0.0254947, 0.0416997, 0.0609589, 0.103689, 0.165277, 0.267915, 0.440349, 0.728033, 1.20758", \
            "0.0324575, 0.0470572, 0.0641424, 0.105021, 0.165867, 0.268378, 0.44058, 0.728119, 1.20755" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.00279936;
      rise_capacitance : 0.00279828;
      rise_capacitance_range (0.00279809, 0.00279828);
      fall_capacitance : 0.00279936;
      fall_capacitance_range (0.00279858, 0.00279936);
      max_transition : 2.5074;
    }
    pin (GATE_N) {
      direction : input;
      clock : true;
      capacitance : 0.0032239;
      rise_capacitance : 0.0032239;
      rise_capacitance_range (0.00322347, 0.0032239);
      fall_capacitance : 0.00322322;
      fall_capacitance_range (0.00322142, 0.00322322);
      max_transition : 2.5074;
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.00361538;
      rise_capacitance : 0.00361538;
      rise_capacitance_range (0.00277124, 0.00361538);
      fall_capacitance : 0.00360889;
      fall_capacitance_range (0.00276709, 0.00360889);
      max_transition : 2.5074;
    }
    latch (IQ, IQN) {
      clear : "!RESET_B";
      data_in : "D";
      enable : "!GATE_N";
    }
  }
}
