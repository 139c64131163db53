// Two flip-flops and two latches, each D from its own port, enables tied to the clock port
module setup_hold_case (clk, d_ff_inside, d_ff_outside, d_latch_inside, d_latch_outside, q);
  input clk;
  input d_ff_inside;
  input d_ff_outside;
  input d_latch_inside;
  input d_latch_outside;
  output [3:0] q;

  sg13g2_dfrbp_1 ff_inside (.CLK(clk), .D(d_ff_inside), .RESET_B(1'b1), .Q(q[0]), .Q_N());
  sg13g2_dfrbp_1 ff_outside (.CLK(clk), .D(d_ff_outside), .RESET_B(1'b1), .Q(q[1]), .Q_N());
  sg13g2_dlhq_1 latch_inside (.GATE(clk), .D(d_latch_inside), .Q(q[2]));
  sg13g2_dlhq_1 latch_outside (.GATE(clk), .D(d_latch_outside), .Q(q[3]));
endmodule
