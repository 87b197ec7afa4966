# =============================================================================
# channel.py : coupled RLGC model and SPICE ladder of the DQ channel
# =============================================================================

import argparse
import math
from dataclasses import dataclass
from functools import cache
from pathlib import Path

import numpy as np
import skrf
from scipy.optimize import lsq_linear, minimize

from argent_dq import spice

# -----------------------------------------------------------------------------
# Stack-up
# -----------------------------------------------------------------------------
# Three lines run side by side: neighbour n1, the DQ bit and neighbour n2.
# Z0, the effective Dk and tan delta hold at F_REF, and Z0 is that of one line
# with its neighbours quiet. The board is a fine-line stripline (20 um by 12 um
# copper on rough foil, planes 55 um apart), so conductor loss dominates and
# its inductive and capacitive coupling are equal. The package routes are
# microstrip on build-up film of Dk 3.8 under solder mask, where inductive
# coupling exceeds capacitive. A stub section hangs open from the node where
# the previous section ends (the plating stub of the DRAM package).

C0     = 299792458.0   # m/s
Z_REF  = 40.0          # ohm, port reference and every termination
F_REF  = 1e9           # Hz
LINES  = ("n1", "dq", "n2")


@dataclass(frozen=True)
class Section:
    name: str
    length: float      # mm
    z0: float          # ohm
    dk: float          # effective relative permittivity
    tan_delta: float
    r_dc: float        # ohm/mm
    r_skin: float      # ohm/mm at F_REF, rising as sqrt(f)
    k_l: float         # mutual over self inductance, adjacent lines
    k_c: float         # mutual over self capacitance, adjacent lines
    stub: bool = False


SECTIONS = (
    #       name          mm     ohm    Dk     tand    Rdc    Rskin  kL     kC
    Section("ctrl_pkg",    4.0,  45.0,  3.20,  0.015,  0.050, 0.300, 0.070, 0.040),
    Section("board",      40.0,  40.0,  3.90,  0.018,  0.072, 0.386, 0.050, 0.050),
    Section("dram_pkg",    3.0,  35.0,  3.20,  0.015,  0.050, 0.280, 0.070, 0.040),
    Section("dram_stub",   1.0,  35.0,  3.20,  0.015,  0.050, 0.280, 0.070, 0.040, stub=True),
    Section("dram_route",  1.0,  35.0,  3.20,  0.015,  0.050, 0.280, 0.070, 0.040),
)

# Djordjevic-Sarkar dielectric, poles spread from 1e4 to 1e12 rad/s
DS_LOW   = 4.0
DS_HIGH  = 12.0

# Ladder cells: fine for the reference model, coarse for SPICE
MODEL_CELL_DELAY  = 0.25e-12   # s
SPICE_CELL_DELAY  = 3e-12      # s

# Rational branches of the SPICE ladder, starting corners before the fit.
# Cells of 6 ps left the crosstalk pulses 10 % off the S-parameters, and three
# dielectric branches missed the loss tangent by 7 % at 4 GHz.
SKIN_CORNERS        = (0.05e9, 0.4e9, 2e9, 10e9, 60e9)   # Hz, parallel R-L
DIELECTRIC_CORNERS  = (0.03e9, 0.3e9, 2e9, 10e9, 40e9)   # Hz, series R-C
FIT_BAND            = (50e6, 20e9)                        # Hz

# Test pulse and crosstalk step
EMF    = 0.70       # V, 0.35 V into a matched load
UI     = 125e-12    # s
EDGE   = 30e-12     # s, 0 to 100 %
START  = 100e-12    # s
SPAN   = 4e-9       # s, compared span of the pulse response


# -----------------------------------------------------------------------------
# Per-unit-length parameters (SI, per metre)
# -----------------------------------------------------------------------------

def delay(section):
    return math.sqrt(section.dk) / C0


def coupling(k, lines):
    """Coupling ratios between lines. Coupling falls off about exponentially
    with spacing, so the second neighbour takes k squared."""
    spacing = np.abs(np.subtract.outer(np.arange(lines), np.arange(lines)))
    return np.where(spacing > 0, k**spacing, 0.0)


def inductance(section, lines=3):
    """External L matrix. The skin effect's internal inductance at F_REF is
    taken out of it, so that the line keeps its Z0 at F_REF."""
    internal = section.r_skin * 1e3 / (2 * math.pi * F_REF)
    self_l = section.z0 * delay(section) - internal
    return self_l * (np.eye(lines) + coupling(section.k_l, lines))


def capacitance(section, lines=3):
    """Maxwell C matrix at F_REF."""
    self_c = delay(section) / section.z0
    return self_c * (np.eye(lines) - coupling(section.k_c, lines))


def resistance(section, freq):
    """Internal impedance R_dc + (1 + j) R_skin sqrt(f / F_REF), whose
    imaginary part is the internal inductance that goes with R ~ sqrt(f)."""
    root = np.sqrt(np.asarray(freq) / F_REF)
    return (section.r_dc + (1 + 1j) * section.r_skin * root) * 1e3


def dispersion(freq):
    """Djordjevic-Sarkar permittivity as eps(f) / eps(F_REF) = 1 + tan_delta * g(f)."""
    def shape(f):
        omega = 2 * np.pi * np.asarray(f)
        return np.log10((10**DS_HIGH + 1j * omega) / (10**DS_LOW + 1j * omega))

    at_ref = shape(F_REF)
    return (shape(freq) - at_ref.real) / -at_ref.imag


def series_impedance(section, freq, lines=3):
    """Z(f) = R(f) + j w L, shape (F, lines, lines)."""
    omega = 2 * np.pi * np.asarray(freq)[:, None, None]
    internal = resistance(section, freq)[:, None, None] * np.eye(lines)
    return internal + 1j * omega * inductance(section, lines)


def shunt_admittance(section, freq, lines=3):
    """Y(f) = G(f) + j w C(f). G = w C tan_delta at F_REF."""
    omega = 2 * np.pi * np.asarray(freq)[:, None, None]
    scale = 1 + section.tan_delta * dispersion(freq)[:, None, None]
    return 1j * omega * capacitance(section, lines) * scale


def impedance(section, freq, lines=3):
    """Characteristic impedance |sqrt(Z / Y)| of the middle line alone."""
    middle = lines // 2
    z = series_impedance(section, [freq], lines)[0, middle, middle]
    y = shunt_admittance(section, [freq], lines)[0, middle, middle]
    return abs(np.sqrt(z / y))


# -----------------------------------------------------------------------------
# Ladder in the frequency domain
# -----------------------------------------------------------------------------

def cell_count(section, cell_delay):
    return max(1, math.ceil(section.length * 1e-3 * delay(section) / cell_delay - 1e-9))


def pi_cell(z, y):
    """ABCD of one pi cell: Y/2, Z, Y/2."""
    unit = np.broadcast_to(np.eye(z.shape[-1]), z.shape)
    zero = np.zeros_like(z)
    half = np.block([[unit, zero], [y / 2, unit]])
    series = np.block([[unit, z], [zero, unit]])
    return half @ series @ half


def section_abcd(section, freq, lines=3, cell_delay=MODEL_CELL_DELAY):
    cells = cell_count(section, cell_delay)
    step = section.length * 1e-3 / cells
    z = series_impedance(section, freq, lines) * step
    y = shunt_admittance(section, freq, lines) * step
    return np.linalg.matrix_power(pi_cell(z, y), cells)


def stub_abcd(section, freq, lines=3, cell_delay=MODEL_CELL_DELAY):
    """Open stub as the shunt admittance C A^-1 at its tee."""
    abcd = section_abcd(section, freq, lines, cell_delay)
    a, c = abcd[:, :lines, :lines], abcd[:, lines:, :lines]
    admittance = c @ np.linalg.inv(a)
    unit = np.broadcast_to(np.eye(lines), admittance.shape)
    return np.block([[unit, np.zeros_like(admittance)], [admittance, unit]])


def abcd_to_network(abcd, frequency, name=""):
    """2N-port from an ABCD matrix, every port referred to Z_REF."""
    lines = abcd.shape[-1] // 2
    a, b = abcd[:, :lines, :lines], abcd[:, :lines, lines:] / Z_REF
    c, d = abcd[:, lines:, :lines] * Z_REF, abcd[:, lines:, lines:]
    inverse = np.linalg.inv(a + b + c + d)
    s21 = 2 * inverse
    s22 = -inverse @ (a - b + c - d)
    s11 = (a + b - c - d) @ inverse
    s12 = ((a + b - c - d) @ s22 + (a - b - c + d)) / 2
    return skrf.Network(frequency=frequency, s=np.block([[s11, s12], [s21, s22]]),
                        z0=Z_REF, name=name)


def model_frequency(stop=100e9, step=25e6):
    return skrf.Frequency(0, stop, int(round(stop / step)) + 1, unit="Hz")


def channel(frequency=None, lines=3, cell_delay=MODEL_CELL_DELAY):
    """Pad-to-pad network: ports 0..lines-1 at the controller, then the DRAM end."""
    frequency = frequency or model_frequency()
    network = None
    for section in SECTIONS:
        build = stub_abcd if section.stub else section_abcd
        part = abcd_to_network(build(section, frequency.f, lines, cell_delay), frequency, section.name)
        network = part if network is None else network ** part
    network.name = "dq_channel" if lines == 3 else "dqs_line"
    return network


def transfer(network, freq, output, source):
    s = network.s[:, output, source]
    return np.interp(freq, network.f, s.real) + 1j * np.interp(freq, network.f, s.imag)


def loss_db(network, freq=4e9):
    """Insertion loss of the DQ line, positive dB."""
    lines = network.nports // 2
    middle = lines // 2
    return -20 * np.log10(abs(transfer(network, freq, lines + middle, middle)))


# -----------------------------------------------------------------------------
# Pulses through the S-parameters
# -----------------------------------------------------------------------------

def trapezoid_spectrum(freq, amplitude, width, edge, start):
    """Fourier transform of a trapezoid, width at 50 % and linear edges."""
    freq = np.asarray(freq)
    centre = start + (edge + width) / 2
    return (amplitude * width * np.sinc(freq * width) * np.sinc(freq * edge)
            * np.exp(-2j * np.pi * freq * centre))


def response(network, output, sources, width=UI, edge=EDGE, start=START, step=1e-12):
    """Voltage at one port when the EMF trapezoid drives the source ports
    through Z_REF and every other port sits in Z_REF.

    The result repeats every 1 / df and is sampled at `step` by zero-padding
    the spectrum."""
    freq = network.f
    spacing = freq[1] - freq[0]
    if abs(freq[0]) > 0 or not np.allclose(np.diff(freq), spacing):
        raise ValueError("response needs a uniform frequency grid from DC")
    gain = sum(network.s[:, output, source] for source in np.atleast_1d(sources)) / 2
    spectrum = trapezoid_spectrum(freq, EMF, width, edge, start) * gain
    points = int(round(1 / (spacing * step)))
    return np.arange(points) * step, np.fft.irfft(spectrum, points) / step


def reference_pulse(network):
    """DQ pulse at the DRAM pad from the S-parameters, over SPAN."""
    lines = network.nports // 2
    middle = lines // 2
    time, wave = response(network, lines + middle, middle)
    keep = time <= SPAN
    return time[keep], wave[keep]


def crosstalk(network):
    """Near- and far-end crosstalk on the DQ line: dB at 4 GHz for one
    neighbour, and peak mV for a 0.35 V step (EMF into Z_REF) with EDGE."""
    lines = network.nports // 2
    near, far = lines // 2, lines + lines // 2
    neighbours = [m for m in range(lines) if m != near]
    figures = {"next_4ghz_db": 20 * np.log10(abs(transfer(network, 4e9, near, neighbours[0]))),
               "fext_4ghz_db": 20 * np.log10(abs(transfer(network, 4e9, far, neighbours[0])))}
    step_width = 10e-9
    for end, port in (("next", near), ("fext", far)):
        for label, sources in (("one", neighbours[:1]), ("both", neighbours)):
            time, wave = response(network, port, sources, width=step_width)
            rising = time < START + step_width / 2
            figures[f"{end}_{label}_mv"] = 1e3 * np.max(np.abs(wave[rising]))
    return figures


def pulse_error_pct(time, wave, reference_time, reference_wave):
    """Largest absolute difference over the reference's peak, in %.

    The wave is interpolated onto the reference's points inside the span
    that both cover."""
    arrays = [np.asarray(x, float) for x in (time, wave, reference_time, reference_wave)]
    for name, values in zip(("time", "wave", "reference time", "reference wave"), arrays):
        if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
            raise ValueError(f"{name} is empty, not one-dimensional or not finite")
    time, wave, reference_time, reference_wave = arrays
    if time.shape != wave.shape or reference_time.shape != reference_wave.shape:
        raise ValueError("a time axis and its wave differ in length")
    if np.any(np.diff(time) <= 0) or np.any(np.diff(reference_time) <= 0):
        raise ValueError("time does not increase")
    inside = (reference_time >= time[0]) & (reference_time <= time[-1])
    if inside.sum() < 2:
        raise ValueError("the waves share no time span")
    peak = np.max(np.abs(reference_wave[inside]))
    if peak == 0:
        raise ValueError("the reference wave is zero")
    error = np.interp(reference_time[inside], time, wave) - reference_wave[inside]
    return 100 * np.max(np.abs(error)) / peak


# -----------------------------------------------------------------------------
# Rational fits for SPICE
# -----------------------------------------------------------------------------

def rational_fit(target, columns, corners, lower):
    """Corners by Nelder-Mead on log f, weights by bounded least squares."""
    freq = np.logspace(math.log10(FIT_BAND[0]), math.log10(FIT_BAND[1]), 200)
    goal = target(freq)

    def solve(log_corners):
        basis = np.array(columns(freq, 10**log_corners)).T
        matrix = np.vstack([basis.real, basis.imag])
        return lsq_linear(matrix, np.concatenate([goal.real, goal.imag]), bounds=(lower, np.inf))

    best = minimize(lambda x: solve(x).cost, np.log10(corners), method="Nelder-Mead",
                    options={"xatol": 1e-4, "fatol": 1e-14, "maxiter": 4000})
    return 10**best.x, solve(best.x).x


@cache
def skin_fit():
    """Branches r_k R_skin || r_k R_skin / (2 pi f_k) in series, which follow
    (1 + j) R_skin sqrt(f / F_REF) over FIT_BAND. Returns (f_k, r_k)."""
    return rational_fit(lambda f: (1 + 1j) * np.sqrt(f / F_REF),
                        lambda f, corners: [1j * f / (1j * f + c) for c in corners],
                        SKIN_CORNERS, 0)


@cache
def dielectric_fit():
    """g(f) ~ a + sum b_k / (1 + j f / f_k). Each line's self capacitance C
    then becomes C (1 + tan_delta a) in parallel with series R-C branches of
    tan_delta b_k C. Returns (f_k, a, b_k)."""
    corners, weights = rational_fit(
        dispersion,
        lambda f, corners: [np.ones_like(f, dtype=complex)] + [1 / (1 + 1j * f / c) for c in corners],
        DIELECTRIC_CORNERS, [-np.inf] + [0] * len(DIELECTRIC_CORNERS))
    return corners, weights[0], weights[1:]


# -----------------------------------------------------------------------------
# SPICE ladder
# -----------------------------------------------------------------------------
# Every cell carries one of the skin branches and every node one of the
# dielectric branches, in turn and scaled by their count. This needs fewer than
# half the elements of a full set on every cell, and a section's R(f) and G(f)
# still hold on average over a few cells.

def number(x):
    return f"{x:.6g}"


def pairs(lines):
    return [(m, n) for m in range(lines) for n in range(m + 1, lines)]


class Ladder:
    """Elements of one pi ladder of coupled lines between named port nodes."""

    def __init__(self, names, start, end, cell_delay=None):
        self.names = names
        self.cell_delay = cell_delay or SPICE_CELL_DELAY
        self.elements = []
        self.shunts = {}
        self.cells = 0
        self.build(tuple(start), tuple(end))

    def build(self, start, end):
        through = sum(cell_count(s, self.cell_delay) for s in SECTIONS if not s.stub)

        def node(index):
            if index == 0:
                return start
            if index == through:
                return end
            return tuple(f"{line}_{index}" for line in self.names)

        index = 0
        for section in SECTIONS:
            count = cell_count(section, self.cell_delay)
            step = section.length * 1e-3 / count
            if section.stub:
                path = [node(index)] + [tuple(f"{line}_s{j}" for line in self.names)
                                        for j in range(1, count + 1)]
                labels = [f"s{j}" for j in range(1, count + 1)]
            else:
                path = [node(j) for j in range(index, index + count + 1)]
                labels = [str(j) for j in range(index + 1, index + count + 1)]
                index += count
            for left, right, label in zip(path, path[1:], labels):
                self.shunt(left, section, step / 2)
                self.series(left, right, section, step, label)
                self.shunt(right, section, step / 2)
        self.write_shunts()

    def series(self, left, right, section, length, label):
        corners, weights = skin_fit()
        branch = self.cells % len(corners)
        self.cells += 1
        resistor = len(corners) * weights[branch] * section.r_skin * 1e3 * length
        inductor = inductance(section, len(self.names)) * length

        for m, line in enumerate(self.names):
            a, b = f"{line}_{label}a", f"{line}_{label}b"
            self.elements += [
                f"L_{line}_{label} {left[m]} {a} {number(inductor[m, m])}",
                f"R_{line}_{label} {a} {b} {number(section.r_dc * 1e3 * length)}",
                f"Rs_{line}_{label} {b} {right[m]} {number(resistor)}",
                f"Ls_{line}_{label} {b} {right[m]} {number(resistor / (2 * math.pi * corners[branch]))}",
            ]
        for m, n in pairs(len(self.names)):
            ratio = inductor[m, n] / math.sqrt(inductor[m, m] * inductor[n, n])
            first, second = self.names[m], self.names[n]
            self.elements.append(f"K_{first}{second}_{label} L_{first}_{label} L_{second}_{label} "
                                 f"{number(ratio)}")

    def shunt(self, nodes, section, length):
        maxwell = capacitance(section, len(self.names)) * length
        mutual = np.diag(np.diag(maxwell)) - maxwell
        ground = np.diag(maxwell) - mutual.sum(axis=1)
        entry = self.shunts.setdefault(nodes, {"ground": 0, "mutual": 0,
                                               "lossy_ground": 0, "lossy_mutual": 0})
        entry["ground"] = entry["ground"] + ground
        entry["mutual"] = entry["mutual"] + mutual
        entry["lossy_ground"] = entry["lossy_ground"] + section.tan_delta * ground
        entry["lossy_mutual"] = entry["lossy_mutual"] + section.tan_delta * mutual

    @staticmethod
    def dielectric(name, first, second, plain_c, lossy_c, branch):
        """C (1 + tan_delta a) with its series R-C branch, between two nodes."""
        corners, plain, weights = dielectric_fit()
        branch_c = len(corners) * weights[branch] * lossy_c
        middle = f"{name}_d"
        return [f"C_{name} {first} {second} {number(plain_c + plain * lossy_c)}",
                f"Cd_{name} {first} {middle} {number(branch_c)}",
                f"Rd_{name} {middle} {second} {number(1 / (2 * math.pi * corners[branch] * branch_c))}"]

    def write_shunts(self):
        # The dispersion scales the whole Maxwell matrix, so every capacitor,
        # to ground and between lines, carries its own dielectric branch.
        corners, _, _ = dielectric_fit()
        for count, (nodes, entry) in enumerate(self.shunts.items()):
            branch = count % len(corners)
            if np.any(entry["ground"] <= 0):
                raise ValueError(f"ground capacitance not positive at {nodes}")
            for m, here in enumerate(nodes):
                self.elements += self.dielectric(here, here, "0", entry["ground"][m],
                                                 entry["lossy_ground"][m], branch)
            for m, n in pairs(len(nodes)):
                self.elements += self.dielectric(f"{nodes[m]}_{nodes[n]}", nodes[m], nodes[n],
                                                 entry["mutual"][m, n], entry["lossy_mutual"][m, n],
                                                 branch)


def stack_up_comment():
    rows = ["* section     mm     ohm    Dk    tand   Rdc/mm  Rskin/mm  kL     kC     cells"]
    for s in SECTIONS:
        rows.append(f"* {s.name:<11} {s.length:5.1f} {s.z0:6.1f} {s.dk:5.2f} {s.tan_delta:6.3f} "
                    f"{s.r_dc:7.3f} {s.r_skin:9.3f} {s.k_l:6.3f} {s.k_c:6.3f} "
                    f"{cell_count(s, SPICE_CELL_DELAY):5d}{'  open stub' if s.stub else ''}")
    return rows


def spice_netlist():
    order = ("dq", "n1", "n2")
    coupled = Ladder(LINES, [f"c_{x}" for x in LINES], [f"d_{x}" for x in LINES]).elements
    single = Ladder(("dqs",), ["c"], ["d"]).elements
    ports = " ".join([f"c_{x}" for x in order] + [f"d_{x}" for x in order])
    return "\n".join([
        "* dq_channel.spice : DQ lane channel as RLGC pi ladders",
        "* Generated by make channel (argent_dq.channel --spice FOLDER) from the",
        "* stack-up of argent_dq/channel.py. Do not edit.",
        "*",
        f"* Cells of {SPICE_CELL_DELAY * 1e12:g} ps or less. Skin effect as parallel R-L branches,",
        "* dielectric loss as series R-C branches beside every capacitor, to",
        "* ground and between lines. Coupling by K and capacitors.",
        f"* Elements: dq_channel {len(coupled)}, dqs_line {len(single)}.",
        "*",
        *stack_up_comment(),
        "",
        f".subckt dq_channel {ports}",
        *coupled,
        ".ends dq_channel",
        "",
        ".subckt dqs_line c d",
        *single,
        ".ends dqs_line",
        "",
    ])


def write_spice(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "dq_channel.spice"
    path.write_text(spice_netlist())
    return path


# -----------------------------------------------------------------------------
# SPICE pulse
# -----------------------------------------------------------------------------

def _terminated(netlist, lines, drive):
    """Channel with the EMF source on the controller end of `drive` and
    Z_REF on every other port."""
    if lines == 3:
        ends = [f"{end}_{line}" for end in "cd" for line in ("dq", "n1", "n2")]
        instance = "Xchannel c_dq c_n1 c_n2 d_dq d_n1 d_n2 dq_channel"
    else:
        ends, drive = ["c_dq", "d_dq"], "dq"
        instance = "Xchannel c_dq d_dq dqs_line"
    source = f"c_{drive}"
    return ([f".include {Path(netlist).resolve()}", f"Rsource src {source} {Z_REF:g}"]
            + [f"R{node} {node} 0 {Z_REF:g}" for node in ends if node != source]
            + [instance])


def pulse_deck(netlist, lines=3, drive="dq"):
    """Pulse deck of dq_channel (lines=3) or dqs_line (lines=1), driven on
    one line; it writes the DQ line's controller and DRAM ends."""
    name = "dq_channel" if lines == 3 else "dqs_line"
    return "\n".join([
        f"* {name} pulse on {drive}, 40 ohm source and loads",
        *_terminated(netlist, lines, drive),
        f"Vpulse src 0 PULSE(0 {EMF} {START:g} {EDGE:g} {EDGE:g} {UI - EDGE:g} 1)",
        spice.control(["save v(c_dq) v(d_dq)", f"tran 1p {SPAN:g} 0 1p",
                       "wrdata pulse.txt v(c_dq) v(d_dq)"]),
        ".end",
        "",
    ])


def _run_pulse(netlist, folder, lines, drive):
    netlist, folder = Path(netlist), Path(folder)
    if not netlist.is_file():
        raise spice.SpiceError(f"missing netlist {netlist}; run make channel")
    result = folder / "pulse.txt"
    if result.exists():
        result.unlink()
    spice.run(pulse_deck(netlist, lines, drive), folder, name="channel_pulse", timeout=600)
    time, values = spice.read_wrdata(result, 2)
    return time, values[:, 0], values[:, 1]


def spice_pulse(netlist, folder, lines=3):
    """Pulse at the DRAM end of the DQ line from the SPICE netlist."""
    time, _, far = _run_pulse(netlist, folder, lines, "dq")
    return time, far


def spice_crosstalk(netlist, folder):
    """Near- and far-end pulses on the DQ line with neighbour n1 driven."""
    return _run_pulse(netlist, folder, 3, "n1")


def reference_crosstalk(network):
    """The same near- and far-end pulses from the S-parameters, over SPAN."""
    lines = network.nports // 2
    middle = lines // 2
    time, near = response(network, middle, 0)
    _, far = response(network, lines + middle, 0)
    keep = time <= SPAN
    return time[keep], near[keep], far[keep]


def ac_deck(netlist, freq):
    """One AC point with 1 V of EMF on the DQ line, every port in Z_REF."""
    return "\n".join([
        f"* dq_channel insertion loss at {freq:g} Hz, 40 ohm ports",
        *_terminated(netlist, 3, "dq"),
        "Vac src 0 DC 0 AC 1",
        spice.control([f"ac lin 1 {freq:g} {freq:g}",
                       "let s21_db = db(2 * v(d_dq))", "print s21_db"]),
        ".end",
        "",
    ])


def spice_loss_db(netlist, folder, freq=4e9):
    """Insertion loss of the DQ line of the SPICE netlist, positive dB."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise spice.SpiceError(f"missing netlist {netlist}; run make channel")
    log = spice.run(ac_deck(netlist, freq), folder, name="channel_ac", timeout=600)
    return -spice.measures(log, ["s21_db"])["s21_db"]


# -----------------------------------------------------------------------------
# Plot
# -----------------------------------------------------------------------------

def plot(path, network=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    network = network or channel()
    lines = network.nports // 2
    middle = lines // 2
    keep = (network.f > 0) & (network.f <= 20e9)
    ghz = network.f[keep] / 1e9

    def db(output, source):
        return 20 * np.log10(np.abs(network.s[keep, output, source]))

    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    axis.plot(ghz, db(lines + middle, middle), label="insertion loss, DQ")
    axis.plot(ghz, db(middle, 0), label="NEXT, one neighbour")
    axis.plot(ghz, db(lines + middle, 0), label="FEXT, one neighbour")
    axis.axvline(4, color="0.6", linewidth=0.8)
    axis.set_xlim(0, 20)
    axis.set_ylim(-70, 0)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("dB, 40 ohm ports")
    axis.grid(True, linewidth=0.4)
    axis.legend(loc="lower left", fontsize=8)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100)
    plt.close(figure)


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="build/venv/bin/python -m argent_dq.channel")
    parser.add_argument("--spice", metavar="FOLDER", help="write FOLDER/dq_channel.spice")
    parser.add_argument("--plot", metavar="PNG", help="plot loss and crosstalk against frequency")
    options = parser.parse_args(argv)

    if options.spice:
        print(f"wrote {write_spice(options.spice)}")
    if options.plot:
        plot(options.plot)
        print(f"wrote {options.plot}")
    if not (options.spice or options.plot):
        network = channel()
        print(f"loss at 4 GHz: {loss_db(network):.3f} dB")
        for key, figure in crosstalk(network).items():
            print(f"{key}: {figure:.2f}")


if __name__ == "__main__":
    main()
