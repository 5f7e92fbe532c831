gistank-tuner datasheet
=======================

gistank-tuner is a SKY130 hard macro that keeps a 13.56 MHz receive tank on
resonance and rectifies its swing for a battery-less microcontroller. After
each release of PD it runs a successive-approximation search over a 6-bit
differential capacitor bank: for each bit, MSB first, it samples the tank's
swing at the trial code and at the trial code minus one and keeps the bit
when the trial swing is not smaller. The search itself takes twelve cycles
of the 500 kHz clock, and DONE rises 49 to 51 us after PD is released (24.5
to 25.5 clock cycles, by where in a cycle the release falls). The macro
then holds the code through power-down until the next release.

::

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

Pins
----

=========  =========  ===============  ==================================================
Pin        Direction  Level            Function
=========  =========  ===============  ==================================================
LA, LB     analog     0 to 5 V         coil terminals; the tank voltage is V(LA) - V(LB)
VRECT      output     about 3 V        rectified supply; the benches load it with 10 uA
                                       and 200 pF
VDD        supply     1.62 to 1.98 V   bias, detector, comparator and logic
VSS        ground     0 V              common ground and substrate
PD         input      VDD              power-down, active high; its release starts a burst
CLK        input      VDD              500 kHz clock
CODE[5:0]  output     VDD              code applied to the bank
DONE       output     VDD              high from the end of the search until PD rises
=========  =========  ===============  ==================================================

Operating conditions
--------------------

=========================  ===================================================
Supply VDD                 1.62 to 1.98 V
Temperature                0 to 85 C
Clock                      500 kHz, 2 ns edges
Coil                       6.36 uH with 3.27 kOhm across it (Q of 6.0)
Field                      a coupled reader loop that gives a 4 V differential
                           peak when tuned, with no offset, at tt
Tank offset                0 to 10 pF (transistor benches), 0 to 12 pF (model)
Rectifier load             10 uA into 200 pF, started at 3 V
=========================  ===================================================

Operation
---------

While PD is high the bias, detector and comparator are off, DONE is low and
the bank holds the last final code; the logic draws leakage and, while CLK
runs, the switching current of its clock pins. PD acts at
once; its release is synchronised to CLK by two flip-flops. The logic then
holds the last final code for a warm-up of ten cycles while the bias and the
detector settle, and searches for twelve cycles:

=====  =======================================  ========================================
Cycle  CLK high (1 us)                          CLK low (1 us)
=====  =======================================  ========================================
2k     trial code applied; P and C_A reset;     reset released on the first carrier
       the rectifier feeds VRECT                edge; RECT_HOLD holds the rectifier's
                                                output; P and C_A acquire; S_A opens
                                                eleven carrier periods later
2k+1   trial code minus one; P and C_B reset    as above with C_B
=====  =======================================  ========================================

The carrier edges come from a slicer on the detector's dummy divider, whose
output rises each time LB climbs through its mean. A counter in the phase
gating counts them, so each acquisition lasts exactly eleven carrier periods
(811 ns) from the same carrier phase, and the two samples of a pair differ
in their codes alone. The rising edge that ends cycle 2k+1 strobes the
comparator a few delay cells later. The strobe ends as soon as the
comparator reports READY, whose output latch holds RESULT, and the next
sample switch closes and P's reset starts then, or on the falling edge if
READY never comes. On the falling edge after the twelfth search edge the
final code, bit 0 from the last RESULT, is written and DONE rises. At
power-up the bias cell's power-on reset loads code 32.

The slicer follows tanks from 1.2 V to 4.4 V of peak at every corner (the
lowest and highest that we simulated, in scratch runs of the slicer alone
during its design). With no carrier edge at all P stays
in reset, both samples hold zero and each decision is the comparator's tie;
the search still ends after its twelve cycles.

Results
-------

The table comes from `.ci/run` on a clean clone of commit 716619e, which
ran every bench at tt (1.8 V, 27 C), ss (1.62 V, 0 C, high resistors and
capacitors) and ff (1.98 V, 85 C, low resistors and capacitors). Values
with three entries are at 0, 5 and 10 pF of tank offset. The margin is to
the limit at the worst corner and offset; a negative margin is a miss.
"From" names what the figure was simulated on: the blocks' schematics with
the bank's drawn array extracted (capacitance only), the model, the RTL or
the routed layout of the logic. signoff itself labels every figure of this
configuration "schematic". The power-down current does not converge with
the simulator's step (0.429 uA in that run at the sleep bench's 50 ns
step, 0.477 uA at 1 ns on the logic of 689ed9c), so its rows give the
highest reading. The offset rows are judged at each of eight carrier phases
of the sampling edges an eighth of a period apart: offset_tank at the first,
offset_tank_edge1 to 7 at the others.

.. include:: results.rst

Four rows are open. The tuned swing (swing_error) and the bank's supplies
(supply_settled) follow the bank's switch-node bias, which still moves 30 us
after DONE, and for the same cause the startup rows read no figure at tt
and ss: the held value no longer moves with the carrier phase, and at ff
it settles 11.0 us after PD release, but at tt and ss it still drifts by
about 0.5 mV over the last three periods of the 40 us hold as the tank
settles. The design notes give the analysis and the attempts, and the
plan's redesign of the bank's bias follows. model_fine_sweep and the
power-down stretch are stretch rows.

Model
-----

The real-number model (``model/``) has one module for each of the bank,
tank, detector and comparator, around the same search RTL that the bursts
and the flow use. The tank's peak is the reader loop's open-circuit voltage
over |1 + Zth Y|, where Zth is the loop and coil seen from the coil and Y
the bank's and the rest of the front end's admittance at 13.56 MHz. Every
tune run takes these parameters from block decks at its own corner:

===========================================  =============  =============  =============  ==============================
Parameter                                    tt             ss             ff             From
===========================================  =============  =============  =============  ==============================
loop open-circuit peak                       0.7565 V       0.7565 V       0.7565 V       bench loop and coil, AC
loop impedance                               89.4 + j526.7  89.4 + j526.7  89.4 + j526.7  bench loop and coil, AC
bank at code 0 and 63 (pF)                   4.945, 30.188  5.342, 33.688  4.568, 26.887  extracted array, driver, AC
bank LSB                                     400.7 fF       449.9 fF       354.3 fF       extracted array, driver, AC
rest of the front end, rectifier feeding     0.281 pF,      0.283 pF,      0.329 pF,      schematic, 4.0 V drive
                                             30.9 uS        26.8 uS        47.3 uS
rest of the front end, rectifier held        0.372 pF,      0.347 pF,      0.399 pF,      schematic, 4.0 V drive
                                             23.9 uS        19.5 uS        39.4 uS
loaded Q at the final code, 5 pF             5.04           5.08           4.95           from the rows above
divider gain                                 0.1382         0.1380         0.1370         schematic, large signal
held value per volt of tank peak             0.1216         0.1234         0.1181         schematic, large signal
comparator decision offset                   -0.020 mV      -0.020 mV      -0.020 mV      schematic, comparator alone
comparator READY after the strobe            7.65 ns        10.54 ns       6.53 ns        schematic, comparator alone
offset bound of the fine sweep               7.29 mV        7.40 mV        7.09 mV        offset rows' limits
===========================================  =============  =============  =============  ==============================

(tune runs at 5 pF of the same CI run; the loop's figures do not depend on
the corner because the bench's loop is ideal.) The rest of the front end is
driven by a sine across LA and LB that leaves the common mode to the
rectifier's clamps, because a small-signal run misses the clamps' charge
losses and put the model's peak 24 % high. The fine sweep's bound is the
largest comparator offset, referred to the hold capacitors, of a part that
meets both offset rows (15 mV at the detector input and 60 mV at the tank).

Against the transistor bursts of the same run the model lands on the same
final code at five of nine points and one code below it at ss with no
offset and at ff at every offset, where it lands on the swept best code;
its tuned swing lies within 4.4 % of theirs. Over the fine sweep (0 to
12 pF in 0.1 pF steps, comparator offset at minus and plus the bound), its
final code ends within 2 LSB of its own best code in these many searches
(`make fine-sweep` on the same run, which also lists each miss):

======  ==============  ===========  =========
corner  within 2 LSB    worst (LSB)  bound
======  ==============  ===========  =========
tt      200 of 242      3            7.29 mV
ss      242 of 242      2            7.40 mV
ff      5 of 242        4            7.09 mV
======  ==============  ===========  =========

At ff the loaded Q is lowest and the swing flattest near its peak, so an
offset of 7.1 mV at the hold capacitors moves the decision by three or four
codes. The offset rows' measured spread (-48.9 and +39.3 mV at the tank, 3
sigma, and at worst -49.2 mV at the other phases) is inside the bound.

Plots
-----

All from the tune runs of the CI run of 716619e, by ``make
datasheet-plots``.

.. figure:: swing.png

   Tank peak against code at tt with 0, 5 and 10 pF: the model's tuned peak
   at every code (lines), the reference front end held at each code of the
   window (dots) and the tuned macro 30 us after DONE (crosses).

.. figure:: burst.png

   One burst at tt, 5 pF: the code of each search cycle and the held values
   C_A and C_B at each decision edge.

.. figure:: bank.png

   The extracted array with its driver at every code, AC at 13.56 MHz at
   each corner, and its DNL.

.. figure:: fine_sweep.png

   The model's fine sweep at tt: final code against tank offset with the
   comparator's offset at minus and plus its bound, and the model's best
   code.

.. figure:: cap_array.png

   Layout of the bank's array (``make layout-png``).
