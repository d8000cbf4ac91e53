# klatick

klatick is a 1.00 MHz relaxation oscillator hard macro on IHP SG13G2, built from sg13_lv
devices for a 1.08 to 1.32 V always-on supply from 0 to 70 C. It is the housekeeping clock of
a power-management chip: it runs from a 25 nA bias, is trimmed by a 6-bit code, stops cleanly
when disabled and raises CLK_READY after 16 clean cycles before it opens CLKOUT.

A trim DAC charges a 0.3 pF MIM ramp capacitor through the input device of a current
comparator. The comparator trips when the ramp reaches VREF plus the pair's offset, where VREF
is two PTAT Vittoz stages and one unmatched NMOS diode, so the trip voltage stays flat with
temperature. The pulse generator then discharges the ramp and sends one OSC pulse.

```
            IBIAS (25 nA sink)                    EN     TRIM[5:0]
               |                                   |         |
        +------v------+     +---------------+  +---v---------v----+
        | trim_array  |<----| trim_switches |<-| power_control    |--> VDDL, HOLD,
        | 25 diode,   |     | source rails  |  | EN sync, header, |    RESET_B, CLAMP
        | 95 + 63 out |     +---------------+  | wake order, iso  |
        +------+------+                        +--^-----------+---+
               | DAC_OUT                          |           |  OSC, CLK_READY, CLKOUT
        +------v------+   VREF  +-------------+   |           v
        | comparator  |<--------| divider_ref |   |      +-------------+
        | input dev.  |         +-------------+   |      | ready_logic |  counter (RTL),
        | cascode     |--CMP-->+-----------------+|      | 2 x lgcp_1  |  kit clock gates
        +------+------+        | pulse_generator |+------+-------------+
               | RAMP          | arm, RS latch   |--OSC_L-->
        +------v------+        +--------+--------+
        | ramp 0.3 pF |<-- DISCHARGE ---+
        +-------------+
```

## Results

Every figure below comes from the clean-clone CI run of 26 December 2026 at commit c5d2bf4
(`.ci/run`, both sign-off configurations), worst over the corners and mismatch samples that
each row takes. The trim array is simulated from its extracted layout in every macro bench
(capacitance only); every other block is simulated from its schematic. Figures are before
trim unless the row says after trim. The array's own configuration ended SIGNOFF PASS (DRC
clean, LVS match, its planted wrong-rail fault caught). The macro's ended SIGNOFF OPEN: 24
of its 26 rows are met, the two missed rows are listed in `signoff/pending`, and its three
planted faults were caught. The configuration's node shunt makes every frequency about 0.6
to 0.8% high and the disabled current about 0.6 nA high (see `doc/failures.rst`). The
datasheet (`doc/datasheet.rst`) gives min, typical and max of the earlier clean-clone run at
commit c189acd, whose figures differ from these only in the trim rows.

| Row | Limit | Worst value | Corner | Met |
|---|---|---|---|---|
| frequency_typical (code 32) | 0.95 to 1.05 MHz | 1.0440 MHz | tt | yes |
| frequency_corners (code 32) | 0.80 to 1.25 MHz | 1.2744 MHz (0.8326 at ss_cold) | ff_hot | no |
| active_current, bias included | at most 1.25 uA | 0.602 uA | tt | yes |
| disabled_current, bias excluded | at most 10 nA | 7.89 nA | ff_hot | yes |
| clean_stop | no runts | 0 | all | yes |
| untrimmed_sigma, 20 samples | at most 3% | 1.69% | tt | yes |
| trim_error, after trim | within 1% | 0.455% | ff_hot sample 7 | yes |
| trim_reach_low, code 0 | at most 1.01 MHz at 3 sigma | 0.996 MHz | ff_hot | yes |
| trim_reach_high, code 63 | at least 0.99 MHz at 3 sigma | 0.970 MHz | ss_cold | no |
| trim_step, 0-1 and 31-32 simulated, all 63 derived | at most 1.2% | 1.161% (3 to 4) | ff_hot sample 7 | yes |
| dac_dnl, 30 samples a corner | within 0.5 LSB | 0.284 LSB | ss_cold sample 28 | yes |
| dac_monotonic | no falling step | 0 in all 90 samples | all | yes |
| dac_unit_sigma, 30 samples | under 2% | 1.86% | tt | yes |
| dac_dnl_drawn, extracted array alone, 30 samples | within 0.5 LSB | 0.258 LSB | tt sample 28 | yes |
| temperature_drift, after trim at 27 C | within 3% | 2.78% | ss_cold | yes |
| supply_drift, after trim at 1.2 V | at most 4% | 2.82% | ss_cold | yes |
| wake_first_edge | at most 5 us | 2.55 us | ss_cold | yes |
| wake_first_period | at most 5% | 0.225% | ss_cold | yes |
| wake_clkout | at most 25 us | 21.8 us | ss_cold | yes |
| wake_runts, wake_clkout_glitches | none | 0 | all | yes |
| model_agreement, codes 0, 32 and 63 (model) | within 2% | 0.555% | tt | yes |
| logic_bench (Icarus, model and ready logic) | no failure | 0 | none | yes |
| logic_reset (RTL and mapped netlist) | no unknown output | 0 | none | yes |
| flow_setup_slack, slow and fast, 5% derate | at least 0 ns | 509.95 ns | none | yes |
| flow_hold_slack | at least 0 ns | 0.0975 ns | none | yes |
| flow_violations, routed | none | 0 | none | yes |
| supply_ripple (stretch), 10 mV at 100 kHz | at most 1% | 0.679% | ss_cold | yes |
| jitter (stretch, .noise estimate) | at most 0.5% | 0.626%; no figure at tt and ss_cold | ff_hot | no |

The wake bench wakes the macro twice: first at code 32, untrimmed, then, after a 4 us
disable, at the code that its first wake-up's settled frequency trims to (127 x 1 MHz / f_32
- 95 units, rounded: codes 27, 58 and 5 at tt, ss_cold and ff_hot). The IBIAS pin sits at
0.878 V at tt, 0.689 V at ss_cold and 1.086 V at ff_hot (top bench). The flow's figures
leave out 13 chip-level density rules, which the flow page explains. Every missed row, and
every part of the specification not built yet, is listed with its reason in
`signoff/pending`, which CI prints. The comparator page (`doc/comparator.rst`) gives the
block bench's trip voltages and the supply split, and `doc/crossings.rst` the blocks at the
crossings.

## Simulation rate

A simulated period of the whole macro costs about 2100 to 2500 Newton iterations, 8 s of CPU
on the machine of the c189acd run and 17 to 23 s on the slower one of 26 December, 93% of it
in loading the 660 PSP devices. The table gives the top bench's
period against a tight run (gear, reltol 1e-4, chgtol 1e-16) of the same deck at each corner,
with the schematic blocks and the extracted array, before trim. The options in use are the
last row. The study, with its other settings, is in `doc/simulation_rate.rst`.

| Setting | tt | ss_cold | ff_hot | Iterations a period at tt |
|---|---|---|---|---|
| reference period | 1023.485 ns | 1406.807 ns | 767.297 ns | 4395 |
| reltol 3e-4, chgtol 1e-15 | +0.007% | +0.019% | -0.063% | 2109 |
| trtol 2, xtrtol 2 | -0.014% | +0.023% | -0.099% | 1784 |
| reltol 1e-3 | -0.018% | stalls at 21.5 us | not run | 1212 (earlier bias sink) |
| reltol 3e-4, chgtol 3e-16 (in use) | +0.021% (short run) | +0.021% (short run) | -0.023% | about 2500 |

## Bench times

Core-minutes by bench in the same clean-clone run on 8 cores, summed from each run's wall
time by `scripts/bench_times.py` (the runs shared the cores). The whole run took 529.2
core-minutes of CPU (user plus system, printed by `.ci/run`), against the budget of 200,
and 76 minutes of wall time, on a machine where a simulated period cost about twice what it
did in the c189acd run (401.9 core-minutes, 57 minutes, before the trim bench below).

| Bench | Runs | Core-minutes | How it runs |
|---|---|---|---|
| trim | 60 | 315.7 | plain deck, trim search in its control block |
| wake | 3 | 48.1 | plain deck with the co-simulated counter |
| disable | 3 | 39.8 | plain deck with the co-simulated counter |
| dac (macro configuration) | 90 | 30.2 | plain deck, one DC sweep up and down with fresh re-solves |
| top | 3 | 22.7 | plain deck with the co-simulated counter |
| temperature, supply | 3 each | 15.9, 15.1 | command bench, one ngspice process each |
| model | 3 | 13.2 | command bench: block runs, Icarus, and the macro at three codes |
| ripple | 3 | 10.6 | plain deck |
| jitter | 3 | 5.4 | plain deck, .noise; the tt run stops at its 5-minute time-out |
| dac (array configuration) | 30 | 8.8 | the same deck on the extracted array alone |
| flow | 1 | 1.5 | command bench, the stock OpenROAD flow on 2 cores (wall time) |
| rtl | 2, one the logic fault's rerun | under 0.1 | command bench, Icarus and Yosys |

No bench retries a run. The trim bench is the cost: about 17 simulated periods a sample at
about 19 s of CPU a period in this run. It simulates codes 0, 1, 31, 32 and 63 and its search,
each on its second period (a code reached from code 63 on its third), and derives the other
steps from the group currents where the derived 0-1 and 31-32 steps agree with the
simulated ones within 0.1% (design review, R13). One ff_hot sample of the 60 read 0.092%
in its deck, above the deck's 0.09% margin, and ran the bounding codes as well.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V always-on supply and ground |
| IBIAS | input | 25 nA temperature-flat bias, sunk from this pin; stays biased while EN is low |
| EN | input | Enable, active high |
| TRIM[5:0] | input | Static trim code; code 32 is the untrimmed default |
| OSC | output | One pulse a period, about 18 to 32 ns wide |
| CLK_READY | output | High from the 16th OSC rising edge after EN rises |
| CLKOUT | output | OSC, passed whole from the 17th pulse on |

## Use

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with its XSPICE code models and
the kit's OSDI models, Icarus Verilog, Yosys with `read_slang`, the OpenROAD flow scripts
under `$FLOW_HOME` (with OpenROAD and KLayout), KLayout's Python module (`klayout`, found
through `$PYTHON_EXE` or `python3`), Python 3 with pytest, and the sign-off command
`signoff`. The project does not provide `signoff`; it judges the design against the locked
limits, and only a last line of SIGNOFF PASS means the macro is signed off. SIGNOFF OPEN
means every failing item is listed in `signoff/pending`.

Run the whole macro at the typical corner, printing its frequency and current in about
four minutes of CPU, with a progress line for each simulated microsecond:

    make top

Run the tests (the project's own tests, then `signoff run` on the macro and on the drawn
array, and the pending list; this is what CI runs):

    make test

`make layout` draws the trim array into `build/gds/trim_array.gds` and measures the
project's own layout rules on it; `make top` and `make test` run it first. `make flow` takes
the ready logic through the stock OpenROAD flow (`doc/logic_flow.rst`). `make model-curves`
writes the model's frequency against code, temperature and supply into `build/model/`
(`doc/model.rst`). `scripts/plot_datasheet.py` draws the datasheet's curves from a sign-off
tree and those curves; it needs matplotlib.

## Layout of the project

| Folder | Contents |
|---|---|
| `circuits/` | One hand-written SPICE subcircuit a block; `trim_array.sp` is generated by `scripts/gen_trim_array.py` |
| `layout/` | The trim array's layout script, the project's own layout rule measurements, and the layout picture script |
| `rtl/` | The ready counter and the logic around the kit's clock gates |
| `model/` | The real-number model, its sweep testbench and its curve writer |
| `flow/` | The ready logic's stock OpenROAD flow: settings, constraints, hooks and the run script |
| `benches/` | Sign-off benches, their figure scripts, the bench bias sink, and block benches run by hand in `benches/blocks/` |
| `measure/` | Waveform, loop, trim, DAC, model, logic and flow measurements, tested in `tests/` |
| `tests/` | The project's own tests, the logic testbenches, test inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `scripts/` | The array netlist generator, the bench time table and the datasheet plots |
| `signoff/` | The two configurations (macro and drawn array), copies of the locked limits, and the pending list |
| `doc/` | Datasheet, design review table, design failures, and the pages of the comparator, model, logic, flow, crossings, simulation rate and trim array layout |
