module shorted_block (a, b, y);
  input a, b;
  output y;

  bu_inv_1 first (.A(a), .Y(y));
  bu_inv_1 second (.A(b), .Y(y));
endmodule
