# =============================================================================
# test_model.py : eye model and its tables
# =============================================================================

import json
import re
from pathlib import Path

import numpy as np
import pytest
from scipy.special import erfc

from argent_dq import deck, measure, model, noise, spice, tables

UI = 125e-12
DT = model.DT
START = 1.5e-9


def two_tap_step(main, post, rise=20e-12, length=2000):
    """Step response whose 1 UI pulse has a main cursor and one post-cursor."""
    time = np.arange(length) * DT
    ramp = np.clip(time / rise, 0, 1)
    late = np.clip((time - UI) / rise, 0, 1)
    return main * ramp + post * late


def linear_state(gain=5.0, delay=10e-12, tau=8e-12, span=0.3, skews=(0.0, 0.0), hold_tau=0.0):
    inputs = np.linspace(0.0, 0.45, 181)
    grid = np.array([0.10, 0.20, 0.30])
    transfer = np.array([np.clip(gain * (inputs - vref), -span, span) for vref in grid])
    return {"comparator": {"inputs": inputs, "vref_grid": grid, "transfer": transfer,
                           "delay": delay, "tau": tau, "tail_gain": 0.0, "tail_tau": 1.0,
                           "hold_tau": hold_tau, "skew_vref": [0.1, 0.3],
                           "fall_skew": list(skews)}}


# -----------------------------------------------------------------------------
# Superposition and eyes
# -----------------------------------------------------------------------------

def test_two_tap_channel_has_the_known_eye():
    # Cursors 0.2 V and 0.05 V: ones sit at 0.2 or 0.25, zeros at 0 or 0.05.
    bits = measure.prbs7(200, 0x7F)
    length = int((START + (bits.size + 4) * UI) / DT)
    step = two_tap_step(0.2, 0.05)
    wave = model.superpose(step, deck.grid_changes(bits, START, UI), length)
    time = np.arange(length) * DT
    eye = measure.eye(time, wave, bits, UI, START, skip=8)
    assert eye["height"] == pytest.approx(0.15, abs=2e-3)
    doubled = model.superpose(2 * step, deck.grid_changes(bits, START, UI), length)
    assert measure.eye(time, doubled, bits, UI, START, skip=8)["height"] == pytest.approx(0.3, abs=4e-3)


def test_superpose_holds_levels_past_the_response_length():
    bits = np.array([1] * 40 + [0] * 40 + [1] * 40)
    length = int((START + 130 * UI) / DT)
    wave = model.superpose(two_tap_step(0.3, 0.0, length=500), deck.grid_changes(bits, START, UI),
                           length)
    assert wave[int((START + 35 * UI) / DT)] == pytest.approx(0.3, abs=1e-9)
    assert wave[int((START + 75 * UI) / DT)] == pytest.approx(0.0, abs=1e-9)
    assert wave[int((START + 115 * UI) / DT)] == pytest.approx(0.3, abs=1e-9)


def test_transition_off_the_grid_lands_between_samples():
    length = 1000
    step = np.ones(10)
    wave = model.superpose(step, [(300.5e-12, 1)], length)
    assert wave[300] == pytest.approx(0.5)
    assert wave[301] == pytest.approx(1.0)


def test_rising_and_falling_edges_are_not_swapped():
    rise = np.clip(np.arange(200) / 10.0, 0, 1) * 0.3      # 10 ps edge
    fall = -np.clip(np.arange(200) / 50.0, 0, 1) * 0.3     # 50 ps edge
    changes = [(100e-12, 1), (400e-12, 0)]
    wave = model.superpose_edges(rise, fall, changes, 700)
    assert wave[105] == pytest.approx(0.15)
    assert wave[425] == pytest.approx(0.15)
    assert wave[410] == pytest.approx(0.24)


def test_step_response_of_a_flat_transfer_is_the_scaled_ramp():
    freq = np.arange(4001) * 25e6
    step = model.step_response(np.full(freq.size, 0.5), freq, 40e-12, 0.7, 200)
    assert step[20] == pytest.approx(0.175, abs=5e-3)
    assert step[100] == pytest.approx(0.35, abs=4e-3)
    assert step[2] == pytest.approx(0.0175, abs=5e-3)


# -----------------------------------------------------------------------------
# Networks
# -----------------------------------------------------------------------------

def series_resistor_s(resistance, z0=40.0, points=3):
    s11 = resistance / (resistance + 2 * z0)
    s21 = 2 * z0 / (resistance + 2 * z0)
    return np.broadcast_to(np.array([[s11, s21], [s21, s11]]), (points, 2, 2)).copy()


def test_admittance_of_a_series_resistor():
    y = model.admittance_matrix(series_resistor_s(10.0))
    assert y[0] == pytest.approx(np.array([[0.1, -0.1], [-0.1, 0.1]]))


def test_loaded_network_divides_as_resistors():
    # 10 ohm in series, 40 ohm at each end: 1 A into port 0 gives 40 || 50 ohm.
    y = model.admittance_matrix(series_resistor_s(10.0))
    inverse = model.loaded_inverse(y, np.full((3, 2), 1 / 40.0))
    assert inverse[0, 0, 0].real == pytest.approx(40 * 50 / 90)
    assert inverse[0, 1, 0].real == pytest.approx(40 * 50 / 90 * 40 / 50)


# -----------------------------------------------------------------------------
# Comparator
# -----------------------------------------------------------------------------

def test_comparator_gain_delay_and_pole():
    state = linear_state(gain=5.0, delay=10e-12, tau=8e-12)
    pad = np.full(400, 0.19)
    pad[100:] = 0.21
    out = model.comparator(state, pad, 0.20)
    assert out[99] == pytest.approx(-0.05, abs=1e-6)
    assert out[-1] == pytest.approx(0.05, abs=1e-4)
    assert out[109] == pytest.approx(-0.05, abs=1e-6)
    # The discrete pole acts from the first delayed sample on.
    crossing = 109 + 8 * np.log(2)
    assert np.interp(0.0, out[100:200], np.arange(100, 200)) == pytest.approx(crossing, abs=0.6)


def test_comparator_falls_late_by_the_skew_at_its_vref():
    state = linear_state(skews=(0.0, 10e-12))
    pad = np.full(600, 0.1)
    pad[100:300] = 0.3
    out = model.comparator(state, pad, 0.20)
    rise = np.interp(0.0, out[100:200], np.arange(100, 200))
    fall = np.interp(0.0, -out[300:400], np.arange(300, 400))
    # Skew 5 ps at 0.2 V, half way between the two measured Vrefs
    assert (fall - 300) - (rise - 100) == pytest.approx(5.0, abs=0.5)


def fall_crossing(out, start):
    return np.interp(0.0, -out[start:start + 200], np.arange(start, start + 200))


def ramp_down(top, count=900, start=500, slope=2e-3):
    """top until `start`, then down by `slope` a sample to 0.1 V"""
    return np.maximum(np.where(np.arange(count) < start, top,
                               top - slope * (np.arange(count) - start)), 0.1)


def test_comparator_falls_later_after_a_level_past_its_knee():
    # Knees at Vref +-48 mV for this transfer, so a fall from 0.30 V holds 52 mV.
    plain = linear_state()
    held = linear_state(hold_tau=40e-12)
    lag = fall_crossing(model.comparator(held, ramp_down(0.30), 0.20), 500) - \
        fall_crossing(model.comparator(plain, ramp_down(0.30), 0.20), 500)
    # 0.30 - 2 mV/ps t + 52 mV exp(-t / 40 ps) reaches 0.2 V at 56.3 ps, 6.3 ps late
    assert lag == pytest.approx(6.3, abs=0.6)
    assert fall_crossing(model.comparator(held, ramp_down(0.24), 0.20), 500) == pytest.approx(
        fall_crossing(model.comparator(plain, ramp_down(0.24), 0.20), 500), abs=1e-9)


def test_comparator_saturates_and_follows_vref():
    state = linear_state(gain=5.0, span=0.3)
    assert model.static_output(state, 0.45, 0.20) == pytest.approx(0.3)
    assert model.static_output(state, 0.0, 0.20) == pytest.approx(-0.3)
    assert model.static_output(state, 0.16, 0.15) == pytest.approx(0.05)
    assert model.static_output(state, 0.16, 0.15, shift=0.02) == pytest.approx(-0.05)


def test_gain_at_threshold():
    assert model.gain_at_threshold(linear_state(gain=7.0), 0.2) == pytest.approx(7.0)


# -----------------------------------------------------------------------------
# Windows and margins
# -----------------------------------------------------------------------------

def test_open_window_finds_the_run_around_the_best_offset():
    ones = np.array([-1, 1, 2, 3, 2, 1, -1, 5, -1], dtype=float)
    zeros = np.array([0, -1, -2, -3, -2, -1, 0, -1, 0], dtype=float)
    low, high = model.open_window(ones, zeros, 100e-12)
    assert low == pytest.approx(101e-12)
    assert high == pytest.approx(105e-12)


def test_open_window_reports_a_closed_eye():
    low, high = model.open_window(np.array([-1.0, -2.0]), np.array([1.0, 0.5]), 0.0)
    assert low > high


@pytest.mark.parametrize("instant, expected", [
    (300e-12, 30e-12),      # inside, nearer the low edge
    (350e-12, 20e-12),      # inside, nearer the high edge
    (300e-12 + UI, 30e-12), # a UI later is the same phase
    (265e-12, -5e-12),      # just before the window
    (380e-12, -10e-12),     # just after the window
])
def test_timing_margin_both_sides(instant, expected):
    assert model.timing_margin(instant, 270e-12, 370e-12, UI) == pytest.approx(expected)


@pytest.mark.parametrize("instants", [(300e-12, 360e-12), (360e-12, 300e-12)])
def test_worst_margin_takes_the_worse_sampler_in_either_order(instants):
    assert model.worst_margin(instants, 270e-12, 370e-12, UI, 2e-12) == pytest.approx(8e-12)


def test_timing_margin_of_a_closed_window():
    assert model.timing_margin(300e-12, 310e-12, 300e-12, UI) == pytest.approx(-UI / 2)


# -----------------------------------------------------------------------------
# Bathtub
# -----------------------------------------------------------------------------

# Window 40 to 90 ps of a 125 ps UI, 3 ps of supply jitter. The rising sampler
# sits 30 ps after the low edge and 20 ps before the high one. The falling one
# is 15 ps past the low edge of the next bit, so its margin of
# 15 - 7.034 - 3 = 4.966 ps is the worse.
KNOWN_WINDOW = {"ui": UI, "low": 40e-12, "high": 90e-12, "supply": 3e-12,
                "jitter": model.Q_BER * model.JITTER_RMS + 3e-12,
                "instants": [70e-12, 180e-12], "noise_rms": 1.35e-3}
OFFSETS = np.arange(-1250, 1251) * 0.05e-12


def test_bathtub_tail_has_the_known_values():
    rates = model.bathtub(KNOWN_WINDOW, np.array([-27e-12, -26e-12, -40e-12, 0.0]))
    assert rates.shape == (2, 4)
    assert rates[0, 0] == pytest.approx(0.5)
    assert rates[0, 1] == pytest.approx(0.158655, rel=1e-5)
    assert rates[0, 2] == 0.5
    assert rates[0, 3] == pytest.approx(0.5 * erfc(17 / np.sqrt(2)), rel=1e-9)


def test_bathtub_crossing_is_the_reported_margin(monkeypatch):
    monkeypatch.setattr(model, "statistical_window", lambda state, codes: dict(KNOWN_WINDOW))
    figures = model.statistical_margin(None, {})
    reported = figures["read_margin_ui"]
    assert reported * UI == pytest.approx(4.966e-12, abs=1e-16)
    assert figures["noise_mv"] == pytest.approx(1.35)
    assert figures["jitter_assumed_ps"] == pytest.approx(1.0)
    crossing = model.bathtub_margin(OFFSETS, model.bathtub(KNOWN_WINDOW, OFFSETS))
    assert crossing / UI == pytest.approx(reported, abs=0.01e-12 / UI)


def test_bathtub_crossings_of_the_rising_sampler():
    # BER 1e-12 lies 7.0345 sigma out, so 3 + 7.0345 ps inside either edge
    crossings = model.bathtub_crossings(OFFSETS, model.bathtub(KNOWN_WINDOW, OFFSETS)[0])
    assert crossings == pytest.approx([-19.9655e-12, 9.9655e-12], abs=0.002e-12)


def test_bathtub_margin_is_negative_when_jitter_exceeds_the_distance():
    window = dict(KNOWN_WINDOW, instants=[70e-12, 165e-12 + 2e-12])
    rates = model.bathtub(window, OFFSETS)
    assert model.bathtub_margin(OFFSETS, rates) == pytest.approx(
        model.worst_margin(window["instants"], 40e-12, 90e-12, UI, window["jitter"]), abs=0.01e-12)
    assert model.bathtub_margin(OFFSETS, rates) < 0


@pytest.mark.parametrize("window", [
    {key: value for key, value in KNOWN_WINDOW.items() if key != "low"},
    dict(KNOWN_WINDOW, high=float("nan")),
    dict(KNOWN_WINDOW, instants=[70e-12]),
    dict(KNOWN_WINDOW, ui=0.0),
])
def test_bathtub_refuses_a_missing_or_garbled_window(window):
    with pytest.raises(model.ModelError):
        model.bathtub(window, OFFSETS)


def test_bathtub_refuses_garbled_offsets():
    with pytest.raises(model.ModelError):
        model.bathtub(KNOWN_WINDOW, np.array([0.0, np.inf]))
    with pytest.raises(model.ModelError):
        model.bathtub(KNOWN_WINDOW, np.zeros((2, 2)))


def test_bathtub_margin_refuses_rows_without_a_crossing():
    closed = dict(KNOWN_WINDOW, low=90e-12, high=40e-12)
    rates = model.bathtub(closed, OFFSETS)
    assert np.all(rates == 0.5)
    with pytest.raises(model.ModelError):
        model.bathtub_margin(OFFSETS, rates)


@pytest.mark.parametrize("rates", [np.full((2, 3), np.nan), np.full((2, 3), -1.0),
                                   np.full((2, 4), 0.5)])
def test_bathtub_margin_refuses_garbled_rows(rates):
    with pytest.raises(model.ModelError):
        model.bathtub_margin(np.array([-1e-12, 0.0, 1e-12]), rates)


def test_prbs31_repeats_the_lane_generator():
    bits = measure.prbs31(62, 0x7FFFFFFF)
    assert bits[:31].tolist() == [1] * 31
    with pytest.raises(measure.MeasureError):
        measure.prbs31(4, 0)


def test_build_refuses_incomplete_tables():
    with pytest.raises(model.ModelError):
        model.build({"vdd": 0.7})


def eye_tables():
    """Block tables that the pattern eyes read, with no strobe or sampler table."""
    freq = np.array([1e8, 1e9])
    return {"vdd": 0.7, "ui": 125e-12, "start": START, "dram_edge": 40e-12, "vref": np.zeros(64),
            "vcal": 0.175, "legs": {}, "zq": {}, "comparator": {}, "driver": {},
            "pad": {"freq": freq, "admittance": np.zeros(2, dtype=complex)}}


def test_build_without_timing_takes_eye_tables_only(monkeypatch):
    class Network:
        f = np.array([0.0, 1e9])
        s = np.zeros((2, 6, 6))

    monkeypatch.setattr(model.channel, "channel", lambda: Network())
    with pytest.raises(model.ModelError, match="sampler"):
        model.build(eye_tables())
    state = model.build(eye_tables(), timing=False)
    assert "strobe" not in state["tables"]
    partial = eye_tables()
    del partial["driver"]
    with pytest.raises(model.ModelError, match="driver"):
        model.build(partial, timing=False)


# -----------------------------------------------------------------------------
# Tables
# -----------------------------------------------------------------------------

def sample_contents():
    rng = np.random.default_rng(20261220)
    values = {}
    for name, count in tables.MEM_FILES:
        values[name] = rng.uniform(0.1, 0.3, count) * (1e-9 if name.endswith("_fs") else 1.0)
    return values


def test_tables_round_trip(tmp_path):
    values = sample_contents()
    tables.write_contents(values, tmp_path)
    back = tables.read(tmp_path)
    for name, _ in tables.MEM_FILES:
        assert back[name] == pytest.approx(values[name])
    first = (tmp_path / "vref_uv.mem").read_text().split()[0]
    assert int(first) == int(np.rint(values["vref_uv"][0] * 1e6))
    assert back["eye_window"].shape == (8, 181, 2)
    assert back["sample_time"][1, 0, 5] == pytest.approx(values["sample_time_fs"][256 + 5])


def test_missing_table_fails(tmp_path):
    tables.write_contents(sample_contents(), tmp_path)
    (tmp_path / "trim_shift_uv.mem").unlink()
    with pytest.raises(tables.TableError):
        tables.read(tmp_path)
    with pytest.raises(tables.TableError):
        tables.read(tmp_path / "nowhere")


def test_garbled_tables_fail(tmp_path):
    tables.write_contents(sample_contents(), tmp_path)
    (tmp_path / "vref_uv.mem").write_text("12\nnot a number\n")
    with pytest.raises(tables.TableError):
        tables.read(tmp_path)

    tables.write_contents(sample_contents(), tmp_path)
    (tmp_path / "tables.json").write_text("{\"meta\": [1, 2")
    with pytest.raises(tables.TableError):
        tables.read(tmp_path)


def test_short_or_disagreeing_table_fails(tmp_path):
    tables.write_contents(sample_contents(), tmp_path)
    lines = (tmp_path / "bit_skew_fs.mem").read_text().split()
    (tmp_path / "bit_skew_fs.mem").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(tables.TableError):
        tables.read(tmp_path)

    tables.write_contents(sample_contents(), tmp_path)
    document = json.loads((tmp_path / "tables.json").read_text())
    document["vcal" if "vcal" in document else "meta"][2] *= 2
    (tmp_path / "tables.json").write_text(json.dumps(document))
    with pytest.raises(tables.TableError):
        tables.read(tmp_path)


def test_tables_refuse_a_wrong_count(tmp_path):
    values = sample_contents()
    values["vref_uv"] = values["vref_uv"][:63]
    with pytest.raises(tables.TableError):
        tables.write_contents(values, tmp_path)


# -----------------------------------------------------------------------------
# Read and write paths through a resistive channel
# -----------------------------------------------------------------------------

def resistive_state(series=10.0, segment=1 / 240.0):
    """Three uncoupled lines of `series` ohm, legs of linear conductance a segment."""
    freq = np.arange(4001) * 25e6
    s = np.zeros((freq.size, 6, 6))
    for line in range(3):
        s[:, line, line] = s[:, line + 3, line + 3] = series / (series + 80)
        s[:, line, line + 3] = s[:, line + 3, line] = 80 / (series + 80)
    grid = np.linspace(0, 0.7, 176)
    pull_up = np.array([segment * (0.7 - grid)] + [0 * grid + segment * (0.7 - grid)] * 7)
    pull_down = np.array([segment * grid] + [segment * grid] * 6)
    edge = np.clip((np.arange(550) - 150) / 30.0 + 0.5, 0, 1)
    tables = {"legs": {"grid": grid, "pu": pull_up, "pd": pull_down, "nominal": {"pu": 0, "pd": 0}},
              "driver": {"rise": 0.35 * edge, "fall": 0.35 * (1 - edge), "high": 0.35, "low": 0.0,
                         "grid": (np.arange(550) - 150) * 1e-12}}
    return {"tables": tables, "vdd": 0.7, "freq": freq, "omega": 2 * np.pi * freq,
            "points": 3000, "start": START, "dram_edge": 40e-12,
            "y_network": model.admittance_matrix(s), "reactive": np.zeros(freq.size),
            "responses": {}}


def test_read_path_divides_the_dram_source_at_dc():
    state = resistive_state(series=10.0)
    read = model.responses(state, {"pu": 0, "pd": 0})["read"]
    odt = 1 / (6 / 240.0)
    assert read["dq"][-1] == pytest.approx(0.7 * odt / (40 + 10 + odt), rel=1e-3)
    assert abs(read["n1"][-1]) < 1e-6


def test_write_path_carries_the_measured_swing():
    state = resistive_state(series=10.0)
    write = model.responses(state, {"pu": 0, "pd": 0})["write"]
    driver = 6 / 240.0
    pad = 0.35 * (driver + 1 / 40) / (driver + 1 / 50)
    assert write["rise"][-1] == pytest.approx(pad * 40 / 50, rel=1e-3)
    assert write["fall"][-1] == pytest.approx(-pad * 40 / 50, rel=1e-3)


# -----------------------------------------------------------------------------
# Comparator noise
# -----------------------------------------------------------------------------

FLAT = Path(__file__).resolve().parent / "cases/noise/flat.txt"
FLAT_RMS = 1e-8 * np.sqrt(100e9 - 1e6)      # 10 nV/rtHz from 1 MHz to 100 GHz


def test_flat_density_integrates_to_its_known_rms():
    freq, output, referred = noise.read_spectrum(FLAT)
    assert noise.integrated_rms(freq, output) == pytest.approx(FLAT_RMS, rel=1e-3)
    assert noise.integrated_rms(freq, 2 * output) == pytest.approx(2 * FLAT_RMS, rel=1e-3)
    inside = noise.integrated_rms(freq, output, (1e9, 10e9))
    assert inside == pytest.approx(1e-8 * np.sqrt(9e9), rel=1e-3)


def test_flat_density_is_referred_by_its_gain():
    found = noise.referred_noise(*noise.read_spectrum(FLAT))
    assert found["gain"] == pytest.approx(5.0)
    assert found["input_rms"] == pytest.approx(FLAT_RMS / 5, rel=1e-3)


def test_spectrum_short_of_the_band_fails():
    freq, output, _ = noise.read_spectrum(FLAT)
    with pytest.raises(noise.NoiseError, match="cover"):
        noise.integrated_rms(freq[:-10], output[:-10])


@pytest.mark.parametrize("garble", [
    lambda lines: [],
    lambda lines: lines[:2],
    lambda lines: ["frequency onoise inoise"] + lines,
    lambda lines: [" ".join(line.split()[:3]) for line in lines],
    lambda lines: lines[:5] + [lines[5].replace("1.000000000000e-08", "nan")] + lines[6:],
    lambda lines: lines[:5] + [lines[5].replace("1.000000000000e-08", "0.0")] + lines[6:],
    lambda lines: lines[::-1],
])
def test_garbled_spectrum_fails(tmp_path, garble):
    path = tmp_path / "spectrum.txt"
    path.write_text("\n".join(garble(FLAT.read_text().splitlines())) + "\n")
    with pytest.raises(noise.NoiseError):
        noise.read_spectrum(path)


def test_missing_spectrum_fails(tmp_path):
    with pytest.raises(noise.NoiseError, match="no noise spectrum"):
        noise.read_spectrum(tmp_path / "spectrum.txt")


STANDIN = """.subckt vref_dac code[5] code[4] code[3] code[2] code[1] code[0] vref vcal vddq vss
.ends
.subckt rx_comp inp inn vcal cal trim[5] trim[4] trim[3] trim[2] trim[1] trim[0] outp outn vdd vss
.ends
.subckt sampler inp inn clk trim[4] trim[3] trim[2] trim[1] trim[0] q qb vdd vss
.ends
"""
HEADER = "* tt\n.param vdd=0.7\n.param cwire=0.15e-15\n"


def test_noise_deck_has_no_klu_and_ties_the_sampler_trim():
    text = noise.noise_deck(HEADER, STANDIN, 25, 3, "/tmp/spectrum.txt")
    assert "klu" not in text.lower()
    assert re.search(r"^noise v\(outp,outn\) vpad dec 20 1e\+06 1e\+11$", text, re.M)
    assert re.search(r"^Xrise outp outn vdd vss vss vss vss vss rise_q", text, re.M)
    assert re.search(r"^Xcomp inp vref vcal vss vss vss vss vss vdd vdd outp", text, re.M)
    with pytest.raises(noise.NoiseError, match="KLU"):
        noise.noise_deck(HEADER + ".option klu\n", STANDIN, 25, 3, "/tmp/spectrum.txt")


def fake_run(tmp_path, monkeypatch, log, spectrum=FLAT):
    def run(text, folder, name, timeout):
        target = re.search(r"^wrdata (\S+) onoise_spectrum", text, re.M).group(1)
        if spectrum is not None:
            Path(target).write_text(spectrum.read_text())
        return log
    monkeypatch.setattr(spice, "run", run)
    return noise.comparator_noise(HEADER, STANDIN, tmp_path, 25)


def test_noise_run_agrees_with_the_simulator_total(tmp_path, monkeypatch):
    found = fake_run(tmp_path, monkeypatch, f"bias_error = 1e-6\nonoise_total = {FLAT_RMS:.6e}\n")
    assert found["input_rms"] == pytest.approx(FLAT_RMS / 5, rel=1e-3)
    assert (found["vref_code"], found["band"]) == (25, noise.BAND)


@pytest.mark.parametrize("log, spectrum, match", [
    ("bias_error = 0\ninoise_total = 1e-4\n", FLAT, "onoise_total"),
    (f"onoise_total = {FLAT_RMS:.6e}\n", FLAT, "bias_error"),
    (f"bias_error = 0\nonoise_total = {2 * FLAT_RMS:.6e}\n", FLAT, "total"),
    (f"bias_error = 0\nonoise_total = {FLAT_RMS:.6e}\n", None, "no noise spectrum"),
    (f"bias_error = -0.088\nonoise_total = {FLAT_RMS:.6e}\n", FLAT, "from Vref"),
])
def test_noise_run_with_a_missing_or_disagreeing_output_fails(tmp_path, monkeypatch, log,
                                                              spectrum, match):
    with pytest.raises(spice.SpiceError, match=match):
        fake_run(tmp_path, monkeypatch, log, spectrum)


@pytest.mark.parametrize("found", [None, {}, {"input_rms": float("nan")}, {"input_rms": 0.0}])
def test_model_refuses_a_missing_or_garbled_noise(found):
    tables = {} if found is None else {"noise": found}
    with pytest.raises(model.ModelError):
        model.noise_rms({"tables": tables})


# -----------------------------------------------------------------------------
# Duty trim
# -----------------------------------------------------------------------------

def test_duty_shift_table_round_trip_order(tmp_path):
    values = sample_contents()
    shift = np.stack([np.zeros(128), -1.2e-12 * np.arange(-64, 64)])
    values["duty_shift_fs"] = shift.reshape(-1)
    tables.write_contents(values, tmp_path)
    lines = (tmp_path / "duty_shift_fs.mem").read_text().split()
    assert len(lines) == 256
    assert int(lines[128 + 0]) == 76800 and int(lines[128 + 64 + 10]) == -12000
    assert int(lines[5]) == 0
    back = tables.read(tmp_path)
    assert back["duty_shift"][1, 64 - 64] == pytest.approx(76.8e-12)
    (tmp_path / "duty_shift_fs.mem").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(tables.TableError):
        tables.read(tmp_path)


def duty_state(shift):
    return {"tables": {"duty": {"shift": shift}}}


def test_duty_shift_takes_the_trained_code_for_each_sampler():
    shift = np.stack([0.1e-12 * np.arange(-64, 64), -1.2e-12 * np.arange(-64, 64)])
    rise, fall = model.duty_shift(duty_state(shift), {"duty": 5})
    assert rise == pytest.approx(0.5e-12) and fall == pytest.approx(-6e-12)
    rise, fall = model.duty_shift(duty_state(shift), {"duty": -64})
    assert fall == pytest.approx(76.8e-12)


def test_duty_shift_refuses_a_missing_or_garbled_input():
    shift = np.zeros((2, 128))
    for codes in ({}, {"duty": 64}, {"duty": -65}, {"duty": 1.5}, {"duty": True}):
        with pytest.raises(model.ModelError):
            model.duty_shift(duty_state(shift), codes)
    with pytest.raises(model.ModelError):
        model.duty_shift({"tables": {}}, {"duty": 0})
    with pytest.raises(model.ModelError):
        model.duty_shift(duty_state(np.zeros((2, 127))), {"duty": 0})
    with pytest.raises(model.ModelError):
        model.duty_shift(duty_state(np.full((2, 128), np.nan)), {"duty": 0})
