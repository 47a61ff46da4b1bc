// a netlist instantiating a kit cell: not an orl12t logic cell
module badblk (A, AB, PC0, Y, YB);
  input A, AB, PC0;
  output Y, YB;
  orl12t__salbuf_1 u0 (.A(A), .AB(AB), .PC(PC0), .OUT(n), .OUTB(nb));
  sky130_fd_sc_hd__buf_1 u1 (.A(n), .X(Y));
endmodule
