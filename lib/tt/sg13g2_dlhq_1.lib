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
}
