/* Written by slate write 0.1.0 from results of config lib, corner tt, run lib/tt 2026-12-20T21:25:20Z */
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
          values ("0.0942949, 0.0843467, 0.0806484, 0.0802676, 0.0870898, 0.107169, 0.154497, 0.25581", \
                  "0.125164, 0.115042, 0.11117, 0.109823, 0.114372, 0.130751, 0.16977, 0.255143", \
                  "0.147181, 0.13709, 0.132624, 0.130565, 0.133533, 0.14658, 0.180456, 0.255698", \
                  "0.178607, 0.168649, 0.16369, 0.160079, 0.161017, 0.170581, 0.197675, 0.260276", \
                  "0.223377, 0.213186, 0.207994, 0.202511, 0.20006, 0.205067, 0.223983, 0.271997", \
                  "0.257288, 0.247031, 0.241149, 0.234577, 0.23013, 0.231739, 0.245167, 0.284292", \
                  "0.285575, 0.275252, 0.268678, 0.261643, 0.255825, 0.25466, 0.264477, 0.296587", \
                  "0.332643, 0.321504, 0.31474, 0.306504, 0.29831, 0.293423, 0.297828, 0.320444", \
                  "0.371585, 0.359943, 0.352677, 0.343865, 0.333919, 0.326562, 0.326803, 0.343051");
        }
        fall_constraint (constraint_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          values ("0.0410566, 0.0106953, -0.0133128, -0.0464518, -0.0699631, -0.0884744, -0.118018, -0.141936, -0.17983, -0.209598", \
                  "0.0713984, 0.0405629, 0.0165548, -0.0165843, -0.0399235, -0.0588877, -0.0887554, -0.112998, -0.151647, -0.18217", \
                  "0.0925684, 0.0613265, 0.0369687, 0.00382963, -0.020067, -0.0389637, -0.0692652, -0.0939417, -0.132967, -0.164492", \
                  "0.122122, 0.0904052, 0.0656298, 0.032008, 0.00755685, -0.0118943, -0.0426765, -0.0678338, -0.107803, -0.140272", \
                  "0.161449, 0.128899, 0.10363, 0.0686089, 0.043686, 0.0237632, -0.00804715, -0.0336075, -0.0749307, -0.108129", \
                  "0.18943, 0.156233, 0.130383, 0.0948769, 0.0691039, 0.0486434, 0.0162346, -0.00992414, -0.0519322, -0.0858153", \
                  "0.211787, 0.177943, 0.151512, 0.11552, 0.0895218, 0.0685236, 0.0352039, 0.00875921, -0.0339337, -0.0685017", \
                  "0.245935, 0.211356, 0.184427, 0.147207, 0.120293, 0.0990048, 0.0649112, 0.0373801, -0.00649782, -0.0419382", \
                  "0.271958, 0.236644, 0.209216, 0.171394, 0.143878, 0.121986, 0.0871185, 0.059126, 0.0143756, -0.0216248");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (constraint_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.0884297, -0.0782578, -0.0737109, -0.069002, -0.062502, -0.0519192, -0.0353995, -0.0121686", \
                  "-0.119672, -0.109812, -0.104953, -0.100244, -0.0937442, -0.0834881, -0.0665927, -0.0433619", \
                  "-0.141954, -0.13195, -0.126947, -0.12182, -0.11532, -0.105064, -0.0887701, -0.0651846", \
                  "-0.17411, -0.163922, -0.158734, -0.152742, -0.145658, -0.135719, -0.119791, -0.0966321", \
                  "-0.219164, -0.209128, -0.202843, -0.196069, -0.187803, -0.177864, -0.16239, -0.139745", \
                  "-0.253449, -0.243104, -0.236509, -0.228932, -0.219999, -0.209389, -0.194057, -0.171569", \
                  "-0.282109, -0.271455, -0.26455, -0.25617, -0.246569, -0.235288, -0.220099, -0.197768", \
                  "-0.328954, -0.317897, -0.31059, -0.301356, -0.290671, -0.278313, -0.262757, -0.240739", \
                  "-0.367674, -0.356527, -0.348504, -0.339042, -0.327273, -0.313837, -0.297915, -0.275584");
        }
        fall_constraint (constraint_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          values ("-0.0338379, -0.00346875, 0.0205455, 0.0533164, 0.076923, 0.0961547, 0.12722, 0.15266, 0.194154, 0.228148", \
                  "-0.0650391, -0.0341889, -0.0101747, 0.0225963, 0.0462029, 0.0654346, 0.0964998, 0.12194, 0.163642, 0.197843", \
                  "-0.0868086, -0.0555474, -0.0311787, 0.00201237, 0.0258668, 0.0453462, 0.0764116, 0.101852, 0.143553, 0.177754", \
                  "-0.116516, -0.0847788, -0.06041, -0.0267313, -0.0021421, 0.0174471, 0.048842, 0.074612, 0.116515, 0.150918", \
                  "-0.156048, -0.123754, -0.0983952, -0.0638767, -0.0388109, -0.0187452, 0.0135092, 0.0395137, 0.0818519, 0.11669", \
                  "-0.184161, -0.15122, -0.125736, -0.0902568, -0.0647405, -0.0442241, -0.0114639, 0.0153589, 0.05805, 0.093241", \
                  "-0.206649, -0.17306, -0.146826, -0.111012, -0.085045, -0.0640781, -0.030812, -0.00379586, 0.0395606, 0.074792", \
                  "-0.240756, -0.206306, -0.179885, -0.142842, -0.116372, -0.0949016, -0.0605407, -0.0330548, 0.0113736, 0.0473644", \
                  "-0.266738, -0.232051, -0.204819, -0.167172, -0.139886, -0.118225, -0.0830818, -0.0548137, -0.00993845, 0.0268118");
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
