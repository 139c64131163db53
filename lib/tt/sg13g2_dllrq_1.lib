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
}
