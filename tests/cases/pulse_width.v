// Five flip-flops and a latch for the SDC pulse-width limits
module pulse_width_case (clk, clk_high_fail, clk_low_fail, clk_high_pass, clk_low_pass, rst_n, d, q);
  input clk;
  input clk_high_fail;
  input clk_low_fail;
  input clk_high_pass;
  input clk_low_pass;
  input rst_n;
  input d;
  output q;

  wire [4:0] stage;

  sg13g2_dfrbp_1 ff_high_fail (.CLK(clk_high_fail), .D(d), .RESET_B(rst_n), .Q(stage[0]), .Q_N());
  sg13g2_dfrbp_1 ff_low_fail (.CLK(clk_low_fail), .D(stage[0]), .RESET_B(rst_n), .Q(stage[1]), .Q_N());
  sg13g2_dfrbp_1 ff_high_pass (.CLK(clk_high_pass), .D(stage[1]), .RESET_B(rst_n), .Q(stage[2]), .Q_N());
  sg13g2_dfrbp_1 ff_low_pass (.CLK(clk_low_pass), .D(stage[2]), .RESET_B(rst_n), .Q(stage[3]), .Q_N());
  sg13g2_dfrbp_1 ff_plain (.CLK(clk), .D(stage[3]), .RESET_B(rst_n), .Q(stage[4]), .Q_N());
  sg13g2_dlhq_1 latch (.GATE(clk), .D(stage[4]), .Q(q));
endmodule
