module gate_block (a, b, y);
  input a, b;
  output y;
  wire both;

  assign both = a & b;
  bu_inv_1 only (.A(both), .Y(y));
endmodule
