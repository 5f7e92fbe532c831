* Search logic as RTL in d_cosim, its outputs reaching the analog blocks
* through the phase cells as transistors. The deck defines the model tuner_rtl.
* CAR and READY reach the phase cells' flops through bridges with 0.2 ns
* ramps, which the solver steps through: their own edges take under 100 ps
* and fall inside one time step, and the flops then took wrong states.

.subckt tuner_logic clk car pd por_n result ready code_5 code_4 code_3 code_2 code_1 code_0 en s_a s_b cmp_clk rst rect_hold done VDD VSS
ain [clk pd por_n result] [d_clk d_pd d_por_n d_result] tuner_in
artl [d_clk d_pd d_por_n d_result] [d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_en d_sa d_sb d_dec d_park d_hold d_done] tuner_rtl
aout [d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_en d_sa d_sb d_dec d_park d_hold d_done]
+ [c5 c4 c3 c2 c1 c0 en_i sa sb dec park hold done_i] tuner_out
aedge_in [car ready] [d_car d_ready] edge_in
aedge_out [d_car d_ready] [car_ramp ready_ramp] tuner_out
xcar_load car VSS VSS VDD VDD car_load_open sky130_fd_sc_hd__clkbuf_2
xready_load ready VSS VSS VSS VSS VDD VDD ready_load_open sky130_fd_sc_hd__dfrtp_1
xphase clk car_ramp c5 c4 c3 c2 c1 c0 en_i sa sb dec park hold done_i ready_ramp
+ code_5 code_4 code_3 code_2 code_1 code_0 en s_a s_b cmp_clk rst rect_hold done VDD VSS tuner_phase
.ends tuner_logic

* A single threshold: with a band between in_low and in_high every edge
* passes through an unknown state, which Verilog counts as a second edge.
.model tuner_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
.model tuner_out dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n
.model edge_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p)
