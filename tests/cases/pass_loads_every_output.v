module pass_every (a, b, y0, y1, y2, y3, z0, z1, z2, z3);
  input a, b;
  output y0, y1, y2, y3, z0, z1, z2, z3;
  wire d0, d1, d2, d3, i0, i1, i2, i3;
  bu_dec2to4_1 low (.A(a), .B(b), .D0(d0), .D1(d1), .D2(d2), .D3(d3));
  bu_dec2to4i_1 high (.A(a), .B(b), .I0(i0), .I1(i1), .I2(i2), .I3(i3));
  bu_inv_1 r0 (.A(d0), .Y(y0));
  bu_inv_1 r1 (.A(d1), .Y(y1));
  bu_inv_1 r2 (.A(d2), .Y(y2));
  bu_inv_1 r3 (.A(d3), .Y(y3));
  bu_inv_1 s0 (.A(i0), .Y(z0));
  bu_inv_1 s1 (.A(i1), .Y(z1));
  bu_inv_1 s2 (.A(i2), .Y(z2));
  bu_inv_1 s3 (.A(i3), .Y(z3));
endmodule
