klatick wake-up from the disabled state and after a 4 us disable
.include $ROOT/circuits/klatick.sp
.include $ROOT/benches/bias_sink.sp

* Supplies, the bench's own drivers and loads apart
VDD VDD 0 {vdd}
VDDB VDDB 0 {vdd}

* Bias sink, its current sensed at the pin
VSENSE IBIAS SINK_IN 0
XSINK SINK_IN VDDB 0 bias_sink

* Enable: the run starts from the disabled operating point, which is the state after
* any time low. EN rises at 0.5 us, falls at 26 us and rises again at 30 us.
VEN EN_IN 0 pwl(0 0 0.5u 0 0.501u {vdd} 26u {vdd} 26.001u 0 30u 0 30.001u {vdd})
XBEN EN EN_IN VDDB 0 sg13g2_buf_1

* Trim code 32, untrimmed: at ss_cold, the slowest corner, this is the latest wake-up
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

.control
set wr_singlescale
set wr_vecnames
echo "wake: starting the transient to 56 us"
tran 1n 56u 0 20n
wrdata wake.txt v(osc) v(clkout) v(clk_ready) v(ibias) v(en)
.endc
.end
