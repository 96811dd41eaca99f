current_design bif_trim

# CLOCK
# The register bus clock, 50 MHz.
create_clock -name clk -period 20.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DRIVERS AND LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.05 [all_outputs]

# BUS INPUTS
# Write enable, data and the reset release come from the bus registers on the same clock, valid within
# half a period of the edge and held for 1 ns after it.
set bus_inputs [get_ports {we wdata[*] rst_n}]
set_input_delay -clock clk -max 10.0 $bus_inputs
set_input_delay -clock clk -min 1.0 $bus_inputs

# TRIM OUTPUTS
# The trim code only sets the bias DAC, which has no clock of its own. It is given half a period to reach
# the DAC's switches, so the delay is still bounded.
set_output_delay -clock clk -max 10.0 [get_ports {trim[*]}]
set_output_delay -clock clk -min 0.0 [get_ports {trim[*]}]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
