# CI run of commit 5974751

`bash .ci/run` ran in a clean clone of commit 5974751 with shared/ beside it,
an empty HOME and CI=true, on the 8-core machine of this workplace, with no
other job on the machine. The build wrote the IBIS file, which signoff's
rebuilt check found equal to the committed one, the tests passed (410), and
`signoff run -j 8 signoff/argent_dq.toml` ended with SIGNOFF OPEN, every
failure on the pending list, and exit 0. table.md and values.csv are signoff's
own table and figures from that run.

CI took 102 minutes of wall time and 547.5 CPU minutes, against an aim of 60
minutes, a bound of 90 and a CPU budget of 180. Every figure of the lane,
model, pad, comparator, strobe, channel, IBIS, logic and strobe gate rows
equals that of the CI run of commit 51fd719 (values.csv compared row by row),
and the flow adds flow_setup 2.48 ps, flow_hold 15.38 ps and flow_route 0,
all met. The fault check caught three of the four faults it planted and missed
vref_top_decimal, a listed miss in signoff/pending. The layout fault
flow_cts_repair_skipped is planted only in a release run.

The wall time has three parts. The set-up, build, IBIS file and tests took
about 6 minutes. signoff starts its runs in the order of the rows of the
limits file, so the flow, whose rows come last, started about 40 minutes in
and ran 35 minutes on four threads, most of it detailed routing, with the
machine otherwise idle (4539 s for the spec check). The fault check then took
1261 s, because each fault reruns its bench one corner at a time and the two
model faults take five model runs each.

The table gives the wall seconds of each bench run, from the file times in its
run folder, with eight running side by side.

| Bench | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| lane | 2660 | 2510 | 2701 | 2689 | 2821 |
| model | 724 | 608 | 614 | 461 | 429 |
| strobe | 423 | 407 | 459 | 456 | 508 |
| ibis | 402 | 371 |  |  | 464 |
| pad | 79 | 79 | 111 | 96 | 111 |
| comparator | 111 | 105 | 128 | 101 | 106 |
| flow | 2112 |  |  |  |  |
| logic | 391 |  |  |  |  |
| strobe_gate |  |  | 269 |  |  |
| channel | 24 |  |  |  |  |

The flow bench printed 110.5 CPU minutes.
