comparator: decision time, READY, offset search, disturbance after READY and supply current
* Inputs are 1.5 pF holding capacitors fed through 100 kOhm. The offset is found first by
* bisection, one strobe a run. Then strobes every 4 us, CLK high for 1 us, at -10 mV,
* +1 mV, -1 mV and +1 mV about the offset, so that mismatch samples decide too.
* The search and the first three strobes are repeated at 0.3 and 0.5 V common mode, about
* the detector's 0.36 to 0.46 V. There READY closes a kit switch that pulls INP 0.4 V down,
* as the macro closes a sample switch onto C_A, and OUT must hold the decision of the 1 mV
* from READY until CLK falls.

.param vcm=0.75
.param vstep=-10m
.param vos=0
* first strobe, switch enable and step
.param tclk0=1u
.param dist=0
.param vdrop=0.4

* supply, separate from the load buffers'
VDD vdd 0 {vdd}
VDDL vddl 0 {vdd}

* inputs
VDIF dif 0 pwl(0 {vstep} 3u {vstep} 3.01u {vos+1m} 7u {vos+1m} 7.01u {vos-1m} 11u {vos-1m} 11.01u {vos+1m} 16u {vos+1m})
VTRIM trim 0 0
BINP inps 0 v = {vcm} + (v(dif) + v(trim))/2
BINN inns 0 v = {vcm} - (v(dif) + v(trim))/2
RINP inps inp 100k
RINN inns inn 100k
CINP inp 0 1.5p
CINN inn 0 1.5p

* strobe: 0.2 ns edges through 200 Ohm
VCLK clks 0 pulse(0 {vdd} {tclk0} 0.2n 0.2n 1u 4u)
RCLK clks clk 200

XDUT inp inn clk out ready vdd 0 comparator

* loads: kit buffers on their own supply
XLOAD out 0 0 vddl vddl outb sky130_fd_sc_hd__buf_1
CLOAD outb 0 5f
XLOADR ready 0 0 vddl vddl readyb sky130_fd_sc_hd__buf_1
CLOADR readyb 0 5f

* disturbance: READY at half swing closes a kit switch from INP to 0.4 V below it
* The gate idles at -0.3 V, so the open switch leaks too little to move the offset.
BSTG stgs 0 v = -0.3 + {dist}*({vdd} + 0.3)*(1 + tanh((v(ready) - {vdd}/2)/0.03))/2
RSTG stgs stg 100
VSTP stp 0 {vcm - dist*vdrop}
XSTP inp stg stp 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Gear avoids trapezoidal ringing in the supply current.
.option method=gear

.control
set num_threads=1
save v(vdd) v(clk) v(out) v(ready) v(inp) v(inn) i(vdd)

set pos_ok = 1
set neg_ok = 1
set rdy_max = 0
set after_min = 1000
foreach cmv 0.75 0.3 0.5
  alterparam vcm = $cmv
  alterparam dist = 0
  alterparam vos = 0

  * offset: bisection on the input difference, one strobe 0.1 us into each run
  * Each run makes a new plot, so the search state is kept in control variables.
  * VTRIM is altered without a reset, which saves the netlist setup of each run.
  alterparam tclk0 = 0.1u
  alterparam vstep = 0
  reset
  set lo = -0.03
  set hi = 0.03
  alter VTRIM dc = $lo
  tran 0.2n 0.35u
  meas tran out_lo find v(out) at=0.3u
  set outlo = "$&out_lo"
  meas tran vdd_s find v(vdd) at=0.1u
  let vhalf_s = vdd_s/2
  set vhalfv = "$&vhalf_s"
  alter VTRIM dc = $hi
  tran 0.2n 0.35u
  meas tran out_hi find v(out) at=0.3u
  if $outlo > $vhalfv or out_hi < $vhalfv
    echo "offset search: the range does not bracket the trip point"
    meas tran search_failed when v(out)=-1
    let failed = search_failed
  end
  repeat 10
    let mid = ($lo + $hi)/2
    set midv = "$&mid"
    alter VTRIM dc = $midv
    tran 0.2n 0.35u
    meas tran out_mid find v(out) at=0.3u
    if out_mid > $vhalfv
      set hi = "$midv"
    else
      set lo = "$midv"
    end
  end
  alter VTRIM dc = 0
  let offset = ($lo + $hi)/2
  let offset_mv = 1e3*offset
  set offv = "$&offset"
  set offmv = "$&offset_mv"
  let first = offset - 10m
  set firstv = "$&first"

  alterparam vos = $offv
  alterparam vstep = $firstv
  if $cmv > 0.6
    * strobe sequence about the offset
    alterparam tclk0 = 1u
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

    * READY, CLK at half swing to READY at half swing, and back when CLK falls
    meas tran t_rdy2 when v(ready)=$&vhalf rise=1 from=5u
    meas tran t_rdy3 when v(ready)=$&vhalf rise=1 from=9u
    meas tran t_clkf2 when v(clk)=$&vhalf fall=1 from=5u
    meas tran t_rdyf2 when v(ready)=$&vhalf fall=1 from=5u
    let rdy = 1e9*max(t_rdy2 - t_clk2, t_rdy3 - t_clk3)
    * READY after OUT within 10% of its rail
    let after = 1e9*min(t_rdy2 - t_out2, t_rdy3 - t_out3)
    let ready_fall_ns = (t_rdyf2 - t_clkf2)*1e9
    set rdy_max = "$&rdy"
    set after_min = "$&after"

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
    echo "ready_fall_ns = $&ready_fall_ns"
    echo "ivdd_ua = $&ivdd_ua"
    echo "kick_cm_mv = $&kick_cm_mv"
    echo "kick_dm_mv = $&kick_dm_mv"

    echo "offset_mv = $offmv"
  else
    * -10 mV, then +1 mV and -1 mV about the offset, READY closing the switch
    alterparam tclk0 = 0.1u
    alterparam dist = 1
    reset
    tran 0.2n 9.15u
    meas tran vdd_v find v(vdd) at=0.1u
    let vhalf = vdd_v/2
    let vhi = 0.9*vdd_v
    let vlo = 0.1*vdd_v
    meas tran t_clk2 when v(clk)=$&vhalf rise=2
    meas tran t_clk3 when v(clk)=$&vhalf rise=3
    meas tran t_out2 when v(out)=$&vhi rise=1 from=4u
    meas tran t_out3 when v(out)=$&vlo fall=1 from=8u
    meas tran t_rdy2 when v(ready)=$&vhalf rise=1 from=4u
    meas tran t_rdy3 when v(ready)=$&vhalf rise=1 from=8u
    let rdy = 1e9*max(t_rdy2 - t_clk2, t_rdy3 - t_clk3)
    let after = 1e9*min(t_rdy2 - t_out2, t_rdy3 - t_out3)
    let rmax = max(rdy, $rdy_max)
    let amin = min(after, $after_min)
    set rdy_max = "$&rmax"
    set after_min = "$&amin"

    * OUT from READY until just before CLK falls, and the step that INP took
    meas tran out2_min min v(out) from=$&t_rdy2 to=5.09u
    meas tran out3_max max v(out) from=$&t_rdy3 to=9.09u
    meas tran inp2_0 find v(inp) at=4.09u
    meas tran inp2_1 find v(inp) at=4.6u
    meas tran inp3_0 find v(inp) at=8.09u
    meas tran inp3_1 find v(inp) at=8.6u
    let ok2 = (out2_min gt vhalf)*((inp2_0 - inp2_1) gt 0.3)
    let ok3 = (out3_max lt vhalf)*((inp3_0 - inp3_1) gt 0.3)
    let p = $pos_ok*ok2
    let n = $neg_ok*ok3
    set pos_ok = "$&p"
    set neg_ok = "$&n"

    let tag = 100*$cmv
    echo "offset_mv_cm$&tag = $offmv"
  end
end

echo "ready_ns = $rdy_max"
echo "ready_after_out_ns = $after_min"
echo "ready_disturb_pos_ok = $pos_ok"
echo "ready_disturb_neg_ok = $neg_ok"
.endc
.end
