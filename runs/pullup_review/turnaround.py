# =============================================================================
# turnaround.py : oe falling against odt rising in one segment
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
EDGE = 30e-12
BENCH_OHM = 100.0
T0 = 1e-9


def zq_code(corner, leg):
    rows = [row for row in csv.DictReader(open(SPAN / f"codes_{corner}.csv")) if row["leg"] == leg]
    return int(min(rows, key=lambda row: abs(float(row["segment_ohm"]) - 240))["code"])


def run(corner, odt_delay):
    head = spice.header(corner)
    vdd = spice.corner_value(head, "vdd")
    cells = spice.cells_netlist(["predrv", "drv_leg"])
    ports = deck.subckt_ports(cells)
    pu, pd = zq_code(corner, "pu"), zq_code(corner, "pd")
    pre = {"din": "vdd", "oe": "oe", "odt": "odt", "vdd": "vdd", "vss": "vss"}
    pre.update(deck.bus("pu", legs.PU_BITS, pu))
    pre.update(deck.bus("pd", legs.PD_BITS, pd))
    pre.update(deck.bus_nets("pug", 8, "pug"))
    pre.update(deck.bus_nets("pdg", 7, "pdg"))
    leg = {"pad": "pad", "vddq": "vddq", "vss": "vss"}
    leg.update(deck.bus_nets("pug", 8, "pug"))
    leg.update(deck.bus_nets("pdg", 7, "pdg"))
    t1 = T0 + odt_delay
    body = [f"* turnaround, odt {odt_delay * 1e12:.0f} ps after oe", head, cells, legs.SHUNT,
            f"Vvdd vdd 0 {vdd}", f"Vvddq vddq 0 {vdd}", "Vvss vss 0 0",
            f"Voe src_oe 0 PWL(0 {vdd} {T0} {vdd} {T0 + EDGE} 0)", f"Roe src_oe oe {BENCH_OHM}",
            f"Vodt src_odt 0 PWL(0 0 {t1} 0 {t1 + EDGE} {vdd})", f"Rodt src_odt odt {BENCH_OHM}",
            deck.instance("pre", "predrv", ports, pre), deck.instance("leg", "drv_leg", ports, leg),
            "Rload pad 0 240", "Cload pad 0 40f"]
    wave = HERE / "runs" / corner / f"turn_{int(odt_delay * 1e12)}" / "wave.txt"
    control = deck.transient(0.5e-12, T0 + 1e-9, 0.5e-12, wave, ["v(pad)", "i(vvddq)"])
    spice.run("\n".join(body) + "\n" + spice.control(control) + ".end\n", wave.parent, "turn", 600)
    time, values = spice.read_wrdata(wave, 2)
    pad, supply = values[:, 0], -values[:, 1]
    late = time > T0 + odt_delay + 300e-12
    after = supply - np.mean(supply[late])
    window = (time > T0) & (time < T0 + odt_delay + 300e-12)
    charge = np.trapezoid(np.clip(after[window], 0, None), time[window])
    print(f"{corner} odt {odt_delay * 1e12:4.0f} ps after oe: codes {pu}/{pd}; "
          f"vddq current before {supply[time < T0].mean() * 1e3:.2f} mA, "
          f"peak during turnaround {supply[window].max() * 1e3:.2f} mA, "
          f"pad min {pad[time > T0].min() * 1e3:.1f} mV")


if __name__ == "__main__":
    for corner in sys.argv[1:]:
        for delay in (0.0, 500e-12):
            run(corner, delay)
