# =============================================================================
# model.py : pulse-response eye model of the DQ lane
# =============================================================================

import numpy as np
from scipy.signal import fftconvolve
from scipy.special import erfc

from argent_dq import blocks, channel, deck, legs, measure

# -----------------------------------------------------------------------------
# Constants
# -----------------------------------------------------------------------------

DT           = 1e-12        # s, time grid of every waveform
Z_REF        = 40.0         # ohm, DRAM driver, write termination, neighbour ports
DRAM_PAD     = 250e-15      # F
NEIGHBOUR_PAD = 200e-15     # F
RESPONSE_SPAN = 6e-9        # s, kept length of step responses
N1, DQ, N2   = 0, 1, 2      # controller ports; the DRAM end adds 3

SEED_AGGRESSOR_LOW  = 0x2B
SEED_AGGRESSOR_HIGH = 0x55

# Statistical eye. The noise comes from the comparator's .noise run in the
# block tables; the random jitter is assumed, since no run measures it.
BER          = 1e-12
Q_BER        = 7.034        # Gaussian tail at BER 1e-12
JITTER_RMS   = 1.0e-12      # s, random jitter of the sampling instant against the data
SUPPLY_NOISE = 10e-3        # V peak on the strobe path supply, taken as bounded

# Training pattern of the eye-window table
TRAIN_BITS   = 2048
SEED_TRAIN   = (0x5EED0001, 0x5EED0002, 0x5EED0003)
SETTLE_BITS  = 24
LEVELS       = 181          # thresholds 100 mV + k mV at the pad
LEVEL_FIRST  = 0.100        # V

# Board and package skew of the eight DQ bits; fixed values, not measured
BIT_SKEW = np.array([0.0, 4.0, -3.0, 6.0, -5.0, 2.0, -7.0, 3.0]) * 1e-12


class ModelError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Network algebra
# -----------------------------------------------------------------------------

def admittance_matrix(s, z0=Z_REF):
    """Y of an N-port from S referred to z0 at every frequency."""
    unit = np.broadcast_to(np.eye(s.shape[-1]), s.shape)
    # Y = (I - S)(I + S)^-1 / z0, solved on the transposes
    left = (unit + s).transpose(0, 2, 1)
    right = (unit - s).transpose(0, 2, 1)
    return np.linalg.solve(left, right).transpose(0, 2, 1) / z0


def loaded_inverse(y_network, terminations):
    """(Y + diag(terminations))^-1, the port voltages per injected current."""
    matrix = np.array(y_network, dtype=complex)
    index = np.arange(matrix.shape[-1])
    matrix[:, index, index] += terminations
    return np.linalg.inv(matrix)


def interpolate_admittance(freq, measured_freq, measured):
    """Reactive part of a measured pad admittance on the model grid, zero at DC."""
    reactive = measured - measured[0]
    real = np.interp(freq, measured_freq, reactive.real, left=0.0)
    imag = np.interp(freq, measured_freq, reactive.imag, left=0.0)
    # Below the first AC point the admittance is a capacitance.
    low = freq < measured_freq[0]
    imag[low] = reactive.imag[1] * freq[low] / measured_freq[1]
    return real + 1j * imag


def step_response(transfer, freq, edge, amplitude, points):
    """Response to a ramp of `edge` from 0 to `amplitude` starting at t = 0."""
    spacing = freq[1] - freq[0]
    count = int(round(1 / (spacing * DT)))
    # Spectrum of the ramp's slope; its response summed over time is the step.
    slope = amplitude * np.sinc(freq * edge) * np.exp(-1j * np.pi * freq * edge)
    return np.cumsum(np.fft.irfft(transfer * slope, count))[:points]


def edge_response(transfer, freq, wave, points):
    """Response to a measured edge (a waveform that settles) through a transfer."""
    spacing = freq[1] - freq[0]
    count = int(round(1 / (spacing * DT)))
    steps = np.diff(np.concatenate([[wave[0]], wave]))
    spectrum = np.fft.rfft(steps, count)[:freq.size]
    response = np.cumsum(np.fft.irfft(spectrum * transfer, count))[:points]
    return wave[0] * np.real(transfer[0]) + response


def superpose(step, changes, length, start_level=0):
    """Sum of step responses at each transition (time, level), with linear
    weights between grid points for times off the grid."""
    impulses = np.zeros(length)
    level = start_level
    for when, new in changes:
        if new == level:
            continue
        sign = 1.0 if new > level else -1.0
        level = new
        position = when / DT
        index = int(np.floor(position))
        fraction = position - index
        if index + 1 >= length:
            continue
        impulses[index] += sign * (1 - fraction)
        impulses[index + 1] += sign * fraction
    return settled_sum(impulses, step, length)


def superpose_edges(rise, fall, changes, length):
    """Write waveform: rising and falling edge responses at each transition."""
    rises = np.zeros(length)
    falls = np.zeros(length)
    level = 0
    for when, new in changes:
        if new == level:
            continue
        level = new
        index = int(round(when / DT))
        if index >= length:
            continue
        (rises if new else falls)[index] += 1.0
    return settled_sum(rises, rise, length) + settled_sum(falls, fall, length)


def settled_sum(impulses, step, length):
    """Impulses convolved with a step response that holds its last value."""
    if not np.any(impulses):
        return np.zeros(length)
    slope = np.diff(np.asarray(step, dtype=float), prepend=0.0)
    return np.cumsum(fftconvolve(impulses, slope)[:length])


# -----------------------------------------------------------------------------
# Comparator
# -----------------------------------------------------------------------------

def static_output(state, volts, vref, shift=0.0):
    """Measured DC transfer of rx_comp, bilinear in Vref, with an input-referred shift."""
    block = state["comparator"]
    return blocks.comparator_output(block["transfer"], block["inputs"], block["vref_grid"],
                                    np.asarray(volts) - shift, vref)


def comparator(state, pad, vref, shift=0.0):
    """outp - outn: the held input through the static transfer with saturation,
    then the measured delays, pole and tail."""
    block = state["comparator"]
    high, low = blocks.knees(block["transfer"], block["inputs"], block["vref_grid"], vref)
    held = blocks.held_input(np.asarray(pad, dtype=float) - shift, high, low, block["hold_tau"],
                             DT)
    static = blocks.comparator_output(block["transfer"], block["inputs"], block["vref_grid"],
                                      held, vref)
    skew = float(np.interp(vref, block["skew_vref"], block["fall_skew"]))
    return blocks.output_response(static, block["delay"], block["tau"], block["tail_gain"],
                                  block["tail_tau"], DT, skew)


def gain_at_threshold(state, vref, shift=0.0):
    inputs = np.linspace(vref - 5e-3, vref + 5e-3, 11) + shift
    out = static_output(state, inputs, vref, shift)
    return float(np.polyfit(inputs, out, 1)[0])


# -----------------------------------------------------------------------------
# Build
# -----------------------------------------------------------------------------

def _six(curves, bits, code, volts, grid):
    current = curves[0] + sum(curves[bit + 1] - curves[0] for bit in range(bits) if code >> bit & 1)
    return legs.SEGMENTS * np.interp(volts, grid, current)


def build(block_tables, timing=True):
    """Model state from one corner's block tables: the coupled channel as an
    admittance matrix and the pad's measured reactive admittance. Responses for
    a pair of leg codes are made when first asked for. timing=False builds from
    tables without the strobe path and sampler, for the pattern eyes alone."""
    tables = block_tables
    needed = ("vdd", "vref", "vcal", "legs", "zq", "comparator", "pad", "driver")
    if timing:
        needed += ("sampler", "strobe")
    for key in needed:
        if key not in tables:
            raise ModelError(f"block tables lack {key}")
    vdd = float(tables["vdd"])
    ui = float(tables["ui"])

    network = channel.channel()
    freq = network.f
    y_network = admittance_matrix(network.s)
    omega = 2 * np.pi * freq
    pad = tables["pad"]
    reactive = interpolate_admittance(freq, pad["freq"], pad["admittance"])

    state = {"vdd": vdd, "ui": ui, "start": float(tables["start"]),
             "dram_edge": float(tables["dram_edge"]), "freq": freq, "y_network": y_network,
             "reactive": reactive, "omega": omega, "tables": tables,
             "comparator": tables["comparator"], "points": int(round(RESPONSE_SPAN / DT)),
             "responses": {}, "eye_window": None}
    return state


def responses(state, codes):
    """Step responses for the legs' codes, cached in the state."""
    key = (int(codes["pu"]), int(codes["pd"]))
    if key in state["responses"]:
        return state["responses"][key]
    tables = state["tables"]
    leg = tables["legs"]
    grid = leg["grid"]
    vdd = state["vdd"]
    freq, omega = state["freq"], state["omega"]
    points = state["points"]

    # Read: DRAM sources into the channel, ODT and pad at the controller
    odt = _six(leg["pd"], legs.PD_BITS, key[1], blocks.ODT_LEVEL, grid) / blocks.ODT_LEVEL
    terminations = np.empty((freq.size, 6), dtype=complex)
    terminations[:, [N1, N2]] = (1 / Z_REF + 1j * omega * NEIGHBOUR_PAD)[:, None]
    terminations[:, DQ] = odt + state["reactive"]
    terminations[:, 3:] = (1 / Z_REF + 1j * omega * DRAM_PAD)[:, None]
    inverse = loaded_inverse(state["y_network"], terminations)
    read = {name: step_response(inverse[:, DQ, 3 + port] / Z_REF, freq, state["dram_edge"], vdd,
                                points)
            for name, port in (("dq", DQ), ("n1", N1), ("n2", N2))}

    # Write: Norton driver at the controller pad, measured into 40 ohm
    driver = tables["driver"]
    high = driver["high"]
    up = -np.gradient(_six(leg["pu"], legs.PU_BITS, key[0], grid, grid), grid)
    down = np.gradient(_six(leg["pd"], legs.PD_BITS, key[1], grid, grid), grid)
    conductance = 0.5 * (np.interp(high, grid, up) + np.interp(0.0, grid, down))
    source = conductance + state["reactive"]
    terminations = np.empty((freq.size, 6), dtype=complex)
    terminations[:, [N1, N2]] = (1 / Z_REF + 1j * omega * NEIGHBOUR_PAD)[:, None]
    terminations[:, DQ] = source
    terminations[:, 3:] = (1 / Z_REF + 1j * omega * DRAM_PAD)[:, None]
    inverse = loaded_inverse(state["y_network"], terminations)
    through = inverse[:, 3 + DQ, DQ] * (source + 1 / Z_REF)
    # Edges were measured at the bench's own codes; another pull-up code scales
    # the swing as its DC level into 40 ohm does.
    nominal = tables["legs"]["nominal"]["pu"]
    levels = [blocks.crossing(grid, _six(leg["pu"], legs.PU_BITS, code, grid, grid) - grid / Z_REF)[0]
              for code in (key[0], nominal)]
    span = (driver["high"] - driver["low"]) * levels[0] / levels[1]
    rise = (driver["rise"] - driver["rise"][0]) / (driver["rise"][-1] - driver["rise"][0]) * span
    fall = (driver["fall"] - driver["fall"][0]) / (driver["fall"][0] - driver["fall"][-1]) * span
    write = {"rise": edge_response(through, freq, rise, points),
             "fall": edge_response(through, freq, fall, points)}
    for name, port in (("n1", N1), ("n2", N2)):
        write[name] = step_response(inverse[:, 3 + DQ, port] / Z_REF, freq, state["dram_edge"],
                                    vdd, points)
    write["low"] = driver["low"] * float(np.real(through[0]))
    result = {"read": read, "write": write, "odt_ohm": 1 / odt, "driver_ohm": 1 / conductance}
    state["responses"][key] = result
    return result


# -----------------------------------------------------------------------------
# Waveforms
# -----------------------------------------------------------------------------

def default_aggressors(count):
    return (measure.prbs7(count, SEED_AGGRESSOR_LOW), measure.prbs7(count, SEED_AGGRESSOR_HIGH))


def read_pad(state, codes, changes, aggressors, length):
    """DQ pad voltage for DRAM transitions of DQ and both neighbours."""
    response = responses(state, codes)["read"]
    start, ui = state["start"], state["ui"]
    pad = superpose(response["dq"], changes, length)
    for name, bits in zip(("n1", "n2"), aggressors):
        pad += superpose(response[name], deck.grid_changes(bits, start, ui), length)
    return pad


def write_dram(state, codes, bits, aggressors, length):
    response = responses(state, codes)["write"]
    start, ui = state["start"], state["ui"]
    dram = response["low"] + superpose_edges(response["rise"], response["fall"],
                                             deck.grid_changes(bits, start, ui), length)
    for name, other in zip(("n1", "n2"), aggressors):
        dram += superpose(response[name], deck.grid_changes(other, start, ui), length)
    return dram


def trim_shift(state, code):
    threshold = state["tables"]["comparator"]["trim_threshold"]
    return float(threshold[int(code)] - threshold[0])


# -----------------------------------------------------------------------------
# Eyes
# -----------------------------------------------------------------------------

def pattern_eyes(state, codes, patterns, aggressors=None):
    """Read eye at the comparator output and write eye at the DRAM pad, measured
    on the model's waveforms exactly as the lane measures its own."""
    start, ui = state["start"], state["ui"]
    vref = float(state["tables"]["vref"][int(codes["vref"])])
    shift = trim_shift(state, codes["trim"][0])

    read = patterns["read"]
    grid_bits = np.asarray(read["grid"])
    head = grid_bits[:read["compared_stop"]]
    changes = read.get("changes") or deck.grid_changes(grid_bits, start, ui)
    length = int(round((start + (grid_bits.size + 4) * ui) / DT))
    time = np.arange(length) * DT
    others = aggressors["read"] if aggressors else default_aggressors(grid_bits.size)
    pad = read_pad(state, codes, changes, others, length)
    diff = comparator(state, pad, vref, shift)
    t0 = measure.delay_estimate(time, diff, head, ui, start, 0.0)
    read_eye = measure.eye(time, diff, head, ui, t0, threshold=0.0, skip=read["compared_start"])

    write = patterns["write"]
    bits = np.asarray(write["bits"])
    length = int(round((start + (bits.size + 4) * ui) / DT))
    time = np.arange(length) * DT
    others = aggressors["write"] if aggressors else default_aggressors(bits.size)
    dram = write_dram(state, codes, bits, others, length)
    preamble = bits[:write["compared_start"]]
    t0 = measure.delay_estimate(time, dram, preamble, ui, start, state["vdd"] / 4)
    trained = measure.eye(time, dram, preamble, ui, t0, skip=write.get("preamble_skip", 8))
    head = bits[:write["compared_stop"]]
    write_eye = measure.eye(time, dram, head, ui, t0, threshold=trained["threshold"],
                            skip=write["compared_start"])
    return {"read_eye_mv": read_eye["height"] * 1e3, "read_eye_ui": read_eye["width"],
            "write_eye_mv": write_eye["height"] * 1e3, "write_eye_ui": write_eye["width"],
            "write_threshold_mv": trained["threshold"] * 1e3}


def training_output(state, codes, vref, shift=0.0):
    """Comparator output for the training pattern and its bits."""
    start, ui = state["start"], state["ui"]
    bits = measure.prbs31(TRAIN_BITS, SEED_TRAIN[0])
    others = tuple(measure.prbs31(TRAIN_BITS, seed) for seed in SEED_TRAIN[1:])
    length = int(round((start + (TRAIN_BITS + 8) * ui) / DT))
    key = ("train_pad", int(codes["pu"]), int(codes["pd"]))
    if key not in state["responses"]:
        state["responses"][key] = read_pad(state, codes, deck.grid_changes(bits, start, ui), others,
                                           length)
    pad = state["responses"][key]
    return bits, comparator(state, pad, vref, shift)


def decision_matrix(state, out, first, columns):
    """out at START + k UI + first + j DT for every trained bit k and offset j."""
    start, ui = state["start"], state["ui"]
    per_bit = int(round(ui / DT))
    base = int(round((start + first) / DT)) + np.arange(SETTLE_BITS, TRAIN_BITS) * per_bit
    index = base[:, None] + np.arange(columns)[None, :]
    if index.max() >= out.size:
        raise ModelError("training waveform too short for the decision window")
    return out[index]


def open_window(ones_low, zeros_high, first):
    """Widest run of offsets where ones stay above and zeros below the margin; (lo, hi)
    in seconds, lo > hi when closed."""
    good = (ones_low > 0) & (zeros_high < 0)
    opening = np.minimum(ones_low, -zeros_high)
    best = int(np.argmax(opening))
    if not good[best]:
        return first + best * DT + DT, first + best * DT
    left = best
    while left > 0 and good[left - 1]:
        left -= 1
    right = best
    while right < good.size - 1 and good[right + 1]:
        right += 1
    return first + left * DT, first + right * DT


def data_delay(state, codes, vref):
    """Offset from a bit's DRAM launch to the middle of its comparator output eye."""
    ui = state["ui"]
    bits, out = training_output(state, codes, vref)
    columns = int(round(6 * ui / DT))
    matrix = decision_matrix(state, out, 0.0, columns)
    label = bits[SETTLE_BITS:TRAIN_BITS] == 1
    opening = np.minimum(matrix[label].min(axis=0), -matrix[~label].max(axis=0))
    return float(np.argmax(opening) * DT)


def eye_windows(state, codes):
    """Decision-instant window of the training pattern at each pad threshold."""
    ui = state["ui"]
    centre_vref = float(np.median(state["tables"]["vref"]))
    centre = data_delay(state, codes, centre_vref)
    first = centre - ui
    columns = int(round(2 * ui / DT))
    bits = measure.prbs31(TRAIN_BITS, SEED_TRAIN[0])
    label = bits[SETTLE_BITS:TRAIN_BITS] == 1
    windows = np.empty((LEVELS, 2))
    for level in range(LEVELS):
        _, out = training_output(state, codes, LEVEL_FIRST + level * 1e-3)
        matrix = decision_matrix(state, out, first, columns)
        windows[level] = open_window(matrix[label].min(axis=0), matrix[~label].max(axis=0), first)
    return windows


def noise_rms(state):
    """Input-referred rms noise of the comparator from the corner's .noise run."""
    found = state["tables"].get("noise")
    if not found or "input_rms" not in found:
        raise ModelError("block tables carry no comparator noise run")
    value = float(found["input_rms"])
    if not np.isfinite(value) or value <= 0:
        raise ModelError(f"comparator noise {value} V rms")
    return value


def duty_shift(state, codes):
    """Shift of each sampler's decision instant at the trained duty code."""
    found = state["tables"].get("duty")
    table = None if not found else np.asarray(found.get("shift"), dtype=float)
    if table is None or table.shape != (2, 128) or not np.all(np.isfinite(table)):
        raise ModelError("block tables carry no duty shift table of shape (2, 128)")
    duty = codes.get("duty")
    if isinstance(duty, bool) or duty is None or int(duty) != duty or not -64 <= duty < 64:
        raise ModelError(f"duty code {duty!r} outside -64..63")
    return table[:, int(duty) + 64]


def statistical_window(state, codes):
    """Decision window at BER 1e-12, the jitter taken off it and both samplers'
    decision instants, at the trained codes."""
    ui = state["ui"]
    vref = float(state["tables"]["vref"][int(codes["vref"])])
    shift = trim_shift(state, codes["trim"][0])
    centre = data_delay(state, codes, vref)
    first = centre - ui
    columns = int(round(2 * ui / DT))
    bits, out = training_output(state, codes, vref, shift)
    label = bits[SETTLE_BITS:TRAIN_BITS] == 1
    matrix = decision_matrix(state, out, first, columns)
    rms = noise_rms(state)
    noise = abs(gain_at_threshold(state, vref, shift)) * rms * Q_BER
    low, high = open_window(matrix[label].min(axis=0) - noise, matrix[~label].max(axis=0) + noise,
                            first)
    supply = abs(state["tables"]["strobe"]["supply_ps_per_mv"]) * 1e-12 * SUPPLY_NOISE * 1e3
    jitter = Q_BER * JITTER_RMS + supply
    sample_time = state["tables"]["strobe"]["sample_time"]
    shift = duty_shift(state, codes)
    instants = [float(sample_time[int(codes["inv"]), sampler, int(codes["delay"])]) + shift[sampler]
                for sampler in range(2)]
    return {"ui": ui, "low": low, "high": high, "supply": supply, "jitter": jitter,
            "instants": instants, "noise_rms": rms}


def statistical_margin(state, codes):
    """Timing margin at BER 1e-12 of both samplers at the trained codes."""
    window = statistical_window(state, codes)
    ui, low, high, supply = window["ui"], window["low"], window["high"], window["supply"]
    margin = worst_margin(window["instants"], low, high, ui, window["jitter"])
    return {"read_margin_ui": margin / ui, "noise_mv": window["noise_rms"] * 1e3,
            "jitter_assumed_ps": JITTER_RMS * 1e12, "supply_noise_mv": SUPPLY_NOISE * 1e3,
            "supply_jitter_ps": supply * 1e12, "ber": BER,
            "window_1e12_ui": max(high - low, 0.0) / ui}


def bathtub(window, offsets):
    """BER of each sampler against an offset of its decision instant, one row per
    sampler.

    The voltage noise enters as the window at its 1e-12 contour and the supply
    jitter as a bounded shift, so the random jitter alone gives the tail. The
    curve therefore crosses BER where worst_margin is zero, and away from that
    level it holds the noise at its 1e-12 value. Past an edge the rate is held
    at one half, the rate of a sampler in the wrong bit. Deep inside the window
    the tail underflows to zero.
    """
    needed = ("ui", "low", "high", "supply", "instants")
    missing = [key for key in needed if key not in window]
    if missing:
        raise ModelError(f"statistical window lacks {', '.join(missing)}")
    offsets = np.asarray(offsets, dtype=float)
    values = [window["ui"], window["low"], window["high"], window["supply"], *window["instants"]]
    if offsets.ndim != 1 or offsets.size == 0 or not np.all(np.isfinite(values + list(offsets))):
        raise ModelError("bathtub needs finite window values and a row of finite offsets")
    if len(window["instants"]) != 2 or window["ui"] <= 0:
        raise ModelError("bathtub needs two decision instants and a positive unit interval")
    rows = []
    for instant in window["instants"]:
        distance = np.array([timing_margin(instant + offset, window["low"], window["high"],
                                           window["ui"]) for offset in offsets])
        tail = 0.5 * erfc((distance - window["supply"]) / (JITTER_RMS * np.sqrt(2)))
        rows.append(np.minimum(tail, 0.5))
    return np.array(rows)


def bathtub_crossings(offsets, row, level=BER):
    """Offsets where one bathtub row crosses level, interpolated on log BER."""
    offsets = np.asarray(offsets, dtype=float)
    row = np.asarray(row, dtype=float)
    if row.shape != offsets.shape or not np.all(np.isfinite(row)) or np.any(row < 0):
        raise ModelError("a bathtub row must be finite, not negative and one value per offset")
    if offsets.ndim != 1 or not offsets[0] < 0 < offsets[-1] or np.any(np.diff(offsets) <= 0):
        raise ModelError("bathtub offsets must rise through zero")
    excess = np.log10(np.maximum(row, np.finfo(float).tiny)) - np.log10(level)
    inside = excess < 0
    crossings = []
    for index in np.flatnonzero(inside[1:] != inside[:-1]):
        fraction = excess[index] / (excess[index] - excess[index + 1])
        crossings.append(offsets[index] + fraction * (offsets[index + 1] - offsets[index]))
    return np.array(crossings)


def bathtub_margin(offsets, rates, level=BER):
    """Smallest distance over the rows from offset zero to the nearest crossing of
    level, negative when a row stands above level at zero."""
    margins = []
    for row in np.atleast_2d(np.asarray(rates, dtype=float)):
        crossings = bathtub_crossings(offsets, row, level)
        if crossings.size == 0:
            raise ModelError("a bathtub row never crosses the level inside the offsets")
        nearest = float(np.min(np.abs(crossings)))
        margins.append(nearest if np.interp(0.0, offsets, row) < level else -nearest)
    return min(margins)


def timing_margin(instant, low, high, ui):
    """Distance of a decision instant, taken modulo one UI, from the nearer edge of
    the window low..high; negative outside it, and -ui/2 when the window is closed."""
    if high < low:
        return -ui / 2
    inside = high - low
    phase = (instant - low) % ui
    if phase <= inside:
        return min(phase, inside - phase)
    return -min(phase - inside, ui - phase)


def plain_patterns(bits, settle=SETTLE_BITS):
    """Read and write patterns of one bit sequence, scored after `settle` bits; the
    write slicer trains on those first bits."""
    bits = np.asarray(bits, dtype=np.int8)
    read = {"grid": bits, "compared_start": settle, "compared_stop": bits.size}
    write = {"bits": bits, "compared_start": settle, "compared_stop": bits.size,
             "preamble_skip": settle // 3}
    return {"read": read, "write": write}


def worst_margin(instants, low, high, ui, jitter):
    """Smallest timing margin over the samplers' decision instants, less the jitter."""
    return min(timing_margin(instant, low, high, ui) for instant in instants) - jitter


def eyes(state, codes, patterns, aggressors=None):
    """Pattern eyes for the lane's own bits and the statistical read margin.

    patterns is {"read": {"grid", "changes", "compared_start", "compared_stop"},
    "write": {"bits", "compared_start", "compared_stop"}} as the lane builds
    them, or a plain bit sequence.
    """
    if not isinstance(patterns, dict):
        patterns = plain_patterns(patterns)
    result = pattern_eyes(state, codes, patterns, aggressors)
    result.update(statistical_margin(state, codes))
    return result
