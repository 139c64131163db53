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
          values ("0.116945, 0.100604, 0.090164, 0.0770812, 0.0605391, 0.037908, 0.0207453, 0.0060611, -0.0168379, -0.0356369", \
                  "0.146858, 0.130758, 0.120557, 0.107052, 0.0901661, 0.0672029, 0.0496525, 0.0350942, 0.0115889, -0.00688703", \
                  "0.176392, 0.160018, 0.149543, 0.135856, 0.118284, 0.0945675, 0.0766048, 0.0619267, 0.0381564, 0.0194155", \
                  "0.228401, 0.212239, 0.201077, 0.185656, 0.166052, 0.140214, 0.121234, 0.105765, 0.0814143, 0.062093", \
                  "0.270488, 0.254231, 0.242157, 0.225619, 0.204264, 0.176338, 0.156201, 0.140257, 0.115409, 0.0955601", \
                  "0.306675, 0.289959, 0.277465, 0.25981, 0.236704, 0.207049, 0.186001, 0.169164, 0.143353, 0.123442", \
                  "0.365729, 0.348732, 0.335863, 0.316488, 0.291126, 0.25855, 0.235619, 0.217689, 0.190309, 0.169401", \
                  "0.414633, 0.397147, 0.383524, 0.363432, 0.336262, 0.301417, 0.277001, 0.258162, 0.229432, 0.20789", \
                  "0.493506, 0.475138, 0.461192, 0.439421, 0.409952, 0.371773, 0.345191, 0.324623, 0.294076, 0.271131", \
                  "0.556479, 0.537943, 0.523322, 0.50078, 0.469597, 0.428965, 0.400712, 0.379058, 0.346936, 0.323011");
        }
        fall_constraint (constraint_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.5741, 1.8852, 2.5074");
          index_2 ("0.0186, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          values ("0.11927, 0.0847201, 0.0594126, 0.0243012, -0.00223875, -0.0237787, -0.0584816, -0.0864801, -0.131319, -0.167259", \
                  "0.152573, 0.117853, 0.0929953, 0.0578238, 0.0312839, 0.00974394, -0.0251445, -0.0533285, -0.0983299, -0.134433", \
                  "0.184849, 0.150609, 0.125593, 0.0903352, 0.0634945, 0.0416539, 0.00626439, -0.0222048, -0.0676239, -0.103965", \
                  "0.241635, 0.207845, 0.183279, 0.148021, 0.121452, 0.0989235, 0.0629214, 0.0339826, -0.0121656, -0.0490266", \
                  "0.289136, 0.255634, 0.231308, 0.19629, 0.169269, 0.147291, 0.111034, 0.0819284, 0.0351171, -0.0019911", \
                  "0.328985, 0.295875, 0.271789, 0.237011, 0.210318, 0.188394, 0.152088, 0.122893, 0.0759962, 0.0386444", \
                  "0.396068, 0.362676, 0.338929, 0.304454, 0.278556, 0.256682, 0.220854, 0.19173, 0.14483, 0.107073", \
                  "0.452021, 0.418687, 0.39432, 0.36041, 0.334747, 0.313433, 0.277973, 0.249327, 0.20259, 0.165078", \
                  "0.501209, 0.467095, 0.442424, 0.409003, 0.38361, 0.362593, 0.328182, 0.299455, 0.253197, 0.215745", \
                  "0.545397, 0.510954, 0.485978, 0.452086, 0.426964, 0.406541, 0.372218, 0.344159, 0.29838, 0.261137", \
                  "0.623773, 0.5886, 0.562056, 0.527222, 0.50256, 0.482606, 0.449392, 0.422172, 0.377394, 0.340856");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.5741, 1.8852, 2.5074");
          index_2 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 2.5074");
          values ("-0.041594, -0.031144, -0.025694, -0.0187994, -0.00818199, 0.000478014, 0.00775034, 0.0208961, 0.031959, 0.0672209", \
                  "-0.0716243, -0.061091, -0.0547525, -0.0474079, -0.0367905, -0.0281305, -0.0208582, -0.00757312, 0.00383051, 0.0390187", \
                  "-0.096225, -0.0861184, -0.0799384, -0.0730538, -0.0625884, -0.0540695, -0.0466561, -0.033404, -0.0220334, 0.0136434", \
                  "-0.128459, -0.119655, -0.115738, -0.11097, -0.101699, -0.0935059, -0.0862467, -0.0736296, -0.0624007, -0.027186", \
                  "-0.151214, -0.142428, -0.140043, -0.139097, -0.131342, -0.123522, -0.116675, -0.103853, -0.0930823, -0.0581718", \
                  "-0.168969, -0.160294, -0.158196, -0.161071, -0.155732, -0.148704, -0.141824, -0.129305, -0.118223, -0.0834126", \
                  "-0.19641, -0.187414, -0.186393, -0.193439, -0.194196, -0.189092, -0.182534, -0.170666, -0.159886, -0.125373", \
                  "-0.216817, -0.208281, -0.207694, -0.216494, -0.224306, -0.220958, -0.215939, -0.204222, -0.19387, -0.159477", \
                  "-0.233314, -0.224981, -0.224574, -0.234839, -0.248833, -0.247965, -0.2434, -0.233276, -0.222711, -0.189289", \
                  "-0.246672, -0.238349, -0.239082, -0.250094, -0.268295, -0.270807, -0.267655, -0.258286, -0.248467, -0.21546", \
                  "-0.266866, -0.259702, -0.261169, -0.27427, -0.297586, -0.307047, -0.307071, -0.300056, -0.291664, -0.260042");
        }
        fall_constraint (constraint_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          values ("-0.0228294, 0.00380815, 0.0233519, 0.0519135, 0.0905168, 0.142103, 0.180246, 0.212047", \
                  "-0.0562855, -0.0288268, -0.00928309, 0.0191343, 0.0577375, 0.109804, 0.148047, 0.180228", \
                  "-0.0862693, -0.0588876, -0.0393438, -0.0109264, 0.0281568, 0.0800581, 0.118653, 0.151187", \
                  "-0.128965, -0.104458, -0.086122, -0.0588711, -0.0209235, 0.0307594, 0.0693546, 0.101888", \
                  "-0.159836, -0.138373, -0.121854, -0.0962145, -0.0591979, -0.00912709, 0.0295132, 0.0617684", \
                  "-0.183657, -0.166198, -0.15117, -0.127142, -0.0920164, -0.0428649, -0.00485582, 0.0272812", \
                  "-0.220493, -0.209379, -0.198163, -0.177729, -0.146043, -0.0997746, -0.0628597, -0.0311112", \
                  "-0.248999, -0.243236, -0.235833, -0.218992, -0.190747, -0.147361, -0.111608, -0.0806796", \
                  "-0.294455, -0.295923, -0.294944, -0.284854, -0.263083, -0.225421, -0.19281, -0.163087", \
                  "-0.33081, -0.336586, -0.341886, -0.337753, -0.321856, -0.289918, -0.259822, -0.231394");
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
