klatick datasheet
=================

klatick is a 1.00 MHz relaxation oscillator hard macro on IHP SG13G2. It is the always-on
clock of a power-management chip: it runs from a 25 nA bias that you sink from its IBIAS
pin, takes a 6-bit trim code, stops cleanly when you pull EN low, and raises CLK_READY after
16 clean cycles before it passes OSC to CLKOUT.

A trim DAC charges a 0.3 pF MIM capacitor through the input device of a current
comparator. The comparator trips when the ramp reaches a PTAT reference plus the diode
term that keeps the trip flat with temperature, and the pulse generator then discharges the
ramp and sends one OSC pulse. The period is

    T = C_ramp V_trip / (I_base + code I_lsb) + t_d

with I_base near 95 nA and I_lsb near 1 nA at every corner.

.. code-block:: text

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

Ports
-----

=========  =========  ==========================================================================
Port       Direction  Description
=========  =========  ==========================================================================
VDD, VSS   supply     1.08 to 1.32 V always-on supply and ground
IBIAS      input      25 nA temperature-flat bias, sunk from this pin; stays biased while EN is low
EN         input      Enable, active high, synchronised to OSC (see Stopping)
TRIM[5:0]  input      Static trim code, 0 to 63; code 32 is the untrimmed default
OSC        output     One pulse a period, about 18 to 32 ns wide
CLK_READY  output     High from the 16th OSC rising edge after EN rises; it marks 16 whole cycles,
                      not a settled frequency
CLKOUT     output     OSC, passed whole from the 17th pulse on
=========  =========  ==========================================================================

Drive EN and TRIM from kit cells, and load each output with no more than a kit buffer input
and 20 fF, as every bench does.

Sink IBIAS through a cascoded mirror that holds 25 nA over the pin's 0.69 V (ss, 0 C,
1.08 V) to 1.09 V (ff, 70 C, 1.32 V). The frequency follows the pin current nearly one for
one, so a sink whose current moves with the pin voltage moves the frequency with it. The
benches use a cascoded kit NMOS mirror of four 1/40 um devices fed from 25 nA, with 0.5 pF
on the pin (``benches/bias_sink.sp``); it holds 24.9 to 25.05 nA from 0.3 to 1.3 V at tt, ss
and ff, 0 to 70 C (DC sweeps of the sink alone). A plain mirror sinks too much at these pin
voltages: 10/10 um devices, even cascoded, sank 30 to 34 nA at ff and 70 C (design failures,
IBIAS sink entry), a fifth to a third above 25 nA. At ff_hot the part then can't be trimmed
down to 1.00 MHz: with 25 nA code 0 already reaches 0.996 MHz there at mean plus 3 sigma
(trim bench, CI run below), and a fifth more current lifts that to about 1.2 MHz, against at
most 1.01 MHz.

Stopping
--------

EN is synchronised to OSC by two stages clocked by the fall of each pulse, so OSC and
CLKOUT can pass one or two more whole pulses after EN falls, and then stay low: two when EN
falls between pulses, one more after the pulse in progress when it falls during a pulse.
A timer that counts CLKOUT up to its own disable counts those pulses too. No pulse is cut
short (disable bench, no runts in the CI run below).

Operating conditions
--------------------

===================  ====================
Condition            Range
===================  ====================
Supply VDD           1.08 to 1.32 V
Temperature          0 to 70 C
Bias current IBIAS   25 nA, sunk through a cascoded source
Trim code            0 to 63, static
===================  ====================

Power-up
--------

Hold EN low while VDD ramps and until the IBIAS line has settled. The line holds about
14 pF, almost all of it the DAC's gates, and can start near VDD after the ramp. Only the
25 nA sink pulls it down to its running level (0.69 to 1.09 V), at about 1.7 mV/us, so it
takes a few hundred microseconds: about 230 us for the 0.39 V at ss, 0 C and 1.08 V, then
a settling time constant near 25 us. The wake-up figures below hold for EN rising once
the line has settled, as in every bench, each of which starts from a solved operating point;
no bench ramps the supply. If EN is already high during the ramp, the DAC current stays far
below its value until the line settles: the first periods are long, and CLK_READY can rise
while the frequency is still well below its settled value.

Electrical characteristics
--------------------------

Every figure comes from the clean-clone CI run of 25 December 2026 at commit c189acd
(``.ci/run``, both sign-off configurations) unless the row says otherwise. Min, typical
and max are taken over the corners and mismatch samples that each bench runs: tt (27 C,
1.2 V), ss_cold (ss, wcs passives, 0 C, 1.08 V) and ff_hot (ff, bcs passives, 70 C,
1.32 V). Typical is tt. The source column says where a figure comes from: schematic blocks
with the trim array extracted from its layout (capacitance only), the extracted array alone,
or the model. The node shunt that the benches need makes every frequency about 0.6 to 0.8%
high and the disabled current about 0.6 nA high.

==============================  ===========================  ======  ======  ======  ====  ======  =====================
Parameter                       Conditions                   Min     Typ     Max     Unit  Trim    Source (bench)
==============================  ===========================  ======  ======  ======  ====  ======  =====================
OSC frequency                   code 32, nominal devices     0.833   1.044   1.274   MHz   before  schematic (top)
Frequency sigma over mean       code 32, tt, 20 samples              1.70            %     before  schematic (trim)
Frequency at code 0             20 samples a corner          0.601   0.782   0.984   MHz   before  schematic (trim)
Frequency at code 63            20 samples a corner          1.001   1.286   1.641   MHz   before  schematic (trim)
Largest step, adjacent codes    60 samples                   1.033           1.177   %     before  schematic (trim)
Frequency error after trim      60 samples                   0.004   0.26    0.635   %     after   schematic (trim)
Temperature drift, 0 to 70 C    trimmed at 27 C, 1.2 V       1.20    1.66    2.78    %     after   schematic (temperature)
Supply drift, 1.08 to 1.32 V    trimmed at 1.2 V             1.46    1.49    2.82    %     after   schematic (supply)
Supply current, running         code 32, bias included       0.497   0.602   0.942   uA    before  schematic (top)
Supply current, disabled        bias excluded                0.63    1.08    7.89    nA    before  schematic (disable)
IBIAS pin voltage               25 nA sunk                   0.689   0.878   1.086   V     before  schematic (top)
EN to first OSC edge                                         1.89    2.21    2.55    us    before  schematic (wake)
First period against settled    first whole period           0.09    0.11    0.22    %     both    schematic (wake)
EN to first CLKOUT edge                                      17.9    18.1    21.8    us    before  schematic (wake)
OSC pulse width                 code 32, nominal devices     17.9    22.7    31.9    ns    before  schematic (model)
DAC DNL                         30 samples a corner                          0.284   LSB   before  schematic (dac)
DAC DNL, drawn array            30 samples at tt                             0.258   LSB   before  extracted array (dac)
DAC unit sigma over mean        tt, 30 samples                       1.86            %     before  schematic (dac)
Frequency shift under ripple    10 mV, 100 kHz on VDD        0.515   0.530   0.679   %     before  schematic (ripple)
RMS period jitter, estimate     code 32, ff_hot only                         0.626   %     before  schematic (jitter)
Model against transistors       codes 0, 32 and 63           0.083   0.555   0.555   %     before  model (model)
==============================  ===========================  ======  ======  ======  ====  ======  =====================

Two rows of the specification are missed and stand in ``signoff/pending``: the code-32
frequency at ff_hot is 1.274 MHz against at most 1.25 MHz, and code 63 reaches only
0.971 MHz at mean minus 3 sigma at ss_cold, against at least 0.99 MHz. The corner spread
of the trip voltage and the capacitor sets both (design failures, corner spread entry).
Code 0 reaches 0.996 MHz at mean plus 3 sigma at ff_hot, within the 1.01 MHz limit. The
wake bench's second wake-up runs at the code that its first trims to (codes 27, 58 and 5
at tt, ss_cold and ff_hot), so its first-period figure covers both sides of trim. The jitter
figure is an estimate from ``.noise`` at one operating point, since ngspice's devices are
silent in transient, and the bench gives no figure at tt and ss_cold, where that operating
point does not solve. The ready logic meets its rows in the same run: its testbench around
the model counts 0 failures, the reset test 0 unknown outputs, and the stock flow gives
509.95 ns of setup slack, 0.0975 ns of hold slack and no violation.

Curves
------

The curves are drawn by ``scripts/plot_datasheet.py`` from the sign-off tree of the CI run
named on each plot and from ``make model-curves``.

.. image:: datasheet/codes.png
   :alt: Frequency against trim code at tt, ss_cold and ff_hot

Frequency against code, before trim. The lines are the model at each corner's own
temperature and supply, with parameters from the model bench's runs at that corner. The
dots are the codes that the trim bench simulated in each of its 20 mismatch samples
(schematic blocks, extracted array).

.. image:: datasheet/temperature.png
   :alt: Trimmed frequency against temperature

Frequency against temperature after trim at 27 C and 1.2 V, at each corner's process and
passives (temperature bench, nominal devices).

.. image:: datasheet/supply.png
   :alt: Trimmed frequency against supply

Frequency against supply after trim at 1.2 V, at each corner's process, passives and
temperature (supply bench, nominal devices).

.. image:: datasheet/wake.png
   :alt: EN, OSC, CLK_READY and CLKOUT at wake-up

Wake-up at tt, code 32 (wake bench, first wake-up).

.. image:: datasheet/dnl.png
   :alt: DNL of the DAC for every code

DNL of the DAC current at a 0.6 V drain, codes stepped up, on the extracted array with the
switches as schematic, 30 mismatch samples at tt (the array's own sign-off configuration).

.. image:: trim_array.png
   :alt: Layout of the trim array

The drawn trim array (``doc/trim_array.rst``).

Trim procedure
--------------

Trim each part once, at 27 C and 1.2 V, and keep the code in the chip's own non-volatile
store. TRIM must be static while the oscillator runs.

1. Set TRIM to 32, raise EN, and wait at least 100 us. The DAC's gate line settles with a
   time constant near 25 us after wake-up and after every code change.
2. Measure the OSC frequency f32 over at least 64 periods against a reference clock.
3. Take the first code as round(127 x 1.00 MHz / f32 - 95), clamped to 0 to 63. The
   frequency is close to proportional to the DAC current, 95 + code units of 1 nA.
4. Apply that code, wait 100 us and measure again. Step the code by one towards 1.00 MHz
   and measure until two adjacent codes lie either side of 1.00 MHz, then keep the nearer.
   A step moves the frequency by 0.7 to 1.2%, so one or two steps are usually enough.

If f32 is so low that the first code comes out above 63, or so high that it comes out
below 0, the part is outside the trim range: code 63 or code 0 is the best it can do.
