library (ff_test) {
  cell (orl12t__salbuf_1) {
    ff (IQ, IQ_N) { clocked_on : "CLK"; next_state : "D"; }
    pin (CLK) { direction : input; clock : true; }
    pin (D) { direction : input; }
    pin (OUT) { direction : output; function : "IQ"; }
    pin (OUTB) { direction : output; function : "IQ_N"; }
  }
}
