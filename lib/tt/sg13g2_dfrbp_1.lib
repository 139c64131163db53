/* Written by slate write 0.1.0 from results of config lib, corner tt, run lib/tt 2026-12-20T21:14:31Z */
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
}
