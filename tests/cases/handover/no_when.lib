/* MUTEX2 hand-over case for tests/handover_check.test */
library (case) {
  cell (MUTEX2) {
    pin (G1) {
      direction : output;
      timing () {
        related_pin : "R1";
        when : "R2";
        cell_fall (delay_2x2) {
          index_1 ("0.02, 0.08");
          index_2 ("0.001, 0.005");
          values ("0.09, 0.1", "0.1, 0.1058");
        }
      }
    }
    pin (G2) {
      direction : output;
      timing () {
        related_pin : "R1";
        when : "!R2";
        cell_rise (delay_2x2) {
          index_1 ("0.02, 0.08");
          index_2 ("0.001, 0.005");
          values ("0.2, 0.205", "0.21, 0.2115");
        }
      }
    }
  }
}
