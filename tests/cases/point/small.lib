/* Two-point tables whose bilinear value is easy to work by hand */
library (small) {
  leakage_power_unit : "1nW";
  cell (c1) {
    area : 2.5;
    cell_leakage_power : 0.5;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        cell_rise (t) {
          index_1 ("0.1, 0.3");
          index_2 ("0.01, 0.03");
          values ("0.1, 0.2", "0.3, 0.4");
        }
        cell_fall (t) {
          index_1 ("0.1, 0.3");
          index_2 ("0.01, 0.03");
          values ("0.05, 0.06", "0.07, 0.08");
        }
        rise_transition (t) {
          index_1 ("0.1, 0.3");
          index_2 ("0.01, 0.03");
          values ("0.01, 0.02", "0.03, 0.04");
        }
        fall_transition (t) {
          index_1 ("0.1, 0.3");
          index_2 ("0.01, 0.03");
          values ("0.001, 0.002", "0.003, 0.004");
        }
      }
    }
  }
}
