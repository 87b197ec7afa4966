# CI run of commit 4db0254

`bash .ci/run` ran in a clean clone of commit 4db0254 with shared/ beside it,
an empty HOME and CI=true, on the 8-core machine of this workplace, with no
other job on the machine. The build started the logic's flow in the
background, wrote the IBIS file, which signoff's rebuilt check found equal to
the committed one, and the tests passed (683). `signoff run -j 8
signoff/argent_dq.toml` ended with SIGNOFF OPEN and .ci/run with exit 0.
signoff_4db0254.txt holds signoff's lines of the run, table.md and values.csv
its per-corner table and figures, figures_4db0254.txt the worst figure of each
row from report.json, and bench_times_4db0254.txt the wall seconds of each
bench run with the check times, as .ci/run printed them.

CI took 97 minutes of wall time and 706.7 CPU minutes. The spec check took
4996 s and the fault check 527 s. The strobe bench, with the duty trim's
twelve seeds, took 1231 to 1386 s of wall time a corner.

Every one of the 54 spec items passed, among them strobe_duty (worst 2.988 ps,
at tt), model_read_width (worst 15.96 %, at ss_cold), model_write_height
(19.74 %), read_sample_centring (9.61 ps), return_loss (12.84 dB), and the
logic bench with no miss. The stretch row model_read_margin read 0.204 UI at
ss_hot at worst against 0.3. The fault check caught four of its five faults;
vref_top_decimal is the listed miss, since the model bench stops in the Vref
table's span check at every corner before it prints a figure.

figures_95c1f4c.txt and bench_times_95c1f4c.txt are the same records of the
earlier CI run of commit 95c1f4c (112 minutes, 699.3 CPU minutes, SIGNOFF
OPEN), which runs/lane_droop compares against. The records of the run of
commit 0b251a2 (92 minutes, SIGNOFF FAIL) are in the history of this folder.
