module pass_flat (a, b, d1, y, z);
  input a, b;
  output d1, y, z;
  bu_dec2to4_1 dec (.A(a), .B(b), .D0(), .D1(d1), .D2(), .D3());
  bu_inv_1 first (.A(d1), .Y(y));
  bu_inv_1 second (.A(d1), .Y(z));
endmodule
