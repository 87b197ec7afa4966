# CI run of commit 24223a8

`bash .ci/run` ran in a clean clone of commit 24223a8 with shared/ beside it,
an empty HOME and CI=true, on the 8-core machine of this workplace. The tests
passed (239), the build ran, and `signoff run -j 3 signoff/argent_dq.toml` ended
with SIGNOFF OPEN, every failure on the pending list. table.md and values.csv are
signoff's own table and figures from that run.

CI took 51 minutes of wall time and 219.2 CPU minutes, over its budget of 180.
The table gives the CPU minutes that each bench printed at each corner. The
logic, comparator, strobe gate and channel benches and the build and tests make
up the rest.

| Bench | tt | ss_hot | ss_cold | ff_hot | ff_cold | Sum |
|---|---|---|---|---|---|---|
| lane | 28.5 | 26.4 | 28.4 | 30.9 | 34.0 | 148.2 |
| model | 6.2 | 6.7 | 6.8 | 6.0 | 6.4 | 32.1 |
| strobe | 4.3 | 4.5 | 5.4 | 4.7 | 5.8 | 24.7 |
| strobe_gate | | | 3.4 | | | 3.4 |

Every figure of this run equals, to the printed digit, that of a `signoff run`
of the same tree made just before in the working copy.
