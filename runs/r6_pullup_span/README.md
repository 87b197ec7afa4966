# R6 pull-up code span

## 1 Check

The NMOS pull-up of a driver segment sees only about 0.33 V of gate drive at
ss_cold with the pad at VDDQ/2, and about 3.6 times more current per fin at
ff_hot. The segment therefore has a base finger of 70 fins and seven binary
fingers of 4, 9, 18, 35, 70, 140 and 280 fins, 626 fins in all, each finger 4
or 5 fins larger than the sum of those below it. Each finger carries 1152 ohm
divided by its fin count in series on the pad side. The pull-down has a base
of 24 fins and six binary fingers of one fin a weight, each with 3840 ohm
divided by its fin count in series. Shared diffusions change the junctions of
these devices but not their current, so they do not enter this record.

With six segments, full code must give 36 ohm or less at ss_cold and the base
alone 44 ohm or more at ff_hot. Per segment that is at most 216 ohm and at
least 264 ohm, and the pull-up must span 8 times or more from base to full
code. The same bounds and a span of 3 times are applied to the pull-down.

The record was made with this command, run from the project root:

    python3 -m argent_dq.legs --r6 runs/r6_pullup_span --work build/pullup2/legs

It solves one predrv driving one drv_leg at DC in ngspice at all five corners,
with static codes through the predriver and the pad held at VDDQ/2 by an
ideal source. The deck solves code 0, each finger alone, full code and one
mixed code, and builds every other code from the finger currents. The mixed
and full codes must agree with that sum to 0.1 %.

## 2 Result

The table gives ohms per segment, as written to result.txt. Span is the base
ohms over the full-code ohms, and the code is the one nearest 240 ohm.

| Corner  | Leg | Full code | Base alone | Span | Code | Ohm   |
|---------|-----|-----------|------------|------|------|-------|
| tt      | pu  | 101.9     | 911.4      | 8.94 | 45   | 238.9 |
| tt      | pd  | 128.1     | 464.3      | 3.62 | 22   | 242.2 |
| ss_hot  | pu  | 128.6     | 1151.1     | 8.95 | 61   | 239.0 |
| ss_hot  | pd  | 173.5     | 628.8      | 3.62 | 39   | 239.6 |
| ss_cold | pu  | 210.7     | 1884.4     | 8.94 | 110  | 238.9 |
| ss_cold | pd  | 152.4     | 552.5      | 3.63 | 31   | 241.0 |
| ff_hot  | pu  | 57.9      | 518.4      | 8.95 | 19   | 237.1 |
| ff_hot  | pd  | 109.3     | 396.1      | 3.62 | 16   | 237.7 |
| ff_cold | pu  | 71.5      | 639.0      | 8.94 | 27   | 237.9 |
| ff_cold | pd  | 96.1      | 348.5      | 3.62 | 11   | 239.0 |

Full code at ss_cold is 210.7 ohm a segment (35.1 ohm for six) and the base
alone at ff_hot is 518.4 ohm (86.4 ohm for six), so R6 passes with 2.5 % margin
on the slow side. Both legs are monotonic in code at every corner, and one code
step near 240 ohm is at most 3.5 % (pull-up at ff_hot).

## 3 Files

| File             | Contents                                              |
|------------------|-------------------------------------------------------|
| result.txt       | Corner table and the pass or fail of each bound       |
| codes_CORNER.csv | Ohms of every code, per segment and for six segments  |
| command.txt      | The command that wrote the record                     |
