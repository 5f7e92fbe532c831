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

RESULTS_TABLE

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

BENCH_TABLE
