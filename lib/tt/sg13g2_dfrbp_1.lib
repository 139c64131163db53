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
}
