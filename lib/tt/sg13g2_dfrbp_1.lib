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
  cell (sg13g2_dfrbp_1) {
    area : 52.6176;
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
      capacitance : 0.00374637;
      rise_capacitance : 0.00374637;
      fall_capacitance : 0.00372734;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_constraint) {
          index_1 ("0.005, 0.0186, 0.0576, 0.06735, 0.0771, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.107943, 0.108449, 0.115409, 0.11872, 0.1285, 0.161, 0.29, 0.549, 1.068, 2.105, 4.179");
        }
        fall_constraint (mpw_constraint) {
          index_1 ("0.005, 0.0186, 0.0576, 0.0771, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.12784, 0.127441, 0.126518, 0.129477, 0.161, 0.29, 0.549, 1.068, 2.105, 4.179");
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
          index_2 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          values ("0.120638, 0.103546, 0.0924508, 0.0787191, 0.0614675, 0.0490945, 0.0382587, 0.0206498, 0.00559347, -0.0179758, -0.036545", \
                  "0.150294, 0.133541, 0.122594, 0.108628, 0.0911906, 0.0781722, 0.0676268, 0.0494037, 0.0346644, 0.0108737, -0.00804394", \
                  "0.179664, 0.162856, 0.15184, 0.13748, 0.119314, 0.105821, 0.0949536, 0.0764013, 0.0614492, 0.0373582, 0.018192", \
                  "0.231879, 0.21522, 0.203504, 0.187556, 0.16734, 0.152534, 0.14093, 0.121059, 0.105375, 0.0806398, 0.061318", \
                  "0.274323, 0.257524, 0.244986, 0.227707, 0.205558, 0.190083, 0.177108, 0.156247, 0.139848, 0.114415, 0.094711", \
                  "0.310618, 0.293369, 0.280378, 0.26238, 0.238342, 0.221357, 0.207851, 0.186014, 0.168836, 0.142567, 0.122278", \
                  "0.370427, 0.352723, 0.339006, 0.319142, 0.292979, 0.274276, 0.259375, 0.235775, 0.217329, 0.189613, 0.168343", \
                  "0.419809, 0.401633, 0.387518, 0.366399, 0.33847, 0.318405, 0.302554, 0.277323, 0.257965, 0.228459, 0.206858", \
                  "0.499777, 0.480641, 0.465652, 0.443055, 0.412552, 0.390501, 0.373034, 0.345677, 0.324305, 0.293038, 0.270162", \
                  "0.563845, 0.544389, 0.529054, 0.504906, 0.472599, 0.449146, 0.430506, 0.401324, 0.378867, 0.345913, 0.321667");
        }
        fall_constraint (constraint_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.5741, 1.8852, 2.5074");
          index_2 ("0.0186, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          values ("0.119222, 0.0842273, 0.0591694, 0.0238379, -0.00256455, -0.023967, -0.0586899, -0.0865347, -0.131562, -0.167509", \
                  "0.152487, 0.117664, 0.0927279, 0.0574864, 0.0309266, 0.00950023, -0.0255346, -0.05357, -0.0987946, -0.134795", \
                  "0.184827, 0.150084, 0.125261, 0.0899748, 0.0631416, 0.0413621, 0.00585629, -0.0224646, -0.0680671, -0.104355", \
                  "0.241751, 0.207687, 0.18304, 0.147702, 0.120615, 0.098568, 0.0624505, 0.0336291, -0.012672, -0.0495804", \
                  "0.289101, 0.255247, 0.230774, 0.195644, 0.168838, 0.146623, 0.110767, 0.0813053, 0.0347026, -0.00263078", \
                  "0.3293, 0.295624, 0.27129, 0.236401, 0.209982, 0.187644, 0.151917, 0.122356, 0.0754348, 0.0378215", \
                  "0.396068, 0.362243, 0.338053, 0.303764, 0.277631, 0.25583, 0.220199, 0.191002, 0.144102, 0.106328", \
                  "0.452179, 0.418064, 0.393725, 0.359738, 0.334073, 0.312553, 0.277398, 0.248518, 0.201891, 0.164125", \
                  "0.501326, 0.46649, 0.441744, 0.408015, 0.38276, 0.361713, 0.32704, 0.298538, 0.252289, 0.214692", \
                  "0.545473, 0.51023, 0.484948, 0.451111, 0.426173, 0.405491, 0.371356, 0.343207, 0.29787, 0.260161", \
                  "0.623766, 0.587602, 0.561212, 0.526598, 0.501928, 0.481914, 0.448582, 0.42126, 0.376679, 0.339817");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.5741, 1.8852, 2.5074");
          index_2 ("0.0186, 0.0576, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 1.263, 2.5074");
          values ("-0.0418944, -0.0322552, -0.026574, -0.020036, -0.0142973, -0.00940928, -0.000805281, 0.00672129, 0.0308465, 0.0656965", \
                  "-0.0719857, -0.0621822, -0.0558903, -0.0486019, -0.0431715, -0.0381068, -0.029625, -0.0219012, 0.00259188, 0.0377711", \
                  "-0.0965262, -0.0873752, -0.0815726, -0.0746479, -0.0690504, -0.0641087, -0.0555975, -0.0478545, -0.0232036, 0.0123303", \
                  "-0.128999, -0.121356, -0.117642, -0.112767, -0.107966, -0.10336, -0.0952377, -0.0878387, -0.0638093, -0.0285558", \
                  "-0.1517, -0.144614, -0.142962, -0.141396, -0.137441, -0.133401, -0.125501, -0.118299, -0.0944727, -0.0596702", \
                  "-0.169401, -0.162584, -0.161754, -0.163929, -0.161427, -0.157922, -0.15059, -0.143492, -0.11978, -0.0850085", \
                  "-0.196964, -0.189903, -0.189891, -0.197291, -0.199026, -0.19724, -0.191201, -0.184778, -0.161546, -0.127054", \
                  "-0.217251, -0.210693, -0.211653, -0.221778, -0.227238, -0.227923, -0.223568, -0.217957, -0.195603, -0.16138", \
                  "-0.23356, -0.227458, -0.229078, -0.240611, -0.249459, -0.252791, -0.250828, -0.24608, -0.224898, -0.191142", \
                  "-0.246997, -0.241397, -0.243298, -0.256099, -0.266734, -0.272819, -0.273921, -0.270278, -0.2505, -0.217329", \
                  "-0.267931, -0.263305, -0.26613, -0.280682, -0.293882, -0.303876, -0.311074, -0.310001, -0.293729, -0.262006");
        }
        fall_constraint (constraint_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          values ("-0.0206691, 0.00539817, 0.02471, 0.0530819, 0.0911636, 0.142598, 0.180745, 0.2124", \
                  "-0.0543117, -0.0272372, -0.00787826, 0.0201425, 0.0584111, 0.109993, 0.1483, 0.180245", \
                  "-0.0835101, -0.0569785, -0.0378298, -0.00976555, 0.0286411, 0.0804618, 0.119065, 0.151434", \
                  "-0.124633, -0.10165, -0.0840184, -0.0572848, -0.019999, 0.0311123, 0.0696506, 0.102449", \
                  "-0.153495, -0.134872, -0.119289, -0.0943474, -0.0585603, -0.00864933, 0.0296657, 0.0621305", \
                  "-0.175316, -0.161279, -0.148033, -0.125106, -0.0910738, -0.0424625, -0.00472122, 0.0278088", \
                  "-0.209887, -0.202794, -0.194123, -0.174858, -0.145012, -0.0994259, -0.062848, -0.0311101", \
                  "-0.236542, -0.234793, -0.230658, -0.21592, -0.189388, -0.147032, -0.111911, -0.0806741", \
                  "-0.279233, -0.284622, -0.288324, -0.28105, -0.261677, -0.225824, -0.193195, -0.163517", \
                  "-0.31238, -0.323307, -0.33345, -0.333118, -0.320085, -0.290085, -0.260759, -0.232728");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00448152;
      rise_capacitance : 0.00448152;
      fall_capacitance : 0.00430158;
      max_transition : 2.5074;
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_constraint) {
          index_1 ("0.005, 0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0896322, 0.0983828, 0.161, 0.29, 0.549, 1.068, 2.105, 4.179");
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
