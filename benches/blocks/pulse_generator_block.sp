pulse generator block bench
* Corner lines below are for tt. Run ss_cold and ff_hot by swapping mos_tt for mos_ss or mos_ff,
* cap_typ for cap_wcs or cap_bcs, and vsup and temp_c for 1.08 and 0 or 1.32 and 70.

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../circuits/pulse_generator.sp

.param vsup=1.2
.param temp_c=27
.csparam vsup_c={vsup}
.option temp={temp_c}
.option method=gear reltol=1e-4

* supplies, the block on its own meter
VVDDL VDDL 0 {vsup}
VLOAD VLOAD 0 {vsup}

* CMP events, one a microsecond
* Each event gives the 0-100% rise, the time from the mid-rail crossing to the start of the release, and
* the 100-0% fall. Edges of 10 and 60 ns (10-90%) are 12.5 and 75 ns end to end. An early release
* turns CMP back before it reaches the rail.
.param r1=12.5n l1=10n f1=12.5n
.param r2=75n l2=100n f2=75n
.param r3=75n l3=10n f3=75n
.param r4=12.5n l4=100n f4=12.5n
.param r5=37.5n l5=40n f5=37.5n
.param r6=75n l6=100n f6=12.5n
.param r7=12.5n l7=10n f7=75n
* peak time and level of each event
.param p1={min(r1, r1/2+l1)} h1={r1/2+l1-p1} a1={p1/r1}
.param p2={min(r2, r2/2+l2)} h2={r2/2+l2-p2} a2={p2/r2}
.param p3={min(r3, r3/2+l3)} h3={r3/2+l3-p3} a3={p3/r3}
.param p4={min(r4, r4/2+l4)} h4={r4/2+l4-p4} a4={p4/r4}
.param p5={min(r5, r5/2+l5)} h5={r5/2+l5-p5} a5={p5/r5}
.param p6={min(r6, r6/2+l6)} h6={r6/2+l6-p6} a6={p6/r6}
.param p7={min(r7, r7/2+l7)} h7={r7/2+l7-p7} a7={p7/r7}
VCMP CMP_SRC 0 PWL(
+ 0 0
+ {1u} 0 {1u+p1} {vsup*a1} {1u+p1+h1} {vsup*a1} {1u+p1+h1+f1*a1} 0
+ {2u} 0 {2u+p2} {vsup*a2} {2u+p2+h2} {vsup*a2} {2u+p2+h2+f2*a2} 0
+ {3u} 0 {3u+p3} {vsup*a3} {3u+p3+h3} {vsup*a3} {3u+p3+h3+f3*a3} 0
+ {4u} 0 {4u+p4} {vsup*a4} {4u+p4+h4} {vsup*a4} {4u+p4+h4+f4*a4} 0
+ {5u} 0 {5u+p5} {vsup*a5} {5u+p5+h5} {vsup*a5} {5u+p5+h5+f5*a5} 0
+ {6u} 0 {6u+p6} {vsup*a6} {6u+p6+h6} {vsup*a6} {6u+p6+h6+f6*a6} 0
+ {7u} 0 {7u+p7} {vsup*a7} {7u+p7+h7} {vsup*a7} {7u+p7+h7+f7*a7} 0
+ )

* comparator output impedance and wire
RCMP CMP_SRC CMP 20k
XCCMP CMP 0 cparasitic c=2f

* HOLD from an always-on buffer, released at 300 ns
VVDD VDD 0 {vsup}
VHOLD HOLD_SRC 0 PWL(0 {vsup} 300n {vsup} 301n 0)
XBHOLD HOLD HOLD_SRC VDD 0 sg13g2_buf_1

XDUT VDDL 0 CMP HOLD DISCHARGE OSC_L pulse_generator

* ramp, DAC current, discharge switch and its wire
IDAC 0 RAMP 127n
XCRAMP RAMP 0 cap_cmim w=14.1u l=14.1u
XMSW RAMP DISCHARGE 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XCDIS DISCHARGE 0 cparasitic c=2f

* OSC_L loads: two clock gates, isolation gates and wire
XG1 GCLK1 OSC_L VLOAD VLOAD 0 sg13g2_lgcp_1
XG2 GCLK2 OSC_L 0 VLOAD 0 sg13g2_lgcp_1
XCOSC OSC_L 0 cparasitic c=8f

.control
set num_threads=1
tran 0.2n 7.9u 0 0.5n
let vs = vsup_c
let vhalf = vs/2

* count OSC_L rises at 10, 50 and 90 percent
let above = v(osc_l) gt vhalf
let n = length(above)
let step = above[1,n-1] - above[0,n-2]
let rises = step gt 0.5
let osc_pulses = mean(rises)*length(rises)
let above90 = v(osc_l) gt 0.9*vs
let step90 = above90[1,n-1] - above90[0,n-2]
let rises90 = step90 gt 0.5
let osc_full_pulses = mean(rises90)*length(rises90)
let above10 = v(osc_l) gt 0.1*vs
let step10 = above10[1,n-1] - above10[0,n-2]
let rises10 = step10 gt 0.5
let osc_any_rises = mean(rises10)*length(rises10)
echo cmp_events = 7
echo osc_pulses = $&osc_pulses
echo osc_full_pulses = $&osc_full_pulses
echo osc_rises_10pct = $&osc_any_rises

* pulse widths and release delay per event
let k = 1
while k le 7
  meas tran w_osc trig v(osc_l) val=$&vhalf rise=$&k targ v(osc_l) val=$&vhalf fall=$&k
  meas tran t_dis trig v(discharge) val=$&vhalf rise=$&k targ v(cmp) val=$&vhalf fall=$&k
  let w_ns = w_osc*1e9
  let rel_ns = t_dis*1e9
  echo osc_width_ns_event$&k = $&w_ns
  echo discharge_to_cmp_mid_fall_ns_event$&k = $&rel_ns
  let k = k + 1
end

* output edges at event 5
meas tran t_osc_rise trig v(osc_l) val=$&vs*0.1 rise=5 targ v(osc_l) val=$&vs*0.9 rise=5
meas tran t_osc_fall trig v(osc_l) val=$&vs*0.9 fall=5 targ v(osc_l) val=$&vs*0.1 fall=5
meas tran t_dis_rise trig v(discharge) val=$&vs*0.1 rise=5 targ v(discharge) val=$&vs*0.9 rise=5
let x = t_osc_rise*1e12
echo osc_l_rise_ps = $&x
let x = t_osc_fall*1e12
echo osc_l_fall_ps = $&x
let x = t_dis_rise*1e12
echo discharge_rise_ps = $&x

* ramp reset and discharge
meas tran ramp_min min v(ramp) from=5u to=5.2u
let ramp_min_mv = ramp_min*1000
echo ramp_min_mv = $&ramp_min_mv
meas tran dis_width trig v(discharge) val=$&vhalf rise=5 targ v(discharge) val=$&vhalf fall=5
let dis_ns = dis_width*1e9
echo discharge_width_ns_event5 = $&dis_ns

* VDDL current over the seven events
meas tran q_vddl integ i(VVDDL) from=0.5u to=7.5u
let i_vddl_na = -q_vddl/7u*1e9
echo i_vddl_avg_na = $&i_vddl_na
let k = 1
while k le 7
  let t_from = k*1u - 0.5u
  let t_to = k*1u + 0.5u
  meas tran q_event integ i(VVDDL) from=$&t_from to=$&t_to
  let q_fc = -q_event*1e15
  echo q_vddl_fc_event$&k = $&q_fc
  let k = k + 1
end

* CMP load, from the charge of the source during event 5 rise
meas tran q_cmp integ i(VCMP) from=5u to=5.05u
let c_cmp_ff = -q_cmp/vs*1e15
echo cmp_load_ff = $&c_cmp_ff
.endc
.end
