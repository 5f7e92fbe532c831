# gistank-tuner

gistank-tuner is a SKY130 hard macro for a 13.56 MHz inductive power receiver.
A passive cross-coupled rectifier feeds a battery-less microcontroller from the
receive tank, and after each wake-up a successive-approximation search retunes
the tank with a 6-bit differential capacitor bank, then holds the code while
the macro sleeps. For each bit, MSB first, we sample the tank swing at the
trial code and at the trial code minus one on two hold capacitors and keep the
bit when the trial swing is not smaller. Each sample is counted in carrier
periods: a slicer on the detector's dummy divider clocks a counter in the phase
gating, P's reset ends on the first carrier edge after CLK falls, and the
sample switch opens eleven carrier periods later, so both samples of a pair see
the same crests and are isolated at the same carrier phase, which the 500 kHz
clock, unrelated to the field, cannot give them. The search itself takes 12
cycles of the 500 kHz bench clock. DONE rises 49 to 51 us after PD is released
(24.5 to 25.5 clock cycles, by where in a cycle the release falls): two cycles
of synchroniser, a warm-up of ten cycles, the twelve search cycles and half a
cycle for the final write.

```
             reader loop (bench)
                    |  k = 0.02
     LA o-----------+-----------+---------------+-----------------+
        |  6.36 uH  |           |               |                 |
        |  3.27 k   |  cap_bank |  rectifier    |  1/4 divider    |
     LB o-----------+-----------+---------------+--> peak_detector ---> comparator
                        ^  (VRECT or VDD pump)  |       ^  (P, CA, CB)  |     |
                        |                       +--> VRECT (200 pF, 10 uA)    |
                        |                         ^ RECT_HOLD     ^     CAR   |
                    CODE[5:0] <------ tuner_logic -+--------------+-----+---- CMP_CLK, RESULT, READY
                                      ^   ^   ^   |
                                     PD  CLK POR  DONE        bias (with POR) --> peak_detector
```

## Results

The bank's capacitor array is drawn (`layout/cap_array.tcl`, picture in
`doc/cap_array.png`) and every bench of the macro simulates its extraction
(capacitance only) beside the schematics of the other blocks, the bank's
driver among them. The figures below come from `.ci/run` on a clean clone
of commit 716619e (HOME empty, plain PATH, nothing else running): 156 unit
tests passed, signoff/cap_array.toml ended in SIGNOFF PASS and
signoff/gistank_tuner.toml in SIGNOFF OPEN, after 31.9 minutes of wall time
and 192.8 CPU minutes on 8 cores. A second clean-clone run, of 988d9bf
(these documents and the power bench's time-out), gave the same value in
every row in 35.9 minutes and 216.8 CPU minutes. Values with three
entries are at 0, 5 and 10 pF of tank offset. Margins are to the limit at
the worst corner and offset; a negative margin is a miss. The power-down rows give the highest
reading of our own runs: the sleep bench read 0.429 uA in that CI run at
its 50 ns step, and 0.477 uA at a 1 ns step on the logic of 689ed9c (not
run at 1 ns on this logic), and its figure does not converge with the step
(design notes). The offset
rows are judged at each of eight carrier phases an eighth of a period
apart: offset_tank at the first, offset_tank_edge1 to 7 at the others. The
datasheet (`doc/datasheet.rst`) gives the same run's table with the source
of each row.

| Row | Limit | tt | ss | ff | Margin | State |
|---|---|---|---|---|---|---|
| function_tt | at most 2 LSB | 0, 0, 0 | | | 2 LSB | met |
| code_error | at most 2 LSB | 0, 0, 0 | 1, 0, 0 | 1, 1, 1 | 1 LSB | met |
| done_cycles | at most 12 | 12, 12, 12 | 12, 12, 12 | 12, 12, 12 | 0 | met |
| swing_error | at most 3 % | 2.64, 4.16, 4.63 | 2.06, 3.64, 4.30 | 1.37, 2.86, 3.88 | -1.63 % | open |
| best_code_range | 8 to 58 | 41, 28, 16 | 35, 24, 13 | 47, 33, 19 | 5 codes | met |
| active_current | at most 10 uA | 6.17 | | | 3.83 uA | met |
| powerdown_current | at most 1 uA | | | up to 0.477 (does not converge with the step) | 0.523 uA | met |
| powerdown_current_stretch | at most 0.2 uA | | | up to 0.477 (does not converge with the step) | -0.277 uA | stretch, missed |
| settle_slow | at most 20 us | | none (bias 10.3 us, held value still moving 0.48 mV) | | | open |
| bias_startup | at most 20 us | none (bias 8.3 us, held value still moving -0.59 mV) | none (bias 10.3 us) | 11.0 | | open |
| offset_detector | 3 sigma within 15 mV | -7.96, +6.40 (30 samples) | | | 7.0 mV | met |
| offset_tank | 3 sigma within 60 mV | -48.9, +39.3 (30 samples) | | | 11.2 mV | met |
| offset_tank_edge1 to 7 (ours) | 3 sigma within 60 mV, each | worst -49.2, +39.6 (30 samples, edge 5 and 7) | | | 10.9 mV | met |
| bank_dnl | at most 0.5 LSB | 0.173 | 0.168 | 0.176 | 0.324 LSB | met (extracted array, driver schematic) |
| bank_monotonic | 1 | 1 | 1 | 1 | | met |
| model_code | at most 1 LSB | 0, 0, 0 | 1, 0, 0 | 1, 1, 1 | 0 | met (model against transistors) |
| model_swing | at most 5 % | 3.24, 3.84, 4.33 | 2.81, 3.88, 4.10 | 0.16, 0.25, 1.59 | 0.67 % | met (model against transistors) |
| model_fine_sweep | at most 2 LSB | 3 | 2 | 4 | -2 LSB | stretch, missed (model) |
| logic_bench | 0 failures | 0 | | | 0 | met (RTL around the model) |
| logic_reset | 0 unknown outputs | 0 | | | 0 | met (Icarus) |
| flow_setup | at least 0 ns | 1.670 (worst of slow and fast) | | | 1.670 ns | met (routed logic) |
| flow_hold | at least 0 ns | 0.087 (worst of slow and fast) | | | 0.087 ns | met (routed logic) |
| flow_violations | at most 0 | 0 | | | 0 | met (routed logic) |
| rect_hold_leak (ours) | at most 1 uA | 0.0036 | 0.0031 | 0.0066 | 0.993 uA | met |
| supply_settled (ours) | at most 10 mV | 2.77, 1.67, 10.28 | 1.93, 1.42, 3.71 | 0.61, 0.38, 0.27 | -0.28 mV | open |
| decision_error (ours) | within 2 mV | -0.058 | -0.058 | +0.058 | 1.94 mV | met |
| held_phase_spread (ours) | at most 0.5 mV | 0.065 | 0.109 | 0.129 | 0.371 mV | met |

The array's own configuration, `signoff run signoff/cap_array.toml`, ends in
SIGNOFF PASS in the same run: DRC in the kit's KLayout deck and Magic's full
rules, LVS (152 devices, 10 ports), extraction (10.7 pF of wiring), the
planted layout fault caught, and its rows, with the gates at the level the
bank's driver gives at each corner:

| Row (ours) | Limit | tt | ss | ff | Margin |
|---|---|---|---|---|---|
| array_dnl | at most 0.5 LSB | 0.173 | 0.169 | 0.177 | 0.323 LSB |
| array_dnl_mismatch | at most 0.5 LSB, every sample | 0.172 to 0.175 (10 samples) | | | 0.325 LSB |

Four planted faults are caught, each a patch in `tests/cases/` that signoff
applies to a copy: `fault_circuit.patch` gates bit 3's output inverter from
the wrong side of its level shifter (bank_monotonic reads 0 at tt, ss and
ff), `fault_circuit_model.patch` puts the PMOS of bit 5's driver output on
VDD instead of VSUP (bank_dnl 60.8 to 63.9 LSB; the same bank gives the
model its capacitance table, whose codes from 32 up fall by 11.3 pF at tt),
`fault_logic.patch` makes the search read RESULT with the wrong polarity
(the logic bench counts 8107 failures), and `fault_layout.patch` draws one
bit-3 unit of each half 14 um square (array_dnl 0.683 to 0.696 LSB).

The search lands within 1 LSB of the swept best code at every corner and
offset: on it at tt, one code above at ss with no offset and at ff at every
offset, where the reference window reads the final and the best code 0.02
to 0.19 % apart. In the CI run of 525b422, before the acquisition was
counted in carrier periods, the code error at ff was 0 at every offset
and at tt 1 with no offset.

The real-number model (`model/`) runs inside every tune run: after the
burst the bench simulates the blocks at the run's corner (the reader loop
and coil as seen from the coil, the bank at every code, the rest of the
front end driven by a 4.0 V and a 3.6 V sine, the comparator alone), runs
the model with the same search RTL in Icarus, and compares its final code
and tuned swing with the burst's. It lands on the transistors' final code
at five of the nine points and one code below it at ss with no offset and
at ff at every offset, where it lands on the swept best code, and its tuned
swing lies within 4.33 % of theirs (0.16 % at ff, no offset). Over the
fine sweep of 0 to 12 pF with the comparator's offset at the bound that the
offset rows allow (about 7.3 mV at the hold capacitors), it ends within
2 LSB of its own best code at every offset at ss, but up to 3 LSB off at tt
and 4 at ff; that row is a stretch row (`make fine-sweep` lists every
miss).

Four rows are open. The tuned swing and the bank's supplies follow TAP,
the switch-node bias, which is still moving 30 us after DONE: with TAP near
VSUP/3 the off switch nodes' crests reach -0.45 V and their junctions
conduct, so the swing moves by about 0.8 V for each volt of TAP, and the
reference front end, whose tank starts from rest, lets its TAP rise. The
design notes give the analysis and four attempts, and the plan's redesign
of the bank's bias (design review R4-5 and R4-10) follows the model. The
startup rows read no figure at tt and ss for the same cause: with the
acquisition counted in carrier periods the held value no longer moves with
the carrier phase, and at ff it settles 11.0 us after PD release, but at
tt and ss it still drifts by about 0.5 mV over the last three periods of
the 40 us hold as the tank settles. Three attempts did not close them; the
design notes give the figures.

## Cost of CI

The plan budgets CI at about 220 CPU minutes with the model, the logic
bench and the flow, so that a 2-core machine still finishes inside CI's
120 minutes. The table gives each bench's cost in the CI runs of 525b422
and 716619e, eight runs at a time with one thread each: for the command
benches their own count of their simulators' CPU time (`cpu_s`), for the
plain decks the wall time of each run, which on a full machine is close to
its CPU time.

| Bench | Runs | CI run of 525b422, a run | CI run of 716619e, a run | Budget a run | 716619e, total |
|---|---|---|---|---|---|
| tune (burst, window and model part) | 9 | 3.8 to 4.7 min | 6.1 to 9.0 min | 9 + 2 | 64.6 min |
| power | 1 | 11.7 min | 18.8 min | 20 | 18.8 min |
| sleep | 1 | 2.2 min | 4.4 min | 6 | 4.4 min |
| startup | 3 | 1.9 to 3.0 min | 3.9 to 6.3 min | 4 | 14.6 min |
| offset | 30 | 0.2 to 1.0 min | 1.1 to 3.2 min | 1.2 | 52.4 min |
| decision | 3 | 1.0 to 1.1 min | 8.7 to 9.1 min | 3 | 26.7 min |
| bank, rectifier | 3 + 3 | 0.7, 0.1 min | 0.6, 0.1 min | | 2.1 min |
| logic | 1 | 3 s | 6 s | 1 | 0.1 min |
| flow | 1 | 1.8 min of wall time | 1.5 min of wall time (on up to 2 cores) | 10 | about 2 min |
| faults (three, each row at every corner) | | 95 s in all | 84 s in all | 12 | 1.4 min |
| cap_array.toml (DRC, LVS, extraction, rows, fault) | 1 | 67 s | 72 s (its report's step times) | 5 | 1.2 min |
| Whole `.ci/run` | | 18.3 min wall, 89.0 CPU min | 31.9 min wall, 192.8 CPU min | 220 CPU min | |

CI thus meets its aim of 220 CPU minutes, but with little to spare: the
same CI took 216.8 CPU minutes in the second run of the same benches
(988d9bf), the offset deck 65.7 minutes and the power bench 21.4. On two
cores that is at least 97 to 109 minutes, inside CI's 120. The offset deck
now takes each sample through nine decisions in its first run, and the
decision deck runs the same long run with the carrier counter's cells as
transistors, so both are over their lines of the plan's table, and the
startup bench slightly; the tune bench, at
6.1 to 9.0 minutes against its 11, pays for them. The offset deck runs at a
2 ns maximum step, which moved its flip by one cell of the search's grid and
cut a sample's CPU by a quarter (design notes). The tune bench's model part
adds about 15 CPU seconds a run (its three block decks and Icarus). The
burst and window run at a Newton voltage tolerance of 10 uV and on
ngspice's KLU solver (design notes). Each time-out is at least twice the
slowest run of the CI runs of 716619e and 988d9bf.

## Running it

`signoff` is a tool this project needs: it is installed on the project's
machines (`signoff help`) and is not part of this repository. Only its last
line SIGNOFF PASS is a sign-off; SIGNOFF OPEN means that everything that
failed is on the list of open items in `signoff/pending`.

On a fresh machine of the chip kind, from the repository's root:

| Command | What it does |
|---|---|
| `make setup burst` | installs what is missing, builds the logic, draws the bank's array, and runs the tune bench at the typical corner at 0, 5 and 10 pF (`signoff sim`), printing its figures |
| `make setup test` | installs what is missing, builds the logic, draws the bank's array, runs the unit tests, then `signoff run` on every configuration in `signoff/` |
| `make flow` | runs the stock OpenROAD flow on the logic in `build/flow/orfs` and prints the flow bench's three figures |
| `signoff sim signoff/gistank_tuner.toml logic` | runs the logic bench and the reset test in Icarus (about 4 s, nothing to build first), printing each failure, failures and unknown_outputs |

`make setup burst` exits with make's Error 1 whenever any row that the tune
bench feeds is missed or gives no figure, after printing every figure it
has. Today it always does, because swing_error, supply_settled and the
startup rows miss; the figures printed above that line are the result.
`make setup test` exits non-zero if a unit test fails or a configuration
ends in SIGNOFF FAIL or ERROR; SIGNOFF OPEN exits 0.

`.ci/run` prints the open items and runs `make setup test`. `make layout-png`
redraws `doc/cap_array.png` from the array's GDS. After `make signoff`,
`make datasheet-plots RUN=<name>` redraws the datasheet's plots and
results table (`doc/results.rst`) from that run, and `make fine-sweep`
prints the model's fine sweep at every corner with each search that ends
more than 2 LSB from the model's best code. `make tune-cells
CORNER=tt` runs the tune bench at 5 pF with the phase cells as the kit's
transistor cells instead of digital gates, for the equivalence runs.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one hand-written SPICE subcircuit for each block; the bank is two leaf cells, `cap_array.spice` (units, switches and their resistors) and `bank_driver.spice`, wired by `cap_bank.spice`; `tuner_front.spice` (the five blocks wired) and `gistank_tuner.spice` (front end and logic) |
| `layout/` | `cap_array.tcl`, the Magic script that draws the bank's array from the kit's device generators (`make layout`) |
| `flow/` | the OpenROAD flow's design configuration of the logic (`config.mk`), its constraints (`constraint.sdc`) and the Tcl that keeps the phase cells through synthesis and clock tree synthesis |
| `model/` | the real-number model of bank, tank, detector and comparator around `tuner_logic`, for Icarus, and the tune bench's own bench of it (`tune_model_tb.sv`) |
| `rtl/` | the search logic in SystemVerilog (`tuner_search.sv`), its phase gating in kit cells (`tuner_phase.sv`), the top (`tuner_logic.sv`) and the d_cosim wrapper |
| `benches/` | ngspice decks: the sign-off benches, block decks, the reader loop (`field.spice`), what the offset and decision decks share (`decision_common.spice`), and the logic as RTL in d_cosim with the phase cells as transistors (`tuner_logic_cosim.spice`) or as digital gates (`tuner_logic_gates.spice`); the Icarus benches of the logic (`logic_tb.sv`, `logic_reset_tb.sv`); the Python of the command benches (`tune_bench.py`, `power_bench.py`, `startup_bench.py`, `logic_bench.py`, `bench_run.py`) and the gate writer with its delay deck (`phase_gates.py`); the flow bench (`flow_bench.py`) and its timing run (`flow_sta.tcl`); the model part of the tune bench (`tune_model.py`) and its block decks (`model_tank.sp`, `model_front.sp`, `model_comparator.sp`) |
| `scripts/` | build tools: Yosys synthesis, the netlist writer for the kit's SPICE cells, the layout picture, the datasheet's plots and results table, the fine-sweep table, set-up |
| `signoff/` | the macro's configuration, the exact copy of the locked limits, the array's configuration (`cap_array.toml`, kind analog) and the open items |
| `tests/` | unit tests of our own scripts and of the search logic; inputs and the planted faults' patches in `tests/cases/` |
| `doc/` | datasheet (`datasheet.rst`, with `results.rst` and the plots made by `make datasheet-plots`), design review, design notes, the array's layout (`cap_array.png`, made by `make layout-png`) |

## Benches

| Bench | Kind | What it runs | Figures | CPU a run (CI run of 716619e) | Time-out |
|---|---|---|---|---|---|
| tune | command (`benches/tune_bench.py`) | a burst from PD release with the RTL logic in d_cosim and the phase gating as digital gates, its twelve applied codes checked against the comparator's results, then a reference front end held at each of 3 codes around the final code (widened two codes at a time while the largest swing lies on an edge), started from the burst's slow nodes averaged over four carrier periods, each code held until its swing is steady and for 12 us at most; burst and window at a Newton voltage tolerance of 10 uV on KLU; then the model part: block decks at the corner (reader loop and coil, bank at every code, front end under a 4.0 and a 3.6 V drive, comparator alone), and the model with the search RTL in Icarus, one burst at the bench's offset and the fine sweep of 0 to 12 pF at plus and minus the offset bound | best_code, code_error_lsb, done_cycles, swing_error_pct, supply_drift_mv, model_code_diff_lsb, model_swing_diff_pct, model_sweep_code_error_lsb, the model's parameters with their sources, and the strobe, READY and close times and held values of each decision | 6.1 to 9.0 min | 40 min |
| power | command (`benches/power_bench.py`) | the macro over a burst with the RTL logic and digital phase gates for the front end's current, then the logic alone as the kit's transistor cells for the logic's, with the carrier for one search pair, whose extra charge over the pair before it is spread over the burst; both stop at DONE and must reach it on the same CLK edge | active_current_ua, logic_carrier_ua | 18.8 min | 45 min |
| sleep | command (`benches/power_bench.py sleep`) | as power, in power-down with CLK running and the field on | powerdown_current_ua | 4.4 min | 15 min |
| startup | command (`benches/startup_bench.py`) | the startup deck with digital phase gates: PD release with the field on, the bias cell's own supply metered, the code and warm-up held for 40 us | settle_us, bias_settle_us, held_end_drift_mv | 3.9 to 6.3 min | 20 min |
| offset | deck | tank, rectifier, bias, detector and comparator, driven through the phase cells as digital gates (delays at tt, output cells as transistors), on a clock of 27.1875 carrier periods; a first run through nine decisions, whose last eight meet the carrier at every eighth of a period, then a search over the field step between the A and B samples of the second decision, each run picked from the last runs' readings, ending on the grid of a nine-run bisection; the flip at each other phase from the held differences of the first run; one mismatch sample a run, 2 ns maximum step | offset_tank_mv, offset_detector_mv, offset_tank_edge1_mv to offset_tank_edge7_mv, held_phase_spread_mv, held_gain, divider_gain, search_runs | 1.1 to 3.2 min a sample | 10 min |
| decision | deck | as offset at a 1 ns step, with every phase cell as transistors (CAR and READY through ramped bridges), no mismatch | offset_detector_mv, held_phase_spread_mv | 8.7 to 9.1 min | 25 min |
| bank | deck | the bank (extracted array and the driver's schematic) alone, AC at 13.56 MHz for every code, a 4 V clamped tank, and a 32 to 31 step at VRECT 1.5 V | dnl_lsb, monotonic, oxide_max_v, switch_node_min_v | 0.6 min | 5 min |
| rectifier | deck | the rectifier on the tank, RECT_HOLD toggling at 500 kHz | hold_leak_ua, vrect_v | 5 s | 5 min |
| flow | command (`benches/flow_bench.py`), no corners | the stock OpenROAD flow on the logic, RTL to routed GDS and KLayout DRC, then the routed logic timed in openroad at the slow and the fast corner, one at a time | setup_slack_ns, hold_slack_ns, route_violations | 1.5 min of wall time | 10 min |
| logic | command (`benches/logic_bench.py`) | the RTL logic with the phase cells as the kit's functional models, in Icarus around the real-number model with nominal parameters that the script writes from the design's values (`benches/logic_tb.sv`): 287 self-checked bursts over the fine sweep of 0 to 12 pF, again with bit 0 decided 40 ns after the twelfth edge, PD in each half of each search cycle, CLK stopped in power-down, POR_N low in the search, after DONE and asleep, READY lost on each decision, a comparator that never decides and bursts without a carrier edge, each acquisition checked for its eleven carrier periods from the first edge after CLK falls; then the logic alone from power-on with PD high and low (`benches/logic_reset_tb.sv`) | failures, unknown_outputs | 6 s | 1 min |
| array (cap_array.toml) | deck | the extracted array alone, gates at the driver's level for the corner, AC at 13.56 MHz for every code | dnl_lsb, monotonic, substrate_diff_ff | 9 s for three corners | 5 min |

Block decks that no row reads yet: `bias.sp`, `comparator.sp` (decision
time, READY, offset, and a 0.4 V step on C_A at READY at two common modes)
and `bank_release.sp` (VSUP and TAP after a burst, and the pump's wake from
a collapsed VRECT).

The whole-burst benches and the offset deck run the phase gating as ngspice
digital gates (`benches/phase_gates.py`): at the start of each run a short
deck measures each gate's kit cell with its own load at the run's corner
(for the offset deck `make logic` does so once, at tt), and the gate
netlist is written from the same Yosys output as the transistor netlist,
with the cells that drive the analog blocks kept as transistors. Each gate
gets one delay, the mean of its rise and fall, and the flops of one clock
one clock-to-Q delay, because with distinct delays XSPICE lost an event of
the carrier count (design notes). The decision deck keeps the whole phase
path as transistors at every corner, and its rows cover the self-timed
hand-over and the carrier count.

The tune bench is a command bench because d_cosim cannot start twice in one
ngspice process, and a stepped sweep on one transient reads the wrong swing
(see the design notes). The power and sleep benches split the macro in two
runs because the logic as transistor cells beside the tank did not finish a
burst in 45 minutes; each current is averaged over its own run, and the
bench fails unless both runs reach DONE on the same CLK edge.

## The logic in the stock flow

`make flow` (and the flow bench under signoff) runs the kit's stock
OpenROAD flow, ORFS at `$FLOW_HOME`, on `tuner_logic` with the sky130hd
platform, `flow/config.mk` and `flow/constraint.sdc`: synthesis from the
same RTL through Yosys' built-in slang reader, a 70 um square die whose 60 um
core is 56 % filled, placement, clock tree, routing, the final GDS and
KLayout's DRC of it. Each run starts from an empty folder. The flow repairs
timing at a slow and a fast corner (`ss_100C_1v60` and `ff_n40C_1v95`, as
signoff times a sky130hd block) and only after the clock tree is built,
since the port delays count from the tree's mean clock arrival at the
registers (`at_mean_arrival`, `flow/post_cts.tcl`).

| Port | Constraint |
|---|---|
| CLK | 2000 ns; uncertainty 0.25 ns for setup, 0.1 ns for hold |
| RESULT | valid 1 to 50 ns after CLK's rising edge: the strobe comes three delay cells after it and the comparator decides tens of ns later |
| CAR | 73.746 ns, the carrier; uncertainty 0.5 ns for setup, 0.1 ns for hold; from CLK within one carrier period, no hold check, since an acquisition that starts one carrier edge late is harmless |
| READY | a clock of its own for the flop that ends the strobe; at most 5 ns from it to the phase gating's outputs, no hold check: the comparator's self-timed handshake |
| PD, POR_N | at most 20 ns to every flop and output, no hold or removal check: their release is taken by the synchroniser |
| outputs | settled within 100 ns of the edge that launched them, 20 fF each, and not before the registers' mean clock |

A 5 % derate applies to cells and nets, early and late. The phase cells of
`rtl/tuner_phase.sv` set the strobe, the non-overlap and the carrier count,
so we keep them as written: `flow/preserve.tcl` marks the 47 cells, the nets
that they drive and READY dont_touch, and nothing resizes, removes or
buffers them. Clock tree synthesis needs two more steps
(`flow/pre_cts.tcl`): it would build trees on the delay chain's nets, the
buffered carrier and READY, so it skips them, and it feeds the chain's
AND gate from a tree buffer like a register, which that cell's dont_touch
forbids (ODB-0370), so we lift it for that step alone. The bench compares
each phase cell's kit cell in the routed layout with the synthesised
netlist and fails on any change.

ORFS times its corners in one session with nominal parasitics, so the
bench times the routed logic again, one corner at a time, as signoff times
a block (`benches/flow_sta.tcl`): the corner's Liberty, parasitics
extracted with the kit's maximum RC rules at the slow corner and minimum
at the fast one, the SDC read after them, and the derate. The worst slack
covers every check of its kind: setup, recovery, the maximum delays and
the ports for setup; hold, removal and the ports for hold.
route_violations adds detailed routing's violations at its end, the
antenna nets left after routing and the items of KLayout's DRC report. A
failed step, a missing report or an unread line ends the bench with a
message and no figure.

| Figure | slow | fast | Worst | Where |
|---|---|---|---|---|
| setup_slack_ns | 1.670 | 4.079 | 1.670 | READY to RST through the phase gating, against its 5 ns |
| hold_slack_ns | 0.519 | 0.087 | 0.087 | RECT_HOLD against the registers' clock |
| route_violations | | | 0 | 0 in routing, 0 antenna nets, 0 in KLayout's DRC |

The bench also prints each clock's worst slacks: CAR has 12.309 ns of setup
and 0.787 ns of hold slack at the slow corner, and 17.088 and 0.185 ns at
the fast one. The figures are those of the CI run of 716619e. The worst
hold is a path through the phase cells, which the flow may not change.
ORFS's own final report, both corners in one session, gives a worst setup
slack of 1.68 ns. The timer warns that CLK and CAR have no common period
(STA-1010); the constraints bound the paths from CLK to CAR by a maximum
delay of one carrier period instead.

The flow's `make lvs` fails as installed: KLayout stops reading the
flow's own concatenated CDL with "Pin count mismatch between circuit
definition and circuit call: 6 expected, got 7". LVS of the logic is
therefore not among the flow's figures (logic_lvs in the open items).
