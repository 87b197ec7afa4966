# =============================================================================
# blocks.py : block measurements on transistors for the model
# =============================================================================

import math
import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.signal import lfilter

from argent_dq import deck, legs, rates, spice
from argent_dq.measure import crossings, prbs7
from argent_dq.spice import SpiceError
from argent_dq.strobe import DUTY_BITS, duty_pattern, duty_table

# -----------------------------------------------------------------------------
# Bench constants
# -----------------------------------------------------------------------------

UI          = rates.RATES[rates.DEFAULT]   # s, the default rate; a Bench takes its own
START       = 1.5e-9       # s, first strobe edge at the DRAM driver
RAMP        = 200e-12      # s, supply ramp from zero
DRAM_EDGE   = 40e-12       # s, 0-100 % edge of the DRAM driver
CLOCK_EDGE  = 30e-12       # s, 0-100 % edge of bench clocks and data
SOURCE_OHM  = 40.0         # DRAM driver and write load
DRAM_PAD    = 250e-15      # F
BENCH_OHM   = 100.0        # source impedance of bench clocks, data and codes
SER_LAUNCH_UI = 3          # serialiser data lead, as in the lane
SER_LAUNCH  = SER_LAUNCH_UI * UI
DRIVER_START = 1.0e-9      # s, first bit of the driver bench
DRIVER_RUNS = ((0, 4), (1, 6), (0, 6))    # level and bits at 8 Gb/s

# Clock load of the other seven slices, as the lane puts it on clk and clkb
OTHER_SLICES = 7
SAMPLER_CLK  = 0.35e-15    # F
DIV2_CLK     = 0.33e-15    # F
CLOCK_ROUTE  = 40e-15      # F

# Vref
VREF_CHECK = (0, 37, 63)
VREF_TOLERANCE = 50e-6     # V, tree output against its tap
VREF_SPAN = (0.17, 0.36)   # taps 0 and 63 as fractions of the supply
VREF_SPAN_TOLERANCE = 0.005

# Leg and ZQ solves
GRID_STEP   = 4e-3         # V, pad voltage grid of the finger curves
RZQ_OHM     = 240.0
RZQ_OPEN    = 1e12         # ohm, the open pin as the deck sees it
ZQ_CHECK_PU = (37, 127)
ZQ_CHECK_OPEN = (127,)
ZQ_CHECK_PAIRS = ((60, 20), (100, 50))
ZQ_TOLERANCE = 0.5e-3      # V at zq_half, finger sum against a direct solve
ZQ_OPEN_TOLERANCE = 3e-3   # V, the open pin sits in the pull-up's subthreshold region
ODT_LEVEL   = 0.175        # V, pad level where the read termination is linearised

# Comparator
VREF_GRID   = np.round(np.arange(0.10, 0.2801, 0.03), 4)
INPUT_SPAN  = (0.0, 0.45, 2.5e-3)    # V, DC transfer sweep of inp
TRIM_SPAN   = 0.07                   # V either side of vcal, the trim reaches -45 mV at ss_hot
TRIM_STEP   = 1.5e-3
STEP_VREF   = 0.175                  # V, Vref of the step response
STEP_LEVELS = (-0.16, 0.15, -0.02, 0.02, -0.06, 0.06, -0.16, 0.15, -0.02)   # V about STEP_VREF
STEP_FIT_FROM = 2          # first level of the fit
KNEE_FRACTION = 0.8        # of the output's saturated level, where the held input starts
HOLD_TAUS   = np.arange(0.0, 100.1e-12, 10e-12)   # s, release times tried, 0 for none
STEP_HOLD   = 400e-12
STEP_LEAD   = 6e-9                   # s, rx_comp's trim reference settles in about 5 ns at ss_cold
DATA_LEVELS = (0.0, 0.30)            # V, the read's pad levels
DATA_VREFS  = (0.14, 0.20)           # V, Vref of the two PRBS sections
DATA_BITS   = 48
DATA_IDLE   = 1e-9                   # s, before each PRBS section
SEED_DATA   = 0x5A

# Sampler decision
# Offsets and the window are at 8 Gb/s and shrink with the UI (coarse_offsets).
COARSE_OFFSETS = np.arange(0.0, 160.1e-12, 16e-12)     # s, after the bench edge into clk_buf
EDGE_WINDOW    = (-60e-12, 240e-12)   # s, data crossings that belong to a clock
FINE_SPAN = 15e-12          # s, wider than half the coarse step with room for the shift
FINE_STEP = 1.5e-12
DECISION_SPREAD = 3e-12    # s, widest allowed region of mixed captures

# Sampler trim. A bench servo holds each sampler at its flip: a current into
# 1 pF whose sign follows q walks the comparator input, and its step decays
# within each code's segment. Steps are in comparator-input volts a period.
SAMPLER_BITS     = 5
SERVO_LEAD       = 1.0e-9        # s, supplies up before the first clock edge
SERVO_FIRST      = 24            # strobe periods on the first code
SERVO_SEGMENT    = 10            # strobe periods on every later code
SERVO_GEAR_FIRST = (6e-3, 5.0)   # V a period, decay in periods
SERVO_GEAR_STEP  = (0.8e-3, 2.5)
SERVO_SETTLED    = 5             # closing periods in which q must take both levels
SERVO_AVERAGE    = 2             # closing periods averaged for the flip

# Strobe path. The whole path from the DRAM runs with inv low at the anchor
# code, at the check code and under the supply step of the last segment; the
# clock half alone, from a bench clock, gives the change with code and the
# inverted branch (inverted_anchor). Spans are in UI at 8 Gb/s, and a faster
# rate holds each at least as long, in whole strobe periods (Bench).
STROBE_SEGMENT_UI = 12      # the path beyond the pad takes about 5 UI at ss_cold
STROBE_LEAD_UI    = 16      # at ss_cold the path loses two periods and its delay
                            # settles to 1 ps by launch 14 UI
CLOCK_SEGMENT_UI  = 10
CLOCK_LEAD_UI     = 4
CLOCK_ADVANCE_UI  = 1       # codes change this far ahead of a segment, so that
                            # its first edge never meets a load still switching
STROBE_SEGMENT    = STROBE_SEGMENT_UI * UI
STROBE_LEAD       = STROBE_LEAD_UI * UI
ANCHOR_CODE    = 71         # middle of the codes that training lands on
PATH_CHECK     = 127
STROBE_CODES = ((ANCHOR_CODE, 0.0), (PATH_CHECK, 0.0), (PATH_CHECK, -0.02))
CLOCK_CODES    = (0, 71, 112, 127)
FIT_CODES = (0, 112, 127)
CHECK_CODE = 71
STROBE_SPREAD = 6e-12      # s, widest allowed spread of edges under one code

# Duty trim table, interpolated between these codes. The steps are closer near
# code 0, where the pull-up units on b2 give the largest steps. Against a table
# read at 24 codes at tt, interpolation from these is off by 0.5 ps at most.
DUTY_TABLE_CODES = (-64, -48, -32, -16, -1, 0, 1, 2, 4, 8, 16, 32, 63)
DUTY_LEAD_UI     = 8        # after the clock lead, so the line at the anchor code has settled
DUTY_HOLD_UI     = 5        # two and a half strobe periods a code, so a rise always
                            # falls between the read and the next change
DUTY_READ_UI     = 2        # a rise is read a period or more after the change; the decode
                            # in clk_buf is static and settles well within it
DUTY_GUARD       = 30e-12   # s, a rise read this far ahead of the next change

# dqs_rx ports beyond the data, strobe and code ports, high or low in a normal read
STROBE_TIES = {"gate": True}

CHANNEL = spice.ROOT / "build/channel/dq_channel.spice"


# -----------------------------------------------------------------------------
# Deck assembly
# -----------------------------------------------------------------------------

class Bench:
    def __init__(self, header_text, netlist_text, folder, rate=None):
        self.rate = rate or rates.rate()
        self.ui = self.rate.ui
        self.strobe_segment = self.rate.units(STROBE_SEGMENT_UI, 2) * self.ui
        self.strobe_lead = self.rate.units(STROBE_LEAD_UI, 2) * self.ui
        self.clock_segment = self.rate.units(CLOCK_SEGMENT_UI, 2) * self.ui
        self.clock_lead = self.rate.units(CLOCK_LEAD_UI, 2) * self.ui
        self.clock_advance = self.rate.units(CLOCK_ADVANCE_UI) * self.ui
        # At 10 Gb/s one sampler's clock lost an edge at ss_hot while the delay
        # line's loads switched (codes 71 to 112 and 112 to 127 of the clock
        # half, 71 to 127 of the whole path), which the edge count alone can't
        # see. A deck per code is no cure, since a deck that opens at a long
        # code loses edges at start-up. Faster rates therefore pair the edges
        # of each code anew (strobe_delays).
        self.lost_edges = self.ui < UI
        self.header = header_text
        self.cells = netlist_text
        self.folder = Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        self.vdd = spice.corner_value(header_text, "vdd")
        if not CHANNEL.exists():
            raise SpiceError(f"missing channel netlist {CHANNEL}; run make channel")
        self.channel = CHANNEL.read_text()
        self.hier = deck.hier_text("dq_drv", "dq_tx", "dqs_rx")
        self.ports = deck.subckt_ports(self.cells + self.hier + self.channel)
        self.code_width = sum(1 for port in self.ports.get("dqs_rx", []) if port.startswith("code["))

    def x(self, name, subckt, nets):
        return deck.instance(name, subckt, self.ports, nets)

    def run(self, name, title, body, steps, with_hier=False):
        parts = [title, self.header, self.cells]
        if with_hier:
            parts += [self.hier, self.channel]
        text = "\n".join(parts + body + [spice.control(steps), ".end", ""])
        # Waveforms left by an earlier call must never stand in for this one's.
        for stale in (self.folder / name).glob("*.txt"):
            stale.unlink()
        return spice.run(text, self.folder / name, name, timeout=1800)

    def wave(self, name, columns):
        return spice.read_wrdata(self.folder / name / f"{name}.txt", columns)

    def supplies(self, names, droop=None):
        """Supplies ramp up from zero; droop=(name, time, volts) steps one of them later."""
        lines = []
        for name in names:
            points = f"0 0 {RAMP} {self.vdd}"
            if droop and droop[0] == name:
                points += f" {droop[1]} {self.vdd} {droop[1] + 100e-12} {self.vdd + droop[2]}"
            lines.append(f"V{name} {name} 0 PWL({points})")
        return lines + ["Vvss vss 0 0"]

    def odt_pad(self, name, pad, code, supply="vddq"):
        return deck.odt_pad(self.ports, name, pad, code["pu"], code["pd"], supply)

    def clock_loads(self, supply):
        """Both samplers and div2 of the slice, and the other slices' pins and route.

        The samplers' inputs sit near the comparator's output levels (0.14 and
        0.07 V at 0.7 V), so their clock pins load the path as in a read.
        """
        body = [f"Rsl_top {supply} sl_p 12000", "Rsl_mid sl_p sl_n 1500", "Rsl_bot sl_n vss 1500",
                "Vrst src_rst 0 0", f"Rrst src_rst ld_rst {BENCH_OHM}"]
        for name, clock_net in (("ld_rise", "clk"), ("ld_fall", "clkb")):
            nets = {"inp": "sl_p", "inn": "sl_n", "clk": clock_net, "q": f"{name}_q",
                    "qb": f"{name}_qb", "vdd": supply, "vss": "vss"}
            nets.update(deck.bus("trim", SAMPLER_BITS, 0))
            body.append(self.x(name, "sampler", nets))
        body.append(self.x("ld_div", "div2", {"clk": "clk", "rst": "ld_rst", "clk2": "ld_clk2",
                                              "vdd": supply, "vss": "vss"}))
        body += [f"Cload_clk clk vss {OTHER_SLICES * (SAMPLER_CLK + DIV2_CLK) + CLOCK_ROUTE}",
                 f"Cload_clkb clkb vss {OTHER_SLICES * SAMPLER_CLK + CLOCK_ROUTE}"]
        return body


def pwl_points(name, node, points, ref="0"):
    text = [f"V{name} {node} {ref} PWL("]
    for start in range(0, len(points), 6):
        text.append("+ " + " ".join(f"{t:.6e} {v:.6g}" for t, v in points[start:start + 6]))
    text.append("+ )")
    return "\n".join(text)


# -----------------------------------------------------------------------------
# Vref against code
# -----------------------------------------------------------------------------

def vref_table(bench):
    """Every tap of the string from one solve, and the switch tree's output
    at a few codes against its tap.

    The tree carries no DC current, so the output at a code is the tap it
    selects; solving each code from scratch costs about a second a code.
    """
    body = [f"Vvdd vdd 0 {bench.vdd}", "Vvss vss 0 0"]
    body += [f"Vc{bit} c{bit} 0 0" for bit in range(6)]
    nets = {"vref": "vref", "vcal": "vcal", "vddq": "vdd", "vss": "vss"}
    nets.update(deck.bus_nets("code", 6, "c"))
    body.append(bench.x("dac", "vref_dac", nets))
    steps = ["op", "let vcal_dc = v(vcal)", "print vcal_dc"]
    steps += [f"let tap_{code} = v(xdac.t{code})" for code in range(64)]
    steps += [f"print tap_{code}" for code in range(64)]
    for code in VREF_CHECK:
        steps += [f"alter vc{bit} dc={bench.vdd if code >> bit & 1 else 0}" for bit in range(6)]
        steps += ["op", f"let vref_{code} = v(vref)", f"print vref_{code}"]
    log = bench.run("vref", "* vref_dac taps and output", body, steps)
    names = ["vcal_dc"] + [f"tap_{code}" for code in range(64)] + [f"vref_{c}" for c in VREF_CHECK]
    values = spice.measures(log, names)
    table = np.array([values[f"tap_{code}"] for code in range(64)])
    if np.any(np.diff(table) <= 0):
        raise SpiceError("vref_dac is not monotonic")
    span = (table[0] / bench.vdd, table[-1] / bench.vdd)
    if any(abs(found - wanted) > VREF_SPAN_TOLERANCE for found, wanted in zip(span, VREF_SPAN)):
        raise SpiceError(f"vref_dac spans {span[0]:.3f} to {span[1]:.3f} of the supply,"
                         f" {VREF_SPAN[0]} to {VREF_SPAN[1]} expected")
    for code in VREF_CHECK:
        if abs(values[f"vref_{code}"] - table[code]) > VREF_TOLERANCE:
            raise SpiceError(f"vref_dac code {code}: output {values[f'vref_{code}']:.5f} V, "
                             f"tap {table[code]:.5f} V")
    return {"vref": table, "vcal": values["vcal_dc"]}


# -----------------------------------------------------------------------------
# Leg curves and ZQ nodes
# -----------------------------------------------------------------------------

def _basis(bits):
    return [0] + [1 << bit for bit in range(bits)]


def finger_sum(curves, code):
    """Pad current of a code from the code-0 curve and each finger's added curve."""
    base = curves[0]
    total = np.array(base, dtype=float)
    for bit in range(len(curves) - 1):
        if code >> bit & 1:
            total = total + curves[bit + 1] - base
    return total


def leg_curves(bench):
    """Pad current against pad voltage of one segment, for every basis code.

    The pad sits on a swept source, so the fingers share no free node and a
    code's current is the sum over its fingers; the deck checks that sum on a
    mixed and a full code over the whole sweep.
    """
    checks = {"pu": [legs.CHECK_CODE[legs.PU_BITS], (1 << legs.PU_BITS) - 1],
              "pd": [legs.CHECK_CODE[legs.PD_BITS], (1 << legs.PD_BITS) - 1]}
    body = [legs.SHUNT, f"Vvdd vdd 0 {bench.vdd}", "Vvss vss 0 0", f"Voe oe 0 {bench.vdd}",
            "Vodt odt 0 0", "Vdin din 0 0", f"Vpad pad 0 {bench.vdd / 2}"]
    nets = {"din": "din", "oe": "oe", "odt": "odt", "vdd": "vdd", "vss": "vss"}
    nets.update(deck.bus_nets("pu", legs.PU_BITS, "cu"))
    nets.update(deck.bus_nets("pd", legs.PD_BITS, "cd"))
    nets.update(deck.bus_nets("pug", 8, "pug"))
    nets.update(deck.bus_nets("pdg", 7, "pdg"))
    leg_nets = {"pad": "pad", "vddq": "vdd", "vss": "vss"}
    leg_nets.update(deck.bus_nets("pug", 8, "pug"))
    leg_nets.update(deck.bus_nets("pdg", 7, "pdg"))
    body += [bench.x("pre", "predrv", nets), bench.x("leg", "drv_leg", leg_nets)]
    body += [f"Vcu{bit} cu{bit} 0 0" for bit in range(legs.PU_BITS)]
    body += [f"Vcd{bit} cd{bit} 0 0" for bit in range(legs.PD_BITS)]
    body += ["Vzq zq 0 0", bench.x("sense", "zq_sense", {"zq": "zq", "zq_half": "zq_half",
                                                        "ref_quarter": "ref_quarter",
                                                        "vddq": "vdd", "vss": "vss"})]

    sweep = f"dc vpad 0 {bench.vdd:.6g} {GRID_STEP}"
    steps = []
    labels = {}
    for leg, bits, din in (("pu", legs.PU_BITS, bench.vdd), ("pd", legs.PD_BITS, 0)):
        source = "vcu" if leg == "pu" else "vcd"
        steps.append(f"alter vdin dc={din}")
        for code in _basis(bits) + checks[leg]:
            steps += [f"alter {source}{bit} dc={bench.vdd if code >> bit & 1 else 0}"
                      for bit in range(bits)]
            label = f"{leg}_{code}"
            steps += [sweep, f"wrdata {label}.txt i(vpad)"]
            labels.setdefault(leg, []).append(code)
        steps += [f"alter {source}{bit} dc=0" for bit in range(bits)]
    steps += [f"dc vzq 0 {bench.vdd:.6g} {GRID_STEP}", "wrdata sense.txt i(vzq) v(zq_half)",
              "op", "let ref_quarter_dc = v(ref_quarter)", "print ref_quarter_dc"]
    log = bench.run("legs", "* one segment and zq_sense against pad voltage", body, steps)
    quarter = spice.measures(log, ["ref_quarter_dc"])["ref_quarter_dc"]

    folder = bench.folder / "legs"
    grid = None
    result = {}
    for leg in ("pu", "pd"):
        currents = {}
        for code in labels[leg]:
            volts, values = spice.read_wrdata(folder / f"{leg}_{code}.txt", 1)
            if grid is None:
                grid = volts
            elif volts.shape != grid.shape or np.max(np.abs(volts - grid)) > 1e-9:
                raise SpiceError(f"legs: sweep {leg}_{code} has another grid")
            # Current into the pad from the leg: the source sinks what the pull-up gives.
            currents[code] = values[:, 0] if leg == "pu" else -values[:, 0]
        bits = legs.PU_BITS if leg == "pu" else legs.PD_BITS
        curves = np.array([currents[code] for code in _basis(bits)])
        # The sum is held to the code's current at VDDQ/2 over the whole sweep,
        # because a near-empty pad (a few mV) carries leakage that does not add.
        for code in checks[leg]:
            direct = currents[code]
            error = np.abs(finger_sum(curves, code) - direct)
            scale = abs(np.interp(grid[-1] / 2, grid, direct))
            worst = float(np.max(error) / scale)
            if worst > legs.CHECK_TOLERANCE:
                raise SpiceError(f"{leg} code {code}: finger sum off by {worst:.2%} of its "
                                 f"current at VDDQ/2")
        result[leg] = curves
    volts, values = spice.read_wrdata(folder / "sense.txt", 2)
    if volts.shape != grid.shape:
        raise SpiceError("legs: zq_sense sweep has another grid")
    result.update({"grid": grid, "sense_current": -values[:, 0], "sense_half": values[:, 1],
                   "ref_quarter": quarter})
    half = int(np.argmin(np.abs(grid - grid[-1] / 2)))
    if np.any(result["pu"][:, half] <= 0) or np.any(result["pd"][:, half] <= 0):
        raise SpiceError("legs: no pad current at VDDQ/2")
    return result


def code_curves(curves, bits):
    """Currents of every code, shape (codes, grid)."""
    base = curves[0]
    fingers = curves[1:] - base
    pattern = (np.arange(1 << bits)[:, None] >> np.arange(bits)[None, :]) & 1
    return base[None, :] + pattern @ fingers


def crossing(grid, excess):
    """Lowest grid voltage where excess (rows) falls through zero, interpolated."""
    excess = np.atleast_2d(excess)
    below = excess <= 0
    if not np.all(below[:, -1]):
        raise SpiceError("ZQ solve: the node does not settle below VDDQ")
    index = np.argmax(below, axis=1)
    root = np.empty(excess.shape[0])
    for row, k in enumerate(index):
        if k == 0:
            root[row] = grid[0]
            continue
        high, low = excess[row, k - 1], excess[row, k]
        root[row] = grid[k - 1] + high / (high - low) * (grid[k] - grid[k - 1])
    return root


def zq_nodes(curves):
    """zq_half against pull-up code (RZQ 240 ohm, open, shorted) and the pull-down node."""
    grid = curves["grid"]
    pull_up = code_curves(curves["pu"], legs.PU_BITS)
    pull_down = code_curves(curves["pd"], legs.PD_BITS)
    sense = curves["sense_current"]

    def half(volts):
        return np.interp(volts, grid, curves["sense_half"])

    node_240 = crossing(grid, pull_up - grid / RZQ_OHM - sense)
    node_open = crossing(grid, pull_up - grid / RZQ_OPEN - sense)
    node_short = np.zeros(1 << legs.PU_BITS)
    pairs = pull_up[:, None, :] - pull_down[None, :, :] - sense
    node_pd = crossing(grid, pairs.reshape(-1, grid.size))
    return {"pu_240": half(node_240), "pu_open": half(node_open), "pu_short": half(node_short),
            "pd_node": half(node_pd).reshape(1 << legs.PU_BITS, 1 << legs.PD_BITS),
            "zq_240": node_240}


def zq_check(bench, nodes):
    """Direct transistor solves of a few codes against the finger-sum tables."""
    body = [legs.SHUNT, f"Vvdd vdd 0 {bench.vdd}", "Vvss vss 0 0"]
    for name, bits in (("a", legs.PU_BITS), ("b", legs.PU_BITS), ("c", legs.PD_BITS)):
        body += [f"V{name}{bit} {name}{bit} 0 0" for bit in range(bits)]

    def replica(name, node, code_prefix, pull_up):
        nets = {"din": "vdd" if pull_up else "vss", "oe": "vdd", "odt": "vss",
                "vdd": "vdd", "vss": "vss"}
        if pull_up:
            nets.update(deck.bus_nets("pu", legs.PU_BITS, code_prefix))
            nets.update(deck.bus("pd", legs.PD_BITS, 0, "vdd"))
        else:
            nets.update(deck.bus("pu", legs.PU_BITS, 0, "vdd"))
            nets.update(deck.bus_nets("pd", legs.PD_BITS, code_prefix))
        nets.update(deck.bus_nets("pug", 8, f"{name}_pug"))
        nets.update(deck.bus_nets("pdg", 7, f"{name}_pdg"))
        leg = {"pad": node, "vddq": "vdd", "vss": "vss"}
        leg.update(deck.bus_nets("pug", 8, f"{name}_pug"))
        leg.update(deck.bus_nets("pdg", 7, f"{name}_pdg"))
        return [bench.x(f"pre_{name}", "predrv", nets), bench.x(f"leg_{name}", "drv_leg", leg)]

    body += replica("one", "zq1", "a", True)
    body += [f"Rzq zq1 0 {RZQ_OHM}",
             bench.x("sense1", "zq_sense", {"zq": "zq1", "zq_half": "half1",
                                           "ref_quarter": "quarter1", "vddq": "vdd", "vss": "vss"})]
    body += replica("up", "zq2", "b", True) + replica("down", "zq2", "c", False)
    body.append(bench.x("sense2", "zq_sense", {"zq": "zq2", "zq_half": "half2",
                                               "ref_quarter": "quarter2", "vddq": "vdd",
                                               "vss": "vss"}))

    def set_code(name, bits, code):
        return [f"alter v{name}{bit} dc={bench.vdd if code >> bit & 1 else 0}" for bit in range(bits)]

    steps, wanted = [], []
    for code in ZQ_CHECK_PU:
        steps += set_code("a", legs.PU_BITS, code) + ["op", f"let h240_{code} = v(half1)",
                                                       f"print h240_{code}"]
        wanted.append((f"h240_{code}", nodes["pu_240"][code], ZQ_TOLERANCE))
    steps.append(f"alter rzq = {RZQ_OPEN}")
    for code in ZQ_CHECK_OPEN:
        steps += set_code("a", legs.PU_BITS, code) + ["op", f"let hopen_{code} = v(half1)",
                                                       f"print hopen_{code}"]
        wanted.append((f"hopen_{code}", nodes["pu_open"][code], ZQ_OPEN_TOLERANCE))
    for pu, pd in ZQ_CHECK_PAIRS:
        steps += set_code("b", legs.PU_BITS, pu) + set_code("c", legs.PD_BITS, pd)
        steps += ["op", f"let hpd_{pu}_{pd} = v(half2)", f"print hpd_{pu}_{pd}"]
        wanted.append((f"hpd_{pu}_{pd}", nodes["pd_node"][pu, pd], ZQ_TOLERANCE))
    log = bench.run("zq", "* ZQ replicas, direct solves", body, steps)
    found = spice.measures(log, [name for name, _, _ in wanted])
    errors = {}
    for name, table, tolerance in wanted:
        error = found[name] - table
        if abs(error) > tolerance:
            raise SpiceError(f"ZQ {name}: finger sum {table * 1e3:.2f} mV, direct "
                             f"{found[name] * 1e3:.2f} mV, beyond {tolerance * 1e3:.1f} mV")
        errors[name] = float(error)
    return errors


# -----------------------------------------------------------------------------
# Comparator
# -----------------------------------------------------------------------------

def comparator_dc(bench, vcal):
    """outp - outn against inp at each Vref of the grid, and the threshold against trim at vcal."""
    body = [f"Vvdd vdd 0 {bench.vdd}", "Vvss vss 0 0",
            f"Vinp src_p 0 {STEP_VREF}", f"Rinp src_p inp {BENCH_OHM}",
            f"Vinn src_n 0 {STEP_VREF}", f"Rinn src_n inn {BENCH_OHM}",
            f"Vcal vcal 0 {vcal}"]
    body += [f"Vt{bit} t{bit} 0 0" for bit in range(6)]
    nets = {"inp": "inp", "inn": "inn", "vcal": "vcal", "cal": "vss", "outp": "outp",
            "outn": "outn", "vdd": "vdd", "vss": "vss"}
    nets.update(deck.bus_nets("trim", 6, "t"))
    body.append(bench.x("comp", "rx_comp", nets))
    low, high, step = INPUT_SPAN
    steps = []
    for index, vref in enumerate(VREF_GRID):
        steps += [f"alter vinn dc={vref}", f"dc vinp {low} {high} {step}",
                  f"wrdata transfer_{index}.txt v(outp) v(outn)"]
    steps.append(f"alter vinn dc={vcal}")
    for code in range(64):
        steps += [f"alter vt{bit} dc={bench.vdd if code >> bit & 1 else 0}" for bit in range(6)]
        steps += [f"dc vinp {vcal - TRIM_SPAN:.6g} {vcal + TRIM_SPAN:.6g} {TRIM_STEP}",
                  f"wrdata trim_{code}.txt v(outp) v(outn)"]
    bench.run("comparator", "* rx_comp DC transfer and trim", body, steps)

    folder = bench.folder / "comparator"
    transfer = []
    inputs = None
    for index in range(len(VREF_GRID)):
        volts, values = spice.read_wrdata(folder / f"transfer_{index}.txt", 2)
        inputs = volts if inputs is None else inputs
        transfer.append(values[:, 0] - values[:, 1])
    common = None
    threshold = np.empty(64)
    for code in range(64):
        volts, values = spice.read_wrdata(folder / f"trim_{code}.txt", 2)
        diff = values[:, 0] - values[:, 1]
        rises = np.nonzero((diff[:-1] <= 0) & (diff[1:] > 0))[0]
        if rises.size != 1:
            raise SpiceError(f"rx_comp trim {code}: {rises.size} crossings inside vcal "
                             f"+-{TRIM_SPAN * 1e3:.0f} mV")
        k = rises[0]
        crossing_v = volts[k] + -diff[k] / (diff[k + 1] - diff[k]) * (volts[k + 1] - volts[k])
        threshold[code] = crossing_v - vcal
        if code == 0:
            common = float(np.interp(crossing_v, volts, 0.5 * (values[:, 0] + values[:, 1])))
            sweep = (volts - vcal, values[:, 0].copy(), values[:, 1].copy())
    return {"inputs": inputs, "vref_grid": VREF_GRID.copy(), "transfer": np.array(transfer),
            "trim_threshold": threshold, "common_mode": common, "vcal_sweep": sweep}


def comparator_output(transfer, inputs, vref_grid, volts, vref):
    """Static outp - outn for pad volts at a Vref, bilinear in the measured grid."""
    vref = float(np.clip(vref, vref_grid[0], vref_grid[-1]))
    upper = int(np.clip(np.searchsorted(vref_grid, vref), 1, len(vref_grid) - 1))
    weight = (vref - vref_grid[upper - 1]) / (vref_grid[upper] - vref_grid[upper - 1])
    curve = (1 - weight) * transfer[upper - 1] + weight * transfer[upper]
    return np.interp(volts, inputs, curve)


def one_pole(signal, tau, dt):
    alpha = 1 - np.exp(-dt / tau)
    state = signal[0]
    return lfilter([alpha], [1, alpha - 1], signal, zi=[(1 - alpha) * state])[0]


def shifted(signal, delay, dt):
    shift = int(round(delay / dt))
    return np.concatenate([np.full(shift, signal[0]), signal[:signal.size - shift]])


def output_response(static, delay, tau, tail_gain, tail_tau, dt, skew=0.0):
    """Delayed static output through the fast pole, plus a tail that rises with
    the fast pole and decays with the slow one after every swing.

    Falling crossings come `skew` later than rising ones (earlier when negative):
    the larger of the two delayed copies holds a late fall, the smaller a late rise.
    """
    early = shifted(static, delay, dt)
    if skew:
        late = shifted(static, delay + abs(skew), dt)
        early = np.maximum(early, late) if skew > 0 else np.minimum(early, late)
    fast = one_pole(early, tau, dt)
    if tail_gain == 0:
        return fast
    return fast + tail_gain * (fast - one_pole(early, tail_tau, dt))


def knees(transfer, inputs, vref_grid, vref, fraction=KNEE_FRACTION):
    """Inputs at which the static output first reaches `fraction` of its highest
    and of its lowest value at a Vref; (high, low) in V."""
    curve = comparator_output(transfer, inputs, vref_grid, inputs, vref)
    top, bottom = float(np.max(curve)), float(np.min(curve))
    if not top > 0 > bottom:
        raise SpiceError(f"rx_comp transfer at Vref {vref:.3f} V does not cross zero")
    high = float(inputs[np.argmax(curve >= fraction * top)])
    low = float(inputs[inputs.size - 1 - np.argmax(curve[::-1] <= fraction * bottom)])
    return high, low


def held_input(volts, high, low, tau, dt):
    """Input as rx_comp's summation nodes see it: beyond either knee the excess
    is taken at once and, once the input turns back, released with tau.

    Past the knees the input pair's summation node runs on towards a rail while
    the output stays saturated, and it has to be recharged before the output
    can turn, so a fall from a higher level comes later. tau 0 returns the
    input unchanged.
    """
    volts = np.asarray(volts, dtype=float)
    if tau <= 0:
        return volts.copy()
    # A peak hold that decays with tau, as a running maximum of log excess + t/tau
    scaled = np.arange(volts.size) * dt / tau
    result = volts.copy()
    for sign, knee in ((1.0, high), (-1.0, low)):
        excess = np.maximum(sign * (volts - knee), 0.0)
        if not np.any(excess):
            continue
        with np.errstate(divide="ignore"):
            peak = np.exp(np.maximum.accumulate(np.log(excess) + scaled) - scaled)
        result += sign * (peak - excess)
    return result


def fit_held(time, volts_in, volts_out, static, high, low, dt=1e-12, taus=HOLD_TAUS):
    """fit_pole for each release time of the held input; the best fit with its tau."""
    best = None
    for tau in taus:
        def held(volts, tau=float(tau)):
            return static(held_input(volts, high, low, tau, dt))
        fitted = fit_pole(time, volts_in, volts_out, held, dt)
        if best is None or fitted[-1] < best[0][-1]:
            best = (fitted, float(tau))
    return best


def fit_pole(time, volts_in, volts_out, static, dt=1e-12):
    """Delay, fast pole and slow tail of out = response(static(in)), by grid
    search over each group in turn, twice, from no tail."""
    grid = np.arange(time[0], time[-1], dt)
    source = static(np.interp(grid, time, volts_in))
    target = np.interp(grid, time, volts_out)
    keep = grid > grid[0] + 300e-12

    def error(delay, tau, tail_gain, tail_tau):
        model = output_response(source, delay, tau, tail_gain, tail_tau, dt)
        return float(np.sqrt(np.mean((model[keep] - target[keep]) ** 2)))

    tail_gain, tail_tau = 0.0, 1.0
    for _ in range(2):
        fast = min((error(delay, tau, tail_gain, tail_tau), float(delay), float(tau))
                   for delay in np.arange(0, 30.1e-12, dt)
                   for tau in np.arange(2e-12, 60.1e-12, 1e-12))
        delay, tau = fast[1:]
        slow = min((error(delay, tau, gain, slow_tau), float(gain), float(slow_tau))
                   for slow_tau in np.arange(40e-12, 400.1e-12, 20e-12)
                   for gain in np.arange(0.0, 0.61, 0.02))
        tail_gain, tail_tau = slow[1:]
    return delay, tau, tail_gain, tail_tau, slow[0]


def fall_skew(time, volts_in, volts_out, level, window=150e-12):
    """Mean delay of falling output crossings less that of rising ones, each from
    the input crossing of `level` to the next output zero crossing that way."""
    delays = {}
    for edge in ("rise", "fall"):
        inputs = crossings(time, volts_in, level, edge)
        outputs = crossings(time, volts_out, 0.0, edge)
        found = []
        for when in inputs:
            later = outputs[(outputs > when) & (outputs < when + window)]
            if later.size:
                found.append(later[0] - when)
        if len(found) < 4:
            raise SpiceError(f"rx_comp: only {len(found)} {edge} crossings follow the input")
        delays[edge] = float(np.mean(found))
    return delays["fall"] - delays["rise"], delays


def comparator_step(bench, dc):
    """Steps and PRBS sections into rx_comp, both samplers clocked at the strobe
    rate on the outputs.

    Vref comes from a bench source through 100 ohm. vref_dac's output settles
    over several ns after a code change, too slowly for a short bench, so its
    kickback, which the lane shows as dips of a few mV, is left out.
    """
    points = [(0.0, STEP_VREF + STEP_LEVELS[0])]
    for index, level in enumerate(STEP_LEVELS[1:], start=1):
        when = STEP_LEAD + index * STEP_HOLD
        points += [(when, STEP_VREF + STEP_LEVELS[index - 1]),
                   (when + CLOCK_EDGE, STEP_VREF + level)]

    # PRBS sections at the read's pad levels follow, one at each of DATA_VREFS,
    # for the skew of falling against rising crossings.
    section = STEP_LEAD + len(STEP_LEVELS) * STEP_HOLD
    level = STEP_VREF + STEP_LEVELS[-1]
    reference = [(0.0, STEP_VREF)]
    sections = []
    for number, vref in enumerate(DATA_VREFS):
        begin = section + number * (DATA_IDLE + (DATA_BITS + 2) * bench.ui)
        reference += [(begin, reference[-1][1]), (begin + CLOCK_EDGE, vref)]
        points += [(begin, level), (begin + CLOCK_EDGE, DATA_LEVELS[0])]
        level = DATA_LEVELS[0]
        first = begin + DATA_IDLE
        for index, bit in enumerate(prbs7(DATA_BITS, SEED_DATA)):
            if DATA_LEVELS[bit] != level:
                when = first + index * bench.ui
                points += [(when, level), (when + DRAM_EDGE, DATA_LEVELS[bit])]
                level = DATA_LEVELS[bit]
        sections.append((first, first + (DATA_BITS + 2) * bench.ui, vref))
    end = sections[-1][1]

    body = bench.supplies(["vdd"])
    body += [pwl_points("inp", "src_p", points), f"Rinp src_p inp {BENCH_OHM}",
             pwl_points("inn", "src_n", reference), f"Rinn src_n inn {BENCH_OHM}",
             "Rvcal vdd vcal 9000", "Rvcal_low vcal vss 3000", "Cvcal vcal vss 2p"]
    nets = {"inp": "inp", "inn": "inn", "vcal": "vcal", "cal": "vss", "outp": "outp",
            "outn": "outn", "vdd": "vdd", "vss": "vss"}
    nets.update(deck.bus("trim", 6, 0))
    body.append(bench.x("comp", "rx_comp", nets))
    body += ["Cw_outp outp vss {cwire}", "Cw_outn outn vss {cwire}"]
    for name, phase in (("clk", 0.0), ("clkb", bench.ui)):
        body += [f"V{name} src_{name} 0 PULSE(0 {bench.vdd} {phase + 300e-12} {CLOCK_EDGE} "
                 f"{CLOCK_EDGE} {bench.ui - CLOCK_EDGE} {2 * bench.ui})",
                 f"R{name} src_{name} {name} {BENCH_OHM}"]
    for name, clock_net in (("rise", "clk"), ("fall", "clkb")):
        nets = {"inp": "outp", "inn": "outn", "clk": clock_net, "q": f"{name}_q",
                "qb": f"{name}_qb", "vdd": "vdd", "vss": "vss"}
        nets.update(deck.bus("trim", SAMPLER_BITS, 0))
        body.append(bench.x(name, "sampler", nets))
    steps = ["option klu", f"tran 1p {end} 0 2p uic", "wrdata step.txt v(inp) v(outp) v(outn)"]
    bench.run("step", "* rx_comp step response", body, steps)
    time, data = bench.wave("step", 3)

    def static(volts):
        return comparator_output(dc["transfer"], dc["inputs"], dc["vref_grid"], volts, STEP_VREF)

    # The ramp-up can leave rx_comp in a latched state that a 20 mV step does
    # not release, so the fit starts after one full swing each way.
    keep = (time > STEP_LEAD + (STEP_FIT_FROM - 0.5) * STEP_HOLD) & (time < section)
    high, low = knees(dc["transfer"], dc["inputs"], dc["vref_grid"], STEP_VREF)
    (delay, tau, tail_gain, tail_tau, error), hold_tau = fit_held(
        time[keep], data[keep, 0], data[keep, 1] - data[keep, 2], static, high, low)
    skews, delays = [], []
    for first, last, vref in sections:
        keep = (time > first) & (time < last)
        skew, found = fall_skew(time[keep], data[keep, 0], data[keep, 1] - data[keep, 2], vref)
        skews.append(skew)
        delays.append(found)
    swing = float(np.max(np.abs(static(dc["inputs"]))))
    if error > 0.1 * swing:
        raise SpiceError(f"rx_comp step: output fit off by {error * 1e3:.1f} mV rms")
    return {"delay": delay, "tau": tau, "tail_gain": tail_gain, "tail_tau": tail_tau,
            "hold_tau": hold_tau, "skew_vref": list(DATA_VREFS), "fall_skew": skews,
            "crossing_delay": delays, "fit_rms": error}


# -----------------------------------------------------------------------------
# Sampler decision delay
# -----------------------------------------------------------------------------

def _sampler_run(bench, name, offsets, levels):
    """Each cycle moves both samplers' data to the other level `offset` after the
    bench edge that makes their clock; returns measured offsets and captures."""
    cycles = len(offsets)
    period = bench.rate.strobe_period
    first = 600e-12
    end = first + (cycles + 1) * period
    high, low = levels
    body = bench.supplies(["vdd"])
    clock_points = {"in": [(0.0, 0.0)], "inb": [(0.0, bench.vdd)]}
    for cycle in range(cycles + 1):
        rise = first + cycle * period
        fall = rise + bench.ui
        clock_points["in"] += [(rise, 0.0), (rise + CLOCK_EDGE, bench.vdd),
                               (fall, bench.vdd), (fall + CLOCK_EDGE, 0.0)]
        clock_points["inb"] += [(rise, bench.vdd), (rise + CLOCK_EDGE, 0.0),
                                (fall, 0.0), (fall + CLOCK_EDGE, bench.vdd)]
    for net, points in clock_points.items():
        body += [pwl_points(f"ck_{net}", f"src_{net}", points), f"Rck_{net} src_{net} {net} {BENCH_OHM}"]
    body.append(bench.x("buf", "clk_buf", {"in": "in", "inb": "inb", "clk": "clk", "clkb": "clkb",
                                            "vdd": "vdd", "vss": "vss",
                                            **deck.bus("duty", DUTY_BITS, 0)}))
    body += ["Cw_clk clk vss {cwire}", "Cw_clkb clkb vss {cwire}"]

    for sampler, clock_net in enumerate(("clk", "clkb")):
        state = 0
        p_points = [(0.0, low)]
        n_points = [(0.0, high)]
        for cycle, offset in enumerate(offsets):
            when = first + cycle * period + sampler * bench.ui + CLOCK_EDGE / 2 + offset
            start = when - DRAM_EDGE / 2
            old = (high, low) if state else (low, high)
            state ^= 1
            new = (high, low) if state else (low, high)
            p_points += [(start, old[0]), (start + DRAM_EDGE, new[0])]
            n_points += [(start, old[1]), (start + DRAM_EDGE, new[1])]
        body += [pwl_points(f"dp{sampler}", f"src_dp{sampler}", p_points),
                 pwl_points(f"dn{sampler}", f"src_dn{sampler}", n_points),
                 f"Rdp{sampler} src_dp{sampler} dp{sampler} {BENCH_OHM}",
                 f"Rdn{sampler} src_dn{sampler} dn{sampler} {BENCH_OHM}",
                 f"Cw_dp{sampler} dp{sampler} vss {{cwire}}",
                 f"Cw_dn{sampler} dn{sampler} vss {{cwire}}",
                 bench.x(f"s{sampler}", "sampler", {"inp": f"dp{sampler}", "inn": f"dn{sampler}",
                                                    "clk": clock_net, "q": f"q{sampler}",
                                                    "qb": f"qb{sampler}", "vdd": "vdd",
                                                    "vss": "vss", **deck.bus("trim", SAMPLER_BITS, 0)})]
    body += ["Vrst src_rst 0 0", f"Rrst src_rst rst {BENCH_OHM}",
             bench.x("div", "div2", {"clk": "clk", "rst": "rst", "clk2": "clk2", "vdd": "vdd",
                                     "vss": "vss"}),
             f"Cload_clk clk vss {OTHER_SLICES * (SAMPLER_CLK + DIV2_CLK) + CLOCK_ROUTE}",
             f"Cload_clkb clkb vss {OTHER_SLICES * SAMPLER_CLK + CLOCK_ROUTE}"]
    vectors = ["v(clk)", "v(clkb)", "v(dp0)", "v(dn0)", "v(q0)", "v(dp1)", "v(dn1)", "v(q1)"]
    steps = ["option klu", f"tran 0.5p {end} 0 1p uic", f"wrdata {name}.txt " + " ".join(vectors)]
    bench.run(name, "* sampler decision against its clock", body, steps)
    time, data = bench.wave(name, len(vectors))

    result = []
    for sampler in range(2):
        clocks = crossings(time, data[:, sampler], bench.vdd / 2, "rise")
        diff = data[:, 2 + 3 * sampler] - data[:, 3 + 3 * sampler]
        edges = np.sort(np.concatenate([crossings(time, diff, 0.0, "rise"),
                                        crossings(time, diff, 0.0, "fall")]))
        q = data[:, 4 + 3 * sampler]
        rows = []
        state = 0
        for cycle in range(cycles):
            nominal = first + cycle * period + sampler * bench.ui
            clock = clocks[(clocks > nominal) & (clocks < nominal + bench.ui)]
            edge = edges[(edges > nominal + EDGE_WINDOW[0] * bench.rate.scale)
                         & (edges < nominal + EDGE_WINDOW[1] * bench.rate.scale)]
            if clock.size != 1 or edge.size != 1:
                raise SpiceError(f"sampler {sampler} cycle {cycle}: {clock.size} clock and "
                                 f"{edge.size} data crossings")
            state ^= 1
            read = np.interp(clock[0] + 0.8 * period, time, q) > bench.vdd / 2
            rows.append((float(edge[0] - clock[0]), int(read) == state, state))
        result.append(rows)
    return result


def _boundary(rows):
    """Offset between the last capture and the first miss."""
    captured = [offset for offset, hit, _ in rows if hit]
    missed = [offset for offset, hit, _ in rows if not hit]
    if not captured or not missed:
        raise SpiceError("sampler: the offsets do not straddle the decision instant")
    last, first = max(captured), min(missed)
    if last - first > DECISION_SPREAD:
        raise SpiceError(f"sampler: captures and misses mix over {(last - first) * 1e12:.1f} ps")
    return 0.5 * (last + first)


def coarse_offsets(bench):
    """Coarse data offsets of the sampler deck, shrunk with the UI so that no
    two data crossings of one sampler share a strobe period."""
    return COARSE_OFFSETS * bench.rate.scale


def sampler_decision(bench, dc):
    common = dc["common_mode"]
    curve = comparator_output(dc["transfer"], dc["inputs"], dc["vref_grid"], dc["inputs"],
                              STEP_VREF)
    swing = float(np.max(np.abs(curve))) / 2
    levels = (common + swing / 2, common - swing / 2)
    offsets = coarse_offsets(bench)
    coarse = _sampler_run(bench, "sampler_coarse", offsets, levels)
    # Offsets are set against the bench edge into clk_buf and measured against clk.
    guesses = []
    for sampler in range(2):
        shift = np.mean([row[0] for row in coarse[sampler]]) - np.mean(offsets)
        guesses.append(_boundary(coarse[sampler]) - shift)

    # Both samplers share one run, so the fine grid covers both guesses.
    grid = np.arange(min(guesses) - FINE_SPAN, max(guesses) + FINE_SPAN + FINE_STEP / 2,
                     FINE_STEP)
    fine = _sampler_run(bench, "sampler_fine", grid, levels)
    decisions, spread = [], []
    for sampler in range(2):
        by_direction = []
        for direction in (1, 0):
            rows = [row for row in fine[sampler] if row[2] == direction]
            by_direction.append(_boundary(rows))
        decisions.append(float(np.mean(by_direction)))
        spread.append(float(abs(by_direction[0] - by_direction[1])))
    return {"decision": decisions, "direction_spread": spread, "levels": levels}


# -----------------------------------------------------------------------------
# Sampler trim against code
# -----------------------------------------------------------------------------

def trim_order():
    """Signed sampler codes in the order the deck steps them, lowest first."""
    return list(range(-(1 << (SAMPLER_BITS - 1)), 1 << (SAMPLER_BITS - 1)))


def trim_segments(period):
    """Start and length in seconds of each code's segment, after the lead."""
    lengths = [SERVO_FIRST] + [SERVO_SEGMENT] * (len(trim_order()) - 1)
    starts = SERVO_LEAD + period * np.concatenate([[0], np.cumsum(lengths[:-1])])
    return starts, np.array(lengths) * period


def servo_gear(period):
    """Servo step a period: large on the first code, small after each code change,
    decaying geometrically so the servo settles at the flip within its segment."""
    starts, lengths = trim_segments(period)
    # The servo holds still through the lead, while q is not yet a decision,
    # and each code's step starts one period late, once q has decided on it.
    points = [(0.0, 0.0)]
    for index, (start, length) in enumerate(zip(starts, lengths)):
        size, decay = SERVO_GEAR_FIRST if index == 0 else SERVO_GEAR_STEP
        cycles = int(round(length / period))
        points += [(start + period - 1e-12, points[-1][1]), (start + period, size)]
        points += [(start + cycle * period, size * math.exp(-(cycle - 1) / decay))
                   for cycle in range(2, cycles + 1)]
    return points


def servo_flips(time, servo, q, period, vdd):
    """Flip of each segment from the servo waveform, as the mean of its closing
    periods; a segment whose q did not take both levels at its end raises."""
    starts, lengths = trim_segments(period)
    if time[-1] < starts[-1] + lengths[-1] - 0.1 * period:
        raise SpiceError("sampler trim: the run ends before its last code")
    flips = np.empty(starts.size)
    for index, (start, length) in enumerate(zip(starts, lengths)):
        end = start + length
        tail = (time > end - SERVO_AVERAGE * period) & (time <= end)
        closing = (time > end - SERVO_SETTLED * period) & (time <= end)
        if tail.sum() < 4:
            raise SpiceError(f"sampler trim: no samples at the end of segment {index}")
        if q[closing].max() < 0.75 * vdd or q[closing].min() > 0.25 * vdd:
            raise SpiceError(f"sampler trim: code {trim_order()[index]} did not settle, "
                             f"q held one level over its last {SERVO_SETTLED} periods")
        flips[index] = float(np.mean(servo[tail]))
    return flips


def by_pattern(flips):
    """Flips in signed order to a table indexed by the 5-bit pattern."""
    table = np.empty(len(flips))
    for code, value in zip(trim_order(), flips):
        table[code & ((1 << SAMPLER_BITS) - 1)] = value
    return table


def sampler_trim(bench, dc):
    """Each sampler's flip against its own trim code, referred to the comparator input.

    The sampler sees rx_comp's measured static outputs (outp and outn at vcal
    and trim code 0, from the comparator deck) for the comparator input held
    by its servo, so the flip comes out in comparator-input volts. Both
    samplers step their codes together, each with its own servo and clock.
    The table is the flip less the comparator's own threshold at trim code 0.
    """
    period = bench.rate.strobe_period
    starts, lengths = trim_segments(period)
    end = starts[-1] + lengths[-1]
    inputs, outp, outn = dc["vcal_sweep"]
    body = bench.supplies(["vdd"])
    for name, (low, high) in (("clk", (0, bench.vdd)), ("clkb", (bench.vdd, 0))):
        body += [f"V{name} src_{name} 0 PULSE({low} {high} {SERVO_LEAD - period / 2} {CLOCK_EDGE} "
                 f"{CLOCK_EDGE} {period / 2 - CLOCK_EDGE} {period})",
                 f"R{name} src_{name} {name} {BENCH_OHM}"]
    body.append(pwl_points("gear", "gear", servo_gear(period)))
    for bit in range(SAMPLER_BITS):
        points = [(0.0, 0.0)]
        for start, code in zip(starts, trim_order()):
            level = bench.vdd * ((code >> bit) & 1)
            points += [(start - CLOCK_EDGE, points[-1][1]), (start, level)]
        body += [pwl_points(f"code{bit}", f"src_code{bit}", points + [(end + period, points[-1][1])]),
                 f"Rcode{bit} src_code{bit} code{bit} {BENCH_OHM}"]

    table_p = ", ".join(f"{x:.6g}, {y:.6g}" for x, y in zip(inputs, outp))
    table_n = ", ".join(f"{x:.6g}, {y:.6g}" for x, y in zip(inputs, outn))
    for name, clock_net in (("rise", "clk"), ("fall", "clkb")):
        body += [f"Csrv_{name} srv_{name} 0 1p",
                 f"Bsrv_{name} 0 srv_{name} I=-{1e-12 / period:.6g}*v(gear)"
                 f"*tanh((v(q_{name})-{bench.vdd / 2:.6g})/0.05)",
                 f"Bp_{name} src_p_{name} 0 V=pwl(v(srv_{name}), {table_p})",
                 f"Bn_{name} src_n_{name} 0 V=pwl(v(srv_{name}), {table_n})",
                 f"Rp_{name} src_p_{name} p_{name} {BENCH_OHM}",
                 f"Rn_{name} src_n_{name} n_{name} {BENCH_OHM}",
                 f"Cw_p_{name} p_{name} vss {{cwire}}", f"Cw_n_{name} n_{name} vss {{cwire}}",
                 f"Cq_{name} q_{name} vss 1f", f"Cqb_{name} qb_{name} vss 1f"]
        nets = {"inp": f"p_{name}", "inn": f"n_{name}", "clk": clock_net, "q": f"q_{name}",
                "qb": f"qb_{name}", "vdd": "vdd", "vss": "vss"}
        nets.update(deck.bus_nets("trim", SAMPLER_BITS, "code"))
        body.append(bench.x(name, "sampler", nets))
    vectors = ["v(srv_rise)", "v(q_rise)", "v(srv_fall)", "v(q_fall)"]
    steps = ["option klu", f"tran 1p {end:.6g} 0 2p uic", "wrdata trim.txt " + " ".join(vectors)]
    bench.run("sampler_trim", "* sampler flip against its trim code", body, steps)
    time, data = spice.read_wrdata(bench.folder / "sampler_trim" / "trim.txt", len(vectors))

    threshold = float(dc["trim_threshold"][0])
    shift = []
    for sampler in range(2):
        flips = servo_flips(time, data[:, 2 * sampler], data[:, 2 * sampler + 1], period, bench.vdd)
        if np.any(flips <= inputs[0]) or np.any(flips >= inputs[-1]):
            raise SpiceError("sampler trim: a flip lies outside the comparator's measured sweep")
        shift.append(by_pattern(flips) - threshold)
    return {"shift": np.array(shift), "threshold": threshold}


# -----------------------------------------------------------------------------
# Pad admittance and write driver edges
# -----------------------------------------------------------------------------

def pad_admittance(bench, code):
    """Small-signal admittance of the DQ pad in a read: pad and ESD, six ODT
    segments and rx_comp on the pad, biased at ODT_LEVEL.

    The write reuses its reactive part, because a pull-up biased at the pad
    level is a source follower whose gm swamps the capacitance in a small-signal
    run, while the write model takes the legs' conductance from their DC curves.
    """
    body = [f"Vvdd vdd 0 {bench.vdd}", "Vvss vss 0 0", f"Vref vref 0 {STEP_VREF}",
            "Rvcal vdd vcal 9000", "Rvcal_low vcal vss 3000",
            f"Vs pad 0 DC {ODT_LEVEL} AC 1",
            bench.x("esd", "pad_esd", {"pad": "pad", "vss": "vss"})]
    nets = {"din": "vss", "oe": "vss", "odt": "vdd", "vdd": "vdd", "vss": "vss"}
    nets.update(deck.bus("pu", legs.PU_BITS, code["pu"], "vdd"))
    nets.update(deck.bus("pd", legs.PD_BITS, code["pd"], "vdd"))
    nets.update(deck.bus_nets("pug", 8, "pug"))
    nets.update(deck.bus_nets("pdg", 7, "pdg"))
    body.append(bench.x("pre", "predrv", nets))
    for segment in range(legs.SEGMENTS):
        leg = {"pad": "pad", "vddq": "vdd", "vss": "vss"}
        leg.update(deck.bus_nets("pug", 8, "pug"))
        leg.update(deck.bus_nets("pdg", 7, "pdg"))
        body.append(bench.x(f"leg{segment}", "drv_leg", leg))
    body += [f"Cw_pug{bit} pug{bit} vss {{cwire}}" for bit in range(8)]
    body += [f"Cw_pdg{bit} pdg{bit} vss {{cwire}}" for bit in range(7)]
    comp = {"inp": "pad", "inn": "vref", "vcal": "vcal", "cal": "vss", "outp": "outp",
            "outn": "outn", "vdd": "vdd", "vss": "vss"}
    comp.update(deck.bus("trim", 6, 0))
    body.append(bench.x("comp", "rx_comp", comp))
    steps = ["ac dec 20 1e7 1e11", "wrdata ac.txt i(vs)"]
    bench.run("pad", "* DQ pad admittance in a read", body, steps)
    path = bench.folder / "pad" / "ac.txt"
    if not path.exists():
        raise SpiceError(f"no waveform {path}")
    raw = np.loadtxt(path, ndmin=2)
    # A complex vector comes as scale, real and imaginary columns.
    if raw.ndim != 2 or raw.shape[1] != 3 or not np.all(np.isfinite(raw)):
        raise SpiceError(f"garbled AC file {path}: shape {raw.shape}")
    freq = raw[:, 0]
    admittance = -(raw[:, 1] + 1j * raw[:, 2])
    capacitance = admittance.imag / (2 * np.pi * freq)
    if np.any(capacitance[freq < 10e9] <= 0) or admittance.real[0] <= 0:
        raise SpiceError("pad: admittance is not a conductance with capacitance")
    return {"freq": freq, "admittance": admittance}


def driver_bits(rate):
    """Bits of the driver bench. Each run lasts at least as long as at 8 Gb/s
    and keeps its length modulo 4, so the rise and the fall leave ser4 from the
    same inputs at every rate."""
    bits = []
    for level, units in DRIVER_RUNS:
        extra = rate.units(units) - units
        bits += [level] * (units + 4 * math.ceil(extra / 4))
    return bits


def driver_edges(bench, code):
    """ser4 and dq_drv into 40 ohm at the pad, one rising and one falling edge."""
    bits = driver_bits(bench.rate)
    body = bench.supplies(["vddq", "vdd_rx"])
    body += deck.serialiser_drive(bench.vdd, bits, DRIVER_START, bench.ui, CLOCK_EDGE,
                                  BENCH_OHM, SER_LAUNCH_UI * bench.ui)
    body.append(deck.transmitter(bench.ports, "pad", code["pu"], code["pd"]))
    body.append(bench.x("esd", "pad_esd", {"pad": "pad", "vss": "vss"}))
    comp = {"inp": "pad", "inn": "vcal", "vcal": "vcal", "cal": "vdd_rx", "outp": "outp",
            "outn": "outn", "vdd": "vdd_rx", "vss": "vss"}
    comp.update(deck.bus("trim", 6, 0))
    body += [bench.x("comp", "rx_comp", comp), "Rvcal vdd_rx vcal 9000",
             "Rvcal_low vcal vss 3000", "Cvcal vcal vss 2p", f"Rload pad 0 {SOURCE_OHM}"]
    end = DRIVER_START + (len(bits) + 4) * bench.ui
    steps = ["option klu", f"tran 2p {end} 0 4p uic", "wrdata driver.txt v(pad)"]
    bench.run("driver", "* write driver into 40 ohm", body, steps, with_hier=True)
    time, data = bench.wave("driver", 1)
    pad = data[:, 0]

    running = time > DRIVER_START
    middle = 0.5 * (np.max(pad[running]) + np.min(pad[running]))
    rises = crossings(time, pad, middle, "rise")
    falls = crossings(time, pad, middle, "fall")
    rises = rises[rises > DRIVER_START]
    falls = falls[falls > DRIVER_START]
    if rises.size != 1 or falls.size != 1 or falls[0] < rises[0] + 4 * bench.ui:
        raise SpiceError(f"driver: {rises.size} rising and {falls.size} falling edges into 40 ohm")
    settled_high = (time > rises[0] + 300e-12) & (time < falls[0] - 50e-12)
    settled_low = time > falls[0] + 300e-12
    if not settled_high.any() or not settled_low.any() or time[-1] < falls[0] + 400e-12:
        raise SpiceError("driver: the run ends or falls before the pad settles")
    high = float(np.median(pad[settled_high]))
    low = float(np.median(pad[settled_low]))
    if high - low < 0.1 * bench.vdd:
        raise SpiceError(f"driver: no swing into 40 ohm ({low:.3f} to {high:.3f} V)")
    grid = np.arange(-150e-12, 400e-12, 1e-12)
    rise = np.interp(rises[0] + grid, time, pad)
    fall = np.interp(falls[0] + grid, time, pad)
    for name, edge, final in (("rise", rise, high), ("fall", fall, low)):
        tail = edge[grid > 300e-12]
        if np.max(np.abs(tail - final)) > 0.02 * (high - low):
            raise SpiceError(f"driver {name} edge does not settle into 40 ohm")
    return {"grid": grid, "rise": rise, "fall": fall, "high": high, "low": low}


# -----------------------------------------------------------------------------
# Strobe path
# -----------------------------------------------------------------------------

def code_sources(bench, segments, lead, segment, advance=0.0):
    """Delay-line control lines that hold each segment's code from `advance`
    ahead of its start."""
    body = []
    for bit in range(bench.code_width):
        levels = []
        for value, _ in segments:
            if not 0 <= value < 128:
                raise SpiceError(f"delay code {value} out of range")
            levels.append(int(delay_line_level(value, bit)))
        points = [(0.0, bench.vdd * levels[0])]
        for index in range(1, len(levels)):
            if levels[index] != levels[index - 1]:
                when = START + lead + index * segment - advance
                points += [(when, bench.vdd * levels[index - 1]),
                           (when + CLOCK_EDGE, bench.vdd * levels[index])]
        points.append((START + lead + (len(levels) + 1) * segment, bench.vdd * levels[-1]))
        body.append(pwl_points(f"dc{bit}", f"src_dc{bit}", points))
        body.append(f"Rdc{bit} src_dc{bit} dc{bit} {BENCH_OHM}")
    return body


def strobe_run(bench, inv, segments, code):
    """DRAM strobe source, dqs_line, pads with ODT, dqs_rx and the clock loads.

    Each segment holds one delay code (and supply offset) for a strobe segment.
    The pair is parked low before START, so clk sits low (clkb high) with inv
    low, and after the periods that the path loses at start-up (first_periods)
    the n-th rising clk crossing belongs to the n-th rising strobe edge. At 8 Gb/s
    no edge is lost or added while codes change; at 10 Gb/s a sampler can lose
    one (Bench.lost_edges).
    """
    width = bench.code_width
    lead, segment, ui = bench.strobe_lead, bench.strobe_segment, bench.ui
    count = int(round((lead + len(segments) * segment) / ui)) + 2
    strobe = (np.arange(count) % 2 == 0).astype(int)
    droop = [(index, offset) for index, (_, offset) in enumerate(segments) if offset]
    if len(droop) > 1:
        raise SpiceError("strobe deck: one supply step at most")
    supply_step = None
    if droop:
        index, offset = droop[0]
        supply_step = ("vdd_dqs", START + lead + index * segment - 150e-12, offset)
    body = bench.supplies(["vddq", "vdd_dqs", "vdd_rx"], supply_step)

    for name, node, low, high in (("dqs_t", "d_dqs_t", 0.0, bench.vdd),
                                  ("dqs_c", "d_dqs_c", bench.vdd, 0.0)):
        body += [deck.pwl(f"dram_{name}", f"src_{name}", strobe, ui, START, low, high, DRAM_EDGE),
                 f"Rdram_{name} src_{name} {node} {SOURCE_OHM}",
                 f"Cdram_{name} {node} 0 {DRAM_PAD}"]
    body.append(bench.x("ch_t", "dqs_line", {"c": "pad_dqs_t", "d": "d_dqs_t"}))
    body.append(bench.x("ch_c", "dqs_line", {"c": "pad_dqs_c", "d": "d_dqs_c"}))
    body += bench.odt_pad("dqs_t", "pad_dqs_t", code)
    body += bench.odt_pad("dqs_c", "pad_dqs_c", code)

    body += code_sources(bench, segments, lead, segment)
    body += ["Rvcal vdd_dqs vcal 9000", "Rvcal_low vcal vss 3000", "Cvcal vcal vss 2p"]
    nets = {"dqs_t": "pad_dqs_t", "dqs_c": "pad_dqs_c", "vcal": "vcal", "cal": "vss",
            "ck_cal": "vss", "inv": "vdd_dqs" if inv else "vss", "clk": "clk", "clkb": "clkb",
            "stat": "stat", "vdd": "vdd_dqs", "vss": "vss"}
    nets.update(deck.bus("trim", 6, 0))
    nets.update(deck.bus_nets("code", width, "dc"))
    nets.update(deck.bus("duty", DUTY_BITS, 0))
    nets.update({port: "vdd_dqs" if high else "vss" for port, high in STROBE_TIES.items()})
    unknown = [port for port in bench.ports["dqs_rx"] if port not in nets]
    if unknown:
        raise SpiceError(f"dqs_rx has ports with no stated level in a read: {unknown}")
    body.append(bench.x("dqs", "dqs_rx", nets))
    body.append("Cstat stat vss 1f")
    body += bench.clock_loads("vdd_rx")

    end = START + lead + len(segments) * segment + ui
    name = f"strobe_{inv}"
    vectors = ["v(clk)", "v(clkb)", "v(pad_dqs_t)", "v(pad_dqs_c)"]
    steps = ["option klu", f"tran 2p {end} 0 4p uic", f"wrdata {name}.txt " + " ".join(vectors)]
    bench.run(name, "* strobe path, DRAM source to sampler clocks", body, steps, with_hier=True)
    return bench.wave(name, len(vectors))


def clock_half(bench, inv, duty_nets):
    """dqs_clock on the bench's in and inb with its code lines, and the clock loads."""
    nets = {"in": "in", "inb": "inb", "ck_cal": "vss", "cal": "vss",
            "inv": "vdd_dqs" if inv else "vss", "clk": "clk", "clkb": "clkb",
            "vdd": "vdd_dqs", "vss": "vss"}
    nets.update(deck.bus_nets("code", bench.code_width, "dc"))
    nets.update(duty_nets)
    nets.update({port: "vdd_dqs" if high else "vss" for port, high in STROBE_TIES.items()})
    unknown = [port for port in bench.ports["dqs_clock"] if port not in nets]
    if unknown:
        raise SpiceError(f"dqs_clock has ports with no stated level: {unknown}")
    return [bench.x("clock", "dqs_clock", nets)] + bench.clock_loads("vdd_rx")


def clock_run(bench, inv, codes):
    """The clock half alone (clk_sel, delay lines, clk_buf) from a bench clock,
    parked as the strobe path is, with its code stepping every clock segment."""
    segments = [(value, 0.0) for value in codes]
    lead, segment, ui = bench.clock_lead, bench.clock_segment, bench.ui
    count = int(round((lead + len(segments) * segment) / ui)) + 2
    clock = (np.arange(count) % 2 == 0).astype(int)
    body = bench.supplies(["vdd_dqs", "vdd_rx"])
    for name, low, high in (("in", 0.0, bench.vdd), ("inb", bench.vdd, 0.0)):
        body += [deck.pwl(f"clk_{name}", f"src_{name}", clock, ui, START, low, high, CLOCK_EDGE),
                 f"R{name} src_{name} {name} {BENCH_OHM}", f"Cw_{name} {name} vss {{cwire}}"]
    body += code_sources(bench, segments, lead, segment, bench.clock_advance)
    body += clock_half(bench, inv, deck.bus("duty", DUTY_BITS, 0))

    end = START + lead + len(segments) * segment + ui
    name = f"clock_{inv}"
    vectors = ["v(clk)", "v(clkb)"]
    steps = ["option klu", f"tran 2p {end} 0 4p uic", f"wrdata {name}.txt " + " ".join(vectors)]
    bench.run(name, "* clock half, bench clock to sampler clocks", body, steps, with_hier=True)
    return bench.wave(name, len(vectors))


def duty_run(bench, codes):
    """The clock half at the anchor delay code with the duty code stepping through
    `codes`, each held DUTY_HOLD_UI."""
    period = 2 * bench.ui
    first = START + bench.clock_lead + DUTY_LEAD_UI * bench.ui
    changes = [(first + index * DUTY_HOLD_UI * bench.ui, value)
               for index, value in enumerate(codes)]
    when = first + len(codes) * DUTY_HOLD_UI * bench.ui
    count = int(round((when - START) / bench.ui)) + 2
    clock = (np.arange(count) % 2 == 0).astype(int)
    body = bench.supplies(["vdd_dqs", "vdd_rx"])
    for name, low, high in (("in", 0.0, bench.vdd), ("inb", bench.vdd, 0.0)):
        body += [deck.pwl(f"clk_{name}", f"src_{name}", clock, bench.ui, START, low, high,
                          CLOCK_EDGE),
                 f"R{name} src_{name} {name} {BENCH_OHM}", f"Cw_{name} {name} vss {{cwire}}"]
    body += code_sources(bench, [(ANCHOR_CODE, 0.0)], bench.clock_lead, bench.clock_segment)
    for bit in range(DUTY_BITS):
        points = [(0.0, 0.0)]
        level = 0.0
        for moment, value in changes:
            target = bench.vdd * (duty_pattern(value) >> bit & 1)
            if target != level:
                points += [(moment, level), (moment + CLOCK_EDGE, target)]
                level = target
        points.append((when + period, level))
        body += [pwl_points(f"duty{bit}", f"src_duty{bit}", points),
                 f"Rduty{bit} src_duty{bit} duty{bit} {BENCH_OHM}"]
    body += clock_half(bench, False, deck.bus_nets("duty", DUTY_BITS, "duty"))

    name = "duty"
    vectors = ["v(clk)", "v(clkb)"]
    steps = ["option klu", f"tran 2p {when + period} 0 4p uic",
             f"wrdata {name}.txt " + " ".join(vectors)]
    bench.run(name, "* clock half, duty trim stepping", body, steps, with_hier=True)
    time, data = bench.wave(name, len(vectors))
    return duty_shifts(time, data, bench.vdd, changes, when, bench.ui)


def duty_shifts(time, data, vdd, changes, end, ui):
    """Each sampler clock's rise under every duty code, as its delay from the bench
    clock edge that made it less whole periods; the last rise that left clk_buf
    DUTY_READ_UI or more after the change and before the next one is read."""
    period = 2 * ui
    ends = [moment for moment, _ in changes[1:]] + [end]
    measured = {}
    for (begin, value), stop in zip(changes, ends):
        pair = []
        for sampler in range(2):
            rises = crossings(time, data[:, sampler], vdd / 2, "rise")
            chosen = rises[(rises >= begin + DUTY_READ_UI * ui) & (rises < stop - DUTY_GUARD)]
            if chosen.size == 0:
                raise SpiceError(f"duty code {value}: no {'clkb' if sampler else 'clk'} rise "
                                 "under the code alone")
            launch = START + sampler * ui
            pair.append(float(np.mod(chosen[-1] - launch, period)))
        measured[value] = tuple(pair)
    reference = measured[0] if 0 in measured else None
    if reference is None:
        raise SpiceError("duty table without code 0")
    # keep each sampler on the period of code 0, so no shift wraps past half a period
    return {value: tuple(reference[sampler] + (np.mod(pair[sampler] - reference[sampler]
                                                      + period / 2, period) - period / 2)
                         for sampler in range(2))
            for value, pair in measured.items()}


def delay_line_level(code, bit):
    """Level of dqs_rx control line `bit` for a 7-bit code: binary lines 0..3 for
    the first stage, thermometer lines 4..10 for the upper bits, a load in while low."""
    if bit < 4:
        return not code >> bit & 1
    return not (code >> 4) > bit - 4


def clock_edges(bench, inv, wave):
    """Rising crossings of clk and clkb after START, each checked parked before it."""
    time, data = wave
    edges = []
    for sampler in range(2):
        column = data[:, sampler]
        parked_high = bool(inv ^ sampler)
        level = np.interp(START, time, column) > bench.vdd / 2
        if level != parked_high:
            raise SpiceError(f"strobe inv {inv}: {'clkb' if sampler else 'clk'} not parked "
                             f"{'high' if parked_high else 'low'} before the strobe")
        found = crossings(time, column, bench.vdd / 2, "rise")
        edges.append(found[found > START])
    return edges


def strobe_delays(bench, inv, segments, wave, lead=STROBE_LEAD, segment=STROBE_SEGMENT,
                  advance=0.0, skipped=(0, 0), channel=0.0, ui=UI, lost_edges=False):
    """Clock crossing less launch, per segment and sampler, averaged over edges that
    crossed the pad (channel after launch) once their code and supply had settled
    and arrived before the next change; the channel holds no code.

    The n-th clock edge of a sampler belongs to strobe period n + skipped[sampler],
    since the path may lose its first periods at start-up (first_periods).

    With lost_edges a sampler may also drop edges while the code changes. Each
    segment after the first then counts up to two more lost periods, and takes
    the count that puts its delay within -UI/2 to 3 UI/2 of the segment before,
    because neighbouring codes of the line and the supply step move the delay
    by less than a strobe period. An edge that follows a gap of more than one
    and a half periods is left out, since the line's history moved it by up to
    8 ps at 10 Gb/s and ss_hot.
    """
    result = np.empty((len(segments), 2))
    spread = np.empty((len(segments), 2))
    for sampler, edges in enumerate(clock_edges(bench, inv, wave)):
        count = np.arange(edges.size) + skipped[sampler]
        after_gap = np.diff(edges, prepend=-np.inf) > 3 * ui
        lag = 0
        for index in range(len(segments)):
            begin = START + lead + index * segment
            stop = begin + segment
            paired = None
            for lag in range(lag, lag + 3) if lost_edges and index else (lag,):
                launches = START + (2 * (count + lag) + (inv ^ sampler)) * ui
                valid = (launches + channel >= begin) & (edges < stop - advance - 10e-12)
                if lost_edges:
                    valid &= ~after_gap
                if np.count_nonzero(valid) < 1:
                    continue
                delays = edges[valid] - launches[valid]
                step = np.mean(delays) - result[index - 1, sampler] if index else 0.0
                if not lost_edges or -ui / 2 <= step < 1.5 * ui:
                    paired = delays
                    break
            if paired is None:
                raise SpiceError(f"strobe inv {inv} segment {index}: no edge crossed the whole "
                                 f"path under one code (path longer than the segment)"
                                 + (", or none next to the segment before" if lost_edges else ""))
            result[index, sampler] = float(np.mean(paired))
            spread[index, sampler] = float(np.ptp(paired))
            if spread[index, sampler] > STROBE_SPREAD:
                raise SpiceError(f"strobe inv {inv} segment {index}: edges spread over "
                                 f"{spread[index, sampler] * 1e12:.1f} ps")
    return result, spread


def code_terms(code):
    code = np.asarray(code)
    return np.stack([np.ones_like(code, dtype=float), (code & 15).astype(float),
                     (code >> 4).astype(float)], axis=-1)


def strobe_fit(measured):
    """Delay against code: base + fine * (code & 15) + coarse * (code >> 4), fitted on
    FIT_CODES at inv 0 and shifted by a constant for inv 1; CHECK_CODE is held out."""
    fits = {}
    errors = []
    for sampler in range(2):
        codes = np.array(FIT_CODES)
        values = np.array([measured[(0, code)][sampler] for code in FIT_CODES])
        coefficients, *_ = np.linalg.lstsq(code_terms(codes), values, rcond=None)
        fit_residual = values - code_terms(codes) @ coefficients
        errors += list(np.abs(fit_residual))
        errors.append(abs(measured[(0, CHECK_CODE)][sampler]
                          - code_terms(np.array(CHECK_CODE)) @ coefficients))
        fits[(0, sampler)] = coefficients
        others = [code for (inv, code) in measured if inv == 1]
        shift = np.mean([measured[(1, code)][sampler] - code_terms(np.array(code)) @ coefficients
                         for code in others])
        shifted = coefficients.copy()
        shifted[0] += shift
        fits[(1, sampler)] = shifted
        for code in [code for (inv, code) in measured if inv == 1]:
            errors.append(abs(measured[(1, code)][sampler]
                              - code_terms(np.array(code)) @ shifted))
    table = np.empty((2, 2, 128))
    for (inv, sampler), coefficients in fits.items():
        table[inv, sampler] = code_terms(np.arange(128)) @ coefficients
    return table, float(max(errors))


def channel_delay(bench, wave):
    """DRAM launch to the first differential pad crossing after START."""
    time, data = wave
    rises = crossings(time, data[:, 2] - data[:, 3], 0.0, "rise")
    rises = rises[rises > START]
    if rises.size == 0:
        raise SpiceError("strobe path: the pads never cross after the first launch")
    return float(rises[0] - START)


def first_periods(bench, inv, wave, channel, clock, ui=UI):
    """Strobe periods lost ahead of each sampler's first clock edge.

    The front end (comparator and dqs_buf) between the pad and the clock half
    is shorter than a strobe period, so the first clock edge less the clock
    half's delay at the opening code (clock, one a sampler) and the channel
    falls within one period of its own launch, which names the period.
    """
    skipped = []
    for sampler, edges in enumerate(clock_edges(bench, inv, wave)):
        if edges.size == 0:
            raise SpiceError(f"strobe inv {inv}: no clock edge after the start")
        front = edges[0] - clock[sampler] - channel - START - (inv ^ sampler) * ui
        periods = int(np.floor(front / (2 * ui)))
        if periods < 0:
            raise SpiceError(f"strobe inv {inv}: first clock edge {front * 1e12:.1f} ps ahead "
                             "of its launch through the clock half and channel")
        skipped.append(periods)
    return tuple(skipped)


def lost_periods(path, clock, channel, ui=UI):
    """Strobe periods that the path's first edges lost, from its front end.

    Delays are paired by count after START, so a start-up edge that never
    reaches the clocks makes every later one read a period long. The front
    end (comparator and dqs_buf) lies between the pad and the clock half and
    is shorter than a strobe period, which fixes the count.
    """
    front = np.asarray(path) - channel - np.asarray(clock)
    periods = np.floor(front / (2 * ui))
    if np.any(periods != periods.flat[0]):
        raise SpiceError(f"strobe path: front end of {np.round(front * 1e12, 1)} ps "
                         "spans two strobe periods")
    return int(periods.flat[0])


def inverted_anchor(path, clock):
    """Whole-path delay with inv high at the anchor code, from the run with inv low.

    With inv high each sampler's clock comes from the pad edge that clocks the
    other sampler with inv low, through the same comparator and dqs_buf output,
    and clk_sel then steers it into the other delay line. So the path of sampler
    s is that of sampler 1 - s less its clock half with inv low plus the clock
    half of sampler s with inv high, both from the clock-half runs. In the CI run
    of commit 743d334, which ran both inversions whole, this agreed with the
    whole path to 0.07 ps at every corner.
    """
    low, high = clock[(0, ANCHOR_CODE)], clock[(1, ANCHOR_CODE)]
    return np.array([path[1] - low[1] + high[0], path[0] - low[0] + high[1]])


def composite_delays(path, clock):
    """Whole-path delay at every clock-half code: the anchor's path delay plus the
    clock half's change from the anchor, and its error at the check code."""
    measured = {(inv, value): np.asarray(path[(inv, ANCHOR_CODE)]) + clock[(inv, value)]
                - clock[(inv, ANCHOR_CODE)] for inv in (0, 1) for value in CLOCK_CODES}
    error = float(np.max(np.abs(measured[(0, PATH_CHECK)] - path[(0, PATH_CHECK)])))
    return measured, error


def strobe_path(bench, code):
    """Clock delay against code for both inversions, and its supply sensitivity.

    The delay line is the only part that moves with code, so the whole path
    from the DRAM is run with inv low at the anchor code and the clock half
    alone gives the change with code and inversion. The whole path at
    PATH_CHECK holds the sum to account. The decks run one after the other,
    because measure() runs the other blocks beside them and keeps to two
    simulations at once.
    """
    clock = {}
    segments = [(value, 0.0) for value in CLOCK_CODES]
    for inv in (0, 1):
        delays, _ = strobe_delays(bench, inv, segments, clock_run(bench, inv, CLOCK_CODES),
                                  bench.clock_lead, bench.clock_segment, bench.clock_advance,
                                  ui=bench.ui, lost_edges=bench.lost_edges)
        clock.update({(inv, value): delays[index] for index, value in enumerate(CLOCK_CODES)})

    path = {}
    sensitivity = None
    segments = STROBE_CODES
    wave = strobe_run(bench, 0, segments, code)
    channel = channel_delay(bench, wave)
    lost = first_periods(bench, 0, wave, channel, clock[(0, segments[0][0])], bench.ui)
    delays, _ = strobe_delays(bench, 0, segments, wave, bench.strobe_lead, bench.strobe_segment,
                              skipped=lost, channel=channel, ui=bench.ui,
                              lost_edges=bench.lost_edges)
    steady = [index for index, (_, offset) in enumerate(segments) if not offset]
    if lost_periods([delays[index] for index in steady],
                    [clock[(0, segments[index][0])] for index in steady], channel,
                    bench.ui) != 0:
        raise SpiceError("strobe path: delays paired from the first edge still span whole "
                         "strobe periods")
    for index, (value, offset) in enumerate(segments):
        if offset:
            sensitivity = float(np.mean((delays[index] - path[(0, value)]) / (offset * 1e3)))
        else:
            path[(0, value)] = delays[index]
    if sensitivity is None:
        raise SpiceError("strobe path: no supply step was run")
    path[(1, ANCHOR_CODE)] = inverted_anchor(path[(0, ANCHOR_CODE)], clock)

    measured, composite_error = composite_delays(path, clock)
    table, error = strobe_fit(measured)
    return {"clock_delay": table, "interpolation_error": max(error, composite_error),
            "composite_error": composite_error, "supply_ps_per_mv": sensitivity * 1e12,
            "lost_periods": lost,
            "measured": {f"{inv},{value}": list(map(float, values))
                         for (inv, value), values in path.items()},
            "clock_half": {f"{inv},{value}": list(map(float, values))
                           for (inv, value), values in clock.items()}}


# -----------------------------------------------------------------------------
# All blocks
# -----------------------------------------------------------------------------

def nearest_codes(curves, vdd):
    """pu and pd codes nearest 240 ohm a segment at VDDQ/2, for the benches' own use."""
    grid = curves["grid"]
    result = {}
    for leg, bits in (("pu", legs.PU_BITS), ("pd", legs.PD_BITS)):
        current = code_curves(curves[leg], bits)
        at_half = np.array([np.interp(vdd / 2, grid, row) for row in current])
        ohms = vdd / 2 / at_half
        result[leg] = int(np.argmin(np.abs(ohms - legs.TARGET_OHM)))
        result[f"{leg}_ohm"] = ohms
    return result


def measure(header_text, netlist_text, folder, static=None, timing=True, rate=None):
    """Every block table of one corner, measured on transistors; nothing is read
    from an earlier run.

    static takes the DC tables (Vref, legs, ZQ nodes, comparator transfer) and the
    sampler trim table of a run of the same corner and netlist in this process,
    because a capacitor moves no DC solution and the trim table is read only
    by the logic; the model bench passes them to its run at twice the
    wire load. timing=False leaves out the strobe path and the sampler's
    decision, which only training and the timing margin read; the tables then
    serve the pattern eyes alone.
    """
    started = os.times()
    bench = Bench(header_text, netlist_text, folder, rate)
    if static is not None and static["vdd"] != bench.vdd:
        raise SpiceError("DC tables of another supply cannot be reused")

    # The string is checked first, since every later table reads it. One worker
    # beside the main thread, so two simulations run at most.
    vref = vref_table(bench) if static is None else static["vref"]
    with ThreadPoolExecutor(max_workers=1) as pool:
        if static is None:
            curves = leg_curves(bench)
            nodes = zq_nodes(curves)
            codes = nearest_codes(curves, bench.vdd)
        else:
            curves, nodes, codes = static["curves"], static["nodes"], static["codes"]
        code = {"pu": codes["pu"], "pd": codes["pd"]}
        strobe_job = pool.submit(strobe_path, bench, code) if timing else None
        duty_job = pool.submit(duty_run, bench, DUTY_TABLE_CODES) if timing else None
        if static is None:
            zq_errors = zq_check(bench, nodes)
            dc = comparator_dc(bench, vref["vcal"])
        else:
            zq_errors, dc = static["zq_errors"], static["dc"]
        trim_job = pool.submit(sampler_trim, bench, dc) if static is None else None
        step = comparator_step(bench, dc)
        decision = sampler_decision(bench, dc) if timing else None
        admittance = pad_admittance(bench, code)
        edges = driver_edges(bench, code)
        strobe = strobe_job.result() if timing else None
        duty = duty_job.result() if timing else None
        trims = trim_job.result() if static is None else static["sampler_trim"]

    result = {
        "vdd": bench.vdd, "ui": bench.ui, "start": START, "dram_edge": DRAM_EDGE,
        "vref": vref["vref"], "vcal": vref["vcal"],
        "legs": {"grid": curves["grid"], "pu": curves["pu"], "pd": curves["pd"],
                 "pu_ohm": codes["pu_ohm"], "pd_ohm": codes["pd_ohm"],
                 "nominal": code},
        "zq": {"pu_240": nodes["pu_240"], "pu_open": nodes["pu_open"],
               "pu_short": nodes["pu_short"], "pd_node": nodes["pd_node"],
               "ref_quarter": curves["ref_quarter"], "check_error": zq_errors},
        "comparator": {"inputs": dc["inputs"], "vref_grid": dc["vref_grid"],
                       "transfer": dc["transfer"], "trim_threshold": dc["trim_threshold"],
                       "common_mode": dc["common_mode"], "delay": step["delay"],
                       "tau": step["tau"], "tail_gain": step["tail_gain"],
                       "tail_tau": step["tail_tau"], "hold_tau": step["hold_tau"],
                       "skew_vref": step["skew_vref"],
                       "fall_skew": step["fall_skew"],
                       "fit_rms": step["fit_rms"]},
        "pad": admittance,
        "driver": edges,
        "sampler_trim": trims,
        "static": {"vdd": bench.vdd, "curves": curves, "nodes": nodes, "codes": codes,
                   "zq_errors": zq_errors, "vref": vref, "dc": dc, "sampler_trim": trims},
    }
    if timing:
        sample_time = strobe["clock_delay"] + np.array(decision["decision"])[None, :, None]
        result["sampler"] = decision
        result["strobe"] = {"clock_delay": strobe["clock_delay"], "sample_time": sample_time,
                            "interpolation_error": strobe["interpolation_error"],
                            "supply_ps_per_mv": strobe["supply_ps_per_mv"],
                            "composite_error": strobe["composite_error"],
                            "measured": strobe["measured"], "clock_half": strobe["clock_half"]}
        result["duty"] = {"shift": duty_table(duty), "codes": list(DUTY_TABLE_CODES),
                          "measured": {str(value): list(pair) for value, pair in duty.items()}}
    result["cpu_seconds"] = cpu_since(started)
    return result


def cpu_since(started):
    now = os.times()
    return (now.user - started.user + now.system - started.system
            + now.children_user - started.children_user
            + now.children_system - started.children_system)
