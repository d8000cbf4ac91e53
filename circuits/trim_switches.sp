* Trim DAC source switches

.subckt trim_switches VDD VSS ENABLE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 DIODE SRC_BASE SRC0 SRC1 SRC2 SRC3 SRC4 SRC5 GATE

* Source switches, 0.15u of width per unit at L=5u so that every rail, the diode's too, drops the same
* 0.5 to 1 mV. L=5u keeps the off leakage near 20 pA per um of width at ff and 70 C.
* The diode's switch is always on, so it has the same W/L on a fifth of the length: its gate sees the
* whole supply, and 19 um2 of it tunnelled 7 nA at ff and 70 C while disabled.
XSD DIODE VSS VDD VDD sg13_lv_pmos w=0.75u l=1u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u $ always on, 25 units, 0.75 um2
XSB SRC_BASE OFF_BASE VDD VDD sg13_lv_pmos w=14.25u l=5u ng=1 ad=4.845p as=4.845p pd=29.18u ps=29.18u $ 95 units
XS5 SRC5 OFF5 VDD VDD sg13_lv_pmos w=4.8u l=5u ng=1 ad=1.632p as=1.632p pd=10.28u ps=10.28u $ 32 units
XS4 SRC4 OFF4 VDD VDD sg13_lv_pmos w=2.4u l=5u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u $ 16 units
XS3 SRC3 OFF3 VDD VDD sg13_lv_pmos w=1.2u l=5u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ 8 units
XS2 SRC2 OFF2 VDD VDD sg13_lv_pmos w=0.6u l=5u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ 4 units
XS1 SRC1 OFF1 VDD VDD sg13_lv_pmos w=0.3u l=5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 2 units
XS0 SRC0 OFF0 VDD VDD sg13_lv_pmos w=0.15u l=5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ 1 unit

* Rail pull-downs. An off rail left floating kept its units in weak inversion, and their
* falling current fed DAC_OUT for about 10 us after a code change. Pulled to VSS, the units
* cut off within nanoseconds, since DAC_OUT sits below GATE. Minimum devices: a rail holds
* only about 3 fC of channel charge per unit.
XRB SRC_BASE OFF_BASE VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XR5 SRC5 OFF5 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XR4 SRC4 OFF4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XR3 SRC3 OFF3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XR2 SRC2 OFF2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XR1 SRC1 OFF1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XR0 SRC0 OFF0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* Switch drivers, minimum always-on NAND gates. ENABLE drives two stacked NMOS,
* so that each gate leaks through two off devices while disabled, whatever its TRIM bit.
XN_BASEA OFF_BASE ENABLE STACK_BASEA VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XN_BASEB STACK_BASEA ENABLE STACK_BASEB VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XN_BASET STACK_BASEB ENABLE VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XP_BASEA OFF_BASE ENABLE VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XP_BASET OFF_BASE ENABLE VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

XN5A OFF5 ENABLE STACK5A VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XN5B STACK5A ENABLE STACK5B VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XN5T STACK5B TRIM5 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XP5A OFF5 ENABLE VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XP5T OFF5 TRIM5 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

XN4A OFF4 ENABLE STACK4A VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XN4B STACK4A ENABLE STACK4B VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XN4T STACK4B TRIM4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XP4A OFF4 ENABLE VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XP4T OFF4 TRIM4 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

XN3A OFF3 ENABLE STACK3A VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XN3B STACK3A ENABLE STACK3B VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XN3T STACK3B TRIM3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XP3A OFF3 ENABLE VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XP3T OFF3 TRIM3 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

XN2A OFF2 ENABLE STACK2A VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XN2B STACK2A ENABLE STACK2B VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XN2T STACK2B TRIM2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XP2A OFF2 ENABLE VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XP2T OFF2 TRIM2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

XN1A OFF1 ENABLE STACK1A VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XN1B STACK1A ENABLE STACK1B VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XN1T STACK1B TRIM1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XP1A OFF1 ENABLE VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XP1T OFF1 TRIM1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

XN0A OFF0 ENABLE STACK0A VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XN0B STACK0A ENABLE STACK0B VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XN0T STACK0B TRIM0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XP0A OFF0 ENABLE VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XP0T OFF0 TRIM0 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* Charge cancellation. When a group turns on, its rail rises from VSS to VDD and the
* units' channel and overlap charge lifts GATE, which only the 25 nA diode restores (tau near
* 29 us). Each group's driver output falls at that moment, so devices with gate on GATE and
* source and drain on that output return the same charge. Half a device per unit, each 0.64 um
* wide against the unit's 0.6 um, leaves 0.03 mV at wake-up (DAC block transient with DAC_OUT
* held at 0.6 V, code 32). Note that 0.6 um leaves +1 mV and 0.72 um -1.7 mV, and 1 mV on GATE
* moves every DAC current by about 3%.
* In the running macro the groups 3 to 5 cancelled about 38 aC a unit too much at ss_cold and at
* ff_hot, and the groups 1 and 2 did not (GATE held by a source, charge of each code change; 20 aC
* is 1 uV on GATE). Most of their devices are therefore 0.63 um wide, and the 0.635 and 0.64 um
* devices of the groups 1, 2, 3 and 5 set each group's remainder so that the bounding code changes
* cancel.

* base, 47.5 units
XCBASE_0 OFF_BASE GATE OFF_BASE VDD sg13_lv_pmos w=0.64u l=40u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
XCBASE_1 OFF_BASE GATE OFF_BASE VDD sg13_lv_pmos w=0.64u l=40u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
XCBASE_2 OFF_BASE GATE OFF_BASE VDD sg13_lv_pmos w=0.64u l=40u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
XCBASE_3 OFF_BASE GATE OFF_BASE VDD sg13_lv_pmos w=0.64u l=40u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
XCBASE_4 OFF_BASE GATE OFF_BASE VDD sg13_lv_pmos w=0.64u l=40u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
XCBASE_5 OFF_BASE GATE OFF_BASE VDD sg13_lv_pmos w=0.64u l=40u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
XCBASE_6 OFF_BASE GATE OFF_BASE VDD sg13_lv_pmos w=0.64u l=40u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
XCBASE_7 OFF_BASE GATE OFF_BASE VDD sg13_lv_pmos w=0.64u l=40u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
XCBASE_8 OFF_BASE GATE OFF_BASE VDD sg13_lv_pmos w=0.64u l=40u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
XCBASE_9 OFF_BASE GATE OFF_BASE VDD sg13_lv_pmos w=0.64u l=40u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
XCBASE_10 OFF_BASE GATE OFF_BASE VDD sg13_lv_pmos w=0.64u l=40u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
XCBASE_11 OFF_BASE GATE OFF_BASE VDD sg13_lv_pmos w=0.64u l=40u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
XCBASE_12 OFF_BASE GATE OFF_BASE VDD sg13_lv_pmos w=0.64u l=40u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
XCBASE_13 OFF_BASE GATE OFF_BASE VDD sg13_lv_pmos w=0.64u l=40u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
XCBASE_14 OFF_BASE GATE OFF_BASE VDD sg13_lv_pmos w=0.64u l=40u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
XCBASE_15 OFF_BASE GATE OFF_BASE VDD sg13_lv_pmos w=0.64u l=40u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
XCBASE_16 OFF_BASE GATE OFF_BASE VDD sg13_lv_pmos w=0.64u l=40u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
XCBASE_17 OFF_BASE GATE OFF_BASE VDD sg13_lv_pmos w=0.64u l=40u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
XCBASE_18 OFF_BASE GATE OFF_BASE VDD sg13_lv_pmos w=0.64u l=40u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
XCBASE_19 OFF_BASE GATE OFF_BASE VDD sg13_lv_pmos w=0.64u l=40u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
XCBASE_20 OFF_BASE GATE OFF_BASE VDD sg13_lv_pmos w=0.64u l=40u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
XCBASE_21 OFF_BASE GATE OFF_BASE VDD sg13_lv_pmos w=0.64u l=40u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
XCBASE_22 OFF_BASE GATE OFF_BASE VDD sg13_lv_pmos w=0.64u l=40u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
XCBASE_23 OFF_BASE GATE OFF_BASE VDD sg13_lv_pmos w=0.64u l=40u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
XCBASE_24 OFF_BASE GATE OFF_BASE VDD sg13_lv_pmos w=0.64u l=40u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
XCBASE_25 OFF_BASE GATE OFF_BASE VDD sg13_lv_pmos w=0.64u l=40u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
XCBASE_26 OFF_BASE GATE OFF_BASE VDD sg13_lv_pmos w=0.64u l=40u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
XCBASE_27 OFF_BASE GATE OFF_BASE VDD sg13_lv_pmos w=0.64u l=40u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
XCBASE_28 OFF_BASE GATE OFF_BASE VDD sg13_lv_pmos w=0.64u l=40u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
XCBASE_29 OFF_BASE GATE OFF_BASE VDD sg13_lv_pmos w=0.64u l=40u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
XCBASE_30 OFF_BASE GATE OFF_BASE VDD sg13_lv_pmos w=0.64u l=40u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
XCBASE_31 OFF_BASE GATE OFF_BASE VDD sg13_lv_pmos w=0.64u l=40u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
XCBASE_32 OFF_BASE GATE OFF_BASE VDD sg13_lv_pmos w=0.64u l=40u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
XCBASE_33 OFF_BASE GATE OFF_BASE VDD sg13_lv_pmos w=0.64u l=40u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
XCBASE_34 OFF_BASE GATE OFF_BASE VDD sg13_lv_pmos w=0.64u l=40u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
XCBASE_35 OFF_BASE GATE OFF_BASE VDD sg13_lv_pmos w=0.64u l=40u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
XCBASE_36 OFF_BASE GATE OFF_BASE VDD sg13_lv_pmos w=0.64u l=40u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
XCBASE_37 OFF_BASE GATE OFF_BASE VDD sg13_lv_pmos w=0.64u l=40u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
XCBASE_38 OFF_BASE GATE OFF_BASE VDD sg13_lv_pmos w=0.64u l=40u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
XCBASE_39 OFF_BASE GATE OFF_BASE VDD sg13_lv_pmos w=0.64u l=40u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
XCBASE_40 OFF_BASE GATE OFF_BASE VDD sg13_lv_pmos w=0.64u l=40u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
XCBASE_41 OFF_BASE GATE OFF_BASE VDD sg13_lv_pmos w=0.64u l=40u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
XCBASE_42 OFF_BASE GATE OFF_BASE VDD sg13_lv_pmos w=0.64u l=40u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
XCBASE_43 OFF_BASE GATE OFF_BASE VDD sg13_lv_pmos w=0.64u l=40u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
XCBASE_44 OFF_BASE GATE OFF_BASE VDD sg13_lv_pmos w=0.64u l=40u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
XCBASE_45 OFF_BASE GATE OFF_BASE VDD sg13_lv_pmos w=0.64u l=40u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
XCBASE_46 OFF_BASE GATE OFF_BASE VDD sg13_lv_pmos w=0.64u l=40u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
XCBASE_HALF OFF_BASE GATE OFF_BASE VDD sg13_lv_pmos w=0.32u l=40u ng=1 ad=0.1088p as=0.1088p pd=1.32u ps=1.32u $ half unit

* wake-up only, six more on OFF_BASE
* At wake-up DAC_OUT also rises from about 0.05 V to its 0.55 V operating level, and the units'
* drain overlap lifted GATE by a further 1.0 to 1.3 mV at every corner (macro without counter, code 32,
* GATE 2.7 to 5.7 us after EN rises). OFF_BASE falls only at wake-up, never at a code change, so devices on
* it cancel that alone: six leave -0.09 mV at tt, -0.05 mV at ss_cold and -0.3 mV at ff_hot.
XCWAKE_0 OFF_BASE GATE OFF_BASE VDD sg13_lv_pmos w=0.64u l=40u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
XCWAKE_1 OFF_BASE GATE OFF_BASE VDD sg13_lv_pmos w=0.64u l=40u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
XCWAKE_2 OFF_BASE GATE OFF_BASE VDD sg13_lv_pmos w=0.64u l=40u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
XCWAKE_3 OFF_BASE GATE OFF_BASE VDD sg13_lv_pmos w=0.64u l=40u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
XCWAKE_4 OFF_BASE GATE OFF_BASE VDD sg13_lv_pmos w=0.64u l=40u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
XCWAKE_5 OFF_BASE GATE OFF_BASE VDD sg13_lv_pmos w=0.64u l=40u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u

* group 5, 16 units
XC5_0 OFF5 GATE OFF5 VDD sg13_lv_pmos w=0.64u l=40u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
XC5_1 OFF5 GATE OFF5 VDD sg13_lv_pmos w=0.64u l=40u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
XC5_2 OFF5 GATE OFF5 VDD sg13_lv_pmos w=0.635u l=40u ng=1 ad=0.2159p as=0.2159p pd=1.95u ps=1.95u
XC5_3 OFF5 GATE OFF5 VDD sg13_lv_pmos w=0.63u l=40u ng=1 ad=0.2142p as=0.2142p pd=1.94u ps=1.94u
XC5_4 OFF5 GATE OFF5 VDD sg13_lv_pmos w=0.63u l=40u ng=1 ad=0.2142p as=0.2142p pd=1.94u ps=1.94u
XC5_5 OFF5 GATE OFF5 VDD sg13_lv_pmos w=0.63u l=40u ng=1 ad=0.2142p as=0.2142p pd=1.94u ps=1.94u
XC5_6 OFF5 GATE OFF5 VDD sg13_lv_pmos w=0.63u l=40u ng=1 ad=0.2142p as=0.2142p pd=1.94u ps=1.94u
XC5_7 OFF5 GATE OFF5 VDD sg13_lv_pmos w=0.63u l=40u ng=1 ad=0.2142p as=0.2142p pd=1.94u ps=1.94u
XC5_8 OFF5 GATE OFF5 VDD sg13_lv_pmos w=0.63u l=40u ng=1 ad=0.2142p as=0.2142p pd=1.94u ps=1.94u
XC5_9 OFF5 GATE OFF5 VDD sg13_lv_pmos w=0.63u l=40u ng=1 ad=0.2142p as=0.2142p pd=1.94u ps=1.94u
XC5_10 OFF5 GATE OFF5 VDD sg13_lv_pmos w=0.63u l=40u ng=1 ad=0.2142p as=0.2142p pd=1.94u ps=1.94u
XC5_11 OFF5 GATE OFF5 VDD sg13_lv_pmos w=0.63u l=40u ng=1 ad=0.2142p as=0.2142p pd=1.94u ps=1.94u
XC5_12 OFF5 GATE OFF5 VDD sg13_lv_pmos w=0.63u l=40u ng=1 ad=0.2142p as=0.2142p pd=1.94u ps=1.94u
XC5_13 OFF5 GATE OFF5 VDD sg13_lv_pmos w=0.63u l=40u ng=1 ad=0.2142p as=0.2142p pd=1.94u ps=1.94u
XC5_14 OFF5 GATE OFF5 VDD sg13_lv_pmos w=0.63u l=40u ng=1 ad=0.2142p as=0.2142p pd=1.94u ps=1.94u
XC5_15 OFF5 GATE OFF5 VDD sg13_lv_pmos w=0.63u l=40u ng=1 ad=0.2142p as=0.2142p pd=1.94u ps=1.94u

* group 4, 8 units
XC4_0 OFF4 GATE OFF4 VDD sg13_lv_pmos w=0.63u l=40u ng=1 ad=0.2142p as=0.2142p pd=1.94u ps=1.94u
XC4_1 OFF4 GATE OFF4 VDD sg13_lv_pmos w=0.63u l=40u ng=1 ad=0.2142p as=0.2142p pd=1.94u ps=1.94u
XC4_2 OFF4 GATE OFF4 VDD sg13_lv_pmos w=0.63u l=40u ng=1 ad=0.2142p as=0.2142p pd=1.94u ps=1.94u
XC4_3 OFF4 GATE OFF4 VDD sg13_lv_pmos w=0.63u l=40u ng=1 ad=0.2142p as=0.2142p pd=1.94u ps=1.94u
XC4_4 OFF4 GATE OFF4 VDD sg13_lv_pmos w=0.63u l=40u ng=1 ad=0.2142p as=0.2142p pd=1.94u ps=1.94u
XC4_5 OFF4 GATE OFF4 VDD sg13_lv_pmos w=0.63u l=40u ng=1 ad=0.2142p as=0.2142p pd=1.94u ps=1.94u
XC4_6 OFF4 GATE OFF4 VDD sg13_lv_pmos w=0.63u l=40u ng=1 ad=0.2142p as=0.2142p pd=1.94u ps=1.94u
XC4_7 OFF4 GATE OFF4 VDD sg13_lv_pmos w=0.63u l=40u ng=1 ad=0.2142p as=0.2142p pd=1.94u ps=1.94u

* group 3, 4 units
XC3_0 OFF3 GATE OFF3 VDD sg13_lv_pmos w=0.635u l=40u ng=1 ad=0.2159p as=0.2159p pd=1.95u ps=1.95u
XC3_1 OFF3 GATE OFF3 VDD sg13_lv_pmos w=0.63u l=40u ng=1 ad=0.2142p as=0.2142p pd=1.94u ps=1.94u
XC3_2 OFF3 GATE OFF3 VDD sg13_lv_pmos w=0.63u l=40u ng=1 ad=0.2142p as=0.2142p pd=1.94u ps=1.94u
XC3_3 OFF3 GATE OFF3 VDD sg13_lv_pmos w=0.63u l=40u ng=1 ad=0.2142p as=0.2142p pd=1.94u ps=1.94u

* group 2, 2 units
XC2_0 OFF2 GATE OFF2 VDD sg13_lv_pmos w=0.64u l=40u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
XC2_1 OFF2 GATE OFF2 VDD sg13_lv_pmos w=0.635u l=40u ng=1 ad=0.2159p as=0.2159p pd=1.95u ps=1.95u

* group 1, 1 units
XC1_0 OFF1 GATE OFF1 VDD sg13_lv_pmos w=0.64u l=40u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u

* group 0, one unit of charge
* A half-width device, 0.32/40 um, carries a narrow channel whose threshold moves with the corner,
* so group 0 was left at +13 uV on GATE at ss_cold and -11 uV at ff_hot. A full-width device at a
* shorter length tracks the units, and 17 um leaves +1.0, -0.7 and -2.7 uV at ss_cold, tt and
* ff_hot (single devices with GATE held).
XC0_SHORT OFF0 GATE OFF0 VDD sg13_lv_pmos w=0.64u l=17u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u $ one unit of charge

.ends trim_switches
