comparator: decision time, offset search and supply current
* Inputs are 1.5 pF holding capacitors fed through 100 kOhm. The offset is found first by
* bisection, one strobe a run. Then strobes every 4 us, CLK high for 1 us, at -10 mV,
* +1 mV, -1 mV and +1 mV about the offset, so that mismatch samples decide too.

.param vcm=0.75
.param vstep=-10m
.param vos=0

* supply, separate from the load buffer's
VDD vdd 0 {vdd}
VDDL vddl 0 {vdd}

* inputs
VDIF dif 0 pwl(0 {vstep} 3u {vstep} 3.01u {vos+1m} 7u {vos+1m} 7.01u {vos-1m} 11u {vos-1m} 11.01u {vos+1m} 16u {vos+1m})
BINP inps 0 v = {vcm} + v(dif)/2
BINN inns 0 v = {vcm} - v(dif)/2
RINP inps inp 100k
RINN inns inn 100k
CINP inp 0 1.5p
CINN inn 0 1.5p

* strobe: 0.2 ns edges through 200 Ohm
VCLK clks 0 pulse(0 {vdd} 1u 0.2n 0.2n 1u 4u)
RCLK clks clk 200

XDUT inp inn clk out vdd 0 comparator

* load: a kit buffer on its own supply
XLOAD out 0 0 vddl vddl outb sky130_fd_sc_hd__buf_1
CLOAD outb 0 5f

* Gear avoids trapezoidal ringing in the supply current.
.option method=gear

.control
set num_threads=1
save v(vdd) v(clk) v(out) v(inp) v(inn) i(vdd)

* offset: bisection on the input difference, one strobe at 1 us in each run
* Each run makes a new plot, so the search state is kept in control variables.
set lo = -0.03
set hi = 0.03
alterparam vstep = $lo
reset
tran 0.2n 1.95u
meas tran out_lo find v(out) at=1.9u
set outlo = "$&out_lo"
meas tran vdd_s find v(vdd) at=1u
let vhalf_s = vdd_s/2
set vhalfv = "$&vhalf_s"
alterparam vstep = $hi
reset
tran 0.2n 1.95u
meas tran out_hi find v(out) at=1.9u
if $outlo > $vhalfv or out_hi < $vhalfv
  echo "offset search: the range does not bracket the trip point"
  meas tran search_failed when v(out)=-1
  let failed = search_failed
end
repeat 10
  let mid = ($lo + $hi)/2
  set midv = "$&mid"
  alterparam vstep = $midv
  reset
  tran 0.2n 1.95u
  meas tran out_mid find v(out) at=1.9u
  if out_mid > $vhalfv
    set hi = "$midv"
  else
    set lo = "$midv"
  end
end
let offset = ($lo + $hi)/2
let offset_mv = 1e3*offset
set offv = "$&offset"
set offmv = "$&offset_mv"
let first = offset - 10m
set firstv = "$&first"

* strobe sequence about the offset
alterparam vos = $offv
alterparam vstep = $firstv
reset
tran 0.2n 16u

* decision times, CLK at half swing to OUT within 10% of its rail
meas tran vdd_v find v(vdd) at=1u
let vhalf = vdd_v/2
let vhi = 0.9*vdd_v
let vlo = 0.1*vdd_v
meas tran t_clk2 when v(clk)=$&vhalf rise=2
meas tran t_out2 when v(out)=$&vhi rise=1 from=5u
meas tran t_clk3 when v(clk)=$&vhalf rise=3
meas tran t_out3 when v(out)=$&vlo fall=1 from=9u
let tdec_rise_ns = (t_out2 - t_clk2)*1e9
let tdec_fall_ns = (t_out3 - t_clk3)*1e9
let tdec_ns = max(tdec_rise_ns, tdec_fall_ns)

* kickback on the +1 mV strobe at 13 us
meas tran vp0 find v(inp) at=12.99u
meas tran vn0 find v(inn) at=12.99u
let cm = (v(inp) + v(inn))/2
let dm = v(inp) - v(inn)
meas tran cm_max max cm from=12.99u to=13.2u
meas tran cm_min min cm from=12.99u to=13.2u
meas tran dm_max max dm from=12.99u to=13.2u
meas tran dm_min min dm from=12.99u to=13.2u
let kick_cm_mv = 1e3*max(cm_max - (vp0 + vn0)/2, (vp0 + vn0)/2 - cm_min)
let kick_dm_mv = 1e3*max(dm_max - (vp0 - vn0), (vp0 - vn0) - dm_min)

* supply current over one 4 us period with one strobe
meas tran iavg avg i(vdd) from=8.5u to=12.5u
let ivdd_ua = -iavg*1e6

echo "tdec_ns = $&tdec_ns"
echo "tdec_rise_ns = $&tdec_rise_ns"
echo "tdec_fall_ns = $&tdec_fall_ns"
echo "ivdd_ua = $&ivdd_ua"
echo "kick_cm_mv = $&kick_cm_mv"
echo "kick_dm_mv = $&kick_dm_mv"

echo "offset_mv = $offmv"
.endc
.end
