# Magic extraction of one cell, one netlist per Magic process.
# Inputs (environment): ORL_GDS, ORL_TOP, ORL_SCHEM (a SPICE file whose .subckt line gives the port
# order -- `overrowlint lvs` passes the cell's interface from overrowlint/cells.py, not the schematic
# under test, whose order readspice would copy; may be empty: Magic's own label order), ORL_MODE (lvs: devices and connectivity; pex: with parasitic capacitance), ORL_OUT.
# Run in a scratch folder: the .ext files land in the current directory.
# Pitfall: a second `extract all` with capacitance in the same session as an LVS extraction wrote
# couplings about 100x too large (tens of fF in a 15 um^2 cell); a fresh process gives sane values.
set gds   $::env(ORL_GDS)
set top   $::env(ORL_TOP)
set schem $::env(ORL_SCHEM)
set mode  $::env(ORL_MODE)
set out   $::env(ORL_OUT)

gds read $gds
load $top
select top cell
expand
if {$schem ne ""} { readspice $schem }

if {$mode eq "lvs"} {
    extract no all
} else {
    extract do local
    extract do capacitance
    extract do coupling
}
extract all
ext2spice lvs
# ports shorted together in the layout come out as 0-ohm resistors (not one merged port)
ext2spice short resistor
if {$mode ne "lvs"} {
    # ext2spice lvs resets the thresholds: set them after it
    ext2spice cthresh 0
    ext2spice rthresh 0
}
ext2spice -o $out
quit -noprompt
