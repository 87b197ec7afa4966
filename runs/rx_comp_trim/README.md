# rx_comp trim DAC on mismatch seeds

## 1 Run

Each file holds the output of one run of argent_dq/trim.py on the working tree
of 2026-12-21, from the project root after `make netlist`:

    build/venv/bin/python -m argent_dq.trim --corner tt --seeds 30 --jobs 1 --folder /tmp/A/trim
    build/venv/bin/python -m argent_dq.trim --corner C --seeds 4 --jobs 1 --folder /tmp/A/trim

with C each of ss_hot, ss_cold, ff_hot and ff_cold. Every seed is a copy of
rx_comp with a delvtrand on every transistor drawn from the named seed (4101
on), 15 mV sigma over the square root of the fin count. cal is low, inn sits
on vcal = VDDQ/4 through 100 ohm, and inp is swept 45 mV either side of vcal in
0.5 mV steps for each of the 64 codes. Each output carries 4 fF for the two
sampler inputs. The threshold is the input where outp - outn rises through
zero. With cal high both gates sit on vcal, so this threshold is the offset
that the trim loop cancels in cal, referred to the input.

The LSB of a seed is its end-to-end slope, the steps are in that LSB, and the
span is how far the DAC moves the threshold below and above its code-0 value.
The ss_hot run was made before the span lines were added to the printout, so
its spans below come from its seed lines.

## 2 Results

The table gives the extremes over the seeds of each corner. The span needed is
4 times the raw offset sigma of the offset bench (tt, runs/offset/tt.txt) and
of the previous datasheet (other corners), because four seeds give no useful
sigma.

| Corner  | Seeds | LSB (mV)      | Worst steps (LSB) | Span down, up (mV) | Span needed (mV) | Raw sigma here (mV) |
|---------|-------|---------------|-------------------|--------------------|------------------|---------------------|
| tt      | 30    | 0.603 to 0.828 | 0.69 to 1.47     | 19.9, 18.1         | 17.0             | 4.37                |
| ss_hot  | 4     | 1.000 to 1.051 | 0.85 to 1.43     | 33.5, 29.4         | 15.6             | 2.37                |
| ss_cold | 4     | 0.539 to 0.584 | 0.82 to 1.56     | 17.7, 16.3         | 12.8             | 2.68                |
| ff_hot  | 4     | 0.969 to 1.045 | 0.86 to 1.38     | 32.3, 28.7         | 17.6             | 2.67                |
| ff_cold | 4     | 0.544 to 0.588 | 0.85 to 1.48     | 17.8, 16.5         | 15.2             | 2.89                |

Every seed is monotonic at every corner, and the smallest step is 0.69 LSB
(tt, seed 4114, at the carry into code 0). Half the largest step, the worst
quantisation, is 0.61 mV at tt, 0.75 mV at ss_hot, 0.45 mV at ss_cold,
0.72 mV at ff_hot and 0.44 mV at ff_cold. The LSB at the hot corners is 1.00 to
1.05 mV, just over the 1 mV aim, because the input pair runs in weak inversion
and its gm falls with temperature while the DAC current follows the tail.
