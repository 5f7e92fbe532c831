* startup: bias and detector settling after PD release, field on
.include $ROOT/benches/field.spice
.include $ROOT/benches/tuner_logic_gates.spice
.include $ROOT/circuits/cap_bank.spice
.model tuner_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/tuner_search.vvp"]

* The macro's two levels are wired here by hand so that the bias cell's own
* supply current can be measured.

* 500 kHz bench clock
.param tclk=2u
* POR_N rises 12.4 us into the run at ss, 0 C, the slowest corner, after a
* 1 us supply ramp, so PD is released 1 us before the eighth edge, at 14 us.
.param release={7 * tclk}
.csparam t_release={release}
.csparam t_clk={tclk}
.csparam vdd_v={vdd}

vsup vdd_s 0 PWL(0 0 1u {vdd})
rsup vdd_s vdd 1
vclk clk_s 0 PULSE(0 {vdd} 1u 2n 2n {tclk / 2 - 2n} {tclk})
rclk clk_s clk 100
vpd pd_s 0 PWL(0 {vdd} {release} {vdd} {release+2n} 0)
rpd pd_s pd 100

* The search logic enters warm-up on the third edge after the release and
* then gets no more clock edges, so it holds the code and the warm-up
* phases for the whole run. The phase cells keep the full clock.
bclk_rtl clk_rtl_s 0 V = time < release + 3.25 * tclk ? v(clk_s) : 0
rclk_rtl clk_rtl_s clk_rtl 100

xfield la lb field coffset=5p
* the bank's EN is the logic's EN, which also enables the bias
xbank la lb vrect vdd 0 c0 c1 c2 c3 c4 c5 rst en cap_bank
xrect la lb vrect rect_hold vdd 0 rectifier
xdet la lb vbn vbdiv rst s_a s_b ca cb car en vdd 0 peak_detector
xcmp ca cb cmp_clk result ready vdd 0 comparator
vbias_meter vdd vdd_bias 0
xbias en vbn vbdiv por_n vdd_bias 0 bias

* search logic, as tuner_logic but with its own clock; the phase gates are
* digital (benches/phase_gates.py) and take the RTL's outputs directly
ain [clk_rtl pd por_n result] [d_clk d_pd d_por_n d_result] tuner_in
artl [d_clk d_pd d_por_n d_result] [d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_en d_sa d_sb d_dec d_park d_hold d_done] tuner_rtl
xphase clk car d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_en d_sa d_sb d_dec d_park d_hold d_done ready
+ c5 c4 c3 c2 c1 c0 en s_a s_b cmp_clk rst rect_hold done vdd 0 tuner_phase_gates

cload vrect 0 200p
iload vrect 0 10u

* sleeping pump: VCP on VRECT (see the tune burst)
.ic v(vrect)=3 v(xbank.xdriver.vcp)=3

.control
set num_threads=1
save ca vbias_meter#branch por_n en s_b c5 c4
let t_stop = t_release + 40u
* a thousand points a clock period
let t_step = t_clk / 1000
tran $&t_step $&t_stop 0 2n

* The charge is integrated on the simulator's own points: trapezoidal
* integration rings on the probe current from step to step, and resampling
* the current itself aliases that ringing into a slow error of several %.
let qb = integ(vbias_meter#branch)
linearize qb ca por_n en s_b c5 c4
let dt = time[1] - time[0]
let n_stop = floor(t_stop / dt + 0.5)
let n_rel = floor(t_release / dt + 0.5)
let vth = vdd_v / 2
let ok = 1

* POR_N high from 1 us before the release
let n_por = n_rel - floor(1u / dt + 0.5)
if vecmin(v(por_n)[n_por, n_stop]) < 0.9 * vdd_v
  echo "startup: POR_N not high 1 us before PD release"
  let ok = 0
end

* logic held in warm-up at the power-on code
let n_on = n_rel + floor(0.1u / dt + 0.5)
if vecmin(v(en)[n_on, n_stop]) < vth | vecmax(v(s_b)[n_rel, n_stop]) > vth
  echo "startup: EN fell or the search started"
  let ok = 0
end
if vecmin(v(c5)[n_rel, n_stop]) < vth | vecmax(v(c4)[n_rel, n_stop]) > vth
  echo "startup: code moved from 32"
  let ok = 0
end

* bias current, mean over one clock period centred on each point
let n_per = floor(t_clk / dt + 0.5)
let ibf = (qb[n_per, n_stop] - qb[0, n_stop - n_per]) / (n_per * dt)
let t_ibf = time[0, n_stop - n_per] + n_per * dt / 2
let n_ibf = length(ibf)
* final value over the last two periods
let n_fin = 2 * n_per
let ibias_final = (qb[n_stop] - qb[n_stop - n_fin]) / (n_fin * dt)
let t_final = t_stop - n_fin * dt

* Band of 1 %, as the plan gives it; a final value still moving by a fifth
* of the band gives no figure.
let bias_ok = 1
let bias_drift = ibf[n_ibf - 1] - ibf[n_ibf - 1 - n_fin]
if abs(bias_drift) > 0.002 * abs(ibias_final)
  echo "startup: bias current still moving at the end of the hold"
  let bias_ok = 0
end
let bias_out = abs(ibf - ibias_final) gt 0.01 * abs(ibias_final)
let t_bias = vecmax(bias_out * t_ibf)
if t_bias <= t_release | t_bias >= t_final
  echo "startup: no bias crossing between PD release and the final window"
  let bias_ok = 0
end

* Held value: CA 6 ns before each rising edge after the release, as the
* comparator would take it. CA is reset while CLK is high and tracks only
* from the edge that starts the warm-up, so it exists once a period.
let n_edge = floor((t_stop - 1u) / t_clk)
let k_first = ceil((t_release - 1u) / t_clk)
let n_held = n_edge - k_first + 1
let t_held = vector(n_held)
let held = vector(n_held)
let j = 0
dowhile j < n_held
  let t_held[j] = 1u + t_clk * (k_first + j) - 6n
  let held[j] = v(ca)[floor(t_held[j] / dt + 0.5)]
  let j = j + 1
end
* final value over the last four samples
let held_final = mean(held[n_held - 4, n_held - 1])

* Band of 1 mV, as the plan gives it. The held value is out of band until
* the edge after its last sample outside.
let held_ok = 1
let held_drift = held[n_held - 1] - held[n_held - 4]
if abs(held_drift) > 0.2m
  echo "startup: held value still moving at the end of the hold"
  let held_ok = 0
end
let held_out = abs(held - held_final) gt 1m
let t_det = vecmax(held_out * (t_held + t_clk))
if t_det <= t_release | t_det > t_held[n_held - 4]
  echo "startup: no held-value crossing between PD release and the final samples"
  let held_ok = 0
end

if ok
  let bias_current_ua = 1e6 * ibias_final
  let held_drift_mv = 1e3 * held_drift
  echo "bias_current_ua = $&bias_current_ua"
  echo "held_final_v = $&held_final"
  echo "held_end_drift_mv = $&held_drift_mv"
  if bias_ok
    let bias_settle_us = 1e6 * (t_bias - t_release)
    echo "bias_settle_us = $&bias_settle_us"
  end
  if held_ok
    let held_settle_us = 1e6 * (t_det - t_release)
    echo "held_settle_us = $&held_settle_us"
  end
  if bias_ok & held_ok
    let settle_us = 1e6 * (max(t_bias, t_det) - t_release)
    echo "settle_us = $&settle_us"
  end
end
if ok = 0 | bias_ok = 0 | held_ok = 0
  echo "startup: no settle_us; held value at each edge after the release:"
  print t_held held
end
.endc
.end
