* Ready logic and clock gates
.subckt ready_logic VDDL VSS OSC_L RESET_B READY_L CLKOUT_L

* Output clock gate
* Its latch is transparent only while OSC_L is low, so READY_L rising inside a pulse opens CLKOUT_L at the next one.
XOUTPUT_GATE CLKOUT_L OSC_L READY_L VDDL VSS sg13g2_lgcp_1  $ smallest kit gate, drives one output buffer

* Counter clock gate
XREADY_INV COUNT_ENABLE READY_L VDDL VSS sg13g2_inv_1  $ smallest kit inverter, one gate load
XCOUNT_GATE COUNT_CLK OSC_L COUNT_ENABLE VDDL VSS sg13g2_lgcp_1  $ stops the counter clock once ready

* Counter inputs
* Both thresholds sit at half the supply so that no unknown band exists, since the counter would take 0 to x to 1 as two clock edges.
ACOUNT_IN [COUNT_CLK RESET_B] [count_clk_d reset_b_d] ready_logic_adc
.model ready_logic_adc adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=0.1n fall_delay=0.1n

* Counter
* The output delay stands in for the clock-to-output delay of the counter's flops.
ACOUNTER [count_clk_d reset_b_d] [ready_d] ready_logic_counter
.model ready_logic_counter d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/clock_ready.vvp"] delay=0.3n

* Counter output
ACOUNT_OUT [ready_d] [READY_RAW] ready_logic_dac
.model ready_logic_dac dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=0.2n t_fall=0.2n
XREADY_BUF READY_L READY_RAW VDDL VSS sg13g2_buf_1  $ kit driver for READY_L, so no bridge drives a block

.ends ready_logic
