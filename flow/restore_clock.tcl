# Constraints again after global routing

# The flow's reference-clock step recreates OSC with a 50% duty before it writes the
# routing SDC. Read the constraints again, so that routing and the final timing keep
# the 20 ns high phase.
read_sdc $::env(KLATICK_SDC)
set_propagated_clock [all_clocks]
