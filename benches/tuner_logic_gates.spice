* Search logic as RTL in d_cosim driving the phase gating as digital gates
* (benches/phase_gates.py), whose output cells stay the kit's transistor
* cells. The deck defines the model tuner_rtl and includes the gate netlist.

.subckt tuner_logic clk car pd por_n result ready code_5 code_4 code_3 code_2 code_1 code_0 en s_a s_b cmp_clk rst rect_hold done VDD VSS
ain [clk pd por_n result] [d_clk d_pd d_por_n d_result] tuner_in
artl [d_clk d_pd d_por_n d_result] [c5 c4 c3 c2 c1 c0 en_i sa sb dec park hold done_i] tuner_rtl
xphase clk car c5 c4 c3 c2 c1 c0 en_i sa sb dec park hold done_i ready
+ code_5 code_4 code_3 code_2 code_1 code_0 en s_a s_b cmp_clk rst rect_hold done VDD VSS tuner_phase_gates
.ends tuner_logic

* A single threshold: with a band between in_low and in_high every edge
* passes through an unknown state, which Verilog counts as a second edge.
.model tuner_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
