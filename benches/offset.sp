offset: detector and comparator offset, found by stepping the field between the A and B samples
* The source amplitude steps by `step` just after the A sample is held, and a
* search over `step` finds where the comparator's decision flips. One run is
* one mismatch sample.

.include $ROOT/benches/decision_common.spice

* carrier phase at time zero, in degrees; the edges stay where they are
.param phase_deg=0
.param carrier_deg={phase_deg}

* first guess: latch difference 4 ns after the strobe, per volt of step (tt)
.csparam guess_latch=1
.csparam guess_gain=2.9
* A 2 ns step moved the flip by one cell of the search's grid (0.7 mV at
* the tank) and saves a quarter of the CPU of 30 samples; the decision deck
* keeps 1 ns.
.csparam t_max=2n

* The phase gating as digital gates with delays measured at tt, where the
* mismatch rows run; the cells that drive the detector and comparator stay
* the kit's transistor cells.
.include $ROOT/build/logic/tuner_phase_gates_tt.spice
.subckt phase_cells clk car sa sb dec hold ready s_a s_b cmp_clk rst rect_hold vdd
ain [sa sb dec hold vdd 0] [d_sa d_sb d_dec d_hold d_one d_zero] phase_in
xphase clk car d_zero d_zero d_zero d_zero d_zero d_zero d_one d_sa d_sb d_dec d_zero d_hold d_zero ready
+ k5 k4 k3 k2 k1 k0 en_o s_a s_b cmp_clk rst rect_hold done_o vdd 0 tuner_phase_gates
.ends phase_cells
.end
