current_design hr_counter

# CLOCKS
# OUT is constrained above the fastest test loop (375 MHz).
create_clock -name CLK -period 20 [get_ports clk]
create_clock -name OUT -period 2.5 [get_ports out]

# The window flag crosses each way through two flip-flops, and the clear into the OUT domain
# is an asynchronous reset from a flip-flop, so no path between the clocks is timed.
set_clock_groups -asynchronous -group CLK -group OUT

# INPUTS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk out meas rst_n}]
set_input_delay -clock CLK -max 4 [get_ports {meas rst_n}]
set_input_delay -clock CLK -min 0 [get_ports {meas rst_n}]

# OUTPUTS
# Each output is held to the clock that launches it, or the asynchronous groups leave it untimed.
set_load 0.01 [all_outputs]
set_output_delay -clock CLK -max 4 [get_ports done]
set_output_delay -clock CLK -min 0 [get_ports done]
set_output_delay -clock OUT -max 0.5 [get_ports {count[*] ovf}]
set_output_delay -clock OUT -min 0 [get_ports {count[*] ovf}]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
