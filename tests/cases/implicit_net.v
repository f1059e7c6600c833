// Net n1 is used without a wire declaration.
module implicit (in, out);
  input in;
  output out;
  sky130_fd_sc_hd__inv_1 u1 (.A(in), .Y(n1));
  sky130_fd_sc_hd__inv_1 u2 (.A(n1), .Y(out));
endmodule
