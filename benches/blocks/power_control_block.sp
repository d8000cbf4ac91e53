power control block bench
* Corner lines below are for tt. Run ss_cold and ff_hot by swapping mos_tt for mos_ss or mos_ff,
* cap_typ for cap_wcs or cap_bcs, and vsup and temp_c for 1.08 and 0 or 1.32 and 70.

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ

.param vsup=1.2
.param temp_c=27
.csparam vsup_c={vsup}
.option temp={temp_c}
.option method=gear reltol=1e-4

* EN sequence, OSC_L rises near 0.5 us past every microsecond
* Disable 5 ns after a rise, wake after about 10 us, disable mid-ramp, wake after about 100 us,
* then disable 5 ns before a rise.
.param td1=2.505u tw1=14u td2=18u tw2=120u td3=124.495u
VEN EN_SRC 0 PWL(0 {vsup} {td1} {vsup} {td1+1n} 0 {tw1} 0 {tw1+1n} {vsup}
+ {td2} {vsup} {td2+1n} 0 {tw2} 0 {tw2+1n} {vsup} {td3} {vsup} {td3+1n} 0)

.include power_harness.sp

.control
set num_threads=1
save v(en) v(enable) v(vddl) v(hold) v(reset_b) v(clamp) v(osc_l) v(osc) v(clkout) v(clkout_l) v(clk_ready) v(xdut.run) v(xdut.sense_b) i(vvdd)
tran 0.2n 128u 0 1n

* rerun with a shorter maximum step if the solver stopped
let t_end = time[length(time)-1]
if t_end lt 127.9u
  reset
  tran 0.1n 128u 0 0.5n
  echo rerun_after_timestep_failure = 1
end
let t_end = time[length(time)-1]
if t_end lt 127.9u
  echo run_failed = 1
end
let vs = vsup_c
let vhalf = vs/2
let v90 = 0.9*vs
let v10 = 0.1*vs

* count crossings of OSC and CLKOUT at 10, 50 and 90 percent
let n = length(time)
let a = v(osc) gt vhalf
let osc_rise50 = mean((a[1,n-1] - a[0,n-2]) gt 0.5)*(n-1)
let a = v(osc) gt v90
let osc_rise90 = mean((a[1,n-1] - a[0,n-2]) gt 0.5)*(n-1)
let a = v(osc) gt v10
let osc_fall10 = mean((a[1,n-1] - a[0,n-2]) lt -0.5)*(n-1)
let a = v(osc) gt vhalf
let osc_fall50 = mean((a[1,n-1] - a[0,n-2]) lt -0.5)*(n-1)
let a = v(clkout) gt vhalf
let clkout_rise50 = mean((a[1,n-1] - a[0,n-2]) gt 0.5)*(n-1)
let a = v(clkout) gt v90
let clkout_rise90 = mean((a[1,n-1] - a[0,n-2]) gt 0.5)*(n-1)
let a = v(clkout) gt v10
let clkout_fall10 = mean((a[1,n-1] - a[0,n-2]) lt -0.5)*(n-1)
let a = v(clkout) gt vhalf
let clkout_fall50 = mean((a[1,n-1] - a[0,n-2]) lt -0.5)*(n-1)
echo osc_pulses = $&osc_rise50
echo osc_rises_to_90pct = $&osc_rise90
echo osc_falls_50pct = $&osc_fall50
echo osc_falls_to_10pct = $&osc_fall10
echo clkout_pulses = $&clkout_rise50
echo clkout_rises_to_90pct = $&clkout_rise90
echo clkout_falls_50pct = $&clkout_fall50
echo clkout_falls_to_10pct = $&clkout_fall10

* high time of every OSC and CLKOUT pulse
let k = 1
let w_min = 1
let w_max = 0
while k le osc_rise50
  meas tran w trig v(osc) val=$&vhalf rise=$&k targ v(osc) val=$&vhalf fall=$&k
  let w_min = (w lt w_min)*w + (w ge w_min)*w_min
  let w_max = (w gt w_max)*w + (w le w_max)*w_max
  let k = k + 1
end
let w_min = w_min*1e9
let w_max = w_max*1e9
echo osc_high_min_ns = $&w_min
echo osc_high_max_ns = $&w_max
let k = 1
let w_min = 1
let w_max = 0
while k le clkout_rise50
  meas tran w trig v(clkout) val=$&vhalf rise=$&k targ v(clkout) val=$&vhalf fall=$&k
  let w_min = (w lt w_min)*w + (w ge w_min)*w_min
  let w_max = (w gt w_max)*w + (w le w_max)*w_max
  let k = k + 1
end
let w_min = w_min*1e9
let w_max = w_max*1e9
echo clkout_high_min_ns = $&w_min
echo clkout_high_max_ns = $&w_max

* disables: ENABLE fall after the last OSC_L fall, and ENABLE 2 us later
meas tran t_en1 when v(en)=$&vhalf fall=1
meas tran t_ena1 when v(enable)=$&vhalf fall=1
meas tran t_en2 when v(en)=$&vhalf fall=2
meas tran t_ena2 when v(enable)=$&vhalf fall=2
meas tran t_en3 when v(en)=$&vhalf fall=3
meas tran t_ena3 when v(enable)=$&vhalf fall=3
let k = 1
while k le 3
  let t_e = t_en$&k
  let t_a = t_ena$&k
  let t_look = t_a - 200n
  meas tran t_oscl when v(osc_l)=$&vhalf fall=last from=$&t_look to=$&t_a
  meas tran t_iso when v(xdut.run)=$&vhalf fall=1 td=$&t_look
  meas tran t_clk when v(clkout_l)=$&vhalf fall=last from=$&t_look to=$&t_a
  let t_settle = t_a + 2u
  meas tran ena_after find v(enable) at=$&t_settle
  let lat_us = (t_a - t_e)*1e6
  let after_ns = (t_a - t_oscl)*1e9
  let iso_ns = (t_iso - t_oscl)*1e9
  let clk_ns = (t_clk - t_oscl)*1e9
  let ena_mv = ena_after*1000
  echo disable$&k en_to_enable_fall_us = $&lat_us
  echo disable$&k osc_l_fall_to_enable_fall_ns = $&after_ns
  echo disable$&k osc_l_fall_to_isolation_ns = $&iso_ns
  echo disable$&k osc_l_fall_to_clkout_l_fall_ns = $&clk_ns
  echo disable$&k enable_after_2us_mv = $&ena_mv
  let k = k + 1
end

* wakes after about 10 us and 100 us low
let k = 1
while k le 2
  meas tran t_w when v(en)=$&vhalf rise=$&k
  meas tran t_ena trig v(en) val=$&vhalf rise=$&k targ v(enable) val=$&vhalf rise=$&k
  meas tran t_vddl trig v(en) val=$&vhalf rise=$&k targ v(vddl) val=$&v90 rise=1 td=$&t_w
  meas tran t_sense trig v(en) val=$&vhalf rise=$&k targ v(xdut.sense_b) val=$&vhalf fall=$&k
  meas tran t_hold trig v(en) val=$&vhalf rise=$&k targ v(hold) val=$&vhalf fall=$&k
  meas tran t_reset trig v(en) val=$&vhalf rise=$&k targ v(reset_b) val=$&vhalf rise=$&k
  meas tran t_run trig v(en) val=$&vhalf rise=$&k targ v(xdut.run) val=$&vhalf rise=$&k
  meas tran t_clamp trig v(en) val=$&vhalf rise=$&k targ v(clamp) val=$&vhalf fall=$&k
  let t_before = t_w - 10n
  meas tran vddl_before find v(vddl) at=$&t_before
  let x = vddl_before*1000
  echo wake$&k vddl_before_mv = $&x
  let x = t_ena*1e9
  echo wake$&k enable_ns = $&x
  let x = t_vddl*1e9
  echo wake$&k vddl_90pct_ns = $&x
  let x = t_sense*1e9
  echo wake$&k vddl_valid_ns = $&x
  let x = t_hold*1e9
  echo wake$&k hold_release_ns = $&x
  let x = t_reset*1e9
  echo wake$&k reset_release_ns = $&x
  let x = t_run*1e9
  echo wake$&k isolation_release_ns = $&x
  let x = t_clamp*1e9
  echo wake$&k clamp_release_ns = $&x
  let k = k + 1
end

* VDDL droop while running
meas tran vddl_min min v(vddl) from=121u to=124u
let x = vddl_min*1000
echo vddl_min_running_mv = $&x
meas tran q_run integ i(vvdd) from=121u to=124u
let x = -q_run/3u*1e9
echo idd_running_na = $&x

* disabled current, late in the 100 us disable
meas tran q_off integ i(vvdd) from=80u to=118u
let x = -q_off/38u*1e9
echo idd_disabled_na = $&x
meas tran vddl_off find v(vddl) at=118u
let x = vddl_off*1000
echo vddl_disabled_mv = $&x
.endc
.end
