module six_decoders (a, b, c, d, e, f, low, high);
  input a, b, c, d, e, f;
  output [11:0] low;
  output [11:0] high;

  bu_dec2to4_1 low_ab (.A(a), .B(b), .D0(low[0]), .D1(low[1]), .D2(low[2]), .D3(low[3]));
  bu_dec2to4_1 low_cd (.A(c), .B(d), .D0(low[4]), .D1(low[5]), .D2(low[6]), .D3(low[7]));
  bu_dec2to4_1 low_ef (.A(e), .B(f), .D0(low[8]), .D1(low[9]), .D2(low[10]), .D3(low[11]));
  bu_dec2to4i_1 high_ab (.A(a), .B(b), .I0(high[0]), .I1(high[1]), .I2(high[2]), .I3(high[3]));
  bu_dec2to4i_1 high_cd (.A(c), .B(d), .I0(high[4]), .I1(high[5]), .I2(high[6]), .I3(high[7]));
  bu_dec2to4i_1 high_ef (.A(e), .B(f), .I0(high[8]), .I1(high[9]), .I2(high[10]), .I3(high[11]));
endmodule
