# gistank-tuner

gistank-tuner is a SKY130 hard macro for a 13.56 MHz inductive power receiver.
A passive cross-coupled rectifier feeds a battery-less microcontroller from the
receive tank, and after each wake-up a successive-approximation search retunes
the tank with a 6-bit differential capacitor bank, then holds the code while
the macro sleeps. For each bit, MSB first, we sample the tank swing at the trial
code and at the trial code minus one on two hold capacitors and keep the bit
when the trial swing is not smaller. The search takes 12 clock cycles of the
500 kHz bench clock after a 20 us warm-up.

```
             reader loop (bench)
                    |  k = 0.02
     LA o-----------+-----------+---------------+-----------------+
        |  6.36 uH  |           |               |                 |
        |  3.27 k   |  cap_bank |  rectifier    |  1/4 divider    |
     LB o-----------+-----------+---------------+--> peak_detector ---> comparator
                        ^  (VRECT or VDD pump)  |       ^  (P, CA, CB)        |
                        |                       +--> VRECT (200 pF, 10 uA)    |
                        |                         ^ RECT_HOLD     ^           |
                    CODE[5:0] <------ tuner_logic -+--------------+-- CMP_CLK, RESULT
                                      ^   ^   ^   |
                                     PD  CLK POR  DONE        bias (with POR) --> peak_detector
```

## Results

All figures are from schematic runs (no block is drawn yet) of the first cut,
made by `.ci/run` on a clean clone of this project with an empty HOME, whose
`signoff run signoff/gistank_tuner.toml` ended in SIGNOFF OPEN after 27
minutes of wall time on 8 cores. Every row it failed is on the list of open
items with its reason.

| Row | Limit | Value | Corner | Run | State |
|---|---|---|---|---|---|
| function_tt | at most 2 LSB | 3, 2, 1 LSB at 0, 5, 10 pF | tt | CI | open |
| code_error | at most 2 LSB | tt 3, 2, 1; ss 1, 1, 0; ff no figure | all | CI | open |
| done_cycles | at most 12 | 12 in all nine runs | all | CI | met |
| swing_error | at most 3 % | tt -0.8, -0.3, -2.3; ss -4.3, -3.7, -3.4; ff no figure | all | CI | open |
| best_code_range | 8 to 58 | tt 45, 32, 19; ss 39, 27, 16; ff no figure | all | CI | open |
| active_current | at most 10 uA | 4.29 uA (front end 3.81, logic 0.48) | tt | CI | met |
| powerdown_current | at most 1 uA | 0.44 uA (front end 0.05, logic 0.39) | ff | CI | met |
| powerdown_current_stretch | at most 0.2 uA | 0.44 uA | ff | CI | stretch, missed |
| settle_slow | at most 20 us | 19.0 us | ss | CI | met |
| bias_startup | at most 20 us | tt 19.0, ss 19.0, ff 17.0 us | all | CI | met |
| offset_detector | 3 sigma within 15 mV | -8.8 mV (30 samples) | tt | CI | met |
| offset_tank | 3 sigma within 60 mV | -54.1 mV (30 samples) | tt | CI | met |
| bank_dnl | at most 0.5 LSB | 0.045 LSB (schematic; the row asks for the extracted layout) | all | CI | met on the schematic |
| bank_monotonic | 1 | 1 | all | CI | met on the schematic |
| rect_hold_leak (ours) | at most 1 uA | 0.0066 uA | all | CI | met |
| model_code, model_swing, model_fine_sweep | | no model yet | | | open |
| logic_bench, logic_reset | | no logic bench yet | | | open |
| flow_setup, flow_hold, flow_violations | | no flow script yet | | | open |

The search itself works at tt and ss: the bursts land at codes 48, 34, 20
(tt) and 40, 28, 16 (ss) for 0, 5 and 10 pF, close to the best codes the
bank's centring predicts. Two faults stand behind the misses. At ff every
burst collapses: the comparator returns 0 at every strobe although CA
exceeds CB at the first decision, so the search ends at code 0 or 1 and VRECT
falls below 1.2 V.
At tt the reference front end that the tune bench holds at each code reads
about 1 pF more than the tuned macro at the same code, so its best code lies
one to three codes below the macro's. The field amplitude was set for a
4.0 V tuned peak with an earlier bank; with the final bank the tuned peak at
tt, 0 pF is 3.82 V, so the amplitude wants raising by 5%.

## Running it

`signoff` is a tool this project needs: it is installed on the project's
machines (`signoff help`) and is not part of this repository. Only its last
line SIGNOFF PASS is a sign-off; SIGNOFF OPEN means that everything that
failed is on the list of open items in `signoff/pending`.

On a fresh machine of the chip kind, from the repository's root:

| Command | What it does |
|---|---|
| `make setup burst` | installs what is missing, builds the logic, and runs one tuning burst at the typical corner at 0, 5 and 10 pF (`signoff sim`), printing its figures |
| `make setup test` | installs what is missing, builds the logic, runs the unit tests, then `signoff run` on every configuration in `signoff/` |

`.ci/run` prints the open items and runs `make setup test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one hand-written SPICE subcircuit for each block, `tuner_front.spice` (the five blocks wired) and `gistank_tuner.spice` (front end and logic) |
| `rtl/` | the search logic in SystemVerilog (`tuner_search.sv`), its phase gating in kit cells (`tuner_phase.sv`), the top (`tuner_logic.sv`) and the d_cosim wrapper |
| `benches/` | ngspice decks: the sign-off benches, block decks, the reader loop (`field.spice`) and the logic as RTL in d_cosim (`tuner_logic_cosim.spice`) |
| `scripts/` | Yosys synthesis, the netlist writer for the kit's SPICE cells, the tune bench's runner, set-up |
| `signoff/` | the configuration, the exact copy of the locked limits, and the open items |
| `tests/` | unit tests of our own scripts and of the search logic; inputs in `tests/cases/` |
| `doc/` | design review, design notes |

## Benches

| Bench | Kind | What it runs | Figures | CPU a run |
|---|---|---|---|---|
| tune | command (`scripts/tune_bench.py`) | a burst from PD release with the RTL logic in d_cosim, then a reference front end held at each of the 11 codes around the final code, started from the burst's slow nodes | best_code, code_error_lsb, done_cycles, swing_error_pct | 12 to 14 min |
| power | command (`scripts/power_bench.py`) | the macro over a burst with the RTL logic for the front end's current, and the logic alone as the kit's transistor cells for the logic's | active_current_ua | about 11 min |
| sleep | command (`scripts/power_bench.py sleep`) | as power, in power-down with CLK running and the field on | powerdown_current_ua | under 10 min |
| startup | deck | PD release with the field on, the bias cell's own supply metered | settle_us | 5 to 10 min |
| offset | deck | tank, rectifier, bias, detector and comparator; a bisection over the field step between the A and B samples, one mismatch sample a run | offset_tank_mv, offset_detector_mv, divider_gain | about 1 min a sample |
| bank | deck | cap_bank alone, AC at 13.56 MHz for every code, a 4 V clamped tank, and a 32 to 31 step at VRECT 1.5 V | dnl_lsb, monotonic, oxide_max_v, switch_node_min_v | about 30 s |
| rectifier | deck | the rectifier on the tank, RECT_HOLD toggling at 500 kHz | hold_leak_ua, vrect_v | about 10 s |

Block decks that no row reads yet: `bias.sp`, `comparator.sp` and
`detector.sp` (the last holds the four-phase case of the design review). The times
are wall times of single runs seen on this machine with other runs
alongside, one thread each. An earlier whole run of the same benches took
197 CPU minutes.

The tune bench is a command bench because d_cosim cannot start twice in one
ngspice process, and a stepped sweep on one transient reads the wrong swing
(see the design notes). The power and sleep benches split the macro in two
runs because the logic as transistor cells beside the tank did not finish a
burst in 45 minutes. In the power bench the logic alone took 58 us from PD
release to DONE against the macro's 50 us. The same synthesised netlist in
Icarus with the kit's functional cell models reaches DONE at 50 us, as the
RTL does, so we suspect the logic run's free time step (it has no tank to
follow); we have not traced it, and each current is averaged over its own
burst.
