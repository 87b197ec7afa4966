=========================
argent-dq design failures
=========================

Each design failure met while building the slice is kept here with its cause,
its fix and the figure before and after. Figures name the run that made them.

1  Channel
==========

1.1  Ladder too slow for the lane
---------------------------------

Cause: every cell of the first ladder carried a full set of skin-effect and
dielectric branches, 3262 elements for the coupled channel and 1016 for each
strobe line, and a 40 ns transient of the channel alone took 106 s.

Fix: one skin branch a cell and one dielectric branch a node, taken in turn
along the line. The coupled channel now has 1443 elements and takes 16.3 s for
40 ns (scratch run of the channel alone, one ngspice thread).

1.2  Skin-effect fit rippled
----------------------------

Cause: corner frequencies fixed at one a decade gave a resistance ripple of up
to 10 %, a loss 0.17 dB low at 4 GHz and a pulse error of 4.25 %.

Fix: corner frequencies are placed by least squares with absolute error
weighting. The ripple is about 2 % and the pulse error 2.28 % (channel bench).

1.3  Incomplete coupling set
----------------------------

Cause: with no coupling between the two neighbours, ngspice warned of an
incomplete set of K couplings in every cell.

Fix: the second neighbour couples by the square of the adjacent coefficient,
in both inductance and capacitance.

1.4  Cells too long
-------------------

Cause: 8 ps cells alone gave a pulse error of 4.15 %.

Fix: 6 ps cells, which give 2.28 %.

2  Read back end
================

2.1  demux2 operating point failed when cold
--------------------------------------------

Cause: the clocked-inverter keepers of the first demux2 left NMOS stack nodes
between two devices that were both off, and the operating point went to NaN at
-40 °C at ss and ff, with gmin and source stepping failing.

Fix: each keeper is an inverter and a transmission gate. The operating point
converges at all five corners with no options (scratch decks of demux2).

2.2  Hold race on the even stream
---------------------------------

Cause: de switches after the same clk edge that moves clk2. The sampler's clock
to q was 30 ps against div2's 24 ps at ff_cold, and with two delay stages de
changed only 6.3 ps (tt) and 7.8 ps (ss_cold) after the capturing edge.

Fix: eight one-fin inverter stages on de. Hold is 34 ps at ff_cold and 49 ps at
tt, with no PRBS errors (scratch PRBS7 bench of two samplers, div2 and demux2).

3  Receiver comparator
======================

3.1  Loop gain spread over the corners
--------------------------------------

Cause: with the feedback pair cross-fed straight into load resistors to
ground, gm·RL ran from only 1.1 to 1.7 over the corners, so an Rx safe from
hysteresis at ff_cold left ss_hot with a gain of 0.8 to 1.5.

Fix: NMOS sinks take about half the input-pair current off the summation
nodes, so RL can be larger for the same output common mode. The gain at a
0.17 V input is 2.5 to 7.9 over the corners (scratch DC sweeps of rx_comp).

3.2  Too slow
-------------

Cause: positive feedback divides the gain-bandwidth product, and the first
sizing (a 256-fin feedback pair, Rx of 700 ohm) gave a 79 ps rise at tt.

Fix: a 48-fin feedback pair together with the current diversion of 3.1. The
rise is 22.8 ps at tt and at most 28.7 ps at any corner (scratch rise decks,
40 mVpp input with 30 ps edges).

3.3  Constant-gm bias spread the output common mode
---------------------------------------------------

Cause: short-channel effects in the mirrors of a constant-gm bias moved the
output common mode over 31 to 78 mV across the corners.

Fix: a diode-connected PMOS with a resistor to ground sets the tail. The output
common mode is 84 to 120 mV.

3.4  Output common mode fell with the input common mode
-------------------------------------------------------

Cause: the tail loses current as the input rises while the sinks stayed fixed,
which gave 63 mV of output common mode at ss_cold with a 0.22 V input.

Fix: a replica PMOS on the reference gate sits in the sink's reference branch,
so the sinks follow the tail. The output common mode stays within 80 to 121 mV
over all corners and inputs from 0.13 to 0.22 V.

3.5  Input pair in triode at a low input
----------------------------------------

Cause: the 96-fin input pair had about 0.06 V across it at a 0.13 V input, so
the tt fall took 60 ps and ff_cold turned bistable near 0.127 V.

Fix: a 64-fin pair with the replica of 3.4. The fall at a 0.13 V Vref is
41.5 ps at tt and the bistable onset at ff_cold is 0.110 V.

3.6  Wrong bulk net in vref_dac
-------------------------------

Cause: the PMOS bulks of the tap switches were tied to a vdd net that the cell
does not have, and xschem stopped with an error.

Fix: the bulks are tied to vddq, the cell's own supply.

4  Write path
=============

4.1  Operating point failed when cold
-------------------------------------

Cause: stack nodes between two off transistors leak too little at -40 °C, and
the DC solution of the leg impedance deck went to NaN with a singular matrix.
A shunt of 10 Gohm on every node still failed for six segments driving high at
ss_cold.

Fix: the impedance deck puts 1 Gohm from every node to ground, under 1 nA
against milliamperes at the pad. The R6 record converges at every corner.

4.2  First serialiser mux too slow
----------------------------------

Cause: three-high clocked tristates on one shared node loaded by their
junctions, so the node took about 100 ps to switch and the serialiser output
jitter was 17 to 28 ps peak to peak.

Fix: a 125 ps window pulse opens one pass gate a bit. The output jitter is
0.77 ps peak to peak at tt (scratch PRBS7 bench of dq_tx into 40 ohm).

4.3  Late rising crossings at the pad
-------------------------------------

Cause: the NMOS pull-up conducts only once its gate passes the pad voltage
plus a threshold, so rising crossings came about 6 ps late.

Fix: skewed request stages in predrv and a stronger serialiser output stage.
The offset between rising and falling crossings is at most 1.5 ps.

4.4  Predriver too large
------------------------

Cause: a NAND3 a finger gave 160 devices a segment, with unequal stage counts
on the pull-up and pull-down sides.

Fix: shared request stages, 110 devices with three stages on both sides.

4.5  Multiplier on the segment instances
----------------------------------------

Cause: six segments drawn as one instance with m=6 did not scale the OSDI
transistors inside it, and the pad's high level fell to 209 mV from 355 mV.

Fix: dq_drv holds six explicit segments.

4.6  Legs load the pad twice their share
----------------------------------------

Cause: the pull-up fin count is set by the R6 span at ss_cold, 644 fins a
segment, and the fin junctions of the six legs put 348 to 384 fF on the pad in
a scratch AC run at 1 and 4 GHz, against the 190 fF that drivers, ODT, the
comparator and wiring share. Every diffusion took the junction of an unshared
fin, and the return loss at ss_cold was 10.4 dB with 44 ohm of ODT in the
pull-up study's decks.

Fix: every device of drv_leg is planned as a row of fingers whose pad-side
diffusion strips are shared by finger pairs, and the schematic sets its
junction areas and perimeters from that row. The pull-up was trimmed from 644
to 626 fins a segment, which leaves full code at 210.7 ohm at ss_cold
(runs/r6_pullup_span). The pad bench with the real predriver and the logic's ZQ
codes gives 13.02 dB at ss_cold and 12.95 dB at ss_hot at the read eye centre,
with 465 and 472 fF of C_comp. The layout is not drawn, so the junction areas
are not extracted.

4.7  Return loss at the high level of a read
--------------------------------------------

Cause: the pull-down's series resistor was a third of the leg (3840 ohm x fin),
so the ODT transistor nears saturation as the pad rises. In a read the pad's
high level is 0.31 to 0.35 V, and there six segments had 54 to 62 ohm of
incremental resistance against 40 ohm of V/I. The row was judged at the read
eye centre (0.175 V) alone, where it was met, while half of the read bits sit
at the high level.

Scratch DC decks of one pull-down finger at full gate drive, scaled to 40 ohm
of V/I at VDDQ/2 for six segments, gave the incremental resistance at the
read's high level against the resistor's ohm-fin figure (not recorded).

=================  ===============  ==============
Ohm x fin          ss_cold, ohm     ss_hot, ohm
=================  ===============  ==============
3840 (first)       63.3             61.3
6000               52.0             52.1
8000               46.9             47.5
10000              44.4             45.0
11000              43.6             44.1
12000 (built)      42.9             43.4
=================  ===============  ==============

About 60 % of the leg in the resistor (10000 ohm x fin) still misses 44 ohm
at ss_hot, so 12000 ohm x fin was taken, about two thirds of the leg at
VDDQ/2. The transistor was widened to match, to a base of 36 fins and fingers
of 1, 3, 5, 10, 20 and 40 fins, which keeps full code at 216 ohm or less at
ss_hot and the base at 264 ohm or more at ff_cold.

Fix: the new split, and the pad bench judges return loss as the worst over
bias points from 0 V to the read's high level. Both designs were run through
the same pad bench on the working tree of 2026-12-21, the first one with its
earlier drv_leg netlist in place of the new one (bench/pad.py directly), the
new one with signoff sim at each corner. Return loss is the worst over the
read swing, which falls at the high level in every case.

=======  ==========  ===========================  ===========================
Corner   High, mV    First: ODT ohm, dB, C fF     New: ODT ohm, dB, C fF
=======  ==========  ===========================  ===========================
tt       331 / 335   57.3   10.63   424.1         42.4   13.71   408.3
ss_hot   316 / 318   61.1    9.59   470.2         43.2   12.84   447.5
ss_cold  313 / 317   61.7    9.46   465.0         42.4   13.00   443.4
ff_hot   348 / 349   53.9   11.76   390.9         41.5   14.51   378.0
ff_cold  350 / 350   54.5   11.70   383.5         41.5   14.54   376.9
=======  ==========  ===========================  ===========================

The high level is given for the first and the new design, and the ODT figure
is six segments' dV/dI there. C_comp fell by 7 to 23 fF although the
pull-down's pad-side strips grew from 44 to 59 fins a segment, because the
drains of the fingers that are on sit behind a larger share of resistance.

The lane at ss_cold with the new pull-down (signoff sim on a copy of commit
794c3b1 with only drv_leg changed, 50.8 CPU minutes) read and wrote 254 bits
with no error, but its read eye narrowed from 0.789 to 0.734 UI while the
model's stayed at 0.883 UI, so model_read_width reads 20.21 % against 20 %
and stands in signoff/pending. The sampling instant lay 9.70 ps from the eye
centre against 10 ps. The cause was found in rx_comp, not in the ODT (section 7.6).

In the CI run of commit 0b251a2 the logic bench missed one check of the
zq_chop scenario at tt. The chopped ZQ run with +3 mV left ended at pd 33
against 31 with no offset, where the check allowed one code. The loop was
right. The pull-up ended at 46 against 45, and the pull-down is calibrated
against the pull-up at that code. On the new pull-down one pull-up code moves
the pull-down node about 570 uV against 435 uV for a one-fin step, so the
crossing moved from code 30.91 to 32.31, and at pu 46 the no-offset loop
reaches pd 32. The check now judges the pull-down against the no-offset run at
the same pull-up code, still within one code, and requires the offset to move
the plain pull-down search by more than one code, so the chop is exercised.
On the tables of that run (bench/logic.py with --tables) the scenario then
passes with no miss, and the faults eye_top_end_guard and search_top_end_check
each fail the bench again.

4.8  Pull-up impedance follows the supply (open)
------------------------------------------------

Cause: the pull-up is a set of NMOS source followers whose gates the
predriver drives to VDD, so their gate drive is VDD less the pad and a
threshold, about 0.33 V at ss_cold, and their current follows the supply.
With the ZQ codes held from the corner's supply, 10 mV less supply moves the
pull-up and the pull-down as below (pad bench, signoff sim at each corner on
the working tree of 2026-12-21, pad at half the lowered supply).

==========================  =====  ======  =======  ======  =======
Drift for -10 mV, %         tt     ss_hot  ss_cold  ff_hot  ff_cold
==========================  =====  ======  =======  ======  =======
Pull-up                     5.15   4.39    8.91     3.03    5.21
Pull-down                   0.33   0.49    0.41     0.28    0.20
==========================  =====  ======  =======  ======  =======

The drift grows as the supply falls (design review, "Review of the calibrated
slice", finding E1), so from 39.8 ohm after ZQ at ss_cold a droop of 15 mV
leaves the pull-up near 45 ohm, beyond 44 ohm.

Candidates:

1. More series resistance in the pull-up costs about 19 fF of pad for each
   tenth of the drift removed (design review, "Review of the plan for the
   repairs", finding Q4). After the pull-down change of section 4.7 the
   read pad stays 24.5 fF under 472 fF at ss_hot, room for about a tenth of
   the drift, while holding 44 ohm through a 15 mV droop at ss_cold needs
   about a quarter of it removed.
2. A gate rail below VDD, regulated so that it does not follow the supply,
   lowers the gate drive at every corner. Full code has 2.5 % of margin
   against 216 ohm at ss_cold, so the ZQ loop would lose 240 ohm there.
3. A gate rail above VDD (section 12.1) restores the gate drive and the span,
   but it needs a charge pump above the 0.665 V supply of the slow corners. It
   is an architecture change and is not made in this round.
4. A periodic ZQ update tracks slow drift but needs the sequencer changes of
   finding Q3 of the same review, and it does not follow a fast droop.

Fix: none yet. The pad bench prints pullup_drift_pct and pulldown_drift_pct
at every corner.

5  Lane bench
=============

5.1  Write run too slow
-----------------------

Cause: the first write deck printed at 1 ps, which bounds ngspice's internal
step at 1 ps, and its operating point needed source stepping after both gmin
methods failed on internal nodes of the driver fingers. 2.5 ns of the deck
took 3 minutes, and the whole write run was stopped after 20 CPU minutes.

Fix: the supplies ramp up from zero in 200 ps and the transient starts with
uic, so no operating point is solved. The internal step is bounded at 4 ps and
KLU solves the matrix. The whole write run at tt took 10.5 minutes (scratch
lane run at tt).

5.2  Sampling instant trained on an early strobe edge
-----------------------------------------------------

Cause: the strobe pair is undriven until the first bit, so its first
crossing at the pad came early, and the delay code was trained against it. The
lane at tt left the sampling instant 29.8 ps before the centre of the
comparator's eye, against a limit of 10 ps (scratch lane run at tt).

Fix: the training takes the median over eight strobe edges after the strobe
has run for ten UI. On the same training waveform the target moved by 99 ps to
the right phase.

5.3  Strobe sweep read edges of the previous code
-------------------------------------------------

Cause: the training run held each delay code for 8 UI and read the strobe edges
4 to 6 UI into each step. At the slow corners the strobe path's insertion delay
is 5 to 9 UI, so the clock edges that were read had crossed the line partly
under the previous code. The sweep in the clean-clone run of commit fce2b38
went backwards in three places at ss_hot (by up to 10.6 ps) and in two at
ss_cold, although every lane row was met there.

Fix: each code holds for 20 UI and the edges are read 16 to 18 UI into it, so
every edge that is read crossed the whole path under one code for insertion
delays up to 15 UI. Nine codes are swept instead of seventeen, which keeps the
training run near 23 ns. Rerun with the fix at the two slow corners (scratch
lane runs of bench/lane.py), the sweep rises at every step of 15 or 16 codes,
by 26.7 to 29.4 ps at ss_cold and 29.4 to 31.9 ps at ss_hot, with no read or write
error and the sampling instant 0.7 ps (ss_cold) and 3.9 ps (ss_hot) from the
eye centre.

6  Strobe path
==============

6.1  Sampler clock pulses lost at code 127
------------------------------------------

Cause: with a 6-fin varactor unit in dly_stage, the line edges at code 127 were
so slow at ss_hot that mismatch closed the 125 ps pulses. With seed mm_birch the
clk output stopped after 3.09 ns (8 clk rises for 16 strobe rises), and the
strobe bench stopped on a code whose delays spread over 0.58 ps.

Fix: a 5-fin unit (varactors 40, 20, 10, 5 and 5 fins in place of 48, 24, 12, 6
and 6). The strobe bench runs at every corner, and four more scratch seeds keep
every edge at code 127 at ss_hot. The range at ff_cold fell from 1.81 to 1.52
UI, still above 1 UI.

6.2  Strobe path delay moves with the supply (D4, partly fixed)
---------------------------------------------------------------

Cause: most of the fixed delay is the off-state capacitance of the varactor
loads. A scratch line with no switched loads gave a 167 ps clock half at tt,
against 384 ps at code 0, and the whole path from the pads moved 0.79 ps/mV at
tt and 1.19 ps/mV at ss_cold.

Fix so far: the smaller unit of 6.1 brought the path to 510 ps and 0.74 ps/mV at
tt, and 587 ps and 1.09 ps/mV at ss_cold (strobe bench, code 64). Loads switched
by transmission gates cut code 0 to 233 ps at tt in a scratch run, but the
thermometer step then varied from 10.9 units at ff_hot to 21.8 at ss_cold, which
breaks the step and monotonic rows, so that change was not kept. The rest is
carried by the model as supply-noise jitter, and a load device with less
off-state capacitance is left for the next revision of the line.

6.3  Duty-cycle distortion over mismatch (D5, fixed)
----------------------------------------------------

Cause: threshold mismatch in the two delay lines and in clk_buf skews clk
against clkb. At code 127 the worst of four named seeds (mm_birch) gives
dcd_ps of 6.5 ps at tt, 15.3 ps at ss_hot, 9.0 ps at ss_cold, 5.2 ps at ff_hot
and 4.8 ps at ff_cold (strobe bench at each corner), against 3 ps.

Attempts:

1. Loads split between the inner node and the output of each stage, so both
   edges see the same load (R5). This removed the systematic part and leaves
   the figures above.
2. Larger line devices. Mismatch falls with the square root of the fin count,
   so bringing 15.3 ps to 3 ps at ss_hot by size alone needs about 26 times the
   fins in every stage of both lines and clk_buf. This was stopped at the
   estimate, because the loads and the power of the line grow with it.
3. A delay trim on one line. Six extra load units on line t moved the error by
   only 1.2 ps at ss_cold, because the keepers in clk_buf average the two lines
   (scratch strobe runs).

4. A signed duty trim in clk_buf, duty[6:0], with binary banks of pull-up units
   on the second node of either chain. Set by a bench rule that cancels each
   seed's measured distortion, it gave 2.32 ps at ss_hot (16.17 ps at duty 0)
   and 0.88 ps at tt (6.45 ps), with steps of 1.30 and 1.03 ps. The trial is
   kept as a patch with its figures in runs/d5_duty_trim. It is not in the
   product, because the logic's loop that finds the code (equalising the even
   and odd sampler window centres in read training), the model's table of the
   falling sampler's shift against duty code and a strobe bench within its CPU
   budget are not built yet.

The trim of attempt 4 reaches only about 30 ps either way, short of what the
loop of read training tried with section 6.4 needs. That loop steps the duty
code at a fixed delay code D, where the rising sampler is centred, while the
falling sampler passes, and takes the floor of the mean of the two last
passing codes. The delay is then centred again on the codes where both
samplers pass. In the CI run of commit 51fd719 (runs/ci), with no trim, the
row read 4.9 to 15.2 ps over the five corners. A trim like attempt 4 landed
with a loop that needs less reach (section 6.5).

6.4  Duty trim range and step
-----------------------------

The duty trim of clk_buf must reach the falling sampler's window edges from
its window centre in read training, half an eye of about 45 ps plus up to 16 ps
of distortion, so it needs at least 70 ps either way of clkb at every corner,
with steps of 1.7 ps or less and no step that goes backwards.

Cause: the trial of section 6.3 (attempt 4) changes the strength of the pull-up
on one node, so its delay saturates. At ss_hot it reached -32.5 ps at +63 and
+29.8 ps at -64 on mm_birch. Loads ahead of the keepers are pulled back by
them. A skew of 30 ps between in and inb left 3.4 ps between clk and clkb at
tt, and 60 ps left 22 ps (scratch runs of clk_buf behind two dly_stages).

Attempts, all with NMOS varactors on a chain of trim inverters behind the
second keepers, every bit spread evenly over the trim nodes (scratch runs of
clk_buf behind two dly_stages, no mismatch):

1. Seven trim nodes on 3/2 inverters, one fin a unit a node. The step was
   1.1 ps at tt, but the range was +65.4 ps at -63 and -70.5 ps at +63, and at
   ss_hot the clkb pulses closed at code -64, with 127 fins on a node.
2. Thirteen nodes on 6/4 inverters and a last node on 11/8 with four fins a
   unit. At ss_hot the range was +76.6 and -78.6 ps with steps of 1.2 to
   1.3 ps, and at ff_cold +66.2 and -67.2 ps, short of 70 ps.
3. Fifteen nodes on 6/4 inverters and the 11/8 node, kept. At ff_cold the range
   was +77.0 and -76.7 ps with steps of 1.1 to 1.3 ps, and at ss_hot +89.5 and
   -89.6 ps with steps of about 1.4 ps.

With the bit 6 decode inverter at 16/12 fins clkb took three strobe periods to
settle after a change of bit 6. At 48/36 fins it settles in two, and the
benches hold a code three periods more when bit 6 changes.

Attempt 3 was built into clk_buf with its model table, the logic's loop
(section 15) and a strobe bench that finds each seed's duty code with the
loop on its own duty table and judges dcd_ps at that code. The figures below
come from `signoff sim signoff/argent_dq.toml strobe --corner tt` on a working
tree of 2026-12-21 that held them, with twelve seeds and eight eye positions a
seed and screened code.

.. list-table::
   :header-rows: 1
   :widths: 40 15

   * - Figure at tt
     - Value
   * - dcd_ps at the trained code
     - 2.82
   * - dcd_screen_ps, duty 0
     - 10.40
   * - Largest duty step (ps)
     - 1.45
   * - Duty range, +63 and -64 (ps)
     - -78.9, +79.0
   * - Duty steps that go backwards
     - 0
   * - delay_ps, code 64
     - 825.7
   * - vdd_ps_per_mv
     - -1.18
   * - delay_table_error_ps (bound 2 ps)
     - 0.68
   * - Bench CPU (s)
     - 1992

At ss_hot, with the bench as it now stands (same command, --corner ss_hot),
dcd_ps is 2.85 ps at the trained code against 19.24 ps at duty 0 (mm_maple at
code 127). The worst seed is mm_birch at delay code 127 and duty code +7, whose
whole path reads 2.85 ps with +3 mV of comparator offset and 0.10 ps with
-3 mV. The largest duty step over the nominal table and the twelve seeds is
1.62 ps, the range at least +88.0 and -88.2 ps, and no step goes backwards.
delay_ps is 1073.5 ps at code 64, vdd_ps_per_mv -1.71, delay_table_error_ps
0.49 ps, and the bench took 2292 CPU seconds. ss_cold, ff_hot and ff_cold were
not run with the strobe bench.

The tt run read each duty code one strobe period after its change. The first
ss_hot run then showed steps of up to 4.1 ps in the nominal table, because the
trim chain and output stages take about two periods there and the edge read
had entered the trim before the change. The bench now holds a code four
periods and reads two periods after the change, and the tt figures above
predate that. The first ss_hot run also stopped at the delay sweep, since the
clock half at code 127 (1.1 ns at ss_hot) outgrew the bench's first guess of
0.9 ns.

The strobe gate bench with the trim (`signoff sim signoff/argent_dq.toml
strobe_gate --corner ss_cold`, same tree) counts 0 spurious, 0 missing and 0
div2 errors, with the path at 1043.6 ps at code 127. Its run now goes 2.5 ns
past the last strobe edge in place of 1.5 ns, so the longer path delivers
every edge before the end.

At tt the worst seed is mm_aspen at delay code 0 and duty code -1. Its clock
half leaves 2.27 ps after training and its whole path 2.82 ps with 3 mV of
comparator offset, so the row passes with 0.18 ps to spare. The residual is the
rising sampler's own distance from its window centre on the delay grid, up to
half a delay step, and a duty step, since the loop centres only the falling
sampler at the delay code D.

The trim costs the path delay and the supply sensitivity. The 16 trim
inverters with the varactors of code 0, half of them off, add about 280 ps to
the clock half: 664 ps at code 0 against 384 ps, and 825.7 ps for the whole
path at code 64 against 510 ps at tt. The path then moves -1.18 ps/mV against
-0.74 ps/mV (section 6.2). The bench takes 1992 CPU seconds at tt against an
aim of about 300. Each seed's clock half runs 47 strobe periods (two screened
delay codes and eight duty codes), and the trim adds 212 transistors to the 296
of the clock half.

Fix: none landed. The trim meets the row at tt and ss_hot, but it adds 316 ps
to the strobe path and 60 % to its supply sensitivity, which the review
findings on the strobe supply and on a droop after training (D4, E6) cannot
take, and its bench costs about seven times its aim, which CI's bound of 90
minutes cannot take. The cell, the tables, the loop and the bench are kept
as a patch in runs/duty_trim_varactor with the figures above. A trim with
the reach of attempt 3 and the path of attempt 4 needs a loop that finds the
falling window's edges near them, at delay codes close to each edge, rather
than from the window centre.

6.5  Short duty trim with the two-edge loop (landed)
----------------------------------------------------

The trim of section 6.4 needed half an eye of reach because its loop searched
the falling window from its centre. The loop of read training now finds the
falling samplers' edges by stepping the duty code at the two ends of the
rising samplers' own run, r0 and r1, so the trim needs to reach only the
largest distortion plus one delay step (datasheet, section 8.1).

Attempt 4 of section 6.3 was rebuilt on the clkb chain alone. A positive code
n switches n one-fin pull-up units onto b2, each a PMOS switch at vdd in series
with a PMOS driven by a copy of b1 made from inb. A negative code -n switches
n late units onto b3, tristate inverters of 2/1 fins driven from b2 delayed by
two inverters. The clk chain carries the same devices, off. Each seed's code
is found by the loop on a table read on the seed's own transistors, at the
codes next to the edges the loop finds, with twelve seeds and eight eye
positions across one delay step.

The figures below come from the strobe bench (`signoff sim
signoff/argent_dq.toml strobe --corner C`) on working trees of 2026-12-21 that
held the trim and loop as landed. The tt run read the delay line with segments
for a 1000 ps clock half, the others with the 900 ps of the landed bench, and
the ss_cold and ff_hot runs read each clock on its own under a duty code (see
below).

==============================  ======  ======  =======  ======  =======
Figure                          tt      ss_hot  ss_cold  ff_hot  ff_cold
==============================  ======  ======  =======  ======  =======
dcd_ps at the trained code      2.99    2.60    2.10     1.44    2.32
Worst dcd at duty 0 (ps)        11.71   19.62   14.67    9.79    8.44
Worst seed at -64 (ps)          +22.4   +29.9   +23.6    +21.8   +17.6
Worst seed at +63 (ps)          -16.6   -19.9   -17.1    -16.9   -13.9
Largest duty step (ps)          1.55    2.06    1.59     1.28    1.39
clk moved over -32..+31 (ps)    0.23    0.32    0.22     0.20    0.15
delay_ps at code 64             526.9   689.8   607.3    470.9   414.3
vdd_ps_per_mv                   -0.758  -1.115  -1.144   -0.513  -0.484
delay_table_error_ps (bound 2)  1.09    0.77    0.92     1.03    1.21
Bench CPU (s)                   1922    2255    2152     2022    2034
==============================  ======  ======  =======  ======  =======

The worst figure at tt is mm_maple's whole path with +3 mV of strobe
comparator offset, which the clock half that the loop trained on does not
include. No duty step goes backwards on the nominal devices or any seed.

Cause of what still misses: moving clkb earlier needs delay in the clkb path
at code 0 that the code can take out. The pull-up units take out part of the
second stage's delay, which the keepers hold back, and reach about -20 ps at
tt for about 12 ps of path. Late units on at code 0 and taken off by a
positive code gave -13.4 and -20.0 ps at ff_cold for 23.9 and 32.0 ps of path
at tt, and varactors on two added trim inverters gave 12 ps either way for
41 ps of path (scratch runs of clk_buf behind two dly_stages). The largest
step, 2.06 ps on mm_birch at ss_hot, is the one-fin first unit's threshold
mismatch. With the switch at b2 rather than at vdd an on unit moved the rise
of clk by 2.4 ps at +63 through the keepers, so the switch sits at vdd.

The trim adds 16.9 ps to the path at tt (526.9 against 510 ps) and moves the
supply sensitivity from -1.03 to -1.115 ps/mV at ss_hot. The bench takes 32
to 38 CPU minutes a corner against an aim of 5. About two thirds of it goes
to the seeds' clock-half duty runs, each of which screens the line again when
the loop asks for more codes.

The first runs at ss_cold and ff_hot stopped in the nominal duty table
("no clk and clkb rise under duty code -49 alone"). A code held two and a
half periods leaves a window of one and a half periods less the guard, but a
clk rise and the clkb rise after it must then both fit, which fails when the
clk rise lands in the window's last half period. Each clock is now read on
its own, since its edge is taken modulo a period.

Fix: landed in the product. strobe_duty is met at the five corners.
The reach of 25 ps either way, the step of 1.7 ps at ss_hot and the bench's
CPU are missed and stand in signoff/pending as review_d5_duty_trim and
strobe_cpu.

7  Block measurements and model
===============================

7.1  rx_comp powers up latched (open)
-------------------------------------

Cause: after a 200 ps supply ramp the comparator's outputs sat at outn 0.418 V
and outp 0.012 V, about -0.41 V differential against -0.24 V at DC for the same
input. A +20 mV input held for 400 ps did not release it and +60 mV did, with or
without the samplers. The bias node (9 kohm with 100 fF) settling slowly is the
likely cause and has not been confirmed.

Fix in the bench: the comparator step deck leads with 2.5 ns and fits only after
one full swing. The fit error fell from 249 mV to 16.6 mV rms (scratch
blocks.measure at tt). The cell itself is unchanged, so a read must not start
within a few ns of power-up. In the lane the strobe preamble and the idle bits
ahead of the marker cover it.

7.2  rx_comp falls late after a high swing
------------------------------------------

Cause: in the lane at ss_cold the pad to comparator-output delay is 23.2 ps for
a rising input and 32.2 ps for a falling one. A block deck reproduces 5.9 ps of
that 9 ps at Vref 0.141 V (7.2 ps at tt), against the 3 ps skew share of the
comparator budget. The rest is kick-back from the comparator into vref_dac,
about 5 mV dips on vref.

Fix in the model: it carries a slow tail and a fall skew that depends on Vref.
The read-width error against the transistors fell from +14.3 % to +9.2 % at tt
and from +23.9 % to +18.5 % at ss_cold (scratch model runs against lane decks
with the same codes and bits). The comparator itself is unchanged.

7.3  Finger-sum check at ff_cold
--------------------------------

Cause: the ZQ node tables compose the leg currents from single fingers, and
the check against a direct solve failed for pull-down code 42 at ff_cold by
3.48 %, which was 1.3 uA of leakage in 37 uA at a pad near 4 mV.

Fix: the check is scaled to the code's current at VDDQ/2, where the same error
is 0.045 %.

7.4  Strobe edges late after start-up
-------------------------------------

Cause: at ss_cold the first ten or so strobe edges arrive up to about 100 ps
late while the path settles, and an 8 UI lead left a 6.9 ps spread between
edges under one code in the strobe-delay deck.

Fix: a 12 UI lead before the edges are read. The delay from three codes then
interpolates to within 0.33 to 0.84 ps of transistor runs at code 71 and at
inv=1 over the corners.

7.5  Model noise assumed
------------------------

Cause: the model took 1 mV rms at the comparator input by assumption, where a
.noise run of rx_comp at tt with two sampler loads gave 1.35 mV.

Fix: the model bench runs .noise on rx_comp at each corner, with vref_dac at
the trained code, both samplers and the pad through 20 ohm, integrates the
output from 1 MHz to 100 GHz and refers it to the input by the run's
low-frequency gain. The first deck needed 1 Gohm shunts at ss_cold, and with
them its 1 Gohm bias filter halved the pad's bias (0.088 V against 0.176 V),
which latched rx_comp to a gain of 0.55. A 1 kohm filter and a check that the
pad sits within 0.1 mV of Vref fixed it. On the cells of commit c7a1c94 at tt
the noise was 1.263 mV and the model's read margin moved from 0.1995 to
0.1915 UI. The 1 ps rms of jitter is still an assumption, printed as one.

7.6  rx_comp falls late after a high level (fixed in the model)
---------------------------------------------------------------

Cause: at ss_cold the lane's read eye narrowed from 0.859 UI at the pad to
0.734 UI at rx_comp's output, while the model's widened from 0.852 to
0.883 UI, so model_read_width read 20.21 % against 20 %. The model's pad eye
agreed with the lane's (crossing spread 17.3 against 16.2 ps, levels within
5 mV), and rx_comp alone, replaying the lane's pad and Vref waveforms with both
sampler loads in a scratch deck, gave 0.727 UI. Falls took 29.5 ps after a
245 mV pad peak and 39.1 ps after 298 mV. Above about 0.21 V at the input the
output is saturated while the summation node on the input side keeps falling,
from 0.38 V to 0.09 V at 0.30 V, and it must be recharged before the output
turns. The model's delay was the same for every edge to within 0.5 ps. Vref
kickback accounts for about 2 ps.

Fix in the model: the input's excess beyond two knees, where the static
output reaches 80 % of its saturated level on either side, is held and
released with a time constant that is fitted with the pole to the step
response that blocks.py already runs (30 ps at ss_cold, fit error 16.2 against
22.7 mV rms). The 80 % point is where the summation node leaves its plateau in
the DC sweep, and was not fitted to the lane. A lane run at ss_cold with the
change (signoff sim at ss_cold on the working tree of 2026-12-21) read
model_read_width 15.96 %, with 0 read and 0 write errors. The model's
read_margin_ui fell from 0.2245 to 0.2127 UI at tt. Falls after long high runs
are still up to 10 ps early in the model, because the release is a single
exponential and the fit weighs waveform error rather than crossing times.

8  Lane on the logic's codes
============================

8.1  Sampling instant bracketed too coarsely
--------------------------------------------

Cause: the first probe set gave each sampler only every other offset, so the
instant was known within gaps of 6.9 and 8.1 ps. In the first tt run the
instant read 9.74 ps before the eye centre, and the true figure lay anywhere
from about 6 to 13 ps against the 10 ps limit.

Fix: every sampler sees every offset on both edges, which narrows the gaps to
1.2 to 3.6 ps. The tt lane with the codes of its own run reads 2.16 ps.

8.2  Clock-pin centring hid the decision delay (D2)
---------------------------------------------------

A scratch run with the old codes (ZQ from a DC solve, the delay trained at the
clock pin) gave a true sampling instant 16.8 ps late, where the old lane's
clock-pin figure read 3.9 ps. The in-deck probes now measure the instant that
the samplers really use.

9  Receiver offsets after trim
==============================

The causes below were found on the offset bench at tt on 30 named seeds
(runs/offset/tt.txt, the bench as it stood before section 9.6).

9.1  Gaps in the trim DAC (fixed)
---------------------------------

Cause: the trim sinks of rx_comp were one to 32 fins at about 1 uA a fin, in
weak inversion, so a one-fin unit had about 45 % current sigma. Seed 4102
showed a 20 mV jump of the output between codes -1 and 0 against a normal
step of 2.7 mV, one bit weighed 2.9 steps instead of 2, and the curve went
backwards between codes 7 and 8.

Fix: four binary elements of weight 1 to 8 and three thermometer segments of
weight 16, decoded inside the cell. Each element is a two-high stack of 2 fins
a unit over a source resistor of 215 kohm divided by its weight, with about
0.2 V across it, so the resistors set the matching. The units still run in
weak to moderate inversion, since strong inversion at about 1 uA a unit would
need about ten stacked fins. Every seed was monotonic at every corner (30
seeds at tt, four at each other corner), the worst step was 0.69 to 1.56 LSB,
and the LSB was 0.54 to 0.83 mV at tt and the cold corners and 0.97 to
1.05 mV at ss_hot and ff_hot, where the input pair's gm falls while the DAC
current follows the tail (runs/rx_comp_trim).

9.2  One trim for two samplers (fixed)
--------------------------------------

Cause: the input-referred offsets of the rising and falling samplers differed
by up to 8.6 mV on one seed (seed 4102 at tt: +10.96 mV through the rising
sampler and +2.33 mV through the falling one). The trim loop landed on the
first sampler's flip, so the other kept the whole difference.

Fix: each sampler has its own 5-bit trim, steered resistor currents into its
integration nodes, and the logic trims each comparator to the floor of the
mean of its two samplers' flips, then each sampler to its own flip. The input
pair grew from 8 to 12 fins and the PMOS cross pair from 4 to 12, because the
cross pair gave 7.2 mV of the sampler's 10.4 mV offset sigma. In the logic
bench, samplers 8 mV apart on every bit end 12 to 594 uV from their flips
(scenario sampler_split).

9.3  ZQ more sensitive to offset than budgeted (fixed in the logic)
-------------------------------------------------------------------

Cause: with no mismatch at tt, zq_half moves only 0.55 mV a pull-up code
(1.7 % of impedance a code), because the NMOS pull-up acts as a source
follower into RZQ. 1 mV of comparator offset therefore moved the pull-up by
about 3 %, not the 1.2 % of the plan. With the trim gaps of 9.1 the worst seed
ended at 34.06 ohm, 14.85 % from 40 ohm against 10 %.

Fix: zq_cal swaps the ZQ comparator's inputs under zq_chop, and the logic runs
each search plain and chopped and takes the floor of the mean of the two
codes. In the logic bench a residual of +3 mV or -3 mV after the trim moves
the pull-up code by at most one code, where the plain search alone lands 7
codes high and 5 codes low (scenario zq_chop).

9.4  Operating points in calibration
------------------------------------

Cause: at ss_cold the operating point with the comparator in cal failed at a few
trim codes and at the start of the cal transients, and the dqs_buf latch made it
singular near its trip point.

Fix: the scan takes its operating points with the inputs switched in at the vcal
level, cal rises only after the operating point, a code whose operating point
fails is read through the samplers, a failed transient is retried from the other
side of the threshold, and every deck carries 1 Gohm shunts. The transients
start 10 mV off the dqs_buf threshold.

The rewritten bench of 9.6 takes no operating point from scratch in cal, since
each one fell back to gmin stepping and some at ss_cold failed after about
37,000 iterations. Each calibration point is reached from code 0's solution by
a 21-point DC sweep of the trim bits, and every sweep starts in cal at code 0
and releases cal by continuation. All 30 seeds then ran at ss_cold.

9.5  Sampler trim step at the hot corners (open)
------------------------------------------------

Cause: the sampler's trim currents are set by resistors, while the input
pair's gm falls with heat, so the step is about 1.8 times larger hot than
cold. Sized for 4 sigma of range at ss_cold (7.06 mV sigma at the sampler's
input), the step is 3.45 to 3.98 mV at the sampler's input at ss_hot, 1.72 mV
at the comparator's input with its gain of 2.31, against an aim of 1 mV. It
adds at most half a step to the residual.

Candidates tried first, in scratch decks of the sampler alone: 1-fin PMOS
varactors on the integration nodes (1.25 to 2.42 mV a fin, a range of only
13 to 18 mV at ss_hot, and not monotonic at code -1 to 0 when steered),
metal capacitors with NMOS switches (about 5 mV a fin for the switch alone),
injection from a 1-fin PMOS on the tail (flat over the corners, but it needs
about a thirteenth of a fin), and resistors from the tail (1.4 times hot to
cold, but the switch nodes' wire load broke the binary weights). A trim
current taken from a copy of the tail, which follows the input pair's gm, is
the next candidate.

9.6  Hysteresis at the bottom of the training window
----------------------------------------------------

The bench was rewritten to run in CI at every corner, from short decks only:
DC sweeps of the mismatched rx_comp for its trim and residual, one clock pulse
of the mismatched sampler alone for each decision, driven at the comparator's
measured output levels, and DC points of the legs and zq_sense for the ZQ
loop. The codes follow the logic's loops on each seed, and a test holds each
Python search equal to argent_dq_search in Icarus.

Cause: on its first runs, with the training window at 0.130 to 0.22 V, seed
4109 at ss_cold turned at +6.18 mV going up and -10.69 mV going down at
0.130 V, 16.9 mV of hysteresis against 0.1 mV at vcal, so worst_mv was
10.69 mV against 10 mV. At ff_cold the sweep at 0.130 V did not converge
across the comparator's jump on seed 4124, seed 4109 reached the end of the
25 mV sweep there, and seeds 4115 and 4118 held -19.19 and -17.69 mV
(runs/offset, section 1). rx_comp
with no mismatch shows no hysteresis down to 0.113 V, but a mismatched input
and feedback pair near the bottom of the window pushes the loop gain past one
when cold.

Fix: the reset window is codes 14 to 42, 0.141 to 0.197 V at 0.665 V and
0.156 to 0.218 V at 0.735 V, and the bench judges the residual at those
codes' levels at the corner's supply. Seed 4109 at ss_cold then keeps
+2.04 mV at the bottom of the window (runs/offset, section 2).

9.7  Sparse solver returned garbage without a warning
-----------------------------------------------------

Cause: KLU returned node voltages near 1e24 along a whole zq_cal pull-down
sweep (seed 4102 at tt) and a dqs_buf sweep (seed 4107 at ff_hot), with no
warning in the log.

Fix: those sweeps use ngspice's own sparse solver, and every sweep is checked
to stay within twice VDD.

9.8  Sampler decision left unresolved
-------------------------------------

Cause: at ss_hot, seed 4108 left q at 0.375 V 220 ps after the clock edge.

Fix: an unresolved decision is taken again with a 1 ns clock. It happened on 1
of 2220 decisions at ss_hot.

10  Crossed corners
===================

Each block's shortest bench was run once outside CI at eight crossings of the
specification's ranges (make crossed, recorded in runs/crossed): slow devices at
0.735 V cold and hot, fast devices at 0.665 V hot and cold, and the passives at
0.8 with slow devices and 1.2 with fast ones.

10.1  Comparator with fast devices and high resistors (fixed)
-------------------------------------------------------------

Cause: at ff, -40 °C, 0.735 V with rscale 1.2, the comparator showed 6.1 mV of
hysteresis at the 0.13 V bottom of the Vref window, against 1 mV. At ff,
125 °C, 0.735 V with rscale 1.2 its rise at 0.13 V was 41.5 ps against 35 ps.
Putting each resistor of rx_comp back to 0.8 in turn showed that only RL
removed the hysteresis, so the loads that do not track the devices were the
cause.

Fix: each load is 1 kohm in parallel with a 3-fin triode NMOS gated by the
tail's bias node, which conducts more with fast devices, heat and a high
supply and keeps the feedback pair's gain times the load below one. Four
candidates failed first, each in scratch DC sweeps and the comparator deck: an
NMOS gate on a divider at 0.65 VDD (no hysteresis, but a 37.4 ps rise at
ss_hot and 0.13 V), a 6-fin NMOS on the bias node (gain 2.2 at ss_hot), 4 fins
with 1.3 kohm (bistable at ss_cold, 19 mV) and a divider at 0.57 VDD
(bistable at several corners). At the crossings the comparator now shows at
most 4.5e-6 mV of hysteresis and rises in 16.1 to 25.0 ps
(runs/crossed/comparator.txt).

10.2  Strobe duty cycle at the crossings
----------------------------------------

dcd_ps ranges from 4.54 to 16.36 ps over the crossings, as it misses at the
locked corners (6.3). Fast devices at the low supply add about 2 ps over the
locked fast corners, and the passives move it by at most 1.1 ps.

10.3  Offset bench at the crossings
-----------------------------------

On five seeds, the offset bench as it stood before 9.6 found no operating
point for seed 4102 at ss_cold with 0.735 V and for seed 4104 in the ZQ driver
deck at ss_cold with rscale 0.8. The rewritten bench has not been run at the
crossings. Elsewhere it misses its rows where the locked corners already do
(9.1 to 9.3). The cause of the -40 °C operating-point failures was not found.

Every other block meets its rows at all eight crossings: the legs (39.6 to 40.4
ohm at the code nearest 240 ohm, full code at most 33.4 ohm, base alone at least
60.5 ohm), the Vref DAC, and the hysteresis at the calibration level.

11  CI cost
===========

11.1  CI over its CPU budget (open)
-----------------------------------

Cause: the clean-clone CI run of commit 24223a8 took 219.2 CPU minutes against
180 (runs/ci of that commit). The lane took 26.4 to 34.0 CPU minutes a corner,
the model bench 6.0 to 6.8 and the strobe bench 4.3 to 5.8. The pad bench, the
model's blocks at twice the wire load and three faults came after it.

Attempt 1: ngspice keeps only the vectors that a transient writes, the strobe
table is the whole path at two codes plus the clock half alone (section 11.3),
and the driver-edge deck is shorter. In the CI run of commit 17aae5a, alone on
the machine, the blocks took about 3 CPU minutes a run in place of about 6, but
CI took 259.9 CPU minutes in all: the lane 25.0 to 27.9 a corner (the
transistor read about 14.6 and the write about 6.6 of them), the model bench
7.8 to 10.1 with its two block runs, the model fault another five model runs,
the strobe bench 3.6 to 5.2 and the pad bench 0.5 to 1.0. Timing on a shared
machine raises each figure by about a seventh (the lanes of commit 743d334
took 28.2 to 31.6 CPU minutes beside the wire-load study).

Attempt 2: a scratch profile of the model bench at tt, taking each deck's user
plus system time from wait4, gave 261 s for the blocks at 1x, of which the
strobe table took 150 s (its two whole-path decks 73 and 36 s), and 224 s for
the blocks at twice the wire load. The doubled-load stage now measures only the
comparator step, the pad admittance and the driver edges, which are all that
the pattern eyes read, and the strobe table runs the whole path once, with inv
low, and takes the inverted branch from the clock half (section 11.4). In the
CI run of commit 743d334, which still ran both inversions whole, the inverted
branch built from the clock half agreed with the whole inverted path to
0.07 ps at every corner. In the CI run of commit 726f145, alone on the machine, the model bench took 4.5 to
5.4 CPU minutes a corner and CI 242.4 CPU minutes: the lane 127.9, the model
24.9, the strobe bench 22.7, the pad 4.4, and the fault check with its two
model faults (zq_quarter_extra_zero at five corners and vref_top_decimal, a
listed miss, at three) most of the rest.

Attempt 3: scratch runs of a 12 ns slice of the tt read deck of the CI run of
commit 743d334, five at once, took 240 s as it stood, 245 s with a 6 ps largest
step, 219 s with trtol 14, 195 s with the three ODT predrivers held by ideal
sources at their levels and 203 s with an ideal source in place of vref_dac.
ngspice's accounting of a 4 ns slice put 89 % of the time in device
evaluation, at 3.3 Newton iterations a time point over about 1500 BSIM-CMG
instances. The first two save nothing or loosen the time-step control of the
sign-off decks, and the last two put ideal sources between the IP's analog
blocks, which the specification rules out, so none was kept.

Fix: none within the budget. The transistor read and write alone take about
21 CPU minutes a corner, 106 over the five corners, at about 1.5 to 2 CPU s a
bit. Benches share no results, so the lane, the model bench and each model
fault measure the blocks at their corner again, at about 3.5 CPU minutes a
run. The lane with its blocks (about 128), the model bench with one model
fault (about 50) and the strobe bench (22.7) come to about 200 CPU minutes
before the pad, logic and comparator benches and the other faults. The row
ci_cpu_budget stays in signoff/pending with its best figure, 242.4 CPU minutes.

Attempt 4: detailed routing on eight threads (section 13.5), with the flow
starting last in the order of the rows. The CI run of commit 95c1f4c, the
first with the offset bench at every corner, the sampler trims and the
tracking comparator, took 112 minutes of wall time and 699.3 CPU minutes.
The spec check alone took 85.7 minutes: the lanes took 45 to 51 CPU minutes a
corner against 23 to 31 before, the model bench 12 to 13.5 against 4.5 to 5.4,
and the offset bench 8 to 17 a corner, so the flow started 57 minutes into the
sign-off. The fault check then ran vref_top_decimal's model runs one corner
after another. The rows ci_cpu_budget and ci_wall_time stay in
signoff/pending.

Attempt 5: a profile of the lane at tt (signoff sim on the working tree of
2026-12-21, lightly loaded machine) gave about 7.5 CPU minutes for the
blocks, 1.5 for the training, 27 for the transistor read (18,859 time points
over 54 ns) and 13 for the write. A 12 ns slice of that read deck took 324
CPU seconds with a largest step of 4 ps and 317 s with 8 ps (4106 and 3893
points), so the step is set by the truncation error and not by the limit.
Four changes followed. The flow starts in the build and runs beside the
tests and the sign-off, and the flow bench reads its reports when the digest
of its inputs is unchanged (argent_dq/flow.py). The lane and the model bench
of a corner share one run of the blocks, the model and the training
(argent_dq/trained.py). The Vref table checks the string's span first, so the
listed model fault stops in seconds a corner. The comparator deck is about a
third cheaper (section 11.6). The CI run of commit 0b251a2 took 92 minutes
and 660.4 CPU minutes, with the spec check at 4676 s and the fault check at
520 s. The model bench did not read the lane's training there, because
signoff heads each bench's cell netlist with the bench's name, and the key
then took that comment line in; the key now leaves comment lines out. Two
model bench runs at tt after that change (signoff sim, one after the other)
printed the same figures in 10.9 and 1.94 CPU minutes, the second reading the
first's training. The lanes took 57 to 66 minutes of wall time beside the flow's eight routing
threads, so they set the end of the spec check. The rows ci_cpu_budget and
ci_wall_time stay in signoff/pending.

11.2  Strobe table read whole periods long at ss_cold
-----------------------------------------------------

Cause: the block deck paired the n-th clock edge after the first strobe launch
with the n-th launch. At ss_cold the first three strobe edges never reach the
clocks while the strobe comparator recovers from power-up (section 7.1), so
every delay in the table read three strobe periods long, 1763 ps in place of
1013 ps at code 127. The model takes the decision instant modulo a UI, so the
eyes and the trained codes did not move, and no test caught it.

Fix: the delay of the clock half alone is known from its own deck, and the
front end (comparator and dqs_buf) is shorter than a strobe period, so the
count of lost periods follows from the pad crossing, the clock half and the
path delay (blocks.lost_periods, with tests). The table at ss_cold now reads
1013 ps at code 127, 8.1 UI from the DRAM launch.

11.3  Cheaper strobe table: first cut missed at the fast corners
----------------------------------------------------------------

Cause: to cut the blocks' CPU, the strobe table became the whole path at two
codes plus the clock half alone from a bench clock at the fit codes. In the
first trial signoff run the clock-half deck changed its code at the start of a
segment, so the first edge of a segment met loads still switching, and at
ff_hot and ff_cold the edges under one code spread over 7.7 and 6.9 ps against
the 6 ps guard. The lane and model benches stopped there. At ss_hot the model
bench's run at twice the wire load stopped in the sampler's fine search, whose
9 ps span did not reach a decision instant 10 ps from the coarse guess.

Fix: the clock-half deck changes its codes a UI ahead of each segment and reads
only edges that leave before the next change, which brings the composite's
error at code 127 to 0.2 to 0.5 ps at the fast corners (scratch runs of
blocks.strobe_path). The fine search spans 15 ps either side of the coarse
guess, more than half the 16 ps coarse step, and gives the same 1x decision
instants at ss_hot (20.42 and 20.64 ps). The strobe table costs about 2.3 CPU
minutes a block run in place of about 4.

11.4  Strobe table at four times the wire load
----------------------------------------------

Cause: the wire-load study runs the model bench at twice cwire, and the bench's
own doubled-load stage then measures the blocks at four times cwire. At ss_hot
and ss_cold that stage stopped in the strobe deck: no edge crossed the whole
path under one code. The deck still pairs clock edges with launches by count
and corrects for lost start-up edges only afterwards (section 11.2), so the
edges it lost at start-up shorten the window in which it looks for a valid
edge, and a longer path leaves none.

Fix: the first clock edge of each sampler is now paired with its own launch,
since the front end is shorter than a strobe period and the clock half's delay
at the opening code is known from its own deck (blocks.first_periods); the
count runs on from there and the old count of lost periods stands as a check
that must come out zero. With the true launches in hand, an edge counts once
its pad crossing follows the code change, since the channel holds no code, so
the segments are 12 UI in place of 16. At ss_cold the true delays showed that
the path settles to 1 ps only by the launch at 14 UI, so the lead grew from 12
to 16 UI. The doubled-load stage of the model bench now measures only the
blocks that the pattern eyes read (comparator step, pad admittance and driver
edges), because model.read_eye_mv_wire2x and write_eye_mv_wire2x read no
strobe or sampler table. A scratch `signoff sim` of the model bench at ss_cold
with cwire at twice its value then printed every figure (read eye 321.5 mV at
2x and 318.2 mV at 4x).

11.5  Offset bench cost (open)
------------------------------

Cause: the rewritten offset bench took 472 to 797 CPU seconds a corner (15.7
to 24.9 a seed) on a shared machine, and 500 to 1002 ngspice CPU seconds in
the CI run of 95c1f4c, against about 5 CPU minutes a corner.
About 45 % goes on the comparator's calibration points, whose sweeps start
with gmin stepping on a singular node of the off devices, about 35 % on the
74 sampler decisions a seed, and the rest on the residual sweeps and the ZQ
loop. The bench it replaced took 117 s a seed and 3506 s a corner.

Attempt 1: a scratch profile on the working tree of 21 December 2026 read each
ngspice's CPU time around every command. At tt (seeds 4101 and 4102, 26 CPU s
a seed) the 148 sampler decisions took 41 %, the 47 calibration points 33 %
and the residual sweeps 17 %. A calibration point costs about 0.37 s, most of
it the gmin stepping at the start of its sweep, and a decision about 0.14 s,
of which the 220 ps transient is about 55 ms; the operating point ahead of it
fell back to gmin stepping in 20 of 29 decisions. At ss_cold seed 4109 took
62 CPU s, 26 s of them in a residual sweep that failed to converge at the
comparator's switching point at the bottom of the window, before its retry in
fifths of the step took 7.7 s.

Attempt 2: one DC sweep through all 64 trim codes in Gray order, so that one
bit moves at a time, in place of a sweep from code 0 for each code read
(scratch deck of seed 4101 at tt). Nearly every step fell back to gmin
stepping, even at a tenth of a code a step, and the 64 codes took 17 to 35 CPU
s against about 4 s for the codes that the searches read. At a quarter of a
code a step the sweep stopped at code 22. Rejected.

Attempt 3: solver options on replayed sessions of seed 4101 at tt and seed
4109 at ss_cold: true gmin stepping in 4 or 10 steps, source stepping, no
first Newton attempt, 500 or 1000 Newton iterations for the decisions'
operating points, a shunt of 1e-12 or 1e-15 S on every node, the sparse
solver, and blend steps of a half and a fifth of the present one. The values
agreed to 1e-7 V, and none saved more than the spread of the shared machine.
Source stepping failed, and the finer blend steps left 16 or 17 fallbacks to
gmin stepping in the nine sweeps of the DQ comparator at ss_cold.

Attempt 4: residual sweeps in 0.25 mV steps within 3 mV of each level and
0.5 mV beyond, 112 points in place of 100, so that a sharp switching point
converges at the first try. Seed 4109 at ss_cold then took 33.5 CPU s, with
its residual at the bottom of the window at +2.09 mV in place of +2.04 mV.
Whole runs at tt and ss_cold, with the bench as it stands beside them on the
same tree (runs/offset, section 4), gave 752 against 711 ngspice CPU s at tt
and 926 against 977 s at ss_cold, because only one of the three sweeps that
failed at ss_cold was in the DQ comparator's levels. Every figure agreed to
0.01 mV at tt, and the worst residual at ss_cold moved from 2.04 to 2.09 mV.
Not kept, since it saves nothing over the corners.

Fix: none yet. The calibration points and the decisions are each bound by an
operating point that needs gmin stepping, so the bench stays at about 24 to 33
ngspice CPU s a seed. Flips at the vcal level only and a 7-decision flip
search would save about 15 of the 74 decisions a seed (about 2 CPU s), but
both change what the residual measures and were not tried. The row
offset_cpu stays in signoff/pending.

11.6  Comparator deck cost
--------------------------

Cause: the comparator deck took 173 to 290 s a corner in the CI run of
95c1f4c, and the fault sampler_input_fins runs it at the five corners one
after another, about 21 minutes of wall time. ngspice's accounting of the
deck at tt on the working tree of 21 December 2026 put 35 s in the two DC
sweeps of 1001 points and 125 s in the 9 ns transient (5002 time points,
14857 Newton iterations, 91 % of the time in device evaluation).

Attempts: scratch runs of the transient alone at tt on that tree, each
compared with the deck's printed figures. The rise is the worst of the three
levels, at 0.13 V.

==========================================  ===========  ========  ==========
Transient                                   Time points  Rise, ps  Outcome
==========================================  ===========  ========  ==========
as it stood                                 5002         20.525    reference
largest step 3 ps                           not read     20.563    rejected
largest step 4 ps                           2789         20.716    rejected
printed vectors saved alone                 5002         20.525    no saving
comparator at vcal left out                 5002         20.525    kept
pattern 0.5 ns earlier, stop at 8.2 ns      4567         20.526    kept
pattern 0.75 ns earlier, stop at 7.95 ns    4431         20.527    rejected
==========================================  ===========  ========  ==========

The last four rows leave out the comparator at vcal, which cuts the device
evaluations by a quarter at the same time points. A larger step moves the
rise, so the step stays at 2 ps. Saving fewer vectors left the Newton
iterations as they were.

Fix: the deck carries three comparators, at the trained Vref and at both ends
of the training window. After their sweeps the trained comparator is swept
again with its reference and input moved to vcal by alter, and it is moved
back before the transient. Each move is read back from the source node, and
both figures are withdrawn if either move is missed, because ngspice only
warns about a failed alter. The DC sweeps take 20 uV steps within 2 mV of the
centre and 100 uV beyond, 361 points in place of 1001, so a switching point
within 2 mV keeps its former resolution. The pattern and the measurement
windows start 0.5 ns earlier, two strobe periods, so data and strobe keep
their phase, and the transient stops at 8.2 ns, 295 ps after the last input
edge. A missing crossing now leaves 1000 mV or 1000 ps in its entry and fails
its row, because ngspice also goes on after a let that names a missing
measure (checked in a scratch deck with one DC and one rise measure broken).

The table below compares the figures that `signoff sim
signoff/argent_dq.toml comparator --corner CORNER` printed on the working
tree of 21 December 2026 before and after the change, with the user and
system time of each run on a shared machine (load average 11 to 16 for the
runs after, not recorded for the runs before).

======  ======  ========  ===============  ================  ======
Corner  Deck    Rise, ps  Hysteresis, mV   Crossing spread,  CPU, s
                                           ps
======  ======  ========  ===============  ================  ======
tt      before  20.525    5.11e-7          1.841             161.0
tt      after   20.526    3.28e-7          1.841             101.5
ss_hot  before  25.196    4.19e-7          1.810             157.0
ss_hot  after   25.196    8.93e-7          1.810             103.1
======  ======  ========  ===============  ================  ======

Every rise, fall, swing and delay of the three levels agreed to 0.001 ps and
4 uV, and the hysteresis stayed below 1e-6 mV at every level, which is the
solver's noise. The cut is about 35 %, short of the half that was aimed at, and
the transient of three comparators with their samplers is now most of the
run. With the patch of sampler_input_fins applied to a copy of
the tree, the deck printed a rise of 64.453 ps at tt against the 35 ps limit,
so the fault is still caught.

12  Driver pull-up rework
=========================

12.1  Pull-up candidates
------------------------

Cause: the first pull-up, 644 fins a segment of NMOS followers with every
diffusion drawn as an unshared fin, put 314 fF of the six segments on the pad
in the candidate decks below.
The read pad carried 595 fF at ss_cold and the return loss at 4 GHz was
10.4 dB with 44 ohm of ODT (section 4.6). Four pull-ups were sized at the five
corners in short DC and AC decks, with the finger gates on ideal sources and
the ODT at exactly 44 ohm (scratch runs, not recorded).

===============================  ====  ==================  ===============  ==============
Pull-up                          Fins  Pad at ss_cold, fF  Return loss, dB  Outcome
===============================  ====  ==================  ===============  ==============
NMOS followers, unshared         644   595                 10.4             first design
NMOS followers, shared by pairs  644   462                 12.4             built, trimmed
                                                                            to 626 fins
NMOS, gates on a 0.735 V rail    227   397                 13.6             rejected
PMOS                             144   353                 14.5             rejected
===============================  ====  ==================  ===============  ==============

Fix: the shared diffusions of section 4.6. The regulated rail was rejected
because it needs a charge pump above the 0.665 V supply of the slow corners
and leaves no room for ripple at 0.735 V. The PMOS was rejected because the
specification calls for NMOS pull-up legs (finding R-P1 of the design review).
With the previous legs the write eye at ss_cold was 170.0 mV and 0.875 UI in
the CI run of commit 24223a8.

12.2  Stale lane figures for the new legs
-----------------------------------------

Cause: a single lane run at ss_cold with the reworked legs (signoff sim, 24.8
CPU minutes) was published as a datasheet table with commit 099b4fa:
read eye 334.6 mV and 0.773 UI, write eye 172.7 mV and 0.898 UI, sampling
instant 9.93 ps from the eye centre, no error in 254 bits either way. The
strobe table changes of sections 11.3 and 11.4 came after it, and the CI run
of commit 51fd719 gives 331 mV, 0.79 UI and 8.5 ps at ss_cold, so the table
disagreed with the figures beside it (finding V7 of the design review).

Fix: the datasheet carries only the figures of the CI run that it names, and
of the runs/ folders that it names for work outside CI.


13  Logic flow
==============

The trial runs of the stock OpenROAD flow are recorded in runs/flow. Each ran
on four threads on a machine shared with transistor benches.

13.1  FIFO write side missed 2 GHz
----------------------------------

Cause: the read FIFO decoded its gathering phase and write pointer into the
enables of 128 slot flops in the same rclk cycle. At the slow corner the path
missed 2 GHz by 10.7 ps after placement (run t1).

Fix: a one-hot write_slot register, decoded one rclk cycle early while the
gathering phase is 2, enables the slot write. The function and the latency
are unchanged, and the logic bench passes.

13.2  PRBS error count missed 500 MHz
-------------------------------------

Cause: with timing-driven placement off, each checker's 16-bit error count
put a full carry chain behind the popcount of the failed bits, and missed
500 MHz by 10.0 ps after the clock tree (run t7).

Fix: the popcount is added to the low five bits, and the upper eleven bits are
selected by that carry between kept and incremented values.

13.3  Pin access run twice
--------------------------

Cause: pin access groups the abutting cells of a row and searches their
access patterns together. It took 12 to 21 CPU minutes a pass, and the stock
flow runs it in global and in detailed routing (runs t2 to t5).

Fix: one site of padding on each side of every cell in global and detailed
placement, so that no two cells abut. Each pass then took under one CPU
minute.

13.4  Hold buffers on the core inputs
-------------------------------------

Cause: a 50 ps minimum input delay on the core inputs, against a core clock
tree of 180 to 230 ps at the slow corner, brought in 2,136 hold buffers (run
t2).

Fix: a minimum input delay of 150 ps, since the controller's flops hang on the
same core clock tree. The final run placed 768 hold buffers.

13.5  Detailed routing cost (open)
----------------------------------

Cause: detailed routing took 105.4 of the 114.4 CPU minutes of the final run,
in four passes that left 3827, 368, 116 and 0 violations, the first two each
a full routing pass of about 40 CPU minutes and 6.8 GB. One flow run is about
as costly as two lanes, so the layout fault, which reruns the whole flow, runs
only with --release.

Fix: detailed routing now runs on eight threads and the stages before it on
four, which shortens the flow's wall time but not its CPU time. The routed
database of the CI run of 5974751 came out byte for byte the same on eight
threads (runs/flow, section 4). Fewer routing layers, a larger global-route
layer adjustment, a lower utilisation and a smaller logic are the candidates
for the CPU time; none was tried, because each trial costs a whole flow run.

14  Read at 10 Gb/s
===================

14.1  Sampler clock edge lost while the delay code changes (open)
-----------------------------------------------------------------

Cause: at 10 Gb/s and ss_hot one sampler clock of the strobe benches lost an
edge while the delay line's loads switched from one code to the next (codes 71
to 112 and 112 to 127 of the clock half, 71 to 127 of the whole path). The
8 Gb/s runs show no lost edge. The edge count then paired every later edge
with the wrong launch, and the block stage stopped on a front end that seemed
to span two strobe periods. Separate decks for each code lost edges at
start-up instead, when a deck opened at a long code (runs/lane_10g).

Fix: the strobe delay measurement pairs the edges of each code anew at rates
above 8 Gb/s and leaves out the edge that follows a gap, so the 10 Gb/s read
could be trained and run. The circuit is unchanged. A lost edge also steps
div2 by one clock, so at 10 Gb/s the delay code must change only while the
strobe is gated or the demultiplexer is restarted after it; this is not
checked by any bench yet.

15  Logic duty loop and size
============================

The logic's duty loop of section 6.4 was built and run on the logic tests'
synthetic tables (tests/cases/logic_tables) in Icarus on a working tree of
21 December 2026, and is kept with the trim in runs/duty_trim_varactor, not
in the product. Each sampler got its own PRBS checker and window tracker, the
checkers counted failed words, the FIFO wrote each rclk word straight to an
entry, and the aligner made one marker compare at the first 1 after the idle
zeros. The scenarios duty_late and duty_early, with a 16 ps error of each
sign on the falling samplers, ended with spacing errors of 1.0 and 0.2 ps.

Cause: three figures missed. Icarus took 619 CPU seconds for the scenarios
against 316 before, from ten settle words, two more scenarios and a higher
cost per simulated cycle. The generic Yosys synthesis fell from 13,933 to
12,800 cells, but the stock flow's synthesis for asap7 grew from 19,672 to
20,095 cells, because the checkers' history flops doubled from 256 to 512 and
all 512 FIFO flops hung on dq_rx. The flow routed 22,207 instances with 1,095
hold buffers, with setup slack of 83.96 ps and hold slack of 18.39 ps, and its
detailed routing took 132.8 CPU minutes on a loaded machine.

The loop was then rebuilt for a trim of short reach (section 6.4): it finds
the falling samplers' edges by stepping the duty code at the two ends of the
rising samplers' own run, and each checker keeps a 31-bit history. The FIFO
captures dq_rx through one rclk register. The figures below come from
`bench/logic.py --tables tests/cases/logic_tables` with two Icarus jobs, and
from `make logic-synth` on the same tree.

15.1  First run of the two-edge loop
------------------------------------

Cause: the logic bench took 519 CPU seconds in Icarus against an aim of about
400, and short_line_top missed two checks. The two short-line scenarios
searched all 29 Vref codes, about 100,000 core cycles each. On the line that
ends at the top of the scan the rising samplers' own run reaches code 127,
which the loop flags.

Fix: both short-line scenarios search five Vref codes about the tables' best,
and short_line_top accepts the rising-run flag (trim_error bit 26) when its
tables give it. The 18 scenarios then passed with no miss in 301 to 359 CPU
seconds. duty_late ended 1.23 ps from equal spacing (duty +18, delay 76) and
duty_early 1.09 ps (duty -11, delay 77), with each sampler within 1.6 ps of
its own window centre.

15.2  Duty flag scenario on transistor tables
---------------------------------------------

Cause: on the tables of a logic bench run at tt (`signoff sim
signoff/argent_dq.toml logic --corner tt` on a working tree of 2026-12-21)
duty_beyond_range missed two checks. With the falling samplers 40 ps early the
eye search chose delay 21 with the strobe inverted, and the rising samplers'
own run reached code 0, so the loop raised the rising-run flag (trim_error
bit 26) and not the early-edge flag that the scenario expected. The logic and
its twin agreed on the flag, the duty code and the delay.

Fix: the scenario accepts either flag that the tables give and checks that
the logic raises exactly that one. On the same tables and on the synthetic
ones the 18 scenarios then pass with no miss (bench/logic.py with --tables).
A rising run that reaches an end of the scan also flags a read with real
distortion when the eye search's window lies within the distortion of code 0
or 127.

15.3  Stock flow synthesis (open)
---------------------------------

Cause: the stock flow's synthesis stage (make synth of the flow on
logic/flow/config.mk) gave 20,460 cells against 19,672 for the logic before
the duty loop and 20,021 for the trial of section 15 by the same command. The
capture register on dq_rx added 55 cells and the 31-bit history saved 73. The
rest appears to come from the loop, but the mapping scatters by about 150
cells between close variants, and registering the run's centre gave 20,521.
Generic synthesis fell from 13,933 to 12,936 cells.

Fix: none yet. The logic bench prints the generic count, which is within
today's. The flow's count stands in signoff/pending as logic_flow_cells.
