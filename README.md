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

Schematic simulations of the whole macro with estimated wire loads, through
`signoff sim signoff/klatick.toml BENCH --corner ...` on this first cut. Figures are
before trim unless the row is about the trimmed code. Runs stalled by the solver were
retried by the bench runner.

| Figure | Limit | Value | Run |
|---|---|---|---|
| Frequency at code 32, tt | 0.95 to 1.05 MHz | 0.9958 MHz | top, tt, before trim |
| Supply current at code 32, bias included, tt | at most 1.25 uA | 0.547 uA | top, tt, before trim |
| Pulses per ramp, tt | exactly 1 | 1 | top, tt |
| CMP release after DISCHARGE, tt | (no limit) | 103 ns | top, tt |
| Frequency at code 32, ff_hot | 0.80 to 1.25 MHz | 1.336 MHz (missed) | top, ff_hot, before trim |
| Frequency at code 32, ss_cold | 0.80 to 1.25 MHz | about 0.74 MHz (missed) | supply and temperature runs at code 63, scaled to 32 |
| Temperature drift after trim, 0 to 70 C | within 3% | 1.76% tt, 2.95% ss_cold, 0.91% ff_hot | temperature, after trim at 27 C |
| Supply drift after trim, 1.08 to 1.32 V | at most 4% | 2.24% tt, 3.68% ss_cold, 1.93% ff_hot | supply, after trim at 1.2 V |
| Disabled current, held bias excluded | at most 10 nA at ff_hot | 22.5 nA ff_hot, 11.0 nA tt (missed) | disable |
| Runts after EN falls | none | 0 tt, 2 ff_hot (missed) | disable |
| DAC DNL, 2 samples | within 0.5 LSB | 0.102 LSB | dac, tt |
| DAC LSB unit sigma, 2 samples | under 2% | 1.23% | dac, tt |
| Wake-up at the trimmed code (33), tt | first edge 5 us, first period 5%, CLKOUT 25 us | 1.51 us, 1.03%, 17.5 us, no runts or glitches, CLK_READY on the 16th edge | wake, tt, after trim |
| Untrimmed frequency sigma, 20 samples | at most 3% | 1.86% (mean 0.990 MHz) | trim, tt, inside the clean-clone CI run |
| RMS period jitter, estimated from .noise (stretch) | at most 0.5% | 0.382% tt, 0.257% ss_cold, 0.556% ff_hot (missed) | jitter, code 32, before trim |

Code steps while running (32, 31, 32, 0, 63, 32 in the top bench at tt) disturb the
following periods by up to 45% and the frequency is still 7 to 8% off 6 us later, because
switched-off groups keep emptying their channel charge into DAC_OUT. Until that is mended
the trim rows are not trustworthy, and they are listed as such.

Every row that is missed, or whose bench is not built yet, is listed with its best figure
and reason in `signoff/pending`, which CI prints. The full sign-off over all corners and
mismatch samples runs in CI; its report is left in `build/signoff/klatick/report.json`.

The loaded trip voltage of the comparator and divider, in a closed loop with a mirror
standing in for the DAC at code 32, is in `doc/failures.rst`. It is flat within 0.4% from
0 to 70 C at tt, but rises 21% at ss_cold and falls 18% at ff_hot, so the code-32 frequency
leaves the trim range at those corners.

## Bench times

Wall times of single bench runs on an 8-core machine that was running about twice as
many simulations as it has cores, so the CPU time is roughly half. The whole macro
simulates at about 12 s per microsecond with 1 ns steps; a stalled run is retried, which
the times include.

| Bench | Simulated | Time a run |
|---|---|---|
| top (60 us) | whole macro with counter | 1638 s at tt |
| disable (46 us) | whole macro with counter | 1149 s at tt, 1248 s at ff_hot |
| wake (trim, then 80 us) | whole macro with counter | about 2200 s at tt |
| trim (one sample, 15 codes) | macro without counter | about 600 s with two passes; one pass now |
| temperature, supply | macro without counter, 3 to 6 runs | 783 to 958 s |
| dac (one sample) | DAC only, DC, every code solved afresh | 24 to 73 s |
| jitter | macro without counter, RAMP held, one transient, two operating points, two .noise runs | 14 s at ff_hot |

These are well over the planned 90 s a bench and 100 s a trim sample, so CI takes about
an hour and a half on 8 cores rather than 30 minutes.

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

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with its XSPICE code models,
Icarus Verilog, Python 3 with pytest, and the sign-off command `signoff`. The project does
not provide `signoff`; it judges the design against the locked limits, and only a last line of
SIGNOFF PASS means the macro is signed off. SIGNOFF OPEN means every failing item is listed in
`signoff/pending`.

Run the whole macro at the typical corner, printing its frequency and current:

    make top

Run the tests (the project's own tests, then `signoff run` and the pending list; this is what
CI runs):

    make test

## Layout of the project

| Folder | Contents |
|---|---|
| `circuits/` | One hand-written SPICE subcircuit a block; `trim_array.sp` is generated by `scripts/gen_trim_array.py` |
| `rtl/` | The ready counter and the logic around the kit's clock gates |
| `benches/` | Sign-off benches, their figure scripts, and block benches run by hand in `benches/blocks/` |
| `measure/` | Waveform, loop, trim and DAC measurements, tested in `tests/` |
| `signoff/` | The configuration, a copy of the locked limits, and the pending list |
| `doc/` | Design review table and design failures |
