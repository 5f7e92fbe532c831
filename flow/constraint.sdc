# Search logic and phase gating at 500 kHz. Port delays count from the mean
# clock arrival at the registers once the tree is built ('signoff help timing').
source /opt/signoff/sdc.tcl

create_clock -name CLK -period 2000 [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks CLK]
set_clock_uncertainty -hold 0.1 [get_clocks CLK]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports {clk pd por_n}]
# The comparator's latch and READY gate drive about as an inv_1
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 [get_ports {result ready}]
# 10 fF of wire (circuits/gistank_tuner.spice) and the analog blocks' gates
set_load 0.02 [all_outputs]

set outside [at_mean_arrival CLK]

# RESULT moves only after a strobe, which comes a few delay cells after
# CLK's rising edge; the comparator then decides within tens of ns.
set_input_delay {*}$outside -max 50 [get_ports result]
set_input_delay {*}$outside -min 1 [get_ports result]
set_output_delay {*}$outside 0 [all_outputs]

# The analog blocks act within the cycle: each output settles within
# 100 ns of the edge that launched it.
set_max_delay 100 -to [all_outputs]

# PD and POR_N clear the flops at once. Their release needs no timing: the
# synchroniser's first stage takes it, and every other flop's D equals its
# reset value until the second stage rises.
set_max_delay 20 -ignore_clock_latency -from [get_ports {pd por_n}]
set_false_path -hold -from [get_ports {pd por_n}]

# READY is the comparator's self-timed handshake into the phase gating.
set_max_delay 5 -ignore_clock_latency -from [get_ports ready]
set_false_path -hold -from [get_ports ready]
