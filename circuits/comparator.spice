* comparator: StrongARM latch with a pfet input pair, a NAND set-reset latch and a READY output
.subckt comparator INP INN CLK OUT READY VDD VSS

* clock inverter
XMCP CKB CLK VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCN CKB CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail
XMT TAIL CKB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair, 80 um2 each
* Low-threshold devices keep the pair conducting with the inputs at 1.1 V and VDD at
* 1.62 V, where the standard pfet is off. Their mismatch is twice the standard one,
* so the pair is twice the area.
XM1 DP INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=3.33 ad=6.96 as=6.96 pd=48.58 ps=48.58
XM2 DN INN TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=3.33 ad=6.96 as=6.96 pd=48.58 ps=48.58

* cross-coupled pfets
XM3 XP XN DP VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4 XN XP DN VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cross-coupled nfets
XM5 XP XN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6 XN XP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reset to ground while CLK is low
XMR1 XP CKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMR2 XN CKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMR3 DP CKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMR4 DN CKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4

* output inverters, equal loads on both sides
XMIPP XPB XP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.2 ps=2.2
XMIPN XPB XP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMINP XNB XN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.2 ps=2.2
XMINN XNB XN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4

* set-reset latch, OUT = NAND(XNB, OUTB), OUTB = NAND(XPB, OUT)
XMSA OUT XNB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.2 ps=2.2
XMSB OUT OUTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.2 ps=2.2
XMSC OUT XNB NSA VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.2 ps=2.2
XMSD NSA OUTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.2 ps=2.2
XMRA OUTB XPB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.2 ps=2.2
XMRB OUTB OUT VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.2 ps=2.2
XMRC OUTB XPB NRA VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.2 ps=2.2
XMRD NRA OUT VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.2 ps=2.2

* READY: split detectors
* Each conducts only once its own side leads the other by a PMOS threshold,
* so the common-mode rise of both sides before they split (0.85 V at ss)
* cannot raise READY.
XMDP SP XN XP VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.15 as=0.15 pd=1.6 ps=1.6
XMDN SN XP XN VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.15 as=0.15 pd=1.6 ps=1.6
XMSPR SP CKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.6 ps=1.6
XMSNR SN CKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.6 ps=1.6

* high-threshold inverters
XMHPP SPB SP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMHPN SPB SP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.15 as=0.15 pd=1.6 ps=1.6
XMHNP SNB SN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMHNN SNB SN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.15 as=0.15 pd=1.6 ps=1.6

* either side split, SPLIT = NAND(SPB, SNB)
XMYA SPLIT SPB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.2 ps=2.2
XMYB SPLIT SNB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.2 ps=2.2
XMYC SPLIT SPB NY VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.2 ps=2.2
XMYD NY SNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.2 ps=2.2

* margin delay, a few regeneration time constants
XMD1P D1 SPLIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.2 ps=2.2
XMD1N D1 SPLIT VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=1.6 ps=1.6

* READY = NOR(CKB, D1)
XMQA NQ CKB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.88 ps=3.88
XMQB READY D1 NQ VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.88 ps=3.88
XMQC READY CKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.2 ps=2.2
XMQD READY D1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.2 ps=2.2

* estimated wire loads
CWCKB CKB VSS 3f
CWTAIL TAIL VSS 3f
CWDP DP VSS 2f
CWDN DN VSS 2f
CWXP XP VSS 2f
CWXN XN VSS 2f
CWXPB XPB VSS 1f
CWXNB XNB VSS 1f
CWOUTB OUTB VSS 1f
CWOUT OUT VSS 3f
CWSP SP VSS 1f
CWSN SN VSS 1f
CWSPB SPB VSS 1f
CWSNB SNB VSS 1f
CWSPLIT SPLIT VSS 1f
CWD1 D1 VSS 1f
CWREADY READY VSS 3f
.ends comparator
