module bu_block (a, b, d0, d1, d2, d3, i0, i1, i2, i3);
  input a, b;
  output d0, d1, d2, d3, i0, i1, i2, i3;
  wire a_n, b_n, a_in, b_in;

  bu_inv_1 a_first (.A(a), .Y(a_n));
  bu_inv_1 a_second (.A(a_n), .Y(a_in));
  bu_inv_1 b_first (.A(b), .Y(b_n));
  bu_inv_1 b_second (.A(b_n), .Y(b_in));

  bu_dec2to4_1 low (.A(a_in), .B(b_in), .D0(d0), .D1(d1), .D2(d2), .D3(d3));
  bu_dec2to4i_1 high (.A(a_in), .B(b_in), .I0(i0), .I1(i1), .I2(i2), .I3(i3));
endmodule
