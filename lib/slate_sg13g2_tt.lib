/* Written by slate write 0.1.0 from results of config lib, corner tt, run lib/tt 2026-12-20T09:08:14Z; lib/tt 2026-12-20T09:39:45Z; lib/tt 2026-12-20T10:33:03Z; lib/tt 2026-12-20T11:58:39Z */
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
      fall_capacitance : 0.00372735;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_constraint) {
          index_1 ("0.005, 0.0186, 0.0576, 0.06735, 0.0771, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.107821, 0.108663, 0.115409, 0.11872, 0.1285, 0.161, 0.29, 0.549, 1.068, 2.105, 4.179");
        }
        fall_constraint (mpw_constraint) {
          index_1 ("0.005, 0.0186, 0.0576, 0.0771, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.128206, 0.127605, 0.126518, 0.129599, 0.161, 0.29, 0.549, 1.068, 2.105, 4.179");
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
          values ("0.120463, 0.103524, 0.0922109, 0.0785073, 0.0613114, 0.0486635, 0.0378906, 0.020059, 0.0053524, -0.0183737, -0.0370998", \
                  "0.150602, 0.133892, 0.122806, 0.108756, 0.0911895, 0.0783334, 0.0673523, 0.0492785, 0.0343297, 0.0106036, -0.00812244", \
                  "0.180041, 0.163419, 0.151798, 0.137412, 0.119485, 0.105909, 0.0948327, 0.0765226, 0.0613375, 0.0373401, 0.0183427", \
                  "0.232222, 0.215601, 0.203979, 0.187773, 0.167444, 0.152563, 0.140807, 0.121253, 0.105449, 0.0804586, 0.0610933", \
                  "0.274871, 0.258145, 0.245482, 0.227873, 0.205692, 0.189858, 0.176838, 0.156383, 0.139992, 0.114475, 0.0945827", \
                  "0.310644, 0.293814, 0.280734, 0.262349, 0.238314, 0.221529, 0.207868, 0.186201, 0.168909, 0.142553, 0.122447", \
                  "0.370585, 0.353144, 0.339139, 0.31922, 0.293177, 0.274298, 0.259481, 0.235756, 0.217344, 0.189553, 0.168325", \
                  "0.419901, 0.40216, 0.387545, 0.366715, 0.338666, 0.318631, 0.302345, 0.277187, 0.257653, 0.228428, 0.206702", \
                  "0.49984, 0.481097, 0.465791, 0.443377, 0.41259, 0.390745, 0.372961, 0.345405, 0.3241, 0.292738, 0.269814", \
                  "0.564154, 0.544721, 0.529038, 0.505038, 0.472765, 0.449109, 0.430452, 0.401125, 0.378672, 0.345486, 0.321676");
        }
        fall_constraint (constraint_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.5741, 1.8852, 2.5074");
          index_2 ("0.0186, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          values ("0.119109, 0.0841172, 0.0586175, 0.0234195, -0.00273785, -0.0245202, -0.0588882, -0.0870062, -0.1319, -0.168043", \
                  "0.152625, 0.117633, 0.0925942, 0.0573961, 0.0309263, 0.00945648, -0.0254124, -0.0534063, -0.0988362, -0.134891", \
                  "0.185103, 0.150111, 0.125072, 0.0898745, 0.063403, 0.0413065, 0.00606765, -0.0222962, -0.0679456, -0.10422", \
                  "0.241906, 0.207631, 0.182915, 0.147717, 0.120725, 0.0987332, 0.0624727, 0.0337121, -0.0122985, -0.0495591", \
                  "0.289452, 0.255415, 0.230919, 0.195721, 0.168863, 0.146693, 0.11067, 0.0815215, 0.0348626, -0.00273385", \
                  "0.329498, 0.295699, 0.271423, 0.236225, 0.209814, 0.187778, 0.15168, 0.122456, 0.0754612, 0.0378414", \
                  "0.396168, 0.362375, 0.3381, 0.303829, 0.277838, 0.255909, 0.220401, 0.191144, 0.144149, 0.106529", \
                  "0.452213, 0.417802, 0.393527, 0.359558, 0.333986, 0.312789, 0.27756, 0.248582, 0.202212, 0.163967", \
                  "0.501365, 0.466452, 0.441765, 0.408166, 0.382855, 0.361763, 0.327302, 0.29878, 0.252348, 0.214668", \
                  "0.545518, 0.510101, 0.485002, 0.451149, 0.426099, 0.405736, 0.371419, 0.343352, 0.297485, 0.260369", \
                  "0.623822, 0.5874, 0.560853, 0.52649, 0.501961, 0.481808, 0.448715, 0.421246, 0.376509, 0.339897");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.0576, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 1.263, 2.5074");
          values ("-0.041959, -0.0322334, -0.0268828, -0.0197148, -0.0142304, -0.00937095, -0.000649185, 0.00682258, 0.0313423, 0.0662062", \
                  "-0.0719766, -0.0622112, -0.0561958, -0.0490278, -0.0433885, -0.0383741, -0.0296524, -0.0221806, 0.00275724, 0.0376212", \
                  "-0.0975745, -0.0884449, -0.0824403, -0.0752723, -0.0693204, -0.0646186, -0.055731, -0.0480935, -0.0231557, 0.0121831", \
                  "-0.129696, -0.122782, -0.118992, -0.113532, -0.108274, -0.103642, -0.0955011, -0.0879852, -0.0640603, -0.0287216", \
                  "-0.152437, -0.145272, -0.144356, -0.141901, -0.137909, -0.133917, -0.12567, -0.118361, -0.0945917, -0.0597441", \
                  "-0.170177, -0.163074, -0.163471, -0.164644, -0.161918, -0.158567, -0.15084, -0.143737, -0.120123, -0.0851417", \
                  "-0.197468, -0.190691, -0.192038, -0.198479, -0.199958, -0.197687, -0.191662, -0.185013, -0.161661, -0.127112", \
                  "-0.217885, -0.211745, -0.213731, -0.222939, -0.228623, -0.228681, -0.224047, -0.218164, -0.1957, -0.161582", \
                  "-0.247918, -0.241912, -0.245906, -0.257558, -0.268881, -0.274267, -0.274408, -0.270486, -0.250619, -0.217295", \
                  "-0.268576, -0.263329, -0.268706, -0.282177, -0.296015, -0.305477, -0.311642, -0.310308, -0.293663, -0.262383");
        }
        fall_constraint (constraint_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          values ("-0.0207539, 0.00578125, 0.0251181, 0.0533259, 0.0917449, 0.143021, 0.181198, 0.213125", \
                  "-0.0546328, -0.0271537, -0.00781683, 0.0199133, 0.0583323, 0.109939, 0.148317, 0.180446", \
                  "-0.0843115, -0.0572789, -0.037942, -0.00975993, 0.0283931, 0.0803183, 0.118892, 0.151216", \
                  "-0.124812, -0.101737, -0.0843934, -0.0573775, -0.0202296, 0.0309101, 0.0694066, 0.102278", \
                  "-0.154241, -0.135069, -0.119372, -0.0943047, -0.0587938, -0.00884565, 0.0295396, 0.0619873", \
                  "-0.17617, -0.161526, -0.1481, -0.124982, -0.091108, -0.0423514, -0.0050149, 0.0273216", \
                  "-0.210584, -0.202962, -0.19412, -0.175446, -0.14516, -0.0995722, -0.0630889, -0.031293", \
                  "-0.237499, -0.235023, -0.230765, -0.215911, -0.189837, -0.147418, -0.1121, -0.0811577", \
                  "-0.279726, -0.284295, -0.288356, -0.28116, -0.262123, -0.225964, -0.193318, -0.163797", \
                  "-0.313203, -0.322942, -0.333447, -0.333285, -0.320659, -0.290759, -0.261098, -0.232687");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00448152;
      rise_capacitance : 0.00448152;
      fall_capacitance : 0.00430159;
      max_transition : 2.5074;
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_constraint) {
          index_1 ("0.005, 0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0898763, 0.0977725, 0.161, 0.29, 0.549, 1.068, 2.105, 4.179");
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
          values ("0.126131, 0.12692, 0.132011, 0.136801, 0.14475, 0.161, 0.29, 0.549, 1.068, 2.105, 4.179");
        }
        fall_constraint (mpw_constraint) {
          index_1 ("0.005, 0.0186, 0.0576, 0.0771, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.129915, 0.129306, 0.128104, 0.130819, 0.161, 0.29, 0.549, 1.068, 2.105, 4.179");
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
      fall_capacitance : 0.00430158;
      max_transition : 2.5074;
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_constraint) {
          index_1 ("0.005, 0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0975667, 0.0992373, 0.161775, 0.29, 0.549, 1.068, 2.105, 4.179");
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
      fall_capacitance : 0.0027815;
      max_transition : 2.5074;
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (constraint_template) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0965508, 0.0856699, 0.0835391, 0.083084, 0.090918, 0.113484, 0.164914, 0.272594", \
                  "0.112639, 0.102438, 0.0987995, 0.0987325, 0.104944, 0.124571, 0.170007, 0.266878", \
                  "0.127477, 0.117019, 0.113435, 0.112506, 0.11772, 0.135658, 0.1776, 0.267413", \
                  "0.149533, 0.139247, 0.13521, 0.133216, 0.137216, 0.151937, 0.188875, 0.268027", \
                  "0.181709, 0.171372, 0.166659, 0.163359, 0.164691, 0.175456, 0.204365, 0.269838", \
                  "0.227295, 0.216796, 0.211298, 0.206125, 0.204357, 0.210394, 0.231821, 0.282774", \
                  "0.261774, 0.250965, 0.245157, 0.238621, 0.23461, 0.237108, 0.252866, 0.294066", \
                  "0.290628, 0.279822, 0.273391, 0.266116, 0.260487, 0.260696, 0.272036, 0.306607", \
                  "0.338231, 0.326916, 0.319976, 0.311487, 0.303636, 0.299643, 0.305459, 0.331009", \
                  "0.37771, 0.365885, 0.358435, 0.349358, 0.33991, 0.332965, 0.334507, 0.353536");
        }
        fall_constraint (constraint_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          values ("0.0451172, 0.013875, -0.0103452, -0.0433972, -0.0668532, -0.0853093, -0.114946, -0.138957, -0.176447, -0.206437", \
                  "0.0748672, 0.0441015, 0.0198813, -0.0131707, -0.0370494, -0.0559282, -0.0858891, -0.110225, -0.148842, -0.179959", \
                  "0.0970081, 0.0650024, 0.0407822, 0.0073087, -0.01657, -0.0354488, -0.0661604, -0.0906219, -0.129763, -0.161403", \
                  "0.126875, 0.0943861, 0.0697471, 0.0357858, 0.0113505, -0.00808471, -0.0392799, -0.0642251, -0.104315, -0.136904", \
                  "0.167087, 0.133462, 0.108325, 0.0732301, 0.0481595, 0.028089, -0.0040077, -0.0298544, -0.0713017, -0.104624", \
                  "0.195635, 0.161658, 0.135767, 0.100014, 0.074085, 0.0534689, 0.0208658, -0.00548725, -0.0477447, -0.0818772", \
                  "0.218558, 0.183603, 0.157584, 0.121172, 0.0946979, 0.0738488, 0.0404268, 0.0138799, -0.0291878, -0.0641305", \
                  "0.253584, 0.217872, 0.191178, 0.153707, 0.126618, 0.105155, 0.0709462, 0.0432999, -0.00096875, -0.0364874", \
                  "0.280484, 0.244016, 0.216646, 0.178742, 0.151039, 0.128961, 0.0939655, 0.065845, 0.0206878, -0.0157194");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (constraint_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.0906855, -0.0800615, -0.0763125, -0.0714663, -0.0659932, -0.0567395, -0.0417168, -0.0196521", \
                  "-0.122563, -0.112203, -0.107467, -0.102902, -0.0974288, -0.088493, -0.0731048, -0.0510401", \
                  "-0.144309, -0.134549, -0.129789, -0.124804, -0.119331, -0.110395, -0.0955898, -0.0735252", \
                  "-0.177397, -0.167079, -0.161761, -0.15591, -0.149865, -0.141238, -0.127146, -0.1055", \
                  "-0.22324, -0.212754, -0.206643, -0.199603, -0.192393, -0.183765, -0.170115, -0.148974", \
                  "-0.257896, -0.247097, -0.240672, -0.232954, -0.22481, -0.215387, -0.201877, -0.181045", \
                  "-0.286928, -0.275815, -0.269077, -0.26068, -0.251602, -0.241385, -0.228013, -0.20749", \
                  "-0.334528, -0.323317, -0.315857, -0.306727, -0.296246, -0.284771, -0.270676, -0.250537", \
                  "-0.374002, -0.362382, -0.354512, -0.344648, -0.33339, -0.320657, -0.305838, -0.286083");
        }
        fall_constraint (constraint_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          values ("-0.0369961, -0.00635938, 0.0173914, 0.0501754, 0.0737906, 0.0930308, 0.124274, 0.149893, 0.191626, 0.225858", \
                  "-0.0687969, -0.0376724, -0.0134914, 0.0192926, 0.0433643, 0.062436, 0.0939925, 0.119299, 0.161239, 0.195679", \
                  "-0.0909848, -0.0590273, -0.0348463, -0.00163935, 0.022245, 0.0417544, 0.0729981, 0.0986169, 0.140557, 0.174998", \
                  "-0.120915, -0.0884744, -0.0642934, -0.030597, -0.0059762, 0.0136446, 0.0452203, 0.071171, 0.113315, 0.147958", \
                  "-0.143563, -0.110668, -0.0859857, -0.0514088, -0.0268599, -0.00668605, 0.0251663, 0.0513937, 0.0937568, 0.12862", \
                  "-0.161212, -0.128487, -0.103303, -0.0684706, -0.0433686, -0.0232667, 0.0091748, 0.0353663, 0.0782616, 0.113032", \
                  "-0.190285, -0.156421, -0.130942, -0.0954498, -0.0697348, -0.0490198, -0.0160649, 0.01064, 0.0537, 0.0889475", \
                  "-0.213107, -0.17873, -0.152956, -0.116804, -0.0907884, -0.0697729, -0.0359921, -0.00908637, 0.0347633, 0.0704879", \
                  "-0.248498, -0.213055, -0.186463, -0.149689, -0.122693, -0.101323, -0.0667473, -0.0390467, 0.00575996, 0.0421291", \
                  "-0.275138, -0.239254, -0.212469, -0.174448, -0.147411, -0.125373, -0.0900025, -0.061507, -0.0163684, 0.0206453");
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
          values ("0.0707113, 0.072626, 0.0783926, 0.0826797, 0.096, 0.161, 0.29, 0.549, 1.068, 2.105, 4.179");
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
          values ("0.0834668, 0.0488516, 0.0257734, -0.00535819, -0.0269344, -0.0428856, -0.0663868, -0.083013, -0.106033, -0.121553", \
                  "0.113313, 0.0789491, 0.0562863, 0.0256363, 0.00392625, -0.0121588, -0.0357983, -0.0525629, -0.0758522, -0.0916416", \
                  "0.134136, 0.100204, 0.0775413, 0.0468913, 0.0254938, 0.00909622, -0.0145434, -0.031308, -0.0553811, -0.0713293", \
                  "0.165493, 0.131306, 0.108643, 0.0779931, 0.056461, 0.0399289, 0.0160453, -0.00158837, -0.0262064, -0.0426995", \
                  "0.209183, 0.1753, 0.152377, 0.121727, 0.100035, 0.0833429, 0.0583174, 0.0401669, 0.0145778, -0.00288639", \
                  "0.242372, 0.20849, 0.185567, 0.154557, 0.132888, 0.115906, 0.0904788, 0.0716147, 0.0452369, 0.0269841", \
                  "0.270562, 0.236679, 0.213756, 0.182387, 0.160115, 0.142843, 0.117015, 0.0980625, 0.0705835, 0.0518545", \
                  "0.317542, 0.283425, 0.259767, 0.227946, 0.205312, 0.187679, 0.161108, 0.141099, 0.112763, 0.0931763", \
                  "0.356398, 0.322047, 0.298278, 0.266004, 0.242698, 0.225016, 0.197388, 0.17726, 0.147754, 0.127623");
        }
        fall_constraint (constraint_template) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0920391, 0.0819688, 0.0806484, 0.0809717, 0.0885254, 0.11345, 0.172588, 0.299181", \
                  "0.107949, 0.0983424, 0.0962357, 0.0963274, 0.102886, 0.124961, 0.178702, 0.295076", \
                  "0.121984, 0.112528, 0.109948, 0.109808, 0.115372, 0.135847, 0.186067, 0.295972", \
                  "0.142413, 0.133397, 0.130631, 0.12984, 0.134204, 0.151916, 0.196957, 0.297424", \
                  "0.172214, 0.162236, 0.159132, 0.157426, 0.159793, 0.173784, 0.212552, 0.300779", \
                  "0.210937, 0.200866, 0.197045, 0.193483, 0.194048, 0.203893, 0.235128, 0.309937", \
                  "0.238834, 0.228638, 0.224067, 0.219895, 0.218656, 0.225865, 0.252465, 0.318856", \
                  "0.261107, 0.250473, 0.245464, 0.240683, 0.238263, 0.243462, 0.266676, 0.327775", \
                  "0.295546, 0.284464, 0.279008, 0.272918, 0.268482, 0.270816, 0.28931, 0.34196", \
                  "0.32186, 0.310331, 0.304426, 0.297653, 0.29245, 0.292545, 0.307569, 0.355521");
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : hold_rising;
        rise_constraint (constraint_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          values ("-0.0721875, -0.0393125, -0.0171397, 0.0131184, 0.0495929, 0.072788, 0.0897331, 0.114338, 0.132068", \
                  "-0.104063, -0.0709346, -0.0487617, -0.0185037, 0.0179708, 0.041306, 0.0583913, 0.0833092, 0.100727", \
                  "-0.125808, -0.0926801, -0.0705072, -0.0406555, -0.00372296, 0.0198549, 0.0371828, 0.0621005, 0.0795182", \
                  "-0.15787, -0.124743, -0.10257, -0.0722342, -0.0353017, -0.0109866, 0.00645348, 0.0317993, 0.0496451", \
                  "-0.202794, -0.169362, -0.147189, -0.116853, -0.0789651, -0.0539826, -0.0358752, -0.00954878, 0.00865263", \
                  "-0.236988, -0.203368, -0.180865, -0.150349, -0.111567, -0.0863927, -0.0674683, -0.04054, -0.0220493", \
                  "-0.265557, -0.231749, -0.208915, -0.17822, -0.139169, -0.113178, -0.0940614, -0.0665313, -0.0471262", \
                  "-0.312769, -0.27896, -0.255701, -0.224012, -0.184, -0.157387, -0.137649, -0.109065, -0.0892301", \
                  "-0.351856, -0.318047, -0.294361, -0.262305, -0.22133, -0.194096, -0.173737, -0.14441, -0.123834");
        }
        fall_constraint (constraint_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.0857227, -0.0764473, -0.0734219, -0.0700581, -0.0665137, -0.0640442, -0.0647002, -0.0756891", \
                  "-0.116492, -0.107217, -0.104191, -0.100828, -0.0972832, -0.094554, -0.09521, -0.105875", \
                  "-0.137484, -0.128521, -0.125183, -0.121438, -0.117894, -0.11553, -0.116186, -0.12685", \
                  "-0.167446, -0.157823, -0.153825, -0.149827, -0.145784, -0.14342, -0.144522, -0.154882", \
                  "-0.206848, -0.196604, -0.191984, -0.186999, -0.182633, -0.179962, -0.18077, -0.19113", \
                  "-0.234724, -0.224539, -0.219352, -0.213734, -0.208552, -0.205308, -0.205937, -0.216512", \
                  "-0.256976, -0.246536, -0.241096, -0.234843, -0.228846, -0.225029, -0.225479, -0.236269", \
                  "-0.291389, -0.280501, -0.274612, -0.267537, -0.260542, -0.255559, -0.255689, -0.265919", \
                  "-0.317677, -0.30634, -0.300003, -0.292731, -0.284738, -0.278589, -0.277773, -0.28807");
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
      fall_capacitance : 0.00320512;
      max_transition : 2.5074;
      timing () {
        related_pin : "GATE_N";
        timing_type : min_pulse_width;
        fall_constraint (mpw_constraint) {
          index_1 ("0.005, 0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0961019, 0.0947207, 0.0942617, 0.100883, 0.161, 0.29, 0.549, 1.068, 2.105, 4.179");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00346356;
      rise_capacitance : 0.00346356;
      fall_capacitance : 0.00337752;
      max_transition : 2.5074;
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_constraint) {
          index_1 ("0.005, 0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.072054, 0.0766543, 0.101371, 0.161, 0.29, 0.549, 1.068, 2.105, 4.179");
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
          values ("0.0934163, 0.0941462, 0.103324, 0.11225, 0.1285, 0.161, 0.29, 0.549, 1.068, 2.105, 4.179");
        }
        fall_constraint (mpw_constraint) {
          index_1 ("0.005, 0.0186, 0.0576, 0.0771, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.126742, 0.126147, 0.125175, 0.1285, 0.161, 0.29, 0.549, 1.068, 2.105, 4.179");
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
      fall_capacitance : 0.00212415;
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
          values ("0.146761, 0.147449, 0.152885, 0.166127, 0.29, 0.549, 1.068, 2.105, 4.179");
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
      fall_capacitance : 0.0019611;
      max_transition : 2.5074;
    }
    pin (SCE) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      nextstate_type : scan_enable;
      capacitance : 0.00418174;
      rise_capacitance : 0.00418174;
      fall_capacitance : 0.00415114;
      max_transition : 2.5074;
    }
    pin (SET_B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00622386;
      rise_capacitance : 0.00622386;
      fall_capacitance : 0.00606287;
      max_transition : 2.5074;
      timing () {
        related_pin : "SET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_constraint) {
          index_1 ("0.005, 0.0186, 0.0576, 0.0771, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0879232, 0.0935, 0.118827, 0.133627, 0.161, 0.29, 0.549, 1.068, 2.105, 4.179");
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
      fall_capacitance : 0.00607707;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_constraint) {
          index_1 ("0.005, 0.0186, 0.0381, 0.04785, 0.052725, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0625326, 0.0671328, 0.0782705, 0.0843887, 0.087875, 0.096, 0.161, 0.29, 0.549, 1.068, 2.105, 4.179");
        }
        fall_constraint (mpw_constraint) {
          index_1 ("0.005, 0.0186, 0.0576, 0.06735, 0.0771, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.103426, 0.103103, 0.110771, 0.115058, 0.1285, 0.161, 0.29, 0.549, 1.068, 2.105, 4.179");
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
      fall_capacitance : 0.0027849;
      max_transition : 2.5074;
    }
    pin (SCE) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock_gate_test_pin : true;
      capacitance : 0.00269038;
      rise_capacitance : 0.00269038;
      fall_capacitance : 0.00266953;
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
