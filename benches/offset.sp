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

* warm-up A cycles, one A cycle, one B cycle, then the strobe
.subckt edges s_a s_b rst rect_hold cmp_clk ready vdd
vrst rst_s 0 PULSE(0 {vdd} 3n 0.2n 0.2n {1u-3.2n} 2u)
vhold hold_s 0 PULSE(0 {vdd} {twarm+1u} 0.2n 0.2n {1u+2.8n} 2u)
vsa sa_s 0 PWL(0 {vdd} {twarm+2u} {vdd} {twarm+2u+0.2n} 0)
vsb sb_s 0 PWL(0 0 {twarm+2u+5n} 0 {twarm+2u+5.2n} {vdd} {twarm+4u} {vdd} {twarm+4u+0.2n} 0)
vck ck_s 0 PWL(0 0 {twarm+4u+1n} 0 {twarm+4u+1.2n} {vdd})
xbrst rst_s 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2
xbhold hold_s 0 0 vdd vdd rect_hold sky130_fd_sc_hd__buf_2
xbsa sa_s 0 0 vdd vdd s_a sky130_fd_sc_hd__buf_2
xbsb sb_s 0 0 vdd vdd s_b sky130_fd_sc_hd__buf_2
xbck ck_s 0 0 vdd vdd cmp_clk sky130_fd_sc_hd__buf_2
.ends edges
.end
