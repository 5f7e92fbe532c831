decision: decision error of detector and comparator with the macro's own switching sequence
* As the offset deck, but the sample switches, P's reset and the strobe come
* from the phase cells as transistors, so the switch that closes after the
* strobe disturbs the comparator's inputs exactly as in a burst. Run without
* mismatch, the flip point is the sequence's systematic error.

.include $ROOT/benches/decision_common.spice
.param carrier_deg=0

* The phase cells' disturbance after the strobe settles decisions near the
* flip, and at ff the latch's early difference leans the wrong way, so the
* first guess reads C_A minus C_B at the strobe instead.
.csparam guess_latch=0
.csparam guess_gain=-0.16
.csparam t_max=1n

* The phase cells as the kit's transistor cells. The slicer's and the
* comparator's edges take under 100 ps and fall inside one time step, and
* the flops that they clock then took wrong states (design notes), so CAR
* and READY reach the phase cells through bridges whose 0.2 ns ramps the
* solver steps through; each keeps the load of the cell that it drives.
.include $ROOT/build/logic/tuner_phase.spice
.subckt phase_cells clk car sa sb dec hold ready s_a s_b cmp_clk rst rect_hold vdd
aedge_in [car ready] [d_car d_ready] edge_in
aedge_out [d_car d_ready] [car_ramp ready_ramp] edge_out
xcar_load car 0 0 vdd vdd car_load_open sky130_fd_sc_hd__clkbuf_2
xready_load ready 0 0 0 0 vdd vdd ready_load_open sky130_fd_sc_hd__dfrtp_1
xphase clk car_ramp 0 0 0 0 0 0 vdd sa sb dec 0 hold 0 ready_ramp
+ k5 k4 k3 k2 k1 k0 en_o s_a s_b cmp_clk rst rect_hold done_o vdd 0 tuner_phase
.ends phase_cells
.model edge_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p)
.model edge_out dac_bridge(out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n)
.end
