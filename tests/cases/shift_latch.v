// Shift register with asynchronous active-low reset, and a high-enable latch
module shift_latch (clk, rst_n, d, gate, q, held);
  input clk;
  input rst_n;
  input d;
  input gate;
  output q;
  output held;

  reg [3:0] stages;

  always @(posedge clk or negedge rst_n)
    if (!rst_n)
      stages <= 4'b0;
    else
      stages <= {stages[2:0], d};

  assign q = stages[3];

  // Yosys warns on every behavioural latch, so we place its generic
  // high-enable latch cell (read with read_verilog -icells).
  \$_DLATCH_P_ hold (.E(gate), .D(stages[3]), .Q(held));
endmodule
