Ready logic in the stock flow
=============================

The ready logic (``klatick_logic``) is the 4-bit counter of ``clock_ready`` with the kit's
two ``sg13g2_lgcp_1`` clock gates and one ``sg13g2_inv_1``, which the RTL instantiates by
name. It runs on VDDL and is clocked by OSC. The script ``flow/run_flow.py`` takes it
through the stock OpenROAD flow on the ihp-sg13g2 platform, from synthesis through
routing, metal fill, GDS and the platform's KLayout DRC, with both Liberty corners
loaded in every step. The specification asks for a routed block with no violation and
no negative slack at the slow and fast corners with a 5% derate.

Running the flow
----------------

Run either of these from the project's root::

    make flow
    signoff sim signoff/klatick.toml flow --corner tt --out build/signoff/flow

``make flow`` runs in ``build/flow``. Under sign-off the run folder is ``flow`` in the
bench's own folder. The folder is emptied first, and the flow's full output goes to
``flow.log`` in it. The script uses ``$FLOW_HOME`` (``/opt/orfs/flow`` when unset) and two
cores, and takes about 1.4 CPU-minutes. Its last three lines are the figures that the rows
flow_setup_slack, flow_hold_slack and flow_violations judge::

    setup_slack_ns = 509.9535
    hold_slack_ns = 0.0975
    violations = 0

The script exits non-zero when the flow fails or when a report is missing, garbled or
incomplete, and then prints no figures. Its parsing lives in ``measure/flow.py``.

Settings
--------

The flow reads ``flow/config.mk`` and the constraints in ``flow/klatick_logic.sdc``.

========================  ==============================================================
Setting                   Value
========================  ==============================================================
CORNERS                   slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty
HOLD_SLACK_MARGIN         0.1 ns
CORE_UTILIZATION          10%, which gives a 99.74 um square die
PLACE_DENSITY             0.6
CTS_CLUSTER_SIZE          8, the Liberty fanout limit
CTS_BUF_DISTANCE          100 um
FILL_CELLS                sg13g2_fill_1 and sg13g2_fill_2, without decaps
USE_FILL                  1 (metal fill from the platform's rules)
POST_GLOBAL_ROUTE_TCL     ``flow/restore_clock.tcl`` (see the traps below)
POST_FINAL_REPORT_TCL     ``flow/corner_report.tcl``, slack of each corner
========================  ==============================================================

=====================  ===================================================================
Constraint             Value
=====================  ===================================================================
OSC                    630 ns period, high from 0 to 20 ns, 0.1 ns uncertainty
Derate                 0.95 early and 1.05 late, on cell and net delays
RESET_B                0 to 100 ns after the OSC falling edge
CLK_READY, CLKOUT      20 ns before the next OSC rising edge, 10 fF load
Input drivers          sg13g2_inv_1
=====================  ===================================================================

OSC is timed at its shortest period (1.59 MHz at ff_hot, code 63) with its shortest high
time, so the clock gates' GATE checks and the flops' pulse widths see the worst duty.
RESET_B is asynchronous. Its input delay follows the power control, which lets EN fall
only while OSC is low and releases RESET_B before the first OSC pulse, so its recovery
and removal checks are timed from the OSC falling edge.

What the figures count
----------------------

Each slack is the worst over the two corners, taken from the corner report and checked
against the flow's own finish metrics. Setup slack includes the recovery checks and hold
slack the removal checks. The violations are the sum of these sources.

=========================  ============================================================
Source                     Report
=========================  ============================================================
Detailed routing DRC       ``detailedroute__route__drc_errors`` in ``5_2_route.json``
Antenna nets               ``detailedroute__antenna__violating__nets`` in ``5_2_route.json``
KLayout DRC, block rules   items of ``6_drc.lyrdb`` (platform deck ``sg13g2_minimal``)
Slew, capacitance, fanout  ``finish__timing__drv__*`` in ``6_report.json``, both corners
Pulse width                ``pulse_width_violations`` in ``6_corner_slack.rpt``
=========================  ============================================================

Note that the KLayout count leaves out the deck's chip-level density rules. These are the
rules whose description names a global density or an 800 um chip area (AFil.g/g1,
AFil.g2/g3, GFil.g, M1.j/k to M5.j/k, M1Fil.h/k to M5Fil.h/k, TM1.c/d, TM2.c/d and
LBE.i). A 100 um block can't meet them alone, because the stock flow fills no Activ or
GatPoly and the chip's own fill decides them. The kit's DRC runner keeps density as a
run of its own for the same reason (``--no_density`` and ``--density_only``). The script prints each one that fires. In
the run below these were the thirteen of AFil, GFil, M1 to M5 and M1Fil to M5Fil.

Results
-------

The figures come from ``signoff sim signoff/klatick.toml flow --corner tt --out
build/signoff/flow`` at commit 0328387, routed and extracted by the flow's own RC rules.

=======  ===============  ==============
Corner   Setup slack      Hold slack
=======  ===============  ==============
slow     509.9894 ns      0.3810 ns
fast     509.9535 ns      0.0975 ns
=======  ===============  ==============

At both corners the worst setup check is the RESET_B recovery at the counter flops, and
the worst hold check is counter bit 3 through an inverter and its XNOR back to its own D.

============================  =====================
Figure                        Value
============================  =====================
setup_slack_ns                509.9535
hold_slack_ns                 0.0975
violations                    0
Cells without fill            42 (662 um2)
Run time                      1.4 CPU-minutes
============================  =====================

The last hold repair works on the global-routing estimates, so the extracted hold slack
ends 2.5 ps under the 0.1 ns margin that it aimed at.

Traps in the stock flow
-----------------------

The flow's reference-clock step at global routing recreates OSC with its default 50% duty,
and the routing SDC and the final timing then lose the 20 ns high phase. The hook
``flow/restore_clock.tcl`` reads the constraints again before that SDC is written. Its
path comes from ``KLATICK_SDC``, because the flow clears ``SDC_FILE`` after synthesis.

At 20% utilization the core is 45 um wide, and pdngen stops with PDN-0185 because the
platform's TopMetal1 straps don't fit. The utilization of 10% gives a 62 um core, which
leaves room for them.

The platform lists ``sg13g2_lgcp_1`` among its cells not to use. This only keeps
synthesis and the resizer from choosing it, so the two clock gates that the RTL
instantiates by name reach the routed netlist unchanged.
