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
calibrates ZQ and the comparator trims and trains Vref and the strobe delay, on a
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

@@RESULTS@@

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

`bash .ci/run` runs the whole of CI: the build, the tests and `signoff run` on every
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
| `make offset` | the offset bench at every corner, recorded in runs/offset |
| `make crossed` | each block's shortest bench at the crossed corners, recorded in runs/crossed |
| `make ci` | `bash .ci/run` |

## Tree

| Folder | Contents |
|---|---|
| cells/ | one xschem leaf cell a folder, with its symbol and a short datasheet; cells/devices holds the transistor symbols |
| hier/ | hand-written SPICE levels above the leaf cells |
| logic/ | synthesisable SystemVerilog (rtl) and its Icarus testbenches (tb) |
| bench/ | lane, model, comparator, offset, strobe, strobe gate, logic and channel benches |
| argent_dq/ | channel model, block measurements, eye model, logic runner, ngspice runner, deck assembly and measurements |
| signoff/ | sign-off configuration, locked limits and the pending list |
| doc/ | datasheet, design review, design failures and plots |
| runs/ | recorded results of make targets and design sweeps |
| tests/ | pytest; tests/cases holds inputs written here, tests/fixtures files from elsewhere |

The Python packages are numpy, scipy, matplotlib, scikit-rf and pytest, all served
under those names.
