// Inverter, NAND3 and three-state buffer chain timed against ngspice by check_path.
module path_ci (in, out);
  input in;
  output out;
  wire n1, n2, n3, n4, n5, n6, n7;
  wire spare1, spare2, spare3, spare4;

  // TIMED PATH
  sky130_fd_sc_hd__inv_1   u1 (.A(in), .Y(n1));
  sky130_fd_sc_hd__nand3_1 u2 (.A(n1), .B(1'b1), .C(1'b1), .Y(n2));
  sky130_fd_sc_hd__inv_1   u3 (.A(n2), .Y(n3));
  sky130_fd_sc_hd__nand3_1 u4 (.A(1'b1), .B(n3), .C(1'b1), .Y(n4));
  sky130_fd_sc_hd__nand3_1 u5 (.A(1'b1), .B(1'b1), .C(n4), .Y(n5));
  sky130_fd_sc_hd__inv_1   u6 (.A(n5), .Y(n6));
  sky130_fd_sc_hd__ebufn_2 u7 (.A(n6), .TE_B(1'b0), .Z(n7));
  sky130_fd_sc_hd__inv_1   u8 (.A(n7), .Y(out));

  // SIDE LOADS
  sky130_fd_sc_hd__inv_1   l1 (.A(n1), .Y(spare1));
  sky130_fd_sc_hd__inv_1   l2 (.A(n3), .Y(spare2));
  sky130_fd_sc_hd__nand3_1 l3 (.A(n3), .B(1'b1), .C(1'b1), .Y(spare3));
  sky130_fd_sc_hd__nand3_1 l4 (.A(1'b1), .B(n5), .C(1'b1), .Y(spare4));
endmodule
