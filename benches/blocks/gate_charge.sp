klatick gate charge of each code change, GATE held
.include $ROOT/circuits/klatick.sp
.include $ROOT/benches/bias_sink.sp

* Supplies, the bench's own drivers and loads apart
VDD VDD 0 {vdd}
VDDB VDDB 0 {vdd}

* Bias sink, its current sensed at the pin
VSENSE IBIAS SINK_IN 0
XSINK SINK_IN VDDB 0 bias_sink
.nodeset v(IBIAS)=0.69

* GATE hold, connected after the first operating point
* The source takes every charge that the macro puts on GATE, so the charge of a code change
* is the integral of i(VHOLD) over whole periods less the settled period's average.
VHOLD HOLD 0 0.69
RHOLD IBIAS HOLD 1e15

* Enable at 0.3 us through a kit buffer
VEN EN_IN 0 pwl(0 0 0.3u 0 0.301u {vdd})
XBEN EN EN_IN VDDB 0 sg13g2_buf_1

* Trim code, 0 at wake-up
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

* Run the trim bench's bounding codes, then 32 and 0, three periods each
* The last slot raises the hold by 1 mV at an OSC edge, and its charge gives GATE's capacitance.
.control
set wr_singlescale
set wr_vecnames
* Hold GATE at its own operating point
op
let held = v(ibias)
set held_gate = $&held
echo "gate_charge: GATE held at $held_gate V"
alter VHOLD dc = $held_gate
alter RHOLD = 1

* Keep the counters in the constant plot, which every later plot sees
setplot const
let sched = vector(15)
let sched[0] = 0
let sched[1] = 1
let sched[2] = 2
let sched[3] = 3
let sched[4] = 4
let sched[5] = 7
let sched[6] = 8
let sched[7] = 15
let sched[8] = 16
let sched[9] = 31
let sched[10] = 32
let sched[11] = 63
let sched[12] = 32
let sched[13] = 0
let sched[14] = 0
let slots = 15
let each = 3

let rises = 0
let slot = 0
stop when v(osc) > 0.9
tran 1n 80u 0 20n
while slot lt slots
  let last = length(time) - 1
  if time[last] gt 79.9e-6
    echo "gate_charge: the run ended at slot $&slot"
    break
  end
  let rises = rises + 1
  let due = 3 + (slot + 1) * each
  if rises eq due
    let slot = slot + 1
    if slot lt slots - 1
      let code = sched[slot]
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
      echo "gate_charge: code $&code"
    end
    if slot eq slots - 1
      let raised = $held_gate + 1e-3
      alter VHOLD dc = $&raised
      echo "gate_charge: hold raised by 1 mV"
    end
  end
  if slot lt slots
    delete all
    stop when v(osc) < 0.3
    resume
    delete all
    stop when v(osc) > 0.9
    resume
  end
end
wrdata gate_charge.txt v(osc) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) i(vhold) v(ibias) v(xdut.dac_out)
.endc
.end
