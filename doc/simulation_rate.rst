Simulation rate
===============

A whole-macro transient at tt costs 1700 to 2100 Newton iterations per OSC period, about 6
to 9 s of CPU on this machine. Almost all of that time is spent loading the PSP devices, and
three quarters of the time points fall within 30 ns of the trip. Looser solver options take
off 15 to 25% at tt within 0.05% of a tight run, but the one tried at every corner misses at
ff_hot, where the first cut's options miss as well. Holding ff_hot takes a fifth more
iterations, so the budget of about 3 s a period cannot be met by options.

Measuring deck
--------------

The figures come from a short deck built from the top bench's run folder: ``klatick_core``
at code 32 with READY_L and CLKOUT_L tied low by kit cells (no counter), the trim array
extracted and every other block schematic, before trim. Each run simulates to 5.55 or 6.7
us, and ngspice's ``rusage`` is read at 2.55 us and at the end, so the counts cover three or
four whole periods after wake-up. Counts are given per simulated microsecond, which is one
period within 2%. The period is the mean of the whole periods in the run. Every setting is
judged against a tight run with the same netlist (gear, reltol 1e-4, chgtol 1e-16, 5 ns step
limit). A trapezoidal run at the same tolerances agreed with it within 0.005%.

The machine is shared, so one Newton iteration cost 2.4 to 5.0 ms depending on the load.
Compare the iteration counts first and the CPU times second.

Where the time goes
-------------------

The deck holds about 660 PSP instances and 2151 equations. Loading the devices takes 93% of
the transient time, and factoring and solving the matrix about 4%. The extracted trim array
holds 300 devices, 117 of which are dummies with all four terminals on VDD. They carry no
current but take a sixth of every load. The bench's own kit buffers (EN, TRIM and three
output loads) add 40 more devices.

At the first cut's options each microsecond has about 650 time points, 200 of them rejected,
and 2100 iterations. The accepted points fall as follows around each OSC rising edge:

=====================================  ==================
Time from the OSC edge                 Points per period
=====================================  ==================
ramp, more than 100 ns away            44
100 to 30 ns before                    7
30 to 5 ns before (CMP crawls up)      23
5 ns before to the edge                104
edge to 5 ns after                     65
5 to 30 ns after (end of the pulse)    150
30 to 100 ns after                     32
=====================================  ==================

The ramp is set by the 20 ns step limit. The rest follows the logic edges: in each step
under 20 ps, the node that moves most is a logic output (the bench's load buffer on OSC,
STATE_B, DISCHARGE, the power control's latch clocks) or a device's internal gate node.
These edges switch one after another at the set and at the end of the pulse, with steps of 3
to 10 ps. Small node capacitances do not set these steps: 1 fF on every series-stack node
changed the point count by 2.2% at most, and 2 fF on the outputs of the bench's load buffers
by 0.4%. Raising itl4 to 30 changed nothing, so the rejected points are truncation-error
rejections and not Newton failures.

Settings
--------

Each row changes the first cut's options (gear, reltol 3e-4, chgtol 1e-15, trtol 1, 20 ns
step limit, KLU, 1 TOhm shunts) as shown. These runs used the earlier bench bias sink of
10/10 um devices and no stack capacitances, so the period is near 1011.6 ns.

=================================  =========  ==========  ================  ===========  ===========
Setting                            CPU s      Iterations  Points            Period (ns)  Difference
                                   per us     per us      (rejected)
                                                          per us
=================================  =========  ==========  ================  ===========  ===========
reference, gear                    13.5       3666        1256 (333)        1011.554     
reference, trap                    11.2       2956        964 (244)         1011.606     +0.005%
first cut's options                6.3        1727        535 (166)         1011.531     -0.002%
step limit 100 ns                  5.8        1688        513 (168)         1011.743     +0.019%
reltol 5e-4                        5.1        1469        450 (134)         1011.555     0.000%
reltol 7e-4                        6.3        1365        414 (125)         1011.349     -0.020%
reltol 1e-3                        4.3        1212        363 (104)         1011.188     -0.036%
reltol 1e-3, step limit 100 ns     5.9        1355        341 (106)         1011.673     +0.012%
reltol 1e-3, chgtol 3e-16          4.8        1469        468 (139)         1011.874     +0.032%
reltol 1e-3, vntol 1e-5            5.7        1190        366 (106)         1011.247     -0.030%
chgtol 1e-14                       5.0        1205        299 (80)          1010.591     -0.095%
trtol 2                            6.2        1452        435 (132)         1011.380     -0.017%
reltol 5e-4, trtol 2               6.0        1247        364 (104)         1011.212     -0.034%
trtol 7                            3.6        1139        286 (76)          1010.667     -0.088%
trap                               4.7        1319        391 (116)         1011.716     +0.016%
trap, reltol 5e-4                  5.2        1145        331 (93)          1011.831     +0.027%
trap, reltol 1e-3                  7.6        2727        219 (58)          1012.127     +0.057%
itl4 30                            5.7        1727        535 (166)         1011.531     -0.002%
bypass 1                           7.2        1727        535 (166)         1011.531     -0.002%
vntol 1e-5                         7.9        1685        536 (166)         1011.589     +0.003%
abstol 1e-11                       9.2        1713        532 (163)         1011.525     -0.003%
=================================  =========  ==========  ================  ===========  ===========

The PSP devices ignore bypass. Trapezoidal integration at reltol 1e-3 rings at the edges and
needs 12 iterations a point. The ``interp`` option only resamples the saved output onto the
print step, and with a short save list it saved nothing measurable.

The second table uses the present netlist (the long-channel bias sink and the stack
capacitances), where the period is near 1022.5 ns.

=================================  =========  ==========  ================  ===========  ===========
Setting                            CPU s      Iterations  Points            Period (ns)  Difference
                                   per us     per us      (rejected)
                                                          per us
=================================  =========  ==========  ================  ===========  ===========
reference, gear                    15.2       4395        1495 (401)        1022.543     
first cut's options                9.3        2109        654 (203)         1022.542     0.000%
trtol 2                            8.1        1784        533 (164)         1022.329     -0.021%
trtol 3                            8.5        1610        468 (141)         1022.216     -0.032%
no trim array dummies              5.5        2108        654 (203)         1022.466     -0.007%
=================================  =========  ==========  ================  ===========  ===========

The run without dummies fell in a quiet spell of the machine, so its CPU time overstates the
saving. By device count the dummies take a sixth of every load.

Tolerance in the top bench
--------------------------

The top, wake and disable decks carry the co-simulated counter. In a deck with XSPICE
devices, ngspice lowers trtol to 1 whatever the options say, unless trtol is above 1 and
``xtrtol`` is set as well. The trim and drift decks have no XSPICE devices and take trtol as
given.

Each candidate was run in the top bench with the present netlist, either through ``signoff
sim signoff/klatick.toml top --corner C`` or as a copy of the run.sp that it writes with
only the options changed, and judged against a tight run of the same deck (gear, reltol
1e-4, chgtol 1e-16). At ff_hot a run at reltol 3e-5 with a 5 ns step limit agreed with that
reference within 0.005%. The full runs are compared over their last eight periods, the short
runs (5 to 8 us) over their first three.

===========================  ==================  ==================  ==================
Setting                      tt                  ss_cold             ff_hot
===========================  ==================  ==================  ==================
reference period             1023.485 ns         1406.807 ns         767.297 ns
reltol 3e-4, chgtol 1e-15    +0.007%             +0.019%             -0.063%
trtol 2, xtrtol 2            -0.014%             +0.023%             -0.099%
reltol 1e-3                  -0.018%             stalls at 21.5 us
chgtol 3e-16                                                         -0.023%
===========================  ==================  ==================  ==================

===========================  ==================  ==================  ==================
Short runs                   tt                  ss_cold             ff_hot
===========================  ==================  ==================  ==================
reference period             1022.584 ns         1405.207 ns         766.116 ns
reltol 3e-4, chgtol 1e-15    +0.010%             +0.019%             -0.061%
reltol 2e-4                                                          -0.053%
chgtol 3e-16                 +0.021%             +0.021%             -0.024%
===========================  ==================  ==================  ==================

With trtol 2 and xtrtol 2 the top bench at tt took 40504 iterations against 47951, 16%
fewer, but it misses ff_hot by twice the mark. The options of the first cut (chgtol 1e-15)
miss it at ff_hot as well. There the comparator releases CMP over about 660 ns and the
period follows that slow edge, which the charge tolerance sets. The configuration therefore
uses chgtol 3e-16, which holds all three corners within 0.025%. With it the trim bench at tt
ran its search to the end without a stall. Over the first 5 us at ff_hot it took 13342
iterations against 11093, so every bench costs about a fifth more than before. Once the
comparator releases CMP in tens of nanoseconds at ff_hot, chgtol 1e-15 can be judged again
with the same runs.

What it would take
------------------

The setting that holds every corner costs about 2500 iterations a period at tt (the 2100 of
the first cut's options and a fifth more), or 8 s at the machine's quieter rate of 3.3 ms an
iteration. The factor of two to three that remains has to come from the netlist and the
benches:

* Simulating the trim array without its shorted dummies would save a sixth of every load.
  They stay in the extracted netlist that signoff hands to every bench.
* Each bench can be held to the fewest periods that prove its rows, which the budget
  already prices bench by bench.
* The digital edges at the set and at the end of the pulse take most of the points. Fewer
  sequential logic stages between CMP and OSC would take fewer points, but that is a
  design change and not a simulator setting.

DAC sweep
---------

The dac bench solves the 64 codes up and then down in one chained DC sweep of 128 points.
Nearly all of its CPU time goes into loading the PSP devices (about 440 of them, 117 shorted
dummies among them), so its cost is its Newton iteration count times 2 to 4 ms, plus about
1.8 s to read the kit's model files. The first operating point costs 75 to 230 iterations and
each chained point 16 to 50. A point that fails to converge within itl2 (50) iterations is
solved again from scratch by ngspice itself, with gmin stepping, which costs another 130 to
200.

Most of the iterations go to the stack nodes of the switch drivers. When a bit turns off, the
two stacked NMOS nodes under its driver output float up to about 1 V on picoampere leakage,
and Newton climbs that exponential at about one thermal voltage an iteration, because PSP
limits no junction voltages. The kit buffers on TRIM take about 10 iterations to switch. With
TRIM driven directly by ideal sources instead, a step took 30 to 280 iterations, so the
buffers stay.

Sweep settings
~~~~~~~~~~~~~~

Each row below was measured on the first mismatch sample at tt in the macro configuration
(extracted array), with ngspice's ``rusage`` over the whole run. The difference is the largest
difference of any of the 128 currents from a run of the same netlist at reltol 1e-7 and vntol
1e-9 (2e-7 and 2e-9 for the first cut's rows, whose reference is the same in all three). The
CPU column is the run's user time on the shared machine, whose rate varied between 2.0 and
4.3 ms an iteration, so compare iterations first. The two runs marked with an asterisk ran
side by side. A row names reltol only where it is not 1e-5. The rows marked 1e18 used a node
shunt of 1e18 ohm instead of the configuration's 1 TOhm, which the bench keeps (failures page,
node shunt on GATE), and read every current 1% lower.

=========================================================  ===========  ==========  ==========
Setting                                                    CPU s        Iterations  Difference
=========================================================  ===========  ==========  ==========
first cut: KLU, 1 TOhm node shunt                          23.1 *       9027        11.7 pA
first cut, reltol 1e-6 and vntol 1e-8                      36.0         9558        8.2 pA
first cut, sparse solver                                   31.8         9054        8.2 pA
first cut with 1 GOhm on each stack node                   14.9         3829
sparse, 1e18 ohm node shunt                                25.1         6614        5.1 pA
sparse, 1e18, 1 GOhm on each stack node                    8.6          3458        4.6 pA
the same, reltol 1e-4                                      15.7         3448        5.2 pA
the same, reltol 3e-4                                      15.5         3416        17.2 pA
sparse replaced by KLU                                     14.9         3466        5.8 pA
KLU, reltol 1e-4                                           14.3         3351        11.9 pA
sparse, 1e18, stack nodes at 10 GOhm                       27.4         7645
sparse, 1e18, stack nodes at 100 GOhm                      28.0         10315
sparse, 1e18, stack nodes at 1 GOhm to VDD                 35.6         12616
sparse, 1e18, 1 GOhm, reltol 1e-6, gmin stepping first     14.1         3390        1.8 pA
sparse, 1e18, 0.5 GOhm, reltol 1e-6, gmin stepping first   9.3 *        2945        4.5 pA
sparse, 1e18, 1 GOhm, codes in Gray order                               2983
the bench: as above with 1 TOhm and gmin 1e-15             8.6          2939        1.1 pA
=========================================================  ===========  ==========  ==========

In the row with 0.5 GOhm only one code was off by more than 2 pA, and the median difference
was 0.3 pA. At ss_cold the same settings read every code within 3.1 pA of a tight run (median
0.4 pA). The bench's own row keeps the configuration's node shunt and sets gmin to 1e-15
(failures page, node shunt on GATE). Against its own tight run its median difference was
0.26 pA, and it read dnl_lsb 0.07401 against 0.07376 and lsb_na 0.98360 against 0.98426 nA.
Note that the bench's code listing carries six significant digits, 1 pA at full scale.
Going straight to gmin stepping (``noopiter``) takes the first operating point from 170 to 75
iterations at tt, since the direct attempt always fails on the kit buffers. Raising itl2
avoids some of the repeated solves but lengthens every gmin step, and it saved nothing
overall. A Gray-coded order switches one bit a step and saved 14%, but the specification steps
the codes in both orders, so the sweep keeps them.

The stack shunts pull each off driver output down by their 1.5 nA through its pull-up, about
25 uV, which moved GATE by 0.2 uV against shunts of 100 GOhm. Their benefit is uneven. One
sample at each corner took the following iterations, the last three rows with the 1e18 ohm
node shunt:

====================================  ======  ========  ========
Setting                               tt      ss_cold   ff_hot
====================================  ======  ========  ========
first cut                             9027    6336      11920
without stack shunts                  6614    7229      13226
stack shunts of 1 GOhm                3390    7781      6025
stack shunts of 0.5 GOhm              2945    5276      2925
====================================  ======  ========  ========

At ss_cold switching bit 0 on costs about 50 iterations, and the four steps across the carries
into bits 4 and 5 (15 to 16 up, 48 to 47, 32 to 31 and 16 to 15 down) cost 190 to 235, because
they fail at itl2 and are solved again. On some samples every step that turns bit 0 off fails
within ten iterations, whatever itl2 is, and is solved again by gmin stepping (tt sample 18
took 12800 iterations this way). Without the stack shunts that step converged in 45.

Sign-off runs
~~~~~~~~~~~~~

The bench's 30-sample runs (``signoff sim ... dac --samples 30 -j 2``), with the CPU time of
the whole run (user and system, signoff and the post script included) divided by the runs:

======================  ==========  ======================  ========  ==========  ============
Run                     CPU s       Iterations              dnl_lsb   Unit sigma  Fresh solves
                        a run       mean (median, largest)  worst
======================  ==========  ======================  ========  ==========  ============
macro, tt               8.0         3202 (2639, 13251)      0.258     1.83%       0
macro, ss_cold          16.2        7006 (5622, 15628)      0.292     1.99%       0
macro, ff_hot           9.3         3644 (2917, 12956)      0.228     1.65%       0
array alone, tt         10.7        3192 (2626, 13294)      0.257     1.83%       0
======================  ==========  ======================  ========  ==========  ============

The unit sigma is judged at tt only. The first cut took 22 to 33 s a run in the clean-clone CI
run. The macro configuration's 90 runs now take about 17 core-minutes instead of 49.5, and the
array's 30 about 5 instead of 12.3. At
ss_cold about 16 steps a run fail and are solved again by gmin stepping, which is half of that
corner's iterations, and a sample whose bit 0 steps fail costs four times the median at every
corner. The budget of about 16 core-minutes for both configurations is not met yet.

Accuracy floor
~~~~~~~~~~~~~~

GATE carries the gates of about 270 devices and is held only by the 0.7 uS of the 25 nA diode.
ngspice solves for the node voltages themselves rather than their updates, so the roundoff
of the linear solve settles into GATE as a fixed offset that depends on the pivot order. The
same circuit read GATE up to 14 uV apart under KLU and the sparse solver, and up to 5 uV apart
when resistors of 1e15 ohm, which carry nothing, were added to the stack nodes. That is 20 pA
at full scale and up to 0.02 LSB on a single step, and the largest DNL of the sample read
0.067 to 0.091 LSB over eight tight runs that differed only in solver, node shunt and
structure (0.074 in the bench and 0.091 in the first cut). Against a tight run of the same netlist, the sparse solver agrees within a few
picoamperes, while KLU scatters by 5 pA when one code is solved again and again from its own
solution. The bench therefore uses the sparse solver, and two dnl_lsb figures closer than
about 0.005 LSB are not distinct.
