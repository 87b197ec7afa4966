# Offset bench records

`make offset` runs bench/offset.py at each corner on 30 named seeds (4101 to
4130) and writes CORNER.txt here, with each seed's codes and residuals in
CORNER_seeds.txt. CI runs the same bench at every corner as the command bench
offset of signoff/argent_dq.toml, whose figures are the ones that count.

For each seed the bench draws a threshold shift for every transistor of the
DQ and strobe comparators, the two DQ samplers, dqs_buf, the zq_cal level and
the driver (15 mV over the square root of the fins). It runs the logic's
loops in Python on that seed's own measurements: the DQ comparator at the
mean of its searches to each sampler's flip, then each sampler's own trim,
the strobe comparator on the static decision of dqs_buf, the ZQ comparator at
VDDQ/4, then the pull-up and pull-down each searched straight and chopped.
Each sampler decision is one clock pulse of the mismatched sampler alone,
driven at the comparator's measured output common mode and differential. The
DQ receiver is judged at vcal and at both ends of the training window, through
both samplers, on upward and downward sweeps.

## 1 Runs with the window at 0.130 to 0.22 V

The table below lists the figures of each run. Each was made by
`build/venv/bin/python bench/offset.py --corner CORNER --folder
/tmp/offset/CORNER` on the working tree of 21 December 2026 (commit c7a1c94
with the rx_comp netlist of 07:46 UTC and the trimmed sampler of 07:49 UTC),
alone in its own process on a shared 8-core machine. CPU is the user and
system time of the whole run. tt and ss_hot ran the revision before ss_cold,
which took the trim move of each sweep in 10 steps instead of 40 and did not
retry a failed sweep, and ff_hot ran the last revision, whose dqs_buf sweeps
use the sparse solver.

| Corner | worst_mv | strobe_worst_mv | zq_error_pct | raw_sigma_mv | seeds | CPU s |
|---|---|---|---|---|---|---|
| tt | 2.97 | 0.56 | 4.49 | 4.37 | 30 | 639 |
| ss_hot | 3.20 | 1.07 | 3.64 | 4.82 | 30 | 509 |
| ss_cold | 10.69 | 0.51 | 4.86 | 4.19 | 30 | 746 |
| ff_hot | 2.76 | 1.07 | 5.78 | 4.74 | 30 | 472 |

The limits are 10 mV, 3 mV and 10 %, at least 0.5 mV of raw sigma and at
least 30 seeds. The worst DQ seeds are 4115 at tt (-2.97 mV at the bottom of
the window), 4112 at ss_hot (+3.20 mV at the top) and 4109 at ss_cold, which
misses. Seed 4109 at ss_cold turns at +6.18 mV upwards and -10.69 mV downwards
at 0.130 V, 16.9 mV of hysteresis, against 0.1 mV at vcal and none at 0.22 V,
so the miss is the comparator's hysteresis at the bottom of the window, not
its trim. The worst impedance is seed 4130 at tt and ss_hot (pull-up 38.20
and 38.54 ohm) and 4112 at ss_cold (pull-down 38.06 ohm).

ff_cold.txt holds a run that stopped at seed 4124, where the upward sweep at
0.130 V did not converge at the comparator's jump, even in steps of 0.1 mV.
Its 23 seeds reach the end of the 25 mV sweep at 0.130 V on seed 4109 and
-19.19 mV on seed 4115, so the comparator is bistable at the bottom of the
window there as well.

## 2 Runs with the window at codes 14 to 42

The reset Vref window then moved to codes 14 to 42, and the bench judges the
residual at those codes' levels at the corner's supply (0.141 and 0.197 V at
0.665 V, 0.156 and 0.218 V at 0.735 V). `build/venv/bin/python bench/offset.py
--corner CORNER --folder /tmp/me/off/CORNER-14` ran on the working tree of 21
December 2026 (commit c7a1c94 with the final rx_comp and sampler of that day),
at ss_cold and ff_cold side by side on a machine loaded with four lanes. The
logs are window14_ss_cold.txt and window14_ff_cold.txt.

| Corner | worst_mv | strobe_worst_mv | zq_error_pct | raw_sigma_mv | seeds | CPU s |
|---|---|---|---|---|---|---|
| ss_cold | 2.04 | 0.51 | 4.86 | 4.19 | 30 | 988 |

Seed 4109, which missed at 0.130 V, keeps +2.04 mV at the bottom of the window.
The ff_cold run stopped at seed 4128, where the third dqs_buf sweep started on
a solution with c and cb at -5.8 and -27 V for its first 44 points. The 27
seeds before it keep at most 1.28 mV (seed 4115). The dqs_buf sweep is now run
once more from its other end when it leaves the rails, and seed 4128 then ran
clean (strobe residual +0.04 mV). Seeds 4125 to 4130 of ff_cold were run
again one by one with the fix, through the bench's run_seed: all
ended without a flag, with at most 0.80 mV at the bottom of the window (seed
4125), 0.38 mV at the strobe comparator and 38.60 ohm. The ff_cold corner was
not rerun whole.

## 3 CI run of commit 95c1f4c

In the clean-clone CI run of commit 95c1f4c (runs/ci) the bench ran as the
command bench offset at every corner, with the window at codes 14 to 42 and
the dqs_buf sweep's retry, and met all five rows. The figures are below, with
the ngspice CPU time that the bench printed; the whole machine was busy with
the lanes at the time.

| Corner | worst_mv | strobe_worst_mv | zq_error_pct | raw_sigma_mv | seeds | ngspice CPU s |
|---|---|---|---|---|---|---|
| tt | 1.67 | 0.63 | 4.49 | 4.37 | 30 | 708 |
| ss_hot | 2.51 | 1.05 | 4.65 | 4.82 | 30 | 530 |
| ss_cold | 2.04 | 0.51 | 4.86 | 4.19 | 30 | 925 |
| ff_hot | 2.16 | 1.07 | 5.78 | 4.74 | 30 | 500 |
| ff_cold | 1.28 | 0.56 | 8.83 | 4.17 | 30 | 1002 |

## 4 Cost runs on the working tree of 21 December 2026

These runs measured the bench's cost at tt and at ss_cold, its slowest
corner, before and after a trial of finer residual steps (design failures,
section 11.5). The tree was commit 794c3b1 with uncommitted cell changes, among
them drv_leg, so the pull-down codes and zq_error_pct differ from the CI run
above. `build/venv/bin/python bench/offset.py --corner CORNER --folder
FOLDER` ran the bench as it stands (logs cost_tt.txt and
cost_ss_cold.txt). The trial, with 0.25 mV steps within 3 mV of each level and
0.5 mV beyond, ran the same way (logs fine_tt.txt and fine_ss_cold.txt) and
was not kept. Every run shared the 8-core machine with other work at a load
average of 11 to 16, so the times are high by an unknown factor.

| Corner | Bench | worst_mv | strobe_worst_mv | zq_error_pct | raw_sigma_mv | seeds | ngspice CPU s | wall s |
|---|---|---|---|---|---|---|---|---|
| tt | as it stands | 1.67 | 0.63 | 4.49 | 4.37 | 30 | 711 | 790 |
| tt | fine steps | 1.67 | 0.63 | 4.49 | 4.37 | 30 | 752 | 1068 |
| ss_cold | as it stands | 2.04 | 0.51 | 3.51 | 4.19 | 30 | 977 | 1062 |
| ss_cold | fine steps | 2.09 | 0.51 | 3.51 | 4.19 | 30 | 926 | 1254 |

With the bench as it stands, three residual sweeps at ss_cold did not converge
at the first step and were run again in fifths (seed 4109 for the DQ
comparator, seeds 4113 and 4117 for the ZQ comparator), and none at tt. With
the fine steps the one on seed 4109 converged at once, and its residual at the
bottom of the window read +2.09 mV in place of +2.04 mV. Between the two
benches the residuals of a seed moved by at most 0.01 mV at tt and 0.12 mV at
ss_cold (seed 4104 at the bottom of the window, +1.23 and +1.35 mV).
