# clock_gen constraints

current_design clock_gen

# clock
# Registers capture on both edges of clk4x, so paths between the two halves get
# 18.74 ns, half the period.
create_clock -name clk4x -period 37.48 -waveform {0 18.74} [get_ports clk4x]
set_clock_uncertainty -setup 0.2 [get_clocks clk4x]
set_clock_uncertainty -hold 0.05 [get_clocks clk4x]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk4x rst_n}]
set phases [get_ports {p1m p2m p1s p2s latch shift}]
set_load 0.02 $phases

# reset
# rst_n is asynchronous. Only release_sync[0] can capture its release, and every
# other register holds its reset value until release_sync[1] rises, so removal
# is not timed and recovery keeps a bound on the reset tree.
set_input_delay 0 -clock clk4x [get_ports rst_n]
set_max_delay 10 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# phases
# Each phase goes through the clock drivers' interlock and buffers before the
# switches and must settle within its slot, so it is checked against both edges.
set_output_delay -max 2.0 -clock clk4x $phases
set_output_delay -min 0.2 -clock clk4x $phases
set_output_delay -max 2.0 -clock clk4x -clock_fall -add_delay $phases
set_output_delay -min 0.2 -clock clk4x -clock_fall -add_delay $phases
