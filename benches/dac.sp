Trim DAC output current against code
.include $ROOT/benches/bias_sink.sp

* Read the switches here for the array's own configuration, which lists the array alone
.include $ROOT/circuits/trim_switches.sp

.param vdd=1.2

* Tighten reltol to 1e-6. At 3e-4 code 0 read 28 pA apart in the two passes and I(1) - I(0)
* came out 2.5% high, as large as the unit sigma being measured. At 1e-5, with stack shunts of
* 1 GOhm, one code still read 4.6 pA from a run at 1e-7, and at 1e-6 none read more than 1.8 pA
* for 1% more iterations.
* Keep the configuration's 1 TOhm node shunt, so that lsb_na reads as in earlier runs. Note that
* it draws about 0.3 nA from the 25 nA diode through the internal gate nodes of the devices on
* GATE, which raises every DAC current by 1%.
* Lower gmin to 1e-15. A point that ngspice solves again by gmin stepping can keep gmin on
* every node afterwards, and 1 pS more on every node moved GATE by 0.5 mV for several codes of
* the down pass at ff_hot, a falling step of 1.6 LSB inside the 1 mV window checked below.
* Use the sparse solver. Solving one code again and again from its own solution, KLU moved
* GATE by 1.5 uV (5 pA) and sparse by 0.3 uV.
* Go straight to gmin stepping for the first operating point, since the direct attempt fails on
* the kit buffers after 100 iterations.
.option reltol=1e-6 rshunt=1e12 gmin=1e-15 sparse noopiter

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

* Give each stack node of the switch drivers 0.5 GOhm to VSS. When a bit turns off, its two
* stack nodes float up on picoampere leakage, and Newton climbs that exponential at about one
* thermal voltage an iteration. On one sample at tt, ss_cold and ff_hot, with no node shunt, the
* sweep took 2900 to 5300 iterations with these shunts and 6600 to 13200 without. Their 1.5 nA
* pulls an off driver output down by 25 uV, which moves GATE by 0.2 uV. 1 GOhm took more
* iterations at ss_cold and ff_hot.
RSTACK0A XSW.STACK0A 0 500meg
RSTACK0B XSW.STACK0B 0 500meg
RSTACK1A XSW.STACK1A 0 500meg
RSTACK1B XSW.STACK1B 0 500meg
RSTACK2A XSW.STACK2A 0 500meg
RSTACK2B XSW.STACK2B 0 500meg
RSTACK3A XSW.STACK3A 0 500meg
RSTACK3B XSW.STACK3B 0 500meg
RSTACK4A XSW.STACK4A 0 500meg
RSTACK4B XSW.STACK4B 0 500meg
RSTACK5A XSW.STACK5A 0 500meg
RSTACK5B XSW.STACK5B 0 500meg

.control
* Sweep the codes up and then down, each point from the previous solution
dc vsweep 0 127 1
rusage totiter
set sweep_plot = $curplot
let currents = i(vout)
let gates = v(gate)
let reference = gates[0]
echo reference $&reference > dac_codes.txt

* Check that every shunt sits on a stack node
* With all bits off at code 0 each stack node floats well above VSS, and a shunt whose node
* has been renamed in the switch subcircuit would hang on a node of its own at 0 V.
foreach node xsw.stack0a xsw.stack0b xsw.stack1a xsw.stack1b xsw.stack2a xsw.stack2b xsw.stack3a xsw.stack3b xsw.stack4a xsw.stack4b xsw.stack5a xsw.stack5b
  let level = v($node)[0]
  if level lt 0.1
    echo error $node reads $&level V at code 0 and is no stack node of the switch drivers >> dac_codes.txt
  end
end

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
