* model front: the front end at one code, driven across the coil terminals by a sine of fixed peak, one A cycle
.include $ROOT/circuits/cap_bank.spice
.include $ROOT/circuits/tuner_front.spice

vsup vdd 0 {vdd}

* A floating drive leaves the tank's common mode to the rectifier's clamps,
* as the coil does, so their charge losses count in the drive's current.
vdrive la lb SIN(0 {vpk} 13.56meg)
rleak_a la 0 1g
rleak_b lb 0 1g
xdut la lb vrect vdd 0 vdd k5 k4 k3 k2 k1 k0 rect_hold rst s_a 0 0 result ready por_n car tuner_front
cload vrect 0 200p
iload vrect 0 10u

* code bits through kit buffers
vk0 s0 0 {vdd * (code - 2 * floor(code / 2))}
vk1 s1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vk2 s2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vk3 s3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vk4 s4 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
vk5 s5 0 {vdd * floor(code / 32)}
xbk0 s0 0 0 vdd vdd k0 sky130_fd_sc_hd__buf_2
xbk1 s1 0 0 vdd vdd k1 sky130_fd_sc_hd__buf_2
xbk2 s2 0 0 vdd vdd k2 sky130_fd_sc_hd__buf_2
xbk3 s3 0 0 vdd vdd k3 sky130_fd_sc_hd__buf_2
xbk4 s4 0 0 vdd vdd k4 sky130_fd_sc_hd__buf_2
xbk5 s5 0 0 vdd vdd k5 sky130_fd_sc_hd__buf_2

* One A cycle as tuner_phase times it: P in reset and the rectifier feeding
* until the first rising edge of CAR after 1 us, then P acquiring with the
* rectifier held; S_A opens 11 edges of CAR later. A shift register of
* digital flops, with about the kit flop's delay, counts the edges. With
* XSPICE devices in the deck ngspice tightens trtol to 1, which costs about
* 6 CPU seconds a run at tt.
varm arm_s 0 PWL(0 0 1u 0 1.0002u {vdd})
ain [arm_s car] [d_arm d_car] front_in
.model front_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
.model count_ff d_dff(clk_delay=0.1n rise_delay=0.2n fall_delay=0.2n)
aq0 d_arm d_car NULL NULL q0 q0_n count_ff
aq1 q0 d_car NULL NULL q1 NULL count_ff
aq2 q1 d_car NULL NULL q2 NULL count_ff
aq3 q2 d_car NULL NULL q3 NULL count_ff
aq4 q3 d_car NULL NULL q4 NULL count_ff
aq5 q4 d_car NULL NULL q5 NULL count_ff
aq6 q5 d_car NULL NULL q6 NULL count_ff
aq7 q6 d_car NULL NULL q7 NULL count_ff
aq8 q7 d_car NULL NULL q8 NULL count_ff
aq9 q8 d_car NULL NULL q9 NULL count_ff
aq10 q9 d_car NULL NULL q10 NULL count_ff
aq11 q10 d_car NULL NULL q11 q11_n count_ff
aout [q0_n q0 q11_n] [rst_s hold_s sa_s] front_out
.model front_out dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n
xbrst rst_s 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2
xbhold hold_s 0 0 vdd vdd rect_hold sky130_fd_sc_hd__buf_2
xbsa sa_s 0 0 vdd vdd s_a sky130_fd_sc_hd__buf_2
