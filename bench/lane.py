#!/usr/bin/env python3
# =============================================================================
# lane.py : DQ lane on transistors, PRBS7 read and write
# =============================================================================

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from argent_dq import deck, legs, measure, spice  # noqa: E402
from argent_dq.spice import SpiceError  # noqa: E402

# -----------------------------------------------------------------------------
# Lane constants
# -----------------------------------------------------------------------------

UI           = 125e-12      # s, 8 Gb/s
SETTLE_BITS  = 30
COMPARED     = 254
SPARE_BITS   = 16           # covers the demultiplexer's latency
START        = 1.5e-9       # s, first bit at the DRAM driver
RAMP         = 200e-12      # s, supply ramp from zero
STEP         = 2e-12        # s, print step
MAX_STEP     = 4e-12        # s, largest internal step
DRAM_EDGE    = 40e-12       # s, 0-100 % edge of the DRAM driver
CLOCK_EDGE   = 30e-12       # s, 0-100 % edge of bench clocks and data
SOURCE_OHM   = 40.0         # DRAM driver, neighbours and write termination
DRAM_PAD     = 250e-15      # F
NEIGHBOUR_PAD = 200e-15     # F, controller pads of the two neighbours
BENCH_OHM    = 100.0        # source impedance of bench clocks, data and codes
SER_LAUNCH   = 3 * UI       # s, d0..d3 change at ck270, a half period ahead of ck90

# The other seven slices that the strobe clocks, as the pin charge that their
# samplers and div2 draw and the route to them.
OTHER_SLICES = 7
SAMPLER_CLK  = 0.35e-15     # F, sampler clock pin, worst corner
DIV2_CLK     = 0.33e-15     # F, div2 clock pin, worst corner
CLOCK_ROUTE  = 40e-15       # F, each of clk and clkb to the seven slices

# Each delay code holds long enough that the edges read late in its segment
# passed the whole strobe path under that code (up to 15 UI of insertion).
SWEEP_POINTS  = 9
SWEEP_SEGMENT = 20 * UI     # s
SWEEP_READ    = 16 * UI     # s, into the segment, where the pad edges are read

SEED_DQ            = 0x7F
SEED_AGGRESSOR_LOW  = 0x2B
SEED_AGGRESSOR_HIGH = 0x55

CHANNEL = Path(__file__).resolve().parent.parent / "build/channel/dq_channel.spice"


def delay_lines(code, width):
    """Levels of the delay line's control lines for a 7-bit code.

    Lines 0 to 3 switch the binary loads of the first stage and lines 4 to 10
    are the thermometer of the upper three bits, one stage each. A load is in
    while its line is low, so a larger code gives a longer delay.
    """
    if width != 11:
        raise SpiceError(f"dqs_rx has {width} delay control lines, the lane knows 11")
    if not 0 <= code < 128:
        raise SpiceError(f"delay code {code} out of range")
    levels = {bit: not code >> bit & 1 for bit in range(4)}
    levels.update({4 + stage: not (code >> 4) > stage for stage in range(7)})
    return levels


def patterns(count):
    return (measure.prbs7(count, SEED_DQ), measure.prbs7(count, SEED_AGGRESSOR_LOW),
            measure.prbs7(count, SEED_AGGRESSOR_HIGH))


# -----------------------------------------------------------------------------
# Deck parts
# -----------------------------------------------------------------------------

class Lane:
    def __init__(self, folder, corner=None):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.header = spice.header(corner)
        self.vdd = spice.corner_value(self.header, "vdd")
        self.cells = spice.cells_netlist()
        if not CHANNEL.exists():
            raise SpiceError(f"missing channel netlist {CHANNEL}; run make channel")
        self.channel = CHANNEL.read_text()
        self.hier = deck.hier_text("dq_drv", "dq_tx", "dq_rx", "dqs_rx")
        self.ports = deck.subckt_ports(self.cells + self.hier + self.channel)
        self.code_width = sum(1 for port in self.ports["dqs_rx"] if port.startswith("code["))

    def top(self, title, body, control):
        return "\n".join([title, self.header, self.cells, self.hier, self.channel, *body,
                          spice.control(control), ".end", ""])

    def x(self, name, subckt, nets):
        return deck.instance(name, subckt, self.ports, nets)

    def supplies(self, names):
        """Supplies ramp up from zero, so the transient starts without an operating point."""
        ramp = f"PWL(0 0 {RAMP} {self.vdd})"
        return [f"V{name} {name} 0 {ramp}" for name in names] + ["Vvss vss 0 0"]

    def tran(self, end, wave, vectors):
        return ["option klu", f"tran {STEP} {end} 0 {MAX_STEP} uic",
                f"wrdata {wave} " + " ".join(vectors)]

    def codes(self, code):
        nets = deck.bus("pu", legs.PU_BITS, code["pu"], "vddq")
        nets.update(deck.bus("pd", legs.PD_BITS, code["pd"], "vddq"))
        return nets

    def odt_pad(self, name, pad, code):
        """Pad, ESD and six ODT segments.

        In a read the predrivers hold static levels, so one predriver in ODT
        mode holds the gates of all six legs here; the write deck runs the
        driver with its six predrivers.
        """
        nets = {"din": "vss", "oe": "vss", "odt": "vddq", "vdd": "vddq", "vss": "vss"}
        nets.update(self.codes(code))
        nets.update(deck.bus_nets("pug", 8, f"{name}_pug"))
        nets.update(deck.bus_nets("pdg", 7, f"{name}_pdg"))
        body = [self.x(f"pad_{name}", "pad_esd", {"pad": pad, "vss": "vss"}),
                self.x(f"odt_{name}", "predrv", nets)]
        for segment in range(6):
            leg = {"pad": pad, "vddq": "vddq", "vss": "vss"}
            leg.update(deck.bus_nets("pug", 8, f"{name}_pug"))
            leg.update(deck.bus_nets("pdg", 7, f"{name}_pdg"))
            body.append(self.x(f"leg_{name}{segment}", "drv_leg", leg))
        body += [f"Cw_{name}_pug{bit} {name}_pug{bit} vss {{cwire}}" for bit in range(8)]
        body += [f"Cw_{name}_pdg{bit} {name}_pdg{bit} vss {{cwire}}" for bit in range(7)]
        return body

    def dram_source(self, name, node, bits):
        return [deck.pwl(f"dram_{name}", f"src_{name}", bits, UI, START, 0.0, self.vdd, DRAM_EDGE),
                f"Rdram_{name} src_{name} {node} {SOURCE_OHM}",
                f"Cdram_{name} {node} 0 {DRAM_PAD}"]

    def vref_dac(self, code):
        nets = {"vref": "vref", "vcal": "vcal", "vddq": "vdd_rx", "vss": "vss"}
        nets.update(deck.bus("code", 6, code, "vdd_rx"))
        return self.x("vref", "vref_dac", nets)


# -----------------------------------------------------------------------------
# ZQ and Vref tables
# -----------------------------------------------------------------------------

def zq_codes(lane):
    table = legs.leg_impedance(lane.header, lane.cells, lane.folder / "zq",
                               range(1 << legs.PU_BITS), range(1 << legs.PD_BITS))
    pu = legs.nearest_code(table["pu"])
    pd = legs.nearest_code(table["pd"])
    return {"pu": pu, "pd": pd, "pu_ohm": table["pu_six"][pu], "pd_ohm": table["pd_six"][pd]}


def vref_table(lane):
    body = [f"Vvdd_rx vdd_rx 0 {lane.vdd}", "Vvss vss 0 0"]
    body += [f"Vc{bit} c{bit} 0 0" for bit in range(6)]
    nets = {"vref": "vref", "vcal": "vcal", "vddq": "vdd_rx", "vss": "vss"}
    nets.update(deck.bus_nets("code", 6, "c"))
    body.append(lane.x("vref", "vref_dac", nets))
    steps = []
    for code in range(64):
        steps += [f"alter vc{bit} dc={lane.vdd if code >> bit & 1 else 0}" for bit in range(6)]
        steps += ["op", f"let vref_{code} = v(vref)", f"print vref_{code}"]
    steps += ["let vcal_dc = v(vcal)", "print vcal_dc"]
    log = spice.run(lane.top("* vref against code", body, steps), lane.folder / "vref", "vref")
    values = spice.measures(log, [f"vref_{code}" for code in range(64)] + ["vcal_dc"])
    table = np.array([values[f"vref_{code}"] for code in range(64)])
    if np.any(np.diff(table) <= 0):
        raise SpiceError("vref_dac is not monotonic")
    return table, values["vcal_dc"]


# -----------------------------------------------------------------------------
# Read
# -----------------------------------------------------------------------------

def read_deck(lane, code, vref_code, bits, delay_nets, invert):
    """DRAM drivers, channels, pads with ODT, the DQ receiver and the strobe path."""
    dq, low, high = bits
    strobe = (np.arange(len(dq)) % 2 == 0).astype(int)
    body = lane.supplies(["vddq", "vdd_rx", "vdd_dqs"])
    body += lane.dram_source("dq", "d_dq", dq)
    body += lane.dram_source("n1", "d_n1", low)
    body += lane.dram_source("n2", "d_n2", high)
    body += lane.dram_source("dqs_t", "d_dqs_t", strobe)
    body += lane.dram_source("dqs_c", "d_dqs_c", 1 - strobe)
    body.append(lane.x("ch", "dq_channel", {"c_dq": "pad_dq", "c_n1": "c_n1", "c_n2": "c_n2",
                                            "d_dq": "d_dq", "d_n1": "d_n1", "d_n2": "d_n2"}))
    body.append(lane.x("ch_t", "dqs_line", {"c": "pad_dqs_t", "d": "d_dqs_t"}))
    body.append(lane.x("ch_c", "dqs_line", {"c": "pad_dqs_c", "d": "d_dqs_c"}))
    for neighbour in ("n1", "n2"):
        body += [f"Rodt_{neighbour} c_{neighbour} 0 {SOURCE_OHM}",
                 f"Cpad_{neighbour} c_{neighbour} 0 {NEIGHBOUR_PAD}"]
    body += lane.odt_pad("dq", "pad_dq", code)
    body += lane.odt_pad("dqs_t", "pad_dqs_t", code)
    body += lane.odt_pad("dqs_c", "pad_dqs_c", code)
    body.append(lane.vref_dac(vref_code))

    body += [f"Vrst src_rst 0 PWL(0 {lane.vdd} {START / 2} {lane.vdd} {START / 2 + CLOCK_EDGE} 0)",
             f"Rrst src_rst rst {BENCH_OHM}"]
    rx = {"pad": "pad_dq", "vref": "vref", "vcal": "vcal", "cal": "vss", "clk": "clk",
          "clkb": "clkb", "rst": "rst", "rclk": "rclk", "vdd": "vdd_rx", "vss": "vss"}
    rx.update(deck.bus("trim", 6, 0))
    rx.update(deck.bus_nets("q", 4, "q"))
    body.append(lane.x("rx", "dq_rx", rx))
    body += [f"Cq{bit} q{bit} vss 1f" for bit in range(4)] + ["Crclk rclk vss 1f"]

    strobe_nets = {"dqs_t": "pad_dqs_t", "dqs_c": "pad_dqs_c", "vcal": "vcal", "cal": "vss",
                   "ck_cal": "vss", "inv": "vdd_dqs" if invert else "vss", "clk": "clk",
                   "clkb": "clkb", "vdd": "vdd_dqs", "vss": "vss"}
    strobe_nets.update(deck.bus("trim", 6, 0))
    strobe_nets.update(delay_nets)
    for port in lane.ports["dqs_rx"]:
        if port not in strobe_nets:
            strobe_nets[port] = f"dqs_{port}"
    body.append(lane.x("dqs", "dqs_rx", strobe_nets))
    body += [f"Cload_clk clk vss {OTHER_SLICES * (SAMPLER_CLK + DIV2_CLK) + CLOCK_ROUTE}",
             f"Cload_clkb clkb vss {OTHER_SLICES * SAMPLER_CLK + CLOCK_ROUTE}"]
    return body


READ_VECTORS = ["v(pad_dq)", "v(xrx.outp)", "v(xrx.outn)", "v(vref)", "v(pad_dqs_t)",
                "v(pad_dqs_c)", "v(clk)", "v(clkb)", "v(q0)", "v(q1)", "v(q2)", "v(q3)",
                "v(rclk)", "i(vvdd_rx)", "i(vvdd_dqs)"]


def sweep_codes():
    return np.unique(np.round(np.linspace(0, 127, SWEEP_POINTS)).astype(int))


def training_run(lane, code, vref_code):
    """Read with the delay code stepping through the sweep, for Vref and delay."""
    codes = sweep_codes()
    count = int(np.ceil((len(codes) * SWEEP_SEGMENT) / UI)) + 4
    bits = patterns(count)
    body = []
    for bit in range(lane.code_width):
        levels = [int(delay_lines(value, lane.code_width)[bit]) for value in codes]
        body.append(deck.pwl(f"dc{bit}", f"src_dc{bit}", levels, SWEEP_SEGMENT, START, 0.0,
                             lane.vdd, CLOCK_EDGE))
        body.append(f"Rdc{bit} src_dc{bit} dc{bit} {BENCH_OHM}")
    body += read_deck(lane, code, vref_code, bits, deck.bus_nets("code", lane.code_width, "dc"),
                      False)
    end = START + len(codes) * SWEEP_SEGMENT
    wave = lane.folder / "train" / "train.txt"
    spice.run(lane.top("* read training run", body, lane.tran(end, wave, READ_VECTORS)),
              lane.folder / "train", "train")
    time, data = spice.read_wrdata(wave, len(READ_VECTORS))
    return codes, bits, time, data


def strobe_delays(lane, codes, time, data):
    """Delay from the DQS pad's rising crossing to the next clk rise, per code."""
    pads = measure.crossings(time, data[:, 4] - data[:, 5], 0.0, "rise")
    clocks = measure.crossings(time, data[:, 6], lane.vdd / 2, "rise")
    delays = []
    for index in range(len(codes)):
        late = START + index * SWEEP_SEGMENT + SWEEP_READ
        stop = late + 2 * UI
        pad = pads[(pads > late) & (pads < stop)]
        if pad.size == 0:
            raise SpiceError(f"no strobe edge at the pad for delay code {codes[index]}")
        following = clocks[clocks > pad[-1]]
        if following.size == 0:
            raise SpiceError(f"no clk edge after the strobe for delay code {codes[index]}")
        delays.append(following[0] - pad[-1])
    # Each clock edge is read after a pad edge, so a delay past one strobe period wraps.
    return np.unwrap(np.array(delays), period=2 * UI)


def choose_delay(codes, delays, target):
    """Code whose delay, modulo one UI, lands nearest the target."""
    fine = np.arange(codes[0], codes[-1] + 1)
    curve = np.interp(fine, codes, delays)
    best = int(fine[np.argmin(np.abs(measure.wrap_offset(curve - target, UI)))])
    return best, float(np.interp(best, codes, delays))


def train(lane, code, table):
    first = int(np.argmin(np.abs(table - lane.vdd / 4)))
    codes, bits, time, data = training_run(lane, code, first)
    dq = bits[0]
    pad_t0 = measure.delay_estimate(time, data[:, 0], dq, UI, START, table[first])
    pad_eye = measure.eye(time, data[:, 0], dq, UI, pad_t0, skip=SETTLE_BITS)
    vref_code = int(np.argmin(np.abs(table - pad_eye["threshold"])))

    diff = data[:, 1] - data[:, 2]
    comp_t0 = measure.delay_estimate(time, diff, dq, UI, START, 0.0)
    comp_eye = measure.eye(time, diff, dq, UI, comp_t0, threshold=0.0, skip=SETTLE_BITS)
    # The strobe starts from an undriven pair at START, so its first crossings
    # are early; the reference edges are taken once it has run for ten UI.
    pads = measure.crossings(time, data[:, 4] - data[:, 5], 0.0, "rise")
    pads = pads[pads > START + 10 * UI][:8]
    if pads.size < 8:
        raise SpiceError("too few strobe edges at the pad in the training run")
    target = float(np.median(measure.wrap_offset(comp_t0 + comp_eye["centre"] - pads, UI)))
    delays = strobe_delays(lane, codes, time, data)
    delay_code, delay = choose_delay(codes, delays, target)
    return {"vref_code": vref_code, "delay_code": delay_code, "target": target, "delay": delay,
            "sweep": list(zip(codes.tolist(), delays.tolist()))}


def read_run(lane, code, vref_code, delay_code, bits):
    lines = delay_lines(delay_code, lane.code_width)
    nets = {f"code[{bit}]": "vdd_dqs" if high else "vss" for bit, high in lines.items()}
    body = read_deck(lane, code, vref_code, bits, nets, False)
    end = START + (len(bits[0]) + 4) * UI
    wave = lane.folder / "read" / "read.txt"
    spice.run(lane.top("* read lane", body, lane.tran(end, wave, READ_VECTORS)),
              lane.folder / "read", "read")
    return spice.read_wrdata(wave, len(READ_VECTORS))


# -----------------------------------------------------------------------------
# Write
# -----------------------------------------------------------------------------

def write_run(lane, code, bits):
    dq, low, high = bits
    groups = len(dq) // 4
    period = 4 * UI
    body = lane.supplies(["vddq", "vdd_rx"])
    for phase, name in enumerate(["ck0", "ck90", "ck180", "ck270"]):
        body += [f"Vsrc_{name} src_{name} 0 PULSE(0 {lane.vdd} {phase * UI} {CLOCK_EDGE}"
                 f" {CLOCK_EDGE} {period / 2 - CLOCK_EDGE} {period})",
                 f"R{name} src_{name} {name} {BENCH_OHM}"]
    for lane_bit in range(4):
        stream = dq[lane_bit::4][:groups]
        body.append(deck.pwl(f"d{lane_bit}", f"src_d{lane_bit}", stream, period,
                             START - period + SER_LAUNCH, 0.0, lane.vdd, CLOCK_EDGE))
        body.append(f"Rd{lane_bit} src_d{lane_bit} d{lane_bit} {BENCH_OHM}")
    nets = {"d0": "d0", "d1": "d1", "d2": "d2", "d3": "d3", "ck0": "ck0", "ck90": "ck90",
            "ck180": "ck180", "ck270": "ck270", "oe": "vddq", "odt": "vss", "pad": "pad_dq",
            "vdd": "vddq", "vss": "vss"}
    nets.update(lane.codes(code))
    body.append(lane.x("tx", "dq_tx", nets))
    body.append(lane.x("pad_dq", "pad_esd", {"pad": "pad_dq", "vss": "vss"}))

    # The receiver stays on the pad in a write, in calibration, as its load.
    comp = {"inp": "pad_dq", "inn": "vcal", "vcal": "vcal", "cal": "vdd_rx", "outp": "outp",
            "outn": "outn", "vdd": "vdd_rx", "vss": "vss"}
    comp.update(deck.bus("trim", 6, 0))
    body += [lane.x("comp", "rx_comp", comp), f"Rvcal vdd_rx vcal {3000 * 3}",
             "Rvcal_low vcal vss 3000", "Cvcal vcal vss 2p"]

    body.append(lane.x("ch", "dq_channel", {"c_dq": "pad_dq", "c_n1": "c_n1", "c_n2": "c_n2",
                                            "d_dq": "d_dq", "d_n1": "d_n1", "d_n2": "d_n2"}))
    for neighbour, stream in (("n1", low), ("n2", high)):
        body += [deck.pwl(f"ctl_{neighbour}", f"src_{neighbour}", stream, UI, START, 0.0,
                          lane.vdd, DRAM_EDGE),
                 f"Rctl_{neighbour} src_{neighbour} c_{neighbour} {SOURCE_OHM}",
                 f"Cpad_{neighbour} c_{neighbour} 0 {NEIGHBOUR_PAD}",
                 f"Rterm_{neighbour} d_{neighbour} 0 {SOURCE_OHM}",
                 f"Cdram_{neighbour} d_{neighbour} 0 {DRAM_PAD}"]
    body += [f"Rterm_dq d_dq 0 {SOURCE_OHM}", f"Cdram_dq d_dq 0 {DRAM_PAD}"]
    end = START + (len(dq) + 4) * UI
    wave = lane.folder / "write" / "write.txt"
    spice.run(lane.top("* write lane", body, lane.tran(end, wave, ["v(d_dq)", "v(pad_dq)",
                                                                  "i(vvddq)"])),
              lane.folder / "write", "write")
    return spice.read_wrdata(wave, 3)


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def energy_per_bit(time, current, vdd, start, stop, bits):
    window = (time >= start) & (time <= stop)
    return -np.trapezoid(current[window], time[window]) * vdd / bits


def read_figures(lane, wave, bits, vref_level):
    time, data = wave
    dq = bits[0]
    figures = {}

    pad = data[:, 0]
    pad_t0 = measure.delay_estimate(time, pad, dq, UI, START, vref_level)
    pad_eye = measure.eye(time, pad, dq, UI, pad_t0, threshold=vref_level, skip=SETTLE_BITS)
    figures["read_pad_eye_ui"] = pad_eye["width"]
    figures["read_pad_eye_mv"] = pad_eye["height"] * 1e3

    diff = data[:, 1] - data[:, 2]
    comp_t0 = measure.delay_estimate(time, diff, dq, UI, START, 0.0)
    comp_eye = measure.eye(time, diff, dq, UI, comp_t0, threshold=0.0, skip=SETTLE_BITS)
    figures["read_eye_mv"] = comp_eye["height"] * 1e3
    figures["read_eye_ui"] = comp_eye["width"]

    window = (comp_t0 + SETTLE_BITS * UI, comp_t0 + (SETTLE_BITS + COMPARED) * UI)
    offsets = []
    for column in (6, 7):
        edges = measure.crossings(time, data[:, column], lane.vdd / 2, "rise")
        edges = edges[(edges > window[0]) & (edges < window[1])]
        if edges.size < 8:
            raise SpiceError("the strobe clock has too few edges in the compared window")
        offsets.append(float(np.mean(measure.wrap_offset(edges - comp_t0 - comp_eye["centre"],
                                                          UI))))
    figures["sample_offset_ps"] = measure.worst_magnitude(offsets) * 1e12
    figures["sample_offset_rise_ps"] = offsets[0] * 1e12
    figures["sample_offset_fall_ps"] = offsets[1] * 1e12

    # q changes half a 2 GHz period from rclk's rising edge, so q is read on it.
    edges = measure.crossings(time, data[:, 12], lane.vdd / 2, "rise")
    edges = edges[(edges > START + SETTLE_BITS * UI) & (edges < time[-1] - UI)]
    words = np.stack([measure.slice_bits(time, data[:, 8 + bit], edges, lane.vdd / 2)
                      for bit in range(4)], axis=1)
    result = measure.compare(dq, words.reshape(-1))
    figures["read_errors"] = result["errors"]
    figures["read_bits"] = result["bits"]
    figures["read_lag_bits"] = result["lag"]

    start, stop = START + SETTLE_BITS * UI, START + (SETTLE_BITS + COMPARED) * UI
    rx = energy_per_bit(time, data[:, 13], lane.vdd, start, stop, COMPARED)
    strobe = energy_per_bit(time, data[:, 14], lane.vdd, start, stop, COMPARED)
    figures["read_energy_pj"] = (rx + strobe / 8) * 1e12
    return figures


def write_figures(lane, wave, bits):
    time, data = wave
    dram = data[:, 0]
    dq = bits[0]
    t0 = measure.delay_estimate(time, dram, dq, UI, START, lane.vdd / 4)
    eye = measure.eye(time, dram, dq, UI, t0, skip=SETTLE_BITS)
    count = SETTLE_BITS + COMPARED
    instants = t0 + np.arange(SETTLE_BITS, count) * UI + eye["centre"]
    result = measure.compare(dq, measure.slice_bits(time, dram, instants, eye["threshold"]))
    start, stop = START + SETTLE_BITS * UI, START + count * UI
    return {"write_eye_mv": eye["height"] * 1e3, "write_eye_ui": eye["width"],
            "write_errors": result["errors"], "write_bits": result["bits"],
            "write_lag_bits": result["lag"],
            "write_energy_pj": energy_per_bit(time, data[:, 2], lane.vdd, start, stop,
                                              COMPARED) * 1e12}


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="DQ lane on transistors")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/lane"))
    args = parser.parse_args()

    lane = Lane(args.folder, args.corner)
    bits = patterns(SETTLE_BITS + COMPARED + SPARE_BITS)
    code = zq_codes(lane)
    with ThreadPoolExecutor(max_workers=2) as pool:
        write_job = pool.submit(write_run, lane, code, bits)
        table, vcal = vref_table(lane)
        trained = train(lane, code, table)
        read_wave = read_run(lane, code, trained["vref_code"], trained["delay_code"], bits)
        write_wave = write_job.result()

    figures = read_figures(lane, read_wave, bits, table[trained["vref_code"]])
    figures.update(write_figures(lane, write_wave, bits))
    figures.update({"zq_pu_code": code["pu"], "zq_pd_code": code["pd"],
                    "zq_pu_ohm": code["pu_ohm"], "zq_pd_ohm": code["pd_ohm"],
                    "vref_code": trained["vref_code"],
                    "vref_mv": table[trained["vref_code"]] * 1e3, "vcal_mv": vcal * 1e3,
                    "delay_code": trained["delay_code"], "delay_invert": 0,
                    "delay_target_ps": trained["target"] * 1e12,
                    "delay_chosen_ps": trained["delay"] * 1e12})
    print(f"lane at {args.corner}: transistor simulation of schematic netlists with wire loads")
    sweep = ", ".join(f"{code}: {delay * 1e12:.1f}" for code, delay in trained["sweep"])
    print("strobe delay from the pad, modulo one strobe period, unwrapped over the codes"
          f" (code: ps): {sweep}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SpiceError, measure.MeasureError, OSError, KeyError) as exc:
        print(f"lane failed: {exc}", file=sys.stderr)
        sys.exit(1)
