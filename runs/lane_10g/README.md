# Read at 10 Gb/s

## 1 Run

`make lane_10g` runs the lane bench (bench/lane.py) with `--rate 10 --read-only` at
ss_hot and ss_cold, the corners of the stretch row prbs_read_10g. The bench is run by
argent_dq/lane_10g.py with a header file, a cells netlist and the SIGNOFF_ variables
that signoff gives a command bench, and CORNER.txt here holds the command, the commit,
the figures and the bench's own output.

At each corner the block benches are measured at 10 Gb/s (UI 100 ps, strobe 5 GHz,
quarter-rate clocks 2.5 GHz), the model is built from those tables, and the logic
(Icarus, logic/rtl) runs calibration and read training on the model. The transistor
read then runs with the codes found, on PRBS7 that training never saw, from the DRAM
driver through the channel and pads to the demultiplexer outputs. The write is not run.
Every figure comes from schematic netlists with estimated wire loads.

## 2 Results

The table gives the figures of the run of commit 8cc7004 recorded in ss_hot.txt and
ss_cold.txt, both corners side by side.

| Figure | ss_hot | ss_cold | Unit |
|---|---|---|---|
| Read errors (prbs_read_10g, at most 0) | 0 | 0 | bits |
| Bits compared | 254 | 254 | bits |
| Read eye height at the comparator output | 257.0 | 303.3 | mV |
| Read eye width at the comparator output | 0.711 | 0.703 | UI |
| Read eye width at the pad | 0.766 | 0.789 | UI |
| Sampling offset from the eye centre, worse sampler | 5.5 | 9.3 | ps |
| Model read eye height against the transistors | 2.0 | 14.4 | % |
| Model read eye width against the transistors | 16.5 | 18.9 | % |
| Codes pu, pd, vref, delay, inv | 64, 40, 19, 62, 1 | 114, 32, 17, 43, 0 | |
| CPU time, bench and simulators | 27.5 | 29.4 | minutes |

The transistor read took about 22 (ss_hot) and 23 (ss_cold) of those minutes, by the
times at which its deck and waveform were written, and the block benches, model and
training the rest. Other jobs ran on every core of the machine at the same time, which
raises the CPU time of each. A run of 254 bits proves no low error rate.

## 3 Bench timing

The block benches keep their 8 Gb/s decks byte for byte and scale with the UI at a
faster rate. Spans that must last a time rather than a bit count (the strobe path's
lead and segments, the clock half's lead, segments and code advance, the driver
bench's runs) are held at least as long as at 8 Gb/s, in whole strobe periods where
the strobe runs. The sampler bench's coarse offsets and data window shrink with the
UI, so that one data crossing falls in each strobe period.

At 10 Gb/s one sampler clock of the strobe benches lost an edge while the delay
line's loads switched from one code to the next, which the 8 Gb/s runs did not show.
The strobe delay measurement therefore pairs the edges of each code anew at rates
above 8 Gb/s, and leaves out the edge that follows a lost one. Separate decks for
each code were tried first and lost edges at start-up instead, when a deck opened
at a long code.
