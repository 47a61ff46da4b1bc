.subckt orl12t__salbuf_1 A AB OUT OUTB PC VGND VPWR
X0 OUT A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
C0 OUT VGND 2.01f
C1 OUT A 1.0f
C2 A VGND 0.5f
.ends
