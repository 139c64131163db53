/* Written by slate write 0.1.0 from results of config lib, corner tt, run lib/tt 2026-12-21T16:50:01Z; lib/tt 2026-12-21T17:00:54Z; lib/tt 2026-12-21T17:05:31Z; lib/tt 2026-12-21T17:08:29Z; lib/tt 2026-12-21T17:22:16Z */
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
          values ("0.120598, 0.103535, 0.0927389, 0.0786153, 0.0616444, 0.0490733, 0.0382369, 0.0206392, 0.00558581, -0.0179881, -0.036562", \
                  "0.150297, 0.133717, 0.122437, 0.108794, 0.091209, 0.0783242, 0.067555, 0.0495337, 0.0346728, 0.0109306, -0.00781156", \
                  "0.179876, 0.163017, 0.15183, 0.137502, 0.119344, 0.10598, 0.0949545, 0.0765161, 0.061488, 0.0373722, 0.0184717", \
                  "0.231925, 0.215404, 0.203595, 0.187505, 0.167298, 0.152713, 0.140659, 0.121204, 0.105362, 0.0806349, 0.061123", \
                  "0.274288, 0.257502, 0.244952, 0.227728, 0.205701, 0.189709, 0.176838, 0.15622, 0.139854, 0.114497, 0.0947707", \
                  "0.310697, 0.29348, 0.280519, 0.262161, 0.238315, 0.221492, 0.207762, 0.186079, 0.168792, 0.142496, 0.122325", \
                  "0.370401, 0.353006, 0.339398, 0.319216, 0.29306, 0.27425, 0.259355, 0.235769, 0.217349, 0.189632, 0.168443", \
                  "0.419866, 0.401669, 0.387519, 0.36652, 0.338483, 0.318437, 0.302425, 0.277265, 0.257835, 0.228593, 0.206818", \
                  "0.499792, 0.480627, 0.466042, 0.443144, 0.412631, 0.390481, 0.373015, 0.345554, 0.324352, 0.292773, 0.269864", \
                  "0.563817, 0.544365, 0.528907, 0.505051, 0.472651, 0.449025, 0.430421, 0.401186, 0.378813, 0.345806, 0.321715");
        }
        fall_constraint (constraint_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.5741, 1.8852, 2.5074");
          index_2 ("0.0186, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          values ("0.11902, 0.0840196, 0.0588603, 0.0238132, -0.002689, -0.0241912, -0.058853, -0.0868172, -0.131707, -0.167704", \
                  "0.152371, 0.117371, 0.0926919, 0.0573128, 0.0308106, 0.00930842, -0.0255392, -0.0536892, -0.0987416, -0.134902", \
                  "0.184645, 0.150125, 0.125052, 0.0896727, 0.0629452, 0.0412177, 0.00586093, -0.0225695, -0.0680331, -0.104458", \
                  "0.241422, 0.207352, 0.182729, 0.14735, 0.120848, 0.0983857, 0.0625113, 0.0335633, -0.0126341, -0.04955", \
                  "0.288927, 0.255097, 0.230954, 0.195587, 0.169052, 0.1467, 0.110449, 0.0813948, 0.0345799, -0.00275653", \
                  "0.329229, 0.295639, 0.271015, 0.236086, 0.209549, 0.187602, 0.151462, 0.122266, 0.0753618, 0.0379093", \
                  "0.395911, 0.362103, 0.337929, 0.303553, 0.277789, 0.255888, 0.220151, 0.190995, 0.143982, 0.106209", \
                  "0.451782, 0.418023, 0.393399, 0.359576, 0.333905, 0.312538, 0.277247, 0.248474, 0.201678, 0.164117", \
                  "0.500983, 0.466388, 0.441517, 0.408164, 0.382669, 0.361656, 0.326811, 0.298398, 0.252112, 0.214639", \
                  "0.545183, 0.510161, 0.485043, 0.451199, 0.42605, 0.405558, 0.371159, 0.343107, 0.297331, 0.259945", \
                  "0.623584, 0.587593, 0.561022, 0.526196, 0.501527, 0.481552, 0.448307, 0.421048, 0.376195, 0.339458");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.0576, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 1.263, 2.5074");
          values ("-0.0418871, -0.0318871, -0.0268871, -0.0198303, -0.0142923, -0.00948553, -0.000808159, 0.00652858, 0.0308497, 0.0658743", \
                  "-0.0720114, -0.0619317, -0.0560256, -0.0484888, -0.0430022, -0.0381441, -0.0294441, -0.0216499, 0.00260368, 0.0376282", \
                  "-0.0966262, -0.0871021, -0.081282, -0.0744449, -0.0689582, -0.0641001, -0.0555043, -0.0478144, -0.0230808, 0.0124237", \
                  "-0.12907, -0.121103, -0.1178, -0.112775, -0.107727, -0.103078, -0.0950265, -0.0876075, -0.0636731, -0.0285327", \
                  "-0.151833, -0.144414, -0.142941, -0.141088, -0.137401, -0.132983, -0.125439, -0.11819, -0.0944334, -0.059589", \
                  "-0.169596, -0.162138, -0.161635, -0.163927, -0.161462, -0.157872, -0.150567, -0.143168, -0.119589, -0.0848982", \
                  "-0.196966, -0.189851, -0.190044, -0.197669, -0.19901, -0.197226, -0.191155, -0.184635, -0.16117, -0.127092", \
                  "-0.217457, -0.210653, -0.211533, -0.221325, -0.227457, -0.227616, -0.223339, -0.218039, -0.195647, -0.161199", \
                  "-0.246995, -0.241315, -0.243431, -0.256007, -0.267016, -0.27315, -0.273906, -0.270248, -0.250043, -0.217296", \
                  "-0.267824, -0.263054, -0.265843, -0.280599, -0.293775, -0.303987, -0.310951, -0.309855, -0.293814, -0.262152");
        }
        fall_constraint (constraint_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          values ("-0.0206674, 0.00567939, 0.0246384, 0.0530771, 0.0911217, 0.142453, 0.180738, 0.212636", \
                  "-0.0541633, -0.0271066, -0.00766757, 0.0202309, 0.0582755, 0.110087, 0.148371, 0.180269", \
                  "-0.0835532, -0.0567718, -0.0377017, -0.00980315, 0.0287214, 0.0804553, 0.119192, 0.151541", \
                  "-0.124516, -0.101582, -0.0838692, -0.057253, -0.0200284, 0.0312575, 0.069854, 0.102343", \
                  "-0.153498, -0.134883, -0.118849, -0.0942543, -0.058124, -0.00867848, 0.0298029, 0.0621464", \
                  "-0.17569, -0.161394, -0.147998, -0.125045, -0.0909689, -0.0423985, -0.00456082, 0.0275401", \
                  "-0.209893, -0.202834, -0.194015, -0.175137, -0.144904, -0.0994512, -0.0627813, -0.0311057", \
                  "-0.236418, -0.235009, -0.230768, -0.215965, -0.189456, -0.14712, -0.111606, -0.0808529", \
                  "-0.279228, -0.284742, -0.288372, -0.28097, -0.261685, -0.225849, -0.193355, -0.163766", \
                  "-0.312554, -0.323346, -0.333558, -0.333231, -0.320274, -0.290286, -0.260806, -0.232406");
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
          values ("0.0785756, 0.0445904, 0.0217805, -0.00928747, -0.0303924, -0.0464974, -0.0695261, -0.0859215, -0.108765, -0.124137", \
                  "0.108327, 0.0748221, 0.0520123, 0.0213943, 0.00028935, -0.0158156, -0.0389746, -0.0555003, -0.0786441, -0.0943156", \
                  "0.129359, 0.0957448, 0.073415, 0.042719, 0.021614, 0.00550903, -0.017983, -0.0348417, -0.0583864, -0.074335", \
                  "0.159901, 0.126287, 0.103832, 0.0736165, 0.0521405, 0.0359095, 0.0119542, -0.00536775, -0.0295591, -0.0460437", \
                  "0.20304, 0.169425, 0.146971, 0.116396, 0.0952431, 0.0783752, 0.0537146, 0.0356874, 0.0104089, -0.00689918", \
                  "0.2364, 0.202442, 0.179736, 0.148848, 0.127428, 0.110593, 0.0849893, 0.0664299, 0.0402668, 0.0225356", \
                  "0.26386, 0.230246, 0.207289, 0.176087, 0.153988, 0.136953, 0.111534, 0.0922309, 0.0656006, 0.046909", \
                  "0.310031, 0.276105, 0.252869, 0.221034, 0.198711, 0.181097, 0.15424, 0.13454, 0.106413, 0.0872182", \
                  "0.348119, 0.314116, 0.2906, 0.258132, 0.235079, 0.217253, 0.189986, 0.169988, 0.140719, 0.120557");
        }
        fall_constraint (constraint_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0902572, 0.0805249, 0.0782023, 0.0782136, 0.0846209, 0.107488, 0.162863, 0.283239", \
                  "0.120257, 0.110918, 0.108028, 0.107165, 0.111923, 0.130559, 0.178169, 0.283148", \
                  "0.141212, 0.131537, 0.128441, 0.126992, 0.130415, 0.146333, 0.188846, 0.284392", \
                  "0.169721, 0.160326, 0.15655, 0.15409, 0.155944, 0.168593, 0.205006, 0.289376", \
                  "0.208176, 0.198269, 0.19398, 0.190216, 0.189927, 0.198779, 0.228148, 0.299637", \
                  "0.235983, 0.225531, 0.221041, 0.216295, 0.21462, 0.220959, 0.245499, 0.309312", \
                  "0.25789, 0.247298, 0.241953, 0.236633, 0.234034, 0.238081, 0.259779, 0.317791", \
                  "0.291774, 0.280656, 0.275103, 0.268697, 0.26369, 0.265834, 0.282841, 0.333337", \
                  "0.317643, 0.306175, 0.299817, 0.292846, 0.287241, 0.286522, 0.300688, 0.346394");
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : hold_rising;
        rise_constraint (constraint_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          values ("-0.0685781, -0.0355781, -0.0134615, 0.0161537, 0.0524457, 0.0755919, 0.092738, 0.117128, 0.134517", \
                  "-0.0995781, -0.0670781, -0.0449615, -0.0148463, 0.0214457, 0.0443419, 0.061238, 0.0858775, 0.103517", \
                  "-0.121476, -0.0884756, -0.0668589, -0.0367437, -0.000451736, 0.0232569, 0.0403406, 0.0649801, 0.0826195", \
                  "-0.152768, -0.119768, -0.0981509, -0.0680357, -0.0312437, -0.00734755, 0.0105486, 0.0354381, 0.0533275", \
                  "-0.196982, -0.163982, -0.141866, -0.11175, -0.0739585, -0.0495623, -0.0311662, -0.00546425, 0.0126127", \
                  "-0.230782, -0.197469, -0.175103, -0.144799, -0.106195, -0.0811742, -0.0624032, -0.0358262, -0.0173743", \
                  "-0.258581, -0.225581, -0.202965, -0.171849, -0.133057, -0.107411, -0.0882652, -0.0612508, -0.0419863", \
                  "-0.305115, -0.271865, -0.248749, -0.217133, -0.177341, -0.150883, -0.131299, -0.103035, -0.0832076", \
                  "-0.343649, -0.310149, -0.286533, -0.254417, -0.213626, -0.186792, -0.166333, -0.137568, -0.117054");
        }
        fall_constraint (constraint_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.083918, -0.074668, -0.071418, -0.067298, -0.0632224, -0.0598334, -0.0589969, -0.0687453", \
                  "-0.114418, -0.10548, -0.101918, -0.097798, -0.0937224, -0.0903334, -0.0894969, -0.0987453", \
                  "-0.135511, -0.126636, -0.122511, -0.118391, -0.114315, -0.110926, -0.11059, -0.119338", \
                  "-0.164616, -0.155491, -0.151116, -0.146496, -0.14242, -0.138531, -0.138195, -0.146943", \
                  "-0.203671, -0.193733, -0.189171, -0.183551, -0.178475, -0.174586, -0.17425, -0.182998", \
                  "-0.231288, -0.221289, -0.215976, -0.210169, -0.204281, -0.200204, -0.199305, -0.208366", \
                  "-0.252906, -0.242843, -0.237406, -0.230786, -0.224711, -0.219822, -0.218985, -0.227733", \
                  "-0.286902, -0.276339, -0.270152, -0.263032, -0.255644, -0.250005, -0.248668, -0.257167", \
                  "-0.312898, -0.301648, -0.294898, -0.287278, -0.279203, -0.272814, -0.270977, -0.279226");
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
