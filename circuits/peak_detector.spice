* peak_detector: 1/4 MIM divider, source-follower peak detector with reset, two sample-and-hold capacitors, carrier slicer
.subckt peak_detector LA LB VBN VBDIV RST S_A S_B CA CB CAR EN VDD VSS

* divider on LA, unit 0.25 pF
XCT MID LA sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCB1 MID VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCB2 MID VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCB3 MID VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* dummy divider on LB
XDT MIDB LB sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XDB1 MIDB VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XDB2 MIDB VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XDB3 MIDB VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* divider bias, 200 k with 1 pF is 0.2 us
* The dummy returns to the slicer's own level, not VBDIV, so that a change of
* tank swing pushes only one divider's charge into the soft VBDIV node.
XRM MID VBDIV VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRD MIDB VSL VSS sky130_fd_pr__res_high_po w=0.35 l=200
XCV VBDIV VSS sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6

* follower, drain open in reset
XMD FD RST VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMF FD MID P VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pull-down, 6.4 nA from the 100 nA reference
* Four long devices in series, because W=0.42 at L=20 fails the model's
* parameter check at ss.
XMP1 P VBN NP1 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2 NP1 VBN NP2 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP3 NP2 VBN NP3 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP4 NP3 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset, long for low leakage
XMR P RST VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sample switch A
XNA P S_A CA VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPA P SAN CA VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIAN SAN S_A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XIAP SAN S_A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.2 ps=2.2

* sample switch B
XNB P S_B CB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB P SBN CB VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIBN SBN S_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XIBP SBN S_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.2 ps=2.2

* hold capacitors, 1.5 pF
XCA CA VSS sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2
XCBH CB VSS sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2

* carrier slicer on the dummy divider
* MIDB rests at the switching level of a diode-connected replica of the
* slicing inverter, so CAR rises each time LB climbs through its mean, at
* every corner and down to a 1.2 V tank. Long devices keep the replica near
* 0.3 uA at tt; the footers cut both inverters off in power-down.
XMRP VSL VSL VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMRN VSL VSL NR VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMRE NR EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* holds VSL against MIDB's swing through XRD
XCSL VSL VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XMIP SL1 MIDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMIN SL1 MIDB NI VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMIE NI EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIU SL1 EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4

* output inverter, long against the crowbar current of the slow input
XMSOP CAR SL1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.2 ps=2.2
XMSON CAR SL1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4

* estimated wire loads
CWMID MID VSS 5f
CWMIDB MIDB VSS 5f
CWVB VBDIV VSS 5f
CWFD FD VSS 2f
CWP P VSS 5f
CWNP NP2 VSS 2f
CWSAN SAN VSS 2f
CWSBN SBN VSS 2f
CWCA CA VSS 3f
CWCB CB VSS 3f
CWVSL VSL VSS 2f
CWSL1 SL1 VSS 2f
.ends peak_detector
