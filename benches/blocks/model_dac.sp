* Trim DAC for the model parameters
* The model bench puts the corner's models, sign-off's cells and the bias sink above this
* and its control block below.

* Supply
VDD VDD 0 {vdd}

* Bias sink on GATE, as at the macro's IBIAS pin
XSINK GATE VDD 0 bias_sink

* Comparator cascode stand-in, at the level that DAC_OUT holds in the ramp loop
VOUT DAC_OUT 0 0.55

* Code through kit buffers, set by the control block
VEN ENABLE_IN 0 {vdd}
VT0 TRIM0_IN 0 0
VT1 TRIM1_IN 0 0
VT2 TRIM2_IN 0 0
VT3 TRIM3_IN 0 0
VT4 TRIM4_IN 0 0
VT5 TRIM5_IN 0 0
XBEN ENABLE ENABLE_IN VDD 0 sg13g2_buf_1
XB0 TRIM0 TRIM0_IN VDD 0 sg13g2_buf_1
XB1 TRIM1 TRIM1_IN VDD 0 sg13g2_buf_1
XB2 TRIM2 TRIM2_IN VDD 0 sg13g2_buf_1
XB3 TRIM3 TRIM3_IN VDD 0 sg13g2_buf_1
XB4 TRIM4 TRIM4_IN VDD 0 sg13g2_buf_1
XB5 TRIM5 TRIM5_IN VDD 0 sg13g2_buf_1

* Trim DAC
XSW VDD 0 ENABLE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 DIODE SRC_BASE SRC0 SRC1 SRC2 SRC3 SRC4 SRC5 GATE trim_switches
XARRAY VDD GATE DIODE DAC_OUT SRC_BASE SRC0 SRC1 SRC2 SRC3 SRC4 SRC5 trim_array
