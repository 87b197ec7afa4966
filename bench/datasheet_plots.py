#!/usr/bin/env python3
# =============================================================================
# datasheet_plots.py : writes margin_tt.png and training_tt.png
# =============================================================================

import argparse
import json
import re
import sys
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.colors import BoundaryNorm, ListedColormap  # noqa: E402
from matplotlib.patches import Rectangle  # noqa: E402
from matplotlib.ticker import MaxNLocator  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from argent_dq import blocks, logic, model, noise, spice, tables  # noqa: E402

# -----------------------------------------------------------------------------
# Constants
# -----------------------------------------------------------------------------

DELAY_CODES  = 128
SETTINGS     = 2 * DELAY_CODES  # inv low, then inv high, one coarse UI later
DQ_BITS      = 8
OFFSET_STEP  = 0.05e-12         # s, bathtub grid
BER_FLOOR    = 1e-18            # lowest rate drawn
DPI          = 100

TRACE_LINE = re.compile(r"^eye (\d+) ([01]) (\d+) (\d+)$")


class PlotError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Logic trace
# -----------------------------------------------------------------------------

def read_trace(path):
    """Failing-bit counts of the logic's eye search, one row per Vref code scanned
    and one column per strobe setting (inv * 128 + delay)."""
    path = Path(path)
    if not path.exists():
        raise PlotError(f"missing eye trace {path}")
    points = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        match = TRACE_LINE.match(line.strip())
        if not match:
            raise PlotError(f"{path}:{number}: garbled trace line '{line}'")
        vref, inv, delay, failing = (int(value) for value in match.groups())
        if vref > 63 or delay >= DELAY_CODES or failing >= 1 << DQ_BITS:
            raise PlotError(f"{path}:{number}: value out of range in '{line}'")
        key = (vref, inv * DELAY_CODES + delay)
        if key in points:
            raise PlotError(f"{path}:{number}: Vref {vref} setting {key[1]} judged twice")
        points[key] = bin(failing).count("1")
    if not points:
        raise PlotError(f"{path} holds no eye search points")

    codes = sorted({vref for vref, _ in points})
    if codes != list(range(codes[0], codes[-1] + 1)):
        raise PlotError(f"{path}: Vref codes {codes[0]}..{codes[-1]} scanned with gaps")
    failing = np.full((len(codes), SETTINGS), -1, dtype=int)
    for (vref, setting), count in points.items():
        failing[vref - codes[0], setting] = count
    if np.any(failing < 0):
        raise PlotError(f"{path}: {np.count_nonzero(failing < 0)} settings never judged")
    return {"vref": np.array(codes), "failing": failing}


def chosen_window(trace, codes):
    """Passing run in the trace around the trained setting, as (first, last) settings;
    refused when it is not the width the logic reported."""
    if "eye_width" not in codes:
        raise PlotError("training reported no eye width")
    row = int(codes["vref"]) - int(trace["vref"][0])
    if not 0 <= row < trace["vref"].size:
        raise PlotError(f"trained Vref code {codes['vref']} lies outside the scanned codes")
    base = int(codes["inv"]) * DELAY_CODES
    passing = trace["failing"][row, base:base + DELAY_CODES] == 0
    centre = int(codes["delay"])
    if not passing[centre]:
        raise PlotError(f"the trace fails at the trained setting, delay code {centre}")
    first = centre
    while first > 0 and passing[first - 1]:
        first -= 1
    last = centre
    while last < DELAY_CODES - 1 and passing[last + 1]:
        last += 1
    if last - first + 1 != int(codes["eye_width"]):
        raise PlotError(f"trace window of {last - first + 1} codes, logic reported "
                        f"{codes['eye_width']}")
    return base + first, base + last


# -----------------------------------------------------------------------------
# Run
# -----------------------------------------------------------------------------

def stage(name):
    print(f"datasheet_plots: {name}", file=sys.stderr, flush=True)


def model_run(corner, folder):
    """Block tables, the model, and the logic's training on the model with its trace."""
    folder = Path(folder).resolve()
    header_text = spice.header(corner)
    netlist_text = spice.cells_netlist()

    stage("blocks")
    block_tables = blocks.measure(header_text, netlist_text, folder / "blocks")
    stage("model")
    state = model.build(block_tables)
    tables.write(state, folder / "tables")

    stage("training")
    work = folder / "logic"
    trace_path = work / "eye_trace.txt"
    trace_path.unlink(missing_ok=True)

    # compile_bench keeps a program it finds in the folder, and one built before
    # the testbench wrote a trace would leave none, so it is always rebuilt here.
    (work / "main.vvp").unlink(missing_ok=True)
    program = logic.compile_bench(work)
    text = logic.simulate(program, {"tables": folder / "tables", "scenario": "train",
                                    "eye_trace": trace_path}, work, "scenario_train")
    codes = logic.training_codes(text)
    printed = logic.parse_values(text, "code")
    if "eye_width" not in printed:
        raise PlotError("training printed no eye width")
    codes["eye_width"] = printed["eye_width"]
    trace = read_trace(trace_path)

    stage("comparator noise")
    block_tables["noise"] = noise.comparator_noise(header_text, netlist_text, folder / "noise",
                                                   codes["vref"], codes["trim"][0])

    stage("bathtub")
    window = model.statistical_window(state, codes)
    figures = model.statistical_margin(state, codes)
    ui = window["ui"]
    count = int(round(ui / 2 / OFFSET_STEP))
    offsets = np.arange(-count, count + 1) * OFFSET_STEP
    rates = model.bathtub(window, offsets)

    trim = np.asarray(state["tables"]["comparator"]["trim_threshold"])
    strobe = state["tables"]["strobe"]
    return {
        "corner": corner, "ui": ui, "offsets": offsets.tolist(), "rates": rates.tolist(),
        "window": window, "figures": figures, "codes": codes,
        "supply_ps_per_mv": float(strobe["supply_ps_per_mv"]),
        "trace_vref": trace["vref"].tolist(), "trace_failing": trace["failing"].tolist(),
        "vref_volts": np.asarray(state["tables"]["vref"]).tolist(),
        "trim_shift": (trim - trim[0]).tolist(),
    }


def read_run(folder):
    path = Path(folder) / "plot_data.json"
    if not path.exists():
        raise PlotError(f"missing {path}; run without --replot first")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as exc:
        raise PlotError(f"garbled {path}: {exc}") from exc


# -----------------------------------------------------------------------------
# Margin plot
# -----------------------------------------------------------------------------

def margin_plot(run, output):
    ui = run["ui"]
    offsets = np.asarray(run["offsets"])
    rates = np.asarray(run["rates"])
    figures = run["figures"]
    reported = figures["read_margin_ui"]
    crossing = model.bathtub_margin(offsets, rates)
    if abs(crossing / ui - reported) > 2 * OFFSET_STEP / ui:
        raise PlotError(f"bathtub crosses 1e-12 {crossing / ui:.4f} UI from the trained instant,"
                        f" the model reports read_margin_ui {reported:.4f}")

    figure, axis = plt.subplots(figsize=(7.2, 4.2))
    names = ("rising sampler (clk)", "falling sampler (clkb)")
    for row, name, colour in zip(rates, names, ("tab:blue", "tab:orange")):
        axis.semilogy(offsets * 1e12, np.maximum(row, BER_FLOOR / 10), color=colour, lw=1.4,
                      label=name)
    axis.axhline(model.BER, color="tab:red", ls="--", lw=0.9, label="BER 1e-12")
    axis.axvline(0.0, color="0.3", ls=":", lw=0.9, label="trained decision instant")

    # Margin drawn towards the worse sampler's nearer crossing
    worst = int(np.argmin([model.bathtub_margin(offsets, row) for row in rates]))
    crossings = model.bathtub_crossings(offsets, rates[worst])
    span = np.sign(crossings[np.argmin(np.abs(crossings))]) * reported * ui * 1e12
    axis.annotate("", xy=(span, model.BER), xytext=(0.0, model.BER),
                  arrowprops={"arrowstyle": "<->", "color": "black", "lw": 1.2})
    axis.text(span / 2, model.BER * 30, f"read_margin_ui {reported:.3f} UI\n"
              f"({reported * ui * 1e12:.1f} ps)", ha="center", va="bottom", fontsize=8,
              bbox={"facecolor": "white", "alpha": 0.85, "edgecolor": "none", "pad": 1})

    jitter = figures["supply_jitter_ps"]
    lines = [f"noise {figures['noise_mv']:.2f} mV rms at the comparator input (.noise run)",
             f"random jitter {figures['jitter_assumed_ps']:.1f} ps rms (assumed)",
             f"supply noise {figures['supply_noise_mv']:.0f} mV peak on the strobe path,",
             f"  at {abs(run['supply_ps_per_mv']):.3f} ps/mV gives {jitter:.2f} ps",
             f"window at 1e-12 {figures['window_1e12_ui']:.3f} UI"]
    axis.text(0.02, 0.03, "\n".join(lines), transform=axis.transAxes, fontsize=7.5,
              va="bottom", bbox={"boxstyle": "round", "facecolor": "white", "alpha": 0.9,
                                 "edgecolor": "0.7"})

    axis.set_xlim(offsets[0] * 1e12, offsets[-1] * 1e12)
    axis.set_ylim(BER_FLOOR, 1.0)
    axis.set_xlabel("sampling offset from the trained decision instant (ps)")
    axis.set_ylabel("bit error rate")
    top = axis.secondary_xaxis("top", functions=(lambda ps: ps * 1e-12 / ui,
                                                 lambda units: units * ui * 1e12))
    top.set_xlabel("sampling offset (UI)")
    axis.set_title(f"Read timing bathtub at {run['corner']}: statistical eye of the model on "
                   "block tables measured at the corner", fontsize=9, pad=8)
    axis.grid(alpha=0.3, which="both", lw=0.4)
    axis.legend(fontsize=7.5, loc="lower right")
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)
    plt.close(figure)


# -----------------------------------------------------------------------------
# Training plot
# -----------------------------------------------------------------------------

def signed(code):
    return code - 64 if code >= 32 else code


def training_plot(run, output):
    codes = run["codes"]
    trace = {"vref": np.asarray(run["trace_vref"]), "failing": np.asarray(run["trace_failing"])}
    first, last = chosen_window(trace, codes)
    vref_volts = np.asarray(run["vref_volts"])
    chosen = int(codes["inv"]) * DELAY_CODES + int(codes["delay"])

    figure = plt.figure(figsize=(10.0, 4.4))
    grid = figure.add_gridspec(1, 3, width_ratios=(3.3, 0.08, 1.4), wspace=0.42)
    axis = figure.add_subplot(grid[0])
    colours = ListedColormap(["#3a9a4a"] + [str(0.93 - 0.07 * count) for count in range(1, 9)])
    norm = BoundaryNorm(np.arange(-0.5, 9.5), colours.N)
    low, high = trace["vref"][0], trace["vref"][-1]
    image = axis.imshow(trace["failing"], origin="lower", aspect="auto", cmap=colours, norm=norm,
                        extent=(-0.5, SETTINGS - 0.5, low - 0.5, high + 0.5),
                        interpolation="nearest")
    bar = figure.colorbar(image, cax=figure.add_subplot(grid[1]), ticks=range(9))
    bar.set_label("failing DQ bits of 8 (0 passes)", fontsize=8)
    bar.ax.tick_params(labelsize=7)

    axis.axvline(DELAY_CODES - 0.5, color="black", lw=1.0)
    for centre, label in ((DELAY_CODES / 2, "strobe (inv 0)"),
                          (DELAY_CODES * 1.5, "inverted strobe (inv 1), +1 UI")):
        axis.text(centre, high + 0.3, label, ha="center", va="top", fontsize=7.5,
                  bbox={"facecolor": "white", "alpha": 0.8, "edgecolor": "none", "pad": 1})
    axis.add_patch(Rectangle((first - 0.5, codes["vref"] - 0.5), last - first + 1, 1.0,
                             fill=False, edgecolor="red", lw=1.2))
    axis.plot(chosen, codes["vref"], marker="x", color="red", ms=8, mew=2,
              label=f"chosen: Vref {codes['vref']}, inv {codes['inv']}, delay {codes['delay']}")
    axis.plot([], [], color="red", lw=1.2,
              label=f"widest common window, {codes['eye_width']} codes")
    axis.legend(fontsize=7.5, loc="lower left", framealpha=0.9)

    axis.set_xlim(-0.5, SETTINGS - 0.5)
    axis.set_xticks(np.arange(0, SETTINGS + 1, 32))
    axis.set_xlabel("strobe setting, inv x 128 + delay code (code)")
    axis.set_ylabel("Vref code (code)")
    axis.yaxis.set_major_locator(MaxNLocator(integer=True))
    codes_scanned = np.arange(64)
    right = axis.secondary_yaxis("right", functions=(
        lambda code: np.interp(code, codes_scanned, vref_volts * 1e3),
        lambda millivolts: np.interp(millivolts, vref_volts * 1e3, codes_scanned)))
    right.set_ylabel("Vref at the DAC table (mV)")
    axis.set_title(f"Read training at {run['corner']}: eye search of the RTL in Icarus on model "
                   "tables", fontsize=9)

    # Codes the logic left in its registers
    table = figure.add_subplot(grid[2])
    table.axis("off")
    shift = np.asarray(run["trim_shift"]) * 1e3
    rows = [("ZQ comparator trim", f"{signed(codes['zq_trim']):+d}"),
            ("ZQ pull-up code", f"{codes['pu']}"),
            ("ZQ pull-down code", f"{codes['pd']}"),
            ("Vref code", f"{codes['vref']} ({vref_volts[codes['vref']] * 1e3:.1f} mV)"),
            ("inv, delay code", f"{codes['inv']}, {codes['delay']}"),
            ("eye width", f"{codes['eye_width']} codes"),
            ("error flags", f"{codes['error']:#04x}")]
    for bit in range(9):
        name = f"DQ{bit} trim" if bit < 8 else "DQS trim"
        pattern = codes["trim"][bit]
        rows.append((name, f"{signed(pattern):+d} ({shift[pattern]:+.1f} mV)"))
    cells = table.table(cellText=[list(row) for row in rows], colLabels=["setting", "found"],
                        colWidths=(0.55, 0.45), cellLoc="left", bbox=(0.0, 0.0, 1.0, 1.0))
    cells.auto_set_font_size(False)
    cells.set_fontsize(7.5)
    table.set_title("codes found by the logic", fontsize=8.5)
    figure.subplots_adjust(left=0.06, right=0.98, bottom=0.12, top=0.9)
    figure.savefig(output, dpi=DPI)
    plt.close(figure)


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="margin and training plots of one model run")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", default="build/datasheet_plots")
    parser.add_argument("--output", default=str(ROOT / "doc/plots"))
    parser.add_argument("--replot", action="store_true",
                        help="plot the run already saved in the folder")
    args = parser.parse_args()

    folder = Path(args.folder).resolve()
    if args.replot:
        run = read_run(folder)
    else:
        run = model_run(args.corner, folder)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "plot_data.json").write_text(json.dumps(run))

    output = Path(args.output)
    output.mkdir(parents=True, exist_ok=True)
    margin_plot(run, output / f"margin_{run['corner']}.png")
    training_plot(run, output / f"training_{run['corner']}.png")
    figures = run["figures"]
    print(f"datasheet plots at {run['corner']}: read_margin_ui {figures['read_margin_ui']:.6g}, "
          f"codes vref {run['codes']['vref']} inv {run['codes']['inv']} "
          f"delay {run['codes']['delay']}, written to {output}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError, KeyError) as exc:
        print(f"datasheet_plots failed: {exc}", file=sys.stderr)
        sys.exit(1)
