// Clock ready counter

`timescale 1ns / 1ps

module clock_ready (
    input  logic clk,
    input  logic reset_b,
    output logic clk_ready
);

  logic [3:0] count;
  logic       reset_n;

`ifdef SYNTHESIS
  assign reset_n = reset_b;
`else
  // A RESET_B already low at time zero raises no falling edge in simulation, so the
  // flops would stay unknown. Hold the internal reset high until time zero has begun,
  // then let it follow RESET_B, which replays that edge.
  logic started = 1'b0;
  initial #0 started = 1'b1;
  assign reset_n = reset_b || !started;
`endif

  // Count rising edges until the 16th, then hold
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      count     <= 4'd0;
      clk_ready <= 1'b0;
    end else if (!clk_ready) begin
      count <= count + 4'd1;
      if (count == 4'd15) clk_ready <= 1'b1;
    end
  end

endmodule
