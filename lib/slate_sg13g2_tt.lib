/* Written by slate write 0.1.0 from results of config lib, corner tt, run lib/tt 2026-12-21T13:27:57Z */
library (slate_sg13g2_tt) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_voltage : 1.2;
  nom_temperature : 25;
  operating_conditions (tt) {
    process : 1;
    voltage : 1.2;
    temperature : 25;
  }
  default_operating_conditions : tt;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  lu_table_template (mpw_constraint) {
    variable_1 : constrained_pin_transition;
  }
  lu_table_template (constraint_template) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
  }
  cell (sg13g2_dfrbp_1) {
    area : 52.6176;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
      capacitance : 0.00374637;
      rise_capacitance : 0.00374637;
      fall_capacitance : 0.00372734;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_constraint) {
          index_1 ("0.005, 0.0186, 0.0576, 0.06735, 0.0771, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.107943, 0.108449, 0.115409, 0.11872, 0.1285, 0.161, 0.29, 0.549, 1.068, 2.105, 4.179");
        }
        fall_constraint (mpw_constraint) {
          index_1 ("0.005, 0.0186, 0.0576, 0.0771, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.12784, 0.127441, 0.126518, 0.129477, 0.161, 0.29, 0.549, 1.068, 2.105, 4.179");
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00172085;
      rise_capacitance : 0.00172085;
      fall_capacitance : 0.00171286;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          values ("0.120638, 0.103561, 0.0927712, 0.0786335, 0.0616559, 0.0490814, 0.0382544, 0.020652, 0.00560201, -0.0179669, -0.0365359", \
                  "0.150334, 0.133739, 0.122467, 0.108809, 0.0912219, 0.0783368, 0.0675696, 0.0495581, 0.034669, 0.0109298, -0.0078094", \
                  "0.179911, 0.163028, 0.15185, 0.137522, 0.119364, 0.105992, 0.0949721, 0.0765299, 0.0615042, 0.0373932, 0.0184944", \
                  "0.231955, 0.215416, 0.203622, 0.187591, 0.167328, 0.152732, 0.140671, 0.121225, 0.105368, 0.0806496, 0.0611434", \
                  "0.274323, 0.257528, 0.244974, 0.227785, 0.205679, 0.189722, 0.176855, 0.156242, 0.139869, 0.114519, 0.094798", \
                  "0.310724, 0.293543, 0.280524, 0.262176, 0.238344, 0.221509, 0.207784, 0.186099, 0.168807, 0.142517, 0.122346", \
                  "0.370429, 0.352768, 0.339421, 0.31923, 0.29308, 0.274267, 0.259374, 0.235789, 0.217374, 0.189648, 0.168468", \
                  "0.419885, 0.401715, 0.387527, 0.366548, 0.338493, 0.318454, 0.30244, 0.277292, 0.257855, 0.228619, 0.206845", \
                  "0.499811, 0.480646, 0.466067, 0.443157, 0.412655, 0.390499, 0.373036, 0.345578, 0.324373, 0.292797, 0.269886", \
                  "0.563837, 0.544384, 0.528918, 0.505069, 0.472669, 0.449042, 0.430445, 0.401209, 0.378838, 0.345826, 0.321746");
        }
        fall_constraint (constraint_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.5741, 1.8852, 2.5074");
          index_2 ("0.0186, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          values ("0.119222, 0.0842222, 0.0590471, 0.0239946, -0.002516, -0.0240266, -0.0586986, -0.0866724, -0.131566, -0.167579", \
                  "0.152557, 0.117557, 0.0928617, 0.0574771, 0.0309666, 0.009456, -0.0253906, -0.053539, -0.0985958, -0.134772", \
                  "0.184835, 0.150315, 0.125243, 0.089858, 0.0631216, 0.0413853, 0.00602313, -0.0224231, -0.0678995, -0.104319", \
                  "0.241606, 0.207536, 0.182913, 0.147529, 0.121021, 0.0985529, 0.0626217, 0.0337205, -0.0124874, -0.0494182", \
                  "0.289139, 0.255344, 0.230961, 0.195817, 0.16921, 0.146889, 0.110609, 0.0815659, 0.0347357, -0.00260114", \
                  "0.328963, 0.295578, 0.271435, 0.236531, 0.209734, 0.187555, 0.151642, 0.122429, 0.0755543, 0.0380701", \
                  "0.396057, 0.362282, 0.33814, 0.303742, 0.277972, 0.256091, 0.220293, 0.191185, 0.144169, 0.106399", \
                  "0.451992, 0.417828, 0.393686, 0.359794, 0.334127, 0.312749, 0.277458, 0.24869, 0.201909, 0.164279", \
                  "0.501147, 0.466551, 0.441801, 0.408408, 0.38289, 0.361887, 0.327046, 0.298634, 0.252361, 0.214901", \
                  "0.545302, 0.510274, 0.484915, 0.451061, 0.426263, 0.405799, 0.371408, 0.343353, 0.297587, 0.26056", \
                  "0.623612, 0.58772, 0.561144, 0.526376, 0.501802, 0.481825, 0.448583, 0.421319, 0.376458, 0.339693");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.5741, 1.8852, 2.5074");
          index_2 ("0.0186, 0.0576, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 1.263, 2.5074");
          values ("-0.0418944, -0.0318944, -0.0268944, -0.0198314, -0.0142884, -0.0094797, -0.000813981, 0.00653057, 0.0308457, 0.0658617", \
                  "-0.0720295, -0.0619424, -0.0560285, -0.0484855, -0.0430049, -0.0381338, -0.0294459, -0.0216435, 0.00260379, 0.0376198", \
                  "-0.0966276, -0.0870979, -0.0812756, -0.074456, -0.0689754, -0.0641043, -0.0555209, -0.047823, -0.0230957, 0.0124003", \
                  "-0.129109, -0.121073, -0.117705, -0.112786, -0.10773, -0.103083, -0.0950318, -0.0876092, -0.0636713, -0.02853", \
                  "-0.15182, -0.144459, -0.142941, -0.141171, -0.137376, -0.132966, -0.125411, -0.118166, -0.0944056, -0.0596049", \
                  "-0.169531, -0.162143, -0.161651, -0.163929, -0.161459, -0.157912, -0.150199, -0.143167, -0.119585, -0.0849023", \
                  "-0.196967, -0.189851, -0.190042, -0.197684, -0.199022, -0.197231, -0.191037, -0.184363, -0.16153, -0.12701", \
                  "-0.217463, -0.210656, -0.211487, -0.221724, -0.227475, -0.227648, -0.223326, -0.217616, -0.195532, -0.161175", \
                  "-0.233934, -0.227913, -0.228673, -0.240406, -0.249543, -0.252674, -0.250645, -0.245981, -0.224845, -0.190793", \
                  "-0.246997, -0.241763, -0.243412, -0.255941, -0.266619, -0.272708, -0.273871, -0.270254, -0.250066, -0.217279", \
                  "-0.267918, -0.2631, -0.265935, -0.280592, -0.293805, -0.30395, -0.310955, -0.30994, -0.293801, -0.262157");
        }
        fall_constraint (constraint_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          values ("-0.0206691, 0.00568127, 0.0246416, 0.0530822, 0.0911202, 0.14245, 0.180738, 0.212639", \
                  "-0.0541579, -0.0271081, -0.00766783, 0.0202327, 0.0582708, 0.110081, 0.148368, 0.180269", \
                  "-0.0835529, -0.0567968, -0.0377005, -0.00979989, 0.0287181, 0.0804508, 0.11919, 0.151542", \
                  "-0.124519, -0.101584, -0.0838592, -0.0572412, -0.0200301, 0.0312653, 0.0698564, 0.102356", \
                  "-0.153485, -0.134647, -0.119086, -0.0942992, -0.0581745, -0.00824008, 0.0297539, 0.0621539", \
                  "-0.175237, -0.161397, -0.148, -0.125044, -0.0909658, -0.0423923, -0.0045735, 0.0275428", \
                  "-0.209893, -0.202833, -0.194008, -0.175118, -0.1449, -0.0994514, -0.0627808, -0.0311044", \
                  "-0.236791, -0.23502, -0.230768, -0.215944, -0.18945, -0.147127, -0.11161, -0.0808526", \
                  "-0.278812, -0.28476, -0.28837, -0.281017, -0.261294, -0.225397, -0.193369, -0.163765", \
                  "-0.312589, -0.323414, -0.333559, -0.333205, -0.320253, -0.290386, -0.260798, -0.232394");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00448152;
      rise_capacitance : 0.00448152;
      fall_capacitance : 0.00430158;
      max_transition : 2.5074;
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_constraint) {
          index_1 ("0.005, 0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0896322, 0.0983828, 0.161, 0.29, 0.549, 1.068, 2.105, 4.179");
        }
      }
    }
    pin (Q) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "IQ";
    }
    pin (Q_N) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "IQN";
    }
  }
  cell (sg13g2_dfrbp_2) {
    area : 54.432;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
      capacitance : 0.00374602;
      rise_capacitance : 0.00374602;
      fall_capacitance : 0.00372741;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_constraint) {
          index_1 ("0.005, 0.0186, 0.0576, 0.0771, 0.08685, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.126009, 0.1266, 0.131889, 0.136923, 0.14475, 0.161, 0.29, 0.549, 1.068, 2.105, 4.179");
        }
        fall_constraint (mpw_constraint) {
          index_1 ("0.005, 0.0186, 0.0576, 0.0771, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.129671, 0.129063, 0.128227, 0.130697, 0.161, 0.29, 0.549, 1.068, 2.105, 4.179");
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00172085;
      rise_capacitance : 0.00172085;
      fall_capacitance : 0.00171286;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          values ("0.116945, 0.100604, 0.090164, 0.0770812, 0.0605391, 0.037908, 0.0207453, 0.0060611, -0.0168379, -0.0356369", \
                  "0.146858, 0.130758, 0.120557, 0.107052, 0.0901661, 0.0672029, 0.0496525, 0.0350942, 0.0115889, -0.00688703", \
                  "0.176392, 0.160018, 0.149543, 0.135856, 0.118284, 0.0945675, 0.0766048, 0.0619267, 0.0381564, 0.0194155", \
                  "0.228401, 0.212239, 0.201077, 0.185656, 0.166052, 0.140214, 0.121234, 0.105765, 0.0814143, 0.062093", \
                  "0.270488, 0.254231, 0.242157, 0.225619, 0.204264, 0.176338, 0.156201, 0.140257, 0.115409, 0.0955601", \
                  "0.306675, 0.289959, 0.277465, 0.25981, 0.236704, 0.207049, 0.186001, 0.169164, 0.143353, 0.123442", \
                  "0.365729, 0.348732, 0.335863, 0.316488, 0.291126, 0.25855, 0.235619, 0.217689, 0.190309, 0.169401", \
                  "0.414633, 0.397147, 0.383524, 0.363432, 0.336262, 0.301417, 0.277001, 0.258162, 0.229432, 0.20789", \
                  "0.493506, 0.475138, 0.461192, 0.439421, 0.409952, 0.371773, 0.345191, 0.324623, 0.294076, 0.271131", \
                  "0.556479, 0.537943, 0.523322, 0.50078, 0.469597, 0.428965, 0.400712, 0.379058, 0.346936, 0.323011");
        }
        fall_constraint (constraint_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.5741, 1.8852, 2.5074");
          index_2 ("0.0186, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          values ("0.11927, 0.0847201, 0.0594126, 0.0243012, -0.00223875, -0.0237787, -0.0584816, -0.0864801, -0.131319, -0.167259", \
                  "0.152573, 0.117853, 0.0929953, 0.0578238, 0.0312839, 0.00974394, -0.0251445, -0.0533285, -0.0983299, -0.134433", \
                  "0.184849, 0.150609, 0.125593, 0.0903352, 0.0634945, 0.0416539, 0.00626439, -0.0222048, -0.0676239, -0.103965", \
                  "0.241635, 0.207845, 0.183279, 0.148021, 0.121452, 0.0989235, 0.0629214, 0.0339826, -0.0121656, -0.0490266", \
                  "0.289136, 0.255634, 0.231308, 0.19629, 0.169269, 0.147291, 0.111034, 0.0819284, 0.0351171, -0.0019911", \
                  "0.328985, 0.295875, 0.271789, 0.237011, 0.210318, 0.188394, 0.152088, 0.122893, 0.0759962, 0.0386444", \
                  "0.396068, 0.362676, 0.338929, 0.304454, 0.278556, 0.256682, 0.220854, 0.19173, 0.14483, 0.107073", \
                  "0.452021, 0.418687, 0.39432, 0.36041, 0.334747, 0.313433, 0.277973, 0.249327, 0.20259, 0.165078", \
                  "0.501209, 0.467095, 0.442424, 0.409003, 0.38361, 0.362593, 0.328182, 0.299455, 0.253197, 0.215745", \
                  "0.545397, 0.510954, 0.485978, 0.452086, 0.426964, 0.406541, 0.372218, 0.344159, 0.29838, 0.261137", \
                  "0.623773, 0.5886, 0.562056, 0.527222, 0.50256, 0.482606, 0.449392, 0.422172, 0.377394, 0.340856");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.5741, 1.8852, 2.5074");
          index_2 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 2.5074");
          values ("-0.041594, -0.031144, -0.025694, -0.0187994, -0.00818199, 0.000478014, 0.00775034, 0.0208961, 0.031959, 0.0672209", \
                  "-0.0716243, -0.061091, -0.0547525, -0.0474079, -0.0367905, -0.0281305, -0.0208582, -0.00757312, 0.00383051, 0.0390187", \
                  "-0.096225, -0.0861184, -0.0799384, -0.0730538, -0.0625884, -0.0540695, -0.0466561, -0.033404, -0.0220334, 0.0136434", \
                  "-0.128459, -0.119655, -0.115738, -0.11097, -0.101699, -0.0935059, -0.0862467, -0.0736296, -0.0624007, -0.027186", \
                  "-0.151214, -0.142428, -0.140043, -0.139097, -0.131342, -0.123522, -0.116675, -0.103853, -0.0930823, -0.0581718", \
                  "-0.168969, -0.160294, -0.158196, -0.161071, -0.155732, -0.148704, -0.141824, -0.129305, -0.118223, -0.0834126", \
                  "-0.19641, -0.187414, -0.186393, -0.193439, -0.194196, -0.189092, -0.182534, -0.170666, -0.159886, -0.125373", \
                  "-0.216817, -0.208281, -0.207694, -0.216494, -0.224306, -0.220958, -0.215939, -0.204222, -0.19387, -0.159477", \
                  "-0.233314, -0.224981, -0.224574, -0.234839, -0.248833, -0.247965, -0.2434, -0.233276, -0.222711, -0.189289", \
                  "-0.246672, -0.238349, -0.239082, -0.250094, -0.268295, -0.270807, -0.267655, -0.258286, -0.248467, -0.21546", \
                  "-0.266866, -0.259702, -0.261169, -0.27427, -0.297586, -0.307047, -0.307071, -0.300056, -0.291664, -0.260042");
        }
        fall_constraint (constraint_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          values ("-0.0228294, 0.00380815, 0.0233519, 0.0519135, 0.0905168, 0.142103, 0.180246, 0.212047", \
                  "-0.0562855, -0.0288268, -0.00928309, 0.0191343, 0.0577375, 0.109804, 0.148047, 0.180228", \
                  "-0.0862693, -0.0588876, -0.0393438, -0.0109264, 0.0281568, 0.0800581, 0.118653, 0.151187", \
                  "-0.128965, -0.104458, -0.086122, -0.0588711, -0.0209235, 0.0307594, 0.0693546, 0.101888", \
                  "-0.159836, -0.138373, -0.121854, -0.0962145, -0.0591979, -0.00912709, 0.0295132, 0.0617684", \
                  "-0.183657, -0.166198, -0.15117, -0.127142, -0.0920164, -0.0428649, -0.00485582, 0.0272812", \
                  "-0.220493, -0.209379, -0.198163, -0.177729, -0.146043, -0.0997746, -0.0628597, -0.0311112", \
                  "-0.248999, -0.243236, -0.235833, -0.218992, -0.190747, -0.147361, -0.111608, -0.0806796", \
                  "-0.294455, -0.295923, -0.294944, -0.284854, -0.263083, -0.225421, -0.19281, -0.163087", \
                  "-0.33081, -0.336586, -0.341886, -0.337753, -0.321856, -0.289918, -0.259822, -0.231394");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00448152;
      rise_capacitance : 0.00448152;
      fall_capacitance : 0.00430157;
      max_transition : 2.5074;
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_constraint) {
          index_1 ("0.005, 0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0973226, 0.0997256, 0.161935, 0.29, 0.549, 1.068, 2.105, 4.179");
        }
      }
    }
    pin (Q) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "IQ";
    }
    pin (Q_N) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "IQN";
    }
  }
  cell (sg13g2_dlhq_1) {
    area : 30.8448;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    latch (IQ,IQN) {
      enable : "GATE";
      data_in : "D";
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00279804;
      rise_capacitance : 0.00279804;
      fall_capacitance : 0.00278149;
      max_transition : 2.5074;
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (constraint_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0942937, 0.0840815, 0.0807648, 0.0803953, 0.086864, 0.107416, 0.154676, 0.255613", \
                  "0.125032, 0.115123, 0.111209, 0.109785, 0.11431, 0.13051, 0.169763, 0.255564", \
                  "0.146771, 0.13723, 0.132725, 0.130444, 0.13332, 0.146578, 0.180468, 0.255936", \
                  "0.178636, 0.168645, 0.163792, 0.160152, 0.160838, 0.170331, 0.197647, 0.260198", \
                  "0.223271, 0.213393, 0.207693, 0.202291, 0.200003, 0.204767, 0.223813, 0.271819", \
                  "0.257417, 0.247086, 0.240935, 0.234593, 0.230383, 0.231624, 0.245269, 0.284238", \
                  "0.285664, 0.275416, 0.268778, 0.261495, 0.255509, 0.254611, 0.264338, 0.296484", \
                  "0.332456, 0.321852, 0.314641, 0.30652, 0.298418, 0.293442, 0.297651, 0.320459", \
                  "0.371203, 0.359801, 0.352555, 0.343595, 0.333829, 0.326504, 0.326681, 0.342913");
        }
        fall_constraint (constraint_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          values ("0.0410864, 0.0106915, -0.013693, -0.0462309, -0.0697384, -0.0882459, -0.11827, -0.141858, -0.179672, -0.209695", \
                  "0.0715364, 0.0405425, 0.0166381, -0.0165809, -0.0396967, -0.0587724, -0.0886646, -0.113082, -0.151685, -0.182497", \
                  "0.0925619, 0.0615033, 0.0370813, 0.00386237, -0.0199564, -0.0389501, -0.0692885, -0.0938218, -0.133154, -0.164695", \
                  "0.122252, 0.0903973, 0.0656472, 0.0317383, 0.0075078, -0.0118976, -0.0427361, -0.0677696, -0.107921, -0.14028", \
                  "0.161414, 0.128871, 0.103524, 0.0686688, 0.0437384, 0.0236332, -0.00814276, -0.033838, -0.0750012, -0.108373", \
                  "0.189671, 0.156227, 0.13043, 0.0948505, 0.069369, 0.0488474, 0.0164269, -0.00982494, -0.0520767, -0.0856515", \
                  "0.212027, 0.177871, 0.151623, 0.11544, 0.0896516, 0.0685495, 0.0356028, 0.00874114, -0.0338138, -0.0686077", \
                  "0.246205, 0.211244, 0.18433, 0.14721, 0.12064, 0.0990074, 0.065051, 0.0374052, -0.00666854, -0.0416159", \
                  "0.272125, 0.236776, 0.209197, 0.171316, 0.144233, 0.121925, 0.0873731, 0.0593499, 0.0145379, -0.0216238");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (constraint_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.0884297, -0.0781797, -0.0739297, -0.0690906, -0.0624543, -0.0518655, -0.0352541, -0.0121396", \
                  "-0.11993, -0.109742, -0.10493, -0.100091, -0.0934543, -0.0833655, -0.0667541, -0.0431396", \
                  "-0.141632, -0.132007, -0.127132, -0.121793, -0.115157, -0.105068, -0.0884563, -0.0653418", \
                  "-0.174136, -0.164011, -0.158636, -0.152297, -0.145661, -0.135572, -0.11996, -0.0963459", \
                  "-0.219102, -0.209039, -0.203102, -0.195763, -0.188127, -0.177538, -0.162427, -0.139812", \
                  "-0.253438, -0.243188, -0.236688, -0.228849, -0.2199, -0.209373, -0.194262, -0.171648", \
                  "-0.281774, -0.271336, -0.264274, -0.255935, -0.246298, -0.235209, -0.220098, -0.197484", \
                  "-0.32882, -0.318008, -0.310633, -0.301481, -0.290532, -0.278193, -0.262894, -0.24053", \
                  "-0.367866, -0.356491, -0.348366, -0.339027, -0.327391, -0.313802, -0.297691, -0.275576");
        }
        fall_constraint (constraint_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          values ("-0.0338379, -0.00333789, 0.0207547, 0.053284, 0.0767852, 0.0962865, 0.127471, 0.152655, 0.193972, 0.228289", \
                  "-0.0648379, -0.0343379, -0.0102453, 0.022784, 0.0462852, 0.0657865, 0.0966582, 0.122155, 0.163472, 0.197789", \
                  "-0.0867353, -0.0552353, -0.0311427, 0.00188657, 0.0256378, 0.0453891, 0.076261, 0.101758, 0.143637, 0.177891", \
                  "-0.116527, -0.0845273, -0.0604347, -0.0264054, -0.00240415, 0.0175971, 0.048969, 0.074966, 0.116533, 0.151099", \
                  "-0.156075, -0.123575, -0.0984821, -0.0639528, -0.0388266, -0.0189503, 0.0134842, 0.0399187, 0.0820479, 0.116552", \
                  "-0.184294, -0.151294, -0.125701, -0.0904219, -0.0646394, -0.0441069, -0.0114849, 0.0151996, 0.0580787, 0.0931453", \
                  "-0.206513, -0.173013, -0.14692, -0.110891, -0.0850772, -0.0638884, -0.0307664, -0.00351946, 0.0396721, 0.0751137", \
                  "-0.240614, -0.206364, -0.179771, -0.142992, -0.116366, -0.0949892, -0.0606173, -0.0331204, 0.0113211, 0.0473252", \
                  "-0.266715, -0.231715, -0.204622, -0.167093, -0.139967, -0.11809, -0.0832182, -0.0547214, -0.00977985, 0.0269117");
        }
      }
    }
    pin (GATE) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
      capacitance : 0.00322391;
      rise_capacitance : 0.00322391;
      fall_capacitance : 0.00320649;
      max_transition : 2.5074;
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (mpw_constraint) {
          index_1 ("0.005, 0.0186, 0.0381, 0.04785, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0707113, 0.072626, 0.0783926, 0.0828018, 0.096, 0.161, 0.29, 0.549, 1.068, 2.105, 4.179");
        }
      }
    }
    pin (Q) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "IQ";
    }
  }
  cell (sg13g2_dllrq_1) {
    area : 29.0304;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    latch (IQ,IQN) {
      enable : "!GATE_N";
      data_in : "D";
      clear : "!RESET_B";
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00279763;
      rise_capacitance : 0.00279763;
      fall_capacitance : 0.0027816;
      max_transition : 2.5074;
      timing () {
        related_pin : "GATE_N";
        timing_type : setup_rising;
        rise_constraint (constraint_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          values ("0.0785756, 0.0445904, 0.0217805, -0.00928747, -0.0303924, -0.0464974, -0.0695261, -0.0859215, -0.108765, -0.124137", \
                  "0.108327, 0.0748221, 0.0520123, 0.0213943, 0.00028935, -0.0158156, -0.0389746, -0.0555003, -0.0786441, -0.0943156", \
                  "0.129359, 0.0957448, 0.073415, 0.042719, 0.021614, 0.00550903, -0.017983, -0.0348417, -0.0583864, -0.074335", \
                  "0.159901, 0.126287, 0.103832, 0.0736165, 0.0521405, 0.0359095, 0.0119542, -0.00536775, -0.0295591, -0.0460437", \
                  "0.20304, 0.169425, 0.146971, 0.116396, 0.0952431, 0.0783752, 0.0537146, 0.0356874, 0.0104089, -0.00689918", \
                  "0.2364, 0.202442, 0.179736, 0.148848, 0.127428, 0.110593, 0.0849893, 0.0664299, 0.0402668, 0.0225356", \
                  "0.26386, 0.230246, 0.207289, 0.176087, 0.153988, 0.136953, 0.111534, 0.0922309, 0.0656006, 0.046909", \
                  "0.310031, 0.276105, 0.252869, 0.221034, 0.198711, 0.181097, 0.15424, 0.13454, 0.106413, 0.0872182", \
                  "0.348119, 0.314116, 0.2906, 0.258132, 0.235079, 0.217253, 0.189986, 0.169988, 0.140719, 0.120557");
        }
        fall_constraint (constraint_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0902572, 0.0805249, 0.0782023, 0.0782136, 0.0846209, 0.107488, 0.162863, 0.283239", \
                  "0.120257, 0.110918, 0.108028, 0.107165, 0.111923, 0.130559, 0.178169, 0.283148", \
                  "0.141212, 0.131537, 0.128441, 0.126992, 0.130415, 0.146333, 0.188846, 0.284392", \
                  "0.169721, 0.160326, 0.15655, 0.15409, 0.155944, 0.168593, 0.205006, 0.289376", \
                  "0.208176, 0.198269, 0.19398, 0.190216, 0.189927, 0.198779, 0.228148, 0.299637", \
                  "0.235983, 0.225531, 0.221041, 0.216295, 0.21462, 0.220959, 0.245499, 0.309312", \
                  "0.25789, 0.247298, 0.241953, 0.236633, 0.234034, 0.238081, 0.259779, 0.317791", \
                  "0.291774, 0.280656, 0.275103, 0.268697, 0.26369, 0.265834, 0.282841, 0.333337", \
                  "0.317643, 0.306175, 0.299817, 0.292846, 0.287241, 0.286522, 0.300688, 0.346394");
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : hold_rising;
        rise_constraint (constraint_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          values ("-0.0685781, -0.0355781, -0.0134615, 0.0161537, 0.0524457, 0.0755919, 0.092738, 0.117128, 0.134517", \
                  "-0.0995781, -0.0670781, -0.0449615, -0.0148463, 0.0214457, 0.0443419, 0.061238, 0.0858775, 0.103517", \
                  "-0.121476, -0.0884756, -0.0668589, -0.0367437, -0.000451736, 0.0232569, 0.0403406, 0.0649801, 0.0826195", \
                  "-0.152768, -0.119768, -0.0981509, -0.0680357, -0.0312437, -0.00734755, 0.0105486, 0.0354381, 0.0533275", \
                  "-0.196982, -0.163982, -0.141866, -0.11175, -0.0739585, -0.0495623, -0.0311662, -0.00546425, 0.0126127", \
                  "-0.230782, -0.197469, -0.175103, -0.144799, -0.106195, -0.0811742, -0.0624032, -0.0358262, -0.0173743", \
                  "-0.258581, -0.225581, -0.202965, -0.171849, -0.133057, -0.107411, -0.0882652, -0.0612508, -0.0419863", \
                  "-0.305115, -0.271865, -0.248749, -0.217133, -0.177341, -0.150883, -0.131299, -0.103035, -0.0832076", \
                  "-0.343649, -0.310149, -0.286533, -0.254417, -0.213626, -0.186792, -0.166333, -0.137568, -0.117054");
        }
        fall_constraint (constraint_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.083918, -0.074668, -0.071418, -0.067298, -0.0632224, -0.0598334, -0.0589969, -0.0687453", \
                  "-0.114418, -0.10548, -0.101918, -0.097798, -0.0937224, -0.0903334, -0.0894969, -0.0987453", \
                  "-0.135511, -0.126636, -0.122511, -0.118391, -0.114315, -0.110926, -0.11059, -0.119338", \
                  "-0.164616, -0.155491, -0.151116, -0.146496, -0.14242, -0.138531, -0.138195, -0.146943", \
                  "-0.203671, -0.193733, -0.189171, -0.183551, -0.178475, -0.174586, -0.17425, -0.182998", \
                  "-0.231288, -0.221289, -0.215976, -0.210169, -0.204281, -0.200204, -0.199305, -0.208366", \
                  "-0.252906, -0.242843, -0.237406, -0.230786, -0.224711, -0.219822, -0.218985, -0.227733", \
                  "-0.286902, -0.276339, -0.270152, -0.263032, -0.255644, -0.250005, -0.248668, -0.257167", \
                  "-0.312898, -0.301648, -0.294898, -0.287278, -0.279203, -0.272814, -0.270977, -0.279226");
        }
      }
    }
    pin (GATE_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
      capacitance : 0.00322571;
      rise_capacitance : 0.00322571;
      fall_capacitance : 0.00320511;
      max_transition : 2.5074;
      timing () {
        related_pin : "GATE_N";
        timing_type : min_pulse_width;
        fall_constraint (mpw_constraint) {
          index_1 ("0.005, 0.0186, 0.0381, 0.04785, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0956136, 0.0947172, 0.0943838, 0.0951309, 0.100883, 0.161, 0.29, 0.549, 1.068, 2.105, 4.179");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00346356;
      rise_capacitance : 0.00346356;
      fall_capacitance : 0.00337751;
      max_transition : 2.5074;
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_constraint) {
          index_1 ("0.005, 0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0718099, 0.0770205, 0.101615, 0.161, 0.29, 0.549, 1.068, 2.105, 4.179");
        }
      }
    }
    pin (Q) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "IQ";
    }
  }
  cell (sg13g2_sdfbbp_1) {
    area : 63.504;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "(SCE*SCD)+(!SCE*D)";
      clear : "!RESET_B";
      preset : "!SET_B";
      clear_preset_var1 : H;
      clear_preset_var2 : L;
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
      capacitance : 0.00374557;
      rise_capacitance : 0.00374557;
      fall_capacitance : 0.00372784;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_constraint) {
          index_1 ("0.005, 0.0186, 0.0576, 0.06735, 0.0771, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0935384, 0.0942692, 0.103324, 0.11225, 0.1285, 0.161, 0.29, 0.549, 1.068, 2.105, 4.179");
        }
        fall_constraint (mpw_constraint) {
          index_1 ("0.005, 0.0186, 0.0576, 0.0771, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.126619, 0.126026, 0.125175, 0.1285, 0.161, 0.29, 0.549, 1.068, 2.105, 4.179");
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      nextstate_type : data;
      capacitance : 0.00213428;
      rise_capacitance : 0.00213428;
      fall_capacitance : 0.00212414;
      max_transition : 2.5074;
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00213258;
      rise_capacitance : 0.00213258;
      fall_capacitance : 0.00212111;
      max_transition : 2.5074;
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_constraint) {
          index_1 ("0.005, 0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.147005, 0.147465, 0.152763, 0.166127, 0.29, 0.549, 1.068, 2.105, 4.179");
        }
      }
    }
    pin (SCD) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      nextstate_type : scan_in;
      capacitance : 0.00201541;
      rise_capacitance : 0.00201541;
      fall_capacitance : 0.00196109;
      max_transition : 2.5074;
    }
    pin (SCE) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      nextstate_type : scan_enable;
      capacitance : 0.00418174;
      rise_capacitance : 0.00418174;
      fall_capacitance : 0.00415113;
      max_transition : 2.5074;
    }
    pin (SET_B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00622386;
      rise_capacitance : 0.00622386;
      fall_capacitance : 0.00606286;
      max_transition : 2.5074;
      timing () {
        related_pin : "SET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_constraint) {
          index_1 ("0.005, 0.0186, 0.0576, 0.0771, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.087679, 0.0938662, 0.119071, 0.133749, 0.161, 0.29, 0.549, 1.068, 2.105, 4.179");
        }
      }
    }
    pin (Q) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "IQ";
    }
    pin (Q_N) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "IQN";
    }
  }
  cell (sg13g2_slgcp_1) {
    area : 30.8448;
    clock_gating_integrated_cell : "latch_posedge_precontrol";
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    statetable ("CLK GATE SCE", "int_GATE") {
      table : "L L L : - : L, \
               L L H : - : H, \
               L H - : - : H, \
               H - - : - : N";
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
      clock_gate_clock_pin : true;
      capacitance : 0.00617396;
      rise_capacitance : 0.00617396;
      fall_capacitance : 0.00607706;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_constraint) {
          index_1 ("0.005, 0.0186, 0.0381, 0.04785, 0.052725, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0619222, 0.0672549, 0.0781484, 0.0842666, 0.087875, 0.096, 0.161, 0.29, 0.549, 1.068, 2.105, 4.179");
        }
        fall_constraint (mpw_constraint) {
          index_1 ("0.005, 0.0186, 0.0576, 0.06735, 0.0771, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.10306, 0.102577, 0.110771, 0.115058, 0.1285, 0.161, 0.29, 0.549, 1.068, 2.105, 4.179");
        }
      }
    }
    pin (GATE) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock_gate_enable_pin : true;
      capacitance : 0.00279931;
      rise_capacitance : 0.00279931;
      fall_capacitance : 0.00278489;
      max_transition : 2.5074;
    }
    pin (SCE) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock_gate_test_pin : true;
      capacitance : 0.00269038;
      rise_capacitance : 0.00269038;
      fall_capacitance : 0.00266952;
      max_transition : 2.5074;
    }
    pin (int_GATE) {
      direction : internal;
      internal_node : "int_GATE";
    }
    pin (GCLK) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock_gate_out_pin : true;
      state_function : "CLK * int_GATE";
    }
  }
}
