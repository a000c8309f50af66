module dll_ctrl(upd_clk, late, q);
  input upd_clk;
  input late;
  output q;
  wire _0_;
  wire _1_;
  wire late_copy;
  assign late_copy = late;
  DFFHQNx1_ASAP7_75t_R _2_ (
    .CLK(upd_clk),
    .D(_0_),
    .QN(_1_)
  );
  DFFHQNx1_ASAP7_75t_R _3_ (
    .CLK(upd_clk),
    .D(late),
    .QN(q)
  );
  NAND2xp5_ASAP7_75t_R _4_ (
    .A(late_copy),
    .B(_1_),
    .Y(_0_)
  );
endmodule
