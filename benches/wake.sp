klatick wake-up from the disabled state and after a 4 us disable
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

* Enable: the run starts from the disabled operating point, which is the state after
* any time low. EN rises at 0.5 us, falls at 26 us and rises again at 30 us.
VEN EN_IN 0 pwl(0 0 0.5u 0 0.501u {vdd} 26u {vdd} 26.001u 0 30u 0 30.001u {vdd})
XBEN EN EN_IN VDDB 0 sg13g2_buf_1

* Trim code 32 for the first wake-up, untrimmed: at ss_cold, the slowest corner, this is the
* latest wake-up. The control block sets the trimmed code while EN is low.
VT5 TRIM5_IN 0 {vdd}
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

* Macro
XDUT VDD 0 IBIAS EN TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 OSC CLKOUT CLK_READY klatick

* Output loads, a kit buffer input and 20 fF each
XLOSC LOSC OSC VDDB 0 sg13g2_buf_1
XLCLK LCLK CLKOUT VDDB 0 sg13g2_buf_1
XLRDY LRDY CLK_READY VDDB 0 sg13g2_buf_1
COSC OSC 0 20f
CCLK CLKOUT 0 20f
CRDY CLK_READY 0 20f

.control
set wr_singlescale
set wr_vecnames
echo "wake: starting the transient to 56 us"
stop when time > 27u
tran 1n 56u 0 20n

* Trim from the code-32 frequency over four settled periods
* A unit carries 1/127 of the code-32 current and the base 95 units, so the code that
* brings the frequency to 1.00 MHz is 127 (1 MHz / f_32) - 95, rounded.
let half = v(vdd)[0] / 2
let four_periods = 0
meas tran four_periods trig v(osc) val=$&half td=19.5u rise=1 targ v(osc) val=$&half td=19.5u rise=5
if four_periods le 0
  echo "wake: no four whole periods after 19.5 us, so no code can be trimmed"
  quit
end
let code = floor(127e6 * four_periods / 4 - 95 + 0.5)
if code lt 0
  let code = 0
end
if code gt 63
  let code = 63
end
echo "wake: code 32 runs at $&four_periods s for four periods, so the second wake-up takes code $&code"
let supply = 2 * half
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
delete all
resume
wrdata wake.txt v(osc) v(clkout) v(clk_ready) v(ibias) v(en) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
.endc
.end
