Comparator and divider reference in a ramp loop
.include $ROOT/circuits/divider_reference.sp
.include $ROOT/circuits/comparator.sp
.include $ROOT/circuits/ramp.sp
.include $ROOT/circuits/pulse_generator.sp

.param vdd=1.2

* Supply and bias
VDD VDD 0 {vdd}
IBIAS GATE 0 25n
RBIAS GATE 0 1G
CBIAS GATE 0 0.5p

* Mirror of 127 nA in place of the trim DAC at code 32
* Fingers of the DAC unit's size with the array's junction areas; the array's 50 pF of
* gate load is lumped. The idle groups' 63 drains and the array's straps add about 50 fF
* on DAC_OUT, which slows X at the trip.
XDIODE GATE GATE VDD VDD sg13_lv_pmos w=15u l=40u ng=25
XDAC DAC_OUT GATE VDD VDD sg13_lv_pmos w=76.2u l=40u ng=127 ad=25.9p as=25.9p pd=239u ps=239u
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

* Wire loads of the macro
XWDAC DAC_OUT 0 cparasitic c=50f
XWRAMP RAMP 0 cparasitic c=4f
XWVREF VREF 0 cparasitic c=3f
XWCMP CMP 0 cparasitic c=3f
XWDISCHARGE DISCHARGE 0 cparasitic c=2f
XWOSC OSC_L 0 cparasitic c=5f

.option method=gear reltol=1e-4 klu rshunt=1e12
.save v(ramp) v(osc_l) v(cmp) v(vdd) v(vref) v(xcomparator.vg) v(xreference.base) vdd#branch @n.xreference.xmx.nsg13_lv_nmos[ids]
.control
tran 1n 12u

* periods three to six
let half = v(vdd)[0] / 2
meas tran t3 when v(osc_l)=$&half rise=3
meas tran t6 when v(osc_l)=$&half rise=6
meas tran vtrip max v(ramp) from=t3 to=t6
meas tran vref avg v(vref) from=t3 to=t6
meas tran vg avg v(xcomparator.vg) from=t3 to=t6
meas tran vdiode avg v(xreference.base) from=t3 to=t6
meas tran idiode avg @n.xreference.xmx.nsg13_lv_nmos[ids] from=t3 to=t6
meas tran width trig v(osc_l) val=$&half rise=5 targ v(osc_l) val=$&half fall=5
meas tran idd avg i(vdd) from=t3 to=t6

* loop delay from the decision to the restart of the ramp, in the fourth period
meas tran decision when v(cmp)=$&half rise=1 td=$&t3
meas tran vg_trip find v(xcomparator.vg) at=$&decision
meas tran ramp_trip find v(ramp) at=$&decision
meas tran restart when v(ramp)=0.01 rise=1 td=$&decision
let period_us = (t6 - t3) / 3 * 1e6
let delay_ns = (restart - decision) * 1e9
let idd_na = -idd * 1e9
let idiode_na = idiode * 1e9
let width_ns = width * 1e9
print period_us vtrip ramp_trip vref vg vg_trip vdiode idiode_na delay_ns width_ns idd_na
.endc
.end
