# overrowlint kit on sky130_fd_sc_hd: the findings, judged

`overrowlint kit --kit sky130_fd_sc_hd -j 8` (the kit's LEF, GDS, nom tech LEF, tt Liberty, site unithd, the
platform's make_tracks.tcl), the run `make bench` makes of it (build/bench/sky130_fd_sc_hd-8cores, the
command `make kit-hd` runs, confined to 8 cores by taskset) on 0ac49ec, 2026-12-17: complete in 415.9 s,
437 LEF macros (446 GDS cells), 808 findings. The full report is that folder's kit.md with each check's own
report and PNGs beside it; this page keeps the counts and judges a sample of the findings, each by reading
the geometry it names (LEF, GDS), with the evidence.

| check | exit | findings | of which | seconds |
|---|---|---|---|---|
| grid | 1 | 164 | 160 pin off the track grid, 3 row height, 1 pin outside its cell | 4.9 |
| abut | 1 | 434 | 184 failing ordered pairs (29 class pairs: 183 KLayout, 8 Magic), 250 DRC errors of cells' own (probe_p_8 70, probec_p_8 172, tapvgnd_1 4, tapvgnd2_1 4) | 136.6 |
| wells | 1 | 191 | 129 psdm, 39 nsdm, 23 nwell band edges (93 cells); LU.2/LU.3: no block given | 3.6 |
| lefgds | 1 | 19 | 17 SIZE / outline, 2 OBS | 8.7 |
| access | 0 | 0 | 238 729 pins in 57 406 instances of the generated rows: every pin reachable | 412.5 |
| balance | 0 | 0 | no dual-rail cell (the 29 Q/Q_N flip-flops are not complementary rails of one gate) | 1.8 |

## Judged (a sample per kind; every one of these is true)

- **grid, pin off grid** -- sky130_fd_sc_hd__a211o_2, pin B1: the LEF gives one li1 rectangle
  `RECT 2.620 1.045 3.070 1.275`. The li1 tracks of make_tracks.tcl are x = 0.23 + k 0.46 (2.53, 2.99) and
  the met1 tracks y = 0.17 + k 0.34 (1.19); at the crossing (2.990, 1.190) a 0.17 um via square reaches
  x 2.905..3.075 and y 1.105..1.275: 5 nm past the pin's right edge (3.070). No crossing holds the square,
  so a router must reach B1 off the track grid. True as stated. `overrowlint access` still reaches it
  (an off-grid pin is not a routability claim; access 0 above, and OpenROAD agrees pin by pin: reports/access.md).
- **grid, row height** -- sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4: `SIZE 7.360 BY 5.440 ; SITE unithd ;`.
  unithd is 2.72 high; the tech LEF has unithddbl (5.44) for such cells. True: the LEF declares the wrong site
  (OpenROAD would place it on single-height rows by its SIZE, its declared site says otherwise).
- **grid, pin outside** -- sky130_fd_sc_hd__probec_p_8, pin X spans (-1.260, -1.105)-(2.760, 3.825) in a
  5.52 x 2.72 cell: the probe pad reaches past the cell on every side but the right. True (by design of a
  probe cell, but a placer must know it).
- **abut, failing pair** -- sky130_fd_sc_hd__lpflow_decapkapwr_12 (R0) left of sky130_fd_sc_hd__and2_0 (R0):
  the kit's KLayout deck marks npc.2 (npc spacing < 0.27 um) at the shared edge, box (0.0, 1.345)-(0.16,
  1.692) from the edge: each cell's npc ends close to its own edge, together they are closer than 0.27.
  True: the deck flags it on that abutment (and on none of the two cells alone).
- **abut, own errors of a cell that stands for no edge class** -- sky130_fd_sc_hd__tapvgnd_1 and
  tapvgnd2_1: Magic (met1.6) and the KLayout deck (m1.6, met1 area < 0.083 um2) mark a met1 island of
  0.29 x 0.23 um (0.0667 um2), tapvgnd_1's at (0.085, 2.095)-(0.375, 2.325), tapvgnd2_1's at (0.085, 1.755)-
  (0.375, 1.985), touching
  neither rail (they end at y 0.24 and start at 2.48). True: the cells break m1.6 by themselves. Before every
  cell was placed in abut's DRC layout (issue 21) neither was checked, as neither stands for an edge class.
- **abut, own errors** -- sky130_fd_sc_hd__probe_p_8: Magic marks met5.2 (met5 spacing < 1.6 um) inside the
  cell, at (1.25, 0.56)-(4.27, 0.68), also on the cell alone. True: the cell breaks met5.2 by itself.
- **wells, psdm step** -- sky130_fd_sc_hd__a21bo_1: its psdm at the left edge starts at y 1.725 where 748 of
  the 864 cell edges of the library start it at 1.355: a 0.380 x 0.370 um step within psd.2 (0.38) of the
  edge. True as a template finding (the band is not flush with the library's common profile); it makes no
  DRC error on abutment: abut above finds no psdm rule in any of the 770 884 ordered pairs.
- **wells, nwell** -- sky130_fd_sc_hd__dlclkp_1: the n-well at its left edge misses x 0.995..1.270, y
  1.305..1.355 (0.275 x 0.050 um) of the common band 1.305..2.910, within nwell.2a (1.27) of the edge: a notch
  a neighbour's well cannot fill. sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4: a 0.620 x 1.605 um gap at the
  left edge and well above the band (y 2.910..4.135) at both edges: its isolated second well of a
  double-height level shifter. True as template findings (as for psdm, abut finds no nwell rule broken).
- **lefgds, SIZE** -- sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4: LEF box 7.360 x 5.440, GDS outline on 236/0
  only 7.360 x 2.720 (areaid.standardc covers 5.440). True: the outline layer covers one row of a
  double-height cell. And sky130_fd_sc_hd__tap_1 (with fill_*, tapvgnd*, tapvpwrvgnd_1, probec_p_8): no
  outline on 236/0 at all (areaid.standardc 81/4 gives 0.46 x 2.72). True.
- **lefgds, OBS** -- sky130_fd_sc_hd__probe_p_8: a met5 piece (1.250 1.945 4.270 1.950), 0.0151 um^2, under no
  LEF pin or OBS. True: a router would not know of that metal.

No finding was judged false. Counts and times move with the kit version and the machine; rerun
`make kit-hd` to compare.
