// salchain4: four orl12t__salbuf_1 stages in a dual-rail chain, one stage per power-clock phase.
// Stage i is powered by PCi; stage i+1 takes stage i's OUT/OUTB on A/AB.
// Supplies (VPWR, VGND and the VPB/VNB bias pins) are connected by OpenROAD's global connections.
module salchain4 (IN, INB, PC0, PC1, PC2, PC3, OUT, OUTB);
  input IN, INB;
  input PC0, PC1, PC2, PC3;
  output OUT, OUTB;
  wire d0, d0b, d1, d1b, d2, d2b;

  orl12t__salbuf_1 s0 (.A(IN), .AB(INB), .PC(PC0), .OUT(d0),  .OUTB(d0b));
  orl12t__salbuf_1 s1 (.A(d0), .AB(d0b), .PC(PC1), .OUT(d1),  .OUTB(d1b));
  orl12t__salbuf_1 s2 (.A(d1), .AB(d1b), .PC(PC2), .OUT(d2),  .OUTB(d2b));
  orl12t__salbuf_1 s3 (.A(d2), .AB(d2b), .PC(PC3), .OUT(OUT), .OUTB(OUTB));
endmodule
