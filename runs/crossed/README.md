# Block benches at the crossed corners

## 1 Crossings

The locked corners pair slow devices with the low supply and the high passive
spread, and fast devices with the high supply and the low spread. The
specification's ranges also allow the other pairings, so each block's shortest
bench was run once at the eight crossings below. Every crossing starts from a
locked corner and moves either the supply or the passive spread (rscale and
cscale together) to the other end of its range. cwire stays at 0.15 fF.

| Crossing   | Process | Temp (C) | VDD (V) | rscale, cscale |
|------------|---------|----------|---------|----------------|
| ss_cold_hv | ss      | -40      | 0.735   | 1.2            |
| ss_hot_hv  | ss      | 125      | 0.735   | 1.2            |
| ff_hot_lv  | ff      | 125      | 0.665   | 0.8            |
| ff_cold_lv | ff      | -40      | 0.665   | 0.8            |
| ss_cold_rc | ss      | -40      | 0.665   | 0.8            |
| ss_hot_rc  | ss      | 125      | 0.665   | 0.8            |
| ff_hot_rc  | ff      | 125      | 0.735   | 1.2            |
| ff_cold_rc | ff      | -40      | 0.735   | 1.2            |

These runs are outside CI and change no locked corner.

## 2 Benches

The benches and the way each was run are listed below. The make target
`make crossed` runs all of them and rewrites the files of this folder, in
about 1.5 hours with at most two ngspice at a time.

| Bench      | File           | How it runs |
|------------|----------------|-------------|
| legs       | legs.txt       | argent_dq.legs deck, predrv and drv_leg at DC, every code, pad at VDDQ/2 |
| vref       | vref.txt       | vref_dac at DC, all 64 codes and vcal |
| hysteresis | hysteresis.txt | the deck of runs/rx_comp_hysteresis_tt with the crossing's corner lines |
| comparator | comparator.txt | `signoff sim` of bench/comparator.sp with `--at vdd=...` |
| strobe     | strobe.txt     | `signoff sim` of bench/strobe.py with `--at` for the supply and the passives |
| offset     | offset.txt     | bench/offset.py on its first five seeds, with the crossed header in SIGNOFF_HEADER |

The first three build the crossed header in argent_dq/crossed.py and run
ngspice directly. `signoff sim --at` refuses a parameter that a deck never
names, and bench/comparator.sp never names rscale. For the passive
crossings of the comparator, signoff writes the deck at the locked corner,
the crossing's rscale and cscale replace that corner's in every .param line,
and ngspice runs the deck in signoff's run folder with signoff's .spiceinit.

Each file gives its command, the crossings, and every figure with its limit
and whether it meets it. "specification" marks a locked row of the
specification. R6 and R12 mark the design bounds of the review findings of
the same name (six segments at full code 36 ohm or less and base alone 44 ohm
or more, and a Vref range that covers 0.13 to 0.22 V). "tap step" holds the
Vref step to the 0.302 % of vddq that the string sets, "vddq/4" holds vcal
within 1 mV of it, and "inside ramp" checks that the hysteresis deck's
switching point lies inside its 10 mV ramp.

## 3 Results

The driver legs, the Vref DAC and the hysteresis deck at vcal meet every limit
at every crossing. The code nearest 240 ohm a segment gives 39.6 to 40.4 ohm
for six segments. Full code stays at or below 33.4 ohm (ss_cold_rc) and the
base alone at or above 60.5 ohm (ff_cold_lv). The pull-up code at ss_cold_rc
is 103 of 127. Vref spans 113.1 to 239.5 mV at the low supply and 125.0 to
264.7 mV at the high supply, in steps of 2.0 to 2.2 mV. Hysteresis at vcal is
at most 0.018 mV. The hysteresis file holds the run of the rx_comp with
resistor loads, before the loads that track the devices. Its rerun with the
present cell was stopped for time, and the comparator file below covers vcal
and both ends of the training window with the present cell.

The comparator meets its rows at every crossing with the present rx_comp
(device-tracking loads and the segmented trim DAC, working tree of
2026-12-21). The deck now sweeps hysteresis at 0.17 V, at both ends of the
training window (0.13 and 0.22 V) and at vcal, and takes the worst. The table
gives the crossings where the previous rx_comp missed, and the slowest
supply crossing.

| Crossing   | Rise 0.13 V (ps) | Fall 0.13 V (ps) | Hysteresis, worst level (mV) | Previous rx_comp |
|------------|------------------|------------------|------------------------------|------------------|
| ff_cold_rc | 16.4             | 19.5             | 1.1e-7                       | 6.1 mV of hysteresis at 0.13 V |
| ff_hot_rc  | 24.1             | 29.1             | 2.9e-7                       | rise 41.5 ps, deck stopped on its guard |
| ss_hot_hv  | 25.0             | 27.9             | 4.9e-7                       | met |

The rise over the eight crossings is 16.1 to 25.0 ps, and the hysteresis at
most 4.5e-6 mV. The previous misses came from the load resistors, which
followed the passive spread and not the devices: with rscale at 1.2 and fast
devices, the cross-fed pair's loop gain passed one near 0.13 V. The loads are
now a resistor in parallel with a triode NMOS whose gate sits on the tail
bias, which conducts more with fast devices, heat and high supply
(cells/rx_comp/rx_comp.rst).

The strobe path misses strobe_duty at every crossing, as it does at every
locked corner. The table lists the worst duty-cycle distortion over the
bench's mismatch seeds, beside the locked corner that each crossing starts
from.

| Crossing   | dcd (ps) | Locked corner | dcd (ps) |
|------------|----------|---------------|----------|
| ss_cold_hv | 6.11     | ss_cold       | 8.96     |
| ss_hot_hv  | 8.88     | ss_hot        | 15.28    |
| ff_hot_lv  | 7.31     | ff_hot        | 5.23     |
| ff_cold_lv | 6.74     | ff_cold       | 4.78     |
| ss_cold_rc | 9.32     | ss_cold       | 8.96     |
| ss_hot_rc  | 16.36    | ss_hot        | 15.28    |
| ff_hot_rc  | 5.21     | ff_hot        | 5.23     |
| ff_cold_rc | 4.54     | ff_cold       | 4.78     |

The limit is 3 ps. Fast devices at the low supply add about 2 ps to the
locked fast corners, and slow devices at the high supply lower it. The passive
spread moves it by at most 1.1 ps. Range (1.51 to 1.72 UI), step (2.24 to
2.72 ps) and monotonicity meet their rows at every crossing. The locked
corners were run with
`signoff sim -j 1 signoff/argent_dq.toml strobe --corner ss_cold,ff_hot,ss_hot,ff_cold`.
A first pass of the supply crossings ran while the delay-line load unit
changed from 6 to 5 fins, so it was repeated, and the table holds the repeat
(5-fin unit, as in the locked runs).

The offset bench needs over an hour a corner for its 30 seeds, so it was run
outside signoff on its first five seeds (4101 to 4105) at four crossings, with
`--offset-seeds 5`. The rx_offset_seeds row does not apply to so short a run.
The bench stopped at three of the four crossings.

| Crossing   | Result |
|------------|--------|
| ss_cold_hv | Stops at seed 4102. The DC scan of the untrimmed offsets finds no operating point at its first point (timestep too small at node inp_dqs). |
| ss_cold_rc | Seeds 4101 to 4103 ran. Seed 4102 leaves 14.1 mV on the DQ comparator after trim (limit 10 mV) and 3.2 mV on the strobe comparator (limit 3 mV), and the ZQ loop stops at pull-up code 126 of 127 with 33.5 ohm. Seed 4104 stops in the ZQ driver deck, which finds no operating point (node xdrv.xpre1.dn). |
| ff_cold_rc | Seeds 4101 and 4102 ran. Seed 4101 leaves a ZQ pull-up of 32.0 ohm (limit 36 to 44 ohm). Seed 4103 stops with "the trim range does not cover the offset". |
| ff_hot_lv  | All five seeds ran. rx_offset 17.2 mV (seed 4102, limit 10 mV) and strobe_offset 3.19 mV (limit 3 mV) miss. zq_mismatch 6.5 % meets 10 %. |

Seeds 4102 and 4104 were run at the locked ss_cold for reference, with
`build/venv/bin/python bench/offset.py --corner ss_cold --skip 1 --seeds 2`
(and `--skip 3 --seeds 4`). Seed 4102 there
already leaves 9.39 mV on the DQ comparator after trim (raw offset -3.79 mV,
trim +13), so its large residual is not caused by the crossings, which only
push it past 10 mV. Seed 4104 runs at the locked ss_cold (residual 0.88 mV,
pull-up 37.9 ohm), so its failed operating point at ss_cold_rc belongs to the
crossing. The ff_cold_rc failures come at the crossing where the comparator
itself turns bistable (section above). No cause was found for the operating
point failures at -40 C. The offset bench was being changed while these runs
were made, so its figures here should be read with the bench version of the
run folders in build/crossed/offset.

## 4 Not run

The offset bench was not run at ss_hot_hv, ff_cold_lv, ss_hot_rc and ff_hot_rc,
nor on all 30 seeds anywhere. The model's block decks (argent_dq/blocks.py)
were not run at the crossings.
