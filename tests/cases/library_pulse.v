// Clock pins tied straight to the clock port, so they see its transition
module library_pulse_case (clk, rst_n, d, q, held);
  input clk;
  input rst_n;
  input d;
  output q;
  output held;

  sg13g2_dfrbp_1 ff (.CLK(clk), .D(d), .RESET_B(rst_n), .Q(q), .Q_N());
  sg13g2_dlhq_1 latch (.GATE(clk), .D(d), .Q(held));
endmodule
