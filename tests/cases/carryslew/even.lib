library (carryslew_case) {
  time_unit : "1ns";
  cell (sera_fa_even_1) {
    pin (CON) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_2d) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.00159, 0.0044, 0.01223, 0.02038");
          values ( \
            "0.01, 0.02, 0.03, 0.04, 0.05", \
            "0.02, 0.03, 0.04, 0.05, 0.06", \
            "0.03, 0.04, 0.2, 0.06, 0.07", \
            "0.04, 0.05, 0.06, 0.07, 0.08", \
            "0.05, 0.06, 0.07, 0.08, 0.09" \
          );
        }
        rise_transition (delay_2d) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.00159, 0.0044, 0.01223, 0.02038");
          values ( \
            "0.01, 0.02, 0.03, 0.04, 0.05", \
            "0.02, 0.03, 0.04, 0.05, 0.06", \
            "0.03, 0.04, 0.15, 0.06, 0.07", \
            "0.04, 0.05, 0.06, 0.07, 0.08", \
            "0.05, 0.06, 0.07, 0.08, 0.09" \
          );
        }
        cell_fall (delay_2d) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.00159, 0.0044, 0.01223, 0.02038");
          values ( \
            "0.01, 0.02, 0.03, 0.04, 0.05", \
            "0.02, 0.03, 0.04, 0.05, 0.06", \
            "0.03, 0.04, 0.2, 0.06, 0.07", \
            "0.04, 0.05, 0.06, 0.07, 0.08", \
            "0.05, 0.06, 0.07, 0.08, 0.09" \
          );
        }
        fall_transition (delay_2d) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.00159, 0.0044, 0.01223, 0.02038");
          values ( \
            "0.01, 0.02, 0.03, 0.04, 0.05", \
            "0.02, 0.03, 0.04, 0.05, 0.06", \
            "0.03, 0.04, 0.12, 0.06, 0.07", \
            "0.04, 0.05, 0.06, 0.07, 0.08", \
            "0.05, 0.06, 0.07, 0.08, 0.09" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (delay_2d) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.00159, 0.0044, 0.01223, 0.02038");
          values ( \
            "0.01, 0.02, 0.03, 0.04, 0.05", \
            "0.02, 0.03, 0.04, 0.05, 0.06", \
            "0.03, 0.04, 0.2, 0.06, 0.07", \
            "0.04, 0.05, 0.06, 0.07, 0.08", \
            "0.05, 0.06, 0.07, 0.08, 0.09" \
          );
        }
        rise_transition (delay_2d) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.00159, 0.0044, 0.01223, 0.02038");
          values ( \
            "0.01, 0.02, 0.03, 0.04, 0.05", \
            "0.02, 0.03, 0.04, 0.05, 0.06", \
            "0.03, 0.04, 0.14, 0.06, 0.07", \
            "0.04, 0.05, 0.06, 0.07, 0.08", \
            "0.05, 0.06, 0.07, 0.08, 0.09" \
          );
        }
        cell_fall (delay_2d) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.00159, 0.0044, 0.01223, 0.02038");
          values ( \
            "0.01, 0.02, 0.03, 0.04, 0.05", \
            "0.02, 0.03, 0.04, 0.05, 0.06", \
            "0.03, 0.04, 0.2, 0.06, 0.07", \
            "0.04, 0.05, 0.06, 0.07, 0.08", \
            "0.05, 0.06, 0.07, 0.08, 0.09" \
          );
        }
        fall_transition (delay_2d) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.00159, 0.0044, 0.01223, 0.02038");
          values ( \
            "0.01, 0.02, 0.03, 0.04, 0.05", \
            "0.02, 0.03, 0.04, 0.05, 0.06", \
            "0.03, 0.04, 0.125, 0.06, 0.07", \
            "0.04, 0.05, 0.06, 0.07, 0.08", \
            "0.05, 0.06, 0.07, 0.08, 0.09" \
          );
        }
      }
      timing () {
        related_pin : "CI";
        timing_sense : negative_unate;
        cell_rise (delay_2d) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.00159, 0.0044, 0.01223, 0.02038");
          values ( \
            "0.01, 0.02, 0.03, 0.04, 0.05", \
            "0.02, 0.03, 0.04, 0.05, 0.06", \
            "0.03, 0.04, 0.2, 0.06, 0.07", \
            "0.04, 0.05, 0.06, 0.07, 0.08", \
            "0.05, 0.06, 0.07, 0.08, 0.09" \
          );
        }
        rise_transition (delay_2d) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.00159, 0.0044, 0.01223, 0.02038");
          values ( \
            "0.01, 0.02, 0.03, 0.04, 0.05", \
            "0.02, 0.03, 0.04, 0.05, 0.06", \
            "0.03, 0.04, 0.1, 0.06, 0.07", \
            "0.04, 0.05, 0.06, 0.07, 0.08", \
            "0.05, 0.06, 0.07, 0.08, 0.09" \
          );
        }
        cell_fall (delay_2d) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.00159, 0.0044, 0.01223, 0.02038");
          values ( \
            "0.01, 0.02, 0.03, 0.04, 0.05", \
            "0.02, 0.03, 0.04, 0.05, 0.06", \
            "0.03, 0.04, 0.2, 0.06, 0.07", \
            "0.04, 0.05, 0.06, 0.07, 0.08", \
            "0.05, 0.06, 0.07, 0.08, 0.09" \
          );
        }
        fall_transition (delay_2d) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.00159, 0.0044, 0.01223, 0.02038");
          values ( \
            "0.01, 0.02, 0.03, 0.04, 0.05", \
            "0.02, 0.03, 0.04, 0.05, 0.06", \
            "0.03, 0.04, 0.1, 0.06, 0.07", \
            "0.04, 0.05, 0.06, 0.07, 0.08", \
            "0.05, 0.06, 0.07, 0.08, 0.09" \
          );
        }
      }
    }
  }
}
