* cap_bank: capacitance per code at 13.56 MHz, switch stress with a 4 V tank, and code steps at low VRECT
.include $ROOT/circuits/cap_bank.spice

.param freq = 13.56meg
.param vpk = 4.0
.param vclamp = 0.2
* The rectifier holds the clamped node near -0.15 V; 0.2 V leaves margin

* supplies
VSUPPLY vdd 0 {vdd}
VRS vrect_src 0 3.9
RRS vrect_src vrect 10k

* Pump clock, 500 kHz, high first. AC and operating points see it high.
VPUMP pump_src 0 pulse({vdd} 0 1u 0.2n 0.2n 1u 2u)
XBP pump_src 0 0 vdd vdd pump sky130_fd_sc_hd__buf_2

* Code inputs through kit buffers. CODE sets the code; STEP moves it to
* one below on the pump's tenth rising edge and back on the next.
VCODE code 0 0
VSTEP step 0 pwl(0 0 20u 0 20.0002u -1 22u -1 22.0002u 0)
BC0 c0_src 0 V = {vdd}*(floor((v(code)+v(step))/1 + 0.01) - 2*floor((v(code)+v(step))/2 + 0.01))
BC1 c1_src 0 V = {vdd}*(floor((v(code)+v(step))/2 + 0.01) - 2*floor((v(code)+v(step))/4 + 0.01))
BC2 c2_src 0 V = {vdd}*(floor((v(code)+v(step))/4 + 0.01) - 2*floor((v(code)+v(step))/8 + 0.01))
BC3 c3_src 0 V = {vdd}*(floor((v(code)+v(step))/8 + 0.01) - 2*floor((v(code)+v(step))/16 + 0.01))
BC4 c4_src 0 V = {vdd}*(floor((v(code)+v(step))/16 + 0.01) - 2*floor((v(code)+v(step))/32 + 0.01))
BC5 c5_src 0 V = {vdd}*(floor((v(code)+v(step))/32 + 0.01) - 2*floor((v(code)+v(step))/64 + 0.01))
XBC0 c0_src 0 0 vdd vdd c0 sky130_fd_sc_hd__buf_2
XBC1 c1_src 0 0 vdd vdd c1 sky130_fd_sc_hd__buf_2
XBC2 c2_src 0 0 vdd vdd c2 sky130_fd_sc_hd__buf_2
XBC3 c3_src 0 0 vdd vdd c3 sky130_fd_sc_hd__buf_2
XBC4 c4_src 0 0 vdd vdd c4 sky130_fd_sc_hd__buf_2
XBC5 c5_src 0 0 vdd vdd c5 sky130_fd_sc_hd__buf_2

* Tank nodes: AC drive in series with the clamped half-waves the rectifier
* makes, whose differential peak is V(vpeak). The waveforms start from their
* mean so that the switch nodes start centred on their bias.
VPEAK vpeak 0 {vpk}
VLA la la_tran dc 0 ac 0.5
VLB lb lb_tran dc 0 ac 0.5 180
BLA la_tran 0 V = time <= 0 ? (v(vpeak) - 2*vclamp)/3.14159265 : (v(vpeak) - vclamp)*max(sin(2*pi*freq*time), 0) - vclamp*max(-sin(2*pi*freq*time), 0)
BLB lb_tran 0 V = time <= 0 ? (v(vpeak) - 2*vclamp)/3.14159265 : (v(vpeak) - vclamp)*max(-sin(2*pi*freq*time), 0) - vclamp*max(sin(2*pi*freq*time), 0)

* EN high throughout: the bank as in a burst, its release switch open
XDUT la lb vrect vdd 0 c0 c1 c2 c3 c4 c5 pump vdd cap_bank

.control
set num_threads=1

* AC sweep over all codes
setplot new
set keep = $curplot
let cap = vector(64)
let qual = vector(64)
let code = 0
while code < 64
  alter vcode dc = $&code
  ac lin 1 13.56e6 13.56e6
  let yd = -i(vla)
  let ceff = imag(yd)/(2*pi*13.56e6)
  let qeff = imag(yd)/real(yd)
  set acplot = $curplot
  setplot $keep
  let cap[code] = {$acplot}.ceff
  let qual[code] = {$acplot}.qeff
  destroy $acplot
  let code = code + 1
end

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
let c0_pf = cap[0]*1e12
let c63_pf = cap[63]*1e12
let q63 = qual[63]
if valid
  echo "dnl_lsb = $&dnl"
  echo "monotonic = $&monotonic"
  echo "lsb_ff = $&lsb_ff"
  echo "c0_pf = $&c0_pf"
  echo "c63_pf = $&c63_pf"
  echo "q63 = $&q63"
else
  echo "bank: AC failed at some code, no capacitance figures"
end

* Transient with a 4 V tank: codes 42 and 21 put every switch both on and off
let oxide = 0
let nodemin = 100
let runs = 0
foreach pattern 42 21
  alter vcode dc = $pattern
  save v(xdut.xarray.g0) v(xdut.xarray.g1) v(xdut.xarray.g2) v(xdut.xarray.g3) v(xdut.xarray.g4) v(xdut.xarray.g5) v(xdut.xarray.x0) v(xdut.xarray.x1) v(xdut.xarray.x2) v(xdut.xarray.x3) v(xdut.xarray.x4) v(xdut.xarray.x5) v(xdut.xarray.y0) v(xdut.xarray.y1) v(xdut.xarray.y2) v(xdut.xarray.y3) v(xdut.xarray.y4) v(xdut.xarray.y5)
  tran 0.2n 300n 0 0.2n
  set tranplot = $curplot
  let points = length(time)
  let bit = 0
  while bit < 6
    let gx = vecmax(abs(v(xdut.xarray.g$&bit) - v(xdut.xarray.x$&bit)))
    let gy = vecmax(abs(v(xdut.xarray.g$&bit) - v(xdut.xarray.y$&bit)))
    let lo = vecmin(v(xdut.xarray.x$&bit))
    let lo2 = vecmin(v(xdut.xarray.y$&bit))
    setplot $keep
    let oxide = max(oxide, max({$tranplot}.gx, {$tranplot}.gy))
    let nodemin = min(nodemin, min({$tranplot}.lo, {$tranplot}.lo2))
    setplot $tranplot
    let bit = bit + 1
  end
  setplot $keep
  let npoints = {$tranplot}.points
  if npoints > 1000
    let runs = runs + 1
  end
  destroy $tranplot
end
if runs = 2
  echo "oxide_max_v = $&oxide"
  echo "switch_node_min_v = $&nodemin"
else
  echo "bank: transient incomplete, no stress figures"
end

* Low VRECT: the pump alone must lift VSUP so that every bit still switches.
* Effective capacitance from the fundamental of the differential current
* in quadrature with the drive, over 13 carrier periods late in each code.
set vrect_low = 1.5
set vpeak_low = 2.2
alter vcode dc = 32
alter vrs dc = $vrect_low
alter vpeak dc = $vpeak_low
save v(xdut.xdriver.vsup) i(vla) i(vlb)
tran 0.5n 23.8u 0 1n
set tranplot = $curplot
let idq = (i(vlb) - i(vla))/2*cos(2*pi*13.56e6*time)
let window = 13/13.56e6
let end31 = 20.8e-6 + window
let end32 = 22.8e-6 + window
meas tran q31 integ idq from=20.8u to=$&end31
meas tran q32 integ idq from=22.8u to=$&end32
meas tran vsup_at find v(xdut.xdriver.vsup) at=19.99u
let wfreq = 2*pi*13.56e6
let c31 = 2*q31/window/(wfreq*$vpeak_low)*1e12
let c32 = 2*q32/window/(wfreq*$vpeak_low)*1e12
let lowpoints = length(time)
if lowpoints > 10000
  echo "lowvrect_c31_pf = $&c31"
  echo "lowvrect_c32_pf = $&c32"
  echo "vsup_v = $&vsup_at"
else
  echo "bank: low-VRECT transient incomplete, no figures"
end
.endc
.end
