* Included by offset.sp and decision.sp. The including deck defines the
* subcircuit edges, which drives s_a, s_b, rst, rect_hold and cmp_clk, and
* sets guess_latch, guess_gain and carrier_deg, the carrier's phase at time
* zero in degrees.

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

* Mismatch draws follow netlist order: the deck's edges stay between the
* rectifier and the detector so that each seed keeps its sample.
xedges s_a s_b rst rect_hold cmp_clk ready vdd edges

xdet la lb vbn vbdiv rst s_a s_b ca cb vdd 0 peak_detector
xcmp ca cb cmp_clk out ready vdd 0 comparator
cout out 0 5f

.control
* ngspice takes a `$` after a blank in an included file for a comment, even
* here, so no `$&` below follows a blank.
set num_threads=1
save la lb out xdet.mid cmp_clk
if guess_latch > 0.5
  save xcmp.xp xcmp.xn
else
  save ca cb
end
let t_end = twarm + 4u
let t_read = t_end + 100n
let t_stop = t_end + 110n
let t_swing = twarm + 1.5u
let t_a = twarm + 2u
let t_mean = t_a - 5/13.56e6
let v_mid = vdd_c / 2

* Search on the grid of the 9-run bisection over +-span. Each run's readout
* (chosen by the deck) moves about linearly with the step; its zero, from the
* deck's gain after the first run and from two runs after that, picks the
* next grid point, always strictly inside the bracket. A poor guess costs
* runs only: the search ends, as the bisection did, on neighbouring grid
* points that decided high and low, and a range end is run before it counts.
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
* Loop variables start here, in the constant plot: one that a loop pass
* creates would live in that pass's tran plot and vanish with it.
let yl = 0
let yh = 0
let jp = 0
let yp = 0
let z = 0
let slope = 0
let w_a = 512
let w_b = 512
let leap = 1
let searching = 1
while searching > 0.5
  let mid_step = j * res - span_c
  alterparam step=$&mid_step
  reset
  tran 1n ($&t_stop) 0 1n
  meas tran out_v find v(out) at=$&t_read
  meas tran t_strobe when v(cmp_clk)=$&v_mid rise=1 from=$&t_a
  if guess_latch > 0.5
    let yv = v(xcmp.xp) - v(xcmp.xn)
    let t_y = t_strobe + 4n
  else
    let yv = v(ca) - v(cb)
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
.endc
