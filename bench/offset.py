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

from argent_dq import deck, offset, spice  # noqa: E402
from argent_dq.offset import OffsetError, Session  # noqa: E402
from argent_dq.spice import SpiceError  # noqa: E402

# -----------------------------------------------------------------------------
# Bench constants
# -----------------------------------------------------------------------------

MISMATCH_SEEDS = tuple(range(4101, 4131))

# Training window as the logic's reset Vref codes, and vref_dac's string
# from 17 to 36 % of the supply in 63 steps
WINDOW_CODES  = (14, 42)
VREF_SPAN     = (0.17, 0.36)


def vref_level(code, vdd):
    low, high = VREF_SPAN
    return vdd * (low + (high - low) * code / 63)


RAW_SPAN      = 30e-3       # V, untrimmed sweep either side of vcal
RESIDUAL_SPAN = 25e-3       # V, trimmed sweeps either side of each level
BUFFER_SPAN   = 40e-3       # V, dqs_buf input, either side of zero
SWEEP_STEP    = 0.5e-3      # V, crossings are interpolated between points
PATH_STEP     = 0.01        # V, of the path variable, one point a step
FLIP_SPAN     = 48e-3       # V, sampler input, either side of zero
FLIP_STEPS    = 8           # decisions a flip, 0.375 mV apart at the end
NEAR_SPAN     = 1.5e-3      # V, flip at another common mode, about the first
NEAR_STEPS    = 3
CODE_STEP     = 1.0         # of a code, in the ZQ code sweeps
BLEND_STEP    = 0.05        # of the move from code 0 to a trim code

CLOCK_RISE    = 40e-12      # s, one sampler clock pulse a decision
CLOCK_EDGE    = 20e-12
CLOCK_HIGH    = 110e-12
DECISION_END  = 220e-12     # q is read here, after the latch has held
LONG_HIGH     = 1e-9        # s, clock high for a decision left unresolved
MAX_STEP      = "5p"

RZQ_OHM       = 240.0
TARGET_OHM    = 40.0
PU_BITS       = 7
PD_BITS       = 6
TRIM_BITS     = 6

# Nodes between two off transistors (the cal switches, the unused chop and
# select switches) leak too little for an operating point, so every node gets
# 1 Gohm to ground, under 0.2 nA at the comparator inputs.
OPTIONS = ".option rshunt=1e9 noinit"


def control(klu=True):
    lines = [f"pre_osdi {spice.OSDI}", "set num_threads=1"] + (["option klu"] if klu else [])
    return ".control\n" + "\n".join(lines) + "\n.endc\n"


def physical(values, vdd, where):
    """Node voltages of a sweep, refused when any lies far outside the rails."""
    values = np.asarray(values, dtype=float)
    if not np.all(np.isfinite(values)) or np.any(np.abs(values) > 2 * vdd):
        raise OffsetError(f"{where}: the sweep returned node voltages outside the rails")
    return values


def bits(prefix, code, width, vdd):
    return [f"alter v{prefix}{bit} dc = {vdd if code >> bit & 1 else 0.0}"
            for bit in range(width)]


def sources(prefix, width):
    return [f"V{prefix}{bit} {prefix}{bit} 0 0" for bit in range(width)]


# -----------------------------------------------------------------------------
# Decks held open in ngspice
# -----------------------------------------------------------------------------

class Held:
    """A deck whose ngspice session stays open between runs."""

    def close(self):
        self.session.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()


# -----------------------------------------------------------------------------
# Sampler alone, one clock pulse a decision
# -----------------------------------------------------------------------------

class Sampler(Held):
    def __init__(self, bench, folder, copy, block):
        self.vdd = bench.vdd
        ports = bench.ports["sampler"]
        self.width = sum(port.startswith("trim[") for port in ports)
        nets = {"inp": "inp", "inn": "inn", "clk": "clk", "q": "q", "qb": "qb",
                "vdd": "vdd", "vss": "0"}
        nets.update({f"trim[{bit}]": f"tr{bit}" for bit in range(self.width)})
        line = deck.instance("sample", "sampler", bench.ports, nets).rsplit(" ", 1)[0]
        body = [f"Vdd vdd 0 {self.vdd}", "Vp inp 0 0", "Vn inn 0 0",
                f"Vclk clk_src 0 PULSE(0 {self.vdd} {CLOCK_RISE:.4e} {CLOCK_EDGE:.4e} "
                f"{CLOCK_EDGE:.4e} {CLOCK_HIGH:.4e} 1)", "Rclk clk_src clk 100",
                f"{line} {copy}", "Cq q 0 1f", "Cqb qb 0 1f"]
        body += sources("tr", self.width)

        # Every decision starts from an operating point with the clock low,
        # which converges at once from the first one's solution.
        def text(nodesets):
            return "\n".join([f"* {copy} decisions", bench.header, bench.cells, block, *body,
                              *nodesets, OPTIONS, control(), ".end", ""])

        with Session(text([f".nodeset v(q)=0 v(qb)={self.vdd}"]), folder,
                     f"{copy}_start") as start:
            answer = start.run([f"alter vp dc = {self.vdd / 7}", f"alter vn dc = {self.vdd / 7}",
                                "op", "print all"])
        self.session = Session(text(offset.nodesets(answer)), folder, copy)
        self.decisions = 0
        self.retries = 0

    def decide(self, code, common, differential):
        """1 when the sampler reads high at its trim pattern and inputs."""
        if code and not self.width:
            raise OffsetError("the sampler has no trim port")
        lines = [f"alter vp dc = {common + differential / 2:.9e}",
                 f"alter vn dc = {common - differential / 2:.9e}"]
        lines += bits("tr", code, self.width, self.vdd)
        lines += [f"tran 1p {DECISION_END:.4e} 0 {MAX_STEP}",
                  "let q_end = v(q)[length(v(q)) - 1]"]
        level = self.session.values(lines, ["q_end"])["q_end"]
        self.decisions += 1
        if abs(level - self.vdd / 2) < offset.LEVEL_MARGIN * self.vdd:
            level = self.resolve()
        return int(offset.logic_levels([level], self.vdd)[0])

    def resolve(self):
        """The same decision with the clock held high for 1 ns.

        An input within microvolts of the flip can leave the latch unresolved
        when the clock falls, so the decision is taken again with time to
        regenerate, as a sampler near metastability would resolve later.
        """
        long_pulse = (f"[ 0 {self.vdd} {CLOCK_RISE:.4e} {CLOCK_EDGE:.4e} {CLOCK_EDGE:.4e} "
                      f"{LONG_HIGH:.4e} 1 ]")
        short_pulse = (f"[ 0 {self.vdd} {CLOCK_RISE:.4e} {CLOCK_EDGE:.4e} {CLOCK_EDGE:.4e} "
                       f"{CLOCK_HIGH:.4e} 1 ]")
        lines = [f"alter @vclk[pulse] = {long_pulse}",
                 f"tran 1p {LONG_HIGH + DECISION_END:.4e} 0 {MAX_STEP}",
                 "let q_end = v(q)[length(v(q)) - 1]"]
        level = self.session.values(lines, ["q_end"])["q_end"]
        self.session.run([f"alter @vclk[pulse] = {short_pulse}"])
        self.retries += 1
        return level

    def flip(self, code, common, centre=None):
        """Input differential at which the sampler turns high.

        Near a flip already known the search starts narrow, and widens to the
        whole span when the flip lies outside.
        """
        def decide(differential):
            return self.decide(code, common, differential)

        if centre is not None:
            try:
                return offset.approximate(decide, NEAR_SPAN, NEAR_STEPS, centre)[0]
            except OffsetError as exc:
                if "lies beyond" not in str(exc):
                    raise
        return offset.approximate(decide, FLIP_SPAN, FLIP_STEPS)[0]


# -----------------------------------------------------------------------------
# Comparator alone, operating points in cal and sweeps in use
# -----------------------------------------------------------------------------

class Comparator(Held):
    """One comparator copy: operating points in cal, and one swept path in use.

    The path runs inp up and down about each level with inn at that level,
    one level after the other, so a single DC sweep covers every level and
    each downward sweep starts from the top of the upward one.
    """

    def __init__(self, bench, folder, copy, block, levels, raw=False):
        self.vdd = bench.vdd
        self.folder = Path(folder)
        self.name = copy
        rest = (self.vdd / 4, 0.0)
        count = round(2 * RESIDUAL_SPAN / SWEEP_STEP)
        groups = []
        if raw:
            groups.append([("raw", self.vdd / 4, -RAW_SPAN, RAW_SPAN,
                            round(2 * RAW_SPAN / SWEEP_STEP))])
        groups.append([segment for name, level in levels.items() for segment in
                       ((f"{name}_up", level, -RESIDUAL_SPAN, RESIDUAL_SPAN, count),
                        (f"{name}_down", level, RESIDUAL_SPAN, -RESIDUAL_SPAN, count))])
        self.levels = list(levels)
        points, self.ranges, starts = offset.path(groups, rest, PATH_STEP)
        self.starts = {segment[0]: start for group, start in zip(groups, starts)
                       for segment in group}
        nets = {"inp": "inp", "inn": "inn", "vcal": "vcal", "cal": "cal", "outp": "outp",
                "outn": "outn", "vdd": "vdd", "vss": "0"}
        nets.update({f"trim[{bit}]": f"t{bit}" for bit in range(TRIM_BITS)})
        line = deck.instance("comp", "rx_comp", bench.ports, nets).rsplit(" ", 1)[0]

        # A sweep starts where an operating point converges, in cal at code 0
        # as the first one, then moves the trim to its code, releases cal and
        # runs its path by continuation. Between codes each trim bit moves
        # linearly. The fixed and path sources choose operating points or
        # the path.
        body = [f"Vdd vdd 0 {self.vdd}", f"Vcal vcal 0 {self.vdd / 4}", "Vp p 0 0",
                "Vcal_fixed cal_fixed 0 1", "Vcal_path cal_path 0 0",
                "Vblend_fixed blend_fixed 0 1", "Vblend_path blend_path 0 0",
                f"Bcal cal 0 V = {self.vdd} * (v(cal_fixed) + v(cal_path) * "
                f"{offset.pwl_expression(points, 3, 'p')})",
                "Bblend blend 0 V = v(blend_fixed) + v(blend_path) * "
                f"{offset.pwl_expression(points, 4, 'p')}",
                f"Blevel level 0 V = {offset.pwl_expression(points, 1, 'p')}",
                f"Bx inp level V = {offset.pwl_expression(points, 2, 'p')}",
                "Vinn inn level 0", f"{line} {copy}"]
        body += sources("ta", TRIM_BITS) + sources("tb", TRIM_BITS)
        body += [f"Bt{bit} t{bit} 0 V = v(ta{bit}) + (v(tb{bit}) - v(ta{bit})) * v(blend)"
                 for bit in range(TRIM_BITS)]

        def text(nodesets):
            return "\n".join([f"* {copy} in cal and in use", bench.header, bench.cells, block,
                              *body, *nodesets, OPTIONS, control(), ".end", ""])

        with Session(text([]), folder, f"{copy}_start") as start:
            answer = start.run(["op", "print all"])
        self.session = Session(text(offset.nodesets(answer)), folder, copy)
        self.retries = 0
        start = offset.printed(answer, ["outp", "outn"])
        self.table = {0: {"out_diff": start["outp"] - start["outn"],
                          "out_mode": 0.5 * (start["outp"] + start["outn"])}}

    def cal(self, code):
        """Output differential and common mode with cal high, inputs at vcal.

        The inputs stay driven at the vcal level as well, because an operating
        point with the inputs floating behind the open series switches fails
        at some codes when cold. Each code is reached from code 0, whose
        solution every node starts from, by moving each trim bit linearly in
        a DC sweep: an operating point from scratch costs several times more
        and does not converge at some codes when cold.
        """
        if code not in self.table:
            lines = ["alter vp dc = 0", "alter vcal_fixed dc = 1", "alter vcal_path dc = 0",
                     "alter vblend_path dc = 0"]
            lines += bits("ta", 0, TRIM_BITS, self.vdd) + bits("tb", code, TRIM_BITS, self.vdd)
            readout = ["let out_diff = v(outp)[length(v(outp)) - 1] - "
                       "v(outn)[length(v(outn)) - 1]",
                       "let out_mode = (v(outp)[length(v(outp)) - 1] + "
                       "v(outn)[length(v(outn)) - 1]) / 2"]
            try:
                point = self.session.values(lines + [f"dc vblend_fixed 0 1 {BLEND_STEP}"]
                                            + readout, ["out_diff", "out_mode"])
            except offset.OperatingPointError:
                # a step that fails to converge is taken again in fifths
                point = self.session.values(lines + [f"dc vblend_fixed 0 1 {BLEND_STEP / 5}"]
                                            + readout, ["out_diff", "out_mode"])
                self.retries += 1
            physical(list(point.values()), self.vdd, self.name)
            self.table[code] = point
        return self.table[code]

    def sweep(self, code, names, tag):
        """Input offset, output differential and common mode of each named segment."""
        first, last = self.starts[names[0]], self.ranges[names[-1]][1]
        wave = (self.folder / f"{self.name}_{tag}.txt").resolve()
        wave.unlink(missing_ok=True)
        lines = ["alter vcal_fixed dc = 0", "alter vcal_path dc = 1",
                 "alter vblend_fixed dc = 0", "alter vblend_path dc = 1"]
        lines += bits("ta", 0, TRIM_BITS, self.vdd) + bits("tb", code, TRIM_BITS, self.vdd)
        sweep = [f"wrdata {wave} v(inp) v(level) v(outp) v(outn)"]
        try:
            self.session.run(lines + [f"dc vp {first:.6e} {last:.6e} {PATH_STEP:.6e}"] + sweep)
        except offset.OperatingPointError:
            # a step that fails to converge is taken again in fifths
            self.session.run(lines + [f"dc vp {first:.6e} {last:.6e} {PATH_STEP / 5:.6e}"]
                             + sweep)
            self.retries += 1
        positions, data = offset.read_sweep(wave, 4)
        data = physical(data, self.vdd, self.name)
        values = (data[:, 0] - data[:, 1], data[:, 2] - data[:, 3],
                  0.5 * (data[:, 2] + data[:, 3]))
        return {name: offset.segment(positions, values, self.ranges[name], PATH_STEP)
                for name in names}

    def residual_sweeps(self, code):
        names = [f"{level}_{direction}" for level in self.levels for direction in ("up", "down")]
        found = self.sweep(code, names, "levels")
        return {level: (found[f"{level}_up"], found[f"{level}_down"]) for level in self.levels}

    def raw(self):
        inputs, differential, _ = self.sweep(0, ["raw"], "raw")["raw"]
        return offset.crossing(inputs, differential)


class Buffer(Held):
    """dqs_buf alone, its differential input swept at a common mode.

    Its static decision sits where c crosses cb, ahead of the keepers. The
    inverters and keepers after c and cb are left out, because an operating
    point through their latch does not always converge, and their gates draw
    no DC current from c and cb.
    """

    def __init__(self, bench, folder, copy, block):
        self.vdd = bench.vdd
        self.folder = Path(folder)
        self.name = copy
        nets = {"inp": "inp", "inn": "inn", "out": "out", "outb": "outb", "vdd": "vdd",
                "vss": "0"}
        line = deck.instance("buf", "dqs_buf", bench.ports, nets).rsplit(" ", 1)[0]
        body = [f"Vdd vdd 0 {bench.vdd}", "Vmode mode 0 0.1", "Vx x 0 0",
                "Bp inp 0 V = v(mode) + v(x) / 2", "Bn inn 0 V = v(mode) - v(x) / 2",
                f"{line} {copy}_front"]
        front = offset.front_end(block, copy, f"{copy}_front", ("m", "mb", "out", "outb"))
        text = "\n".join([f"* {copy} trip point", bench.header, bench.cells, front, *body,
                          OPTIONS, control(klu=False), ".end", ""])
        self.session = Session(text, folder, copy)
        self.sweeps = 0

    def sweep(self, common, span, direction):
        wave = (self.folder / f"{self.name}_{self.sweeps}.txt").resolve()
        self.sweeps += 1
        self.session.run([f"alter vmode dc = {common:.9e}",
                          f"dc vx {-direction * span:.6e} {direction * span:.6e} "
                          f"{direction * SWEEP_STEP:.6e}",
                          f"wrdata {wave} v(xbuf.c) v(xbuf.cb)"])
        inputs, data = offset.read_sweep(wave, 2)
        data = physical(data, self.vdd, self.name)
        return (inputs, data) if direction > 0 else (inputs[::-1], data[::-1])

    def trip(self, common):
        """Input differential at which c crosses cb, at the given common mode.

        A trip outside the first span is looked for over a span three times
        wider, as at a low common mode, before the call fails.
        """
        for span in (BUFFER_SPAN, 3 * BUFFER_SPAN):
            # A sweep can start on a solution far outside the rails (seed 4128
            # at ff_cold), so it is run once more from the other end.
            try:
                inputs, data = self.sweep(common, span, 1)
            except OffsetError:
                inputs, data = self.sweep(common, span, -1)
            value, beyond = offset.sweep_threshold(inputs, data[:, 0] - data[:, 1], 0.0)
            if not beyond:
                return value
        raise OffsetError(f"{self.name}: no trip within {span * 1e3:g} mV at a common mode "
                          f"of {common * 1e3:.1f} mV")


# -----------------------------------------------------------------------------
# ZQ nodes and driver at DC
# -----------------------------------------------------------------------------

class ZqNodes(Held):
    """The zq_cal level at DC without its comparator and sampler, against code.

    Its code sweeps run on the default sparse solver, because KLU returned
    node voltages near 1e24 along a whole sweep (seed 4102 at tt) without a
    warning, where an operating point at the same codes was sound. The
    dqs_buf sweeps do the same for the same reason (seed 4107 at ff_hot).

    The comparator's inputs draw no DC current, so the ZQ node and
    ref_quarter do not depend on it, and the decision is taken from the
    comparator's own sweep. The predrivers hold static levels and are
    replaced by their logic, because an operating point through their 330
    transistors costs about 2.6 s. A code sweep moves each bit linearly
    from one code to the next, which keeps the sweep converging, and is read
    at whole codes only.
    """

    def __init__(self, bench, folder, block):
        self.vdd = bench.vdd
        self.folder = Path(folder)
        level = offset.static_level(block, "zq_cal_mc", "zq_cal_dc", drop=("Xcomp", "Xsample"))
        ports = deck.subckt_ports(level)
        nets = {"zq": "zq", "vcal": "vcal", "cal": "0", "zq_clk": "0", "sel": "sel",
                "chop": "0", "zq_q": "zq_q", "vddq": "vdd", "vdd": "vdd", "vss": "0"}
        nets.update({f"trim[{bit}]": "0" for bit in range(TRIM_BITS)})
        nets.update({f"pu[{bit}]": f"pu{bit}" for bit in range(PU_BITS)})
        nets.update({f"pd[{bit}]": f"pd{bit}" for bit in range(PD_BITS)})
        body = [f"Vdd vdd 0 {self.vdd}", f"Vcal vcal 0 {self.vdd / 4}", "Vsel sel 0 0",
                deck.instance("zq", "zq_cal_dc", ports, nets), f"Rzq zq 0 {RZQ_OHM}",
                "Vpu_code pu_code 0 0", "Vpd_code pd_code 0 0"]
        body += code_bits("pu", PU_BITS, "pu_code", self.vdd)
        body += code_bits("pd", PD_BITS, "pd_code", self.vdd)
        text = "\n".join(["* zq_cal nodes against code", bench.header, bench.cells, block,
                          bench.predrv_dc, level, *body, OPTIONS, control(klu=False), ".end",
                          ""])
        self.session = Session(text, folder, "zq_nodes")

    def sweep(self, swept, width, fixed, code, select, tag):
        """zq_in less ref_quarter at every code of `swept`, and ref_quarter."""
        wave = (self.folder / f"zq_{tag}.txt").resolve()
        wave.unlink(missing_ok=True)
        self.session.run([f"alter vsel dc = {self.vdd if select else 0.0}",
                          f"alter v{fixed}_code dc = {code}",
                          f"dc v{swept}_code 0 {2 ** width - 1} {CODE_STEP}",
                          f"wrdata {wave} v(xzq.zq_in) v(xzq.ref_quarter)"])
        codes, data = offset.read_sweep(wave, 2)
        data = physical(data, self.vdd, f"zq {swept}")
        whole = np.flatnonzero(np.abs(codes - np.round(codes)) < CODE_STEP / 4)
        if not np.array_equal(np.round(codes[whole]), np.arange(2 ** width)):
            raise OffsetError(f"the {swept} sweep missed codes")
        return data[whole, 0] - data[whole, 1], data[whole, 1]


def code_bits(prefix, width, node, vdd):
    """B sources for bits prefix0.. that follow the code on node, linear between codes."""
    lines = []
    for bit in range(width):
        def level(code):
            return f"(floor(({code}) / {2 ** bit}) - 2 * floor(({code}) / {2 ** (bit + 1)}))"
        low, high = f"floor(v({node}))", f"(floor(v({node})) + 1)"
        lines.append(f"B{prefix}{bit} {prefix}{bit} 0 V = {vdd} * ({level(low)} + "
                     f"({level(high)} - {level(low)}) * (v({node}) - floor(v({node}))))")
    return lines


def driver_ohms(bench, folder, block, pu, pd):
    """Pull-up and pull-down of the six segments at the codes, pad at VDDQ/2."""
    level = offset.static_level(block, "dq_drv_mc", "dq_drv_dc")
    ports = deck.subckt_ports(level)
    nets = {"din": "din", "oe": "vdd", "odt": "0", "pad": "pad", "vdd": "vdd", "vss": "0"}
    nets.update(deck.bus("pu", PU_BITS, pu, "vdd", "0"))
    nets.update(deck.bus("pd", PD_BITS, pd, "vdd", "0"))
    body = [f"Vdd vdd 0 {bench.vdd}", f"Vdin din 0 {bench.vdd}",
            f"Vpad pad 0 {bench.vdd / 2}", deck.instance("drv", "dq_drv_dc", ports, nets)]
    text = "\n".join(["* six segments at the ZQ codes", bench.header, bench.cells, block,
                      bench.predrv_dc, level, *body, OPTIONS, control(klu=False), ".end", ""])
    with Session(text, folder, "driver") as session:
        up = session.values(["op", "let pad_up = abs(i(vpad))"], ["pad_up"])["pad_up"]
        down = session.values(["alter vdin dc = 0", "op", "let pad_down = abs(i(vpad))"],
                              ["pad_down"])["pad_down"]
    if min(up, down) <= 0:
        raise OffsetError(f"no pad current in {folder}")
    return {"pu": bench.vdd / 2 / up, "pd": bench.vdd / 2 / down}


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

class Bench:
    def __init__(self, folder, corner):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.header = spice.header(corner)
        self.vdd = spice.corner_value(self.header, "vdd")
        self.cells = spice.cells_netlist()
        (self.folder / "cells.spice").write_text(self.cells)
        self.ports = deck.subckt_ports(self.cells)
        for name in ("rx_comp", "sampler", "dqs_buf", "predrv", "drv_leg", "zq_sense"):
            if name not in self.ports:
                raise SpiceError(f"the netlist has no {name}")
        self.zq_level = deck.hier_text("zq_cal")
        self.drv_level = deck.hier_text("dq_drv")
        self.predrv_dc = offset.predrv_static(self.ports["predrv"])
        self.levels = {"vcal": self.vdd / 4, "bottom": vref_level(WINDOW_CODES[0], self.vdd),
                       "top": vref_level(WINDOW_CODES[1], self.vdd)}


def draw(bench, seed):
    """Every mismatched copy of one seed, drawn in a fixed order."""
    rng = np.random.default_rng(seed)
    copies = {}
    devices = 0
    for cell, copy in (("rx_comp", "rx_comp_dq"), ("sampler", "sampler_rise"),
                       ("sampler", "sampler_fall"), ("rx_comp", "rx_comp_dqs"),
                       ("dqs_buf", "dqs_buf_dqs")):
        copies[copy], count = offset.mismatch_copy(bench.cells, cell, copy, rng)
        devices += count
    copies["zq"], count = offset.mismatch_level(bench.zq_level, "zq_cal", bench.cells, rng,
                                                "zq_cal_mc")
    devices += count
    copies["drv"], count = offset.mismatch_level(bench.drv_level, "dq_drv", bench.cells, rng,
                                                 "dq_drv_mc")
    devices += count
    return copies, devices


def residuals(comparator, samplers, comparator_code):
    """Worst threshold through each sampler at each level, up and down sweeps.

    Each sampler's flip is found in full at the first level's output common
    mode, and near it at the other levels.
    """
    found = {}
    centres = {}
    for name, (up, down) in comparator.residual_sweeps(comparator_code).items():
        common = offset.common_mode_at(*up)
        for label, (sampler, code) in samplers.items():
            flip = sampler.flip(code, common, centres.get(label))
            centres.setdefault(label, flip)
            found[(name, label)] = offset.residual(up[:2], down[:2], flip)
    return found


def zq_loop(bench, folder, copies, sampler):
    block = copies["zq"]
    with ZqNodes(bench, folder, block) as nodes:
        pu_straight_diff, reference = nodes.sweep("pu", PU_BITS, "pd", 0, 0, "pu")
        level = float(np.mean(reference))
        with Comparator(bench, folder, "rx_comp_Xcomp", block, {"zq": level}) as comparator:
            def reading(code):
                point = comparator.cal(code)
                return sampler.decide(0, point["out_mode"], point["out_diff"])

            trim = offset.search(reading, TRIM_BITS, signed_code=True)
            up, down = comparator.residual_sweeps(trim.code)["zq"]
        flip = sampler.flip(0, offset.common_mode_at(*up))
        rising = offset.crossing(up[0], up[1], flip)
        falling = offset.crossing(down[0], down[1], flip)
        threshold = 0.5 * (rising + falling)

        # With chop high the comparator sees ref_quarter less the ZQ node.
        pu, pu_straight, pu_chopped = offset.chopped_search(
            [int(value > threshold) for value in pu_straight_diff],
            [int(-value > threshold) for value in pu_straight_diff], PU_BITS, invert=True)
        pd_diff, _ = nodes.sweep("pd", PD_BITS, "pu", pu, 1, "pd")
        pd, pd_straight, pd_chopped = offset.chopped_search(
            [int(value > threshold) for value in pd_diff],
            [int(-value > threshold) for value in pd_diff], PD_BITS, invert=False)
    ohms = driver_ohms(bench, folder, copies["drv"], pu, pd)
    errors = [trim.error, pu_straight.error, pu_chopped.error, pd_straight.error,
              pd_chopped.error]
    return {"trim": offset.signed(trim.code), "threshold": threshold,
            "hysteresis": rising - falling,
            "pu": (pu_straight.code, pu_chopped.code, pu),
            "pd": (pd_straight.code, pd_chopped.code, pd), "ohms": ohms, "error": any(errors)}


def dq_loop(bench, folder, copies, rise, fall):
    with Comparator(bench, folder, "rx_comp_dq", copies["rx_comp_dq"], bench.levels,
                    raw=True) as comparator:
        raw = comparator.raw()

        def reading(sampler, code):
            point = comparator.cal(code)
            return sampler.decide(0, point["out_mode"], point["out_diff"])

        code, first, second = offset.comparator_trim(lambda c: reading(rise, c),
                                                     lambda c: reading(fall, c))
        held = comparator.cal(code)
        sampler_codes = {}
        errors = [first.error, second.error]
        for label, sampler in (("rise", rise), ("fall", fall)):
            sampler_codes[label] = 0
            if sampler.width:
                found = offset.search(
                    lambda k: sampler.decide(k, held["out_mode"], held["out_diff"]),
                    sampler.width, signed_code=True)
                sampler_codes[label] = found.code
                errors.append(found.error)
        found = residuals(comparator, {"rise": (rise, sampler_codes["rise"]),
                                       "fall": (fall, sampler_codes["fall"])}, code)
    return {"raw": raw, "code": offset.signed(code),
            "searches": (offset.signed(first.code), offset.signed(second.code)),
            "sampler_codes": {label: offset.signed(value, rise.width) if rise.width else 0
                              for label, value in sampler_codes.items()},
            "residuals": found, "error": any(errors)}


def dqs_loop(bench, folder, copies):
    with Comparator(bench, folder, "rx_comp_dqs", copies["rx_comp_dqs"],
                    {"vcal": bench.vdd / 4}) as comparator, \
            Buffer(bench, folder, "dqs_buf_dqs", copies["dqs_buf_dqs"]) as buffer:
        trip = buffer.trip(comparator.cal(0)["out_mode"])
        trim = offset.search(lambda code: int(comparator.cal(code)["out_diff"] > trip),
                             TRIM_BITS, signed_code=True)
        up, down = comparator.residual_sweeps(trim.code)["vcal"]
        value, beyond = offset.residual(up[:2], down[:2], buffer.trip(offset.common_mode_at(*up)))
    return {"code": offset.signed(trim.code), "residual": value, "beyond": beyond,
            "error": trim.error}


def run_seed(bench, seed):
    folder = bench.folder / f"seed_{seed}"
    copies, devices = draw(bench, seed)
    samplers = {}
    try:
        for label, copy, block in (("rise", "sampler_rise", copies["sampler_rise"]),
                                   ("fall", "sampler_fall", copies["sampler_fall"]),
                                   ("zq", "sampler_Xsample", copies["zq"])):
            samplers[label] = Sampler(bench, folder, copy, block)
        zq = zq_loop(bench, folder, copies, samplers["zq"])
        dq = dq_loop(bench, folder, copies, samplers["rise"], samplers["fall"])
        dqs = dqs_loop(bench, folder, copies)
    finally:
        for sampler in samplers.values():
            sampler.close()
    return {"seed": seed, "devices": devices, "zq": zq, "dq": dq, "dqs": dqs,
            "decisions": sum(sampler.decisions for sampler in samplers.values()),
            "retries": sum(sampler.retries for sampler in samplers.values())}


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------

def dq_worst(result):
    return offset.worst_magnitude(value for value, _ in result["dq"]["residuals"].values())


def beyond_sweep(result):
    """Thresholds that lie beyond their sweep, whose figure is the sweep's end."""
    count = sum(beyond for _, beyond in result["dq"]["residuals"].values())
    return count + int(result["dqs"]["beyond"])


def zq_error(result):
    ohms = result["zq"]["ohms"]
    return offset.impedance_error_pct([ohms["pu"], ohms["pd"]], TARGET_OHM)


def seed_line(result):
    dq, dqs, zq = result["dq"], result["dqs"], result["zq"]
    def level(name):
        values = [entry for (where, _), entry in dq["residuals"].items() if where == name]
        worst = offset.worst_magnitude(value for value, _ in values)
        mark = ">" if any(beyond and value == worst for value, beyond in values) else " "
        return f"{name} {mark}{worst * 1e3:+6.2f}"

    levels = " ".join(level(name) for name in ("bottom", "vcal", "top"))
    dqs_mark = ">" if dqs["beyond"] else " "
    return (f"{result['seed']}  raw {dq['raw'] * 1e3:+6.2f}  dq {dq['searches'][0]:+3d} "
            f"{dq['searches'][1]:+3d} -> {dq['code']:+3d}  rise {dq['sampler_codes']['rise']:+3d} "
            f"fall {dq['sampler_codes']['fall']:+3d}  {levels}  dqs {dqs['code']:+3d} "
            f"{dqs_mark}{dqs['residual'] * 1e3:+6.2f}  zq {zq['trim']:+3d} "
            f"th {zq['threshold'] * 1e3:+6.2f} "
            f"pu {zq['pu'][0]:3d} {zq['pu'][1]:3d} -> {zq['pu'][2]:3d}  pd {zq['pd'][0]:3d} "
            f"{zq['pd'][1]:3d} -> {zq['pd'][2]:3d}  {zq['ohms']['pu']:6.2f} "
            f"{zq['ohms']['pd']:6.2f} ohm  flags {int(dq['error'])}{int(dqs['error'])}{int(zq['error'])}")


TABLE_HEAD = ("seed  raw mV  dq searches -> code  sampler codes  worst mV at bottom vcal top "
              "(> beyond the sweep)  "
              "dqs code mV  zq trim threshold mV  pu straight chopped -> code  pd  pull-up "
              "pull-down ohm  end flags dq dqs zq")


def figures(results):
    return {
        "worst_mv": abs(offset.worst_magnitude(dq_worst(r) for r in results)) * 1e3,
        "seeds": len(results),
        "raw_sigma_mv": offset.sample_sigma(r["dq"]["raw"] for r in results) * 1e3,
        "strobe_worst_mv": abs(offset.worst_magnitude(r["dqs"]["residual"]
                                                      for r in results)) * 1e3,
        "zq_error_pct": abs(offset.worst_magnitude(zq_error(r) for r in results)),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Comparator offsets after trim, and ZQ")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR",
                                                           str(spice.ROOT / "build/offset")))
    parser.add_argument("--seeds", type=int, default=len(MISMATCH_SEEDS),
                        help="run the first SEEDS seeds, for a quick look")
    args = parser.parse_args(argv)
    seeds = MISMATCH_SEEDS[:args.seeds]

    try:
        bench = Bench(Path(args.folder).resolve(), args.corner)
        results = []
        with open(bench.folder / "seeds.txt", "w") as table:
            table.write(TABLE_HEAD + "\n")
            for seed in seeds:
                result = run_seed(bench, seed)
                results.append(result)
                line = seed_line(result)
                table.write(line + "\n")
                table.flush()
                print(line, flush=True)
        values = figures(results)
    except (SpiceError, OffsetError, OSError) as exc:
        print(f"offset bench failed: {exc}", file=sys.stderr)
        return 1

    print(f"mismatch: delvtrand on every transistor, sigma {offset.SIGMA_ONE_FIN * 1e3:g} mV "
          f"over the square root of its fins, {results[0]['devices']} transistors a seed; "
          "the predrivers of the ZQ and driver decks sit at their rails and are simulated "
          "as their logic")
    print(f"seeds: {' '.join(str(seed) for seed in seeds)} ({len(seeds)} seeds)")
    print(f"sampler decisions: {sum(r['decisions'] for r in results)}, of which "
          f"{sum(r['retries'] for r in results)} taken again with a 1 ns clock")
    print(f"thresholds beyond their {RESIDUAL_SPAN * 1e3:g} mV sweep, counted at its end: "
          f"{sum(beyond_sweep(r) for r in results)}")
    times = os.times()
    print(f"ngspice CPU time {times.children_user + times.children_system:.1f} s")
    for name, value in values.items():
        print(f"{name} = {value:.4f}" if name != "seeds" else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
