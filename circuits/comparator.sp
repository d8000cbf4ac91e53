* Current comparator

.subckt comparator VDD VSS GATE ENABLE VREF RAMP DAC_OUT CMP

* enable cut, always on
XMENP ENABLE_B ENABLE VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u      $ long, so it leaks little while enabled
XMENN ENABLE_B ENABLE VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMCUT SUPPLY ENABLE_B VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u          $ 60 nA idle, about 1 mV of drop

* reference current
* Fingers of 0.6/4 um carry 9.7 nA at every corner, so the ratio of this current to the
* DAC's, and with it the pair's offset, holds at ss and ff.
XMPR VG GATE SUPPLY VDD sg13_lv_pmos w=6u l=4u ng=10 ad=2.04p as=2.04p pd=18.8u ps=18.8u               $ 97 nA

* matched pair
* Every device is the same 1.25/2 um unit, eight in parallel on VREF against one on RAMP,
* so both thresholds cancel at every corner. The density ratio of 10.5 sets an offset of
* about -38 mV at 27 C, which puts V_trip at 0.34 V. The input stays a single 2.5 um2 unit
* because its channel charge in triode adds about 7 fF per um2 to the ramp capacitance.
XMREFA VG VG VREF VSS sg13_lv_nmos w=1.25u l=2u ng=1 ad=0.425p as=0.425p pd=3.18u ps=3.18u
XMREFB VG VG VREF VSS sg13_lv_nmos w=1.25u l=2u ng=1 ad=0.425p as=0.425p pd=3.18u ps=3.18u
XMREFC VG VG VREF VSS sg13_lv_nmos w=1.25u l=2u ng=1 ad=0.425p as=0.425p pd=3.18u ps=3.18u
XMREFD VG VG VREF VSS sg13_lv_nmos w=1.25u l=2u ng=1 ad=0.425p as=0.425p pd=3.18u ps=3.18u
XMREFE VG VG VREF VSS sg13_lv_nmos w=1.25u l=2u ng=1 ad=0.425p as=0.425p pd=3.18u ps=3.18u
XMREFF VG VG VREF VSS sg13_lv_nmos w=1.25u l=2u ng=1 ad=0.425p as=0.425p pd=3.18u ps=3.18u
XMREFG VG VG VREF VSS sg13_lv_nmos w=1.25u l=2u ng=1 ad=0.425p as=0.425p pd=3.18u ps=3.18u
XMREFH VG VG VREF VSS sg13_lv_nmos w=1.25u l=2u ng=1 ad=0.425p as=0.425p pd=3.18u ps=3.18u
XMIN X VG RAMP VSS sg13_lv_nmos w=1.25u l=2u ng=1 ad=0.425p as=0.425p pd=3.18u ps=3.18u          $ 1.4 mV sigma, 0.4% of the period

* cascode holding DAC_OUT near 0.55 V
* Its well sits on DAC_OUT, not VDD. With the well on VDD the body effect lifted DAC_OUT
* 31 mV from 1.08 to 1.32 V, X dragged DAC_OUT less far at each trip, and the ss_cold
* period fell 4% over the supply range. Without body effect the device is longer to keep
* the level, and with it the period at tt.
XMCAS X CASCODE DAC_OUT DAC_OUT sg13_lv_pmos w=1.4u l=2u ng=1 ad=0.476p as=0.476p pd=3.48u ps=3.48u
XMPCB CASCODE GATE SUPPLY VDD sg13_lv_pmos w=0.6u l=8u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u         $ 5 nA
XMNCB CASCODE CASCODE VSS VSS sg13_lv_nmos w=0.3u l=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u         $ long diode, CASCODE near 0.2 V

* first gain stage, threshold two VGS above ground
XMG1 STAGE1 X LIFT VSS sg13_lv_nmos w=0.3u l=2u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u                  $ narrow and long, so the threshold stays above V_trip at 70 C
XMG1D LIFT LIFT VSS VSS sg13_lv_nmos w=0.3u l=8u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u       $ 4 um fired CMP early at ff_hot, 16 um slowed the trip at ss_cold
XMPL1 STAGE1 GATE SUPPLY VDD sg13_lv_pmos w=1.2u l=1u ng=2 ad=0.408p as=0.408p pd=3.76u ps=3.76u           $ 60 nA, flows only while X is high

* regeneration
* Once STAGE1 starts to fall this device pushes X up, so CMP switches once and
* cleanly. XMIN saturates, so the extra current never reaches RAMP.
XMFB X STAGE1 SUPPLY VDD sg13_lv_pmos w=0.15u l=2u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* second gain stage to CMP
XMG2 CMP STAGE1 SUPPLY VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMPNB SINK_BIAS GATE SUPPLY VDD sg13_lv_pmos w=0.6u l=8u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u         $ 5 nA
XMNNB SINK_BIAS SINK_BIAS VSS VSS sg13_lv_nmos w=0.5u l=5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMNL2 CMP SINK_BIAS VSS VSS sg13_lv_nmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u                  $ about 130 nA, releases CMP in tens of ns
* wake clamp on DAC_OUT
* When the DAC sources reconnect, the long units refill their channels partly from
* DAC_OUT, which floats while disabled; this diode stops it near -0.3 V.
XMDCL VSS VSS DAC_OUT VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u               $ off in normal operation, DAC_OUT sits near 0.55 V
.ends comparator
