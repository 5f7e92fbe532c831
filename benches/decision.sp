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

* Warm-up A cycles, one A cycle, one B cycle, then the decision edge, all
* through the macro's phase cells as transistors. The logic's outputs move
* 2 ns after their clock edge, as they leave d_cosim in a burst, and DEC
* rises on the falling edge before the decision edge.
.include $ROOT/build/logic/tuner_phase.spice
.subckt edges s_a s_b rst rect_hold cmp_clk ready vdd
vclk clk_s 0 PULSE(0 {vdd} 1n 0.2n 0.2n {1u-0.2n} 2u)
vsa sa_s 0 PWL(0 {vdd} {twarm+2u+3n} {vdd} {twarm+2u+3.2n} 0)
vsb sb_s 0 PWL(0 0 {twarm+2u+3n} 0 {twarm+2u+3.2n} {vdd} {twarm+4u+3n} {vdd} {twarm+4u+3.2n} 0)
vdec dec_s 0 PWL(0 0 {twarm+3u+3n} 0 {twarm+3u+3.2n} {vdd})
vhold hold_s 0 PWL(0 0 {twarm+3n} 0 {twarm+3.2n} {vdd})
xbclk clk_s 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
xbsa sa_s 0 0 vdd vdd sa sky130_fd_sc_hd__buf_2
xbsb sb_s 0 0 vdd vdd sb sky130_fd_sc_hd__buf_2
xbdec dec_s 0 0 vdd vdd dec sky130_fd_sc_hd__buf_2
xbhold hold_s 0 0 vdd vdd hold sky130_fd_sc_hd__buf_2
xphase clk 0 0 0 0 0 0 vdd sa sb dec 0 hold 0 ready
+ k5 k4 k3 k2 k1 k0 en_o s_a s_b cmp_clk rst rect_hold done_o vdd 0 tuner_phase
.ends edges
.end
