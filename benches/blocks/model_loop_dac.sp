* Ramp loop with the trim DAC for the model parameters
* The model bench puts the corner's models and sign-off's cells above this and its
* control block below. The supply is set by altering VDD, so every stimulus follows v(VDD).

* Supply and bias sink, as at the macro's IBIAS pin
VDD VDD 0 {vdd}
XSINK GATE VDD 0 bias_sink

* Trim DAC at code 32, its code through kit buffers
* VSENSE reads the current that the array gives DAC_OUT, after its own drain capacitance.
VT0 TRIM0_IN 0 0
VT1 TRIM1_IN 0 0
VT2 TRIM2_IN 0 0
VT3 TRIM3_IN 0 0
VT4 TRIM4_IN 0 0
BT5 TRIM5_IN 0 V = v(VDD)
XB0 TRIM0 TRIM0_IN VDD 0 sg13g2_buf_1
XB1 TRIM1 TRIM1_IN VDD 0 sg13g2_buf_1
XB2 TRIM2 TRIM2_IN VDD 0 sg13g2_buf_1
XB3 TRIM3 TRIM3_IN VDD 0 sg13g2_buf_1
XB4 TRIM4 TRIM4_IN VDD 0 sg13g2_buf_1
XB5 TRIM5 TRIM5_IN VDD 0 sg13g2_buf_1
XSW VDD 0 ENABLE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 DIODE SRC_BASE SRC0 SRC1 SRC2 SRC3 SRC4 SRC5 GATE trim_switches
XARRAY VDD GATE DIODE DAC_DRAIN SRC_BASE SRC0 SRC1 SRC2 SRC3 SRC4 SRC5 trim_array
VSENSE DAC_DRAIN DAC_OUT 0

* Enable, hold and clamp released in turn, as the power control does
VSTEPS STEPS 0 pwl(0 0 0.1u 0 0.101u 1 0.25u 1 0.251u 2 0.3u 2 0.301u 3)
BENABLE ENABLE 0 V = v(VDD) * min(max(v(STEPS), 0), 1)
BHOLD HOLD 0 V = v(VDD) * (1 - min(max(v(STEPS) - 1, 0), 1))
BCLAMP CLAMP 0 V = v(VDD) * (1 - min(max(v(STEPS) - 2, 0), 1))

* Blocks under test and their loads
XREFERENCE VDD 0 GATE ENABLE VREF divider_reference
XCOMPARATOR VDD 0 GATE ENABLE VREF RAMP DAC_OUT CMP comparator
XRAMP RAMP DISCHARGE CLAMP 0 ramp
XPULSE VDD 0 CMP HOLD DISCHARGE OSC_L pulse_generator
XLOAD1 LOAD1 OSC_L VDD 0 sg13g2_buf_1
XLOAD2 LOAD2 OSC_L VDD 0 sg13g2_buf_1

* Wire loads of the macro, the array's own wiring apart
XWRAMP RAMP 0 cparasitic c=4f
XWVREF VREF 0 cparasitic c=3f
XWCMP CMP 0 cparasitic c=3f
XWDISCHARGE DISCHARGE 0 cparasitic c=2f
XWOSC OSC_L 0 cparasitic c=5f

.save v(ramp) v(cmp) v(discharge) v(osc_l) v(dac_out) i(vsense)
