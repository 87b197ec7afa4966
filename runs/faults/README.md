# Planted faults

signoff/argent_dq.toml carries four [[fault]] entries. For each, signoff
applies a patch from tests/faults with `patch -p1` to a copy of the project and
its build, runs the build command, and reruns the named row at every corner of
that row. The row must then fail on a printed figure, because a run that stops
is no catch. Each patch opens with lines that mark it as a deliberate test bug.

## 1 Faults

The faults and the rows that they must turn from met to missed are listed below.

| Fault                | Patch                                   | Slip                                                        | Build          | Row                      |
|----------------------|-----------------------------------------|-------------------------------------------------------------|----------------|--------------------------|
| vref_top_decimal     | tests/faults/vref_top_decimal.patch     | vref_dac R_top 255.968 ohm in place of 2559.68 ohm          | `make netlist` | model_read_eye_height    |
| zq_quarter_extra_zero | tests/faults/zq_quarter_extra_zero.patch | zq_sense R_quarter_top 3000000 ohm in place of 300000 ohm | `make netlist` | model_read_eye_width     |
| sampler_input_fins   | tests/faults/sampler_input_fins.patch   | sampler Np_inp and Np_inn 80 fins in place of 8             | `make netlist` | comparator_rise          |
| search_top_end_check | tests/faults/search_top_end_check.patch | argent_dq_search drops its decision check at the top code   | none           | logic_bench              |

## 2 Trial runs

Each fault was tried once outside `signoff run`. Copies of commit f0c4d41 with
a clean working tree were made by rsync without build and .git, with
build/venv linked, and built with `make deps all`. The slip was made in one
copy and the patch was taken from it. Every patch was then applied with
`patch -p1` to a fresh copy, where `make netlist` rebuilt only the patched
cell and gave the same netlist apart from its sch_path line. The bench ran in
the faulty copy and in a clean copy with

    signoff sim signoff/argent_dq.toml BENCH --corner CORNER

The whole fault check of `signoff run` was not run. The results at tt are
listed below. CPU minutes are those that the model bench prints, and user
plus system time of the whole command for the other two.

| Fault                | Bench      | Figure                | Faulty      | Clean      | Limit      | CPU min, faulty and clean |
|----------------------|------------|-----------------------|-------------|------------|------------|---------------------------|
| vref_top_decimal     | model      | model.read_eye_mv     | -331.67 mV  | 375.17 mV  | at least 120 | 5.6 and 4.8             |
| sampler_input_fins   | comparator | comparator.rise_ps    | 52.349 ps   | 20.87 ps   | at most 35   | 0.53 and 0.55           |
| search_top_end_check | logic      | logic.failures        | 4 checks    | 0 checks   | at most 0    | 6.5 and 5.4             |

Every run completed and printed its figures. Under vref_top_decimal the taps
run from 0.281 to 0.594 V (0.119 V upward on the clean copy), read training
ends with error flag 0x20 (no eye) at Vref code 0, and the model read eye is
closed, with a width of 0 UI. Under search_top_end_check the logic bench
misses rzq_short.error_flag, rzq_short.no_success, rzq_short.search_not_run
and trim_beyond_range.error_flag. The other nine scenarios pass.

## 3 Other corners

The comparator and model rows hold at all five corners, so a fault reruns
them five times. The comparator fault was run at every corner, and the deck
completed at each. The worst crossing delay at 0.13 V stays below the deck's
half-UI limit of 62.5 ps, beyond which the deck withdraws its crossing spread.
The deck then voided its run at the time of these trials; since commit 755ec08
it withdraws the spread alone and still prints rise and hysteresis. The results
are listed below.

| Corner  | rise_ps | Worst delay at 0.13 V (ps) |
|---------|---------|----------------------------|
| tt      | 52.349  | 52.7                       |
| ss_hot  | 47.85   | 44.9                       |
| ss_cold | 42.52   | 46.0                       |
| ff_hot  | 56.366  | 47.9                       |
| ff_cold | 48.189  | 59.7                       |

The model fault was run at every corner. It is caught at three of them, and at
the two hot corners the model bench stops in the block runs before it prints
a figure. The vref_dac block compares the tree output at a few codes with its
tap and allows 50 uV. With every tap moved up, code 63 sits at 0.56 to 0.62 V,
where the hot transmission-gate tree leaves the output 60 to 90 uV off its tap.

| Corner  | model.read_eye_mv | Outcome                                                        |
|---------|-------------------|----------------------------------------------------------------|
| tt      | -331.67           | missed                                                         |
| ss_cold | -334.48           | missed                                                         |
| ff_cold | -335.40           | missed                                                         |
| ss_hot  | none              | stopped, vref_dac code 63 output 0.56456 V, tap 0.56465 V       |
| ff_hot  | none              | stopped, vref_dac code 63 output 0.62403 V, tap 0.62409 V       |

The logic bench has no corners and runs once.

vref_top_decimal stays in the configuration as a listed miss in
signoff/pending, and zq_quarter_extra_zero is the model fault that every
corner prints. It was tried once at each corner on a copy of the working tree
that led to commit 726f145: the same cells and model code, except that its
strobe table still ran the inverted branch whole and, at tt, ss_hot and
ff_hot, still had the 12 UI lead and 16 UI segments of the commit before;
the slip was made by hand in cells/zq_sense/zq_sense.sch, `make netlist`
rebuilt the cell, and the bench ran with

    build/venv/bin/python bench/lane.py --model --corner CORNER --folder build/m_CORNER

The patch in tests/faults was then taken from that copy and applied with
`patch -p1 --dry-run` to a fresh copy of the working tree. Every run ended
with exit 0 and printed every figure. ref_quarter measured 22.6 mV at tt in
place of 175 mV. The ZQ pull-up search saw the same comparator result at both
end codes and set its end-code flag (error 0x2), and the sequence ended with
pu, pd, Vref and the strobe delay at code 0.

| Corner  | model.read_eye_ui | model.read_eye_mv | model.write_eye_mv | CPU min |
|---------|-------------------|-------------------|--------------------|---------|
| tt      | 0.258             | 166.3             | 136.9              | 6.6     |
| ss_hot  | 0                 | -9.7              | 107.5              | 6.4     |
| ss_cold | 0.094             | 31.4              | 108.5              | 5.5     |
| ff_hot  | 0.367             | 204.5             | 166.2              | 6.2     |
| ff_cold | 0.461             | 408.8             | 166.9              | 5.9     |

The read eye width misses its 0.55 UI limit at every corner, while the height
misses its 120 mV limit only at ss_hot and ss_cold, so the fault names the
width row. The CPU minutes are those that the bench printed, with three or
two runs sharing the machine. In the fault check of the CI run of commit
726f145 the model bench printed the same widths at the five corners, and
signoff counted the fault as caught.

## 4 Slips tried and not kept

The slips below were tried in the same way and were dropped because a bench
stopped instead of printing a failing figure.

| Slip                                    | Bench, corner        | Outcome                                                                                          |
|-----------------------------------------|----------------------|--------------------------------------------------------------------------------------------------|
| rx_comp Rl_n and Rl_p 92 ohm (920)      | model, tt            | missed, read_eye_mv 30.386                                                                       |
|                                         | model, ff_cold       | missed, read_eye_mv 40.994                                                                       |
|                                         | model, ff_hot        | missed, read_eye_mv 25.435                                                                       |
|                                         | model, ss_cold       | stopped, the pad admittance deck finds no operating point (gmin and source stepping fail)        |
|                                         | model, ss_hot        | stopped, strobe path edges spread over 7.8 ps, against 6 ps                                      |
| rx_comp Rl_n and Rl_p 230 ohm           | model, ss_hot        | missed, read_eye_mv 48.88                                                                        |
|                                         | model, ss_cold       | stopped, strobe path edges spread over 11.2 ps                                                   |
| rx_comp Rl_n and Rl_p 460 ohm           | model, ss_hot        | missed, read_eye_mv 115.58                                                                       |
|                                         | model, ss_cold       | stopped, strobe path edges spread over 10.8 ps                                                   |
| vref_dac R_top 25596.8 ohm              | model, ss_hot        | stopped, rx_comp trim 32 has no crossing inside vcal +-70 mV                                     |
| rx_comp Rx 360 ohm (3600)               | comparator, tt       | void, DC sweeps show no hysteresis, the transient stays latched and t_out finds no crossing      |
| rx_comp Rx 920 ohm                      | comparator, tt       | void, hysteresis 5.89 mV at 0.13 V, but the worst delay of 82.4 ps withdraws the spread          |
| rx_comp Rx 1.0 kohm                     | comparator, tt       | void, hysteresis 3.15 mV at 0.13 V, worst delay 71.2 ps                                          |
| rx_comp Rx 1.2 kohm                     | comparator, tt       | rise_ps 40.385 missed, no hysteresis                                                             |
|                                         | comparator, ss_hot   | rise_ps 37.571 missed                                                                            |
|                                         | comparator, ff_cold  | void, hysteresis 0.53 mV, worst delay 67.4 ps                                                    |
| rx_comp Np_fbn and Np_fbp 480 fins (48) | comparator, tt       | void, rise 115 ps, worst delay 111.7 ps                                                          |

Every rx_comp slip that closes the model read eye also reaches the strobe
comparator, which is the same cell, and at ss_cold the strobe path block
stops on its 6 ps edge spread. The vref_dac slip leaves the strobe path
alone. In the deck of these trials the comparator_hysteresis row could not be
failed on a printed figure, because hysteresis of 1 mV or more also slows the
0.13 V comparator past 62.5 ps, and the withdrawn spread made the final
`vecmax(spread)` an ngspice error that voided the run. Since commit 755ec08 the
deck prints rise and hysteresis before it reads the spread, so an Rx slip of
that kind would now print the hysteresis that it misses; this was not rerun.
