=======================
argent-dq design review
=======================

Each table below holds the findings of one review with the failing case, the
severity, the fix or the reason there is none yet, and the test, bench row or
recorded run that covers it. A finding that is not fixed names the key under
which it stands open in signoff/pending, or says that it has none. Rows and
benches are those of signoff/argent_dq.toml and its limits file, and tests are
named as file and function.

1  Review of the plan
=====================

The plan was read against the specification before design work, by readers who
had no part in it and who worked concrete failing cases through it.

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
     - comparator_hysteresis at vcal at every corner (bench/comparator.sp),
       runs/rx_comp_hysteresis_tt. The offset bench trims in cal (runs/offset,
       tt only); its rows stand open as argent_dq:spec:rx_offset and
       argent_dq:spec:strobe_offset.
   * - R2
     - Trims had no sampling clock, and the strobe comparator had no sampler,
       so its offset became duty-cycle distortion of about 0.3 ps per mV.
     - serious
     - clk_sel passes ck_cal to the samplers in cal. The strobe comparator is
       trimmed through the static output of dqs_buf, held to 3 mV.
     - Logic bench scenarios offsets_positive and offsets_negative (nine
       trims, DQS through dqs_stat). strobe_duty applies 3 mV either way.
       strobe_offset stands open as argent_dq:spec:strobe_offset.
   * - R3
     - zq_sense halves the ZQ node, so the ZQ comparator's offset counts twice
       and can push the driver outside 36 to 44 ohm.
     - serious
     - The ZQ comparator is trimmed at VDDQ/4 before each ZQ run.
     - zq_mismatch of the offset bench, which misses at tt (runs/offset,
       design failures, section 9.3) and stands open as
       argent_dq:spec:zq_mismatch.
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
     - strobe_duty at every corner, met with the duty trim that corrects the
       mismatch (E5).
   * - R6
     - A 3 times span of the pull-up code cannot calibrate from ss_cold to
       ff_hot, where strength differs by about 6.7 times.
     - fatal
     - The pull-up has a base and seven binary fingers over 8 times.
     - runs/r6_pullup_span at every corner, driver_pullup on the pad bench at
       every corner.
   * - R7
     - Delay codes trained on a model that knew no insertion delay missed the
       transistor eye.
     - fatal
     - Block benches give the model tables of strobe delay, data delay, leg
       impedance and Vref against code at each corner.
     - prbs_read and read_sample_centring at every corner, with the logic's
       codes.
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
     - read_eye_width at every corner. The lane prints read_pad_eye_ui and the
       comparator deck added_closure_ps; neither is a row.
   * - R10
     - CI could not finish in 30 minutes as planned.
     - serious
     - A CPU budget per bench, bisection trims, binding model rows and a
       recorded wire-load study.
     - .ci/run prints its CPU minutes. The budget is missed and stands open as
       ci_cpu_budget.
   * - R11
     - The write gearbox is 4:1, not 2:1.
     - minor
     - 16:8 at 1 GHz, then the 2:1 stage at 2 GHz.
     - Logic bench scenario normal (check ordinary_words).
   * - R12
     - The full-gain window of the comparator is narrower than stated.
     - minor
     - Window 0.13 to 0.22 V at ss_cold, DAC from 0.113 to 0.265 V.
     - comparator_rise and comparator_hysteresis, judged at 0.13 V among
       others, at every corner.

2  Second review
================

A second reading of the plan and the specification gave six more cases. None
was simulated by the readers.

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
     - Training accepts only windows whose two edges lie inside one
       polarity's scan.
     - Logic bench scenario short_line (checks scan_start_run_is_widest and
       the trained codes).
   * - S2
     - Nothing sets the read word boundary, and a PRBS checker that
       synchronises to the data passes at every alignment.
     - serious
     - A known marker word is sent after the eye search and sets each bit's
       word boundary.
     - Logic bench scenarios polarity_normal and polarity_inverted (ordinary
       words from both div2 phases). The lane aligns its read on the marker.
   * - S3
     - An undriven strobe puts its comparator in the bistable region and can
       make false clock edges that shift div2 and the FIFO.
     - serious
     - A strobe gate opens only during a driven preamble, and div2 and the
       FIFO restart from a known state.
     - strobe_gate_spurious, strobe_gate_missing and strobe_gate_div2 at
       ss_cold. Logic bench scenario normal (restart checks with seeded
       spurious edges).
   * - S4
     - The trim code's encoding and sign were undefined between the logic and
       the comparator.
     - serious
     - trim[5:0] is two's complement, and a positive code raises the input
       threshold. The model gets a table of offset against trim code.
     - model.trim_shift, logic bench scenarios offsets_positive and
       offsets_negative, tests/test_offset.py
       test_trim_patterns_are_twos_complement.
   * - S5
     - The strobe path serves eight slices but was sized for the load of one.
     - serious
     - clk_buf ends the strobe path. The lane loads it with its own slice on
       transistors and with the clock pins of seven more slices and 40 fF of
       route on each of clk and clkb.
     - prbs_read and read_sample_centring at every corner.
   * - S6
     - An open or shorted RZQ can end ZQ calibration as a success at code 0
       or full code.
     - serious
     - Every code search requires opposite results at its two end codes, and
       otherwise sets the error flag.
     - Logic bench scenarios rzq_open and rzq_short. The planted fault
       search_top_end_check.

3  Review of the first lane
===========================

The first transistor lane was read as a design review: its netlists, its lane
bench, its measurements and its CI, with five short single-thread ngspice decks
on the leaf cells at ss_cold. Items D are in the design, items H in the benches
and measurements.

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
       tables of the same corner. The scored read carries PRBS7, which
       training (PRBS31) never saw.
     - prbs_read at every corner with the logic's codes.
   * - D2
     - The sampling offset was measured at the clock pin, about 22 ps ahead of
       the sampler's decision at ss_cold.
     - serious
     - The lane measures the real sampling instant in its own deck with
       isolated transitions stepped against the strobe (P2).
     - read_sample_centring at every corner.
   * - D3
     - Six legs put 348 to 384 fF on the pad, twice their share, so return
       loss at 4 GHz is about 10.5 dB.
     - serious
     - The pull-up's pad-side diffusions are shared by finger pairs and the
       pull-up is trimmed to 626 fins, after the review of section 5.
     - return_loss and pad_capacitance at every corner.
   * - D4
     - The strobe path was 5 to 9 UI long at the slow corners and moved 1.2 to
       1.5 ps/mV against a data path of about 30 ps.
     - serious
     - Partly fixed: a smaller load unit shortened the path (design failures,
       section 6.2). The rest is carried by the model as supply-noise jitter.
     - The strobe bench prints the delay against VDD. Open as
       review_d4_strobe_supply (E6).
   * - D5
     - Mismatch in the two delay lines skews clk against clkb by about 6 ps
       sigma against a 3 ps duty-cycle budget.
     - serious
     - Fixed with the duty trim in clk_buf and its loop in read training
       (E5). strobe_duty is judged over twelve named seeds at their trained
       codes.
     - strobe_duty at every corner. The trim's reach, step and bench cost
       are open as review_d5_duty_trim and strobe_cpu.
   * - H1
     - The README credited a CI run of an earlier commit.
     - serious
     - Published figures come from the final CI run of the head, recorded
       under runs/.
     - runs/ci, which the README and the datasheet name.
   * - H2
     - Eye height ignored the decision threshold, so an eye with 10 mV of real
       margin read 300 mV.
     - serious
     - Height is the opening at the threshold used, twice the smaller distance
       of ones and zeros from it.
     - tests/test_measure.py test_eye_height_is_taken_at_the_threshold_used.
   * - H3
     - The DRAM slicer took its threshold and phase from the eye it checked.
     - serious
     - The slicer is trained on a preamble ahead of the compared bits and
       counts only bits sampled inside the waveform.
     - prbs_write; tests/test_lane.py
       test_write_slicer_keeps_the_preamble_threshold and
       test_write_counts_only_bits_inside_the_waveform.
   * - H4
     - Read data were taken at the rclk crossing with no setup or hold.
     - serious
     - q is read at rclk less the logic's setup time and plus its hold time,
       and both readings must agree.
     - prbs_read; tests/test_lane.py
       test_readings_disagree_when_q_changes_just_after_rclk and
       test_read_figures_count_a_late_q_change_as_errors.
   * - H5
     - A factor of 2 in the ZQ deck, a flipped energy sign and a strobe edge
       from the wrong end all passed every test.
     - serious
     - Known-answer tests with ideal-resistor stand-ins and synthetic
       waveforms.
     - tests/test_legs.py test_standin_pullup_ohms and
       test_standin_pulldown_ohms; tests/test_lane.py
       test_energy_per_bit_known_answer_and_sign; tests/test_blocks.py
       test_strobe_delays_catch_a_swapped_clock.
   * - H6
     - CI needed a private Python, and numpy below 2 lacked a function the
       lane uses.
     - minor
     - Python runs in a virtual environment under build/, with numpy 2 or
       later (requirements.txt).
     - .ci/run.
   * - H7
     - The channel rows came from the scikit-rf model, and crosstalk was never
       checked in SPICE.
     - minor
     - The channel bench reports the SPICE netlist's own loss and checks the
       crosstalk pulses as it checks the through pulse.
     - channel_loss, channel_pulse; tests/test_channel.py
       test_spice_crosstalk_matches_fft; runs/channel_ladder.
   * - H8
     - The lane failed when run by hand with a relative folder.
     - minor
     - Every path given to ngspice is absolute.
     - tests/test_lane.py test_deck_writer_runs_in_a_relative_folder.

4  Review of the plan for the work that follows
===============================================

A fresh reading of the specification and the updated plan hunted for faults
between the work packages. Each finding was checked and the plan changed.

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
     - .ci/run prints its CPU minutes. The CI run of commit 51fd719 took
       286.0, so the budget stands open as ci_cpu_budget (design failures,
       section 11.1).
   * - P2
     - A wrong decision delay would cancel between training and the centring
       figure, so a 22 ps error would read 2 ps.
     - serious
     - The lane measures its sampling instant in the deck. The decision delay
       serves the model only.
     - read_sample_centring; tests/test_lane.py
       test_sampling_instant_between_the_flipped_and_the_rest.
   * - P3
     - The D5 fix had no owner.
     - serious
     - The strobe bench judges dcd_ps over seeds, and the fix goes with it.
     - strobe_duty, which misses. Open as argent_dq:spec:strobe_duty and
       review_d5_duty_trim.
   * - P4
     - The layout fault examples could not be caught.
     - serious
     - A slip that lets the flow finish and turns a row negative.
     - flow_cts_repair_skipped skips the repair after the clock tree and
       turns flow_hold to -53.65 ps with the flow complete
       (runs/faults/flow_cts_repair_skipped.md). It runs only with --release.
       Open as fault_layout_release.
   * - P5
     - A stretch row in pending fails CI, because signoff makes no item of it.
     - serious
     - Stretch figures not met are listed under keys with no colon.
     - model_read_margin in signoff/pending. prbs_read_10g is met in
       runs/lane_10g and printed as not measured in CI.
   * - P6
     - Every nonzero PRBS7 seed is a shift of one sequence, so other seeds are
       the same data.
     - minor
     - Training on the model runs PRBS31, and the transistor lane scores
       PRBS7.
     - prbs_read at every corner.
   * - P7
     - The pull-up rework comes after what depends on it.
     - minor
     - pu[6:0] and pd[5:0] stay binary, a higher code always stronger, and the
       logic and the model read strengths only from tables measured in every
       run.
     - tests/test_legs.py test_every_finger_is_stronger_than_all_below_it;
       driver_pullup and driver_pulldown at every corner.

5  Review of the driver pull-up
===============================

The pull-up rework was written as a proposal before any design work, with a
PMOS pull-up chosen among four candidates. One fresh reader took only the
specification and that text, tried to break it with short decks on the kit's
models at the five corners, and found eleven faults. The first was decisive,
so the design went ahead with NMOS followers whose pad-side diffusions are
shared by finger pairs (design failures, section 12.1).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R-P1
     - The proposal chose a PMOS pull-up, but the specification asks for
       NMOS pull-up legs.
     - serious
     - The pull-up stays NMOS followers with shared pad-side diffusions,
       trimmed to 626 fins a segment. Nothing is drawn, so the junction areas
       rest on the finger rows of the cell document.
     - runs/r6_pullup_span; return_loss and pad_capacitance at every corner.
   * - R-P2
     - A PMOS finger turns on if VDDQ ramps ahead of VDD or oe is unknown.
     - serious
     - Not applicable. A follower with its gate at 0 V stays off whatever
       VDDQ does, and the predriver outputs are at 0 V while VDD is down.
     - Reasoned only.
   * - R-P3
     - Pad undershoot puts more than 0.735 V across pad devices at the fast
       corners.
     - serious
     - In a 40-bit write the pad falls to -17.1 mV and the largest terminal
       pair is 0.752 V. The rule for pad devices is VDDQ at DC and 0.77 V in
       transients (datasheet, section 2).
     - runs/pullup_review (write_stress.py) at ff_hot and ff_cold.
   * - R-P4
     - Rise and fall run through different device types in the PMOS design.
     - minor
     - Not applicable. Both edges keep NMOS output devices.
     - Reasoned only.
   * - R-P5
     - No order is given between oe falling and odt rising.
     - minor
     - The logic registers both on one edge and masks odt while a write holds
       oe (datasheet, section 3.2). odt leading oe by 200 ps draws 213 fC more
       from VDDQ in one segment at ff_cold.
     - runs/pullup_review (turnaround.py) at ff_cold and ss_hot.
   * - R-P6
     - The PMOS bulk tie is not given.
     - minor
     - Not applicable. Every follower and pull-down has its bulk on vss.
     - Reasoned only.
   * - R-P7
     - The ODT is not linear and the bias of the return-loss bench is not
       stated.
     - minor
     - The pad bench judges the row at the read eye centre, 0.175 V, and
       prints 0 V and VDDQ/2 beside it. At the high level it misses (E4).
     - return_loss; runs/pullup_review (incremental.py). Open as
       pad_high_level.
   * - R-P8
     - The pull-up's small-signal impedance at the high level differs from
       its V/I.
     - minor
     - The impedance rows are V/I. Six segments have 6.1 to 12.5 ohm of
       incremental resistance at VDDQ/2, and the lane simulates the
       transistors.
     - runs/pullup_review (incremental.py).
   * - R-P9
     - The ZQ code lands near the major carry.
     - minor
     - At ss_hot the code is 64, on the carry, where the 4-fin step has a
       mismatch sigma of 2.9 to 7.0 fins, so a reversal costs 1 to 2 LSB.
       Thermometer fingers would break the binary code contract.
     - runs/pullup_review (carry.py). The offset bench was not rerun.
   * - R-P10
     - The proposal's segment table did not reproduce.
     - minor
     - Superseded by the record of the design as built.
     - runs/r6_pullup_span.
   * - R-P11
     - The regulated rail was rejected for a reason that also applies to the
       PMOS.
     - minor
     - The rail stays rejected for the charge pump that it needs above the
       0.665 V supply. The PMOS is rejected because the specification calls
       for NMOS legs.
     - Reasoned only.

6  Review of the calibrated slice
=================================

The landed slice (logic, model, pad, wire-load study, faults and IBIS) was read
as a design review, with short single-corner decks on the leaf cells, and the
lane was rerun on cases that its training never saw. Items E are in the
design, items V in the benches, logic and documents.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Item
     - Failing case
     - Severity
     - Fix or status
     - Covered by, or open as
   * - E1
     - The pull-up's impedance follows the supply, about 9 % per 10 mV at
       ss_cold (238.9 ohm a segment at 0.665 V, 260.2 ohm at 0.655 V), so a
       15 mV droop after ZQ leaves 36 to 44 ohm. Every bench runs ZQ and
       measures at one static VDD.
     - serious
     - Measured, not fixed. The pad bench re-measures both legs 10 mV below
       the corner's supply with the codes of a ZQ run at the corner's
       supply. The candidates are recorded with their figures (design
       failures, section 4.8). More series resistance buys about a tenth of
       the drift for the pad capacitance left, and a gate rail above VDD is
       an architecture change for the next round.
     - pad.pullup_drift_pct and pad.pulldown_drift_pct at every corner;
       tests/test_pad.py. Open as review_e1_supply_drift.
   * - E2
     - The receiver offset after trim misses for two causes that one trim
       cannot fix: weak-inversion trim sinks with gaps at the major carries,
       and two samplers whose offsets differ by up to 8.6 mV, doubled by the
       comparator's low gain at ss_hot. The offset bench ran at tt only.
     - serious
     - Fixed in the design. rx_comp's trim is four binary elements and three
       thermometer segments, each over a source resistor, monotonic on every
       seed at every corner (design failures, section 9.1). Its units run in
       weak to moderate inversion, not strong, and its LSB is just over 1 mV
       when hot (review_e2_trim_units). Each sampler has
       its own 5-bit trim, set at its own flip after the comparator's trim at
       the mean of its two samplers' flips (section 9.2). The offset bench
       runs in CI at every corner from DC sweeps and sampler-only decisions.
     - rx_offset, strobe_offset, zq_mismatch, rx_offset_seeds and
       rx_offset_mismatch_acts at every corner; runs/rx_comp_trim,
       tests/test_trim.py, tests/test_offset.py and the logic bench's
       sampler_split and sampler_beyond_range scenarios. The rows not met
       stand in signoff/pending with their figures.
   * - E3
     - The comparator's loop gain does not track, and training can scan into
       hysteresis: at ff_cold with rscale 1.2 it shows 5.9 mV at 0.13 V and
       25.4 mV at 0.113 V (DAC code 0). The reset Vref window is the whole
       DAC.
     - serious
     - Fixed. rx_comp's loads are resistors in parallel with triode NMOS on
       the tail's bias node, which track the devices (design failures,
       section 10.1). The reset window of register 11 is codes 14 to 42, 0.14
       to 0.22 V over the supply range, because mismatched seeds still held
       several mV of hysteresis at 0.13 V when cold (section 9.6). The
       comparator deck judges hysteresis at 0.13 V, 0.17 V, 0.22 V and vcal.
     - comparator_hysteresis; the offset bench's residual at both ends of the
       window; runs/crossed/comparator.txt; tests/test_comparator_deck.py.
   * - E4
     - The ODT is not linear at the read's high level, where half of the read
       bits sit, and return loss is judged where it passes: 13.02 dB at
       0.175 V but 9.96 dB at 0.30 V at ss_cold.
     - serious
     - Fixed. Each pull-down finger carries 12000 ohm x fin in series, about
       two thirds of the leg, on a wider device, and six segments show 41.5
       to 43.2 ohm of incremental resistance at the read's high level. The
       pad bench takes the high level from a DC solve of the DRAM driver
       into the ODT and judges return loss as the worst over 0.1 to 4 GHz
       and over bias points from 0 V to that level (design failures, section
       4.7). The lane's read eye at ss_cold narrowed with it, and the model's
       read width missed the lane's by 20.21 % against 20 % until the model
       held rx_comp's input beyond its knees (section 7.6; 15.96 % in a lane
       run at ss_cold).
     - return_loss over the read swing at every corner; tests/test_pad.py;
       model_read_width at every corner. The logic bench's zq_chop check,
       which compared pull-down codes found against different pull-up codes
       on the new pull-down's tables, now judges them at the same pull-up
       code (design failures, section 4.7).
   * - E5
     - The strobe's duty-cycle distortion is mismatch, 4.5 to 16.4 ps over
       four seeds, and no trim corrects it. Sizing alone would need about 26
       times the fins, and four seeds understate the tail.
     - serious
     - Fixed. clk_buf has a signed duty trim on the clkb chain alone,
       pull-up units on its second stage for positive codes and late units
       on its third for negative ones (design failures, section 6.5). Read
       training finds the falling samplers' edges by stepping the duty code
       at both ends of the rising samplers' own run and sets the code from
       their mean. The blocks measure both samplers' decision instants
       against the duty code at each corner for the model and the logic
       testbench. The strobe bench judges dcd_ps at the code the same loop
       picks on each of twelve seeds, at eight eye positions across a delay
       step, and adds the worst seed's whole path with the strobe
       comparator's offset. On working trees of 2026-12-21 it read 1.44
       (ff_hot) to 2.99 ps (tt) over the five corners. The trim reaches
       less than the 25 ps aimed at (16.6 ps at +63 at tt on the worst
       seed), its largest step is 2.06 ps at ss_hot, it adds 16.9 ps to the
       path and the bench costs 32 to 38 CPU minutes a corner.
     - strobe_duty at every corner (strobe bench prints each seed's codes and
       offsets from its window centres); tests/test_strobe.py,
       tests/test_duty.py; the logic bench's duty_late, duty_early and
       duty_beyond_range scenarios. Open as review_d5_duty_trim and
       strobe_cpu.
   * - E6
     - A supply droop after training moves the sampling instant past its row:
       the tt lane trained at 0.700 V and run at 0.680 V read 0 errors of 254
       bits, but sampled 15.0 ps (rising) and 12.6 ps (falling) from the eye
       centre.
     - serious
     - Not fixed. By the plan it is an architecture change with its own
       review in a later round: a shorter fixed strobe path, a matched delay
       in the DQ path, or retraining that tracks drift. The lane bench can
       train above the supply it runs at (make lane_droop). At ss_hot,
       trained at 0.680 V and run at 0.665 V, both samplers moved 11.2 to
       11.4 ps late (0.74 to 0.76 ps/mV) against a run with no droop, to
       6.9 ps (rising) and 6.5 ps (falling) from the eye centre, with 0
       read and 0 write errors of 254 bits and 14.1 mV less read eye.
       Extrapolated, the 10 ps row is reached at about 19 mV of droop.
     - The lane run with a droop and its control run at ss_hot
       (runs/lane_droop), on the sources of 95c1f4c with the droop option.
       Open as review_d4_strobe_supply.
   * - V1
     - Training that ends with an error flag still feeds every bench: with the
       ZQ slip the flag is 0x2 and every code 0, yet the model bench passes
       model_read_eye_height at three corners.
     - serious
     - Fixed. The lane and model benches print code_error (the error word,
       with the trim error word from bit 8), and the pad and ibis benches do
       the same for their ZQ runs, while every figure is still printed.
     - lane_code_error, model_code_error, pad_code_error and ibis_code_error;
       tests/test_lane.py and tests/test_pad.py. The fault
       zq_quarter_extra_zero now fails driver_pullup on the pad bench with
       code_error 2 at tt.
   * - V2
     - logic.reset_checked_bits is a constant: the testbench prints the
       literal 292, so logic_reset_checked cannot fail.
     - minor
     - Fixed. The testbench counts the bits that the reset test examined
       (373 with the sampler trims).
     - logic_reset_checked; tests/test_logic.py compares the count with the
       output widths of the top's source.
   * - V3
     - The model's noise is assumed, not simulated: 1 mV rms at the
       comparator input against 1.35 mV input-referred from a .noise run of
       rx_comp at tt, and the 1 ps rms of jitter has no simulation behind it.
     - minor
     - Fixed for the noise. The model bench runs .noise on rx_comp at each
       corner and prints noise_mv (design failures, section 7.5). The jitter
       stays an assumption and is printed as jitter_assumed_ps.
     - model_read_margin (stretch); tests/test_model.py.
   * - V4
     - The eye search's top-end guard is never exercised: deleting the guard
       at the top code of the delay scan leaves every scenario passing.
     - minor
     - Fixed. The short_line_top scenario cuts the widest window at delay code
       127 with code 0 failing on the next scan. With the guard deleted it
       counts 105 codes against 84.
     - logic_bench; the planted fault eye_top_end_guard.
   * - V5
     - The strobe delay table is a three-parameter fit through exactly three
       codes, whose residual is zero by construction, and the held-out code is
       never bounded or printed.
     - minor
     - Fixed. The strobe bench fits the table as the model does and prints
       delay_table_error_ps, the largest error at 19 held-out codes of the
       sweep, against a bound of 2 ps, half the delay step's limit: 0.77 to
       1.21 ps over the five corners on working trees of 2026-12-21.
     - The strobe bench at every corner; tests/test_strobe.py.
   * - V6
     - A new user cannot follow the main job: make lane ran 29 minutes with
       nothing on the terminal but the signoff command, and the README says
       neither where results land nor how to plot them.
     - minor
     - Not fixed in the README at the time of this table.
     - No run. Open as review_v6_main_job.
   * - V7
     - The datasheet read as a design log and was partly stale: a one-off
       ss_cold table disagreed with the CI figures, a line denied runs that
       the named CI run made, and the tt eye plot named another commit than
       its text.
     - minor
     - Fixed. The datasheet keeps the design and the figures of the CI run of
       commit 51fd719, and its history moved to the design failures (section
       12). The eye plot's caption defers to the run named in the plot.
     - Each figure kept was checked against runs/ci/table.md and values.csv,
       or against the runs/ folder that the datasheet names.
   * - V8
     - The write lane's crosstalk phase is not controlled: the write
       neighbours switch on the bench's start grid while the victim leaves its
       pad about 5 UI plus 16 to 39 ps later, and a docstring says bit k
       leaves the pad at start + k UI.
     - minor
     - Fixed. The lane's write first runs its preamble with the neighbours
       held low and takes the victim's mid-swing crossing at its pad. The
       neighbours then switch in phase with that crossing at the controller
       pads, within a few ps of the model's phase modulo a UI, and the write
       run prints their measured phase (write_phase_ps). The serialiser drive's docstring
       states the grid of its streams and leaves the pad's timing to be
       measured. The ibis bench keeps the start grid in both of its write
       decks, so its comparison is unchanged. At ss_hot the victim reaches
       its pad 682.9 ps after the grid and the neighbours follow it by
       5.1 ps. The write eye there is 163.0 mV and model_write_height
       14.6 %, against 174.6 mV and 7.7 % with the start grid in the CI run
       of commit 5974751. The other corners have not run with this phase.
     - tests/test_lane.py (pad crossing, neighbour phase in both orders,
       neighbour start, serialiser streams); the control lane run at ss_hot
       and the run with a droop (runs/lane_droop).
   * - V9
     - A static read preamble alone loses a burst's first bits at ss_hot: the
       strobe path is several UI longer than the data path.
     - minor
     - Documented in the datasheet, sections 5.1 and 8.1: 16 UI of toggling
       strobe.
     - No run.

7  Review of the plan for the repairs
=====================================

One fresh reader took the specification, the plan, the findings of section 6
and the repair work that follows from them, and hunted for faults between
them, reading only. The plan was changed before the repairs were made.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Item
     - Failing case
     - Severity
     - Fix or status
     - Covered by, or open as
   * - Q1
     - The duty loop needs per-sampler windows that the logic cannot see: the
       PRBS31 checker mixes the two samplers' errors, and one delay step
       leaves each centre known only to about 4.9 ps against 3 ps.
     - serious
     - Fixed. Each sampler has its own checker with a 31-bit history on its
       half-rate stream, and the falling samplers' edges are found by
       stepping the duty code at fixed delay codes, so only the rising
       sampler's edges are quantised to a delay step.
     - The logic bench's duty scenarios; tests/test_duty.py compares the
       logic with its Python twin on shared cases; strobe_duty.
   * - Q2
     - Setting the duty code after the eye search leaves the delay off
       centre: a seed with 16.2 ps of skew at ss_hot leaves both samplers
       about 8 ps off their own centres, 14.6 ps with the centring figure.
     - serious
     - Fixed. The duty code brings the falling window onto the rising
       samplers' run, and the delay is then set to that run's centre. The
       logic bench checks each sampler within 3 ps of its own window centre
       after 16 ps of error either way, and the strobe bench prints each
       seed's offsets from its window centres at its trained codes.
     - duty_late and duty_early on the logic bench; strobe_duty.
   * - Q3
     - A periodic ZQ run on the present sequencer drops bursts: reads are
       ignored and writes gated off without a flag while it runs, and its cal
       opens all nine receivers.
     - serious
     - None in this round, by the plan. A later change gives the ZQ comparator
       its own cal, drives the replica from its own code ports and updates the
       pads' codes from a shadow register.
     - No test. Open as review_q3_periodic_zq.
   * - Q4
     - Half of the pull-down leg in its resistor still misses 12 dB (11.5 to
       11.9 dB at the high level at ss_cold) and leaves no capacitance for the
       pull-up.
     - serious
     - Planned: 44 ohm or less incremental at the read's high level with
       C_comp no higher than 472 fF at the slow corners. Not built.
     - Open as pad_high_level.
   * - Q5
     - The benches' CPU bounds could not hold: the offset bench costs 117 s a
       seed, and twelve seeds of the strobe bench about 25 CPU minutes a
       corner, so CI would reach about 406 CPU minutes.
     - serious
     - Planned: the offset bench judged from DC sweeps and a sampler-only
       deck, the strobe bench from per-seed duty tables of the clock half.
       Not built. The offset bench stays outside CI.
     - Open as ci_cpu_budget, argent_dq:spec:rx_offset,
       argent_dq:spec:strobe_offset and argent_dq:spec:zq_mismatch.
