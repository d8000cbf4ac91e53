// Ready logic self-check

`timescale 1ns / 1ps

module klatick_logic_tb;

  localparam realtime Period = 1000ns;
  localparam realtime HighTime = 40ns;
  localparam realtime Settle = 5ns;

  logic osc = 1'b0;
  // Start RESET_B low before time zero, with no edge, as the co-simulation does
  logic reset_b = 1'b0;
  logic clk_ready;
  logic clkout;

  int failures = 0;
  int reset_unknowns = 0;
  int edges = 0;
  realtime osc_rise = 0;
  realtime osc_fall = 0;

  klatick_logic dut (
      .osc      (osc),
      .reset_b  (reset_b),
      .clk_ready(clk_ready),
      .clkout   (clkout)
  );

  // Run the oscillator
  always begin
    #(Period - HighTime) osc = 1'b1;
    #(HighTime) osc = 1'b0;
  end

  // Count OSC rising edges since reset release
  always @(posedge reset_b) edges = 0;

  always @(posedge osc) begin
    osc_rise = $realtime;
    if (reset_b) edges = edges + 1;
  end

  always @(negedge osc) osc_fall = $realtime;

  // Check outputs after each OSC edge
  always @(osc) begin
    #(Settle);
    check_outputs(osc);
  end

  // Check that CLKOUT edges are OSC edges
  always @(posedge clkout)
    if ($realtime != osc_rise) fail($sformatf("CLKOUT rose at %0t, not with OSC", $realtime));

  always @(negedge clkout)
    if ($realtime != osc_fall) fail($sformatf("CLKOUT fell at %0t, not with OSC", $realtime));

  // Check that the counter clock stops once ready
  always @(posedge dut.count_clk)
    if (clk_ready === 1'b1) fail($sformatf("counter clocked at %0t after ready", $realtime));

  task automatic fail(input string message);
    failures++;
    $display("FAIL: %s", message);
  endtask

  task automatic check_outputs(input logic osc_level);
    logic ready_expected;
    logic clkout_expected;

    if ($isunknown(clk_ready) || $isunknown(clkout)) begin
      if (!reset_b) reset_unknowns++;
      fail($sformatf("unknown output at %0t: clk_ready %b clkout %b", $realtime, clk_ready, clkout));
      return;
    end

    ready_expected  = reset_b && edges >= 16;
    clkout_expected = reset_b && osc_level && edges >= 17;
    if (clk_ready !== ready_expected)
      fail($sformatf("clk_ready %b at %0t after edge %0d", clk_ready, $realtime, edges));
    if (clkout !== clkout_expected)
      fail($sformatf("clkout %b at %0t after edge %0d", clkout, $realtime, edges));
  endtask

  // Apply the reset sequence
  initial begin
    #1ns;
    if ($isunknown(clk_ready) || $isunknown(clkout)) begin
      reset_unknowns++;
      fail("unknown output with RESET_B low and OSC idle");
    end

    $display("release RESET_B before the first OSC edge");
    #(500ns - 1ns) reset_b = 1'b1;
    #20us;
    $display("edges %0d, clk_ready %b", edges, clk_ready);

    $display("assert RESET_B with OSC low, OSC running");
    reset_b = 1'b0;
    #5.48us;
    $display("release RESET_B inside a pulse at %0t", $realtime);
    reset_b = 1'b1;
    #25us;
    $display("edges %0d, clk_ready %b", edges, clk_ready);

    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    if (failures != 0) $fatal(1, "ready logic self-check failed");
    $finish;
  end

endmodule
