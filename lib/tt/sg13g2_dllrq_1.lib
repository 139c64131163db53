/* Written by slate write 0.1.0 from results of config lib, corner tt, run lib/tt 2026-12-21T03:05:59Z */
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
          values ("0.0785756, 0.0444848, 0.0216838, -0.00912824, -0.0302057, -0.0462832, -0.0694965, -0.0857784, -0.10876, -0.124144", \
                  "0.108299, 0.0746178, 0.0520408, 0.0214413, 0.000158395, -0.0156089, -0.0389683, -0.0554356, -0.0787797, -0.0942249", \
                  "0.129521, 0.0957439, 0.0732337, 0.0427419, 0.0214473, 0.00558135, -0.0180705, -0.034787, -0.0585325, -0.0742759", \
                  "0.159812, 0.126295, 0.103849, 0.0733847, 0.0520022, 0.0359674, 0.0118518, -0.00529965, -0.0297028, -0.0459518", \
                  "0.203012, 0.169569, 0.147047, 0.116452, 0.0948106, 0.0784417, 0.0535865, 0.0355745, 0.010255, -0.00682317", \
                  "0.236431, 0.202433, 0.179725, 0.148849, 0.127096, 0.110257, 0.0850477, 0.0664046, 0.0405782, 0.0225044", \
                  "0.26395, 0.230235, 0.207363, 0.176181, 0.153977, 0.136866, 0.111131, 0.0920959, 0.0652102, 0.0471982", \
                  "0.310027, 0.275953, 0.252712, 0.220843, 0.198319, 0.180762, 0.154452, 0.134518, 0.106397, 0.0870668", \
                  "0.348327, 0.31417, 0.290681, 0.258055, 0.23511, 0.217154, 0.190221, 0.169884, 0.140884, 0.120558");
        }
        fall_constraint (constraint_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0902572, 0.0805273, 0.0782072, 0.0783232, 0.08474, 0.10753, 0.162905, 0.282998", \
                  "0.120135, 0.110593, 0.107957, 0.107211, 0.111981, 0.130562, 0.178437, 0.283202", \
                  "0.140854, 0.131348, 0.128346, 0.12694, 0.130498, 0.146579, 0.188849, 0.284505", \
                  "0.169952, 0.15997, 0.156482, 0.154068, 0.155994, 0.168608, 0.204946, 0.289332", \
                  "0.208094, 0.198583, 0.193898, 0.190214, 0.19009, 0.198778, 0.228066, 0.299772", \
                  "0.235725, 0.225844, 0.221037, 0.216002, 0.214674, 0.220986, 0.245724, 0.309361", \
                  "0.257455, 0.247003, 0.242256, 0.23655, 0.233925, 0.238061, 0.259849, 0.317916", \
                  "0.291774, 0.280835, 0.275081, 0.268406, 0.264133, 0.265852, 0.283001, 0.333279", \
                  "0.317646, 0.306261, 0.299947, 0.293181, 0.287185, 0.28694, 0.301049, 0.346038");
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : hold_rising;
        rise_constraint (constraint_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          values ("-0.0685781, -0.0355781, -0.013832, 0.0163289, 0.0527671, 0.0756703, 0.0925734, 0.11713, 0.134686", \
                  "-0.0995781, -0.0670781, -0.044832, -0.0151711, 0.0212671, 0.0444203, 0.0615734, 0.0858172, 0.103686", \
                  "-0.12134, -0.0888397, -0.0665935, -0.0369326, 5.59473e-06, 0.0231587, 0.0403118, 0.0651805, 0.0824243", \
                  "-0.152531, -0.120031, -0.0977853, -0.0681244, -0.0311862, -0.0072831, 0.01062, 0.0354262, 0.0532325", \
                  "-0.197035, -0.164035, -0.141789, -0.111628, -0.0741902, -0.0494745, -0.0313839, -0.0055152, 0.0127285", \
                  "-0.230497, -0.197559, -0.175375, -0.144652, -0.106464, -0.0811231, -0.0626575, -0.0360388, -0.0175451", \
                  "-0.258958, -0.225458, -0.202711, -0.172051, -0.133112, -0.107584, -0.0883061, -0.0611874, -0.0421937", \
                  "-0.30538, -0.271942, -0.248946, -0.217223, -0.177222, -0.151069, -0.131166, -0.10286, -0.0833033", \
                  "-0.343802, -0.309802, -0.286556, -0.254395, -0.213957, -0.186804, -0.166651, -0.137407, -0.117038");
        }
        fall_constraint (constraint_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.083918, -0.074668, -0.071418, -0.0675141, -0.0631762, -0.0594835, -0.0591053, -0.0686614", \
                  "-0.114418, -0.10548, -0.101918, -0.0980141, -0.0936762, -0.0904835, -0.0896053, -0.0991614", \
                  "-0.135683, -0.126495, -0.122683, -0.11878, -0.114442, -0.110749, -0.110371, -0.119427", \
                  "-0.164879, -0.155441, -0.151379, -0.146475, -0.142137, -0.138945, -0.138066, -0.147122", \
                  "-0.203383, -0.193758, -0.188883, -0.183979, -0.178641, -0.174948, -0.17457, -0.183126", \
                  "-0.23135, -0.221225, -0.2161, -0.210134, -0.204295, -0.200102, -0.199475, -0.208343", \
                  "-0.253317, -0.242692, -0.237317, -0.230913, -0.224575, -0.219882, -0.219004, -0.22756", \
                  "-0.287, -0.276125, -0.27025, -0.263096, -0.255696, -0.250004, -0.248625, -0.257181", \
                  "-0.312684, -0.301684, -0.295184, -0.28728, -0.279442, -0.27275, -0.270871, -0.279428");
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
