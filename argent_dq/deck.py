# =============================================================================
# deck.py : deck assembly by port name
# =============================================================================

import re
from pathlib import Path

import numpy as np

from . import legs
from .spice import ROOT, SpiceError

HIER = ROOT / "hier"


def subckt_ports(text):
    """Port lists of every .subckt in a netlist text, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    ports = {}
    for line in joined.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            ports[words[1]] = [word for word in words[2:] if "=" not in word]
    return ports


def hier_text(*names):
    parts = []
    for name in names:
        path = HIER / f"{name}.spice"
        if not path.exists():
            raise SpiceError(f"missing hierarchy file {path}")
        parts.append(path.read_text())
    return "\n".join(parts)


def instance(name, subckt, ports, nets):
    """An X line with every port of `subckt` named in `nets`, in port order."""
    if subckt not in ports:
        raise SpiceError(f"no subcircuit {subckt} in the netlists")
    order = ports[subckt]
    missing = [port for port in order if port not in nets]
    extra = [port for port in nets if port not in order]
    if missing or extra:
        raise SpiceError(f"{name} ({subckt}): unconnected {missing}, unknown {extra}")
    return f"X{name} " + " ".join(str(nets[port]) for port in order) + f" {subckt}"


def bus(name, width, value, high="vdd", low="vss"):
    """Static bus bits name[width-1] .. name[0] tied to rails by a code."""
    return {f"{name}[{bit}]": (high if (value >> bit) & 1 else low) for bit in range(width)}


def bus_nets(name, width, prefix):
    return {f"{name}[{bit}]": f"{prefix}{bit}" for bit in range(width)}


def pwl(name, node, bits, ui, start, low, high, edge, ref="0", tail=None):
    """NRZ voltage source; bit k changes at start + k ui with a linear edge."""
    changes = []
    level = 0
    for index, bit in enumerate(bits):
        if int(bit) != level:
            level = int(bit)
            changes.append((start + index * ui, level))
    end = tail if tail is not None else start + len(bits) * ui + 1e-9
    return pwl_changes(name, node, changes, low, high, edge, end, ref)


def grid_changes(bits, start, ui):
    """(time, level) changes of NRZ bits whose bit k starts at start + k ui, from low."""
    bits = np.asarray(bits)
    return [(start + index * ui, int(bits[index])) for index in range(bits.size)
            if int(bits[index]) != (int(bits[index - 1]) if index else 0)]


def pwl_changes(name, node, changes, low, high, edge, end, ref="0"):
    """Two-level voltage source from a list of (time, level) changes, starting low.

    Each change ramps linearly over `edge`, so changes closer than `edge`
    would overlap and are refused.
    """
    points = [(0.0, low)]
    level = 0
    last = None
    for when, target in changes:
        if target not in (0, 1):
            raise SpiceError(f"{name}: level {target} is not 0 or 1")
        if target == level:
            continue
        if when < 0 or (last is not None and when < last + edge):
            raise SpiceError(f"{name}: change at {when:.4e} s overlaps the one before")
        volts = (low, high)
        points.append((when, volts[level]))
        points.append((when + edge, volts[target]))
        level, last = target, when
    if last is not None and end < last + edge:
        raise SpiceError(f"{name}: source ends before its last edge")
    points.append((end, (low, high)[level]))
    text = [f"V{name} {node} {ref} PWL("]
    chunk = []
    for time, volts in points:
        chunk.append(f"{time:.5e} {volts:.5g}")
        if len(chunk) == 6:
            text.append("+ " + " ".join(chunk))
            chunk = []
    if chunk:
        text.append("+ " + " ".join(chunk))
    text.append("+ )")
    return "\n".join(text)


def transient(step, end, max_step, wave, vectors):
    """Control lines of a transient that writes its vectors to `wave`.

    ngspice runs in the deck's own folder, so the waveform path is made
    absolute to keep a relative run folder from landing it one level deeper.
    """
    return ["option klu", f"tran {step} {end} 0 {max_step} uic",
            f"wrdata {Path(wave).resolve()} " + " ".join(vectors)]


def write_file(folder, name, text):
    path = Path(folder) / name
    path.write_text(text)
    return path


def odt_pad(ports, name, pad, pu, pd, supply="vddq"):
    """Pad, ESD and six ODT segments on one predriver.

    In a read the predrivers hold static levels, so one predriver in ODT mode
    holds the gates of all six legs; a write runs the driver with its six.
    """
    nets = {"din": "vss", "oe": "vss", "odt": supply, "vdd": supply, "vss": "vss"}
    nets.update(bus("pu", legs.PU_BITS, pu, supply))
    nets.update(bus("pd", legs.PD_BITS, pd, supply))
    nets.update(bus_nets("pug", 8, f"{name}_pug"))
    nets.update(bus_nets("pdg", 7, f"{name}_pdg"))
    body = [instance(f"pad_{name}", "pad_esd", ports, {"pad": pad, "vss": "vss"}),
            instance(f"odt_{name}", "predrv", ports, nets)]
    for segment in range(legs.SEGMENTS):
        leg = {"pad": pad, "vddq": supply, "vss": "vss"}
        leg.update(bus_nets("pug", 8, f"{name}_pug"))
        leg.update(bus_nets("pdg", 7, f"{name}_pdg"))
        body.append(instance(f"leg_{name}{segment}", "drv_leg", ports, leg))
    body += [f"Cw_{name}_pug{bit} {name}_pug{bit} vss {{cwire}}" for bit in range(8)]
    body += [f"Cw_{name}_pdg{bit} {name}_pdg{bit} vss {{cwire}}" for bit in range(7)]
    return body


def serialiser_drive(vdd, bits, start, ui, edge, source_ohm, launch):
    """ser4's four quarter-rate clocks and four data streams, each through its source.

    Stream j carries bits j, j + 4 and so on. The four streams change together,
    `launch` after the start of each 4 ui period, and the first period starts at
    start - 4 ui, so bits 4m to 4m + 3 are presented from start + (4m - 4) ui +
    launch. Bit k reaches the pad later than start + k ui by the latency of ser4
    and the driver, about 5 ui at 8 Gb/s with a launch of 3 ui, so a bench that
    needs the pad's timing measures it there.
    """
    period = 4 * ui
    groups = len(bits) // 4
    lines = []
    for phase, name in enumerate(["ck0", "ck90", "ck180", "ck270"]):
        lines += [f"Vsrc_{name} src_{name} 0 PULSE(0 {vdd} {phase * ui} {edge}"
                  f" {edge} {period / 2 - edge} {period})",
                  f"R{name} src_{name} {name} {source_ohm}"]
    for lane_bit in range(4):
        stream = bits[lane_bit::4][:groups]
        lines.append(pwl(f"d{lane_bit}", f"src_d{lane_bit}", stream, period,
                         start - period + launch, 0.0, vdd, edge))
        lines.append(f"Rd{lane_bit} src_d{lane_bit} d{lane_bit} {source_ohm}")
    return lines


def transmitter(ports, pad, pu, pd):
    """dq_tx on the serialiser's nets, with oe high and the ZQ codes on its legs."""
    nets = {"d0": "d0", "d1": "d1", "d2": "d2", "d3": "d3", "ck0": "ck0", "ck90": "ck90",
            "ck180": "ck180", "ck270": "ck270", "oe": "vddq", "odt": "vss", "pad": pad,
            "vdd": "vddq", "vss": "vss"}
    nets.update(bus("pu", legs.PU_BITS, pu, "vddq"))
    nets.update(bus("pd", legs.PD_BITS, pd, "vddq"))
    return instance("tx", "dq_tx", ports, nets)
