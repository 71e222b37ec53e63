/* Setup and hold of cureg_reg8 with unequal rise and fall constraints, for the macrohold tests. */
library (macrohold_case) {
  time_unit : "1ns";
  voltage_unit : "1V";
  type (cureg_bus_8) {
    base_type : array;
    data_type : bit;
    bit_width : 8;
    bit_from : 7;
    bit_to : 0;
    downto : true;
  }
  cell (cureg_reg8) {
    bus (D) {
      bus_type : cureg_bus_8;
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.81");
        }
        fall_constraint (scalar) {
          values ("0.93");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("-0.06");
        }
        fall_constraint (scalar) {
          values ("-0.07");
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
    }
  }
}
