* orl12t__fill_1 -- filler: rails, n-well and implants only, no devices.
.subckt orl12t__fill_1 VGND VNB VPB VPWR
.ends orl12t__fill_1
