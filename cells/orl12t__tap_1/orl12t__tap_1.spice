* orl12t__tap_1 -- well tap: the ntap ties the n-well (VPB) to VPWR, the ptap ties the substrate
* (VNB) to VGND. No devices. Magic extracts each well tie as a zero-ohm connection between the well
* node and the rail, so the schematic states the two ties the same way.
.subckt orl12t__tap_1 VGND VNB VPB VPWR
R1 VPWR VPB 0
R2 VGND VNB 0
.ends orl12t__tap_1
