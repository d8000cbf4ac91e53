Crossings
=========

Each block's shortest bench was run once, outside CI, at the crossings of process, supply,
temperature and passives that the specification's ranges allow. The figures are schematic
(the trim array from its schematic netlist) and before trim, from revision 01901bb of the
circuits, with ``python3 scripts/crossings.py -j 3`` and, for the DAC, ``python3
scripts/crossings.py --out build/crossings_dac --only DAC``. The script copies each bench,
moves its model sections, supply and temperature to the crossing, runs it and judges it.

=================  ======================  ==========================================
Crossing           MOS, passives           Supply and temperature
=================  ======================  ==========================================
ss_1v08_0c         ss, typical             1.08 V, 0 C
ff_1v08_70c        ff, typical             1.08 V, 70 C
sf_1v2_27c         sf, typical             1.2 V, 27 C
fs_1v2_27c         fs, typical             1.2 V, 27 C
ff_passives_wcs    ff, cap and res wcs     1.2 V, 27 C
ss_passives_bcs    ss, cap and res bcs     1.2 V, 27 C
=================  ======================  ==========================================

Results
-------

Every block works at every crossing. The comparator figures come from its ramp loop with a
mirror at code 32 in place of the DAC; the DAC runs one fixed mismatch sample (seed 1), as
every sign-off run of its deck does, because with the nominal models its chained sweep
lands on a false operating point at code 8 (see the failures page).

=================  ======================  =================================================
Crossing           Block                   Figures
=================  ======================  =================================================
ss_1v08_0c         pulse generator         7 CMP events, 7 whole OSC pulses, 16.6 to 144.6 ns
ss_1v08_0c         ready logic             CLK_READY 0.8 ns after edge 16 in both wake-ups
ss_1v08_0c         power control           no partial OSC or CLKOUT pulse over the EN sweep
ss_1v08_0c         comparator, divider     period 1.1020 us, V_trip 0.3802 V, t_d 55.1 ns
ss_1v08_0c         trim DAC                DNL 0.081 LSB, monotonic, LSB 0.970 nA
ff_1v08_70c        pulse generator         7 CMP events, 7 whole OSC pulses, 16.9 to 142.7 ns
ff_1v08_70c        ready logic             CLK_READY 0.7 ns after edge 16 in both wake-ups
ff_1v08_70c        power control           no partial pulse
ff_1v08_70c        comparator, divider     period 0.8410 us, V_trip 0.3073 V, t_d 44.7 ns
ff_1v08_70c        trim DAC                DNL 0.065 LSB, monotonic, LSB 0.968 nA
sf_1v2_27c         pulse generator         7 CMP events, 7 whole OSC pulses, 16.1 to 138.2 ns
sf_1v2_27c         ready logic             CLK_READY 0.7 ns after edge 16 in both wake-ups
sf_1v2_27c         power control           no partial pulse
sf_1v2_27c         comparator, divider     period 1.0129 us, V_trip 0.3607 V, t_d 40.9 ns
sf_1v2_27c         trim DAC                DNL 0.071 LSB, monotonic, LSB 0.970 nA
fs_1v2_27c         pulse generator         7 CMP events, 7 whole OSC pulses, 17.5 to 147.8 ns
fs_1v2_27c         ready logic             CLK_READY 0.7 ns after edge 16 in both wake-ups
fs_1v2_27c         power control           no partial pulse
fs_1v2_27c         comparator, divider     period 0.8871 us, V_trip 0.3240 V, t_d 59.3 ns
fs_1v2_27c         trim DAC                DNL 0.077 LSB, monotonic, LSB 0.973 nA
ff_passives_wcs    pulse generator         7 CMP events, 7 whole OSC pulses, 16.7 to 141.6 ns
ff_passives_wcs    ready logic             CLK_READY 0.7 ns after edge 16 in both wake-ups
ff_passives_wcs    power control           no partial pulse
ff_passives_wcs    comparator, divider     period 0.9034 us, V_trip 0.3061 V, t_d 52.8 ns
ff_passives_wcs    trim DAC                DNL 0.078 LSB, monotonic, LSB 0.974 nA
ss_passives_bcs    pulse generator         7 CMP events, 7 whole OSC pulses, 16.6 to 143.4 ns
ss_passives_bcs    ready logic             CLK_READY 0.8 ns after edge 16 in both wake-ups
ss_passives_bcs    power control           no partial pulse (every step rerun, see below)
ss_passives_bcs    comparator, divider     period 0.9690 us, V_trip 0.3782 V, t_d 45.2 ns
ss_passives_bcs    trim DAC                DNL 0.072 LSB, monotonic, LSB 0.979 nA
=================  ======================  =================================================

The power control's disable sweep is a hand-run block bench that reruns a step at a shorter
time step when the solver stalls. It reran 1 or 2 of its 21 steps at most crossings, none at
ff_1v08_70c, and every step twice at ss_passives_bcs. That stall is listed as open; the
sign-off benches never rerun.

The comparator loop's period spans 0.841 us (ff_1v08_70c) to 1.102 us (ss_1v08_0c), and at
fs the period is 0.887 us, 12% short of tt. These loop figures set the whole macro's spread
at the crossings, which the frequency and trim rows judge only at tt, ss_cold and ff_hot.
The whole macro was not run at the crossings.
