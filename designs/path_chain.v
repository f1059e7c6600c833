// Chain through every cell of the library, timed against ngspice by check_path.
module path_chain (in, out);
  input in;
  output out;
  wire n1, n2, n3, n4, n5, n6;
  wire spare1, spare2, spare3, spare4;

  // TIMED PATH
  sky130_fd_sc_hd__inv_1    u1 (.A(in), .Y(n1));
  sky130_fd_sc_hd__inv_4    u2 (.A(n1), .Y(n2));
  sky130_fd_sc_hd__nand3_1  u3 (.A(n2), .B(1'b1), .C(1'b1), .Y(n3));
  sky130_fd_sc_hd__a22oi_1  u4 (.A1(n3), .A2(1'b1), .B1(1'b0), .B2(1'b0), .Y(n4));
  sky130_fd_sc_hd__mux2_1   u5 (.A0(n4), .A1(1'b0), .S(1'b0), .X(n5));
  sky130_fd_sc_hd__ebufn_2  u6 (.A(n5), .TE_B(1'b0), .Z(n6));
  sky130_fd_sc_hd__inv_1    u7 (.A(n6), .Y(out));

  // SIDE LOADS
  sky130_fd_sc_hd__inv_1    l1 (.A(n2), .Y(spare1));
  sky130_fd_sc_hd__nand3_1  l2 (.A(1'b1), .B(n3), .C(1'b1), .Y(spare2));
  sky130_fd_sc_hd__a22oi_1  l3 (.A1(1'b1), .A2(n4), .B1(1'b0), .B2(1'b1), .Y(spare3));
  sky130_fd_sc_hd__inv_4    l4 (.A(n5), .Y(spare4));
endmodule
