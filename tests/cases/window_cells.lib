/* setup and hold groups of two flip-flops, values made up so that every one differs */
library (window_cells) {
  time_unit : "1ns";
  cell (cureg_tff_1) {
    pin (CLK) {
      direction : input;
      max_transition : 0.6;
    }
    pin (D) {
      direction : input;
      max_transition : 0.6;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.81");
        }
        fall_constraint (scalar) {
          values ("0.83");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("-0.05");
        }
        fall_constraint (scalar) {
          values ("-0.07");
        }
      }
    }
  }
  cell (cureg_bit_1) {
    pin (CLK) {
      direction : input;
      max_transition : 0.6;
    }
    pin (D) {
      direction : input;
      max_transition : 0.6;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.82");
        }
        fall_constraint (scalar) {
          values ("0.84");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("-0.04");
        }
        fall_constraint (scalar) {
          values ("-0.06");
        }
      }
    }
  }
}
