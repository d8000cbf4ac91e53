Trim DAC output current against code
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt_mismatch
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../circuits/trim_switches.sp
.include ../circuits/trim_array.sp

.param vdd=1.2

* Tighten the tolerances. At the default reltol GATE settles only to about 10 uV, which leaves
* up to 2% of an LSB in I(1) - I(0). The default gmin let one mismatch sample converge to a
* false point with GATE 110 mV high.
.option reltol=1e-7 vntol=1e-9 gmin=1e-15

* Supply
VDD VDD 0 {vdd}

* IBIAS sink with its source impedance
IBIAS GATE 0 25n
RBIAS GATE 0 1G
CBIAS GATE 0 0.5p

* Comparator cascode stand-in, holds DAC_OUT
VOUT DAC_OUT 0 0.6

* Enable and trim code through kit buffers, the code set by VCODE in volts
VEN ENABLE_IN 0 {vdd}
VCODE CODE 0 0
BT0 TRIM0_IN 0 V={vdd}*(floor(v(CODE)+0.01)-2*floor(v(CODE)/2+0.01))
BT1 TRIM1_IN 0 V={vdd}*(floor(v(CODE)/2+0.01)-2*floor(v(CODE)/4+0.01))
BT2 TRIM2_IN 0 V={vdd}*(floor(v(CODE)/4+0.01)-2*floor(v(CODE)/8+0.01))
BT3 TRIM3_IN 0 V={vdd}*(floor(v(CODE)/8+0.01)-2*floor(v(CODE)/16+0.01))
BT4 TRIM4_IN 0 V={vdd}*(floor(v(CODE)/16+0.01)-2*floor(v(CODE)/32+0.01))
BT5 TRIM5_IN 0 V={vdd}*(floor(v(CODE)/32+0.01)-2*floor(v(CODE)/64+0.01))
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

.control
set numdgt=10

* Sweep the code up, then down, and list every operating point. A DC sweep of VCODE starts each
* code from the last solution and takes about 15 s, where alterparam with a reset takes 130 s.
dc vcode 0 63 1
let code = 0
while code < 64
  let current = i(vout)[code]
  if code = 0
    echo up $&code $&current > dac_codes.txt
  else
    echo up $&code $&current >> dac_codes.txt
  end
  let code = code + 1
end

dc vcode 63 0 -1
let index = 0
while index < 64
  let code = 63 - index
  let current = i(vout)[index]
  echo down $&code $&current >> dac_codes.txt
  let index = index + 1
end
.endc

.end
