* cap_array alone: capacitance per code at 13.56 MHz, and the halves' capacitance to substrate

* Gate level as the bank's driver gives it with the pump running and VRECT
* below it (bank deck, VRECT 1.5 V: VSUP 3.33, 3.09 and 3.54 V at tt, ss
* and ff, told apart here by vdd), and TAP at the divider's VSUP/3, where it
* sits while no switch-node junction conducts, as under this deck's 1 V drive.
.param vgate = {vdd < 1.7 ? 3.09 : vdd > 1.9 ? 3.54 : 3.33}
.param vtap = {vgate / 3}

* Bias node, as the bank's driver holds it
VTAP tap 0 {vtap}

* Gates through the gate resistors: VSUP on, 0 V off
VCODE code 0 0
BD0 d0 0 V = {vgate}*(floor(v(code)/1 + 0.01) - 2*floor(v(code)/2 + 0.01))
BD1 d1 0 V = {vgate}*(floor(v(code)/2 + 0.01) - 2*floor(v(code)/4 + 0.01))
BD2 d2 0 V = {vgate}*(floor(v(code)/4 + 0.01) - 2*floor(v(code)/8 + 0.01))
BD3 d3 0 V = {vgate}*(floor(v(code)/8 + 0.01) - 2*floor(v(code)/16 + 0.01))
BD4 d4 0 V = {vgate}*(floor(v(code)/16 + 0.01) - 2*floor(v(code)/32 + 0.01))
BD5 d5 0 V = {vgate}*(floor(v(code)/32 + 0.01) - 2*floor(v(code)/64 + 0.01))

* 1 V differential drive
VLA la 0 dc 0 ac 0.5
VLB lb 0 dc 0 ac 0.5 180

XDUT la lb tap d0 d1 d2 d3 d4 d5 0 cap_array

.control
set num_threads=1
let wfreq = 2*pi*13.56e6

* AC at 13.56 MHz over all codes
setplot new
set keep = $curplot
let cap = vector(64)
let code = 0
while code < 64
  alter vcode dc = $&code
  ac lin 1 13.56e6 13.56e6
  let ceff = imag(-i(vla))/(2*pi*13.56e6)
  set acplot = $curplot
  setplot $keep
  let cap[code] = {$acplot}.ceff
  destroy $acplot
  let code = code + 1
end

* Common mode at code 0: LA's and LB's capacitance to ground
alter vcode dc = 0
alter @vlb[acphase] = 0
ac lin 1 13.56e6 13.56e6
let cla = imag(-i(vla))/(2*pi*13.56e6*0.5)
let clb = imag(-i(vlb))/(2*pi*13.56e6*0.5)
set cmplot = $curplot
setplot $keep
let subdiff = ({$cmplot}.cla - {$cmplot}.clb)*1e15

* A code whose AC run failed leaves a zero in cap and voids every figure
let valid = 1
if vecmin(cap) <= 0
  let valid = 0
end

let steps = cap[1,63] - cap[0,62]
let lsb = (cap[63] - cap[0])/63
let dnl = vecmax(abs(steps/lsb - 1))
let monotonic = 0
if vecmin(steps) > 0
  let monotonic = 1
end
let lsb_ff = lsb*1e15
if valid
  echo "dnl_lsb = $&dnl"
  echo "monotonic = $&monotonic"
  echo "lsb_ff = $&lsb_ff"
  echo "substrate_diff_ff = $&subdiff"
  let code = 0
  while code < 64
    let cpf = cap[code]*1e12
    echo "cap_pf_$&code = $&cpf"
    let code = code + 1
  end
else
  echo "array: AC failed at some code, no capacitance figures"
end
.endc
.end
