Comparator and divider reference
================================

The trip voltage V_trip of the ramp is built in two blocks. The divider reference stacks
three Vittoz stages on one long NMOS diode (``XMX``) and gives VREF. The comparator's
reference devices carry a fixed current into VREF, and its input device passes the DAC
current into RAMP until it saturates near VREF plus the pair's offset. X then rises
behind the cascode, and the first gain stage switches CMP.

Only the diode's threshold is meant to move V_trip at the process corners. Every ratioed
pair is therefore built from one unit repeated as separate instances, so both thresholds
of a pair move together. The diode's gate-source voltage falls about 0.87 mV/K and the
Vittoz stages and the pair's density ratio add the rising terms, so V_trip is close to
flat at tt.

Sizes
-----

==============================  ===============================  ===========================================
Device                          Size                             Reason
==============================  ===============================  ===========================================
Diode ``XMX``                   80/20 um, 8 fingers              smallest process shift, about +25 and -22 mV
Vittoz stages ``XMA1`` to       1/10 um unit, one per device     10 um2, stays in weak inversion, and both
``XMB3``                                                         devices of a stage shift together
Stage currents ``XMPA*``        0.6/4 um PMOS fingers            ratio to the DAC unit holds at every corner
Reference ``XMREFA`` to         eight 1.25/2 um units            density ratio of 10.5 against the input
``XMREFH``
Input ``XMIN``                  one 1.25/2 um unit               channel charge on RAMP kept small
Reference current ``XMPR``      ten 0.6/4 um fingers, 97 nA      same fingers as the stage currents
Lift diode ``XMG1D``            0.3/8 um                         gain stage threshold at ss_cold and ff_hot
Cascode ``XMCAS``               1.4/2 um, well on DAC_OUT        DAC_OUT level independent of VDD
==============================  ===============================  ===========================================

Note that the input device is 2.5 um2, below the 10 um2 of the other matched devices. Its
channel charge in triode adds to the ramp capacitance, and a 10 um2 input lengthened the
period by 11% (see the design failures). Its threshold sigma of about 1.4 mV is 0.4% of
V_trip.

Trip voltage at the corners
---------------------------

The comparator block bench closes the loop with the divider, the comparator, the ramp and
the pulse generator, with a 127 nA mirror standing in for the DAC at code 32. Each corner
runs at its own supply and capacitor corner (ss_cold at 1.08 V with cap_wcs, ff_hot at
1.32 V with cap_bcs) and is swept over temperature. The shift is taken against tt at the
same temperature and split into the diode's own VGS shift and the rest. V_trip is the
ramp's peak, and t_d runs from the CMP decision to the restart of the ramp.

You can run it with::

    python3 benches/blocks/comparator_block.py --jobs 1 --table build/blocks/comparator/table.rst

Results are schematic, before trim:

=======  ========  ==========  ==========  ==========  =========  ========  ===========
Corner   Temp (C)  V_trip (V)  Shift (mV)  Diode (mV)  Rest (mV)  t_d (ns)  Period (us)
=======  ========  ==========  ==========  ==========  =========  ========  ===========
tt       0         0.3450      +0.0        +0.0        +0.0       51.2      0.9497
tt       27        0.3408      +0.0        +0.0        +0.0       46.5      0.9290
tt       70        0.3378      +0.0        +0.0        +0.0       42.2      0.9114
ss_cold  0         0.3785      +33.5       +24.8       +8.7       56.1      1.1884
ss_cold  27        0.3727      +31.9       +24.0       +7.8       51.1      1.1609
ss_cold  70        0.3674      +29.6       +20.2       +9.5       46.0      1.1317
ff_hot   0         0.3176      -27.3       -23.9       -3.5       58.3      0.7913
ff_hot   27        0.3133      -27.5       -22.2       -5.3       51.0      0.7718
ff_hot   70        0.3099      -27.9       -16.3       -11.5      44.7      0.7619
=======  ========  ==========  ==========  ==========  =========  ========  ===========

The rest stays within the 14 mV allowed by the architecture's budget at every point, but
above the 5 mV aim at ss_cold and at ff_hot and 70 C. At ss_cold most of it is the ramp
running on while the slower gain stage decides. At ff_hot and 70 C the gain stage's
threshold comes close to V_trip, so CMP switches before the input device is fully saturated.

The bench's DAC mirror carries the junction areas of the 127 active units and 50 fF for the
idle drains and the array's straps, because X drags the DAC output up at the trip. With
this load the ratio of the ss_cold period to the tt period (1.279) is within 1% of the top
bench's (1.291).

Supply sensitivity
------------------

The supply block bench runs the same loop with a supply and a 25 nA bias line of its own
for each block (DAC mirror, comparator, divider, pulse generator). It sweeps all of them
together and then each alone from 1.08 to 1.32 V, with the others at 1.2 V, and splits the
period into the ramp time and t_d. You can run it with::

    python3 benches/blocks/supply_block.py --corner ss_cold --temp 0 --jobs 2

The change of each figure from 1.08 to 1.32 V over its 1.2 V value at ss_cold and 0 C
(schematic, before trim):

=========================  ===================  =======================
Figure, blocks swept       Cascode well on VDD  Cascode well on DAC_OUT
=========================  ===================  =======================
Period, all                -4.22%               -2.41%
Ramp time, all             -3.94%               -1.81%
t_d, all                   57.8 to 52.4 ns      49.7 to 41.7 ns
V_trip, all                -0.90%               +0.02%
DAC current, all           +0.38%               +0.41%
DAC_OUT, all               0.694 to 0.726 V     0.669 to 0.670 V
Period, comparator alone   -3.92%               -1.75%
Period, pulse alone        -0.57%               -1.08%
Period, DAC alone          +0.45%               +0.58%
Period, divider alone      -0.01%               -0.04%
=========================  ===================  =======================

The cascode's well sits on DAC_OUT because X drags DAC_OUT up to the gain stage's
threshold at every trip, and the charge of that swing comes out of the DAC current. With
the well on VDD, the body effect lifted DAC_OUT with the supply and the swing shrank. What
is left is the pulse generator's delay on VDDL and the comparator's mirrors of GATE, whose
currents rise with their drain-source voltage.

Note that the bias lines of this bench take 1 GOhm across each diode. The comparator block
bench puts its 1 GOhm from GATE to ground, which adds 0.7 to 0.9 nA to the 25 nA bias as
the supply rises and so about 1% to the DAC current over the supply range. Its corners run
at their own supplies, so compare its periods across corners with that in mind.

Whole macro at code 32
----------------------

The top bench gives the frequency of the whole macro, with the extracted trim array, at
code 32 without mismatch (schematic, before trim). You can run it at one corner with::

    make rtl layout
    signoff sim signoff/klatick.toml top --corner tt --out build/signoff/top_tt

=======  =======  =========  ===========================================
Corner   f (MHz)  I_DD (uA)  Row
=======  =======  =========  ===========================================
tt       1.0454   0.598      frequency_typical and frequency_corners met
ss_cold  0.8097   0.486      frequency_corners met
ff_hot   none     none       the run stalls when EN rises
=======  =======  =========  ===========================================

With the cascode's well on DAC_OUT (see Supply sensitivity) the top bench at tt gives
1.0444 MHz and 0.602 uA. The ss_cold and ff_hot rows were taken before that change.

The block bench's period ratio of tt to ff_hot at 70 C (1.219) puts ff_hot near 1.27 MHz,
above the 1.25 MHz of frequency_corners. The frequency ratio of ff_hot to ss_cold must stay
under 1.5625 for both ends of that row to be met. The block bench gives 1.560 and the top
bench's ss_cold figure adds about 1%, so the corner spread has to shrink before one design
centre can meet both ends.

Trim at the extreme corners
---------------------------

The trim bench then ran codes 0 and 63, the six bounding steps and a search in one ngspice
process per mismatch sample; it now derives the steps between codes 1 and 31 (design
review, R13). Two samples at each extreme corner gave the figures below (schematic, before
trim, with mismatch). You can run the present bench with::

    signoff sim signoff/klatick.toml trim --corner ss_cold --samples 2 -j 2 --out build/signoff/trim_ss
    signoff sim signoff/klatick.toml trim --corner ff_hot --samples 2 -j 2 --out build/signoff/trim_ff

========================  ===============  ===============  =====================
Figure                    ss_cold          ff_hot           Limit
========================  ===============  ===============  =====================
Code 0 (MHz)              0.583, 0.601     0.951, 0.978     at most 1.01 (3 sigma)
Code 32 (MHz)             0.784, 0.808     1.263, 1.296     0.80 to 1.25
Code 63 (MHz)             0.964, 0.991     1.559, 1.597     at least 0.99 (3 sigma)
Best code's error (%)     0.86, 3.62       0.23, 0.40       at most 1
Largest step (%)          1.42, 1.50       1.34, 1.41       at most 1.2
========================  ===============  ===============  =====================

With two samples the 3 sigma figures are rough. trim_reach_high misses at ss_cold (0.919 MHz)
and trim_reach_low at ff_hot (1.021 MHz). Code 32 at ff_hot lies above the 1.25 MHz of
frequency_corners in both samples.

The largest steps are at the carries (7 to 8, 15 to 16 and 31 to 32), where the first
period after the change is 11% (ss_cold) to 19% (ff_hot) short. The first cut's comparator
and divider give the same 1.38 to 1.45% at ss_cold in this deck, so the step does not come
from these two blocks.

Wake-up
-------

While the macro is disabled every node of the divider reference sits at VSS. The stage
currents alone take about 1 us to charge the gates on the TOP nodes, and until then the
stack cannot sink the comparator's reference current, so VREF would rise towards the
supply and settle only during the first OSC period. A start circuit in the divider
reference acts in the first 45 to 100 ns after ENABLE rises:

* ``XMKP`` charges KICK slowly, and the step on KICK puts about 0.2 pC on BASE through the
  0.18 pF capacitor ``XCKICK``, a large part of the charge that the diode's gate needs.
* A NOR gate of ENABLE_B and KICK holds PULSE high until KICK passes its threshold, and
  PULSE drives the followers ``XMF1`` to ``XMF3``, which lift TOP1 to TOP3.

In normal operation the followers' gates rest at VSS, below their sources, so they are cut
off. Note that no capacitance may be added on a TOP node, because it slows the stages'
recovery from every discharge and moves V_trip. Capacitors of 24 to 38 fF from KICK to the
TOP nodes lengthened the settled period at tt by 1.5%.

The wake bench gives the first whole period after EN rises against the settled period
(schematic, before trim, code 32, worse of its two wake-ups). You can run it at one corner
with::

    signoff sim signoff/klatick.toml wake --corner ff_hot -j 1 --out build/signoff/wake_ff

=======  ==================  ===================
Corner   First period (%)    First edge (us)
=======  ==================  ===================
tt       0.15                1.99
ss_cold  0.12                2.50
ff_hot   0.14                1.52
=======  ==================  ===================
