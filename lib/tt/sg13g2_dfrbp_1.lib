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
}
