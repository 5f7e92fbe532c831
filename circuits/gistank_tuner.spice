* gistank-tuner macro: front end and search logic

.subckt gistank_tuner LA LB VRECT VDD VSS PD CLK C5 C4 C3 C2 C1 C0 DONE
xfront LA LB VRECT VDD VSS EN C5 C4 C3 C2 C1 C0 RECT_HOLD RST S_A S_B CMP_CLK RESULT READY POR_N CAR tuner_front
xlogic CLK CAR PD POR_N RESULT READY C5 C4 C3 C2 C1 C0 EN S_A S_B CMP_CLK RST RECT_HOLD DONE VDD VSS tuner_logic

* wire loads (estimated)
cw_clk CLK VSS 10f
cw_pd PD VSS 10f
cw_en EN VSS 10f
cw_rst RST VSS 10f
cw_s_a S_A VSS 10f
cw_s_b S_B VSS 10f
cw_cmp_clk CMP_CLK VSS 10f
cw_hold RECT_HOLD VSS 10f
cw_por POR_N VSS 5f
cw_car CAR VSS 10f
.ends gistank_tuner
