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
  lu_table_template (delay_sg13g2_dllr_1_7x9) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (sg13g2_dllr_1) {
    area : 34.4736;
    cell_leakage_power : 1015.13;
    leakage_power () {
      value : 1021.62;
      when : "!D&!GATE_N&!RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 1079.94;
      when : "!D&!GATE_N&RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 969.377;
      when : "!D&GATE_N&!RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 1027.7;
      when : "!D&GATE_N&RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 1006.93;
      when : "!D&GATE_N&RESET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 908.471;
      when : "D&!GATE_N&!RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 1055.86;
      when : "D&!GATE_N&RESET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 1003.35;
      when : "D&GATE_N&!RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 1061.67;
      when : "D&GATE_N&RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 1016.37;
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
            "0.130726, 0.147692, 0.160553, 0.182606, 0.210811, 0.256405, 0.332207, 0.458287, 0.668235", \
            "0.155056, 0.172023, 0.184886, 0.206924, 0.235152, 0.280743, 0.356362, 0.483404, 0.693057", \
            "0.169905, 0.186877, 0.199743, 0.221778, 0.250007, 0.295616, 0.371266, 0.497138, 0.706864", \
            "0.191369, 0.208342, 0.221204, 0.24325, 0.271487, 0.317034, 0.392903, 0.51939, 0.729203", \
            "0.222058, 0.239043, 0.251909, 0.273952, 0.30219, 0.347753, 0.423605, 0.549796, 0.759854", \
            "0.265311, 0.282331, 0.295203, 0.31726, 0.345493, 0.391033, 0.466807, 0.593086, 0.802873", \
            "0.325764, 0.342885, 0.355794, 0.37787, 0.406118, 0.451675, 0.52745, 0.653521, 0.863266" \
          );
        }
        rise_transition (delay_sg13g2_dllr_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0167657, 0.0312731, 0.0443958, 0.0706312, 0.108458, 0.173079, 0.283128, 0.467513, 0.774789", \
            "0.0167689, 0.0312705, 0.0444059, 0.0706416, 0.10845, 0.173089, 0.283198, 0.467432, 0.774839", \
            "0.016777, 0.0312828, 0.0443957, 0.0706331, 0.108443, 0.173064, 0.283139, 0.467502, 0.774799", \
            "0.016789, 0.0312849, 0.0444045, 0.0706408, 0.108433, 0.173075, 0.283189, 0.467429, 0.774772", \
            "0.0168229, 0.0313253, 0.0444316, 0.0706551, 0.10847, 0.173056, 0.283155, 0.467471, 0.774831", \
            "0.0169493, 0.0314146, 0.0445045, 0.0707001, 0.108479, 0.173089, 0.283147, 0.467514, 0.774816", \
            "0.0172485, 0.03166, 0.044708, 0.0708307, 0.108573, 0.173141, 0.283188, 0.467429, 0.774802" \
          );
        }
        cell_fall (delay_sg13g2_dllr_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.111315, 0.124657, 0.135033, 0.153035, 0.176401, 0.214407, 0.277951, 0.383802, 0.559951", \
            "0.134808, 0.148143, 0.158515, 0.176518, 0.199906, 0.237952, 0.301309, 0.407922, 0.582972", \
            "0.148291, 0.161625, 0.171996, 0.189988, 0.21337, 0.251372, 0.31481, 0.420255, 0.595806", \
            "0.166734, 0.180065, 0.190431, 0.208421, 0.231804, 0.269823, 0.333386, 0.438888, 0.615022", \
            "0.191033, 0.204375, 0.214742, 0.232737, 0.256102, 0.294089, 0.357486, 0.462885, 0.638883", \
            "0.221094, 0.234475, 0.244854, 0.262857, 0.286225, 0.324187, 0.387616, 0.493533, 0.668962", \
            "0.254686, 0.26817, 0.278589, 0.296623, 0.32, 0.358002, 0.421332, 0.526787, 0.702552" \
          );
        }
        fall_transition (delay_sg13g2_dllr_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0118609, 0.0234622, 0.0340945, 0.0552222, 0.0855553, 0.13714, 0.224771, 0.371092, 0.615183", \
            "0.0118659, 0.0234531, 0.0340937, 0.0552104, 0.0855034, 0.137105, 0.224775, 0.371194, 0.615232", \
            "0.0118762, 0.0234668, 0.0341091, 0.0552408, 0.0854989, 0.137166, 0.224705, 0.371115, 0.615236", \
            "0.0118991, 0.0234664, 0.0341187, 0.0552238, 0.0855201, 0.137116, 0.224691, 0.371134, 0.615194", \
            "0.0119456, 0.0235172, 0.0341599, 0.0552469, 0.0855487, 0.137174, 0.224789, 0.371119, 0.61516", \
            "0.0120816, 0.0236375, 0.0342283, 0.0552854, 0.0855859, 0.137141, 0.224757, 0.371216, 0.615261", \
            "0.0124248, 0.0239056, 0.0344241, 0.0554079, 0.0856712, 0.137222, 0.224792, 0.37111, 0.615166" \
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
            "0.142047, 0.15891, 0.171741, 0.193742, 0.221965, 0.267318, 0.343091, 0.469185, 0.679919", \
            "0.169061, 0.185925, 0.19876, 0.220769, 0.248945, 0.29463, 0.36977, 0.495926, 0.705949", \
            "0.185946, 0.20281, 0.215643, 0.237638, 0.265833, 0.31125, 0.387406, 0.513486, 0.723668", \
            "0.209564, 0.226429, 0.23926, 0.261266, 0.289459, 0.334945, 0.411012, 0.535837, 0.746083", \
            "0.24207, 0.258937, 0.271768, 0.293775, 0.321959, 0.367443, 0.442967, 0.568718, 0.779631", \
            "0.286672, 0.303551, 0.316387, 0.338384, 0.366586, 0.412023, 0.487855, 0.613052, 0.823166", \
            "0.348579, 0.365472, 0.378302, 0.400308, 0.4285, 0.47395, 0.549608, 0.67608, 0.885092" \
          );
        }
        rise_transition (delay_sg13g2_dllr_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0166924, 0.0311776, 0.0443478, 0.070619, 0.10842, 0.173077, 0.283133, 0.467446, 0.774786", \
            "0.0166946, 0.0311788, 0.0443485, 0.0706215, 0.10845, 0.173067, 0.283128, 0.467498, 0.774795", \
            "0.0166955, 0.0311807, 0.04434, 0.0706292, 0.108425, 0.173077, 0.283182, 0.467459, 0.774771", \
            "0.0167028, 0.0311878, 0.0443474, 0.0706072, 0.108464, 0.173086, 0.283204, 0.467475, 0.77477", \
            "0.0167058, 0.031195, 0.0443519, 0.070621, 0.10845, 0.173066, 0.283183, 0.467441, 0.774776", \
            "0.0167414, 0.0312137, 0.0443689, 0.0706265, 0.108445, 0.173111, 0.283146, 0.467433, 0.774838", \
            "0.0167472, 0.0312182, 0.0443725, 0.0706433, 0.1085, 0.173159, 0.283158, 0.467446, 0.774841" \
          );
        }
        cell_fall (delay_sg13g2_dllr_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.107605, 0.121066, 0.131438, 0.149401, 0.172715, 0.210661, 0.274043, 0.379983, 0.5554", \
            "0.135547, 0.149006, 0.159383, 0.177355, 0.200685, 0.238613, 0.302009, 0.408045, 0.583059", \
            "0.154867, 0.168331, 0.178709, 0.196686, 0.220024, 0.25797, 0.321341, 0.426677, 0.602617", \
            "0.182557, 0.196028, 0.206408, 0.224392, 0.247731, 0.285667, 0.348955, 0.454975, 0.630179", \
            "0.221628, 0.235132, 0.245524, 0.263517, 0.286866, 0.324832, 0.388187, 0.493974, 0.669245", \
            "0.27592, 0.28952, 0.299945, 0.317966, 0.341329, 0.379269, 0.442697, 0.547885, 0.72379", \
            "0.351101, 0.364956, 0.375466, 0.393572, 0.416948, 0.454897, 0.518231, 0.623722, 0.799278" \
          );
        }
        fall_transition (delay_sg13g2_dllr_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0121748, 0.0235892, 0.0341739, 0.0552405, 0.0855172, 0.137115, 0.224767, 0.371111, 0.615209", \
            "0.0121895, 0.0236061, 0.0341848, 0.0552432, 0.0855043, 0.137108, 0.224793, 0.371192, 0.615232", \
            "0.0122219, 0.0236319, 0.0342002, 0.0552701, 0.0855385, 0.137108, 0.224716, 0.371103, 0.615272", \
            "0.0122854, 0.0236776, 0.0342413, 0.0552778, 0.0855199, 0.137168, 0.224724, 0.371114, 0.61516", \
            "0.0124161, 0.0237868, 0.0343005, 0.0553167, 0.0855728, 0.137169, 0.224729, 0.371151, 0.615261", \
            "0.0127455, 0.024036, 0.0344812, 0.0554103, 0.0856689, 0.13715, 0.224761, 0.371134, 0.615196", \
            "0.0134265, 0.0245564, 0.0348755, 0.0556856, 0.085768, 0.137209, 0.224772, 0.371207, 0.615255" \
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
            "0.0465651, 0.0599395, 0.0706478, 0.0895232, 0.113705, 0.151917, 0.215163, 0.320315, 0.495937", \
            "0.0758343, 0.089521, 0.100322, 0.119269, 0.143446, 0.181698, 0.244877, 0.350235, 0.525379", \
            "0.0954372, 0.110858, 0.122584, 0.142106, 0.166239, 0.204391, 0.267636, 0.372976, 0.548611", \
            "0.121433, 0.139941, 0.153304, 0.174088, 0.198311, 0.236379, 0.299599, 0.404841, 0.580336", \
            "0.154016, 0.177128, 0.193265, 0.216093, 0.240238, 0.277985, 0.341056, 0.446202, 0.621764", \
            "0.192925, 0.221834, 0.241729, 0.266707, 0.291681, 0.331378, 0.395361, 0.50109, 0.676804", \
            "0.23621, 0.271505, 0.295495, 0.324832, 0.357126, 0.400343, 0.466516, 0.574222, 0.751666" \
          );
        }
        fall_transition (delay_sg13g2_dllr_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0119583, 0.0242567, 0.0355854, 0.0573915, 0.0873621, 0.138006, 0.224829, 0.371241, 0.615302", \
            "0.01371, 0.0252233, 0.0361023, 0.0574494, 0.0872438, 0.137846, 0.224858, 0.371232, 0.615318", \
            "0.0170604, 0.0286876, 0.0389961, 0.0589999, 0.0877898, 0.137832, 0.224944, 0.371324, 0.615291", \
            "0.0223296, 0.0348441, 0.0445892, 0.0625268, 0.0894883, 0.139028, 0.225763, 0.371762, 0.61539", \
            "0.0300654, 0.0446007, 0.0538342, 0.0682945, 0.0930227, 0.14128, 0.227001, 0.372744, 0.616237", \
            "0.0410894, 0.0583702, 0.0664147, 0.079956, 0.102588, 0.147198, 0.230393, 0.374465, 0.617619", \
            "0.0570045, 0.0766962, 0.0865246, 0.102273, 0.12195, 0.161716, 0.240888, 0.382377, 0.623335" \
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
            "0.135291, 0.145378, 0.155255, 0.17495, 0.20231, 0.247519, 0.323411, 0.449733, 0.659444", \
            "0.158783, 0.168868, 0.178738, 0.198437, 0.225839, 0.271048, 0.346573, 0.473725, 0.684171", \
            "0.172271, 0.182348, 0.192221, 0.211913, 0.239276, 0.284503, 0.360556, 0.486071, 0.696384", \
            "0.190723, 0.200788, 0.210652, 0.230333, 0.257737, 0.302972, 0.379129, 0.505344, 0.715269", \
            "0.215042, 0.225106, 0.234965, 0.254628, 0.282005, 0.327124, 0.403125, 0.528657, 0.739709", \
            "0.245169, 0.255221, 0.265065, 0.284733, 0.31208, 0.357261, 0.43332, 0.559198, 0.769651", \
            "0.278927, 0.28894, 0.298777, 0.31844, 0.345761, 0.390883, 0.46675, 0.59276, 0.8029" \
          );
        }
        rise_transition (delay_sg13g2_dllr_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0108437, 0.0237061, 0.03748, 0.0658357, 0.105669, 0.171708, 0.282337, 0.466762, 0.774108", \
            "0.0108426, 0.0237065, 0.0374828, 0.0658216, 0.105661, 0.171711, 0.282336, 0.466781, 0.774126", \
            "0.0108468, 0.0237043, 0.0374866, 0.0658314, 0.105666, 0.171729, 0.282418, 0.46677, 0.774165", \
            "0.0108559, 0.0237057, 0.0374828, 0.0658174, 0.10566, 0.171706, 0.282358, 0.466816, 0.774116", \
            "0.0108785, 0.0237064, 0.0374795, 0.065821, 0.105683, 0.171706, 0.282331, 0.466754, 0.77415", \
            "0.0109055, 0.0237417, 0.0374874, 0.0658186, 0.105662, 0.171707, 0.282446, 0.466751, 0.774125", \
            "0.0110393, 0.0237817, 0.037531, 0.0658474, 0.105701, 0.171728, 0.282352, 0.466776, 0.774151" \
          );
        }
        cell_fall (delay_sg13g2_dllr_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.159042, 0.167907, 0.176398, 0.193017, 0.215928, 0.253864, 0.317101, 0.422691, 0.599413", \
            "0.183371, 0.192237, 0.200731, 0.217343, 0.240274, 0.278239, 0.341239, 0.448352, 0.623707", \
            "0.198226, 0.207092, 0.215588, 0.232193, 0.255134, 0.293089, 0.356309, 0.461532, 0.636858", \
            "0.21969, 0.228557, 0.237051, 0.253667, 0.276614, 0.314519, 0.378307, 0.484197, 0.660161", \
            "0.250395, 0.259263, 0.267757, 0.284371, 0.307299, 0.345198, 0.408702, 0.51428, 0.690353", \
            "0.293705, 0.302561, 0.311051, 0.327677, 0.350587, 0.388491, 0.451825, 0.557561, 0.733854", \
            "0.354316, 0.363144, 0.371627, 0.388214, 0.411166, 0.449015, 0.512214, 0.618381, 0.794248" \
          );
        }
        fall_transition (delay_sg13g2_dllr_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0110397, 0.021181, 0.0317426, 0.053752, 0.0851092, 0.137381, 0.225225, 0.371585, 0.615758", \
            "0.0110417, 0.0211965, 0.0317356, 0.0537562, 0.0851005, 0.137437, 0.225181, 0.371665, 0.615679", \
            "0.0110438, 0.0211873, 0.031748, 0.0537516, 0.0851184, 0.137409, 0.22519, 0.371578, 0.615657", \
            "0.0110489, 0.021187, 0.0317368, 0.0537572, 0.0850895, 0.137419, 0.225299, 0.371711, 0.615725", \
            "0.0110551, 0.0211982, 0.0317478, 0.053777, 0.0851179, 0.137387, 0.225176, 0.37162, 0.615656", \
            "0.011094, 0.0212037, 0.0317472, 0.0537809, 0.0850979, 0.137467, 0.225186, 0.371598, 0.615662", \
            "0.0111724, 0.0213062, 0.0317877, 0.0537822, 0.0851124, 0.137394, 0.225226, 0.371598, 0.615762" \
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
            "0.131736, 0.141778, 0.151622, 0.171271, 0.198561, 0.243699, 0.319171, 0.445683, 0.655887", \
            "0.15968, 0.16972, 0.17957, 0.199225, 0.226562, 0.271656, 0.347284, 0.473808, 0.684227", \
            "0.179013, 0.18905, 0.198896, 0.218546, 0.245902, 0.290999, 0.366424, 0.492886, 0.703393", \
            "0.206725, 0.216754, 0.226599, 0.246247, 0.273559, 0.318702, 0.394186, 0.520594, 0.729535", \
            "0.245859, 0.255875, 0.26571, 0.285343, 0.312677, 0.357804, 0.433831, 0.559516, 0.769822", \
            "0.300301, 0.310294, 0.320112, 0.339743, 0.367065, 0.412169, 0.488457, 0.61369, 0.824746", \
            "0.375852, 0.385769, 0.395561, 0.415192, 0.442504, 0.487636, 0.562701, 0.688871, 0.899371" \
          );
        }
        rise_transition (delay_sg13g2_dllr_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0108566, 0.0237107, 0.0374824, 0.0658148, 0.105672, 0.171696, 0.282333, 0.466772, 0.774105", \
            "0.0108638, 0.0237108, 0.0374866, 0.0658157, 0.105664, 0.171715, 0.282335, 0.466781, 0.774127", \
            "0.010877, 0.0237169, 0.0374839, 0.0658222, 0.105669, 0.171698, 0.282338, 0.466754, 0.774111", \
            "0.0108834, 0.0237289, 0.0374884, 0.0658266, 0.105659, 0.171723, 0.28238, 0.466752, 0.774109", \
            "0.0109035, 0.0237265, 0.0374934, 0.0658278, 0.1057, 0.171726, 0.282353, 0.466775, 0.774126", \
            "0.0109707, 0.0237605, 0.0375211, 0.065827, 0.105664, 0.171748, 0.282343, 0.466751, 0.77417", \
            "0.0110771, 0.0238154, 0.0375372, 0.065842, 0.105719, 0.171725, 0.282442, 0.466838, 0.774129" \
          );
        }
        cell_fall (delay_sg13g2_dllr_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.170269, 0.179125, 0.187604, 0.20418, 0.227122, 0.264808, 0.328565, 0.433726, 0.611066", \
            "0.197284, 0.20614, 0.214621, 0.231204, 0.254099, 0.292085, 0.355, 0.460406, 0.636339", \
            "0.21417, 0.223024, 0.231504, 0.24808, 0.270977, 0.30876, 0.372624, 0.478132, 0.65409", \
            "0.237789, 0.246643, 0.255117, 0.271708, 0.294609, 0.332424, 0.396187, 0.500321, 0.67734", \
            "0.270297, 0.279152, 0.287627, 0.304216, 0.327111, 0.364973, 0.428287, 0.533672, 0.709828", \
            "0.314909, 0.323766, 0.332249, 0.348818, 0.371733, 0.40956, 0.472701, 0.577917, 0.753804", \
            "0.376828, 0.385693, 0.394167, 0.410758, 0.433678, 0.471432, 0.534412, 0.640571, 0.816015" \
          );
        }
        fall_transition (delay_sg13g2_dllr_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.011027, 0.0211826, 0.0317325, 0.0537463, 0.0850898, 0.137384, 0.225172, 0.371607, 0.615661", \
            "0.0110273, 0.0211846, 0.0317409, 0.0537647, 0.0851177, 0.137392, 0.225174, 0.371585, 0.615658", \
            "0.0110276, 0.0211797, 0.0317478, 0.0537641, 0.0850922, 0.137428, 0.225219, 0.371661, 0.615677", \
            "0.011037, 0.0211694, 0.0317345, 0.0537502, 0.0851066, 0.137414, 0.225226, 0.371606, 0.615665", \
            "0.0110346, 0.0211796, 0.0317441, 0.0537563, 0.0851281, 0.137389, 0.225192, 0.371635, 0.615714", \
            "0.0110554, 0.0211849, 0.0317334, 0.0537536, 0.085116, 0.137379, 0.225262, 0.371672, 0.61565", \
            "0.0110691, 0.0212604, 0.0317767, 0.0538104, 0.0851303, 0.13741, 0.225197, 0.371642, 0.61569" \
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
            "0.07053, 0.0806456, 0.090509, 0.11017, 0.137462, 0.182524, 0.258379, 0.384221, 0.593306", \
            "0.100332, 0.110315, 0.120126, 0.139759, 0.167086, 0.212197, 0.287701, 0.413689, 0.623234", \
            "0.122517, 0.131898, 0.141503, 0.160999, 0.188253, 0.233323, 0.309203, 0.434345, 0.644533", \
            "0.152933, 0.161422, 0.170685, 0.189924, 0.217037, 0.261984, 0.337557, 0.4637, 0.67281", \
            "0.192093, 0.199518, 0.208288, 0.227098, 0.253941, 0.298785, 0.373979, 0.500368, 0.709273", \
            "0.239601, 0.245767, 0.253919, 0.27204, 0.298446, 0.342881, 0.418007, 0.543839, 0.753657", \
            "0.29323, 0.297667, 0.305122, 0.322203, 0.347915, 0.391799, 0.466582, 0.59178, 0.801288" \
          );
        }
        rise_transition (delay_sg13g2_dllr_1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0110149, 0.0238174, 0.037582, 0.0658956, 0.105717, 0.17177, 0.28238, 0.46683, 0.774102", \
            "0.0111334, 0.0238757, 0.0376048, 0.0659093, 0.105726, 0.171771, 0.282397, 0.466758, 0.77416", \
            "0.0118684, 0.0242334, 0.0377851, 0.065982, 0.105759, 0.171735, 0.282395, 0.466784, 0.774139", \
            "0.0133023, 0.0249985, 0.0382052, 0.0661631, 0.10583, 0.171801, 0.282427, 0.466851, 0.774148", \
            "0.0156936, 0.0265106, 0.0390676, 0.0665316, 0.105988, 0.171852, 0.28237, 0.466803, 0.774145", \
            "0.0191203, 0.0291308, 0.0406191, 0.0671853, 0.106302, 0.172021, 0.282459, 0.466783, 0.77417", \
            "0.0236913, 0.0332107, 0.0432164, 0.0683169, 0.106964, 0.172452, 0.282712, 0.466874, 0.774177" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.00295305;
      rise_capacitance : 0.00295258;
      rise_capacitance_range (0.00295212, 0.00295258);
      fall_capacitance : 0.00295305;
      fall_capacitance_range (0.00295273, 0.00295305);
      max_transition : 2.5074;
    }
    pin (GATE_N) {
      direction : input;
      clock : true;
      capacitance : 0.00340347;
      rise_capacitance : 0.00340216;
      rise_capacitance_range (0.00340132, 0.00340216);
      fall_capacitance : 0.00340347;
      fall_capacitance_range (0.00340213, 0.00340347);
      max_transition : 2.5074;
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.00383103;
      rise_capacitance : 0.00383067;
      rise_capacitance_range (0.00296573, 0.00383067);
      fall_capacitance : 0.00383103;
      fall_capacitance_range (0.00296176, 0.00383103);
      max_transition : 2.5074;
    }
    latch (IQ, IQN) {
      clear : "!RESET_B";
      data_in : "D";
      enable : "!GATE_N";
    }
  }
}
