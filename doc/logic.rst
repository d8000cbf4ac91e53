Ready logic
===========

The ready logic (``klatick_logic``) contains the counter ``clock_ready`` and two of the
kit's clock-gating cells. The counter counts OSC rising edges from the release of RESET_B
and raises CLK_READY on the 16th, then holds it until RESET_B is asserted. The first
``sg13g2_lgcp_1`` passes OSC to CLKOUT once CLK_READY is high. Its enable is latched while
OSC is low, so CLK_READY, which rises during the 16th pulse, opens CLKOUT from the 17th
pulse and never cuts one. The second stops the counter's clock once ready.

==========  =========  ===================================================================
Port        Direction  Description
==========  =========  ===================================================================
osc         input      OSC from the pulse generator, low while the macro is disabled
reset_b     input      RESET_B from the power control, low while EN is low
clk_ready   output     High from the 16th OSC rising edge after RESET_B rises
clkout      output     OSC, passed whole from the 17th pulse on
==========  =========  ===================================================================

The macro benches co-simulate the counter alone (``build/rtl/clock_ready.vvp``, made by
``make rtl``) with the clock gates as transistors.

The bench around the model
--------------------------

``tests/klatick_model_tb.sv`` places the real-number model of the oscillator in front of the
ready logic, which is compiled with the kit's cell Verilog. The bench drives EN and TRIM and
counts every failed check. It checks that:

* CLK_READY rises exactly with the 16th OSC rising edge after EN rises, and falls only with
  RESET_B low;
* every CLKOUT edge is an OSC edge, every CLKOUT pulse is as long as its OSC pulse, and
  CLKOUT passes every pulse from the 17th on and none before;
* the counter's clock stops once CLK_READY is high;
* every OSC pulse lasts the model's high time, so a falling EN ends the pulse in progress
  whole, and OSC, RESET_B, CLK_READY and CLKOUT are low one pulse after EN falls and stay
  low;
* every wake-up repeats the sequence from zero, whether EN fell inside a CLKOUT pulse,
  between pulses, inside the 16th or the 17th pulse, after 8 pulses, before RESET_B rose or
  before the first OSC edge;
* the frequency rises at every step as the code is stepped from 0 to 63, and falls at
  every step on the way back down, each code timed on its second period;
* no output is unknown after time zero.

A run that waits for an OSC edge or CLK_READY that never comes is stopped after 2 ms of
simulated time and counted as a failure.

The model's parameters for the bench are in ``tests/cases/model_design_centre.txt``. These
are the plan's design-centre values at tt, 27 C and 1.2 V (95 nA base current, 1 nA steps,
0.315 pF on the ramp, V_trip 0.375 V, 50 ns loop delay, 40 ns pulses, RESET_B released at
0.2 us and the first OSC edge at 1 us, with no trip scale across the codes), not the
figures of any run. The file's first line says so.

The reset test
--------------

``tests/klatick_reset_tb.sv`` holds RESET_B and OSC low from before time zero, so neither has
an edge there. It samples CLK_READY and CLKOUT at 1 ps, every 10 ns and at every change, and
counts each unknown sample in ``reset_unknowns``. OSC then runs 20 pulses with RESET_B still
low, RESET_B is released, and after 20 more pulses CLK_READY must be high with four CLKOUT
pulses. RESET_B is then asserted again.

Icarus raises no falling edge for a RESET_B that is low from time zero, so the RTL counter
would stay unknown. ``clock_ready.sv`` therefore replays that edge in simulation only
(outside ``SYNTHESIS``). The test is run twice to show that this replay is needed by the RTL
alone:

* on the RTL, with the replay;
* on the netlist that Yosys maps to kit cells with ``SYNTHESIS`` defined, so without the
  replay (read_slang, the kit's typical Liberty, dfflibmap and abc, 18 cells with five
  ``sg13g2_dfrbpq_1``), simulated with the kit's cell Verilog.

The kit's flip-flop models take a low RESET_B as a level, so the netlist needs no replay.
The RTL compiled without the replay gives 302 unknown samples, which the pytest checks
require to stay above 100, so the test is known to fail on an unknown output.

Running the bench
-----------------

The rtl bench compiles and runs the bench around the model and both reset tests, and
prints the sum of their failures and of their unknown samples. It exits non-zero when a
compile, the synthesis or a run fails, or when a count is not printed. You can run it by
hand with::

    python3 benches/rtl.py

or through sign-off with::

    signoff sim signoff/klatick.toml rtl --corner tt --out build/signoff/rtl

It takes about 2 s. The logs, the netlist and each run's output are kept in the run's own
folder (``build/rtl/bench`` by hand). ``--params FILE`` runs the model with another
parameter file, and a file that the model refuses makes the bench fail. The pytest checks
in ``tests/test_rtl.py`` run the bench as well.

Results
-------

The figures below are from ``signoff sim signoff/klatick.toml rtl --corner tt`` at commit
5211185. They come from the real-number model with the design-centre parameters, before
trim, and from the RTL and its mapped netlist.

=============================  =======  ===========
Row                            Limit    Result
=============================  =======  ===========
logic_bench (failures)         0        0
logic_reset (reset_unknowns)   0        0
=============================  =======  ===========

==============================================  ==========  ===============  ==============
Wake-up                                         OSC edges   CLK_READY rises  CLKOUT pulses
==============================================  ==========  ===============  ==============
EN falls inside the 20th pulse                  20          1                4
EN falls after the 20th pulse                   20          1                4
EN falls inside the 16th pulse                  16          1                0
EN falls inside the 17th pulse                  17          1                1
EN falls after the 8th pulse                    8           0                0
EN falls before RESET_B rises                   0           0                0
EN falls before the first OSC edge              0           0                0
Code sweep up and down                          401         1                385
==============================================  ==========  ===============  ==============

The code sweep gives 0.7731 MHz at code 0, 1.0203 MHz at code 32 and 1.2537 MHz at code 63,
the same in both directions.

Planted fault
-------------

``tests/faults/ready_logic_unlatched_gate.patch`` gates CLKOUT with a plain AND of OSC and
CLK_READY. CLKOUT then passes the 16th pulse as well. The faults check plants it and reruns
the logic_bench row, which reads 411 failures with the patch (``signoff run
signoff/klatick.toml --only faults`` at commit 5211185).
