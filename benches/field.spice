* Reader loop coupled to the receive coil; the bench's tank

* The amplitude gives a 4.0 V tuned differential peak at tt with no offset.
* The 50 ohm loop is series-resonant at 13.56 MHz, and k = 0.02 reflects
* about 2 ohm into the coil, which lowers the tank Q by about 2%.
.subckt field LA LB amp=3.72 coffset=0
vsrc src 0 SIN(0 {amp} 13.56meg)
rsrc src p1 50
cser p1 p2 23.92p
lpri p2 0 5.76u
lcoil LA LB 6.36u
klink lpri lcoil 0.02
rloss LA LB 3.27k
coff LA LB {max(coffset, 1e-18)}

* DC path for the operating point
rleak_a LA 0 1g
rleak_b LB 0 1g
.ends field
