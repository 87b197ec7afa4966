# =============================================================================
# spice.py : ngspice runner for the benches
# =============================================================================

import os
import re
import resource
import subprocess
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
OSDI = PDK_ROOT / "asap7/models/osdi/bsimcmg.osdi"
LIMITS = ROOT / "signoff/argent_dq.limits.toml"


class SpiceError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Corners
# -----------------------------------------------------------------------------

def corners():
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    return {corner["name"]: corner for corner in table["corner"]}


def header(corner_name=None, **overrides):
    """Model and parameter lines of a corner.

    Under signoff the header it wrote is used as it stands, so that the
    benches simulate what signoff states.  Outside signoff the header is
    rebuilt from the locked corner table.
    """
    given = os.environ.get("SIGNOFF_HEADER")
    if given and corner_name in (None, os.environ.get("SIGNOFF_CORNER")):
        text = Path(given).read_text()
    else:
        corner = corners()[corner_name or "tt"]
        model = PDK_ROOT / f"asap7/models/ngspice/7nm_{corner['process'].upper()}.pm"
        lines = [f"* {corner['name']}", f".include {model}", f".temp {corner['temp']}",
                 f".param vdd={corner['vdd']}"]
        lines += [f".param {key}={value}" for key, value in corner["params"].items()]
        text = "\n".join(lines) + "\n"
    for key, value in overrides.items():
        text += f".param {key}={value}\n"
    return text


def corner_value(text, name):
    match = re.search(rf"^\.param\s+{name}\s*=\s*([^\s]+)", text, re.M | re.I)
    if not match:
        raise SpiceError(f"header has no parameter {name}")
    return float(match.group(1))


def with_param(text, name, value):
    """The header with the value of its one .param line for name replaced."""
    pattern = re.compile(rf"^(\.param\s+{name}\s*=\s*)\S+", re.M | re.I)
    if len(pattern.findall(text)) != 1:
        raise SpiceError(f"the header must set {name} exactly once")
    return pattern.sub(lambda match: f"{match.group(1)}{value:.6g}", text)


def cells_netlist(names=None):
    """Leaf-cell subcircuits: signoff's copy under signoff, else build/netlist."""
    given = os.environ.get("SIGNOFF_NETLIST")
    if given:
        return Path(given).read_text()
    names = names or sorted(p.stem for p in (ROOT / "build/netlist").glob("*.spice"))
    parts = []
    for name in names:
        path = ROOT / "build/netlist" / f"{name}.spice"
        if not path.exists():
            raise SpiceError(f"missing netlist {path}; run make netlist")
        parts.append(path.read_text())
    return "\n".join(parts)


# -----------------------------------------------------------------------------
# Running
# -----------------------------------------------------------------------------

FATAL = re.compile(r"(^error|fatal|abort|singular matrix.*stopped|timestep too small"
                   r"|no such (vector|file)|could not find|unknown (subckt|model)"
                   r"|simulation\(s\) aborted|measure .* failed)", re.I | re.M)


def control(lines):
    lines = list(lines)
    # A lone transient keeps only the vectors it writes, which takes about a
    # sixth off a long run and leaves every written value as it was.
    kinds = [line.split()[0] for line in lines]
    if "tran" in kinds and kinds.count("wrdata") == 1 and "save" not in kinds \
            and set(kinds) <= {"option", "tran", "wrdata"}:
        vectors = lines[kinds.index("wrdata")].split()[2:]
        lines.insert(kinds.index("tran"), "save " + " ".join(vectors))
    body = "\n".join(lines)
    return f".control\npre_osdi {OSDI}\nset num_threads=1\n{body}\n.endc\n"


def run(deck, folder, name="deck", timeout=3600):
    """Run one deck in batch mode and return its log; any failure raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.cir"
    log = folder / f"{name}.log"
    path.write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                              text=True, timeout=timeout)
    except subprocess.TimeoutExpired as exc:
        raise SpiceError(f"{path}: ngspice ran past {timeout} s") from exc
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode != 0:
        raise SpiceError(f"{path}: ngspice exit {done.returncode}; see {log}")
    hit = FATAL.search(text)
    if hit:
        raise SpiceError(f"{path}: ngspice reported '{hit.group(0).strip()}'; see {log}")
    return text


def measures(log, names):
    """Values of .meas or print lines 'name = value'; a missing one raises."""
    found = {}
    for name in names:
        match = re.search(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log, re.M)
        if not match:
            raise SpiceError(f"measure {name} missing from the log")
        found[name] = float(match.group(1))
    return found


def read_wrdata(path, columns):
    """Read an ngspice wrdata file of `columns` vectors, as time and values."""
    path = Path(path)
    if not path.exists() or path.stat().st_size == 0:
        raise SpiceError(f"no waveform {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as exc:
        raise SpiceError(f"garbled waveform {path}: {exc}") from exc
    if data.ndim != 2 or data.shape[1] != 2 * columns or not np.all(np.isfinite(data)):
        raise SpiceError(f"garbled waveform {path}: shape {data.shape}")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise SpiceError(f"garbled waveform {path}: time runs backwards")
    return time, data[:, 1::2]


# -----------------------------------------------------------------------------
# Bench output
# -----------------------------------------------------------------------------

def cpu_minutes():
    """User and system time of this process and of every simulator it ran."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


def show(figures):
    """Figures as signoff reads them, one 'name = value' a line."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)
