#!/usr/bin/env python3
# =============================================================================
# offset.py : comparator offsets after trim and ZQ over mismatch seeds
# =============================================================================

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from argent_dq import deck, logic, offset, spice  # noqa: E402
from argent_dq.offset import OffsetError  # noqa: E402
from argent_dq.spice import SpiceError  # noqa: E402

# -----------------------------------------------------------------------------
# Bench constants
# -----------------------------------------------------------------------------

MISMATCH_SEEDS = tuple(range(4101, 4131))

CAL_PERIOD    = 500e-12     # s, ck0 at 2 GHz clocks the samplers in cal
STROBE_PERIOD = 250e-12     # s, 4 GHz strobe for the residual offset
EDGE          = 30e-12      # s, 0-100 % edge of bench clocks, data and codes
START         = 0.5e-9      # s, first code or ramp after the operating point
BENCH_OHM     = 100.0       # source impedance of bench clocks, data and codes
VREF_OHM      = 8e3         # vref_dac tap, source resistance
VCAL_OHM      = 750.0       # vcal tap of the 4 kohm string
DECOUPLING    = "{250f*cscale}"
RZQ_OHM       = 240.0       # off-chip, no spread
ZQ_PAD        = "{200f*cscale}"
TARGET_OHM    = 40.0

# The samplers read every code whose DC output differential in cal lies
# inside the window, and one more at each end. A code further out takes the
# DC sign, which holds because a sampler's decision is monotonic in its input.
# The reads at both ends must agree with the DC sign and the outputs beyond
# must lie further out, or the window is widened to every code.
WINDOWS       = (0.032, 1.0)    # V, outp - outn
RAW_SPAN      = 25e-3           # V, untrimmed offset sweep either side

# A residual ramp runs 2 mV either side of vcal in 3 ns each way. A seed whose
# two samplers differ by more than the trim can share out takes the wide ramp,
# at 0.8 mV a strobe period.
RAMPS         = ((2e-3, 3e-9), (25e-3, 8e-9))   # V, s
MAX_STEP      = "5p"            # longer steps stall on the cal switches at vcal
OPERATING_OFFSET = 10e-3        # V, input below vcal at a transient's operating point

# Nodes between two off transistors (the cal switches, the driver stacks)
# leak too little for the operating point, cold or in cal, so every node gets
# 1 Gohm to ground, under 0.2 nA at the comparator inputs.
SHUNT = ".option rshunt=1e9"

PU_BITS = 7
PD_BITS = 6


def bus_nodes(prefix, width):
    return [f"{prefix}{bit}" for bit in reversed(range(width))]


class Bench:
    def __init__(self, folder, corner):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.header = spice.header(corner)
        self.vdd = spice.corner_value(self.header, "vdd")
        self.cells = spice.cells_netlist()
        self.ports = deck.subckt_ports(self.cells)
        self.zq_level = deck.hier_text("zq_cal")
        self.drv_level = deck.hier_text("dq_drv")
        for name in ("rx_comp", "sampler", "dqs_buf", "predrv", "drv_leg", "zq_sense"):
            if name not in self.ports:
                raise SpiceError(f"the netlist has no {name}")

    def x(self, name, cell, copy, nets):
        line = deck.instance(name, cell, self.ports, nets)
        return line.rsplit(" ", 1)[0] + f" {copy}"

    def comparator(self, name, copy, inp, inn, trim, outp, outn):
        nets = {"inp": inp, "inn": inn, "vcal": "vcal", "cal": "cal", "outp": outp,
                "outn": outn, "vdd": "vdd", "vss": "0"}
        nets.update({f"trim[{bit}]": node for bit, node in
                     zip(reversed(range(6)), trim)})
        return [self.x(name, "rx_comp", copy, nets),
                f"Cw_{outp} {outp} 0 {{cwire}}", f"Cw_{outn} {outn} 0 {{cwire}}"]

    def sampler(self, name, copy, inp, inn, clock, q):
        nets = {"inp": inp, "inn": inn, "clk": clock, "q": q, "qb": f"{q}_b",
                "vdd": "vdd", "vss": "0"}
        return [self.x(name, "sampler", copy, nets), f"Cq_{q} {q} 0 1f",
                f"Cq_{q}_b {q}_b 0 1f"]

    def levels(self):
        """Supply, vcal and the reference at vcal, each through its tap."""
        return [f"Vdd vdd 0 {self.vdd}",
                f"Vcal_src vcal_src 0 {self.vdd / 4}", f"Rcal_src vcal_src vcal {VCAL_OHM}",
                f"Ccal vcal 0 {DECOUPLING}",
                f"Vref_src vref_src 0 {self.vdd / 4}", f"Rref_src vref_src vref {VREF_OHM}",
                f"Cref vref 0 {DECOUPLING}",
                "Vcal_ctl cal_src 0 0", f"Rcal_ctl cal_src cal {BENCH_OHM}"]

    def static_code(self, prefix, code, width):
        lines = []
        for bit in range(width):
            level = self.vdd if code >> bit & 1 else 0.0
            lines += [f"V{prefix}{bit} {prefix}_src{bit} 0 {level}",
                      f"R{prefix}{bit} {prefix}_src{bit} {prefix}{bit} {BENCH_OHM}"]
        return lines

    def code_steps(self, prefix, patterns, period, width=6):
        """PWL sources stepping a code bus through patterns, one a period from START."""
        lines = []
        for bit in range(width):
            points = [(0.0, patterns[0] >> bit & 1)]
            for index, value in enumerate(patterns[1:], start=1):
                level = value >> bit & 1
                if level != points[-1][1]:
                    when = START + index * period
                    points += [(when, points[-1][1]), (when + EDGE, level)]
            text = " ".join(f"{when:.6e} {self.vdd * level:.4g}" for when, level in points)
            lines += [f"V{prefix}{bit} {prefix}_src{bit} 0 PWL({text})",
                      f"R{prefix}{bit} {prefix}_src{bit} {prefix}{bit} {BENCH_OHM}"]
        return lines

    def clock(self, name, period, rise, inverted=False):
        """Clock whose first rise crosses vdd/2 at rise, or half a period later inverted.

        Both phases start low, so neither sampler is evaluating at the operating
        point, where a StrongARM latch has no single solution.
        """
        if inverted:
            rise += period / 2
        width = period / 2 - EDGE
        return [f"V{name} {name}_src 0 PULSE(0 {self.vdd} {rise - EDGE / 2:.6e} {EDGE} {EDGE} "
                f"{width:.6e} {period:.6e})", f"R{name} {name}_src {name} {BENCH_OHM}"]

    def run(self, folder, name, title, blocks, body, steps):
        text = "\n".join([title, self.header, self.cells, blocks, *body, SHUNT,
                          spice.control(steps), ".end", ""])
        return spice.run(text, folder, name, timeout=900)

    def run_scan(self, folder, name, title, blocks, body, steps):
        """As run, but an operating point of the code scan may fail to converge.

        Any other error, or an exit other than zero, still fails.
        """
        try:
            return self.run(folder, name, title, blocks, body, steps)
        except SpiceError as exc:
            log = Path(folder) / f"{name}.log"
            if "ngspice exit" in str(exc) or not log.exists():
                raise
            text = log.read_text()
            if spice.FATAL.search(text.split("\nscan code ", 1)[0]):
                raise
            offset.scan_table(text, 64, ("dq", "dqs", "zq"))
            return text


# -----------------------------------------------------------------------------
# One seed
# -----------------------------------------------------------------------------

class Seed:
    def __init__(self, bench, seed):
        self.bench = bench
        self.seed = seed
        self.folder = bench.folder / f"seed_{seed}"
        self.folder.mkdir(parents=True, exist_ok=True)
        rng = np.random.default_rng(seed)
        cells = bench.cells
        parts = []
        self.devices = 0
        for cell, copy in (("rx_comp", "rx_comp_dq"), ("sampler", "sampler_rise"),
                           ("sampler", "sampler_fall"), ("rx_comp", "rx_comp_dqs"),
                           ("dqs_buf", "dqs_buf_dqs")):
            text, count = offset.mismatch_copy(cells, cell, copy, rng)
            parts.append(text)
            self.devices += count
        self.dq_blocks = "\n".join(parts)
        self.zq_block, count = offset.mismatch_level(bench.zq_level, "zq_cal", cells, rng,
                                                     "zq_cal_mc")
        self.devices += count
        self.drv_block, count = offset.mismatch_level(bench.drv_level, "dq_drv", cells, rng,
                                                      "dq_drv_mc")
        self.devices += count
        self.blocks = "\n".join([self.dq_blocks, self.zq_block])

    # The ZQ comparator and its sampler are the zq_cal level's own mismatched
    # copies, instantiated alone for the trim, where cal opens their inputs.
    def receivers(self, dq_trim, dqs_trim, zq_trim, dq_clocks, zq_clock, buffer=True):
        b = self.bench
        lines = []
        lines += b.comparator("dq", "rx_comp_dq", "inp_dq", "vref", dq_trim, "dq_p", "dq_n")
        lines += b.sampler("rise", "sampler_rise", "dq_p", "dq_n", dq_clocks[0], "even")
        lines += b.sampler("fall", "sampler_fall", "dq_p", "dq_n", dq_clocks[1], "odd")
        lines += b.comparator("dqs", "rx_comp_dqs", "inp_dqs", "vref", dqs_trim, "s_p", "s_n")
        if buffer:
            lines.append(b.x("buf", "dqs_buf", "dqs_buf_dqs",
                             {"inp": "s_p", "inn": "s_n", "out": "stat", "outb": "stat_b",
                              "vdd": "vdd", "vss": "0"}))
            # stat and stat_b drive clk_sel and the logic's synchroniser
            lines += ["Cstat stat 0 1f", "Cstat_b stat_b 0 1f",
                      "Cw_stat stat 0 {cwire}", "Cw_stat_b stat_b 0 {cwire}"]
        else:
            # dqs_buf holds a latch, whose operating point near its trip point
            # fails to converge, so the DC scan carries its input load alone.
            lines += ["Cbuf_p s_p 0 0.9f", "Cbuf_n s_n 0 0.9f"]
        lines += b.comparator("zq", "rx_comp_Xcomp", "inp_zq", "vref", zq_trim, "z_p", "z_n")
        lines += b.sampler("zq_sample", "sampler_Xsample", "z_p", "z_n", zq_clock, "zq_q")
        return lines

    def inputs(self, source):
        b = self.bench
        return [f"Vlvl_{name} lvl_{name} {source} {b.vdd / 4}"
                for name in ("dq", "dqs", "zq")] + \
               [f"Rin_{name} lvl_{name} inp_{name} {BENCH_OHM}" for name in ("dq", "dqs", "zq")]

    # -------------------------------------------------------------------------
    # DC: untrimmed offsets and the cal output against code
    # -------------------------------------------------------------------------

    def scan(self):
        """Untrimmed offsets, then the outputs with both inputs at vcal against code.

        A code whose operating point does not converge is left unknown (NaN),
        and the window then takes it in, so the samplers read it.
        """
        b = self.bench
        trim = bus_nodes("t", 6)
        body = b.levels() + ["Voff off 0 0"] + self.inputs("off")
        body += b.static_code("t", 0, 6)
        body += ["Vclk clk 0 0", "Vclkb clkb 0 0", "Vzq_clk zq_clk 0 0"]
        body += self.receivers(trim, trim, trim, ("clk", "clkb"), "zq_clk", buffer=False)
        steps = ["option klu", f"dc voff {-RAW_SPAN} {RAW_SPAN} 2e-4"]
        for name, outp, outn in (("dq", "dq_p", "dq_n"), ("dqs", "s_p", "s_n"),
                                 ("zq", "z_p", "z_n")):
            steps += [f"let dv_{name} = v(inp_{name}) - v(vref)",
                      f"meas dc raw_{name} find dv_{name} when v({outp})=v({outn}) cross=1"]
        # Every code gets its own operating point, because a DC sweep over the
        # code stalls part way. The operating point fails to converge for some
        # codes in cal when cold, so the inputs stay switched in and sit at the
        # vcal level from their own sources. No current flows in either switch,
        # so the output is the one that cal gives.
        steps.append("alter voff dc = 0")
        for value in range(64):
            steps += [f"alter vt{bit} dc = {b.vdd if value >> bit & 1 else 0}"
                      for bit in range(6)]
            steps += [f"echo scan code {value}", "op", "let dq_v = v(dq_p) - v(dq_n)",
                      "let dqs_v = v(s_p) - v(s_n)", "let zq_v = v(z_p) - v(z_n)",
                      "print dq_v dqs_v zq_v"]
        steps.append("echo scan code end")
        log = b.run_scan(self.folder, "scan", "* untrimmed offsets and cal output against trim",
                         self.blocks, body, steps)
        raw = spice.measures(log, ["raw_dq", "raw_dqs", "raw_zq"])
        return raw, offset.scan_table(log, 64, ("dq", "dqs", "zq"))

    # -------------------------------------------------------------------------
    # Transient: sampler decisions across the window of each comparator
    # -------------------------------------------------------------------------

    def stair(self, windows, side=-1):
        """Read both DQ samplers and the ZQ sampler with the trim stepping once a period."""
        b = self.bench
        count = max(len(codes) for codes in windows.values())
        padded = {name: list(codes) + [codes[-1]] * (count - len(codes))
                  for name, codes in windows.items()}
        body = b.levels() + [f"Voff off 0 {side * OPERATING_OFFSET}"] + self.inputs("off")
        # cal rises after the operating point, which fails to converge in cal
        # when cold
        body[body.index("Vcal_ctl cal_src 0 0")] = (
            f"Vcal_ctl cal_src 0 PWL(0 0 {START / 4:.6e} 0 {START / 4 + EDGE:.6e} {b.vdd})")
        body += b.code_steps("ta", [offset.pattern(c) for c in padded["dq"]], CAL_PERIOD)
        body += b.code_steps("tz", [offset.pattern(c) for c in padded["zq"]], CAL_PERIOD)
        body += b.code_steps("ts", [offset.pattern(c) for c in padded["dqs"]], CAL_PERIOD)
        rise = START + 0.3 * CAL_PERIOD
        body += b.clock("clk", CAL_PERIOD, rise)
        body += b.clock("clkb", CAL_PERIOD, rise, inverted=True)
        body += b.clock("zq_clk", CAL_PERIOD, rise)
        body += self.receivers(bus_nodes("ta", 6), bus_nodes("ts", 6), bus_nodes("tz", 6),
                               ("clk", "clkb"), "zq_clk")
        end = START + (count + 0.5) * CAL_PERIOD
        wave = self.folder / "stair.txt"
        steps = ["option klu", f"tran 2p {end:.6e} 0 {MAX_STEP}",
                 f"wrdata {wave} v(even) v(odd) v(zq_q) v(stat)"]
        b.run(self.folder, "stair", "* trim staircase read through the samplers",
              self.blocks, body, steps)
        time, data = spice.read_wrdata(wave, 4)
        starts = START + np.arange(count) * CAL_PERIOD
        # The rise sampler decides 0.3 of a period into each code and the fall
        # sampler 0.8; each holds its bit until its next clock edge.
        even = offset.logic_levels(offset.sample_at(time, data[:, 0], starts + 0.75 * CAL_PERIOD),
                                   b.vdd)
        odd = offset.logic_levels(offset.sample_at(time, data[:, 1], starts + 1.25 * CAL_PERIOD),
                                  b.vdd)
        zq = offset.logic_levels(offset.sample_at(time, data[:, 2], starts + 0.75 * CAL_PERIOD),
                                 b.vdd)
        # stat is static in cal, and the logic's synchroniser resolves a level
        # near vdd/2 either way, so stat is read against vdd/2.
        stat = offset.sample_at(time, data[:, 3], starts + 0.95 * CAL_PERIOD) > b.vdd / 2
        return {name: tuple(read[:len(windows[name])] for read in reads)
                for name, reads in (("dq", (even, odd)), ("zq", (zq,)),
                                    ("dqs", (stat.astype(int),)))}

    # -------------------------------------------------------------------------
    # Residual offsets at the trimmed codes
    # -------------------------------------------------------------------------

    def residual(self, dq_code, dqs_code, zq_code, span, ramp_time, side=-1):
        """DQ through both samplers and the strobe through stat, on a slow ramp up and down."""
        b = self.bench
        body = b.levels()
        # The operating point is taken 10 mV below the threshold, where the latch
        # of dqs_buf has one solution.
        hold = side * OPERATING_OFFSET
        points = [(0.0, hold), (START / 2, hold), (START, -span), (START + ramp_time, span),
                  (START + 2 * ramp_time, -span)]
        text = " ".join(f"{when:.6e} {level:.6e}" for when, level in points)
        body += [f"Vramp ramp 0 PWL({text})",
                 f"Vlvl_dq lvl_dq ramp {b.vdd / 4}", f"Rin_dq lvl_dq inp_dq {BENCH_OHM}",
                 f"Vlvl_dqs lvl_dqs ramp {b.vdd / 4}", f"Rin_dqs lvl_dqs inp_dqs {BENCH_OHM}",
                 f"Vlvl_zq lvl_zq ramp {b.vdd / 4}", f"Rin_zq lvl_zq inp_zq {BENCH_OHM}"]
        body += b.static_code("ta", offset.pattern(dq_code), 6)
        body += b.static_code("ts", offset.pattern(dqs_code), 6)
        body += b.static_code("tz", offset.pattern(zq_code), 6)
        first = START + STROBE_PERIOD / 2
        body += b.clock("clk", STROBE_PERIOD, first)
        body += b.clock("clkb", STROBE_PERIOD, first, inverted=True)
        body += b.clock("zq_clk", STROBE_PERIOD, first)
        body += self.receivers(bus_nodes("ta", 6), bus_nodes("ts", 6), bus_nodes("tz", 6),
                               ("clk", "clkb"), "zq_clk")
        wave = self.folder / "ramp.txt"
        steps = ["option klu",
                 f"tran 2p {START + 2 * ramp_time + 2 * STROBE_PERIOD:.6e} 0 {MAX_STEP}",
                 f"wrdata {wave} v(inp_dq) v(vref) v(even) v(odd) v(inp_dqs) v(stat) "
                 "v(inp_zq) v(zq_q)"]
        b.run(self.folder, f"residual_{int(span * 1e3)}mv",
                    "* residual offsets at the trimmed codes", self.blocks, body, steps)
        time, data = spice.read_wrdata(wave, 8)
        thresholds = {}
        turn = START + ramp_time
        for name, part in (("strobe_up", time < turn), ("strobe_down", time >= turn)):
            when = offset.crossing(time[part], data[part, 5], b.vdd / 2)
            thresholds[name] = float(np.interp(when, time, data[:, 4] - data[:, 1]))
        for column, name, delay, source in ((2, "rise", 0.0, 0), (3, "fall", STROBE_PERIOD / 2, 0),
                                            (7, "zq", 0.0, 6)):
            edges = first + delay + STROBE_PERIOD * np.arange(
                int(2 * ramp_time / STROBE_PERIOD))
            inputs = offset.sample_at(time, data[:, source] - data[:, 1], edges)
            decisions = offset.logic_levels(
                offset.sample_at(time, data[:, column], edges + 0.9 * STROBE_PERIOD), b.vdd)
            upward = edges < turn
            thresholds[f"{name}_up"] = offset.flip_point(inputs[upward], decisions[upward])
            thresholds[f"{name}_down"] = offset.flip_point(inputs[~upward], decisions[~upward])
        return thresholds

    # -------------------------------------------------------------------------
    # ZQ loop on the zq_cal level
    # -------------------------------------------------------------------------

    def zq_loop(self, zq_code, threshold):
        """Pull-up then pull-down codes of the ZQ loop on the zq_cal level.

        The loop bisects in the control block, one operating point a decision.
        A decision is high when the comparator input less ref_quarter lies
        above threshold, which the ramp measured through the ZQ sampler at the
        trimmed code. Every step is printed with the code it was made at, the
        last one repeating the code found, and is checked again here.
        """
        b = self.bench
        nets = {"zq": "zq", "vcal": "vcal", "cal": "cal", "zq_clk": "0", "sel": "sel",
                "zq_q": "zq_q", "vddq": "vdd", "vdd": "vdd", "vss": "0"}
        nets.update({f"trim[{bit}]": f"tz{bit}" for bit in range(6)})
        nets.update({f"pu[{bit}]": f"pu{bit}" for bit in range(PU_BITS)})
        nets.update({f"pd[{bit}]": f"pd{bit}" for bit in range(PD_BITS)})
        ports = deck.subckt_ports(b.zq_level)
        line = deck.instance("zq", "zq_cal", ports, nets).rsplit(" ", 1)[0] + " zq_cal_mc"
        body = b.levels() + [line, f"Rzq zq 0 {RZQ_OHM}", f"Cpad zq 0 {ZQ_PAD}",
                             "Cq zq_q 0 1f", "Vsel sel_src 0 0", f"Rsel sel_src sel {BENCH_OHM}"]
        body += b.static_code("tz", offset.pattern(zq_code), 6)
        body += b.static_code("pu", 0, PU_BITS) + b.static_code("pd", 0, PD_BITS)

        def decide(prefix, bits, name):
            lines = []
            for bit in range(bits):
                lines += [f"let bit = floor({name} / {2 ** bit}) - 2 * floor({name} / {2 ** (bit + 1)})",
                          f"let level = bit * {b.vdd}", f"alter v{prefix}{bit} dc = $&level"]
            return lines + ["op", "let diff = v(xzq.zq_in) - v(xzq.ref_quarter)",
                            f"echo decision {prefix} $&{name} $&diff"]

        def search(prefix, bits):
            high, low = ("let hi = mid", "let lo = mid + 1")
            if prefix != "pu":
                high, low = low, high
            lines = ["let lo = 0", f"let hi = {2 ** bits - 1}", "while lo lt hi",
                     "let mid = floor((lo + hi) / 2)"]
            lines += decide(prefix, bits, "mid")
            lines += [f"if diff gt {threshold:.9e}", high, "else", low, "end", "unlet diff",
                      "end"]
            return lines + decide(prefix, bits, "lo") + [f"echo code {prefix} $&lo", "unlet diff"]

        steps = ["option klu"] + search("pu", PU_BITS)
        steps += [f"alter vsel dc = {b.vdd}"] + search("pd", PD_BITS)
        log = b.run(self.folder, "zq", "* ZQ loop on the zq_cal level", self.zq_block,
                    body, steps)
        return offset.search_codes(log, threshold, {"pu": PU_BITS, "pd": PD_BITS})

    def driver(self, pu, pd):
        """Six driver segments at the codes found, pad held at VDDQ/2."""
        b = self.bench
        ports = deck.subckt_ports(b.drv_level)
        nets = {"din": "din", "oe": "vdd", "odt": "0", "pad": "pad", "vdd": "vdd", "vss": "0"}
        nets.update({f"pu[{bit}]": "vdd" if pu >> bit & 1 else "0" for bit in range(PU_BITS)})
        nets.update({f"pd[{bit}]": "vdd" if pd >> bit & 1 else "0" for bit in range(PD_BITS)})
        line = deck.instance("drv", "dq_drv", ports, nets).rsplit(" ", 1)[0] + " dq_drv_mc"
        body = [f"Vdd vdd 0 {b.vdd}", f"Vdin din 0 {b.vdd}", f"Vpad pad 0 {b.vdd / 2}", line]
        steps = ["option klu", "op", "let i_up = abs(i(vpad))",
                 "print i_up", "alter vdin dc = 0", "op", "let i_down = abs(i(vpad))",
                 "print i_down"]
        log = b.run(self.folder, "driver", "* six segments at the ZQ codes",
                    self.drv_block, body, steps)
        current = spice.measures(log, ["i_up", "i_down"])
        if min(current.values()) <= 0:
            raise SpiceError(f"no pad current in {self.folder}")
        return {"pu": b.vdd / 2 / current["i_up"], "pd": b.vdd / 2 / current["i_down"]}


# -----------------------------------------------------------------------------
# Trims
# -----------------------------------------------------------------------------

def retry(deck, *args):
    """Run a transient deck, and once more from an operating point on the other side.

    When cold, the operating point ahead of a transient now and then fails to
    converge near the trip point of a latch, so a deck that stops there is run
    again with its inputs 10 mV above vcal instead of below.
    """
    try:
        return deck(*args)
    except SpiceError as exc:
        if "ngspice reported" not in str(exc):
            raise
        return deck(*args, side=1)


def trim(decision_list, folder):
    return offset.signed(int(logic.trim_search(list(decision_list), str(folder))))


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

def run_seed(bench, seed):
    state = Seed(bench, seed)
    raw, table = state.scan()

    for width in WINDOWS:
        windows = {name: offset.window(table[name], width) for name in ("dq", "dqs", "zq")}
        reads = retry(state.stair, windows)
        try:
            found = {name: offset.decisions(table[name], windows[name], reads[name], width)
                     for name in ("dq", "dqs", "zq")}
            break
        except OffsetError:
            if width == WINDOWS[-1]:
                raise
    # the trim loop's testbench compiles once a folder, so the seeds share one
    dq_code = trim(found["dq"], bench.folder / "trim")
    dqs_code = trim(found["dqs"], bench.folder / "trim")
    zq_code = trim(found["zq"], bench.folder / "trim")

    for span, ramp_time in RAMPS:
        try:
            thresholds = retry(state.residual, dq_code, dqs_code, zq_code, span, ramp_time)
            break
        except OffsetError:
            if span == RAMPS[-1][0]:
                raise
    dq_residual = offset.worst_magnitude(thresholds[key] for key in
                                         ("rise_up", "rise_down", "fall_up", "fall_down"))
    dqs_residual = offset.worst_magnitude([thresholds["strobe_up"], thresholds["strobe_down"]])

    codes = state.zq_loop(zq_code, 0.5 * (thresholds["zq_up"] + thresholds["zq_down"]))
    ohms = state.driver(codes["pu"], codes["pd"])
    zq_error = offset.impedance_error_pct([ohms["pu"], ohms["pd"]], TARGET_OHM)

    print(f"seed {seed}: raw {raw['raw_dq'] * 1e3:+.2f} mV, dq trim {dq_code:+d} residual "
          f"{dq_residual * 1e3:+.2f} mV (rise {thresholds['rise_up'] * 1e3:+.2f} "
          f"{thresholds['rise_down'] * 1e3:+.2f}, fall {thresholds['fall_up'] * 1e3:+.2f} "
          f"{thresholds['fall_down'] * 1e3:+.2f}), dqs raw {raw['raw_dqs'] * 1e3:+.2f} mV trim "
          f"{dqs_code:+d} residual {dqs_residual * 1e3:+.2f} mV, zq raw "
          f"{raw['raw_zq'] * 1e3:+.2f} mV trim {zq_code:+d} pu {codes['pu']} pd {codes['pd']} "
          f"pull-up {ohms['pu']:.2f} ohm pull-down {ohms['pd']:.2f} ohm", flush=True)
    return {"raw": raw["raw_dq"], "dq": dq_residual, "dqs": dqs_residual, "zq": zq_error,
            "devices": state.devices}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Comparator offsets after trim, and ZQ")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR",
                                                           str(spice.ROOT / "build/offset")))
    parser.add_argument("--seeds", type=int, default=len(MISMATCH_SEEDS),
                        help="run the first SEEDS seeds, for a quick look")
    parser.add_argument("--skip", type=int, default=0, help="leave out the first SKIP seeds")
    args = parser.parse_args(argv)
    seeds = MISMATCH_SEEDS[args.skip:args.seeds]

    try:
        bench = Bench(Path(args.folder).resolve(), args.corner)
        results = [run_seed(bench, seed) for seed in seeds]
        figures = {
            "worst_mv": abs(offset.worst_magnitude(r["dq"] for r in results)) * 1e3,
            "seeds": len(results),
            "raw_sigma_mv": offset.sample_sigma(r["raw"] for r in results) * 1e3,
            "strobe_worst_mv": abs(offset.worst_magnitude(r["dqs"] for r in results)) * 1e3,
            "zq_error_pct": abs(offset.worst_magnitude(r["zq"] for r in results)),
        }
    except (SpiceError, OffsetError, logic.LogicError, OSError) as exc:
        print(f"offset bench failed: {exc}", file=sys.stderr)
        return 1

    print(f"mismatch: threshold sigma {offset.SIGMA_ONE_FIN * 1e3:g} mV on one fin over "
          f"sqrt(nfin), on {results[0]['devices']} transistors a seed, seeds {seeds[0]} to "
          f"{seeds[-1]}")
    times = os.times()
    print(f"ngspice CPU time {times.children_user + times.children_system:.1f} s")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if name != "seeds" else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
