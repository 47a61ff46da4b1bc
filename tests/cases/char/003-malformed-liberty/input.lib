library (broken) {
  cell (orl12t__salbuf_1) {
    pin (A) { direction : input;
