current_design cmult_seq

# CLOCK
create_clock -name clk -period 30517.578 [get_ports clk]

# ON-CHIP VARIATION
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
# The testbenches feed every input through 1 kOhm with 5 ns edges. The flow then reports the first
# cell behind each input over the cells' 1.5 ns limit, which no buffer can mend. The kit's cells
# are simulated with these edges in every bench of cmult_top.
set_input_transition 5.0 [all_inputs]

# en and rst_n only clear the flops (through run_n = en & rst_n) and gate boost and boostl
# directly. Both are asynchronous to clk, so no input delay is meaningful. A release that misses
# recovery delays bias_on by one period, which the next stage absorbs because it samples half
# a period later.
set_false_path -from [get_ports {en rst_n}]

# OUTPUTS
# The outputs switch analog gates and are not sampled by timed logic, so they carry a load
# (switch gates and the 10 fF control route) and no output delay.
set_load 0.03 [all_outputs]
