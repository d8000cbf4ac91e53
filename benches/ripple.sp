klatick under a 10 mV, 100 kHz supply sine at code 32
.include $ROOT/circuits/klatick.sp
.include $ROOT/benches/bias_sink.sp

* Supplies: the macro's with the sine from 3 us, the bench's drivers and loads clean
VDD VDD 0 sin({vdd} 10m 100k 3u)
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

* Trim code 32
VT5 TRIM5_IN 0 {vdd}
VTL TRIML_IN 0 0
XBT5 TRIM5 TRIM5_IN VDDB 0 sg13g2_buf_1
XBT4 TRIM4 TRIML_IN VDDB 0 sg13g2_buf_1
XBT3 TRIM3 TRIML_IN VDDB 0 sg13g2_buf_1
XBT2 TRIM2 TRIML_IN VDDB 0 sg13g2_buf_1
XBT1 TRIM1 TRIML_IN VDDB 0 sg13g2_buf_1
XBT0 TRIM0 TRIML_IN VDDB 0 sg13g2_buf_1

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

* Run one period of the sine after wake-up, with progress
.control
set wr_singlescale
set wr_vecnames
echo "ripple: starting the transient, 14 us"
tran 1n 14u 0 20n
echo "ripple: done"
wrdata ripple.txt v(osc)
.endc
.end
