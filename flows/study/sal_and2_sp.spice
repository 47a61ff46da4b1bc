* study_and2_sp -- STUDY VARIANT, not a library cell (issue 5 section 1, reports/topology.md).
* The 12-device series-parallel SAL AND/NAND: 10 NMOS + the cross-coupled PMOS pair on PC.
*   PC side:     PC-[A]-x-[B]-OUT (series), PC-[AB]-OUTB and PC-[BB]-OUTB (parallel)
*   ground side: OUTB-[A]-y-[B]-VGND (series), OUT-[AB]-VGND and OUT-[BB]-VGND (parallel)
*   cross-coupled NMOS OUT/OUTB to VGND and PMOS OUT/OUTB to PC, as salbuf.
* Internal nodes x, y: both float when A=B=0 (no device touching them conducts).
* Pins in the order of the library cells (orl12t__saland2_1).
.subckt study_and2_sp A AB B BB PC OUT OUTB VGND VNB VPB VPWR
XP1 OUT OUTB PC VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP2 OUTB OUT PC VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN1 x A PC VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 OUT B x VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN3 OUTB AB PC VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN4 OUTB BB PC VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN5 y A OUTB VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN6 VGND B y VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN7 OUT AB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN8 OUT BB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN9 OUT OUTB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN10 OUTB OUT VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends study_and2_sp
