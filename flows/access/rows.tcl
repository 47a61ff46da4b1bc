# A DEF of rows holding given cells, written by OpenROAD (overrowlint access-compare --kit-rows): the
# placements are computed in Python (overrowlint/checks/access_openroad.py kit_rows); OpenROAD makes the
# rows on the site (N / FS alternately from y = 0, the die's full width), the platform's track grid
# (make_tracks.tcl) and writes the DEF, so that both pin-access checks read the same rows.
# Run: openroad -exit -no_init -threads 1 rows.tcl, with the environment:
#   RA_TECH_LEF  tech LEF            RA_LEFS  library LEF(s), one per line     RA_SITE  row site
#   RA_TRACKS    make_tracks.tcl     RA_DIE   "width height" (DBU)             RA_OUT   DEF to write
#   RA_PLACEMENTS  file, one line per instance: name master x y orient (DBU, DEF orientation)
proc env_req {name} {
    if {![info exists ::env($name)]} { error "environment variable $name is not set" }
    return $::env($name)
}
read_lef [env_req RA_TECH_LEF]
foreach l [split [env_req RA_LEFS] "\n"] { if {[string trim $l] ne ""} { read_lef $l } }
set db [ord::get_db]
set chip [odb::dbChip_create $db [$db getTech]]
set block [odb::dbBlock_create $chip rows]
$block setDefUnits [[$db getTech] getDbUnitsPerMicron]
lassign [env_req RA_DIE] w h
$block setDieArea [odb::new_Rect 0 0 $w $h]
set site "NULL"
foreach lib [$db getLibs] {
    set s [$lib findSite [env_req RA_SITE]]
    if {$s != "NULL"} { set site $s }
}
if {$site == "NULL"} { error "SITE [env_req RA_SITE] not found in the LEFs" }
set sw [$site getWidth]
set sh [$site getHeight]
for {set i 0} {$i * $sh < $h} {incr i} {
    odb::dbRow_create $block ROW_$i $site 0 [expr {$i * $sh}] [expr {$i % 2 ? "MX" : "R0"}] HORIZONTAL \
        [expr {$w / $sw}] $sw
}
source [env_req RA_TRACKS]
set orient {N R0 FN MY FS MX S R180}
set fh [open [env_req RA_PLACEMENTS] r]
while {[gets $fh line] >= 0} {
    if {[string trim $line] eq ""} continue
    lassign $line name master x y o
    set m [$db findMaster $master]
    if {$m == "NULL"} { error "master $master not found in the LEFs" }
    set inst [odb::dbInst_create $block $m $name]
    $inst setOrient [dict get $orient $o]
    $inst setLocation $x $y
    $inst setPlacementStatus PLACED
}
close $fh
write_def [env_req RA_OUT]
