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
          values ("0.0834668, 0.0488516, 0.0257734, -0.00535819, -0.0269344, -0.0428856, -0.0663868, -0.083013, -0.106033, -0.121553", \
                  "0.113313, 0.0789491, 0.0562863, 0.0256363, 0.00392625, -0.0121588, -0.0357983, -0.0525629, -0.0758522, -0.0916416", \
                  "0.134136, 0.100204, 0.0775413, 0.0468913, 0.0254938, 0.00909622, -0.0145434, -0.031308, -0.0553811, -0.0713293", \
                  "0.165493, 0.131306, 0.108643, 0.0779931, 0.056461, 0.0399289, 0.0160453, -0.00158837, -0.0262064, -0.0426995", \
                  "0.209183, 0.1753, 0.152377, 0.121727, 0.100035, 0.0833429, 0.0583174, 0.0401669, 0.0145778, -0.00288639", \
                  "0.242372, 0.20849, 0.185567, 0.154557, 0.132888, 0.115906, 0.0904788, 0.0716147, 0.0452369, 0.0269841", \
                  "0.270562, 0.236679, 0.213756, 0.182387, 0.160115, 0.142843, 0.117015, 0.0980625, 0.0705835, 0.0518545", \
                  "0.317542, 0.283425, 0.259767, 0.227946, 0.205312, 0.187679, 0.161108, 0.141099, 0.112763, 0.0931763", \
                  "0.356398, 0.322047, 0.298278, 0.266004, 0.242698, 0.225016, 0.197388, 0.17726, 0.147754, 0.127623");
        }
        fall_constraint (constraint_template) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0920391, 0.0819688, 0.0806484, 0.0809717, 0.0885254, 0.11345, 0.172588, 0.299181", \
                  "0.107949, 0.0983424, 0.0962357, 0.0963274, 0.102886, 0.124961, 0.178702, 0.295076", \
                  "0.121984, 0.112528, 0.109948, 0.109808, 0.115372, 0.135847, 0.186067, 0.295972", \
                  "0.142413, 0.133397, 0.130631, 0.12984, 0.134204, 0.151916, 0.196957, 0.297424", \
                  "0.172214, 0.162236, 0.159132, 0.157426, 0.159793, 0.173784, 0.212552, 0.300779", \
                  "0.210937, 0.200866, 0.197045, 0.193483, 0.194048, 0.203893, 0.235128, 0.309937", \
                  "0.238834, 0.228638, 0.224067, 0.219895, 0.218656, 0.225865, 0.252465, 0.318856", \
                  "0.261107, 0.250473, 0.245464, 0.240683, 0.238263, 0.243462, 0.266676, 0.327775", \
                  "0.295546, 0.284464, 0.279008, 0.272918, 0.268482, 0.270816, 0.28931, 0.34196", \
                  "0.32186, 0.310331, 0.304426, 0.297653, 0.29245, 0.292545, 0.307569, 0.355521");
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : hold_rising;
        rise_constraint (constraint_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          values ("-0.0721875, -0.0393125, -0.0171397, 0.0131184, 0.0495929, 0.072788, 0.0897331, 0.114338, 0.132068", \
                  "-0.104063, -0.0709346, -0.0487617, -0.0185037, 0.0179708, 0.041306, 0.0583913, 0.0833092, 0.100727", \
                  "-0.125808, -0.0926801, -0.0705072, -0.0406555, -0.00372296, 0.0198549, 0.0371828, 0.0621005, 0.0795182", \
                  "-0.15787, -0.124743, -0.10257, -0.0722342, -0.0353017, -0.0109866, 0.00645348, 0.0317993, 0.0496451", \
                  "-0.202794, -0.169362, -0.147189, -0.116853, -0.0789651, -0.0539826, -0.0358752, -0.00954878, 0.00865263", \
                  "-0.236988, -0.203368, -0.180865, -0.150349, -0.111567, -0.0863927, -0.0674683, -0.04054, -0.0220493", \
                  "-0.265557, -0.231749, -0.208915, -0.17822, -0.139169, -0.113178, -0.0940614, -0.0665313, -0.0471262", \
                  "-0.312769, -0.27896, -0.255701, -0.224012, -0.184, -0.157387, -0.137649, -0.109065, -0.0892301", \
                  "-0.351856, -0.318047, -0.294361, -0.262305, -0.22133, -0.194096, -0.173737, -0.14441, -0.123834");
        }
        fall_constraint (constraint_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.0857227, -0.0764473, -0.0734219, -0.0700581, -0.0665137, -0.0640442, -0.0647002, -0.0756891", \
                  "-0.116492, -0.107217, -0.104191, -0.100828, -0.0972832, -0.094554, -0.09521, -0.105875", \
                  "-0.137484, -0.128521, -0.125183, -0.121438, -0.117894, -0.11553, -0.116186, -0.12685", \
                  "-0.167446, -0.157823, -0.153825, -0.149827, -0.145784, -0.14342, -0.144522, -0.154882", \
                  "-0.206848, -0.196604, -0.191984, -0.186999, -0.182633, -0.179962, -0.18077, -0.19113", \
                  "-0.234724, -0.224539, -0.219352, -0.213734, -0.208552, -0.205308, -0.205937, -0.216512", \
                  "-0.256976, -0.246536, -0.241096, -0.234843, -0.228846, -0.225029, -0.225479, -0.236269", \
                  "-0.291389, -0.280501, -0.274612, -0.267537, -0.260542, -0.255559, -0.255689, -0.265919", \
                  "-0.317677, -0.30634, -0.300003, -0.292731, -0.284738, -0.278589, -0.277773, -0.28807");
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
      fall_capacitance : 0.00320512;
      max_transition : 2.5074;
      timing () {
        related_pin : "GATE_N";
        timing_type : min_pulse_width;
        fall_constraint (mpw_constraint) {
          index_1 ("0.005, 0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0961019, 0.0947207, 0.0942617, 0.100883, 0.161, 0.29, 0.549, 1.068, 2.105, 4.179");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00346356;
      rise_capacitance : 0.00346356;
      fall_capacitance : 0.00337752;
      max_transition : 2.5074;
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_constraint) {
          index_1 ("0.005, 0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.072054, 0.0766543, 0.101371, 0.161, 0.29, 0.549, 1.068, 2.105, 4.179");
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
