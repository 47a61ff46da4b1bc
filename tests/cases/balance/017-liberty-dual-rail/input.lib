library (dualrail_test) {
  cell (orl12t__salbuf_1) {
    pin (A) { direction : input; }
    pin (AB) { direction : input; }
    pin (PC) { direction : input; clock : true; }
    pin (OUT) { direction : output; function : "A"; }
    pin (OUTB) { direction : output; function : "!A"; }
  }
}
