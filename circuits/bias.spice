* bias: beta-multiplier reference with start-up and enable, divider bias, power-on reset
.subckt bias EN VBN VBDIV POR_N VDD VSS

* enable inverter
XMEP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.2 ps=2.2
XMEN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4

* beta multiplier, 100 nA a branch
* XMN1 is the reference device that the detector mirrors (w=1 l=4 at 100 nA).
XMN1 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2 VBP VBN NS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
XMP1 VBN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* 525 kOhm, five segments
XRB1 NS RB1 VSS sky130_fd_pr__res_high_po w=0.35 l=105
XRB2 RB1 RB2 VSS sky130_fd_pr__res_high_po w=0.35 l=105
XRB3 RB2 RB3 VSS sky130_fd_pr__res_high_po w=0.35 l=105
XRB4 RB3 RB4 VSS sky130_fd_pr__res_high_po w=0.35 l=105
XRB5 RB4 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=105

* divider bias, follower on a diode replica
* The replica diode's drop falls with temperature while the PTAT current lifts it,
* so VBDIV stays inside 0.45 to 0.6 V. The follower slews the detector's decoupling
* capacitors up at once and leaves about 90 kOhm at 400 nA.
XMP3 VG VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFR VG VG VR VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN4 VR VR VSS VSS sky130_fd_pr__nfet_01v8 w=1.25 l=1 ad=0.36 as=0.36 pd=3.08 ps=3.08
XMF VDD VG VBDIV VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSK VBDIV VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4

* power-down clamps
XMPD VBP EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.2 ps=2.2
XMND1 VBN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.2 ps=2.2
XMND2 VBDIV ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.2 ps=2.2
XMND3 VG ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4

* start-up
* KICK is precharged while EN is low and follows VDD through XCK on a supply ramp.
* Once VBN is up, XMKD holds it at ground, so nothing flows when running.
XMKP KICK EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
XCK KICK VDD sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XMKS VBP KICK NK VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMKE NK EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMKD KICK VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-on reset timer
* PC rides up with VDD through XCP and is bled to ground by the long stack. A VDD
* collapse pushes PC below ground, so each return gives a fresh pulse.
XCP PC VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XMB1 PC VDD NB1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
XMB2 NB1 VDD NB2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
XMB3 NB2 VDD NB3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
XMB4 NB3 VDD NB4 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
XMB5 NB4 VDD NB5 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
XMB6 NB5 VDD NB6 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
XMB7 NB6 VDD NB7 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
XMB8 NB7 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6

* Schmitt trigger
XMSP1 SP1 PC VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMSP2 SO PC SP1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMSP3 SP1 SO VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMSN1 SN1 PC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMSN2 SO PC SN1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMSN3 SN1 SO VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4

* hold the chain in reset at low VDD
* After a collapse PC starts below ground and lags VDD, so at about 0.9 V the Schmitt
* trigger sees neither level. These two capacitors keep POR_N low until it does.
XCSO SO VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCSB SB VDD sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* output buffer
* Short-channel pfets leak tens of nA at ff, 85 C, so every device here is 0.5 um long.
XMI1P SB SO VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.2 ps=2.2
XMI1N SB SO VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMI2P POR_N SB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI2N POR_N SB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire loads
CWENB ENB VSS 2f
CWVBP VBP VSS 5f
CWNS NS VSS 3f
CWVBN VBN VSS 5f
CWVBDIV VBDIV VSS 5f
CWVG VG VSS 3f
CWVR VR VSS 2f
CWKICK KICK VSS 2f
CWNK NK VSS 1f
CWPC PC VSS 3f
CWSO SO VSS 2f
CWSB SB VSS 2f
CWPOR POR_N VSS 5f
.ends bias
