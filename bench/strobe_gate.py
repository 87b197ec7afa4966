#!/usr/bin/env python3
# =============================================================================
# strobe_gate.py : strobe stop and restart through the gate
# =============================================================================

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import strobe  # noqa: E402
from argent_dq import strobe as measures  # noqa: E402
from argent_dq.measure import MeasureError  # noqa: E402
from argent_dq.spice import SpiceError  # noqa: E402

# -----------------------------------------------------------------------------
# Sequence
# -----------------------------------------------------------------------------

UI        = strobe.UI
PERIOD    = strobe.PERIOD
EDGE      = 30e-12          # s, gate and reset edges from the logic
FIRST     = 1.5e-9          # s, first toggle of the first burst
BURST     = 8               # strobe periods a burst
PREAMBLE  = 6 * UI          # s, driven static preamble ahead of the second burst
GAP       = 3e-9            # s, strobe undriven, both pads pulled to ground by ODT
TAIL      = 1.5e-9          # s
CODE      = 127             # longest line, so a held edge would still be in flight

# A seeded differential step pattern on the undriven true pad stands for
# crosstalk. At +-17 mV on the pad the comparator at ss_cold stays latched,
# so the pattern is made far stronger than any expected crosstalk, to make the
# comparator toggle and show that the gate holds the clocks anyway.
NOISE_SEED = 0x5E3
NOISE_VOLTS = 120e-3        # V peak at the source, about half at the pad
NOISE_STEP  = 60e-12        # s


def sequence(vdd):
    """Source, gate and reset waveforms of one stop and restart."""
    last_one = FIRST + BURST * PERIOD - UI
    release = last_one + 4 * UI
    driven = release + GAP
    second = driven + PREAMBLE
    last_two = second + BURST * PERIOD - UI

    true = strobe.strobe_points(FIRST, BURST, 0.0, vdd, strobe.DRAM_EDGE)
    true = [point for point in true if point[0] < release] + [(release, 0.0)]
    true += [(when, level) for when, level in
             strobe.strobe_points(second, BURST, 0.0, vdd, strobe.DRAM_EDGE) if when > driven]
    complement = strobe.strobe_points(FIRST, BURST, 0.0, vdd, strobe.DRAM_EDGE, False)
    complement = [point for point in complement if point[0] < release]
    complement += [(release, vdd), (release + strobe.DRAM_EDGE, 0.0), (driven, 0.0),
                   (driven + strobe.DRAM_EDGE, vdd)]
    complement += [(when, level) for when, level in
                   strobe.strobe_points(second, BURST, 0.0, vdd, strobe.DRAM_EDGE, False)
                   if when > driven + strobe.DRAM_EDGE]

    rng = np.random.default_rng(NOISE_SEED)
    steps = np.arange(release + 2 * UI, driven - UI, NOISE_STEP)
    noise = [(when, float(rng.uniform(-NOISE_VOLTS, NOISE_VOLTS))) for when in steps]
    noise.append((driven - UI, 0.0))

    gate = strobe.step_points(0.0, [(FIRST - 3 * UI, vdd), (last_one + 2 * UI, 0.0),
                                    (driven + 3 * UI, vdd)], EDGE)
    rst = strobe.step_points(vdd, [(FIRST - 2 * UI, 0.0), (last_one + 3 * UI, vdd),
                                   (driven + 4 * UI, 0.0)], EDGE)
    bursts = [(FIRST - UI / 2, last_one + UI / 2), (second - UI / 2, last_two + UI / 2)]
    return {"true": true, "complement": complement, "noise": noise, "gate": gate, "rst": rst,
            "bursts": bursts, "restart": driven + 4 * UI + EDGE, "end": last_two + TAIL}


# -----------------------------------------------------------------------------
# Run and count
# -----------------------------------------------------------------------------

VECTORS = ["v(pad_t)", "v(pad_c)", "v(clk)", "v(clkb)", "v(clk2)", "v(stat)"]


def run(bench, name, held, invert=False):
    vdd = bench.vdd
    plan = sequence(vdd)
    gate = plan["gate"] if held else [(0.0, vdd), (plan["end"], vdd)]
    text = bench.path_deck(f"* strobe stop and restart, {name}", CODE, 0, plan["noise"],
                           gate=gate, rst=plan["rst"], vectors=VECTORS,
                           sources=(plan["true"], plan["complement"]), invert=invert)
    time, data = bench.run(name, text, plan["end"])
    return count(time, data, vdd, plan, invert)


def count(time, data, vdd, plan, invert=False):
    diff = data[:, 0] - data[:, 1]
    if invert:
        diff = -diff
    rises = measures.rising_edges(time, diff, 0.0)
    falls = measures.rising_edges(time, -diff, 0.0)

    def driven(edges):
        keep = np.zeros(edges.size, dtype=bool)
        for begin, stop in plan["bursts"]:
            keep |= (edges > begin) & (edges < stop)
        return edges[keep]

    # Edges are counted from the first opening of the gate, after power-up.
    settled = FIRST - 3 * UI
    clk = measures.rising_edges(time, data[:, 2], vdd / 2)
    clkb = measures.rising_edges(time, data[:, 3], vdd / 2)
    clk, clkb = clk[clk > settled], clkb[clkb > settled]
    rises, falls = driven(rises), driven(falls)
    delay = measures.insertion_delay(rises, clk, 4)
    delay_b = measures.insertion_delay(falls, clkb, 4)
    window = UI / 4
    on_clk = measures.match_edges(rises, clk, delay, window)
    on_clkb = measures.match_edges(falls, clkb, delay_b, window)

    clk2 = data[:, 4]
    after = time > plan["restart"]
    changes = np.sort(np.concatenate([measures.rising_edges(time[after], clk2[after], vdd / 2),
                                      measures.rising_edges(time[after], vdd - clk2[after],
                                                            vdd / 2)]))
    restarted = clk[clk > plan["restart"]]
    first_low = clk2[np.searchsorted(time, plan["restart"])] < vdd / 2
    div2_errors = abs(changes.size - restarted.size) + (0 if first_low else 1)
    return {"spurious": on_clk["extra"] + on_clkb["extra"],
            "missing": on_clk["missing"] + on_clkb["missing"],
            "div2_errors": div2_errors, "delay": delay, "strobe_edges": rises.size + falls.size}


def main():
    parser = argparse.ArgumentParser(description="Strobe stop and restart through the gate")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "ss_cold"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/strobe_gate"))
    args = parser.parse_args()
    folder = Path(args.folder).resolve() / ("" if os.environ.get("SIGNOFF_DIR") else args.corner)
    began = os.times()
    try:
        bench = strobe.Bench(folder, args.corner)
        with ThreadPoolExecutor(max_workers=2) as pool:
            gated = pool.submit(run, bench, "gated", True)
            open_gate = pool.submit(run, bench, "open", False)
            inverted = pool.submit(run, bench, "gated_inv", True, True)
            gated, open_gate, inverted = gated.result(), open_gate.result(), inverted.result()
    except (SpiceError, MeasureError) as exc:
        print(f"strobe_gate failed: {exc}", file=sys.stderr)
        return 1
    done = os.times()

    print(f"strobe_gate at {args.corner}: transistor simulation of schematic netlists with "
          "wire loads, one stop and restart of the strobe with inv low and with inv high")
    print(f"the same sequence with the gate held open gives {open_gate['spurious']} spurious "
          f"and {open_gate['missing']} missing sampler clock edges")
    rows = {"spurious_edges": gated["spurious"] + inverted["spurious"],
            "missing_edges": gated["missing"] + inverted["missing"],
            "div2_errors": gated["div2_errors"] + inverted["div2_errors"],
            "strobe_edges": gated["strobe_edges"] + inverted["strobe_edges"],
            "spurious_edges_open": open_gate["spurious"], "delay_ps": gated["delay"] * 1e12,
            "cpu_s": done.children_user + done.children_system
            - began.children_user - began.children_system}
    for name, value in rows.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
