# levcal4_cal constraints, 100 MHz logic clock
current_design levcal4_cal

# clocks
create_clock -name clk -period 10.0 [get_ports clk]
create_clock -name clkdiv -period 32.0 [get_ports clkdiv]

# CLKDIV is CLK/16 from the macro and has no phase relation to clk. It only
# clocks the flag flop, whose output crosses into clk through flag_pipe, and
# flag_clear comes back as an asynchronous clear that is held for eight
# cycles before flag_pipe is read. Neither crossing carries a synchronous
# path, so the two clocks are timed apart.
set_clock_groups -asynchronous -group [get_clocks clk] -group [get_clocks clkdiv]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_load 0.010 [all_outputs]

# THERM comes from the macro's first rank on the sample clock, asynchronous
# to clk, and rst_n is released through reset_pipe. Both are referred to clk
# only so that a bound holds: the mux from THERM to the first synchronizer
# flop, and the reset to reset_pipe, get half a period with no hold check.
set asynchronous_inputs [get_ports {therm[*] rst_n}]
set_input_delay 0.0 -clock clk $asynchronous_inputs
set_max_delay 5.0 -ignore_clock_latency -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs

# The analog side settles for 80 ns after cal or trim moves, so the outputs
# only need to be stable early in the cycle.
set_output_delay 2.0 -clock clk [get_ports {cal trim[*] done cal_error}]
