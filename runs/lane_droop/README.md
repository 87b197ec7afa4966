# Lane at ss_hot with the supply drooped after training

The lane bench ran at ss_hot with its block benches, model, ZQ step and
training at 0.680 V, 15 mV above the corner's supply. The transistor read and
write then ran on those codes at the corner's own 0.665 V, a droop inside the
specification's supply range. Every supply of the transistor decks is at
0.665 V, the DRAM driver's swing included, and the Vref that slices the read
pad is the DAC output simulated in the read run. The model's eyes come from
tables measured at 0.680 V, so its agreement figures compare two supplies.

## 1  Runs

The droop run is `make lane_droop`, which runs
`build/venv/bin/python bench/lane.py --corner ss_hot --train-vdd 0.680 --folder build/lane_droop/ss_hot`
and writes its output to ss_hot.txt here. A control run at the same corner
with no droop, `signoff sim signoff/argent_dq.toml lane --corner ss_hot -j 1`
with its own --out folder, was made on the same tree straight after it, and
its output is in ss_hot_control.txt.

Both ran on 2026-12-21 in a copy of commit 794c3b1 (the sources of 95c1f4c)
with the working tree's changes to bench/lane.py, argent_dq/deck.py and the
Makefile that add the `--train-vdd` option and the write neighbours' phase.
The copy has no git history, so the record's commit line is empty. Netlists
were rebuilt in the copy and, apart from their path line, equal those built
from the working tree when the runs began. The droop run
took 45.1 CPU minutes and 35 minutes of wall time, the control run 46.4 CPU
minutes and 31 minutes.

## 2  Figures

The table compares the droop run with the control run and with the CI record.
runs/ci/figures_95c1f4c.txt holds only the worst corner of each row, so the CI
column is the ss_hot value of runs/ci/values.csv, from the CI run of commit
5974751. The write neighbours of both runs here switch in phase with the
victim at its pad, while those of both CI runs switched on the bench's start
grid, so only the control column isolates the droop in the write figures.

| Figure | Droop run | Control run | Droop less control | CI, ss_hot |
|---|---:|---:|---:|---:|
| read_errors, of read_bits | 0 of 254 | 0 of 254 | 0 | 0 of 254 |
| write_errors, of write_bits | 0 of 254 | 0 of 254 | 0 | 0 of 254 |
| sample_offset_rise_ps | +6.93 | -4.45 | +11.38 | |
| sample_offset_fall_ps | +6.49 | -4.66 | +11.15 | |
| sample_offset_ps (row read_sample_centring, at most 10) | 6.93 | 4.66 | +2.27 | 6.57 |
| sample_gap_rise_ps, sample_gap_fall_ps | 4.99, 1.56 | 2.23, 3.41 | | |
| read_eye_mv | 274.6 | 288.7 | -14.1 | 305.8 |
| read_eye_ui | 0.781 | 0.789 | -0.008 | 0.805 |
| read_pad_eye_mv | 155.4 | 151.3 | +4.2 | |
| read_pad_eye_ui | 0.852 | 0.836 | +0.016 | |
| read_capture_margin_ps | 178.0 | 178.1 | -0.1 | |
| write_eye_mv | 160.5 | 163.0 | -2.5 | 174.6 |
| write_eye_ui | 0.883 | 0.883 | 0 | 0.883 |
| write_pad_delay_ps | 683.0 | 682.9 | +0.1 | |
| write_phase_ps | 5.17 | 5.13 | | |
| model_read_height_error_pct | 10.1 | 0.83 | | 0.86 |
| model_read_width_error_pct | 11.0 | 10.9 | | 9.7 |
| model_write_height_error_pct | 19.3 | 14.6 | | 7.7 |
| model_write_width_error_pct | 0.88 | 0.88 | | 0.88 |
| code pu, pd | 57, 39 | 61, 39 | | |
| code vref (vref_mv) | 18 (149.1) | 19 (151.2) | | |
| code delay, inv | 86, 0 | 79, 1 | | |
| code_error | 0 | 0 | | |
| cpu_minutes | 45.1 | 46.4 | | |

The control run matches the CI run of commit 95c1f4c where the two can be
compared, since the worst read eye (288.743 mV) and the worst model write eye
(186.908 mV) of figures_95c1f4c.txt equal its own ss_hot figures. Its write
eye, 163.0 mV, lies 8.2 mV under the worst write eye of that CI run
(171.3 mV) and 11.6 mV under the ss_hot figure of 5974751, so the neighbours
in phase with the victim cost write eye at ss_hot. model_write_height rises
from 7.7 % (CI of 5974751) to 14.6 %. Both rows are still met at ss_hot. The
other corners have not run with the new phase.

## 3  Result

The droop moved both samplers late by 11.2 to 11.4 ps for 15 mV, 0.74 to
0.76 ps/mV, inside the 0.45 to 1.09 ps/mV that the strobe bench gives for the
strobe path and above the 0.3 ps/mV of the read timing budget. At ss_hot the
control run samples 4.5 to 4.7 ps early, so the drooped run still reads 0
errors of 254 bits and its 6.9 ps meets read_sample_centring (10 ps). Each
instant is known to half its probe gap (0.8 to 2.5 ps). A straight-line
extrapolation of the two runs puts the 10 ps row at about 19 mV of droop
after training at ss_hot. The tt lane of the design review (Review of the
calibrated slice, E6), trained at 0.700 V and run at 0.680 V, sampled 15.0 ps
from the centre.

The read eye at the comparator output lost 14.1 mV, while the pad eye, sliced
at the simulated Vref, gained 4.2 mV. The model's read-height agreement went
from 0.8 % to 10.1 % because the model kept its 0.680 V tables. No figure of
this run is a sign-off figure, and the rows are judged at the corner's own
supply.

The remedy is an architecture change for a later round: a shorter fixed
strobe path, a DQ path with a matched delay, or retraining that tracks drift.
