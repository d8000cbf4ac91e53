DAC gate kick at wake-up and code changes
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../circuits/trim_switches.sp
.include ../../circuits/trim_array.sp
* Run from this folder with the kit's OSDI models loaded; swap the corner lines for ss or ff
.option method=gear reltol=3e-4 chgtol=1e-15 rshunt=1e12
.param vdd=1.2

* Supply, bias sink and the cascode stand-in on DAC_OUT
VDD VDD 0 {vdd}
IBIAS GATE 0 25n
RBIAS GATE 0 1G
CBIAS GATE 0 0.5p
VOUT DAC_OUT 0 0.6

* Wake-up at 1 us
VEN ENABLE_IN 0 pwl(0 0 1u 0 1.001u {vdd})

* Code 32, then 31 at 4 us and 32 at 7 us
VT5 TRIM5_IN 0 pwl(0 {vdd} 4u {vdd} 4.001u 0 7u 0 7.001u {vdd})
VTL TRIML_IN 0 pwl(0 0 4u 0 4.001u {vdd} 7u {vdd} 7.001u 0)
XBEN ENABLE ENABLE_IN VDD 0 sg13g2_buf_1
XB0 TRIM0 TRIML_IN VDD 0 sg13g2_buf_1
XB1 TRIM1 TRIML_IN VDD 0 sg13g2_buf_1
XB2 TRIM2 TRIML_IN VDD 0 sg13g2_buf_1
XB3 TRIM3 TRIML_IN VDD 0 sg13g2_buf_1
XB4 TRIM4 TRIML_IN VDD 0 sg13g2_buf_1
XB5 TRIM5 TRIM5_IN VDD 0 sg13g2_buf_1

* Trim DAC
XSW VDD 0 ENABLE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 DIODE SRC_BASE SRC0 SRC1 SRC2 SRC3 SRC4 SRC5 GATE trim_switches
XARRAY VDD GATE DIODE DAC_OUT SRC_BASE SRC0 SRC1 SRC2 SRC3 SRC4 SRC5 trim_array

.control
set num_threads=1

* Compare GATE just before and 0.5 us after each event
tran 1n 10u 0 20n
meas tran g0 find v(gate) at=0.95u
meas tran g1 find v(gate) at=1.5u
meas tran g2 find v(gate) at=3.9u
meas tran g3 find v(gate) at=4.5u
meas tran g4 find v(gate) at=6.9u
meas tran g5 find v(gate) at=7.5u
let wake_mv = 1000*(g1-g0)
let down_mv = 1000*(g3-g2)
let up_mv = 1000*(g5-g4)
print wake_mv down_mv up_mv
meas tran i1 avg i(vout) from=2u to=3.9u
.endc
.end
