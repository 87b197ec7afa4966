# =============================================================================
# trim.py : rx_comp trim DAC steps and range on mismatch seeds
# =============================================================================

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from argent_dq import offset, spice

CODES      = np.arange(-32, 32)
SEEDS      = tuple(range(4101, 4131))
SPAN       = 0.045       # V either side of vcal
STEP       = 0.5e-3      # V, the transfer is smooth, so crossings are interpolated
LOAD_FARAD = 4e-15       # two sampler inputs on each output


class TrimError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def threshold(inputs, diff):
    """Input where outp - outn first rises through zero, linear between points."""
    inputs = np.asarray(inputs, dtype=float)
    diff = np.asarray(diff, dtype=float)
    if inputs.shape != diff.shape or inputs.size < 2 or not np.all(np.isfinite(diff)):
        raise TrimError("a transfer needs two or more finite points of equal length")
    rises = np.nonzero((diff[:-1] <= 0) & (diff[1:] > 0))[0]
    if rises.size != 1:
        raise TrimError(f"{rises.size} rising crossings in the sweep, one expected")
    k = rises[0]
    return float(inputs[k] - diff[k] * (inputs[k + 1] - inputs[k]) / (diff[k + 1] - diff[k]))


def figures(thresholds):
    """LSB, range and the worst steps in LSB of a threshold table over CODES.

    The LSB is the end-to-end slope, so a gain error moves the LSB and not
    the steps. A step below zero is a reversal.
    """
    table = np.asarray(thresholds, dtype=float)
    if table.shape != CODES.shape or not np.all(np.isfinite(table)):
        raise TrimError(f"a trim table holds {CODES.size} finite thresholds")
    lsb = (table[-1] - table[0]) / (CODES[-1] - CODES[0])
    if not lsb > 0:
        raise TrimError("the threshold falls with the code")
    steps = np.diff(table) / lsb
    return {"lsb": lsb, "low": float(table[0]), "high": float(table[-1]),
            "step_min": float(steps.min()), "step_max": float(steps.max()),
            "worst_code": int(CODES[1:][np.argmin(steps)]), "code0": float(table[CODES == 0][0])}


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

def deck(cell, head, vdd):
    """Threshold against code at vcal: inn on vcal, inp swept across it."""
    vcal = vdd / 4
    lines = ["* rx_comp trim table", head, cell, f"Vvdd vdd 0 {vdd}", f"Vcal vcal 0 {vcal}",
             f"Vin src 0 {vcal}", "Rinp src inp 100", "Rinn vcal inn 100",
             "X1 inp inn vcal 0 t5 t4 t3 t2 t1 t0 outp outn vdd 0 rx_comp",
             f"Cl_p outp 0 {LOAD_FARAD}", f"Cl_n outn 0 {LOAD_FARAD}", ".option rshunt=1e9"]
    lines += [f"Vt{bit} t{bit} 0 0" for bit in range(6)]
    steps = []
    for code in CODES:
        pattern = int(code) & 63
        steps += [f"alter vt{bit} dc={vdd if pattern >> bit & 1 else 0}" for bit in range(6)]
        steps += [f"dc vin {vcal - SPAN:.6g} {vcal + SPAN:.6g} {STEP}",
                  f"wrdata trim_{pattern}.txt v(outp) v(outn)"]
    return "\n".join(lines) + "\n" + spice.control(steps) + ".end\n"


def table(cell, head, folder):
    vdd = spice.corner_value(head, "vdd")
    folder = Path(folder)
    spice.run(deck(cell, head, vdd), folder, "trim")
    found = []
    for code in CODES:
        inputs, values = spice.read_wrdata(folder / f"trim_{int(code) & 63}.txt", 2)
        try:
            found.append(threshold(inputs, values[:, 0] - values[:, 1]) - vdd / 4)
        except TrimError as exc:
            raise TrimError(f"{folder}: code {code}: {exc}") from exc
    return np.array(found)


def seed_table(seed, head, folder):
    rng = np.random.default_rng(seed)
    cell, _ = offset.mismatch_copy(spice.cells_netlist(["rx_comp"]), "rx_comp", "rx_comp", rng)
    return table(cell, head, Path(folder) / f"seed_{seed}")


# -----------------------------------------------------------------------------
# Run
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="rx_comp trim steps on mismatch seeds")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--seeds", type=int, default=len(SEEDS))
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--folder", default=str(spice.ROOT / "build/trim"))
    args = parser.parse_args(argv)

    head = spice.header(args.corner)
    folder = Path(args.folder) / args.corner
    seeds = SEEDS[:args.seeds]
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        tables = list(pool.map(lambda seed: seed_table(seed, head, folder), seeds))

    rows = []
    for seed, found in zip(seeds, tables):
        row = figures(found * 1e3)
        rows.append(row)
        print(f"seed {seed}: lsb {row['lsb']:.3f} mV, range {row['low']:+.2f} to "
              f"{row['high']:+.2f} mV, steps {row['step_min']:.2f} (code {row['worst_code']:+d}) "
              f"to {row['step_max']:.2f} LSB, code 0 at {row['code0']:+.2f} mV", flush=True)
    raw = np.array([row["code0"] for row in rows])
    print(f"corner {args.corner}, {len(rows)} seeds")
    print(f"lsb_min_mv = {min(row['lsb'] for row in rows):.4f}")
    print(f"lsb_max_mv = {max(row['lsb'] for row in rows):.4f}")
    print(f"step_min_lsb = {min(row['step_min'] for row in rows):.4f}")
    print(f"step_max_lsb = {max(row['step_max'] for row in rows):.4f}")
    print(f"range_low_mv = {max(row['low'] for row in rows):.4f}")
    print(f"range_high_mv = {min(row['high'] for row in rows):.4f}")
    print(f"span_down_mv = {min(row['code0'] - row['low'] for row in rows):.4f}")
    print(f"span_up_mv = {min(row['high'] - row['code0'] for row in rows):.4f}")
    print(f"raw_worst_mv = {offset.worst_magnitude(raw):.4f}")
    if len(rows) > 1:
        print(f"raw_sigma_mv = {offset.sample_sigma(raw):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
