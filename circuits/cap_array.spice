* cap_array: the bank's capacitors, switches and their resistors

.subckt cap_array LA LB TAP D0 D1 D2 D3 D4 D5 VSS

* Fixed capacitance that centres the range: best code 33 with 5 pF added at
* tt, counting 130 fF from the rectifier, detector divider and wiring. It is
* split in two halves with opposite plate order to keep LA and LB alike.
.param fixed_ff = 3100
.param fixed_w = {sqrt(fixed_ff/4) - 0.15}

* Unit cell: 790 fF MIM on each side gives 380 fF on minus off
.param unit_w = 19.7
.param switch_w = 40

* fixed capacitor
XCF1 LA LB sky130_fd_pr__cap_mim_m3_1 W={fixed_w} L={fixed_w}
XCF2 LB LA sky130_fd_pr__cap_mim_m3_1 W={fixed_w} L={fixed_w}

* Units, one instance each so that mismatch and extraction see every one.
* Top plates face the switch nodes. Switches sized for an on-state unit Q
* near 400 at the bias point (3.9 V gate, 1.3 V source), one group a bit.

* bit 0
XCA0_0 X0 LA sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w}
XCB0_0 Y0 LB sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w}
XS0 X0 G0 Y0 VSS sky130_fd_pr__nfet_g5v0d10v5 W={switch_w} L=0.5 ad={switch_w*0.29} as={switch_w*0.29} pd={2*switch_w+0.58} ps={2*switch_w+0.58} m=1

* bit 1
XCA1_0 X1 LA sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w}
XCA1_1 X1 LA sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w}
XCB1_0 Y1 LB sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w}
XCB1_1 Y1 LB sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w}
XS1 X1 G1 Y1 VSS sky130_fd_pr__nfet_g5v0d10v5 W={switch_w} L=0.5 ad={switch_w*0.29} as={switch_w*0.29} pd={2*switch_w+0.58} ps={2*switch_w+0.58} m=2

* bit 2
XCA2_0 X2 LA sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w}
XCA2_1 X2 LA sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w}
XCA2_2 X2 LA sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w}
XCA2_3 X2 LA sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w}
XCB2_0 Y2 LB sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w}
XCB2_1 Y2 LB sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w}
XCB2_2 Y2 LB sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w}
XCB2_3 Y2 LB sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w}
XS2 X2 G2 Y2 VSS sky130_fd_pr__nfet_g5v0d10v5 W={switch_w} L=0.5 ad={switch_w*0.29} as={switch_w*0.29} pd={2*switch_w+0.58} ps={2*switch_w+0.58} m=4

* bit 3
XCA3_0 X3 LA sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w}
XCA3_1 X3 LA sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w}
XCA3_2 X3 LA sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w}
XCA3_3 X3 LA sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w}
XCA3_4 X3 LA sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w}
XCA3_5 X3 LA sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w}
XCA3_6 X3 LA sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w}
XCA3_7 X3 LA sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w}
XCB3_0 Y3 LB sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w}
XCB3_1 Y3 LB sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w}
XCB3_2 Y3 LB sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w}
XCB3_3 Y3 LB sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w}
XCB3_4 Y3 LB sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w}
XCB3_5 Y3 LB sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w}
XCB3_6 Y3 LB sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w}
XCB3_7 Y3 LB sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w}
XS3 X3 G3 Y3 VSS sky130_fd_pr__nfet_g5v0d10v5 W={switch_w} L=0.5 ad={switch_w*0.29} as={switch_w*0.29} pd={2*switch_w+0.58} ps={2*switch_w+0.58} m=8

* bit 4
XCA4_0 X4 LA sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w}
XCA4_1 X4 LA sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w}
XCA4_2 X4 LA sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w}
XCA4_3 X4 LA sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w}
XCA4_4 X4 LA sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w}
XCA4_5 X4 LA sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w}
XCA4_6 X4 LA sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w}
XCA4_7 X4 LA sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w}
XCA4_8 X4 LA sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w}
XCA4_9 X4 LA sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w}
XCA4_10 X4 LA sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w}
XCA4_11 X4 LA sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w}
XCA4_12 X4 LA sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w}
XCA4_13 X4 LA sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w}
XCA4_14 X4 LA sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w}
XCA4_15 X4 LA sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w}
XCB4_0 Y4 LB sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w}
XCB4_1 Y4 LB sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w}
XCB4_2 Y4 LB sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w}
XCB4_3 Y4 LB sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w}
XCB4_4 Y4 LB sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w}
XCB4_5 Y4 LB sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w}
XCB4_6 Y4 LB sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w}
XCB4_7 Y4 LB sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w}
XCB4_8 Y4 LB sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w}
XCB4_9 Y4 LB sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w}
XCB4_10 Y4 LB sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w}
XCB4_11 Y4 LB sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w}
XCB4_12 Y4 LB sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w}
XCB4_13 Y4 LB sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w}
XCB4_14 Y4 LB sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w}
XCB4_15 Y4 LB sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w}
XS4 X4 G4 Y4 VSS sky130_fd_pr__nfet_g5v0d10v5 W={switch_w} L=0.5 ad={switch_w*0.29} as={switch_w*0.29} pd={2*switch_w+0.58} ps={2*switch_w+0.58} m=16

* bit 5
XCA5_0 X5 LA sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w}
XCA5_1 X5 LA sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w}
XCA5_2 X5 LA sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w}
XCA5_3 X5 LA sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w}
XCA5_4 X5 LA sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w}
XCA5_5 X5 LA sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w}
XCA5_6 X5 LA sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w}
XCA5_7 X5 LA sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w}
XCA5_8 X5 LA sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w}
XCA5_9 X5 LA sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w}
XCA5_10 X5 LA sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w}
XCA5_11 X5 LA sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w}
XCA5_12 X5 LA sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w}
XCA5_13 X5 LA sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w}
XCA5_14 X5 LA sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w}
XCA5_15 X5 LA sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w}
XCA5_16 X5 LA sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w}
XCA5_17 X5 LA sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w}
XCA5_18 X5 LA sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w}
XCA5_19 X5 LA sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w}
XCA5_20 X5 LA sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w}
XCA5_21 X5 LA sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w}
XCA5_22 X5 LA sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w}
XCA5_23 X5 LA sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w}
XCA5_24 X5 LA sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w}
XCA5_25 X5 LA sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w}
XCA5_26 X5 LA sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w}
XCA5_27 X5 LA sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w}
XCA5_28 X5 LA sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w}
XCA5_29 X5 LA sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w}
XCA5_30 X5 LA sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w}
XCA5_31 X5 LA sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w}
XCB5_0 Y5 LB sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w}
XCB5_1 Y5 LB sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w}
XCB5_2 Y5 LB sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w}
XCB5_3 Y5 LB sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w}
XCB5_4 Y5 LB sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w}
XCB5_5 Y5 LB sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w}
XCB5_6 Y5 LB sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w}
XCB5_7 Y5 LB sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w}
XCB5_8 Y5 LB sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w}
XCB5_9 Y5 LB sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w}
XCB5_10 Y5 LB sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w}
XCB5_11 Y5 LB sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w}
XCB5_12 Y5 LB sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w}
XCB5_13 Y5 LB sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w}
XCB5_14 Y5 LB sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w}
XCB5_15 Y5 LB sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w}
XCB5_16 Y5 LB sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w}
XCB5_17 Y5 LB sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w}
XCB5_18 Y5 LB sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w}
XCB5_19 Y5 LB sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w}
XCB5_20 Y5 LB sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w}
XCB5_21 Y5 LB sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w}
XCB5_22 Y5 LB sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w}
XCB5_23 Y5 LB sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w}
XCB5_24 Y5 LB sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w}
XCB5_25 Y5 LB sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w}
XCB5_26 Y5 LB sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w}
XCB5_27 Y5 LB sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w}
XCB5_28 Y5 LB sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w}
XCB5_29 Y5 LB sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w}
XCB5_30 Y5 LB sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w}
XCB5_31 Y5 LB sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w}
XS5 X5 G5 Y5 VSS sky130_fd_pr__nfet_g5v0d10v5 W={switch_w} L=0.5 ad={switch_w*0.29} as={switch_w*0.29} pd={2*switch_w+0.58} ps={2*switch_w+0.58} m=32

* Node bias resistors, 1 MOhm a unit against 15 kOhm of unit reactance. A
* bit's units share their nodes here, so its resistor is the 2^k units'
* resistors in parallel, drawn shorter: m and mult do not multiply the kit's
* poly resistor in ngspice.
XRX0 X0 TAP VSS sky130_fd_pr__res_high_po_0p35 l=1000.0
XRY0 Y0 TAP VSS sky130_fd_pr__res_high_po_0p35 l=1000.0
XRX1 X1 TAP VSS sky130_fd_pr__res_high_po_0p35 l=500.0
XRY1 Y1 TAP VSS sky130_fd_pr__res_high_po_0p35 l=500.0
XRX2 X2 TAP VSS sky130_fd_pr__res_high_po_0p35 l=250.0
XRY2 Y2 TAP VSS sky130_fd_pr__res_high_po_0p35 l=250.0
XRX3 X3 TAP VSS sky130_fd_pr__res_high_po_0p35 l=125.0
XRY3 Y3 TAP VSS sky130_fd_pr__res_high_po_0p35 l=125.0
XRX4 X4 TAP VSS sky130_fd_pr__res_high_po_0p35 l=62.5
XRY4 Y4 TAP VSS sky130_fd_pr__res_high_po_0p35 l=62.5
XRX5 X5 TAP VSS sky130_fd_pr__res_high_po_0p35 l=31.25
XRY5 Y5 TAP VSS sky130_fd_pr__res_high_po_0p35 l=31.25

* Gate resistors, 50 kOhm against 3 kOhm of bit-5 gate capacitance at
* 27 MHz. Through the channel the gates follow the tank common mode; driven
* stiffly they bounced 0.4 V above VSUP and pumped current through the
* driver's drain junction into VSUP.
XRG0 D0 G0 VSS sky130_fd_pr__res_high_po_0p35 l=50
XRG1 D1 G1 VSS sky130_fd_pr__res_high_po_0p35 l=50
XRG2 D2 G2 VSS sky130_fd_pr__res_high_po_0p35 l=50
XRG3 D3 G3 VSS sky130_fd_pr__res_high_po_0p35 l=50
XRG4 D4 G4 VSS sky130_fd_pr__res_high_po_0p35 l=50
XRG5 D5 G5 VSS sky130_fd_pr__res_high_po_0p35 l=50

* No wire-load estimates: the extracted layout carries the wiring, and LVS
* refuses ideal capacitors

.ends cap_array
