* cap_bank: VSUP and TAP after a burst ends, and the pump's wake from a collapsed VRECT
.include $ROOT/circuits/cap_bank.spice

.param freq = 13.56meg
.param vclamp = 0.2
.param t_park = 20u
.param t_off = {t_park + 10n}
.param t_on = 4u

* 0: a burst ends at t_off; 1: one starts at t_on from a collapsed VRECT
VMODE mode 0 0

* supplies, the bank's VDD metered
VSUPPLY vdd 0 {vdd}
VMETER vdd vdd_bank 0
VRS vrect_src 0 3.0
RRS vrect_src vrect 10k

* PUMP toggles at 500 kHz, high first, and is parked high outside the
* burst as the logic parks it. EN goes low just after PUMP's last rising
* edge, as DONE follows the falling clock edge.
VTICK tick 0 pulse(1 0 1u 0.2n 0.2n 1u 2u)
BPARK park 0 V = v(mode) < 0.5 ? min(max((time - {t_park})/0.2n, 0), 1) : 1 - min(max((time - {t_on})/0.2n, 0), 1)
BPUMP pump_src 0 V = {vdd}*max(v(tick), v(park))
BEN en_src 0 V = v(mode) < 0.5 ? {vdd}*(1 - min(max((time - {t_off})/0.2n, 0), 1)) : {vdd}*min(max((time - {t_on})/0.2n, 0), 1)
XBP pump_src 0 0 vdd vdd pump sky130_fd_sc_hd__buf_2
XBE en_src 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

* code 42 puts half the bits on and half off
VC0 c0_src 0 0
VC1 c1_src 0 {vdd}
XBC0 c0_src 0 0 vdd vdd c0 sky130_fd_sc_hd__buf_2
XBC1 c1_src 0 0 vdd vdd c1 sky130_fd_sc_hd__buf_2
XBC2 c0_src 0 0 vdd vdd c2 sky130_fd_sc_hd__buf_2
XBC3 c1_src 0 0 vdd vdd c3 sky130_fd_sc_hd__buf_2
XBC4 c0_src 0 0 vdd vdd c4 sky130_fd_sc_hd__buf_2
XBC5 c1_src 0 0 vdd vdd c5 sky130_fd_sc_hd__buf_2

* Clamped half-waves as in bank.sp, differential peak V(vpeak)
VPEAK vpeak 0 4.0
BLA la 0 V = time <= 0 ? (v(vpeak) - 2*vclamp)/3.14159265 : (v(vpeak) - vclamp)*max(sin(2*pi*freq*time), 0) - vclamp*max(-sin(2*pi*freq*time), 0)
BLB lb 0 V = time <= 0 ? (v(vpeak) - 2*vclamp)/3.14159265 : (v(vpeak) - vclamp)*max(-sin(2*pi*freq*time), 0) - vclamp*max(sin(2*pi*freq*time), 0)

XDUT la lb vrect vdd_bank 0 c0 c1 c2 c3 c4 c5 pump en cap_bank

.control
set num_threads=1

* Release. TAP and VSUP ripple at the carrier (TAP by 0.8 V peak to peak),
* so they are compared as means over each carrier period after EN falls
* against their mean over the last 13 periods of the run. The time step is
* a 148th of the period so that linearize puts whole periods in a window.
* t_off as in the netlist
let t_off = 20.01e-6
let t_end = t_off + 60e-6
let tstep = 1/13.56e6/148
save v(xdut.xdriver.vsup) v(xdut.tap) v(xdut.xdriver.vcp) v(vrect) v(xdut.xarray.x4) v(xdut.xarray.y4) vmeter#branch
tran $&tstep $&t_end 0 2n
set tplot = $curplot
let t_off = 20.01e-6
let t_end = t_off + 60e-6
let period = 1/13.56e6
let t_from = t_off + 10e-6
let t_burst = t_off - 2e-6
let vcp_b = -1
let idd_s = -1
let x4_min = 10
let y4_min = 10
meas tran vcp_b avg v(xdut.xdriver.vcp) from=$&t_burst to=$&t_off
meas tran idd_s avg vmeter#branch from=$&t_from to=$&t_end
* bit 4 is off: its nodes swing furthest below TAP
meas tran x4_min min v(xdut.xarray.x4) from=$&t_from to=$&t_end
meas tran y4_min min v(xdut.xarray.y4) from=$&t_from to=$&t_end
let points = length(time)
let idd_na = 1e9*idd_s
let node_min = min(x4_min, y4_min)
linearize v(xdut.xdriver.vsup) v(xdut.tap) v(vrect)
let last = length(time) - 1
let dt = time[1]
let t_off = {$tplot}.t_off
let first = floor(t_off/dt) + 1
let vsup_f = mean(v(xdut.xdriver.vsup)[last - 13*148 + 1, last])
let tap_f = mean(v(xdut.tap)[last - 13*148 + 1, last])
* TAP's drift over the last 10 us shows whether its reference is final
let back = floor(10e-6/dt)
let tap_back = mean(v(xdut.tap)[last - back - 13*148 + 1, last - back])
let drift_mv = 1e3*(tap_f - tap_back)
* Charge drawn from VRECT's source in the 10 us after EN falls, above its
* final current: mostly the flying capacitors' top plates joining VCP
let i_src = (3.0 - v(vrect))/10e3
let i_f = mean(i_src[last - 13*148 + 1, last])
let n_q = floor(10e-6/dt)
let charge_pc = 1e12*dt*(n_q + 1)*(mean(i_src[first, first + n_q]) - i_f)
* walk back from the end to the last period out of band
let hi = last
let vsup_out = 0
let tap_out = 0
while hi - 148 >= first & (vsup_out = 0 | tap_out = 0)
  let vsup_w = mean(v(xdut.xdriver.vsup)[hi - 147, hi])
  let tap_w = mean(v(xdut.tap)[hi - 147, hi])
  if vsup_out = 0 & abs(vsup_w - vsup_f) > 0.01
    let vsup_out = time[hi]
  end
  if tap_out = 0 & abs(tap_w - tap_f) > 0.01
    let tap_out = time[hi]
  end
  let hi = hi - 148
end
let t_off = {$tplot}.t_off
let vsup_settle = 1e6*max(vsup_out - t_off, 0)
let tap_settle = 1e6*max(tap_out - t_off, 0)
let points = {$tplot}.points
let vcp_b = {$tplot}.vcp_b
let idd_s = {$tplot}.idd_s
let idd_na = {$tplot}.idd_na
let node_min = {$tplot}.node_min
if points > 20000 & vcp_b > 0 & idd_s > -1
  echo "vcp_burst_v = $&vcp_b"
  echo "vsup_sleep_v = $&vsup_f"
  echo "tap_sleep_v = $&tap_f"
  echo "vsup_settle_us = $&vsup_settle"
  echo "tap_end_drift_mv = $&drift_mv"
  if abs(drift_mv) < 5
    echo "tap_settle_us = $&tap_settle"
  else
    echo "bank_release: TAP still drifting at the end of the run, no tap_settle_us"
  end
  echo "release_charge_pc = $&charge_pc"
  echo "idd_sleep_na = $&idd_na"
  echo "switch_node_min_sleep_v = $&node_min"
else
  echo "bank_release: release transient incomplete, no figures"
end

* Wake: VRECT's source at 0 V and the tank nearly collapsed. PUMP stays
* parked for 1 us after EN rises, as the logic leaves it parked in IDLE;
* cycles count from its first falling edge, time from EN's rise.
alter vmode dc = 1
alter vrs dc = 0
alter vpeak dc = 0.4
save v(xdut.xdriver.vcp) vmeter#branch
tran 0.5n 14u 0 2n
let t_w = -1
let idd_w = 1
* a failed meas leaves the 1 A
meas tran t_w when v(xdut.xdriver.vcp)=3 rise=1
meas tran idd_w avg vmeter#branch from=2u to=4u
let idd_low_na = 1e9*idd_w
let points = length(time)
if points > 5000 & abs(idd_w) < 1e-3
  echo "idd_sleep_low_na = $&idd_low_na"
  if t_w > 4e-6
    let cycles = (t_w - 5e-6)/2e-6
    let wake_us = 1e6*(t_w - 4e-6)
    echo "wake_cycles = $&cycles"
    echo "wake_us = $&wake_us"
  else
    echo "bank_release: VCP never reached 3 V, no wake_cycles"
  end
else
  echo "bank_release: wake transient incomplete, no figures"
end
.endc
.end
