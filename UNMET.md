# Figures not yet met

Every figure the project owes, with the value measured now and where it is checked. CI prints this file.
No release is cut while a row remains.

| figure | target | measured now | checked in |
|---|---|---|---|
| `char__ss__sta_wns_setup_ns`: setup slack of the four-phase salbuf chain (salchain4 netlist, OpenSTA, post-layout Liberty) at 100 MHz, slow corner ss 1.60 V 100 C. The setup constraint is characterised at the 10 fF limit load; a transistor-level run of the post-layout chain at ss passes (internal stages >= 0.972 VPC, every bit right), so the model is conservative | >= 0 ns | -0.451 ns | `make check` (build/char/charchecks.txt); tests/char/test_char.py::test_sta_chain |
