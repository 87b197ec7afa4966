# =============================================================================
# measure.py : PRBS, bit comparison and eye measurements
# =============================================================================

import numpy as np


class MeasureError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Patterns
# -----------------------------------------------------------------------------

def prbs7(count, state=0x7F):
    """PRBS7, x^7 + x^6 + 1, first bit is the register's top bit."""
    if not 0 < state < 0x80:
        raise MeasureError(f"PRBS7 state {state:#x} must be 1 to 127")
    bits = np.empty(count, dtype=np.int8)
    for index in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        bits[index] = (state >> 6) & 1
        state = ((state << 1) | new) & 0x7F
    return bits


def prbs31(count, state):
    """PRBS31, x^31 + x^28 + 1, first bit is the register's top bit."""
    if not 0 < state < 1 << 31:
        raise MeasureError(f"PRBS31 state {state:#x} must be 1 to 2^31 - 1")
    bits = np.empty(count, dtype=np.int8)
    for index in range(count):
        new = ((state >> 30) ^ (state >> 27)) & 1
        bits[index] = (state >> 30) & 1
        state = ((state << 1) | new) & 0x7FFFFFFF
    return bits


def _as_bits(name, bits):
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0:
        raise MeasureError(f"{name}: no bits")
    if not np.all((bits == 0) | (bits == 1)):
        raise MeasureError(f"{name}: values other than 0 and 1")
    return bits.astype(np.int8)


# -----------------------------------------------------------------------------
# Comparison
# -----------------------------------------------------------------------------

def align(sent, received, max_lag=None):
    """Lag at which `received` best matches `sent`, and its error count.

    received[k] is compared with sent[k + lag].  Every lag that keeps the whole
    received run inside the sent run is tried, and the one with fewest errors
    wins; a tie keeps the smaller lag.
    """
    sent = _as_bits("sent", sent)
    received = _as_bits("received", received)
    spare = sent.size - received.size
    if spare < 0:
        raise MeasureError(f"received {received.size} bits, more than the {sent.size} sent")
    if max_lag is not None:
        spare = min(spare, max_lag)
    best = None
    for lag in range(spare + 1):
        errors = int(np.count_nonzero(sent[lag:lag + received.size] != received))
        if best is None or errors < best[1]:
            best = (lag, errors)
    return best


def compare(sent, received, max_lag=None):
    lag, errors = align(sent, received, max_lag)
    return {"lag": lag, "errors": errors, "bits": int(np.asarray(received).size)}


# -----------------------------------------------------------------------------
# Waveforms
# -----------------------------------------------------------------------------

def _check_wave(time, volts):
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if time.ndim != 1 or time.shape != volts.shape or time.size < 4:
        raise MeasureError("waveform: time and voltage must be equal 1-D arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(volts))):
        raise MeasureError("waveform: values that are not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("waveform: time must rise")
    return time, volts


def crossings(time, volts, level, edge="rise"):
    """Interpolated times where the waveform crosses `level` on `edge`."""
    time, volts = _check_wave(time, volts)
    above = volts > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise MeasureError(f"edge must be rise or fall, not {edge}")
    v0, v1 = volts[index], volts[index + 1]
    return time[index] + (level - v0) / (v1 - v0) * (time[index + 1] - time[index])


def sample(time, volts, instants):
    time, volts = _check_wave(time, volts)
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasureError("sampling instant outside the waveform")
    return np.interp(instants, time, volts)


def slice_bits(time, volts, instants, threshold):
    return (sample(time, volts, instants) > threshold).astype(np.int8)


def delay_estimate(time, volts, bits, ui, start, threshold, span=8):
    """Time at which bit 0 starts at this node, by matching the sliced NRZ.

    Tries every delay on a grid of ui/32 over `span` bit periods after
    `start`, and returns the one whose ideal NRZ of `bits` best matches the
    waveform sliced at `threshold`.
    """
    time, volts = _check_wave(time, volts)
    bits = _as_bits("bits", bits)
    grid = np.arange(time[0], time[-1], ui / 32)
    sliced = (np.interp(grid, time, volts) > threshold).astype(np.int8)
    best = None
    for shift in np.arange(0, 32 * span) * ui / 32:
        index = np.floor((grid - start - shift) / ui).astype(int)
        inside = (index >= 0) & (index < bits.size)
        if np.count_nonzero(inside) < 8 * 32:
            continue
        mismatch = np.count_nonzero(sliced[inside] != bits[index[inside]]) / np.count_nonzero(inside)
        if best is None or mismatch < best[1]:
            best = (start + shift, mismatch)
    if best is None:
        raise MeasureError("waveform too short for the bits given")
    return best[0]


def eye(time, volts, bits, ui, t0, threshold=None, skip=8, steps=128):
    """Pattern eye of a waveform carrying `bits`, bit k starting at t0 + k ui.

    Height is the opening at the decision threshold, twice the smaller of the
    lowest one's and the highest zero's distance from it, at the phase where
    that is largest.  Without a threshold it is taken in the middle of the
    widest vertical opening, where the height is that opening.  Width is the
    span of phases, around the best one, where every one lies above and every
    zero below the threshold.  The first `skip` bits are left out.  Returns
    height in volts (negative when closed), width in UI, the eye centre as a
    time offset into the bit, and the threshold used.
    """
    time, volts = _check_wave(time, volts)
    bits = _as_bits("bits", bits)
    if ui <= 0:
        raise MeasureError("UI must be positive")
    last = int(np.floor((time[-1] - t0) / ui)) - 1
    first = max(skip, int(np.ceil((time[0] - t0) / ui)) + 1)
    count = min(bits.size, last) - first
    if count < 16:
        raise MeasureError(f"only {max(count, 0)} bits inside the waveform")
    index = np.arange(first, first + count)
    label = bits[index] == 1
    if label.all() or not label.any():
        raise MeasureError("eye needs both ones and zeros")

    def opening_at(phase):
        values = np.interp(t0 + index * ui + phase, time, volts)
        return values[label].min(), values[~label].max()

    # Phases run over two UI so that an eye cut by the bit boundary is whole.
    phases = np.arange(-steps // 2, steps + steps // 2) * ui / steps
    low_of_ones = np.empty(phases.size)
    high_of_zeros = np.empty(phases.size)
    for n, phase in enumerate(phases):
        low_of_ones[n], high_of_zeros[n] = opening_at(phase)
    inner = (phases > -ui / 2) & (phases < 1.5 * ui)
    if threshold is None:
        opening = low_of_ones - high_of_zeros
        best = int(np.argmax(np.where(inner, opening, -np.inf)))
        level = 0.5 * (low_of_ones[best] + high_of_zeros[best])
    else:
        level = float(threshold)
        if not np.isfinite(level):
            raise MeasureError("threshold is not finite")
    opening = 2 * np.minimum(low_of_ones - level, level - high_of_zeros)
    best = int(np.argmax(np.where(inner, opening, -np.inf)))
    height = float(opening[best])
    open_at_level = (low_of_ones > level) & (high_of_zeros < level)
    if not open_at_level[best]:
        return {"height": height, "width": 0.0, "centre": float(phases[best]),
                "threshold": float(level)}
    left = best
    while left > 0 and open_at_level[left - 1]:
        left -= 1
    right = best
    while right < phases.size - 1 and open_at_level[right + 1]:
        right += 1
    width = (right - left) / steps
    centre = 0.5 * (phases[left] + phases[right])
    return {"height": height, "width": float(min(width, 1.0)), "centre": float(centre),
            "threshold": float(level)}


def worst_magnitude(values):
    """Largest magnitude among the values, whichever sign it has."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("worst of no values, or of values that are not finite")
    return float(np.max(np.abs(values)))


def wrap_offset(offset, ui):
    """Offset wrapped into -ui/2 .. ui/2."""
    return (offset + ui / 2) % ui - ui / 2
