* power burst: the macro from power-up, with the front end and the logic on supplies metered apart
.include $ROOT/benches/field.spice
.include $ROOT/circuits/cap_bank.spice
.include $ROOT/circuits/tuner_front.spice
.model tuner_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/tuner_search.vvp"]

* The macro's two levels are wired here by hand, as in gistank_tuner, so that
* each draws through its own meter.

vsup vdd_s 0 PWL(0 0 {ramp} {vdd})
rsup vdd_s vdd 1
vmeter_front vdd vdd_front 0
vmeter_logic vdd vdd_logic 0
vclk clk_s 0 PULSE(0 {vdd} {clk_delay} 2n 2n {clk_period/2-2n} {clk_period})
rclk clk_s clk 100
vpd pd_s 0 PWL(0 {vdd} {release} {vdd} {release+2n} 0)
rpd pd_s pd 100

xfield la lb field coffset=5p
xfront la lb vrect vdd_front 0 en c5 c4 c3 c2 c1 c0 rect_hold rst s_a s_b cmp_clk result ready por_n car tuner_front
xlogic clk car pd por_n result ready c5 c4 c3 c2 c1 c0 en s_a s_b cmp_clk rst rect_hold done vdd_logic 0 tuner_logic
cload vrect 0 200p
iload vrect 0 10u
cpin_done done 0 50f

* wire loads (estimated), as in gistank_tuner
cw_clk clk 0 10f
cw_pd pd 0 10f
cw_en en 0 10f
cw_rst rst 0 10f
cw_s_a s_a 0 10f
cw_s_b s_b 0 10f
cw_cmp_clk cmp_clk 0 10f
cw_hold rect_hold 0 10f
cw_por por_n 0 5f
cw_car car 0 10f

* sleeping pump: VCP on VRECT (see the tune burst)
.ic v(vrect)=3 v(xfront.xbank.xdriver.vcp)=3
