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

Single schematic simulations of the whole macro with estimated wire loads, each from
`signoff sim signoff/klatick.toml BENCH --corner CORNER --samples 0` (no mismatch) on the
revision that carries this README, unless the run column says otherwise. Figures are
before trim unless the row is about the trimmed code. The full sign-off over corners and
mismatch samples runs in CI and leaves its figures in `build/signoff/klatick/report.json`.

| Figure | Limit | Value | Run |
|---|---|---|---|
| Frequency at code 32, tt | 0.95 to 1.05 MHz | 1.0011 MHz | top, tt, before trim |
| Supply current at code 32, bias included, tt | at most 1.25 uA | 0.549 uA | top, tt, before trim |
| Pulses per ramp, tt | exactly 1 | 1 | top, tt |
| CMP release after DISCHARGE, tt | (no limit) | 102 ns | top, tt |
| Frequency at code 32, ss_cold | 0.80 to 1.25 MHz | 0.733 MHz (missed) | top and trim, ss_cold, before trim |
| Frequency at code 32, ff_hot | 0.80 to 1.25 MHz | 1.341 MHz (missed) | trim, ff_hot, before trim |
| Frequency at codes 0 and 63 | code 0 at most 1.01, code 63 at least 0.99 MHz | 0.751 and 1.240 tt; 0.551 and 0.906 ss_cold (missed); 1.006 and 1.661 ff_hot (code 0 misses once mismatch is added) | trim, each corner |
| Best code's error from 1.00 MHz | within 1% | 0.14% tt (code 32), 9.37% ss_cold (code 63, missed), 0.63% ff_hot (code 0) | trim, each corner |
| Largest step between adjacent codes | at most 1.2% | 1.044% tt, 1.053% ss_cold, 1.039% ff_hot | trim, each corner |
| Temperature drift after trim, 0 to 70 C | within 3% | 1.53% tt, 2.61% ss_cold, 1.06% ff_hot | temperature, after trim at 27 C |
| Supply drift after trim, 1.08 to 1.32 V | at most 4% | 1.88% tt, 3.34% ss_cold, 1.80% ff_hot | supply, after trim at 1.2 V |
| Disabled current, held bias excluded | at most 10 nA at ff_hot | 8.54 nA ff_hot, 1.38 nA tt | disable |
| Runts after EN falls | none | 0 at tt and ff_hot; 0 at ss_cold in a run before the shorter diode switch and the slower HOLD release | disable |
| Wake-up at the trimmed code | first edge 5 us, first period 5%, CLKOUT 25 us | first edge 1.51, 1.62 and 1.97 us; first period 0.09%, 0.12% and 0.39%; CLKOUT 17.5, 19.3 and 17.9 us at tt, ss_cold and ff_hot (codes 32, 63 and 0); no runts or CLKOUT glitches; CLK_READY on the 16th edge; both wake-ups (from the disabled operating point, and after a 10 us disable) | wake, after trim |
| RMS period jitter, estimated from .noise (stretch) | at most 0.5% | 0.384% tt, 0.257% ss_cold, 0.558% ff_hot (missed) | jitter, code 32, before trim |
| DAC DNL, 30 samples | within 0.5 LSB | 0.198 LSB ss_cold, monotonic in every sample; 0.19 LSB tt | dac, ss_cold with 30 mismatch samples; tt from an earlier revision with the same array and the older diode switch |
| DAC LSB unit sigma, 30 samples | under 2% at tt | 1.62% tt, 1.31% ss_cold | dac, as above |

The clean-clone CI run of this revision (`.ci/run`, 24 December 2026, 72 minutes of
sign-off simulation on 8 cores, schematic) ended SIGNOFF OPEN and gave, over every corner
and its mismatch samples:

| Row | Limit | Worst value in CI |
|---|---|---|
| frequency_typical, active_current | 0.95 to 1.05 MHz; 1.25 uA | 1.0011 MHz; 0.550 uA (tt) |
| frequency_corners | 0.80 to 1.25 MHz | 0.733 MHz ss_cold, 1.341 MHz ff_hot (missed, listed) |
| disabled_current, clean_stop | 10 nA at ff_hot; no runts | 8.54 nA; 0 at every corner |
| untrimmed_sigma, 20 samples | at most 3% | 1.86% (tt) |
| trim_step, 20 samples a corner | at most 1.2% | 1.097% (ss_cold) |
| trim_error, trim_reach_low, trim_reach_high | 1%; 1.01 MHz; 0.99 MHz | 14.1% ss_cold; 1.049 MHz ff_hot; 0.851 MHz ss_cold (missed, listed) |
| dac_dnl, dac_monotonic, 30 samples a corner | 0.5 LSB; none | 0.198 LSB (ss_cold); monotonic in all 90 |
| dac_unit_sigma, 30 samples | under 2% | 1.38% (tt) |
| temperature_drift, supply_drift, after trim | 3%; 4% | 2.31%; 3.37% (ss_cold) |
| wake rows, after trim | 5 us; 5%; 25 us; no runts or glitches | 1.97 us; 0.39% (ff_hot); 19.3 us (ss_cold); none |
| jitter (stretch) | at most 0.5% | 0.558% ff_hot (missed, listed) |

Some runs come from earlier states of this revision. The top and trim runs, and the
jitter runs at tt and ss_cold, precede the slower HOLD release, which moves only the
wake-up, by about 17 ns. The temperature run at ss_cold also precedes the six wake-up
compensation devices on GATE. The supply and disable runs at ss_cold also precede the
shorter diode switch and the long fallback operating point.

Each code is measured on its second period in the trim bench. A code change while running
turns groups on, and their units draw channel charge from DAC_OUT, so the period that
follows the change is up to 15% long at tt (top bench, steps 32, 31, 32, 0, 63, 32, and
trim bench). The next period is within 0.03% of the settled frequency of the top bench at
codes 0, 31, 32 and 63 at tt, and code 0 measured at the start and at the end of the trim
run differs by 0.015%. The trim code is a static input, so this matters only to benches
that step it.

Every row that is missed, or whose bench is not built yet, is listed with its best figure
and reason in `signoff/pending`, which CI prints.

The loaded trip voltage of the comparator and divider, in a closed loop with a mirror
standing in for the DAC at code 32, is in `doc/failures.rst`. It is flat within 0.4% from
0 to 70 C at tt, but rises 21% at ss_cold and falls 18% at ff_hot, so the code-32 frequency
leaves the trim range at those corners.

## Simulation rate

A simulated period of the whole macro costs about 2100 to 2500 Newton iterations, 8 s of CPU
on this machine, 93% of it in loading the 660 PSP devices. The table gives the top bench's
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

BENCH_TABLE

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V always-on supply and ground |
| IBIAS | input | 25 nA temperature-flat bias, sunk from this pin; stays biased while EN is low |
| EN | input | Enable, active high |
| TRIM[5:0] | input | Static trim code; code 32 is the untrimmed default |
| OSC | output | One pulse a period, 20 to 30 ns wide |
| CLK_READY | output | High from the 16th OSC rising edge after EN rises |
| CLKOUT | output | OSC, passed whole from the 17th pulse on |

## Use

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with its XSPICE code models and
the kit's OSDI models, Icarus Verilog, KLayout's Python module (`klayout`, found through
`$PYTHON_EXE` or `python3`), Python 3 with pytest, and the sign-off command `signoff`. The
project does not provide `signoff`; it judges the design against the locked limits, and only
a last line of SIGNOFF PASS means the macro is signed off. SIGNOFF OPEN means every failing
item is listed in `signoff/pending`.

Run the whole macro at the typical corner, printing its frequency and current within about
three minutes, with a progress line for each simulated microsecond:

    make top

Run the tests (the project's own tests, then `signoff run` on the macro and on the drawn
array, and the pending list; this is what CI runs):

    make test

`make layout` draws the trim array into `build/gds/trim_array.gds` and measures the
project's own layout rules on it; `make top` and `make test` run it first.

## Layout of the project

| Folder | Contents |
|---|---|
| `circuits/` | One hand-written SPICE subcircuit a block; `trim_array.sp` is generated by `scripts/gen_trim_array.py` |
| `layout/` | The trim array's layout script, the project's own layout rule measurements, and the layout picture script |
| `rtl/` | The ready counter and the logic around the kit's clock gates |
| `benches/` | Sign-off benches, their figure scripts, the bench bias sink, and block benches run by hand in `benches/blocks/` |
| `measure/` | Waveform, loop, trim and DAC measurements, tested in `tests/` |
| `scripts/` | The array netlist generator and the bench time table |
| `signoff/` | The two configurations (macro and drawn array), copies of the locked limits, and the pending list |
| `doc/` | Design review table, design failures, and the trim array's layout page |
