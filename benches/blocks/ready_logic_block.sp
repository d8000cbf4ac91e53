Ready logic block bench

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
* Replace $ROOT in a copy of ready_logic.sp with the project root before a run by hand
.include ../../circuits/ready_logic.sp

.param vdd=1.2
.temp 27
.option method=gear reltol=1e-4

* Supplies
VDD_SRC VDD 0 {vdd}
VDDL_SRC VDDL 0 {vdd}

* OSC as a 1 MHz train of 40 ns pulses
VOSC OSC_DRIVE 0 pulse(0 {vdd} 1u 1n 1n 40n 1u)
XOSC_BUF OSC_L OSC_DRIVE VDD 0 sg13g2_buf_1

* RESET_B released before the first OSC edge, asserted, then released inside a pulse
VRESET RESET_DRIVE 0 pwl(0 0 0.5u 0 0.501u {vdd} 20.5u {vdd} 20.501u 0 23.015u 0 23.016u {vdd})
XRESET_BUF RESET_B RESET_DRIVE VDD 0 sg13g2_buf_1

XDUT VDDL 0 OSC_L RESET_B READY_L CLKOUT_L ready_logic

* Output loads
* Drivers and loads sit on VDD, so VDDL carries the block's own current.
XREADY_LOAD READY_LOAD READY_L VDD 0 sg13g2_buf_1
XCLKOUT_LOAD CLKOUT_LOAD CLKOUT_L VDD 0 sg13g2_buf_1
XREADY_WIRE READY_L 0 cparasitic c=5f
XCLKOUT_WIRE CLKOUT_L 0 cparasitic c=5f
XOSC_WIRE OSC_L 0 cparasitic c=5f

.control
save v(vdd) v(osc_l) v(reset_b) v(ready_l) v(clkout_l) v(xdut.count_clk) i(vddl_src)
tran 1n 41u 0 5n

meas tran vdd_level avg v(vdd) from=0 to=1u
let half = 0.5 * vdd_level

* Release before the first OSC edge
meas tran t_release when v(reset_b)=half rise=1
meas tran t_osc16 when v(osc_l)=half rise=16 td=t_release
meas tran t_osc17 when v(osc_l)=half rise=17 td=t_release
meas tran t_osc17_fall when v(osc_l)=half fall=1 td=t_osc17
meas tran t_ready when v(ready_l)=half rise=1
meas tran t_clkout when v(clkout_l)=half rise=1
meas tran t_clkout_fall when v(clkout_l)=half fall=1
meas tran clkout_early_max max v(clkout_l) from=t_release to=t_clkout-10n
meas tran count_clk_late_max max v(xdut.count_clk) from=t_ready+50n to=20u
meas tran idd_ready avg i(vddl_src) from=t_osc17 to=t_osc17+3u

let ready_after_osc16_ns = (t_ready - t_osc16) * 1e9
let ready_before_osc17_ns = (t_osc17 - t_ready) * 1e9
let clkout_delay_ns = (t_clkout - t_osc17) * 1e9
let clkout_width_error_pct = 100 * ((t_clkout_fall - t_clkout) / (t_osc17_fall - t_osc17) - 1)
let idd_vddl_na = -idd_ready * 1e9
print ready_after_osc16_ns ready_before_osc17_ns clkout_delay_ns clkout_width_error_pct
print clkout_early_max count_clk_late_max idd_vddl_na

* Assert RESET_B
meas tran t_assert when v(reset_b)=half fall=1
meas tran t_ready_low when v(ready_l)=half fall=1
meas tran clkout_reset_max max v(clkout_l) from=t_assert to=24u
let ready_reset_delay_ns = (t_ready_low - t_assert) * 1e9
print ready_reset_delay_ns clkout_reset_max

* Release inside a pulse
meas tran t_release2 when v(reset_b)=half rise=2
meas tran t_osc16_2 when v(osc_l)=half rise=16 td=t_release2
meas tran t_osc17_2 when v(osc_l)=half rise=17 td=t_release2
meas tran t_osc17_fall_2 when v(osc_l)=half fall=1 td=t_osc17_2
meas tran t_ready_2 when v(ready_l)=half rise=2
meas tran t_clkout_2 when v(clkout_l)=half rise=1 td=t_release2
meas tran t_clkout_fall_2 when v(clkout_l)=half fall=1 td=t_clkout_2
meas tran clkout_early_max_2 max v(clkout_l) from=t_release2 to=t_clkout_2-10n
meas tran count_clk_late_max_2 max v(xdut.count_clk) from=t_ready_2+50n to=41u
let ready_after_osc16_2_ns = (t_ready_2 - t_osc16_2) * 1e9
let ready_before_osc17_2_ns = (t_osc17_2 - t_ready_2) * 1e9
let clkout_delay_2_ns = (t_clkout_2 - t_osc17_2) * 1e9
let clkout_width_error_2_pct = 100 * ((t_clkout_fall_2 - t_clkout_2) / (t_osc17_fall_2 - t_osc17_2) - 1)
print ready_after_osc16_2_ns ready_before_osc17_2_ns clkout_delay_2_ns clkout_width_error_2_pct
print clkout_early_max_2 count_clk_late_max_2

set wr_singlescale
set wr_vecnames
wrdata ready_logic_block.txt v(osc_l) v(reset_b) v(ready_l) v(clkout_l) v(xdut.count_clk) i(vddl_src)
.endc

.end
