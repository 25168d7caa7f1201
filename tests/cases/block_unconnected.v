module open_block (a, d0, d1, d2, d3);
  input a;
  output d0, d1, d2, d3;

  bu_dec2to4_1 decoder (.A(a), .B(), .D0(d0), .D1(d1), .D2(d2), .D3(d3));
endmodule
