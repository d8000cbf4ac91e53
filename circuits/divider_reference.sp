* Divider reference

.subckt divider_reference VDD VSS GATE ENABLE VREF

* enable cut, always on
XMENP ENABLE_B ENABLE VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u      $ long, so it leaks little while enabled
XMENN ENABLE_B ENABLE VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMCUT SUPPLY ENABLE_B VDD VDD sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u            $ 40 nA through it, about 1 mV of drop

* stage currents from GATE
* Fingers keep the DAC unit's 0.6 um width, so the narrow-width shift of every
* corner tracks the unit; a 0.6/4 finger carries 9.7 nA at every corner.
XMPA1 TOP1 GATE SUPPLY VDD sg13_lv_pmos w=1.2u l=4u ng=2 ad=0.408p as=0.408p pd=3.76u ps=3.76u           $ 19 nA
XMPA2 TOP2 GATE SUPPLY VDD sg13_lv_pmos w=1.2u l=4u ng=2 ad=0.408p as=0.408p pd=3.76u ps=3.76u           $ 19 nA

* first PTAT stage
* The tap also sinks the second stage and the comparator's reference current.
XMA1 TOP1 TOP1 TAP1 VSS sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u                  $ weak inversion, 1 um2 for 4 mV of sigma
XMB1 TAP1 TOP1 VSS VSS sg13_lv_nmos w=0.2u l=10.5u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u            $ S ratio 52 to XMA1; L trims the PTAT slope

* second PTAT stage, stacked on the first
XMA2 TOP2 TOP2 TAP2 VSS sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMB2 TAP2 TOP2 TAP1 VSS sg13_lv_nmos w=0.2u l=10.5u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u

* falling term, one unmatched VGS
* A wide device at 54 nA sits in weak inversion and falls about 1 mV/K. Its width
* sets the flat value of the trip voltage, the PTAT stages set the balance.
XMX VREF VREF TAP2 VSS sg13_lv_nmos w=80u l=0.3u ng=4 ad=27.2p as=27.2p pd=162.7u ps=162.7u           $ four 20 um fingers; one very wide finger breaks the model's W scaling
.ends divider_reference
