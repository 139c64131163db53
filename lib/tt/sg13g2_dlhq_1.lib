/* Written by slate write 0.1.0 from results of config lib, corner tt, run lib/tt 2026-12-21T17:05:31Z */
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
          values ("0.0942937, 0.0840815, 0.0807648, 0.0803953, 0.086864, 0.107416, 0.154676, 0.255613", \
                  "0.125032, 0.115123, 0.111209, 0.109785, 0.11431, 0.13051, 0.169763, 0.255564", \
                  "0.146771, 0.13723, 0.132725, 0.130444, 0.13332, 0.146578, 0.180468, 0.255936", \
                  "0.178636, 0.168645, 0.163792, 0.160152, 0.160838, 0.170331, 0.197647, 0.260198", \
                  "0.223271, 0.213393, 0.207693, 0.202291, 0.200003, 0.204767, 0.223813, 0.271819", \
                  "0.257417, 0.247086, 0.240935, 0.234593, 0.230383, 0.231624, 0.245269, 0.284238", \
                  "0.285664, 0.275416, 0.268778, 0.261495, 0.255509, 0.254611, 0.264338, 0.296484", \
                  "0.332456, 0.321852, 0.314641, 0.30652, 0.298418, 0.293442, 0.297651, 0.320459", \
                  "0.371203, 0.359801, 0.352555, 0.343595, 0.333829, 0.326504, 0.326681, 0.342913");
        }
        fall_constraint (constraint_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          values ("0.0410864, 0.0106915, -0.013693, -0.0462309, -0.0697384, -0.0882459, -0.11827, -0.141858, -0.179672, -0.209695", \
                  "0.0715364, 0.0405425, 0.0166381, -0.0165809, -0.0396967, -0.0587724, -0.0886646, -0.113082, -0.151685, -0.182497", \
                  "0.0925619, 0.0615033, 0.0370813, 0.00386237, -0.0199564, -0.0389501, -0.0692885, -0.0938218, -0.133154, -0.164695", \
                  "0.122252, 0.0903973, 0.0656472, 0.0317383, 0.0075078, -0.0118976, -0.0427361, -0.0677696, -0.107921, -0.14028", \
                  "0.161414, 0.128871, 0.103524, 0.0686688, 0.0437384, 0.0236332, -0.00814276, -0.033838, -0.0750012, -0.108373", \
                  "0.189671, 0.156227, 0.13043, 0.0948505, 0.069369, 0.0488474, 0.0164269, -0.00982494, -0.0520767, -0.0856515", \
                  "0.212027, 0.177871, 0.151623, 0.11544, 0.0896516, 0.0685495, 0.0356028, 0.00874114, -0.0338138, -0.0686077", \
                  "0.246205, 0.211244, 0.18433, 0.14721, 0.12064, 0.0990074, 0.065051, 0.0374052, -0.00666854, -0.0416159", \
                  "0.272125, 0.236776, 0.209197, 0.171316, 0.144233, 0.121925, 0.0873731, 0.0593499, 0.0145379, -0.0216238");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (constraint_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.0884297, -0.0781797, -0.0739297, -0.0690906, -0.0624543, -0.0518655, -0.0352541, -0.0121396", \
                  "-0.11993, -0.109742, -0.10493, -0.100091, -0.0934543, -0.0833655, -0.0667541, -0.0431396", \
                  "-0.141632, -0.132007, -0.127132, -0.121793, -0.115157, -0.105068, -0.0884563, -0.0653418", \
                  "-0.174136, -0.164011, -0.158636, -0.152297, -0.145661, -0.135572, -0.11996, -0.0963459", \
                  "-0.219102, -0.209039, -0.203102, -0.195763, -0.188127, -0.177538, -0.162427, -0.139812", \
                  "-0.253438, -0.243188, -0.236688, -0.228849, -0.2199, -0.209373, -0.194262, -0.171648", \
                  "-0.281774, -0.271336, -0.264274, -0.255935, -0.246298, -0.235209, -0.220098, -0.197484", \
                  "-0.32882, -0.318008, -0.310633, -0.301481, -0.290532, -0.278193, -0.262894, -0.24053", \
                  "-0.367866, -0.356491, -0.348366, -0.339027, -0.327391, -0.313802, -0.297691, -0.275576");
        }
        fall_constraint (constraint_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          values ("-0.0338379, -0.00333789, 0.0207547, 0.053284, 0.0767852, 0.0962865, 0.127471, 0.152655, 0.193972, 0.228289", \
                  "-0.0648379, -0.0343379, -0.0102453, 0.022784, 0.0462852, 0.0657865, 0.0966582, 0.122155, 0.163472, 0.197789", \
                  "-0.0867353, -0.0552353, -0.0311427, 0.00188657, 0.0256378, 0.0453891, 0.076261, 0.101758, 0.143637, 0.177891", \
                  "-0.116527, -0.0845273, -0.0604347, -0.0264054, -0.00240415, 0.0175971, 0.048969, 0.074966, 0.116533, 0.151099", \
                  "-0.156075, -0.123575, -0.0984821, -0.0639528, -0.0388266, -0.0189503, 0.0134842, 0.0399187, 0.0820479, 0.116552", \
                  "-0.184294, -0.151294, -0.125701, -0.0904219, -0.0646394, -0.0441069, -0.0114849, 0.0151996, 0.0580787, 0.0931453", \
                  "-0.206513, -0.173013, -0.14692, -0.110891, -0.0850772, -0.0638884, -0.0307664, -0.00351946, 0.0396721, 0.0751137", \
                  "-0.240614, -0.206364, -0.179771, -0.142992, -0.116366, -0.0949892, -0.0606173, -0.0331204, 0.0113211, 0.0473252", \
                  "-0.266715, -0.231715, -0.204622, -0.167093, -0.139967, -0.11809, -0.0832182, -0.0547214, -0.00977985, 0.0269117");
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
