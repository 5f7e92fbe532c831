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
                    CODE[5:0] <------ tuner_logic -+--------------+-- CMP_CLK, RESULT, READY
                                      ^   ^   ^   |
                                     PD  CLK POR  DONE        bias (with POR) --> peak_detector
```

## Results

All figures are from schematic runs (no block is drawn yet), made by `.ci/run`
on a clean clone of commit 0e679ad with HOME unset and nothing else running.
Its `signoff run signoff/gistank_tuner.toml` ended in SIGNOFF OPEN after 52
minutes of wall time and 378 CPU minutes on 8 cores, and every row it failed is
on the list of open items. An earlier clean-clone run of commit e2c5bca, with
the same circuits and benches, gave identical figures. Margins are to the
limit, at the worst corner and offset.

| Row | Limit | Value | Corner | Margin | State |
|---|---|---|---|---|---|
| function_tt | at most 2 LSB | 1, 1, 1 LSB at 0, 5, 10 pF | tt | 1 LSB | met |
| code_error | at most 2 LSB | tt 1, 1, 1; ss 0, 0, 0; ff 1, 0, 0 | all | 1 LSB | met |
| done_cycles | at most 12 | 12 in all nine runs | all | 0 | met |
| swing_error | at most 3 % | tt 2.41, 4.54, 4.74; ss 1.34, 2.76, 2.36; ff 1.24, 2.89, 3.67 | all | -1.74 % | open |
| best_code_range | 8 to 58 | tt 46, 33, 20; ss 40, 28, 16; ff 54, 38, 24 | all | 4 codes | met |
| supply_settled (ours) | at most 10 mV | tt 5.6, 1.9, 8.6; ss 7.8, 5.4, 10.7; ff 1.2, 0.9, 1.0 | all | -0.7 mV | open |
| active_current | at most 10 uA | 3.40 uA (front end 2.91, logic 0.49) | tt | 6.6 uA | met |
| powerdown_current | at most 1 uA | 0.234 uA (front end 0.035, logic 0.199) | ff | 0.77 uA | met |
| powerdown_current_stretch | at most 0.2 uA | 0.234 uA | ff | -0.034 uA | stretch, missed |
| settle_slow | at most 20 us | 19.0 us | ss | 1.0 us | met (see startup_window) |
| bias_startup | at most 20 us | tt 19.0, ss 19.0, ff 13.0 us | all | 1.0 us | met (see startup_window) |
| offset_detector | 3 sigma within 15 mV | -8.69 mV (30 samples) | tt | 6.3 mV | met |
| offset_tank | 3 sigma within 60 mV | -53.1 mV (30 samples) | tt | 6.9 mV | met |
| decision_error (ours) | within 2 mV | tt -0.41, ss -1.45, ff +0.17 mV | all | 0.55 mV | met |
| bank_dnl | at most 0.5 LSB | tt 0.041, ss 0.045, ff 0.036 LSB (the row asks for the extracted layout) | all | 0.455 LSB | met on the schematic |
| bank_monotonic | 1 | 1 | all | | met on the schematic |
| rect_hold_leak (ours) | at most 1 uA | tt 0.0036, ss 0.0031, ff 0.0066 uA | all | 0.99 uA | met |
| model_code, model_swing, model_fine_sweep | | no model yet | | | open |
| logic_bench, logic_reset | | no logic bench yet | | | open |
| flow_setup, flow_hold, flow_violations | | no flow script yet | | | open |

The search now lands within 1 LSB of the swept best code at every corner and
offset. Its final codes are 45, 32, 19 (tt), 40, 28, 16 (ss) and 53, 38,
24 (ff) at 0, 5 and 10 pF, and the tune bench checked every applied code
against the comparator's results. Two changes did it. The comparator is
strobed from the clock chain by a decision flag registered on the falling
edge, and the sample switch and P's reset that follow a decision wait for its
READY output, so its inputs stay isolated until it has latched (at ff the
first cut lost every decision to that disturbance). Every deck integrates
trapezoidally, and the burst and the reference share a 2 ns maximum step.

The swing error is the open row. The reference front end held at the
macro's final code reads 2 to 5 % more swing than the macro itself 30 us
after DONE (3.95 V against 3.77 V at tt, 10 pF, code 19), while the best
codes agree. We have not found why. The bank's TAP is also still settling
30 us after DONE (10.7 mV over the next 4 us at ss, 10 pF).

CI misses its 30-minute aim by about 22 minutes. The nine tune runs take
about 200 of the 378 CPU minutes, and the last of them starts only when one of
the first eight slots frees up, so a CI run takes about 52 minutes.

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
| `circuits/` | one hand-written SPICE subcircuit for each block; the bank is two leaf cells, `cap_array.spice` (units, switches and their resistors) and `bank_driver.spice`, wired by `cap_bank.spice`; `tuner_front.spice` (the five blocks wired) and `gistank_tuner.spice` (front end and logic) |
| `layout/` | `cap_array.tcl`, the Magic script that draws the bank's array from the kit's device generators (`make layout`) |
| `rtl/` | the search logic in SystemVerilog (`tuner_search.sv`), its phase gating in kit cells (`tuner_phase.sv`), the top (`tuner_logic.sv`) and the d_cosim wrapper |
| `benches/` | ngspice decks: the sign-off benches, block decks, the reader loop (`field.spice`) and the logic as RTL in d_cosim (`tuner_logic_cosim.spice`) |
| `scripts/` | Yosys synthesis, the netlist writer for the kit's SPICE cells, the tune bench's runner, set-up |
| `signoff/` | the macro's configuration, the exact copy of the locked limits, the array's configuration (`cap_array.toml`, kind analog) and the open items |
| `tests/` | unit tests of our own scripts and of the search logic; inputs and the planted faults' patches in `tests/cases/` |
| `doc/` | design review, design notes, the array's layout (`cap_array.png`, made by `make layout-png`) |

## Benches

| Bench | Kind | What it runs | Figures | CPU a run | Time-out |
|---|---|---|---|---|---|
| tune | command (`scripts/tune_bench.py`) | a burst from PD release with the RTL logic in d_cosim, its twelve applied codes checked against the comparator's results, then a reference front end held at each of 7 codes around the final code (widened while the largest swing lies on an edge), started from the burst's slow nodes averaged over four carrier periods | best_code, code_error_lsb, done_cycles, swing_error_pct, supply_drift_mv | about 22 min (burst 15 to 16, window 5 to 10) | 60 min |
| power | command (`scripts/power_bench.py`) | the macro over a burst with the RTL logic for the front end's current, and the logic alone as the kit's transistor cells for the logic's | active_current_ua | about 18 min for each of its two runs, side by side | 60 min |
| sleep | command (`scripts/power_bench.py sleep`) | as power, in power-down with CLK running and the field on | powerdown_current_ua | about 10 min (logic) and 4 min (front end) | 40 min |
| startup | deck | PD release with the field on, the bias cell's own supply metered | settle_us | about 8 min | 40 min |
| offset | deck | tank, rectifier, bias, detector and comparator; a bisection over the field step between the A and B samples, one mismatch sample a run | offset_tank_mv, offset_detector_mv, divider_gain | about 3 min a sample | 10 min |
| decision | deck | as offset, with the sample switches, P's reset and the strobe driven by the phase cells as transistors, no mismatch | offset_detector_mv | about 10 min | 25 min |
| bank | deck | the bank (extracted array and the driver's schematic) alone, AC at 13.56 MHz for every code, a 4 V clamped tank, and a 32 to 31 step at VRECT 1.5 V | dnl_lsb, monotonic, oxide_max_v, switch_node_min_v | under 1 min | 5 min |
| rectifier | deck | the rectifier on the tank, RECT_HOLD toggling at 500 kHz | hold_leak_ua, vrect_v | under 1 min | 5 min |

Block decks that no row reads yet: `bias.sp`, `comparator.sp` (decision
time, READY, offset, and a 0.4 V step on C_A at READY at two common modes),
`detector.sp` (the four-phase case of the design review) and
`bank_release.sp` (VSUP and TAP after a burst, and the pump's wake from a
collapsed VRECT). The CPU times are those of the two CI runs above, one
thread a run; the earlier run, with other runs beside it, took up to 33 CPU
minutes a tune run, and the tune time-out is twice that.

The tune bench is a command bench because d_cosim cannot start twice in one
ngspice process, and a stepped sweep on one transient reads the wrong swing
(see the design notes). The power and sleep benches split the macro in two
runs because the logic as transistor cells beside the tank did not finish a
burst in 45 minutes. In the CI run above the logic alone reached DONE 30 us
after PD release, against 50 us for the macro's RTL burst beside it (the
first cut's logic run took 58 us). We have not traced either difference, and
each current is averaged over its own burst.
