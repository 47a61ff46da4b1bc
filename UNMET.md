# Figures not yet met

Every figure the project owes, with the value measured now and where it is checked. CI prints this file.
No release is cut while a row remains.

| figure | target | measured now | checked in |
|---|---|---|---|
| `char__ss__sta_wns_setup_ns`: setup slack of the proof block salha4 (flows/block/salha4.v: salbuf, saland2, salxor2 on four phases; OpenSTA, post-layout Liberty with setup/hold tables indexed by PC transition and the load of the cell's own output) at 100 MHz, slow corner ss 1.60 V 100 C. Every internal stage meets setup (worst +0.176 ns, u_c3); the violations are all at u_y3, the salxor2 that drives the block output Y with the spec's 10 fF (spec.OUTPUT_LOAD_PF): at ss, 100 MHz and 10 fF saland2/salxor2 miss the swing criteria even at nominal input timing (rows below), so their setup tables hold the full quarter period (2.5 ns) at that load | >= 0 ns | -0.41 ns | `make check` (build/char/charchecks.txt); tests/char/test_char.py::test_sta_block |
| `char__ss__saland2__swing_hi_frac`: smallest high-rail level over the hold phase, post-layout saland2, ss 1.60 V 100 C, 100 MHz, 10 fF per rail (worst cycle of the 16-transition bench; 10 MHz and 1 MHz meet it) | >= 0.9 VPC | 0.86 VPC | `make check` (build/char/charchecks.txt); tests/char/test_char.py::test_swing_and_nominal_timing |
| `char__ss__salxor2__swing_hi_frac`: the same for salxor2 | >= 0.9 VPC | 0.855 VPC | `make check` (build/char/charchecks.txt); tests/char/test_char.py::test_swing_and_nominal_timing |
| `libcheck__ss__saland2__maxcap_swing_hi_frac`: the max_capacitance limit of the ss Liberty (10 fF) re-simulated by libcheck's own bench (overrowlint/libcheck: post-layout saland2, ss 1.60 V 100 C, fastest PC ramp of the tables = 100 MHz, 10 fF per rail, every input vector once): smallest high-rail level over the hold phase. The same shortfall as `char__ss__saland2__swing_hi_frac`, measured apart with another stimulus | >= 0.9 VPC | 0.8586 VPC | `make libcheck` (build/reports/libcheck); tests/libcheck/test_libcheck.py |
| `libcheck__ss__salxor2__maxcap_swing_hi_frac`: the same for salxor2 | >= 0.9 VPC | 0.8551 VPC | `make libcheck` (build/reports/libcheck); tests/libcheck/test_libcheck.py |
| `char__ss__saland2__nominal_margin_v`: swing margin at nominal input timing in the setup/hold sweeps (min of high rail - 0.9 VPC and 0.1 VPC - low rail), post-layout saland2, ss, quarter period 2.5 ns (100 MHz), 10 fF: the same shortfall as its swing row | >= 0 V | -0.07 V | `make check` (build/char/charchecks.txt); tests/char/test_char.py::test_swing_and_nominal_timing |
| `char__ss__salxor2__nominal_margin_v`: the same for salxor2 | >= 0 V | -0.07 V | `make check` (build/char/charchecks.txt); tests/char/test_char.py::test_swing_and_nominal_timing |
| `char__tt__salbuf__10MHz__ned_pct`: %NED of the post-layout salbuf, tt, 10 MHz, 10 fF per rail, all input transitions (4), ideal-source bench, total energy (PC + VPWR/VPB) over the idle-start window (reports/char.md; the evaluate-start window gives less) | <= 0.5 % | 4.3 % | `make check` (build/char/charchecks.txt); tests/char/test_char.py::test_energy_figures_reported |
| `char__tt__salbuf__10MHz__nsd_pct`: %NSD (sigma as printed in the paper's (3)) of the same bench | <= 0.1 % | 0.81 % | `make check` (build/char/charchecks.txt); tests/char/test_char.py::test_energy_figures_reported |
| `char__tt__salbuf__10MHz__pc_ned_pct`: %NED of the same bench, power-clock energy only | <= 0.5 % | 1.3 % | `make check` (build/char/charchecks.txt); tests/char/test_char.py::test_energy_figures_reported |
| `char__tt__salbuf__10MHz__pc_nsd_pct`: %NSD (printed form) of the same bench, power-clock energy only | <= 0.1 % | 0.32 % | `make check` (build/char/charchecks.txt); tests/char/test_char.py::test_energy_figures_reported |
| `char__tt__saland2__10MHz__ned_pct`: %NED of the post-layout saland2, tt, 10 MHz, 10 fF per rail, all input transitions (16), ideal-source bench, total energy (PC + VPWR/VPB) over the idle-start window (reports/char.md; the evaluate-start window gives less) | <= 0.5 % | 10.0 % | `make check` (build/char/charchecks.txt); tests/char/test_char.py::test_energy_figures_reported |
| `char__tt__saland2__10MHz__nsd_pct`: %NSD (sigma as printed in the paper's (3)) of the same bench | <= 0.1 % | 0.8 % | `make check` (build/char/charchecks.txt); tests/char/test_char.py::test_energy_figures_reported |
| `char__tt__saland2__10MHz__pc_ned_pct`: %NED of the same bench, power-clock energy only | <= 0.5 % | 1.40 % | `make check` (build/char/charchecks.txt); tests/char/test_char.py::test_energy_figures_reported |
| `char__tt__saland2__10MHz__pc_nsd_pct`: %NSD (printed form) of the same bench, power-clock energy only | <= 0.1 % | 0.14 % | `make check` (build/char/charchecks.txt); tests/char/test_char.py::test_energy_figures_reported |
| `char__tt__salxor2__10MHz__ned_pct`: %NED of the post-layout salxor2, tt, 10 MHz, 10 fF per rail, all input transitions (16), ideal-source bench, total energy (PC + VPWR/VPB) over the idle-start window (reports/char.md; the evaluate-start window gives less) | <= 0.5 % | 9.29 % | `make check` (build/char/charchecks.txt); tests/char/test_char.py::test_energy_figures_reported |
| `char__tt__salxor2__10MHz__nsd_pct`: %NSD (sigma as printed in the paper's (3)) of the same bench | <= 0.1 % | 0.84 % | `make check` (build/char/charchecks.txt); tests/char/test_char.py::test_energy_figures_reported |
| `char__tt__salxor2__10MHz__pc_ned_pct`: %NED of the same bench, power-clock energy only | <= 0.5 % | 0.91 % | `make check` (build/char/charchecks.txt); tests/char/test_char.py::test_energy_figures_reported |
| `balance__salbuf__out_outb_imbalance_pct`: OUT/OUTB extracted capacitance imbalance abs(C_OUT - C_OUTB) / mean of salbuf (Magic extraction with coupling, every capacitance kept: 1.29539 / 1.33955 fF, OUTB heavier; the coupling to VPWR is most of it, 0.024 against 0.124 fF) | <= 1 % | 3.35 % | `make check` (build/reports/balance/balance.json); tests/checks/test_balance.py::test_library_report |
| `balance__saland2__out_outb_imbalance_pct`: the same for saland2 (3.12750 / 3.24272 fF; OUTB couples 0.58 fF to PC, OUT 0.09 fF) | <= 1 % | 3.62 % | `make check` (build/reports/balance/balance.json); tests/checks/test_balance.py::test_library_report |
| `balance__saland2__n1_n2_imbalance_pct`: internal-node pair n1/n2 (the PC-side nodes of the two-level tree) of saland2 (0.82683 / 0.47761 fF) | <= 1 % | 53.54 % | `make check` (build/reports/balance/balance.json); tests/checks/test_balance.py::test_library_report |
| `balance__saland2__g1_g2_imbalance_pct`: internal-node pair g1/g2 (the ground-side nodes) of saland2 (0.79764 / 0.47020 fF) | <= 1 % | 51.65 % | `make check` (build/reports/balance/balance.json); tests/checks/test_balance.py::test_library_report |
| `balance__salxor2__out_outb_imbalance_pct`: OUT/OUTB imbalance of salxor2 (3.30299 / 3.25309 fF) | <= 1 % | 1.52 % | `make check` (build/reports/balance/balance.json); tests/checks/test_balance.py::test_library_report |
| `balance__salxor2__n1_n2_imbalance_pct`: internal-node pair n1/n2 of salxor2 (0.59568 / 0.58339 fF) | <= 1 % | 2.08 % | `make check` (build/reports/balance/balance.json); tests/checks/test_balance.py::test_library_report |
| `balance__salxor2__g1_g2_imbalance_pct`: internal-node pair g1/g2 of salxor2 (1.06378 / 1.05082 fF) | <= 1 % | 1.23 % | `make check` (build/reports/balance/balance.json); tests/checks/test_balance.py::test_library_report |
