* orl12t__tap_1 -- well tap: ntap ties the n-well (VPB) to VPWR, ptap ties the substrate (VNB) to VGND.
* No devices; the well ties are connections, so the cell's nets are VPWR=VPB and VGND=VNB.
.subckt orl12t__tap_1 VGND VNB VPB VPWR
.ends orl12t__tap_1
