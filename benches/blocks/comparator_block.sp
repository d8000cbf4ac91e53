Comparator and divider reference in a ramp loop
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../circuits/divider_reference.sp
.include ../../circuits/comparator.sp
.include ../../circuits/ramp.sp
.include ../../circuits/pulse_generator.sp

.param vdd=1.2

* Supply and bias
VDD VDD 0 {vdd}
IBIAS GATE 0 25n
RBIAS GATE 0 1G
CBIAS GATE 0 0.5p

* Mirror of 127 nA in place of the trim DAC at code 32
* Fingers of the DAC unit's size; the array's 50 pF of gate load is lumped.
XDIODE GATE GATE VDD VDD sg13_lv_pmos w=15u l=40u ng=25
XDAC DAC_OUT GATE VDD VDD sg13_lv_pmos w=76.2u l=40u ng=127
CGATE GATE VDD 50p

* Enable, hold and clamp released in turn, as the power control does
VEN ENABLE 0 pwl(0 0 0.1u 0 0.101u {vdd})
VHOLD HOLD 0 pwl(0 {vdd} 0.25u {vdd} 0.251u 0)
VCLAMP CLAMP 0 pwl(0 {vdd} 0.3u {vdd} 0.301u 0)

* Blocks under test and their loads
XREFERENCE VDD 0 GATE ENABLE VREF divider_reference
XCOMPARATOR VDD 0 GATE ENABLE VREF RAMP DAC_OUT CMP comparator
XRAMP RAMP DISCHARGE CLAMP 0 ramp
XPULSE VDD 0 CMP HOLD DISCHARGE OSC_L pulse_generator
XLOAD1 LOAD1 OSC_L VDD 0 sg13g2_buf_1
XLOAD2 LOAD2 OSC_L VDD 0 sg13g2_buf_1

.option method=gear reltol=1e-4 klu rshunt=1e12
.control
tran 1n 8u
meas tran t3 when v(osc_l)=0.6 rise=3
meas tran t6 when v(osc_l)=0.6 rise=6
meas tran vtrip max v(ramp) from=t3 to=t6
meas tran vref avg v(vref) from=t3 to=t6
meas tran width trig v(osc_l) val=0.6 rise=5 targ v(osc_l) val=0.6 fall=5
meas tran idd avg i(vdd) from=t3 to=t6
let period_us = (t6 - t3) / 3 * 1e6
let delay_ns = ((t6 - t3) / 3 - 0.3p * vtrip / 127n) * 1e9
print period_us vtrip vref width idd
.endc
.end
