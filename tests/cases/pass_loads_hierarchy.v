module pass_inner (a, b, q, y);
  input a, b;
  output q, y;
  bu_dec2to4i_1 dec (.A(a), .B(b), .I0(), .I1(), .I2(q), .I3());
  bu_inv_1 inner (.A(q), .Y(y));
endmodule

module pass_outer (a, b, y, z, w);
  input a, b;
  output y, z, w;
  wire q;
  pass_inner block (.a(a), .b(b), .q(q), .y(y));
  bu_inv_1 first (.A(q), .Y(z));
  bu_inv_1 second (.A(q), .Y(w));
endmodule
