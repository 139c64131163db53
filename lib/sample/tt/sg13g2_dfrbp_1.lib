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
      fall_capacitance : 0.00372735;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_constraint) {
          index_1 ("0.005, 0.0186, 0.0576, 0.06735, 0.0771, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.107821, 0.108663, 0.115409, 0.11872, 0.1285, 0.161, 0.29, 0.549, 1.068, 2.105, 4.179");
        }
        fall_constraint (mpw_constraint) {
          index_1 ("0.005, 0.0186, 0.0576, 0.0771, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.128206, 0.127605, 0.126518, 0.129599, 0.161, 0.29, 0.549, 1.068, 2.105, 4.179");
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
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.0186, 0.174, 0.6408, 2.5074");
          values ("0.120463, 0.0785073, 0.0378906, -0.0370998", \
                  "0.180041, 0.137412, 0.0948327, 0.0183427", \
                  "0.310644, 0.262349, 0.207868, 0.122447", \
                  "0.564154, 0.505038, 0.430452, 0.321676");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.0186, 0.174, 0.6408, 2.5074");
          values ("-0.041959, -0.0197148, 0.00682258, 0.0662062", \
                  "-0.0975745, -0.0752723, -0.0480935, 0.0121831", \
                  "-0.170177, -0.164644, -0.143737, -0.0851417", \
                  "-0.268576, -0.282177, -0.310308, -0.262383");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00448152;
      rise_capacitance : 0.00448152;
      fall_capacitance : 0.00430159;
      max_transition : 2.5074;
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_constraint) {
          index_1 ("0.005, 0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0898763, 0.0977725, 0.161, 0.29, 0.549, 1.068, 2.105, 4.179");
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
