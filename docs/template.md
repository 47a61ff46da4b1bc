# The orl12t 12-track template

All values live in `overrowlint/template.py`, each beside the SKY130 rule it comes from. This page
states them; the module is the source.

| item | value | rule / reason |
|---|---|---|
| row height | 4.08 um = 12 x 0.34 um met1 tracks | met1 pitch 0.34 (tech LEF) |
| SITE | `unit12t`, 0.46 x 4.08, CLASS CORE, SYMMETRY Y | li1/met2 pitch 0.46 |
| vertical tracks (li1, met2) | x = 0.23 + k*0.46 | `make_tracks.tcl` of sky130hd |
| horizontal tracks (met1) | y = 0.17 + k*0.34 | same; identical in flipped rows |
| rails | met1, 0.48 um wide, centred on the cell edges: VGND at y = 0, VPWR at y = 4.08, full width | issue #2 |
| outline layer | prBoundary 235/4 (and areaid.standardc 81/4 over the same box) | kit cells use 236/0 |
| n-well | y = 2.38 .. 4.08, flush with both sides (cells narrower than 0.84 um draw it 0.84 wide, centred) | nwell.1 0.84; ndiff (top 1.89) to nwell >= 0.34 (difftap.9); nwell encloses pdiff (bottom 3.24) by >= 0.18 (difftap.8) |
| nsdm / psdm | nsdm y = 0 .. 2.38, psdm y = 2.38 .. 4.08, flush with both sides (logic cells) | nsd.5a/psd.5a: implant encloses diff by 0.125 |
| NMOS diffusion band | y = 1.47 .. 1.89 (W = 0.42) | difftap.2 minimum transistor width |
| PMOS diffusion band | y = 3.24 .. 3.66 (W = 0.42) | difftap.2; 0.235 from the channel poly contacts (licon.9 + psdm.5a) |
| devices | `sky130_fd_pr__nfet_01v8`, `sky130_fd_pr__pfet_01v8`, W = 0.42 um, L = 0.15 um | difftap.2, poly.1a |
| signal pins | li1 (A, AB), met1 where the cell needs the channel (OUT, OUTB); each lies inside the cell and holds a track crossing of the grid above (the pin rule, docs/grid.md) | the template's rule, not a routability claim |
| power-clock PC | met2 pin on its own vertical track (x = 2.07 in salbuf), USE CLOCK, never on a rail | |
| well/substrate bias | VPB label/pin on the n-well, VNB label on pwell (64/59) and pin 122/16 | as sky130_fd_sc_hd |
| tap cell | `orl12t__tap_1`, one site: ptap to VGND, ntap (in the n-well) to VPWR | |
| tap spacing | `tapcell -distance 14` (TAP_PITCH = 14 um): a checkerboard; in the routed salha4 the inner rows hold one tap every 2 x 14 um, first at 14 um (13.8 on the sites) or 28 um (27.6) from the row start, row by row alternately; the first and last rows hold both | LU.2 / LU.3 (kit, Magic sky130A.tech): every diffusion within 15 um (from the tap contact's centre) of a tap of the other type that biases it. Not every diffusion is that close to a tap of its own row: a row whose first tap is 27.6 um in leaves its start to its neighbours' taps (salha4: u_c3, row 1, lies 21.975 um from its row's only tap). The taps that count, as the kit counts them (its reach grows in the well only, `overrowlint wells`): a ptap for n-diff in its own row and in the row sharing its VGND rail (one p-well), not across an n-well; an ntap for p-diff in its own row and in the row sharing its VPWR rail (one n-well). Neighbouring rows start at the other offset, so a diffusion lies at most about 14 um from a tap that biases it (salha4: 8.175 um at most, `make wells`). A block is at least 2 x 14 um + a tap wide so every row holds a tap |
| grid | 0.005 um | offgrid rule of the kit deck |

Abutment: every cell has the same rails, n-well and implant heights and keeps its diffusion at least
0.135 um (half of difftap.3) and its poly at least 0.105 um (half of poly.2) inside its outline, so
any two cells abut plain or mirrored, and rows flipped about VPWR/VGND share rails and n-well.

## Two-input SAL cells (saland2, salxor2)

One generator (`overrowlint/gen/sal.py`, `sal2`) draws both from a plan per function; the plan is
checked against the hand-written schematic by `tests/gen/test_library.py`.

| item | value | why |
|---|---|---|
| width | 27 sites (12.42 um) | 18 diffusion contacts at the gate pitch |
| gate pitch | 0.69 um (1.5 sites) | at one site, the poly pads of neighbouring gate columns on neighbouring bus tracks stand 0.19 apart (poly.2 0.21) and a gate column's li1 pad 0.06 from the strap beside it (li.3 0.17) |
| NMOS strip | four runs: L = OUT, N13, VGND, B-device, g, leaf, M, leaf, n, B-device, PC; two 2-device runs; R mirrored | the tree's internal nodes n1 n2 g1 g2 have three devices each, so each appears in two runs and is linked in met1 |
| PMOS | one strip OUT, P1, PC, P2, OUTB sharing the outer gate columns with N13/N14 | as salbuf |
| input buses | below the strip: A and AB on met1 tracks 1 (y 0.51) and 3 (1.19), swapping tracks in the middle of the cell (A through li1 on track 2), B and BB on li1 track 2 (0.85; never overlapping in x) | the pins are the buses; a via (met1 pad 0.26 across, via.5a) lands anywhere on A or AB with m1.2 to the other. Track 3 couples into the tree's internal nodes: with A always on it, A=0 cost PC 0.2 fJ more per cycle (post-layout, 10 MHz); swapped, PC-only %NED fell from 2.3-2.7 to 0.9-1.4 |
| links | met1 track S straight on the strip's contacts (y 1.68), track C1 above it (y 2.05) | C1 is kept away from the OUT line |
| outputs | OUT line on track 7 (2.55), OUTB line at 2.92, as salbuf | pins |
| PC | met1 line over the PMOS PC contacts, via to the met2 pin on the track nearest the middle | USE CLOCK |
| VGND | met1 drops at the two cell-edge VGND contacts only | no input bus crosses a drop |

## The CMOS inverter (inv_1)

`overrowlint/gen/cmos.py` (`inv`): rail-powered, Y = not A, 4 sites (1.84 um). Two NMOS and two PMOS
fingers on the template's diffusion bands, every finger at W 0.42 / L 0.15: NMOS W 0.84, PMOS W 0.84
(the library designer's choice: one band height for both types, two columns; the PMOS is weaker per um,
so the rise is slower than the fall). Sources drop to the rails in met1; the shared drain column is the
Y strap in li1 with an li1 stub to the track before it (Y pin); A is a poly bridge across the two gate
columns in the channel, contacted beside the last column, its li1 pad reaching the next track (A pin).
