Trim DAC output current against code
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt_mismatch
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../circuits/trim_switches.sp
.include ../circuits/trim_array.sp

.param vdd=1.2

* Tighten reltol. At the default GATE settles only to about 10 uV, which leaves up to 2% of an
* LSB in I(1) - I(0). Leave vntol alone, since at 1e-8 gmin and source stepping often fail.
.option reltol=1e-6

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

* Step the code up, then down, with an operating point from scratch at each code.
* When Newton, gmin and source stepping all fail, ngspice silently returns a short transient
* instead, with GATE far from settled. GATE is held by the diode and moves by microvolts with
* code, so a code whose GATE strays from that of code 0 by more than 1 mV is solved again with
* other iteration settings, and voids the run if it still strays. A DC sweep would be four
* times faster, but it carried such false points on to the next codes.
set code = 0
set step = 1
set pass = 0
set direction = up
while $pass < 2
  alter vcode dc = $code
  op
  if $code = 0
    if $pass = 0
      let reference = v(gate)
      set reference = "$&reference"
      if abs(v(vdd) - 0.35 - v(gate)) > 0.25
        echo Error: GATE at code 0 is $&reference V, outside its working range
      end
    end
  end

  if abs(v(gate) - $reference) > 1m
    echo solving code $code again in the $direction pass
    option itl1=500 gmin=1e-15
    op
    option itl1=100 gmin=1e-12
    if abs(v(gate) - $reference) > 1m
      echo Error: no true operating point at code $code
    end
  end

  let current = i(vout)
  if $code = 0
    if $pass = 0
      echo $direction $code $&current > dac_codes.txt
    else
      echo $direction $code $&current >> dac_codes.txt
    end
  else
    echo $direction $code $&current >> dac_codes.txt
  end

  let next = $code + $step
  set code = "$&next"
  if $code > 63
    set code = 63
    set step = -1
    set pass = 1
    set direction = down
  end
  if $code < 0
    set pass = 2
  end
end
.endc

.end
