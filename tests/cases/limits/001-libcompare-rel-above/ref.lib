library (limits) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (c) {
    pin (A) {
      direction : input;
      capacitance : 0.002000;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_type : combinational;
        cell_rise (scalar) {
          values ("0.02000");
        }
      }
    }
  }
}
