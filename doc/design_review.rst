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
     - rx_comp carries the switches and vcal. The hysteresis run at the vcal
       level at tt is recorded in runs/rx_comp_hysteresis_tt. The offset
       bench at every corner is not built yet.
   * - R2
     - Trims had no sampling clock, and the strobe comparator had no sampler,
       so its offset became duty-cycle distortion of about 0.3 ps per mV.
     - serious
     - clk_sel passes ck_cal to the samplers in cal. The strobe comparator is
       trimmed through the static output of dqs_buf, held to 3 mV.
     - clk_sel has the cal path and dqs_rx brings out the static output. The
       strobe and offset benches and the logic's trim scenario are not built
       yet.
   * - R3
     - zq_sense halves the ZQ node, so the ZQ comparator's offset counts twice
       and can push the driver outside 36 to 44 ohm.
     - serious
     - The ZQ comparator is trimmed at VDDQ/4 before each ZQ run.
     - zq_mismatch row of the offset bench, not built yet. The lane picks its
       codes by a direct impedance search on the replica leg.
   * - R4
     - A 6-bit line cannot give both 1 UI at the fast corners and 4 ps steps
       at ss_cold.
     - fatal
     - clk_sel inverts the strobe for a 1 UI coarse step, and the fine line
       has 7 bits with thermometer-coded upper bits.
     - clk_sel and the 7-bit line are built. The lane sweeps the line at every
       corner. The strobe bench rows (range, step, monotonic) are not built
       yet.
   * - R5
     - A load charged by PMOS on one edge and NMOS on the other skews the two
       edges by up to 11 ps at ss_cold.
     - serious
     - dly_stage splits each switched load between its inner node and its
       output, so both edges see it.
     - dly_stage is built this way. The strobe_duty row of the strobe bench
       is not built yet.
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
     - The lane prints sample_offset_ps at every corner. The model and its
       tables are not built yet, so the lane's codes come from its own
       transistor searches.
   * - R8
     - A linear model overstates a limiting comparator by about 200 %.
     - serious
     - The model is linear up to the comparator input, then applies the
       measured large-signal transfer and pole.
     - model_read_height and model_read_width, not built yet.
   * - R9
     - The read eye width budget had no margin and no bench for its parts.
     - serious
     - 36 ps channel, 14 ps comparator, 2 ps Vref, 4 ps reserve.
     - The lane prints read_pad_eye_ui at every corner. added_closure_ps of
       the comparator bench is not built yet.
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
     - Logic bench, not built yet.
   * - R12
     - The full-gain window of the comparator is narrower than stated.
     - minor
     - Window 0.13 to 0.22 V at ss_cold, DAC from 0.113 to 0.265 V.
     - vref_dac spans 17 to 36 % of VDDQ. The comparator bench is not built
       yet.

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
     - The logic's training bench, not built yet, stands in
       signoff/pending.
   * - S2
     - Nothing sets the read word boundary, and a PRBS checker that
       synchronises to the data passes at every alignment.
     - serious
     - After the eye search, a known marker word is sent and the logic sets
       each bit's word boundary from it. The logic bench checks ordinary
       words from every div2 phase and both strobe polarities.
     - The logic is not built yet. The lane prints the lag it found as
       read_lag_bits.
   * - S3
     - An undriven strobe puts its comparator in the bistable region and can
       make false clock edges that shift div2 and the FIFO.
     - serious
     - A strobe gate opens only during a driven preamble, and div2 and the
       FIFO restart from a known state.
     - Not built yet: a stop and restart of the strobe in a transistor bench
       stands in signoff/pending.
   * - S4
     - The trim code's encoding and sign were undefined between the logic and
       the comparator.
     - serious
     - trim[5:0] is two's complement, and a positive code raises the input
       threshold (inp must rise further before outp goes high). The model
       gets a table of offset against trim code.
     - The port definition is in doc/datasheet.rst. The offset table and the
       logic's trim loops with both signs of starting offset are not built
       yet.
   * - S5
     - The strobe path serves eight slices but was sized for the load of one.
     - serious
     - A clock driver, clk_buf, ends the strobe path. The lane loads it with
       its own slice's two samplers and div2 on transistors, and for the seven
       other slices with the clock pin capacitance of their samplers and div2
       at the worst corner, plus 40 fF of route on each of clk and clkb.
     - lane at every corner: no read error and the sampling instant within
       4.9 ps of the eye centre in the clean-clone run of commit fce2b38.
   * - S6
     - An open or shorted RZQ can end ZQ calibration as a success at code 0
       or full code.
     - serious
     - Before each ZQ search the logic requires opposite comparator results
       at the lowest and highest codes, and otherwise sets the error flag.
     - The logic bench, not built yet, with the node voltage computed from
       the leg impedance table.
