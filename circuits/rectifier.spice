* rectifier: cross-coupled full-wave rectifier with a hold switch to VRECT

.subckt rectifier LA LB VRECT RECT_HOLD VDD VSS

* Ground clamps; W=2 keeps the clamped node above -0.15 V
XNA LA LB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNB LB LA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Cross-coupled PMOS to the internal node. While one node is clamped the
* other's PMOS stays on for the whole half-cycle and also conducts back from
* VINT, so VRECT settles near 0.74 of the swing whatever the size. Small
* devices keep the tank loading (70 kOhm) and the shoot-through at rest low.
XPA LA LB VINT VINT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB LB LA VINT VINT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Output switch, its well on VSEL. While it is held open VINT falls to about
* 1 V twice a cycle, so its gate and well must stay at the higher of VRECT
* and VINT.
XPO VRECT GO VINT VSEL sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* VSEL selector, higher of VRECT and VINT. The VRECT leg is diode-connected:
* with its gate on VINT it would pump charge from each VINT crest through
* the hold capacitor into VRECT (several uA while held).
XPS1 VSEL VRECT VINT VSEL sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPS2 VSEL VSEL VRECT VSEL sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCS VSEL VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22

* level shifter from VDD logic to VSEL
XNI HB RECT_HOLD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPI HB RECT_HOLD VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNL LSB RECT_HOLD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNM LST HB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPL LSB LST VSEL VSEL sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPM LST LSB VSEL VSEL sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* switch driver, GO high opens the switch
XND GO LSB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPD GO LSB VSEL VSEL sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Estimated wire loads
CWI VINT VSS 20f
CWS VSEL VSS 10f
CWG GO VSS 5f
CWH HB VSS 2f
CWL LSB VSS 2f
CWT LST VSS 2f

.ends rectifier
