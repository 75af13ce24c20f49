/* written by hand for tests/test_charlib.py: one clocked cell with 5 x 5 delays */
library (small) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.03, 0.06, 0.12, 0.24");
    index_2 ("0.001, 0.003, 0.005, 0.007, 0.009");
  }
  cell (small_buf) {
    area : 21.1600;
    pin (A) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (constraint) {
          values ("0.011, 0.022, 0.033");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint) {
          values ("-0.044, -0.055, -0.066");
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
    }
    pin (Y) {
      direction : output;
      function : "(A | !CLK)";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_fall (delay) {
          values ( \
            "0.11, 0.12, 0.13, 0.14, 0.15", \
            "0.21, 0.22, 0.23, 0.24, 0.25", \
            "0.31, 0.32, 0.33, 0.34, 0.35", \
            "0.41, 0.42, 0.43, 0.44, 0.45", \
            "0.51, 0.52, 0.53, 0.54, 0.55" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_rise (delay) {
          values ( \
            "1.11, 1.12, 1.13, 1.14, 1.15", \
            "1.21, 1.22, 1.23, 1.24, 1.25", \
            "1.31, 1.32, 1.33, 1.34, 1.35", \
            "1.41, 1.42, 1.43, 1.44, 1.45", \
            "1.51, 1.52, 1.53, 1.54, 1.55" \
          );
        }
      }
    }
  }
}
