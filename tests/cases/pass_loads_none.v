module pass_none (a, y);
  input a;
  output y;
  wire n;
  bu_inv_1 first (.A(a), .Y(n));
  bu_inv_1 second (.A(n), .Y(y));
endmodule
