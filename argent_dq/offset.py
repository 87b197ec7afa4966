# =============================================================================
# offset.py : mismatch draws, sampler decisions and offset figures
# =============================================================================

import math
import re

import numpy as np

SIGMA_ONE_FIN = 15e-3       # V, threshold sigma of a one-fin transistor
TRIM_CODES    = 64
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

def signed(pattern):
    if not 0 <= pattern < TRIM_CODES:
        raise OffsetError(f"trim pattern {pattern} out of range")
    return pattern - TRIM_CODES if pattern >= TRIM_CODES // 2 else pattern


def pattern(code):
    if not -TRIM_CODES // 2 <= code < TRIM_CODES // 2:
        raise OffsetError(f"trim code {code} out of range")
    return code % TRIM_CODES


def signed_order():
    """Trim patterns from the most negative code to the most positive."""
    return [pattern(code) for code in range(-TRIM_CODES // 2, TRIM_CODES // 2)]


def window(table, width):
    """Signed codes from one below the first to one above the last inside width.

    table holds the cal output differential by trim pattern. A code with no
    value (NaN) counts as inside, so the samplers read it.
    """
    table = np.asarray(table, dtype=float)
    if table.size != TRIM_CODES or np.all(np.isnan(table)) or np.any(np.isinf(table)):
        raise OffsetError("a cal table needs 64 values")
    codes = np.arange(-TRIM_CODES // 2, TRIM_CODES // 2)
    values = np.array([table[pattern(code)] for code in codes])
    inside = codes[np.isnan(values) | (np.abs(values) < width)]
    if inside.size == 0:
        raise OffsetError("no trim code brings the output inside the window")
    return list(range(max(-32, int(inside.min()) - 1), min(31, int(inside.max()) + 1) + 1))


def decisions(table, codes, reads, width):
    """64 decisions by pattern: sampler reads inside the window, the DC sign outside.

    A code where two samplers disagree counts as high. The DC sign stands for
    a read outside the window only if the reads at the window ends agree with
    it and the output beyond each end lies further out than at that end. The
    most negative code must decide high and the most positive low, or the
    trim range does not cover the offset.
    """
    if len(table) != TRIM_CODES:
        raise OffsetError("a cal table needs 64 values")
    if not reads or any(len(read) != len(codes) for read in reads):
        raise OffsetError("every sampler needs one read a code of the window")
    result = [int(value > 0) for value in table]
    for index, code in enumerate(codes):
        result[pattern(code)] = int(max(read[index] for read in reads))
    for index in (0, len(codes) - 1):
        value = table[pattern(codes[index])]
        if abs(value) >= width and any(read[index] != int(value > 0) for read in reads):
            raise OffsetError(f"sampler reads at code {codes[index]} disagree with the DC sign")
    below = [table[pattern(code)] for code in range(-TRIM_CODES // 2, codes[0])]
    above = [table[pattern(code)] for code in range(codes[-1] + 1, TRIM_CODES // 2)]
    if any(value < table[pattern(codes[0])] for value in below) or \
            any(value > table[pattern(codes[-1])] for value in above):
        raise OffsetError("the cal output turns back outside the window")
    if result[pattern(-32)] != 1 or result[pattern(31)] != 0:
        raise OffsetError("the trim range does not cover the offset")
    return result


# Lines that a failed operating point leaves in an ngspice log
OP_FAILURE = re.compile(r"^(Error: Transient op failed|Error: The operating point could not"
                        r"|DC solution failed"
                        r"|Any of the following steps may fail|doAnalyses: OP:|op simulation"
                        r"|Warning: |Note: |Error: no such vector|Error: RHS)", re.I)


def scan_table(log, count, kinds):
    """Printed values of a code scan, by code; a code whose operating point failed is NaN.

    Each code's block starts with 'scan code N', ends at the next block, and
    holds a 'KIND_v = value' line for each kind. A block with a failed
    operating point may hold nothing else than the messages of OP_FAILURE, and
    any other error fails the call.
    """
    blocks = re.split(r"^scan code ", log, flags=re.M)[1:]
    if len(blocks) != count + 1 or blocks[-1].split()[0] != "end":
        raise OffsetError("the code scan is cut short or garbled")
    table = {kind: np.full(count, np.nan) for kind in kinds}
    for code, block in enumerate(blocks[:-1]):
        lines = block.splitlines()
        if lines[0].strip() != str(code):
            raise OffsetError(f"the code scan is out of order at code {code}")
        values = [re.findall(rf"^{kind}_v\s*=\s*([-+0-9.eE]+)\s*$", block, re.M)
                  for kind in kinds]
        failed = re.search(r"op simulation\(s\) aborted|operating point could not"
                           r"|DC solution failed|^\w+_v\s*=\s*[-+]?nan", block, re.M | re.I)
        if failed:
            strange = [line for line in lines[1:] if line.strip() and re.match(r"error", line, re.I)
                       and not OP_FAILURE.match(line.strip())]
            if strange:
                raise OffsetError(f"code {code}: {strange[0]}")
            continue
        if any(len(found) != 1 for found in values):
            raise OffsetError(f"code {code} did not print one value of each kind")
        for kind, found in zip(kinds, values):
            table[kind][code] = float(found[0])
    return table


def search_codes(log, threshold, widths):
    """Codes of the ZQ bisections in an ngspice log, checked against their steps.

    The log holds 'decision NAME CODE VALUE' for every step, the last one
    repeating the code found, and 'code NAME CODE'. A step decides high when
    VALUE lies above threshold. The pull-up (pu) moves down on a high decision,
    any other search moves up. A search that does not follow its steps, or
    ends without a crossing, fails.
    """
    found = {}
    rows = [line.split() for line in log.splitlines()]
    for name, bits in widths.items():
        up_on_high = name == "pu"
        steps = []
        for words in rows:
            if len(words) == 4 and words[:2] == ["decision", name]:
                try:
                    code, value = int(round(float(words[2]))), float(words[3])
                except ValueError as exc:
                    raise OffsetError(f"garbled ZQ step: {' '.join(words)}") from exc
                if not np.isfinite(value):
                    raise OffsetError(f"garbled ZQ step: {' '.join(words)}")
                steps.append((code, int(value > threshold)))
        ends = [words for words in rows if len(words) == 3 and words[:2] == ["code", name]]
        if not steps or len(ends) != 1:
            raise OffsetError(f"no {name} search in the log")
        code = int(round(float(ends[0][2])))
        low, high = 0, 2 ** bits - 1
        for tried, level in steps[:-1]:
            if (level == 1) == up_on_high:
                high = tried
            else:
                low = tried + 1
        if low != code or steps[-1][0] != code or not 0 <= code < 2 ** bits:
            raise OffsetError(f"the {name} search does not follow its steps")
        if (steps[-1][1] == 1) != up_on_high:
            raise OffsetError(f"the {name} search found no crossing by code {code}")
        found[name] = code
    return found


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


def flip_point(inputs, decisions):
    """Input at the first change of decision along a sweep, midway between samples.

    The sweep must start and end on opposite decisions, or its range did not
    reach the threshold and the call fails.
    """
    inputs = np.asarray(inputs, dtype=float)
    decisions = np.asarray(decisions, dtype=int)
    if inputs.size != decisions.size or inputs.size < 2:
        raise OffsetError("a sweep needs as many decisions as inputs, two or more")
    if decisions[0] == decisions[-1]:
        raise OffsetError("the sweep did not cross the threshold")
    index = int(np.flatnonzero(decisions != decisions[0])[0])
    return 0.5 * (inputs[index - 1] + inputs[index])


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
