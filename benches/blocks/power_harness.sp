* power control harness, included by the power_ block benches
* The including deck sets vsup and drives EN_SRC.

.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../circuits/power_control.sp
.include ../../circuits/pulse_generator.sp

* supplies, the block on its own meter
VVDD VDD 0 {vsup}
VAUX AUX 0 {vsup}

* EN through a kit buffer and its wire
* The wire capacitance also keeps the solver off its minimum step at the EN buffer.
XBEN EN EN_SRC AUX 0 sg13g2_buf_1
XCEN EN 0 cparasitic c=5f

XDUT VDD 0 EN OSC_L READY_L CLKOUT_L ENABLE CLAMP VDDL HOLD RESET_B OSC CLK_READY CLKOUT power_control

* loads on ENABLE, CLAMP, HOLD and RESET_B
XCENA ENABLE 0 cparasitic c=10f
XMCLAMP RAMP CLAMP 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XCRAMP RAMP 0 cparasitic c=300f
XCCLAMP CLAMP 0 cparasitic c=2f
XCHOLD HOLD 0 cparasitic c=3f
XCRESET RESET_B 0 cparasitic c=3f

* oscillator stand-in, a 1 MHz train of 50 ns pulses from a buffer on VDDL
VOSC OSC_SRC 0 PULSE(0 {vsup} 0.5u 1n 1n 50n 1u)
XBOSC OSC_L OSC_SRC VDDL 0 sg13g2_buf_1
XCOSC OSC_L 0 cparasitic c=5f

* pulse generator as a load on VDDL, with CMP held low
RCMP 0 CMP 20k
XPG VDDL 0 CMP HOLD DISCHARGE OSC_PG pulse_generator
XMSWITCH RAMP_PG DISCHARGE 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XCOSCPG OSC_PG 0 cparasitic c=10f

* ready logic stand-in: READY_L is held low by RESET_B, the clock gates pass CLKOUT_L and the counter clock
VREADY READY_SRC 0 {vsup}
XAREADY READY_L READY_SRC RESET_B VDDL 0 sg13g2_and2_1
XIREADY READY_LB READY_L VDDL 0 sg13g2_inv_1
XGOUT CLKOUT_L OSC_L READY_L VDDL 0 sg13g2_lgcp_1
XGCOUNT COUNT_CLK OSC_L READY_LB VDDL 0 sg13g2_lgcp_1
XCCLKOUT CLKOUT_L 0 cparasitic c=3f

* counter load, four inverters of 10 fF each on its clock
XI1 C1 COUNT_CLK VDDL 0 sg13g2_inv_1
XI2 C2 COUNT_CLK VDDL 0 sg13g2_inv_1
XI3 C3 COUNT_CLK VDDL 0 sg13g2_inv_1
XI4 C4 COUNT_CLK VDDL 0 sg13g2_inv_1
XCC1 C1 0 cparasitic c=10f
XCC2 C2 0 cparasitic c=10f
XCC3 C3 0 cparasitic c=10f
XCC4 C4 0 cparasitic c=10f
XCVDDL VDDL 0 cparasitic c=20f

* outputs, each into a kit buffer and 20 fF
XBO1 OSC_OUT OSC AUX 0 sg13g2_buf_1
XBO2 READY_OUT CLK_READY AUX 0 sg13g2_buf_1
XBO3 CLKOUT_OUT CLKOUT AUX 0 sg13g2_buf_1
XCO1 OSC 0 cparasitic c=20f
XCO2 CLK_READY 0 cparasitic c=20f
XCO3 CLKOUT 0 cparasitic c=20f
