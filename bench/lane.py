#!/usr/bin/env python3
# =============================================================================
# lane.py : DQ lane on trained codes, model and transistors
# =============================================================================

import argparse
import os
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from argent_dq import deck, legs, logic, measure, rates, spice  # noqa: E402
from argent_dq import trained as corner_training  # noqa: E402
from argent_dq.spice import SpiceError  # noqa: E402

# -----------------------------------------------------------------------------
# Lane constants
# -----------------------------------------------------------------------------

UI            = rates.RATES[rates.DEFAULT]   # s, the default rate; a Lane takes its own
COMPARED      = 254
START         = 1.5e-9      # s, first bit at the DRAM driver
RAMP          = 200e-12     # s, supply ramp from zero
STEP          = 2e-12       # s, print step
MAX_STEP      = 4e-12       # s, largest internal step
DRAM_EDGE     = 40e-12      # s, 0-100 % edge of the DRAM driver
CLOCK_EDGE    = 30e-12      # s, 0-100 % edge of bench clocks and data
SOURCE_OHM    = 40.0        # DRAM driver, neighbours and write termination
DRAM_PAD      = 250e-15     # F
NEIGHBOUR_PAD = 200e-15     # F, controller pads of the two neighbours
BENCH_OHM     = 100.0       # source impedance of bench clocks, data and codes
SER_LAUNCH_UI = 3           # d0..d3 change at ck270, a half period ahead of ck90

# The other seven slices that the strobe clocks, as the pin charge that their
# samplers and div2 draw and the route to them.
OTHER_SLICES = 7
SAMPLER_CLK  = 0.35e-15     # F, sampler clock pin, worst corner
DIV2_CLK     = 0.33e-15     # F, div2 clock pin, worst corner
CLOCK_ROUTE  = 40e-15       # F, each of clk and clkb to the seven slices

# The strobe gate stays open for the whole read, with div2 released under it
STROBE_TIES = {"gate": "vdd_dqs"}

# Read layout: idle zeros, the marker word, the scored PRBS7, then the probes
SETTLE_BITS     = 16
MARKER          = 0xB5C3    # sent least significant bit first, as the logic's aligner
MARKER_BITS     = 16
GUARD_BITS      = 2
SPARE_BITS      = 16        # covers the demultiplexer's latency
STROBE_PREAMBLE = 2 * RAMP  # s, strobe preamble driven from here to START

# Sampling probes: isolated transitions placed mid-bit and stepped in time.
# Runs of 3 and 4 bits give every sampler both a rising and a falling probe,
# and each sampler sees every offset on both edges.
PROBE_RUNS    = (3, 4, 3, 4)
PROBE_STEP    = 4e-12       # s
PROBE_OFFSETS = 8           # per sampler and edge

# Write layout: a PRBS31 preamble that trains the DRAM slicer, then PRBS7
PREAMBLE_BITS = 32
PREAMBLE_SKIP = 8
WRITE_SPARE   = 6

# The write neighbours switch in phase with the victim at the controller pads,
# which is within a few ps of the phase, modulo a UI, that the model gives them.
# The victim's pad delay comes from a preamble run with quiet neighbours,
# because ser4 and the driver put bit k on the pad some 5 UI after its slot.
AGGRESSOR_PHASE = 0.0       # s, neighbours' mid-swing crossings after the victim's

# Demux outputs are read as the logic's flip-flops would take them. Values are
# the largest setup_rising and hold_rising entries of DFFHQNx1_ASAP7_75t_R in
# the kit's RVT SS sequential Liberty (asap7sc7p5t, 0.63 V, 100 C), over its
# whole slew table, which covers the logic's slow corner.
LOGIC_FLOP  = "DFFHQNx1_ASAP7_75t_R"
LOGIC_SETUP = 55.6536e-12   # s
LOGIC_HOLD  = 69.2473e-12   # s

SEED_DQ             = 0x7F
SEED_AGGRESSOR_LOW  = 0x2B
SEED_AGGRESSOR_HIGH = 0x55
SEED_PREAMBLE       = 0x2AD3C5E1

CHANNEL = ROOT / "build/channel/dq_channel.spice"


STAGE_LOCK = threading.Lock()


def stage(name):
    with STAGE_LOCK:
        sys.stderr.write(f"lane: {name}\n")
        sys.stderr.flush()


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


# -----------------------------------------------------------------------------
# Patterns
# -----------------------------------------------------------------------------

def marker_bits():
    return np.array([MARKER >> bit & 1 for bit in range(MARKER_BITS)], dtype=np.int8)


def probe_offsets():
    """Offsets of the probe transitions from mid-bit, centred on zero."""
    return (np.arange(PROBE_OFFSETS) - (PROBE_OFFSETS - 1) / 2) * PROBE_STEP


def read_pattern(ui=UI):
    """Bits on the DQ grid and the probe transitions of the read.

    Bit k leaves the DRAM driver at START + k UI. A probe moves the
    transition at boundary b half a UI early, to the middle of bit b - 1,
    plus its offset, so that bit b - 1 is captured at the new level only if
    the comparator crosses before the sampler decides.
    """
    settle = np.zeros(SETTLE_BITS, dtype=np.int8)
    compared = measure.prbs7(COMPARED, SEED_DQ)
    head = np.concatenate([settle, marker_bits(), compared, np.zeros(GUARD_BITS, np.int8)])

    # Probe section, opening with zeros so that the guard bits lengthen its first run
    offsets = probe_offsets()
    section, probes = [], []
    taken = {(side, edge): 0 for side in (0, 1) for edge in (0, 1)}
    level = 0
    while min(taken.values()) < PROBE_OFFSETS:
        for run in PROBE_RUNS:
            section += [level] * run
            bit = head.size + len(section) - 1
            slot = (bit % 2, 1 - level)
            if taken[slot] < PROBE_OFFSETS:
                offset = float(offsets[taken[slot]])
                probes.append({"bit": bit, "level": 1 - level, "offset": offset})
                taken[slot] += 1
            level = 1 - level
    grid = np.concatenate([head, np.array(section, np.int8), np.full(SPARE_BITS, level, np.int8)])

    changes = {index: START + index * ui for index in range(1, grid.size)
               if grid[index] != grid[index - 1]}
    for probe in probes:
        changes[probe["bit"] + 1] = START + (probe["bit"] + 0.5) * ui + probe["offset"]
    compared_start = SETTLE_BITS + MARKER_BITS
    return {"ui": ui, "grid": grid, "probes": probes,
            "changes": [(changes[index], int(grid[index])) for index in sorted(changes)],
            "marker_start": SETTLE_BITS, "compared_start": compared_start,
            "compared_stop": compared_start + COMPARED}


def write_pattern(ui=UI):
    preamble = measure.prbs31(PREAMBLE_BITS, SEED_PREAMBLE)
    compared = measure.prbs7(COMPARED, SEED_DQ)
    bits = np.concatenate([preamble, compared])
    spare = WRITE_SPARE + (-(bits.size + WRITE_SPARE)) % 4
    bits = np.concatenate([bits, np.zeros(spare, np.int8)])
    return {"ui": ui, "bits": bits, "compared_start": PREAMBLE_BITS,
            "preamble_skip": PREAMBLE_SKIP,
            "compared_stop": PREAMBLE_BITS + COMPARED}


def aggressors(count):
    return (measure.prbs7(count, SEED_AGGRESSOR_LOW), measure.prbs7(count, SEED_AGGRESSOR_HIGH))


# -----------------------------------------------------------------------------
# Deck parts
# -----------------------------------------------------------------------------

class Lane:
    def __init__(self, folder, header_text, netlist_text, rate=None):
        self.rate = rate or rates.rate()
        self.ui = self.rate.ui
        self.folder = Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        self.header = header_text
        self.vdd = spice.corner_value(self.header, "vdd")
        self.cells = netlist_text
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
        return deck.transient(STEP, end, MAX_STEP, wave, vectors)

    def run(self, name, title, body, end, vectors):
        wave = self.folder / name / f"{name}.txt"
        spice.run(self.top(title, body, self.tran(end, wave, vectors)), self.folder / name, name)
        return spice.read_wrdata(wave, len(vectors))

    def odt_pad(self, name, pad, codes):
        return deck.odt_pad(self.ports, name, pad, codes["pu"], codes["pd"])

    def dram_source(self, name, node, changes, end):
        return [deck.pwl_changes(f"dram_{name}", f"src_{name}", changes, 0.0, self.vdd,
                                 DRAM_EDGE, end),
                f"Rdram_{name} src_{name} {node} {SOURCE_OHM}",
                f"Cdram_{name} {node} 0 {DRAM_PAD}"]

    def vref_dac(self, code):
        nets = {"vref": "vref", "vcal": "vcal", "vddq": "vdd_rx", "vss": "vss"}
        nets.update(deck.bus("code", 6, code, "vdd_rx"))
        return self.x("vref", "vref_dac", nets)


def check_codes(codes):
    """The logic's register codes, refused when one is missing or out of range."""
    ranges = {"pu": 1 << legs.PU_BITS, "pd": 1 << legs.PD_BITS, "vref": 64, "delay": 128,
              "inv": 2}
    for name, limit in ranges.items():
        if name not in codes:
            raise SpiceError(f"training left no code {name}")
        if not 0 <= int(codes[name]) < limit:
            raise SpiceError(f"code {name} = {codes[name]} out of range 0..{limit - 1}")
    trims = codes.get("trim")
    if trims is None or len(trims) != 9 or not all(0 <= int(value) < 64 for value in trims):
        raise SpiceError(f"trim codes {trims} are not nine values in 0..63")
    sampler_trims(codes, 0)


def sampler_trims(codes, bit):
    """Rising and falling sampler trim patterns of one DQ bit from the training codes."""
    trims = codes.get("sampler_trim")
    if trims is None or len(trims) != 16 or not all(0 <= int(value) < 32 for value in trims):
        raise SpiceError(f"sampler trim codes {trims} are not sixteen values in 0..31")
    return int(trims[2 * bit]), int(trims[2 * bit + 1])


# -----------------------------------------------------------------------------
# Read
# -----------------------------------------------------------------------------

READ_VECTORS = ["v(pad_dq)", "v(xrx.outp)", "v(xrx.outn)", "v(vref)", "v(pad_dqs_t)",
                "v(pad_dqs_c)", "v(clk)", "v(clkb)", "v(q0)", "v(q1)", "v(q2)", "v(q3)",
                "v(rclk)", "i(vvdd_rx)", "i(vvdd_dqs)"]


def read_deck(lane, codes, pattern):
    """DRAM drivers, channels, pads with ODT, the DQ receiver and the strobe path."""
    grid = pattern["grid"]
    ui = lane.ui
    end = START + (grid.size + 4) * ui
    low, high = aggressors(grid.size)
    strobe = (np.arange(grid.size) % 2 == 0).astype(int)
    body = lane.supplies(["vddq", "vdd_rx", "vdd_dqs"])
    body += lane.dram_source("dq", "d_dq", pattern["changes"], end)
    body += lane.dram_source("n1", "d_n1", deck.grid_changes(low, START, ui), end)
    body += lane.dram_source("n2", "d_n2", deck.grid_changes(high, START, ui), end)
    body += lane.dram_source("dqs_t", "d_dqs_t", deck.grid_changes(strobe, START, ui), end)
    # A static preamble (dqs_t low, dqs_c high) is driven once the supplies are up,
    # so the strobe comparator never sees two equal inputs.
    complement = [(STROBE_PREAMBLE, 1), (START, 0)] + deck.grid_changes(1 - strobe, START, ui)
    body += lane.dram_source("dqs_c", "d_dqs_c", complement, end)
    body.append(lane.x("ch", "dq_channel", {"c_dq": "pad_dq", "c_n1": "c_n1", "c_n2": "c_n2",
                                            "d_dq": "d_dq", "d_n1": "d_n1", "d_n2": "d_n2"}))
    body.append(lane.x("ch_t", "dqs_line", {"c": "pad_dqs_t", "d": "d_dqs_t"}))
    body.append(lane.x("ch_c", "dqs_line", {"c": "pad_dqs_c", "d": "d_dqs_c"}))
    for neighbour in ("n1", "n2"):
        body += [f"Rodt_{neighbour} c_{neighbour} 0 {SOURCE_OHM}",
                 f"Cpad_{neighbour} c_{neighbour} 0 {NEIGHBOUR_PAD}"]
    body += lane.odt_pad("dq", "pad_dq", codes)
    body += lane.odt_pad("dqs_t", "pad_dqs_t", codes)
    body += lane.odt_pad("dqs_c", "pad_dqs_c", codes)
    body.append(lane.vref_dac(int(codes["vref"])))

    body += [f"Vrst src_rst 0 PWL(0 {lane.vdd} {START / 2} {lane.vdd} {START / 2 + CLOCK_EDGE} 0)",
             f"Rrst src_rst rst {BENCH_OHM}"]
    rx = {"pad": "pad_dq", "vref": "vref", "vcal": "vcal", "cal": "vss", "clk": "clk",
          "clkb": "clkb", "rst": "rst", "rclk": "rclk", "vdd": "vdd_rx", "vss": "vss"}
    rx.update(deck.bus("trim", 6, int(codes["trim"][0]), "vdd_rx"))
    rise, fall = sampler_trims(codes, 0)
    rx.update(deck.bus("rtrim", 5, rise, "vdd_rx"))
    rx.update(deck.bus("ftrim", 5, fall, "vdd_rx"))
    rx.update(deck.bus_nets("q", 4, "q"))
    body.append(lane.x("rx", "dq_rx", rx))
    body += [f"Cq{bit} q{bit} vss 1f" for bit in range(4)] + ["Crclk rclk vss 1f"]

    strobe_nets = {"dqs_t": "pad_dqs_t", "dqs_c": "pad_dqs_c", "vcal": "vcal", "cal": "vss",
                   "ck_cal": "vss", "inv": "vdd_dqs" if int(codes["inv"]) else "vss",
                   "clk": "clk", "clkb": "clkb", "stat": "dqs_stat", "vdd": "vdd_dqs",
                   "vss": "vss"}
    strobe_nets.update(deck.bus("trim", 6, int(codes["trim"][8]), "vdd_dqs"))
    lines = delay_lines(int(codes["delay"]), lane.code_width)
    strobe_nets.update({f"code[{bit}]": "vdd_dqs" if high else "vss"
                        for bit, high in lines.items()})
    from argent_dq import strobe as duty_trim
    try:
        duty = duty_trim.duty_pattern(codes["duty"])
    except (KeyError, TypeError, ValueError, measure.MeasureError) as exc:
        raise SpiceError(f"duty code: {exc!r}") from exc
    strobe_nets.update(deck.bus("duty", duty_trim.DUTY_BITS, duty, "vdd_dqs"))
    strobe_nets.update(STROBE_TIES)
    body.append(lane.x("dqs", "dqs_rx", strobe_nets))
    body += ["Cstat dqs_stat vss 1f",
             f"Cload_clk clk vss {OTHER_SLICES * (SAMPLER_CLK + DIV2_CLK) + CLOCK_ROUTE}",
             f"Cload_clkb clkb vss {OTHER_SLICES * SAMPLER_CLK + CLOCK_ROUTE}"]
    return body, end


def read_run(lane, codes, pattern):
    stage("read")
    body, end = read_deck(lane, codes, pattern)
    wave = lane.run("read", "* read lane", body, end, READ_VECTORS)
    stage("read done")
    return wave


# -----------------------------------------------------------------------------
# Write
# -----------------------------------------------------------------------------

def write_deck(lane, codes, bits, aggressor_bits, aggressor_start):
    end = START + (bits.size + 4) * lane.ui
    body = lane.supplies(["vddq", "vdd_rx"])
    body += deck.serialiser_drive(lane.vdd, bits, START, lane.ui, CLOCK_EDGE, BENCH_OHM,
                                  SER_LAUNCH_UI * lane.ui)
    body.append(deck.transmitter(lane.ports, "pad_dq", codes["pu"], codes["pd"]))
    body.append(lane.x("pad_dq", "pad_esd", {"pad": "pad_dq", "vss": "vss"}))

    # The receiver stays on the pad in a write, in calibration, as its load.
    comp = {"inp": "pad_dq", "inn": "vcal", "vcal": "vcal", "cal": "vdd_rx", "outp": "outp",
            "outn": "outn", "vdd": "vdd_rx", "vss": "vss"}
    comp.update(deck.bus("trim", 6, int(codes["trim"][0]), "vdd_rx"))
    body += [lane.x("comp", "rx_comp", comp), f"Rvcal vdd_rx vcal {3000 * 3}",
             "Rvcal_low vcal vss 3000", "Cvcal vcal vss 2p"]

    body += write_far_end(lane, aggressor_bits, aggressor_start)
    return body, end


WRITE_VECTORS = ["v(d_dq)", "v(pad_dq)", "i(vvddq)", "v(c_n1)", "v(c_n2)"]


def write_run(lane, codes, pattern, aggressor_start=START):
    stage("write")
    bits = pattern["bits"]
    body, end = write_deck(lane, codes, bits, aggressors(bits.size), aggressor_start)
    wave = lane.run("write", "* write lane", body, end, WRITE_VECTORS)
    stage("write done")
    return wave


def write_pad_delay(lane, codes, pattern):
    """Time from START to the victim's bit 0 at its pad, from the preamble alone with
    the neighbours held low."""
    stage("write pad delay")
    preamble = np.asarray(pattern["bits"][:pattern["compared_start"]])
    bits = np.concatenate([preamble, np.zeros(4 + (-preamble.size) % 4, np.int8)])
    quiet = (np.zeros(bits.size, np.int8),) * 2
    body, end = write_deck(lane, codes, bits, quiet, START)
    time, data = lane.run("write_delay", "* write pad delay", body, end, ["v(pad_dq)"])
    return pad_crossing(time, data[:, 0], preamble, pattern["ui"], START) - START


def lane_write(lane, codes, pattern):
    """The write with its neighbours in phase with the victim at the pads, and the
    victim's pad delay from its own preamble run."""
    delay = write_pad_delay(lane, codes, pattern)
    # Each source ramp starts half an edge early, to centre it on the target instant.
    start = START + delay + AGGRESSOR_PHASE - DRAM_EDGE / 2
    return write_run(lane, codes, pattern, start), delay


def write_far_end(lane, aggressor_bits, aggressor_start=START):
    """The channel, the neighbours driven from the controller end from
    `aggressor_start`, and the DRAM pads with their write terminations."""
    body = [lane.x("ch", "dq_channel", {"c_dq": "pad_dq", "c_n1": "c_n1", "c_n2": "c_n2",
                                        "d_dq": "d_dq", "d_n1": "d_n1", "d_n2": "d_n2"})]
    for neighbour, stream in zip(("n1", "n2"), aggressor_bits):
        body += [deck.pwl(f"ctl_{neighbour}", f"src_{neighbour}", stream, lane.ui,
                          aggressor_start, 0.0, lane.vdd, DRAM_EDGE),
                 f"Rctl_{neighbour} src_{neighbour} c_{neighbour} {SOURCE_OHM}",
                 f"Cpad_{neighbour} c_{neighbour} 0 {NEIGHBOUR_PAD}",
                 f"Rterm_{neighbour} d_{neighbour} 0 {SOURCE_OHM}",
                 f"Cdram_{neighbour} d_{neighbour} 0 {DRAM_PAD}"]
    return body + [f"Rterm_dq d_dq 0 {SOURCE_OHM}", f"Cdram_dq d_dq 0 {DRAM_PAD}"]


# -----------------------------------------------------------------------------
# Figure functions
# -----------------------------------------------------------------------------

def energy_per_bit(time, current, vdd, start, stop, bits):
    """Energy a bit drawn from a supply whose source current is negative when it delivers."""
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 2 or bits <= 0:
        raise measure.MeasureError("energy window holds no samples")
    return -np.trapezoid(current[window], time[window]) * vdd / bits


def capture_edges(time, rclk, vdd, first, last):
    """Rising rclk crossings whose setup and hold readings both lie inside the waveform."""
    edges = measure.crossings(time, rclk, vdd / 2, "rise")
    edges = edges[(edges - LOGIC_SETUP >= max(first, time[0]))
                  & (edges + LOGIC_HOLD <= min(last, time[-1]))]
    if edges.size == 0:
        raise measure.MeasureError("no rclk edge to read the demultiplexer on")
    return edges


def read_words(time, q, edges, vdd, shift):
    """Serial stream of q[0..3] read at every edge plus `shift`, q[0] first."""
    words = np.stack([measure.slice_bits(time, q[:, bit], edges + shift, vdd / 2)
                      for bit in range(q.shape[1])], axis=1)
    return words.reshape(-1)


def find_marker(stream, marker):
    """Index of the earliest exact copy of the marker in the stream, or None.

    Bits marked -1 (setup and hold readings that disagree) never match.
    """
    stream = np.asarray(stream)
    marker = np.asarray(marker)
    for index in range(stream.size - marker.size + 1):
        if np.array_equal(stream[index:index + marker.size], marker):
            return index
    return None


def capture_margins(time, q, edges, vdd):
    """Smallest setup and hold margins of q against the logic's flip-flop at rclk.

    Setup margin is the time from the last q change before an edge to the
    edge less the setup time; hold margin is the time from the edge plus the
    hold time to the next q change.
    """
    setup, hold = np.inf, np.inf
    for bit in range(q.shape[1]):
        changes = np.sort(np.concatenate([measure.crossings(time, q[:, bit], vdd / 2, edge)
                                          for edge in ("rise", "fall")]))
        for edge in edges:
            before = changes[changes < edge]
            after = changes[changes >= edge]
            if before.size:
                setup = min(setup, edge - LOGIC_SETUP - before[-1])
            if after.size:
                hold = min(hold, after[0] - edge - LOGIC_HOLD)
    return float(setup), float(hold)


def probe_phases(time, diff, t0, probes, ui=UI):
    """Comparator-output crossing of each probe, as a phase into its bit."""
    phases = []
    for probe in probes:
        expected = t0 + (probe["bit"] + 0.5) * ui + probe["offset"]
        edge = "rise" if probe["level"] else "fall"
        found = measure.crossings(time, diff, 0.0, edge)
        found = found[np.abs(found - expected) < ui]
        if found.size != 1:
            raise measure.MeasureError(f"probe at bit {probe['bit']}: {found.size} comparator "
                                       "crossings within a UI of where it was sent")
        phases.append(float(found[0] - t0 - probe["bit"] * ui))
    return np.array(phases)


def sampling_instant(phases, flipped):
    """Decision instant from probes that crossed before it (flipped) and after it.

    The instant is the middle of the gap between the latest flipped probe and
    the earliest probe that did not flip; a negative gap means the two sets
    overlap. Every probe on one side means the instant lies outside the span.
    """
    phases = np.asarray(phases, dtype=float)
    flipped = np.asarray(flipped, dtype=bool)
    if phases.size != flipped.size or phases.size == 0:
        raise measure.MeasureError("probe phases and captures differ in number")
    if flipped.all() or not flipped.any():
        side = "before" if flipped.all() else "after"
        raise measure.MeasureError(f"every probe crossed {side} the decision, so the sampling"
                                   f" instant lies outside the {phases.min() * 1e12:.1f} to"
                                   f" {phases.max() * 1e12:.1f} ps probe span")
    latest = phases[flipped].max()
    earliest = phases[~flipped].min()
    return 0.5 * (latest + earliest), earliest - latest


def error_pct(model, transistor):
    if not np.isfinite(model) or not np.isfinite(transistor) or transistor == 0:
        raise measure.MeasureError(f"model {model} against transistor {transistor}")
    return abs(model - transistor) / abs(transistor) * 100


def read_figures(lane, wave, pattern, vref_level):
    time, data = wave
    ui = pattern["ui"]
    grid = pattern["grid"]
    head = grid[:pattern["compared_stop"]]
    skip = pattern["compared_start"]
    figures = {}

    # Pad and comparator eyes over the scored bits
    pad = data[:, 0]
    pad_t0 = measure.delay_estimate(time, pad, head, ui, START, vref_level)
    pad_eye = measure.eye(time, pad, head, ui, pad_t0, threshold=vref_level, skip=skip)
    figures["read_pad_eye_ui"] = pad_eye["width"]
    figures["read_pad_eye_mv"] = pad_eye["height"] * 1e3
    diff = data[:, 1] - data[:, 2]
    comp_t0 = measure.delay_estimate(time, diff, head, ui, START, 0.0)
    comp_eye = measure.eye(time, diff, head, ui, comp_t0, threshold=0.0, skip=skip)
    figures["read_eye_mv"] = comp_eye["height"] * 1e3
    figures["read_eye_ui"] = comp_eye["width"]

    # Energy over the scored bits
    start = START + pattern["compared_start"] * ui
    stop = START + pattern["compared_stop"] * ui
    rx = energy_per_bit(time, data[:, 13], lane.vdd, start, stop, COMPARED)
    strobe = energy_per_bit(time, data[:, 14], lane.vdd, start, stop, COMPARED)
    figures["read_energy_pj"] = (rx + strobe / 8) * 1e12

    # Demux outputs at rclk less setup and plus hold
    q = data[:, 8:12]
    edges = capture_edges(time, data[:, 12], lane.vdd, START, time[-1])
    early = read_words(time, q, edges, lane.vdd, -LOGIC_SETUP)
    late = read_words(time, q, edges, lane.vdd, LOGIC_HOLD)
    agreed = np.where(early == late, early, -1)
    found = find_marker(agreed, marker_bits())
    figures["read_bits"] = COMPARED
    if found is None:
        print("lane: no marker word in the read data, every scored bit counts as an error",
              file=sys.stderr, flush=True)
        figures["read_errors"] = COMPARED
        figures["read_marker_found"] = 0
        return figures, None

    lag = pattern["marker_start"] - found
    figures["read_marker_found"] = 1
    figures["read_lag_bits"] = lag
    scored = np.arange(pattern["compared_start"], pattern["compared_stop"]) - lag
    inside = scored[scored < agreed.size]
    figures["read_bits"] = int(inside.size)
    expected = grid[pattern["compared_start"]:pattern["compared_start"] + inside.size]
    figures["read_errors"] = int(np.count_nonzero(agreed[inside] != expected))
    figures["read_disagreements"] = int(np.count_nonzero(early[inside] != late[inside]))

    last_bit = max(probe["bit"] for probe in pattern["probes"]) - lag
    first = np.arange(edges.size) * 4
    used = edges[(first + 3 >= found) & (first <= last_bit)]
    setup, hold = capture_margins(time, q, used, lane.vdd)
    figures["read_setup_margin_ps"] = setup * 1e12
    figures["read_hold_margin_ps"] = hold * 1e12
    figures["read_capture_margin_ps"] = min(setup, hold) * 1e12
    context = {"diff": diff, "t0": comp_t0, "centre": comp_eye["centre"], "agreed": agreed,
               "lag": lag}
    return figures, context


def sample_figures(wave, pattern, context):
    """Sampling instant of each sampler from the probes, against the eye centre."""
    time = wave[0]
    ui = pattern["ui"]
    lag = context["lag"]
    agreed = context["agreed"]
    phases = probe_phases(time, context["diff"], context["t0"], pattern["probes"], ui)
    figures = {}
    offsets = []
    for side, name in ((0, "rise"), (1, "fall")):
        chosen = [index for index, probe in enumerate(pattern["probes"])
                  if (probe["bit"] - lag) % 2 == side]
        captured = []
        for index in chosen:
            position = pattern["probes"][index]["bit"] - lag
            if position >= agreed.size or agreed[position] < 0:
                raise measure.MeasureError(f"probe bit {position} was not read cleanly")
            captured.append(agreed[position] == pattern["probes"][index]["level"])
        instant, gap = sampling_instant(phases[chosen], captured)
        offset = float(measure.wrap_offset(instant - context["centre"], ui))
        offsets.append(offset)
        figures[f"sample_offset_{name}_ps"] = offset * 1e12
        figures[f"sample_gap_{name}_ps"] = gap * 1e12
    figures["sample_offset_ps"] = measure.worst_magnitude(offsets) * 1e12
    figures["sample_probe_step_ps"] = PROBE_STEP * 1e12
    figures["sample_probes"] = len(pattern["probes"])
    return figures


def write_slicer(time, volts, pattern, vdd):
    """DRAM slicer timing and threshold, trained on the preamble alone."""
    ui = pattern["ui"]
    preamble = pattern["bits"][:pattern["compared_start"]]
    t0 = measure.delay_estimate(time, volts, preamble, ui, START, vdd / 4)
    trained = measure.eye(time, volts, preamble, ui, t0, skip=pattern["preamble_skip"])
    if trained["width"] <= 0:
        raise measure.MeasureError("the write preamble shows no open eye to train the slicer on")
    return t0, trained["centre"], trained["threshold"]


def write_figures(lane, wave, pattern):
    time, data = wave
    ui = pattern["ui"]
    dram = data[:, 0]
    bits = pattern["bits"]
    t0, centre, threshold = write_slicer(time, dram, pattern, lane.vdd)

    scored = np.arange(pattern["compared_start"], pattern["compared_stop"])
    instants = t0 + scored * ui + centre
    inside = (instants >= time[0]) & (instants <= time[-1])
    sliced = measure.slice_bits(time, dram, instants[inside], threshold)
    head = bits[:pattern["compared_stop"]]
    eye = measure.eye(time, dram, head, ui, t0, threshold=threshold,
                      skip=pattern["compared_start"])
    start = START + pattern["compared_start"] * ui
    stop = START + pattern["compared_stop"] * ui
    return {"write_eye_mv": eye["height"] * 1e3, "write_eye_ui": eye["width"],
            "write_errors": int(np.count_nonzero(sliced != bits[scored[inside]])),
            "write_bits": int(np.count_nonzero(inside)),
            "write_threshold_mv": threshold * 1e3,
            "write_energy_pj": energy_per_bit(time, data[:, 2], lane.vdd, start, stop,
                                              COMPARED) * 1e12}


def pad_crossing(time, volts, bits, ui, start):
    """Time at which bit 0 of `bits` crosses the middle of the swing after `start`,
    the median over every transition of the bits, each matched to one crossing."""
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    bits = np.asarray(bits).astype(int)
    running = time > start
    if np.count_nonzero(running) < 2:
        raise measure.MeasureError("the waveform ends before the bits start")
    middle = 0.5 * (volts[running].max() + volts[running].min())
    coarse = measure.delay_estimate(time, volts, bits, ui, start, middle)

    # Transitions from the low level, bit 0 included
    previous = np.concatenate([[0], bits[:-1]])
    changes = np.nonzero(bits != previous)[0]
    changes = changes[coarse + changes * ui + ui / 2 < time[-1]]
    if changes.size < 4:
        raise measure.MeasureError(f"{changes.size} transitions inside the waveform are too few"
                                   " to time a pad")
    found = {"rise": measure.crossings(time, volts, middle, "rise"),
             "fall": measure.crossings(time, volts, middle, "fall")}
    offsets = []
    for index in changes:
        expected = coarse + index * ui
        edge = "rise" if bits[index] else "fall"
        near = found[edge][np.abs(found[edge] - expected) < ui / 2]
        if near.size != 1:
            raise measure.MeasureError(f"bit {index}: {near.size} {edge} crossings within"
                                       " half a UI of its transition")
        offsets.append(near[0] - index * ui)
    return float(np.median(offsets))


def settled_level(wave, column, start):
    """Median of one waveform column from `start` to the end of the run."""
    time, data = wave
    window = time >= start
    if np.count_nonzero(window) < 2:
        raise measure.MeasureError("the waveform ends before the level is taken")
    return float(np.median(data[window, column]))


def aggressor_figures(wave, pattern, delay):
    """Victim's pad delay and each neighbour's phase against it, from the write run."""
    time, data = wave
    ui = pattern["ui"]
    bits = pattern["bits"]
    victim = pad_crossing(time, data[:, 1], bits, ui, START)
    figures = {"write_pad_delay_ps": delay * 1e12,
               "write_run_pad_delay_ps": (victim - START) * 1e12}
    phases = []
    for column, (name, stream) in enumerate(zip(("n1", "n2"), aggressors(bits.size)), 3):
        phase = pad_crossing(time, data[:, column], stream, ui, START) - victim
        figures[f"write_phase_{name}_ps"] = phase * 1e12
        phases.append(phase)
    figures["write_phase_ps"] = measure.worst_magnitude(phases) * 1e12
    return figures


# -----------------------------------------------------------------------------
# Stages
# -----------------------------------------------------------------------------

def read_mem(path, count):
    path = Path(path)
    if not path.exists():
        raise SpiceError(f"missing table {path}")
    values = [int(line) for line in path.read_text().split()]
    if len(values) != count:
        raise SpiceError(f"{path} holds {len(values)} values, not {count}")
    return np.array(values, dtype=float)


def doubled_wire(header_text):
    """The corner header with the estimated wire load cwire doubled."""
    return spice.with_param(header_text, "cwire", 2 * spice.corner_value(header_text, "cwire"))


def supply_set(header_text, vdd):
    """The corner header with its supply replaced, other parameters kept."""
    if not vdd > 0:
        raise SpiceError(f"supply {vdd} V is not positive")
    return spice.with_param(header_text, "vdd", vdd)


def train_on_model(folder, header_text, netlist_text, rate=None):
    """Block tables, the model and its tables, the logic's calibration and training, then
    the comparator's noise at the trained Vref and trim."""
    from argent_dq import blocks, model, noise, tables

    stage("blocks")
    block_tables = blocks.measure(header_text, netlist_text, folder / "blocks", rate=rate)
    stage("model")
    state = model.build(block_tables)
    tables.write(state, folder / "tables")
    stage("training")
    codes = logic.train(folder / "tables", folder / "logic")
    check_codes(codes)
    stage("comparator noise")
    block_tables["noise"] = noise.comparator_noise(header_text, netlist_text, folder / "noise",
                                                   codes["vref"], codes["trim"][0])
    return state, codes


def code_figures(codes):
    figures = {f"code_{name}": int(codes[name])
               for name in ("zq_trim", "pu", "pd", "vref", "delay", "inv")}
    figures["code_trim_dq0"] = int(codes["trim"][0])
    figures["code_trim_dqs"] = int(codes["trim"][8])
    figures["code_error"] = logic.code_error(codes)
    return figures


def noise_figures(state):
    """The comparator noise run behind the model's margin."""
    found = state["tables"]["noise"]
    return {"noise_output_mv": found["output_rms"] * 1e3, "noise_gain": found["gain"],
            "noise_vref_code": found["vref_code"]}


def main():
    parser = argparse.ArgumentParser(description="DQ lane on codes trained on the model")
    parser.add_argument("--model", action="store_true",
                        help="stop after the model's eyes at the corner's and twice its wire load")
    parser.add_argument("--read-only", action="store_true",
                        help="run the transistor read alone, with no write")
    parser.add_argument("--rate", type=int, default=rates.DEFAULT,
                        help="data rate in Gb/s, for the block benches, the model and the lane")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/lane"))
    parser.add_argument("--train-vdd", type=float,
                        help="supply in V for the blocks, model and training; the transistor"
                             " read and write stay at the corner's")
    args = parser.parse_args()
    if args.train_vdd is not None and args.model:
        parser.error("--train-vdd needs the transistor lane, not --model")
    from argent_dq import blocks, model

    rate = rates.rate(args.rate)
    folder = Path(args.folder).resolve()
    header_text = spice.header(args.corner)
    netlist_text = spice.cells_netlist()
    train_header = header_text
    if args.train_vdd is not None:
        train_header = supply_set(header_text, args.train_vdd)
    state, codes, store, reused = corner_training.once(
        folder, train_header, netlist_text, rate.gbps,
        lambda work: train_on_model(work, train_header, netlist_text, rate))
    if reused:
        stage(f"blocks, model and training of this corner read from {store}, where the"
              " other bench of the corner left them")

    read = read_pattern(rate.ui)
    write = write_pattern(rate.ui)
    predicted = model.eyes(state, codes, {"read": read, "write": write})
    flagged = code_figures(codes)["code_error"]
    if flagged:
        print(f"lane: training ended with code_error {flagged:#x}; the figures below are"
              " printed for the rows, on flagged codes", file=sys.stderr, flush=True)

    if args.model:
        low, high = state["tables"]["noise"]["band"]
        print(f"model at {args.corner}, {rate.gbps} Gb/s: statistical eye on block tables"
              f" measured at the corner; noise_mv is rx_comp's input-referred rms from a .noise"
              f" run with both samplers and vref_dac at the trained code, {low:.3g} to"
              f" {high:.3g} Hz; jitter_assumed_ps is an assumption, not simulated")
        spice.show(predicted)
        spice.show(noise_figures(state))
        # DC tables carry over, since a capacitor moves no DC solution, and the
        # pattern eyes read no strobe or sampler table, so those are not rerun
        stage("blocks at twice the wire load")
        doubled = model.build(blocks.measure(doubled_wire(header_text), netlist_text,
                                             folder / "blocks_wire2x",
                                             static=state["tables"]["static"], timing=False,
                                             rate=rate),
                              timing=False)
        loaded = model.pattern_eyes(doubled, codes, {"read": read, "write": write})
        cwire = 2 * spice.corner_value(header_text, "cwire")
        print(f"model at twice the wire load: cwire {cwire:.3g} F, codes of the corner's own")
        spice.show({"read_eye_mv_wire2x": loaded["read_eye_mv"],
                    "write_eye_mv_wire2x": loaded["write_eye_mv"]})
        spice.show(code_figures(codes))
        spice.show({"cpu_minutes": spice.cpu_minutes()})
        return

    lane = Lane(folder, header_text, netlist_text, rate)
    vref_level = read_mem(folder / "tables/vref_uv.mem", 64)[int(codes["vref"])] * 1e-6
    failures = []
    if args.read_only:
        read_wave, write_wave = read_run(lane, codes, read), None
    else:
        # A failed write leaves its figures unprinted, so the read's still show.
        with ThreadPoolExecutor(max_workers=2) as pool:
            write_job = pool.submit(lane_write, lane, codes, write)
            read_wave = read_run(lane, codes, read)
            try:
                write_wave, pad_delay = write_job.result()
            except (measure.MeasureError, SpiceError) as exc:
                write_wave = None
                failures.append(f"write: {exc}")

    # The table's Vref was measured at the training supply, so a drooped run
    # slices its pad at the DAC output it simulated.
    if args.train_vdd is not None:
        vref_level = settled_level(read_wave, READ_VECTORS.index("v(vref)"),
                                   START + read["compared_start"] * read["ui"])
    figures, context = read_figures(lane, read_wave, read, vref_level)
    if context is None:
        failures.append("no marker word in the read data, so the probes can't be placed")
    else:
        try:
            figures.update(sample_figures(read_wave, read, context))
        except measure.MeasureError as exc:
            failures.append(f"sampling instant: {exc}")
    agreement = (("read_height", "read_eye_mv"), ("read_width", "read_eye_ui"))
    if write_wave is not None:
        figures.update(write_figures(lane, write_wave, write))
        try:
            figures.update(aggressor_figures(write_wave, write, pad_delay))
        except measure.MeasureError as exc:
            failures.append(f"write neighbours' phase: {exc}")
        agreement += (("write_height", "write_eye_mv"), ("write_width", "write_eye_ui"))
    for name, key in agreement:
        try:
            figures[f"model_{name}_error_pct"] = error_pct(predicted[key], figures[key])
        except measure.MeasureError as exc:
            failures.append(f"model agreement on {key}: {exc}")
    figures.update({f"model_{key}": predicted[key] for _, key in agreement})
    figures.update(code_figures(codes))
    figures["vref_mv"] = vref_level * 1e3
    figures["logic_setup_ps"] = LOGIC_SETUP * 1e12
    figures["logic_hold_ps"] = LOGIC_HOLD * 1e12
    figures["rate_gbps"] = rate.gbps
    figures["ui_ps"] = rate.ui * 1e12
    figures["cpu_minutes"] = spice.cpu_minutes()
    runs = "read" if args.read_only else "read and write"
    trained = "the model"
    if args.train_vdd is not None:
        trained = (f"the model with blocks measured at {args.train_vdd:g} V; the transistor"
                   f" runs at the corner's {lane.vdd:g} V, Vref as simulated")
    print(f"lane at {args.corner}, {rate.gbps} Gb/s: transistor {runs} of schematic netlists with"
          f" wire loads, codes from the logic trained on {trained}; demux read against"
          f" {LOGIC_FLOP}")
    if write_wave is not None:
        print("write neighbours switch in phase with the victim at the controller pads, from"
              " its pad delay in a preamble run; write_phase_ps is the largest neighbour"
              " offset measured in the write run")
    spice.show(figures)
    if failures:
        raise measure.MeasureError("; ".join(failures))


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError, KeyError) as exc:
        print(f"lane failed: {exc}", file=sys.stderr)
        sys.exit(1)
