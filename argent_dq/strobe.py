# =============================================================================
# strobe.py : strobe path delay, step and duty-cycle measures
# =============================================================================

import re

import numpy as np

from . import duty as loop
from .measure import MeasureError, crossings

CODES = 128
GROUP = 16                  # codes a thermometer stage adds


# -----------------------------------------------------------------------------
# Edges and delays
# -----------------------------------------------------------------------------

def rising_edges(time, volts, level):
    return crossings(time, volts, level, "rise")


def trailing_delays(source, response, count, spread=2e-12):
    """Delays from the last `count` source edges to the last `count` response edges.

    Edges are paired from the end of the run, where the strobe has stopped, so
    start-up glitches ahead of the window do not shift the pairing.  A run with
    too few edges, a response that is not later than its source, or delays that
    disagree by more than `spread` is refused.
    """
    source = np.asarray(source, dtype=float)
    response = np.asarray(response, dtype=float)
    if count < 2 or source.size < count or response.size < count:
        raise MeasureError(f"need {count} edges, got {source.size} and {response.size}")
    if not (np.all(np.isfinite(source)) and np.all(np.isfinite(response))):
        raise MeasureError("edge times that are not finite")
    delays = response[-count:] - source[-count:]
    if np.any(delays <= 0):
        raise MeasureError("a response edge comes before its source edge")
    if np.ptp(delays) > spread:
        raise MeasureError(f"delays spread over {np.ptp(delays) * 1e12:.2f} ps")
    return delays


def insertion_delay(source, response, count, spread=2e-12):
    return float(np.mean(trailing_delays(source, response, count, spread)))


def duty_distortion(clock, other, count):
    """Signed duty-cycle distortion of a clock pair, in seconds.

    For each of the last `count` rising edges of `clock` but the final one,
    the spacing to the next rising edge of `other` is taken.  The result is
    its mean less half the mean period of `clock`, so a positive value means
    that `other` rises late.
    """
    clock = np.asarray(clock, dtype=float)
    other = np.asarray(other, dtype=float)
    if count < 3 or clock.size < count:
        raise MeasureError(f"need {count} clock edges, got {clock.size}")
    rises = clock[-count:]
    period = np.diff(rises)
    if np.any(period <= 0) or np.ptp(period) > 0.05 * np.mean(period):
        raise MeasureError("clock period is not steady")
    spacing = []
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = other[(other > start) & (other < stop)]
        if inside.size != 1:
            raise MeasureError(f"{inside.size} edges of the other clock inside one period")
        spacing.append(inside[0] - start)
    return float(np.mean(spacing) - np.mean(period) / 2)


def worst_magnitude(values):
    """Signed value of largest magnitude."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("worst of no values, or of values that are not finite")
    return float(values[np.argmax(np.abs(values))])


def sensitivity(before, after, change):
    if change == 0:
        raise MeasureError("sensitivity over no change")
    return (after - before) / change


# -----------------------------------------------------------------------------
# Delay line figures
# -----------------------------------------------------------------------------

def step_boundaries():
    """Code steps at which the largest fine step can occur.

    Within the binary first stage these are the steps where each bit first
    turns on with every lower bit turning off (0 to 1, 1 to 2, 3 to 4, 7 to
    8), and above it every step that turns on one more thermometer stage while
    the first stage returns to code 0.
    """
    binary = [((1 << bit) - 1, 1 << bit) for bit in range(4)]
    thermometer = [(GROUP * stage - 1, GROUP * stage) for stage in range(1, CODES // GROUP)]
    return binary + thermometer


def step_codes():
    codes = {0, CODES - 1}
    for low, high in step_boundaries():
        codes.update((low, high))
    return sorted(codes)


def line_figures(codes, delays, ui):
    """Range in UI, largest step at the boundaries, and steps that go backwards."""
    codes = [int(code) for code in codes]
    delays = np.asarray(delays, dtype=float)
    if len(codes) != delays.size or len(set(codes)) != len(codes):
        raise MeasureError("codes and delays must pair one to one")
    if not np.all(np.isfinite(delays)):
        raise MeasureError("delays that are not finite")
    table = dict(zip(codes, delays))
    for code in (0, CODES - 1):
        if code not in table:
            raise MeasureError(f"no delay at code {code}")
    steps = []
    for low, high in step_boundaries():
        if low not in table or high not in table:
            raise MeasureError(f"no delay at code {low} or {high}")
        steps.append(table[high] - table[low])
    ordered = np.array([table[code] for code in sorted(table)])
    return {"range_ui": float((table[CODES - 1] - table[0]) / ui),
            "step": float(max(steps)),
            "reversals": int(np.sum(np.diff(ordered) < 0))}


# -----------------------------------------------------------------------------
# Mismatch
# -----------------------------------------------------------------------------

def mismatch_cell(netlist, cell, name, rng, sigma_one_fin):
    """Copy of a subcircuit under a new name with a threshold offset on every transistor.

    Each device gets delvtrand drawn with a sigma of sigma_one_fin over the
    square root of its fin count, in the order the devices are listed.
    """
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s.*?^\.ends\b.*?$", netlist,
                      re.M | re.S | re.I)
    if not match:
        raise MeasureError(f"no subcircuit {cell}")
    lines = match.group(0).splitlines()
    lines[0] = re.sub(rf"^(\.subckt\s+){re.escape(cell)}\b", rf"\g<1>{name}", lines[0],
                      flags=re.I)
    devices = 0
    for index, line in enumerate(lines):
        if line[:1].upper() != "N":
            continue
        fins = re.search(r"\bnfin\s*=\s*([0-9]+)", line)
        if not fins:
            raise MeasureError(f"{cell}: no fin count in '{line.split()[0]}'")
        offset = rng.normal(0.0, sigma_one_fin / np.sqrt(int(fins.group(1))))
        lines[index] = f"{line} delvtrand={offset:.6g}"
        devices += 1
    if devices == 0:
        raise MeasureError(f"{cell} has no transistors")
    return "\n".join(lines) + "\n"


# -----------------------------------------------------------------------------
# Edge matching
# -----------------------------------------------------------------------------

def match_edges(source, response, delay, window):
    """Response edges that no source edge explains, and source edges left without one.

    A response edge is explained when a source edge lies `delay` earlier
    within `window` either way, and each source edge explains at most one.
    Returns {"extra": count, "missing": count}.
    """
    source = np.sort(np.asarray(source, dtype=float))
    response = np.sort(np.asarray(response, dtype=float))
    if delay <= 0 or window <= 0:
        raise MeasureError("delay and window must be positive")
    if not (np.all(np.isfinite(source)) and np.all(np.isfinite(response))):
        raise MeasureError("edge times that are not finite")
    used = np.zeros(source.size, dtype=bool)
    extra = 0
    for edge in response:
        near = np.nonzero(~used & (np.abs(edge - delay - source) <= window))[0]
        if near.size:
            used[near[0]] = True
        else:
            extra += 1
    return {"extra": extra, "missing": int(np.sum(~used))}


# -----------------------------------------------------------------------------
# Duty trim
# -----------------------------------------------------------------------------

DUTY_BITS  = 7
DUTY_CODES = range(-(1 << (DUTY_BITS - 1)), 1 << (DUTY_BITS - 1))


def duty_pattern(code):
    """Bus pattern of a signed duty code, two's complement on duty[6:0]."""
    if isinstance(code, bool) or int(code) != code or int(code) not in DUTY_CODES:
        raise MeasureError(f"duty code {code} outside {DUTY_CODES.start}..{DUTY_CODES.stop - 1}")
    return int(code) & ((1 << DUTY_BITS) - 1)


def duty_bits(code):
    """Bits of the duty bus for a signed code, bit 0 first."""
    pattern = duty_pattern(code)
    return [pattern >> bit & 1 for bit in range(DUTY_BITS)]


def duty_table(measured):
    """Shift of both samplers' instants at every duty code, relative to code 0.

    measured maps a duty code to the (rising, falling) sampler instants there;
    codes between two measured ones are interpolated. Returns an array of
    shape (2, 128), index code + 64, in the unit of the input.
    """
    if not measured or any(code not in measured for code in (0, DUTY_CODES.start,
                                                               DUTY_CODES.stop - 1)):
        raise MeasureError("duty table needs codes 0, -64 and 63")
    codes = sorted(measured)
    for code in codes:
        duty_pattern(code)
    values = np.array([measured[code] for code in codes], dtype=float)
    if values.shape != (len(codes), 2) or not np.all(np.isfinite(values)):
        raise MeasureError("duty table values must be finite pairs")
    values -= values[codes.index(0)]
    every = np.arange(DUTY_CODES.start, DUTY_CODES.stop)
    return np.stack([np.interp(every, codes, values[:, sampler]) for sampler in range(2)])


def seed_table(nominal, deviations):
    """Duty table of one mismatch seed: the nominal table plus the seed's own
    deviation from it, measured at a few codes and interpolated between them.

    deviations maps duty codes to the (rising, falling) deviation there and
    must hold both ends and code 0, where it is zero. The codes should take
    both sides of the carries of bits 5 and 6, since the weights of the lower
    bits move by a tenth of a ps or less under mismatch.
    """
    nominal = np.asarray(nominal, dtype=float)
    if nominal.shape != (2, len(DUTY_CODES)) or not np.all(np.isfinite(nominal)):
        raise MeasureError("nominal duty table must be finite, shape (2, 128)")
    if any(code not in deviations for code in (0, DUTY_CODES.start, DUTY_CODES.stop - 1)):
        raise MeasureError("seed deviations need codes 0, -64 and 63")
    if np.any(np.asarray(deviations[0], dtype=float) != 0.0):
        raise MeasureError("a seed deviation at code 0 must be zero")
    codes = sorted(deviations)
    for code in codes:
        duty_pattern(code)
    values = np.array([deviations[code] for code in codes], dtype=float)
    if values.shape != (len(codes), 2) or not np.all(np.isfinite(values)):
        raise MeasureError("seed deviations must be finite pairs")
    every = np.arange(DUTY_CODES.start, DUTY_CODES.stop)
    return nominal + np.stack([np.interp(every, codes, values[:, sampler])
                               for sampler in range(2)])


def duty_reversals(table):
    """Steps of the falling sampler's shift that go the wrong way, against code.
    A higher code brings clkb forward, so every step must be negative."""
    table = np.asarray(table, dtype=float)
    if table.shape != (2, len(DUTY_CODES)) or not np.all(np.isfinite(table)):
        raise MeasureError("duty table must be finite, shape (2, 128)")
    return int(np.sum(np.diff(table[1]) >= 0))


def largest_duty_step(table):
    table = np.asarray(table, dtype=float)
    return float(np.max(np.abs(np.diff(table[1]))))


# -----------------------------------------------------------------------------
# Read training of the duty code
# -----------------------------------------------------------------------------

def passing(offsets, half):
    return np.abs(np.asarray(offsets, dtype=float)) <= half


def window_codes(offsets, half):
    """First and last code of the passing run of a scan, or None when none pass."""
    inside = np.flatnonzero(passing(offsets, half))
    if inside.size == 0:
        return None
    return int(inside[0]), int(inside[-1])


def train_duty(line, centre, half, skew, table):
    """The read-training loop of the logic (duty.duty_loop) on one seed, with each
    sampler's window an eye of half-width `half` centred on its ideal instant.

    line: rising sampler instant at each delay code, 128 values
    centre: centre of the rising sampler's window; the falling one's is half a
    period later
    skew: falling less rising instant, less half a period, at duty code 0
    table: duty shift of (rising, falling) sampler at every duty code, (2, 128)

    The eye search at duty 0 picks the centre of the delay codes where both
    samplers pass. Returns the codes, the flags raised, the duty codes on either
    side of each edge the loop found and the instants' offsets from their
    window centres. The loop's other decisions follow from these codes when the
    table is monotonic.
    """
    line = np.asarray(line, dtype=float)
    table = np.asarray(table, dtype=float)
    if line.shape != (128,) or table.shape != (2, len(DUTY_CODES)):
        raise MeasureError("training needs 128 delays and a (2, 128) duty table")
    if not (np.all(np.isfinite(line)) and np.all(np.isfinite(table))
            and np.isfinite(centre) and np.isfinite(skew) and half > 0):
        raise MeasureError("training inputs must be finite and the eye open")
    zero = -DUTY_CODES.start
    rising = passing(line + table[0, zero] - centre, half)
    both = np.flatnonzero(rising & passing(line + skew + table[1, zero] - centre, half))
    if both.size == 0:
        return {"flags": ["no delay code where both samplers pass at duty 0"]}
    eye = (int(both[0]) + int(both[-1])) // 2

    read = set()

    def falling(delay):
        return passing(line[delay] + skew + table[1] - centre, half)

    delay, result = loop.duty_loop(rising, eye, falling)
    for edge in (result.early, result.late):
        if edge is not None:
            read.update((edge - 1, edge, edge + 1))
    read = sorted(code for code in read if code in DUTY_CODES)
    if delay is None:
        return {"flags": ["rising sampler fails at the eye centre"], "read": read}
    if result.flag:
        first, last = loop.rising_run(rising, eye)
        if first == 0 or last == len(line) - 1:
            found = ["rising window reaches an end of the delay line"]
        else:
            found = [f"no {name} falling edge within the duty range"
                     for name, edge in (("early", result.early), ("late", result.late))
                     if edge is None]
        return {"flags": found, "delay": delay, "read": read}
    duty = result.duty
    rise = float(line[delay] + table[0, duty + zero] - centre)
    fall = float(line[delay] + skew + table[1, duty + zero] - centre)
    if not (passing(rise, half) and passing(fall, half)):
        return {"flags": ["a sampler fails at the trained codes"], "delay": delay, "read": read}
    return {"flags": [], "delay": delay, "early": result.early, "late": result.late,
            "duty": duty, "read": read,
            "dcd": float(skew + table[1, duty + zero] - table[0, duty + zero]),
            "offsets": (rise, fall)}


def worst_training(line, half, skew, table, anchor, steps):
    """train_duty with the rising window centre at `steps` positions across the
    delay step above `anchor`: the position whose dcd is largest, every flag,
    and the duty codes next to the edges found at any position."""
    if steps < 1 or not 0 <= anchor < 127:
        raise MeasureError("eye positions need at least one step inside the line")
    line = np.asarray(line, dtype=float)
    runs = []
    for step in range(steps):
        centre = line[anchor] + (line[anchor + 1] - line[anchor]) * step / steps
        run = train_duty(line, centre, half, skew, table)
        run["position"] = step
        runs.append(run)
    flags = [f"position {run['position']}: {flag}" for run in runs for flag in run["flags"]]
    trained = [run for run in runs if not run["flags"]]
    worst = max(trained, key=lambda run: abs(run["dcd"])) if trained else runs[0]
    read = sorted({code for run in runs for code in run.get("read", ())})
    return worst, flags, read


def held_out_error(table, measured, fitted):
    """Largest error of a delay table at the measured codes it was not built from."""
    held = [code for code in measured if code not in fitted]
    if not held:
        raise MeasureError("no held-out code")
    values = [abs(float(table[code]) - float(measured[code])) for code in held]
    if not np.all(np.isfinite(values)):
        raise MeasureError("held-out delays that are not finite")
    return float(max(values)), held


def adjacent_steps(relative):
    """Steps of the falling sampler's instant between duty codes read next to each
    other; relative maps a code to its (rising, falling) instants."""
    steps = []
    for code in sorted(relative):
        if code + 1 in relative:
            step = float(relative[code + 1][1] - relative[code][1])
            if not np.isfinite(step):
                raise MeasureError(f"duty step at code {code} is not finite")
            steps.append(step)
    return steps
