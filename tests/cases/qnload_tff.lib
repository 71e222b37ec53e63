/* CLK to Q and QN tables of cureg_tff_1, values made up so that every one differs */
library (qnload_case) {
  time_unit : "1ns";
  cell (cureg_tff_1) {
    pin (Q) {
      direction : output;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_template_3x3) {
          index_1 ("0.02, 0.15, 0.6");
          index_2 ("0.001, 0.006, 0.024");
          values ("0.21, 0.22, 0.25", \
            "0.264, 0.276, 0.311", \
            "0.40, 0.41, 0.45");
        }
        cell_fall (delay_template_3x3) {
          index_1 ("0.02, 0.15, 0.6");
          index_2 ("0.001, 0.006, 0.024");
          values ("0.211, 0.221, 0.251", \
            "0.263, 0.275, 0.307", \
            "0.401, 0.411, 0.451");
        }
      }
    }
    pin (QN) {
      direction : output;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_template_3x3) {
          index_1 ("0.02, 0.15, 0.6");
          index_2 ("0.001, 0.006, 0.024");
          values ("0.24, 0.27, 0.40", \
            "0.289, 0.327, 0.456", \
            "0.43, 0.46, 0.59");
        }
        cell_fall (delay_template_3x3) {
          index_1 ("0.02, 0.15, 0.6");
          index_2 ("0.001, 0.006, 0.024");
          values ("0.241, 0.271, 0.401", \
            "0.2893, 0.326, 0.4535", \
            "0.431, 0.461, 0.591");
        }
      }
    }
  }
}
