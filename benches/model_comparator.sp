* model comparator: decision offset and READY time of the comparator alone, inputs on the hold capacitors
.csparam vhalf={vdd/2}

vdd vdd 0 {vdd}
vddl vddl 0 {vdd}

* inputs: 1.5 pF hold capacitors fed through 100 kOhm
vdif dif 0 0
binp inps 0 V = {vcm} + v(dif)/2
binn inns 0 V = {vcm} - v(dif)/2
rinp inps inp 100k
rinn inns inn 100k
cinp inp 0 1.5p
cinn inn 0 1.5p

* strobe 0.1 us in, 0.2 ns edges through 200 Ohm
vclk clks 0 PULSE(0 {vdd} 0.1u 0.2n 0.2n 1u 4u)
rclk clks clk 200

xdut inp inn clk out ready vdd 0 comparator

* loads: kit buffers on their own supply
xlo out 0 0 vddl vddl outb sky130_fd_sc_hd__buf_1
clo outb 0 5f
xlr ready 0 0 vddl vddl readyb sky130_fd_sc_hd__buf_1
clr readyb 0 5f

.control
set num_threads=1
save clk out ready

* Bisection on the input difference, one strobe a run. Each run makes a new
* plot, so the search state is kept in control variables.
set lo = -0.02
set hi = 0.02
alter vdif dc = $lo
tran 0.2n 0.35u
meas tran out_lo find v(out) at=0.3u
set outlo = "$&out_lo"
alter vdif dc = $hi
tran 0.2n 0.35u
meas tran out_hi find v(out) at=0.3u
set outhi = "$&out_hi"
if $outlo < vhalf and $outhi > vhalf
  repeat 10
    let mid = ($lo + $hi)/2
    set midv = "$&mid"
    alter vdif dc = $midv
    tran 0.2n 0.35u
    meas tran out_mid find v(out) at=0.3u
    if out_mid > vhalf
      set hi = "$midv"
    else
      set lo = "$midv"
    end
  end
  let offset = ($lo + $hi)/2
  set offv = "$&offset"

  * READY time at 1 mV above the offset
  let over = offset + 1m
  set overv = "$&over"
  alter vdif dc = $overv
  tran 0.2n 0.35u
  meas tran t_clk when v(clk)=$&vhalf rise=1
  meas tran t_ready when v(ready)=$&vhalf rise=1
  let ready_ns = 1e9*(t_ready - t_clk)
  echo "cmp_offset = $offv"
  echo "ready_delay_ns = $&ready_ns"
else
  echo "model_comparator: +-20 mV does not bracket the decision"
end
.endc
.end
