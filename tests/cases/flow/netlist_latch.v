module cal_search(clk, d, q, r);
  input clk;
  input d;
  output q;
  output r;
  wire n1;
  sg13g2_dlhq_1 hold_a (
    .D(d),
    .GATE(clk),
    .Q(n1)
  );
  \$_DLATCH_P_  \hold_b  (
    .D(n1),
    .E(clk),
    .Q(r)
  );
  sg13g2_dfrbpq_1 \state$_DFF_N_  (.CLK(clk), .D(n1), .Q(q), .RESET_B(d));
  sg13g2_inv_1 _1_ (.A(d), .Y());
endmodule
