// Four-bit magnitude comparator mapped onto inv_1 and nand3_1 by check_mapping.
module map_small (a, b, equal, greater, less);
  input  [3:0] a;
  input  [3:0] b;
  output       equal;
  output       greater;
  output       less;

  assign equal   = a == b;
  assign greater = a > b;
  assign less    = a < b;
endmodule
