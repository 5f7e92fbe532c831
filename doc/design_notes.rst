Design notes
============

Failures met while building the macro, each with its cause and the fix we
made. Figures are from schematic runs at the corner named; a note says so
where the bank's array was extracted.

Bank and rectifier
------------------

Gate bounce above the driver supply
   The on-state switch gates rode about 0.4 V above the driver supply on the
   tank's common mode, forward-biased the driver PMOS drain junction and
   pumped 1.6 uA into VRECT. A 50 kOhm resistor in series with each gate lets
   the gate follow the common mode without rectifying it.

Selector charge pumping in the rectifier
   With the VRECT leg of the VSEL selector gated by VINT, every VINT crest
   passed charge through the hold capacitor into VRECT: 5.8 uA while held,
   and 21 mV of droop instead of 50 mV. The VRECT leg is now
   diode-connected, which brings the hold leakage to 4 to 7 nA.

False DNL from wire-load estimates
   Wire loads scaled non-linearly with bit weight gave a DNL of 0.115 LSB.
   They are now 4 fF per unit. The remaining 0.09 LSB comes from the bias
   resistors' capacitance to substrate, which is equal on every bit and so
   weighs more on the small ones. We left it.

VRECT at 0.74 of the swing
   In the cross-coupled rectifier the PMOS whose gate sits on the clamped
   node stays on for its whole half-cycle and also conducts back from VINT.
   VRECT settles near 0.74 of the differential peak (2.95 V at 4 V) for any
   size from 1/2 to 4/20. The specification loads VRECT at 3 V, so we kept
   the topology. At 2.9 V the switch nodes dip to -0.34 V (tt) and -0.39 V
   (ff). A replica bias one threshold below VINT on both PMOS gates gives
   3.5 V, at 4.3 uA of standing drain; it changes the plan's topology and
   is not taken.

Pump clock edges slowed by the sleep gating
   The bank's pump clocks became NOR gates of PUMP and EN, so that both sit
   low while the bank sleeps. With the series PMOS at W=4 the pump's load
   slowed their rising edges to 16 ns and VCP came out 48 mV lower. At W=6
   the edges take about 2 ns and VCP no longer depends on the width.

VDD feeding a collapsed VRECT through the pump
   Once VCP is switched onto VRECT in sleep, a doubler left with both gates
   high conducts from VDD through VCP into VRECT. Q1 and Q2 are now grounded
   while EN is low, and both clocks are held low, which leaves 0.35 nA from
   VDD at ff with VRECT at 0 V (bank release deck).

VSUP sag with VCP equal to VRECT
   With VCP tied to VRECT the selector comparator sat at its balance point
   and VSUP hung 22 mV below both at ss, still drifting. A pull-down on SELR
   while EN is low turns the VRECT side fully on (2.999 V at ss).

TAP settles slowly after a burst (open)
   VSUP now settles within 1 us of EN falling at every corner, but TAP takes
   32 us at tt and 10 us at ff, and at ss it still drifts 20 mV over the
   last 10 us of a 60 us run (bank release deck). The divider's 0.3 to
   0.6 uA drives about 100 pF of switch nodes, and with VRECT at 3 V the
   off nodes swing to -0.35 to -0.48 V, so their junctions rectify and pull
   TAP 0.11 to 0.19 V below VSUP/3. A divider four times stiffer settled in
   14 us at tt but cost 0.3 V of VCP in a burst and the wake from a
   collapsed VRECT, so it was not taken. Widening only the divider's lowest
   PMOS (W=8) made TAP a stiff sink near one PMOS threshold, which settled
   it at tt but cost swing error at ss; see the note on the reference
   front end below.

Pump-leg stack node
   NBK1, between the two L=20 PMOS of the selector comparator's PUMP leg,
   had no estimated wire load, so each PUMP edge gave it the quasi-static
   channel charge of both gates: -7.5 V in a normal burst, and -10 V (tt)
   and -14.7 V (ff) in the bank deck, whatever the time step. With a 5 fF
   estimate, as its neighbours have, it stays above 0.82 V (tt) and 0.66 V
   (ff), and no bank figure moves. The driver is not drawn yet, so the load
   is still an estimate.

Bit lines coupled at minimum spacing
   In the drawn array the first bit lines ran at the 1.6 um minimum spacing
   and neighbouring stripes coupled 90 to 115 fF, which gave an extracted
   DNL of 0.25 LSB. Stripes 6.4 um apart bring it to 0.17 LSB at every
   corner (array deck, extracted). Most of what is left is each bit's fixed
   wiring to substrate on its bus and on the stripes outside the plates:
   with those capacitances deleted from the extracted netlist the DNL reads
   0.085 LSB. Shorter buses are the next lever; moving them onto LA made it
   worse (0.34 LSB).

Detector and bias
-----------------

Phase-dependent held value (DR2)
   With a pull-down of 10 nA or less, P never reaches a steady state within
   the 1 us acquisition. The subthreshold follower keeps creeping up by
   about n UT T / t, 3 to 4 mV a carrier period at the sampling edge, and
   its gate-source capacitance adds feedthrough. With the acquisition timed
   by CLK, which is unrelated to the carrier, the held value depended on
   how many crests fell inside it and where in the last period the switch
   opened, and C_B was isolated 0.12 period later in phase than C_A. A
   larger pull-down (150 to 400 nA) with an RC filter before the switches
   reached 0.74 mV at 0.7 uA, and a wider follower 1.1 mV, against the
   0.5 mV target; every source-follower sizing trades the ripple against
   the creep time at about n UT T.

   The acquisition is now counted in carrier periods. A slicer on the dummy
   divider node MIDB gives the carrier CAR; P's reset ends on the first
   rising edge of CAR after CLK falls, RECT_HOLD opens on the same edge
   (R4-9), and the closed sample switch opens eleven edges (811 ns) later,
   before the next rising edge. Both samples of a pair then see the same
   eleven crests from the same phase and are isolated at the same phase.
   The held difference at equal swings spreads 0.065, 0.109 and 0.129 mV
   over eight phases an eighth of a period apart (decision deck, tt, ss and
   ff, the phase cells as transistors, CI run of 716619e), against 0.5 mV,
   and the offset rows read -48.9 to +39.3 mV at the tank at the first
   phase and at worst -49.2 mV at the others (3 sigma of 30 samples, tt),
   against -71.6 mV at the worst phase before.

Carrier slicer
   A single NMOS or PMOS stage with a current-source load on MIDB was too
   slow at 0.3 to 0.9 uA: the slow edge must finish while MIDB stays on one
   side of its mean, and with the rectifier clamping LB that is only 40 %
   of a period at a 4 V tank, so the second stage never crossed its
   threshold at ss. The slicer is now a long-channel inverter on MIDB whose
   input rests at the switching level of a diode-connected replica (MIDB's
   200 kOhm returns to it instead of to VSS), and one output inverter with
   0.5 um channels against its crowbar current. Its output rises where LB
   climbs through its mean, about 0.6 period before LA's next crest, for
   tanks of 1.2 to 4.4 V at tt, ss and ff, and it draws 0.77, 0.30 and
   2.27 uA (tt, ss, ff, the slicer alone in scratch runs) while EN is
   high. A first form with three inverters after the slicing one drew
   0.95, 0.43 and 2.6 uA. The footers and a pull-up on EN turn it off in
   power-down.

Comparator reset kicking P
   With the strobe ending when CLK fell, the comparator's reset kicked C_A,
   and P with it through the closed S_A, about 120 mV below ground 1 to
   7 ns after CLK fell, in each A cycle after a decision. P's reset needs
   about 30 ns to pull that back, so when the first carrier edge came
   sooner the acquisition started from below ground and the held value
   ended up to 2.2 mV low (offset deck at tt, no mismatch, the decision
   whose carrier edge came 6 ns after CLK fell). The strobe now ends as
   soon as the comparator reports READY, whose output latch keeps RESULT,
   so the kick falls inside P's reset, about 1 us before the next
   acquisition. A flop clocked by READY latches it, because READY falls
   again once the strobe ends and the hand-over must not undo itself.

Counter released on its own edge
   The flow's timing found a removal violation of 0.027 ns at the fast
   corner: the acquisition flop, clocked by the carrier, released the
   count's reset on the same edge that clocks the count, which could then
   count it. The count now leaves reset one delay cell after that flop
   (removal slack 0.29 ns at the fast corner).

RECT_HOLD pulse at the first search edge
   RECT_HOLD was the acquisition flop and HOLD. HOLD rises just after the
   edge that leaves the warm-up, while the flop is still set from the last
   warm-up sample, so RECT_HOLD pulsed for 1 ns in the logic bench and 3 ns
   in the kit's transistor cells at tt. The gated clock now ends RECT_HOLD
   on every rising edge.

Soft divider bias remembers earlier codes
   When the swing changes, the divider's charge flows into the VBDIV
   decoupling capacitor and drains through the bias cell's output resistance
   (estimated 90 kOhm) with a time constant of 1.5 to 2.5 us, which shifts A
   against B by an estimated 2 to 3 mV for each volt of swing change. The
   dummy divider on LB returns to VSS and the divider unit is 0.25 pF to
   keep this small. This is an estimate; no swing-step bench was run.

Broken model bins at ss
   sky130_fd_pr__pfet_01v8 and nfet_01v8 at W=0.42, L=20 stop ngspice at ss
   ("Pclm is not positive"), and so does the kit cell
   sky130_fd_sc_hd__dlygate4sd3_1, whose hvt PMOS is W=0.42, L=0.5. The
   reset timer and detector pull-down use W=0.5 and W=1 devices, and the
   logic's delay chain uses clkdlybuf4s50.

Leakage at ff
   One L=0.15 PMOS in the power-on reset buffer leaked 37 nA at ff, 85 C,
   1.98 V. Every device that is off at rest is now L=0.5 or longer, and the
   bias cell draws 0.04 to 0.33 nA in power-down.

Slow VBDIV settling
   A diode fed by 400 nA took 9.8 us to charge the detector's 8 pF. A
   follower on a replica diode settles in 3.2 to 4.0 us.

Power-on reset glitch after a supply collapse
   The timing node starts near -0.46 V after VDD collapses, so at VDD near
   0.9 V the Schmitt trigger saw neither level and POR_N rose for a moment.
   Two small MIM capacitors now hold the chain in reset at low VDD.

Comparator headroom
   A standard-threshold PMOS pair needs about 0.94 V source-to-gate for
   10 nA at ss, 0 C, so it cannot work at 1.1 V common mode on 1.62 V. The
   low-threshold pair of 80 um2 fixes most of it, but the decision still
   takes over 50 ns above about 1.0 V common mode at ss. The detector keeps
   CA and CB at 0.36 to 0.46 V, well inside that.

Logic and benches
-----------------

Delay cells far faster than their names
   The kit's delay cells give 0.1 to 0.4 ns each in ngspice with the kit's
   models (clkdlybuf4s50: 0.29 ns at ff, 0.63 ns at ss). The first phase
   chain gave 0.5 ns of non-overlap at ff. The sample switches are now
   blanked for eight clkdlybuf4s50 after each rising edge, which gives
   2.3 ns at ff.

d_cosim lists vectors MSB first
   The first cosimulation wired CLK to the comparator input. d_cosim maps the
   first node of a vector to its most significant bit, so the cosimulation
   wrapper orders its ports to match the deck.

Every clock edge counted twice
   The first bursts in ngspice warmed up for five cycles instead of ten and
   ended after six search cycles. The adc_bridge in front of d_cosim had a
   band between in_low and in_high, so each edge passed through an unknown
   state, and Verilog counts both 0 to X and X to 1 as rising edges. The
   bridge now has a single threshold at half the supply.

d_cosim cannot restart
   A second transient in the same ngspice process, after reset or not,
   re-creates the d_cosim instance, which then finds no Icarus ports and
   warns; the sign-off tool voids such a run. Every deck with the RTL logic
   runs one transient, and the benches that need more runs are command
   benches that start ngspice once for each.

Bank lower bits dead at low VRECT (second review, case 1)
   A burst that starts at code 32 with 0 pF added lets VRECT fall to about
   1.6 V before the search. The drivers and node bias then ran from a VSUP
   of about 1.3 V, the 5 V level shifters could not flip, and codes 31, 15,
   7, 3 and 1 all gave the swing of code 0; the search ended at code 1. The
   bank now has a VDD doubler clocked by the detector reset during bursts,
   and VSUP is the higher of VRECT and the doubler's output through a
   comparator-driven selector.

Bias resistors not multiplied
   The bank shares one node pair a bit in the schematic, and its node bias
   resistors carried m=2^k. ngspice ignores m and mult on the kit's poly
   resistor subcircuit, so bit 5's nodes saw 1 MOhm against 25 pF and took
   25 us to settle. Each bit's resistor is now the parallel value, drawn
   shorter. The DNL at tt went from 0.087 to 0.041 LSB.

Slow switch-node bias
   The node bias TAP came from a 45 nA diode chain. The currents the switch
   nodes rectify moved it by several hundred mV over tens of us, so the
   bank's capacitance and Q depended on its history: the same front end at
   the same code gave a 5% different swing after a burst than from a cold
   start. The chain now runs at 0.6 uA.

Stepped sweep reads the wrong swing
   A front end stepped from code 0 to 63 on one transient, 1 us a code,
   peaked at 2.2 V with VRECT near 1 V at 5 pF, against 3.65 V at the same
   code from a charged VRECT. Through the detuned codes VRECT drains at
   50 mV/us and the tank then cannot recharge 200 pF within a dwell; after
   each fall in swing the rectifier stops conducting and the tank shows its
   unloaded swing, which is about 4% higher. A 3 us dwell would have cost
   26 CPU minutes a run and still be wrong. The tune bench now holds each
   code of a window of 11 around the final code in a run of its own, started
   from the burst's values of VRECT and the bank's slow nodes.

Two front ends on one transient
   The burst and a reference front end on one transient ran past 20 minutes
   a run at tt. The tune bench is now a command bench that runs the burst
   (one front end, RTL logic) and then the window (the reference front end
   alone), which takes about 12 minutes a run.

Transistor logic beside the tank
   The logic as the kit's transistor cells next to the front end did not
   finish a burst in 45 minutes, with the field on or off. The power and
   sleep benches now run the macro with the RTL logic for the front end's
   current, and at the same time the logic alone as transistor cells,
   driven as in a burst and loaded with the front end's estimated input
   capacitance, for the logic's current. The rows read the sum.

Reference front end disagrees with the tuned macro
   At tt with 0 pF the burst ended at code 48 with a tuned swing of 3.82 V,
   while the reference front end held at code 48 settled at 3.66 V and
   peaked at code 45, as if it carried about 1 pF more. Per-unit bias
   resistors, a stiffer TAP and starting from the burst's node values did
   not remove it. The cause was the integration method: gear damps a
   13.56 MHz tank, and it damps it more at a longer step. The macro, whose
   logic events hold its step near 1.34 ns, and the parked reference at
   2 ns were read through different amounts of numerical loss. Every deck
   now runs trapezoidal integration, and the burst and the window share one
   maximum step (next note).

Reference reads more swing than the macro (open)
   With the window started from averaged slow nodes, the reference front end
   held at the macro's final code read 2 to 5 % more swing than the macro
   itself 30 us after DONE: 3.95 V against 3.77 V at tt, 10 pF, code 19, on
   the schematic array (CI run of 0e679ad). The cause is TAP. With TAP near
   VSUP/3 the off switch nodes' negative crests reach -0.45 V, their
   junctions conduct, and the tank swing follows TAP by about 0.8 V for each
   volt. Held at the macro's TAP of 1.146 V, the reference reads 3.769 V at
   code 19, the macro's own 3.770 V; held at 1.40 V it reads 3.966 V. Left
   free, the reference's TAP rises from 1.146 V to 1.40 V within 12 us while
   its tank rings up from rest, and the macro's TAP falls slowly; neither
   swing settles within our runs (macro 3.885, 3.817 and 3.770 V at DONE +
   10, 20 and 30 us; reference 3.960, 3.945 and 3.870 V after 12, 24 and
   36 us). Three attempts, all `signoff sim ... tune --corner tt` at 10 pF
   or the same window deck in plain ngspice from that run's states:

   1. The window also started from the rectifier's VSEL and VINT, the
      detector's divider, follower and bias nodes, and the bank's gates and
      gate drives (38 slow nodes): 3.961 V at code 19 against 3.960 V
      before, so none of them matters.
   2. TAP held at the macro's value for the first 2 us of the window, then
      released: it still jumps to 1.24 V within 1 us and the reference reads
      3.859 V after 12 us and 3.788 V after 24 us at code 19 (best 3.793 V
      at code 20), 0.6 % above the macro at 24 us but at twice the window's
      cost, and with a hold that we cannot justify from the circuit. Not
      taken.
   3. The divider changed to two L=8 diodes, so that TAP sits at VSUP/2 and
      the off nodes stay above ground (bank deck: lowest node 0.64 V, oxide
      4.35 V, unit Q 274). The tank collapsed after DONE at every offset
      (VRECT 0.54 V and a 0.98 V swing at 0 pF): with the gates on VSUP =
      VRECT and the sources at VRECT/2, body effect turns the on switches
      off as soon as VRECT sags. Not taken.

   4. The divider's lowest PMOS widened from W=0.42 to W=8, so that TAP
      became a stiff sink near one PMOS threshold. The off nodes still
      rectify at their crests, but the current they push into TAP no
      longer moves it: TAP read 1.07 to 1.10 V 30 us after DONE, against
      1.17 to 1.20 V with the equal divider fed from VRECT, and VSUP and
      TAP moved 0.26 to 0.60 mV over the next 4 us. The swing errors fell
      to 0.61, 0.60 and 0.66 % at 0, 5 and 10 pF, with final codes 40, 28
      and 16 for best codes 41, 28 and 16 (tt, scratch copy). But at ss
      the same change raised the swing errors to 2.73, 3.18 and 3.74 %
      with every final code on its best code (a clean-clone CI run that
      we stopped once the ss runs were in; ff was not reached), and the
      tuned swing is about 3 % lower at the same field (3.75 V at tt,
      0 pF), with TAP 0.1 V lower. Not taken.

   The row stays open. A fix needs the switch nodes biased by bit, an off
   bit's nodes high and an on bit's low, so that no junction conducts at
   the crests, as the plan asks (bank_low_vrect); that changes the drawn
   array.

Integration step of the tank decks
   With trapezoidal integration at a 2 ns maximum step and nothing else
   changed, the tune bench at tt gave final codes 48, 34 and 20 against
   best codes 46, 33 and 20 at 0, 5 and 10 pF, with swing errors of 1.45,
   2.94 and 0.59 %. Halved to 1 ns, the same bench gave the same final and
   best codes, and swing errors of 1.30, 2.84 and 0.87 %, so no best code
   moved and no swing error moved by more than 0.3 percentage points. We
   keep 2 ns for both the burst and the window. A run cost 15 CPU minutes
   at 2 ns and 23 at 1 ns (both `signoff sim ... tune --corner tt`, three
   offsets side by side).

Every decision lost at ff
   At ff every burst of the first cut ended at code 0 or 1. The comparator
   was strobed when the RTL's decision flag arrived through the bridges,
   2.11 ns after CLK at every corner, and the chain's blanking then let S_A
   close onto P, already in reset, 0.24 ns later at ff (1.15 ns at tt). C_A
   fell below C_B before the latch had split, so every bit was cleared, and
   at tt the same disturbance biased each decision by about 15 mV towards
   keeping the bit. The flag is now registered on the falling edge before
   each decision edge, the strobe is the third tap of the clock chain, and
   on a decision edge the next sample switch and P's reset wait for the
   comparator's READY, with the falling edge as the time-out. The decision
   deck, which drives the detector and comparator through the phase cells
   as transistors, flips at -0.41 mV (tt), -1.45 mV (ss) and +0.17 mV (ff)
   at the detector input.

READY before the latch has split
   At ss both StrongARM sides rise together to about 0.85 V before they
   split, above the 0.6 V threshold of the output inverters, so READY taken
   from those inverters would fire early. Each side now has a split
   detector, a low-threshold PMOS whose source is that side and whose gate
   is the other side, so it conducts only once the two sides differ by a
   threshold. A NAND of the two detectors, one slow inverter as margin, and
   a NOR with the inverted strobe give READY.

READY detector leakage (open)
   The inverters after the split detectors use low-threshold PMOS for a
   high switching point. With their input at VDD after each decision they
   leak at ff, 85 C, and the comparator draws 0.455 uA at one strobe every
   4 us against 0.318 uA before READY (comparator deck). A variant with a
   standard-threshold Schmitt trigger and an NMOS pull-down gated by the
   other side draws 0.350 uA and passes the same deck; it has not had a
   tune run yet.

Window started from instantaneous node values
   The reference front end started from the burst's slow nodes read at one
   instant. The switch nodes swing by volts within each carrier period, so
   an instant gave an arbitrary phase, and at 0 pF the window's tank fell to
   1.7 V at every code while the macro held 4.0 V. The nodes are now read as
   means over four carrier periods, and the same front end then reads 3.99
   to 4.04 V at codes 44 to 46.

Cost of the phase cells
   With the phase cells as transistors the decision deck takes 56 s a
   bisection step against 17 s for the offset deck with buffered ideal
   edges, at the same number of time points: the extra 300 MOS of the
   cells triple the cost of each point. The mismatch rows therefore still
   read the offset deck, and only the systematic error is run through the
   phase cells.

Unit tests not found on a fresh machine
   `make setup test` looked for a Python with pytest when make read the
   Makefile, before setup had installed Debian's python3-pytest in the same
   call, so the first clean-clone CI run on a fresh machine stopped at the
   unit tests. The lookup is now a deferred variable, made when the unit
   recipe runs.

Cost of a burst by block
   We ran the tune bench's burst deck (tt, 0 pF, before the wide TAP sink)
   to 58 us, which covers the parked front end, the warm-up and six search
   cycles, with one block at a time replaced by a stand-in, each beside a
   baseline started at the same moment (plain ngspice in a scratch copy,
   one thread each). The machine was shared, and six runs of the unchanged
   deck took 693 to 1050 CPU s with identical point counts, so savings
   under about 20 % are not resolved. Saved over 20 to 58 us:

   ======================================================  ============
   Stand-in                                                CPU saved
   ======================================================  ============
   phase cells as XSPICE gates with the kit cells' delays  66 to 78 %
   schematic array in place of the extracted one           25 to 35 %
   bank driver with VSUP and TAP as ideal sources          22 to 33 %
   comparator, detector, rectifier or bias behavioural     not resolved
   ======================================================  ============

   The 20 us before PD release cost 29 to 44 % of those 58 us, at 0.7 to
   1.6 times the search's rate a microsecond. The largest cut would be the
   phase gates as XSPICE gates in the tune burst, with a delay table for
   each corner and the output buffers kept as transistors, while the
   decision deck keeps the kit cells. An extracted array with its parallel
   fingers and series resistor segments merged, and a release closer to
   the end of the power-on reset, would save less. None is taken yet.

Phase gating as digital gates
   The whole-burst benches (tune, startup, and the front-end runs of power
   and sleep) now run the phase gating as ngspice digital gates.
   benches/phase_gates.py reads the same Yosys JSON as the transistor
   netlist and keeps as the kit's transistor cells the eleven cells that
   drive an output port, so every signal that enters an analog block
   leaves a kit cell; the other fourteen become d_and, d_or, d_nand and
   d_buffer gates, an inverted pin as a tilde on the gate's input. At the
   start of each bench run a short deck measures, at the run's corner,
   every gate's kit cell driving a copy of each pin its net drives, from
   each input in turn with the others at the level that passes it; the
   gate takes the mean over its inputs (clkdlybuf4s50 0.38 ns rising and
   0.31 ns falling at tt). CLK and READY enter through adc_bridges, beside
   a transistor copy of the pin that reads them so that their load stays.
   The deck costs about 10 CPU s a run.

Clock edges seen late by the gates
   An adc_bridge posts its event at the first accepted time point past
   its threshold. The bench's CLK rises in 2 ns and the tank holds the
   step near 2 ns, so the gated clock starts 0 to 0.9 ns after CLK's
   crossing, where the kit cell follows it within picoseconds. The strobe
   came 1.59 to 2.26 ns after CLK at tt with the gates against 1.56 to
   1.58 ns with the cells, READY and the close of the next switch moved
   with it, and the decisions kept their order (equivalence runs below).

Undefined pump state at power-up
   The first equivalence runs at ss gave the same codes but tuned swings
   1.3 % apart. Rerun with waveforms, the two netlists started from
   different operating points: with VDD at 0 the pump's hold capacitor
   sat at 3.0 V in one and 0.68 V in the other, and TAP carried the 80 mV
   difference through the whole burst to the reading, 30 us after DONE.
   The tune and startup decks now start with VCP on VRECT, as the sleeping
   pump holds it, and both netlists then find the same operating point.
   (A rerun outside signoff first disagreed with its own signoff run,
   because ngspice outside signoff's folder ran without the kit's
   compatibility mode, hsa; traces are now made with signoff's
   .spiceinit.)

Equivalence of the two phase gatings
   The tune bench at 5 pF with the phase cells as transistors (`make
   tune-cells CORNER=...`) and as gates, side by side on this machine,
   each in its own copy of the tree at commit 683913e, VCP started on
   VRECT, window of three codes:

   ======  =====  ===================================  =====  ====  ======  =====  =============================  =====
   corner  phase  applied codes                        final  best  tuned   swing  strobe, READY,                 CPU
                                                                    swing   error  close (ns)                     (min)
   ======  =====  ===================================  =====  ====  ======  =====  =============================  =====
   tt      cells  32 31 16 15 24 23 28 27 30 29 29 28  28     28    3.7848  3.82   1.6, 8.1-8.9, 8.8-9.7          7.1
   tt      gates  same                                 28     28    3.7810  3.86   1.6-2.3, 8.5-9.6, 9.3-10.4     5.5
   ss      cells  32 31 16 15 24 23 28 27 26 25 25 24  24     24    3.8111  3.33   2.6-2.7, 11.0-13.2, 12.3-14.4  5.5
   ss      gates  same                                 24     24    3.8110  3.33   2.7-3.4, 11.7-13.2, 13.0-14.4  4.0
   ff      cells  32 31 48 47 40 39 36 35 34 33 33 32  32     33    3.7936  3.19   1.1, 6.8-7.7, 7.4-8.3          11.6
   ff      gates  same                                 33     33    3.8081  2.72   1.2-2.1, 7.1-8.6, 7.8-9.3      7.6
   ======  =====  ===================================  =====  ====  ======  =====  =============================  =====

   CPU is the bench's own count of its simulators' time, with about ten
   other runs on the eight cores; the ff cells run read five window codes.
   At tt and ss the two agree within 0.1 % of swing. At ff the same
   twelve codes were applied and only the bit-0 decision differs (33
   against 32, whose steady swings differ by 0.4 %). We traced it with
   waveforms of both bursts: the logic's outputs agree within 10 mV
   throughout, but during the 1 us supply ramp, with VDD near 0.6 V and
   C5 rising, the bank driver's VSUP fell to 2.37 V in one run and stayed
   at 2.94 V in the other, and from there the sleeping tank collapsed to
   a VRECT of 1.37 V before release in the gates run and stayed at 2.78 V
   in the cells run. The pump restores it after release, but TAP still
   differs by 0.16 V and VRECT by 70 mV when the search starts. The bank
   driver's power-up is bistable at ff, and the sub-millivolt difference
   that the phase cells' own supply current makes is enough to choose;
   the phase gating's timing does not enter. The same pair at ff with
   10 pF applied the same twelve codes and again differed only in bit 0
   (19 with the gates, 18 with the cells, whose steady swings are 3.884
   and 3.869 V); their power-up split the same way (TAP 1.37 against
   0.89 V at 0.5 us, VRECT 1.51 against 1.96 V at release). We took the
   cut and keep the power-up state as an open item (bank_powerup_state).

Reference window held until steady
   The reference front end now holds each code until its swing moves by
   under 0.1 % over the last 4 us, checked every 2 us from 6 us, and no
   longer than the 12 us at which it was always read. At 5 pF no code of
   any corner was steady before 12 us (equivalence runs), because the
   reference's TAP still drifts (tune_reference), so the hold gives no
   saving until the bank's bias is redesigned. The window is now three
   codes around the final code, widened two codes at a time while its
   edge holds the largest swing: near its peak the swing falls by 0.3 to
   1.6 % a code at 5 pF, and the search lands within a code of it. The
   burst and the window keep their common 2 ns maximum step; no longer
   step was tried, since trapezoidal integration at 3 ns would already
   shift the tank's frequency by about 0.5 %, more than half a code.

Release after a 1 us supply ramp
   The power-on reset of the bias cell (its own deck, PD high) rises at
   these times after the start of the supply ramp:

   ==========  =======  =======  =======
   ramp        tt       ss       ff
   ==========  =======  =======  =======
   5 us        12.2 us  15.5 us  10.7 us
   2 us        9.9 us   13.1 us  8.5 us
   1 us        9.1 us   12.4 us  7.8 us
   ==========  =======  =======  =======

   The tune burst now ramps the supply in 1 us and releases PD at
   12.99 us, 95 carrier periods (7.006 us) earlier than before, with the
   clock moved by the same time, so every clock edge after the release
   meets the carrier at the phase it met before. The startup deck releases
   at 14 us after the same ramp.

Array resistors as one device
   The array's node-bias and gate resistors were drawn as chains of
   straight segments, each extracted as its own device (168 resistors).
   Each is now one sky130_fd_pr__res_high_po_0p35 folded into a snake by
   the kit's generator (18 resistors); Magic extracts a snake of n
   fingers of length lf as n lf + 0.13 (n - 1) - 4.16 um, so the script
   sizes the fingers for the schematic's lengths, and it adds the end
   contacts that the snake leaves in local interconnect. The switches
   stay: Magic extracts every finger as a device whether or not it is
   drawn as one multi-finger device. The extracted array has 283 devices
   instead of 433 and 122 parasitic capacitors instead of 512; LVS,
   DRC and array_dnl are unchanged (0.170, 0.163, 0.177 LSB before and
   0.173, 0.168, 0.176 after at tt, ss and ff), and the bank deck at tt
   took about 6 % less CPU time, within the spread of single runs.

Cost of a tune run against the last landed bench
   fab2bc4's tune bench and that of 683913e, each at tt with 5 pF and
   started together in their own copies of the tree, took 10.8 and 5.6
   CPU minutes (`time signoff sim ... tune --corner tt --at coffset=5p`,
   user plus system), 52 % against the aim of 40 %. The digital phase
   gating saved 20 to 30 % of a burst, not the 66 to 78 % of the stand-in
   measurement above: the eleven output cells and the two load copies
   stay transistors, and nearly every time point sits at the 2 ns maximum
   step with the tank and the analog blocks evaluated at each.

   We then counted the simulator's work with `rusage all`, in plain
   ngspice on the burst and window decks of a tune run at tt, 5 pF. The
   whole burst took 60,941 accepted and 10,131 rejected time points,
   261,397 Newton iterations and 260 s, about 70 % of it in loading the
   devices. The first 6 us of a window code took 6.8 Newton iterations a
   time point. Three settings were tried:

   ==========================  ===========  ==========  ======
   burst deck, tt, 5 pF        iterations   rejected    CPU
   ==========================  ===========  ==========  ======
   as in 683913e               261,397      10,131      260 s
   vntol 10 uV                 221,154      9,861       216 s
   vntol 10 uV, KLU            221,985      9,848       182 s
   vntol 10 uV, KLU, trtol 7   173,730      655         166 s
   ==========================  ===========  ==========  ======

   At ngspice's default vntol of 1 uV some node kept the Newton loop
   going for six to seven iterations a time point, where every tank node
   already converges within reltol (1 mV at 1 V); at 10 uV the window
   takes 3.1 iterations a time point and half the time. KLU, ngspice's
   other sparse solver, changes only the round-off. ngspice sets trtol to
   1 in any deck with XSPICE devices, so the burst runs at 1 and the
   window at 7, and `set xtrtol=7` removed nearly every rejected point.

   Each setting was run over all nine corners and offsets (`signoff sim
   ... tune`, one copy of the tree each) against the CI run of 1d88f4a:

   ==========  ===========================  ===========================  ===========================
   corner      1d88f4a: final, best, error  vntol: final, best, error    vntol and KLU
   ==========  ===========================  ===========================  ===========================
   tt, 0       40, 41, 2.13 %               40, 41, 2.02 %               40, 41, 2.16 %
   tt, 5 pF    28, 28, 3.86 %               28, 28, 4.12 %               28, 28, 4.07 %
   tt, 10 pF   16, 16, 2.35 %               16, 16, 2.48 %               16, 16, 2.67 %
   ss, 0       35, 35, 2.22 %               35, 35, 2.24 %               35, 35, 2.23 %
   ss, 5 pF    24, 24, 3.33 %               24, 24, 3.40 %               24, 24, 3.40 %
   ss, 10 pF   13, 13, 4.19 %               13, 13, 4.33 %               13, 13, 4.32 %
   ff, 0       47, 48, 1.39 %               47, 47, 1.37 %               47, 47, 1.37 %
   ff, 5 pF    33, 33, 2.72 %               33, 33, 2.77 %               33, 33, 2.86 %
   ff, 10 pF   19, 19, 3.91 %               19, 19, 3.82 %               19, 19, 3.80 %
   ==========  ===========================  ===========================  ===========================

   Every final code stayed. The only best code that moved is ff with no
   offset, where the window's codes 47 and 48 read 3.9574 and 3.9528 V
   (0.12 % apart); KLU alone, with the default vntol, moved it the same
   way (3.9579 and 3.9543 V), so it is a tie at the window's resolution.
   The swing errors moved by 0.32 points at most (tt, 10 pF, with both
   settings), against 0.01 with KLU alone and 0.13 with vntol alone, the
   reading's own spread at 12 us, where no window code is steady yet.
   trtol 7 moved four final codes by one code (tt with 0 and 5 pF, ss with
   0, ff with 10 pF), so the burst keeps ngspice's trtol of 1. We took
   vntol 10 uV and KLU in the burst and the window.

   Side by side on this machine, fab2bc4's tune bench against the one
   with vntol and KLU (ed450bb's decks), each in its own copy at tt, 5 pF
   and started together, took 12.2 and 4.05 CPU minutes: 33 %. An earlier
   pair with vntol alone took 11.4 and 4.9 minutes (43 %), and fab2bc4's
   bench took 9.9 to 12.2 minutes in the five runs we made of it, depending on
   what else ran beside it.

Logic run stepped across clock edges (R4-2)
   The power bench's logic run, the synthesised logic as the kit's
   transistor cells, reached DONE 30 us after PD release against 50 us
   for the RTL burst. The netlist writer was not the cause: its netlist,
   read back into the kit's cell models in Icarus, reaches DONE 50.0 us
   after release with the RTL's state at every edge. ngspice tightens its
   step control (trtol 1) only in decks with XSPICE devices, so the
   logic-alone deck kept the default of 7 and crossed CLK edges in steps
   of about 0.5 ns; the SEARCH flop was set on a falling edge with its D
   low, its master node falling from 1.80 to 0.16 V in one step with both
   input gates off. The deck now sets trtol 1, reaches DONE on the front
   end's edge at maximum steps of 10, 50 and 100 ns (logic current 0.4830,
   0.4834 and 0.4829 uA at tt), and runs at 50 ns; the bench fails when
   the two runs reach DONE on different CLK edges.

Power-down current not converged (open)
   With trtol 1 the logic's power-down current at ff reads 0.374 and
   0.370 uA at maximum steps of 50 and 10 ns, and 0.452, 0.439 and
   0.383 uA at 1, 0.5 and 0.25 ns, against 0.201 uA at the old default
   (sleep deck in a scratch copy; the flops' state was the same in every
   run). Each 2 ns CLK edge drives about 1 mA of crowbar current into the
   clock pins of about 26 flops for 0.3 ns, which no step we tried
   resolves. The window now covers two rising and two falling edges whole
   (13 to 17 us); the old one (16 to 20 us) ended on a falling edge.
   The whole sleep bench, front end and logic, read 0.402 uA at the
   logic run's 50 ns step (CI run of 525b422) and 0.477 uA at 1 ns, of
   which the logic drew 0.451 uA (`signoff sim signoff/gistank_tuner.toml
   sleep --corner ff` on a copy of 689ed9c with that step); at 0.5 ns it
   did not finish within the bench's 15 minute time-out. The datasheet
   and the README give the highest of these readings.
   powerdown_current (1 uA) is met at every setting, its 0.2 uA stretch
   at none.

Offset rows at one carrier phase
   The offset and decision decks ran one decision at one pair of sampling
   edges, S_A opening at 6 us and S_B at 8 us against a carrier that
   starts at time zero, while the 500 kHz clock meets the carrier at every
   phase in use. With the carrier advanced by k eighths of a period and the
   edges left in place (240 runs, 30 samples at each of eight phases,
   133 CPU minutes, `signoff sim ... offset --samples 30 --at
   phase_deg=...` on d3eba5f), offset_tank read, at 3 sigma, -52.6 to
   +47.0 mV at 0 degrees and -71.6 to +27.0 mV at 315 degrees: the mean
   moved from -22.3 to +9.7 mV over the phases while the spread stayed at
   16.3 to 16.6 mV sigma.

   Eight searches a sample cost too much for CI, so the decks now take
   each sample through nine decisions in one run instead. The clock's
   period is 27.1875 carrier periods, so B comes 0.19 period after A (0.12
   at 500 kHz) and each decision 3/8 period after the one before, and eight
   decisions meet the carrier at every eighth of a period. The first run of
   the search is that long run at no step; the comparator sees only C_A
   and C_B, so the flip at each other phase is the search's flip moved by
   the change of C_A minus C_B over its gain per volt of tank peak, which
   the search's own runs give (0.13). An earlier form of the deck (a clock
   of 27.0625 periods, the search on the first decision), on a variant
   whose strobe still ended when CLK fell, gave -1.04 and -0.89 mV at one
   and two eighths, against -1.07 and -0.36 mV from searches with the
   carrier advanced instead (tt, no mismatch). On the circuit of d3eba5f, driven by
   its own phase cells, the new rows read -89.6 mV at the worst phase
   (offset_tank_edge1, 3 sigma of 30 samples), so they fail where the
   carrier-counted acquisition now passes.

   The search now steps B of the second decision. The first, which follows
   a warm-up in which the rectifier is never held, starts while VRECT still
   settles (2.83 V at its A sample, 2.78 V at its B, then about 3 mV less a
   cycle) and read about 10 mV lower at the tank than the decisions after
   it (tt, no mismatch). That is the tank's history in a burst's first
   decision, which the tune bench carries, not an offset of the detector
   and comparator. The offset deck drives the switches through the phase
   cells as digital gates with delays measured at tt (built by `make
   logic`), since its mismatch rows run only there, with the cells that
   drive the detector and comparator as transistors. Without the trtol of
   1 that XSPICE forces, a run takes a third less CPU, and the flip moved
   by one grid cell (0.7 mV at the tank) and every phase's figure by under
   0.7 mV (tt, no mismatch). A maximum step of 2 ns instead of 1 ns moved
   the flip by one grid cell again (1.78 to 2.48 mV at the tank, tt, no
   mismatch, `signoff sim ... offset --samples 0`) and took 113 s of CPU
   against 148 s, so the offset deck runs at 2 ns and the decision deck,
   which checks the same sequence at every corner, at 1 ns.

Transistor flops clocked by sub-100 ps edges
   In the decision deck the counter's flops, as the kit's transistor cells,
   missed and doubled counts: the slicer's output rises in under 100 ps,
   inside one time step of 0.25 to 0.5 ns, and the flops' internal nodes
   then settled in wrong states (one stage toggled on a falling edge). The
   same cells counted correctly from a PULSE source at steps of 1 ns and
   0.2 ns, and from the slicer at a maximum step of 0.25 ns, so the fault is
   the solver's. The flop clocked by READY failed the same way. In the
   decision deck, and in the tune bench's run with the phase cells as
   transistors, CAR and READY now reach the phase cells through bridges
   whose 0.2 ns ramps the solver steps through; at 1 ns steps and trtol 1
   or 7 every acquisition then lasted 812 ns.

Carrier count lost in the gate model
   In the startup deck at ff the held value fell to 0.274 V against
   0.335 V at some edges, and two of the 30 offset samples read a held
   difference of 40 and 58 mV at one phase. The carrier count skipped: in
   one acquisition it went 0, 9, 2, 11, because XSPICE left the carry gate
   of the top bit high after its inputs had fallen. The counter's flops
   took 99 to 126 ps from clock to Q, so its bits changed a fraction of a
   picosecond apart, the carry gates posted glitches, and one glitch's
   falling event was lost. The same counter counted correctly alone in a
   digital deck, and inertial delays on every gate made the skips more
   frequent. The gate model now gives each gate one delay, the mean of its
   rise and fall, and every flop on one clock the same clock-to-Q and
   reset delay, the means over them, so a count's bits change at one
   instant. In the startup deck at ff every acquisition then counted
   without a skip (the count printed by eprint in a scratch copy), and the
   bench met its 1 mV band 11.0 us after PD release.

Carrier in the power bench's logic run
   The carrier clocks seven of the logic's flops whenever EN is high, which
   raises the logic's current over a burst from 0.49 to 2.2 uA at tt, and
   the transistor cells take about 70 time points a carrier period, so the
   logic run with the carrier for the whole burst took 42 CPU minutes. It
   now runs the carrier for one search pair and adds the extra charge of
   that pair over the pair before it, spread over the burst (1.74 uA during
   the carrier, 6.35 uA of active current at tt in 20.6 CPU minutes).

Flip search from a first guess
   The offset and decision decks found the flip with nine bisection runs
   over a step of +-0.15. They now search the same grid of 512 cells and
   end the same way, on neighbouring cells that decided high and low, but
   pick each run from a reading that moves about linearly with the step:
   the latch difference 4 ns after the strobe (offset deck) or C_A minus
   C_B just before it (decision deck, where at ff the latch's early
   difference leans the wrong way). The first run is at step 0; after it
   a line through the runs picks the next cell, always inside the
   bracket, with a bisection whenever two runs fail to halve it. A flip
   outside the range, or more than 18 runs, fails the run as before. The
   decision deck now takes 3 runs at every corner and the offset deck 4.3
   on average over the 30 samples (2 to 8), against 9; the two decks share
   benches/decision_common.spice. In an included file ngspice takes a `$`
   after a blank for a comment even in a control block, so no `$&`
   there follows a blank.

Decisions not monotonic near the flip
   The faster search moved the decision deck's figure at tt from -0.41 to
   -0.76 mV and at ff from +0.17 to +0.41 mV, and four of the 30 offset
   samples by 2 or 3 grid cells (3 sigma -8.60 and +7.69 mV at the
   detector against -8.69 and +7.74). In each case the runs themselves
   contradict each other within those cells: at tt the decision is low at
   -6 cells and high at -4. The latch difference changes sign from one
   time step to the next near the flip (trapezoidal ringing with about
   0.25 ns steps against a regeneration time of 0.17 ns), so the old and
   the new figures are both crossings of the same deck. We keep the step
   and method of the plan; decision_error stays within its 2 mV.

ngspice control-language traps
   Three first drafts of the window's hold loop failed silently or with an
   empty figure: `meas` takes no differential vector such as v(la,lb)
   (the difference is now a `let` vector, made again after each resume);
   `<` in a `let` is read as a redirection and `&` in a `while` as
   nothing useful (the loop uses lt, eq and and); and a `stop when`
   condition stays armed after it fires, so `resume` stopped again at
   once until `delete all` cleared it.

Bench time-outs under load
   Nine tune runs, the power bench and a helper's runs on eight cores
   timed out at 30 minutes of wall time after 14 CPU minutes each. The
   bench time-outs are now at least twice the CPU time of a run.

Startup settling read inside its own window
   settle_us compared each warm-up sample with the one at 43 us on the 2 us
   clock grid and averaged the bias current per clock period, so it read 13
   to 19 us whatever the circuit did: a bias cell slowed by 7 pF on VBN,
   which settles at 26 us, read 21 us. The startup deck now gives the search
   logic no clock edges once it is in warm-up, so the code and the warm-up
   phases hold for 40 us after PD release; it takes final values from the
   end of that hold and reads the last time the detector's held value
   leaves 1 mV, and the one-period mean of the bias current 1 %, of them.
   When either is still moving at the end it prints no settle_us. With
   bands of 5 mV and 2 %, and a clock of 27 carrier periods (502 kHz) that
   stops the held value's phase sawtooth from beating through the window,
   the same deck read 8.5 us at ss and 14.9 us at ff (schematic array), and
   none at tt, where the held value still fell 3 mV over the last three
   periods as the bank's TAP settled after EN rose (1.45 V to 1.19 V).

Startup rows out of reach (open)
   With the plan's bands of 1 mV and 1 % the startup deck prints no
   settle_us at any corner. The bias current settles in 6.8 to 12.2 us
   (full run in the README), but the detector's held value does not, for
   two reasons. It moves by 3.7 mV with the carrier phase of the sampling
   edge (detector deck, tt, four edge phases a quarter period apart: 404.7,
   405.4, 408.4 and 407.8 mV), and the 500 kHz clock walks through every
   phase once in 16.7 us, so the held value beats by about 4 mV however
   long the hold.
   And the tank itself still moves after release, because EN starts the
   pump, VSUP steps from VRECT to the doubler, and the swing follows TAP.
   Three attempts, each `signoff sim signoff/gistank_tuner.toml startup`
   or the detector deck in a scratch copy:

   1. TAP divider fed from VRECT instead of VSUP, so that TAP does not step
      at release (tt). The held value still moves 4.0 mV over the last
      three periods; VRECT is still falling by about 1 mV/us at the end of
      the hold, and the phase beat stays. The same change in the tune
      bench (tt, 0, 5 and 10 pF) brings supply_settled to 1.6, 0.9 and
      3.8 mV but raises swing_error to 2.61, 4.61 and 5.01 %, against 2.10,
      3.82 and 2.64 %. Not taken.
   2. A faster detector: the pull-down raised from 6.4 nA to 0.3 or 0.6 uA
      (one w=1 l=4 mirror of VBN, m=3 or 6), 1 or 2 pF on P, and 80 to
      300 kOhm between P and the sample switches to filter the droop (six
      variants, detector deck, tt, four phases). The held value still
      spans 2.9 to 6.0 mV over the phases, and with 300 kOhm A and B
      differ by 14 to 19 mV at equal swings. P still rises 4 to 5 mV a
      carrier period at the end of the 1 us acquisition (0.3 uA, 2 pF,
      80 kOhm): the follower charges the hold capacitor through a
      diode-like crest current and creeps up, and none of these variants
      settles within the window. Not taken.
   3. Attempt 1 with the front end asleep for 60 us instead of 18 us
      before release, so that the tank starts from its sleeping state
      (tt and ss). The held value still moves 3.2 mV (tt) and 1.4 mV (ss)
      over the last three periods, the phase beat of about 4 mV is
      unchanged, and in this variant the sleeping tank at ss had collapsed
      before release (VRECT 0.48 V, VSUP 1.46 V): with the gates on VSUP =
      VRECT the on switches stay off once VRECT is low, and only the pump
      brings the tank back after release. Not taken.

   The rows stay open. Meeting 1 mV needs a detector whose held value
   does not depend on the carrier phase, which the plan's source-follower
   detector with a 1 us acquisition cannot give (a feedback peak
   detector or about 5 us of acquisition, as in the note on DR2), and a
   TAP that does not move when the pump starts.

   With the acquisition counted in carrier periods the phase beat is gone:
   from the fourth sample after release the held value moves smoothly, and
   the deck reads 11.0 us at ff (bias 7.8 us). At tt and ss it still
   drifts -0.59 and +0.48 mV over the last three periods of the hold,
   against the deck's 0.2 mV, as the tank settles, so those corners still
   print no settle_us (CI run of 716619e). What is left is the TAP of the
   bank's bias (tap_settling).

Crossings and wake-up
---------------------

Corner crossings (schematic)
   We ran the block decks at three crossings outside the specification's
   corners: ff transistors at 1.62 V and 85 C with low resistors and
   capacitors (x1), ss transistors with low resistors and capacitors at
   1.62 V and 0 C (x2), and ff transistors with high resistors and
   capacitors at 1.98 V and 85 C (x3). No block stopped working and no row
   was missed. The comparator has no resistor or capacitor, so x2 and x3
   repeat ss and ff.

   ===================  ==========  ======  ======  ======  ======  ======  ======
   Figure               Limit       tt      ss      ff      x1      x2      x3
   ===================  ==========  ======  ======  ======  ======  ======  ======
   bank.dnl_lsb         0.5         0.041   0.045   0.036   0.036   0.039   0.042
   bank.vsup_v          (1.5 V)     3.33    3.10    3.54    3.01    3.07    3.59
   bank.q63                         465     431     458     459     551     358
   rect hold_leak_ua    1           0.0036  0.0031  0.0066  0.0066  0.0032  0.0058
   det held_diff_mv     (0.5)       -0.86   -1.34   0.00    +0.02   -1.12   -0.16
   cmp tdec_ns                      6.5     11.7    5.1     7.6     11.7    5.1
   cmp ivdd_ua                      0.224   0.123   0.455   0.311   0.123   0.455
   bias settle_us                   3.2     3.7     4.0     5.1     3.8     3.9
   bias ipd_na                      0.038   0.039   0.091   0.079   0.032   0.093
   decision offset mV   +-2         -0.41   -1.45   +0.17   +0.17   -0.98   -1.10
   ===================  ==========  ======  ======  ======  ======  ======  ======

Wake from a collapsed VRECT
   At tt with 0 pF, the bank holding code 19 (the 10 pF result) and VRECT
   at 0 V, the pump lifts VSUP to 3 V within 10 us of PD release, well
   before the search. The search then runs the same twelve codes as a
   normal burst and ends at 45 against a best code of 46, with a swing
   error of 2.2 %. VRECT stays near 0 V through the warm-up, because code
   19 gives only 1.5 V of swing, and it reaches 2.8 V at DONE. TAP is
   still settling 30 us after DONE, and supply_drift reads 11.5 mV. The
   bench's ideal 10 uA load pulls a collapsed VRECT to -0.70 V, until the
   VRECT wells conduct; a load that stops at 0 V keeps it at 0 V. We set
   the held code with a bench-only wrapper, because the search writes the
   final code only at the end of a search.

Model
-----

Small-signal parameters read the tank 24 % high
   The first cut of the model took the rest of the front end from an AC
   run of the front end at code 0 on a tank at rest. With that and the
   bank's AC table it put the best codes at 41, 29 and 16 at tt (the
   window's 41, 28 and 16), but a tuned peak of 4.95 V against the
   macro's 3.78 to 3.88 V. The missing loss is large-signal: the
   rectifier clamps each tank node to ground in turn, so the common mode
   swings by about 2 V at twice the carrier and charges every node's
   capacitance to substrate through the clamps, which AC does not see.
   The front end is now driven by a sine of fixed peak across LA and LB,
   floating, so that its common mode is left to the clamps as the coil
   leaves it, and its admittance is the drive current's fundamental (one
   A cycle, at 4.0 and 3.6 V, rectifier feeding and held). At tt, 5 pF
   that gave 32 uS feeding and 26 uS held beyond the bank, about a tenth
   of the coil's own loss, and a tuned peak of 3.91 V against the
   macro's 3.78 V (CI run of 525b422).

Sample taken after the code moved
   With the tank's peak a pure function of the code, the detector's
   sample, taken when the sample switch opens on the clock edge, read the
   code that the same edge applied, in some runs, because both changed in
   one Icarus time step. The tank now moves towards its steady peak with
   the envelope's time constant 2Q/w (about 0.13 us), stepped every 50 ns
   only while it moves, as the real tank does.

Icarus traps
   `solve` is a SystemVerilog keyword (constraints), so a function of
   that name fails with a bare syntax error. A `case` on a string in a
   package function gave width-mismatch errors in vvp, so the parameter
   reader uses `if` chains. always_comb does not see package variables
   that change, so the model reads its parameters in processes that run
   after time 0. A register reset only on `negedge por_n` needs POR_N to
   start unknown in a bench, or it is never reset.

Offset bound of the fine sweep
   A part that meets both offset rows has at most 15 mV at the detector
   input and 60 mV referred to the tank. At the hold capacitors that is
   the smaller of 15 mV times the held value's gain over the divider's
   and 60 mV times the held value's gain per volt of tank peak, 7.3 mV at
   tt (held gain 0.122, divider 0.138). At that bound the model ends up
   to 3 LSB from its best code at tt and 4 at ff, and within 2 at every
   offset at ss (CI run of 525b422, `make fine-sweep`): near its peak the
   swing is flatter than the plan's estimate of 2.2 % two codes off, with
   a loaded Q of 4.9 to 5.1. model_fine_sweep is a stretch row.

Fine sweep misses (stretch)
   In the CI run of 525b422 the model's fine sweep missed 2 LSB in 44
   searches at tt (39 of them with the offset at +7.3 mV, which clears
   bits, ending 3 LSB low) and 236 at ff (118 on each side, 3 or 4 LSB
   off), and in none at ss. A part with the offset rows' own measured 3
   sigma (-52.6 and +47.0 mV at the tank, about 6.4 and 5.7 mV at the hold
   capacitors) sits inside that bound, but not by enough to change the
   picture at ff.

Planted fault that moves the model
   fault_circuit_model puts the PMOS of bit 5's driver output on VDD
   instead of VSUP, so the largest switch sees 1.8 V on its gate against
   about 1.2 V on its nodes and barely conducts. The bank deck reads a DNL
   of 60.8 to 63.9 LSB and a non-monotonic bank (CI run of 525b422). The
   model's tank deck, run by hand at tt on the faulted netlist, gave a
   bank table that falls by 11.3 pF at code 32 and above (17.83 against
   6.55 pF at code 32, 30.19 against 18.97 pF at code 63). With no offset
   the unfaulted bank reached resonance at code 41 (21.45 pF), which the
   faulted bank reaches at no code; the model run itself was not made on
   the faulted netlist.
