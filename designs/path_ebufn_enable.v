// Three-state buffer enabled from the path input, timed against ngspice by check_path.
module path_ebufn_enable (in, out);
  input in;
  output out;
  wire n1, n2, n3;

  // TIMED PATH
  sky130_fd_sc_hd__inv_1   u1 (.A(in), .Y(n1));
  sky130_fd_sc_hd__ebufn_2 u2 (.A(1'b1), .TE_B(n1), .Z(n2));
  sky130_fd_sc_hd__inv_1   u3 (.A(n2), .Y(n3));
  sky130_fd_sc_hd__inv_1   u4 (.A(n3), .Y(out));
endmodule
