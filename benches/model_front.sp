* model front: the front end at one code, driven across the coil terminals by a sine of fixed peak, one A cycle
.include $ROOT/circuits/cap_bank.spice
.include $ROOT/circuits/tuner_front.spice

vsup vdd 0 {vdd}

* A floating drive leaves the tank's common mode to the rectifier's clamps,
* as the coil does, so their charge losses count in the drive's current.
vdrive la lb SIN(0 {vpk} 13.56meg)
rleak_a la 0 1g
rleak_b lb 0 1g
xdut la lb vrect vdd 0 vdd k5 k4 k3 k2 k1 k0 rect_hold rst s_a 0 0 result ready por_n tuner_front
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

* One A cycle: P reset and the rectifier feeding for 1 us, then P acquiring
* with the rectifier held; S_A opens at 2 us.
vrst rst_s 0 PWL(0 {vdd} 1u {vdd} 1.0002u 0)
vhold hold_s 0 PWL(0 0 1.003u 0 1.0032u {vdd})
vsa sa_s 0 PWL(0 {vdd} 2u {vdd} 2.0002u 0)
xbrst rst_s 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2
xbhold hold_s 0 0 vdd vdd rect_hold sky130_fd_sc_hd__buf_2
xbsa sa_s 0 0 vdd vdd s_a sky130_fd_sc_hd__buf_2
