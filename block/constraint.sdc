# ==========================================================================
# constraint.sdc
# Input-to-output timing of the subtractor blocks
# ==========================================================================

# Virtual clock
# The blocks hold no register, so a clock with no port times every input
# to every output, and the path delay is the arrival at the output.
set period 5.0
create_clock -name vclk -period $period

set_input_delay  0.0 -clock vclk [all_inputs]
set_output_delay 0.0 -clock vclk [all_outputs]

# Port conditions
# The input slew and the output load are those of the Liberty
# comparison point and of one gate input with its wire.
set_input_transition 0.0966 [all_inputs]
set_load             0.005  [all_outputs]
