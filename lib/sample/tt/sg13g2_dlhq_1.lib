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
      fall_capacitance : 0.0027815;
      max_transition : 2.5074;
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        fall_constraint (constraint_template) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.0186, 0.174, 0.6408, 2.5074");
          values ("0.0451172, -0.0103452, -0.0853093, -0.206437", \
                  "0.0970081, 0.0407822, -0.0354488, -0.161403", \
                  "0.167087, 0.108325, 0.028089, -0.104624", \
                  "0.280484, 0.216646, 0.128961, -0.0157194");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        fall_constraint (constraint_template) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.0186, 0.174, 0.6408, 2.5074");
          values ("-0.0369961, 0.0173914, 0.0930308, 0.225858", \
                  "-0.0909848, -0.0348463, 0.0417544, 0.174998", \
                  "-0.161212, -0.103303, -0.0232667, 0.113032", \
                  "-0.275138, -0.212469, -0.125373, 0.0206453");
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
          values ("0.0707113, 0.072626, 0.0783926, 0.0826797, 0.096, 0.161, 0.29, 0.549, 1.068, 2.105, 4.179");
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
