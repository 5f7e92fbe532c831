detector: peak detector on the tank and rectifier, one A cycle and one B cycle with equal swings
.include $ROOT/benches/field.spice

* tsh moves every control edge, to place the sampling edges at another carrier phase
.param amp=3.3
.param tsh=0
.param twarm=14u
.param vbdiv_level=0.5
.param vbdiv_source=300k
.csparam tsh={tsh}
.csparam twarm={twarm}

vsup vdd 0 {vdd}
vmeter vdd vdd_det 0

* bias stand-ins
iref vdd vbn 100n
xref vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
vbd vbd_s 0 {vbdiv_level}
rbd vbd_s vbdiv {vbdiv_source}

* tank, the divider and rectifier adding the rest of its 21.66 pF
xfield la lb field amp={amp} coffset=21.5p
xrect la lb vrect rect_hold vdd 0 rectifier
cload vrect 0 200p
iload vrect 0 10u
.ic v(vrect)=3

* warm-up A cycles, then one A and one B cycle
* The A cycle ends at twarm+2u and the B cycle at twarm+4u. At each rising edge
* the sample switch opens first, RST rises 3 ns later, and S_B closes at 5 ns.
vrst rst_s 0 PULSE(0 {vdd} {tsh+3n} 0.2n 0.2n {1u-3.2n} 2u)
vhold hold_s 0 PULSE(0 {vdd} {twarm+tsh+1u} 0.2n 0.2n {1u+2.8n} 2u)
vsa sa_s 0 PWL(0 {vdd} {twarm+tsh+2u} {vdd} {twarm+tsh+2u+0.2n} 0)
vsb sb_s 0 PWL(0 0 {twarm+tsh+2u+5n} 0 {twarm+tsh+2u+5.2n} {vdd} {twarm+tsh+4u} {vdd} {twarm+tsh+4u+0.2n} 0)
xbrst rst_s 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2
xbhold hold_s 0 0 vdd vdd rect_hold sky130_fd_sc_hd__buf_2
xbsa sa_s 0 0 vdd vdd s_a sky130_fd_sc_hd__buf_2
xbsb sb_s 0 0 vdd vdd s_b sky130_fd_sc_hd__buf_2

xdut la lb vbn vbdiv rst s_a s_b ca cb vdd_det 0 peak_detector

* comparator as the load, held in reset
vck cmp_clk 0 0
xcmp ca cb cmp_clk result ready vdd 0 comparator

.control
set num_threads=1
save la lb ca cb xdut.mid xdut.p vmeter#branch
let t_end = twarm + tsh + 4u
let t_stop = t_end + 20n
tran 0.5n $&t_stop 0 0.5n

let t_car = 1/13.56e6
let t_swing = t_end - 500n
let t_mean = t_end - 5*t_car
let t_droop = t_end - t_car
let t_held = t_end + 2.5n
let t_search = t_end - 4u
let vdiff = v(la) - v(lb)
meas tran tank_crest max vdiff from=$&t_swing to=$&t_end
meas tran mid_crest max v(xdut.mid) from=$&t_swing to=$&t_end
meas tran mid_mean avg v(xdut.mid) from=$&t_mean to=$&t_end
meas tran held_a find v(ca) at=$&t_held
meas tran held_b find v(cb) at=$&t_held
meas tran p_high max v(xdut.p) from=$&t_droop to=$&t_end
meas tran p_low min v(xdut.p) from=$&t_droop to=$&t_end
meas tran idd_mean avg vmeter#branch from=$&t_search to=$&t_end

let gain_div = (mid_crest - mid_mean) / tank_crest
let held_a_mv = 1000 * held_a
let held_b_mv = 1000 * held_b
let held_diff_mv = 1000 * (held_a - held_b)
let droop_p_mv = 1000 * (p_high - p_low)
let idd_mean_ua = 1e6 * idd_mean
let tank_crest_v = tank_crest
echo "tank_crest_v = $&tank_crest_v"
echo "gain_div = $&gain_div"
echo "held_a_mv = $&held_a_mv"
echo "held_b_mv = $&held_b_mv"
echo "held_diff_mv = $&held_diff_mv"
echo "droop_p_mv = $&droop_p_mv"
echo "idd_mean_ua = $&idd_mean_ua"
.endc
.end
