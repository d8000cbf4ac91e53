Comparator loop with a supply of its own for each block
.include $ROOT/circuits/divider_reference.sp
.include $ROOT/circuits/comparator.sp
.include $ROOT/circuits/ramp.sp
.include $ROOT/circuits/pulse_generator.sp

.param vdd=1.2
.param vdac=1.2
.param vcomparator=1.2
.param vdivider=1.2
.param vpulse=1.2

* block supplies
VDD VDD 0 {vdd}
VDDA VDDA 0 {vdac}
VDDC VDDC 0 {vcomparator}
VDDR VDDR 0 {vdivider}
VDDP VDDP 0 {vpulse}

* one 25 nA bias line for each supply
* Each line has its own 25-unit diode, so every mirror of GATE sees the same source-gate
* voltage whatever the supply of its neighbours. The 1 GOhm sits across the diode: to
* ground it would add a supply-dependent 0.7 to 0.9 nA to the bias and 1% to the DAC.
IBIAS GATE 0 25n
RBIAS GATE VDDA 1G
CBIAS GATE 0 0.5p
XDIODE GATE GATE VDDA VDDA sg13_lv_pmos w=15u l=40u ng=25
CGATE GATE VDDA 50p
IBIASC GATEC 0 25n
RBIASC GATEC VDDC 1G
CBIASC GATEC 0 0.5p
XDIODEC GATEC GATEC VDDC VDDC sg13_lv_pmos w=15u l=40u ng=25
CGATEC GATEC VDDC 50p
IBIASR GATER 0 25n
RBIASR GATER VDDR 1G
CBIASR GATER 0 0.5p
XDIODER GATER GATER VDDR VDDR sg13_lv_pmos w=15u l=40u ng=25
CGATER GATER VDDR 50p

* DAC at code 32, as in the comparator block bench
XDAC DAC_OUT GATE VDDA VDDA sg13_lv_pmos w=76.2u l=40u ng=127 ad=25.9p as=25.9p pd=239u ps=239u

* enable, hold and clamp, each at its block's supply
VEN ENABLE 0 pwl(0 0 0.1u 0 0.101u {vcomparator})
VENR ENABLER 0 pwl(0 0 0.1u 0 0.101u {vdivider})
VHOLD HOLD 0 pwl(0 {vpulse} 0.25u {vpulse} 0.251u 0)
VCLAMP CLAMP 0 pwl(0 {vpulse} 0.3u {vpulse} 0.301u 0)

* blocks under test and their loads
XREFERENCE VDDR 0 GATER ENABLER VREF divider_reference
XCOMPARATOR VDDC 0 GATEC ENABLE VREF RAMP DAC_OUT CMP comparator
XRAMP RAMP DISCHARGE CLAMP 0 ramp
XPULSE VDDP 0 CMP HOLD DISCHARGE OSC_L pulse_generator
XLOAD1 LOAD1 OSC_L VDDP 0 sg13g2_buf_1
XLOAD2 LOAD2 OSC_L VDDP 0 sg13g2_buf_1

* wire loads of the macro
XWDAC DAC_OUT 0 cparasitic c=50f
XWRAMP RAMP 0 cparasitic c=4f
XWVREF VREF 0 cparasitic c=3f
XWCMP CMP 0 cparasitic c=3f
XWDISCHARGE DISCHARGE 0 cparasitic c=2f
XWOSC OSC_L 0 cparasitic c=5f

.option method=gear reltol=1e-4 klu rshunt=1e12
.save v(vddp) v(ramp) v(osc_l) v(cmp) v(dac_out) v(vref) v(xcomparator.x) @n.xdac.nsg13_lv_pmos[ids]
+ @n.xcomparator.xmin.nsg13_lv_nmos[ids] @n.xcomparator.xmpr.nsg13_lv_pmos[ids]
.control
tran 1n 8u

* fourth period, from the restart of the ramp to its next decision
* The bias lines have not settled in 8 us (GATE's time constant is tens of us), so
* every run is read at the same point after wake-up.
let half = v(vddp)[0] / 2
meas tran t3 when v(osc_l)=$&half rise=3
meas tran t4 when v(osc_l)=$&half rise=4
meas tran restart when v(ramp)=0.01 rise=1 td=$&t3
meas tran decision when v(cmp)=$&half rise=1 td=$&restart
meas tran vtrip find v(ramp) at=$&decision
meas tran x_decision find v(xcomparator.x) at=$&decision
meas tran dac_decision find v(dac_out) at=$&decision

* levels while the ramp runs, clear of the restart and the trip
let settled = restart + 0.2e-6
let before = decision - 0.1e-6
meas tran idac avg @n.xdac.nsg13_lv_pmos[ids] from=$&settled to=$&before
meas tran iramp avg @n.xcomparator.xmin.nsg13_lv_nmos[ids] from=$&settled to=$&before
meas tran iref avg @n.xcomparator.xmpr.nsg13_lv_pmos[ids] from=$&settled to=$&before
meas tran dac_out avg v(dac_out) from=$&settled to=$&before
meas tran vref avg v(vref) from=$&settled to=$&before

let period_ns = (t4 - t3) * 1e9
let ramp_ns = (decision - restart) * 1e9
let td_ns = period_ns - ramp_ns
let idac_na = idac * 1e9
let iramp_na = iramp * 1e9
let iref_na = iref * 1e9
print period_ns ramp_ns td_ns vtrip idac_na iramp_na iref_na dac_out dac_decision x_decision vref
.endc
.end
