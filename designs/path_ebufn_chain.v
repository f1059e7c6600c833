// Four three-state buffers in a chain, timed against ngspice by check_path.
module path_ebufn_chain (in, out);
  input in;
  output out;
  wire n1, n2, n3;

  // TIMED PATH
  sky130_fd_sc_hd__ebufn_2 u1 (.A(in), .TE_B(1'b0), .Z(n1));
  sky130_fd_sc_hd__ebufn_2 u2 (.A(n1), .TE_B(1'b0), .Z(n2));
  sky130_fd_sc_hd__ebufn_2 u3 (.A(n2), .TE_B(1'b0), .Z(n3));
  sky130_fd_sc_hd__ebufn_2 u4 (.A(n3), .TE_B(1'b0), .Z(out));
endmodule
