# argent-dq

argent-dq is the DQ slice of an LPDDR5-class DRAM controller PHY for an inference
accelerator. It carries one single-ended, ground-terminated LVSTL data bit at 8 Gb/s
with its differential strobe, on ASAP7 low-threshold FinFETs at 0.7 V ±5 % from
-40 to 125 °C. It is a pre-layout design on predictive models.

The write side is a 4:1 serialiser on quarter-rate 2 GHz clocks driving six
ZQ-calibrated 240 Ω segments with NMOS pull-up and pull-down legs. On a read the
pull-down legs stay on as ODT, and a positive-feedback comparator with a series
summation node (SEN) compares the pad with Vref. Two StrongARM samplers, clocked
on both edges of the strobe through an identical comparator, a buffer, a gated
clock select and a 7-bit delay line, feed a 1:2 demultiplexer. SystemVerilog logic
calibrates ZQ and the comparator and sampler trims and trains Vref and the strobe delay, on a
statistical-eye model whose tables come from block simulations at each corner.

```
 logic 4b@2G ─► ser4 ─► predrv×6 ─► drv_leg×6 ─┐              ┌─ DRAM pad 250 fF ─ 40 Ω write term
 ck0/90/180/270 ┘        ▲ codes                pad_esd ═ channel ═ DRAM bench driver 40 Ω
                         │ (PD legs = ODT)      │ 200 fF        ╚═ 2 neighbour bits (bench sources)
 vref_dac ─ Vref, Vcal ─► rx_comp ◄────────────┘  (series switch opens in cal)
                           │ outp/outn (CM ≈ 0.1 V)
                           ├─► sampler (rise) ─┐
                           └─► sampler (fall) ─┴─► demux2 ─► logic 4b@2G + rclk
 DQS_t/DQS_c pads (pad_esd, ODT legs) ─► rx_comp ─► dqs_buf ─► clk_sel ─► dly_stage×N ─► clk_buf ─► clk/clkb
                                                              ▲ ck_cal in cal, strobe or its inverse in use, gate
```

## Results

The latest clean-clone CI run, of commit ee790a1 (`bash .ci/run`, recorded
in runs/ci), passed all 54 spec items and ended with SIGNOFF OPEN, the open
item being the listed fault vref_top_decimal. It took 108 minutes of wall time
and 778.5 CPU minutes, over its aim of 60 minutes, its bound of 90 and its CPU
budget of 180 (signoff/pending). Its figures are those of the run of commit
4db0254, which took 97 minutes.

The tables below still give the figures of the earlier CI run of commit
0b251a2, whose record is in the history of runs/ci, on transistor simulation
of the schematic netlists with wire loads. That run ended with SIGNOFF FAIL on
the offset bench's time-out at ss_cold and a zq_chop check of the logic bench,
both since repaired, and it missed strobe_duty and model_read_width, which the
run of 4db0254 met (2.988 ps and 15.96 % at worst). The model rows are the
model's figures.

| Figure | Limit | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| PRBS7 read errors, pad to demux2 outputs | 0 | 0 of 254 | 0 of 254 | 0 of 254 | 0 of 254 | 0 of 254 |
| PRBS7 write errors at the DRAM pad | 0 | 0 of 254 | 0 of 254 | 0 of 254 | 0 of 254 | 0 of 254 |
| Read eye at the comparator output, mV differential | ≥ 120 | 354 | 293 | 346 | 372 | 398 |
| Read eye width at the comparator output, UI | ≥ 0.55 | 0.80 | 0.79 | 0.73 | 0.84 | 0.78 |
| Write eye at the DRAM pad, mV | ≥ 100 | 169 | 161 | 157 | 182 | 177 |
| Write eye width at the DRAM pad, UI | ≥ 0.6 | 0.90 | 0.88 | 0.88 | 0.90 | 0.88 |
| Sampling instant from the eye centre, ps (in-deck probes) | ≤ 10 | 2.0 | 4.8 | 9.7 | 2.1 | 7.0 |
| Model read eye height error, % | ≤ 20 | 10.9 | 4.9 | 6.5 | 3.3 | 4.8 |
| Model read eye width error, % | ≤ 20 | 1.0 | 10.9 | 20.2 | 3.7 | 13.0 |
| Model write eye height error, % | ≤ 20 | 17.9 | 16.2 | 19.7 | 15.6 | 19.0 |
| Model write eye width error, % | ≤ 20 | 1.7 | 0.0 | 2.7 | 0.9 | 0.0 |
| Read energy, pJ/bit | stretch | 0.112 | 0.090 | 0.078 | 0.168 | 0.146 |
| Write energy, pJ/bit | stretch | 0.403 | 0.359 | 0.367 | 0.445 | 0.443 |
| Model read eye (model bench), mV | ≥ 120 | 393 | 307 | 368 | 385 | 417 |
| Model read eye width (model bench), UI | ≥ 0.55 | 0.81 | 0.88 | 0.88 | 0.88 | 0.88 |
| Model write eye (model bench), mV | ≥ 100 | 200 | 187 | 187 | 210 | 211 |
| Model write eye width (model bench), UI | ≥ 0.6 | 0.88 | 0.88 | 0.86 | 0.89 | 0.88 |
| Model read margin at BER 1e-12, UI (estimate) | stretch 0.3 | 0.22 | 0.24 | 0.23 | 0.30 | 0.30 |
| Model read eye at twice the wire load, mV | stretch | 384 | 304 | 372 | 388 | 417 |
| Model write eye at twice the wire load, mV | stretch | 198 | 185 | 186 | 209 | 211 |
| Pull-up after ZQ, pad at VDDQ/2, ohm | 36 to 44 | 39.8 | 39.8 | 39.8 | 39.5 | 39.7 |
| Pull-down after ZQ, pad at VDDQ/2, ohm | 36 to 44 | 39.8 | 39.8 | 39.6 | 39.2 | 39.5 |
| Return loss with ODT, worst over 0.1 to 4 GHz and the read swing, dB | ≥ 12 | 13.7 | 12.8 | 13.0 | 14.5 | 14.5 |
| C_comp at the DQ pad, fF | ≥ 160 | 408 | 447 | 443 | 378 | 377 |
| Comparator 20-80 % rise, ps | ≤ 35 | 20.5 | 25.2 | 21.7 | 20.2 | 16.3 |
| Comparator hysteresis, mV | ≤ 1 | 3e-07 | 9e-07 | 4e-06 | 4e-07 | 3e-06 |
| Delay line range, UI | ≥ 1 | 1.57 | 1.72 | 1.54 | 1.67 | 1.52 |
| Largest delay step, ps | ≤ 4 | 2.42 | 2.58 | 2.24 | 2.71 | 2.54 |
| Delay steps backwards | 0 | 0 | 0 | 0 | 0 | 0 |
| Duty-cycle distortion, worst seed, ps | ≤ 3 | 6.5 | 15.2 | 8.9 | 5.5 | 5.9 |
| Logic setup slack after routing, slow and fast Liberty, ps | ≥ 0 | 15.49 | | | | |
| Logic hold slack after routing, slow and fast Liberty, ps | ≥ 0 | 18.69 | | | | |
| Router violations in the routed logic | 0 | 0 | | | | |

The codes that the logic found, read from the lane's logs of that run:

| Code | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| pu code | 45 | 61 | 110 | 19 | 27 |
| pd code | 31 | 48 | 42 | 22 | 18 |
| Vref code (mV) | 29 (180.3) | 24 (161.2) | 22 (157.2) | 22 (173.8) | 21 (171.6) |
| Delay code, inversion | 99, 0 | 79, 1 | 48, 0 | 56, 0 | 89, 0 |
| DQ0 and DQS trim | 0, 1 | 0, 1 | 0, 1 | 0, 1 | 0, 1 |

The offset bench met its rows at tt, ss_hot, ff_hot and ff_cold in that run
(worst residual 1.28 to 2.51 mV, strobe 0.56 to 1.07 mV, ZQ 4.49 to 7.92 %
over 30 seeds) and ran out of time at ss_cold. The strobe's duty-cycle
distortion missed at every corner in that run. A duty trim in clk_buf, set by
read training from each sampler's own window, now brings it to 1.44 to
2.99 ps over the five corners (strobe bench on working trees of 2026-12-21;
design failures, section 6.5). The pad
bench judges return loss over the whole read swing and prints the legs'
drift for 10 mV less supply. The IBIS file (ibis/argent_dq.ibs, make ibis)
agrees with the transistors within 2 % in eye height and width at tt, ss_hot
and ff_cold. The logic goes through the stock OpenROAD flow on asap7 with
15.49 ps of setup slack at the slow Liberty, 18.69 ps of hold slack at the
fast one and no router violation (`make flow`, runs/flow), and its layout
fault runs only in a release run. The read at 10 Gb/s, a stretch target, read
254 bits without error at ss_hot and ss_cold (`make lane_10g`,
runs/lane_10g), and `make lane_droop` runs the lane with the supply drooped
15 mV after training (runs/lane_droop). doc/datasheet.rst gives the logic,
flow, strobe gate, pad, channel, offset, wire-load, IBIS and 10 Gb/s figures.

Only a `SIGNOFF PASS` line from `signoff run` is signed off. Rows that are not met
yet, and parts of the specification that are not built yet, are listed in
signoff/pending, which CI prints.

## Set-up and use

The project needs `signoff`, the sign-off command installed on this machine, as well
as ngspice 45, xschem, Icarus Verilog and the ASAP7 kit under `$PDK_ROOT`. On a fresh
machine two commands do all the set-up:

```
make lane     # makes the Python environment, builds, runs the lane at tt
make test     # makes the Python environment, builds, runs the tests
```

`bash .ci/run` runs the whole of CI: the build with the IBIS file, the tests and `signoff run` on every
configuration in signoff/, then prints signoff/pending, the wall time and the CPU
minutes.

| Target | What it does |
|---|---|
| `make netlist` | netlists every leaf cell with xschem into build/netlist |
| `make channel` | writes the SPICE channel into build/channel |
| `make test` | pytest in the virtual environment build/venv |
| `make lane` | `signoff sim signoff/argent_dq.toml lane --corner tt` |
| `make logic` | `signoff sim signoff/argent_dq.toml logic --corner tt` |
| `make logic-synth` | generic Yosys synthesis of the logic, cell count in build/logic/synth.log |
| `make offset` | the offset bench at every corner, as CI runs it, recorded in runs/offset |
| `make crossed` | each block's shortest bench at the crossed corners, recorded in runs/crossed |
| `make wire2x` | every bench at every corner with cwire doubled, recorded against the 1x figures in runs/wire2x |
| `make ibis` | the IBIS file from transistor decks at tt, ss_hot and ff_cold into build/ibis; ibis/argent_dq.ibs is its committed copy |
| `make flow` | `signoff sim signoff/argent_dq.toml flow`: the logic through the stock OpenROAD flow on asap7 in build/flow, about 100 CPU minutes; a finished run of the same inputs there is read again |
| `make flow-plot` | the routed logic from the last flow run into doc/plots/flow_routed.png |
| `make lane_10g` | the transistor read at 10 Gb/s at ss_hot and ss_cold, with codes the logic trained on the model at that rate, recorded in runs/lane_10g |
| `make plots` | the read bathtub and the training trace at tt into doc/plots |
| `make ci` | `bash .ci/run` |

## Tree

| Folder | Contents |
|---|---|
| cells/ | one xschem leaf cell a folder, with its symbol and a short datasheet; cells/devices holds the transistor symbols |
| hier/ | hand-written SPICE levels above the leaf cells |
| logic/ | synthesisable SystemVerilog (rtl), its Icarus testbenches (tb), and the configuration and constraints of the stock OpenROAD flow (flow) |
| bench/ | lane, model, pad, comparator, offset, strobe, strobe gate, logic, flow, channel and IBIS benches, the IBIS generator and the plot generators |
| argent_dq/ | channel model, block measurements, eye model, logic runner, ngspice runner, deck assembly and measurements |
| ibis/ | the generated IBIS file |
| signoff/ | sign-off configuration, locked limits and the pending list |
| doc/ | datasheet, design review, design failures and plots |
| runs/ | recorded results of make targets and design sweeps |
| tests/ | pytest; tests/cases holds inputs written here, tests/fixtures files from elsewhere, tests/faults the patches of the planted faults |

The Python packages are numpy, scipy, matplotlib, scikit-rf, pytest and pyibis-ami
(whose IBIS parser the ibis bench runs as an independent check), all served under
those names.
