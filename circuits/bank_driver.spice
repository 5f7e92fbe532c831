* bank_driver: level shifters, gate drivers, doubler, VSUP selector and TAP divider of the bank

.subckt bank_driver VRECT VDD VSS C0 C1 C2 C3 C4 C5 PUMP EN D0 D1 D2 D3 D4 D5 TAP

* Pump clock, PKA in phase with PUMP while EN is high, both low while it
* is low. The series PMOS are W=6: at W=4 the pump's load slowed the rising
* edges to 16 ns and VCP fell 50 mV below the old inverters' at 1.5 V VRECT.
XNEI ENB EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPEI ENB EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNK1 PKB PUMP VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNK3 PKB ENB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPK1 PKB PUMP NK1 VDD sky130_fd_pr__pfet_01v8 W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPK3 NK1 ENB VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XNK2 PKA PKB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNK4 PKA ENB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPK2 PKA PKB NK2 VDD sky130_fd_pr__pfet_01v8 W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPK4 NK2 ENB VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* Cross-coupled doubler, VCP near 2 VDD: 5 pF flying and 5 pF hold reach
* 3 V in four cycles at ss. The flying plates face the clock drivers, so
* their bottom-plate parasitic costs only clock charge. The switches take
* their gates from a small unloaded doubler (Q1, Q2); gated from the flying
* nodes themselves they crawled up at 0.3 V a cycle while the load dragged
* those nodes down.
XCG1 Q1 PKA sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCG2 Q2 PKB sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XNG1 Q1 Q2 VDD VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNG2 Q2 Q1 VDD VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCK1 F1 PKA sky130_fd_pr__cap_mim_m3_1 W=25 L=25 m=4
XCK2 F2 PKB sky130_fd_pr__cap_mim_m3_1 W=25 L=25 m=4
XNP1 F1 Q2 VDD VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNP2 F2 Q1 VDD VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPP1 F1 Q2 VCP VCP sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPP2 F2 Q1 VCP VCP sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Start-up helpers. The PMOS conduct only once VCP is a threshold above
* VDD; below that these NMOS pass the flying nodes up to about 2 V.
XNH1 F1 Q1 VCP VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNH2 F2 Q2 VCP VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCP VCP VSS sky130_fd_pr__cap_mim_m3_1 W=25 L=25 m=4

* Sleep release. While EN is low VCP is switched onto VRECT, so VSUP takes
* its sleeping value within a microsecond of DONE instead of draining with
* the hold capacitor through the TAP divider. Q1 and Q2 are grounded then:
* a doubler left with its gates high feeds a collapsed VRECT from VDD
* through VCP. With both clocks low the first edge of a burst is a rising
* one, so no pump node is kicked below ground. Going to sleep draws 5 to
* 14 pC from VRECT as the flying plates join VCP.
* Q1, Q2 held low, minimum size
XNQ1 Q1 ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNQ2 Q2 ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* level shifter onto VSUP, sized as the bit drivers'
XNE1 GRB EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNE2 GREL ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPE1 GRB GREL VSUP VSUP sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPE2 GREL GRB VSUP VSUP sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* Release gate. The PMOS well sits on VSUP, never below VCP or VRECT by
* more than the selector's drop; L=1 keeps its leakage from the pump small.
* The NMOS passes a VRECT too low for the PMOS.
XPRL VCP GREL VRECT VSUP sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNRL VCP GRB VRECT VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* With VCP tied to VRECT the selector comparator sits at its balance point,
* and VSUP sagged 20 mV below both at ss, so sleep turns the VRECT side on.
XNSR SELR ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* VSUP selector. The cross-coupled pair alone leaves a dead zone of one
* PMOS threshold around VRECT = VCP, where VSUP hangs a diode below both,
* so a threshold-matched comparator drives a second pair.
XPS1 VSUP VCP VRECT VSUP sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPS2 VSUP VRECT VCP VSUP sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPR VSUP SELR VRECT VSUP sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPC VSUP SELC VCP VSUP sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCS VSUP VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22

* Selector comparator. SELR rises to VCP when VCP is the higher, SELC to
* VRECT when VRECT is; each input PMOS sits in its own well.
XMA NA NA VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB SELR NA VCP VCP sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC NC NC VCP VCP sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD SELC NC VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSA NA NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSB SELR NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSC NC NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSD SELC NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Comparator bias, sinks at 1/10. The VSUP leg sees VDD across it whenever
* the pump supplies and VRECT - VDD in sleep. The leg from VDD conducts only
* while PUMP is low, so it starts the comparator before VSUP has risen
* above VDD and draws nothing while PUMP is static.
XPBM1 NBM1 VDD VSUP VSUP sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPBM2 NBM2 VDD NBM1 VSUP sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPBM3 NBM3 VDD NBM2 VSUP sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPBM4 NB VDD NBM3 VSUP sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPBK1 NBK1 PUMP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPBK2 NB PUMP NBK1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNR NB NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Switch-node bias at VSUP/3 from three equal diode-connected PMOS, each in
* its own well. L=2 gives 0.6 uA at 3.9 V, stiff enough that the
* current the switch nodes rectify does not move TAP over tens of us.
XPB1 TAP1 TAP1 VSUP VSUP sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPB2 TAP TAP TAP1 TAP1 sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPB3 VSS VSS TAP TAP sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCT TAP VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22

* Gate drivers: input inverter on VDD, level shifter and inverter on VSUP
XNI0 CB0 C0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPI0 CB0 C0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNL0 LB0 C0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNM0 LT0 CB0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPL0 LB0 LT0 VSUP VSUP sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPM0 LT0 LB0 VSUP VSUP sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XND0 D0 LB0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD0 D0 LB0 VSUP VSUP sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

XNI1 CB1 C1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPI1 CB1 C1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNL1 LB1 C1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNM1 LT1 CB1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPL1 LB1 LT1 VSUP VSUP sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPM1 LT1 LB1 VSUP VSUP sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XND1 D1 LB1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD1 D1 LB1 VSUP VSUP sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

XNI2 CB2 C2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPI2 CB2 C2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNL2 LB2 C2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNM2 LT2 CB2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPL2 LB2 LT2 VSUP VSUP sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPM2 LT2 LB2 VSUP VSUP sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XND2 D2 LB2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD2 D2 LB2 VSUP VSUP sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

XNI3 CB3 C3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPI3 CB3 C3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNL3 LB3 C3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNM3 LT3 CB3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPL3 LB3 LT3 VSUP VSUP sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPM3 LT3 LB3 VSUP VSUP sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XND3 D3 LB3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD3 D3 LB3 VSUP VSUP sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bits 4 and 5 drive about 1 and 2 pF of gate
XNI4 CB4 C4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPI4 CB4 C4 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNL4 LB4 C4 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNM4 LT4 CB4 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPL4 LB4 LT4 VSUP VSUP sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPM4 LT4 LB4 VSUP VSUP sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XND4 D4 LB4 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPD4 D4 LB4 VSUP VSUP sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

XNI5 CB5 C5 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPI5 CB5 C5 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNL5 LB5 C5 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNM5 LT5 CB5 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPL5 LB5 LT5 VSUP VSUP sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPM5 LT5 LB5 VSUP VSUP sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XND5 D5 LB5 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPD5 D5 LB5 VSUP VSUP sky130_fd_pr__pfet_g5v0d10v5 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Estimated wire loads
CWD0 D0 VSS 2f
CWD1 D1 VSS 2f
CWD2 D2 VSS 2f
CWD3 D3 VSS 2f
CWD4 D4 VSS 2f
CWD5 D5 VSS 2f
CWS VSUP VSS 20f
CWP VCP VSS 10f
CWF1 F1 VSS 10f
CWF2 F2 VSS 10f
CWQ1 Q1 VSS 5f
CWQ2 Q2 VSS 5f
CWKA PKA VSS 10f
CWKB PKB VSS 10f
CWEB ENB VSS 3f
CWK1 NK1 VSS 1f
CWK2 NK2 VSS 1f
* Without a load this stack node takes the quasi-static channel charge of
* both L=20 gates and swings to -10 V on a PUMP edge in ngspice.
CWBK NBK1 VSS 5f
CWRB GRB VSS 3f
CWRL GREL VSS 3f
CWR SELR VSS 3f
CWC SELC VSS 3f
CWNA NA VSS 2f
CWNC NC VSS 2f
CWNB NB VSS 2f
CWT TAP VSS 20f
CWT1 TAP1 VSS 2f
CWL0 LB0 VSS 2f
CWL1 LB1 VSS 2f
CWL2 LB2 VSS 2f
CWL3 LB3 VSS 2f
CWL4 LB4 VSS 2f
CWL5 LB5 VSS 2f
CWM0 LT0 VSS 2f
CWM1 LT1 VSS 2f
CWM2 LT2 VSS 2f
CWM3 LT3 VSS 2f
CWM4 LT4 VSS 2f
CWM5 LT5 VSS 2f
CWB0 CB0 VSS 2f
CWB1 CB1 VSS 2f
CWB2 CB2 VSS 2f
CWB3 CB3 VSS 2f
CWB4 CB4 VSS 2f
CWB5 CB5 VSS 2f

.ends bank_driver
