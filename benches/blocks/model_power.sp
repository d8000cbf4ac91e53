* Power control wake-up for the model parameters
* The model bench puts the corner's models and sign-off's cells above this and its
* control block below.

* Supplies, the bench's own drivers apart
VDD VDD 0 {vdd}
VDDB VDDB 0 {vdd}

* EN through a kit buffer and its wire, rising at 0.2 us
VEN EN_IN 0 pwl(0 0 0.2u 0 0.201u {vdd})
XBEN EN EN_IN VDDB 0 sg13g2_buf_1
XWEN EN 0 cparasitic c=5f

XDUT VDD 0 EN OSC_L READY_L CLKOUT_L ENABLE CLAMP VDDL HOLD RESET_B OSC CLK_READY CLKOUT power_control

* Oscillator held at rest, OSC_L low from a buffer on VDDL
XTOSC OSC_LOW VDDL 0 sg13g2_tielo
XBOSC OSC_L OSC_LOW VDDL 0 sg13g2_buf_1
XTREADY READY_L VDDL 0 sg13g2_tielo
XTCLKOUT CLKOUT_L VDDL 0 sg13g2_tielo

* Loads: the ramp's clamp, the pulse generator on VDDL and HOLD, and the wires
XWENABLE ENABLE 0 cparasitic c=10f
XRAMP RAMP DISCHARGE CLAMP 0 ramp
RCMP CMP 0 20k
XPULSE VDDL 0 CMP HOLD DISCHARGE OSC_PG pulse_generator
XWVDDL VDDL 0 cparasitic c=20f
XWHOLD HOLD 0 cparasitic c=3f
XWRESET RESET_B 0 cparasitic c=3f

* Outputs, each into a kit buffer and 20 fF
XLOSC LOSC OSC VDDB 0 sg13g2_buf_1
XLRDY LRDY CLK_READY VDDB 0 sg13g2_buf_1
XLCLK LCLK CLKOUT VDDB 0 sg13g2_buf_1
COSC OSC 0 20f
CRDY CLK_READY 0 20f
CCLK CLKOUT 0 20f

.save v(en) v(clamp) v(reset_b)
