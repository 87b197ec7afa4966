# =============================================================================
# test_datasheet_plots.py : eye search trace and plot inputs
# =============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import datasheet_plots as plots  # noqa: E402
from argent_dq import model  # noqa: E402

UI = 125e-12


def trace_lines(first=10, last=12, passing=range(40, 60), vref_open=11):
    """A full scan of Vref codes first..last. Every setting fails on bit 2 except
    the passing delay codes with inv low at vref_open, and delay 70 with inv high
    everywhere, which fails on bits 0 and 7."""
    lines = []
    for vref in range(first, last + 1):
        for inv in (0, 1):
            for delay in range(128):
                failing = 0x04
                if inv == 0 and vref == vref_open and delay in passing:
                    failing = 0
                if inv == 1 and delay == 70:
                    failing = 0x81
                lines.append(f"eye {vref} {inv} {delay} {failing}")
    return lines


def write_trace(tmp_path, lines):
    path = tmp_path / "eye_trace.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


# -----------------------------------------------------------------------------
# Trace
# -----------------------------------------------------------------------------

def test_trace_map_has_the_known_counts(tmp_path):
    trace = plots.read_trace(write_trace(tmp_path, trace_lines()))
    assert trace["vref"].tolist() == [10, 11, 12]
    assert trace["failing"].shape == (3, 256)
    assert trace["failing"][1, 40:60].tolist() == [0] * 20
    assert trace["failing"][1, 39] == 1
    assert trace["failing"][0, 128 + 70] == 2
    assert np.count_nonzero(trace["failing"] == 0) == 20


def test_missing_trace_fails(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.read_trace(tmp_path / "eye_trace.txt")


@pytest.mark.parametrize("bad", ["eye 11 0 40", "eye 11 2 40 0", "eye 11 0 128 0",
                                 "eye 64 0 40 0", "eye 11 0 40 256", "eye 11 0 forty 0"])
def test_garbled_trace_line_fails(tmp_path, bad):
    lines = trace_lines()
    lines[5] = bad
    with pytest.raises(plots.PlotError):
        plots.read_trace(write_trace(tmp_path, lines))


def test_empty_trace_fails(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.read_trace(write_trace(tmp_path, []))


def test_trace_with_a_point_twice_fails(tmp_path):
    lines = trace_lines()
    lines[7] = lines[6]
    with pytest.raises(plots.PlotError):
        plots.read_trace(write_trace(tmp_path, lines))


def test_trace_with_an_unjudged_setting_fails(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.read_trace(write_trace(tmp_path, trace_lines()[:-1]))


def test_trace_with_a_vref_gap_fails(tmp_path):
    lines = [line for line in trace_lines(10, 12) if not line.startswith("eye 11 ")]
    with pytest.raises(plots.PlotError):
        plots.read_trace(write_trace(tmp_path, lines))


# -----------------------------------------------------------------------------
# Chosen window
# -----------------------------------------------------------------------------

def codes(**change):
    values = {"vref": 11, "inv": 0, "delay": 49, "eye_width": 20}
    values.update(change)
    return values


def test_chosen_window_is_the_run_around_the_trained_setting(tmp_path):
    trace = plots.read_trace(write_trace(tmp_path, trace_lines()))
    assert plots.chosen_window(trace, codes()) == (40, 59)


@pytest.mark.parametrize("change", [{"eye_width": 21}, {"delay": 60}, {"vref": 13},
                                    {"inv": 1}])
def test_chosen_window_disagreeing_with_the_logic_fails(tmp_path, change):
    trace = plots.read_trace(write_trace(tmp_path, trace_lines()))
    with pytest.raises(plots.PlotError):
        plots.chosen_window(trace, codes(**change))


def test_chosen_window_without_a_width_fails(tmp_path):
    trace = plots.read_trace(write_trace(tmp_path, trace_lines()))
    values = codes()
    del values["eye_width"]
    with pytest.raises(plots.PlotError):
        plots.chosen_window(trace, values)


# -----------------------------------------------------------------------------
# Plots from a saved run
# -----------------------------------------------------------------------------

def saved_run(tmp_path, margin_ui=None):
    window = {"ui": UI, "low": 40e-12, "high": 90e-12, "supply": 3e-12,
              "jitter": model.Q_BER * model.JITTER_RMS + 3e-12,
              "instants": [70e-12, 180e-12]}
    offsets = np.arange(-1250, 1251) * plots.OFFSET_STEP
    margin = model.worst_margin(window["instants"], 40e-12, 90e-12, UI, window["jitter"]) / UI
    trace = plots.read_trace(write_trace(tmp_path, trace_lines()))
    return {
        "corner": "tt", "ui": UI, "offsets": offsets.tolist(),
        "rates": model.bathtub(window, offsets).tolist(), "window": window,
        "figures": {"read_margin_ui": margin if margin_ui is None else margin_ui,
                    "noise_mv": 1.35, "jitter_assumed_ps": 1.0, "supply_noise_mv": 10.0,
                    "supply_jitter_ps": 3.0, "window_1e12_ui": 0.4},
        "codes": dict(codes(), zq_trim=33, pu=70, pd=18, error=0,
                      trim=[0, 1, 63, 2, 0, 0, 5, 60, 0]),
        "supply_ps_per_mv": 0.3,
        "trace_vref": trace["vref"].tolist(), "trace_failing": trace["failing"].tolist(),
        "vref_volts": (0.1 + 0.002 * np.arange(64)).tolist(),
        "trim_shift": (np.arange(64) * 1e-4).tolist(),
    }


def test_plots_of_a_saved_run_are_written(tmp_path):
    run = saved_run(tmp_path)
    plots.margin_plot(run, tmp_path / "margin.png")
    plots.training_plot(run, tmp_path / "training.png")
    for name in ("margin.png", "training.png"):
        size = (tmp_path / name).stat().st_size
        assert 10_000 < size < 150_000


def test_margin_plot_refuses_a_margin_the_curve_does_not_show(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.margin_plot(saved_run(tmp_path, margin_ui=0.2), tmp_path / "margin.png")


def test_missing_or_garbled_saved_run_fails(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.read_run(tmp_path)
    (tmp_path / "plot_data.json").write_text("{\"corner\": ")
    with pytest.raises(plots.PlotError):
        plots.read_run(tmp_path)
