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
  cell (sg13g2_sdfbbp_1) {
    area : 63.504;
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
      next_state : "(SCE*SCD)+(!SCE*D)";
      clear : "!RESET_B";
      preset : "!SET_B";
      clear_preset_var1 : H;
      clear_preset_var2 : L;
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
      capacitance : 0.00374557;
      rise_capacitance : 0.00374557;
      fall_capacitance : 0.00372784;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_constraint) {
          index_1 ("0.005, 0.0186, 0.0576, 0.06735, 0.0771, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0935384, 0.0942692, 0.103324, 0.11225, 0.1285, 0.161, 0.29, 0.549, 1.068, 2.105, 4.179");
        }
        fall_constraint (mpw_constraint) {
          index_1 ("0.005, 0.0186, 0.0576, 0.0771, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.126619, 0.126026, 0.125175, 0.1285, 0.161, 0.29, 0.549, 1.068, 2.105, 4.179");
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      nextstate_type : data;
      capacitance : 0.00213428;
      rise_capacitance : 0.00213428;
      fall_capacitance : 0.00212414;
      max_transition : 2.5074;
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00213258;
      rise_capacitance : 0.00213258;
      fall_capacitance : 0.00212111;
      max_transition : 2.5074;
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_constraint) {
          index_1 ("0.005, 0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.147005, 0.147465, 0.152763, 0.166127, 0.29, 0.549, 1.068, 2.105, 4.179");
        }
      }
    }
    pin (SCD) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      nextstate_type : scan_in;
      capacitance : 0.00201541;
      rise_capacitance : 0.00201541;
      fall_capacitance : 0.00196109;
      max_transition : 2.5074;
    }
    pin (SCE) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      nextstate_type : scan_enable;
      capacitance : 0.00418174;
      rise_capacitance : 0.00418174;
      fall_capacitance : 0.00415113;
      max_transition : 2.5074;
    }
    pin (SET_B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00622386;
      rise_capacitance : 0.00622386;
      fall_capacitance : 0.00606286;
      max_transition : 2.5074;
      timing () {
        related_pin : "SET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_constraint) {
          index_1 ("0.005, 0.0186, 0.0576, 0.0771, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.087679, 0.0938662, 0.119071, 0.133749, 0.161, 0.29, 0.549, 1.068, 2.105, 4.179");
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
  cell (sg13g2_slgcp_1) {
    area : 30.8448;
    clock_gating_integrated_cell : "latch_posedge_precontrol";
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    statetable ("CLK GATE SCE", "int_GATE") {
      table : "L L L : - : L, \
               L L H : - : H, \
               L H - : - : H, \
               H - - : - : N";
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
      clock_gate_clock_pin : true;
      capacitance : 0.00617396;
      rise_capacitance : 0.00617396;
      fall_capacitance : 0.00607706;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_constraint) {
          index_1 ("0.005, 0.0186, 0.0381, 0.04785, 0.052725, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0619222, 0.0672549, 0.0781484, 0.0842666, 0.087875, 0.096, 0.161, 0.29, 0.549, 1.068, 2.105, 4.179");
        }
        fall_constraint (mpw_constraint) {
          index_1 ("0.005, 0.0186, 0.0576, 0.06735, 0.0771, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.10306, 0.102577, 0.110771, 0.115058, 0.1285, 0.161, 0.29, 0.549, 1.068, 2.105, 4.179");
        }
      }
    }
    pin (GATE) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock_gate_enable_pin : true;
      capacitance : 0.00279931;
      rise_capacitance : 0.00279931;
      fall_capacitance : 0.00278489;
      max_transition : 2.5074;
    }
    pin (SCE) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock_gate_test_pin : true;
      capacitance : 0.00269038;
      rise_capacitance : 0.00269038;
      fall_capacitance : 0.00266952;
      max_transition : 2.5074;
    }
    pin (int_GATE) {
      direction : internal;
      internal_node : "int_GATE";
    }
    pin (GCLK) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock_gate_out_pin : true;
      state_function : "CLK * int_GATE";
    }
  }
}
