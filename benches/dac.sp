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
* About one sample in a hundred lands on a false point at a carry, with GATE 0.1 to 0.3 V high
* and the DAC nearly off. GATE is held by the diode and moves by microvolts with code, so any
* code whose GATE strays by more than 5 mV is solved again by an operating point from scratch.
dc vcode 0 63 1
set sweep = $curplot
let code = 0
while code < 64
  set number = "$&code"
  let current = i(vout)[code]
  if abs(v(gate)[code] - v(gate)[0]) > 5m
    echo solving code $number again from scratch in the up pass
    alter vcode dc = $number
    op
    let current = i(vout)
  end
  if $number = 0
    echo up $number $&current > dac_codes.txt
  else
    echo up $number $&current >> dac_codes.txt
  end
  setplot $sweep
  let code = code + 1
end

dc vcode 63 0 -1
set sweep = $curplot
let index = 0
while index < 64
  set number = "$&index"
  let code = 63 - index
  set code = "$&code"
  let current = i(vout)[index]
  if abs(v(gate)[index] - v(gate)[0]) > 5m
    echo solving code $code again from scratch in the down pass
    alter vcode dc = $code
    op
    let current = i(vout)
  end
  echo down $code $&current >> dac_codes.txt
  setplot $sweep
  let index = index + 1
end
.endc

.end
