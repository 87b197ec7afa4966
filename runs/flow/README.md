# Logic flow runs

The logic (argent_dq_logic, about 18,700 cells after synthesis) goes through
the stock ORFS flow on asap7 with the settings of logic/flow/config.mk and the
constraints of logic/flow/constraint.sdc. bench/flow.py runs it from clean in
build/flow and times the final database at the slow and the fast Liberty corner
with logic/flow/final_slack.tcl. The runs below were made while the settings
were chosen. Every run used four threads on a machine of 8 cores that was
shared with transistor benches, so the CPU minutes carry some contention.

## 1 Settings

The trial runs and their settings are listed below. Each ran in its own folder
under build/flow_trials, which is not kept.

| Run   | Utilisation | Density | Placement             | Other                                                    |
|-------|-------------|---------|-----------------------|----------------------------------------------------------|
| t1    | 40 %        | 0.50    | timing, routability   | RTL before the FIFO fix                                  |
| t2    | 40 %        | 0.50    | timing, routability   | core inputs with 50 ps minimum delay                     |
| t3    | 35 %        | 0.45    | plain                 | metrics skipped                                          |
| t4    | 45 %        | 0.60    | plain                 | metrics skipped                                          |
| t5    | 35 %        | 0.45    | plain                 | core inputs 150 ps minimum, detailed route reuses access |
| t6    | 35 %        | 0.45    | plain                 | as t5 with ABC_AREA = 1                                  |
| t7    | 35 %        | 0.45    | plain, 1 site padding | as t5                                                    |
| final | 35 %        | 0.45    | plain, 1 site padding | logic/flow/config.mk, PRBS checker fix                   |

## 2 Cost

The cost of each run up to the end of global routing, and of its pin access,
is listed below. Only the final run went on to the end.

| Run | CPU min to global route | Wall min | Pin access CPU min | Instances at routing | Hold buffers | How it ended                                |
|-----|-------------------------|----------|--------------------|----------------------|--------------|---------------------------------------------|
| t1  | not reached             |          |                    |                      |              | stopped in placement (FIFO write at -10.7 ps) |
| t2  | 31.5                    | 20.8     | 18.9               | 21,208               | 2,136        | stopped in the second pin access            |
| t3  | 26.1                    | 15.6     | 18.2               | 22,907               | 2,082        | stopped in detailed routing                 |
| t4  | 28.8                    | 16.3     | 21.3               | 22,519               | 1,995        | stopped in detailed routing                 |
| t5  | 21.5                    | 17.9     | 12.1               | 21,663               | 838          | stopped in detailed routing                 |
| t6  | not reached             |          |                    |                      |              | stopped after synthesis (19,826 cells)      |
| t7  | 9.8                     | 10.1     | 0.9                | 21,861               | 977          | stopped in detailed routing (PRBS checker at -10.0 ps after CTS) |
| final | 7.5                   | 5.8      | 0.8                | 21,471               | 768          | completed                                   |

Pin access groups the cells of a row that abut and searches their access
patterns together. With cells placed side by side this took 12 to 21 CPU
minutes a pass, and the stock flow runs it twice (global and detailed
routing). One site of padding on each side leaves every cell in a group of its
own, and the pass then took under one CPU minute.

## 3 Final run

`signoff sim signoff/argent_dq.toml flow` ran the flow from clean on commit
8cc7004, with the two `make lane_10g` reads (two ngspice runs) sharing the
machine. Its figures are listed below. CPU and wall minutes are the sums over
the flow's step logs.

| Figure                            | Value     | Corner |
|-----------------------------------|-----------|--------|
| flow.setup_slack_ps               | 2.48 ps   | slow   |
| flow.hold_slack_ps                | 15.38 ps  | fast   |
| flow.route_violations             | 0         |        |
| Setup slack at the fast corner    | 224.58 ps | fast   |
| Hold slack at the slow corner     | 47.04 ps  | slow   |
| Instances, taps and fillers apart | 20,376    |        |
| CPU minutes                       | 112.2     |        |
| Wall minutes                      | 34.7      |        |

Detailed routing took 102.1 of the 112.2 CPU minutes (27.1 wall minutes), in
four passes that left 3827, 368, 116 and 0 violations. The first pass took
39.1 CPU minutes and 6.8 GB on a machine that was otherwise lightly loaded,
so the cost is the router's own and not contention. Everything before
detailed routing took 7.6 CPU minutes. The worst setup path at the slow
corner runs from fifo.gather[1] to the capture enable of fifo.partial, at
2 GHz. An earlier run of the same settings on the working tree, ended by hand
at its slack step, gave the same slack and violations.

## 4 Detailed routing on eight threads

argent_dq/flow.py runs the stages up to global routing on config.mk's four
threads and detailed routing on eight, since the flow runs last in CI with the
machine otherwise idle. The database of global routing (5_1_grt.odb) from the
CI run of commit 5974751 was routed again with the same configuration and
NUM_CORES=8 (`make -C /opt/orfs/flow DESIGN_CONFIG=logic/flow/config.mk
WORK_HOME=... FLOW_VARIANT=base NUM_CORES=8 route`), on a machine shared with
transistor benches. Its four passes left 3827, 368, 116 and 0 violations, as
the four-thread run did, its wire length per layer was the same, and
5_2_route.odb was byte for byte equal to the four-thread one (cmp). Global
placement keeps four threads, because its result can depend on the count.

## 5 Run with the sampler trims

`signoff sim signoff/argent_dq.toml flow` ran on the working tree of 21
December 2026, with the logic's sampler trim loops, registers 17 to 19 and the
chopped ZQ loop, and detailed routing on eight threads, on a machine shared
with transistor benches. Its reset Vref window was codes 7 to 45; the window's
reset constants changed afterwards.

| Figure                            | Value     | Corner |
|-----------------------------------|-----------|--------|
| flow.setup_slack_ps               | 10.03 ps  | slow   |
| flow.hold_slack_ps                | 14.54 ps  | fast   |
| flow.route_violations             | 0         |        |
| Instances, taps and fillers apart | 21,798    |        |
| CPU minutes                       | 114.9     |        |
| Wall minutes                      | 43.0      |        |

Detailed routing took 102.9 CPU minutes and 30.7 wall minutes on the loaded
machine.
