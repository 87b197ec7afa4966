# =============================================================================
# test_measure.py : PRBS, comparison and eye measurements
# =============================================================================

import numpy as np
import pytest

from argent_dq import measure
from argent_dq.measure import MeasureError

UI = 125e-12


def nrz(bits, ui=UI, t0=200e-12, edge=20e-12, jitter=0.0, high=0.3, droop=0.0, step=1e-12):
    """NRZ with linear edges; odd-numbered transitions come `jitter` late, even ones early."""
    time = np.arange(0, t0 + (len(bits) + 2) * ui, step)
    volts = np.zeros_like(time)
    level = 0.0
    previous = 0
    transition = 0
    for k, bit in enumerate(bits):
        start = t0 + k * ui
        if bit != previous:
            shift = jitter if transition % 2 else -jitter
            transition += 1
            target = high * bit
            if bit and k > 0 and bits[k - 1] == 0 and droop:
                target = high * (1 - droop)
            ramp = np.clip((time - (start + shift - edge / 2)) / edge, 0, 1)
            volts = np.where(time >= start + shift - edge / 2, level + (target - level) * ramp, volts)
            level = target
        elif bit and droop:
            ramp = np.clip((time - (start - edge / 2)) / edge, 0, 1)
            volts = np.where(time >= start - edge / 2, level + (high - level) * ramp, volts)
            level = high
        previous = bit
    return time, volts


# -----------------------------------------------------------------------------
# PRBS
# -----------------------------------------------------------------------------

def test_prbs7_period_and_balance():
    bits = measure.prbs7(254)
    assert np.array_equal(bits[:127], bits[127:])
    assert np.count_nonzero(bits[:127]) == 64
    assert not np.array_equal(bits[:127], bits[1:128])


def test_prbs7_known_start():
    # Register 0x7F shifts out seven ones, then the x^7 + x^6 feedback gives zeros.
    assert list(measure.prbs7(10)) == [1, 1, 1, 1, 1, 1, 1, 0, 0, 0]


def test_prbs7_rejects_zero_state():
    with pytest.raises(MeasureError):
        measure.prbs7(8, state=0)


# -----------------------------------------------------------------------------
# Comparison
# -----------------------------------------------------------------------------

def test_align_finds_lag_and_counts_errors():
    sent = measure.prbs7(300)
    received = sent[17:17 + 254].copy()
    assert measure.compare(sent, received) == {"lag": 17, "errors": 0, "bits": 254}
    received[[3, 90, 200]] ^= 1
    assert measure.compare(sent, received) == {"lag": 17, "errors": 3, "bits": 254}


def test_align_inverted_stream_is_all_errors_at_the_lag():
    sent = measure.prbs7(300)
    received = 1 - sent[:127]
    assert measure.compare(sent, received, max_lag=0)["errors"] == 127


def test_align_rejects_garbled_input():
    sent = measure.prbs7(50)
    with pytest.raises(MeasureError):
        measure.compare(sent, np.array([0, 1, 2, 1]))
    with pytest.raises(MeasureError):
        measure.compare(sent, np.array([], dtype=int))
    with pytest.raises(MeasureError):
        measure.compare(sent[:10], sent)


# -----------------------------------------------------------------------------
# Waveforms
# -----------------------------------------------------------------------------

def test_crossings_keep_rise_and_fall_apart():
    time = np.arange(0, 1000e-12, 1e-12)
    volts = 0.35 + 0.3 * np.sin(2 * np.pi * (time - 100e-12) / 500e-12)
    rise = measure.crossings(time, volts, 0.35, "rise")
    fall = measure.crossings(time, volts, 0.35, "fall")
    assert rise == pytest.approx([100e-12, 600e-12], abs=1e-13)
    assert fall == pytest.approx([350e-12, 850e-12], abs=1e-13)


def test_delay_estimate_finds_known_delay():
    bits = measure.prbs7(127)
    time, volts = nrz(bits, t0=237e-12)
    found = measure.delay_estimate(time, volts, bits, UI, 150e-12, 0.15)
    assert found == pytest.approx(237e-12, abs=UI / 32)


def test_eye_of_clean_nrz_has_full_height():
    bits = measure.prbs7(127)
    time, volts = nrz(bits, high=0.3, edge=20e-12)
    result = measure.eye(time, volts, bits, UI, 200e-12)
    assert result["height"] == pytest.approx(0.3, abs=0.005)
    assert result["width"] > 0.97
    assert result["centre"] == pytest.approx(UI / 2, abs=UI / 16)


def test_eye_width_tracks_jitter():
    bits = measure.prbs7(127)
    time, volts = nrz(bits, high=0.3, edge=20e-12, jitter=15e-12)
    result = measure.eye(time, volts, bits, UI, 200e-12, threshold=0.15)
    assert result["width"] == pytest.approx(1 - 2 * 15e-12 / UI, abs=2 / 128)
    assert result["height"] == pytest.approx(0.3, abs=0.005)


def test_eye_height_tracks_droop():
    bits = measure.prbs7(127)
    time, volts = nrz(bits, high=0.3, edge=20e-12, droop=0.25)
    result = measure.eye(time, volts, bits, UI, 200e-12)
    assert result["height"] == pytest.approx(0.3 * 0.75, abs=0.005)
    assert result["threshold"] == pytest.approx(0.3 * 0.75 / 2, abs=0.005)


def test_eye_height_is_taken_at_the_threshold_used():
    # Zeros at -0.29 V and ones at +0.01 V leave 10 mV above a 0 V threshold.
    bits = measure.prbs7(127)
    time, volts = nrz(bits, high=0.3, edge=20e-12)
    low = measure.eye(time, volts - 0.29, bits, UI, 200e-12, threshold=0.0)
    high = measure.eye(time, volts - 0.01, bits, UI, 200e-12, threshold=0.0)
    assert low["height"] == pytest.approx(0.02, abs=0.001)
    assert high["height"] == pytest.approx(0.02, abs=0.001)
    assert low["threshold"] == 0.0
    # Each edge crosses 0 V a thirtieth of its length from one end.
    assert low["width"] == pytest.approx(1 - 2 * (29 / 30 - 0.5) * 20e-12 / UI, abs=2 / 128)
    assert high["width"] == pytest.approx(low["width"], abs=1 / 128)


def test_eye_without_threshold_centres_on_an_offset_eye():
    bits = measure.prbs7(127)
    time, volts = nrz(bits, high=0.3, edge=20e-12)
    result = measure.eye(time, volts - 0.29, bits, UI, 200e-12)
    assert result["height"] == pytest.approx(0.3, abs=0.005)
    assert result["threshold"] == pytest.approx(-0.14, abs=0.005)


def test_eye_closes_at_a_threshold_outside_it():
    bits = measure.prbs7(127)
    time, volts = nrz(bits, high=0.3, edge=20e-12)
    above = measure.eye(time, volts, bits, UI, 200e-12, threshold=0.35)
    below = measure.eye(time, volts, bits, UI, 200e-12, threshold=-0.05)
    assert above["height"] == pytest.approx(-0.1, abs=0.005)
    assert below["height"] == pytest.approx(-0.1, abs=0.005)
    assert above["width"] == 0.0 and below["width"] == 0.0


def test_eye_of_an_inverted_wave_is_closed():
    bits = measure.prbs7(127)
    time, volts = nrz(bits, high=0.3, edge=20e-12)
    result = measure.eye(time, 0.3 - volts, bits, UI, 200e-12, threshold=0.15)
    assert result["height"] == pytest.approx(-0.3, abs=0.005)
    assert result["width"] == 0.0


def test_eye_phase_survives_an_offset_start():
    bits = measure.prbs7(127)
    time, volts = nrz(bits, t0=200e-12)
    shifted = measure.eye(time, volts, bits, UI, 200e-12 - 0.45 * UI)
    assert shifted["width"] > 0.97
    assert shifted["centre"] == pytest.approx(0.95 * UI, abs=UI / 16)


def test_eye_rejects_garbled_waveforms():
    bits = measure.prbs7(127)
    time, volts = nrz(bits)
    bad = volts.copy()
    bad[100] = np.nan
    with pytest.raises(MeasureError):
        measure.eye(time, bad, bits, UI, 200e-12)
    with pytest.raises(MeasureError):
        measure.eye(time[::-1], volts, bits, UI, 200e-12)
    with pytest.raises(MeasureError):
        measure.eye(time[:300], volts[:300], bits, UI, 200e-12)
    with pytest.raises(MeasureError):
        measure.eye(time, volts, np.ones(127, dtype=int), UI, 200e-12)
    with pytest.raises(MeasureError):
        measure.eye(time, volts, bits, UI, 200e-12, threshold=np.nan)


def test_wrap_offset():
    assert measure.wrap_offset(0.6 * UI, UI) == pytest.approx(-0.4 * UI)
    assert measure.wrap_offset(-0.6 * UI, UI) == pytest.approx(0.4 * UI)
    assert measure.wrap_offset(0.1 * UI, UI) == pytest.approx(0.1 * UI)


def test_worst_magnitude_in_both_orders():
    assert measure.worst_magnitude([3e-12, -7e-12]) == pytest.approx(7e-12)
    assert measure.worst_magnitude([-7e-12, 3e-12]) == pytest.approx(7e-12)
    assert measure.worst_magnitude([2e-12, 5e-12]) == pytest.approx(5e-12)
    assert measure.worst_magnitude([5e-12, 2e-12]) == pytest.approx(5e-12)
    with pytest.raises(MeasureError):
        measure.worst_magnitude([])
    with pytest.raises(MeasureError):
        measure.worst_magnitude([1.0, np.nan])
