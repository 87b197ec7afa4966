#!/usr/bin/env python3
# =============================================================================
# ibis_build.py : IBIS file of the DQ pad from transistor decks
# =============================================================================

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))

from argent_dq import blocks, deck, ibis, legs, pad, spice  # noqa: E402
import pad as pad_bench  # noqa: E402

# -----------------------------------------------------------------------------
# Deck constants
# -----------------------------------------------------------------------------

UI          = blocks.UI
START       = 1.5e-9        # s, first bit at the pad, as in the lane
STEP        = 1e-12         # s, print step of the fixture runs
MAX_STEP    = 2e-12         # s, largest internal step
CLOCK_EDGE  = blocks.CLOCK_EDGE
BENCH_OHM   = blocks.BENCH_OHM
SER_LAUNCH  = blocks.SER_LAUNCH
SWEEP       = (-0.85, 1.5, 0.005)        # V, pad sweep, past -VDDQ and 2 VDDQ of every corner
WAVE_BITS   = [0] * 8 + [1] * 4 + [0] * 4
RISE_BIT, FALL_BIT = 8, 12
TABLE_START = ibis.SER4_LATENCY_UI * UI - ibis.WAVE_LEAD     # s, after a bit's slot
DRIVER_BIAS = pad.READ_LEVEL             # V, pad bias of the driver's admittance
VCAL_OHM    = 3000.0                     # vcal divider on the comparator, as in the lane

STATES = {"high": {"din": 1, "oe": 1, "odt": 0}, "low": {"din": 0, "oe": 1, "odt": 0},
          "off": {"din": 0, "oe": 0, "odt": 0}, "odt": {"din": 0, "oe": 0, "odt": 1}}


def drv_ports(netlist_text):
    return deck.subckt_ports(netlist_text + deck.hier_text("dq_drv", "dq_tx"))


def driver_nets(codes):
    nets = {"din": "din", "oe": "oe", "odt": "odt", "pad": "pad", "vdd": "vdd", "vss": "vss"}
    nets.update(deck.bus("pu", legs.PU_BITS, int(codes["pu"])))
    nets.update(deck.bus("pd", legs.PD_BITS, int(codes["pd"])))
    return nets


def comparator_load(ports, supply):
    """rx_comp in calibration on the pad, its load in a write as in the lane."""
    comp = {"inp": "pad", "inn": "vcal", "vcal": "vcal", "cal": supply, "outp": "outp",
            "outn": "outn", "vdd": supply, "vss": "vss"}
    comp.update(deck.bus("trim", 6, 0, supply))
    return [deck.instance("comp", "rx_comp", ports, comp),
            f"Rvcal {supply} vcal {VCAL_OHM * 3:g}", f"Rvcal_low vcal vss {VCAL_OHM:g}",
            "Cvcal vcal vss 2p"]


# -----------------------------------------------------------------------------
# I-V sweeps
# -----------------------------------------------------------------------------

def iv_sweeps(header_text, netlist_text, folder, codes):
    """Current into the pin of dq_drv over the pad sweep in each state."""
    vdd = spice.corner_value(header_text, "vdd")
    ports = drv_ports(netlist_text)
    body = ["* dq_drv against a swept pad, driver high, low, off and ODT on", header_text,
            netlist_text, deck.hier_text("dq_drv"), legs.SHUNT, f"Vvdd vdd 0 {vdd}",
            "Vvss vss 0 0", "Vdin din 0 0", "Voe oe 0 0", "Vodt odt 0 0", "Vpad pad 0 0",
            deck.instance("drv", "dq_drv", ports, driver_nets(codes))]
    folder = Path(folder).resolve()
    low, high, step = SWEEP
    steps = []
    for name, state in STATES.items():
        steps += [f"alter v{pin} dc={vdd if level else 0}" for pin, level in state.items()]
        steps += [f"dc vpad {low} {high} {step}", f"wrdata {folder / name}.txt i(vpad)"]
    for name in STATES:
        (folder / f"{name}.txt").unlink(missing_ok=True)
    spice.run("\n".join(body) + "\n" + spice.control(steps) + ".end\n", folder, "iv", timeout=900)
    pin, currents = None, {}
    for name in STATES:
        volts, values = spice.read_wrdata(folder / f"{name}.txt", 1)
        if pin is None:
            pin = volts
        elif volts.shape != pin.shape or np.max(np.abs(volts - pin)) > 1e-9:
            raise spice.SpiceError(f"iv: sweep {name} has another grid")
        # The source takes in what the pad gives out, so the pin's current is its negative.
        currents[name] = -values[:, 0]
    return pin, currents


# -----------------------------------------------------------------------------
# C_comp
# -----------------------------------------------------------------------------

def driver_admittance(header_text, netlist_text, folder, codes):
    """C_comp of the pad with the driver low and the comparator in calibration.

    The driver high is left out: its NMOS pull-up is a source follower whose
    gate network makes the pad look inductive, so Im(Y) there is no capacitance.
    """
    vdd = spice.corner_value(header_text, "vdd")
    ports = drv_ports(netlist_text)
    folder = Path(folder).resolve()
    body = ["* DQ pad admittance with the driver on", header_text, netlist_text,
            deck.hier_text("dq_drv"), legs.SHUNT, f"Vvdd vdd 0 {vdd}", "Vvss vss 0 0",
            "Vdin din 0 0", f"Voe oe 0 {vdd}", "Vodt odt 0 0",
            f"Vs pad 0 DC {DRIVER_BIAS:.6g} AC 1",
            deck.instance("drv", "dq_drv", ports, driver_nets(codes)),
            deck.instance("pad", "pad_esd", ports, {"pad": "pad", "vss": "vss"})]
    body += comparator_load(ports, "vdd")
    low, high = pad.RETURN_BAND
    wave = folder / "ac_low.txt"
    wave.unlink(missing_ok=True)
    steps = [f"ac lin {pad.AC_POINTS} {low:.6g} {high:.6g}", f"wrdata {wave} i(vs)"]
    spice.run("\n".join(body) + "\n" + spice.control(steps) + ".end\n", folder, "admittance",
              timeout=600)
    freq, current = pad.read_ac(wave)
    return pad.c_comp(freq, -current)


# -----------------------------------------------------------------------------
# V-t tables
# -----------------------------------------------------------------------------

def fixture_run(header_text, netlist_text, folder, codes, fixture):
    """dq_tx from ser4 into 50 ohm to ground or to VDDQ, one rising and one falling edge."""
    vdd = spice.corner_value(header_text, "vdd")
    ports = drv_ports(netlist_text)
    folder = Path(folder).resolve()
    end = START + TABLE_START + FALL_BIT * UI + ibis.WAVE_SPAN + 50e-12
    ramp = f"PWL(0 0 {blocks.RAMP} {vdd})"
    body = [f"* dq_tx into {ibis.FIXTURE_OHM:g} ohm to {fixture}", header_text, netlist_text,
            deck.hier_text("dq_drv", "dq_tx"), f"Vvddq vddq 0 {ramp}", f"Vvdd_rx vdd_rx 0 {ramp}",
            "Vvss vss 0 0"]
    body += deck.serialiser_drive(vdd, WAVE_BITS, START, UI, CLOCK_EDGE, BENCH_OHM, SER_LAUNCH)
    body.append(deck.transmitter(ports, "pad", codes["pu"], codes["pd"]))
    body.append(deck.instance("pad", "pad_esd", ports, {"pad": "pad", "vss": "vss"}))
    body += comparator_load(ports, "vdd_rx")
    body.append(f"Rfix pad {'vss' if fixture == 'gnd' else 'vddq'} {ibis.FIXTURE_OHM:g}")
    wave = folder / f"{fixture}.txt"
    wave.unlink(missing_ok=True)
    steps = deck.transient(STEP, end, MAX_STEP, wave, ["v(pad)"])
    spice.run("\n".join(body) + "\n" + spice.control(steps) + ".end\n", folder, fixture,
              timeout=1800)
    time, data = spice.read_wrdata(wave, 1)
    return {"rise": ibis.edge_wave(time, data[:, 0], START + TABLE_START + RISE_BIT * UI),
            "fall": ibis.edge_wave(time, data[:, 0], START + TABLE_START + FALL_BIT * UI)}


# -----------------------------------------------------------------------------
# One corner
# -----------------------------------------------------------------------------

def corner_tables(corner, netlist_text, folder):
    folder = Path(folder).resolve()
    header_text = spice.header(corner)
    bench = blocks.Bench(header_text, netlist_text, folder / "blocks")
    codes, dac = pad_bench.zq_codes(bench, folder)
    vref_code = int(np.argmin(np.abs(dac["vref"] - pad.READ_LEVEL)))

    with ThreadPoolExecutor(max_workers=1) as pool:
        fixture_job = pool.submit(fixture_run, header_text, netlist_text, folder / "fixture_gnd",
                                  codes, "gnd")
        pin, currents = iv_sweeps(header_text, netlist_text, folder / "iv", codes)
        c_driver = driver_admittance(header_text, netlist_text, folder / "ac_driver",
                                               codes)
        freq, admittance = pad.pad_admittance(header_text, netlist_text, folder / "ac_odt",
                                              codes["pu"], codes["pd"], vref_code)
        c_odt = pad.c_comp(freq, admittance)
        ground = fixture_job.result()
    supply = fixture_run(header_text, netlist_text, folder / "fixture_vcc", codes, "vcc")

    tables = ibis.iv_tables(pin, currents, bench.vdd)
    half = bench.vdd / 2
    pull_up = half / -np.interp(half, pin, currents["high"] - currents["off"])
    pull_down = half / np.interp(half, pin, currents["low"] - currents["off"])
    figures = {"code_pu": codes["pu"], "code_pd": codes["pd"], "c_comp_driver_ff": c_driver * 1e15,
               "c_comp_odt_ff": c_odt * 1e15,
               "pullup_ohm": pull_up, "pulldown_ohm": pull_down,
               "vref_low_mv": dac["vref"][0] * 1e3, "vref_high_mv": dac["vref"][-1] * 1e3}
    measured = {"vcc": bench.vdd, "temp": float(spice.corners()[corner]["temp"]),
                "c_comp_driver": c_driver, "c_comp_odt": c_odt, "tables": tables,
                "waves": {edge: {"gnd": ground[edge], "vcc": supply[edge]}
                          for edge in ("rise", "fall")},
                "vinl": float(dac["vref"][0]), "vinh": float(dac["vref"][-1])}
    return measured, figures


def main():
    parser = argparse.ArgumentParser(description="IBIS file of the DQ pad from transistor decks")
    parser.add_argument("--out", default="build/ibis/argent_dq.ibs")
    parser.add_argument("--folder", default="build/ibis/build")
    args = parser.parse_args()

    netlist_text = spice.cells_netlist()

    # Corners run side by side, each in its own folder, and print in column order
    with ThreadPoolExecutor(max_workers=len(ibis.CORNERS)) as pool:
        jobs = {column: pool.submit(corner_tables, corner, netlist_text, Path(args.folder) / corner)
                for column, corner in ibis.CORNERS.items()}
        corners = {}
        for column, corner in ibis.CORNERS.items():
            corners[column], figures = jobs[column].result()
            print(f"ibis_build at {corner} ({column}): schematic netlists with wire loads, codes "
                  f"from the logic's ZQ loop on this corner's tables")
            spice.show(figures)

    # Vinl and Vinh are single values, the read's Vref range at the typical corner
    typical = corners["typ"]
    text = ibis.render(corners, typical["vinl"], typical["vinh"])
    ibis.parse(text)
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"ibis_build: wrote {out}")
    spice.show({"cpu_minutes": spice.cpu_minutes()})


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError, KeyError) as exc:
        print(f"ibis_build failed: {exc}", file=sys.stderr)
        sys.exit(1)
