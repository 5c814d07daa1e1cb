library (kit) {
  cell (sg13g2_inv_1) {
    area : 8.0;
    cell_leakage_power : 60.0;
    pin (A) {
      direction : input;
      capacitance : 0.0025;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay) {
          index_1 ("0.1, 0.5");
          index_2 ("0.001, 0.041");
          values ("0.01, 0.03", "0.02, 0.04");
        }
        cell_fall (delay) {
          index_1 ("0.1, 0.5");
          index_2 ("0.001, 0.041");
          values ("0.06, 0.14", "0.10, 0.18");
        }
      }
    }
  }
}
