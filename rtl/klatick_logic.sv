// Ready logic and output clock gate

`timescale 1ns / 1ps

module klatick_logic (
    input  logic osc,
    input  logic reset_b,
    output logic clk_ready,
    output logic clkout
);

  logic count_enable;
  logic count_clk;

  // Stop the counter clock once ready
  sg13g2_inv_1 ready_inverter (
      .Y(count_enable),
      .A(clk_ready)
  );

  sg13g2_lgcp_1 count_gate (
      .GCLK(count_clk),
      .CLK (osc),
      .GATE(count_enable)
  );

  clock_ready counter (
      .clk      (count_clk),
      .reset_b  (reset_b),
      .clk_ready(clk_ready)
  );

  // Pass OSC whole once ready
  sg13g2_lgcp_1 output_gate (
      .GCLK(clkout),
      .CLK (osc),
      .GATE(clk_ready)
  );

endmodule
