# The grid rule (`overrowlint grid`)

`overrowlint grid` checks a library's abstract (LEF) against its own placement grid and against our
template's pin rule. The module doc of `overrowlint/checks/grid.py` is the source; this page states it.

| sub-check | a cell passes when |
|---|---|
| `site_width` | its SIZE width is a whole number (>= 1) of its SITE's width |
| `row_height` | its SIZE height equals its SITE's height (a double-height site: twice the row) |
| `site_name` | its SITE is one of the library's rows: the checked site (`--site`; orl12t `unit12t`, sky130_fd_sc_hd `unithd`) or a site of the LEF inputs of the same class and width whose height is a whole multiple of it (`unithddbl`, 5.44 um) |
| `pin_on_grid` | every signal pin (USE SIGNAL / CLOCK / unset) holds a track crossing of the library's grid: the square of side max(pin layer WIDTH, cut size) centred on the crossing lies on the pin |
| `pin_outside` | every signal pin lies inside the cell boundary (0,0)-(width,height); power and ground pins are rails centred on the cell edges and are not checked |

One cause gives one finding: a cell 5.44 um tall declaring `unithd` while `unithddbl` exists gets one
`row_height` finding naming the site to declare (three sky130_fd_sc_hd cells do:
`lpflow_lsbuf_lh_hl_isowell_tap_4`, `lpflow_lsbuf_lh_isowell_4`, `lpflow_lsbuf_lh_isowell_tap_4`); a pin
reaching outside the cell gets `pin_outside` alone (its grid check waits until it is inside).

**Track crossings.** A pin on routing layer L is taken at a crossing of L's own tracks (its DIRECTION:
a VERTICAL layer's tracks are x = OFFSET + k*PITCH) with the tracks of the adjacent routing layer of the
other direction reached through the smaller cut (ties: the layer above). On SKY130: li1 x met1 through
mcon (square 0.17), met1 x met2 through via (0.15), met2 x met1 through via (0.15). Tracks are taken from
the cell origin (the core origin on the track grid), crossings inside the cell.

**Not routability.** This is the rule our template draws pins to (issue 2), so that a router needs no
off-grid access. A pin off the grid is not a claim that the router cannot reach it: OpenROAD routes every
off-grid li1 pin of sky130_fd_sc_hd with 0 violations (issue 7: it reaches them through mcon on met1 tracks). Whether the pins of a
placed row can be reached is `overrowlint access`'s check (issue 8).

**Inputs, named in every report header** (grid.txt `#` lines, grid.json `inputs`, `sites`, `grid`):
- the LEF files, a tech LEF read first (`--tech`, or as the first positional LEF);
- the sites of the rows (name, width, height, class, symmetry, file);
- the track grid: for orl12t without a tech LEF, `overrowlint/template.py` (`TRACK_LAYERS`, `TRACK_CUTS`,
  equal to the kit's tech LEF: tests/checks/test_grid.py); otherwise the tech LEF's routing layers
  (DIRECTION, PITCH, OFFSET, WIDTH) and cut layers (WIDTH, or the smallest cut of the tech LEF's VIAs);
  `--tracks make_tracks.tcl` replaces the offset and pitch of each layer it names.
A library that is not orl12t, given without a tech LEF, is bad input (exit 2 naming what is missing): it
is never checked on our grid. A layer whose OFFSET the inputs do not state is bad input too (no guessed
default): give its make_tracks.tcl.

Run: `overrowlint grid lib/orl12t/orl12t.lef` (`make grid`, 0 findings, a `make check` gate);
`overrowlint grid --kit sky130_fd_sc_hd` (`make grid-hd`: the kit's LEF, techlef/sky130_fd_sc_hd__nom.tlef,
make_tracks.tcl of the sky130hd platform; findings are the report); another kit:
`overrowlint grid --tech KIT.tlef LIB.lef [--tracks make_tracks.tcl]`. Exit 0 clean, 1 findings, 2 bad input
(missing, truncated or malformed LEF, a directory given as a file, an unknown cell or site, a report folder
that cannot be written).
