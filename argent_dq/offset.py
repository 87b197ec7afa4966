# =============================================================================
# offset.py : mismatch draws, sampler decisions and offset figures
# =============================================================================

import itertools
import math
import re
import subprocess
import threading
from pathlib import Path

import numpy as np

SIGMA_ONE_FIN = 15e-3       # V, threshold sigma of a one-fin transistor
LEVEL_MARGIN  = 0.25        # of vdd, a decision must sit this far from vdd/2


class OffsetError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Mismatch
# -----------------------------------------------------------------------------

def device_sigma(nfin):
    if not nfin > 0:
        raise OffsetError(f"fin count {nfin} must be positive")
    return SIGMA_ONE_FIN / math.sqrt(nfin)


def subckts(text):
    """Lines of every .subckt block, continuation lines joined, by name."""
    joined = re.sub(r"\n\+", " ", text)
    blocks = {}
    name = None
    for line in joined.splitlines():
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            if name is not None:
                raise OffsetError(f"subcircuit {name} has no .ends")
            if len(words) < 2:
                raise OffsetError("a .subckt line names no subcircuit")
            name = words[1]
            if name in blocks:
                raise OffsetError(f"subcircuit {name} is defined twice")
            blocks[name] = [line]
        elif head == ".ends":
            if name is None:
                raise OffsetError(".ends without .subckt")
            blocks[name].append(".ends")
            name = None
        elif name is not None:
            blocks[name].append(line)
    if name is not None:
        raise OffsetError(f"subcircuit {name} has no .ends")
    return blocks


def _fins(line):
    match = re.search(r"\bnfin\s*=\s*\{?\s*([0-9.eE+-]+)\s*\}?", line)
    if not match:
        raise OffsetError(f"transistor without a plain nfin: {line.split()[0]}")
    return float(match.group(1))


def mismatch_copy(netlist_text, name, copy_name, rng):
    """Copy of leaf cell `name` as `copy_name`, every transistor with its own delvtrand.

    Draws follow the order of the transistors in the cell, one normal draw a
    transistor with sigma SIGMA_ONE_FIN / sqrt(nfin). Returns the text and the
    number of transistors touched.
    """
    blocks = subckts(netlist_text)
    if name not in blocks:
        raise OffsetError(f"no subcircuit {name} in the netlist")
    lines = blocks[name]
    header = lines[0].split()
    header[1] = copy_name
    out = [" ".join(header)]
    count = 0
    for line in lines[1:]:
        first = line.split()[0]
        if first[0] in "Nn" and not first.startswith("."):
            if re.search(r"\bdelvtrand\s*=", line, re.I):
                raise OffsetError(f"{name}.{first} carries a delvtrand already")
            shift = rng.normal(0.0, device_sigma(_fins(line)))
            line = f"{line} delvtrand={shift:.6e}"
            count += 1
        elif first[0] in "Xx":
            raise OffsetError(f"{name} is not a leaf cell ({first})")
        elif first[0] in "Mm":
            raise OffsetError(f"{name}.{first}: transistors must start with N")
        out.append(line)
    if count == 0:
        raise OffsetError(f"{name} has no transistor to mismatch")
    return "\n".join(out) + "\n", count


def mismatch_level(level_text, level_name, netlist_text, rng, copy_name):
    """Copy of a SPICE level whose every cell instance has its own mismatched cell.

    Each X line of the level is pointed at a copy of its cell named
    CELL_INSTANCE, drawn in the order of the instances. Cells without
    transistors (resistors and capacitors only) are used as they stand.
    """
    blocks = subckts(level_text)
    if level_name not in blocks:
        raise OffsetError(f"no level {level_name}")
    lines = blocks[level_name]
    header = lines[0].split()
    header[1] = copy_name
    out = [" ".join(header)]
    cells = []
    count = 0
    passive = set()
    for line in lines[1:]:
        words = line.split()
        if words[0][0] in "Xx":
            positional = [word for word in words[1:] if "=" not in word]
            cell = positional[-1]
            try:
                text, touched = mismatch_copy(netlist_text, cell, f"{cell}_{words[0]}", rng)
            except OffsetError as exc:
                if "no transistor" not in str(exc):
                    raise
                passive.add(cell)
            else:
                cells.append(text)
                count += touched
                index = words.index(cell)
                words[index] = f"{cell}_{words[0]}"
                line = " ".join(words)
        elif words[0][0] in "Nn" and not words[0].startswith("."):
            shift = rng.normal(0.0, device_sigma(_fins(line)))
            line = f"{line} delvtrand={shift:.6e}"
            count += 1
        out.append(line)
    return "\n".join(cells + out) + "\n", count


# -----------------------------------------------------------------------------
# Trim codes
# -----------------------------------------------------------------------------

def signed(pattern, width=6):
    codes = 1 << width
    if not 0 <= pattern < codes:
        raise OffsetError(f"trim pattern {pattern} out of range")
    return pattern - codes if pattern >= codes // 2 else pattern


def pattern(code, width=6):
    codes = 1 << width
    if not -codes // 2 <= code < codes // 2:
        raise OffsetError(f"trim code {code} out of range")
    return code % codes


# -----------------------------------------------------------------------------
# Searches of the logic
# -----------------------------------------------------------------------------

class Search:
    def __init__(self, code, error, trials):
        self.code = code
        self.error = error
        self.trials = trials

    def __repr__(self):
        return f"Search(code={self.code}, error={self.error}, trials={self.trials})"


def search(decide, width, signed_code=False, invert=False):
    """Pattern that argent_dq_search settles on, with its end flag and trials.

    decide is a sequence indexed by pattern, or a function of the pattern,
    giving 1 where the sampler reads high. The search works on an offset
    binary u whose reading (after invert) must fall from 1 to 0: it checks
    the lowest and the highest u, then finds the highest u that reads 1 bit
    by bit and settles on the next one. A failed end check keeps that end.
    """
    top = (1 << width) - 1
    flip = 1 << (width - 1) if signed_code else 0
    lookup = decide if callable(decide) else decide.__getitem__
    trials = []

    def reads(u):
        trials.append(u ^ flip)
        value = lookup(u ^ flip)
        if value not in (0, 1, True, False):
            raise OffsetError(f"decision {value!r} at pattern {u ^ flip} is not 0 or 1")
        return int(value) ^ int(invert)

    if not reads(0):
        return Search(flip, True, trials)
    if reads(top):
        return Search(top ^ flip, True, trials)
    best = 0
    for position in reversed(range(width)):
        trial = best | 1 << position
        if reads(trial):
            best = trial
    return Search((top if best == top else best + 1) ^ flip, False, trials)


def mean_code(first, second):
    """floor((first + second) / 2), as the logic's arithmetic shift gives it."""
    return (int(first) + int(second)) >> 1


def comparator_trim(rise, fall, width=6):
    """Comparator pattern at the mean of its searches to each sampler's flip."""
    first = search(rise, width, signed_code=True)
    second = search(fall, width, signed_code=True)
    code = mean_code(signed(first.code, width), signed(second.code, width))
    return pattern(code, width), first, second


def chopped_search(straight, chopped, width, invert):
    """Unsigned code at the mean of a straight and a chopped search.

    With chop high the comparator's inputs are swapped, so the logic inverts
    its reading before the search.
    """
    lookup = chopped if callable(chopped) else chopped.__getitem__
    first = search(straight, width, invert=invert)
    second = search(lambda code: 1 - int(lookup(code)), width, invert=invert)
    return mean_code(first.code, second.code), first, second


# -----------------------------------------------------------------------------
# Sampler flip by successive approximation
# -----------------------------------------------------------------------------

def flip_from_reads(inputs, decisions):
    """Midpoint between the highest input read low and the lowest read high.

    The reads must bracket the flip and agree with one threshold, or the
    call fails.
    """
    inputs = np.asarray(inputs, dtype=float)
    decisions = np.asarray(decisions, dtype=int)
    if inputs.size != decisions.size or inputs.size < 2 or not np.all(np.isfinite(inputs)):
        raise OffsetError("a flip needs as many decisions as inputs, two or more")
    low = inputs[decisions == 0]
    high = inputs[decisions == 1]
    if low.size == 0 or high.size == 0:
        raise OffsetError("the reads do not bracket the flip")
    if low.max() >= high.min():
        raise OffsetError(f"reads low at {low.max():.6g} and high at {high.min():.6g} "
                          "disagree with one threshold")
    return 0.5 * (low.max() + high.min())


def approximate(decide, span, steps, centre=0.0):
    """Flip of decide(input) within span of centre after `steps` decisions, and the reads."""
    low, high = centre - span, centre + span
    inputs, decisions = [], []
    for _ in range(steps):
        middle = 0.5 * (low + high)
        value = int(decide(middle))
        inputs.append(middle)
        decisions.append(value)
        if value:
            high = middle
        else:
            low = middle
    if not 0 in decisions or not 1 in decisions:
        raise OffsetError(f"the flip lies beyond {span * 1e3:g} mV of {centre * 1e3:g} mV")
    return flip_from_reads(inputs, decisions), list(zip(inputs, decisions))


# -----------------------------------------------------------------------------
# Hysteresis sweeps
# -----------------------------------------------------------------------------

def sweep_threshold(inputs, outputs, level):
    """Input at the first crossing of outputs through level along one sweep.

    A sweep that never crosses gives the end of the sweep beyond which the
    threshold lies, flagged as beyond: above the sweep if the output stayed
    below level, below it if the output stayed above.
    """
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    try:
        return crossing(inputs, outputs, level), False
    except OffsetError:
        if inputs.size != outputs.size or inputs.size < 2 or not np.all(np.isfinite(outputs)):
            raise
    return (inputs.min() if outputs[0] > level else inputs.max()), True


def residual(up, down, level):
    """Worst of the rising and falling thresholds of a swept output against level.

    up and down are (inputs, outputs) of a sweep upwards and one downwards.
    Returns the worst and whether it is only a bound at the end of a sweep.
    """
    found = [sweep_threshold(*up, level), sweep_threshold(*down, level)]
    worst = worst_magnitude(value for value, _ in found)
    return worst, any(beyond and value == worst for value, beyond in found)


def common_mode_at(inputs, differential, common):
    """Output common mode where the output differential comes nearest zero."""
    return float(np.asarray(common)[np.argmin(np.abs(np.asarray(differential)))])


# -----------------------------------------------------------------------------
# Decisions and crossings
# -----------------------------------------------------------------------------

def logic_levels(values, vdd):
    """Logic value of each voltage; one near vdd/2 is no decision and fails."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise OffsetError("no decisions, or a decision that is not a number")
    low = values < (0.5 - LEVEL_MARGIN) * vdd
    high = values > (0.5 + LEVEL_MARGIN) * vdd
    if not np.all(low | high):
        bad = np.flatnonzero(~(low | high))
        raise OffsetError(f"undecided level {values[bad[0]]:.3f} V at sample {bad[0]}")
    return high.astype(int)


def sample_at(time, values, instants):
    time = np.asarray(time, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if time.size < 2 or instants.min() < time[0] or instants.max() > time[-1]:
        raise OffsetError("sampling instant outside the waveform")
    return np.interp(instants, time, values)


def crossing(x, y, level=0.0):
    """x at the first crossing of y through level, linearly interpolated."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float) - level
    if x.size != y.size or x.size < 2 or not np.all(np.isfinite(y)):
        raise OffsetError("garbled sweep")
    change = np.flatnonzero(np.sign(y[:-1]) != np.sign(y[1:]))
    if change.size == 0:
        raise OffsetError("no crossing in the sweep")
    k = int(change[0])
    return x[k] + (x[k + 1] - x[k]) * y[k] / (y[k] - y[k + 1])


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def worst_magnitude(values):
    """The value of largest magnitude, sign kept."""
    values = np.asarray(list(values), dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise OffsetError("no values, or a value that is not a number")
    return float(values[np.argmax(np.abs(values))])


def sample_sigma(values):
    values = np.asarray(list(values), dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise OffsetError("a sigma needs two or more finite values")
    return float(np.std(values, ddof=1))


def impedance_error_pct(ohms, target=40.0):
    """Largest impedance error of the legs from target, in percent, sign kept."""
    ohms = np.asarray(list(ohms), dtype=float)
    if ohms.size == 0 or not np.all(np.isfinite(ohms)) or np.any(ohms <= 0):
        raise OffsetError("impedances must be positive numbers")
    return worst_magnitude((ohms / target - 1.0) * 100.0)


# -----------------------------------------------------------------------------
# Static stand-in for predrv
# -----------------------------------------------------------------------------

def _local(port):
    return port.replace("[", "").replace("]", "")


def predrv_static(ports, name="predrv_dc"):
    """Subcircuit with predrv's ports whose finger gates follow its logic at DC.

    pug[0] is the pull-up request (din and oe), pug[k] that request and
    pu[k-1]; pdg[0] is the pull-down request (not din and oe, or odt), pdg[k]
    that request and pd[k-1]. Products of the levels over vdd stand for AND,
    which is exact at the rails.
    """
    names = [_local(port) for port in ports]
    needed = {"din", "oe", "odt", "vdd", "vss"}
    if not needed <= set(names):
        raise OffsetError(f"predrv ports lack {sorted(needed - set(names))}")
    pull_up = sorted((int(n[3:]) for n in names if re.fullmatch(r"pug\d+", n)))
    pull_down = sorted((int(n[3:]) for n in names if re.fullmatch(r"pdg\d+", n)))
    if not pull_up or not pull_down:
        raise OffsetError("predrv ports name no finger gates")

    def level(node):
        return f"(v({node},vss)/v(vdd,vss))"

    up = f"{level('din')}*{level('oe')}"
    down = f"(1-(1-(1-{level('din')})*{level('oe')})*(1-{level('odt')}))"
    lines = [f".subckt {name} " + " ".join(names)]
    for bit in pull_up:
        code = "" if bit == 0 else f"*{level(f'pu{bit - 1}')}"
        lines.append(f"Bpug{bit} pug{bit} vss V = v(vdd,vss)*{up}{code}")
    for bit in pull_down:
        code = "" if bit == 0 else f"*{level(f'pd{bit - 1}')}"
        lines.append(f"Bpdg{bit} pdg{bit} vss V = v(vdd,vss)*{down}{code}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def static_level(block, copy_name, static_name, drop=(), predrv="predrv"):
    """The subcircuit copy_name of block as static_name, for DC only.

    Every predrv copy is replaced by predrv_dc, and the instances named in
    drop are left out. The other instances keep their own mismatched cells.
    """
    blocks = subckts(block)
    if copy_name not in blocks:
        raise OffsetError(f"no subcircuit {copy_name}")
    lines = blocks[copy_name]
    header = lines[0].split()
    header[1] = static_name
    out = [" ".join(header)]
    dropped = set()
    for line in lines[1:]:
        words = line.split()
        if words[0] in drop:
            dropped.add(words[0])
            continue
        if words[0][0] in "Xx" and words[-1].startswith(f"{predrv}_"):
            words[-1] = "predrv_dc"
            line = " ".join(words)
        out.append(line)
    missing = set(drop) - dropped
    if missing:
        raise OffsetError(f"{copy_name} has no instance {sorted(missing)}")
    return "\n".join(out) + "\n"


# -----------------------------------------------------------------------------
# Interactive ngspice
# -----------------------------------------------------------------------------

FATAL = re.compile(r"(^\s*error|fatal|abort|singular matrix.*stopped|timestep too small"
                   r"|no such (vector|file)|could not find|unknown (subckt|model)"
                   r"|simulation\(s\) aborted|could not be simulated)", re.I | re.M)


OP_FAILED = re.compile(r"operating point could not be simulated|op simulation\(s\) aborted"
                       r"|transient op failed", re.I)


class OperatingPointError(OffsetError):
    pass


class Session:
    """One ngspice in pipe mode, fed commands and read up to a marker.

    Every answer is checked for ngspice's error messages, and a command that
    takes longer than `timeout` seconds kills the simulator, so a hung
    operating point fails instead of stalling the bench.
    """

    def __init__(self, text, folder, name, timeout=300):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.name = name
        self.timeout = timeout
        path = self.folder / f"{name}.cir"
        path.write_text(text)
        self.log = open(self.folder / f"{name}.log", "w")
        self.markers = itertools.count()
        try:
            self.process = subprocess.Popen(
                ["ngspice", "-p", path.name], cwd=self.folder, stdin=subprocess.PIPE,
                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        except OSError as exc:
            self.log.close()
            raise OffsetError(f"ngspice did not start: {exc}") from exc
        self.run([])

    def run(self, lines):
        marker = f"@@{self.name}_{next(self.markers)}"
        text = "\n".join(list(lines) + [f"echo {marker}"]) + "\n"
        timer = threading.Timer(self.timeout, self.process.kill)
        timer.start()
        answer = []
        try:
            self.process.stdin.write(text)
            self.process.stdin.flush()
            while True:
                line = self.process.stdout.readline()
                if not line:
                    raise OffsetError(f"{self.name}: ngspice ended; see {self.log.name}")
                self.log.write(line)
                if line.strip() == marker:
                    break
                answer.append(line)
        except BrokenPipeError as exc:
            raise OffsetError(f"{self.name}: ngspice ended; see {self.log.name}") from exc
        finally:
            timer.cancel()
        answer = "".join(answer)
        hit = FATAL.search(answer)
        if hit:
            start = answer.rfind("\n", 0, hit.start()) + 1
            end = answer.find("\n", hit.end())
            line = answer[start:end if end >= 0 else None].strip()
            kind = OperatingPointError if OP_FAILED.search(answer) else OffsetError
            raise kind(f"{self.name}: ngspice reported '{line}'; see {self.log.name}")
        return answer

    def values(self, lines, names):
        """Run lines that print each name, and return the values by name."""
        answer = self.run(list(lines) + ["print " + " ".join(names)])
        return printed(answer, names)

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
                self.process.wait(timeout=30)
            except (BrokenPipeError, subprocess.TimeoutExpired):
                self.process.kill()
                self.process.wait()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()


def printed(text, names):
    """Values of 'name = value' lines; a missing, repeated or garbled one fails."""
    found = {}
    for name in names:
        hits = re.findall(rf"^(?:\w+\.)?{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M)
        if len(hits) != 1:
            raise OffsetError(f"{name} printed {len(hits)} times")
        try:
            value = float(hits[0])
        except ValueError as exc:
            raise OffsetError(f"{name} = {hits[0]} is not a number") from exc
        if not math.isfinite(value):
            raise OffsetError(f"{name} = {hits[0]} is not a number")
        found[name] = value
    return found


def read_sweep(path, columns):
    """Swept input and vectors of a wrdata file; the input must move one way."""
    path = Path(path)
    if not path.exists() or path.stat().st_size == 0:
        raise OffsetError(f"no sweep {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as exc:
        raise OffsetError(f"garbled sweep {path}: {exc}") from exc
    if data.shape[0] < 2 or data.shape[1] != 2 * columns or not np.all(np.isfinite(data)):
        raise OffsetError(f"garbled sweep {path}: shape {data.shape}")
    steps = np.diff(data[:, 0])
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise OffsetError(f"garbled sweep {path}: the input does not move one way")
    return data[:, 0], data[:, 1::2]


MOVE_STEPS = 10
TRIM_STEPS = 40


def path(groups, rest, step):
    """Breakpoints of a sweep path through (level, offset) pairs, in groups.

    Each group starts at rest (a level and offset) with cal high and the trim
    at code 0, moves the trim to the code under test (blend from 0 to 1),
    releases cal, and then runs its segments. A segment (name, level, first,
    last, points) runs linearly from (level, first) to (level, last) in
    `points` steps of `step`, after a short move from wherever the path was.
    Returns the breakpoints as (position, level, offset, cal, blend), each
    segment's range of positions, and each group's starting position.
    """
    points = []
    ranges = {}
    starts = []
    position = 0.0
    for group in groups:
        if points:
            position += MOVE_STEPS * step
        starts.append(position)
        points.append((position, *rest, 1.0, 0.0))
        position += TRIM_STEPS * step
        points.append((position, *rest, 1.0, 1.0))
        position += MOVE_STEPS * step
        points.append((position, *rest, 0.0, 1.0))
        for name, level, first, last, count in group:
            if (level, first) != points[-1][1:3]:
                position += MOVE_STEPS * step
                points.append((position, level, first, 0.0, 1.0))
            begin = position
            position += count * step
            points.append((position, level, last, 0.0, 1.0))
            ranges[name] = (begin, position)
    return points, ranges, starts


def pwl_expression(points, column, variable):
    pairs = ", ".join(f"{row[0]:.6g}, {row[column]:.9g}" for row in points)
    return f"pwl(v({variable}), {pairs})"


def segment(positions, values, bounds, step):
    """Rows of a swept path whose position lies inside bounds."""
    positions = np.asarray(positions, dtype=float)
    inside = (positions >= bounds[0] - step / 4) & (positions <= bounds[1] + step / 4)
    if np.count_nonzero(inside) < 2:
        raise OffsetError(f"the sweep holds no segment {bounds}")
    return [np.asarray(value)[inside] for value in values]


def front_end(block, copy_name, front_name, outputs):
    """copy_name of block as front_name without the transistors that drive outputs."""
    blocks = subckts(block)
    if copy_name not in blocks:
        raise OffsetError(f"no subcircuit {copy_name}")
    lines = blocks[copy_name]
    header = lines[0].split()
    header[1] = front_name
    kept = [" ".join(header)]
    dropped = 0
    for line in lines[1:]:
        words = line.split()
        if words[0][0] in "Nn" and len(words) > 1 and words[1] in outputs:
            dropped += 1
            continue
        kept.append(line)
    if not dropped:
        raise OffsetError(f"{copy_name} has no transistor driving {', '.join(outputs)}")
    return "\n".join(kept) + "\n"


def nodesets(answer):
    """.nodeset lines from ngspice's 'print all' after an operating point.

    Nodes inside the devices (named with #) and branch currents are left out.
    """
    found = re.findall(r"^(\S+) = (\S+)$", answer, re.M)
    lines = []
    for name, value in found:
        if "#" in name or "(" in name:
            continue
        try:
            level = float(value)
        except ValueError as exc:
            raise OffsetError(f"garbled node {name} = {value}") from exc
        if not math.isfinite(level):
            raise OffsetError(f"node {name} = {value} is not a number")
        lines.append(f".nodeset v({name})={level:.6e}")
    if not lines:
        raise OffsetError("the operating point printed no node")
    return lines
