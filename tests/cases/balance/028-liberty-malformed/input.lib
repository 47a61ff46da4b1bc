library (x) { cell (y) { pin (A) { direction : ; } 
