module constant_block (a, y, spare);
  input a;
  output y, spare;

  bu_inv_1 only (.A(a), .Y(y));
  assign spare = 1'b1;
endmodule
