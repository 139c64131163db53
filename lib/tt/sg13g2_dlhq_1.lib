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
          values ("0.0942937, 0.084079, 0.0806268, 0.0805829, 0.0869738, 0.10728, 0.154934, 0.25557", \
                  "0.125011, 0.114958, 0.111167, 0.109864, 0.114359, 0.130511, 0.169797, 0.255532", \
                  "0.146812, 0.136838, 0.132651, 0.130422, 0.133333, 0.146985, 0.18051, 0.255754", \
                  "0.178533, 0.168475, 0.16375, 0.160163, 0.161023, 0.170358, 0.197492, 0.260199", \
                  "0.223193, 0.213072, 0.207659, 0.202308, 0.200424, 0.204761, 0.22369, 0.271897", \
                  "0.257344, 0.246874, 0.240889, 0.234438, 0.23007, 0.231585, 0.245108, 0.284065", \
                  "0.285596, 0.275038, 0.268685, 0.261533, 0.255904, 0.254561, 0.264279, 0.296486", \
                  "0.332449, 0.321443, 0.314544, 0.306313, 0.298049, 0.293814, 0.297708, 0.320535", \
                  "0.371219, 0.360044, 0.352467, 0.343554, 0.33423, 0.326435, 0.327005, 0.342952");
        }
        fall_constraint (constraint_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          values ("0.0410864, 0.0107717, -0.0136059, -0.046569, -0.069947, -0.0883251, -0.118267, -0.142027, -0.179683, -0.209691", \
                  "0.0713407, 0.040645, 0.0164032, -0.016517, -0.0401272, -0.0587067, -0.0888921, -0.112843, -0.151625, -0.182441", \
                  "0.0925857, 0.0615072, 0.0370668, 0.00382475, -0.0200896, -0.0388991, -0.0694357, -0.0936951, -0.133142, -0.164536", \
                  "0.122067, 0.0904139, 0.0656248, 0.032025, 0.00737002, -0.0120136, -0.0429184, -0.0676371, -0.107914, -0.140152", \
                  "0.161409, 0.129155, 0.103793, 0.0685196, 0.0439489, 0.023929, -0.00831288, -0.0337446, -0.0750503, -0.10831", \
                  "0.189667, 0.156504, 0.13024, 0.0950803, 0.0690823, 0.0490367, 0.0163874, -0.00971517, -0.0516663, -0.085824", \
                  "0.212025, 0.177721, 0.151869, 0.115714, 0.0896777, 0.068623, 0.035643, 0.00889942, -0.0341148, -0.0681659", \
                  "0.246205, 0.211065, 0.184544, 0.147028, 0.120677, 0.0991935, 0.0648597, 0.0376306, -0.00625632, -0.0420138", \
                  "0.272185, 0.236964, 0.209062, 0.171556, 0.144223, 0.121966, 0.0870593, 0.0593546, 0.0142464, -0.0216101");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (constraint_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.0884297, -0.0781797, -0.0739297, -0.0690412, -0.0622264, -0.0515705, -0.0352791, -0.0121964", \
                  "-0.11993, -0.109742, -0.10493, -0.100041, -0.0937264, -0.0830705, -0.0667791, -0.0431964", \
                  "-0.141687, -0.132124, -0.126687, -0.121799, -0.114984, -0.104828, -0.0885368, -0.0649541", \
                  "-0.173871, -0.164058, -0.158371, -0.152483, -0.145668, -0.135512, -0.119721, -0.0966381", \
                  "-0.219364, -0.209051, -0.202864, -0.195975, -0.188161, -0.178005, -0.162713, -0.13963", \
                  "-0.253563, -0.243187, -0.236563, -0.228924, -0.220047, -0.209391, -0.194099, -0.171579", \
                  "-0.281761, -0.271323, -0.264261, -0.255872, -0.246558, -0.235402, -0.22011, -0.197528", \
                  "-0.328908, -0.317783, -0.310721, -0.301582, -0.290643, -0.278237, -0.262695, -0.240675", \
                  "-0.368055, -0.356367, -0.348555, -0.338667, -0.327352, -0.313696, -0.297904, -0.275822");
        }
        fall_constraint (constraint_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          values ("-0.0338379, -0.00333789, 0.0204275, 0.0531425, 0.0771707, 0.0961988, 0.127463, 0.152728, 0.194008, 0.228288", \
                  "-0.0648379, -0.0343379, -0.0100725, 0.0226425, 0.0463581, 0.0656988, 0.0966509, 0.122228, 0.163508, 0.197788", \
                  "-0.0865994, -0.0555994, -0.031334, 0.00188095, 0.0255966, 0.0449373, 0.0764521, 0.101967, 0.143497, 0.178026", \
                  "-0.116291, -0.0847912, -0.0600258, -0.0263108, -0.00234515, 0.0172455, 0.0490103, 0.0747751, 0.116617, 0.150834", \
                  "-0.156289, -0.123789, -0.098524, -0.063809, -0.0387809, -0.0187527, 0.0135122, 0.039777, 0.0818065, 0.116836", \
                  "-0.184249, -0.151249, -0.125733, -0.0902685, -0.0647092, -0.0441499, -0.01126, 0.0153798, 0.0580344, 0.093189", \
                  "-0.206209, -0.172709, -0.146943, -0.110728, -0.08495, -0.064172, -0.0306572, -0.00364234, 0.0395123, 0.074917", \
                  "-0.240878, -0.206566, -0.179737, -0.143085, -0.116213, -0.0949665, -0.0606391, -0.0328741, 0.011343, 0.0474352", \
                  "-0.266547, -0.232047, -0.204782, -0.167067, -0.140039, -0.118011, -0.0831834, -0.0549809, -0.00970125, 0.0270784");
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
}
