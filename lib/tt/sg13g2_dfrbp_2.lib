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
          values ("0.116945, 0.10065, 0.09036, 0.0770358, 0.0604594, 0.0381069, 0.0207603, 0.00639487, -0.0169671, -0.0353291", \
                  "0.146817, 0.13064, 0.120314, 0.107052, 0.0901753, 0.0672866, 0.0495204, 0.0350501, 0.0116456, -0.00714108", \
                  "0.176175, 0.159956, 0.149518, 0.135854, 0.11824, 0.094573, 0.0764815, 0.0618074, 0.0381651, 0.0190947", \
                  "0.228217, 0.212175, 0.200937, 0.185688, 0.166024, 0.140308, 0.121074, 0.105709, 0.0814562, 0.0621962", \
                  "0.270496, 0.254213, 0.242154, 0.225601, 0.204105, 0.17628, 0.1562, 0.140222, 0.115246, 0.0954768", \
                  "0.306343, 0.289787, 0.277293, 0.259995, 0.236706, 0.207142, 0.185919, 0.169194, 0.143394, 0.123632", \
                  "0.365734, 0.348666, 0.335435, 0.316394, 0.291026, 0.258511, 0.235597, 0.217637, 0.190418, 0.16945", \
                  "0.414591, 0.397077, 0.383491, 0.363243, 0.336243, 0.301532, 0.27706, 0.258291, 0.229395, 0.208179", \
                  "0.493495, 0.475137, 0.460795, 0.439319, 0.409852, 0.371761, 0.345142, 0.324553, 0.294062, 0.271286", \
                  "0.556498, 0.537974, 0.523349, 0.5006, 0.469529, 0.429044, 0.40083, 0.37901, 0.34696, 0.32302");
        }
        fall_constraint (constraint_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.5741, 1.8852, 2.5074");
          index_2 ("0.0186, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          values ("0.11927, 0.0844793, 0.0594598, 0.0241442, -0.0022645, -0.0236732, -0.0584445, -0.0862659, -0.131308, -0.167189", \
                  "0.152503, 0.11793, 0.0930312, 0.0578055, 0.0312105, 0.00973045, -0.025309, -0.0533719, -0.098537, -0.1345", \
                  "0.18484, 0.150354, 0.125562, 0.0903193, 0.0634472, 0.0416424, 0.00608851, -0.0222816, -0.0677995, -0.104032", \
                  "0.24177, 0.207976, 0.183384, 0.148107, 0.121014, 0.0989001, 0.0627577, 0.0338801, -0.0123547, -0.0492015", \
                  "0.289106, 0.255542, 0.231164, 0.196124, 0.169293, 0.147037, 0.111133, 0.0816478, 0.0350856, -0.00218569", \
                  "0.329313, 0.295939, 0.271687, 0.236911, 0.210502, 0.188135, 0.152356, 0.122738, 0.0758821, 0.0383268", \
                  "0.396077, 0.362629, 0.338514, 0.304333, 0.278218, 0.256424, 0.220762, 0.191538, 0.144689, 0.106987", \
                  "0.452234, 0.418521, 0.394234, 0.360353, 0.334703, 0.313204, 0.278049, 0.24915, 0.202552, 0.164888", \
                  "0.501407, 0.46706, 0.442335, 0.408667, 0.383429, 0.362414, 0.327738, 0.299248, 0.253042, 0.21554", \
                  "0.545579, 0.510896, 0.485621, 0.451807, 0.426872, 0.406224, 0.372102, 0.343973, 0.298685, 0.261041", \
                  "0.623923, 0.588503, 0.562166, 0.527387, 0.502714, 0.482738, 0.449446, 0.422096, 0.377595, 0.340784");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.0576, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 2.5074");
          values ("-0.041594, -0.0315, -0.0255059, -0.0188154, -0.0129687, -0.00788243, 0.000491147, 0.00791069, 0.0208972, 0.0319665, 0.0669072", \
                  "-0.0716618, -0.061347, -0.0547612, -0.0472828, -0.0418142, -0.0367276, -0.0283232, -0.0206763, -0.00774766, 0.00372228, 0.0389917", \
                  "-0.0961279, -0.0863345, -0.0801781, -0.07317, -0.0675909, -0.0626468, -0.0542425, -0.0465586, -0.033592, -0.0220564, 0.0136015", \
                  "-0.128524, -0.11976, -0.115773, -0.110814, -0.106236, -0.101677, -0.0937159, -0.0864288, -0.0738462, -0.0625941, -0.027246", \
                  "-0.151339, -0.142488, -0.139808, -0.139137, -0.135414, -0.131428, -0.123808, -0.116749, -0.10418, -0.0931568, -0.058281", \
                  "-0.169155, -0.16029, -0.157987, -0.161007, -0.159107, -0.155716, -0.148758, -0.14183, -0.129458, -0.11837, -0.0835828", \
                  "-0.195958, -0.187694, -0.186373, -0.193193, -0.195965, -0.194591, -0.189092, -0.182887, -0.170862, -0.160013, -0.12548", \
                  "-0.216685, -0.208222, -0.207567, -0.216587, -0.223358, -0.224709, -0.221094, -0.215846, -0.204507, -0.193937, -0.159686", \
                  "-0.246673, -0.238688, -0.239141, -0.250277, -0.261139, -0.268351, -0.270406, -0.26772, -0.258333, -0.248564, -0.215436", \
                  "-0.266939, -0.260006, -0.260917, -0.274451, -0.287118, -0.297561, -0.307172, -0.306914, -0.300221, -0.291643, -0.259892");
        }
        fall_constraint (constraint_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          values ("-0.0228294, 0.00385619, 0.0233834, 0.0518673, 0.0905565, 0.142261, 0.180229, 0.212071", \
                  "-0.0562855, -0.0289043, -0.00923561, 0.0190829, 0.057803, 0.109643, 0.147935, 0.179902", \
                  "-0.0863339, -0.0590089, -0.0393794, -0.0109318, 0.0279743, 0.0800958, 0.118711, 0.15107", \
                  "-0.129164, -0.104339, -0.0861606, -0.058807, -0.0207972, 0.030698, 0.0693012, 0.102122", \
                  "-0.159844, -0.13875, -0.121968, -0.0962156, -0.0595089, -0.00911172, 0.0293133, 0.0618376", \
                  "-0.183352, -0.166027, -0.151249, -0.127243, -0.0917332, -0.0427379, -0.00499432, 0.0275312", \
                  "-0.220494, -0.20938, -0.198272, -0.177901, -0.146175, -0.0997952, -0.0629688, -0.0311496", \
                  "-0.249226, -0.243062, -0.235784, -0.218828, -0.190368, -0.147263, -0.111728, -0.0806362", \
                  "-0.294846, -0.295671, -0.295119, -0.284872, -0.263117, -0.225786, -0.192817, -0.162874", \
                  "-0.330648, -0.336862, -0.341796, -0.337586, -0.321601, -0.289768, -0.25976, -0.231624");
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
