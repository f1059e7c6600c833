// Two-input NAND view that ABC maps to, put back as nand3_1 with C tied high.
module zd_map_nand2 (A, B, Y);
  input A, B;
  output Y;
  sky130_fd_sc_hd__nand3_1 _TECHMAP_REPLACE_ (.A(A), .B(B), .C(1'b1), .Y(Y));
endmodule
