# =============================================================================
# test_lane.py : figure functions of the lane bench
# =============================================================================

import re
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import lane  # noqa: E402
from argent_dq import deck, logic, measure, spice  # noqa: E402
from argent_dq.spice import SpiceError  # noqa: E402

UI = lane.UI
VDD = 0.7
STEP = 1e-12
BENCH = SimpleNamespace(vdd=VDD)

SEQUENTIAL_LIBERTY = Path("/opt/orfs/flow/platforms/asap7/lib/NLDM/"
                          "asap7sc7p5t_SEQ_RVT_SS_nldm_220123.lib")


# -----------------------------------------------------------------------------
# Synthetic waveforms
# -----------------------------------------------------------------------------

def ramp_wave(time, changes, low, high, edge, delay=0.0):
    """Two-level waveform with linear edges at the given (time, level) changes."""
    volts = np.full(time.size, low, dtype=float)
    level = 0
    for when, target in changes:
        if target == level:
            continue
        start = when + delay
        fraction = np.clip((time - start) / edge, 0.0, 1.0)
        step = (high - low) * (1 if target else -1)
        volts = volts + step * fraction
        level = target
    return volts


def synthetic_read(rise_phase, fall_phase, lag=6, late_word=None, garble_marker=False):
    """Read waveform columns whose samplers decide at known phases into each bit.

    The comparator output follows the DRAM changes 180 ps late with 20 ps
    edges, so its crossings sit 10 ps into a bit and its eye centre 72.5 ps
    in. A phase is given against the start of the comparator's bit.
    """
    pattern = lane.read_pattern()
    grid = pattern["grid"]
    end = lane.START + (grid.size + 4) * UI
    time = np.arange(0.0, end, STEP)
    comp_delay, comp_edge = 180e-12, 20e-12
    diff = ramp_wave(time, pattern["changes"], -0.15, 0.15, comp_edge, comp_delay)
    pad = ramp_wave(time, pattern["changes"], 0.0, 0.35, 40e-12, 150e-12)

    # Captured bits, sampler chosen by the parity of the received index
    bits = np.arange(grid.size)
    phase = np.where((bits - lag) % 2 == 0, rise_phase, fall_phase)
    decisions = lane.START + comp_delay + bits * UI + phase
    captured = (np.interp(decisions, time, diff) > 0).astype(int)
    received = captured[lag:]
    if garble_marker:
        marker_at = pattern["marker_start"] - lag
        received = received.copy()
        received[marker_at + 3] ^= 1

    # Demux words: q holds word m from 250 ps before rclk edge m to 250 ps after
    first_edge = lane.START + 1.75e-9
    words = received[:4 * ((received.size) // 4)].reshape(-1, 4)
    words = words[:int((end - first_edge - 300e-12) / 500e-12)]
    q = np.zeros((time.size, 4))
    rclk_changes = []
    for index in range(words.shape[0]):
        edge = first_edge + index * 500e-12
        rclk_changes += [(edge, 1), (edge + 250e-12, 0)]
    rclk = ramp_wave(time, rclk_changes, 0.0, VDD, 20e-12, -10e-12)
    for bit in range(4):
        changes = []
        for index in range(words.shape[0]):
            when = first_edge + index * 500e-12 - 250e-12
            if late_word is not None and index == late_word + 1:
                when = first_edge + (index - 1) * 500e-12 + 1e-12
            changes.append((when, int(words[index, bit])))
        q[:, bit] = ramp_wave(time, changes, 0.0, VDD, 10e-12, -5e-12)

    data = np.zeros((time.size, 15))
    data[:, 0] = pad
    data[:, 1] = 0.1 + diff / 2
    data[:, 2] = 0.1 - diff / 2
    data[:, 8:12] = q
    data[:, 12] = rclk
    data[:, 13] = -1e-3
    data[:, 14] = -8e-3
    return (time, data), pattern


def synthetic_write(offset_after_preamble=0.0, stop_bits=None):
    pattern = lane.write_pattern()
    bits = pattern["bits"]
    end = lane.START + (bits.size + 4) * UI
    if stop_bits is not None:
        end = lane.START + stop_bits * UI
    time = np.arange(0.0, end, STEP)
    delay = 230e-12
    volts = ramp_wave(time, deck.grid_changes(bits, lane.START, lane.UI), 0.0, 0.35, 30e-12, delay)
    scored = time >= lane.START + delay + pattern["compared_start"] * UI
    volts = volts + np.where(scored, offset_after_preamble, 0.0)
    data = np.zeros((time.size, 3))
    data[:, 0] = volts
    data[:, 2] = -2e-3
    return (time, data), pattern


# -----------------------------------------------------------------------------
# Codes and patterns
# -----------------------------------------------------------------------------

def test_delay_lines_binary_and_thermometer():
    levels = lane.delay_lines(37, 11)
    assert [levels[bit] for bit in range(4)] == [False, True, False, True]
    assert [levels[bit] for bit in range(4, 11)] == [False, False] + [True] * 5
    assert all(lane.delay_lines(0, 11).values())
    assert not any(lane.delay_lines(127, 11).values())


def test_delay_lines_refuse_other_widths_and_codes():
    with pytest.raises(SpiceError):
        lane.delay_lines(3, 7)
    with pytest.raises(SpiceError):
        lane.delay_lines(128, 11)


def test_prbs31_follows_its_polynomial():
    bits = measure.prbs31(400, lane.SEED_PREAMBLE)
    assert np.array_equal(bits[31:], bits[:-31] ^ bits[3:-28])
    assert 150 < bits.sum() < 250
    with pytest.raises(measure.MeasureError):
        measure.prbs31(8, 0)


def test_marker_goes_least_significant_bit_first():
    bits = lane.marker_bits()
    assert bits[0] == 1 and bits.size == 16
    assert sum(int(bit) << index for index, bit in enumerate(bits)) == 0xB5C3


def test_read_pattern_places_each_probe_mid_bit():
    pattern = lane.read_pattern()
    grid = pattern["grid"]
    start = pattern["compared_start"]
    assert np.array_equal(grid[start:start + lane.COMPARED], measure.prbs7(lane.COMPARED, 0x7F))
    assert np.array_equal(grid[pattern["marker_start"]:start], lane.marker_bits())
    changes = dict((round(when * 1e15), level) for when, level in pattern["changes"])
    for probe in pattern["probes"]:
        when = lane.START + (probe["bit"] + 0.5) * UI + probe["offset"]
        assert changes[round(when * 1e15)] == probe["level"]
        assert grid[probe["bit"]] != probe["level"] == grid[probe["bit"] + 1]
    for side in (0, 1):
        for level in (0, 1):
            own = [probe["offset"] for probe in pattern["probes"]
                   if probe["bit"] % 2 == side and probe["level"] == level]
            assert np.allclose(sorted(own), lane.probe_offsets())
    offsets = lane.probe_offsets()
    assert offsets[0] == pytest.approx(-offsets[-1])
    assert np.allclose(np.diff(offsets), lane.PROBE_STEP)


def test_check_codes_refuses_missing_and_out_of_range():
    codes = {"pu": 80, "pd": 30, "vref": 20, "delay": 64, "inv": 0, "trim": [32] * 9,
             "sampler_trim": list(range(16))}
    lane.check_codes(codes)
    for name, value in (("pu", 128), ("delay", -1), ("inv", 2)):
        with pytest.raises(SpiceError):
            lane.check_codes({**codes, name: value})
    with pytest.raises(SpiceError):
        lane.check_codes({key: value for key, value in codes.items() if key != "vref"})
    with pytest.raises(SpiceError):
        lane.check_codes({**codes, "trim": [0] * 8})
    for trims in (None, [0] * 15, [0] * 15 + [32]):
        with pytest.raises(SpiceError):
            lane.check_codes({**codes, "sampler_trim": trims})


def test_sampler_trims_pick_each_bit_rising_then_falling():
    codes = {"sampler_trim": [3 * index for index in range(8)] + [31 - index for index in range(8)]}
    assert lane.sampler_trims(codes, 0) == (0, 3)
    assert lane.sampler_trims(codes, 3) == (18, 21)
    assert lane.sampler_trims(codes, 7) == (25, 24)


# -----------------------------------------------------------------------------
# Read capture
# -----------------------------------------------------------------------------

def test_find_marker_on_a_known_shifted_word():
    marker = lane.marker_bits()
    stream = np.concatenate([np.zeros(37, int), marker, measure.prbs7(60)])
    assert lane.find_marker(stream, marker) == 37
    broken = stream.copy()
    broken[37 + 5] ^= 1
    assert lane.find_marker(broken, marker) is None
    unread = stream.copy()
    unread[40] = -1
    assert lane.find_marker(unread, marker) is None
    twice = np.concatenate([marker, stream])
    assert lane.find_marker(twice, marker) == 0


def test_readings_disagree_when_q_changes_just_after_rclk():
    time = np.arange(0, 2e-9, STEP)
    edge = 1e-9
    rclk = ramp_wave(time, [(edge, 1)], 0.0, VDD, 10e-12, -5e-12)
    q = np.zeros((time.size, 4))
    q[:, 2] = ramp_wave(time, [(edge + 1e-12, 1)], 0.0, VDD, 2e-12, -1e-12)
    edges = lane.capture_edges(time, rclk, VDD, 0.0, time[-1])
    assert edges == pytest.approx([edge], abs=0.2e-12)
    early = lane.read_words(time, q, edges, VDD, -lane.LOGIC_SETUP)
    late = lane.read_words(time, q, edges, VDD, lane.LOGIC_HOLD)
    assert list(early) == [0, 0, 0, 0] and list(late) == [0, 0, 1, 0]
    setup, hold = lane.capture_margins(time, q, edges, VDD)
    assert hold == pytest.approx(1e-12 - lane.LOGIC_HOLD, abs=0.3e-12)
    assert setup == np.inf


def test_capture_margins_of_a_q_changing_midway():
    time = np.arange(0, 3e-9, STEP)
    edges = np.array([1e-9, 1.5e-9, 2e-9])
    q = np.zeros((time.size, 4))
    q[:, 0] = ramp_wave(time, [(0.75e-9, 1), (1.25e-9, 0), (1.75e-9, 1), (2.25e-9, 0)],
                        0.0, VDD, 2e-12, -1e-12)
    q[:, 3] = ramp_wave(time, [(0.95e-9, 1), (1.30e-9, 0)], 0.0, VDD, 2e-12, -1e-12)
    setup, hold = lane.capture_margins(time, q, edges, VDD)
    assert setup == pytest.approx(50e-12 - lane.LOGIC_SETUP, abs=0.3e-12)
    assert hold == pytest.approx(250e-12 - lane.LOGIC_HOLD, abs=0.3e-12)


def test_sampling_instant_between_the_flipped_and_the_rest():
    phases = np.array([50, 54, 58, 62, 66, 70, 74]) * 1e-12
    flipped = phases < 61e-12
    instant, gap = lane.sampling_instant(phases, flipped)
    assert instant == pytest.approx(60e-12) and gap == pytest.approx(4e-12)
    order = np.array([6, 2, 0, 5, 3, 1, 4])
    assert lane.sampling_instant(phases[order], flipped[order]) == pytest.approx((instant, gap))
    later, _ = lane.sampling_instant(phases, phases < 69e-12)
    assert later == pytest.approx(68e-12)
    for every in (True, False):
        with pytest.raises(measure.MeasureError):
            lane.sampling_instant(phases, np.full(phases.size, every))
    with pytest.raises(measure.MeasureError):
        lane.sampling_instant(phases, flipped[:-1])


@pytest.mark.parametrize("rise, fall", [(7e-12, -3e-12), (-3e-12, 7e-12), (-9e-12, 4e-12)])
def test_read_figures_find_known_sampling_phases(rise, fall):
    centre = 72.5e-12
    wave, pattern = synthetic_read(centre + rise, centre + fall)
    figures, context = lane.read_figures(BENCH, wave, pattern, 0.175)
    figures.update(lane.sample_figures(wave, pattern, context))
    assert figures["read_errors"] == 0 and figures["read_bits"] == lane.COMPARED
    assert figures["read_lag_bits"] == 6
    assert figures["sample_offset_rise_ps"] == pytest.approx(rise * 1e12, abs=2.1)
    assert figures["sample_offset_fall_ps"] == pytest.approx(fall * 1e12, abs=2.1)
    worst = max(abs(rise), abs(fall)) * 1e12
    assert figures["sample_offset_ps"] == pytest.approx(worst, abs=2.1)
    assert figures["sample_probes"] == 4 * lane.PROBE_OFFSETS
    assert figures["read_eye_ui"] == pytest.approx(1.0, abs=0.02)
    assert figures["read_eye_mv"] == pytest.approx(300, abs=2)
    assert figures["read_setup_margin_ps"] == pytest.approx(250 - 55.6536 - 5, abs=6)
    # 1 mA on the receiver and 8 mA on the strobe path at 0.7 V, one UI a bit
    assert figures["read_energy_pj"] == pytest.approx(2 * 1e-3 * VDD * UI * 1e12, rel=0.01)


def test_read_figures_count_a_late_q_change_as_errors():
    centre = 72.5e-12
    wave, pattern = synthetic_read(centre, centre, late_word=20)
    figures, _ = lane.read_figures(BENCH, wave, pattern, 0.175)
    assert figures["read_hold_margin_ps"] < 0
    assert figures["read_errors"] > 0
    assert figures["read_disagreements"] == figures["read_errors"]


def test_read_figures_without_the_marker_score_every_bit_wrong():
    centre = 72.5e-12
    wave, pattern = synthetic_read(centre, centre, garble_marker=True)
    figures, context = lane.read_figures(BENCH, wave, pattern, 0.175)
    assert context is None and figures["read_marker_found"] == 0
    assert figures["read_errors"] == figures["read_bits"] == lane.COMPARED


def test_read_figures_refuse_a_sampler_outside_the_probe_span():
    centre = 72.5e-12
    wave, pattern = synthetic_read(centre + 40e-12, centre)
    figures, context = lane.read_figures(BENCH, wave, pattern, 0.175)
    with pytest.raises(measure.MeasureError):
        lane.sample_figures(wave, pattern, context)


# -----------------------------------------------------------------------------
# Write
# -----------------------------------------------------------------------------

def test_write_figures_on_a_clean_eye():
    wave, pattern = synthetic_write()
    figures = lane.write_figures(BENCH, wave, pattern)
    assert figures["write_errors"] == 0 and figures["write_bits"] == lane.COMPARED
    assert figures["write_threshold_mv"] == pytest.approx(175, abs=3)
    assert figures["write_eye_mv"] == pytest.approx(350, abs=3)
    assert figures["write_eye_ui"] == pytest.approx(1.0, abs=0.02)
    assert figures["write_energy_pj"] == pytest.approx(2e-3 * VDD * UI * 1e12, rel=0.01)


def test_write_slicer_keeps_the_preamble_threshold():
    wave, pattern = synthetic_write(offset_after_preamble=0.2)
    figures = lane.write_figures(BENCH, wave, pattern)
    assert figures["write_errors"] == np.count_nonzero(
        pattern["bits"][pattern["compared_start"]:pattern["compared_stop"]] == 0)


def test_write_counts_only_bits_inside_the_waveform():
    wave, pattern = synthetic_write(stop_bits=lane.PREAMBLE_BITS + 100)
    figures = lane.write_figures(BENCH, wave, pattern)
    assert 95 <= figures["write_bits"] <= 100
    assert figures["write_errors"] == 0


# -----------------------------------------------------------------------------
# Write neighbours' phase
# -----------------------------------------------------------------------------

PAD_EDGE = 30e-12


def pad_wave(bits, delay, end_bits=None, low=0.0, high=0.35):
    """A pad carrying `bits` from START + delay, with its mid-swing crossings half an edge later."""
    count = len(bits) + 8 if end_bits is None else end_bits
    time = np.arange(0.0, lane.START + count * UI, STEP)
    changes = deck.grid_changes(bits, lane.START, UI)
    return time, ramp_wave(time, changes, low, high, PAD_EDGE, delay)


@pytest.mark.parametrize("delay", [5 * UI + 16e-12, 5 * UI + 39e-12, 2 * UI + 3e-12])
def test_pad_crossing_known_delay(delay):
    bits = measure.prbs31(64, lane.SEED_PREAMBLE)
    time, volts = pad_wave(bits, delay)
    found = lane.pad_crossing(time, volts, bits, UI, lane.START)
    assert found == pytest.approx(lane.START + delay + PAD_EDGE / 2, abs=0.2e-12)


def test_pad_crossing_ignores_bits_past_the_run():
    bits = measure.prbs7(200, lane.SEED_DQ)
    time, volts = pad_wave(bits, 5 * UI + 16e-12, end_bits=120)
    found = lane.pad_crossing(time, volts, bits, UI, lane.START)
    assert found == pytest.approx(lane.START + 5 * UI + 16e-12 + PAD_EDGE / 2, abs=0.2e-12)


def test_pad_crossing_refuses_a_garbled_or_flat_pad():
    bits = measure.prbs31(64, lane.SEED_PREAMBLE)
    time, volts = pad_wave(bits, 5 * UI)
    garbled = bits.copy()
    garbled[20:23] ^= 1
    with pytest.raises(measure.MeasureError):
        lane.pad_crossing(time, volts, garbled, UI, lane.START)
    with pytest.raises(measure.MeasureError):
        lane.pad_crossing(time, np.full(time.size, 0.1), bits, UI, lane.START)
    with pytest.raises(measure.MeasureError):
        lane.pad_crossing(time[time < lane.START], volts[time < lane.START], bits, UI,
                          lane.START)


def synthetic_neighbours(victim_delay, phases):
    """Write run columns: the victim's pad from START + victim_delay, and each
    neighbour's pad `phase` after it."""
    pattern = lane.write_pattern()
    bits = pattern["bits"]
    time, pad = pad_wave(bits, victim_delay, end_bits=bits.size + 4)
    data = np.zeros((time.size, 5))
    data[:, 1] = pad
    for column, stream, phase in zip((3, 4), lane.aggressors(bits.size), phases):
        data[:, column] = ramp_wave(time, deck.grid_changes(stream, lane.START, UI), 0.0, VDD / 2,
                                    PAD_EDGE, victim_delay + phase)
    return (time, data), pattern


@pytest.mark.parametrize("phases", [(10e-12, -20e-12), (-20e-12, 10e-12)])
def test_aggressor_figures_keep_each_sign_and_the_worst(phases):
    wave, pattern = synthetic_neighbours(5 * UI + 16e-12, phases)
    figures = lane.aggressor_figures(wave, pattern, 5 * UI + 20e-12)
    assert figures["write_phase_n1_ps"] == pytest.approx(phases[0] * 1e12, abs=0.3)
    assert figures["write_phase_n2_ps"] == pytest.approx(phases[1] * 1e12, abs=0.3)
    assert figures["write_phase_ps"] == pytest.approx(20.0, abs=0.3)
    assert figures["write_run_pad_delay_ps"] == pytest.approx((5 * UI + 31e-12) * 1e12, abs=0.3)
    assert figures["write_pad_delay_ps"] == pytest.approx((5 * UI + 20e-12) * 1e12)


def test_aggressor_figures_refuse_a_quiet_neighbour():
    wave, pattern = synthetic_neighbours(5 * UI, (0.0, 0.0))
    wave[1][:, 4] = 0.0
    with pytest.raises(measure.MeasureError):
        lane.aggressor_figures(wave, pattern, 5 * UI)


def test_lane_write_starts_the_neighbours_at_the_victims_pad(monkeypatch):
    """The preamble run has quiet neighbours on START; the write's start half an
    edge ahead of the victim's mid-swing crossing at its pad."""
    delay = 5 * UI + 16e-12
    decks = []

    def fake_deck(work, codes, bits, aggressor_bits, aggressor_start):
        decks.append((np.array(bits), aggressor_bits, aggressor_start))
        return [], lane.START + (len(bits) + 4) * UI

    def fake_run(name, title, body, end, vectors):
        bits = decks[-1][0]
        time, volts = pad_wave(bits, delay - PAD_EDGE / 2, end_bits=len(bits) + 4)
        return time, np.column_stack([volts] * len(vectors))

    monkeypatch.setattr(lane, "write_deck", fake_deck)
    work = SimpleNamespace(ui=UI, vdd=VDD, run=fake_run)
    pattern = lane.write_pattern()
    wave, found = lane.lane_write(work, {}, pattern)
    assert found == pytest.approx(delay, abs=0.2e-12)
    (preamble, quiet, first), (bits, neighbours, start) = decks
    assert np.array_equal(preamble[:lane.PREAMBLE_BITS], pattern["bits"][:lane.PREAMBLE_BITS])
    assert preamble.size % 4 == 0 and not preamble[lane.PREAMBLE_BITS:].any()
    assert first == lane.START and not any(stream.any() for stream in quiet)
    assert np.array_equal(bits, pattern["bits"])
    assert all(np.array_equal(mine, theirs)
               for mine, theirs in zip(neighbours, lane.aggressors(bits.size)))
    assert start == pytest.approx(lane.START + delay + lane.AGGRESSOR_PHASE
                                  - lane.DRAM_EDGE / 2, abs=0.2e-12)


def test_write_deck_moves_only_the_neighbours():
    ports = {"dq_channel": ["c_dq", "c_n1", "c_n2", "d_dq", "d_n1", "d_n2"]}
    work = SimpleNamespace(ui=UI, vdd=VDD,
                           x=lambda name, subckt, nets: deck.instance(name, subckt, ports, nets))
    streams = lane.aggressors(16)
    early = lane.write_far_end(work, streams)
    late = lane.write_far_end(work, streams, lane.START + 650e-12)
    first = [deck.grid_changes(stream, lane.START, UI)[0][0] for stream in streams]
    for text, shift in ((early, 0.0), (late, 650e-12)):
        sources = [line for line in text if line.startswith("Vctl_")]
        assert len(sources) == 2
        for source, when in zip(sources, first):
            assert f"{when + shift:.5e} 0 " in source


# -----------------------------------------------------------------------------
# Supply after training
# -----------------------------------------------------------------------------

def test_supply_set_changes_only_vdd():
    header = "* ss_hot\n.temp 125\n.param vdd=0.665\n.param cwire=1.5e-16\n.param rscale=1.2\n"
    raised = lane.supply_set(header, 0.680)
    assert spice.corner_value(raised, "vdd") == pytest.approx(0.680)
    assert spice.corner_value(raised, "cwire") == pytest.approx(1.5e-16)
    assert spice.corner_value(raised, "rscale") == pytest.approx(1.2)
    assert raised.count(".param") == header.count(".param")
    assert spice.corner_value(lane.supply_set(header, 0.650), "vdd") == pytest.approx(0.650)
    with pytest.raises(SpiceError):
        lane.supply_set("* tt\n.param cwire=1.5e-16\n", 0.680)
    with pytest.raises(SpiceError):
        lane.supply_set(header, 0.0)


def test_settled_level_takes_the_run_after_its_start():
    time = np.linspace(0.0, 4e-9, 4001)
    data = np.column_stack([np.zeros(time.size), np.where(time < 1e-9, 0.0, 0.171)])
    assert lane.settled_level((time, data), 1, 1.5e-9) == pytest.approx(0.171)
    assert lane.settled_level((time, data), 1, 0.0) == pytest.approx(0.171)
    with pytest.raises(measure.MeasureError):
        lane.settled_level((time, data), 1, 5e-9)


# -----------------------------------------------------------------------------
# Small figures
# -----------------------------------------------------------------------------

def test_energy_per_bit_known_answer_and_sign():
    time = np.linspace(0, 2e-9, 2001)
    current = np.full(time.size, -2e-3)
    energy = lane.energy_per_bit(time, current, VDD, 0.5e-9, 1.5e-9, 8)
    assert energy == pytest.approx(2e-3 * VDD * 1e-9 / 8, rel=1e-6)
    assert lane.energy_per_bit(time, -current, VDD, 0.5e-9, 1.5e-9, 8) < 0
    with pytest.raises(measure.MeasureError):
        lane.energy_per_bit(time, current, VDD, 3e-9, 4e-9, 8)


def test_error_pct_in_both_directions():
    assert lane.error_pct(110.0, 100.0) == pytest.approx(10.0)
    assert lane.error_pct(90.0, 100.0) == pytest.approx(10.0)
    assert lane.error_pct(100.0, 50.0) == pytest.approx(100.0)
    with pytest.raises(measure.MeasureError):
        lane.error_pct(100.0, 0.0)
    with pytest.raises(measure.MeasureError):
        lane.error_pct(float("nan"), 100.0)


def test_logic_flop_constraints_match_the_liberty():
    text = SEQUENTIAL_LIBERTY.read_text()
    cell = text[text.index(f"cell ({lane.LOGIC_FLOP})"):]
    cell = cell[:cell.index("cell (", 10)]
    pin = cell[cell.index("pin (D)"):]

    def worst(kind):
        block = pin[pin.index(f"timing_type : {kind};"):]
        # rise_constraint and fall_constraint follow the timing type
        tables = re.findall(r"values \((.*?)\);", block, re.S)[:2]
        numbers = re.findall(r"-?[0-9]+\.?[0-9]*", " ".join(tables))
        return max(float(value) for value in numbers) * 1e-12

    assert lane.LOGIC_SETUP == pytest.approx(worst("setup_rising"), abs=1e-16)
    assert lane.LOGIC_HOLD == pytest.approx(worst("hold_rising"), abs=1e-16)


# -----------------------------------------------------------------------------
# Deck writer
# -----------------------------------------------------------------------------

def test_pwl_changes_refuse_overlapping_edges():
    text = deck.pwl_changes("a", "n", [(1e-9, 1), (2e-9, 0)], 0.0, 0.7, 40e-12, 3e-9)
    assert "1.00000e-09 0" in text and "1.04000e-09 0.7" in text
    with pytest.raises(SpiceError):
        deck.pwl_changes("a", "n", [(1e-9, 1), (1.02e-9, 0)], 0.0, 0.7, 40e-12, 3e-9)
    with pytest.raises(SpiceError):
        deck.pwl_changes("a", "n", [(1e-9, 2)], 0.0, 0.7, 40e-12, 3e-9)


def test_serialiser_streams_change_together_per_group():
    # Bits 4m to 4m + 3 are held from start + (4m - 4) ui + launch
    bits = np.array([1, 0, 1, 0, 0, 1, 0, 1, 1, 1, 1, 1, 0, 0, 0, 0])
    start, launch = 1.5e-9, 3 * UI
    lines = deck.serialiser_drive(VDD, bits, start, UI, 30e-12, 100.0, launch)
    for lane_bit in range(4):
        source = next(line for line in lines if line.startswith(f"Vd{lane_bit} "))
        words = [word for word in source.split("PWL(")[1].split() if word not in ("+", ")")]
        times = [float(word) for word in words[::2]]
        changes = times[1:-1:2]
        stream = bits[lane_bit::4]
        expected = [start + (4 * group - 4) * UI + launch for group in range(stream.size)
                    if stream[group] != (stream[group - 1] if group else 0)]
        assert changes == pytest.approx(expected, abs=1e-15)


def test_deck_writer_runs_in_a_relative_folder(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    folder = Path("runs/relative")
    wave = folder / "rc" / "rc.txt"
    lines = deck.transient(1e-12, 200e-12, 4e-12, wave, ["v(out)"])
    assert f"wrdata {(tmp_path / wave)} v(out)" in lines[-1]
    text = "\n".join(["* rc step", "Vin in 0 PWL(0 0 20p 0.7)", "Rs in out 100",
                      "Cl out 0 100f", spice.control(lines), ".end", ""])
    spice.run(text, folder / "rc", "rc")
    time, data = spice.read_wrdata(wave, 1)
    assert data[-1, 0] == pytest.approx(0.7, abs=0.02)


def test_doubled_wire_doubles_only_cwire():
    header = "* tt\n.param vdd=0.7\n.param cwire=1.5e-16\n.param cscale=1.0\n"
    doubled = lane.doubled_wire(header)
    assert spice.corner_value(doubled, "cwire") == pytest.approx(3e-16)
    assert spice.corner_value(doubled, "vdd") == pytest.approx(0.7)
    assert spice.corner_value(doubled, "cscale") == pytest.approx(1.0)
    with pytest.raises(SpiceError):
        lane.doubled_wire("* tt\n.param vdd=0.7\n")


# -----------------------------------------------------------------------------
# Training error words
# -----------------------------------------------------------------------------

def trained(**changes):
    codes = {"zq_trim": 33, "pu": 70, "pd": 18, "vref": 25, "delay": 60, "inv": 0,
             "trim": [0, 1, 63, 2, 0, 0, 5, 60, 4], "lag": [0] * 8, "error": 0, "trim_error": 0}
    codes.update(changes)
    return codes


def test_code_error_is_zero_after_a_clean_training():
    assert lane.code_figures(trained())["code_error"] == 0


@pytest.mark.parametrize("changes, expected", [
    ({"error": 0x2}, 0x2),
    ({"error": 0x20}, 0x20),
    ({"trim_error": 0x108}, 0x108 << 8),
    ({"error": 0x8, "trim_error": 0x1}, 0x108),
])
def test_code_error_holds_every_flag(changes, expected):
    assert lane.code_figures(trained(**changes))["code_error"] == expected


@pytest.mark.parametrize("changes", [{"error": None}, {"trim_error": None}, {"error": 256},
                                     {"trim_error": -1}, {"error": 1.5}])
def test_code_error_refuses_a_missing_or_garbled_word(changes):
    codes = trained(**changes)
    codes = {key: value for key, value in codes.items() if value is not None}
    with pytest.raises(logic.LogicError):
        lane.code_figures(codes)


def test_training_with_a_flag_keeps_its_codes_and_words():
    # No eye (0x20) and two receivers' trims at their end codes
    flagged = (Path(__file__).resolve().parent / "cases/training_no_eye.txt").read_text()
    codes = logic.training_codes(flagged)
    assert (codes["error"], codes["trim_error"]) == (32, 3)
    assert logic.code_error(codes) == 32 | 3 << 8
    with pytest.raises(logic.LogicError, match="trim_error"):
        logic.training_codes(flagged.replace("code trim_error = 3\n", ""))
