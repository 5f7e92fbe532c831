bias: start-up, settling, power-down current, power-on reset and loop step
* Supply ramp with EN high, EN low (power-down), EN rising, a current step into VBN,
* then a 20 us supply collapse with EN low for a second power-on reset.

.param tramp=5u

* supply and enable
VDD vdd 0 pwl(0 0 {tramp} {vdd} 110u {vdd} 111u 0 131u 0 {131u+tramp} {vdd})
VEN ens 0 pwl(0 0 {tramp} {vdd} 30u {vdd} 30.0002u 0 60u 0 60.0002u {vdd} 105u {vdd} 105.0002u 0)
REN ens en 1k

XDUT en vbn vbdiv por_n vdd 0 bias

* detector loads: reference copy, follower pull-down stack, divider bias network
VMIR mir 0 0.6
XMIR mir vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
VPD pdd 0 0.6
XPD1 pdd vbn np1 0 sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD2 np1 vbn np2 0 sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD3 np2 vbn np3 0 sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD4 np3 vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCV vbdiv 0 sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6
XRM mid vbdiv 0 sky130_fd_pr__res_high_po w=0.35 l=100
XRD midb vbdiv 0 sky130_fd_pr__res_high_po w=0.35 l=100
CMID mid 0 2p
CMIDB midb 0 2p

* loop step: +5 nA into VBN at 95 us
ISTEP 0 vbn pwl(0 0 95u 0 95.01u 5n)

* Trapezoidal integration rings by tens of nA on the probe current, so use gear.
.option method=gear

.control
set num_threads=1
save v(vdd) v(en) v(vbn) v(vbdiv) v(por_n) i(vdd) i(vmir)
tran 20n 170u

let iref = -i(vmir)

* power-on reset on the first ramp (EN high) and after the collapse (EN low)
meas tran t_vdd1 when v(vdd)=1.619 rise=1
meas tran vdd_fin find v(vdd) at=20u
let vdd_near = 0.999*vdd_fin
let por_th = vdd_fin/2
meas tran t_fin1 when v(vdd)=$&vdd_near rise=1
meas tran t_por1 when v(por_n)=$&por_th rise=1
let por_low_us = (t_por1 - t_vdd1)*1e6
let por_after_final_us = (t_por1 - t_fin1)*1e6
meas tran t_vdd2 when v(vdd)=1.619 rise=2
meas tran t_por2 when v(por_n)=$&por_th rise=2
let por2_low_us = (t_por2 - t_vdd2)*1e6
* POR_N must stay low from the moment the gates work (VDD at 0.8 V) until VDD is up
meas tran t_on1 when v(vdd)=0.8 rise=1
meas tran t_on2 when v(vdd)=0.8 rise=2
meas tran por_max1_v max v(por_n) from=$&t_on1 to=$&t_fin1
meas tran por_max2_v max v(por_n) from=$&t_on2 to=$&t_vdd2

* start-up on the ramp
meas tran iref_ramp avg iref from=25u to=29u

* power-down current, EN low
meas tran ipd avg i(vdd) from=45u to=59u
let ipd_na = -ipd*1e9

* settled values, EN high
meas tran iref_fin avg iref from=88u to=94u
meas tran vbdiv_fin avg v(vbdiv) from=88u to=94u
meas tran iact avg i(vdd) from=85u to=94u
let iref_na = iref_fin*1e9
let vbdiv_v = vbdiv_fin
let ivdd_ua = -iact*1e6
let ramp_err_pct = 100*abs(iref_ramp/iref_fin - 1)

* settling after EN rise
let ierr = abs(iref/iref_fin - 1)
let verr = abs(v(vbdiv) - vbdiv_fin)
meas tran t_iset when ierr=0.01 fall=last from=60.001u to=94u
meas tran t_vset when verr=1m fall=last from=60.001u to=94u
let settle_us = (max(t_iset, t_vset) - 60u)*1e6

* settling on the supply ramp, from VDD final
meas tran t_iramp when ierr=0.01 fall=last from=1u to=29u
meas tran t_vramp when verr=1m fall=last from=1u to=29u
let ramp_settle_us = (max(t_iramp, t_vramp) - t_fin1)*1e6

* loop step, overshoot as a share of the step
meas tran i_step avg iref from=103u to=104.9u
meas tran i_peak max iref from=95u to=104u
let step_overshoot_pct = 100*(i_peak - i_step)/(i_step - iref_fin)

echo "settle_us = $&settle_us"
echo "iref_na = $&iref_na"
echo "vbdiv_v = $&vbdiv_v"
echo "ivdd_ua = $&ivdd_ua"
echo "ipd_na = $&ipd_na"
echo "por_low_us = $&por_low_us"
echo "por_after_final_us = $&por_after_final_us"
echo "por2_low_us = $&por2_low_us"
echo "ramp_err_pct = $&ramp_err_pct"
echo "ramp_settle_us = $&ramp_settle_us"
echo "por_max1_v = $&por_max1_v"
echo "por_max2_v = $&por_max2_v"
echo "step_overshoot_pct = $&step_overshoot_pct"
.endc
.end
