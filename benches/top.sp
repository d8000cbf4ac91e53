klatick whole macro at code 32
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

* Enable at 0.5 us through a kit buffer
VEN EN_IN 0 pwl(0 0 0.5u 0 0.501u {vdd})
XBEN EN EN_IN VDDB 0 sg13g2_buf_1

* Trim code 32
VT5 TRIM5_IN 0 {vdd}
VTL TRIML_IN 0 0
XBT5 TRIM5 TRIM5_IN VDDB 0 sg13g2_buf_1
XBT4 TRIM4 TRIML_IN VDDB 0 sg13g2_buf_1
XBT3 TRIM3 TRIML_IN VDDB 0 sg13g2_buf_1
XBT2 TRIM2 TRIML_IN VDDB 0 sg13g2_buf_1
XBT1 TRIM1 TRIML_IN VDDB 0 sg13g2_buf_1
XBT0 TRIM0 TRIML_IN VDDB 0 sg13g2_buf_1

* Macro
XDUT VDD 0 IBIAS EN TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 OSC CLKOUT CLK_READY klatick

* Output loads, a kit buffer input and 20 fF each
XLOSC LOSC OSC VDDB 0 sg13g2_buf_1
XLCLK LCLK CLKOUT VDDB 0 sg13g2_buf_1
XLRDY LRDY CLK_READY VDDB 0 sg13g2_buf_1
COSC OSC 0 20f
CCLK CLKOUT 0 20f
CRDY CLK_READY 0 20f

* Run until 4.5 us after CLK_READY, three periods at the slowest corner, and report
* progress every microsecond
.control
set wr_singlescale
set wr_vecnames
let ready = 0
let done = 2
stop when time > 2u
echo "top: starting the transient, at most 30 us"
tran 1n 30u 0 20n
while done lt 30
  if ready eq 0
    let high = v(clk_ready) gt 0.5 * v(vdd)
    let count = mean(high) * length(high)
    if count gt 0
      let ready = time[length(high) - count]
      let ready_us = ready * 1e6
      echo "top: CLK_READY at $&ready_us us"
    end
  end
  if ready gt 0
    if done * 1e-6 ge ready + 4.5e-6
      break
    end
  end
  echo "top: $&done us simulated"
  delete all
  let done = done + 1
  let next = done * 1e-6
  stop when time > $&next
  resume
end
wrdata top.txt v(osc) v(clkout) v(clk_ready) i(vdd) v(ibias) i(vsense) v(xdut.xcore.ramp) v(xdut.xcore.cmp) v(xdut.xcore.discharge)
.endc
.end
