klatick wake-up from the disabled state and after a 10 us disable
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

* Enable: the run starts from the disabled operating point, which is the state after
* any time low. EN rises at 0.5 us, falls at 40 us and rises again at 50 us.
VEN EN_IN 0 pwl(0 0 0.5u 0 0.501u {vdd} 40u {vdd} 40.001u 0 50u 0 50.001u {vdd})
XBEN EN EN_IN VDDB 0 sg13g2_buf_1

* Trim code, 32 here; the bench runner puts in the code it trimmed to
VT5 TRIM5_IN 0 {vdd}
VT4 TRIM4_IN 0 0
VT3 TRIM3_IN 0 0
VT2 TRIM2_IN 0 0
VT1 TRIM1_IN 0 0
VT0 TRIM0_IN 0 0
XBT5 TRIM5 TRIM5_IN VDDB 0 sg13g2_buf_1
XBT4 TRIM4 TRIM4_IN VDDB 0 sg13g2_buf_1
XBT3 TRIM3 TRIM3_IN VDDB 0 sg13g2_buf_1
XBT2 TRIM2 TRIM2_IN VDDB 0 sg13g2_buf_1
XBT1 TRIM1 TRIM1_IN VDDB 0 sg13g2_buf_1
XBT0 TRIM0 TRIM0_IN VDDB 0 sg13g2_buf_1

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
wrdata wake.txt v(osc) v(clkout) v(clk_ready) v(ibias) v(en)
.endc
.end
