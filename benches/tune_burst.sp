* tune burst: the macro from PD release to DONE, then its tuned swing
.include $ROOT/benches/field.spice
.include $ROOT/circuits/cap_bank.spice
.include $ROOT/circuits/tuner_front.spice
.include $ROOT/circuits/gistank_tuner.spice
.model tuner_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/tuner_search.vvp"]

* supply ramp, clock and power-down
vsup vdd_s 0 PWL(0 0 {ramp} {vdd})
rsup vdd_s vdd 1
vclk clk_s 0 PULSE(0 {vdd} {clock_delay} 2n 2n {clock_period/2-2n} {clock_period})
rclk clk_s clk 100
vpd pd_s 0 PWL(0 {vdd} {release} {vdd} {release+2n} 0)
rpd pd_s pd 100

xfield la lb field coffset={coffset}
xdut la lb vrect vdd 0 pd clk c5 c4 c3 c2 c1 c0 done gistank_tuner
cload vrect 0 200p
iload vrect 0 10u
cpin_done done 0 50f

* The sleeping pump holds VCP on VRECT. Left to the operating point, with VDD
* at 0 its hold capacitor is undefined: one netlist found 0.68 V and another
* 3.0 V, and TAP carried the difference through the whole burst.
.ic v(vrect)={vrect_start} v(xdut.xfront.xbank.xdriver.vcp)={vrect_start}

* At ngspice's default of 1 uV the Newton loop took six to seven iterations a
* time point here; at 10 uV it takes three. With KLU a burst takes 16 % less CPU
* than with the default solver. No final code moved with either (design notes).
.options vntol=10u klu
