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
  lu_table_template (delay_sg13g2_dllr_1_7x9) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (sg13g2_dllr_1) {
    area : 34.4736;
    cell_leakage_power : 2352.47;
    leakage_power () {
      value : 2239.21;
      when : "!D&!GATE_N&!RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 2332.31;
      when : "!D&!GATE_N&RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 2031.71;
      when : "!D&GATE_N&!RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 2124.8;
      when : "!D&GATE_N&RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 2390.8;
      when : "!D&GATE_N&RESET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 2097.19;
      when : "D&!GATE_N&!RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 2616.94;
      when : "D&!GATE_N&RESET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 2507.74;
      when : "D&GATE_N&!RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 2600.83;
      when : "D&GATE_N&RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 2583.18;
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
            "0.305128, 0.344533, 0.374763, 0.427282, 0.496023, 0.608488, 0.794919, 1.1065, 1.62448", \
            "0.339733, 0.379146, 0.409403, 0.461964, 0.53075, 0.642853, 0.829947, 1.14051, 1.6587", \
            "0.369819, 0.409236, 0.439505, 0.492081, 0.561036, 0.673241, 0.859664, 1.17175, 1.68943", \
            "0.415053, 0.454481, 0.484755, 0.537357, 0.606218, 0.718414, 0.905209, 1.21658, 1.73441", \
            "0.479536, 0.518978, 0.549253, 0.601886, 0.670773, 0.782971, 0.969971, 1.2814, 1.7995", \
            "0.569599, 0.609058, 0.639342, 0.691989, 0.760911, 0.873133, 1.06026, 1.37167, 1.88975", \
            "0.694601, 0.734109, 0.76441, 0.817065, 0.885998, 0.998227, 1.1854, 1.49668, 2.01526" \
          );
        }
        rise_transition (delay_sg13g2_dllr_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.038244, 0.072219, 0.103586, 0.167267, 0.259438, 0.41653, 0.682596, 1.1272, 1.86834", \
            "0.0382461, 0.0722289, 0.103604, 0.167273, 0.259445, 0.4165, 0.68256, 1.1272, 1.86831", \
            "0.0382395, 0.0722284, 0.103625, 0.16726, 0.25941, 0.416458, 0.682564, 1.12715, 1.86834", \
            "0.0382666, 0.072235, 0.103624, 0.167279, 0.259443, 0.416442, 0.682568, 1.12719, 1.86833", \
            "0.0382829, 0.0722523, 0.103658, 0.167282, 0.25944, 0.416486, 0.682576, 1.12719, 1.86834", \
            "0.0383537, 0.07228, 0.10364, 0.167308, 0.259441, 0.416454, 0.682621, 1.12715, 1.86834", \
            "0.0385469, 0.0724351, 0.103796, 0.167355, 0.259506, 0.416445, 0.682589, 1.12715, 1.86834" \
          );
        }
        cell_fall (delay_sg13g2_dllr_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.257878, 0.289664, 0.314838, 0.358874, 0.4171, 0.512535, 0.670727, 0.935852, 1.37569", \
            "0.29192, 0.323698, 0.348877, 0.393011, 0.451163, 0.546344, 0.705287, 0.96898, 1.40997", \
            "0.321581, 0.353341, 0.378519, 0.422605, 0.480822, 0.576135, 0.734642, 0.99995, 1.43924", \
            "0.365067, 0.396814, 0.421978, 0.466056, 0.524221, 0.619303, 0.777962, 1.0425, 1.48268", \
            "0.424096, 0.455835, 0.480986, 0.525059, 0.583226, 0.678342, 0.837187, 1.10202, 1.54178", \
            "0.501305, 0.533036, 0.558188, 0.602236, 0.660407, 0.7555, 0.914275, 1.17859, 1.61885", \
            "0.598572, 0.630358, 0.655508, 0.699566, 0.757679, 0.852803, 1.01163, 1.27569, 1.71615" \
          );
        }
        fall_transition (delay_sg13g2_dllr_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0278146, 0.0557889, 0.0813984, 0.132663, 0.206409, 0.331906, 0.544308, 0.898605, 1.48935", \
            "0.0278153, 0.0558123, 0.0813909, 0.132658, 0.206466, 0.331924, 0.544243, 0.898664, 1.48938", \
            "0.0278325, 0.0557836, 0.0814097, 0.132653, 0.206469, 0.3319, 0.544287, 0.898625, 1.48936", \
            "0.0278338, 0.0558045, 0.0814323, 0.132674, 0.206425, 0.331901, 0.544256, 0.898599, 1.48935", \
            "0.0278967, 0.0558188, 0.0814894, 0.132701, 0.206469, 0.331908, 0.54427, 0.898609, 1.48934", \
            "0.0279599, 0.0558822, 0.0814636, 0.132726, 0.206465, 0.331906, 0.544272, 0.898666, 1.48936", \
            "0.0281942, 0.056022, 0.0816131, 0.132744, 0.2065, 0.331914, 0.544253, 0.898636, 1.48936" \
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
            "0.334845, 0.373924, 0.404031, 0.456366, 0.525055, 0.637019, 0.824233, 1.1341, 1.6528", \
            "0.369029, 0.408123, 0.438258, 0.490735, 0.559384, 0.671555, 0.858652, 1.16963, 1.6871", \
            "0.402025, 0.441127, 0.471265, 0.523752, 0.592433, 0.704713, 0.89118, 1.20253, 1.71973", \
            "0.452965, 0.492063, 0.522191, 0.574638, 0.643362, 0.754964, 0.942139, 1.25363, 1.77093", \
            "0.523332, 0.562439, 0.592566, 0.645007, 0.713636, 0.82543, 1.01184, 1.32261, 1.84093", \
            "0.61631, 0.65543, 0.685584, 0.738016, 0.806682, 0.918653, 1.10564, 1.41566, 1.93384", \
            "0.737846, 0.777016, 0.807161, 0.859631, 0.928265, 1.04015, 1.22707, 1.5381, 2.05563" \
          );
        }
        rise_transition (delay_sg13g2_dllr_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0380764, 0.071979, 0.103471, 0.167223, 0.259446, 0.416447, 0.682568, 1.12716, 1.86834", \
            "0.0380802, 0.071999, 0.103447, 0.167223, 0.259405, 0.416456, 0.682547, 1.12716, 1.86834", \
            "0.0380786, 0.0719882, 0.103461, 0.16722, 0.25942, 0.416435, 0.68256, 1.12721, 1.86832", \
            "0.0380972, 0.0719982, 0.103481, 0.167246, 0.259385, 0.416436, 0.682577, 1.12715, 1.86833", \
            "0.0380923, 0.0720355, 0.103465, 0.167226, 0.259408, 0.416439, 0.682566, 1.12721, 1.86834", \
            "0.0381502, 0.0720518, 0.103504, 0.167224, 0.259426, 0.416527, 0.682558, 1.12716, 1.86833", \
            "0.0382324, 0.0721343, 0.103574, 0.167294, 0.259415, 0.416441, 0.682578, 1.12718, 1.86831" \
          );
        }
        cell_fall (delay_sg13g2_dllr_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.250887, 0.28291, 0.308036, 0.351935, 0.40995, 0.504882, 0.663358, 0.927846, 1.36724", \
            "0.284938, 0.316976, 0.342123, 0.386094, 0.444102, 0.538948, 0.697637, 0.961475, 1.40161", \
            "0.31803, 0.350071, 0.37522, 0.419199, 0.47719, 0.572153, 0.730705, 0.995157, 1.4347", \
            "0.373442, 0.405474, 0.430618, 0.474595, 0.532609, 0.62752, 0.785947, 1.05001, 1.49007", \
            "0.45372, 0.485769, 0.510914, 0.554902, 0.612903, 0.707978, 0.866603, 1.13077, 1.57049", \
            "0.564797, 0.596887, 0.622054, 0.66605, 0.724112, 0.819051, 0.977563, 1.24165, 1.68137", \
            "0.71478, 0.747051, 0.772262, 0.816337, 0.874393, 0.969375, 1.12804, 1.39214, 1.83176" \
          );
        }
        fall_transition (delay_sg13g2_dllr_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0285192, 0.0561264, 0.0815626, 0.132767, 0.206443, 0.331902, 0.544276, 0.898601, 1.48934", \
            "0.0285384, 0.056153, 0.0815766, 0.13274, 0.206486, 0.331907, 0.544212, 0.898603, 1.48935", \
            "0.0285434, 0.0561412, 0.0815785, 0.132777, 0.206491, 0.331923, 0.54431, 0.898664, 1.48938", \
            "0.0285725, 0.0561669, 0.0815813, 0.132767, 0.206533, 0.331931, 0.544276, 0.898649, 1.48939", \
            "0.0286571, 0.0562579, 0.081676, 0.132799, 0.206531, 0.331924, 0.544225, 0.898604, 1.48938", \
            "0.0289227, 0.0563959, 0.081802, 0.132829, 0.206543, 0.332012, 0.544253, 0.898613, 1.48935", \
            "0.0295072, 0.0568907, 0.0820579, 0.132943, 0.206611, 0.33194, 0.544276, 0.898652, 1.48936" \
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
            "0.103415, 0.135363, 0.161516, 0.207698, 0.268119, 0.363667, 0.521927, 0.785416, 1.22515", \
            "0.13801, 0.169778, 0.195966, 0.242281, 0.302735, 0.398285, 0.556446, 0.820294, 1.25988", \
            "0.172528, 0.204232, 0.230442, 0.276839, 0.337306, 0.43291, 0.591166, 0.854934, 1.29456", \
            "0.231007, 0.265423, 0.292343, 0.338882, 0.399206, 0.494777, 0.653107, 0.916988, 1.35678", \
            "0.311943, 0.353603, 0.383915, 0.433168, 0.493763, 0.589024, 0.747231, 1.01099, 1.45062", \
            "0.415899, 0.470268, 0.507357, 0.562308, 0.623256, 0.71789, 0.875934, 1.13969, 1.57926", \
            "0.541661, 0.614691, 0.663202, 0.728446, 0.789615, 0.883058, 1.04028, 1.30365, 1.74328" \
          );
        }
        fall_transition (delay_sg13g2_dllr_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0280165, 0.0576951, 0.0850923, 0.13847, 0.211362, 0.334186, 0.544684, 0.899138, 1.48982", \
            "0.0280601, 0.0577981, 0.0851635, 0.138441, 0.211213, 0.334128, 0.54478, 0.89911, 1.48986", \
            "0.0285738, 0.0580601, 0.0853191, 0.138412, 0.211108, 0.333996, 0.544714, 0.899084, 1.48984", \
            "0.0351073, 0.0625041, 0.0880207, 0.139232, 0.211047, 0.333843, 0.544773, 0.899148, 1.48987", \
            "0.0478862, 0.0756876, 0.0997551, 0.146541, 0.214466, 0.334513, 0.545648, 0.899306, 1.48994", \
            "0.0683358, 0.0999986, 0.122677, 0.161351, 0.221753, 0.33912, 0.548445, 0.901257, 1.49094", \
            "0.0980238, 0.138706, 0.161431, 0.186996, 0.238823, 0.349264, 0.553165, 0.904555, 1.49383" \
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
            "0.315775, 0.339669, 0.363726, 0.412113, 0.479683, 0.591482, 0.777243, 1.08915, 1.60715", \
            "0.349814, 0.373705, 0.397757, 0.446236, 0.513722, 0.625204, 0.812583, 1.12291, 1.64152", \
            "0.379476, 0.403348, 0.4274, 0.475851, 0.543406, 0.65508, 0.841454, 1.15379, 1.67078", \
            "0.422962, 0.446821, 0.470869, 0.519294, 0.58676, 0.698133, 0.884523, 1.19647, 1.71414", \
            "0.482017, 0.50585, 0.529877, 0.578299, 0.645839, 0.757669, 0.943814, 1.25574, 1.77274", \
            "0.559247, 0.58307, 0.607101, 0.655498, 0.722993, 0.834415, 1.02073, 1.33236, 1.85037", \
            "0.656612, 0.680414, 0.704394, 0.75278, 0.820237, 0.931552, 1.11897, 1.42935, 1.94721" \
          );
        }
        rise_transition (delay_sg13g2_dllr_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0248243, 0.0565203, 0.0901196, 0.158777, 0.25496, 0.414223, 0.681008, 1.12571, 1.86687", \
            "0.0248261, 0.0565163, 0.090115, 0.158771, 0.254956, 0.414226, 0.681104, 1.12574, 1.86686", \
            "0.0248259, 0.0565294, 0.0901141, 0.158771, 0.254956, 0.4143, 0.681013, 1.1257, 1.86688", \
            "0.024843, 0.0565388, 0.0901217, 0.158759, 0.255018, 0.414283, 0.681025, 1.12572, 1.86688", \
            "0.0248445, 0.0565182, 0.0901254, 0.15877, 0.254962, 0.414209, 0.681105, 1.1257, 1.86686", \
            "0.0249149, 0.0565443, 0.0901187, 0.158759, 0.254945, 0.414223, 0.681102, 1.12573, 1.86688", \
            "0.0249152, 0.0565608, 0.0901297, 0.158834, 0.254994, 0.414278, 0.6811, 1.12574, 1.86687" \
          );
        }
        cell_fall (delay_sg13g2_dllr_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.37085, 0.392292, 0.413179, 0.454474, 0.511823, 0.607179, 0.764951, 1.03015, 1.47038", \
            "0.405455, 0.426906, 0.447817, 0.489159, 0.546597, 0.641556, 0.800558, 1.06385, 1.50443", \
            "0.435543, 0.456995, 0.477919, 0.519287, 0.576854, 0.671872, 0.829766, 1.09551, 1.53527", \
            "0.480778, 0.502243, 0.52317, 0.56456, 0.622015, 0.717125, 0.875444, 1.14016, 1.57997", \
            "0.545269, 0.566739, 0.58767, 0.629084, 0.686561, 0.78137, 0.940059, 1.20485, 1.64503", \
            "0.635348, 0.656828, 0.677765, 0.719208, 0.776729, 0.871658, 1.03074, 1.29542, 1.73529", \
            "0.760436, 0.781893, 0.802843, 0.844265, 0.901803, 0.996902, 1.15547, 1.42028, 1.86094" \
          );
        }
        fall_transition (delay_sg13g2_dllr_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0255171, 0.0503814, 0.0762741, 0.130012, 0.206184, 0.332919, 0.545554, 0.899893, 1.49066", \
            "0.0255232, 0.0503844, 0.0762719, 0.129994, 0.206192, 0.332926, 0.545502, 0.899952, 1.49064", \
            "0.0255213, 0.0503806, 0.07627, 0.130046, 0.206187, 0.333019, 0.545552, 0.899893, 1.49063", \
            "0.0255377, 0.050412, 0.0762793, 0.130058, 0.206229, 0.332956, 0.545489, 0.899916, 1.49064", \
            "0.0255345, 0.050432, 0.0762856, 0.130019, 0.206224, 0.33294, 0.54548, 0.899952, 1.49066", \
            "0.0255636, 0.0504024, 0.0763399, 0.130044, 0.206187, 0.332924, 0.54555, 0.899939, 1.49064", \
            "0.0256409, 0.0504549, 0.0763362, 0.130102, 0.206308, 0.33298, 0.545504, 0.899934, 1.49065" \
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
            "0.309173, 0.332908, 0.356842, 0.405078, 0.472439, 0.58367, 0.769717, 1.0808, 1.59867", \
            "0.34323, 0.366974, 0.390929, 0.439233, 0.506602, 0.617814, 0.805012, 1.11544, 1.63253", \
            "0.376324, 0.40007, 0.424034, 0.472348, 0.539663, 0.651171, 0.837198, 1.14892, 1.66631", \
            "0.431736, 0.455486, 0.479439, 0.52775, 0.595129, 0.706475, 0.892306, 1.20395, 1.72151", \
            "0.512052, 0.535793, 0.559749, 0.608023, 0.675331, 0.786935, 0.973955, 1.28417, 1.80208", \
            "0.623235, 0.646942, 0.670896, 0.719161, 0.786523, 0.897764, 1.08402, 1.39548, 1.91263", \
            "0.773506, 0.797183, 0.82109, 0.869384, 0.936745, 1.04792, 1.23501, 1.54552, 2.06282" \
          );
        }
        rise_transition (delay_sg13g2_dllr_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0248578, 0.0565268, 0.0901469, 0.158801, 0.254979, 0.414234, 0.681002, 1.12571, 1.86686", \
            "0.0248613, 0.0565285, 0.0901203, 0.158776, 0.25503, 0.414274, 0.681056, 1.12569, 1.86688", \
            "0.0248626, 0.0565247, 0.0901377, 0.158771, 0.254981, 0.414334, 0.680998, 1.12574, 1.86688", \
            "0.0248864, 0.0565359, 0.0901333, 0.158794, 0.254945, 0.414215, 0.681011, 1.12574, 1.86686", \
            "0.0248803, 0.056529, 0.090131, 0.158778, 0.254973, 0.414213, 0.681004, 1.12572, 1.86688", \
            "0.0249289, 0.0565552, 0.0901597, 0.158819, 0.255049, 0.414223, 0.681072, 1.1257, 1.86686", \
            "0.0250442, 0.056632, 0.0902379, 0.15883, 0.254959, 0.414224, 0.68108, 1.12575, 1.86685" \
          );
        }
        cell_fall (delay_sg13g2_dllr_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.400328, 0.421687, 0.442498, 0.483616, 0.540962, 0.635757, 0.794959, 1.05756, 1.49863", \
            "0.434516, 0.455888, 0.476727, 0.518004, 0.575236, 0.670246, 0.828819, 1.09346, 1.53301", \
            "0.467512, 0.48889, 0.50973, 0.551008, 0.6083, 0.703328, 0.861809, 1.12624, 1.56549", \
            "0.51846, 0.539825, 0.560651, 0.601895, 0.659251, 0.753737, 0.912871, 1.17736, 1.61689", \
            "0.588835, 0.610201, 0.631025, 0.672286, 0.729569, 0.824163, 0.982516, 1.24621, 1.68692", \
            "0.681837, 0.703197, 0.72404, 0.765236, 0.822521, 0.917363, 1.07578, 1.33926, 1.7798", \
            "0.803409, 0.824789, 0.845622, 0.886847, 0.94417, 1.03888, 1.19746, 1.4615, 1.90105" \
          );
        }
        fall_transition (delay_sg13g2_dllr_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0254917, 0.050368, 0.0762591, 0.130027, 0.206231, 0.332913, 0.545485, 0.899924, 1.49064", \
            "0.0254943, 0.0503851, 0.0762727, 0.130036, 0.206189, 0.333004, 0.545546, 0.899906, 1.49062", \
            "0.0254952, 0.0503619, 0.076287, 0.130056, 0.206218, 0.333032, 0.545492, 0.899892, 1.49066", \
            "0.0254984, 0.0503725, 0.0762667, 0.130008, 0.206212, 0.332947, 0.545556, 0.89994, 1.49063", \
            "0.0255321, 0.050407, 0.0762576, 0.130004, 0.206238, 0.332928, 0.545519, 0.899926, 1.49063", \
            "0.0255384, 0.0503972, 0.0763055, 0.13, 0.206299, 0.332922, 0.545484, 0.899894, 1.49066", \
            "0.0256448, 0.0504536, 0.076283, 0.130069, 0.206205, 0.332927, 0.545478, 0.899925, 1.49066" \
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
            "0.161612, 0.185542, 0.209506, 0.257761, 0.325052, 0.436376, 0.623382, 0.933508, 1.45081", \
            "0.196082, 0.220047, 0.244022, 0.292337, 0.359718, 0.47098, 0.656705, 0.968082, 1.48551", \
            "0.230624, 0.25459, 0.278545, 0.326842, 0.394204, 0.505597, 0.692295, 1.0025, 1.52011", \
            "0.292984, 0.316053, 0.339748, 0.387865, 0.455136, 0.56633, 0.7528, 1.06321, 1.58063", \
            "0.384632, 0.405392, 0.428278, 0.475859, 0.542807, 0.654097, 0.840015, 1.15094, 1.66865", \
            "0.507082, 0.524632, 0.546145, 0.592648, 0.659134, 0.769912, 0.955705, 1.26597, 1.78342", \
            "0.659847, 0.67389, 0.693534, 0.738245, 0.803709, 0.913677, 1.09921, 1.40957, 1.92638" \
          );
        }
        rise_transition (delay_sg13g2_dllr_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0252412, 0.0567794, 0.0903136, 0.158978, 0.255107, 0.414353, 0.681037, 1.12574, 1.86686", \
            "0.0252469, 0.0567875, 0.0903366, 0.158971, 0.255089, 0.4144, 0.681013, 1.12568, 1.86686", \
            "0.0252928, 0.0567812, 0.0903561, 0.158935, 0.255137, 0.414406, 0.681083, 1.12569, 1.86687", \
            "0.0259196, 0.0570451, 0.0904302, 0.158965, 0.255086, 0.414291, 0.681069, 1.12568, 1.86687", \
            "0.0285473, 0.058279, 0.0910893, 0.159267, 0.255202, 0.41434, 0.681038, 1.12574, 1.86688", \
            "0.0341274, 0.0612823, 0.0927259, 0.159944, 0.255554, 0.414493, 0.681102, 1.12571, 1.86688", \
            "0.0439282, 0.0677929, 0.0964177, 0.161569, 0.256308, 0.414719, 0.681184, 1.12574, 1.86685" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.00265434;
      rise_capacitance : 0.00265434;
      rise_capacitance_range (0.00265409, 0.00265434);
      fall_capacitance : 0.00265431;
      fall_capacitance_range (0.0026538, 0.00265431);
      max_transition : 2.5074;
    }
    pin (GATE_N) {
      direction : input;
      clock : true;
      capacitance : 0.00306719;
      rise_capacitance : 0.00305706;
      rise_capacitance_range (0.0030563, 0.00305706);
      fall_capacitance : 0.00306719;
      fall_capacitance_range (0.00306051, 0.00306719);
      max_transition : 2.5074;
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.00342164;
      rise_capacitance : 0.00341167;
      rise_capacitance_range (0.0026006, 0.00341167);
      fall_capacitance : 0.00342164;
      fall_capacitance_range (0.00259538, 0.00342164);
      max_transition : 2.5074;
    }
    latch (IQ, IQN) {
      clear : "!RESET_B";
      data_in : "D";
      enable : "!GATE_N";
    }
  }
}
