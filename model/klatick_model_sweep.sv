// klatick model frequency sweep

`timescale 1ns / 1ps

module klatick_model_sweep;

  logic en = 1'b0;
  logic [5:0] trim = 6'd0;
  logic osc, reset_b;
  logic [63:0] codes;
  realtime previous, period;

  klatick_model model (.en(en), .trim(trim), .osc(osc), .reset_b(reset_b));

  // Stop a model that never runs, after 100 ms of model time
  initial begin
    #100000000;
    $fatal(1, "klatick_model_sweep: OSC stopped");
  end

  // Wake at the first code, then take each code in turn
  // A code set just after a rising edge already sets the period in progress, since the model
  // takes its low time at the falling edge. The next period is measured all the same.
  initial begin
    if (!$value$plusargs("codes=%h", codes) || codes == 0)
      $fatal(1, "klatick_model_sweep: give +codes=MASK, bit k for code k, in hex");
    for (int code = 0; code < 64; code++) begin
      if (!codes[code]) continue;
      trim = code[5:0];
      en = 1'b1;
      @(posedge osc);
      @(posedge osc);
      previous = $realtime;
      @(posedge osc);
      period = $realtime - previous;
      if (osc !== 1'b1 || reset_b !== 1'b1) $fatal(1, "klatick_model_sweep: OSC or RESET_B unknown at code %0d", code);
      $display("code %0d frequency_hz %.9e", code, 1.0e9 / period);
    end
    $finish;
  end

endmodule
