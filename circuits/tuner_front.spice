* gistank-tuner analog front end: the five blocks wired, without the logic

.subckt tuner_front LA LB VRECT VDD VSS EN C5 C4 C3 C2 C1 C0 RECT_HOLD RST S_A S_B CMP_CLK RESULT READY POR_N CAR
* The charge pump of the bank runs on the detector reset, which toggles only
* during a burst
xbank LA LB VRECT VDD VSS C0 C1 C2 C3 C4 C5 RST EN cap_bank
xrect LA LB VRECT RECT_HOLD VDD VSS rectifier
xdet LA LB VBN VBDIV RST S_A S_B CA CB CAR EN VDD VSS peak_detector
xcmp CA CB CMP_CLK RESULT READY VDD VSS comparator
xbias EN VBN VBDIV POR_N VDD VSS bias

* wire loads (estimated)
cw_la LA VSS 40f
cw_lb LB VSS 40f
cw_vbn VBN VSS 5f
cw_vbdiv VBDIV VSS 5f
cw_ca CA VSS 3f
cw_cb CB VSS 3f
cw_result RESULT VSS 3f
cw_ready READY VSS 3f
cw_car CAR VSS 3f
.ends tuner_front
