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
SEEDS = {"mm_alder": 11, "mm_birch": 23, "mm_cedar": 37, "mm_larch": 59, "mm_maple": 61,
         "mm_rowan": 67, "mm_hazel": 71, "mm_aspen": 73, "mm_beech": 79, "mm_holly": 83,
         "mm_elder": 89, "mm_spruce": 97}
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

# Duty trim. The decode in clk_buf is static and settles within a period, so
# the first rise of each clock that left clk_buf a period or more after a change
# is read. A code holds two and a half periods, so each clock rises inside that
# window whatever the clock half's delay; a clk rise and the clkb rise after it
# do not always both fit (ss_cold, nominal run). The nominal run holds a period
# more and also reads two periods after the change, for the settling figure.
DUTY_HOLD     = 2.5         # strobe periods a seed's duty code holds
NOMINAL_HOLD  = 3.5         # strobe periods a nominal duty code holds
DUTY_WARM     = 4           # periods after the delay segments, ahead of the first duty code
DUTY_DELAY    = 127         # delay code of the duty tables
DUTY_CODES    = (-64, -49, -48, -33, -32, -17, -16, -9, -8, -2, -1, 0, 1, 2, 7, 8, 15, 16, 31,
                 32, 47, 48, 63)
SEED_CODES    = (0, -64, 63)    # the ends, for the range; the loop's edges are read next
SEED_ROUNDS   = 4           # runs of a seed that may add the codes at the loop's edges
SEED_MARGIN   = 1           # codes read either side of a code the loop needs
EYE_UI        = 0.72        # read eye of the model bench at the sampler, about 90 ps
EYE_POSITIONS = 8           # eye centres across one delay step
EYE_ANCHOR    = 64          # delay code next to the rising window centre
ANCHOR_CODE   = 71          # delay table anchor on the whole path, as in the model tables
FIT_CODES     = (0, 112, 127)
TABLE_BOUND   = 2e-12       # s, delay table error allowed at a held-out code, half the step limit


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
                  gate=None, rst=None, header=None, vectors=None, sources=None, invert=False,
                  duty=0):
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
        nets.update(deck.bus("duty", measures.DUTY_BITS, measures.duty_pattern(duty), "vdd_dqs"))
        nets.update(self.code_nets(code))
        ports = deck.subckt_ports(self.cells + self.hier + extra)
        body.append(self.x("dqs", subckt, nets, ports))
        body += self.clock_loads(own_slice=True)
        vectors = vectors or ["v(pad_t)", "v(pad_c)", "v(xdqs.cmp_p)", "v(xdqs.cmp_n)", "v(clk)",
                              "v(clkb)"]
        return self._text(title, header or self.header, body, extra), vectors

    def clock_deck(self, title, schedule, periods, extra="", subckt="dqs_clock",
                   duties=((0.0, 0),)):
        """The clock half alone from a bench clock, with its delay and duty codes
        stepping on their schedules."""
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
        for bit in range(measures.DUTY_BITS):
            levels = [(max(when, 0.0), vdd * measures.duty_bits(duty)[bit])
                      for when, duty in duties]
            body += [pwl_source(f"duty{bit}", f"duty{bit}_src",
                                step_points(levels[0][1], levels[1:], CLOCK_EDGE)),
                     f"Rduty{bit} duty{bit}_src duty{bit} {BENCH_OHM}"]
            nets[f"duty[{bit}]"] = f"duty{bit}"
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
# Clock half: duty trim
# -----------------------------------------------------------------------------

def phase(edges, reference):
    """Edge times less the bench clock edge of their own period, in (-PERIOD/2, PERIOD/2]
    of `reference`."""
    offset = np.mod(np.asarray(edges) - reference + PERIOD / 2, PERIOD) - PERIOD / 2
    return offset + reference


def duty_reads(clk, clkb, changes, end, after):
    """The first clk rise and the first clkb rise that left clk_buf `after` periods
    or more after each duty change and EDGE_GUARD or more before the next one.

    Each clock is read on its own, since its edge is later taken modulo a period.
    A code held two and a half periods gives a window of one and a half periods
    less the guard, so each clock rises in it whatever its phase against the
    changes; a rise and the clkb rise after it need not both fit.
    """
    reads = {}
    ends = [when for when, _ in changes[1:]] + [end]
    for (begin, duty), stop in zip(changes, ends):
        pair = []
        for name, edges in (("clk", clk), ("clkb", clkb)):
            inside = edges[(edges >= begin + after * PERIOD) & (edges < stop - EDGE_GUARD)]
            if inside.size == 0:
                raise MeasureError(f"no {name} rise under duty code {duty} alone")
            pair.append(inside[0])
        reads[duty] = tuple(pair)
    return reads


def duty_schedule(screen, duties, hold):
    """Delay code changes of the screen, duty code changes after it, their end, and
    the strobe periods of the run."""
    each = segment_periods(LONGEST, SCREEN_RISES)
    segment = each * PERIOD
    schedule = [(START + index * segment - UI - EDGE_GUARD - CODE_LEAD, code)
                for index, code in enumerate(screen)]
    first = START + (len(screen) * each + DUTY_WARM) * PERIOD + PERIOD / 4
    changes = [(first + index * hold * PERIOD, duty) for index, duty in enumerate(duties)]
    when = first + len(duties) * hold * PERIOD
    return schedule, changes, when, int(np.ceil((when - START) / PERIOD)) + 1


def duty_run(bench, name, screen, duties, extra="", subckt="dqs_clock", hold=DUTY_HOLD,
             reads=(1,)):
    """Duty-cycle distortion at the screened delay codes with duty 0, then both
    sampler clocks' edges at each duty code on the last delay code, one run.

    Returns ({delay code: dcd}, {duty code: (clk, clkb)}, ...) with one edge
    table for each entry of `reads`, the periods after a change from which
    each clock's rise is read. Each edge is its delay from the bench clock edge that
    made it, less a whole number of periods.
    """
    schedule, changes, end, periods = duty_schedule(screen, duties, hold)
    text = bench.clock_deck(f"* clock half and duty trim, {name}", schedule, periods, extra,
                            subckt, [(0.0, 0)] + changes)
    time, data = bench.run(name, text, end + PERIOD)
    return duty_edges(time, data, bench.vdd, schedule, changes, end, name, reads)


def duty_edges(time, data, vdd, schedule, changes, end, name, reads=(1,)):
    first = changes[0][0]
    source = measures.rising_edges(time, data[:, 0], vdd / 2)
    response = measures.rising_edges(time, data[:, 2], vdd / 2)
    clkb = measures.rising_edges(time, data[:, 3], vdd / 2)
    # A seed's clk can rise once as the supply settles, before any strobe edge
    # has crossed the clock half (mm_birch at 612 ps, tt), so rises that early
    # are not paired.
    source = source[(source > START - CLOCK_EDGE) & (source < first)]
    response = response[response > START + EDGE_GUARD]
    if source.size < SCREEN_RISES or response.size < source.size:
        raise MeasureError(f"{name}: {source.size} strobe rises against {response.size} clk rises")
    screens = {}
    for code, chosen in segment_delays(source, response[:source.size], schedule,
                                       first - PERIOD):
        rises = np.array([r for _, r in chosen])
        if rises.size < SCREEN_RISES:
            raise MeasureError(f"{name}: {rises.size} rises at delay code {code}")
        screens[code] = measures.duty_distortion(rises, clkb, rises.size)
        delay = np.mean([r - s for s, r in chosen])
    if np.any(response[:source.size] - source <= 0):
        raise MeasureError(f"{name}: a clk rise comes before the strobe edge that makes it")
    tables = []
    for after in reads:
        pairs = duty_reads(response, clkb, changes, end, after)
        tables.append({duty: (float(phase(rise - START, delay)),
                              float(phase(fall - START - UI, delay)))
                       for duty, (rise, fall) in pairs.items()})
    return (screens, *tables)


def seed_duty(bench, tag, seed, nominal, delays, half):
    """Screen, duty table and training of one mismatch seed.

    The first run screens the seed at duty 0 and reads the ends of the duty
    range. The loop then runs on the nominal table moved by the seed's own
    deviation, and every code next to an edge it finds is read on the seed's
    transistors, until the loop's edges rest on codes read.
    """
    extra = mismatch_hier(bench.hier, bench.cells, tag, seed)
    clock = f"dqs_clock_{tag}"
    screens, edges = duty_run(bench, tag, SCREEN_CODES, SEED_CODES, extra, clock)
    relative = relative_edges(edges)
    for round_index in range(SEED_ROUNDS):
        deviations = {code: pair - nominal[:, code + 64] for code, pair in relative.items()}
        table = measures.seed_table(nominal, deviations)
        trained, flags, decisive = {}, [], set()
        for code, skew in screens.items():
            worst, found, codes = measures.worst_training(delays, half, skew, table, EYE_ANCHOR,
                                                          EYE_POSITIONS)
            trained[code] = worst
            flags += [f"{tag} at delay code {code}, {flag}" for flag in found]
            decisive.update(codes)
        missing = sorted(set(decisive) - set(relative))
        if not missing:
            break
        if round_index == SEED_ROUNDS - 1:
            raise MeasureError(f"{tag}: the loop's edges moved to unread codes {missing}")
        wanted = {code + offset for code in missing
                  for offset in range(-SEED_MARGIN, SEED_MARGIN + 1)}
        wanted = sorted(code for code in wanted - set(relative) if code in measures.DUTY_CODES)
        _, more = duty_run(bench, f"{tag}_{round_index + 1}", (DUTY_DELAY,), [0] + wanted,
                           extra, clock)
        relative.update(relative_edges(more))
    return {"screens": screens, "table": table, "relative": relative, "trained": trained,
            "flags": flags}


def relative_edges(edges):
    """Edges of one run less its own edges at duty 0."""
    base = np.array(edges[0])
    return {code: np.array(edges[code]) - base for code in edges}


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


def path_phases(bench, name, code, phases, extra="", subckt="dqs_rx", header=None, duty=0):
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
                           subckt, header=header, duty=duty)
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

def line_table(sweep):
    """Clock-half delay at every code, interpolated between the swept codes."""
    codes = sorted(sweep)
    return np.interp(np.arange(128), codes, [sweep[code]["delay"] for code in codes])


def delay_table(sweep, anchor):
    """The model's three-term table of the whole path's delay against code: the
    clock half fitted on FIT_CODES, placed on the whole path at ANCHOR_CODE."""
    terms = lambda code: np.array([1.0, code & 15, code >> 4])
    values = [sweep[code]["delay"] for code in FIT_CODES]
    coefficients, *_ = np.linalg.lstsq(np.array([terms(code) for code in FIT_CODES]),
                                       np.array(values), rcond=None)
    fitted = {code: float(terms(code) @ coefficients) for code in range(128)}
    return {code: anchor + value - fitted[ANCHOR_CODE] for code, value in fitted.items()}


def figures(folder, corner):
    began = os.times()
    bench = Bench(folder, corner)
    notes = {"odt_ohm": bench.odt_ohm}
    half = EYE_UI * UI / 2

    # nominal duty table and code sweep on the clock half
    codes = measures.step_codes()
    middle = len(codes) // 2
    each = segment_periods(LONGEST + 20e-12, 1)
    with ThreadPoolExecutor(max_workers=2) as pool:
        nominal_job = pool.submit(duty_run, bench, "duty_nominal", (DUTY_DELAY,), DUTY_CODES,
                                  hold=NOMINAL_HOLD, reads=(1, 2))
        low = pool.submit(clock_sweep, bench, codes[:middle + 1], "sweep_low", each)
        high = pool.submit(clock_sweep, bench, sorted(set(codes[middle:]) | {ANCHOR_CODE}),
                           "sweep_high", each)
        _, early_edges, nominal_edges = nominal_job.result()
        sweep = {**low.result(), **high.result()}
    nominal_table = measures.duty_table(nominal_edges)
    settle = max(abs(early_edges[code][sampler] - nominal_edges[code][sampler])
                 for code in DUTY_CODES for sampler in range(2))
    line = measures.line_figures([code for code in sweep if code != ANCHOR_CODE],
                                 [row["delay"] for code, row in sweep.items()
                                  if code != ANCHOR_CODE], UI)

    # every seed: screen at duty 0, its duty table and the training loop
    delays = line_table(sweep)
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {tag: pool.submit(seed_duty, bench, tag, seed, nominal_table, delays, half)
                for tag, seed in SEEDS.items()}
        seeds = {tag: job.result() for tag, job in jobs.items()}
    trained = {(tag, code): run for tag, row in seeds.items() for code, run in row["trained"].items()}
    flags = [flag for row in seeds.values() for flag in row["flags"]]
    relative = {"nominal": relative_edges(nominal_edges)}
    relative.update({tag: row["relative"] for tag, row in seeds.items()})
    steps = {tag: measures.adjacent_steps(values) for tag, values in relative.items()}
    reversals = {tag: measures.duty_reversals(row["table"]) + sum(step >= 0 for step in steps[tag])
                 for tag, row in seeds.items()}
    reversals["nominal"] = (measures.duty_reversals(nominal_table)
                            + sum(step >= 0 for step in steps["nominal"]))
    clk_moves = max(abs(values[code][0]) for values in relative.values() for code in values
                    if -32 <= code <= 31)
    if any(not run["flags"] for run in trained.values()):
        worst_key = max((key for key, run in trained.items() if not run["flags"]),
                        key=lambda key: abs(trained[key]["dcd"]))
    else:
        worst_key = next(iter(trained))
    worst_tag, worst_code = worst_key
    worst_duty = trained[worst_key].get("duty", 0)

    # whole path: nominal with offsets and a droop, worst seed trained, anchor, temperature
    nominal_phases = [("zero", 0.0, 0.0), ("plus", OFFSET, 0.0), ("minus", -OFFSET, 0.0),
                      (None, 0.0, 0.0), ("droop", 0.0, VDD_STEP)]
    offsets = [("plus", OFFSET, 0.0), ("minus", -OFFSET, 0.0)]
    warm = bench.temp + (TEMP_STEP if bench.temp < 50 else -TEMP_STEP)
    extra = mismatch_hier(bench.hier, bench.cells, worst_tag, SEEDS[worst_tag])
    with ThreadPoolExecutor(max_workers=2) as pool:
        nominal = pool.submit(path_phases, bench, "path", FIXED_CODE, nominal_phases)
        worst = pool.submit(path_phases, bench, "path_worst", worst_code, offsets, extra,
                            f"dqs_rx_{worst_tag}", duty=worst_duty)
        anchor = pool.submit(path_phases, bench, "path_anchor", ANCHOR_CODE, [("zero", 0.0, 0.0)])
        heated = pool.submit(path_phases, bench, "path_temp", FIXED_CODE, [("zero", 0.0, 0.0)],
                             header=bench.header_at(warm))
        nominal, worst, anchor, heated = (nominal.result(), worst.result(), anchor.result(),
                                          heated.result())

    nominal_dcd = [nominal["plus"]["dcd"], nominal["minus"]["dcd"]]
    dcd = measures.worst_magnitude([row["dcd"] for row in worst.values()] + nominal_dcd
                                   + [run["dcd"] for run in trained.values() if not run["flags"]])
    screen_dcd = measures.worst_magnitude([skew for row in seeds.values()
                                           for skew in row["screens"].values()])
    table = delay_table(sweep, anchor["zero"]["delay"])
    composite = {code: anchor["zero"]["delay"] + row["delay"] - sweep[ANCHOR_CODE]["delay"]
                 for code, row in sweep.items()}
    composite[FIXED_CODE] = nominal["zero"]["delay"]
    table_error, held = measures.held_out_error(table, composite, FIT_CODES + (ANCHOR_CODE,))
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
        "dcd_ps": float("inf") if flags else abs(dcd) * 1e12,
        "dcd_signed_ps": dcd * 1e12,
        "dcd_screen_ps": abs(screen_dcd) * 1e12,
        "dcd_nominal_ps": max(abs(value) for value in nominal_dcd) * 1e12,
        "duty_flags": len(flags),
        "duty_step_ps": max(max(np.abs(values)) for values in steps.values() if values) * 1e12,
        "duty_reversals": sum(reversals.values()),
        "duty_range_up_ps": min(-values[63][1] for values in relative.values()) * 1e12,
        "duty_range_down_ps": min(values[-64][1] for values in relative.values()) * 1e12,
        "duty_clk_ps": clk_moves * 1e12,
        "duty_settle_ps": settle * 1e12,
        "delay_ps": base["delay"] * 1e12,
        "delay_table_error_ps": table_error * 1e12,
        "line_code0_ps": sweep[0]["delay"] * 1e12,
        "line_code127_ps": sweep[127]["delay"] * 1e12,
        "vdd_ps_per_mv": drift * 1e12,
        "vdd_skew_ps_per_mv": beyond * 1e12,
        "temp_ps_per_c": heat * 1e12,
        "cpu_s": _children_cpu(began),
    }
    notes.update(worst_seed=worst_tag, worst_code=worst_code, worst_duty=worst_duty, sweep=sweep,
                 seeds=seeds, trained=trained, flags=flags, nominal_table=nominal_table,
                 nominal=nominal, worst=worst, heated=heated, warm=warm, half=half, held=held,
                 reversals=reversals, relative=relative)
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
    print(f"worst mismatch seed {notes['worst_seed']} at delay code {notes['worst_code']} and "
          f"duty code {notes['worst_duty']:+d}, ODT {notes['odt_ohm']:.1f} ohm, temperature step "
          f"to {notes['warm']:g} C")
    for code, row in sorted(notes["sweep"].items()):
        print(f"  code {code:3d}: clock half {row['delay'] * 1e12:8.2f} ps")
    print(f"duty trim at delay code {DUTY_DELAY}, clkb shift at -64 and +63, largest step "
          f"between codes read next to each other, clk shift over -32..+31:")
    for tag, values in notes["relative"].items():
        steps = measures.adjacent_steps(values)
        moves = [abs(values[code][0]) for code in values if -32 <= code <= 31]
        print(f"  {tag}: {values[-64][1] * 1e12:+.2f} and {values[63][1] * 1e12:+.2f} ps, step "
              f"{max(np.abs(steps)) * 1e12:.2f} ps over {len(steps)} pairs, clk "
              f"{max(moves) * 1e12:.2f} ps; codes read " + " ".join(f"{code:+d}" for code in
                                                                  sorted(values)))
    print(f"settling: edges one and two periods after a duty change differ by "
          f"{rows['duty_settle_ps']:.3f} ps at most (nominal)")
    print(f"read training with eyes of {EYE_UI:g} UI ({2 * notes['half'] * 1e12:.1f} ps), the "
          f"rising window centre at {EYE_POSITIONS} places from delay code {EYE_ANCHOR} to "
          f"{EYE_ANCHOR + 1}; worst place of each seed and screened code:")
    for (tag, code), run in notes["trained"].items():
        skew = notes["seeds"][tag]["screens"][code]
        if run["flags"]:
            print(f"  {tag} delay code {code}: duty 0 dcd {skew * 1e12:+.2f} ps, training flagged")
            continue
        rise, fall = run["offsets"]
        print(f"  {tag} delay code {code}: duty 0 dcd {skew * 1e12:+.2f} ps; falling edges at "
              f"duty {run['early']:+d} and {run['late']:+d}, trained duty {run['duty']:+d} and "
              f"delay {run['delay']}, dcd {run['dcd'] * 1e12:+.2f} ps; sampling instants "
              f"{rise * 1e12:+.2f} and {fall * 1e12:+.2f} ps from their window centres")
    for flag in notes["flags"]:
        print(f"  training flag: {flag}")
    for label, row in notes["worst"].items():
        print(f"  whole path of {notes['worst_seed']} at its trained codes, offset {label}: dcd "
              f"{row['dcd'] * 1e12:+.2f} ps")
    print("duty steps that go the wrong way: " + ", ".join(f"{tag} {count}" for tag, count
                                                           in notes["reversals"].items()))
    print(f"delay table error at the held-out codes {', '.join(map(str, sorted(notes['held'])))}: "
          f"{rows['delay_table_error_ps']:.2f} ps against a bound of {TABLE_BOUND * 1e12:.1f} ps "
          f"(whole path at {FIXED_CODE}, clock half on the whole path at {ANCHOR_CODE} elsewhere)")
    print(f"cpu {rows['cpu_s']:.0f} s in ngspice")
    for name, value in rows.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
