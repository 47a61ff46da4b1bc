* study_and2_fc -- STUDY VARIANT, not a library cell (issue 5 section 1, reports/topology.md).
* The 12-device "fully connected" SAL AND/NAND: 10 NMOS + the cross-coupled PMOS pair on PC.
*   PC side:     PC-[B]-n1, n1-[A]-OUT, n1-[AB]-OUTB, PC-[BB]-OUTB
*   ground side: VGND-[B]-g1, g1-[A]-OUTB, g1-[AB]-OUT, VGND-[BB]-OUT
*   cross-coupled NMOS OUT/OUTB to VGND and PMOS OUT/OUTB to PC, as salbuf.
* Internal nodes n1, g1: for B=1 n1 is a path node from PC and g1 is grounded; for B=0 one of them
* hangs off the high output OUTB and the other is tied to the low output OUT.
* Pins in the order of the library cells (orl12t__saland2_1).
.subckt study_and2_fc A AB B BB PC OUT OUTB VGND VNB VPB VPWR
XP1 OUT OUTB PC VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP2 OUTB OUT PC VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN1 n1 B PC VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 OUT A n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN3 OUTB AB n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN4 OUTB BB PC VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN5 g1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN6 OUTB A g1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN7 OUT AB g1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN8 OUT BB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN9 OUT OUTB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN10 OUTB OUT VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends study_and2_fc
