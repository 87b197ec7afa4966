# =============================================================================
# strobe.py : strobe path delay, step and duty-cycle measures
# =============================================================================

import re

import numpy as np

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
