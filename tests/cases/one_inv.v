// One inverter from the input port to the output port.
module one_inv (in, out);
  input in;
  output out;
  sky130_fd_sc_hd__inv_1 u1 (.A(in), .Y(out));
endmodule
