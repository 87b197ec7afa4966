# =============================================================================
# incremental.py : V/I and incremental ohms of one segment at VDDQ/2
# =============================================================================

import csv
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from argent_dq import deck, legs, spice  # noqa: E402

HERE = ROOT / "build/pullup_review"
SPAN = ROOT / "runs/r6_pullup_span"


def zq_code(corner, leg):
    rows = [row for row in csv.DictReader(open(SPAN / f"codes_{corner}.csv")) if row["leg"] == leg]
    return int(min(rows, key=lambda row: abs(float(row["segment_ohm"]) - 240))["code"])


for corner in sys.argv[1:]:
    head = spice.header(corner)
    vdd = spice.corner_value(head, "vdd")
    cells = spice.cells_netlist(["predrv", "drv_leg"])
    ports = deck.subckt_ports(cells)
    pu, pd = zq_code(corner, "pu"), zq_code(corner, "pd")
    result = []
    for leg_name, din in (("pu", "vdd"), ("pd", "vss")):
        pre = {"din": din, "oe": "vdd", "odt": "vss", "vdd": "vdd", "vss": "vss"}
        pre.update(deck.bus("pu", legs.PU_BITS, pu))
        pre.update(deck.bus("pd", legs.PD_BITS, pd))
        pre.update(deck.bus_nets("pug", 8, "pug"))
        pre.update(deck.bus_nets("pdg", 7, "pdg"))
        leg = {"pad": "pad", "vddq": "vdd", "vss": "vss"}
        leg.update(deck.bus_nets("pug", 8, "pug"))
        leg.update(deck.bus_nets("pdg", 7, "pdg"))
        body = [f"* {leg_name} V/I and incremental", head, cells, legs.SHUNT,
                f"Vvdd vdd 0 {vdd}", "Vvss vss 0 0", f"Vpad pad 0 {vdd / 2}",
                deck.instance("pre", "predrv", ports, pre),
                deck.instance("leg", "drv_leg", ports, leg)]
        wave = HERE / "runs" / corner / f"incr_{leg_name}" / "dc.txt"
        steps = [f"dc vpad {vdd / 4:.6g} {vdd / 2 + 0.04:.6g} 1e-3", f"wrdata {wave} i(vpad)"]
        spice.run("\n".join(body) + "\n" + spice.control(steps) + ".end\n", wave.parent, "dc", 600)
        volts, current = spice.read_wrdata(wave, 1)
        current = np.abs(current[:, 0])
        for level, label in ((vdd / 4, "VDDQ/4"), (vdd / 2, "VDDQ/2")):
            at = int(np.argmin(np.abs(volts - level)))
            drop = vdd - volts[at] if leg_name == "pu" else volts[at]
            static = drop / current[at]
            slope = abs((volts[at + 5] - volts[at - 5]) / (current[at + 5] - current[at - 5]))
            result.append(f"{leg_name} at {label}: V/I {static / 6:5.1f}, incremental {slope / 6:5.1f} ohm for six")
    print(f"{corner} (codes {pu}/{pd}): " + "; ".join(result))
