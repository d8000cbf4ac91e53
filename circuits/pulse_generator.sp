* klatick pulse generator
.subckt pulse_generator VDDL VSS CMP HOLD DISCHARGE OSC_L

* set detector on CMP, threshold near 0.55 V
* Its pull-down is starved by a long series device with its gate on VDDL, so the slow CMP edge draws under 2 uA of crowbar without adding gate load on CMP.
XMSN SET_B CMP SET_N VSS sg13_lv_nmos w=0.15u l=1.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u    $ short input device, little load on CMP
XMSS SET_N VDDL VSS VSS sg13_lv_nmos w=0.15u l=5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u      $ starve, raises the threshold above the reset one
XMSP SET_B CMP VDDL VDDL sg13_lv_pmos w=0.15u l=0.8u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u   $ long enough to cap the crowbar current

* reset detector on CMP, threshold near 0.35 V
XMRN RESET CMP VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u       $ strong against the starved pull-up, low threshold
XMRP RESET CMP RESET_P VDDL sg13_lv_pmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ short input device, little load on CMP
XMRS RESET_P VSS VDDL VDDL sg13_lv_pmos w=0.15u l=8u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u   $ starve, keeps the reset threshold 90 mV or more under the set one

* arming latch, ARMED = not(ARMED_B + HOLD), ARMED_B = not(ARMED + RESET)
* After HOLD is released the first set waits until CMP has been low once, because the
* comparator wakes in its tripped state and releases only when its bias has settled.
* Until then DISCHARGE holds RAMP at 0 V (below).
XMAN1 ARMED ARMED_B VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMAN2 ARMED HOLD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMAP1 ARMED_P HOLD VDDL VDDL sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMAP2 ARMED ARMED_B ARMED_P VDDL sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMBN1 ARMED_B ARMED VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMBN2 ARMED_B RESET VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMBP1 ARMED_BP RESET VDDL VDDL sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMBP2 ARMED_B ARMED ARMED_BP VDDL sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* pulse, STATE = not(SET_B + HOLD + ARMED_B)
* No latch holds the pulse: the comparator's own regeneration keeps CMP high from the trip
* until the ramp is discharged, and its release is monotonic, so OSC_L follows CMP once
* armed and one ramp gives one pulse.
XMPN1 STATE SET_B VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMPN2 STATE HOLD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u      $ HOLD forces the reset state
XMPN3 STATE ARMED_B VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMPP1 STATE_P1 HOLD VDDL VDDL sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u      $ series of three, three times minimum
XMPP2 STATE_P2 ARMED_B STATE_P1 VDDL sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XMPP3 STATE SET_B STATE_P2 VDDL sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XMKN STATE_B STATE VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u      $ minimum inverter
XMKP STATE_B STATE VDDL VDDL sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* discharge driver, about 3 fF of switch gate and wire
* DISCHARGE = not(STATE_B * ARMED), so the ramp stays discharged until the comparator
* has released once after wake-up; otherwise its regeneration could hold it tripped.
XMDN1 DISCHARGE STATE_B DISCHARGE_N VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u   $ series pair, sub-ns edges into a few fF
XMDN2 DISCHARGE_N ARMED VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMDP1 DISCHARGE STATE_B VDDL VDDL sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u       $ fast turn-on of the discharge switch
XMDP2 DISCHARGE ARMED VDDL VDDL sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

* OSC_L driver, two clock-gate CLK pins, isolation and wire, about 15 fF
XMON OSC_L STATE_B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u           $ edges under 0.3 ns into 15 fF
XMOP OSC_L STATE_B VDDL VDDL sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u           $ matches the pull-down
* node capacitance
* A CMP edge that crawls through a detector threshold left these nodes with well
* under 1 fF, and the simulator stalled. A small NMOS gate on each adds 1 to 4 fF,
* which costs under 0.1 ns of delay.
XMCSET_B VSS SET_B VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMCSET_N VSS SET_N VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMCRESET VSS RESET VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMCRESET_P VSS RESET_P VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMCSTATE VSS STATE VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMCSTATE_B VSS STATE_B VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* stack node capacitance
* Series-stack nodes have no gate on them, only a few tenths of a fF of junction, and the
* simulator stalled at ss_cold with the arming latch half flipped. Each gets 0.5 fF, the
* contact and short Metal1 stub that a drawn stack would have.
XCARMED_P ARMED_P VSS cparasitic c=0.5f
XCARMED_BP ARMED_BP VSS cparasitic c=0.5f
XCSTATE_P1 STATE_P1 VSS cparasitic c=0.5f
XCSTATE_P2 STATE_P2 VSS cparasitic c=0.5f
XCDISCHARGE_N DISCHARGE_N VSS cparasitic c=0.5f
.ends pulse_generator
