#!/usr/bin/env python3
# =============================================================================
# strobe.py : strobe path range, step, duty cycle and drift
# =============================================================================

import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import lane  # noqa: E402
from argent_dq import deck, legs, spice  # noqa: E402
from argent_dq import strobe as measures  # noqa: E402
from argent_dq.measure import MeasureError  # noqa: E402
from argent_dq.spice import SpiceError  # noqa: E402

# -----------------------------------------------------------------------------
# Bench constants
# -----------------------------------------------------------------------------

UI           = 125e-12      # s
PERIOD       = 2 * UI       # s, 4 GHz strobe
RAMP         = 200e-12      # s, supply ramp from zero
START        = 600e-12      # s, first strobe toggle after the driven preamble
SOURCE_OHM   = 40.0         # DRAM strobe driver
DRAM_EDGE    = 40e-12       # s, 0-100 % edge at the DRAM driver
BENCH_OHM    = 100.0        # bench clocks, codes and static levels
CLOCK_EDGE   = 25e-12       # s, bench clock into clk_sel, about a dqs_buf edge
STEP         = 1e-12        # s, print step
MAX_STEP     = 4e-12        # s, largest internal step

OFFSET       = 3e-3         # V, strobe comparator offset either way
OFFSET_EDGE  = 50e-12       # s
SUPPLY_EDGE  = 50e-12       # s
VDD_STEP     = -10e-3       # V, supply droop of the strobe path
TEMP_STEP    = 10.0         # C, towards the middle of the range
FIXED_CODE   = 64
SAMPLER_INPUT = (0.11, 0.09)  # V, data comparator output levels at the sampler inputs

# Threshold offset of one fin; a device of n fins gets SIGMA_ONE_FIN / sqrt(n).
SIGMA_ONE_FIN = 15e-3
SEEDS = {"mm_alder": 11, "mm_birch": 23, "mm_cedar": 37, "mm_larch": 59}
SCREEN_CODES = (0, 127)
SCREEN_RISES = 3            # rises read at each screened code, for the duty cycle
LONGEST      = 900e-12      # s, first guess at the clock half's delay at full code

# Each code of a sweep holds for a segment of whole strobe periods. An edge is
# read only when it entered the clock half a period or more after the code
# changed and left it before the next change, because the first edge after a
# change still sees the old charge on the switched loads.
EDGE_GUARD   = 30e-12       # s, settling of a code change
CODE_LEAD    = 10e-12       # s, code change ahead of the guard
TAIL         = 1.2e-9       # s, run past the last strobe edge
WARM_PERIODS = 12           # strobe periods ahead of the first phase; from the preamble
                            # the path delay takes about ten to settle at ss_cold

MISMATCH_CELLS = ("dly_stage", "clk_buf")


# -----------------------------------------------------------------------------
# Waveforms
# -----------------------------------------------------------------------------

def pwl_source(name, node, points, ref="0"):
    text = " ".join(f"{when:.6e} {volts:.6g}" for when, volts in points)
    return f"V{name} {node} {ref} PWL({text})"


def strobe_points(start, periods, low, high, edge, true_phase=True):
    """dqs_t (or dqs_c) of a strobe that rests in its preamble, toggles, and rests again."""
    rest, active = (low, high) if true_phase else (high, low)
    points = [(0.0, rest)]
    for index in range(periods):
        rise = start + index * PERIOD
        points += [(rise, rest), (rise + edge, active),
                   (rise + UI, active), (rise + UI + edge, rest)]
    points.append((start + periods * PERIOD + 1e-9, rest))
    return points


def step_points(initial, changes, edge):
    """Level that starts at initial and moves to each (time, level) with a linear edge."""
    points = [(0.0, initial)]
    level = initial
    for when, target in changes:
        points += [(when, level), (when + edge, target)]
        level = target
    return points


def supply_points(vdd, changes=()):
    """Supply that ramps up from zero, then steps to each (time, level)."""
    points = [(0.0, 0.0), (RAMP, vdd)]
    level = vdd
    for when, target in changes:
        points += [(when, level), (when + SUPPLY_EDGE, target)]
        level = target
    return points


# -----------------------------------------------------------------------------
# Mismatch
# -----------------------------------------------------------------------------

def mismatch_hier(hier, cells, tag, seed):
    """dqs_clock and dqs_rx copies whose lines and clock driver carry seeded offsets.

    Every dly_stage and clk_buf instance gets its own copy of the cell, so no
    two instances share a draw.
    """
    rng = np.random.default_rng(seed)
    clock_text = re.search(r"^\.subckt dqs_clock\b.*?^\.ends dqs_clock\b", hier, re.M | re.S)
    rx_text = re.search(r"^\.subckt dqs_rx\b.*?^\.ends dqs_rx\b", hier, re.M | re.S)
    if not clock_text or not rx_text:
        raise SpiceError("hier/dqs_rx.spice lacks dqs_clock or dqs_rx")
    copies = []
    lines = []
    for line in clock_text.group(0).splitlines():
        words = line.split()
        if words and words[0].upper().startswith("X") and words[-1] in MISMATCH_CELLS:
            name = f"{words[-1]}_{tag}_{words[0][1:].lower()}"
            copies.append(measures.mismatch_cell(cells, words[-1], name, rng, SIGMA_ONE_FIN))
            line = " ".join(words[:-1] + [name])
        lines.append(line)
    if len(copies) != 17:
        raise SpiceError(f"expected 16 line stages and one clock driver, found {len(copies)}")
    clock_copy = "\n".join(lines)
    clock_copy = re.sub(r"\bdqs_clock\b", f"dqs_clock_{tag}", clock_copy)
    rx_copy = re.sub(r"\bdqs_clock\b", f"dqs_clock_{tag}", rx_text.group(0))
    rx_copy = re.sub(r"\bdqs_rx\b", f"dqs_rx_{tag}", rx_copy)
    return "\n".join(copies + [clock_copy, rx_copy]) + "\n"


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

class Bench:
    def __init__(self, folder, corner=None):
        self.folder = Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        self.corner = corner
        self.header = spice.header(corner)
        self.vdd = spice.corner_value(self.header, "vdd")
        self.temp = self._temperature(self.header)
        self.cells = spice.cells_netlist()
        self.hier = deck.hier_text("dqs_rx")
        self.ports = deck.subckt_ports(self.cells + self.hier)
        self.code_width = sum(1 for port in self.ports["dqs_rx"] if port.startswith("code["))
        table = legs.leg_impedance(self.header, self.cells, self.folder / "odt",
                                   range(1 << legs.PU_BITS), range(1 << legs.PD_BITS))
        self.pu = legs.nearest_code(table["pu"])
        self.pd = legs.nearest_code(table["pd"])
        self.odt_ohm = table["pd_six"][self.pd]

    @staticmethod
    def _temperature(text):
        match = re.search(r"^\.temp\s+([-+0-9.eE]+)", text, re.M | re.I)
        if not match:
            raise SpiceError("corner header has no .temp line")
        return float(match.group(1))

    def header_at(self, temp):
        return re.sub(r"^\.temp\s+\S+", f".temp {temp:g}", self.header, count=1,
                      flags=re.M | re.I)

    def x(self, name, subckt, nets, ports=None):
        return deck.instance(name, subckt, ports or self.ports, nets)

    def code_nets(self, code, high="vdd_dqs"):
        lines = lane.delay_lines(code, self.code_width)
        return {f"code[{bit}]": high if level else "vss" for bit, level in lines.items()}

    def odt_pad(self, name, pad):
        """Pad, ESD and six ODT segments on the calibrated pull-down code."""
        return deck.odt_pad(self.ports, name, pad, self.pu, self.pd)

    def clock_loads(self, own_slice):
        """The lane's load on clk and clkb: seven other slices and the route, and
        this slice's own samplers and div2 on transistors or as pin charge."""
        slices = lane.OTHER_SLICES if own_slice else lane.OTHER_SLICES + 1
        body = [f"Cload_clk clk vss {slices * (lane.SAMPLER_CLK + lane.DIV2_CLK) + lane.CLOCK_ROUTE}",
                f"Cload_clkb clkb vss {slices * lane.SAMPLER_CLK + lane.CLOCK_ROUTE}"]
        if not own_slice:
            return body
        body += [f"Vsin_p sin_p_src 0 {SAMPLER_INPUT[0]}", f"Rsin_p sin_p_src sin_p {BENCH_OHM}",
                 f"Vsin_n sin_n_src 0 {SAMPLER_INPUT[1]}", f"Rsin_n sin_n_src sin_n {BENCH_OHM}"]
        for name, pin in (("rise", "clk"), ("fall", "clkb")):
            nets = {"inp": "sin_p", "inn": "sin_n", "clk": pin, "q": f"q_{name}",
                    "qb": f"qb_{name}", "vdd": "vdd_rx", "vss": "vss"}
            nets.update(deck.bus("trim", 5, 0))
            body.append(self.x(name, "sampler", nets))
            body += [f"Cq_{name} q_{name} vss 1f", f"Cqb_{name} qb_{name} vss 1f"]
        body.append(self.x("div", "div2", {"clk": "clk", "rst": "rst", "clk2": "clk2",
                                           "vdd": "vdd_rx", "vss": "vss"}))
        body.append("Cclk2 clk2 vss 1f")
        return body

    def path_deck(self, title, code, periods, offset=(), supply=(), extra="", subckt="dqs_rx",
                  gate=None, rst=None, header=None, vectors=None, sources=None, invert=False):
        """Strobe pads with ODT, the whole strobe path and the lane's clock load."""
        vdd = self.vdd
        true, complement = sources or (strobe_points(START, periods, 0.0, vdd, DRAM_EDGE),
                                       strobe_points(START, periods, 0.0, vdd, DRAM_EDGE, False))
        body = [pwl_source("vddq", "vddq", supply_points(vdd)),
                pwl_source("vdd_rx", "vdd_rx", supply_points(vdd)),
                pwl_source("vdd_dqs", "vdd_dqs", supply_points(vdd, supply)), "Vvss vss 0 0"]
        body += [pwl_source("dqs_t", "src_t0", true),
                 pwl_source("off_t", "src_t", step_points(0.0, offset, OFFSET_EDGE), ref="src_t0"),
                 f"Rdqs_t src_t pad_t {SOURCE_OHM}",
                 pwl_source("dqs_c", "src_c", complement),
                 f"Rdqs_c src_c pad_c {SOURCE_OHM}"]
        body += self.odt_pad("t", "pad_t") + self.odt_pad("c", "pad_c")
        body += [f"Vvcal vcal_src 0 {vdd / 4}", f"Rvcal vcal_src vcal {BENCH_OHM}"]
        rst = rst or [(0.0, vdd), (START / 2, vdd), (START / 2 + CLOCK_EDGE, 0.0)]
        body += [pwl_source("rst", "rst_src", rst), f"Rrst rst_src rst {BENCH_OHM}"]
        nets = {"dqs_t": "pad_t", "dqs_c": "pad_c", "vcal": "vcal", "cal": "vss", "ck_cal": "vss",
                "inv": "vdd_dqs" if invert else "vss", "gate": "vdd_dqs", "clk": "clk",
                "clkb": "clkb", "stat": "stat",
                "vdd": "vdd_dqs", "vss": "vss"}
        if gate is not None:
            body += [pwl_source("gate", "gate_src", gate), f"Rgate gate_src gate {BENCH_OHM}"]
            nets["gate"] = "gate"
        nets.update(deck.bus("trim", 6, 0))
        nets.update(self.code_nets(code))
        ports = deck.subckt_ports(self.cells + self.hier + extra)
        body.append(self.x("dqs", subckt, nets, ports))
        body += self.clock_loads(own_slice=True)
        vectors = vectors or ["v(pad_t)", "v(pad_c)", "v(xdqs.cmp_p)", "v(xdqs.cmp_n)", "v(clk)",
                              "v(clkb)"]
        return self._text(title, header or self.header, body, extra), vectors

    def clock_deck(self, title, schedule, periods, extra="", subckt="dqs_clock"):
        """The clock half alone from a bench clock, with its code stepping on schedule."""
        vdd = self.vdd
        body = [pwl_source("vdd_dqs", "vdd_dqs", supply_points(vdd)), "Vvss vss 0 0",
                pwl_source("in", "in_src", strobe_points(START, periods, 0.0, vdd, CLOCK_EDGE)),
                f"Rin in_src in {BENCH_OHM}",
                pwl_source("inb", "inb_src",
                           strobe_points(START, periods, 0.0, vdd, CLOCK_EDGE, False)),
                f"Rinb inb_src inb {BENCH_OHM}",
                "Cw_in in vss {cwire}", "Cw_inb inb vss {cwire}"]
        nets = {"in": "in", "inb": "inb", "ck_cal": "vss", "cal": "vss", "inv": "vss",
                "gate": "vdd_dqs", "clk": "clk", "clkb": "clkb", "vdd": "vdd_dqs", "vss": "vss"}
        for bit in range(self.code_width):
            levels = [(max(when, 0.0), vdd if lane.delay_lines(code, self.code_width)[bit]
                       else 0.0) for when, code in schedule]
            body += [pwl_source(f"code{bit}", f"code{bit}_src",
                                step_points(levels[0][1], levels[1:], CLOCK_EDGE)),
                     f"Rcode{bit} code{bit}_src code{bit} {BENCH_OHM}"]
            nets[f"code[{bit}]"] = f"code{bit}"
        ports = deck.subckt_ports(self.cells + self.hier + extra)
        body.append(self.x("clock", subckt, nets, ports))
        body += self.clock_loads(own_slice=False)
        return self._text(title, self.header, body, extra), ["v(in)", "v(inb)", "v(clk)", "v(clkb)"]

    def _text(self, title, header, body, extra):
        return "\n".join([title, header, self.cells, self.hier, extra, *body])

    def run(self, name, text_vectors, end):
        text, vectors = text_vectors
        folder = self.folder / name
        wave = folder / f"{name}.txt"
        control = ["option klu", f"tran {STEP} {end} 0 {MAX_STEP} uic",
                   f"wrdata {wave} " + " ".join(vectors)]
        spice.run(text + "\n" + spice.control(control) + ".end\n", folder, name)
        return spice.read_wrdata(wave, len(vectors))


# -----------------------------------------------------------------------------
# Clock half: code sweep and mismatch screen
# -----------------------------------------------------------------------------

def segment_delays(source, response, schedule, end):
    """Edges of each code segment that passed the clock half under that code alone."""
    pairs = []
    ends = [when for when, _ in schedule[1:]] + [end]
    for (begin, code), stop in zip(schedule, ends):
        chosen = [(s, r) for s, r in zip(source, response)
                  if s - PERIOD - EDGE_GUARD > begin and r + EDGE_GUARD < stop]
        if not chosen:
            raise MeasureError(f"no edge passed the clock half under code {code} alone")
        pairs.append((code, chosen))
    return pairs


def paired_rises(time, data, vdd, source_column, response_column, after):
    source = measures.rising_edges(time, data[:, source_column], vdd / 2)
    response = measures.rising_edges(time, data[:, response_column], vdd / 2)
    source = source[source > after]
    response = response[response > after]
    if source.size != response.size or source.size == 0:
        raise MeasureError(f"{source.size} source rises against {response.size} clk rises")
    if np.any(response - source <= 0):
        raise MeasureError("a clk rise comes before the strobe edge that makes it")
    return source, response


def segment_periods(longest, rises):
    """Strobe periods a code must hold so that `rises` edges pass under it alone."""
    return int(np.ceil((UI + 2 * EDGE_GUARD + CODE_LEAD + longest) / PERIOD)) + rises


def clock_sweep(bench, codes, name, periods_each, extra="", subckt="dqs_clock"):
    """Delay and duty-cycle distortion of the clock half at each code, from one run.

    A code changes just ahead of the falling strobe edge that precedes its
    segment. The first rise of a segment is not read, because its delay still
    depends on the edges ahead of it by a few tenths of a ps; the rises after
    it and the edges they follow all entered the line under the new code.
    """
    segment = periods_each * PERIOD
    schedule = [(START + index * segment - UI - EDGE_GUARD - CODE_LEAD, code)
                for index, code in enumerate(codes)]
    periods = len(codes) * periods_each
    end = START + periods * PERIOD + TAIL
    time, data = bench.run(name, bench.clock_deck(f"* clock half, {name}", schedule, periods,
                                                  extra, subckt), end)
    vdd = bench.vdd
    source, response = paired_rises(time, data, vdd, 0, 2, START - CLOCK_EDGE)
    clkb = measures.rising_edges(time, data[:, 3], vdd / 2)
    table = {}
    for code, chosen in segment_delays(source, response, schedule, end):
        delays = np.array([r - s for s, r in chosen])
        if np.ptp(delays) > 0.5e-12:
            raise MeasureError(f"code {code}: delays spread over {np.ptp(delays) * 1e12:.2f} ps")
        rises = np.array([r for _, r in chosen])
        dcd = (measures.duty_distortion(rises, clkb, rises.size) if rises.size >= 3
               else np.nan)
        table[code] = {"delay": float(np.mean(delays)), "dcd": dcd}
    return table


# -----------------------------------------------------------------------------
# Whole path
# -----------------------------------------------------------------------------

def window_delays(source, response, reference, begin, stop):
    """Delays of the source rises in [begin, stop) to the clk rise near reference later."""
    delays = []
    for edge in source[(source >= begin) & (source < stop)]:
        near = response[np.abs(response - edge - reference) < PERIOD / 4]
        if near.size != 1:
            raise MeasureError(f"{near.size} clk rises near the one expected at "
                               f"{(edge + reference) * 1e12:.0f} ps")
        delays.append(near[0] - edge)
    if len(delays) < 2:
        raise MeasureError("fewer than two strobe edges in a window")
    return np.array(delays)


def path_phases(bench, name, code, phases, extra="", subckt="dqs_rx", header=None):
    """Run the whole path through phases of offset and supply, one strobe.

    phases: list of (label, offset volts at the pad, supply change volts); a
    phase labelled None is run but not read. Ahead of a supply change an edge
    is read only if it has left the path before the change, since the change
    reaches edges in flight; an offset acts at the pad alone.
    The strobe runs WARM_PERIODS first, then each phase lasts four periods and
    its last three strobe rises are read.
    Returns {label: {"delay", "comparator", "dcd"}} with delays in seconds.
    """
    phase_periods = 4
    pad_gain = (SOURCE_OHM + bench.odt_ohm) / bench.odt_ohm
    first = START + WARM_PERIODS * PERIOD
    offset, supply = [], []
    for index, (label, volts, droop) in enumerate(phases):
        when = first + index * phase_periods * PERIOD - PERIOD / 2
        offset.append((when, volts * pad_gain))
        supply.append((when, bench.vdd + droop))
    offset[0] = (RAMP, offset[0][1])
    periods = WARM_PERIODS + len(phases) * phase_periods
    end = START + periods * PERIOD + TAIL
    text = bench.path_deck(f"* strobe path, {name}", code, periods, offset, supply, extra,
                           subckt, header=header)
    time, data = bench.run(name, text, end)

    vdd = bench.vdd
    pad = measures.rising_edges(time, data[:, 0] - data[:, 1], 0.0)
    comparator = measures.rising_edges(time, data[:, 2] - data[:, 3], 0.0)
    clk = measures.rising_edges(time, data[:, 4], vdd / 2)
    clkb = measures.rising_edges(time, data[:, 5], vdd / 2)
    pad = pad[pad > START - UI]
    reference = measures.insertion_delay(pad, clk, 3, spread=1e-12)
    settle = float(np.mean([comparator[comparator > edge][0] - edge for edge in pad[-3:]]))

    figures = {}
    for index, (label, _, _) in enumerate(phases):
        if label is None:
            continue
        begin = first + (index * phase_periods + 1) * PERIOD - UI / 2
        stop = first + (index + 1) * phase_periods * PERIOD - PERIOD / 2
        if index + 1 < len(phases) and phases[index + 1][2] != phases[index][2]:
            stop -= reference + EDGE_GUARD
        delays = window_delays(pad, clk, reference, begin, stop)[-3:]
        if np.ptp(delays) > 1e-12:
            raise MeasureError(f"{name} {label}: delays spread over {np.ptp(delays) * 1e12:.2f} ps")
        edges = pad[(pad >= begin) & (pad < stop)][-3:]
        rises = edges + delays
        own = window_delays(pad, comparator, settle, begin, stop)[-3:]
        figures[label] = {"delay": float(np.mean(delays)), "comparator": float(np.mean(own)),
                          "dcd": measures.duty_distortion(rises, clkb, rises.size)
                          if rises.size >= 3 else float("nan")}
    return figures


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def figures(folder, corner):
    began = os.times()
    bench = Bench(folder, corner)
    notes = {"odt_ohm": bench.odt_ohm}

    # mismatch screen, then the code sweep on the clock half
    screens = {}
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {tag: pool.submit(clock_sweep, bench, list(SCREEN_CODES), tag,
                                 segment_periods(LONGEST, SCREEN_RISES),
                                 mismatch_hier(bench.hier, bench.cells, tag, seed),
                                 f"dqs_clock_{tag}")
                for tag, seed in SEEDS.items()}
        for tag, job in jobs.items():
            screens[tag] = job.result()
    if any(np.isnan(row["dcd"]) for table in screens.values() for row in table.values()):
        raise MeasureError(f"fewer than {SCREEN_RISES} rises at a screened code")
    longest = max(table[SCREEN_CODES[-1]]["delay"] for table in screens.values())
    codes = measures.step_codes()
    half = len(codes) // 2
    each = segment_periods(longest + 20e-12, 1)
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(clock_sweep, bench, codes[:half + 1], "sweep_low", each),
                pool.submit(clock_sweep, bench, codes[half:], "sweep_high", each)]
        sweep = {}
        for job in jobs:
            sweep.update(job.result())

    line = measures.line_figures(list(sweep), [row["delay"] for row in sweep.values()], UI)
    worst_tag, worst_code = max(((tag, code) for tag in screens for code in SCREEN_CODES),
                                key=lambda key: abs(screens[key[0]][key[1]]["dcd"]))
    screen_dcd = screens[worst_tag][worst_code]["dcd"]

    # whole path: nominal with offsets and a droop, worst seed with offsets, temperature
    nominal_phases = [("zero", 0.0, 0.0), ("plus", OFFSET, 0.0), ("minus", -OFFSET, 0.0),
                      (None, 0.0, 0.0), ("droop", 0.0, VDD_STEP)]
    worst_phases = [("plus", OFFSET, 0.0), ("minus", -OFFSET, 0.0)]
    warm = bench.temp + (TEMP_STEP if bench.temp < 50 else -TEMP_STEP)
    extra = mismatch_hier(bench.hier, bench.cells, worst_tag, SEEDS[worst_tag])
    with ThreadPoolExecutor(max_workers=2) as pool:
        nominal = pool.submit(path_phases, bench, "path", FIXED_CODE, nominal_phases)
        worst = pool.submit(path_phases, bench, "path_worst", worst_code, worst_phases, extra,
                            f"dqs_rx_{worst_tag}")
        heated = pool.submit(path_phases, bench, "path_temp", FIXED_CODE, [("zero", 0.0, 0.0)],
                             header=bench.header_at(warm))
        nominal, worst, heated = nominal.result(), worst.result(), heated.result()

    dcd = measures.worst_magnitude([row["dcd"] for row in worst.values()]
                                   + [nominal["plus"]["dcd"], nominal["minus"]["dcd"]])
    base = nominal["zero"]
    drift = measures.sensitivity(base["delay"], nominal["droop"]["delay"], VDD_STEP * 1e3)
    beyond = measures.sensitivity(base["delay"] - base["comparator"],
                                  nominal["droop"]["delay"] - nominal["droop"]["comparator"],
                                  VDD_STEP * 1e3)
    heat = measures.sensitivity(base["delay"], heated["zero"]["delay"], warm - bench.temp)

    rows = {
        "range_ui": line["range_ui"],
        "step_ps": line["step"] * 1e12,
        "reversals": line["reversals"],
        "dcd_ps": abs(dcd) * 1e12,
        "dcd_signed_ps": dcd * 1e12,
        "dcd_screen_ps": abs(screen_dcd) * 1e12,
        "dcd_nominal_ps": max(abs(nominal["plus"]["dcd"]), abs(nominal["minus"]["dcd"])) * 1e12,
        "delay_ps": base["delay"] * 1e12,
        "line_code0_ps": sweep[0]["delay"] * 1e12,
        "line_code127_ps": sweep[127]["delay"] * 1e12,
        "vdd_ps_per_mv": drift * 1e12,
        "vdd_skew_ps_per_mv": beyond * 1e12,
        "temp_ps_per_c": heat * 1e12,
        "cpu_s": _children_cpu(began),
    }
    notes.update(worst_seed=worst_tag, worst_code=worst_code, sweep=sweep, screens=screens,
                 nominal=nominal, worst=worst, heated=heated, warm=warm)
    return rows, notes


def _children_cpu(began):
    done = os.times()
    return (done.children_user + done.children_system
            - began.children_user - began.children_system)


def main():
    parser = argparse.ArgumentParser(description="Strobe path figures at one corner")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/strobe"))
    args = parser.parse_args()
    folder = Path(args.folder).resolve() / ("" if os.environ.get("SIGNOFF_DIR") else args.corner)
    try:
        rows, notes = figures(folder, args.corner)
    except (SpiceError, MeasureError) as exc:
        print(f"strobe failed: {exc}", file=sys.stderr)
        return 1

    print(f"strobe at {args.corner}: transistor simulation of schematic netlists with wire loads")
    print(f"worst mismatch seed {notes['worst_seed']} at code {notes['worst_code']}, "
          f"ODT {notes['odt_ohm']:.1f} ohm, temperature step to {notes['warm']:g} C")
    for code, row in sorted(notes["sweep"].items()):
        print(f"  code {code:3d}: clock half {row['delay'] * 1e12:8.2f} ps")
    for tag, table in notes["screens"].items():
        print(f"  {tag}: " + ", ".join(f"code {code} dcd {row['dcd'] * 1e12:.2f} ps"
                                       for code, row in table.items()))
    for name, value in rows.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
