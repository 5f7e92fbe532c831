* tune window: a front end held at one code, started where the tuned burst left its slow nodes
.include $ROOT/benches/field.spice
.include $ROOT/circuits/cap_bank.spice
.include $ROOT/circuits/tuner_front.spice

.param code=0

vsup vdd 0 {vdd}
xfield la lb field coffset={coffset}
* parked as the macro is after DONE, so the bank pump is idle
xref la lb vrect vdd 0 0 k5 k4 k3 k2 k1 k0 0 vdd 0 0 0 result ready por_n car tuner_front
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

* At ngspice's default of 1 uV the Newton loop took six to seven iterations a
* time point here; at 10 uV it takes three. With KLU a burst takes 16 % less CPU
* than with the default solver. No final code moved with either (design notes).
.options vntol=10u klu
