# Varactor duty trim with its training loop, built and not landed

duty_trim_varactor.patch applies with `patch -p1` to the commit that adds
this folder. It holds a signed duty trim duty[6:0] in clk_buf, carried through
dqs_clock and dqs_rx, the blocks' table of both samplers' decision instants
against the duty code (duty_shift_fs.mem for the logic), the model's use of
the trained code, the logic's per-sampler PRBS checkers and window trackers
with the duty loop of read training, its Python twin argent_dq/duty.py with
shared cases in tests/cases/duty_loop, and a strobe bench that judges dcd_ps
at the duty code that the loop picks on each of twelve seeds. The design and
its attempts are in the design failures, sections 6.4 and 15.

The trim puts NMOS varactors on a chain of sixteen trim inverters behind the
second keepers of the clkb chain, 63 - duty units in all, each bit spread
evenly over the sixteen nodes, and the clk chain carries the code-0 load.

## 1  Figures

The strobe figures come from `signoff sim signoff/argent_dq.toml strobe
--corner C` with the patch applied, on a working tree of 2026-12-21. The tt
run read each duty code one strobe period after its change, and the bench
was then changed to read two periods after it, so only the ss_hot run is of
the bench as patched.

| Figure                                   | tt     | ss_hot |
|------------------------------------------|--------|--------|
| dcd_ps at the trained duty code (≤ 3)    | 2.82   | 2.85   |
| dcd at duty code 0, worst seed, ps       | 10.40  | 19.24  |
| Largest duty step, ps                    | 1.45   | 1.62   |
| Duty range, worst seed, ps               | ±79    | +88.0, -88.2 |
| Duty steps that go backwards             | 0      | 0      |
| Path delay at delay code 64, ps          | 825.7  | 1073.5 |
| Supply sensitivity, ps/mV                | -1.18  | -1.71  |
| Delay table error at held-out codes, ps  | 0.68   | 0.49   |
| Bench CPU, s                             | 1992   | 2292   |

Without the trim the path is 510 ps at code 64 and -0.74 ps/mV at tt. The
strobe gate bench at ss_cold with the trim counted 0 spurious, 0 missing and
0 div2 errors. The strobe bench was not run at ss_cold, ff_hot or ff_cold, and
the model, lane and logic benches were not run on transistor tables with the
patch.

The logic's loop ran in Icarus on the logic tests' synthetic tables
(`build/venv/bin/python bench/logic.py --tables tests/cases/logic_tables`):
17 scenarios with no miss, 380 reset bits examined with none unknown, and
spacing errors of 1.0 and 0.2 ps after 16 ps errors of each sign. Icarus took
619 CPU seconds against 316 before. Generic Yosys synthesis gave 12,800 cells
against 13,933, the stock flow's synthesis 20,095 against 19,672, and a flow
run routed 22,207 instances with setup slack 83.96 ps and hold slack 18.39 ps.

## 2  Why it did not land

The trim adds 316 ps to the strobe path at tt and 60 % to its supply
sensitivity, which worsens the open findings on the strobe supply (D4) and
on a droop after training (E6), and its bench takes about seven times the
5 CPU minutes a corner that CI's time bound leaves it. strobe_duty stays in
signoff/pending.
