#!/usr/bin/env python3
# =============================================================================
# eye_plot.py : read and write eye plots of a lane run
# =============================================================================

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import lane  # noqa: E402
from argent_dq import measure, spice  # noqa: E402


def folded(axis, time, volts, first, t0, title, unit_scale, label):
    """Two UI of the waveform around each compared bit, overlaid."""
    ui = lane.UI
    for index in range(first, first + lane.COMPARED):
        start = t0 + (index - 0.5) * ui
        window = (time >= start) & (time <= start + 2 * ui)
        axis.plot((time[window] - start) * 1e12, volts[window] * unit_scale, lw=0.3,
                  color="tab:blue", alpha=0.35)
    axis.set_xlim(0, 2 * ui * 1e12)
    axis.set_xlabel("time (ps)")
    axis.set_ylabel(label)
    axis.set_title(title, fontsize=9)
    axis.grid(alpha=0.3)


def main():
    parser = argparse.ArgumentParser(description="eye plots of a lane run folder")
    parser.add_argument("folder", help="the lane's run folder, holding read/ and write/")
    parser.add_argument("output")
    parser.add_argument("--title", default="")
    args = parser.parse_args()

    read = lane.read_pattern()
    write = lane.write_pattern()
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2))

    time, data = spice.read_wrdata(Path(args.folder) / "read" / "read.txt", len(lane.READ_VECTORS))
    diff = data[:, 1] - data[:, 2]
    head = read["grid"][:read["compared_stop"]]
    t0 = measure.delay_estimate(time, diff, head, lane.UI, lane.START, 0.0)
    folded(axes[0], time, diff, read["compared_start"], t0, "read, comparator output", 1e3,
           "outp - outn (mV)")

    time, data = spice.read_wrdata(Path(args.folder) / "write" / "write.txt", 3)
    preamble = write["bits"][:write["compared_start"]]
    t0 = measure.delay_estimate(time, data[:, 0], preamble, lane.UI, lane.START,
                                0.25 * data[:, 0].max())
    folded(axes[1], time, data[:, 0], write["compared_start"], t0, "write, DRAM pad", 1e3,
           "pad (mV)")

    if args.title:
        figure.suptitle(args.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(args.output, dpi=65)


if __name__ == "__main__":
    main()
