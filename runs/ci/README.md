# CI run of commit 95c1f4c

`bash .ci/run` ran in a clean clone of the sources of commit 95c1f4c with shared/ beside it,
an empty HOME and CI=true, on the 8-core machine of this workplace, with no
other job on the machine. The build wrote the IBIS file, which signoff's
rebuilt check found equal to the committed one, the tests passed (512), and
`signoff run -j 8 signoff/argent_dq.toml` ended with SIGNOFF OPEN, every failure on the pending list, and exit 0.
The run was made on these sources while they stood as an earlier commit that
did not land; 95c1f4c holds the same sources with no other change.

CI took 112 minutes of wall time and 699.3 CPU minutes, against an aim of 60
minutes, a bound of 90 and a CPU budget of 180. The fault check caught four of the five faults it planted and missed vref_top_decimal, a listed miss in signoff/pending; the layout fault runs only in a release run.

The offset bench ran in CI at every corner for the first time and met its five
rows (runs/offset, section 3). Every lane, model, pad, comparator, logic and
flow row is met, and code_error is 0 at every corner of the lane, model, pad
and ibis benches.

The wall time has three parts. The set-up, build, IBIS file and tests took
about 6 minutes. signoff starts its runs in the order of the rows of the
limits file, so with eight jobs the five lanes (45 to 51 CPU minutes each)
shared the machine with the comparator, offset, strobe, model and ibis
benches, and the flow, whose rows come last, started 57 minutes into the
sign-off. The fault check followed the spec check. The table gives the wall
seconds of each bench run, from the file times in its run folder.

The spec check took 5144 s and the fault check 1264 s. The only row missed is
strobe_duty (15.16 ps at ss_hot), which stands in signoff/pending.
figures_95c1f4c.txt holds the worst figure of every row from signoff's
report.json, and bench_times_95c1f4c.txt the wall seconds of each bench run,
as .ci/run printed them. table.md and values.csv are signoff's per-corner
table and figures of the earlier CI run of commit 5974751.
