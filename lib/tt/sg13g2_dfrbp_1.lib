/* Written by slate write 0.1.0 from results of config lib, corner tt, run lib/tt 2026-12-20T09:39:45Z */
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
}
