klatick trim search, one mismatch sample
.include $ROOT/circuits/klatick.sp
.include $ROOT/benches/bias_sink.sp

* Supplies, the bench's own drivers and loads apart
VDD VDD 0 {vdd}
VDDB VDDB 0 {vdd}

* Bias sink, its current sensed at the pin
VSENSE IBIAS SINK_IN 0
XSINK SINK_IN VDDB 0 bias_sink

* Seed the operating point with the bias pin near its ss_cold level
* Without it, one ss_cold draw in a hundred fails every stepping method, and the transient
* operating point that ngspice falls back to starts the run with GATE still settling.
.nodeset v(IBIAS)=0.69

* Enable at 0.3 us through a kit buffer
VEN EN_IN 0 pwl(0 0 0.3u 0 0.301u {vdd})
XBEN EN EN_IN VDDB 0 sg13g2_buf_1

* Trim code, 0 at wake-up; the control block steps it at OSC rising edges
VT5 TRIM5_IN 0 0
VT4 TRIM4_IN 0 0
VT3 TRIM3_IN 0 0
VT2 TRIM2_IN 0 0
VT1 TRIM1_IN 0 0
VT0 TRIM0_IN 0 0
XBT5 TRIM5 TRIM5_IN VDDB 0 sg13g2_buf_1
XBT4 TRIM4 TRIM4_IN VDDB 0 sg13g2_buf_1
XBT3 TRIM3 TRIM3_IN VDDB 0 sg13g2_buf_1
XBT2 TRIM2 TRIM2_IN VDDB 0 sg13g2_buf_1
XBT1 TRIM1 TRIM1_IN VDDB 0 sg13g2_buf_1
XBT0 TRIM0 TRIM0_IN VDDB 0 sg13g2_buf_1

* Macro without the counter, so only OSC runs
XDUT VDD 0 IBIAS EN TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 OSC CLKOUT CLK_READY VDDL RESET_B OSC_L READY_L CLKOUT_L klatick_core
XTIE1 READY_L VDDL 0 sg13g2_tielo
XTIE2 CLKOUT_L VDDL 0 sg13g2_tielo

* Output loads, a kit buffer input and 20 fF each
XLOSC LOSC OSC VDDB 0 sg13g2_buf_1
XLCLK LCLK CLKOUT VDDB 0 sg13g2_buf_1
XLRDY LRDY CLK_READY VDDB 0 sg13g2_buf_1
COSC OSC 0 20f
CCLK CLKOUT 0 20f
CRDY CLK_READY 0 20f

* Step the code at OSC rising edges, while RAMP is held at 0 V, and measure each code on
* its second period: the units that a change turns on draw their channel charge from
* DAC_OUT, which changes the first period by up to 20%. A code reached from code 63 is
* measured on its third period, since its second is still 0.1 to 0.3% off (63 to 2 and 63
* to 26 at tt); code 0, set at wake-up, is measured on its third as well.
* Codes 0, 1, 31, 32 and 63 come first. The other steps are derived from each group's
* current over code 63's measured period through 1/f = a / I + t_d fitted on those five
* codes, and count only where the derived 0-1 and 31-32 steps agree with the simulated
* ones within 0.1% (design review, derived trim steps). Where they differ by more than
* 0.09%, which leaves room for the post's own edge times, the bounding codes 2, 3, 4, 7,
* 8, 15 and 16 run as well. The search then steps one code at a time from the
* interpolated estimate until two adjacent codes lie either side of 1.00 MHz.
.control
set wr_singlescale
set wr_vecnames
let bounds = vector(12)
let bounds[1] = 1
let bounds[2] = 31
let bounds[3] = 32
let bounds[4] = 63
let bounds[5] = 2
let bounds[6] = 3
let bounds[7] = 4
let bounds[8] = 7
let bounds[9] = 8
let bounds[10] = 15
let bounds[11] = 16
let nbounds = 5
let freq = vector(64) * 0
let target = 1e6
let stop_time = 80e-6
let code = 0
let index = 0
let searching = 0
let finished = 0
let rises = 0
let due = 4
let previous = 0
* Save the vectors the search and the post read, the switch and pull-down currents among them
save v(osc) v(vdd) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
save @n.xdut.xswitches.xsb.nsg13_lv_pmos[ids] @n.xdut.xswitches.xrb.nsg13_lv_nmos[ids]
save @n.xdut.xswitches.xs5.nsg13_lv_pmos[ids] @n.xdut.xswitches.xr5.nsg13_lv_nmos[ids]
save @n.xdut.xswitches.xs4.nsg13_lv_pmos[ids] @n.xdut.xswitches.xr4.nsg13_lv_nmos[ids]
save @n.xdut.xswitches.xs3.nsg13_lv_pmos[ids] @n.xdut.xswitches.xr3.nsg13_lv_nmos[ids]
save @n.xdut.xswitches.xs2.nsg13_lv_pmos[ids] @n.xdut.xswitches.xr2.nsg13_lv_nmos[ids]
save @n.xdut.xswitches.xs1.nsg13_lv_pmos[ids] @n.xdut.xswitches.xr1.nsg13_lv_nmos[ids]
save @n.xdut.xswitches.xs0.nsg13_lv_pmos[ids] @n.xdut.xswitches.xr0.nsg13_lv_nmos[ids]
stop when v(osc) > 0.9
echo "trim: code 0 from wake-up"
tran 1n 80u 0 20n
while finished eq 0
  let last = length(time) - 1
  let now = time[last]
  if now gt stop_time - 1e-9
    echo "trim: the run ended before the search did"
    break
  end
  if now - previous lt 1e-9
    echo "trim: the transient stopped at $&now s without reaching the next edge"
    break
  end
  let rises = rises + 1

  * Read the code's second period
  if rises eq due
    let freq[code] = 1 / (now - previous)
    let measured = freq[code] * 1e-6
    echo "trim: code $&code measured at $&measured MHz"

    * Derive the 0-1 and 31-32 steps from the group currents over code 63's period
    if code eq 63
      if searching eq 0
        let window_start = previous
        let window_stop = now
        let current_b = @n.xdut.xswitches.xsb.nsg13_lv_pmos[ids] - @n.xdut.xswitches.xrb.nsg13_lv_nmos[ids]
        meas tran group_b avg current_b from=$&window_start to=$&window_stop
        let current_5 = @n.xdut.xswitches.xs5.nsg13_lv_pmos[ids] - @n.xdut.xswitches.xr5.nsg13_lv_nmos[ids]
        meas tran group_5 avg current_5 from=$&window_start to=$&window_stop
        let current_4 = @n.xdut.xswitches.xs4.nsg13_lv_pmos[ids] - @n.xdut.xswitches.xr4.nsg13_lv_nmos[ids]
        meas tran group_4 avg current_4 from=$&window_start to=$&window_stop
        let current_3 = @n.xdut.xswitches.xs3.nsg13_lv_pmos[ids] - @n.xdut.xswitches.xr3.nsg13_lv_nmos[ids]
        meas tran group_3 avg current_3 from=$&window_start to=$&window_stop
        let current_2 = @n.xdut.xswitches.xs2.nsg13_lv_pmos[ids] - @n.xdut.xswitches.xr2.nsg13_lv_nmos[ids]
        meas tran group_2 avg current_2 from=$&window_start to=$&window_stop
        let current_1 = @n.xdut.xswitches.xs1.nsg13_lv_pmos[ids] - @n.xdut.xswitches.xr1.nsg13_lv_nmos[ids]
        meas tran group_1 avg current_1 from=$&window_start to=$&window_stop
        let current_0 = @n.xdut.xswitches.xs0.nsg13_lv_pmos[ids] - @n.xdut.xswitches.xr0.nsg13_lv_nmos[ids]
        meas tran group_0 avg current_0 from=$&window_start to=$&window_stop
        let current_at = vector(5) * 0
        let current_at[0] = group_b
        let current_at[1] = group_b + group_0
        let current_at[2] = group_b + group_0 + group_1 + group_2 + group_3 + group_4
        let current_at[3] = group_b + group_5
        let current_at[4] = current_at[2] + group_5
        let fit_x = 1 / current_at
        let fit_y = vector(5) * 0
        let fit_y[0] = 1 / freq[0]
        let fit_y[1] = 1 / freq[1]
        let fit_y[2] = 1 / freq[31]
        let fit_y[3] = 1 / freq[32]
        let fit_y[4] = 1 / freq[63]
        let fit_a = mean((fit_x - mean(fit_x)) * (fit_y - mean(fit_y))) / mean((fit_x - mean(fit_x)) * (fit_x - mean(fit_x)))
        let fit_delay = mean(fit_y) - fit_a * mean(fit_x)
        let fit_period = fit_a * fit_x + fit_delay
        let gap_low = abs(100 * abs(fit_period[0] / fit_period[1] - 1) - 100 * abs(freq[1] / freq[0] - 1))
        let gap_high = abs(100 * abs(fit_period[2] / fit_period[3] - 1) - 100 * abs(freq[32] / freq[31] - 1))
        echo "trim: derived steps differ from the simulated ones by $&gap_low % at 0-1 and $&gap_high % at 31-32"
        if gap_low gt 0.09
          let nbounds = 12
        end
        if gap_high gt 0.09
          let nbounds = 12
        end
        if nbounds eq 12
          echo "trim: the derived steps may not count, so the bounding codes 2 to 16 run as well"
        end
      end
    end

    * Take the next bounding code, or start the search from the interpolated code
    if searching eq 0
      let index = index + 1
      if index lt nbounds
        let next = bounds[index]
      else
        let searching = 1
        let next = 63
        if freq[0] gt target
          let next = 0
        end
        let pair = 0
        while pair lt 4
          let low = bounds[pair]
          let high = bounds[pair + 1]
          if freq[low] le target
            if freq[high] ge target
              let next = floor(low + (target - freq[low]) / (freq[high] - freq[low]) * (high - low) + 0.5)
            end
          end
          let pair = pair + 1
        end
        echo "trim: search starts at code $&next"
      end
    end

    * Step towards 1.00 MHz through measured codes until a code is unmeasured or the target is bracketed
    if searching eq 1
      let walking = 1
      while walking eq 1
        if freq[next] eq 0
          let walking = 0
        else
          let neighbour = next - 1
          if freq[next] lt target
            let neighbour = next + 1
          end
          if neighbour lt 0
            let finished = 1
            let walking = 0
          end
          if neighbour gt 63
            let finished = 1
            let walking = 0
          end
          if walking eq 1
            if freq[neighbour] eq 0
              let next = neighbour
              let walking = 0
            else
              if (freq[neighbour] - target) * (freq[next] - target) le 0
                let finished = 1
                let walking = 0
              else
                let next = neighbour
              end
            end
          end
        end
      end
    end

    * Apply the next code on the trim inputs
    if finished eq 0
      let from_top = 0
      if code eq 63
        let from_top = 1
      end
      let code = next
      let supply = v(vdd)[last]
      let level = supply * (code - 2 * floor(code / 2))
      alter VT0 dc = $&level
      let level = supply * (floor(code / 2) - 2 * floor(code / 4))
      alter VT1 dc = $&level
      let level = supply * (floor(code / 4) - 2 * floor(code / 8))
      alter VT2 dc = $&level
      let level = supply * (floor(code / 8) - 2 * floor(code / 16))
      alter VT3 dc = $&level
      let level = supply * (floor(code / 16) - 2 * floor(code / 32))
      alter VT4 dc = $&level
      let level = supply * floor(code / 32)
      alter VT5 dc = $&level
      let due = rises + 2
      * Measure a code reached from code 63 on its third period
      if from_top eq 1
        let due = rises + 3
      end
    end
  end
  let previous = now

  * Run on to the next rising edge
  if finished eq 0
    delete all
    stop when v(osc) < 0.3
    resume
    delete all
    stop when v(osc) > 0.9
    resume
  end
end
* Name the group currents for the post
let isb = @n.xdut.xswitches.xsb.nsg13_lv_pmos[ids]
let irb = @n.xdut.xswitches.xrb.nsg13_lv_nmos[ids]
let is5 = @n.xdut.xswitches.xs5.nsg13_lv_pmos[ids]
let ir5 = @n.xdut.xswitches.xr5.nsg13_lv_nmos[ids]
let is4 = @n.xdut.xswitches.xs4.nsg13_lv_pmos[ids]
let ir4 = @n.xdut.xswitches.xr4.nsg13_lv_nmos[ids]
let is3 = @n.xdut.xswitches.xs3.nsg13_lv_pmos[ids]
let ir3 = @n.xdut.xswitches.xr3.nsg13_lv_nmos[ids]
let is2 = @n.xdut.xswitches.xs2.nsg13_lv_pmos[ids]
let ir2 = @n.xdut.xswitches.xr2.nsg13_lv_nmos[ids]
let is1 = @n.xdut.xswitches.xs1.nsg13_lv_pmos[ids]
let ir1 = @n.xdut.xswitches.xr1.nsg13_lv_nmos[ids]
let is0 = @n.xdut.xswitches.xs0.nsg13_lv_pmos[ids]
let ir0 = @n.xdut.xswitches.xr0.nsg13_lv_nmos[ids]
wrdata trim.txt v(osc) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) isb irb is5 ir5 is4 ir4 is3 ir3 is2 ir2 is1 ir1 is0 ir0
.endc
.end
