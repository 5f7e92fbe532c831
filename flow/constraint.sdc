# Search logic and phase gating at 500 kHz, and the acquisition count on the
# 13.56 MHz carrier. Port delays count from the mean clock arrival at the
# registers once the tree is built ('signoff help timing').
source /opt/signoff/sdc.tcl

create_clock -name CLK -period 2000 [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks CLK]
set_clock_uncertainty -hold 0.1 [get_clocks CLK]
# The detector's slicer runs only while EN is high. Its edges move with noise
# and with the slicer's delay as the swing changes; the count is cleared while
# a code change rings out.
set car_period 73.746
create_clock -name CAR -period $car_period [get_ports car]
set_clock_uncertainty -setup 0.5 [get_clocks CAR]
set_clock_uncertainty -hold 0.1 [get_clocks CAR]
# READY clocks u_decided once a decision. No path starts and ends on it, so
# it needs no uncertainty.
create_clock -name READY -period 2000 [get_ports ready]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports {clk pd por_n}]
# The comparator's latch and READY gate drive about as an inv_1
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 [get_ports {result ready}]
# The slicer's last inverter, 0.84/0.42 um, drives about as a clkinv_1
set_driving_cell -lib_cell sky130_fd_sc_hd__clkinv_1 [get_ports car]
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

# READY is the comparator's self-timed handshake: within 5 ns the flop it
# clocks ends the strobe and starts the hand-over. Counted from the flop's
# clock pin, which leaves out READY's own wire (0.04 ns at the slow corner).
set_max_delay 5 -ignore_clock_latency -from [get_clocks READY] -to [all_outputs]
set_false_path -hold -from [get_clocks READY]

# u_decided's clear ends with the gated clock that starts the strobe, and DEC
# moved on the falling edge before, so both are in place before READY can
# rise; the next falling edge clears the flop again. The bound is the
# outputs' 100 ns.
set_max_delay 100 -ignore_clock_latency -from [get_clocks CLK] -to [get_clocks READY]
set_false_path -hold -from [get_clocks CLK] -to [get_clocks READY]

# CLK and the carrier are unrelated. EN and the count's clear reach u_acq
# within a carrier period of CLK's edge, so an acquisition starts at most one
# carrier edge late, which is harmless.
set_max_delay $car_period -ignore_clock_latency -from [get_clocks CLK] -to [get_clocks CAR]
set_false_path -hold -from [get_clocks CLK] -to [get_clocks CAR]
# The outputs that the count moves change at any point of CLK's cycle; they
# keep the 100 ns from their carrier edge.
set_false_path -hold -from [get_clocks CAR] -to [all_outputs]
