Trim DAC output current against code
.include $ROOT/benches/bias_sink.sp

* Read the switches here for the array's own configuration, which lists the array alone
.include $ROOT/circuits/trim_switches.sp

.param vdd=1.2

* Tighten reltol to 1e-5, for a fifth more iterations. At 3e-4 code 0 read 28 pA apart in the
* two passes and I(1) - I(0) came out 2.5% high, as large as the unit sigma being measured.
* Set the node shunt here too, so both configurations solve the array alike: without it the
* sweep takes twice the iterations, most of them on the switch drivers' stack nodes.
.option reltol=1e-5 rshunt=1e12 klu

* supply
VDD VDD 0 {vdd}

* bias sink on GATE
XSINK GATE VDD 0 bias_sink

* comparator cascode stand-in
VOUT DAC_OUT 0 0.6

* code through kit buffers, up from 0 to 63 and down again as SWEEP runs from 0 to 127
VEN ENABLE_IN 0 {vdd}
VSWEEP SWEEP 0 0
BCODE CODE 0 V=min(v(SWEEP), 127-v(SWEEP))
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

* trim DAC
XSW VDD 0 ENABLE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 DIODE SRC_BASE SRC0 SRC1 SRC2 SRC3 SRC4 SRC5 GATE trim_switches
XARRAY VDD GATE DIODE DAC_OUT SRC_BASE SRC0 SRC1 SRC2 SRC3 SRC4 SRC5 trim_array

.control
* Sweep the codes up and then down, each point from the previous solution
dc vsweep 0 127 1
set sweep_plot = $curplot
let currents = i(vout)
let gates = v(gate)
let reference = gates[0]
echo reference $&reference > dac_codes.txt

* Check every point against the fresh code-0 GATE
* The first point is solved from scratch. GATE is held by the diode and moves by tens of
* microvolts over all codes, so a point whose GATE strays by more than 1 mV is a false
* operating point of the chained sweep, and its code is solved again from scratch.
let point = 0
while point lt 128
  let code = point
  set direction = up
  if point gt 63
    let code = 127 - point
    set direction = down
  end
  let current = currents[point]
  let gate = gates[point]
  set solve = chained
  if point eq 0
    set solve = fresh
  end

  if abs(gate - reference) gt 1m
    alter vsweep dc = $&point
    op
    set solve_plot = $curplot
    setplot $sweep_plot
    let current = {$solve_plot}.i(vout)
    let gate = {$solve_plot}.v(gate)
    destroy $solve_plot
    set solve = resolved
  end
  echo $direction $&code $&current $&gate $solve >> dac_codes.txt
  let point = point + 1
end
.endc

.end
