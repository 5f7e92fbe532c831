startup: bias and detector settling after PD release, field on
.include $ROOT/benches/field.spice
.include $ROOT/benches/tuner_logic_cosim.spice
.include $ROOT/build/logic/tuner_phase.spice
.include $ROOT/circuits/cap_bank.spice
.model tuner_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/tuner_search.vvp"]

* The macro's two levels are wired here by hand so that the bias cell's own
* supply current can be measured.
.param release=20u

vsup vdd_s 0 PWL(0 0 5u {vdd})
rsup vdd_s vdd 1
vclk clk_s 0 PULSE(0 {vdd} 1u 2n 2n 998n 2u)
rclk clk_s clk 100
vpd pd_s 0 PWL(0 {vdd} {release} {vdd} {release+2n} 0)
rpd pd_s pd 100

xfield la lb field coffset=5p
* the bank's EN is the logic's EN, which also enables the bias
xbank la lb vrect vdd 0 c0 c1 c2 c3 c4 c5 rst en cap_bank
xrect la lb vrect rect_hold vdd 0 rectifier
xdet la lb vbn vbdiv rst s_a s_b ca cb vdd 0 peak_detector
xcmp ca cb cmp_clk result ready vdd 0 comparator
vbias_meter vdd vdd_bias 0
xbias en vbn vbdiv por_n vdd_bias 0 bias
xlogic clk pd por_n result ready c5 c4 c3 c2 c1 c0 en s_a s_b cmp_clk rst rect_hold done vdd 0 tuner_logic
cload vrect 0 200p
iload vrect 0 10u

.ic v(vrect)=3

.control
set num_threads=1
save ca vbias_meter#branch
* release, two synchroniser edges and ten warm-up cycles
tran 2n 45u 0 2n

* held value just before each rising edge of the warm-up
let t_release = 20u
let t_last = 1u + 2u * 21 - 5n
meas tran held_final find v(ca) at=$&t_last
meas tran ibias_final avg vbias_meter#branch from=43u to=45u
let t_settled = t_release
let edge = 10
dowhile edge < 21
  let t_edge = 1u + 2u * edge - 5n
  let held = -1
  meas tran held find v(ca) at=$&t_edge
  if abs(held - held_final) > 1m
    let t_settled = t_edge
  end
  let edge = edge + 1
end

* bias current, averaged over each clock period to remove edges
let t_bias = t_release
let edge = 10
dowhile edge < 22
  let t_from = 1u + 2u * edge
  let t_to = t_from + 2u
  meas tran ibias avg vbias_meter#branch from=$&t_from to=$&t_to
  if abs(ibias - ibias_final) > 0.01 * abs(ibias_final)
    let t_bias = t_to
  end
  let edge = edge + 1
end
if t_bias > t_settled
  let t_settled = t_bias
end
let settle_us = 1e6 * (t_settled - t_release)
let bias_current_ua = 1e6 * ibias_final
echo "bias_current_ua = $&bias_current_ua"
echo "held_final_v = $&held_final"
echo "settle_us = $&settle_us"
.endc
.end
