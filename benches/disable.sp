klatick disable at three phases of the oscillation, then the disabled current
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

* Phase timing, in the bench only
* EN falls 5 ns after the first OSC rise once ARM1 is high (CLKOUT running by then),
* 500 ns after the first OSC rise once ARM2 is high, and when RAMP comes within 2 mV
* of the previous ramp's peak once ARM3 is high, about 5 ns before that trip.
* RELEASE1 and RELEASE2 raise EN again after the first two falls.
VSTART START 0 pwl(0 0 0.5u 0 0.501u 1.2)
VARM1 ARM1 0 pwl(0 0 21u 0 21.001u 1.2)
VRELEASE1 RELEASE1 0 pwl(0 0 24u 0 24.001u 1.2)
VARM2 ARM2 0 pwl(0 0 26u 0 26.001u 1.2)
VRELEASE2 RELEASE2 0 pwl(0 0 29.5u 0 29.501u 1.2)
VARM3 ARM3 0 pwl(0 0 33.5u 0 33.501u 1.2)

* Peak of the previous ramp and the near-trip flag
* Clear the peak 2.8 us after the second wake-up, within a settled ramp, so that only settled
* ramps count: a higher ramp earlier in the run, the wake-up ramp at ff_hot among them, kept
* NEAR low and left out the third fall at tt and ff_hot.
ERAMP RAMP_COPY 0 XDUT.XCORE.RAMP 0 1
BPEAK 0 PEAK I = v(RAMP_COPY) > v(PEAK) ? 1m * (v(RAMP_COPY) - v(PEAK)) : 0
VCLEAR CLEAR 0 pwl(0 0 32.3u 0 32.301u 1.2 32.32u 1.2 32.321u 0)
BCLEAR PEAK 0 I = v(CLEAR) > 0.6 ? 1m * v(PEAK) : 0
CPEAK PEAK 0 1p
BNEAR NEAR 0 V = v(RAMP_COPY) > v(PEAK) - 2m ? 1.2 : 0

* Digital timing
AIN [OSC START ARM1 RELEASE1 ARM2 RELEASE2 ARM3 NEAR] [osc_d start_d arm1_d release1_d arm2_d release2_d arm3_d near_d] bench_adc
.model bench_adc adc_bridge in_low=0.6 in_high=0.6
AFLOP1 arm1_d osc_d null null seen1 seen1_b bench_flop
AFLOP2 arm2_d osc_d null null seen2 seen2_b bench_flop
AFLOP3 arm3_d near_d null null fall3 fall3_b bench_flop
.model bench_flop d_dff ic=0
ADELAY1 seen1 fall1 bench_short
ADELAY2 seen2 fall2 bench_long
.model bench_short d_buffer rise_delay=5n fall_delay=5n
.model bench_long d_buffer rise_delay=500n fall_delay=500n
AKEEP1 release1_d keep1 bench_inverter
AKEEP2 release2_d keep2 bench_inverter
ACUT1 [fall1 keep1] cut1 bench_and
ACUT2 [fall2 keep2] cut2 bench_and
ACUT [cut1 cut2 fall3] cut bench_or
ARUN cut run bench_inverter
AENABLE [start_d run] enable_d bench_and
.model bench_inverter d_inverter rise_delay=0.1n fall_delay=0.1n
.model bench_and d_and rise_delay=0.1n fall_delay=0.1n
.model bench_or d_or rise_delay=0.1n fall_delay=0.1n
AOUT [enable_d] [EN_IN] bench_dac
* Edges of 1 ns: with 0.5 ns the run stalled at ff_hot as the mid-ramp EN fall began in the
* EN buffer, once the comparator's cascode had its well on DAC_OUT.
.model bench_dac dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

* Enable through a kit buffer
XBEN EN EN_IN VDDB 0 sg13g2_buf_1

.control
set wr_singlescale
set wr_vecnames
echo "disable: starting the transient to 43 us"
tran 1n 43u 0 20n
wrdata disable.txt v(osc) v(clkout) i(vdd) i(vsense) v(en) v(xdut.xcore.enable)
.endc
.end
