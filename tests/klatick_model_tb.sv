// Ready logic around the oscillator model

`timescale 1ns / 1ps

module klatick_model_tb;

  localparam int ReadyEdge = 16;
  localparam int Codes = 64;
  localparam realtime Settle = 5ns;
  localparam realtime StopWait = 5us;
  localparam realtime Watchdog = 2ms;
  localparam realtime Tolerance = 0.0015ns;

  logic       en = 1'b0;
  logic [5:0] trim = 6'd32;
  logic       osc;
  logic       reset_b;
  logic       clk_ready;
  logic       clkout;

  // Arm the edge checks once the levels at time zero have settled
  bit armed = 1'b0;
  int failures = 0;
  int cycle = 0;
  int all_rises = 0;
  int edges = 0;
  int ready_rises = 0;
  int clkout_pulses = 0;
  realtime osc_rise = -1.0;
  realtime osc_fall = -1.0;
  realtime clkout_rise = -1.0;
  realtime pulse_width;
  real frequency_up[Codes];
  real frequency_down[Codes];

  klatick_model oscillator (
      .en     (en),
      .trim   (trim),
      .osc    (osc),
      .reset_b(reset_b)
  );

  klatick_logic ready_logic (
      .osc      (osc),
      .reset_b  (reset_b),
      .clk_ready(clk_ready),
      .clkout   (clkout)
  );

  task automatic fail(input string message);
    failures++;
    $display("FAIL: %s", message);
  endtask

  // Reduce to one bit, since this Icarus reads a concatenation in $isunknown as unknown
  function automatic logic unknown(input logic [3:0] levels);
    return ^levels === 1'bx;
  endfunction

  function automatic int pulses_expected(input int osc_edges);
    return osc_edges > ReadyEdge ? osc_edges - ReadyEdge : 0;
  endfunction

  // Restart the counts at each wake-up
  always @(posedge en) begin
    cycle++;
    edges = 0;
    ready_rises = 0;
    clkout_pulses = 0;
    if (osc !== 1'b0 || reset_b !== 1'b0 || clk_ready !== 1'b0 || clkout !== 1'b0)
      fail($sformatf("wake-up %0d at %0t from osc %b reset_b %b clk_ready %b clkout %b", cycle,
                     $realtime, osc, reset_b, clk_ready, clkout));
  end

  // Check every OSC pulse
  always @(posedge osc) if (armed) begin
    osc_rise = $realtime;
    all_rises++;
    edges++;
    if (en !== 1'b1) fail($sformatf("OSC rose at %0t with EN low", $realtime));
    if (reset_b !== 1'b1) fail($sformatf("OSC rose at %0t with RESET_B low", $realtime));
  end

  always @(negedge osc) if (armed) begin
    osc_fall = $realtime;
    if (osc_rise < 0.0 || osc_fall - osc_rise > pulse_width + Tolerance ||
        osc_fall - osc_rise < pulse_width - Tolerance)
      fail($sformatf("OSC pulse of %0.3f ns ended at %0t", osc_fall - osc_rise, $realtime));
  end

  // Check that CLKOUT passes whole OSC pulses from the 17th on
  always @(posedge clkout) if (armed) begin
    clkout_rise = $realtime;
    clkout_pulses++;
    if ($realtime != osc_rise) fail($sformatf("CLKOUT rose at %0t, not with OSC", $realtime));
    if (edges <= ReadyEdge)
      fail($sformatf("CLKOUT passed OSC pulse %0d at %0t in wake-up %0d", edges, $realtime, cycle));
    if (clk_ready !== 1'b1) fail($sformatf("CLKOUT rose at %0t with CLK_READY low", $realtime));
  end

  always @(negedge clkout) if (armed) begin
    if ($realtime != osc_fall) fail($sformatf("CLKOUT fell at %0t, not with OSC", $realtime));
    if ($realtime - clkout_rise != osc_fall - osc_rise)
      fail($sformatf("CLKOUT pulse of %0.3f ns at %0t against an OSC pulse of %0.3f ns",
                     $realtime - clkout_rise, $realtime, osc_fall - osc_rise));
  end

  always @(negedge osc) if (armed) begin
    #(Settle);
    if (clkout_pulses != pulses_expected(edges))
      fail($sformatf("%0d CLKOUT pulses after OSC pulse %0d in wake-up %0d", clkout_pulses, edges,
                     cycle));
    if (reset_b === 1'b1 && clk_ready !== (edges >= ReadyEdge))
      fail($sformatf("clk_ready %b after OSC pulse %0d in wake-up %0d", clk_ready, edges, cycle));
  end

  // Check that CLK_READY rises with the 16th edge and holds
  always @(posedge clk_ready) if (armed) begin
    ready_rises++;
    if ($realtime != osc_rise || edges != ReadyEdge)
      fail($sformatf("CLK_READY rose at %0t after OSC edge %0d in wake-up %0d", $realtime, edges,
                     cycle));
  end

  always @(negedge clk_ready)
    if (armed && reset_b !== 1'b0) fail($sformatf("CLK_READY fell at %0t with RESET_B high", $realtime));

  always @(posedge ready_logic.count_clk)
    if (clk_ready === 1'b1) fail($sformatf("counter clocked at %0t after ready", $realtime));

  // Fail on any unknown after time zero
  always @(osc, reset_b, clk_ready, clkout)
    if (armed && unknown({osc, reset_b, clk_ready, clkout}))
      fail($sformatf("unknown at %0t: osc %b reset_b %b clk_ready %b clkout %b", $realtime, osc,
                     reset_b, clk_ready, clkout));

  task automatic check_stopped(input string state);
    if (osc !== 1'b0 || reset_b !== 1'b0 || clk_ready !== 1'b0 || clkout !== 1'b0)
      fail($sformatf("%s at %0t: osc %b reset_b %b clk_ready %b clkout %b", state, $realtime, osc,
                     reset_b, clk_ready, clkout));
  endtask

  // Drop EN and check that everything stops within the pulse in progress
  task automatic disable_and_check(input int expected_edges);
    int rises_before;
    en = 1'b0;
    #(pulse_width + 1ns);
    check_stopped("not stopped one pulse after EN fell");
    rises_before = all_rises;
    #(StopWait);
    check_stopped("disabled");
    if (all_rises != rises_before) fail($sformatf("OSC ran on after EN fell in wake-up %0d", cycle));
    if (edges != expected_edges)
      fail($sformatf("%0d OSC edges in wake-up %0d, expected %0d", edges, cycle, expected_edges));
    if (ready_rises != (expected_edges >= ReadyEdge))
      fail($sformatf("CLK_READY rose %0d times in wake-up %0d", ready_rises, cycle));
    if (clkout_pulses != pulses_expected(expected_edges))
      fail($sformatf("%0d CLKOUT pulses in wake-up %0d, expected %0d", clkout_pulses, cycle,
                     pulses_expected(expected_edges)));
    $display("wake-up %0d: %0d OSC edges, CLK_READY rose %0d times, %0d CLKOUT pulses", cycle, edges,
             ready_rises, clkout_pulses);
  endtask

  task automatic run_edges(input int count);
    en = 1'b1;
    repeat (count) @(posedge osc);
  endtask

  // Set a code during a pulse, skip one period and time the next
  task automatic measure_frequency(input int code, output real frequency_mhz);
    realtime start;
    @(posedge osc);
    #(Settle) trim = 6'(code);
    @(posedge osc);
    start = $realtime;
    @(posedge osc);
    frequency_mhz = 1000.0 / ($realtime - start);
  endtask

  task automatic show_frequency(input int code);
    $display("code %0d: %0.4f MHz stepping up, %0.4f MHz stepping down", code, frequency_up[code],
             frequency_down[code]);
  endtask

  // Stop a run whose OSC or CLK_READY never comes
  initial begin
    #(Watchdog);
    fail($sformatf("bench still waiting at %0t in wake-up %0d after %0d OSC edges", $realtime, cycle,
                   edges));
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    wait (oscillator.loaded == 1);
    pulse_width = oscillator.t_high * 1e9;
    #1ps armed = 1'b1;
    if (unknown({osc, reset_b, clk_ready, clkout})) fail("unknown output with EN low at time zero");

    $display("hold EN low from time zero");
    #2us;
    check_stopped("EN low from time zero");

    $display("wake up, then drop EN inside a CLKOUT pulse");
    run_edges(20);
    #(pulse_width / 2);
    disable_and_check(20);

    $display("wake up, then drop EN between pulses");
    run_edges(20);
    @(negedge osc);
    #100ns;
    disable_and_check(20);

    $display("drop EN inside the 16th pulse, as CLK_READY rises");
    run_edges(16);
    #(pulse_width / 2);
    disable_and_check(16);

    $display("drop EN inside the 17th pulse, the first on CLKOUT");
    run_edges(17);
    #(pulse_width / 2);
    disable_and_check(17);

    $display("drop EN after 8 pulses, before ready");
    run_edges(8);
    @(negedge osc);
    #100ns;
    disable_and_check(8);

    $display("drop EN before RESET_B rises");
    en = 1'b1;
    #(oscillator.t_reset * 0.5e9);
    disable_and_check(0);

    $display("drop EN before the first OSC edge");
    en = 1'b1;
    #((oscillator.t_reset + oscillator.t_wake) * 0.5e9);
    disable_and_check(0);

    $display("wake up, then step the code up and down");
    run_edges(ReadyEdge + 1);
    for (int code = 0; code < Codes; code++) measure_frequency(code, frequency_up[code]);
    for (int code = Codes - 1; code >= 0; code--) measure_frequency(code, frequency_down[code]);
    for (int code = 1; code < Codes; code++) begin
      if (frequency_up[code] <= frequency_up[code-1])
        fail($sformatf("stepping up, code %0d gives %0.6f MHz after %0.6f MHz", code,
                       frequency_up[code], frequency_up[code-1]));
      if (frequency_down[code-1] >= frequency_down[code])
        fail($sformatf("stepping down, code %0d gives %0.6f MHz after %0.6f MHz", code - 1,
                       frequency_down[code-1], frequency_down[code]));
    end
    show_frequency(0);
    show_frequency(32);
    show_frequency(Codes - 1);
    @(negedge osc);
    #100ns;
    disable_and_check(ReadyEdge + 1 + 6 * Codes);

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
