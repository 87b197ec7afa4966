# CI run of commit ee790a1

`bash .ci/run` ran in a clean clone of commit ee790a1 with shared/ beside it,
an empty HOME and CI=true, on the 8-core machine of this workplace, with no
other job of this project on the machine. The build started the logic's flow
in the background, wrote the IBIS file, which signoff's rebuilt check found
equal to the committed one, and the tests passed (683). `signoff run -j 8
signoff/argent_dq.toml` ended with SIGNOFF OPEN and .ci/run with exit 0.
signoff_ee790a1.txt holds signoff's lines of the run, table.md and values.csv
its per-corner table and figures, and bench_times_ee790a1.txt the wall seconds
of each bench run with the check times, as .ci/run printed them.

CI took 108 minutes of wall time and 778.5 CPU minutes. The spec check took
5570 s and the fault check 640 s. The strobe bench, with the duty trim's
twelve seeds, took 1558 to 1674 s of wall time and 2094 to 2212 ngspice CPU s
a corner.

Every one of the 54 spec items passed. values.csv and table.md are the same,
byte for byte, as those of the CI run of commit 4db0254, and so are the 59
worst figures of report.json to the four significant figures that
figures_4db0254.txt keeps: strobe_duty
2.988 ps at tt, model_read_width 15.96 % at ss_cold, model_write_height
19.74 %, read_sample_centring 9.61 ps, return_loss 12.84 dB, and the logic
bench with no miss. The stretch row model_read_margin read 0.204 UI at ss_hot
at worst against 0.3. The fault check caught four of its five faults;
vref_top_decimal is the listed miss, since the model bench stops in the Vref
table's span check at every corner before it prints a figure.

The run of 4db0254 took 97 minutes and 706.7 CPU minutes (spec check 4996 s,
fault check 527 s; bench_times_4db0254.txt). Against it, the bench runs over
50 s took from 1 % less to 30 % more wall time in this run: the strobe bench
21 to 27 % more, and the logic bench, which runs no ngspice, the most.

figures_95c1f4c.txt and bench_times_95c1f4c.txt are the same records of the
earlier CI run of commit 95c1f4c (112 minutes, 699.3 CPU minutes, SIGNOFF
OPEN), which runs/lane_droop compares against. The records of the run of
commit 0b251a2 (92 minutes, SIGNOFF FAIL) are in the history of this folder.
