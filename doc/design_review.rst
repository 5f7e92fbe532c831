Design review
=============

The plan was reviewed before design work, a second reading of it found three
more cases (R2), a review of the first cut found fourteen (R3), and a review
of the corners work eleven (R4), and a check of the offset rows one (R5).
This table
keeps every finding with the fix taken and the test or run that covers it.
Status gives the figure of the run named; runs are schematic runs, with the
bank's array extracted from the full run of 0db7d24 on (see the README for how
each was made).

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 27 15 15

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - DR1
     - The 200 pF reservoir makes each sample depend on the code before it;
       at 10 pF a sagging VRECT turned a decision and the search ended 5 LSB
       off.
     - high
     - RECT_HOLD opens the rectifier's output switch while P acquires, so
       both samples see the unloaded tank; the last final code stays applied
       through the warm-up.
     - tune rows at 10 pF; a burst that starts the search with VRECT low
     - Fixed at every corner: the 10 pF bursts start the search with VRECT at 1.96 V (tt), 1.41 V (ss) and 2.42 V (ff), below the 2.0 V of the case at tt and ss, and end 1, 0 and 0 LSB from the reference (CI run of 0e679ad).
   * - DR2
     - The peak node droops or creeps between carrier crests, and C_B is
       isolated 0.12 carrier period later in phase than C_A, so B reads high
       in some phases.
     - high
     - Follower pull-down of at most 10 nA while acquiring; P reset with its
       sample capacitor connected.
     - held_phase_spread (decision deck, eight carrier phases an eighth of
       a period apart, every corner), under 0.5 mV; offset_tank_edge1 to 7
     - Fixed with R4-6: the held difference at equal swings spreads 0.065, 0.109 and 0.129 mV over the eight phases at tt, ss and ff (decision deck, CI run of 716619e), against 4.06 mV over four phases before.
   * - DR3
     - The divider passes no DC, so the gain from tank crest to follower gate
       is 0.17, not 0.25, and the offset budget at the detector input is
       10 mV, not 15 mV.
     - high
     - Offset budgeted at 10 mV at 3 sigma at the detector input, design
       target 6 mV; the offset bench steps the source at the tank.
     - offset_detector and offset_tank rows; divider gain printed by the
       offset bench
     - Met: offset_detector -8.69 mV and offset_tank -53.1 mV at 3 sigma over 30 samples (tt, CI run of 0e679ad; the same in the full run of 0db7d24); divider gain 0.163 to 0.164 (decision deck).
   * - DR4
     - Switch nodes biased towards VRECT put 6.5 V on the 5 V oxide; nodes
       biased at 0 V forward-bias their junctions every cycle.
     - high
     - Both switch nodes biased near a third of the driver supply in both
       states; gates swing 0 to that supply.
     - bank deck prints the worst oxide voltage and the lowest switch-node
       voltage with a 4 V tank
     - Met at VRECT 3.9 V: oxide 3.81 V, lowest node -0.02 V (bank deck, tt). Open at VRECT 1.5 V, where the nodes reach -0.53 to -0.71 V.
   * - DR5
     - With no reset CODE is unknown; PD mid-burst leaves a trial code; PD
       reached the analog blocks only through the synchroniser.
     - high
     - Power-on reset loads 100000 into the final-code register; PD acts
       asynchronously on the analog enables and DONE and restores the last
       final code.
     - logic_reset row; logic bench cases for PD mid-burst and CLK stopped;
       startup bench with a VDD ramp
     - Fixed in the logic; the startup bench ramps VDD and the bursts start from the reset code 32. The logic bench raises PD in each half of each search cycle (the last final code comes back at once), stops CLK in power-down and pulls POR_N low in the search, after DONE and asleep: 0 failures; the reset test from power-on with PD high and low: 0 unknown outputs (CI run of 525b422).
   * - DR6
     - A follower conducting into the reset switch adds about 5 uA to the
       burst average.
     - medium
     - The follower's drain opens during reset.
     - active_current row
     - Fixed in the detector: the burst draws 3.40 uA at tt, of which the front end 2.91 uA (power bench, CI run of 0e679ad); 3.51 uA with the extracted array (full run of 0db7d24).
   * - DR7
     - The active-current row read a figure of a bench whose logic draws no
       supply current.
     - high
     - The row reads power.active_current_ua, from a burst with the logic as
       the kit's transistor cells.
     - active_current row
     - Fixed: the row reads the power bench, whose logic current (0.49 uA at tt) comes from the kit's transistor cells in a run of their own.
   * - DR8
     - Two front ends with transistor logic over a whole burst cost far more
       than the 30-minute aim.
     - medium
     - Transistor logic only in power and sleep; each long deck timed on a
       short slice and its CPU time recorded.
     - CPU time per bench in the README; CI wall time
     - Fixed with R4-1: the clean-clone CI run of 525b422 took 18.3 minutes of wall time and 89.0 CPU minutes on 8 cores, with a tune run, model part included, at 3.8 to 4.7 CPU minutes (README).
   * - R2-1
     - Bank drivers powered from VRECT lock a detuned tank: the gates lose
       drive, the bank opens and VRECT stays near zero, so no search can
       leave the state.
     - high
     - Drivers and switch-node bias on the higher of VRECT and a VDD charge
       pump clocked by the detector reset during bursts.
     - bank deck at VRECT 1.5 V (codes 31 and 32); tune bursts that start at
       code 32 with VRECT falling to 1.6 V
     - Fixed for the gate drive: with VRECT at 1.5 V codes 31 and 32 give 15.8 and 16.2 pF (bank deck, tt), and the 0 pF bursts start the search with VRECT at 1.82 V (tt) and land at 45 for a best code of 46 (CI run of 0e679ad). The case itself (VRECT at 0 V after a search at 10 pF) was not run. The ff bursts no longer collapse (R3-1).
   * - R2-2
     - The RECT_HOLD switch's driver sat on the rectifier's internal node,
       which falls to about 1 V twice a cycle, so the switch conducted from
       VRECT back into the tank while held.
     - high
     - The switch's gate driver and n-well sit on the higher of VRECT and
       the internal node.
     - rect_hold_leak row (rectifier deck, RECT_HOLD toggling at 500 kHz)
     - Fixed: 0.0032 to 0.0066 uA while held (rectifier deck, tt, ss, ff).
   * - R2-3
     - The twelfth edge strobes bit 0 and also writes the final code and
       switches the comparator off, so the register takes bit 1's result.
     - high
     - The final write and DONE happen on the falling edge after the twelfth
       rising edge, when the comparator has settled for 1 us.
     - search test in Icarus (peaks between codes, every final code exact);
       logic bench to check bit 0 exactly
     - Fixed: in Icarus every one of 72 peaks between 8.0 and 57.7 lands on the nearest code, bit 0 included (search test). The logic bench decides bit 0 40 ns after the twelfth edge over the fine sweep and checks it in every burst; the last RESULT moved from 0 to 1 in 31 bursts and from 1 to 0 in 29, 0 failures (CI run of 525b422).
   * - R3-1
     - At ff the sample switch closed onto P in reset 0.24 ns after the
       strobe and every decision was lost; at tt the 1.15 ns gap biased each
       decision by about 15 mV towards keeping the bit.
     - high
     - Strobe from the clock chain gated by a decision flag registered on
       the falling edge; the next sample switch and P's reset wait for the
       comparator's READY, with the falling edge as the time-out.
     - decision_error row (decision deck, every corner); tune rows at ff
     - Fixed: the decision bench flips at -0.41, -1.45 and +0.17 mV at tt, ss and ff, and the ff bursts end at 53, 38 and 24 for best codes 54, 38 and 24 (CI run of 0e679ad), and at 47, 32 and 18 for 48, 33 and 19 with the extracted array (full run of 0db7d24).
   * - R3-2
     - Gear integration damped the tank, and the macro and the reference
       were read at different steps.
     - high
     - Trapezoidal integration in every deck; one 2 ns maximum step for the
       burst and the window.
     - step-halving runs in the design notes; function_tt
     - Fixed: halving to 1 ns moved no best code and no swing error by more than 0.27 points (tune at tt, design notes). The field amplitude is 3.72 V for a 4.00 V tuned peak at tt, 0 pF (tune at tt).
   * - R3-3
     - VSUP drifted after DONE while the pump's hold capacitor bled.
     - medium
     - See R3-12.
     - swing_error
     - Fixed with R3-12.
   * - R3-4
     - A tune run cost 19 CPU minutes of burst and 10 of window.
     - high
     - Window of 7 codes widened only while its edge holds the peak.
     - CPU times in the README
     - Fixed with R4-1: a tune run takes 3.8 to 4.7 CPU minutes with the model part (CI run of 525b422), against 22 to 65 in the CI run of the corners work.
   * - R3-5
     - d_cosim dropped output events in modified bursts.
     - medium
     - The tune bench checks the code of every search cycle against the
       comparator's earlier results and fails the run otherwise.
     - unit tests: a clean search, a dropped code, a flipped result, short and garbled logs
     - Fixed: every tune run checks its twelve codes (tune bench).
   * - R3-6
     - settle_us is bounded by its own 43 us window and 2 us grid.
     - medium
     - Final values from a 40 us hold and a crossing on the waveform.
     - settle_slow, bias_startup; a bias cell slowed by 7 pF on VBN
     - Fixed in the bench: the startup deck holds the code for 40 us after PD release and reads the last exit from 1 mV (held value) and 1 % (bias current) on the waveform; the slowed bias cell reads 26 us where the old deck read 21 us. With the carrier-counted acquisition (R4-6) the sawtooth of R3-9 is gone and the deck reads 11.0 us at ff, but at tt and ss the held value still moves -0.59 and +0.48 mV over the last three periods as the tank settles (TAP), so it prints no settle_us there and both rows stay open (CI run of 716619e). Three attempts (TAP fed from VRECT, a faster detector with a droop filter, a longer sleep before release; design notes) did not close them, and both stay in the open items with the analysis.
   * - R3-7
     - The offset deck isolates the comparator's inputs after the strobe.
     - medium
     - Drive the detector and comparator through the phase cells.
     - offset rows
     - Fixed: the offset deck drives the detector and comparator through the phase cells as digital gates with delays measured at tt, whose output cells stay the kit's transistors, so S_A closes after the strobe as in a burst; the decision deck does the same with every phase cell as transistors.
   * - R3-8
     - `make setup` fails on Debian's externally managed Python.
     - low
     - pytest from Debian's package (python3-pytest).
     - `make setup unit` with a plain PATH
     - Fixed: `make setup` installs Debian's python3-pytest and the unit target takes the first Python that has pytest; with PATH=/usr/local/bin:/usr/bin:/bin and an empty HOME, `make setup unit` passed 49 tests on /usr/bin/python3.
   * - R3-9
     - The held value moves 4.06 mV with the carrier phase of the sampling
       edge.
     - medium
     - Larger pull-down with an RC filter.
     - detector deck at four phases; startup deck
     - Fixed with R4-6, the carrier-counted acquisition, after six variants of the pull-down and a droop filter had left 2.9 to 6.0 mV (design notes). The startup deck's held value no longer beats with the clock: from the fourth sample after PD release it drifts smoothly as the tank settles, by at most 1.5 mV a period at ss and 0.5 mV at tt, and at ff it settles in 11.0 us (CI run of 716619e).
   * - R3-10
     - DONE on the twelfth rising edge would cut the bit-0 strobe.
     - high
     - Strobe on the twelfth edge, final write and DONE on the next falling
       edge, then the chain is gated.
     - done_cycles; logic bench (bit 0)
     - Kept with the self-timed strobe: done_cycles is 12 in every tune run, and the logic bench checks DONE on the falling edge after the twelfth search edge and bit 0 in each of its bursts, 0 failures (CI run of 525b422).
   * - R3-11
     - The CPU budget does not close with trapezoidal integration.
     - high
     - Model inside the tune bench; pre-release time and burst cost cut.
     - CI wall time; CPU per bench in the README
     - Fixed: the model runs inside the tune bench after its burst, with block decks of its own (about 15 CPU seconds a run), and the clean-clone CI run of 525b422 took 18.3 minutes and 89.0 CPU minutes with the model, the logic bench and the flow (README).
   * - R3-12
     - After DONE VCP held VSUP above VRECT and TAP lagged by tens of
       microseconds, so the swing was read mid-drift.
     - high
     - VCP switched onto VRECT while the bank's EN is low; the swing is read
       30 us after DONE and the move of VSUP and TAP over the next 4 us is a
       row of our own.
     - supply_settled row; bank release deck
     - Partly: VSUP settles within 0.7 to 1.2 us of EN falling (bank release deck, tt, ss, ff), but VRECT and TAP still move 30 us after DONE, and supply_settled reads 20.3 mV at tt, 10 pF with the extracted array (full run in the README). The swing follows TAP by about 0.8 V a volt because the off switch nodes' junctions conduct; a divider at VSUP/2 collapsed the tank (design notes; tap_settling in the open items). Fed from VRECT, so that it does not step when the pump starts or stops, the divider brought supply_settled to 0.9 to 3.8 mV at tt but raised swing_error to 5.01 % (tune at tt in a scratch copy); not taken. With the divider's lowest PMOS widened into a stiff sink, supply_settled read 0.26 to 0.60 mV and swing_error 0.61 to 0.66 % at tt, but swing_error rose to 3.74 % at ss; not taken.
   * - R3-13
     - At ss a NAND of the output inverters fires READY during the common-mode
       rise.
     - medium
     - READY from split detectors that conduct only when the two sides differ
       by a threshold, then a margin inverter.
     - at ss, a 0.4 V step on C_A at READY leaves a 1 mV decision unchanged
     - Fixed: the comparator deck's 0.4 V step on C_A at READY leaves the +1 mV and -1 mV decisions unchanged at tt, ss and ff, with READY 6.6 to 13.6 ns after the strobe.
   * - R3-14
     - A layout key on cap_bank would compare the array with a schematic
       that also holds the driver.
     - medium
     - Split cap_bank into cap_array and bank_driver before drawing.
     - LVS of cap_array
     - Fixed: cap_array (63 unit instances a side, the six switch groups, node-bias and gate resistors) is drawn by layout/cap_array.tcl and matches its schematic in LVS (`signoff run signoff/cap_array.toml`: SIGNOFF PASS, 152 devices, 10 ports); bank_driver stays a schematic, and the macro's benches simulate the extracted array beside it.
   * - R4-1
     - CI took 86 minutes and 559 CPU minutes on 8 cores (49 and 303 on a
       quieter machine), against an aim of 30 minutes, before the model,
       the logic bench and the flow are added; the nine tune runs took 216
       to 330 of those CPU minutes.
     - high
     - Phase gating as digital gates with delays measured from the kit's
       cells at the corner in the whole-burst benches; PD released when
       the reset allows after a 1 us ramp; a reference window of three
       codes held until steady; one process at a time in power and sleep;
       narrower bisections; fewer extracted devices.
     - CPU table of a named CI run in the README; equivalence runs at tt,
       ss and ff (design notes)
     - Fixed: `.ci/run` on a clean clone of 525b422, with the model, the
       logic bench and the flow, took 18.3 minutes of wall time and 89.0
       CPU minutes on 8 cores; the nine tune runs took 3.8 to 4.7 CPU
       minutes each, 37.5 in all (README's CPU table). The equivalence runs
       at tt, ss and ff with 5 pF applied the same twelve codes with both
       phase gatings and gave the same final and tuned swing within 0.1 %
       at tt and ss; at ff only the bit-0 decision differed, traced to the
       bank driver's bistable power-up (design notes). The burst and window
       then moved to a Newton voltage tolerance of 10 uV and ngspice's KLU
       solver, with every final code unchanged over nine corners and
       offsets (design notes), and fab2bc4's tune bench and the new one,
       side by side at tt, 5 pF, took 12.2 and 4.05 CPU minutes: 33 %
       against the aim of 40 %.
   * - R4-2
     - The power bench's logic run reached DONE 30 us after PD release
       against 50 us for the RTL burst beside it.
     - medium
     - The logic-alone deck sets ngspice's trtol to 1, as ngspice does by
       itself only in decks with XSPICE devices; at its default of 7 the
       deck crossed CLK edges in 0.5 ns steps and a flop was set on a
       falling edge with its D low. The netlist writer was cleared: its
       netlist, read back into the kit's cell models in Icarus, reaches DONE
       50.0 us after release.
     - power bench fails when the two runs reach DONE on different clock
       edges; unit test of that check
     - Fixed: the front-end and logic runs reach DONE 50.004 and 50.002 us
       after release, on the same CLK edge (power bench, CI run of
       1d88f4a); the logic's current reads 0.483 uA. It moved the logic's
       power-down current from 0.20 to 0.38 uA, which does not converge
       with the step (powerdown_convergence in the open items).
   * - R4-3
     - Power and sleep started two ngspice processes at once.
     - low
     - One process at a time.
     - README's CPU table
     - Fixed: power takes 10.0 CPU minutes and sleep 1.9, one process
       after the other, the burst runs stopping at DONE (CI run of
       1d88f4a).
   * - R4-4
     - The array's deck held the gates at 3.9 V and TAP at 1.3 V at every
       corner, while the bank deck reads VSUP 3.10 V at ss.
     - low
     - Gate level from the bank deck's pumped rail at each corner (3.33,
       3.09 and 3.54 V at tt, ss and ff), TAP at a third of it, stated in
       the deck.
     - array_dnl at ss
     - Fixed: array_dnl 0.173, 0.169 and 0.177 LSB at tt, ss and ff, and
       0.172 to 0.175 LSB over the ten mismatch samples (`signoff run
       signoff/cap_array.toml`, SIGNOFF PASS, at commit dc4f00e's
       content).
   * - R4-5
     - With TAP at VSUP/3 and VSUP falling to VRECT after DONE, the off
       switch nodes' junctions conduct and TAP drifts for 30 to 70 us; the
       swing follows it by 0.8 V a volt, so swing_error reads 3.2 to 4.2 %.
     - high
     - TAP an absolute, stiff level near 1.5 V; gate rail near 4 V in
       every state that holds a code; swings read when steady (plan).
     - swing_error and supply_settled at every corner; a history case
     - Not built yet; it follows the model. swing_error stays open with
       its figures (signoff/pending). The reference window already holds
       each code until its swing is steady, for 12 us at most, and no code
       was steady before 12 us at 5 pF.
   * - R4-6
     - P still creeps 4.5 mV a carrier period when the sample switch opens,
       so the held value depends on crest count and phase, and the startup
       deck's 1 mV band cannot be met.
     - high
     - Acquisition counted in carrier periods from a slicer on the dummy
       divider node, N = 11 edges, CLK edge as fallback.
     - detector deck at four phases within 0.5 mV; settle_slow,
       bias_startup
     - Fixed: a replica-biased slicer on MIDB gives CAR, and a counter in
       the phase cells ends P's reset on its first edge after CLK falls and
       opens the switch eleven edges later; held_phase_spread is met at
       every corner. settle_slow and bias_startup stay open, at ss and tt,
       for the tank's own settling alone (tap_settling).
   * - R4-7
     - A switch that opens at LA's crest leaves both its nodes at the on
       level; opening bit 0 drove Y0 to 4.81 V and X0 to -0.69 V, so its
       junction conducts (review deck, bank alone, tt).
     - medium
     - Codes change at the tank's zero crossing, from the carrier slicer.
     - bank bench steps 31 to 32 and back at four carrier phases
     - Not built yet; it follows the model. Open item bank_code_change.
   * - R4-8
     - The plan's first CPU table did not close: about 350 CPU minutes at
       measured costs.
     - high
     - Each line budgeted from its measured cost with the cut that reaches
       it.
     - the README's CPU table from a named CI run
     - Fixed: every line of the plan's table is within its budget a run in
       the CI run of 525b422 (tune with its model part 3.8 to 4.7 against
       11, power 11.7 against 20, sleep 2.2 against 6, startup 1.9 to 3.0
       against 4, offset 0.2 to 1.0 against 1.2, decision 1.0 to 1.1
       against 3, logic 0.05 against 1, flow 2.2 against 10, faults 1.6
       against 12), and CI took 89.0 CPU minutes against 220.
   * - R4-9
     - With carrier-counted acquisition the tank's rise after RECT_HOLD
       still starts when CLK falls, so B reads about 1.3 mV high at P in
       12 % of pairs.
     - medium
     - RECT_HOLD opens on the carrier edge that ends P's reset.
     - held_phase_spread: B's edge moves 0.19 period against A's in the
       decision deck, so at least one of its eight phases falls inside the
       wrap
     - Fixed: RECT_HOLD rises with the acquisition flop, on the carrier edge
       that ends P's reset, and the gated clock ends it at the rising edge.
   * - R4-10
     - Neither planned gate rail holds about 4 V: a VDD doubler gives at
       most 3.1 V at ss, and a peak rectifier on the tank alone is
       bistable.
     - medium
     - A pump that does not depend on the bank during bursts, topped up in
       sleep by the peak rectifier.
     - history case; swing_error at ss
     - Not built yet; it follows the model, with R4-5.
   * - R4-11
     - With no carrier edge P's reset never ends, and a sample with fewer
       than N edges acquires about 13 crests against 11.
     - low
     - The reset ends a fixed delay after CLK falls when no edge comes,
       and the first sample of a pair sets the rule for both.
     - a weak-tank case of the detector deck
     - Not built: with no carrier edge P stays in reset and each decision
       is the comparator's tie; the slicer follows tanks from 1.2 V up
       (acquisition_fallback in the open items).
   * - R5-1
     - The offset rows ran at one carrier phase; at 315 degrees offset_tank
       read -71.6 mV (3 sigma, tt).
     - high
     - Carrier-counted acquisition (R4-6).
     - offset_tank_edge1 to 7
     - Fixed: worst phase -49.2 mV (CI run of 716619e).
