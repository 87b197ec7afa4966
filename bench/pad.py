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


def zq_run(bench, folder, flagged=False):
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
    return codes, dac, curves


def zq_codes(bench, folder, flagged=False):
    codes, dac, _ = zq_run(bench, folder, flagged)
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
    codes, dac, curves = zq_run(bench, folder, flagged=True)
    if logic.code_error(codes):
        print(f"pad: the ZQ loop ended with code_error {logic.code_error(codes):#x}; the figures"
              " below are printed for the rows, on flagged codes", file=sys.stderr, flush=True)

    # Read's high level: DRAM driver high behind its 40 ohm and the line's DC
    # resistance, into the six ODT segments at the calibrated code
    source_ohm = blocks.SOURCE_OHM + pad.channel_dc_ohm()
    odt = pad.odt_current(curves, codes["pd"])
    high = pad.read_high_level(curves["grid"], odt, bench.vdd, source_ohm)
    odt_high = pad.incremental_ohm(curves["grid"], odt, high)
    levels = pad.bias_points(high)

    # Vref from the DAC code nearest the read bias
    vref_code = int(np.argmin(np.abs(dac["vref"] - pad.READ_LEVEL)))
    drooped = pad.supply_header(header_text, bench.vdd - pad.DROOP)
    with ThreadPoolExecutor(max_workers=1) as pool:
        jobs = {level: pool.submit(pad.pad_admittance, header_text, netlist_text,
                                   folder / f"ac_{round(level * 1e3)}mv", codes["pu"], codes["pd"],
                                   vref_code, level)
                for level in levels}
        ohms = pad.driver_impedance(header_text, netlist_text, folder / "dc", codes["pu"],
                                    codes["pd"])
        ohms_drooped = pad.driver_impedance(drooped, netlist_text, folder / "dc_droop",
                                            codes["pu"], codes["pd"])
        sweeps = {level: job.result() for level, job in jobs.items()}
    losses = {level: pad.return_loss(*sweep) for level, sweep in sweeps.items()}
    worst_level, worst_db, worst_hz = pad.worst_loss(losses)
    capacitance = pad.c_comp(*sweeps[pad.READ_LEVEL])

    low, band_high = pad.C_COMP_BAND
    points = ", ".join(f"{round(level * 1e3)}" for level in levels)
    print(f"pad at {args.corner}: schematic netlists with wire loads; pu and pd from the "
          f"logic's ZQ loop in Icarus on leg, ZQ node and trim tables measured in this run")
    print(f"pad: impedance of dq_drv (six predrv and drv_leg segments) with the pad held at "
          f"{bench.vdd / 2:.4g} V; the drift figures hold the ZQ codes of {bench.vdd:.4g} V and "
          f"measure again at {bench.vdd - pad.DROOP:.4g} V with the pad at half that supply")
    print(f"pad: read's high level {high * 1e3:.1f} mV, the DC operating point of the DRAM "
          f"driver at {bench.vdd:.4g} V behind {blocks.SOURCE_OHM:g} ohm and the line's "
          f"{pad.channel_dc_ohm():.3g} ohm DC resistance into six ODT segments at pd "
          f"{codes['pd']} (leg curves of this run); odt_high_ohm is their dV/dI there")
    print(f"pad: read state for return loss, ODT on at pd {codes['pd']} with the pull-up off, "
          f"pad and ESD, dq_rx and Vref code {vref_code}, pad biased at {points} mV; "
          f"return_loss_db is the worst of them over {pad.RETURN_BAND[0] / 1e9:g} to "
          f"{pad.RETURN_BAND[1] / 1e9:g} GHz; C_comp is the least-squares slope of Im(Y) "
          f"against omega over {low / 1e9:g} to {band_high / 1e9:g} GHz at the eye centre "
          f"{pad.READ_LEVEL:g} V")
    figures = {"pullup_ohm": ohms["pu"], "pulldown_ohm": ohms["pd"],
               "pullup_drift_pct": pad.drift_pct(ohms["pu"], ohms_drooped["pu"]),
               "pulldown_drift_pct": pad.drift_pct(ohms["pd"], ohms_drooped["pd"]),
               "return_loss_db": worst_db, "return_loss_worst_ghz": worst_hz / 1e9,
               "return_loss_worst_mv": worst_level * 1e3}
    figures.update({f"return_loss_db_at_{round(level * 1e3)}": losses[level][0]
                    for level in levels})
    figures.update({"read_high_mv": high * 1e3, "odt_high_ohm": odt_high,
                    "c_comp_ff": capacitance * 1e15,
                    "code_pu": codes["pu"], "code_pd": codes["pd"],
                    "code_zq_trim": codes["zq_trim"], "code_error": logic.code_error(codes),
                    "cpu_minutes": spice.cpu_minutes()})
    spice.show(figures)


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError, KeyError) as exc:
        print(f"pad failed: {exc}", file=sys.stderr)
        sys.exit(1)
