* Divider reference

.subckt divider_reference VDD VSS GATE ENABLE VREF

* enable cut, always on
XMENP ENABLE_B ENABLE VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u      $ long, so it leaks little while enabled
XMENN ENABLE_B ENABLE VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMCUT SUPPLY ENABLE_B VDD VDD sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u            $ 40 nA through it, about 1 mV of drop
XMDRAIN SUPPLY ENABLE_B VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u     $ empties SUPPLY at once on a disable, not over 7 us through its well junctions

* stage currents from GATE
* Fingers keep the DAC unit's 0.6 um width, so the narrow-width shift of every
* corner tracks the unit; a 0.6/4 finger carries 9.7 nA at every corner.
XMPA1 TOP1 GATE SUPPLY VDD sg13_lv_pmos w=0.6u l=4u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMPA2 TOP2 GATE SUPPLY VDD sg13_lv_pmos w=0.6u l=4u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMPA3 TOP3 GATE SUPPLY VDD sg13_lv_pmos w=0.6u l=4u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u          $ three fingers take 9 mV off V_trip
XMPA3B TOP3 GATE SUPPLY VDD sg13_lv_pmos w=0.6u l=4u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMPA3C TOP3 GATE SUPPLY VDD sg13_lv_pmos w=0.6u l=4u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

* falling term, one unmatched VGS
* The diode sits at the bottom with its source on VSS, so no body effect adds its own
* corner shift. It carries the three stages and the comparator's reference current.
* Wide and long for a small threshold shift at ss and ff; its VGS extrapolated to 0 K
* sets the flat value of the trip voltage.
XMX BASE BASE VSS VSS sg13_lv_nmos w=80u l=20u ng=8 ad=13.6p as=17p pd=82.72u ps=103.4u

* PTAT stages
* Every device is the same 1/10 um unit, so both thresholds of a stage move together at
* every corner. A long unit keeps the diode-connected device saturated at ff and 70 C,
* where its VGS falls to about 0.1 V. Each stage's ratio is its lower device's current
* over its own, set by PMOS fingers of one size.
XMA1 TOP1 TOP1 TAP1 VSS sg13_lv_nmos w=1u l=10u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMB1 TAP1 TOP1 BASE VSS sg13_lv_nmos w=1u l=10u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMA2 TOP2 TOP2 TAP2 VSS sg13_lv_nmos w=1u l=10u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMB2 TAP2 TOP2 TAP1 VSS sg13_lv_nmos w=1u l=10u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMA3 TOP3 TOP3 VREF VSS sg13_lv_nmos w=1u l=10u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMB3 VREF TOP3 TAP2 VSS sg13_lv_nmos w=1u l=10u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* wake-up start
* Every divider node sits at VSS while disabled, and 9.7 nA takes about 1 us to charge a TOP
* node, so the stack could not pass the comparator's reference current and VREF rose to 1.1 V
* during the first period. PULSE drives followers onto the TOP nodes for 45 to 100 ns after
* ENABLE rises, and the step on KICK puts about 0.2 pC on BASE. Keep capacitance off the TOP
* nodes, because it slows the stages' recovery from every discharge. 24 to 38 fF there
* lengthened the settled period by 1.5% at tt.
XMKP KICK ENABLE_B VDD VDD sg13_lv_pmos w=0.15u l=4u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u          $ long, so KICK rises in 60 to 100 ns and sets the pulse width
XMKN KICK ENABLE_B VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XCKICK BASE KICK cap_cmim w=11u l=11u                                                                         $ 0.18 pF, no leakage while enabled
XMPP1 PULSE_S KICK SUPPLY VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMPP2 PULSE ENABLE_B PULSE_S VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMPN1 PULSE KICK VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMPN2 PULSE ENABLE_B VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XCPULSE_S PULSE_S VSS cparasitic c=0.5f                                                                       $ stack node, as in the power control
XMF1 SUPPLY PULSE TOP1 VSS sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u           $ gate at VSS below its source while running, so cut off
XMF2 SUPPLY PULSE TOP2 VSS sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMF3 SUPPLY PULSE TOP3 VSS sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
.ends divider_reference
