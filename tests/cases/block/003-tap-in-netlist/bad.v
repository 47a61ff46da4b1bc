// the tap cell is the flow's to place (tapcell), not the netlist's
module tapblk (A, AB, PC0, Y, YB);
  input A, AB, PC0;
  output Y, YB;
  orl12t__salbuf_1 u0 (.A(A), .AB(AB), .PC(PC0), .OUT(Y), .OUTB(YB));
  orl12t__tap_1 t0 ();
endmodule
