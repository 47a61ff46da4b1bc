# overrowlint kit: benchmark

`make bench` on 8 cores (AMD EPYC), 2026-12-17. Each run is the whole kit (grid, abut, wells, lefgds, access, balance) into a fresh report folder, confined to its cores by taskset, -j the same; wall time of the run and of each check (checks run side by side, so they add up to more than the run).

| library | cells | cores | wall s | goal | abut s | access s | balance s | grid s | lefgds s | wells s | findings |
|---|---|---|---|---|---|---|---|---|---|---|---|
| orl12t | 6 | 2 | 6.5 | <= 300 s: met (`bench__orl12t__2cores_kit_seconds`) | 6.1 | 1.4 | 1.8 | 0.3 | 0.3 | 1.6 | 4 |
| orl12t | 6 | 8 | 5.5 | <= 90 s: met (`bench__orl12t__8cores_kit_seconds`) | 5.2 | 1.4 | 2.3 | 0.3 | 0.4 | 1.6 | 4 |
| sky130_fd_sc_hd | 437 | 8 | 417.5 | <= 600 s: met (`bench__sky130_fd_sc_hd__8cores_kit_seconds`) | 136.6 | 412.5 | 1.8 | 4.9 | 8.7 | 3.6 | 808 |

Goals (issue 10): orl12t <= 90 s on 8 cores and <= 5 min on 2; sky130_fd_sc_hd <= 10 min on 8 cores (a machine with another count is measured as it is). A goal not met is a row of UNMET.md with the time measured here (tests/test_kit.py compares the two).
