offset: detector and comparator offset, found by stepping the field between the A and B samples
* The source amplitude steps by `step` just after the A sample is held, and a
* bisection over `step` finds where the comparator's decision flips. One run is
* one mismatch sample.

.param amp=3.3
.param step=0
.param span=0.15
.param twarm=4u
.param t_step={twarm+2u+10n}
.csparam twarm={twarm}
.csparam amp_c={amp}
.csparam vdd_c={vdd}
.csparam span_c={span}

vsup vdd 0 {vdd}

* bias cell, enabled from the start
ven en_s 0 {vdd}
xben en_s 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xbias en vbn vbdiv por_n vdd 0 bias

* reader loop with a stepped amplitude, as in the field stand-in
bsrc src 0 V={(amp + step * (time > t_step)) * sin(2 * pi * 13.56meg * time)}
rsrc src p1 50
cser p1 p2 23.92p
lpri p2 0 5.76u
lcoil la lb 6.36u
klink lpri lcoil 0.02
rloss la lb 3.27k
ctank la lb 21.5p
rleak_a la 0 1g
rleak_b lb 0 1g

xrect la lb vrect rect_hold vdd 0 rectifier
cload vrect 0 200p
iload vrect 0 10u
.ic v(vrect)=3

* warm-up A cycles, one A cycle, one B cycle, then the strobe
vrst rst_s 0 PULSE(0 {vdd} 3n 0.2n 0.2n {1u-3.2n} 2u)
vhold hold_s 0 PULSE(0 {vdd} {twarm+1u} 0.2n 0.2n {1u+2.8n} 2u)
vsa sa_s 0 PWL(0 {vdd} {twarm+2u} {vdd} {twarm+2u+0.2n} 0)
vsb sb_s 0 PWL(0 0 {twarm+2u+5n} 0 {twarm+2u+5.2n} {vdd} {twarm+4u} {vdd} {twarm+4u+0.2n} 0)
vck ck_s 0 PWL(0 0 {twarm+4u+1n} 0 {twarm+4u+1.2n} {vdd})
xbrst rst_s 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2
xbhold hold_s 0 0 vdd vdd rect_hold sky130_fd_sc_hd__buf_2
xbsa sa_s 0 0 vdd vdd s_a sky130_fd_sc_hd__buf_2
xbsb sb_s 0 0 vdd vdd s_b sky130_fd_sc_hd__buf_2
xbck ck_s 0 0 vdd vdd cmp_clk sky130_fd_sc_hd__buf_2

xdet la lb vbn vbdiv rst s_a s_b ca cb vdd 0 peak_detector
xcmp ca cb cmp_clk out ready vdd 0 comparator
cout out 0 5f

.control
set num_threads=1
save la lb out xdet.mid
let t_end = twarm + 4u
let t_read = t_end + 100n
let t_stop = t_end + 110n
let t_swing = twarm + 1.5u
let t_a = twarm + 2u
let t_mean = t_a - 5/13.56e6

* B larger by more than the offset gives out low
let lo = -span_c
let hi = span_c
let seen_high = 0
let seen_low = 0
let n = 0
while n < 9
  let mid_step = (lo + hi) / 2
  alterparam step = $&mid_step
  reset
  tran 1n $&t_stop 0 1n
  meas tran out_v find v(out) at=$&t_read
  if out_v > vdd_c / 2
    let lo = mid_step
    let seen_high = 1
  else
    let hi = mid_step
    let seen_low = 1
  end
  let n = n + 1
end

* tank gain and divider gain from the last run's A acquisition
let vdiff = v(la) - v(lb)
meas tran tank_crest max vdiff from=$&t_swing to=$&t_a
meas tran mid_crest max v(xdet.mid) from=$&t_swing to=$&t_a
meas tran mid_mean avg v(xdet.mid) from=$&t_mean to=$&t_a

* A search that never saw both decisions has no flip inside its range, so it
* reads a point outside the run and the figures below fail with it.
if seen_high * seen_low < 0.5
  unlet tank_crest
  meas tran search_flip find v(out) at=1
  let tank_crest = search_flip
end

let flip_step = (lo + hi) / 2
let divider_gain = (mid_crest - mid_mean) / tank_crest
let offset_tank_mv = 1000 * flip_step * tank_crest / amp_c
let offset_detector_mv = offset_tank_mv * divider_gain
echo "divider_gain = $&divider_gain"
echo "offset_tank_mv = $&offset_tank_mv"
echo "offset_detector_mv = $&offset_detector_mv"
.endc
.end
