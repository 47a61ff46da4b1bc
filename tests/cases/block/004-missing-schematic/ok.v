// a good netlist whose LVS schematic is not where --spice says
module okblk (A, AB, PC0, Y, YB);
  input A, AB, PC0;
  output Y, YB;
  orl12t__salbuf_1 u0 (.A(A), .AB(AB), .PC(PC0), .OUT(Y), .OUTB(YB));
endmodule
