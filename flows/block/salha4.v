// salha4: the proof block of the core SAL cells, four power-clock phases, every logic cell used.
// A dual-rail half adder and an OR built from it, one gate level per phase:
//   phase 0 (PC0): salbuf  a0 = A,           salbuf  b0 = B            (input stage)
//   phase 1 (PC1): saland2 c1 = a0 & b0,     salxor2 s1 = a0 ^ b0      (half adder)
//   phase 2 (PC2): salbuf  c2 = c1,          salbuf  s2 = s1           (carry and sum held)
//   phase 3 (PC3): salxor2 Y  = c2 ^ s2 (= A | B, since c and s never both are 1),
//                  salbuf  C  = c2 (= A & B)
//   CMOS observe output: inv_1 CN = not C, powered from the rails. It isolates the adiabatic rail C
//   from whatever the block's CN output drives (a pad, a probe: up to the inverter's 25 fF
//   max_capacitance, where C itself is specified up to 10 fF); C sees only the inverter's input
//   (2.9 fF). CN is low while C holds its 1 in the hold phase and high otherwise.
// Every signal is a dual-rail pair (x, xb). Supplies (VPWR, VGND and the VPB/VNB bias pins) are
// connected by OpenROAD's global connections.
module salha4 (A, AB, B, BB, PC0, PC1, PC2, PC3, Y, YB, C, CB, CN);
  input A, AB, B, BB;
  input PC0, PC1, PC2, PC3;
  output Y, YB, C, CB, CN;
  wire a0, a0b, b0, b0b, c1, c1b, s1, s1b, c2, c2b, s2, s2b;

  orl12t__salbuf_1  u_a0 (.A(A),  .AB(AB),  .PC(PC0), .OUT(a0), .OUTB(a0b));
  orl12t__salbuf_1  u_b0 (.A(B),  .AB(BB),  .PC(PC0), .OUT(b0), .OUTB(b0b));
  orl12t__saland2_1 u_c1 (.A(a0), .AB(a0b), .B(b0), .BB(b0b), .PC(PC1), .OUT(c1), .OUTB(c1b));
  orl12t__salxor2_1 u_s1 (.A(a0), .AB(a0b), .B(b0), .BB(b0b), .PC(PC1), .OUT(s1), .OUTB(s1b));
  orl12t__salbuf_1  u_c2 (.A(c1), .AB(c1b), .PC(PC2), .OUT(c2), .OUTB(c2b));
  orl12t__salbuf_1  u_s2 (.A(s1), .AB(s1b), .PC(PC2), .OUT(s2), .OUTB(s2b));
  orl12t__salxor2_1 u_y3 (.A(c2), .AB(c2b), .B(s2), .BB(s2b), .PC(PC3), .OUT(Y), .OUTB(YB));
  orl12t__salbuf_1  u_c3 (.A(c2), .AB(c2b), .PC(PC3), .OUT(C), .OUTB(CB));
  orl12t__inv_1     u_cn (.A(C), .Y(CN));
endmodule
