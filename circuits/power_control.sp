* klatick power control
.subckt power_control VDD VSS EN OSC_L READY_L CLKOUT_L ENABLE CLAMP VDDL HOLD RESET_B OSC CLK_READY CLKOUT
* Every always-on node sits at a rail while disabled. A node high then has a stacked NMOS pull-down and
* a node low has a long-channel PMOS pull-up, since those are the off devices that set the leakage.

* enable input
XMENN1 EN_B EN EN_B_S VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ stacked, leaks 0.09 nA while EN is low
XMENN2 EN_B_S EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ stacked
XMENP1 EN_B EN VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ minimum

* first latch, transparent during the pulse, clears to zero
* Each latch is STAGE = not(EN_B * (STAGE_B + phase * previous_B)), set while EN is high.
XML1N1 STAGE1 EN_B STAGE1_N VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ minimum
XML1N2 STAGE1_N STAGE1_B VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ minimum
XML1N3 STAGE1_N CLOCK_B VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ minimum
XML1P1 STAGE1 EN_B VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ long, off while disabled, still sets ENABLE within 1.3 ns
XML1P2 STAGE1 STAGE1_B STAGE1_P VDD sg13_lv_pmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ long, off while disabled
XML1P3 STAGE1_P CLOCK_B VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ minimum
XML1N4 STAGE1_B STAGE1 STAGE1_BS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ stacked keeper pull-down
XML1N5 STAGE1_BS STAGE1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ stacked
XML1P4 STAGE1_B STAGE1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ minimum

* second latch, transparent between pulses
* It opens on the delayed clock and closes on the direct one, so it never overlaps the first or third latch.
XML2N1 STAGE2 EN_B STAGE2_N VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ minimum
XML2N2 STAGE2_N STAGE2_B VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ minimum
XML2N3 STAGE2_N CLOCK STAGE2_M VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ minimum
XML2N4 STAGE2_M CLOCK_D STAGE2_D VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ minimum
XML2N5 STAGE2_D STAGE1_B VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ minimum
XML2P1 STAGE2 EN_B VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ long, off while disabled
XML2P2 STAGE2 STAGE2_B STAGE2_P VDD sg13_lv_pmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ long, off while disabled
XML2P3 STAGE2_P CLOCK VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ minimum
XML2P4 STAGE2_P CLOCK_D VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ minimum
XML2P5 STAGE2_P STAGE1_B VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ minimum
XML2N6 STAGE2_B STAGE2 STAGE2_BS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ stacked keeper pull-down
XML2N7 STAGE2_BS STAGE2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ stacked
XML2P6 STAGE2_B STAGE2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ minimum

* third latch, transparent during the pulse
XML3N1 STAGE3 EN_B STAGE3_N VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ minimum
XML3N2 STAGE3_N STAGE3_B VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ minimum
XML3N3 STAGE3_N CLOCK_B STAGE3_M VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ minimum
XML3N4 STAGE3_M STAGE2_B VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ minimum
XML3P1 STAGE3 EN_B VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ long, off while disabled
XML3P2 STAGE3 STAGE3_B STAGE3_P VDD sg13_lv_pmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ long, off while disabled
XML3P3 STAGE3_P CLOCK_B VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ minimum
XML3P4 STAGE3_P STAGE2_B VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ minimum
XML3N5 STAGE3_B STAGE3 STAGE3_BS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ stacked keeper pull-down
XML3N6 STAGE3_BS STAGE3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ stacked
XML3P5 STAGE3_B STAGE3 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ minimum

* fourth latch, transparent between pulses, holds ENABLE
XML4N1 STAGE4 EN_B STAGE4_N VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ minimum
XML4N2 STAGE4_N STAGE4_B VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ minimum
XML4N3 STAGE4_N CLOCK STAGE4_M VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ minimum
XML4N4 STAGE4_M CLOCK_D STAGE4_D VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ minimum
XML4N5 STAGE4_D STAGE3_B VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ minimum
XML4P1 STAGE4 EN_B VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ long, off while disabled
XML4P2 STAGE4 STAGE4_B STAGE4_P VDD sg13_lv_pmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ long, off while disabled
XML4P3 STAGE4_P CLOCK VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ minimum
XML4P4 STAGE4_P CLOCK_D VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ minimum
XML4P5 STAGE4_P STAGE3_B VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ minimum
XML4N6 STAGE4_B STAGE4 STAGE4_BS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ stacked keeper pull-down
XML4N7 STAGE4_BS STAGE4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ stacked
XML4P6 STAGE4_B STAGE4 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ minimum

* ENABLE driver, about 15 fF
XMEDN1 ENABLE STAGE4_B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ ENABLE falls within 0.8 ns of the OSC_L fall
XMEDP1 ENABLE STAGE4_B VDD VDD sg13_lv_pmos w=0.4u l=0.5u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u  $ long for leakage, leaks about 0.1 nA

* header and its driver
XMHDN1 HEADER_GATE ENABLE HEADER_GATE_S VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ stacked, pulls the header gate down
XMHDN2 HEADER_GATE_S ENABLE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ stacked
XMHDP1 HEADER_GATE ENABLE VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ turns the header off, speed not critical
XMHEADER VDDL HEADER_GATE VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ about 2 kOhm on at ss_cold, 0.53 nA off at ff_hot
* VDDL decoupling, gate on VSS in the VDDL well
* PMOS are used because an NMOS of the same area leaks ten times more gate current.
XMDECAP1 VDDL VSS VDDL VDDL sg13_lv_pmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ 8 um2 of gate against the droop at clock edges
XMDECAP2 VDDL VSS VDDL VDDL sg13_lv_pmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ 8 um2 of gate

* VDDL sense, trips near 0.52 VDD
XMSNN1 SENSE_B VDDL SENSE_S VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ series pair, weak, raises the trip point
XMSNN2 SENSE_S VDDL SENSE_T VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ series pair, short because long NMOS leak more
XMSNN3 SENSE_T ENABLE VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ minimum, cuts the sense while disabled
XMSNP1 SENSE_B ENABLE VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ minimum
XMSNP2 SENSE_B VDDL VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ strong against the weak pull-down

* release chain, HOLD then RESET_B then isolation
* VALID rises slowly, so HOLD is released 15 to 50 ns after VDDL is valid. The comparator wakes in its
* tripped state within about 1 ns of ENABLE, and the arming latch must not see CMP low before that. With a
* fast VALID, HOLD fell 0.8 ns after CMP rose at wake-up from a long disable, and 0.4 ns before it after a
* 10 us disable, while VDDL was still high; the pulse generator then armed and sent a 100 ns pulse.
XMRLN1 VALID SENSE_B VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ minimum, VALID still falls at once
XMRLP1 VALID SENSE_B VDD VDD sg13_lv_pmos w=0.15u l=8u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ starved, about 0.2 uA into VALID
XMRLC VSS VALID VSS VSS sg13_lv_nmos w=1u l=1.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ about 12 fF on VALID, no gate voltage while disabled
XMRLN2 HOLD VALID HOLD_S VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ stacked, drives about 5 fF
XMRLN3 HOLD_S VALID VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ stacked
XMRLP2 HOLD VALID VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ drives about 5 fF
XMRLN4 RESET_B HOLD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ drives the counter input
XMRLP3 RESET_B HOLD VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ long, off while disabled
XMRLN5 RELEASE_B RESET_B RELEASE_BS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ stacked
XMRLN6 RELEASE_BS RESET_B VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ stacked
XMRLP4 RELEASE_B RESET_B VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ minimum

* isolation release, waits for OSC_L low
* RUN = not(RELEASE_B + OSC_L * CLAMP). It is set only while OSC_L is low, so the first OSC pulse passed is whole.
XMRNN1 RUN RELEASE_B VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ minimum
XMRNN2 RUN OSC_L RUN_N VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ minimum
XMRNN3 RUN_N CLAMP VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ minimum
XMRNP1 RUN RELEASE_B RUN_P VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ long, off while disabled
XMRNP2 RUN_P OSC_L VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ twice minimum for the series pull-up
XMRNP3 RUN_P CLAMP VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ twice minimum for the series pull-up
XMRNN4 CLAMP RUN CLAMP_S VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ stacked, drives the clamp gate
XMRNN5 CLAMP_S RUN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ stacked
XMRNP4 CLAMP RUN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ drives the clamp gate

* latch clock, high between pulses, with its inverse and a delayed copy
XMCKN1 CLOCK RUN CLOCK_S VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ minimum
XMCKN2 CLOCK_S OSC_L VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ minimum
XMCKP1 CLOCK RUN VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ minimum
XMCKP2 CLOCK OSC_L VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ minimum
XMCKN3 CLOCK_B CLOCK VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ minimum
XMCKP3 CLOCK_B CLOCK VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ long, off while disabled
XMCKN4 CLOCK_D CLOCK_B CLOCK_DS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ stacked
XMCKN5 CLOCK_DS CLOCK_B VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ stacked
XMCKP4 CLOCK_D CLOCK_B VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ minimum

* output isolation, each into a buffer input and 20 fF
XMISN1 OSC_N RUN OSC_S VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ series pair
XMISN2 OSC_S OSC_L VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ series pair
XMISP1 OSC_N RUN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ twice minimum
XMISP2 OSC_N OSC_L VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ twice minimum
XMISN3 OSC OSC_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ matches the rise, keeps the high time
XMISP3 OSC OSC_N VDD VDD sg13_lv_pmos w=0.4u l=0.5u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u  $ long for leakage, leaks about 0.1 nA
XMISN4 READY_N RUN READY_S VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ series pair
XMISN5 READY_S READY_L VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ series pair
XMISP4 READY_N RUN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ twice minimum
XMISP5 READY_N READY_L VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ twice minimum
XMISN6 CLK_READY READY_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ as OSC
XMISP6 CLK_READY READY_N VDD VDD sg13_lv_pmos w=0.4u l=0.5u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u  $ as OSC
XMISN7 CLKOUT_N RUN CLKOUT_S VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ series pair
XMISN8 CLKOUT_S CLKOUT_L VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ series pair
XMISP7 CLKOUT_N RUN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ twice minimum
XMISP8 CLKOUT_N CLKOUT_L VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ twice minimum
XMISN9 CLKOUT CLKOUT_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ as OSC
XMISP9 CLKOUT CLKOUT_N VDD VDD sg13_lv_pmos w=0.4u l=0.5u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u  $ as OSC
* stack node capacitance
* As in the pulse generator, every series-stack node gets 0.5 fF. Without it the
* simulator stalled at ff_hot as EN rose through the input stage.
XCEN_B_S EN_B_S VSS cparasitic c=0.5f
XCSTAGE1_N STAGE1_N VSS cparasitic c=0.5f
XCSTAGE1_P STAGE1_P VSS cparasitic c=0.5f
XCSTAGE1_BS STAGE1_BS VSS cparasitic c=0.5f
XCSTAGE2_N STAGE2_N VSS cparasitic c=0.5f
XCSTAGE2_M STAGE2_M VSS cparasitic c=0.5f
XCSTAGE2_D STAGE2_D VSS cparasitic c=0.5f
XCSTAGE2_P STAGE2_P VSS cparasitic c=0.5f
XCSTAGE2_BS STAGE2_BS VSS cparasitic c=0.5f
XCSTAGE3_N STAGE3_N VSS cparasitic c=0.5f
XCSTAGE3_M STAGE3_M VSS cparasitic c=0.5f
XCSTAGE3_P STAGE3_P VSS cparasitic c=0.5f
XCSTAGE3_BS STAGE3_BS VSS cparasitic c=0.5f
XCSTAGE4_N STAGE4_N VSS cparasitic c=0.5f
XCSTAGE4_M STAGE4_M VSS cparasitic c=0.5f
XCSTAGE4_D STAGE4_D VSS cparasitic c=0.5f
XCSTAGE4_P STAGE4_P VSS cparasitic c=0.5f
XCSTAGE4_BS STAGE4_BS VSS cparasitic c=0.5f
XCHEADER_GATE_S HEADER_GATE_S VSS cparasitic c=0.5f
XCSENSE_S SENSE_S VSS cparasitic c=0.5f
XCSENSE_T SENSE_T VSS cparasitic c=0.5f
XCHOLD_S HOLD_S VSS cparasitic c=0.5f
XCRELEASE_BS RELEASE_BS VSS cparasitic c=0.5f
XCRUN_N RUN_N VSS cparasitic c=0.5f
XCRUN_P RUN_P VSS cparasitic c=0.5f
XCCLAMP_S CLAMP_S VSS cparasitic c=0.5f
XCCLOCK_S CLOCK_S VSS cparasitic c=0.5f
XCCLOCK_DS CLOCK_DS VSS cparasitic c=0.5f
XCOSC_S OSC_S VSS cparasitic c=0.5f
XCREADY_S READY_S VSS cparasitic c=0.5f
XCCLKOUT_S CLKOUT_S VSS cparasitic c=0.5f
.ends power_control
