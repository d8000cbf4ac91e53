power control disable sweep across an OSC rise
* Corner lines below are for tt. Run ss_cold and ff_hot by swapping mos_tt for mos_ss or mos_ff,
* cap_typ for cap_wcs or cap_bcs, and vsup and temp_c for 1.08 and 0 or 1.32 and 70.

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ

.param vsup=1.2
.param temp_c=27
.csparam vsup_c={vsup}
.option temp={temp_c}
.option method=gear reltol=1e-4

* EN falls once, at tfall
.param tfall=2u
VEN EN_SRC 0 PWL(0 {vsup} {tfall} {vsup} {tfall+1n} 0)

.include power_harness.sp

.control
set num_threads=1
save v(en) v(enable) v(osc_l) v(osc) v(clkout)
let vs = vsup_c
let vhalf = vs/2

* find the OSC_L rise near 2.5 us and the EN buffer delay from a run that disables mid-ramp
tran 0.2n 2.6u 0 1n
meas tran t_rise when v(osc_l)=$&vhalf rise=3
meas tran t_en when v(en)=$&vhalf fall=1
let en_delay = t_en - 2u - 0.5n
let x = en_delay*1e12
echo en_buffer_delay_ps = $&x

* sweep EN across the rise, 0.1 ns steps
* Results that outlive one run are kept in shell variables, since each tran opens a new plot.
set t_rise = "$&t_rise"
set en_delay = "$&en_delay"
set worst_osc_min = 1
set worst_osc_max = 0
set worst_clk_min = 1
set worst_clk_max = 0
set bad_pulses = 0
set enable_worst_mv = 0
let step = 0
while step le 20
  set step = "$&step"
  let t_src = $t_rise + ($step*0.1n - 1n) - $en_delay - 0.5n
  alterparam tfall = $&t_src
  reset
  tran 0.2n 5.2u 0 1n

  * rerun with a shorter maximum step if the solver stopped
  let t_end = time[length(time)-1]
  if t_end lt 5.19u
    reset
    tran 0.1n 5.2u 0 0.5n
    echo step $step rerun_after_timestep_failure = 1
  end
  let t_end = time[length(time)-1]
  if t_end lt 5.19u
    reset
    tran 0.05n 5.2u 0 0.25n
    echo step $step rerun_after_timestep_failure = 2
  end
  let t_end = time[length(time)-1]
  if t_end lt 5.19u
    echo step $step run_failed = 1
  end
  let vs = vsup_c
  let vhalf = vs/2
  let v90 = 0.9*vs
  let v10 = 0.1*vs
  meas tran t_en when v(en)=$&vhalf fall=1
  meas tran t_ena when v(enable)=$&vhalf fall=1
  meas tran ena_end find v(enable) at=5.19u
  let n = length(time)
  let a = v(osc) gt vhalf
  let osc50 = mean((a[1,n-1] - a[0,n-2]) gt 0.5)*(n-1)
  let a = v(osc) gt v90
  let osc90 = mean((a[1,n-1] - a[0,n-2]) gt 0.5)*(n-1)
  let a = v(osc) gt v10
  let oscf10 = mean((a[1,n-1] - a[0,n-2]) lt -0.5)*(n-1)
  let a = v(clkout) gt vhalf
  let clk50 = mean((a[1,n-1] - a[0,n-2]) gt 0.5)*(n-1)
  let a = v(clkout) gt v90
  let clk90 = mean((a[1,n-1] - a[0,n-2]) gt 0.5)*(n-1)
  let a = v(clkout) gt v10
  let clkf10 = mean((a[1,n-1] - a[0,n-2]) lt -0.5)*(n-1)
  let bad = $bad_pulses + abs(osc50 - osc90) + abs(osc50 - oscf10) + abs(clk50 - clk90) + abs(clk50 - clkf10)
  set bad_pulses = "$&bad"

  * high time of every pulse in this run
  let k = 1
  let o_min = 1
  let o_max = 0
  while k le osc50
    meas tran w trig v(osc) val=$&vhalf rise=$&k targ v(osc) val=$&vhalf fall=$&k
    let o_min = (w lt o_min)*w + (w ge o_min)*o_min
    let o_max = (w gt o_max)*w + (w le o_max)*o_max
    let k = k + 1
  end
  let k = 1
  let c_min = 1
  let c_max = 0
  while k le clk50
    meas tran w trig v(clkout) val=$&vhalf rise=$&k targ v(clkout) val=$&vhalf fall=$&k
    let c_min = (w lt c_min)*w + (w ge c_min)*c_min
    let c_max = (w gt c_max)*w + (w le c_max)*c_max
    let k = k + 1
  end
  let x = (o_min lt $worst_osc_min)*o_min + (o_min ge $worst_osc_min)*$worst_osc_min
  set worst_osc_min = "$&x"
  let x = (o_max gt $worst_osc_max)*o_max + (o_max le $worst_osc_max)*$worst_osc_max
  set worst_osc_max = "$&x"
  let x = (c_min lt $worst_clk_min)*c_min + (c_min ge $worst_clk_min)*$worst_clk_min
  set worst_clk_min = "$&x"
  let x = (c_max gt $worst_clk_max)*c_max + (c_max le $worst_clk_max)*$worst_clk_max
  set worst_clk_max = "$&x"
  let e_mv = ena_end*1000
  let x = (e_mv gt $enable_worst_mv)*e_mv + (e_mv le $enable_worst_mv)*$enable_worst_mv
  set enable_worst_mv = "$&x"

  * one line a run
  let off_ns = (t_en - $t_rise)*1e9
  let lat_us = (t_ena - t_en)*1e6
  let o_min = o_min*1e9
  let o_max = o_max*1e9
  let c_min = c_min*1e9
  let c_max = c_max*1e9
  echo step $step en_minus_osc_l_rise_ns = $&off_ns osc_pulses = $&osc50 osc_full = $&osc90 osc_high_ns = $&o_min $&o_max clkout_pulses = $&clk50 clkout_full = $&clk90 clkout_high_ns = $&c_min $&c_max enable_fall_after_us = $&lat_us enable_end_mv = $&e_mv
  let step = $step + 1
end

* worst over the sweep
let x = $worst_osc_min*1e9
echo sweep_osc_high_min_ns = $&x
let x = $worst_osc_max*1e9
echo sweep_osc_high_max_ns = $&x
let x = $worst_clk_min*1e9
echo sweep_clkout_high_min_ns = $&x
let x = $worst_clk_max*1e9
echo sweep_clkout_high_max_ns = $&x
echo sweep_partial_pulses = $bad_pulses
echo sweep_enable_end_max_mv = $enable_worst_mv
.endc
.end
