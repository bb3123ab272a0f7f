module adpll_logic (ref_clk, early, q, qn);
  input ref_clk;
  input early;
  output q;
  output qn;
  wire high;

  TIEHIx1_ASAP7_75t_L _0_ (
    .H(high)
  );
  DFFASRHQNx1_ASAP7_75t_L flop0 (
    .CLK(ref_clk),
    .D(early),
    .RESETN(high),
    .SETN(high),
    .QN(qn)
  );
  INVx1_ASAP7_75t_L _1_ (
    .A(early),
    .Y(q)
  );
endmodule
