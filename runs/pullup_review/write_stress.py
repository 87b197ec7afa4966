# =============================================================================
# write_stress.py : pad undershoot and pad-device voltages in a write
# =============================================================================

import csv
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from argent_dq import deck, legs, measure, spice  # noqa: E402

HERE = ROOT / "build/pullup_review"
CHANNEL = ROOT / "build/channel/dq_channel.spice"
SPAN = ROOT / "runs/r6_pullup_span"

UI = 125e-12
START = 1.5e-9
RAMP = 200e-12
EDGE = 30e-12
DRAM_EDGE = 40e-12
BENCH_OHM = 100.0
SOURCE_OHM = 40.0
DRAM_PAD = 250e-15
NEIGHBOUR_PAD = 200e-15
SER_LAUNCH = 3 * UI
BITS = 40
SEED_DQ = 0x7F
SEED_LOW, SEED_HIGH = 0x2B, 0x55
PU_FINGERS, PD_FINGERS = 8, 7


def zq_code(corner, leg):
    rows = [row for row in csv.DictReader(open(SPAN / f"codes_{corner}.csv")) if row["leg"] == leg]
    return int(min(rows, key=lambda row: abs(float(row["segment_ohm"]) - 240))["code"])


def build(corner):
    head = spice.header(corner)
    vdd = spice.corner_value(head, "vdd")
    cells = spice.cells_netlist()
    channel = CHANNEL.read_text()
    ports = deck.subckt_ports(cells + channel)
    pu, pd = zq_code(corner, "pu"), zq_code(corner, "pd")

    # idle low, PRBS7, then a long run of ones and an isolated one for the worst edges
    bits = np.concatenate([np.zeros(4, np.int8), measure.prbs7(BITS - 12, SEED_DQ),
                           np.array([1, 1, 1, 1, 0, 1, 0, 0], np.int8)])
    end = START + (bits.size + 4) * UI
    body = [f"Vvddq vddq 0 PWL(0 0 {RAMP} {vdd})", f"Vvdd_rx vdd_rx 0 PWL(0 0 {RAMP} {vdd})",
            "Vvss vss 0 0"]
    body += deck.serialiser_drive(vdd, bits, START, UI, EDGE, BENCH_OHM, SER_LAUNCH)
    ser = {"d0": "d0", "d1": "d1", "d2": "d2", "d3": "d3", "ck0": "ck0", "ck90": "ck90",
           "ck180": "ck180", "ck270": "ck270", "dout": "din", "vdd": "vddq", "vss": "vss"}
    body += [deck.instance("ser", "ser4", ports, ser), "Cw_din din vss {cwire}"]

    # six segments as in dq_drv, at the top so every gate net can be printed
    for segment in range(legs.SEGMENTS):
        pre = {"din": "din", "oe": "vddq", "odt": "vss", "vdd": "vddq", "vss": "vss"}
        pre.update(deck.bus("pu", legs.PU_BITS, pu, "vddq"))
        pre.update(deck.bus("pd", legs.PD_BITS, pd, "vddq"))
        pre.update(deck.bus_nets("pug", PU_FINGERS, f"s{segment}_pug"))
        pre.update(deck.bus_nets("pdg", PD_FINGERS, f"s{segment}_pdg"))
        leg = {"pad": "pad_dq", "vddq": "vddq", "vss": "vss"}
        leg.update(deck.bus_nets("pug", PU_FINGERS, f"s{segment}_pug"))
        leg.update(deck.bus_nets("pdg", PD_FINGERS, f"s{segment}_pdg"))
        body += [deck.instance(f"pre{segment}", "predrv", ports, pre),
                 deck.instance(f"leg{segment}", "drv_leg", ports, leg)]
        body += [f"Cw_s{segment}_pug{k} s{segment}_pug{k} vss {{cwire}}" for k in range(PU_FINGERS)]
        body += [f"Cw_s{segment}_pdg{k} s{segment}_pdg{k} vss {{cwire}}" for k in range(PD_FINGERS)]
    body.append(deck.instance("pad_dq", "pad_esd", ports, {"pad": "pad_dq", "vss": "vss"}))

    comp = {"inp": "pad_dq", "inn": "vcal", "vcal": "vcal", "cal": "vdd_rx", "outp": "outp",
            "outn": "outn", "vdd": "vdd_rx", "vss": "vss"}
    comp.update(deck.bus("trim", 6, 32, "vdd_rx"))
    body += [deck.instance("comp", "rx_comp", ports, comp), "Rvcal vdd_rx vcal 9000",
             "Rvcal_low vcal vss 3000", "Cvcal vcal vss 2p"]

    body.append(deck.instance("ch", "dq_channel", ports,
                              {"c_dq": "pad_dq", "c_n1": "c_n1", "c_n2": "c_n2",
                               "d_dq": "d_dq", "d_n1": "d_n1", "d_n2": "d_n2"}))
    for neighbour, seed in (("n1", SEED_LOW), ("n2", SEED_HIGH)):
        stream = measure.prbs7(bits.size, seed)
        body += [deck.pwl(f"ctl_{neighbour}", f"src_{neighbour}", stream, UI, START, 0.0, vdd,
                          DRAM_EDGE),
                 f"Rctl_{neighbour} src_{neighbour} c_{neighbour} {SOURCE_OHM}",
                 f"Cpad_{neighbour} c_{neighbour} 0 {NEIGHBOUR_PAD}",
                 f"Rterm_{neighbour} d_{neighbour} 0 {SOURCE_OHM}",
                 f"Cdram_{neighbour} d_{neighbour} 0 {DRAM_PAD}"]
    body += [f"Rterm_dq d_dq 0 {SOURCE_OHM}", f"Cdram_dq d_dq 0 {DRAM_PAD}"]

    # segment 0 nodes: gates at the top, finger sources and drains inside the leg
    vectors = ["v(pad_dq)", "v(vddq)", "v(d_dq)"]
    vectors += [f"v(s0_pug{k})" for k in range(PU_FINGERS)]
    vectors += [f"v(xleg0.pus{k})" for k in range(PU_FINGERS)]
    vectors += [f"v(s0_pdg{k})" for k in range(PD_FINGERS)]
    vectors += [f"v(xleg0.pdd{k})" for k in range(PD_FINGERS)]
    folder = HERE / "runs" / corner / "write_stress"
    wave = folder / "wave.txt"
    control = deck.transient(2e-12, end, 2e-12, wave, vectors)
    text = "\n".join([f"* write stress at {corner}", head, cells, channel, *body,
                      spice.control(control), ".end", ""])
    return text, folder, wave, vectors, vdd, pu, pd, bits


def analyse(corner):
    text, folder, wave, vectors, vdd, pu, pd, bits = build(corner)
    spice.run(text, folder, "write", timeout=3000)
    time, values = spice.read_wrdata(wave, len(vectors))
    keep = time > START - 4 * UI
    v = {name: values[keep, index] for index, name in enumerate(vectors)}
    pad = v["v(pad_dq)"]
    vddq = v["v(vddq)"]
    print(f"{corner}: codes pu {pu} pd {pd}, {bits.size} bits; pad min {pad.min()*1e3:.1f} mV, "
          f"max {pad.max()*1e3:.1f} mV; DRAM pad min {v['v(d_dq)'].min()*1e3:.1f} mV, "
          f"max {v['v(d_dq)'].max()*1e3:.1f} mV; VDDQ {vdd}")
    worst = {}
    for kind, count, gate, inner in (("pu", PU_FINGERS, "s0_pug", "xleg0.pus"),
                                     ("pd", PD_FINGERS, "s0_pdg", "xleg0.pdd")):
        for k in range(count):
            g = v[f"v({gate}{k})"]
            x = v[f"v({inner}{k})"]
            if kind == "pu":   # drain vddq, source pus, bulk vss
                nodes = {"d": vddq, "g": g, "s": x, "b": 0 * x}
            else:              # drain pdd, source and bulk vss
                nodes = {"d": x, "g": g, "s": 0 * x, "b": 0 * x}
            for a, b in (("g", "s"), ("g", "d"), ("d", "s"), ("g", "b"), ("d", "b"), ("s", "b")):
                peak = float(np.max(np.abs(nodes[a] - nodes[b])))
                key = (kind, a + b)
                if key not in worst or peak > worst[key][0]:
                    worst[key] = (peak, k)
    for (kind, pair), (peak, k) in sorted(worst.items()):
        print(f"  {kind} |V{pair}| peak {peak*1e3:6.1f} mV (finger {k})")
    return worst


if __name__ == "__main__":
    for corner in sys.argv[1:]:
        analyse(corner)
