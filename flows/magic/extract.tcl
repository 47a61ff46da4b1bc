# Magic extraction of one cell: LVS netlist, then netlist with parasitic capacitance.
# Inputs (environment): ORL_GDS, ORL_TOP, ORL_SCHEM (schematic, gives the port order; may be
# empty), ORL_LVS (output LVS netlist), ORL_PEX (output parasitic netlist). Run in a scratch folder:
# the .ext files land in the current directory.
set gds   $::env(ORL_GDS)
set top   $::env(ORL_TOP)
set schem $::env(ORL_SCHEM)
set lvs   $::env(ORL_LVS)
set pex   $::env(ORL_PEX)

gds read $gds
load $top
select top cell
expand
if {$schem ne ""} { readspice $schem }

# LVS netlist
extract no all
extract all
ext2spice lvs
# ports shorted together in the layout come out as 0-ohm resistors (not one merged port)
ext2spice short resistor
ext2spice -o $lvs

# parasitic netlist: ext2spice lvs resets cthresh, so set thresholds after it
extract do local
extract do capacitance
extract do coupling
extract all
ext2spice lvs
ext2spice short resistor
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice -o $pex
quit -noprompt
