# Topology study of the two-input SAL gates (issue 5, section 1)

Schematic simulation, written apart from overrowlint/char: `make topology` (flows/study/topology.py, decks and raw data in build/study/topology).
Bench: SKY130 tt, 1.8 V, 25 C, W/L = 0.42/0.15 um; four-phase trapezoidal PC (evaluate/hold/recover/idle, a quarter period each), dual-rail inputs from the previous phase (the rail carrying the bit ramps up in idle, holds through evaluate, ramps down in hold), 10 fF per output rail, VPB = VPWR = 1.8 V; largest step Q/500, reltol 0.0001.
Vectors: 2 warm-up cycles, then the cyclic de Bruijn sequence B(4,3) over (A,B): 64 measured cycles, every one of the 16 (previous, next) transitions 4 times, each after a different earlier vector; one trailing cycle.
Cycle window: **idle-start**, [te-Q, te+3Q] (the idle phase before evaluate, evaluate, hold, recover). Energy per transition = mean of its occurrences; Eav = mean of the 16. TOTAL = PC + VPWR sources, PC = the power-clock source alone (input sources not counted).
%NSD: paper = sigma as printed in (3), sqrt(sum(Ei-Eav)^2)/n; pop = population sigma. hist = largest spread (fJ, total) between occurrences of one transition: what the cell remembers of the cycle before the previous one.

| variant | MHz | Eav tot fJ | %NED tot | %NSD tot paper | %NSD tot pop | Eav PC fJ | %NED PC | %NSD PC paper | %NSD PC pop | hist fJ |
|---|---|---|---|---|---|---|---|---|---|---|
| tree_and | 1 | 5.251 | 0.040 | 0.0032 | 0.013 | 5.243 | 0.042 | 0.0032 | 0.013 | 0.001 |
| tree_and | 10 | 6.691 | 0.007 | 0.0007 | 0.003 | 6.690 | 0.007 | 0.0007 | 0.003 | 0.000 |
| tree_and | 100 | 11.875 | 0.014 | 0.0012 | 0.005 | 11.875 | 0.014 | 0.0012 | 0.005 | 0.000 |
| sp_and | 1 | 4.350 | 32.364 | 3.5679 | 14.272 | 4.341 | 32.414 | 3.5746 | 14.299 | 0.005 |
| sp_and | 10 | 5.734 | 25.225 | 2.6294 | 10.518 | 5.734 | 25.229 | 2.6298 | 10.519 | 0.005 |
| sp_and | 100 | 10.211 | 15.549 | 1.5449 | 6.180 | 10.211 | 15.549 | 1.5449 | 6.180 | 0.006 |
| fc_and | 1 | 4.380 | 7.024 | 0.9067 | 3.627 | 4.372 | 7.040 | 0.9086 | 3.634 | 0.000 |
| fc_and | 10 | 5.778 | 4.546 | 0.5811 | 2.324 | 5.777 | 4.546 | 0.5811 | 2.324 | 0.000 |
| fc_and | 100 | 10.480 | 1.544 | 0.1940 | 0.776 | 10.480 | 1.543 | 0.1940 | 0.776 | 0.000 |
| tree_xor | 1 | 5.251 | 0.036 | 0.0032 | 0.013 | 5.243 | 0.039 | 0.0035 | 0.014 | 0.000 |
| tree_xor | 10 | 6.690 | 0.001 | 0.0001 | 0.000 | 6.689 | 0.001 | 0.0001 | 0.001 | 0.000 |
| tree_xor | 100 | 11.874 | 0.000 | 0.0000 | 0.000 | 11.874 | 0.000 | 0.0000 | 0.000 | 0.000 |

Paper, Table I, pre-layout, proposed logic (the paper's own process; for comparison, not a pass mark): AND 1 MHz Eav 5.837 fJ, %NED 0.562, %NSD 0.167; AND 10 MHz Eav 6.438 fJ, %NED 0.186, %NSD 0.047; AND 100 MHz Eav 10.674 fJ, %NED 0.187, %NSD 0.076; XOR 1 MHz Eav 5.84 fJ, %NED 0.545, %NSD 0.183; XOR 10 MHz Eav 6.44 fJ, %NED 0.047, %NSD 0.019; XOR 100 MHz Eav 10.676 fJ, %NED 0.187, %NSD 0.068.

Function (every measured cycle, whole hold phase, 1 >= 0.9 VDD, 0 <= 0.1 VDD, OUT/OUTB = AND/NAND or XOR/XNOR of that cycle): all pass.

Step check (tree_and, 100 MHz, largest step Q/n): Q/250 Eav 11.8754 fJ %NED 0.0167; Q/500 Eav 11.8751 fJ %NED 0.0136; Q/1000 Eav 11.8750 fJ %NED 0.0136. Differences of this size are numerical, not the cell's.

Evaluate-start window [te, te+4Q], TOTAL %NED (JSON: eval__*): tree_and 1 MHz 0.040, tree_and 10 MHz 0.007, tree_and 100 MHz 0.014, sp_and 1 MHz 32.363, sp_and 10 MHz 25.225, sp_and 100 MHz 15.549, fc_and 1 MHz 7.024, fc_and 10 MHz 4.545, fc_and 100 MHz 1.547, tree_xor 1 MHz 0.036, tree_xor 10 MHz 0.001, tree_xor 100 MHz 0.000. The schematic devices carry no AS/AD/PS/PD (as the library schematics), so drain/source junctions to the wells are absent: VPWR delivers only leakage here (under 0.01 fJ a cycle), and the window matters only once the extraction adds junctions (issue 5, section 4).

Input sources (A AB B BB; not in TOTAL; negative = returned to the sources by coupling), per-transition mean, min..max fJ at 10 MHz: tree_and -1.799..-1.757, sp_and -2.231..-0.709, fc_and -1.437..-1.164, tree_xor -1.802..-1.757 (a driver stage pays or recovers these).

## Internal nodes at mid-hold, 10 MHz
Class from the switch model in hold (path = charged from PC on the path to the high output; hang-out = hangs off the high output; hang-PC = hangs off PC; low = tied to the low output or VGND; FLOAT = no conducting device) and the simulated voltage (V) at the end of evaluate / at mid-hold (inputs half way down), mean [min-max] over the occurrences of that vector.

| variant | A B | nodes |
|---|---|---|
| tree_and | 0 0 | g1 low 0.00 / -0.00, g2 low 0.00 / -0.00, n1 hang-out 1.17 / 0.97, n2 path 1.19 / 0.79 |
| tree_and | 0 1 | g1 low 0.00 / -0.00, g2 low 0.00 / -0.00, n1 path 1.19 / 0.79, n2 hang-out 1.17 / 0.97 |
| tree_and | 1 0 | g1 hang-out 1.17 / 0.97, g2 low 0.00 / -0.00, n1 low 0.00 / -0.00, n2 path 1.19 / 0.79 |
| tree_and | 1 1 | g1 low 0.00 / -0.00, g2 hang-out 1.17 / 0.97, n1 path 1.19 / 0.79, n2 low 0.00 / -0.00 |
| sp_and | 0 0 | x FLOAT 0.18 [-0.16-0.60] / 0.18 [-0.16-0.60], y FLOAT 0.05 [-0.24-0.60] / 0.05 [-0.24-0.60] |
| sp_and | 0 1 | x low 0.00 / -0.00, y low 0.00 / -0.00 |
| sp_and | 1 0 | x hang-PC 1.18 / 0.88, y hang-out 1.18 / 0.88 |
| sp_and | 1 1 | x path 1.20 / 0.62, y low 0.00 / -0.00 |
| fc_and | 0 0 | g1 low 0.00 / -0.00, n1 hang-out 1.17 / 0.97 |
| fc_and | 0 1 | g1 low 0.00 / -0.00, n1 path 1.19 / 0.79 |
| fc_and | 1 0 | g1 hang-out 1.17 / 0.97, n1 low 0.00 / -0.00 |
| fc_and | 1 1 | g1 low 0.00 / -0.00, n1 path 1.19 / 0.79 |
| tree_xor | 0 0 | g1 hang-out 1.17 / 0.97, g2 low 0.00 / -0.00, n1 low 0.00 / -0.00, n2 path 1.19 / 0.79 |
| tree_xor | 0 1 | g1 low 0.00 / -0.00, g2 hang-out 1.17 / 0.97, n1 path 1.19 / 0.79, n2 low 0.00 / -0.00 |
| tree_xor | 1 0 | g1 hang-out 1.17 / 0.97, g2 low 0.00 / -0.00, n1 low 0.00 / -0.00, n2 path 1.19 / 0.79 |
| tree_xor | 1 1 | g1 low 0.00 / -0.00, g2 hang-out 1.17 / 0.97, n1 path 1.19 / 0.79, n2 low 0.00 / -0.00 |

## Conclusion

- **tree_and** (library tree, 14 NMOS + 2 PMOS): charges per A B -- 00: hang-out, path; 01: hang-out, path; 10: hang-out, path; 11: hang-out, path. Alike in every case; nothing floats. %NED 0.007 to 0.042 (total and PC, 1/10/100 MHz). Function ok.
- **sp_and** (series-parallel, 10 NMOS + 2 PMOS): charges per A B -- 00: FLOAT, FLOAT; 01: none; 10: hang-PC, hang-out; 11: path. NOT alike; floating: A0B0. %NED 15.549 to 32.414 (total and PC, 1/10/100 MHz). Function ok. Issue 5 quoted 4.5-8.8 %NED: NOT reproduced. Here its four vectors charge from PC 0, 1 or 2 internal nodes and 1 or 2 conducting devices (A=B=0 charges OUTB through AB and BB in parallel), none of it recovered; the floating nodes themselves cost little: their voltage keeps the history, but one transition's occurrences differ by at most 0.006 fJ. The earlier study's bench is not recorded, so the cause of the difference is not known.
- **fc_and** ("fully connected", 10 NMOS + 2 PMOS): charges per A B -- 00: hang-out; 01: path; 10: hang-out; 11: path. NOT alike; nothing floats. %NED 1.543 to 7.040 (total and PC, 1/10/100 MHz). Function ok. Issue 5 quoted 1.5-7.0 %NED: reproduced.
- **tree_xor** (library tree, 14 NMOS + 2 PMOS): charges per A B -- 00: hang-out, path; 01: hang-out, path; 10: hang-out, path; 11: hang-out, path. Alike in every case; nothing floats. %NED 0.000 to 0.039 (total and PC, 1/10/100 MHz). Function ok.

**The tree is confirmed**: in both library cells every input vector charges one path node from PC and one node hanging off the high output, nothing floats, and its largest %NED is below the smallest of the 12-device networks at every frequency.
Its price is energy: at 10 MHz Eav 6.691 fJ against 5.778 fJ for the "fully connected" network (+15.8 %), one more charged internal node (and the channel of its device) per cycle. An internal node charged through an NMOS to about VDD-Vth (1.19 V at the end of evaluate) is cut off when its gate falls in hold and is not recovered by PC: it costs its charge every cycle, so what must match between vectors is the number and the kind of such nodes and conducting devices, not only the output load.
Is something better? Not found. For A=B=1 the path PC->OUT needs two NMOS in series, so one path node is charged in that case and, to be alike, in every case; sharing the B/BB stage (two levels) leaves in each case one leaf node tied to the high output, and the tree makes that hanging node the same kind every time. The 12-device networks either leave nodes floating (series-parallel: a history-dependent voltage, and 0, 1 or 2 charged nodes depending on the vector) or charge a path node in some cases and a hanging node in others ("fully connected"). No other topology was simulated; at schematic level the tree's residual is far below what layout mismatch will cost, so any further gain is in drawing the layout balanced (issue 5, section 1), not in the network.
