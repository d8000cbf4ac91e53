Design review
=============

The table keeps the faults found in the plan before the first cut was built. Each row
gives the failing case, its severity, the fix or the reason for none, and the test or
run that covers it. R1 to R10 come from the first review of the plan; C1 to C4 come from
a second reading of the plan and the specification, in which nothing was simulated.
R11 to R16 come from the review of the first cut's results and of the revised plan.
R17 comes from the clean-clone CI run of the revised design.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1
     - Series switches at the DAC drains changed the ramp capacitance with the code, so
       the 31 to 32 step exceeded 1.2%.
     - Blocks trim_step
     - Every unit drain stays on DAC_OUT behind the comparator's cascode; each group is
       switched at its own source rail by a PMOS sized to the group.
     - trim bench, step_max_pct: 0-1 and 31-32 simulated, every step derived (R13).
   * - R2
     - The trim range did not cover the kit's corner spread at ss_cold.
     - Blocks trim rows at the corners
     - Design centre at code 32 near 1.03 MHz at tt. Still open: the threshold term
       added for C1 moves V_trip by +21% and -18% at the corners, beyond the range.
     - trim bench (f_code0_mhz, f_code63_mhz at mean plus and minus 3 sigma); top
       f_mhz at every corner; comparator block bench.
   * - R3
     - Sweeping all 64 codes in both orders took 50 to 100 minutes of CI.
     - Blocks landing
     - The trim bench runs codes 0, 1, 31, 32 and 63 and the codes around the best
       estimate, two periods a code, and derives the other steps (R13).
     - Bench times in the README.
   * - R4
     - A unit of 0.3/40 um sat at the 2% sigma limit.
     - Margin
     - Unit of 0.6/40 um.
     - dac bench, dac_unit_sigma and dac_dnl; 300 samples at tt by hand.
   * - R5
     - Switching kicks the DAC gate line, which recovers over tens of microseconds.
     - Blocks wake_first_period
     - Source switching, and units on GATE switched the other way (C3).
     - wake bench, gate_disturbance_mv and first_period_error_pct; top bench, settling
       after the steps 32, 31, 32, 0, 63, 32.
   * - R6
     - EN falling inside an OSC pulse leaves a runt.
     - Blocks clean_stop
     - A falling EN takes effect only after the next OSC fall (C2).
     - disable bench, runts over three EN falls.
   * - R7
     - No defined wake-up order or reset for the switched logic.
     - Blocks the wake rows
     - The header turns on first; HOLD, RESET_B and the isolation are released in turn
       once VDDL is sensed valid, HOLD 15 to 50 ns later so that the comparator has woken
       in its tripped state first; an always-on clamp holds RAMP at 0 V while disabled;
       the pulse generator keeps RAMP discharged until the comparator has released once.
     - wake bench from the disabled operating point and after a 10 us disable,
       ready_edge_min and ready_edge_max (the OSC edge that raises CLK_READY).
   * - R8
     - The latch could fire again if CMP released after a fixed pulse.
     - Blocks the frequency and runt rows
     - The pulse lasts exactly while CMP is above the set detector's threshold; the
       comparator's own regeneration holds CMP from the trip until the ramp is
       discharged, so no latch can fire twice.
     - top bench, pulses_per_ramp and cmp_release_ns.
   * - R9
     - V_trip and t_d taken from the formula, not the loaded comparator.
     - Margin
     - The comparator charges RAMP through its input device; V_trip and the loop delay
       come from simulation.
     - Comparator block bench at tt, ss_cold and ff_hot, 0, 27 and 70 C.
   * - R10
     - The logic threshold had too little authority to cancel V_trip's drift.
     - Margin
     - The divider ratio and the unmatched diode set V_trip's balance (C1).
     - Comparator block bench; temperature bench.
   * - C1
     - With a matched pair every term of V_trip is PTAT, so V_trip drifts about 10% from
       0 to 70 C.
     - Blocks temperature_drift
     - Held: an unmatched wide NMOS diode now ends the reference, so V_trip is within
       0.4% of its 27 C value from 0 to 70 C at tt.
     - Comparator block bench; temperature bench.
   * - C2
     - EN falling within about 1 ns before an OSC rise gives a runt, which three fixed
       phases can miss.
     - Blocks clean_stop
     - Held: two latches clocked by OSC_L's fall pass a falling EN, so the disable acts
       just after a whole pulse.
     - Block bench power_disable_sweep (EN swept across an OSC rise in 0.1 ns steps);
       disable bench.
   * - C3
     - Refilling the switched units' channels at wake-up lifts GATE by about 20 mV, and
       an early settled period hides the error.
     - Blocks wake_first_period
     - Held for GATE: each group's driver output carries half a unit of gate per unit
       on GATE, switched the other way, and six more devices on the base group's
       driver cancel the rise of DAC_OUT at wake-up. GATE now ends within 0.3 mV of its
       disabled value at every corner, against 1.0 to 1.3 mV without them. The trim
       bench measures each code on its second period. Still open: the wake bench takes
       its settled period 34 to 40 us after wake-up, about 1.3 GATE time constants, not
       five; this is listed as open.
     - wake bench; trim bench; macro runs of GATE after wake-up in the failures.
   * - C4
     - An LSB taken as the average step hides units well over 2% sigma.
     - Blocks dac_unit_sigma
     - Held: lsb_na is the single LSB unit's current, I(1) minus I(0); the average step
       remains the DNL divisor.
     - dac bench.
   * - R11
     - Unlike devices in the ratioed pairs (Vittoz stages, comparator pair) shift V_trip
       at the corners beyond the diode's own shift, +79 and -70 mV in all, so code 32
       leaves the trim range at ss_cold and ff_hot.
     - Blocks frequency_corners and the trim rows
     - Each ratioed pair is built from one unit finger repeated in series and parallel,
       each device 10 um2 or more except the comparator's 2.5 um2 input (a larger one
       adds its channel charge to the ramp), and an 80/20 um diode ends the divider.
       The part of the shift outside the diode is now +8.7 and -11.5 mV. Still open:
       the ff_hot to ss_cold ratio is 1.560 against 1.5625, so the trim reach and
       frequency_corners miss at one end or the other.
     - Comparator block bench at tt, ss_cold and ff_hot, 0, 27 and 70 C; top f_mhz and
       the trim rows at every corner.
   * - R12
     - At about 10 s of CPU a simulated period, CI takes about 380 core-minutes, beyond
       a 2-core machine's 120 minutes.
     - Blocks landing
     - The solver settings are measured against a tight run on the whole macro (periods
       within 0.05%), and each bench is cut to the periods that prove its rows; the trim
       bench derives most steps (R13). .ci/run prints its own CPU total. Still open:
       options take off at most a fifth, and CI took 529 core-minutes, 76 minutes on 8
       cores, at about 19 s a period.
     - .ci/run's CPU line; the README's tables of rate and of core-minutes by bench.
   * - R13
     - A trim step derived from DC currents misses a code-dependent capacitance on RAMP
       and can pass a failing step.
     - Blocks trim_step
     - The trim bench simulates 0-1 and 31-32 and derives all 63 steps from each group's
       current over code 63's period, through 1/f = a/I + t_d fitted on codes 0, 1, 31,
       32 and 63. The derived steps count only where their 0-1 and 31-32 agree with the
       simulated ones within 0.1%; elsewhere the run adds the codes 2 to 16 and the
       simulated bounding steps 0-1, 1-2, 3-4, 7-8, 15-16 and 31-32 count. Before the
       per-group cancellation the agreement missed at ff_hot (0.107%). At ff_hot the
       derived carry steps read up to about 0.1% above held-code runs (failures page).
     - trim bench, step_max_pct at every corner with its samples.
   * - R14
     - DAC codes solved from the previous code's solution land on false operating points
       about once in a hundred samples.
     - Blocks the DAC rows
     - Every code's GATE is checked against a fresh solution and the code is solved
       afresh where it strays by more than 1 mV.
     - dac bench in both configurations, with its count of fresh solves.
   * - R15
     - An ideal 25 nA source beside 1 GOhm hides the bias generator's finite output
       resistance and compliance at 1.08 V.
     - Margin
     - Every macro bench sinks IBIAS through a cascoded kit NMOS mirror from an ideal
       25 nA reference, with 0.5 pF on the pin.
     - top bench, ibias_pin_v and ibias_sunk_na at every corner.
   * - R16
     - Benches that rewrite decks and retry stalled runs hide solver faults and double
       their cost.
     - Cost; hides faults
     - Benches are plain decks run once by signoff, and a command bench only where a
       trim search is needed. A stall is mended at its node or option.
     - The CI log, in which no run is retried; failures notes for each stall.
   * - R17
     - A DC operating point whose gmin and source stepping fail becomes a transient one,
       which ends while the 25 nA bias is still pulling the 14 pF GATE line down. Trim
       sample 14 at ss_cold started with GATE 0.22 V above its level, and no OSC edge came
       in the 80 us run.
     - Blocks the trim rows; reads as a dead oscillator
     - None in the circuit, which starts normally from its solved operating point. The
       macro benches seed the operating point with a nodeset on IBIAS, and every bench that
       reads a transient refuses a run whose operating point came from the fallback.
     - trim bench at ss_cold with its samples; tests of the run log check.
