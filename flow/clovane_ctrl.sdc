# Clovane control logic constraints

current_design clovane_ctrl

# Time the decode against a virtual clock, since it has no clock of its own
set period 10.0
create_clock -name mode_clock -period $period

# Set the pin budgets: 2 ns before and after the decode, nothing for hold
set inputs [all_inputs]
set outputs [all_outputs]
set_input_delay -max 2.0 -clock mode_clock $inputs
set_input_delay -min 0.0 -clock mode_clock $inputs
set_output_delay -max 2.0 -clock mode_clock $outputs
set_output_delay -min 0.0 -clock mode_clock $outputs

# Drive with the bench's 100 ps edges and load with the largest gate load (TGB: the test bus PMOS)
set_input_transition 0.1 $inputs
set_load 0.15 $outputs

# Derate every delay by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05
