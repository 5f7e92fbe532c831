* Included by offset.sp and decision.sp. The including deck defines the
* subcircuit phase_cells, the macro's phase gating in one of its forms, and
* sets guess_latch, guess_gain, t_max, the maximum time step, and carrier_deg,
* the carrier's phase at time zero in degrees.

.param amp=3.3
.param step=0
.param span=0.15
* The clock's period is 27.1875 carrier periods (499 kHz): B meets the
* carrier 0.19 period after A, as at 500 kHz it meets it 0.12 period after,
* and each decision 3/8 period after the one before, so eight decisions meet
* it at every eighth of a period.
.param tclk={27.1875 / 13.56meg}
.param twarm={2 * tclk}
* The search steps B of the second decision: the first, after a warm-up in
* which the rectifier is never held, starts while VRECT still settles.
.param t_step={twarm + 3 * tclk + 10n}
.csparam twarm={twarm}
.csparam tclk_c={tclk}
.csparam amp_c={amp}
.csparam vdd_c={vdd}
.csparam span_c={span}

vsup vdd 0 {vdd}

* bias cell, enabled from the start
ven en_s 0 {vdd}
xben en_s 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xbias en vbn vbdiv por_n vdd 0 bias

* reader loop with a stepped amplitude, as in the field stand-in
bsrc src 0 V={(amp + step * (time > t_step)) * sin(2 * pi * 13.56meg * time + pi * carrier_deg / 180)}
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

xdet la lb vbn vbdiv rst s_a s_b ca cb car en vdd 0 peak_detector
xcmp ca cb cmp_clk out ready vdd 0 comparator
cout out 0 5f

* Two warm-up A cycles, then A and B cycles in turn, each B cycle ending on a
* decision edge, through the macro's phase gating. The logic's outputs move
* 2 ns after their clock edge, as they leave d_cosim in a burst, and DEC
* rises on the falling edge before each decision edge. Mismatch draws follow
* netlist order, so the edges come after the detector and comparator, whose
* draws are then the same in both decks.
vclk clk_s 0 PULSE(0 {vdd} 1n 0.2n 0.2n {tclk/2-0.2n} {tclk})
vsa sa_s 0 PULSE({vdd} 0 {3*tclk+3n} 0.2n 0.2n {tclk-0.2n} {2*tclk})
vsb sb_s 0 PULSE(0 {vdd} {3*tclk+3n} 0.2n 0.2n {tclk-0.2n} {2*tclk})
vdec dec_s 0 PULSE(0 {vdd} {3.5*tclk+3n} 0.2n 0.2n {tclk-0.2n} {2*tclk})
vhold hold_s 0 PWL(0 0 {twarm+3n} 0 {twarm+3.2n} {vdd})
xbclk clk_s 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
xbsa sa_s 0 0 vdd vdd sa sky130_fd_sc_hd__buf_2
xbsb sb_s 0 0 vdd vdd sb sky130_fd_sc_hd__buf_2
xbdec dec_s 0 0 vdd vdd dec sky130_fd_sc_hd__buf_2
xbhold hold_s 0 0 vdd vdd hold sky130_fd_sc_hd__buf_2
xphase clk car sa sb dec hold ready s_a s_b cmp_clk rst rect_hold vdd phase_cells

.control
* ngspice takes a `$` after a blank in an included file for a comment, even
* here, so no `$&` below follows a blank.
set num_threads=1
* Without the forced trtol of 1 a run takes a third less CPU; the flip and
* every held difference moved by at most one grid cell (design notes).
set xtrtol=7
save la lb out xdet.mid cmp_clk ca cb
if guess_latch > 0.5
  save la lb out xdet.mid cmp_clk ca cb xcmp.xp xcmp.xn
end
let t_end = twarm + 4 * tclk_c
let t_read = t_end + 100n
let t_stop = t_end + 110n
let t_swing = twarm + 2.75 * tclk_c
let t_a = twarm + 3 * tclk_c
let t_mean = t_a - 5/13.56e6
let v_mid = vdd_c / 2

* Variables start here, in the constant plot: one that a run creates would
* live in that run's plot and vanish with it.
let held = vector(8)
let held_now = 0
let mid_step = 0
let step_far = 0
let held_far = 0
let yl = 0
let yh = 0
let jp = 0
let yp = 0
let z = 0
let slope = 0
let w_a = 512
let w_b = 512
let leap = 1
let flip_step = 0
let divider_gain = 0
let offset_tank_mv = 0
let offset_detector_mv = 0
let held_gain = 0
let held_phase_spread_mv = 0
let res = 2 * span_c / 512
* run limit, twice the bisection's
let n_max = 18
* B larger by more than the offset gives out low
let jl = 0
let jh = 512
let seen_high = 0
let seen_low = 0
let j = 256
let n = 0
let searching = 1

* The first run is the search's first, at no step, and goes on through eight
* decisions: the k-th meets the carrier 3k/8 period after the search's. The
* comparator sees only C_A and C_B, so the flip at each phase is the search's
* flip moved by the change of the held difference over its gain per volt of
* tank peak, which the search's own runs give.
let t_long = twarm + 18 * tclk_c + 110n
tran $&t_max ($&t_long) 0 $&t_max
let dca = v(ca) - v(cb)
let t_dec = 6 * tclk_c
meas tran strobe_0 when v(cmp_clk)=$&v_mid rise=1 from=$&t_dec
let t_held = strobe_0 - 0.2n
meas tran held_0 find dca at=$&t_held
let held[0] = held_0
let t_dec = 8 * tclk_c
meas tran strobe_1 when v(cmp_clk)=$&v_mid rise=1 from=$&t_dec
let t_held = strobe_1 - 0.2n
meas tran held_1 find dca at=$&t_held
let held[1] = held_1
let t_dec = 10 * tclk_c
meas tran strobe_2 when v(cmp_clk)=$&v_mid rise=1 from=$&t_dec
let t_held = strobe_2 - 0.2n
meas tran held_2 find dca at=$&t_held
let held[2] = held_2
let t_dec = 12 * tclk_c
meas tran strobe_3 when v(cmp_clk)=$&v_mid rise=1 from=$&t_dec
let t_held = strobe_3 - 0.2n
meas tran held_3 find dca at=$&t_held
let held[3] = held_3
let t_dec = 14 * tclk_c
meas tran strobe_4 when v(cmp_clk)=$&v_mid rise=1 from=$&t_dec
let t_held = strobe_4 - 0.2n
meas tran held_4 find dca at=$&t_held
let held[4] = held_4
let t_dec = 16 * tclk_c
meas tran strobe_5 when v(cmp_clk)=$&v_mid rise=1 from=$&t_dec
let t_held = strobe_5 - 0.2n
meas tran held_5 find dca at=$&t_held
let held[5] = held_5
let t_dec = 18 * tclk_c
meas tran strobe_6 when v(cmp_clk)=$&v_mid rise=1 from=$&t_dec
let t_held = strobe_6 - 0.2n
meas tran held_6 find dca at=$&t_held
let held[6] = held_6
let t_dec = 20 * tclk_c
meas tran strobe_7 when v(cmp_clk)=$&v_mid rise=1 from=$&t_dec
let t_held = strobe_7 - 0.2n
meas tran held_7 find dca at=$&t_held
let held[7] = held_7

* Search on the grid of the 9-run bisection over +-span. Each run's readout
* (chosen by the deck) moves about linearly with the step; its zero, from the
* deck's gain after the first run and from two runs after that, picks the
* next grid point, always strictly inside the bracket. A poor guess costs
* runs only: the search ends, as the bisection did, on neighbouring grid
* points that decided high and low, and a range end is run before it counts.
while searching > 0.5
  let mid_step = j * res - span_c
  if n > 0.5
    alterparam step=$&mid_step
    reset
    tran $&t_max ($&t_stop) 0 $&t_max
  end
  meas tran out_v find v(out) at=$&t_read
  meas tran t_strobe when v(cmp_clk)=$&v_mid rise=1 from=$&t_a
  let dca = v(ca) - v(cb)
  let t_h = t_strobe - 0.2n
  meas tran held_run find dca at=$&t_h
  let held_now = held_run
  if abs(mid_step) > abs(step_far)
    let step_far = mid_step
    let held_far = held_now
  end
  if guess_latch > 0.5
    let yv = v(xcmp.xp) - v(xcmp.xn)
    let t_y = t_strobe + 4n
  else
    let yv = dca
    let t_y = t_strobe - 0.2n
  end
  meas tran readout find yv at=$&t_y
  if out_v > v_mid
    let jl = j
    let yl = readout
    let seen_high = 1
  else
    let jh = j
    let yh = readout
    let seen_low = 1
  end
  let n = n + 1

  if jh - jl < 1.5
    * done, a flip outside the range, or a range end to run
    let searching = 0
    if (jh - jl > 0.5) & (seen_high * seen_low < 0.5)
      let searching = 1
      let j = jh * seen_high
    end
  else
    if seen_high * seen_low > 0.5
      * secant through the bracket ends
      let z = (jl + jh) / 2
      if abs(yl - yh) > 0
        let z = jl + (jh - jl) * yl / (yl - yh)
      end
    else
      * secant through the last two runs, or the deck's gain after one
      let z = j - readout / (guess_gain * res)
      if n > 1.5
        let slope = (readout - yp) / (j - jp)
        if slope * guess_gain > 0
          let z = j - readout / slope
        end
      end
    end
    let jp = j
    let yp = readout
    let j = floor(z + 0.5)

    if seen_high * seen_low > 0.5
      * bisect when the last two runs did not halve the bracket
      if jh - jl > w_b / 2
        let j = floor((jl + jh) / 2)
      end
    else
      * a guess at or behind the tested edge: step past it, doubling
      * while that repeats
      if (seen_high > 0.5) & (j < jl + 1.5)
        let j = jl + leap
        let leap = 2 * leap
      else
        if (seen_low > 0.5) & (j > jh - 1.5)
          let j = jh - leap
          let leap = 2 * leap
        else
          let leap = 1
        end
      end
    end
    if j < jl + 1
      let j = jl + 1
    end
    if j > jh - 1
      let j = jh - 1
    end
  end
  let w_b = w_a
  let w_a = jh - jl
  if n > n_max - 0.5
    let searching = 0
  end
end

* tank gain and divider gain from the last run's A acquisition
let vdiff = v(la) - v(lb)
meas tran tank_crest max vdiff from=$&t_swing to=$&t_a
meas tran mid_crest max v(xdet.mid) from=$&t_swing to=$&t_a
meas tran mid_mean avg v(xdet.mid) from=$&t_mean to=$&t_a

* A search that never saw both decisions, or that stopped at n_max, has no
* flip cell, so it reads a point outside the run and the figures below fail
* with it.
if (seen_high * seen_low < 0.5) | (jh - jl > 1.5)
  unlet tank_crest
  meas tran search_flip find v(out) at=1
  let tank_crest = search_flip
end

let flip_step = (jl + jh) / 2 * res - span_c
let divider_gain = (mid_crest - mid_mean) / tank_crest
let offset_tank_mv = 1000 * flip_step * tank_crest / amp_c
let offset_detector_mv = offset_tank_mv * divider_gain
echo "search_runs = $&n"
echo "divider_gain = $&divider_gain"
echo "offset_tank_mv = $&offset_tank_mv"
echo "offset_detector_mv = $&offset_detector_mv"

* held difference per volt of tank peak, from the first run and the search
* run farthest from it
let held_gain = (held[0] - held_far) / (step_far * tank_crest / amp_c)
echo "held_gain = $&held_gain"
let held_phase_spread_mv = 1000 * (vecmax(held) - vecmin(held))
echo "held_phase_spread_mv = $&held_phase_spread_mv"
let offset_tank_edge3_mv = offset_tank_mv + 1000 * (held[1] - held[0]) / held_gain
echo "offset_tank_edge3_mv = $&offset_tank_edge3_mv"
let offset_tank_edge6_mv = offset_tank_mv + 1000 * (held[2] - held[0]) / held_gain
echo "offset_tank_edge6_mv = $&offset_tank_edge6_mv"
let offset_tank_edge1_mv = offset_tank_mv + 1000 * (held[3] - held[0]) / held_gain
echo "offset_tank_edge1_mv = $&offset_tank_edge1_mv"
let offset_tank_edge4_mv = offset_tank_mv + 1000 * (held[4] - held[0]) / held_gain
echo "offset_tank_edge4_mv = $&offset_tank_edge4_mv"
let offset_tank_edge7_mv = offset_tank_mv + 1000 * (held[5] - held[0]) / held_gain
echo "offset_tank_edge7_mv = $&offset_tank_edge7_mv"
let offset_tank_edge2_mv = offset_tank_mv + 1000 * (held[6] - held[0]) / held_gain
echo "offset_tank_edge2_mv = $&offset_tank_edge2_mv"
let offset_tank_edge5_mv = offset_tank_mv + 1000 * (held[7] - held[0]) / held_gain
echo "offset_tank_edge5_mv = $&offset_tank_edge5_mv"
.endc
