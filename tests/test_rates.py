# =============================================================================
# test_rates.py : data rate of the lane, its benches and its record
# =============================================================================

import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import lane  # noqa: E402
from argent_dq import blocks, deck, lane_10g, rates, spice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
VDD = 0.7


# -----------------------------------------------------------------------------
# Rates
# -----------------------------------------------------------------------------

def test_ten_gigabit_timing():
    rate = rates.rate(10)
    assert rate.ui == pytest.approx(100e-12, rel=1e-12)
    assert 1 / rate.strobe_period == pytest.approx(5e9, rel=1e-12)
    assert 1 / rate.quarter_period == pytest.approx(2.5e9, rel=1e-12)


def test_default_is_eight_gigabit():
    rate = rates.rate()
    assert rate.gbps == 8
    assert rate.ui == 125e-12 == lane.UI == blocks.UI
    assert 1 / rate.quarter_period == pytest.approx(2e9, rel=1e-12)
    assert rate.scale == 1.0


@pytest.mark.parametrize("gbps", [9, 12, "10", None])
def test_unknown_rate_fails(gbps):
    with pytest.raises(rates.RateError):
        rates.rate(gbps)


def test_settling_spans_hold_their_time():
    eight, ten = rates.rate(8), rates.rate(10)
    for units, whole in ((12, 2), (16, 2), (10, 2), (4, 2), (1, 1), (3, 1)):
        assert eight.units(units, whole) == units
        count = ten.units(units, whole)
        assert count % whole == 0
        assert count * ten.ui >= units * eight.ui - 1e-18
        assert (count - whole) * ten.ui < units * eight.ui
    assert ten.units(12, 2) == 16 and ten.units(1) == 2


# -----------------------------------------------------------------------------
# Deck timing at 10 Gb/s
# -----------------------------------------------------------------------------

def test_serialiser_clocks_at_quarter_rate():
    rate = rates.rate(10)
    bits = [0, 1, 1, 0] * 4
    lines = deck.serialiser_drive(VDD, bits, 1.5e-9, rate.ui, 30e-12, 100.0, 3 * rate.ui)
    pulses = [line for line in lines if "PULSE(" in line]
    assert len(pulses) == 4
    delays = []
    for line in pulses:
        words = line.split("PULSE(")[1].rstrip(")").split()
        assert float(words[-1]) == pytest.approx(400e-12)
        delays.append(float(words[2]))
    assert np.diff(delays) == pytest.approx([100e-12] * 3)


def test_read_pattern_bit_times_follow_the_rate():
    ui = rates.rate(10).ui
    pattern = lane.read_pattern(ui)
    assert pattern["ui"] == ui
    grid = pattern["grid"]
    probed = {probe["bit"] + 1 for probe in pattern["probes"]}
    times = {round((when - lane.START) / ui, 6) for when, _ in pattern["changes"]}
    on_grid = [index for index in range(1, grid.size)
               if grid[index] != grid[index - 1] and index not in probed]
    assert on_grid and all(index in times for index in on_grid)
    slow = lane.read_pattern()
    assert slow["changes"][0][0] - lane.START == pytest.approx(
        1.25 * (pattern["changes"][0][0] - lane.START))


def test_sampler_offsets_keep_one_crossing_a_period():
    bench = type("Bench", (), {"rate": rates.rate(10)})()
    offsets = blocks.coarse_offsets(bench)
    period = bench.rate.strobe_period
    low, high = (value * bench.rate.scale for value in blocks.EDGE_WINDOW)
    assert offsets.max() < high and offsets.min() > low
    # the crossings of the cycles before and after lie outside each window
    assert np.all(offsets[:-1] - period < low)
    assert np.all(offsets[1:] + period > high)


def pulse_train(time, rises, width, edge=10e-12):
    """1 during [rise, rise + width) for every rise, with linear edges."""
    level = np.zeros_like(time)
    for rise in rises:
        level += (np.clip((time - rise) / edge, 0, 1)
                  - np.clip((time - rise - width) / edge, 0, 1))
    return level


def lost_edge_wave(delays, lead, segment, ui, lost_launch):
    """clk and clkb of a strobe path at inv low whose delay follows the code of
    each launch's segment, with the clk edge of one launch missing."""
    end = blocks.START + lead + len(delays) * segment + ui
    time = np.arange(0, end, 1e-12)
    rises = [[], []]
    for n in range(int((end - blocks.START) / ui)):
        launch = blocks.START + n * ui
        into = (launch - blocks.START - lead) / segment
        into = int(np.clip(np.floor(into + 1e-6), 0, len(delays) - 1))
        if n != lost_launch:
            rises[n % 2].append(launch + delays[into])
    clk = pulse_train(time, rises[0], ui)
    clkb = 1 - pulse_train(time, [rise - ui for rise in rises[1]], ui)
    return time, VDD * np.stack([clk, clkb], axis=1)


def test_strobe_delays_pair_edges_anew_after_a_lost_one():
    ui, lead, segment, advance = 100e-12, 600e-12, 1400e-12, 200e-12
    delays = [486e-12, 599e-12, 663e-12, 686e-12]
    # the clk edge of the last launch ahead of the third code
    lost = int(round((lead + 2 * segment) / ui)) - 2
    wave = lost_edge_wave(delays, lead, segment, ui, lost)
    bench = type("Bench", (), {"vdd": VDD})()
    segments = [(0, 0.0)] * len(delays)
    found, _ = blocks.strobe_delays(bench, 0, segments, wave, lead, segment, advance, ui=ui,
                                    lost_edges=True)
    # the crossing sits half the 10 ps edge after the start of each edge
    for sampler in range(2):
        assert found[:, sampler] == pytest.approx(np.array(delays) + 5e-12, abs=0.1e-12)
    counted, _ = blocks.strobe_delays(bench, 0, segments, wave, lead, segment, advance, ui=ui)
    assert counted[2:, 0] - found[2:, 0] == pytest.approx([2 * ui] * 2, abs=0.1e-12)
    assert counted[:, 1] == pytest.approx(found[:, 1])


def test_bench_spans_at_ten_gigabit(tmp_path):
    if not blocks.CHANNEL.exists():
        pytest.skip("channel netlist not built")
    bench = blocks.Bench(spice.header("tt"), "", tmp_path, rates.rate(10))
    assert bench.ui == pytest.approx(100e-12)
    assert bench.strobe_segment == pytest.approx(1.6e-9)
    assert bench.strobe_lead == pytest.approx(2.0e-9)
    assert bench.clock_segment == pytest.approx(1.4e-9)
    assert bench.lost_edges
    default = blocks.Bench(spice.header("tt"), "", tmp_path / "eight")
    assert (default.strobe_segment, default.strobe_lead) == (blocks.STROBE_SEGMENT,
                                                           blocks.STROBE_LEAD)
    assert not default.lost_edges


def test_driver_runs_hold_their_time_and_ser4_inputs():
    eight = blocks.driver_bits(rates.rate(8))
    assert eight == [0] * 4 + [1] * 6 + [0] * 6
    ten = blocks.driver_bits(rates.rate(10))
    rise, fall = ten.index(1), len(ten) - ten[::-1].index(1)
    assert (rise % 4, fall % 4) == (eight.index(1) % 4, 10 % 4)
    assert rise * 100 >= 4 * 125 and (fall - rise) * 100 >= 6 * 125
    assert (len(ten) - fall) * 100 >= 6 * 125 and len(ten) % 4 == 0


def test_lane_refuses_an_unknown_rate(tmp_path):
    done = subprocess.run([sys.executable, "bench/lane.py", "--rate", "9", "--folder",
                           str(tmp_path)], cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert done.returncode != 0
    assert "9 Gb/s" in done.stderr
    assert not list(tmp_path.iterdir())


# -----------------------------------------------------------------------------
# Record of the 10 Gb/s read
# -----------------------------------------------------------------------------

ROW = {"name": "prbs_read_10g", "max": 0, "corners": ["ss_hot", "ss_cold"], "stretch": True}


def result(stdout, status=0, stderr="", error=""):
    return {"corner": "ss_hot", "folder": ROOT / "build/lane_10g/ss_hot", "status": status,
            "cpu_minutes": 12.0, "stdout": stdout, "stderr": stderr,
            "figures": lane_10g.figures_of(stdout), "error": error}


def test_locked_row_is_the_stretch_row_at_the_slow_corners():
    row = lane_10g.locked_row()
    assert row["corners"] == ["ss_hot", "ss_cold"] and row["max"] == 0 and row["stretch"]


def test_locked_row_missing_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "other"\nfigure = "lane.read_errors"\nmax = 0\n')
    with pytest.raises(lane_10g.RecordError):
        lane_10g.locked_row(limits)


def test_verdicts_in_both_directions():
    assert lane_10g.verdict(result("read_errors = 0\nread_bits = 254\n"), ROW)[0] == "meets"
    state, reason = lane_10g.verdict(result("read_errors = 3\nread_bits = 254\n"), ROW)
    assert state == "MISSES" and reason.startswith("3 errors in 254")


def test_a_run_without_the_figure_fails():
    state, reason = lane_10g.verdict(result("read_bits = 254\n", 1, "lane failed: no marker"), ROW)
    assert state == "FAILED" and "no marker" in reason
    state, _ = lane_10g.verdict(result("read_errors = 0\n", 1, "lane failed: sampling"), ROW)
    assert state == "FAILED"


def test_a_garbled_figure_fails():
    with pytest.raises(lane_10g.RecordError):
        lane_10g.figures_of("read_errors = none\n")


def test_commit_lists_changed_files_whole(monkeypatch):
    outputs = {"rev-parse": "abc123\n", "status": " M Makefile\n?? argent_dq/lane_10g.py\n"
                                                  " M runs/lane_10g/ss_hot.txt\n"}

    def fake_run(words, **_):
        return subprocess.CompletedProcess(words, 0, outputs[words[1]], "")

    monkeypatch.setattr(lane_10g.subprocess, "run", fake_run)
    assert lane_10g.commit() == ("abc123", ["Makefile", "argent_dq/lane_10g.py"])


def test_record_names_command_commit_and_figures():
    text, state = lane_10g.render(result("read_errors = 0\nread_bits = 254\nread_eye_mv = 150\n"),
                                  ROW, "build/venv/bin/python -m argent_dq.lane_10g", "abc123", [])
    assert state == "meets"
    assert "Command, from the project root: build/venv/bin/python -m argent_dq.lane_10g" in text
    assert "Commit: abc123" in text
    assert re.search(r"^lane_10g\.read_errors +0 bits$", text, re.M)
    assert re.search(r"^lane_10g\.sample_offset_ps +not printed$", text, re.M)
    assert "UI 100 ps, strobe 5 GHz, quarter-rate clocks 2.5 GHz" in text
