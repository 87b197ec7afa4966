# Wire-load study

## 1 Method

Every local net of the slice carries an ideal capacitor of {cwire} to ground,
0.15 fF at each locked corner. The kit has no extraction, so the study stands
in for it by doubling that load. `make wire2x` runs every bench of
signoff/argent_dq.toml under `signoff sim` with `--at cwire=3e-16`, at each
corner where the bench's rows are judged. A bench that no corner bears on
(channel, logic) runs once. signoff writes the doubled value into the deck
header of a deck bench and into the header that it hands a command bench, so
the benches themselves are unchanged, and so are the locked limits and the
configuration.

argent_dq/wire2x.py reads the rows, limits and corners from the configuration
and the limits file it includes, and the figures from the values.csv that
each run of signoff leaves. The 1x figures come from the values.csv of a full
signoff run of the same tree when `WIRE2X_BASELINE` names it, and from 1x runs
made alongside otherwise. A figure at 2x must carry the doubled cwire in its
signoff "where" field, or it is refused.

The generator also reads every deck that ngspice ran. A deck that uses
{cwire} at less than the value asked for fails the study, because it means
that a bench built its own corner header and left the load at 1x. The
channel bench simulates a board and package model with no wire load, so it
takes no cwire. The logic bench takes it only through the block decks that
make its model tables at tt.

A run that leaves no figure, or a row figure missing at 1x or 2x, makes the
study incomplete and the target fail. A row that misses its limit is stated
in the table and does not fail the target, because `signoff sim` exits 1 on
such a row as well.

## 2 Commands

The study is started from the project root with one of the commands below.
`WIRE2X_JOBS` sets how many signoff runs go side by side (default 3). The
lane, strobe, strobe_gate and logic benches run two simulators each.

| Study | Command |
|---|---|
| Full, 1x from a full signoff run of the same tree | `make wire2x WIRE2X_BASELINE=build/signoff/argent_dq/spec/values.csv` |
| Full, 1x run here too | `make wire2x` |
| Some benches and corners | `make wire2x WIRE2X_BENCHES="comparator strobe_gate" WIRE2X_CORNERS="tt ss_cold" WIRE2X_JOBS=1` |

The full study at 2x costs about as much as CI. The bench times of the CI
run in runs/ci give near 215 CPU minutes (lane 148, model 32, strobe 25 and
the rest about 10, the pad bench not counted), and twice that when the 1x
runs are made too.

## 3 Record

table.md holds the figures at 1x and 2x, the change, each row's limit and
verdict, the decks that took the doubled load and the CPU minutes of each
bench. values.csv holds the same rows for other tools. Both are written by
argent_dq/wire2x.py, and table.md names the command that made both.

The present record is partial. It was made by the third command of section 2
and covers the comparator at tt and ss_cold and the strobe gate at ss_cold,
each at 1x and 2x, in 7.7 CPU minutes. Every row meets its limit at 2x. The
comparator's rise grows by 0.86 ps at tt and 1.03 ps at ss_cold. Two figures
that the benches print beside their rows also move. The strobe gate's
insertion delay grows from 682.8 to 726.6 ps at ss_cold, and the comparator's
added eye closure from 2.18 to 2.29 ps at tt.

A check of the two benches that no corner bears on was run at 2x only, with
the 1x figures of runs/ci, by
`build/venv/bin/python -m argent_dq.wire2x --jobs 1 --bench channel --bench logic --baseline runs/ci/values.csv --out build/wire2x/check_out --work build/wire2x/check`.
The logic bench ran 13 block decks at the doubled load and the channel bench
none, every row kept its figure, and the two took 5.6 CPU minutes. That check
is not part of the record, because its 1x figures come from an older tree.

The lane, model, strobe and pad benches and the ss_hot, ff_hot and ff_cold
corners have not been run with the doubled load.
