# CI run of commit 726f145

`bash .ci/run` ran in a clean clone of commit 726f145 with shared/ beside it,
an empty HOME and CI=true, alone on the 8-core machine of this workplace. The
tests passed (319), the build ran, and `signoff run -j 3 signoff/argent_dq.toml`
ended with SIGNOFF OPEN, every failure on the pending list. table.md and
values.csv are signoff's own table and figures from that run.

CI took 60 minutes of wall time and 242.4 CPU minutes, over its budget of 180.
Every figure equals that of the CI run of commit 743d334 except the model's read
margin, which moved by up to 0.004 UI. The fault check caught three of the four
planted faults, the model fault zq_quarter_extra_zero among them, and missed
vref_top_decimal, which is a listed miss in signoff/pending.

The table gives the CPU minutes that each bench printed at each corner, with
three benches running side by side. The fault check (938 s of wall time), the
logic, comparator, strobe gate and channel benches and the build and tests make
up the rest.

| Bench | tt | ss_hot | ss_cold | ff_hot | ff_cold | Sum |
|---|---|---|---|---|---|---|
| lane | 25.0 | 23.3 | 24.9 | 25.5 | 29.2 | 127.9 |
| model | 5.4 | 5.0 | 4.8 | 4.5 | 5.1 | 24.9 |
| strobe | 4.4 | 5.3 | 4.5 | 3.9 | 4.6 | 22.7 |
| pad | 0.8 | 0.7 | 1.1 | 0.7 | 1.0 | 4.4 |
