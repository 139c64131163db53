/* Written by slate write 0.1.0 from results of config lib, corner tt, run lib/tt 2026-12-21T16:50:01Z */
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
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          values ("0.116924, 0.100586, 0.0901482, 0.0770674, 0.0605314, 0.0378994, 0.0207471, 0.00605112, -0.0168488, -0.0356488", \
                  "0.14683, 0.130732, 0.120534, 0.107038, 0.0901566, 0.0671998, 0.0496435, 0.0350827, 0.01157, -0.00689889", \
                  "0.176376, 0.16, 0.149525, 0.135844, 0.118275, 0.0945536, 0.0765934, 0.0619089, 0.0381312, 0.0193974", \
                  "0.228371, 0.212211, 0.201051, 0.18564, 0.166041, 0.140205, 0.121228, 0.105759, 0.0813975, 0.0620798", \
                  "0.270457, 0.254197, 0.242139, 0.225607, 0.204253, 0.176324, 0.156189, 0.140234, 0.115383, 0.0955308", \
                  "0.306643, 0.28998, 0.277448, 0.259795, 0.236686, 0.207035, 0.185977, 0.169145, 0.143341, 0.123417", \
                  "0.365702, 0.34871, 0.335839, 0.316471, 0.291106, 0.258535, 0.235603, 0.217674, 0.190292, 0.169382", \
                  "0.414594, 0.397128, 0.383494, 0.363404, 0.33626, 0.301398, 0.276984, 0.258158, 0.229413, 0.207879", \
                  "0.493478, 0.47512, 0.461186, 0.439406, 0.409938, 0.37175, 0.345175, 0.324601, 0.29405, 0.271112", \
                  "0.556462, 0.537928, 0.523302, 0.50075, 0.469574, 0.428955, 0.400693, 0.379044, 0.346916, 0.322988");
        }
        fall_constraint (constraint_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.5741, 1.8852, 2.5074");
          index_2 ("0.0186, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          values ("0.119042, 0.0844924, 0.0591995, 0.0240992, -0.00223715, -0.0235735, -0.058613, -0.0866073, -0.13147, -0.16745", \
                  "0.15236, 0.117627, 0.0927844, 0.0576278, 0.0310981, 0.00956846, -0.025471, -0.0534653, -0.0985244, -0.13458", \
                  "0.184638, 0.150386, 0.125372, 0.0901319, 0.0633019, 0.0414718, 0.0060209, -0.0223848, -0.0677522, -0.104116", \
                  "0.241433, 0.207631, 0.183066, 0.147827, 0.120779, 0.0987304, 0.0627428, 0.0338003, -0.0123273, -0.0491829", \
                  "0.288933, 0.255356, 0.231031, 0.196017, 0.16905, 0.147088, 0.11083, 0.0817302, 0.03495, -0.00216477", \
                  "0.328933, 0.295581, 0.271496, 0.236707, 0.210106, 0.18809, 0.151894, 0.122686, 0.0758125, 0.0384581", \
                  "0.395909, 0.362513, 0.338296, 0.304435, 0.278325, 0.256454, 0.220626, 0.191508, 0.144607, 0.106918", \
                  "0.451883, 0.418443, 0.394095, 0.360202, 0.334502, 0.313182, 0.277732, 0.249089, 0.20237, 0.164861", \
                  "0.501093, 0.466964, 0.4422, 0.408778, 0.383304, 0.362332, 0.327923, 0.2992, 0.252959, 0.215493", \
                  "0.545303, 0.510848, 0.48583, 0.451918, 0.42667, 0.406275, 0.371948, 0.343887, 0.298125, 0.261156", \
                  "0.623723, 0.58853, 0.561883, 0.526992, 0.502267, 0.482298, 0.449089, 0.421879, 0.37709, 0.340537");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.5741, 1.8852, 2.5074");
          index_2 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 2.5074");
          values ("-0.0416115, -0.0311615, -0.0257115, -0.0187985, -0.00815396, 0.000492058, 0.00816343, 0.0209127, 0.0323289, 0.0671621", \
                  "-0.0716258, -0.061101, -0.0547484, -0.0473854, -0.0367409, -0.0282068, -0.0206473, -0.00741804, 0.00351816, 0.0388014", \
                  "-0.0962115, -0.0861045, -0.0799342, -0.0730521, -0.0625875, -0.0540832, -0.0465536, -0.0334064, -0.0219081, 0.0138551", \
                  "-0.128426, -0.119615, -0.1157, -0.11095, -0.101681, -0.0934691, -0.0862318, -0.0736412, -0.062397, -0.0271901", \
                  "-0.151166, -0.14246, -0.139992, -0.139051, -0.131312, -0.123492, -0.116679, -0.103846, -0.0930786, -0.058171", \
                  "-0.168907, -0.160295, -0.158179, -0.161047, -0.155737, -0.148698, -0.141827, -0.129304, -0.118228, -0.0834166", \
                  "-0.19596, -0.187393, -0.186241, -0.19344, -0.194211, -0.189098, -0.182516, -0.170649, -0.159927, -0.125324", \
                  "-0.216823, -0.208018, -0.207654, -0.216489, -0.224301, -0.220941, -0.215938, -0.204566, -0.19387, -0.159476", \
                  "-0.233311, -0.224977, -0.224596, -0.234837, -0.248832, -0.247942, -0.243388, -0.233231, -0.222973, -0.189271", \
                  "-0.246603, -0.238509, -0.239072, -0.25007, -0.268314, -0.270794, -0.267649, -0.258277, -0.248456, -0.215446", \
                  "-0.266874, -0.259774, -0.261183, -0.274343, -0.297585, -0.306932, -0.307082, -0.300057, -0.291663, -0.260038");
        }
        fall_constraint (constraint_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          values ("-0.0228396, 0.00380961, 0.0233519, 0.0519114, 0.0905116, 0.142163, 0.180243, 0.212064", \
                  "-0.0562834, -0.028832, -0.00928972, 0.0191356, 0.0577359, 0.109387, 0.147865, 0.180085", \
                  "-0.0862782, -0.058892, -0.0393498, -0.0109244, 0.0281558, 0.0802873, 0.118765, 0.150985", \
                  "-0.128987, -0.10445, -0.0861092, -0.0588672, -0.0209232, 0.0307947, 0.069513, 0.101973", \
                  "-0.159831, -0.138335, -0.121863, -0.0962372, -0.0592242, -0.00911188, 0.0295177, 0.0617693", \
                  "-0.183687, -0.166193, -0.151144, -0.127135, -0.0920129, -0.0428753, -0.00484928, 0.0272825", \
                  "-0.220496, -0.209377, -0.198157, -0.177464, -0.14616, -0.0994182, -0.0628981, -0.0311191", \
                  "-0.248996, -0.243235, -0.235407, -0.218991, -0.19075, -0.147364, -0.111622, -0.0806745", \
                  "-0.294901, -0.295921, -0.294676, -0.284878, -0.263049, -0.225389, -0.192812, -0.163083", \
                  "-0.330725, -0.336984, -0.341902, -0.337783, -0.321838, -0.289905, -0.259821, -0.231397");
        }
      }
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
}
