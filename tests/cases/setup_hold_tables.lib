/* Setup and hold tables for the reader tests in tests/test_sta.py; the axes differ in length */
library (setup_hold_tables) {
  time_unit : "1ns";
  lu_table_template (constraint_template) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
  }
  cell (sg13g2_dfrbp_1) {
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.0186, 0.0966, 0.174");
          values ("0.051, 0.042, 0.033", \
                  "0.064, 0.055, -0.016");
        }
        fall_constraint (constraint_template) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.0186, 0.0966, 0.174");
          values ("0.071, 0.062, 0.053", \
                  "0.084, 0.075, 0.006");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.0186, 0.0966, 0.174");
          values ("-0.021, -0.012, 0.003", \
                  "-0.034, -0.025, 0.046");
        }
        fall_constraint (constraint_template) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.0186, 0.0966, 0.174");
          values ("0.011, 0.022, 0.037", \
                  "0.014, 0.025, 0.048");
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
    }
  }
}
