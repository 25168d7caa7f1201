module low_stage (a, b, y0, y1, d1, d2);
  input a, b;
  output y0, y1, d1, d2;
  wire a_n, b_n, d0, d3;

  bu_inv_1 a_buffer (.A(a), .Y(a_n));
  bu_inv_1 b_buffer (.A(b), .Y(b_n));
  bu_dec2to4_1 decoder (.A(a_n), .B(b_n), .D0(d0), .D1(d1), .D2(d2), .D3(d3));
  bu_inv_1 y0_buffer (.A(d0), .Y(y0));
  bu_inv_1 y1_buffer (.A(d3), .Y(y1));
endmodule

module high_stage (a, b, y0, y1, i1, i2);
  input a, b;
  output y0, y1, i1, i2;
  wire a_n, b_n, i0, i3;

  bu_inv_1 a_buffer (.A(a), .Y(a_n));
  bu_inv_1 b_buffer (.A(b), .Y(b_n));
  bu_dec2to4i_1 decoder (.A(a_n), .B(b_n), .I0(i0), .I1(i1), .I2(i2), .I3(i3));
  bu_inv_1 y0_buffer (.A(i0), .Y(y0));
  bu_inv_1 y1_buffer (.A(i3), .Y(y1));
endmodule

module dense_chain (a, b, y0, y1, taps);
  input a, b;
  output y0, y1;
  output [23:0] taps;
  wire [21:0] chain;

  low_stage s0 (.a(a), .b(b), .y0(chain[0]), .y1(chain[1]), .d1(taps[0]), .d2(taps[1]));
  high_stage s1 (.a(chain[0]), .b(chain[1]), .y0(chain[2]), .y1(chain[3]), .i1(taps[2]), .i2(taps[3]));
  low_stage s2 (.a(chain[2]), .b(chain[3]), .y0(chain[4]), .y1(chain[5]), .d1(taps[4]), .d2(taps[5]));
  high_stage s3 (.a(chain[4]), .b(chain[5]), .y0(chain[6]), .y1(chain[7]), .i1(taps[6]), .i2(taps[7]));
  low_stage s4 (.a(chain[6]), .b(chain[7]), .y0(chain[8]), .y1(chain[9]), .d1(taps[8]), .d2(taps[9]));
  high_stage s5 (.a(chain[8]), .b(chain[9]), .y0(chain[10]), .y1(chain[11]), .i1(taps[10]), .i2(taps[11]));
  low_stage s6 (.a(chain[10]), .b(chain[11]), .y0(chain[12]), .y1(chain[13]), .d1(taps[12]), .d2(taps[13]));
  high_stage s7 (.a(chain[12]), .b(chain[13]), .y0(chain[14]), .y1(chain[15]), .i1(taps[14]), .i2(taps[15]));
  low_stage s8 (.a(chain[14]), .b(chain[15]), .y0(chain[16]), .y1(chain[17]), .d1(taps[16]), .d2(taps[17]));
  high_stage s9 (.a(chain[16]), .b(chain[17]), .y0(chain[18]), .y1(chain[19]), .i1(taps[18]), .i2(taps[19]));
  low_stage s10 (.a(chain[18]), .b(chain[19]), .y0(chain[20]), .y1(chain[21]), .d1(taps[20]), .d2(taps[21]));
  high_stage s11 (.a(chain[20]), .b(chain[21]), .y0(y0), .y1(y1), .i1(taps[22]), .i2(taps[23]));
endmodule
