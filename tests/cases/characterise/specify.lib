library (case) {
  cell (sera_fa_even_1) {
    pin (S) {
      timing () {
        related_pin : "A";
        related_output_pin : "CON";
        cell_rise (delay_3d) {
          index_1 ("1, 2, 3");
          index_2 ("1, 2, 3");
          index_3 ("1, 2");
          values ("0.1, 0.2", "0.1, 0.2", "0.1, 0.2", "0.1, 0.2", "0.1, 0.2", "0.1, 0.2", "0.1, 0.2", "0.1, 0.2", "0.5, 0.9");
        }
        cell_fall (delay_3d) {
          index_1 ("1, 2, 3");
          index_2 ("1, 2, 3");
          index_3 ("1, 2");
          values ("0.1, 0.2", "0.1, 0.2", "0.1, 0.2", "0.1, 0.2", "0.1, 0.2", "0.1, 0.2", "0.1, 0.2", "0.1, 0.2", "0.6, 0.9");
        }
      }
    }
    pin (CON) {
      timing () {
        related_pin : "CI";
        cell_rise (delay_2d) {
          index_1 ("1, 2, 3");
          index_2 ("1, 2, 3");
          values ("0.1, 0.1, 0.1", "0.1, 0.1, 0.1", "0.1, 0.1, 0.125");
        }
        cell_fall (delay_2d) {
          index_1 ("1, 2, 3");
          index_2 ("1, 2, 3");
          values ("0.1, 0.1, 0.1", "0.1, 0.1, 0.1", "0.1, 0.1, 0.25");
        }
      }
    }
  }
}
