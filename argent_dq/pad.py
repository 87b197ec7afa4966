# =============================================================================
# pad.py : DQ pad impedance, return loss and C_comp
# =============================================================================

from pathlib import Path

import numpy as np

from argent_dq import blocks, channel, deck, legs, spice, tables

# -----------------------------------------------------------------------------
# Constants
# -----------------------------------------------------------------------------

Z0_OHM      = 40.0
RETURN_BAND = (0.1e9, 4.0e9)    # Hz
C_COMP_BAND = (1.0e9, 4.0e9)    # Hz
AC_POINTS   = 79                # linear over RETURN_BAND, 50 MHz apart
READ_LEVEL  = blocks.ODT_LEVEL  # V, pad bias of the read, the eye centre
BAND_SLACK  = 1e-6              # relative, a band edge may sit this far off a point
BIAS_POINTS = 4                 # evenly spaced from 0 V to the read's high level
DROOP       = 10e-3             # V, supply step of the drift figures

ZQ_FILES = ("meta", "zq_pu_node_uv", "zq_pd_node_uv", "trim_shift_uv")


class PadError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Tables for the ZQ loop
# -----------------------------------------------------------------------------

def zq_contents(vdd, vcal, nodes, ref_quarter, trim_threshold):
    """The four tables that the logic's ZQ loop reads, in SI units."""
    return {
        "meta": np.array([vdd, blocks.UI, vcal, ref_quarter], dtype=float),
        "zq_pu_node_uv": np.concatenate([nodes["pu_240"], nodes["pu_open"], nodes["pu_short"]]),
        "zq_pd_node_uv": np.asarray(nodes["pd_node"], dtype=float).reshape(-1),
        "trim_shift_uv": np.asarray(trim_threshold, dtype=float),
    }


def write_zq_tables(values, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    counts = dict(tables.MEM_FILES)
    for name in ZQ_FILES:
        array = np.asarray(values[name], dtype=float)
        if array.size != counts[name] or not np.all(np.isfinite(array)):
            raise PadError(f"{name}: {array.size} values, {counts[name]} expected, or not finite")
        lines = "\n".join(str(int(value)) for value in tables.mem_values(name, array))
        (folder / f"{name}.mem").write_text(lines + "\n")
    return folder


# -----------------------------------------------------------------------------
# Driver impedance from the DC operating point
# -----------------------------------------------------------------------------

def driver_ohm(leg, vddq, pad, current):
    """Ohms of one leg from the current that the pad source takes in (i of the source).

    A pull-up pushes current into the source, a pull-down draws it out, so a
    current of the wrong sign means the other leg is driving and is refused.
    """
    if leg == "pu":
        drop, flow = vddq - pad, current
    elif leg == "pd":
        drop, flow = pad, -current
    else:
        raise PadError(f"unknown leg {leg}")
    if drop <= 0:
        raise PadError(f"{leg}: no voltage across the leg (pad {pad} V, VDDQ {vddq} V)")
    if not np.isfinite(flow) or flow <= 0:
        raise PadError(f"{leg}: pad current {current:.4g} A flows the wrong way or not at all")
    return drop / flow


def _code_check(pu, pd):
    if not 0 <= pu < 1 << legs.PU_BITS or not 0 <= pd < 1 << legs.PD_BITS:
        raise PadError(f"codes pu {pu}, pd {pd} out of range")


def impedance_deck(header_text, netlist_text, pu, pd):
    vdd = spice.corner_value(header_text, "vdd")
    hier = deck.hier_text("dq_drv")
    ports = deck.subckt_ports(netlist_text + hier)
    nets = {"din": "din", "oe": "vdd", "odt": "vss", "pad": "pad", "vdd": "vdd", "vss": "vss"}
    nets.update(deck.bus("pu", legs.PU_BITS, pu))
    nets.update(deck.bus("pd", legs.PD_BITS, pd))
    body = ["* six driver segments, pad held at VDDQ/2", header_text, netlist_text, hier,
            legs.SHUNT, f"Vvdd vdd 0 {vdd}", "Vvss vss 0 0", f"Vdin din 0 {vdd}",
            f"Vpad pad 0 {vdd / 2}", deck.instance("drv", "dq_drv", ports, nets)]
    steps = [f"alter vdin dc={vdd}", "op", "let ipu = i(vpad)", "print ipu",
             "alter vdin dc=0", "op", "let ipd = i(vpad)", "print ipd"]
    return "\n".join(body) + "\n" + spice.control(steps) + ".end\n"


def driver_impedance(header_text, netlist_text, folder, pu, pd):
    """Pull-up and pull-down ohms of the whole driver (dq_drv) at VDDQ/2."""
    pu, pd = int(pu), int(pd)
    _code_check(pu, pd)
    vdd = spice.corner_value(header_text, "vdd")
    log = spice.run(impedance_deck(header_text, netlist_text, pu, pd), folder, "impedance",
                    timeout=600)
    found = spice.measures(log, ["ipu", "ipd"])
    return {"pu": driver_ohm("pu", vdd, vdd / 2, found["ipu"]),
            "pd": driver_ohm("pd", vdd, vdd / 2, found["ipd"])}


# -----------------------------------------------------------------------------
# Supply drift after ZQ
# -----------------------------------------------------------------------------

def supply_header(header_text, vdd):
    """The corner header with its supply moved to vdd, models and temperature kept."""
    try:
        return spice.with_param(header_text, "vdd", vdd)
    except spice.SpiceError as exc:
        raise PadError(str(exc)) from None


def drift_pct(ohm, drooped_ohm):
    """Impedance change in percent when the supply falls by DROOP, codes held."""
    if not (np.isfinite(ohm) and np.isfinite(drooped_ohm)) or ohm <= 0 or drooped_ohm <= 0:
        raise PadError(f"drift of {ohm} to {drooped_ohm} ohm")
    return 100 * (drooped_ohm / ohm - 1)


# -----------------------------------------------------------------------------
# ODT over the read swing
# -----------------------------------------------------------------------------

def channel_dc_ohm():
    """Series resistance of the DQ line at DC, the open stub left out."""
    return sum(section.r_dc * section.length for section in channel.SECTIONS if not section.stub)


def odt_current(curves, code):
    """Current that six ODT segments at pd `code` draw from the pad, on the leg curves' grid."""
    if not 0 <= int(code) < 1 << legs.PD_BITS:
        raise PadError(f"pd code {code} out of range")
    return legs.SEGMENTS * blocks.finger_sum(curves["pd"], int(code))


def read_high_level(grid, current, vdd, source_ohm):
    """Pad voltage of a read's high bit at DC: the DRAM driver at vdd behind
    source_ohm into the ODT whose current against pad voltage is `current`."""
    grid = np.asarray(grid, dtype=float)
    current = np.asarray(current, dtype=float)
    if grid.shape != current.shape or grid.size < 3 or np.any(np.diff(grid) <= 0):
        raise PadError("ODT curve and grid do not match")
    if grid[0] > 0 or source_ohm <= 0 or not np.all(np.isfinite(current)):
        raise PadError("no DC solution for the read's high level")
    excess = (vdd - grid) / source_ohm - current
    if excess[-1] > 0:
        raise PadError(f"the ODT curve ends at {grid[-1]:.4g} V below the read's high level")
    return float(blocks.crossing(grid, excess)[0])


def incremental_ohm(grid, current, level):
    """Small-signal resistance dV/dI of a current curve at `level`."""
    grid = np.asarray(grid, dtype=float)
    if not grid[0] <= level <= grid[-1]:
        raise PadError(f"{level:.4g} V lies outside the curve")
    slope = float(np.interp(level, grid, np.gradient(np.asarray(current, dtype=float), grid)))
    if not np.isfinite(slope) or slope <= 0:
        raise PadError(f"the ODT conducts no more current above {level:.4g} V")
    return 1 / slope


def bias_points(high, count=BIAS_POINTS):
    """Pad levels of the return loss sweep, 0 V to the read's high level, and the eye centre."""
    if not READ_LEVEL < high:
        raise PadError(f"the read's high level {high:.4g} V lies below the eye centre")
    # Keyed by whole millivolts, the figure names' unit, so no two points share a name
    levels = {round(float(level) * 1e3): float(level)
              for level in np.round(np.linspace(0.0, high, count), 4)}
    levels[round(READ_LEVEL * 1e3)] = READ_LEVEL
    return sorted(levels.values())


def worst_loss(losses):
    """The bias level, return loss and frequency of the worst of {level: (dB, Hz)}."""
    if not losses:
        raise PadError("no return loss to judge")
    level = min(losses, key=lambda key: losses[key][0])
    return level, losses[level][0], losses[level][1]


# -----------------------------------------------------------------------------
# Pad admittance in a read
# -----------------------------------------------------------------------------

def read_ac(path):
    """Frequency and complex value of one vector that ngspice's wrdata wrote from an AC run."""
    path = Path(path)
    if not path.exists() or path.stat().st_size == 0:
        raise PadError(f"no AC file {path}")
    try:
        raw = np.loadtxt(path, ndmin=2)
    except ValueError as exc:
        raise PadError(f"garbled AC file {path}: {exc}") from exc
    # A complex vector comes as scale, real and imaginary columns
    if raw.ndim != 2 or raw.shape[1] != 3 or raw.shape[0] < 2 or not np.all(np.isfinite(raw)):
        raise PadError(f"garbled AC file {path}: shape {raw.shape}")
    freq = raw[:, 0]
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise PadError(f"garbled AC file {path}: frequencies do not rise")
    return freq, raw[:, 1] + 1j * raw[:, 2]


def admittance_deck(header_text, netlist_text, wave, pu, pd, vref_code, level=READ_LEVEL):
    """Pad and ESD, six ODT segments and dq_rx on the pad, as in the lane's read."""
    vdd = spice.corner_value(header_text, "vdd")
    hier = deck.hier_text("dq_rx")
    ports = deck.subckt_ports(netlist_text + hier)
    body = ["* DQ pad admittance in a read with ODT on", header_text, netlist_text, hier,
            legs.SHUNT, f"Vvdd vdd 0 {vdd}", "Vvss vss 0 0",
            f"Vs pad 0 DC {level:.6g} AC 1"]
    body += deck.odt_pad(ports, "dq", "pad", pu, pd, "vdd")
    dac = {"vref": "vref", "vcal": "vcal", "vddq": "vdd", "vss": "vss"}
    dac.update(deck.bus("code", 6, vref_code))
    body.append(deck.instance("vref", "vref_dac", ports, dac))

    # The trim codes act inside the comparator and samplers, away from the pad, so they stay at zero
    rx = {"pad": "pad", "vref": "vref", "vcal": "vcal", "cal": "vss", "clk": "vss",
          "clkb": "vss", "rst": "vdd", "rclk": "rclk", "vdd": "vdd", "vss": "vss"}
    rx.update(deck.bus("trim", 6, 0))
    rx.update(deck.bus("rtrim", 5, 0))
    rx.update(deck.bus("ftrim", 5, 0))
    rx.update(deck.bus_nets("q", 4, "q"))
    body.append(deck.instance("rx", "dq_rx", ports, rx))
    body += [f"Cq{bit} q{bit} vss 1f" for bit in range(4)] + ["Crclk rclk vss 1f"]

    low, high = RETURN_BAND
    steps = [f"ac lin {AC_POINTS} {low:.6g} {high:.6g}", f"wrdata {Path(wave).resolve()} i(vs)"]
    return "\n".join(body) + "\n" + spice.control(steps) + ".end\n"


def pad_admittance(header_text, netlist_text, folder, pu, pd, vref_code, level=READ_LEVEL):
    """Admittance looking into the pad biased at `level`: the source's current taken
    out of the pad."""
    pu, pd = int(pu), int(pd)
    _code_check(pu, pd)
    folder = Path(folder)
    wave = folder / "ac.txt"
    wave.unlink(missing_ok=True)
    spice.run(admittance_deck(header_text, netlist_text, wave, pu, pd, int(vref_code), level),
              folder, "admittance", timeout=600)
    freq, current = read_ac(wave)
    return freq, -current


# -----------------------------------------------------------------------------
# Return loss and C_comp
# -----------------------------------------------------------------------------

def _in_band(freq, band):
    freq = np.asarray(freq, dtype=float)
    low, high = band
    if freq.min() > low * (1 + BAND_SLACK) or freq.max() < high * (1 - BAND_SLACK):
        raise PadError(f"sweep {freq.min():.4g} to {freq.max():.4g} Hz does not cover "
                       f"{low:.4g} to {high:.4g} Hz")
    return (freq >= low * (1 - BAND_SLACK)) & (freq <= high * (1 + BAND_SLACK))


def reflection(admittance, z0=Z0_OHM):
    y = np.asarray(admittance) * z0
    return (1 - y) / (1 + y)


def return_loss(freq, admittance, band=RETURN_BAND, z0=Z0_OHM):
    """Worst (smallest) return loss in dB over the band, and the frequency where it falls."""
    freq = np.asarray(freq, dtype=float)
    admittance = np.asarray(admittance)
    inside = _in_band(freq, band)
    if np.any(admittance.real[inside] < 0):
        raise PadError("the pad shows a negative conductance inside the band")
    loss = -20 * np.log10(np.abs(reflection(admittance[inside], z0)))
    worst = int(np.argmin(loss))
    return float(loss[worst]), float(freq[inside][worst])


def c_comp(freq, admittance, band=C_COMP_BAND):
    """Capacitance of the least-squares line through the origin of Im(Y) against omega
    over the band, which weights the upper end where the pad reflects most."""
    freq = np.asarray(freq, dtype=float)
    inside = _in_band(freq, band)
    if np.count_nonzero(inside) < 3:
        raise PadError("fewer than three points inside the C_comp band")
    omega = 2 * np.pi * freq[inside]
    susceptance = np.asarray(admittance).imag[inside]
    value = float(np.sum(omega * susceptance) / np.sum(omega ** 2))
    if value <= 0:
        raise PadError(f"the pad is not capacitive over the band ({value:.4g} F)")
    return value
