/* Small kodyn-style library for the comparison tests */
library (ours_test) {
  cell (OUR_INV) {
    area : 8;
    leakage_power () {
      value : 150;
      when : "A";
    }
    leakage_power () {
      value : 100;
      when : "!A";
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.01, 0.09");
          index_2 ("0.001, 0.101");
          values ( \
            "0.010, 0.110", \
            "0.030, 0.130" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.09");
          index_2 ("0.001, 0.101");
          values ( \
            "0.020, 0.220", \
            "0.040, 0.240" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.09");
          index_2 ("0.001, 0.101");
          values ("0.005, 0.105", "0.005, 0.105");
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.09");
          index_2 ("0.001, 0.101");
          values ("0.004, 0.084", "0.004, 0.084");
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.005;
    }
  }
}
