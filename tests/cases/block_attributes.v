(* top = 1 *)
module attributed_block (a, b, d0, d1, d2, d3);
  parameter STAGES = 2;
  localparam LAST = STAGES - 1;
  input a, b;
  output d0, d1, d2, d3;
  (* keep *) wire a_n, b_n;

  (* keep, src = "decoder.v:12" *) bu_inv_1 a_buffer (.A(a), .Y(a_n));
  (* keep *) bu_inv_1 b_buffer (.A(b), .Y(b_n));
  bu_dec2to4_1 decoder (.A(a_n), .B(b_n), .D0(d0), .D1(d1), .D2(d2), .D3(d3));
endmodule
