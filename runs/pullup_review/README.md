# Pull-up rework: the checks behind the review findings

These scratch decks answer the findings of the review of the driver pull-up
(doc/design_review.rst, section 5). They ran on the drv_leg of commit eadce9d
with its R6 codes (runs/r6_pullup_span), one ngspice thread a run, from the
project root. Each writes its decks under build/pullup_review and prints the
figures that the .txt files beside it hold.

| Script | Corners | Output | Finding |
|---|---|---|---|
| `build/venv/bin/python runs/pullup_review/write_stress.py ff_hot ff_cold` | ff_hot, ff_cold | write_ff_hot.txt, write_ff_cold.txt | R-P3: pad undershoot and the peak of every terminal pair of the pad devices in a 40-bit write on the project's channel |
| `build/venv/bin/python runs/pullup_review/incremental.py tt ss_hot ss_cold ff_hot ff_cold` | all five | incremental.txt | R-P7, R-P8: V/I and incremental resistance of six segments at VDDQ/4 and VDDQ/2 |
| `build/venv/bin/python runs/pullup_review/turnaround.py ff_cold ss_hot` | ff_cold, ss_hot | turnaround.txt | R-P5: vddq charge of one segment when odt rises before, with or after oe falls |
| `build/venv/bin/python runs/pullup_review/carry.py tt ss_hot ss_cold ff_hot ff_cold` | all five | carry.txt | R-P9: fin sensitivity to threshold and the mismatch at the major carry |

The write_*.txt files end with the shell's timing of the run.
