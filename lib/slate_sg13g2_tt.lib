/* Written by slate write 0.1.0 from results of config lib, corner tt, run lib/tt 2026-12-20T21:14:31Z; lib/tt 2026-12-20T21:25:20Z; lib/tt 2026-12-20T21:27:58Z; lib/tt 2026-12-20T21:54:02Z; lib/tt 2026-12-20T22:15:58Z */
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
          values ("0.120463, 0.103669, 0.0925, 0.0786261, 0.0616518, 0.0490219, 0.038267, 0.0204604, 0.00577883, -0.0177877, -0.0363542", \
                  "0.150312, 0.133744, 0.122801, 0.108582, 0.0912413, 0.0784044, 0.0674426, 0.0493952, 0.0344727, 0.0107679, -0.00793699", \
                  "0.179932, 0.162829, 0.151975, 0.137417, 0.119354, 0.105799, 0.0947447, 0.0764618, 0.0613039, 0.0373285, 0.0183532", \
                  "0.231968, 0.215489, 0.203386, 0.187539, 0.167346, 0.152486, 0.140751, 0.121225, 0.105448, 0.0804799, 0.0611368", \
                  "0.274399, 0.257502, 0.244979, 0.227733, 0.205685, 0.189871, 0.17687, 0.156443, 0.139765, 0.11427, 0.0947119", \
                  "0.31058, 0.293577, 0.280323, 0.262302, 0.238399, 0.221632, 0.20799, 0.186036, 0.169082, 0.142435, 0.122662", \
                  "0.3705, 0.352952, 0.339153, 0.319354, 0.293138, 0.274344, 0.259613, 0.235913, 0.217527, 0.189378, 0.168418", \
                  "0.419795, 0.401702, 0.387358, 0.366406, 0.338503, 0.31862, 0.302486, 0.277354, 0.257846, 0.228509, 0.206673", \
                  "0.499706, 0.480923, 0.465889, 0.443197, 0.412706, 0.390703, 0.373075, 0.345546, 0.324268, 0.292878, 0.269925", \
                  "0.563992, 0.544518, 0.528795, 0.504988, 0.472533, 0.449035, 0.430538, 0.401239, 0.378815, 0.345684, 0.321927");
        }
        fall_constraint (constraint_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.5741, 1.8852, 2.5074");
          index_2 ("0.0186, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          values ("0.119109, 0.0841172, 0.05916, 0.023928, -0.00256505, -0.0240581, -0.0584563, -0.0866045, -0.131605, -0.167231", \
                  "0.152336, 0.11761, 0.0926531, 0.057421, 0.030928, 0.00943498, -0.0254633, -0.0534866, -0.0986193, -0.135002", \
                  "0.184792, 0.150066, 0.125109, 0.0898768, 0.063382, 0.0412623, 0.0059939, -0.0223995, -0.0680643, -0.104354", \
                  "0.24181, 0.207801, 0.182843, 0.147611, 0.120596, 0.0985815, 0.0626042, 0.0335019, -0.0127015, -0.0495299", \
                  "0.288986, 0.255214, 0.23079, 0.195799, 0.168851, 0.146591, 0.110539, 0.0813615, 0.0348222, -0.00265445", \
                  "0.329287, 0.295752, 0.271236, 0.236487, 0.209919, 0.187726, 0.151599, 0.122346, 0.075471, 0.037971", \
                  "0.395877, 0.362189, 0.338298, 0.30401, 0.277861, 0.256088, 0.220332, 0.191138, 0.144264, 0.106451", \
                  "0.451841, 0.418002, 0.393486, 0.359657, 0.334241, 0.312575, 0.277503, 0.248681, 0.202119, 0.164306", \
                  "0.501057, 0.466716, 0.441786, 0.408229, 0.382814, 0.361931, 0.327314, 0.298791, 0.252386, 0.214732", \
                  "0.545273, 0.51043, 0.485087, 0.451177, 0.426388, 0.405661, 0.3715, 0.343276, 0.297654, 0.260157", \
                  "0.623705, 0.587857, 0.561063, 0.526447, 0.501972, 0.481872, 0.448622, 0.421621, 0.376628, 0.339759");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.0576, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 1.263, 2.5074");
          values ("-0.0415078, -0.0320078, -0.0268828, -0.0200669, -0.0144088, -0.00937574, -0.0010294, 0.00669194, 0.0310211, 0.0659942", \
                  "-0.0719766, -0.0620845, -0.0559424, -0.0485659, -0.0430609, -0.0381809, -0.0296593, -0.0217627, 0.00256644, 0.0380351", \
                  "-0.096542, -0.0874382, -0.0814594, -0.0745969, -0.0690919, -0.0642119, -0.0553778, -0.0477936, -0.0230711, 0.0123976", \
                  "-0.128909, -0.121346, -0.117533, -0.112684, -0.107747, -0.103435, -0.0950354, -0.0878858, -0.0639228, -0.0287523", \
                  "-0.151804, -0.144431, -0.142683, -0.141151, -0.137236, -0.133321, -0.125262, -0.11814, -0.0943329, -0.0596524", \
                  "-0.169699, -0.162516, -0.161584, -0.163993, -0.161413, -0.157583, -0.150489, -0.143395, -0.119743, -0.0849275", \
                  "-0.197015, -0.190065, -0.18999, -0.197534, -0.199023, -0.197074, -0.191051, -0.184717, -0.161327, -0.126943", \
                  "-0.217455, -0.211051, -0.211522, -0.221701, -0.227257, -0.227814, -0.223489, -0.217913, -0.195411, -0.161459", \
                  "-0.247199, -0.241681, -0.24335, -0.256108, -0.266923, -0.273051, -0.273694, -0.270275, -0.250373, -0.217085", \
                  "-0.268194, -0.263249, -0.265804, -0.280515, -0.293776, -0.303912, -0.311087, -0.310136, -0.293459, -0.262086");
        }
        fall_constraint (constraint_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          values ("-0.0207539, 0.00549219, 0.0246184, 0.0528189, 0.091228, 0.142491, 0.180659, 0.212576", \
                  "-0.0543438, -0.0271627, -0.00803651, 0.020164, 0.0582955, 0.109887, 0.148256, 0.180374", \
                  "-0.0835088, -0.056768, -0.0376417, -0.00989284, 0.028505, 0.0804144, 0.119173, 0.151682", \
                  "-0.124681, -0.101654, -0.0840283, -0.0571482, -0.0200887, 0.0310356, 0.0697943, 0.102303", \
                  "-0.153266, -0.134884, -0.119058, -0.0941256, -0.0583907, -0.0084588, 0.0296344, 0.0621026", \
                  "-0.175601, -0.16124, -0.147837, -0.124853, -0.0910677, -0.0423282, -0.00458805, 0.0275271", \
                  "-0.209641, -0.202729, -0.193913, -0.175061, -0.144932, -0.0993531, -0.0627777, -0.0308899", \
                  "-0.236806, -0.234842, -0.230615, -0.215894, -0.189422, -0.147003, -0.111905, -0.0805569", \
                  "-0.278956, -0.284752, -0.288218, -0.280919, -0.261622, -0.225625, -0.193304, -0.163797", \
                  "-0.312355, -0.323411, -0.33332, -0.332819, -0.320071, -0.290497, -0.260642, -0.232661");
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
          values ("0.0942949, 0.0843467, 0.0806484, 0.0802676, 0.0870898, 0.107169, 0.154497, 0.25581", \
                  "0.125164, 0.115042, 0.11117, 0.109823, 0.114372, 0.130751, 0.16977, 0.255143", \
                  "0.147181, 0.13709, 0.132624, 0.130565, 0.133533, 0.14658, 0.180456, 0.255698", \
                  "0.178607, 0.168649, 0.16369, 0.160079, 0.161017, 0.170581, 0.197675, 0.260276", \
                  "0.223377, 0.213186, 0.207994, 0.202511, 0.20006, 0.205067, 0.223983, 0.271997", \
                  "0.257288, 0.247031, 0.241149, 0.234577, 0.23013, 0.231739, 0.245167, 0.284292", \
                  "0.285575, 0.275252, 0.268678, 0.261643, 0.255825, 0.25466, 0.264477, 0.296587", \
                  "0.332643, 0.321504, 0.31474, 0.306504, 0.29831, 0.293423, 0.297828, 0.320444", \
                  "0.371585, 0.359943, 0.352677, 0.343865, 0.333919, 0.326562, 0.326803, 0.343051");
        }
        fall_constraint (constraint_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          values ("0.0410566, 0.0106953, -0.0133128, -0.0464518, -0.0699631, -0.0884744, -0.118018, -0.141936, -0.17983, -0.209598", \
                  "0.0713984, 0.0405629, 0.0165548, -0.0165843, -0.0399235, -0.0588877, -0.0887554, -0.112998, -0.151647, -0.18217", \
                  "0.0925684, 0.0613265, 0.0369687, 0.00382963, -0.020067, -0.0389637, -0.0692652, -0.0939417, -0.132967, -0.164492", \
                  "0.122122, 0.0904052, 0.0656298, 0.032008, 0.00755685, -0.0118943, -0.0426765, -0.0678338, -0.107803, -0.140272", \
                  "0.161449, 0.128899, 0.10363, 0.0686089, 0.043686, 0.0237632, -0.00804715, -0.0336075, -0.0749307, -0.108129", \
                  "0.18943, 0.156233, 0.130383, 0.0948769, 0.0691039, 0.0486434, 0.0162346, -0.00992414, -0.0519322, -0.0858153", \
                  "0.211787, 0.177943, 0.151512, 0.11552, 0.0895218, 0.0685236, 0.0352039, 0.00875921, -0.0339337, -0.0685017", \
                  "0.245935, 0.211356, 0.184427, 0.147207, 0.120293, 0.0990048, 0.0649112, 0.0373801, -0.00649782, -0.0419382", \
                  "0.271958, 0.236644, 0.209216, 0.171394, 0.143878, 0.121986, 0.0871185, 0.059126, 0.0143756, -0.0216248");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (constraint_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.0884297, -0.0782578, -0.0737109, -0.069002, -0.062502, -0.0519192, -0.0353995, -0.0121686", \
                  "-0.119672, -0.109812, -0.104953, -0.100244, -0.0937442, -0.0834881, -0.0665927, -0.0433619", \
                  "-0.141954, -0.13195, -0.126947, -0.12182, -0.11532, -0.105064, -0.0887701, -0.0651846", \
                  "-0.17411, -0.163922, -0.158734, -0.152742, -0.145658, -0.135719, -0.119791, -0.0966321", \
                  "-0.219164, -0.209128, -0.202843, -0.196069, -0.187803, -0.177864, -0.16239, -0.139745", \
                  "-0.253449, -0.243104, -0.236509, -0.228932, -0.219999, -0.209389, -0.194057, -0.171569", \
                  "-0.282109, -0.271455, -0.26455, -0.25617, -0.246569, -0.235288, -0.220099, -0.197768", \
                  "-0.328954, -0.317897, -0.31059, -0.301356, -0.290671, -0.278313, -0.262757, -0.240739", \
                  "-0.367674, -0.356527, -0.348504, -0.339042, -0.327273, -0.313837, -0.297915, -0.275584");
        }
        fall_constraint (constraint_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          values ("-0.0338379, -0.00346875, 0.0205455, 0.0533164, 0.076923, 0.0961547, 0.12722, 0.15266, 0.194154, 0.228148", \
                  "-0.0650391, -0.0341889, -0.0101747, 0.0225963, 0.0462029, 0.0654346, 0.0964998, 0.12194, 0.163642, 0.197843", \
                  "-0.0868086, -0.0555474, -0.0311787, 0.00201237, 0.0258668, 0.0453462, 0.0764116, 0.101852, 0.143553, 0.177754", \
                  "-0.116516, -0.0847788, -0.06041, -0.0267313, -0.0021421, 0.0174471, 0.048842, 0.074612, 0.116515, 0.150918", \
                  "-0.156048, -0.123754, -0.0983952, -0.0638767, -0.0388109, -0.0187452, 0.0135092, 0.0395137, 0.0818519, 0.11669", \
                  "-0.184161, -0.15122, -0.125736, -0.0902568, -0.0647405, -0.0442241, -0.0114639, 0.0153589, 0.05805, 0.093241", \
                  "-0.206649, -0.17306, -0.146826, -0.111012, -0.085045, -0.0640781, -0.030812, -0.00379586, 0.0395606, 0.074792", \
                  "-0.240756, -0.206306, -0.179885, -0.142842, -0.116372, -0.0949016, -0.0605407, -0.0330548, 0.0113736, 0.0473644", \
                  "-0.266738, -0.232051, -0.204819, -0.167172, -0.139886, -0.118225, -0.0830818, -0.0548137, -0.00993845, 0.0268118");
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
          values ("0.0785039, 0.0445156, 0.0218554, -0.00906772, -0.0305183, -0.0463439, -0.0692528, -0.0859117, -0.108748, -0.124085", \
                  "0.108398, 0.0749092, 0.052249, 0.0213259, 0.00031995, -0.015686, -0.038732, -0.0555281, -0.0786326, -0.0942371", \
                  "0.12972, 0.0958024, 0.0731422, 0.0426239, 0.021618, 0.00561204, -0.0179853, -0.0347077, -0.0582773, -0.0743468", \
                  "0.159819, 0.126152, 0.103906, 0.0733876, 0.0521169, 0.0358462, 0.0118354, -0.00530039, -0.0297218, -0.0460183", \
                  "0.203171, 0.169503, 0.147001, 0.116483, 0.0948972, 0.0783115, 0.0536474, 0.0358584, 0.0104775, -0.00677848", \
                  "0.236123, 0.202456, 0.17994, 0.149067, 0.127291, 0.110514, 0.085257, 0.0665622, 0.0405042, 0.0225712", \
                  "0.264075, 0.230408, 0.207254, 0.176026, 0.154059, 0.137092, 0.111241, 0.0922659, 0.0652183, 0.0469208", \
                  "0.309935, 0.276037, 0.252987, 0.221088, 0.198336, 0.180897, 0.154436, 0.134538, 0.106529, 0.0872704", \
                  "0.348294, 0.314166, 0.290595, 0.258025, 0.235113, 0.217201, 0.190131, 0.169935, 0.140965, 0.120745");
        }
        fall_constraint (constraint_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0902344, 0.0805351, 0.0783359, 0.0781553, 0.0846973, 0.107594, 0.162994, 0.283317", \
                  "0.12025, 0.110699, 0.108024, 0.107377, 0.111963, 0.130549, 0.178297, 0.283256", \
                  "0.141192, 0.131383, 0.128448, 0.127142, 0.130587, 0.146557, 0.188826, 0.284762", \
                  "0.169771, 0.160113, 0.156704, 0.154013, 0.156036, 0.16877, 0.204994, 0.289545", \
                  "0.208248, 0.198298, 0.193973, 0.190345, 0.189972, 0.199059, 0.228009, 0.299954", \
                  "0.235686, 0.225488, 0.220603, 0.216273, 0.214314, 0.220821, 0.245421, 0.309234", \
                  "0.2575, 0.247054, 0.242232, 0.236577, 0.233655, 0.238208, 0.259709, 0.317888", \
                  "0.291574, 0.28054, 0.274818, 0.268421, 0.263801, 0.265551, 0.282739, 0.333271", \
                  "0.317524, 0.305902, 0.299904, 0.292765, 0.287072, 0.286643, 0.300768, 0.346155");
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : hold_rising;
        rise_constraint (constraint_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          values ("-0.0685781, -0.0358438, -0.0137658, 0.0163629, 0.0526813, 0.0756489, 0.0923664, 0.116887, 0.134532", \
                  "-0.0997266, -0.0669922, -0.0449142, -0.0152643, 0.0213196, 0.0444259, 0.0612821, 0.0861146, 0.103447", \
                  "-0.121459, -0.088725, -0.066647, -0.0369971, -0.000413213, 0.023175, 0.0405133, 0.0650335, 0.0826787", \
                  "-0.152821, -0.120087, -0.0980089, -0.0678824, -0.031035, -0.00730695, 0.0101711, 0.035287, 0.0529029", \
                  "-0.197009, -0.164275, -0.141938, -0.111811, -0.0740174, -0.0494672, -0.031167, -0.005246, 0.01255", \
                  "-0.230689, -0.19777, -0.17527, -0.144787, -0.106418, -0.0810573, -0.0625713, -0.0360592, -0.0173594", \
                  "-0.258744, -0.22564, -0.202976, -0.172138, -0.133194, -0.107647, -0.0883507, -0.0612473, -0.0422689", \
                  "-0.305561, -0.271914, -0.248833, -0.217324, -0.177357, -0.150884, -0.131286, -0.10302, -0.083191", \
                  "-0.343629, -0.310064, -0.286564, -0.254384, -0.21402, -0.186934, -0.166722, -0.137605, -0.117238");
        }
        fall_constraint (constraint_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.083918, -0.0748457, -0.0713984, -0.0675937, -0.0632969, -0.0596526, -0.0591279, -0.0686548", \
                  "-0.114469, -0.105396, -0.101949, -0.0981445, -0.0941199, -0.0904756, -0.089951, -0.0991626", \
                  "-0.135311, -0.126551, -0.122791, -0.118602, -0.114577, -0.110933, -0.110408, -0.11962", \
                  "-0.164734, -0.155482, -0.151231, -0.146786, -0.14251, -0.138866, -0.138341, -0.147263", \
                  "-0.203426, -0.193767, -0.189108, -0.184002, -0.178753, -0.174797, -0.174557, -0.183126", \
                  "-0.231152, -0.221118, -0.216082, -0.210351, -0.204489, -0.200144, -0.199549, -0.208326", \
                  "-0.253254, -0.242843, -0.237432, -0.231074, -0.224599, -0.219865, -0.218917, -0.2279", \
                  "-0.287097, -0.276244, -0.270079, -0.263095, -0.255635, -0.249974, -0.248607, -0.257352", \
                  "-0.312814, -0.30152, -0.295226, -0.287615, -0.279171, -0.272583, -0.270797, -0.279304");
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
