# CI run of commit 51fd719

`bash .ci/run` ran in a clean clone of commit 51fd719 with shared/ beside it,
an empty HOME and CI=true, on the 8-core machine of this workplace. For its
first 35 minutes a run of the logic's OpenROAD flow on three threads shared the
machine. The build wrote the IBIS file, which signoff's rebuilt check found
equal to the committed one, the tests passed (340), and `signoff run -j 3
signoff/argent_dq.toml` ended with SIGNOFF OPEN, every failure on the pending
list. table.md and values.csv are signoff's own table and figures from that
run.

CI took 76 minutes of wall time and 286.0 CPU minutes, over its budget of
180. Every figure equals that of the CI run of commit 726f145, and the ibis
bench adds its rows at tt, ss_hot and ff_cold, all met. The fault check caught
three of the four planted faults and missed vref_top_decimal, which is a listed
miss in signoff/pending.

The table gives the CPU minutes that each bench printed at each corner, with
three benches running side by side. The fault check, the IBIS build, the logic,
comparator, strobe gate and channel benches and the build and tests make up the
rest.

| Bench | tt | ss_hot | ss_cold | ff_hot | ff_cold | Sum |
|---|---|---|---|---|---|---|
| lane | 24.9 | 22.8 | 24.8 | 28.8 | 31.4 | 132.8 |
| model | 5.8 | 5.3 | 4.8 | 4.3 | 4.7 | 25.0 |
| strobe | 4.7 | 5.1 | 5.9 | 5.3 | 4.1 | 25.2 |
| pad | 0.7 | 0.7 | 1.0 | 0.7 | 1.1 | 4.2 |
| ibis | 5.3 | 5.4 |  |  | 5.3 | 16.1 |
