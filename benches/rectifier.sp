* rectifier: VRECT, tank swing and hold leakage with a coupled 13.56 MHz source

.param freq = 13.56meg
.param ltank = 6.36u
.param rtank = 3.27k
* Stand-in for the bank; the rectifier adds about 13 fF at a 4 V swing
.param crect = 0.013p
.param cbank = {21.66p - crect}
.param lprim = 5.76u
.param cprim = {1/((2*3.14159265*freq)^2*lprim)}
.param kcouple = 0.02
.param vsource = 3.44
.param tsettle = 20u

VSUPPLY vdd 0 {vdd}

* coupled source
VSRC src 0 sin(0 {vsource} {freq})
RSRC src p1 50
CPRIM p1 p2 {cprim}
LPRIM p2 0 {lprim}
LTANK la lb {ltank}
KTANK LPRIM LTANK {kcouple}
RTANK la lb {rtank}
CBANK la lb {cbank}

* Hold control: low while settling, then high 1 us and low 1 us
VHOLD hold_src 0 pulse(0 {vdd} {tsettle} 0.2n 0.2n 1u 2u)
RHOLD hold_src hold 100

XDUT la lb vrect_pin hold vdd 0 rectifier

* load
VMEAS vrect_pin vrect 0
CLOAD vrect 0 200p
ILOAD vrect 0 10u
.ic v(vrect)=3

.control
save v(la) v(lb) v(vrect) i(vmeas)
tran 0.5n 23.1u 0 0.5n uic
meas tran vrect_end find v(vrect) at=19.9u
let vdiff = v(la) - v(lb)
meas tran swing_peak max vdiff from=19u to=20u
meas tran leak_mean avg i(vmeas) from=22.02u to=23u
meas tran v_start find v(vrect) at=22.0u
meas tran v_end find v(vrect) at=23.0u
let hold_leak_ua = abs(leak_mean)*1e6
let vrect_droop_mv = (v_start - v_end)*1000
echo "vrect_v = $&vrect_end"
echo "swing_v = $&swing_peak"
echo "hold_leak_ua = $&hold_leak_ua"
echo "vrect_droop_mv = $&vrect_droop_mv"
.endc
.end
