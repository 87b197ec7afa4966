#!/usr/bin/env python3
# =============================================================================
# pad.py : DQ pad impedance, return loss and C_comp after ZQ
# =============================================================================

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from argent_dq import blocks, logic, pad, spice  # noqa: E402


def comparator_tables(bench):
    dac = blocks.vref_table(bench)
    dc = blocks.comparator_dc(bench, dac["vcal"])
    return dac, dc["trim_threshold"]


def zq_codes(bench, folder, flagged=False):
    """Leg, ZQ node and trim tables of this corner, then the logic's ZQ loop on them.

    With flagged the codes of a loop that ended on an error flag are kept, with
    its error words, so that a bench can print its figures beside code_error.
    """
    with ThreadPoolExecutor(max_workers=1) as pool:
        comparator_job = pool.submit(comparator_tables, bench)
        curves = blocks.leg_curves(bench)
        nodes = blocks.zq_nodes(curves)
        blocks.zq_check(bench, nodes)
        dac, trim = comparator_job.result()
    values = pad.zq_contents(bench.vdd, dac["vcal"], nodes, curves["ref_quarter"], trim)
    pad.write_zq_tables(values, folder / "tables")
    calibrate = logic.zq_calibrate_flagged if flagged else logic.zq_calibrate
    codes = calibrate(folder / "tables", folder / "logic")
    return codes, dac


def main():
    parser = argparse.ArgumentParser(description="DQ pad after ZQ calibration on the model")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/pad/run"))
    args = parser.parse_args()

    folder = Path(args.folder).resolve()
    header_text = spice.header(args.corner)
    netlist_text = spice.cells_netlist()
    bench = blocks.Bench(header_text, netlist_text, folder / "blocks")
    codes, dac = zq_codes(bench, folder, flagged=True)
    if logic.code_error(codes):
        print(f"pad: the ZQ loop ended with code_error {logic.code_error(codes):#x}; the figures"
              " below are printed for the rows, on flagged codes", file=sys.stderr, flush=True)

    # Vref from the DAC code nearest the read bias
    vref_code = int(np.argmin(np.abs(dac["vref"] - pad.READ_LEVEL)))
    levels = {"centre": pad.READ_LEVEL, "idle": 0.0, "high": bench.vdd / 2}
    with ThreadPoolExecutor(max_workers=1) as pool:
        jobs = {name: pool.submit(pad.pad_admittance, header_text, netlist_text,
                                  folder / f"ac_{name}", codes["pu"], codes["pd"], vref_code,
                                  level)
                for name, level in levels.items()}
        ohms = pad.driver_impedance(header_text, netlist_text, folder / "dc", codes["pu"],
                                    codes["pd"])
        sweeps = {name: job.result() for name, job in jobs.items()}
    losses = {name: pad.return_loss(*sweep) for name, sweep in sweeps.items()}
    capacitance = pad.c_comp(*sweeps["centre"])

    low, high = pad.C_COMP_BAND
    print(f"pad at {args.corner}: schematic netlists with wire loads; pu and pd from the "
          f"logic's ZQ loop in Icarus on leg, ZQ node and trim tables measured in this run")
    print(f"pad: impedance of dq_drv (six predrv and drv_leg segments) with the pad held at "
          f"{bench.vdd / 2:.4g} V")
    print(f"pad: read state for return loss and C_comp, ODT on at pd {codes['pd']} with the "
          f"pull-up off, pad and ESD, dq_rx and Vref code {vref_code}, pad biased at the eye "
          f"centre {pad.READ_LEVEL:g} V (idle 0 V and high {bench.vdd / 2:.4g} V printed "
          f"beside it); C_comp is the least-squares slope of Im(Y) against omega over "
          f"{low / 1e9:g} to {high / 1e9:g} GHz at the eye centre")
    spice.show({"pullup_ohm": ohms["pu"], "pulldown_ohm": ohms["pd"],
                "return_loss_db": losses["centre"][0],
                "return_loss_worst_ghz": losses["centre"][1] / 1e9,
                "return_loss_idle_db": losses["idle"][0],
                "return_loss_high_db": losses["high"][0],
                "c_comp_ff": capacitance * 1e15,
                "code_pu": codes["pu"], "code_pd": codes["pd"], "code_zq_trim": codes["zq_trim"],
                "code_error": logic.code_error(codes), "cpu_minutes": spice.cpu_minutes()})


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError, KeyError) as exc:
        print(f"pad failed: {exc}", file=sys.stderr)
        sys.exit(1)
