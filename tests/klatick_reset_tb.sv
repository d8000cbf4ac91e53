// Ready logic reset from time zero

`timescale 1ns / 1ps

module klatick_reset_tb;

  localparam realtime Period = 1000ns;
  localparam realtime HighTime = 40ns;
  localparam realtime SamplePeriod = 10ns;

  // Hold RESET_B and OSC low from before time zero, so neither has an edge there
  logic osc = 1'b0;
  logic reset_b = 1'b0;
  logic running = 1'b0;
  logic clk_ready;
  logic clkout;

  bit armed = 1'b0;
  int reset_unknowns = 0;
  int failures = 0;
  int edges = 0;
  int clkout_pulses = 0;

  klatick_logic dut (
      .osc      (osc),
      .reset_b  (reset_b),
      .clk_ready(clk_ready),
      .clkout   (clkout)
  );

  task automatic fail(input string message);
    failures++;
    $display("FAIL: %s", message);
  endtask

  // Run OSC while asked to
  always begin
    wait (running);
    #(Period - HighTime) osc = 1'b1;
    #(HighTime) osc = 1'b0;
  end

  always @(posedge osc) if (reset_b) edges++;

  always @(posedge clkout) if (armed) clkout_pulses++;

  // Sample the outputs every 10 ns and at each change
  task automatic sample_outputs();
    logic [1:0] levels;
    levels = {clk_ready, clkout};
    if (^levels === 1'bx) begin
      reset_unknowns++;
      if (reset_unknowns <= 5)
        $display("UNKNOWN: clk_ready %b clkout %b at %0t with RESET_B %b", clk_ready, clkout,
                 $realtime, reset_b);
    end else if (!reset_b && levels !== 2'b00) begin
      fail($sformatf("clk_ready %b clkout %b at %0t with RESET_B low", clk_ready, clkout,
                     $realtime));
    end
  endtask

  initial begin
    #1ps armed = 1'b1;
    forever begin
      sample_outputs();
      #(SamplePeriod);
    end
  end

  always @(clk_ready, clkout) if (armed) sample_outputs();

  initial begin
    $display("hold RESET_B low from time zero, OSC idle");
    #2us;

    $display("run OSC with RESET_B low");
    running = 1'b1;
    repeat (20) @(negedge osc);
    if (edges != 0 || clkout_pulses != 0)
      fail($sformatf("%0d edges counted and %0d CLKOUT pulses with RESET_B low", edges,
                     clkout_pulses));

    $display("release RESET_B between pulses");
    #100ns reset_b = 1'b1;
    repeat (20) @(negedge osc);
    #100ns;
    if (clk_ready !== 1'b1 || clkout_pulses != 4)
      fail($sformatf("clk_ready %b and %0d CLKOUT pulses after 20 edges", clk_ready,
                     clkout_pulses));

    $display("assert RESET_B again");
    reset_b = 1'b0;
    repeat (5) @(negedge osc);
    running = 1'b0;
    #2us;

    $display("edges %0d, CLKOUT pulses %0d", edges, clkout_pulses);
    $display("reset_unknowns = %0d", reset_unknowns);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
