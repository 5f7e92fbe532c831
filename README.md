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

The bank's capacitor array is drawn (`layout/cap_array.tcl`, picture in
`doc/cap_array.png`) and every bench of the macro simulates its extraction
(capacitance only) beside the schematics of the other blocks, the bank's
driver among them. The figures below come from `signoff run
signoff/gistank_tuner.toml` in the working tree at commit 0db7d24; it ended
in SIGNOFF FAIL only because the open items for the two startup rows were
not yet written, and they were added from its figures. `.ci/run` on a clean
clone of commit 26c570c (HOME unset, nothing else running; it differs only
in the tune time-out) then gave the same figures in every row, 49 unit tests
passed, signoff/cap_array.toml ended in SIGNOFF PASS and
signoff/gistank_tuner.toml in SIGNOFF OPEN, after 92 minutes of wall
time. A second clean-clone run, of commit 4778da9 (the same circuits, with
the Makefile's pytest lookup fixed), gave the same figures again, exit 0,
in 86 minutes of wall time and 559 CPU minutes. Values with three entries
are at 0, 5 and 10 pF of tank offset. Margins are to the limit at the worst
corner and offset; a negative margin is a miss.

| Row | Limit | tt | ss | ff | Margin | State |
|---|---|---|---|---|---|---|
| function_tt | at most 2 LSB | 1, 1, 0 | | | 1 LSB | met |
| code_error | at most 2 LSB | 1, 1, 0 | 0, 0, 0 | 1, 1, 1 | 1 LSB | met |
| done_cycles | at most 12 | 12, 12, 12 | 12, 12, 12 | 12, 12, 12 | 0 | met |
| swing_error | at most 3 % | 2.10, 3.82, 2.64 | 2.00, 2.69, 2.75 | 1.42, 3.24, 4.24 | -1.24 % | open |
| best_code_range | 8 to 58 | 41, 29, 16 | 35, 24, 13 | 48, 33, 19 | 5 codes | met |
| active_current | at most 10 uA | 3.51 | | | 6.49 uA | met |
| powerdown_current | at most 1 uA | | | 0.241 | 0.759 uA | met |
| powerdown_current_stretch | at most 0.2 uA | | | 0.241 | -0.041 uA | stretch, missed |
| settle_slow | at most 20 us | | none (bias 9.9 us, held value still moving) | | | open |
| bias_startup | at most 20 us | none (bias 6.8 us) | none (bias 9.9 us) | none (bias 12.2 us) | | open |
| offset_detector | 3 sigma within 15 mV | -8.69, +7.74 (30 samples) | | | 6.3 mV | met |
| offset_tank | 3 sigma within 60 mV | -53.1, +47.3 (30 samples) | | | 6.9 mV | met |
| bank_dnl | at most 0.5 LSB | 0.170 | 0.163 | 0.177 | 0.323 LSB | met (extracted array, driver schematic) |
| bank_monotonic | 1 | 1 | 1 | 1 | | met |
| model_code, model_swing, model_fine_sweep | | | | | | not built |
| logic_bench, logic_reset | | | | | | not built |
| flow_setup, flow_hold, flow_violations | | | | | | not built |
| rect_hold_leak (ours) | at most 1 uA | 0.0036 | 0.0031 | 0.0066 | 0.993 uA | met |
| supply_settled (ours) | at most 10 mV | 9.48, 4.31, 20.27 | 3.10, 4.88, 9.26 | 0.73, 0.65, 0.55 | -10.27 mV | open |
| decision_error (ours) | within 2 mV | -0.41 | -1.45 | +0.17 | 0.55 mV | met |

The array's own configuration, `signoff run signoff/cap_array.toml`, ends in
SIGNOFF PASS: DRC in the kit's KLayout deck and Magic's full rules, LVS (152
devices, 10 ports), extraction (10.8 pF of wiring, 556 by 837 um), the
planted layout fault caught, and its rows:

| Row (ours) | Limit | tt | ss | ff | Margin |
|---|---|---|---|---|---|
| array_dnl | at most 0.5 LSB | 0.170 | 0.163 | 0.177 | 0.323 LSB |
| array_dnl_mismatch | at most 0.5 LSB, every sample | 0.169 to 0.172 (10 samples) | | | 0.328 LSB |

Two planted faults are caught, each a patch in `tests/cases/` that signoff
applies to a copy: `fault_circuit.patch` gates bit 3's output inverter from
the wrong side of its level shifter (bank_monotonic reads 0 at tt, ss and
ff in the full run), and `fault_layout.patch` draws one bit-3 unit of each half 14 um
square (array_dnl 0.676 to 0.696 LSB).

LB carries 23 fF more capacitance to substrate than LA at every corner
(array deck); we have not traced why. The kit's MIM model has a mismatch
term of about 0.024 % a unit, so the ten samples move DNL by under 0.003
LSB.

The search lands within 1 LSB of the swept best code at every corner and
offset. The drawn array adds about 1.1 pF at code 0 and 2.3 pF at code 63
over the schematic's estimates, so the best codes moved 3 to 6 codes down
and stay inside the bank.

Three rows are open. The tuned swing and the bank's supplies follow TAP,
the switch-node bias, which is still moving 30 us after DONE: with TAP near
VSUP/3 the off switch nodes' crests reach -0.45 V and their junctions
conduct, so the swing moves by about 0.8 V for each volt of TAP, and the
reference front end, whose tank starts from rest, lets its TAP rise. The
design notes give the analysis and four attempts. The startup rows read
no figure: the bias settles within 6.8 to 12.2 us, but the detector's held
value still moves by 3 to 8 mV at the end of a 40 us hold, against the
plan's 1 mV band: the held value moves 3.7 mV with the carrier phase of the
sampling edge, which the 500 kHz clock walks through every 16.7 us, and the
tank still moves after the pump starts. Three attempts (TAP fed from VRECT,
a faster detector with a droop filter, a longer sleep before release) did
not close them; the design notes give the figures and what a fix needs.

The working-tree run took 76 minutes of wall time and 506 CPU minutes on 8
cores, and the clean-clone CI run 92 minutes and 573 CPU minutes, so CI
misses its 30-minute aim by about an hour. The nine tune runs took about
330 of the 506 CPU minutes: 24 to 55 minutes each, one thread a run
with the machine full, since the extracted array's parasitics raise the cost
of every time point (the schematic array's runs took 22 to 33).

## Running it

`signoff` is a tool this project needs: it is installed on the project's
machines (`signoff help`) and is not part of this repository. Only its last
line SIGNOFF PASS is a sign-off; SIGNOFF OPEN means that everything that
failed is on the list of open items in `signoff/pending`.

On a fresh machine of the chip kind, from the repository's root:

| Command | What it does |
|---|---|
| `make setup burst` | installs what is missing, builds the logic, draws the bank's array, and runs one tuning burst at the typical corner at 0, 5 and 10 pF (`signoff sim`), printing its figures |
| `make setup test` | installs what is missing, builds the logic, draws the bank's array, runs the unit tests, then `signoff run` on every configuration in `signoff/` |

`.ci/run` prints the open items and runs `make setup test`. `make layout-png`
redraws `doc/cap_array.png` from the array's GDS.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one hand-written SPICE subcircuit for each block; the bank is two leaf cells, `cap_array.spice` (units, switches and their resistors) and `bank_driver.spice`, wired by `cap_bank.spice`; `tuner_front.spice` (the five blocks wired) and `gistank_tuner.spice` (front end and logic) |
| `layout/` | `cap_array.tcl`, the Magic script that draws the bank's array from the kit's device generators (`make layout`) |
| `rtl/` | the search logic in SystemVerilog (`tuner_search.sv`), its phase gating in kit cells (`tuner_phase.sv`), the top (`tuner_logic.sv`) and the d_cosim wrapper |
| `benches/` | ngspice decks: the sign-off benches, block decks, the reader loop (`field.spice`) and the logic as RTL in d_cosim (`tuner_logic_cosim.spice`); the Python of the command benches (`tune_bench.py`, `power_bench.py`, `bench_run.py`) |
| `scripts/` | build tools: Yosys synthesis, the netlist writer for the kit's SPICE cells, the layout picture, set-up |
| `signoff/` | the macro's configuration, the exact copy of the locked limits, the array's configuration (`cap_array.toml`, kind analog) and the open items |
| `tests/` | unit tests of our own scripts and of the search logic; inputs and the planted faults' patches in `tests/cases/` |
| `doc/` | design review, design notes, the array's layout (`cap_array.png`, made by `make layout-png`) |

## Benches

| Bench | Kind | What it runs | Figures | CPU a run | Time-out |
|---|---|---|---|---|---|
| tune | command (`benches/tune_bench.py`) | a burst from PD release with the RTL logic in d_cosim, its twelve applied codes checked against the comparator's results, then a reference front end held at each of 7 codes around the final code (widened while the largest swing lies on an edge), started from the burst's slow nodes averaged over four carrier periods | best_code, code_error_lsb, done_cycles, swing_error_pct, supply_drift_mv | 24 to 55 min (burst 20 to 35, window 5 to 20) | 110 min |
| power | command (`benches/power_bench.py`) | the macro over a burst with the RTL logic for the front end's current, and the logic alone as the kit's transistor cells for the logic's | active_current_ua | 21 min (front end) and 18 min (logic), side by side | 60 min |
| sleep | command (`benches/power_bench.py sleep`) | as power, in power-down with CLK running and the field on | powerdown_current_ua | 18 min (front end) and 4 min (logic) | 40 min |
| startup | deck | PD release with the field on, the bias cell's own supply metered, the code and warm-up held for 40 us | settle_us, bias_settle_us, held_end_drift_mv | 12 to 18 min | 40 min |
| offset | deck | tank, rectifier, bias, detector and comparator; a bisection over the field step between the A and B samples, one mismatch sample a run | offset_tank_mv, offset_detector_mv, divider_gain | 2 to 3 min a sample | 10 min |
| decision | deck | as offset, with the sample switches, P's reset and the strobe driven by the phase cells as transistors, no mismatch | offset_detector_mv | about 6 min | 25 min |
| bank | deck | the bank (extracted array and the driver's schematic) alone, AC at 13.56 MHz for every code, a 4 V clamped tank, and a 32 to 31 step at VRECT 1.5 V | dnl_lsb, monotonic, oxide_max_v, switch_node_min_v | under 1 min | 5 min |
| rectifier | deck | the rectifier on the tank, RECT_HOLD toggling at 500 kHz | hold_leak_ua, vrect_v | under 1 min | 5 min |
| array (cap_array.toml) | deck | the extracted array alone, gates from ideal sources, AC at 13.56 MHz for every code | dnl_lsb, monotonic, substrate_diff_ff | about 7 s | 5 min |

Block decks that no row reads yet: `bias.sp`, `comparator.sp` (decision
time, READY, offset, and a 0.4 V step on C_A at READY at two common modes),
`detector.sp` (the four-phase case of the design review) and
`bank_release.sp` (VSUP and TAP after a burst, and the pump's wake from a
collapsed VRECT). The times are wall times of the full run above, one
thread a run on a full machine, so they are close to each run's CPU time;
every time-out is at least twice the slowest run there. In the clean-clone
CI run the tune runs took 22 to 65 minutes of wall time (65 at ff, 10 pF),
so its 110-minute time-out is only 1.7 times the slowest; we have not raised
it past CI's own 120-minute limit, and the cure is a cheaper tune run.

The tune bench is a command bench because d_cosim cannot start twice in one
ngspice process, and a stepped sweep on one transient reads the wrong swing
(see the design notes). The power and sleep benches split the macro in two
runs because the logic as transistor cells beside the tank did not finish a
burst in 45 minutes. In the CI run of 0e679ad the logic alone reached DONE 30 us
after PD release, against 50 us for the macro's RTL burst beside it (the
first cut's logic run took 58 us). We have not traced either difference, and
each current is averaged over its own burst.
