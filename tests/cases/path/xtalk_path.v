// two victim nets on the timed path from in to u_rcv/A, each beside an
// aggressor net driven by sg13g2_buf_8; the nets' lengths and loads are in nets.txt
module xtalk_path (in, side_b, agg_in1, agg_in2, out, agg_out1, agg_out2);
  input in, side_b, agg_in1, agg_in2;
  output out, agg_out1, agg_out2;
  wire v1, v2;

  sg13g2_xor2_1 u_xor (.X(v1), .A(in), .B(side_b));
  sg13g2_inv_2 u_inv (.Y(v2), .A(v1));
  sg13g2_inv_2 u_rcv (.Y(out), .A(v2));

  sg13g2_buf_8 u_agg1 (.X(agg_out1), .A(agg_in1));
  sg13g2_buf_8 u_agg2 (.X(agg_out2), .A(agg_in2));
endmodule
