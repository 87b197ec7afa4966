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

The full study at 2x costs about as much as CI without its fault check, 200
CPU minutes at commit 726f145, and twice that when the 1x runs are made too.

## 3 Record

table.md holds the figures at 1x and 2x, the change, each row's limit and
verdict, the decks that took the doubled load and the CPU minutes of each
bench. values.csv holds the same rows for other tools. Both are written by
argent_dq/wire2x.py, and table.md names the command that made both.

The present record is the whole study at commit 726f145, made in the clean
clone of that commit's CI run by `make wire2x
WIRE2X_BASELINE=build/signoff/argent_dq/spec/values.csv WIRE2X_JOBS=4`, so the
1x figures are that CI run's own. It ran after CI, with other work sharing the
machine for its last 25 minutes, and took 200.2 CPU minutes at 2x. Every row
printed at both loads, and the target ended with exit 0. No row that meets its
limit at 1x misses it at 2x. The strobe's duty-cycle distortion and the
model's read margin miss at both loads. The read eye at ss_cold loses 51 mV
and 0.14 UI, the sampling instant moves by up to 3.3 ps, and the duty-cycle
distortion grows by 8 ps at ss_hot.
