Design failures
===============

Each entry gives what went wrong while the first cut was built, its cause and the fix.
Figures come from schematic simulations, before trim, unless an entry says otherwise.

Trip voltage with no falling term
---------------------------------

The planned comparator used a matched reference and input pair with the PTAT divider
below it. With shared gates and both bulks on ground, the threshold cancels and every
remaining term of V_trip is proportional to absolute temperature, so V_trip could only
be flat at 0 V.

Fix: the divider reference now ends in one unmatched, wide NMOS diode (``XMX``) whose
VGS falls about 1 mV/K, below two stacked Vittoz stages. The loaded V_trip at tt is
0.382 to 0.386 V from 0 to 70 C (comparator block bench, below).

Cost: V_trip now carries the kit's threshold spread. It rises 21% at ss_cold and falls
18% at ff_hot against tt, where the plan allowed 8%. See the corner table in the README.

Comparator block bench
~~~~~~~~~~~~~~~~~~~~~~

``benches/blocks/comparator_block.sp``: divider reference, comparator, ramp and pulse
generator in a closed loop, with a 127 nA mirror of 0.6/40 um fingers standing in for
the DAC at code 32 and 50 pF lumped on GATE. Schematic, untrimmed, run by hand. V_trip is
the ramp's peak; the pulse is the OSC_L high time, which is most of the loop delay.

========  ======  =========  ===========  ==========
Corner    Temp    V_trip     Period       OSC pulse
========  ======  =========  ===========  ==========
tt        0 C     0.3855 V   1.0081 us    49.7 ns
tt        27 C    0.3823 V   0.9902 us    43.0 ns
tt        70 C    0.3833 V   0.9825 us    36.9 ns
ss_cold   0 C     0.4637 V   1.3276 us    46.6 ns
ss_cold   27 C    0.4611 V   1.3104 us    41.7 ns
ss_cold   70 C    0.4581 V   1.2905 us    37.1 ns
ff_hot    0 C     0.3131 V   0.7797 us    79.4 ns
ff_hot    27 C    0.3126 V   0.7598 us    60.3 ns
ff_hot    70 C    0.3207 V   0.7618 us    40.8 ns
========  ======  =========  ===========  ==========

Mirror ratios that moved with the corner
----------------------------------------

The first bias mirrors used 0.15 um or single wide fingers against the DAC's 0.6/40 um
diode. A 0.15/10 um PMOS carried 0.52 nA at ss and 1.9 nA at ff for a nominal 1 nA,
and one 63.5 um finger carried 26 nA instead of 127 nA.

Fix: every mirror from GATE uses fingers 0.6 um wide, shortened to 8, 4, 2 or 1 um. A
0.6/4 finger carries 9.6 to 9.8 nA at tt, ss and ff, 0 to 70 C.

Long mirrors kicked the reference at wake-up
--------------------------------------------

With 40 um long mirrors the divider's stage currents came through 6 pF of gate, and
the step on the cut rail drove the divider nodes to -0.8 V when ENABLE rose. VREF then
took several microseconds to settle, and the first period after wake-up was 1.7 times
the settled one.

Fix: the short 0.6 um fingers above, stage currents of 19 nA and a 54 nA reference
branch. VREF now settles within 1 us.

Discharge kick on VG
--------------------

Each discharge swings the input device's source by 0.35 V, which pulled VG and VREF down
by up to 0.11 V and left them recovering for 0.5 us of every period.

Fix: the input device was halved to 1/1 um and the reference current raised to 54 nA,
so VG recovers well before the trip.

Comparator output hovering between levels
-----------------------------------------

The first gain stage's threshold fell below the ramp's end at 70 C, so CMP rose before
the input device saturated. CMP also rose in bumps and settled between the rails, since
its gate coupling fed back into X.

Fix: a narrow, long first stage on a diode-lifted source keeps its threshold above
V_trip, and a 0.15/2 um PMOS from STAGE1 to X makes the decision regenerate.

DAC_OUT driven to -1.2 V at wake-up
-----------------------------------

DAC_OUT floats while the DAC is cut. When the source rails returned, the 183 long units
refilled their channels partly from their drains and pulled DAC_OUT to -1.2 V.

Fix: a 0.5/0.5 um NMOS diode from VSS clamps DAC_OUT near -0.3 V. It is off in normal
operation. Holding DAC_OUT at its working level while disabled would remove the charge
altogether and is still open.

Solver stalls at latch flips
----------------------------

Whole-macro transients stopped with 'timestep too small' wherever a slow CMP edge made
the pulse generator's latch flip, and at enable edges through kit buffers. Tighter or
looser tolerances, other integration methods and a stiffer VDDL header did not help.

The stalls sat at the pulse generator's RS latch as its reset input rose through the
switching point, with either matrix solver, and relaxed tolerances only moved them.

Fix, in part: the latch is gone. Once armed, OSC_L follows CMP through the set detector,
since the comparator's regeneration already holds CMP high from the trip until the ramp
is discharged. The detector nodes each get a small NMOS gate of 1 to 4 fF, and a 1 TOhm
shunt on every node (the simulator option rshunt) lets the disabled operating point
converge, which adds about 1 pA a node.

The remaining stalls end with a time step near 1e-20 s, mostly with no node named and
sometimes on GATE or a TRIM input. In the first 15 us of the top bench at tt, step limits
of 10 and 20 ns gave periods within 0.05% of those with 1 ns steps, in about half the
time. Without the counter and at a relative tolerance of 1e-3, those limits stalled at the
first OSC edge every time, and at 3e-4 the run went through. Runs now use reltol 3e-4 and
20 ns step limits, and the benches retry a stalled run with the other matrix solver and
with 10 ns and 5 ns limits.

Spurious first pulse, then a dead oscillator at ff_hot
------------------------------------------------------

The comparator wakes up tripped: its input device is off until VG has risen, so the DAC
current lifts X and CMP goes high. HOLD is released within a few nanoseconds, so the first
OSC pulse came at once and lasted until the comparator had settled, and the first period
after wake-up was long. Blocking the set until CMP had been low once removed that pulse,
but then nothing discharged the ramp: at ff_hot the ramp ran up past the trip while the
comparator's regeneration held X high, and the loop never started.

Fix: an arming latch in the pulse generator lets the first set through only after CMP has
been low once, and DISCHARGE stays on until then, so RAMP is held at 0 V while the
comparator releases. The first OSC edge now comes 1.5 to 1.8 us after the ramp is
released in the comparator block bench at tt and ff_hot.

Code-32 frequency too low for the wake rows at ss_cold
------------------------------------------------------

At ss_cold, code 32 runs near 0.71 MHz, so the 17th pulse came about 25.5 us after EN
rose. The wake bench now trims first, as the specification asks, and runs at the code
nearest 1.00 MHz.

Code changes while running disturb the ramp for microseconds
-------------------------------------------------------------

With the groups switched at their source rails, a group that turned off kept conducting
in weak inversion while its floating rail decayed, so its falling current fed DAC_OUT for
about 10 us. Each change also kicked GATE by 5 to 7 mV (DAC block transient at tt). In the
top bench at tt, the first whole period after a code step was up to 45% off.

Fix: an NMOS pull-down on every rail (``XRB``, ``XR0`` to ``XR5``) takes an off rail to VSS.
The units then cut off within nanoseconds, because DAC_OUT sits below GATE, and the GATE
kick of a code change falls to 0.02 mV. The first whole period after a step in the top bench
at tt is now within 0.2% of the settled one for the steps 32 to 31, 31 to 32, 32 to 0 and
0 to 63, and 4.9% for 63 to 32.

Still there by design: the units that a change turns on fill their channels partly from
DAC_OUT, which drops by up to 0.24 V and takes about 0.2 us to recover, so the period that
starts at the change is up to 15% long. The trim bench therefore runs each code for two
periods and measures the second.

Wake-up kick with full-swing rails
----------------------------------

With the rails pulled to VSS, they now swing the full supply at wake-up, and the extra
overlap charge lifted GATE by 1 mV (DAC block transient, ``benches/blocks/dac_kick.sp``).
GATE then recovered with its 25 us time constant, and the code-32 frequency crept up by 1.3%
over the first 60 us of the top bench at tt and by 3.8% at ss_cold.

Fix: the compensation devices are 0.64 um wide instead of 0.6 um. The kick is now 0.03 mV at
tt, ss and ff, and code changes leave 0.02 mV.

The power control and pulse generator
-------------------------------------

These came from the block benches of ``power_control`` and ``pulse_generator``.

* HOLD never released: the VDDL-sense NAND stack had an NMOS source on its own output.
  It was rewired.
* The synchroniser's latch pairs overlapped for one inverter delay after each pulse. A
  delayed clock now keeps the phases apart.
* The disabled current was 4.6 nA at ff_hot. Long NMOS leak more in this kit, so the
  sense NMOS became two short devices in series and the latch pull-ups went to 1 um. It
  is now 3.6 nA in the block bench.
* VDDL drooped 172 mV at clock edges; two PMOS decaps of 2/4 um bring it to 100 mV.

The trim DAC
------------

These came from the DAC's own benches, with DAC_OUT held at 0.6 V.

* Switched-source units coupled the rail step into GATE at wake-up: GATE rose about
  18 mV and the DAC current was 34 to 41% low 1 to 2 us after ENABLE rose, at every
  corner. Half a unit of gate per switched unit, on GATE with source and drain on the
  group's NAND output, now cancels it to within 1.7% from 0.5 to 3 us. A dip of about
  18 mV remains for the first 0.2 us while the rails charge.
* The NANDs leaked 1.87 nA at ff_hot with every TRIM bit high; ENABLE now drives two
  stacked NMOS, for 0.61 nA.
* A DC sweep of the code put about one sample in a hundred on a false operating point,
  with GATE 0.1 to 0.3 V high, and the default tolerances left up to 0.05 LSB of error.
  The bench now solves each code afresh with a relative tolerance of 1e-6 and voids any
  run whose GATE still strays more than 1 mV.
* alterparam with a reset took 130 s a run, since every reset re-reads the PSP
  instances; the bench alters a code source instead.

The ready logic
---------------

* The counter was never reset when RESET_B was low from time zero, because Icarus saw
  no falling edge at start-up. ``clock_ready.sv`` replays that edge in simulation only.
* Icarus cannot be restarted inside one ngspice process, so a bench that includes the
  co-simulated counter runs exactly one analysis. The trim and drift benches therefore
  use ``klatick_core`` with READY_L and CLKOUT_L tied low by kit cells.

No oscillation at ss and 70 C: an unsettled operating point
-----------------------------------------------------------

The temperature bench at ss_cold found no OSC edge in its 70 C run. At that point the
solver's own operating point failed and it fell back to a short transient, 10 us by
default. The bias line GATE (25 nA into about 20 pF) was left at 0.97 V against 0.86 V in a
plain DC solution, so the mirrors ran at a few percent of their current, the divider
reference took 20 us to rise and DISCHARGE held the ramp for the whole run.

Fix: the macro benches run that fallback for 200 us (``FALLBACK_OP`` in
``benches/macro.py``, added to each attempt's control block). GATE then starts at 0.858 V
and the first OSC edge comes within 1 us of wake-up, as at the other temperatures. The
temperature bench at ss_cold now gives 2.61% (2.31% in the clean-clone CI run, after the
later changes). The same line for every simulation, through the sign-off configuration,
was tried first and dropped: the jitter bench at ss_cold, whose fallback runs with EN high,
then ran past its 5-minute limit.

Disabled current: gate leakage of the diode's switch
----------------------------------------------------

With EN low at ff_hot, a DC solution with one supply per block gave 14.8 nA above the
bias, 9.4 nA of it in the trim switches. The always-on switch of the diode rail, 3.75/5 um
with its gate on VSS, tunnelled 7.2 nA through 19 um2 of gate at the full supply.

Fix: the switch keeps its W/L at a fifth of the length, 0.75/1 um. Its drop at 25 nA stays
that of the other rails, and the block total falls to 7.9 nA (same DC solution).

GATE creeps for tens of microseconds after wake-up
--------------------------------------------------

In the trim bench at tt, GATE ended the wake-up 1.35 mV above its disabled value and
took the whole run to recover, so the frequency crept up by about 3% from the first code
to the last, and each adjacent step read about 0.15% large. The compensation devices,
checked in a DAC block bench with DAC_OUT held at 0.6 V, had missed one term: in the
macro DAC_OUT rises from about 0.05 V while disabled to 0.55 V, and the units' drain
overlap couples that rise onto GATE. Without the counter and at code 32 it left 1.19 mV
at tt, 1.08 mV at ss_cold and 1.02 mV at ff_hot.

Fix: six more compensation devices on OFF_BASE, which falls only at wake-up and never at
a code change, so code changes keep their balance. GATE now ends within -0.09 mV at tt,
-0.05 mV at ss_cold and -0.30 mV at ff_hot of its disabled value (same runs).

A 100 ns pulse at wake-up after a short disable
-----------------------------------------------

In the wake bench at tt, the wake-up that follows a 10 us disable sent an OSC pulse 4 ns
after EN rose, 100 ns wide, so the first period read 50% off. VDDL was still near the
supply, so HOLD fell 1 ns after EN, 0.4 ns before the comparator's CMP rose into its
tripped wake-up state. The arming latch took that low CMP as the release it waits for,
and the rising CMP then set the pulse. After a long disable the same margin was only
0.8 ns the other way.

Fix: the pull-up of VALID, which releases HOLD, is a starved 0.15/8 um PMOS into about
12 fF, so HOLD falls 17 to 22 ns after EN at tt, ss_cold and ff_hot, after CMP has risen
(macro with counter, EN low from 6 to 16 us). VALID still falls at once on a disable.


Wide-metal check blind between two wide straps
----------------------------------------------

On the drawn trim array, ``layout/rules.py`` reported no Metal3 within 1.24 um of a wide
line, although the Metal3 straps (0.6 and 1.0 um wide) run side by side 0.6 um apart.
The script measured the space from every metal edge to the wide lines with a two-layer
separation check, which passes over edges that lie on both inputs, so a neighbour that
was itself wide was never measured. A 0.2 um gap between two straps would have passed.

Fix: the script runs one space check on the whole layer and keeps the spaces that have a
wide line on either side. The straps now read 0.600 um against 0.24 um, and a test with
two wide lines at 0.6 and 0.22 um covers the case.

Layout fault that no longer applied
-----------------------------------

The planted wrong-source-rail fault carried the drain track order from before the straps
were moved beside the units, so ``patch`` refused its hunk and the faults check could not
plant it. Fix: the patch was made again from the present script. LVS now catches it,
with 7 device classes in the layout against 8 in the schematic and no unit on SRC0.

IBIAS sink from a plain mirror
------------------------------

The benches first sank IBIAS with an ideal 25 nA source beside 1 GOhm. A real bias
generator is a transistor, so the benches now sink it through a kit NMOS mirror fed from
an ideal 25 nA reference. A plain 10/10 um mirror sank 31 to 38 nA with the pin between
0.4 and 1.0 V at tt: these wide devices run at a VGS near 80 mV, below saturation, so the
copy followed the pin. Cascoding the same 10/10 um devices held 25.0 to 25.6 nA at 27 C, but
at ff and 70 C their VGS fell to 28 mV, the mirror left saturation again and the sink took
30 to 34 nA, which fed the macro's diode a third more bias in the first disable run at
ff_hot.

Fix: the sink in ``benches/bias_sink.sp`` is a cascode of four 1/40 um devices, whose VGS
stays near 0.2 V or more, with 0.5 pF on the pin. It holds 24.9 to 25.05 nA from 0.3 to
1.3 V at tt, ss and ff, 0 to 70 C (DC sweeps of the sink alone).

Trim deck stalled at IBIAS when a code changed
----------------------------------------------

The first run of the plain trim deck at tt stopped with "timestep too small" at node IBIAS,
at the change from code 3 to code 4. The deck has no XSPICE devices (the codes come from DC
sources altered at OSC edges), so it ran with ngspice's default trtol of 7, where the decks
with the co-simulated counter had used 1.

Fix: trtol=1 in the configuration's options for every bench. The trim deck at tt with two
mismatch samples then ran its 12 bounding codes and search to the end
(``signoff sim signoff/klatick.toml trim --corner tt --samples 2``).

Comparisons in control blocks wrote files
-----------------------------------------

A first version of the trim search compared with ``>`` and ``<`` inside ``let``. In a nutmeg
command these are output redirections, so the lines wrote files named after the right-hand
side and the comparisons were never made.

Fix: every comparison in the control blocks uses ngspice's textual operators (``gt``,
``lt``, ``ge``, ``le``, ``eq``).

Retried runs hid solver stalls
------------------------------

The top, disable and wake benches ran through a wrapper that stripped their model lines,
added a 200 us fallback operating point and retried a stalled run with up to six solver and
step settings. A stall from the circuit was retried until it passed, and each retry doubled
the run's CPU time.

Fix: the top, disable, wake and trim benches are plain decks that signoff runs once, and
the drift benches run one ngspice process with no retry. The 200 us fallback operating
point described above is gone with the wrapper, so a failed operating point now shows as a
failed run and not as a slow start.

Carry steps too large on the extracted array
--------------------------------------------

With the array extracted, the trim bench at tt (no mismatch) gave steps of 1.24% (3 to 4),
1.34% (7 to 8), 1.31% (15 to 16) and 1.22% (31 to 32), against 0.89 to 1.01% for the
steps without a carry. The GATE strap on Metal2 crossed every source strap, and the source
tracks lay next to the gate poly, so SRC0 to SRC5 coupled 0.7 to 2.2 fF each onto GATE.
A carry drops several rails at once, GATE falls by about 0.1 mV, and with its 50 pF it
recovers over tens of microseconds, so the measured second period still ran about 0.3%
fast.

Fix: GATE has its own strap on the far side of the array, and the VDD track lies between
the source tracks and the units. The code-switched rails now couple 0.05 to 0.87 fF onto
GATE, and the same run gives 1.012% (3 to 4) and 0.971% (7 to 8), against 1.03 to 1.04%
for 0 to 1 and 1 to 2 (``signoff sim signoff/klatick.toml trim --corner tt --samples 0``).

Gain stage fired before the input saturated at ff_hot
-----------------------------------------------------

With the matched pair of 2.5/2 um units, the block bench at ff_hot and 70 C gave a V_trip
of 0.3485 V, 20 mV below VREF, and a shift of -26.9 mV besides the diode's. The first gain
stage's threshold (two VGS, 0.37 V there) sat so close to the ramp that X reached it while
the input device was still in triode.

Fix: the lift diode ``XMG1D`` was lengthened from 4 to 16 um, which brought that shift to
-2.8 mV. The top bench's period at ss_cold then grew to 1.35 times that at tt, because X
had to rise to a threshold near 0.75 V and drag the DAC output with it. 8 um is the compromise. With it the
remainder is -11.5 mV at ff_hot and 70 C and +8.7 mV at ss_cold and 0 C (comparator block
bench, schematic, before trim).

Input device of 10 um2 lengthened the period
---------------------------------------------

The comparator pair was first drawn with every device at 10 um2, four 2.5/4 um units on VREF
against one on RAMP. At tt and 27 C the block bench period rose from 1.035 us (2.5/2 um
units, 5 um2) to 1.148 us, with V_trip almost unchanged (0.381 and 0.388 V). The input
device is in triode for most of the ramp, and its channel charge comes out of the DAC
current, so it acts as extra capacitance on RAMP in proportion to its area.

Fix: the pair uses a 1.25/2 um unit, one on RAMP and eight on VREF. The density ratio then
gives the negative offset that the frequency needs.

Frequency at code 32 below the typical window
---------------------------------------------

After the Vittoz stages and the pair were rebuilt from single units, the top bench at tt
gave 0.921 MHz at code 32 (frequency_typical needs 0.95 to 1.05 MHz). The ramp capacitance
had grown with the 5 um2 input device, and V_trip was 0.387 V.

Fix: a smaller input unit and a higher density ratio in the pair (four, nine, then eight
reference units of 1.25/2 um) and three stage fingers on the last Vittoz stage. The top
bench at tt gave 1.003, 1.041 and then 1.045 MHz (schematic, before trim).

Top bench stalled at ff_hot when EN rose
----------------------------------------

``signoff sim signoff/klatick.toml top --corner ff_hot`` stops with "timestep too small"
at 0.5003 us, at node ``xben.net1`` inside the bench's EN buffer, as EN starts to rise. The
same deck stalls at the same point with the previous comparator and divider and with those
of the first cut. Short runs of the deck to 1.5 us pass the edge when KLU is dropped, when
the 1 TOhm shunt is dropped, or with reltol 1e-4. The configuration's solver options are
unchanged, so the top bench gives no figure at ff_hot yet.

Corner spread still wider than the trim range
---------------------------------------------

With the first cut, code 32 ran at 0.733 MHz at ss_cold and 1.341 MHz at ff_hot (ratio
1.83), and code 63 reached only 0.906 MHz at ss_cold (top and trim benches, no mismatch).

Changed: the ratioed pairs are built from single units, the diode is 80/20 um, and the
design centre moved to 1.045 MHz at tt. The top bench now gives 0.810 MHz at ss_cold. The
trim bench with two mismatch samples gives code 32 at 0.784 and 0.808 MHz at ss_cold and at
1.263 and 1.296 MHz at ff_hot (ratio about 1.6), code 63 at 0.964 and 0.991 MHz at ss_cold,
and code 0 at 0.951 and 0.978 MHz at ff_hot (schematic, before trim).

Still missed: frequency_corners at ff_hot, trim_reach_high at ss_cold (0.919 MHz at 3
sigma), trim_reach_low at ff_hot (1.021 MHz at 3 sigma) and trim_error at ss_cold (3.62% in
one sample). V_trip still moves +33 and -28 mV (about 10% and 8%) at ss_cold and ff_hot,
because the frequency needs a V_trip near 0.34 V and the diode's shift stays near 25 mV.
The ss_cold period also rises 2% from 1.2 to 1.08 V. The ratio of ff_hot to ss_cold must
come under 1.5625, and the block bench gives 1.560 before the top bench's extra 1% at
ss_cold.

The trim rows at the extreme corners follow from the same spread. Over the 20 samples a
corner of the clean-clone CI run of 25 December 2026 (schematic blocks, extracted array,
before trim), code 63 averages 0.9999 MHz at ss_cold and code 0 averages 0.9710 MHz at
ff_hot, each with a sigma near 2%. Meeting trim_reach_high at ss_cold needs a mean of
0.99 / (1 - 3 x 0.0198) = 1.053 MHz there, and trim_reach_low at ff_hot a mean of
1.01 / (1 + 3 x 0.0180) = 0.958 MHz. Their ratio must therefore be at least 1.099, against
1.030 today. With code 32 at 0.8106 and 1.2845 MHz (ratio 1.585), that takes a trim span
(code 63 over code 0) about 6.7% wider than today's 1.614 to 1.657. A wider span needs a
smaller base group, about 89 units instead of 95, and every step grows by 95/89, which
takes today's largest step of 1.161% to about 1.24%, above the 1.2% of trim_step. The reach
rows and trim_error at ss_cold are therefore out of reach while the ff_hot to ss_cold ratio
stays near 1.56, and they close only with frequency_corners. The attempts at that ratio are
the ones above: the unit-finger pairs, the 80/20 um diode, the 10 um2 input device and the
lift diode (comparator page).

Trim steps above 1.2% at the carries
------------------------------------

The plain trim deck gives steps of 1.42 to 1.50% at ss_cold and 1.34 to 1.41% at ff_hot,
largest at the carries 7 to 8, 15 to 16 and 31 to 32, where the first period after the
change is 11 to 19% short. The first cut's comparator and divider give 1.38 to 1.45% at
ss_cold in the same deck (two samples each), so the rise came with the deck and the drawn
array, not with these blocks. Not fixed.

Stalls at series-stack nodes at ss_cold and ff_hot
--------------------------------------------------

With reltol 3e-4, the top bench stopped with "timestep too small" (step 2.5e-20 s, no node
named) at ff_hot 0.3 ns after EN began to rise, while EN was rising through the macro's
input stage. With the earlier bench bias sink of 10/10 um devices it also stopped at ss_cold
0.41 us after EN rose, with the pulse generator's arming latch half flipped as RESET rose
through its threshold. Each stall came and went
with the 1 TOhm shunts, trapezoidal integration or a relative tolerance of 1e-4, which is
what a node with almost no capacitance does. The inner nodes of the series stacks there
(ARMED_P and ARMED_BP in the latch, EN_B_S in the input stage) carry no gate and only a few
tenths of a fF of junction.

Fix: every series-stack node in the pulse generator and the power control has 0.5 fF through
the kit's cparasitic element, about the contact and Metal1 stub of a drawn stack. The top
bench then runs to its end at tt, ss_cold and ff_hot. In a short core deck at tt, 1 fF on every
stack node that switches while the oscillator runs moved the code-32 period by 0.002% or less.

A relative tolerance of 1e-3 still stalls the top bench at ss_cold, 21.5 us into the run,
as CMP falls through the reset detector's threshold at the end of a pulse, so the
configuration keeps 3e-4.

DAC sweep too slow for the CI budget
------------------------------------

The first dac bench solved every code from scratch and took 58 to 99 s a sample at ss_cold,
and the bench runs 90 times in each of the two configurations. A single DC sweep up and down the 64 codes, where each point
starts from the one before, brings that to 26 s a run in the macro configuration and 22 s on
the extracted array alone, not the few seconds that the budget asks for. Together the 180 runs
take 72 core-minutes (``signoff sim ... dac --samples 30 -j 2`` at tt, ss_cold and ff_hot in
each configuration, two runs at once on a shared 8-core machine, totals from
``scripts/bench_times.py``). The cost comes from two things:

* About 60% of the sweep's Newton iterations are spent on the stack nodes of the switch
  drivers. When a bit turns off, its two stacked NMOS nodes float up from VSS to a level set
  by picoampere leakage, and Newton climbs that exponential at about one thermal voltage an
  iteration. Over the first eight codes a step took 42 iterations, and 17 in a trial with
  1 nS on the stack nodes (the circuit itself is unchanged). A nominal sweep at tt takes
  about 6500 iterations.
* Each iteration evaluates about 440 PSP devices, 117 of them dummies. With mismatch every
  device carries its own parameters, and an iteration took about 3.4 ms against 1.8 to 2.4 ms without.

The sweep keeps the chained points, because solving afresh costs about 170 iterations a point.
On the first mismatch sample at tt, run side by side on one machine, the first bench took 58 s
and the sweep 19 s. Their currents agreed within 9 pA, and the DNL read 0.086 and 0.091 LSB.

Chained DAC points at the configuration's tolerance
----------------------------------------------------

At the macro configuration's reltol of 3e-4 the chained sweep read code 0 28 pA apart in the
two passes (0.03 LSB) and I(1) - I(0) 2.5% high, as large as the unit sigma that
``dac_unit_sigma`` judges. The sparse solver moved GATE by a further 54 uV.

Fix: the dac deck sets reltol 1e-5. Code 0 then reads 1.4 pA apart in the two passes and
I(1) - I(0) agrees within 0.2%, for a fifth more iterations. The deck also sets the
configuration's 1 TOhm node shunt and KLU, so the array's own configuration solves alike;
without the shunt the sweep took twice the iterations.

Fresh re-solves that were never read
------------------------------------

The first version of the swept deck solved a straying point again with ``op``, read the
new current with ``let`` while the new operating-point plot was current, and then
destroyed that plot. The vector went with it, so the listing kept the chained value and
marked it fresh. Fix: the deck returns to the sweep's plot before it reads the new plot's
vectors, and a trial with a 30 uV window re-solved 31 points whose fresh currents agreed
with the chained ones within 14 pA.

Planted DAC fault cost a whole dac row
--------------------------------------

The swapped-rail fault was first judged on the dac_monotonic row, which reruns 30 samples
at each corner, 34 core-minutes in all. It is now judged by ``benches/dac_check.py``, one
sweep of the same dac deck at tt with one fixed mismatch sample (about 20 s), which reads
32 falling steps and 1.97 LSB of DNL with the fault and none without it.

The check was first tried with the nominal models (no mismatch). The chained sweep then
landed on a GATE 6 mV above code 0 at code 8, and the fresh solve of code 8 gave the same
point, so the check stopped there. This was not looked into further; the mismatch models
with a fixed seed, as every sign-off run uses, give a clean sweep.

Disable bench missed its third EN fall
--------------------------------------

In the clean-clone CI run the disable bench found only two EN falls at tt and ff_hot, so
disabled_current and clean_stop had no figure there. The third fall waits until RAMP comes
within 2 mV of the previous ramp's peak, and the bench's peak detector kept the highest ramp
of the whole run. With the resized comparator an earlier ramp, at ff_hot the wake-up ramp
after the second disable, ran higher than the settled ones, so NEAR never rose.

Fix: the bench clears the peak 2.8 us after the second wake-up, within a settled ramp, arms
the third fall at 33.5 us and reads the disabled current from 39 to 43 us.

CI over its CPU budget
----------------------

The first cut's clean-clone CI run took 380 core-minutes against a budget of 200. Five
attempts so far:

* Solver options, measured against tight runs of the top bench (simulation rate page): KLU
  took off about a quarter, but no other option took off more than a fifth without moving
  the period by more than 0.05%, and the ff_hot period needed chgtol 3e-16, which costs a
  fifth more.
* Plain decks run once by sign-off, with the retries and the 200 us fallback operating
  point gone, and the top, wake and disable benches cut to 22, 56 and 43 us.
* The DAC bench as one DC sweep with fresh re-solves, 22 to 26 s a run instead of 48 to 99 s.
* Trim steps derived from the group currents, which halve the trim bench's periods but miss
  the design review's 0.1% agreement at ff_hot (see the next entry).
* The same derived steps after the per-group cancellation, which now agree at every corner
  (next entry, second attempt), with a third period for codes reached from code 63.

The clean-clone run of 25 December 2026 still took 454.1 core-minutes, 374 of them in the
trim bench: 60 samples of about 30 simulated periods at about 8 s each, with the array now
extracted and a sixth of every device load in its shorted dummies. The budget needs either
a period near 3 s or a trim bench that proves its rows in about 8 periods. On 26 December
2026 the same bounding bench took 883.3 core-minutes and 124 minutes on a slower 8-core
machine (clean-clone run at commit c42f3b5, trim 635 of them), about 17 s of CPU a period,
and the project's CI stopped that commit at its 120 minutes.
With the derived trim steps the clean-clone run at commit c5d2bf4 took 529.2 core-minutes
and 76 minutes on the same machine, the trim bench 316 of them (about 17 periods a sample).

Derived trim steps disagree with the simulated ones at ff_hot
-------------------------------------------------------------

As a fourth attempt at the CPU budget, the trim bench simulated only codes 0, 1, 31, 32 and
63 and the search, and derived the steps 1-2, 3-4, 7-8 and 15-16 from the group currents at
code 63 (each source switch's current, read from the schematic switches, less its rail
pull-down's) through 1/f = a/I + t_d fitted on the simulated codes. A run measured 7 codes
instead of about 14 and took 210 s at tt instead of 464 s. The design review's condition is
that the derived 0-1 and 31-32 steps agree with the simulated ones within 0.1%. They did
so at tt (0.042 and 0.045%, samples 1 and 2) and at ss_cold (0.046 and 0.080%), but at
ff_hot they differed by 0.081 and 0.107%, so the derived steps would not count in about
half of the ff_hot samples (schematic runs with the extracted array, before trim).

Cause: every code change leaves a residue of its GATE kick, tens of microvolts, which decays
with GATE's 25 us time constant and so still holds during the measured second period. The
base group's current, which sees the same GATE, read 95.09 nA at code 0 and 95.45 nA at code
63 in one run at tt, and it moved by up to 0.08% across the 31-32 carry. The simulated steps
carry that residue, while the currents of one code scale together and do not. At ff_hot the
off pull-downs also leak 0.1 to 0.6 nA each (mismatch of a minimum device), which read as
most of a unit until the bench subtracted it.

Result: the trim bench keeps the transient bounding steps. The budget still misses, and the
derived steps stay out until the GATE kick residue falls well below 0.1%.

Second attempt, after the per-group cancellation (entry "GATE offset left by each code
change" below): the bench simulates codes 0, 1, 31, 32 and 63 and the search, reads each
group's switch current less its pull-down's over code 63's measured period, fits
1/f = a/I + t_d on the five codes and derives all 63 steps. The derived 0-1 and 31-32
steps differed from the simulated ones by 0.071 and 0.024% at tt (nominal), by 0.030 to
0.065% over 8 samples at ff_hot and by 0.052 to 0.076% over 20 samples at ss_cold, so
every run counted them (``signoff sim signoff/klatick.toml trim --corner C``, schematic
blocks, extracted array, before trim, each code on its second period). The simulated 0-1
step still reads above the derived one by about the wake-up creep. A nominal run at tt
took 291 s of CPU against 551 s for the bounding bench (7 codes against 14), and the 20
ss_cold samples 102 core-minutes against about 210 in the clean-clone CI run at commit
c42f3b5 (read from that run's bench times, 635 core-minutes for 60 samples). Where the
agreement misses, the deck runs the bounding codes 2 to 16 as well and the simulated
bounding steps count.

The first copy of that fallback, forced at tt, read the 1-2 step as 1.208%: code 2 came
straight after code 63 and was measured on its second period. A held-code run (0, then 63,
then 2 for eight periods, tt, nominal) shows why: after the jump from 63 to 2 the first
period is 21% short, the second reads 0.799930 MHz and the third 0.799097 MHz, 0.10%
apart, while the later ones creep by 0.02% in six periods. Code 63 read 0.10% low on its
second period after the jump from 0 in the same run. The search's first code, which always
follows code 63, carried the same error: at tt code 26 read 0.99984 MHz on its second
period after 63 and 0.99653 MHz after code 27.

Fix: a code reached from code 63 is measured on its third period. At tt codes 27 and 26
then read 1.0046 and 0.99661 MHz, a 0.80% step against 0.81% derived.

A first version gave a third period to every code reached by a change of more than three
codes, 31 and 63 among them. In its clean-clone CI run (commit 311c696, stopped by hand
during the ff_hot trim samples, so not a whole run) tt and ss_cold stayed within 0.077%,
but at ff_hot the derived and simulated 31-32 steps differed by 0.091 to 0.143%, and 10 of
the 12 finished samples fell back to the bounding codes (12 codes and about 12 minutes a
sample instead of 7 and 7.5). Runs of ff_hot sample 3 that hold code 31 or code 32 from
wake-up for eight periods give a 31-32 step of 0.816%. The stepped bench read 0.803% with
31 on its third period and 0.877% with 31 on its second, and the derived step is
0.909%. At ff_hot the derived carry steps therefore read up to about 0.1% above the
transistors (the fallback runs gave derived minus simulated of +0.03 to +0.16% over the
steps 1-2 to 31-32), which errs on the safe side for trim_step. With 31 on its second
period, as the design review's bounding steps are measured, the residue of its jump brings
the simulated step within 0.065% of the derived one in 8 ff_hot samples. An off group's
rail pull-down carries 20 to 230 pA that a model of the off groups would have to include;
subtracting it as read at code 0 brought ff_hot within 0.09% but moved tt and ss_cold to
0.04 to 0.22%, so the bench does not use it. The bench now runs about 17 periods a sample
instead of about 30.

No OSC edge after a failed operating point at ss_cold
-----------------------------------------------------

In the clean-clone CI run (commit 9567d86), mismatch sample 14 of the trim bench at
ss_cold gave no OSC edge in its 80 us, and the supply drew only the bias, 27 nA. The
figures below come from that run's deck (schematic blocks with the extracted array,
before trim, code 0 from wake-up), rerun with ngspice alone.

No device margin is involved. The deck's DC operating point needs dynamic gmin stepping in
every sample, and for this draw dynamic gmin stepping, true gmin stepping and source
stepping all failed. The simulator then solved a transient operating point, which ended
while the IBIAS pin was still pulling the GATE line down. The run therefore began with
GATE at 0.906 V instead of 0.688 V, and every mirror of GATE saw only 0.17 V of
source-gate voltage. The line holds about 14 pF, almost all of it the array's gates. The
sink's 24 nA moved it by 1.7 mV/us and would have needed about 130 us to bring it to its
level.

With that starved bias the comparator woke in its tripped state, as it is meant to, but
its regeneration kept X high until the bias had recovered. The arming latch never saw CMP
low, and DISCHARGE held RAMP at 0 V. Carried on to 300 us, the same run released CMP 68 us
after EN rose, with GATE at 0.788 V, and reached its first trip at 93.3 us, where the
simulator stopped with too many iterations in that half-biased state.

From its solved operating point the same draw starts like the others. Seeded with a
nodeset of 0.69 V on IBIAS (in a copy of the deck, not in the bench), the operating point
converged to GATE at 0.688 V and the first OSC edge came 3.28 us after EN rose, against
3.37 us for sample 13. The whole trim search then ran, with 0.607 MHz at code 0, 1.003 MHz
at code 63, a trimmed error of 0.26% and a largest bounding step of 1.12%. A nodeset of
0.9 V, or 1 GOhm to VSS from DAC_OUT, from VDDL or from the comparator's or the divider's
inner nodes, also let it converge. The fault is a fragile gmin-stepping path, not a property
of the draw. Solved alone, 1 of the first 100 ss_cold seeds fell back (seed 14),
and the other 99 converged by dynamic gmin stepping in 182 to 312 iterations.

A hold on DAC_OUT while disabled was tried as a circuit fix, because the floating DAC_OUT
sits at a level set by femtoampere leakage. Two stacked minimum NMOS from DAC_OUT to VSS,
gated by the comparator's ENABLE_B, leak 76 pA at ff, 1.32 V and 70 C while enabled. With
them the operating points of all 100 ss_cold seeds and of 20 seeds each at tt and ff_hot
converged, in about 30% fewer iterations at ss_cold. The hold was dropped. At wake-up
DAC_OUT then rises from 0 V instead of its floating level (0.19 V at ss_cold), and the
units' drain overlap puts that larger step onto GATE, which the wake-up compensation
devices do not cancel. In the top bench at ss_cold GATE stood 0.45 mV above its disabled
value 2 us after EN rose, against 0.13 mV without the hold, and 0.15 mV was still left at
25 us. The period came out 0.5% long and crept back by 0.3% over 20 us (0.807 against
0.809 MHz), and at tt the frequency fell by 0.05%.

Fix: none in the circuit. A nodeset of 0.69 V on IBIAS in the trim deck let all 100
ss_cold seeds and 20 seeds each at tt and ff_hot converge, each to its own GATE level
(0.687 to 1.087 V), so the top, wake, disable, trim and drift benches now carry it. It only
moves the solver's path, so every post that reads one of those transients, and the runner
of the command benches, now refuses a run whose log shows the transient fallback, as the
jitter bench already did. Such a run fails with that reason instead of reading as a dead
oscillator (design review, R17). The jitter deck keeps no nodeset: with it the noise
operating point at ss_cold converged on the comparator's tripped branch. With the nodeset,
``signoff sim signoff/klatick.toml trim --corner ss_cold --samples 15`` solved every
operating point by dynamic gmin stepping, and sample 14 ran its whole search: 0.6069 MHz at
code 0, 1.0026 MHz at code 63, a trimmed error of 0.26% and a largest bounding step of
1.122%. The 15 samples' largest steps lie from 1.086 to 1.162%, and the other samples'
figures agree with the clean-clone CI run within 0.001 MHz and 0.001%.

Note that the wake clamp on DAC_OUT (0.5/0.5 um, gate and drain on VSS) is an off NMOS
with 0.55 V across it in normal operation. It leaks 76 pA at tt and 27 C and 2.9 nA at ff,
1.32 V and 70 C, about 2% of the code-32 DAC current at ff_hot, which lowers the frequency
there. It is unchanged.

Node shunt on GATE
------------------

The 1 TOhm node shunt that the macro configuration and the dac deck set lands on every
internal node of every device, among them the internal gate node of each of the 270 or so
devices on GATE. Together they draw about 0.3 nA from the 25 nA diode, so GATE sits 0.37 mV
low and every DAC current reads 1% high (code 0 at 92.40 nA against 91.51 nA on the first tt
sample). DNL and the unit sigma are ratios and barely move, but lsb_na reads 1% high, and the
macro benches see the same extra current on GATE.

A dac deck with the shunt at 1e18 ohm failed at ff_hot: on sample 13 GATE dropped by 0.5 mV
for codes 62 to 56 of the down pass, which gave a falling step and 1.79 LSB of DNL inside the
1 mV window of the fresh-solve check. The low GATE matched the 1 TOhm shunt's value. When a
chained step fails, ngspice solves the point again by gmin stepping, and afterwards gmin (1 pS
by default) can stay on every node. With the 1 TOhm shunt kept, the same happened on sample 8
at ff_hot, where the remaining gmin came on top of the shunt (1.64 LSB and a falling step).

Fix: the dac deck keeps the 1 TOhm shunt, so lsb_na stays 1% high as in every earlier run, and
sets gmin to 1e-15, so gmin left on the 270 gate nodes moves GATE by 0.5 uV at most. Samples
8 and 13 at ff_hot then swept cleanly.

DAC sweep stalled on floating stack nodes
-----------------------------------------

The chained sweep took 9000 iterations at tt and 12000 at ff_hot, 23 s a run. When a bit
turns off, its driver's two stack nodes float up on picoampere leakage, and PSP, which limits
no junction voltage, lets Newton climb that exponential at about one thermal voltage an
iteration. Steps that took more than 50 iterations were solved again from scratch by ngspice.

Fix: the dac deck puts 0.5 GOhm from each stack node to VSS, solves with the sparse solver at
reltol 1e-6 and takes the first operating point by gmin stepping. The shunts sit on nodes
inside the switch subcircuit, so the deck checks at code 0 that each of them floats above
0.1 V and fails the run otherwise. The iteration counts and CPU times are on the simulation
rate page. On some samples a chained step that turns bit 0 off still fails within ten
iterations and is solved again by gmin stepping, which costs about 180 iterations a time.

DAC currents depend on the pivot order
--------------------------------------

GATE is held by only 0.7 uS, and ngspice solves for the node voltages rather than their
updates, so the linear solver's roundoff settles into GATE as an offset that depends on the
pivot order. The same circuit read GATE up to 14 uV apart under KLU and the sparse solver, and
5 uV apart when resistors that carry nothing were added. This is 20 pA at full scale and up to
0.02 LSB on one step, and the largest DNL of one sample read 0.078 to 0.091 LSB in tight runs
that differed only in solver and structure. This is not mended. dnl_lsb figures closer than
about 0.005 LSB are not distinct, and the dac deck uses the sparse solver, which repeats a
solution within 0.3 uV where KLU scatters by 1.5 uV.

Node shunt raises the bias and the frequency
--------------------------------------------

The configuration's 1 TOhm shunt on every node also loads the 25 nA bias line: GATE and the
internal gate nodes of the devices it drives draw about 0.3 nA through their shunts, so the
mirrored currents, and with them the frequency, read high. Against the same top bench with
the shunt at 1e14 Ohm (a copy of the configuration, not committed), code 32 ran 0.59% faster
at tt (1.0448 against 1.0386 MHz) and 0.77% faster at ff_hot (1.2818 against 1.2719 MHz),
and the disable bench at ff_hot read 9.41 against 8.83 nA (schematic blocks, extracted
array, before trim). At 1e14 and at 1e13 Ohm the top bench's operating point at ss_cold
failed every stepping method and the transient fallback as well, so the shunt stays at
1 TOhm. Every figure in these documents therefore carries that bias: frequencies about
0.6 to 0.8% and DAC currents about 1% high, the disabled current about 0.6 nA high. The
floating nodes of the disabled state need a DC path of their own before the shunt can go.

First period after wake-up long at ff_hot
-----------------------------------------

In the clean-clone CI run of 25 December 2026 the wake bench read the first whole period
after EN rose 7.68% off the settled one at ff_hot, 2.21% at tt and 2.66% at ss_cold, against
the 5% of wake_first_period. At ff_hot the first period was 840 ns against 780 ns.

The run's ff_hot deck was rerun with ngspice to 6 us with the divider nodes saved. While
disabled every node of the divider reference sits at VSS, and at wake-up each TOP node is
charged only by its own 9.7 nA stage current, which takes about 1 us. Until then the stack
cannot pass the comparator's 97 nA reference current, so VREF rose to 1.1 V at ff_hot and
fell back only 2.3 us after EN, during the first period. The charge that VREF then dumped
into BASE left the diode 8 mV high at the end of the first period. At tt VREF was still
falling when the first period began. At ss_cold the first period was short instead, which
fits a BASE still filling, but that corner was not rerun before the fix. GATE moves about
19 mV while the trim rails charge in the first 0.2 us, but stays within 0.4 mV of its
disabled value from 1 us on, well before the first period, so the DAC was not the cause. The first
cut's diode was 80/0.3 um (24 um2 against 1600 um2 now) and its stages ran at 19 nA.

Fix: a start circuit in the divider reference. A NOR gate of ENABLE_B and a slow node
(KICK) gives a pulse of 45 to 100 ns after ENABLE rises, which drives NMOS followers onto
TOP1 to TOP3, and the rise of KICK puts about 0.2 pC on BASE through a 0.18 pF MIM
capacitor. The followers' gates rest at VSS while the oscillator runs, so they are cut off.
Capacitors of 24 to 38 fF from KICK to the TOP nodes were tried first. They gave a good first
period but slowed the stages' recovery from every discharge, which lengthened the settled
period by 1.5% at tt. The disabled operating point at ff_hot draws 0.08 nA more, because the
followers now pull the divider's cut supply to VSS.

Wake bench after the fix (``signoff sim signoff/klatick.toml wake --corner C -j 1``,
schematic blocks with the extracted trim array, before trim, code 32, worse of the two
wake-ups):

=======  ============  ===========
Corner   Before (%)    After (%)
=======  ============  ===========
tt       2.21          0.15
ss_cold  2.66          0.12
ff_hot   7.68          0.14
=======  ============  ===========

The top bench at ff_hot reads 1.2813 MHz and 0.932 uA, against 1.2818 MHz and 0.932 uA in
the clean-clone run. The followers pull the divider's cut supply to VSS while disabled, and
at first they took about 7 us to discharge it through its well junctions, which drew about
1 nA from VDD inside the disable bench's window and read 9.95 nA at ff_hot. An NMOS on
ENABLE_B (``XMDRAIN``) now empties it at once, and the disable bench at ff_hot reads
9.46 nA, against 9.41 nA for the previous divider (limit 10 nA). The wake benches above ran
before ``XMDRAIN`` was added, which changes only how fast the cut supply falls after a
disable.

Supply drift at ss_cold from the cascode's body effect
------------------------------------------------------

The supply bench gave 5.17% at ss_cold against 4% (0.970, 1.000 and 1.021 MHz at 1.08, 1.2
and 1.32 V, trimmed at 1.2 V and 0 C), 2.49% at tt and 1.61% at ff_hot (clean-clone CI run,
commit 9567d86). The supply block bench (comparator page) gives each block a supply of its
own. With the old comparator, the loop's period at ss_cold and 0 C fell 4.22% from 1.08 to
1.32 V, and 3.92% of it came back with the comparator's supply swept alone. The DAC's own
supply gave +0.45%, the pulse generator's -0.57% and the divider's -0.01%.

Cause: the cascode ``XMCAS`` had its well on VDD and its source on DAC_OUT, so its body
effect set DAC_OUT at 0.694, 0.710 and 0.726 V. At every trip X rises to the gain stage's
threshold near 0.76 V and drags DAC_OUT up with it, and during the discharge DAC_OUT falls
back below its standing level. The charge of that swing comes out of the DAC current in
every period, and the swing shrank by about 30 mV from 1.08 to 1.32 V. The ramp time fell
3.94% while V_trip moved -0.90%, the DAC's own current +0.38% and t_d from 57.8 to 52.4 ns.

First attempt: the well tied to DAC_OUT, and the device changed from 2/0.5 to 1.2/2 um to keep
DAC_OUT near its old level. The block bench then gave 2.30% at ss_cold. The macro gave a
supply drift of 2.63% at ss_cold, 1.43% at tt and 1.40% at ff_hot, and a temperature drift of
2.64%, 1.62% and 1.10% (``signoff sim signoff/klatick.toml supply`` and ``temperature``, one
run at each corner, schematic with the extracted array, after trim). The top bench at tt
then ran code 32 at 1.050004 MHz, just outside frequency_typical, because the macro's larger
DAC_OUT capacitance made the lost charge count for more than in the block bench.

Fix: the cascode is 1.4/2 um with its well on DAC_OUT, which sits at 0.669 V at ss_cold and
0 C, within 1.2 mV over the supply range. The block bench gives a period spread of 2.41%, with
the ramp time at -1.81% and t_d at 49.7 to 41.7 ns. The remainder is the pulse generator's
delay on VDDL (-1.08% alone) and the comparator's mirrors of GATE (-1.75% alone, the
reference and stage currents rising with their drain-source voltage). The macro runs, one at
each corner (schematic with the extracted array, after trim):

============================  ===========  ==========  ==========  ==========
Row                           Limit        ss_cold     tt          ff_hot
============================  ===========  ==========  ==========  ==========
supply_drift, before          at most 4%   5.17%       2.49%       1.61%
supply_drift, after           at most 4%   2.76%       1.48%       1.40%
temperature_drift, after      within 3%    2.72%       1.62%       1.11%
============================  ===========  ==========  ==========  ==========

At ss_cold the trimmed code 56 runs at 0.985, 1.0015 and 1.013 MHz. The top bench at tt gives
code 32 at 1.0444 MHz (1.0448 before) and 0.602 uA. A drawn comparator needs an n-well of
its own on DAC_OUT for the cascode, and that well's few fF to the substrate, which the
schematic leaves out, add to DAC_OUT.

Disable bench stalls at ff_hot with the cascode's well on DAC_OUT
-----------------------------------------------------------------

With the 1.4/2 um cascode and its well on DAC_OUT, ``signoff sim signoff/klatick.toml disable
--corner ff_hot`` stops with "timestep too small" at 26.94 us, 500 ns after the OSC rise that
arms the mid-ramp EN fall, as the bench's EN input begins to fall and before the macro sees
the edge. The simulator names no node. Its last solution has the EN buffer's inner node
``xben.net1`` still at 1.32 V, the node where the top bench stalled at ff_hot when EN rose.
The same bench with the previous comparator (commit 04b897e) runs to its end and gives
9.41 nA and no runts. The disabled_current and clean_stop rows therefore have no figure at
ff_hot with this comparator. In a copy of the run's deck with the mid-ramp fall delayed
from 500 to 510 ns (a diagnosis, not a figure), the same circuit runs to 43 us, so the stall
sits at the bench's EN edge and the new comparator only changed when that edge lands.

Fix: the bench's EN edges are 1 ns instead of 0.5 ns. With 1 ns, and with 2 ns, the disable
bench at ff_hot ran to its end, with 7.87 nA and no runts (schematic blocks, extracted
array, before trim).

Trim step above 1.2% at the 3 to 4 carry
----------------------------------------

In the clean-clone CI run at commit c5391d5 (schematic blocks, extracted array, before
trim), mismatch sample 7 at ss_cold stepped 1.207% from code 3 (0.657716 MHz) to code 4
(0.665657 MHz), against the 1.2% of trim_step. The other 59 samples gave 1.040 to 1.172%.
The divider's new start devices changed the order of the mismatch draws, so the samples are
new draws. Each code is measured on its second period, which still carries part of the code
change's GATE kick, about 0.05 to 0.1% (derived trim steps entry above), so the simulated
step itself may be off by that much.

The trim bench reads every low step about 0.05 to 0.1% above the DC DAC ratio at ss_cold
(20-sample means of 1.101, 1.140 and 1.099% for 0-1, 1-2 and 3-4 against 1.061, 1.044 and
1.009% from the DAC bench's currents in the same run). Two runs with a static code from
wake-up (3 in one, 4 in the other, periods 10 to 19 after wake-up, ss_cold, nominal) give a
3-4 step of 1.061 to 1.062%, so about 0.05% of the bench's figure comes from the stepping
itself. GATE carries the history of the code changes: each change shifts it by -12 uV (3 to
4) to -37 uV (32 to 63) at ss_cold, and it creeps by -11 uV a period after wake-up, while
1 mV on GATE moves the frequency by about 2% (core deck with each code held six periods,
nominal, schematic blocks with the extracted array, before trim).

Attempt 1: the bounding pairs ran from the top carry down (31, 32, 15, 16, 7, 8, 3, 4, 0, 1,
2, 63), each lower code first, so that the low steps came after the wake-up creep had mostly
decayed. At ss_cold, nominal, the steps read 1.085, 1.132 and 1.110% for 0-1, 1-2 and 3-4,
within 0.02% of the old order's means, and 15-16 rose from 0.93 to 1.00%, since the large
code jumps between the pairs shift GATE as much as the wake-up does. Dropped.

Attempt 2: the trim switches' charge cancellation was rebalanced per group in the running
macro (entry "GATE offset left by each code change" below). The code changes no longer
bias the steps at ss_cold: the bench's codes 3 and 4 match runs that hold them from wake-up
within 0.001%. What is left is the wake-up creep, 0.028% on 3-4 and 0.04% on 0-1 at ss_cold.
The trim bench at ss_cold over the same 20 mismatch draws (``signoff sim
signoff/klatick.toml trim --corner ss_cold --samples 20``, schematic blocks, extracted array,
before trim) now gives largest steps of 1.117 to 1.177%, and sample 7's 3-4 step reads
1.177% instead of 1.207%. The row is met there.

CI run of 25 December 2026 at commit c5391d5
--------------------------------------------

The clean-clone run took 354.2 core-minutes (51 minutes on 8 cores), against 454.1 before:
the DAC sweep fell from 49.5 to 14.9 summed core-minutes, and the trim bench from 374 to
256 with the same periods a sample. Why the trim bench ran faster was not measured; the
circuits changed between the runs, and so may have the machine's load. The budget of 200 is
still missed.


Model parameters from the mirror loop
-------------------------------------

The first model bench took every parameter from the ramp loop with the comparator block
bench's 127 nA mirror in place of the DAC. At tt the model ran 1.4 to 1.9% fast at codes
0, 32 and 63 (1.947% at code 0, against a limit of 2%). The mirror loop's period was
935.1 ns, where the macro's was 958.4 ns at code 32. The extracted array puts all 158
output drains and its straps on DAC_OUT, and X drags DAC_OUT up at every trip. The array
current seen at DAC_OUT therefore runs from about 315 nA just after the restart down to
103 nA in the ramp, and only its average over the period is the DAC's steady current. The
mirror has neither the capacitance nor the idle units.

Fix: a second loop with the trim DAC itself (switches and extracted array at code 32, the
bias sink on GATE) runs at the corner's own temperature and supply. Its period was 957.5 ns
at tt. c_ramp, V_trip and t_d at that point come from it, and the mirror loop at the nine
grid points gives only the variation with temperature and supply. c_ramp is the DAC's
code-32 operating-point current times the loop's ramp time over its trip, since the loop's
own average current read 0.5% under the operating point at ss_cold and made the model 0.6%
fast at code 32. The errors fell to 0.589% at tt, 1.596% at ss_cold and 0.758% at ff_hot
(schematic blocks, extracted array, before trim).

The rest came from the code. V_trip itself moves with the DAC current, which a table over
temperature and supply cannot follow. Loaded loops at codes 0 and 63, run outside the
bench from its own deck at ss_cold (0 C, 1.08 V), read 0.3910 V at code 0, 0.3833 V at
code 32 and 0.3815 V at code 63. The model now scales V_trip linearly in code between its
values at codes 0, 32 and 63, taken from mirror loops with 95, 127 and 158 fingers at the
corner's own point. Those loops must be read on their third period, since the second was
still 1.6% short at 158 fingers at tt. The worst errors are now 0.630% at tt, 0.425% at
ss_cold and 0.134% at ff_hot (model page).


GATE offset left by each code change
------------------------------------

In the trim bench at ss_cold (nominal models, schematic blocks, extracted array, before trim)
the stepping run read the 3 to 4 step 1.10 to 1.11%, against 1.061 to 1.062% from two runs
that each held one code from wake-up. Every code change left an offset on GATE, which then
decays with GATE's time constant (about 29 us) and still holds during the measured second
period. Two terms add up. The wake-up residue makes GATE creep by about -10 uV a period at
ss_cold over the first codes, and each change adds a step of its own.

To see where the charge goes, ``benches/blocks/gate_charge.sp`` holds GATE with a source at
its own operating point and runs the trim bench's bounding codes, then 32 and 0, three
periods each. The charge of a change is the source's charge averaged over the last period
of the new code less that of the old one, with each code's DC current taken out. A 1 mV
step of the hold at the end gives GATE's capacitance, 19.96 pF at ss_cold and 21.3 pF at
ff_hot, so 20 aC is 1 uV. The change's charge is complete within its first period, so the
dip of DAC_OUT while the new units fill their channels returns all it takes. DAC_OUT's
period average rises 0.4 mV per unit of code (0.657 V at code 0, 0.678 V at code 63, ss_cold).

Single devices with GATE held (kit models, no mismatch) give the charge that each part
moves. A unit behind its own 0.15/5 um switch moves 2.401, 2.443 and 2.464 fC at ss_cold, tt
and ff_hot, and half a 0.64/40 um compensation device 2.398, 2.437 and 2.463 fC, so the
groups 1 to 5 balance within 6 aC per unit at every corner. Group 0's 0.32/40 um half device
moves 2.107, 2.344 and 2.687 fC instead, because its narrow channel's threshold moves with
the corner. A 0.64/17 um device moves 2.382, 2.457 and 2.521 fC, within 57 aC of the unit.

Fitted per group from the held runs, the macro adds to this a surplus of cancellation of
33 to 47 aC per unit in the groups 3 to 5 at both corners, but almost none in the groups 1
and 2, and an asymmetry of 20 to 60 aC between a group's turning on and turning off that
repeats at both corners. Neither was traced to a single element. The extracted couplings
of the source rails onto GATE (0.05 to 0.87 fF) lift GATE and so cannot explain the surplus.

GATE offset of each change with GATE held, in uV (``signoff sim`` of a copy of the
configuration whose trim bench runs ``benches/blocks/gate_charge.sp``, ``--samples 0``):

========  ===============  ===============  ==================
Change    Before, ss_cold  Before, ff_hot   Attempt 1, ss_cold
========  ===============  ===============  ==================
0 to 1    13.4             -11.2            -0.6
1 to 2    -18.0            8.6              -0.3
3 to 4    -20.2            9.0              -2.2
7 to 8    -28.8            1.9              -11.4
15 to 16  -37.0            -5.2             -19.7
31 to 32  -23.8            8.9              -6.1
4 to 7    12.5             -11.5            2.9
16 to 31  -1.0             -30.5            14.2
32 to 63  -37.9            -63.8            10.9
========  ===============  ===============  ==================

Attempt 1: group 0's device became 0.64/17 um, and every device of the groups 1 to 5 0.63 um
instead of 0.64 um. Group 0 and the small changes came within 2.2 uV, but the groups 1 and
2 now cancelled too little, and the carries 7 to 8 and 15 to 16 still read -11.4 and -19.7 uV.

Attempt 2: the groups 1 and 2 went back to 0.64 um (one device at 0.635 um in group 2), and
one device in group 3 and three in group 5 are 0.635 or 0.64 um, chosen from the per-group
charges at ss_cold and those at ff_hot predicted from the single-device figures. The
predicted offsets at ss_cold are within 4.3 uV for every bounding change but 15 to 16
(-7.4 uV), where the asymmetry is left.

Result of attempt 2 at ss_cold (nominal models, schematic blocks, extracted array, before
trim). The settle deck holds each code for six periods with GATE free, and the offset of a
change is read from GATE at the OSC rises, each side fitted to a line over its settled
periods (``signoff sim`` of a copy of the configuration whose trim bench runs that deck):

========  ===========  ===========
Change    Before (uV)  After (uV)
========  ===========  ===========
0 to 1    12.9         0.9
1 to 3    -1.8         -1.9
3 to 4    -13.4        0.6
4 to 31   -33.4        -4.8
31 to 32  -24.9        -7.7
32 to 63  -36.9        -6.5
========  ===========  ===========

The trim bench (``signoff sim signoff/klatick.toml trim --corner ss_cold --samples 0``) now
gives steps of 1.128% (0 to 1), 1.118%, 1.076% (3 to 4), 1.011%, 0.913% and 0.766% (31 to 32).
Its code 3 reads 0.639074 MHz and its code 4 0.645947 MHz, and runs that hold code 3 or code 4
from wake-up read 0.639074 and 0.645950 MHz at the same OSC rises, so the code changes no
longer bias the steps. Compared at equal rises (10 to 19), the held codes give a 3 to 4 step of
1.044 to 1.052%, so the trim bench still reads 0.028% high. That is the wake-up creep of GATE
over the two periods between the measurements (0.639074 to 0.639255 MHz in the run that holds
code 3), which the wake-up devices on OFF_BASE leave at -9 uV a period at ss_cold. Not mended.
The held-code step itself fell from 1.061 to 1.048% because a run that wakes up at code 3
also switches the groups 0 and 1 at wake-up, and group 0 now cancels its charge.

The settle deck after attempt 2 at the other corners (same method, offsets in uV):

========  ======  =======
Change    tt      ff_hot
========  ======  =======
0 to 1    -1.0    -2.2
1 to 3    -1.9    -1.8
3 to 4    1.2     2.5
4 to 31   -9.2    -15.2
31 to 32  -8.9    -8.9
32 to 63  -10.9   -17.3
========  ======  =======

The step 31 to 32 still leaves -8 to -9 uV at all three corners, about 0.02% of frequency,
and so misses the 3 uV aim. Because it is the same at every corner, two more of group 5's
0.64 um devices at 0.63 um (about 150 aC less cancellation) should take most of it out; this
was not run. The wake-up creep was not touched, nor the devices on OFF_BASE. A run that wakes
up at code 0, as the trim bench does, switches only the base group and sees the same kick as
before. At a code where group 5 is on, as in the top and wake benches at code 32, group 5
now cancels about 1.1 fC less at wake-up, so GATE starts about 55 uV higher at ss_cold, and
the wake rows were not rerun. The compensation devices sit with their source and drain at
VDD while disabled and add no path from VDD to VSS. Their gate area falls by about 12 um2,
so the disabled current is not expected to move, but the disable bench was not rerun.

The same holds for the 0 to 1 step at ss_cold. The trim bench reads 1.128%, its code 1 at
0.625164 MHz against 0.625184 MHz in a run that holds code 1 from wake-up, at the same rise.
Compared at equal rises (10 to 19), the held codes give 1.082 to 1.092%, so the bench reads
0.04% high, and all of it is the wake-up creep over the first periods.

CI run of 25 December 2026 at commit c189acd
--------------------------------------------

The clean-clone run took 401.9 core-minutes (57 minutes on 8 cores), against 354.2 at
c5391d5. The model, ripple, rtl and flow benches, new in this run, took about 16 summed
core-minutes, and the trim bench 270 instead of 256 with the same periods a sample. Both
configurations ran: the drawn array ended SIGNOFF PASS, and the macro SIGNOFF OPEN with
frequency_corners and trim_reach_high missed and listed. trim_step is met after the
rebalanced cancellation (1.177% at ss_cold sample 7, the same draw that read 1.207%). The
budget of 200 is still missed.
