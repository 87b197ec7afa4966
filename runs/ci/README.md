# CI run of commit 743d334

`bash .ci/run` ran in a clean clone of commit 743d334 with shared/ beside it,
an empty HOME and CI=true, on the 8-core machine of this workplace, while the
wire-load study (runs/wire2x) ran beside it. The tests passed (314), the
build ran, and `signoff run -j 3 signoff/argent_dq.toml` ended with SIGNOFF
OPEN, every failure on the pending list. table.md and values.csv are
signoff's own table and figures from that run.

CI took 86 minutes of wall time and 296.5 CPU minutes, over its budget of
180. The run of commit 17aae5a just before it, alone on the machine, gave the
same figures in 75 minutes and 259.9 CPU minutes; it differed from 743d334 in
a shared helper for the benches' printing, the testbench's table load and the
pending list, and its only failure was the model fault, which 743d334 lists as
pending. The table gives the CPU minutes that each bench printed at each corner
in that unshared run. The faults, the logic, comparator, strobe gate and
channel benches and the build and tests make up the rest.

| Bench | tt | ss_hot | ss_cold | ff_hot | ff_cold | Sum |
|---|---|---|---|---|---|---|
| lane | 27.0 | 25.0 | 26.8 | 26.1 | 27.9 | 132.8 |
| model | 8.4 | 7.8 | 9.1 | 9.0 | 10.1 | 44.5 |
| strobe | 3.6 | 4.0 | 5.2 | 3.8 | 4.3 | 20.9 |
| pad | 1.0 | 0.7 | 0.9 | 0.5 | 0.9 | 4.0 |

