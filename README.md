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

The clean-clone CI run of commit 95c1f4c (runs/ci), the first with the sampler
trims, the tracking comparator and the offset bench at every corner, ended with
SIGNOFF OPEN and exit 0 in 112 minutes and 699.3 CPU minutes: 53 of 54 rows
met, strobe_duty missed and pending, and four of five faults caught. Its
offset figures are in doc/datasheet.rst, section 5.5. The tables below are
still those of the CI run of commit 5974751, before those changes.

The tables give the figures at each corner from the clean-clone CI run of commit
5974751 (`bash .ci/run`, recorded in runs/ci), on transistor simulation of the
schematic netlists with wire loads. The verdict was SIGNOFF OPEN, with every
failure on the pending list. The codes are the ones that the logic found on the
model at each corner, read with the pad eyes from the lane's logs of that run,
and the lane ran with them. Model rows are the model's figures. CI took 102 minutes of wall time and 547.5 CPU minutes, over its aim
of 60 minutes, its bound of 90 and its CPU budget of 180 (signoff/pending).
Most of it is the lane's transistor read and write and the flow's detailed
routing.

| Figure | Limit | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| PRBS7 read errors, pad to demux2 outputs | 0 | 0 of 254 | 0 of 254 | 0 of 254 | 0 of 254 | 0 of 254 |
| PRBS7 write errors at the DRAM pad | 0 | 0 of 254 | 0 of 254 | 0 of 254 | 0 of 254 | 0 of 254 |
| Read eye at the comparator output, mV differential | ≥ 120 | 351 | 306 | 331 | 407 | 415 |
| Read eye width at the comparator output, UI | ≥ 0.55 | 0.75 | 0.80 | 0.79 | 0.86 | 0.84 |
| Write eye at the DRAM pad, mV | ≥ 100 | 184 | 175 | 173 | 196 | 193 |
| Write eye width at the DRAM pad, UI | ≥ 0.6 | 0.91 | 0.88 | 0.90 | 0.91 | 0.90 |
| Sampling instant from the eye centre, ps (in-deck probes) | ≤ 10 | 1.2 | 6.6 | 8.5 | 4.5 | 7.4 |
| Model read eye height error, % | ≤ 20 | 7.8 | 0.9 | 6.5 | 2.2 | 2.1 |
| Model read eye width error, % | ≤ 20 | 1.0 | 9.7 | 9.9 | 1.8 | 4.7 |
| Model write eye height error, % | ≤ 20 | 9.2 | 7.7 | 9.0 | 7.6 | 10.0 |
| Model write eye width error, % | ≤ 20 | 3.4 | 0.9 | 4.3 | 2.6 | 1.7 |
| Read eye at the pad at the trained Vref, mV |  | 127 | 151 | 155 | 172 | 177 |
| Read eye width at the pad, UI |  | 0.75 | 0.84 | 0.85 | 0.85 | 0.87 |
| Read energy, pJ/bit | stretch | 0.106 | 0.086 | 0.074 | 0.160 | 0.139 |
| Write energy, pJ/bit | stretch | 0.403 | 0.359 | 0.365 | 0.445 | 0.442 |
| Model read eye (model bench), mV | ≥ 120 | 378 | 303 | 352 | 416 | 424 |
| Model read eye width (model bench), UI | ≥ 0.55 | 0.76 | 0.88 | 0.87 | 0.88 | 0.88 |
| Model write eye (model bench), mV | ≥ 100 | 201 | 188 | 188 | 211 | 213 |
| Model write eye width (model bench), UI | ≥ 0.6 | 0.88 | 0.88 | 0.86 | 0.89 | 0.88 |
| Model read margin at BER 1e-12, UI (estimate) | stretch 0.3 | 0.20 | 0.25 | 0.24 | 0.29 | 0.30 |
| Model read eye at twice the wire load, mV | stretch | 374 | 306 | 352 | 415 | 430 |
| Model write eye at twice the wire load, mV | stretch | 200 | 187 | 187 | 211 | 212 |
| Pull-up after ZQ, pad at VDDQ/2, ohm | 36 to 44 | 38.5 | 38.4 | 38.6 | 38.3 | 38.6 |
| Pull-down after ZQ, pad at VDDQ/2, ohm | 36 to 44 | 39.5 | 39.3 | 39.5 | 38.7 | 38.7 |
| Return loss with ODT, 0.1 to 4 GHz, pad at 0.175 V, dB | ≥ 12 | 13.8 | 13.0 | 13.0 | 14.5 | 14.6 |
| Return loss with the pad at VDDQ/2, dB |  | 10.0 | 9.1 | 8.7 | 11.5 | 11.4 |
| C_comp at the DQ pad, fF | ≥ 160 | 424 | 472 | 465 | 390 | 384 |
| Comparator 20-80 % rise, ps | ≤ 35 | 20.9 | 24.5 | 19.1 | 23.0 | 16.7 |
| Comparator hysteresis, mV | ≤ 1 | 2e-07 | 4e-07 | 2e-07 | 1e-07 | 2e-06 |
| Delay line range, UI | ≥ 1 | 1.57 | 1.72 | 1.54 | 1.67 | 1.52 |
| Largest delay step, ps | ≤ 4 | 2.42 | 2.58 | 2.24 | 2.71 | 2.54 |
| Delay steps backwards | 0 | 0 | 0 | 0 | 0 | 0 |
| Duty-cycle distortion, worst seed, ps | ≤ 3 | 6.2 | 15.2 | 8.9 | 5.2 | 4.9 |
| Strobe path delay against VDD, ps/mV |  | -0.71 | -1.04 | -1.08 | -0.49 | -0.48 |
| Logic setup slack after routing, slow and fast Liberty, ps | ≥ 0 | 2.48 | | | | |
| Logic hold slack after routing, slow and fast Liberty, ps | ≥ 0 | 15.38 | | | | |
| Router violations in the routed logic | 0 | 0 | | | | |

The codes that the logic found:

| Code | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| pu code | 47 | 64 | 114 | 20 | 28 |
| pd code | 23 | 40 | 32 | 17 | 12 |
| Vref code (mV) | 27 (176.1) | 18 (149.2) | 17 (147.2) | 18 (164.9) | 17 (162.7) |
| Delay code, inversion | 101, 0 | 78, 1 | 49, 0 | 55, 0 | 89, 0 |
| DQ0 and DQS trim | 1, 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 |

The strobe's duty-cycle distortion misses at every corner. The offset bench
runs in CI at every corner and meets its rows (runs/offset). Of the five
planted faults, four are caught. The fifth, vref_top_decimal, stops the model
bench before it prints a figure, so it stands in signoff/pending as a listed
miss. The IBIS file (ibis/argent_dq.ibs, make
ibis) agrees with the transistors within 2 % in eye height and width at tt,
ss_hot and ff_cold. The logic goes through the stock OpenROAD flow on asap7
with 2.48 ps of setup slack at the slow Liberty, 15.38 ps of hold slack at the
fast one and no router violation (`make flow`, runs/flow), and its layout
fault runs only in a release run. The read at 10 Gb/s, a stretch target, read
254 bits without error at ss_hot and ss_cold (`make lane_10g`,
runs/lane_10g). doc/datasheet.rst gives the logic, flow, strobe gate, pad,
channel, offset, wire-load, IBIS and 10 Gb/s figures.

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
