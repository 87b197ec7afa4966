=======================
argent-dq design review
=======================

1  Review of the plan
=====================

The plan was read against the specification before design work, by readers who
had no part in it and who worked concrete failing cases through it. The table
below lists each finding with its severity, the fix taken into the architecture,
and the test or run that covers it. Where the covering bench is not built yet,
the row says so and the item stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Calibration shorted the pad input to Vref, so ODT pulled Vref down to
       about 30 mV and the comparator fell into its bistable region, where no
       trim code toggles.
     - serious
     - In cal, series switches open rx_comp's inputs and shunt switches tie
       both gates to vcal at VDDQ/4. Read training keeps Vref inside 0.13 to
       0.22 V.
     - rx_comp carries the switches and vcal. The comparator deck sweeps
       hysteresis at vcal at every corner. The offset bench trims in cal mode
       (make offset, runs/offset).
   * - R2
     - Trims had no sampling clock, and the strobe comparator had no sampler,
       so its offset became duty-cycle distortion of about 0.3 ps per mV.
     - serious
     - clk_sel passes ck_cal to the samplers in cal. The strobe comparator is
       trimmed through the static output of dqs_buf, held to 3 mV.
     - The logic bench trims nine comparators through samplers and the strobe
       comparator through dqs_buf. The offset bench reads strobe_worst_mv
       (make offset).
   * - R3
     - zq_sense halves the ZQ node, so the ZQ comparator's offset counts twice
       and can push the driver outside 36 to 44 ohm.
     - serious
     - The ZQ comparator is trimmed at VDDQ/4 before each ZQ run.
     - zq_mismatch of the offset bench (make offset), which misses at tt
       (design failures, 9.3).
   * - R4
     - A 6-bit line cannot give both 1 UI at the fast corners and 4 ps steps
       at ss_cold.
     - fatal
     - clk_sel inverts the strobe for a 1 UI coarse step, and the fine line
       has 7 bits with thermometer-coded upper bits.
     - strobe_delay_range, strobe_delay_step and strobe_delay_monotonic at
       every corner.
   * - R5
     - A load charged by PMOS on one edge and NMOS on the other skews the two
       edges by up to 11 ps at ss_cold.
     - serious
     - dly_stage splits each switched load between its inner node and its
       output, so both edges see it.
     - dly_stage is built this way. strobe_duty at every corner.
   * - R6
     - A 3 times span of the pull-up code cannot calibrate from ss_cold to
       ff_hot, where strength differs by about 6.7 times.
     - fatal
     - The pull-up has a base and seven binary fingers over 8 times.
     - DC sweep of every code at every corner, recorded in
       runs/r6_pullup_span. driver_pullup of the pad bench is not built yet.
   * - R7
     - Delay codes trained on a model that knew no insertion delay missed the
       transistor eye.
     - fatal
     - Block benches give the model tables of strobe delay, data delay, leg
       impedance and Vref against code at each corner.
     - The model measures these tables in every run, and the lane applies the
       logic's codes: prbs_read and read_sample_centring at every corner.
   * - R8
     - A linear model overstates a limiting comparator by about 200 %.
     - serious
     - The model is linear up to the comparator input, then applies the
       measured large-signal transfer and pole.
     - model_read_height and model_read_width at every corner.
   * - R9
     - The read eye width budget had no margin and no bench for its parts.
     - serious
     - 36 ps channel, 14 ps comparator, 2 ps Vref, 4 ps reserve.
     - The lane prints read_pad_eye_ui and the comparator deck
       added_closure_ps at every corner.
   * - R10
     - CI could not finish in 30 minutes as planned.
     - serious
     - A CPU budget per bench, bisection trims, binding model rows and a
       recorded wire-load study.
     - .ci/run prints its time.
   * - R11
     - The write gearbox is 4:1, not 2:1.
     - minor
     - 16:8 at 1 GHz, then the 2:1 stage at 2 GHz.
     - The logic bench checks ordinary words through both stages.
   * - R12
     - The full-gain window of the comparator is narrower than stated.
     - minor
     - Window 0.13 to 0.22 V at ss_cold, DAC from 0.113 to 0.265 V.
     - vref_dac spans 17 to 36 % of VDDQ. The comparator deck runs at 0.13
       and 0.17 V at every corner.

2  Second review
================

A second reading of the plan and the specification gave six more cases. None
was simulated by the reviewers. Each case below was taken up as follows.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Read training that joins the normal and the inverted delay scans by
       code can report one wide window whose centre lies near an eye edge.
     - serious
     - The line spans at least 1 UI plus the widest passing window at the
       fast corners where the step allows it. Training accepts only windows
       whose two edges lie inside one polarity's scan.
     - Scenario short_line of the logic bench, which fails when the rule is
       removed from a copy of the logic.
   * - S2
     - Nothing sets the read word boundary, and a PRBS checker that
       synchronises to the data passes at every alignment.
     - serious
     - After the eye search, a known marker word is sent and the logic sets
       each bit's word boundary from it. The logic bench checks ordinary
       words from every div2 phase and both strobe polarities.
     - The logic bench checks ordinary words from both div2 phases and both
       strobe polarities, and the lane aligns its read on the marker.
   * - S3
     - An undriven strobe puts its comparator in the bistable region and can
       make false clock edges that shift div2 and the FIFO.
     - serious
     - A strobe gate opens only during a driven preamble, and div2 and the
       FIFO restart from a known state.
     - The strobe_gate bench at ss_cold (rows strobe_gate_spurious,
       strobe_gate_missing, strobe_gate_div2) and the logic bench's restart
       scenarios with seeded spurious edges.
   * - S4
     - The trim code's encoding and sign were undefined between the logic and
       the comparator.
     - serious
     - trim[5:0] is two's complement, and a positive code raises the input
       threshold (inp must rise further before outp goes high). The model
       gets a table of offset against trim code.
     - The model's trim_shift table, and the logic bench's scenarios with
       positive and negative starting offsets.
   * - S5
     - The strobe path serves eight slices but was sized for the load of one.
     - serious
     - A clock driver, clk_buf, ends the strobe path. The lane loads it with
       its own slice's two samplers and div2 on transistors, and for the seven
       other slices with the clock pin capacitance of their samplers and div2
       at the worst corner, plus 40 fF of route on each of clk and clkb.
     - lane at every corner: no read error and the sampling instant within
       6.2 ps of the eye centre in the CI run of commit 24223a8 (runs/ci).
   * - S6
     - An open or shorted RZQ can end ZQ calibration as a success at code 0
       or full code.
     - serious
     - Before each ZQ search the logic requires opposite comparator results
       at the lowest and highest codes, and otherwise sets the error flag.
     - Scenarios rzq_open and rzq_short of the logic bench, with the node
       voltage from the model's ZQ tables.

3  Review of the first lane
===========================

The first transistor lane was read as a design review: its netlists, its lane
bench, its measurements and its CI, with five short single-thread ngspice decks
on the leaf cells at ss_cold. Items D are in the design, items H in the benches
and measurements. The table lists each finding with its fix and the test or run
that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The lane read its Vref and delay codes off its own waveforms with the
       sent bits known, and picked ZQ codes from a DC solve with no RZQ,
       zq_sense or comparator in the loop.
     - serious
     - The codes come from the logic running its loops in Icarus on model
       tables measured at the same corner. The scored read carries PRBS7,
       which training (PRBS31) never saw.
     - prbs_read and the lane's printed codes at every corner; the logic bench at tt.
   * - D2
     - The sampling offset was measured at the clock pin, about 22 ps ahead of
       the sampler's decision at ss_cold.
     - serious
     - A block bench measures the clock-to-decision delay for the model. The
       lane measures the real sampling instant in its own deck with isolated
       transitions stepped against the strobe (P2).
     - read_sample_centring at every corner, from the in-deck probes.
   * - D3
     - Six legs put 348 to 384 fF on the pad, twice their share, so return
       loss at 4 GHz is about 10.5 dB.
     - serious
     - The pull-up's pad-side diffusions are shared by finger pairs and the
       pull-up is trimmed to 626 fins, after a review before design (section 5).
     - return_loss, pad_capacitance, driver_pullup and driver_pulldown on the
       pad bench at every corner.
   * - D4
     - The strobe path was 5 to 9 UI long at the slow corners and moved 1.2 to
       1.5 ps/mV against a data path of about 30 ps.
     - serious
     - A smaller load unit in dly_stage shortened the path by about 55 ps at tt. The rest is carried by the model as supply-noise jitter.
     - The strobe bench prints the path's ps/mV at every corner (0.45 to 1.09). review_d4_strobe_supply stands in signoff/pending.
   * - D5
     - Mismatch in the two delay lines skews clk against clkb by about 6 ps
       sigma against a 3 ps duty-cycle budget.
     - serious
     - strobe_duty is judged over four named seeds at the worst code. A duty trim in clk_buf was tried (runs/d5_duty_trim) and waits for its logic loop.
     - strobe_duty at every corner, which misses and stands in signoff/pending.
   * - H1
     - The README credited a CI run of an earlier commit.
     - serious
     - Published figures come from the final CI run of the head, recorded
       under runs/.
     - The README and the datasheet name the CI run that made their figures.
   * - H2
     - Eye height ignored the decision threshold, so an eye with 10 mV of real
       margin read 300 mV.
     - serious
     - Height is the opening at the threshold used, twice the smaller distance
       of ones and zeros from it.
     - Test of an offset eye in tests/test_measure.py.
   * - H3
     - The DRAM slicer took its threshold and phase from the eye it checked.
     - serious
     - The slicer is trained on a preamble ahead of the compared bits and
       counts only bits sampled inside the waveform.
     - prbs_write at every corner, tests/test_lane.py.
   * - H4
     - Read data were taken at the rclk crossing with no setup or hold.
     - serious
     - q is read at rclk less the logic's setup time and plus its hold time,
       both readings must agree, and the smallest margin is printed.
     - prbs_read at every corner, tests/test_lane.py.
   * - H5
     - A factor of 2 in the ZQ deck, a flipped energy sign and a strobe edge
       from the wrong end all passed every test.
     - serious
     - Known-answer tests of the leg impedance deck with ideal-resistor
       stand-ins, and of the lane's figure functions on synthetic waveforms.
     - tests/test_legs.py, tests/test_lane.py.
   * - H6
     - CI needed a private Python, and numpy below 2 lacked a function the
       lane uses.
     - minor
     - Python runs in a virtual environment under build/, with numpy 2 or
       later.
     - .ci/run.
   * - H7
     - The channel rows came from the scikit-rf model, and crosstalk was never
       checked in SPICE.
     - minor
     - The channel bench reports the SPICE netlist's own loss and checks the
       crosstalk pulses as it checks the through pulse.
     - channel bench: SPICE loss, through, near-end and far-end pulse errors.
   * - H8
     - The lane failed when run by hand with a relative folder.
     - minor
     - Every path given to ngspice is absolute.
     - tests/test_lane.py.

4  Review of the plan for the work that follows
===============================================

A fresh reading of the specification and the updated plan hunted for faults
between the work packages. Each finding below was checked and the plan changed.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The CPU table summed to 199 of 200 minutes before the lane's own block
       runs, the faults and the IBIS reference.
     - serious
     - A budget of 180 CPU minutes. Faults aim at the comparator deck, the
       model and the logic, and the IBIS read reference is a pad-only deck.
     - .ci/run prints its wall time and CPU minutes. The CI run of commit
       726f145 took 242.4, so the budget is missed and stands in
       signoff/pending (design failures, 11.1).
   * - P2
     - A wrong decision delay would cancel between training and the centring
       figure, so a 22 ps error would read 2 ps.
     - serious
     - The lane measures its sampling instant in the deck with isolated
       transitions stepped against the strobe. The decision delay serves the
       model only.
     - read_sample_centring at every corner.
   * - P3
     - The D5 fix had no owner.
     - serious
     - The strobe bench judges dcd_ps over seeds, and the fix goes with it.
     - strobe_duty at every corner, which misses and stands in signoff/pending.
   * - P4
     - The layout fault examples could not be caught.
     - serious
     - A slip that lets the flow finish and turns a row negative.
     - The flow is not built yet, and fault_layout stands in signoff/pending.
   * - P5
     - A stretch row in pending fails CI, because signoff makes no item of it.
     - serious
     - Stretch figures not met are listed under keys with no colon.
     - signoff/pending.
   * - P6
     - Every nonzero PRBS7 seed is a shift of one sequence, so other seeds are
       the same data.
     - minor
     - Training on the model runs PRBS31, and the transistor lane scores
       PRBS7.
     - The logic bench and the lane.
   * - P7
     - The pull-up rework comes after what depends on it.
     - minor
     - pu[6:0] and pd[5:0] are binary, a higher code always stronger, and the
       logic and the model read strengths only from tables measured in every
       run.
     - The logic bench and the lane at every corner.

5  Review of the driver pull-up
===============================

The pull-up rework was written into the datasheet as a proposal before any
design work, with a PMOS pull-up chosen among four candidates. One fresh reader
took only the specification and that text, tried to break it with short decks
of its own on the kit's models at the five corners, and found eleven faults.
The first was decisive: the specification calls for NMOS pull-up legs, so the
design went ahead with the NMOS followers of the same candidate table whose
pad-side diffusions are shared by finger pairs. The table gives each finding
and its disposition for the design as built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Number
     - Finding
     - Severity
     - Disposition
     - Test or run
   * - R-P1
     - The proposal chose a PMOS pull-up, but the specification asks for
       NMOS pull-up legs.
     - serious
     - Fixed. The PMOS pull-up is dropped. The pull-up stays NMOS followers
       whose pad-side diffusions are shared by finger pairs, trimmed to 626
       fins a segment. The layout is not drawn, so the junction areas rest on
       the finger rows of the cell document.
     - runs/r6_pullup_span, pad bench at the five corners
   * - R-P2
     - A PMOS finger turns on if vddq ramps ahead of vdd or oe is unknown.
     - serious
     - Not applicable. A follower with its gate at 0 V stays off whatever
       vddq does, and the predriver outputs are at 0 V while vdd is down.
     - Reasoned only
   * - R-P3
     - Pad undershoot puts more than 0.735 V across pad devices at the fast
       corners.
     - serious
     - Measured on the project's channel. In a 40-bit write the pad falls to
       -16.4 mV (ff_hot) and -17.1 mV (ff_cold), and the largest terminal
       pair is 0.752 V (drain to source and gate to drain of an off follower,
       gate to drain of an on pull-down finger). The rule for all pad devices is VDDQ at DC and
       0.77 V in transients, and the datasheet's voltage table holds it.
     - runs/pullup_review (write_stress.py) at ff_hot and ff_cold
   * - R-P4
     - Rise and fall run through different device types in the PMOS design.
     - minor
     - Not applicable. Both edges keep NMOS output devices behind the same
       predriver.
     - Reasoned only
   * - R-P5
     - No order is given between oe falling and odt rising.
     - minor
     - With oe and odt both high, predrv turns on the pull-down fingers of the
       code and the pull-up fingers follow din, so both legs conduct while din
       is high. The logic registers both on one edge and masks odt while a
       write holds oe, so they are never high together. One segment draws no
       extra vddq charge when both change on one edge, and 213 fC more at
       ff_cold when odt leads by 200 ps. The order is written into the
       datasheet.
     - runs/pullup_review (turnaround.py) at ff_cold and ss_hot
   * - R-P6
     - The PMOS bulk tie is not given.
     - minor
     - Not applicable. Every follower and pull-down has its bulk on vss.
     - Reasoned only
   * - R-P7
     - The ODT is not linear and the bias of the return-loss bench is not
       stated.
     - minor
     - The pad bench judges the row at the read eye centre, 0.175 V, and
       prints 0 V and VDDQ/2 beside it. At VDDQ/2 the return loss is 8.73 to
       11.46 dB, below 12 dB, and stands as an open design failure.
     - pad bench at the five corners, runs/pullup_review (incremental.py)
   * - R-P8
     - The pull-up's small-signal impedance at the high level differs from
       its V/I.
     - minor
     - The impedance rows are V/I with the pad held at VDDQ/2 (38.3 to 38.6
       ohm after ZQ). Six follower segments have 6.1 to 12.5 ohm of
       incremental resistance there, so they return -0.52 to -0.74 of a
       reflection in the high state. The lane simulates the transistors.
     - pad bench, runs/pullup_review (incremental.py)
   * - R-P9
     - The ZQ code lands near the major carry.
     - minor
     - The pad bench's ZQ code at ss_hot is 64, on the carry. The step there
       is 4 fins with a mismatch sigma of 2.9 to 7.0 fins, so a reversal is
       likely in some segments. The search then settles within the reversed
       span, about 1 to 2 LSB (under 3 %). Thermometer fingers would break the
       binary code contract, so none are added.
     - runs/pullup_review (carry.py); the offset bench was not rerun
   * - R-P10
     - The proposal's segment table did not reproduce.
     - minor
     - Superseded. The span of the design as built is recorded with its
       command, corners and pad bias in runs/r6_pullup_span.
     - runs/r6_pullup_span
   * - R-P11
     - The regulated rail was rejected for a reason that also applies to the
       PMOS.
     - minor
     - The rail stays rejected for the charge pump that it needs above the
       0.665 V supply. The PMOS is rejected because the specification calls
       for NMOS legs.
     - Reasoned only
