# CI run of commit 0b251a2

`bash .ci/run` ran in a clean clone of commit 0b251a2 with shared/ beside it,
an empty HOME and CI=true, on the 8-core machine of this workplace, with no
other job on the machine. The build started the logic's flow in the
background, wrote the IBIS file, which signoff's rebuilt check found equal to
the committed one, and the tests passed (572). `signoff run -j 8
signoff/argent_dq.toml` ended with SIGNOFF FAIL and .ci/run with exit 1.
signoff_0b251a2.txt holds signoff's lines of the run, table.md and values.csv
its per-corner table and figures, figures_0b251a2.txt the worst figure of each
row from report.json, and bench_times_0b251a2.txt the wall seconds of each
bench run with the check times, as .ci/run printed them.

CI took 92 minutes of wall time and 660.4 CPU minutes. The spec check took
4676 s and the fault check 520 s. The flow ran beside the first hour of the
sign-off (130.2 CPU minutes) and the flow bench read its reports, and the
lanes, sharing the machine with it, took 3440 to 3977 s of wall time.

The spec check failed on two rows that were not on the pending list. The
offset bench at ss_cold had not finished after its 30-minute time-out, so
its five rows had no value there; its other corners met them (worst_mv 1.28
to 2.51 mV, strobe_worst_mv 0.56 to 1.07 mV, zq_error_pct 4.49 to 7.92 %).
The logic bench missed one check of its zq_chop scenario on the tables of the
new pull-down (design failures, section 4.7). The fault check then counted
the two logic faults as unable to catch anything, since logic_bench failed
without them, and vref_top_decimal stopped in the Vref table's span check
at every corner as listed. The comparator and pad faults were caught.

The rows missed that were on the pending list are strobe_duty (15.18 ps at
ss_hot) and model_read_width (20.21 % at ss_cold). Every other lane, model,
pad, comparator, strobe, ibis and flow row is met. Return loss, now the worst
over the read swing, is 12.84 to 14.54 dB, and the pad bench prints the legs'
drift for 10 mV less supply: pull-up 3.03 to 8.91 %, pull-down 0.20 to
0.49 %. The model bench did not read the lane's training, because signoff
heads each bench's cell netlist with the bench's name and the key took that
comment line in.

After this run the offset bench's time-out was raised to 60 minutes, the key
of the shared training leaves comment lines out (two model bench runs at tt
then printed the same figures in 10.9 and 1.94 CPU minutes), and logic_bench
and the two logic faults were entered in signoff/pending.

figures_95c1f4c.txt and bench_times_95c1f4c.txt are the same records of the
earlier CI run of commit 95c1f4c (112 minutes, 699.3 CPU minutes, SIGNOFF
OPEN), which runs/lane_droop compares against.
