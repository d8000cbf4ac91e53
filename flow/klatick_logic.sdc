# Ready logic constraints

current_design klatick_logic

# OSC at its shortest period and narrowest high phase
set clk_period 630
create_clock -name osc -period $clk_period -waveform {0 20} [get_ports osc]
set_clock_uncertainty 0.1 [get_clocks osc]

# Neighbouring blocks
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [all_inputs]
set_load 0.01 [all_outputs]

# RESET_B changes only while OSC is low. The power control lets EN fall only then, and
# it releases RESET_B a whole ramp before the first OSC pulse.
set_input_delay -clock osc -clock_fall -max 100 [get_ports reset_b]
set_input_delay -clock osc -clock_fall -min 0 [get_ports reset_b]

# Isolation gates behind the outputs
set_output_delay -clock osc -max 20 [all_outputs]
set_output_delay -clock osc -min 0 [all_outputs]

# Derate cells and nets by 5%
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05
