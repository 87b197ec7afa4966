#!/usr/bin/env python3
# =============================================================================
# ibis.py : IBIS model of the DQ pad against the transistors
# =============================================================================

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))

from argent_dq import blocks, deck, ibis, logic, measure, pad, spice  # noqa: E402
import lane  # noqa: E402
import pad as pad_bench  # noqa: E402

# -----------------------------------------------------------------------------
# Bench constants
# -----------------------------------------------------------------------------

UI            = lane.UI
START         = lane.START
PREAMBLE_BITS = 8
COMPARED      = 127         # one PRBS7 period
SEED_PREAMBLE = 0x2AD3C5E1
IBS           = ROOT / "ibis/argent_dq.ibs"
DIVIDER_OHM   = 3000.0      # lower leg of the Vref and vcal dividers


def pattern():
    """A short PRBS31 preamble, then PRBS7, padded to whole serialiser words."""
    bits = np.concatenate([measure.prbs31(PREAMBLE_BITS, SEED_PREAMBLE),
                           measure.prbs7(COMPARED, lane.SEED_DQ)])
    spare = lane.WRITE_SPARE + (-(bits.size + lane.WRITE_SPARE)) % 4
    return np.concatenate([bits, np.zeros(spare, np.int8)])


def column_of(corner):
    for column, name in ibis.CORNERS.items():
        if name == corner:
            return column
    return None


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

def ibis_write(work, view, bits):
    """The IBIS driver on the same bits, channel, neighbours and DRAM end as the lane's write."""
    lane.stage("ibis write")
    end = START + (bits.size + 4) * UI
    changes = deck.grid_changes(bits, START + ibis.SER4_LATENCY_UI * UI - ibis.WAVE_LEAD, UI)
    body = ibis.driver_lines(view, "ibis", "pad_dq", changes, end)
    body += lane.write_far_end(work, lane.aggressors(bits.size))
    return work.run("ibis_write", "* IBIS write", body, end, ["v(d_dq)", "v(pad_dq)"])


def read_front(work, bits, end):
    """DRAM drivers of the bit and its neighbours, the channel, and the neighbours' controller pads."""
    low, high = lane.aggressors(bits.size)
    body = work.dram_source("dq", "d_dq", deck.grid_changes(bits, START, UI), end)
    body += work.dram_source("n1", "d_n1", deck.grid_changes(low, START, UI), end)
    body += work.dram_source("n2", "d_n2", deck.grid_changes(high, START, UI), end)
    body.append(work.x("ch", "dq_channel", {"c_dq": "pad_dq", "c_n1": "c_n1", "c_n2": "c_n2",
                                            "d_dq": "d_dq", "d_n1": "d_n1", "d_n2": "d_n2"}))
    for neighbour in ("n1", "n2"):
        body += [f"Rodt_{neighbour} c_{neighbour} 0 {lane.SOURCE_OHM}",
                 f"Cpad_{neighbour} c_{neighbour} 0 {lane.NEIGHBOUR_PAD}"]
    return body


def transistor_read(work, codes, bits):
    """Pad, ESD, ODT legs and the comparator input with its two samplers held.

    Vref and vcal come from bench dividers at VDDQ/4, since neither loads the pad.
    """
    lane.stage("transistor read")
    end = START + (bits.size + 4) * UI
    body = work.supplies(["vddq", "vdd_rx"]) + read_front(work, bits, end)
    body += work.odt_pad("dq", "pad_dq", codes)
    comp = {"inp": "pad_dq", "inn": "vref", "vcal": "vcal", "cal": "vss", "outp": "outp",
            "outn": "outn", "vdd": "vdd_rx", "vss": "vss"}
    comp.update(deck.bus("trim", 6, 0, "vdd_rx"))
    body.append(work.x("comp", "rx_comp", comp))
    for name in ("rise", "fall"):
        nets = {"inp": "outp", "inn": "outn", "clk": "vss", "q": f"{name}_q", "qb": f"{name}_qb",
                "vdd": "vdd_rx", "vss": "vss"}
        nets.update(deck.bus("trim", 5, 0))
        body.append(work.x(name, "sampler", nets))
    for node in ("vref", "vcal"):
        body += [f"R{node}_top vdd_rx {node} {DIVIDER_OHM * 3:g}",
                 f"R{node}_low {node} vss {DIVIDER_OHM:g}", f"C{node} {node} vss 2p"]
    body += ["Cw_outp outp vss {cwire}", "Cw_outn outn vss {cwire}"]
    return work.run("transistor_read", "* read, pad only", body, end, ["v(pad_dq)", "v(d_dq)"])


def ibis_read(work, view, bits):
    lane.stage("ibis read")
    end = START + (bits.size + 4) * UI
    body = read_front(work, bits, end) + ibis.receiver_lines(view, "ibis", "pad_dq")
    return work.run("ibis_read", "* IBIS read", body, end, ["v(pad_dq)", "v(d_dq)"])


# -----------------------------------------------------------------------------
# Eyes
# -----------------------------------------------------------------------------

def eye_of(time, volts, bits, first, level):
    """Eye over the compared bits, timed on the bits' own crossings of `level`."""
    head = bits[:PREAMBLE_BITS + COMPARED]
    t0 = measure.delay_estimate(time, volts, head, UI, first, level)
    found = measure.eye(time, volts, head, UI, t0, skip=PREAMBLE_BITS)
    if found["width"] <= 0:
        raise measure.MeasureError("the eye is closed")
    return found


def main():
    parser = argparse.ArgumentParser(description="IBIS model of the DQ pad against the transistors")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/ibis/bench"))
    parser.add_argument("--ibs", default=str(IBS))
    args = parser.parse_args()

    path = Path(args.ibs)
    if not path.exists():
        raise OSError(f"no IBIS file {path}")
    text = path.read_text()
    errors, model_names = ibis.independent_check(text)
    models = ibis.parse(text)
    shown = path.relative_to(ROOT) if path.is_relative_to(ROOT) else path
    column = column_of(args.corner)
    if column is None:
        raise measure.MeasureError(f"{shown} holds columns for "
                                   f"{', '.join(ibis.CORNERS.values())} only, not {args.corner}")
    driver = ibis.Column(models, ibis.DRIVER, column)
    odt = ibis.Column(models, ibis.ODT, column)

    folder = Path(args.folder).resolve()
    header_text = spice.header(args.corner)
    netlist_text = spice.cells_netlist()
    if abs(driver.vcc - spice.corner_value(header_text, "vdd")) > 1e-6:
        raise measure.MeasureError(f"the {column} column is for {driver.vcc} V, the corner "
                                   f"runs at {spice.corner_value(header_text, 'vdd')} V")
    bench = blocks.Bench(header_text, netlist_text, folder / "blocks")
    lane.stage("ZQ codes")
    codes, _ = pad_bench.zq_codes(bench, folder, flagged=True)
    work = lane.Lane(folder, header_text, netlist_text)
    bits = pattern()

    with ThreadPoolExecutor(max_workers=1) as pool:
        # The comparator sits on the pad in calibration during a write, so its trim is moot
        write_codes = dict(codes, trim=[0] * 9)
        write_job = pool.submit(lane.write_run, work, write_codes, {"bits": bits})
        ibis_write_wave = ibis_write(work, driver, bits)
        read_wave = transistor_read(work, codes, bits)
        ibis_read_wave = ibis_read(work, odt, bits)
        write_wave = write_job.result()

    write_level = work.vdd / 4
    first = START + ibis.SER4_LATENCY_UI * UI
    figures = {}
    eyes = {"write": (eye_of(write_wave[0], write_wave[1][:, 0], bits, first, write_level),
                      eye_of(ibis_write_wave[0], ibis_write_wave[1][:, 0], bits, first,
                             write_level)),
            "read": (eye_of(read_wave[0], read_wave[1][:, 0], bits, START, pad.READ_LEVEL),
                     eye_of(ibis_read_wave[0], ibis_read_wave[1][:, 0], bits, START,
                            pad.READ_LEVEL))}
    for side, (transistor, behavioural) in eyes.items():
        figures[f"{side}_eye_mv"] = transistor["height"] * 1e3
        figures[f"{side}_eye_ui"] = transistor["width"]
        figures[f"ibis_{side}_eye_mv"] = behavioural["height"] * 1e3
        figures[f"ibis_{side}_eye_ui"] = behavioural["width"]
        figures[f"{side}_height_error_pct"] = lane.error_pct(behavioural["height"],
                                                             transistor["height"])
        figures[f"{side}_width_error_pct"] = lane.error_pct(behavioural["width"],
                                                            transistor["width"])
    figures.update({"parse_errors": errors, "bits": COMPARED, "code_pu": codes["pu"],
                    "code_pd": codes["pd"], "code_error": logic.code_error(codes),
                    "c_comp_driver_ff": driver.c_comp * 1e15,
                    "c_comp_odt_ff": odt.c_comp * 1e15, "cpu_minutes": spice.cpu_minutes()})
    print(f"ibis at {args.corner}: {shown}, {column} column of {', '.join(model_names)}, parsed by pyibis-ami; transistor "
          f"references are schematic netlists with wire loads on ZQ codes from the logic on "
          f"this corner's tables, write from ser4 at the DRAM pad, read at the "
          f"controller pad with the pad, ODT legs and comparator input alone, {COMPARED} PRBS7 bits after a {PREAMBLE_BITS}-bit preamble")
    spice.show(figures)


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError, KeyError, ImportError) as exc:
        print(f"ibis failed: {exc}", file=sys.stderr)
        sys.exit(1)
