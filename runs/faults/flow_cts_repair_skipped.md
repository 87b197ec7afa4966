# Layout fault flow_cts_repair_skipped

The layout fault tests/faults/flow_cts_repair_skipped.patch adds
`SKIP_CTS_REPAIR_TIMING = 1` to logic/flow/config.mk. In this flow the
repair_timing call after clock tree synthesis is the only hold repair, because
global-route repair is skipped and the floorplan repair fixes setup alone. The
routed logic then keeps its hold misses, and row flow_hold must fail. The
[[fault]] entry in signoff/argent_dq.toml names it with fails = "spec:flow_hold".
It carries release = true, so signoff plants it only in a `--release` run:
one flow run costs about 110 CPU minutes and 35 wall minutes, and CI with a
second flow in its fault phase would pass 90 minutes of wall time.

## 1 Trial

The trial was run once, outside `signoff run`. The working tree was copied to
/tmp/faulttrial with rsync (tracked and untracked files, no .git), build/venv
and build/netlist were linked, the patch was applied with `patch -p1`, and

    build/venv/bin/python bench/flow.py

was run in the copy. The flow completed through detailed routing and the
final report. The slack step then stopped, because the flow had not been asked
for 6_final.sdc (since fixed in argent_dq/flow.py). That target was made and
the two slack steps were run on the same database with the functions of
argent_dq/flow.py. The final run of the clean configuration ran at the same
time on the same machine.

The figures of the faulty copy and of the clean run are listed below. CPU and
wall minutes are the sums over the flow's step logs.

| Figure                  | Faulty copy       | Clean run        | Limit      |
|-------------------------|-------------------|------------------|------------|
| flow.hold_slack_ps      | -53.65 ps (slow)  | 15.38 ps (fast)  | at least 0 |
| flow.setup_slack_ps     | 8.25 ps (slow)    | 2.48 ps (slow)   | at least 0 |
| flow.route_violations   | 0                 | 0                | at most 0  |
| Hold slack, other corner | -30.79 ps (fast) | 47.04 ps (slow)  |            |
| Instances               | 19,608            | 20,376           |            |
| CPU minutes             | 112.9             | 114.4            |            |
| Wall minutes            | 41.4              | 42.2             |            |

The faulty flow completed and printed every figure, and flow_hold fails on a
negative slack at both corners.
