* Search logic as RTL in d_cosim, its outputs reaching the analog blocks
* through the phase cells as transistors. The deck defines the model tuner_rtl.

.subckt tuner_logic clk pd por_n result ready code_5 code_4 code_3 code_2 code_1 code_0 en s_a s_b cmp_clk rst rect_hold done VDD VSS
ain [clk pd por_n result] [d_clk d_pd d_por_n d_result] tuner_in
artl [d_clk d_pd d_por_n d_result] [d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_en d_sa d_sb d_dec d_park d_hold d_done] tuner_rtl
aout [d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_en d_sa d_sb d_dec d_park d_hold d_done]
+ [c5 c4 c3 c2 c1 c0 en_i sa sb dec park hold done_i] tuner_out
xphase clk c5 c4 c3 c2 c1 c0 en_i sa sb dec park hold done_i ready
+ code_5 code_4 code_3 code_2 code_1 code_0 en s_a s_b cmp_clk rst rect_hold done VDD VSS tuner_phase
.ends tuner_logic

* A single threshold: with a band between in_low and in_high every edge
* passes through an unknown state, which Verilog counts as a second edge.
.model tuner_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
.model tuner_out dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n
