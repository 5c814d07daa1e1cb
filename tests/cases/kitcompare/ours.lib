library (ours) {
  cell (sera_inv_1) {
    area : 32.0;
    cell_leakage_power : 90.0;
    pin (A) {
      direction : input;
      capacitance : 0.005;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay) {
          index_1 ("0.1, 0.5");
          index_2 ("0.001, 0.041");
          values ("0.02, 0.06", "0.04, 0.08");
        }
        cell_fall (delay) {
          index_1 ("0.1, 0.5");
          index_2 ("0.001, 0.041");
          values ("0.03, 0.07", "0.05, 0.09");
        }
      }
    }
  }
}
