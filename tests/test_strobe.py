# =============================================================================
# test_strobe.py : strobe path measures on synthetic clocks
# =============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

from argent_dq import strobe  # noqa: E402
from argent_dq.measure import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 250e-12
VDD = 0.7


def square(time, first_rise, high, periods=10, period=PERIOD, edge=20e-12):
    """Clock of a given high time that runs for `periods` and then rests low.

    Edges are linear over `edge` and cross VDD/2 at their middle.
    """
    phase = (time - first_rise + edge / 2) % period
    volts = np.where(phase < edge, phase / edge,
                     np.where(phase < high, 1.0,
                              np.where(phase < high + edge, 1 - (phase - high) / edge, 0.0)))
    running = (time >= first_rise - edge / 2) & (time < first_rise - edge / 2 + periods * period)
    return VDD * np.where(running, volts, 0.0)


@pytest.fixture
def time():
    return np.arange(0, 4e-9, 0.5e-12)


# -----------------------------------------------------------------------------
# Delays
# -----------------------------------------------------------------------------

def test_insertion_delay_known_answer(time):
    pad = square(time, 200e-12, 125e-12)
    clk = square(time, 200e-12 + 537e-12, 125e-12)
    source = strobe.rising_edges(time, pad, VDD / 2)
    response = strobe.rising_edges(time, clk, VDD / 2)
    assert strobe.insertion_delay(source, response, 4) == pytest.approx(537e-12, abs=0.05e-12)


def test_insertion_delay_counts_whole_periods(time):
    pad = square(time, 200e-12, 125e-12)
    short = square(time, 200e-12 + 100e-12, 125e-12)
    long = square(time, 200e-12 + 100e-12 + PERIOD, 125e-12)
    source = strobe.rising_edges(time, pad, VDD / 2)
    first = strobe.insertion_delay(source, strobe.rising_edges(time, short, VDD / 2), 4)
    second = strobe.insertion_delay(source, strobe.rising_edges(time, long, VDD / 2), 4)
    assert second - first == pytest.approx(PERIOD, abs=0.05e-12)


def test_insertion_delay_refuses_an_extra_edge():
    source = np.arange(6) * PERIOD
    response = np.sort(np.append(source + 300e-12, 1.13e-9))
    with pytest.raises(MeasureError):
        strobe.insertion_delay(source, response, 4)


def test_insertion_delay_refuses_too_few_and_early_edges():
    source = np.arange(6) * PERIOD
    with pytest.raises(MeasureError):
        strobe.insertion_delay(source, source[:2] + 1e-12, 4)
    with pytest.raises(MeasureError):
        strobe.insertion_delay(source + 1e-12, source, 4)
    with pytest.raises(MeasureError):
        strobe.insertion_delay(source, np.full(6, np.nan), 4)


# -----------------------------------------------------------------------------
# Duty cycle
# -----------------------------------------------------------------------------

def test_duty_distortion_known_answer_and_sign(time):
    clk = square(time, 300e-12, 125e-12)
    late = square(time, 300e-12 + 125e-12 + 1.5e-12, 125e-12)
    early = square(time, 300e-12 + 125e-12 - 1.5e-12, 125e-12)
    rises = strobe.rising_edges(time, clk, VDD / 2)
    assert strobe.duty_distortion(rises, strobe.rising_edges(time, late, VDD / 2), 8) \
        == pytest.approx(1.5e-12, abs=0.05e-12)
    assert strobe.duty_distortion(rises, strobe.rising_edges(time, early, VDD / 2), 8) \
        == pytest.approx(-1.5e-12, abs=0.05e-12)


def test_duty_distortion_is_half_the_spacing_error_not_all_of_it(time):
    clk = square(time, 300e-12, 125e-12)
    other = square(time, 300e-12 + 128e-12, 125e-12)
    dcd = strobe.duty_distortion(strobe.rising_edges(time, clk, VDD / 2),
                                 strobe.rising_edges(time, other, VDD / 2), 8)
    assert dcd == pytest.approx(3e-12, abs=0.05e-12)


def test_duty_distortion_reads_rising_edges_of_the_other_clock(time):
    clk = square(time, 300e-12, 127e-12)
    complement = VDD - clk
    rises = strobe.rising_edges(time, clk, VDD / 2)
    assert strobe.duty_distortion(rises, strobe.rising_edges(time, complement, VDD / 2), 8) \
        == pytest.approx(2e-12, abs=0.05e-12)


def test_duty_distortion_refuses_a_missing_or_doubled_edge():
    rises = np.arange(8) * PERIOD
    other = rises + 125e-12
    with pytest.raises(MeasureError):
        strobe.duty_distortion(rises, np.delete(other, 4), 8)
    with pytest.raises(MeasureError):
        strobe.duty_distortion(rises, np.sort(np.append(other, 3.1 * PERIOD)), 8)
    with pytest.raises(MeasureError):
        strobe.duty_distortion(rises[:2], other, 8)


def test_duty_distortion_refuses_an_unsteady_clock():
    rises = np.cumsum([PERIOD] * 4 + [2 * PERIOD] + [PERIOD] * 3)
    with pytest.raises(MeasureError):
        strobe.duty_distortion(rises, rises + 125e-12, 8)


def test_garbled_waveform_fails():
    time = np.array([0.0, 1e-12, 0.5e-12, 3e-12, 4e-12])
    with pytest.raises(MeasureError):
        strobe.rising_edges(time, np.zeros(5), VDD / 2)
    with pytest.raises(MeasureError):
        strobe.rising_edges(np.arange(5.0), np.array([0, np.nan, 0.7, 0.7, 0]), VDD / 2)


# -----------------------------------------------------------------------------
# Worst of several
# -----------------------------------------------------------------------------

def test_worst_magnitude_either_order_and_sign():
    assert strobe.worst_magnitude([0.4e-12, -2.1e-12, 1.3e-12]) == pytest.approx(-2.1e-12)
    assert strobe.worst_magnitude([1.3e-12, 0.4e-12, -2.1e-12]) == pytest.approx(-2.1e-12)
    assert strobe.worst_magnitude([2.2e-12, -2.1e-12]) == pytest.approx(2.2e-12)
    assert strobe.worst_magnitude([-2.1e-12, 2.2e-12]) == pytest.approx(2.2e-12)
    with pytest.raises(MeasureError):
        strobe.worst_magnitude([])
    with pytest.raises(MeasureError):
        strobe.worst_magnitude([1e-12, np.nan])


def test_sensitivity_keeps_its_sign():
    assert strobe.sensitivity(500e-12, 513e-12, -10.0) == pytest.approx(-1.3e-12)
    assert strobe.sensitivity(500e-12, 487e-12, -10.0) == pytest.approx(1.3e-12)
    with pytest.raises(MeasureError):
        strobe.sensitivity(1.0, 2.0, 0.0)


# -----------------------------------------------------------------------------
# Delay line figures
# -----------------------------------------------------------------------------

def ideal_line(step=1.5e-12, base=400e-12):
    codes = strobe.step_codes()
    return codes, [base + code * step for code in codes]


def test_step_codes_cover_every_boundary_and_both_ends():
    codes = strobe.step_codes()
    assert codes[0] == 0 and codes[-1] == 127
    for low, high in [(0, 1), (1, 2), (3, 4), (7, 8)] + [(16 * k - 1, 16 * k) for k in range(1, 8)]:
        assert low in codes and high in codes


def test_line_figures_known_answer():
    codes, delays = ideal_line()
    figures = strobe.line_figures(codes, delays, 125e-12)
    assert figures["range_ui"] == pytest.approx(127 * 1.5 / 125)
    assert figures["step"] == pytest.approx(1.5e-12)
    assert figures["reversals"] == 0


def test_line_figures_find_a_doubled_step_wherever_it_is():
    for low, high in [(7, 8), (111, 112), (0, 1)]:
        codes, delays = ideal_line()
        delays = [delay + (1.5e-12 if code >= high else 0.0) for code, delay in zip(codes, delays)]
        figures = strobe.line_figures(codes, delays, 125e-12)
        assert figures["step"] == pytest.approx(3e-12)
        assert figures["reversals"] == 0


def test_line_figures_count_a_reversal_and_a_swapped_pair():
    codes, delays = ideal_line()
    delays = list(delays)
    at = codes.index(32)
    delays[at] -= 2e-12
    figures = strobe.line_figures(codes, delays, 125e-12)
    assert figures["reversals"] == 1
    codes, delays = ideal_line()
    swapped = list(reversed(delays))
    assert strobe.line_figures(codes, swapped, 125e-12)["reversals"] == len(codes) - 1


def test_line_figures_refuse_missing_codes():
    codes, delays = ideal_line()
    at = codes.index(8)
    with pytest.raises(MeasureError):
        strobe.line_figures(codes[:at] + codes[at + 1:], delays[:at] + delays[at + 1:], 125e-12)
    with pytest.raises(MeasureError):
        strobe.line_figures(codes, delays[:-1], 125e-12)
    with pytest.raises(MeasureError):
        strobe.line_figures(codes, [np.nan] * len(codes), 125e-12)


# -----------------------------------------------------------------------------
# Mismatch
# -----------------------------------------------------------------------------

CELL = """.subckt stage in out vdd vss
Np1 out in vdd vdd pmos_lvt l=20e-9 nfin=4
Nn1 out in vss vss nmos_lvt l=20e-9 nfin=1
Cw out vss 1f
.ends
.subckt other a b
Nx a b b b nmos_lvt l=20e-9 nfin=2
.ends
"""


def offsets(text):
    return [float(line.split("delvtrand=")[1]) for line in text.splitlines() if "delvtrand" in line]


def test_mismatch_cell_renames_and_scales_by_fins():
    draws = {4: [], 1: []}
    for seed in range(400):
        text = strobe.mismatch_cell(CELL, "stage", "stage_s", np.random.default_rng(seed), 15e-3)
        assert text.startswith(".subckt stage_s in out vdd vss")
        assert "Nx" not in text and "Cw out vss 1f\n" in text
        wide, narrow = offsets(text)
        draws[4].append(wide)
        draws[1].append(narrow)
    assert np.std(draws[1]) == pytest.approx(15e-3, rel=0.12)
    assert np.std(draws[4]) == pytest.approx(7.5e-3, rel=0.12)


def test_mismatch_cell_repeats_with_its_seed():
    first = strobe.mismatch_cell(CELL, "stage", "s", np.random.default_rng(11), 15e-3)
    again = strobe.mismatch_cell(CELL, "stage", "s", np.random.default_rng(11), 15e-3)
    other = strobe.mismatch_cell(CELL, "stage", "s", np.random.default_rng(23), 15e-3)
    assert first == again and first != other


def test_mismatch_cell_refuses_unknown_cells_and_missing_fins():
    with pytest.raises(MeasureError):
        strobe.mismatch_cell(CELL, "nokit_cell", "x", np.random.default_rng(1), 15e-3)
    broken = CELL.replace("nfin=4", "w=1u")
    with pytest.raises(MeasureError):
        strobe.mismatch_cell(broken, "stage", "x", np.random.default_rng(1), 15e-3)


# -----------------------------------------------------------------------------
# Edge matching
# -----------------------------------------------------------------------------

def test_match_edges_counts_extra_and_missing_edges():
    source = np.arange(5) * PERIOD + 1e-9
    response = source + 300e-12
    assert strobe.match_edges(source, response, 300e-12, 20e-12) == {"extra": 0, "missing": 0}
    extra = np.sort(np.append(response, [0.2e-9, 1.55e-9]))
    assert strobe.match_edges(source, extra, 300e-12, 20e-12) == {"extra": 2, "missing": 0}
    doubled = np.sort(np.append(response, response[2] + 5e-12))
    assert strobe.match_edges(source, doubled, 300e-12, 20e-12)["extra"] == 1
    assert strobe.match_edges(source, np.delete(response, 3), 300e-12, 20e-12) \
        == {"extra": 0, "missing": 1}


def test_match_edges_catches_a_wrong_delay_and_bad_input():
    source = np.arange(5) * PERIOD + 1e-9
    response = source + 300e-12
    assert strobe.match_edges(source, response, 150e-12, 20e-12) == {"extra": 5, "missing": 5}
    with pytest.raises(MeasureError):
        strobe.match_edges(source, response, -1.0, 20e-12)
    with pytest.raises(MeasureError):
        strobe.match_edges(source, np.append(response, np.nan), 300e-12, 20e-12)


# -----------------------------------------------------------------------------
# Bench helpers
# -----------------------------------------------------------------------------

def test_strobe_points_rest_toggle_and_rest():
    import strobe as bench
    points = bench.strobe_points(1e-9, 2, 0.0, VDD, 40e-12)
    time = np.array([when for when, _ in points])
    volts = np.array([level for _, level in points])
    assert np.all(np.diff(time) >= 0)
    assert volts[0] == 0.0 and volts[-1] == 0.0
    assert np.interp(1.02e-9, time, volts) == pytest.approx(VDD / 2)
    assert np.interp(1.145e-9, time, volts) == pytest.approx(VDD / 2)
    complement = bench.strobe_points(1e-9, 2, 0.0, VDD, 40e-12, False)
    assert complement[0][1] == VDD and complement[-1][1] == VDD


def test_segment_periods_grow_with_delay_and_rises():
    import strobe as bench
    assert bench.segment_periods(400e-12, 1) < bench.segment_periods(900e-12, 1)
    assert bench.segment_periods(400e-12, 3) == bench.segment_periods(400e-12, 1) + 2


def test_mismatch_hier_gives_every_stage_its_own_cell():
    import strobe as bench
    root = Path(__file__).resolve().parent.parent
    hier = (root / "hier/dqs_rx.spice").read_text()
    cells = (CASES / "strobe_cells.spice").read_text()
    text = bench.mismatch_hier(hier, cells, "mm_test", 5)
    names = [line.split()[1] for line in text.splitlines() if line.startswith(".subckt")]
    assert len(names) == len(set(names)) == 19
    assert "dqs_rx_mm_test" in names and "dqs_clock_mm_test" in names
    assert text.count("delvtrand=") == 16 * 3 + 3


# -----------------------------------------------------------------------------
# Stop and restart count
# -----------------------------------------------------------------------------

def levels(time, rises, falls, high, edge=10e-12):
    """Signal that rises and falls at the given mid-edge times, from low."""
    changes = sorted([(when, 1.0) for when in rises] + [(when, 0.0) for when in falls])
    volts = np.zeros_like(time)
    level = 0.0
    for when, target in changes:
        ramp = np.clip((time - when + edge / 2) / edge, 0.0, 1.0)
        volts = np.where(time >= when - edge / 2, level + (target - level) * ramp, volts)
        level = target
    return high * volts


def restart_waves(delay=700e-12, extra=(), dropped=(), stuck_divider=False):
    import strobe_gate
    plan = strobe_gate.sequence(VDD)
    time = np.arange(0.0, plan["end"], 1e-12)
    rises = np.concatenate([begin + UI_HALF + np.arange(strobe_gate.BURST) * PERIOD
                            for begin, _ in plan["bursts"]])
    falls = rises + 2 * UI_HALF
    pad_t = levels(time, rises, falls, VDD / 2)
    clk_rises = np.sort(np.append(np.delete(rises + delay, list(dropped)), list(extra)))
    clk_falls = np.sort(np.append(np.delete(falls + delay, list(dropped)),
                                  [when + 40e-12 for when in extra]))
    clk = levels(time, clk_rises, clk_falls, VDD)
    after = clk_rises[clk_rises > plan["restart"]]
    toggles = after[:-1] if stuck_divider else after
    clk2 = levels(time, toggles[0::2], toggles[1::2], VDD)
    columns = [pad_t, VDD / 2 - pad_t, clk, VDD - clk, clk2, clk]
    return plan, time, np.column_stack(columns)


UI_HALF = 62.5e-12


def test_restart_count_known_answer():
    import strobe_gate
    plan, time, data = restart_waves()
    counted = strobe_gate.count(time, data, VDD, plan)
    assert counted["spurious"] == 0 and counted["missing"] == 0
    assert counted["div2_errors"] == 0
    assert counted["delay"] == pytest.approx(700e-12, abs=0.1e-12)
    assert counted["strobe_edges"] == 4 * strobe_gate.BURST


def test_restart_count_catches_a_false_edge_in_the_gap():
    import strobe_gate
    plan = strobe_gate.sequence(VDD)
    inside = (plan["bursts"][0][1] + plan["bursts"][1][0]) / 2
    plan, time, data = restart_waves(extra=[inside])
    counted = strobe_gate.count(time, data, VDD, plan)
    assert counted["spurious"] == 2 and counted["missing"] == 0


def test_restart_count_catches_a_lost_edge_and_a_slipped_divider():
    import strobe_gate
    plan, time, data = restart_waves(dropped=[strobe_gate.BURST + 1])
    assert strobe_gate.count(time, data, VDD, plan)["missing"] == 2
    plan, time, data = restart_waves(stuck_divider=True)
    assert strobe_gate.count(time, data, VDD, plan)["div2_errors"] == 1


def test_restart_count_refuses_a_run_with_no_clock():
    import strobe_gate
    plan, time, data = restart_waves()
    data[:, 2] = 0.0
    with pytest.raises(MeasureError):
        strobe_gate.count(time, data, VDD, plan)


# -----------------------------------------------------------------------------
# Bench edge selection
# -----------------------------------------------------------------------------

def test_segment_delays_read_only_edges_inside_one_code():
    import strobe as bench
    source = np.arange(1, 9) * PERIOD
    response = source + 300e-12
    schedule = [(0.0, 0), (1.0e-9, 5)]
    pairs = dict(bench.segment_delays(source, response, schedule, 2.5e-9))
    assert [s for s, _ in pairs[0]] == pytest.approx([500e-12])
    assert [s for s, _ in pairs[5]] == pytest.approx([1.5e-9, 1.75e-9, 2.0e-9])
    with pytest.raises(MeasureError):
        bench.segment_delays(source, source + 900e-12, schedule, 2.5e-9)


def test_window_delays_pick_the_edge_near_the_reference():
    import strobe as bench
    source = np.arange(1, 6) * PERIOD
    response = np.sort(np.concatenate([source + 560e-12, source + 560e-12 + 125e-12]))
    delays = bench.window_delays(source, response, 565e-12, 0.0, 2e-9)
    assert delays == pytest.approx(np.full(5, 560e-12))
    with pytest.raises(MeasureError):
        bench.window_delays(source, np.append(response, source[2] + 570e-12), 565e-12, 0.0, 2e-9)
    with pytest.raises(MeasureError):
        bench.window_delays(source, response, 565e-12, 0.0, 0.3e-9)


# -----------------------------------------------------------------------------
# Duty trim and its training
# -----------------------------------------------------------------------------

def linear_duty(step=1.2e-12, rising=0.0):
    codes = np.arange(-64, 64)
    return np.stack([rising * codes, -step * codes])


def test_duty_pattern_is_twos_complement():
    assert [strobe.duty_pattern(code) for code in (0, 5, 63, -1, -64)] == [0, 5, 63, 127, 64]
    assert strobe.duty_bits(-64) == [0, 0, 0, 0, 0, 0, 1]
    for code in (64, -65, 2.5, None):
        with pytest.raises((MeasureError, TypeError)):
            strobe.duty_pattern(code)


def test_duty_table_interpolates_relative_to_code_zero():
    measured = {-64: (1e-12, 80e-12), 0: (1e-12, 2e-12), 63: (1e-12, -61e-12)}
    table = strobe.duty_table(measured)
    assert table.shape == (2, 128)
    assert table[1, 64] == 0.0 and table[0].max() == 0.0
    assert table[1, 0] == pytest.approx(78e-12)
    assert table[1, 64 + 21] == pytest.approx(-21e-12)
    assert table[1, 64 - 32] == pytest.approx(39e-12)
    del measured[63]
    with pytest.raises(MeasureError):
        strobe.duty_table(measured)
    with pytest.raises(MeasureError):
        strobe.duty_table({-64: (0.0, 1.0), 0: (0.0, np.nan), 63: (0.0, 0.0)})


def test_seed_table_interpolates_the_deviation():
    nominal = linear_duty()
    deviations = {0: (0.0, 0.0), -64: (0.0, 2e-12), -1: (0.0, 1e-12), 63: (0.5e-12, -3e-12)}
    table = strobe.seed_table(nominal, deviations)
    assert table[1, 0] - nominal[1, 0] == pytest.approx(2e-12)
    assert table[1, 64 - 1] - nominal[1, 64 - 1] == pytest.approx(1e-12)
    assert table[1, 64 - 32] - nominal[1, 64 - 32] == pytest.approx(1.5e-12, rel=0.02)
    assert table[1, 64] == nominal[1, 64]
    assert table[0, 127] == pytest.approx(0.5e-12)
    assert strobe.largest_duty_step(table) == pytest.approx(2.2e-12)
    for bad in ({0: (0.0, 0.0), 63: (0.0, 0.0)}, {**deviations, 0: (0.0, 1e-12)},
                {**deviations, 64: (0.0, 0.0)}, {**deviations, 5: (0.0, np.nan)}):
        with pytest.raises(MeasureError):
            strobe.seed_table(nominal, bad)


def test_duty_reversals_and_step_catch_a_wrong_sign_and_a_carry():
    table = linear_duty()
    assert strobe.duty_reversals(table) == 0
    assert strobe.largest_duty_step(table) == pytest.approx(1.2e-12)
    assert strobe.duty_reversals(-table) == 127
    table[1, 64:] += 3e-12
    assert strobe.duty_reversals(table) == 1
    assert strobe.largest_duty_step(table) == pytest.approx(1.8e-12)


def test_train_duty_known_answer():
    line = 1.5e-12 * np.arange(128)
    run = strobe.train_duty(line, line[64], 45e-12, 10e-12, linear_duty())
    assert run["flags"] == []
    assert (run["delay"], run["early"], run["late"], run["duty"]) == (64, 8, 9, 8)
    assert run["dcd"] == pytest.approx(0.4e-12)
    assert run["offsets"][0] == pytest.approx(0.0, abs=1e-18)
    assert run["offsets"][1] == pytest.approx(0.4e-12)
    assert run["read"] == [7, 8, 9, 10]


def test_train_duty_with_a_negative_skew_floors_the_mean():
    line = 1.5e-12 * np.arange(128)
    run = strobe.train_duty(line, line[64], 45e-12, -10e-12, linear_duty())
    assert (run["early"], run["late"], run["duty"]) == (-9, -8, -9)
    assert run["dcd"] == pytest.approx(0.8e-12)


def test_train_duty_doubled_step_halves_the_code():
    line = 1.5e-12 * np.arange(128)
    run = strobe.train_duty(line, line[64], 45e-12, 10e-12, linear_duty(2.4e-12))
    assert (run["early"], run["late"], run["duty"]) == (4, 5, 4)


def test_train_duty_flags_a_wrong_sign_an_end_or_no_eye():
    line = 1.5e-12 * np.arange(128)
    run = strobe.train_duty(line, line[64], 45e-12, 10e-12, -linear_duty())
    assert run["flags"] == ["no early falling edge within the duty range",
                            "no late falling edge within the duty range"]
    run = strobe.train_duty(line, line[64], 45e-12, 20e-12, linear_duty(0.1e-12))
    assert run["flags"] == ["no early falling edge within the duty range",
                            "no late falling edge within the duty range"]
    run = strobe.train_duty(line, line[64], 100e-12, 10e-12, linear_duty())
    assert run["flags"] == ["rising window reaches an end of the delay line"]
    run = strobe.train_duty(line, line[64], 45e-12, 200e-12, linear_duty())
    assert run["flags"] == ["no delay code where both samplers pass at duty 0"]
    with pytest.raises(MeasureError):
        strobe.train_duty(line[:100], line[64], 45e-12, 0.0, linear_duty())
    with pytest.raises(MeasureError):
        strobe.train_duty(line, np.nan, 45e-12, 0.0, linear_duty())


def test_worst_training_takes_the_largest_dcd_over_positions():
    line = 1.5e-12 * np.arange(128)
    worst, flags, read = strobe.worst_training(line, 45e-12, 10e-12, linear_duty(), 64, 8)
    assert flags == []
    runs = [strobe.train_duty(line, line[64] + 1.5e-12 * step / 8, 45e-12, 10e-12, linear_duty())
            for step in range(8)]
    assert abs(worst["dcd"]) == pytest.approx(max(abs(run["dcd"]) for run in runs))
    assert len({round(run["dcd"] * 1e15) for run in runs}) > 1
    assert read == sorted({code for run in runs for code in run["read"]})
    _, flags, _ = strobe.worst_training(line, 45e-12, 10e-12, -linear_duty(), 64, 8)
    assert len(flags) == 16


def test_adjacent_steps_read_only_neighbouring_codes():
    relative = {0: (0.0, 0.0), 1: (0.0, -1.0e-12), 2: (0.1e-12, -2.5e-12), 5: (0.0, -4e-12),
                -1: (0.0, 0.7e-12)}
    assert strobe.adjacent_steps(relative) == pytest.approx([-0.7e-12, -1.0e-12, -1.5e-12])
    relative[3] = (0.0, -2.0e-12)
    assert strobe.adjacent_steps(relative)[-1] == pytest.approx(0.5e-12)
    relative[4] = (0.0, np.nan)
    with pytest.raises(MeasureError):
        strobe.adjacent_steps(relative)


def test_held_out_error_reads_only_codes_outside_the_fit():
    table = {0: 1.0, 64: 5.0, 127: 9.0}
    measured = {0: 3.0, 64: 5.5, 127: 8.0}
    assert strobe.held_out_error(table, measured, (0, 127)) == (pytest.approx(0.5), [64])
    assert strobe.held_out_error(table, {64: 4.0, 127: 9.0}, (127,))[0] == pytest.approx(1.0)
    with pytest.raises(MeasureError):
        strobe.held_out_error(table, measured, (0, 64, 127))


def test_duty_reads_take_each_clock_a_period_after_each_change():
    import strobe as bench
    clk = 0.6e-9 + PERIOD * np.arange(20)
    changes = [(1.0e-9, 0), (2.0e-9, 5), (3.0e-9, -3)]
    clkb = clk + PERIOD / 2
    clkb[clk > 2.0e-9] -= 6e-12
    clkb[clk > 3.0e-9] += 10e-12
    clkb[6] += 3e-12
    reads = bench.duty_reads(clk, clkb, changes, 4.0e-9, 1)
    assert reads[0][0] == pytest.approx(clk[3]) and reads[5][0] == pytest.approx(clk[7])
    assert reads[5][1] - reads[5][0] - PERIOD / 2 == pytest.approx(-6e-12)
    assert reads[-3][1] - reads[-3][0] - PERIOD / 2 == pytest.approx(4e-12)
    later = bench.duty_reads(clk, clkb, changes, 4.0e-9, 2)
    assert later[0][0] == pytest.approx(clk[4]) and later[5][0] == pytest.approx(clk[8])
    with pytest.raises(MeasureError):
        bench.duty_reads(clk, clkb[:9], changes, 4.0e-9, 1)
    with pytest.raises(MeasureError):
        bench.duty_reads(clk, clkb, changes, 4.0e-9, 4)

    # a clkb rise that would follow the read clk rise past the guard is not needed
    late = clk + 0.14e-9
    close = [(1.0e-9, 0), (1.625e-9, 1)]
    reads = bench.duty_reads(late, late + PERIOD / 2, close, 2.25e-9, 1)
    assert reads[0][0] == pytest.approx(late[3]) and reads[0][1] == pytest.approx(late[2] + PERIOD / 2)
    assert reads[1][0] == pytest.approx(late[5]) and reads[1][1] == pytest.approx(late[5] + PERIOD / 2)


def test_duty_schedule_holds_every_code_alike():
    import strobe as bench
    schedule, changes, end, periods = bench.duty_schedule((0, 127), (0, -64, 63), 2.5)
    assert [code for _, code in schedule] == [0, 127]
    assert [code for _, code in changes] == [0, -64, 63]
    assert np.diff([when for when, _ in changes]) == pytest.approx([2.5 * PERIOD] * 2)
    assert end - changes[-1][0] == pytest.approx(2.5 * PERIOD)
    assert periods * PERIOD >= end - bench.START


def test_phase_keeps_edges_near_the_reference():
    import strobe as bench
    edges = np.array([0.61e-9, 0.86e-9 + 3e-12, 1.11e-9 - 4e-12])
    assert bench.phase(edges, 0.61e-9) == pytest.approx([0.61e-9, 0.613e-9, 0.606e-9])


def test_delay_table_places_the_fit_on_the_anchor():
    import strobe as bench
    delay = {code: 300e-12 + 1.5e-12 * (code & 15) + 24e-12 * (code >> 4)
             for code in (0, 16, 64, 71, 112, 127)}
    sweep = {code: {"delay": value} for code, value in delay.items()}
    table = bench.delay_table(sweep, 700e-12)
    assert table[bench.ANCHOR_CODE] == pytest.approx(700e-12)
    assert table[64] - table[71] == pytest.approx(delay[64] - delay[71])
    measured = {code: 700e-12 + value - delay[71] for code, value in delay.items()}
    measured[64] += 2.5e-12
    error, held = strobe.held_out_error(table, measured, bench.FIT_CODES + (bench.ANCHOR_CODE,))
    assert sorted(held) == [16, 64]
    assert error == pytest.approx(2.5e-12)
