# argent-dq

argent-dq is the DQ slice of an LPDDR5-class DRAM controller PHY for an inference
accelerator. It carries one single-ended, ground-terminated LVSTL data bit at 8 Gb/s
with its differential strobe, on ASAP7 low-threshold FinFETs at 0.7 V ±5 % from
-40 to 125 °C. It is a pre-layout design on predictive models.

The write side is a 4:1 serialiser on quarter-rate 2 GHz clocks driving six
ZQ-calibrated 240 Ω segments with NMOS pull-up and pull-down legs. On a read the
pull-down legs stay on as ODT, and a positive-feedback comparator with a series
summation node (SEN) compares the pad with Vref. Two StrongARM samplers, clocked
on both edges of the strobe through an identical comparator, a buffer, a clock
select and a 7-bit delay line, feed a 1:2 demultiplexer.

```
 logic 4b@2G ─► ser4 ─► predrv×6 ─► drv_leg×6 ─┐              ┌─ DRAM pad 250 fF ─ 40 Ω write term
 ck0/90/180/270 ┘        ▲ codes                pad_esd ═ channel ═ DRAM bench driver 40 Ω
                         │ (PD legs = ODT)      │ 200 fF        ╚═ 2 neighbour bits (bench sources)
 vref_dac ─ Vref, Vcal ─► rx_comp ◄────────────┘  (series switch opens in cal)
                           │ outp/outn (CM ≈ 0.1 V)
                           ├─► sampler (rise) ─┐
                           └─► sampler (fall) ─┴─► demux2 ─► logic 4b@2G + rclk
 DQS_t/DQS_c pads (pad_esd, ODT legs) ─► rx_comp ─► dqs_buf ─► clk_sel ─► dly_stage×N ─► clk_buf ─► clk/clkb
                                                              ▲ ck_cal in cal, strobe or its inverse in use
```

## Results

The table gives the lane's figures at each corner, from transistor simulation of the
schematic netlists with wire loads. They come from `bash .ci/run` in a clean clone of
commit fce2b38 (`signoff run signoff/argent_dq.toml`, verdict SIGNOFF OPEN with every
failure on the pending list). The training sweep of the lane was changed after that
run, as section 5.3 of the design failures describes.

| Figure | Limit | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| PRBS7 read errors, pad to demux2 outputs | 0 | 0 of 276 | 0 of 272 | 0 of 272 | 0 of 276 | 0 of 276 |
| PRBS7 write errors at the DRAM pad | 0 | 0 of 254 | 0 of 254 | 0 of 254 | 0 of 254 | 0 of 254 |
| Read eye at the comparator output, mV differential | ≥ 120 | 403 | 302 | 354 | 405 | 430 |
| Read eye width at the comparator output, UI | ≥ 0.55 | 0.77 | 0.77 | 0.74 | 0.81 | 0.81 |
| Write eye at the DRAM pad, mV | ≥ 100 | 192 | 179 | 181 | 203 | 203 |
| Write eye width at the DRAM pad, UI | ≥ 0.6 | 0.91 | 0.90 | 0.91 | 0.91 | 0.90 |
| Sampling instant from the eye centre, ps | ≤ 10 | 3.6 | 4.9 | 1.8 | 1.9 | 0.5 |
| Read eye width at the pad, UI | | 0.86 | 0.87 | 0.87 | 0.86 | 0.88 |
| Read energy, pJ/bit | stretch | 0.106 | 0.086 | 0.075 | 0.161 | 0.139 |
| Write energy, pJ/bit | stretch | 0.403 | 0.362 | 0.369 | 0.445 | 0.446 |
| Channel loss at 4 GHz, dB | 5.0 to 5.3 | 5.154 | | | | |
| Channel pulse error against the FFT of S21, % | ≤ 5 | 2.28 | | | | |

The model, IBIS, logic and flow rows, and the pad, comparator, offset and strobe
benches, are not built yet and stand in signoff/pending.

Only a `SIGNOFF PASS` line from `signoff run` is signed off. Rows that are not met
yet, and parts of the specification that are not built yet, are listed in
signoff/pending, which CI prints.

## Set-up and use

The project needs `signoff`, the sign-off command installed on this machine, as well
as ngspice 45, xschem and the ASAP7 kit under `$PDK_ROOT`. On a fresh machine two
commands do all the set-up:

```
make lane     # installs the Python packages, builds, runs the lane at tt
make test     # installs the Python packages, builds, runs the tests
```

`bash .ci/run` runs the whole of CI: the tests, the build and `signoff run` on every
configuration in signoff/, then prints signoff/pending.

| Target | What it does |
|---|---|
| `make netlist` | netlists every leaf cell with xschem into build/netlist |
| `make channel` | writes the SPICE channel into build/channel |
| `make test` | pytest |
| `make lane` | `signoff sim signoff/argent_dq.toml lane --corner tt` |
| `make ci` | `bash .ci/run` |

## Tree

| Folder | Contents |
|---|---|
| cells/ | one xschem leaf cell a folder, with its symbol; cells/devices holds the transistor symbols |
| hier/ | hand-written SPICE levels above the leaf cells |
| bench/ | lane and channel benches |
| argent_dq/ | channel model, ngspice runner, deck assembly and measurements |
| signoff/ | sign-off configuration, locked limits and the pending list |
| doc/ | datasheet, design review, design failures and plots |
| runs/ | recorded results of make targets and design sweeps |
| tests/ | pytest; tests/cases holds inputs written here, tests/fixtures files from elsewhere |

The Python packages are numpy, scipy, matplotlib, scikit-rf and pytest, all served
under those names.
