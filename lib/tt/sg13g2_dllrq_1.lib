/* Written by slate write 0.1.0 from results of config lib, corner tt, run lib/tt 2026-12-21T17:00:54Z */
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
}
