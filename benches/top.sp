klatick whole macro at code 32, then code steps
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../circuits/klatick.sp

.param vdd=1.2

* Supplies, the bench's own drivers and loads apart
VDD VDD 0 {vdd}
VDDB VDDB 0 {vdd}

* Bias sink with its source impedance
IBIAS IBIAS 0 25n
RBIAS IBIAS 0 1G
CBIAS IBIAS 0 0.5p

* Enable at 0.5 us through a kit buffer
VEN EN_IN 0 pwl(0 0 0.5u 0 0.501u {vdd})
XBEN EN EN_IN VDDB 0 sg13g2_buf_1

* Trim code 32, then 31, 32, 0, 63 and 32 at the step times, each step 10 us long so that
* code 0 at ss_cold still has four whole periods. benches/top_post.py reads these times.
.param step1=30u step2=40u step3=50u step4=60u step5=70u
VT5 TRIM5_IN 0 pwl(0 {vdd} {step1} {vdd} {step1+1n} 0 {step2} 0 {step2+1n} {vdd} {step3} {vdd} {step3+1n} 0 {step4} 0 {step4+1n} {vdd})
VTL TRIML_IN 0 pwl(0 0 {step1} 0 {step1+1n} {vdd} {step2} {vdd} {step2+1n} 0 {step4} 0 {step4+1n} {vdd} {step5} {vdd} {step5+1n} 0)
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

.control
set wr_singlescale
set wr_vecnames
tran 1n 80u
wrdata top.txt v(osc) v(clkout) v(clk_ready) i(vdd) v(xdut.xcore.ramp) v(xdut.xcore.cmp) v(xdut.xcore.discharge)
.endc
.end
