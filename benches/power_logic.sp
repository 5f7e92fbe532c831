* power logic: the search logic as the kit's transistor cells, driven as in a burst
* The front end is left out to keep the run short. Its inputs load the logic
* with estimated wire and gate capacitance, the power-on reset follows the
* bias cell's timing at tt, and the slicer's carrier runs for one pair.
* The comparator stand-in reports READY two delay cells after its strobe,
* which READY then ends, and toggles RESULT on each READY, so it keeps every
* other bit.
.include $ROOT/build/logic/tuner_logic_cells.spice

* ngspice tightens the step control (trtol 1) only in decks with XSPICE
* devices, such as the front end's. At its default of 7 this deck crossed
* CLK edges in steps of 0.5 ns, and flops settled in the wrong state: the
* state flop SEARCH set on a falling edge with its D low, and DONE came ten
* cycles early. Gear at the default skipped a search count instead.
.options trtol=1

vsup vdd_s 0 PWL(0 0 {ramp} {vdd})
rsup vdd_s vdd 1
vmeter_logic vdd vdd_logic 0
vclk clk_s 0 PULSE(0 {vdd} {clk_delay} 2n 2n {clk_period/2-2n} {clk_period})
rclk clk_s clk 100
vpd pd_s 0 PWL(0 {vdd} {release} {vdd} {release+2n} 0)
rpd pd_s pd 100
vpor por_s 0 PWL(0 0 {por} 0 {por+2n} {vdd})
rpor por_s por_n 1k

* Carrier from the slicer's output stage (1k estimated); the bench adds its
* source vcar
rcar car_s car 1k

xready1 cmp_clk 0 0 vdd vdd ready1 sky130_fd_sc_hd__clkdlybuf4s50_1
xready2 ready1 0 0 vdd vdd ready sky130_fd_sc_hd__clkdlybuf4s50_1
xresult ready result_n por_n 0 0 vdd vdd result result_n sky130_fd_sc_hd__dfrbp_1
xlogic clk car pd por_n result ready c5 c4 c3 c2 c1 c0 en s_a s_b cmp_clk rst rect_hold done vdd_logic 0 tuner_logic

* loads: wire and the front end's input gates (estimated)
cl_c5 c5 0 15f
cl_c4 c4 0 15f
cl_c3 c3 0 15f
cl_c2 c2 0 15f
cl_c1 c1 0 15f
cl_c0 c0 0 15f
cl_en en 0 20f
cl_s_a s_a 0 20f
cl_s_b s_b 0 20f
cl_cmp cmp_clk 0 30f
cl_rst rst 0 30f
cl_hold rect_hold 0 15f
cl_done done 0 50f
