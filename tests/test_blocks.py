# =============================================================================
# test_blocks.py : block measurements for the model
# =============================================================================

import numpy as np
import pytest

from argent_dq import blocks, legs, spice
from argent_dq.spice import SpiceError

UI = blocks.UI
VDD = 0.7


# -----------------------------------------------------------------------------
# Legs and ZQ nodes
# -----------------------------------------------------------------------------

def resistor_curves(grid, base, fingers, pull_up):
    """Pad current of a resistor leg: base conductance and binary finger conductances."""
    drive = (VDD - grid) if pull_up else grid
    curves = [base * drive]
    curves += [(base + finger) * drive for finger in fingers]
    return np.array(curves)


def test_finger_sum_builds_every_code():
    grid = np.linspace(0, VDD, 8)
    curves = resistor_curves(grid, 1e-3, [1e-4, 2e-4, 4e-4], True)
    assert blocks.finger_sum(curves, 5) == pytest.approx(1.5e-3 * (VDD - grid))
    every = blocks.code_curves(curves, 3)
    assert every.shape == (8, 8)
    assert every[6] == pytest.approx(1.6e-3 * (VDD - grid))


def test_crossing_solves_a_divider():
    grid = np.arange(0, VDD + 1e-9, 2e-3)
    # 1 mA/V source from VDD into 2 mA/V to ground settles at VDD / 3.
    excess = 1e-3 * (VDD - grid) - 2e-3 * grid
    assert blocks.crossing(grid, excess)[0] == pytest.approx(VDD / 3, abs=1e-9)


def test_crossing_refuses_a_node_that_never_settles():
    grid = np.linspace(0, VDD, 50)
    with pytest.raises(SpiceError):
        blocks.crossing(grid, np.ones_like(grid))


def test_zq_nodes_of_resistor_legs():
    grid = np.arange(0, VDD + 1e-9, 1e-3)
    # Pull-up of 1/240 S at code 0 plus 1/2400 S a code step; pull-down 1/480 S a step.
    pull_up = resistor_curves(grid, 1 / 240, [2 ** bit / 2400 for bit in range(legs.PU_BITS)], True)
    pull_down = resistor_curves(grid, 0.0, [2 ** bit / 480 for bit in range(legs.PD_BITS)], False)
    curves = {"grid": grid, "pu": pull_up, "pd": pull_down,
              "sense_current": grid / 400e3, "sense_half": grid / 2}
    nodes = blocks.zq_nodes(curves)
    load = 1 / 240 + 1 / 400e3
    for code in (0, 10, 127):
        source = 1 / 240 + code / 2400
        assert nodes["pu_240"][code] == pytest.approx(VDD * source / (source + load) / 2, abs=2e-6)
    assert nodes["pu_open"][0] == pytest.approx(VDD / 2 * (1 / 240) / (1 / 240 + 1 / 400e3), abs=2e-6)
    assert nodes["pu_short"] == pytest.approx(np.zeros(128))
    source, sink = 1 / 240 + 20 / 2400, 6 / 480 + 1 / 400e3
    assert nodes["pd_node"][20, 6] == pytest.approx(VDD * source / (source + sink) / 2, abs=2e-6)
    # A stronger pull-down lowers the node, a stronger pull-up raises it.
    assert nodes["pd_node"][20, 7] < nodes["pd_node"][20, 6] < nodes["pd_node"][21, 6]


# -----------------------------------------------------------------------------
# Comparator and sampler
# -----------------------------------------------------------------------------

def step_input(time):
    return np.where(time > 0.8e-9, 0.2, 0.15) + np.where(time > 1.4e-9, -0.1, 0.0)


def static_gain(volts):
    return 4.0 * (volts - 0.175)


def test_fit_pole_recovers_delay_and_time_constant():
    time = np.arange(0, 2e-9, 1e-12)
    target = blocks.output_response(static_gain(step_input(time)), 12e-12, 9e-12, 0.0, 1.0, 1e-12)
    delay, tau, tail_gain, _, error = blocks.fit_pole(time, step_input(time), target, static_gain)
    assert delay == pytest.approx(12e-12, abs=0.6e-12)
    assert tau == pytest.approx(9e-12, abs=0.6e-12)
    assert tail_gain == 0.0
    assert error < 2e-3


def test_fit_pole_recovers_a_slow_tail():
    time = np.arange(0, 2e-9, 1e-12)
    target = blocks.output_response(static_gain(step_input(time)), 12e-12, 9e-12, 0.2, 120e-12,
                                    1e-12)
    delay, tau, tail_gain, tail_tau, error = blocks.fit_pole(time, step_input(time), target,
                                                             static_gain)
    # Gain and slow pole trade against each other a little, so both are held loosely.
    assert tail_gain == pytest.approx(0.2, abs=0.05)
    assert tail_tau == pytest.approx(120e-12, abs=30e-12)
    assert error < 3e-3


def clipped_transfer(vref_grid, inputs, top=0.3, bottom=-0.2):
    return np.array([np.clip(5.0 * (inputs - vref), bottom, top) for vref in vref_grid])


def test_knees_where_the_output_nears_each_rail():
    inputs = np.arange(0, 0.4501, 0.5e-3)
    grid = np.array([0.1, 0.2, 0.3])
    # 80 % of +0.3 V at 0.248 V, 80 % of -0.2 V at 0.168 V
    high, low = blocks.knees(clipped_transfer(grid, inputs), inputs, grid, 0.2)
    assert high == pytest.approx(0.248, abs=1e-3)
    assert low == pytest.approx(0.168, abs=1e-3)
    high, low = blocks.knees(clipped_transfer(grid, inputs, 0.2, -0.3), inputs, grid, 0.2)
    assert high == pytest.approx(0.232, abs=1e-3)
    assert low == pytest.approx(0.152, abs=1e-3)


def test_knees_refuse_a_transfer_that_never_turns():
    inputs = np.arange(0, 0.4501, 0.5e-3)
    grid = np.array([0.1, 0.2, 0.3])
    with pytest.raises(SpiceError):
        blocks.knees(np.abs(clipped_transfer(grid, inputs)), inputs, grid, 0.2)


def test_held_input_releases_each_excess_with_tau():
    dt = 1e-12
    high_then_mid = np.where(np.arange(800) < 200, 0.30, 0.10)
    held = blocks.held_input(high_then_mid, 0.25, 0.05, 40e-12, dt)
    assert held[199] == pytest.approx(0.30)
    assert held[240] == pytest.approx(0.10 + 0.05 * np.exp(-41 / 40), rel=1e-6)
    assert held[700] == pytest.approx(0.10, abs=1e-6)
    low_then_mid = np.where(np.arange(800) < 200, 0.0, 0.20)
    held = blocks.held_input(low_then_mid, 0.25, 0.05, 40e-12, dt)
    assert held[240] == pytest.approx(0.20 - 0.05 * np.exp(-41 / 40), rel=1e-6)


def test_held_input_leaves_the_band_and_tau_zero_alone():
    volts = 0.15 + 0.05 * np.sin(np.arange(1000) / 30)
    assert blocks.held_input(volts, 0.25, 0.05, 40e-12, 1e-12) == pytest.approx(volts)
    swing = np.where(np.arange(400) < 200, 0.3, 0.0)
    assert blocks.held_input(swing, 0.25, 0.05, 0.0, 1e-12) == pytest.approx(swing)


def test_fit_held_recovers_the_release_time():
    time = np.arange(0, 2.4e-9, 1e-12)
    volts_in = np.select([time < 0.6e-9, time < 1.2e-9, time < 1.8e-9], [0.015, 0.33, 0.155],
                         0.235)

    def static(volts):
        return np.clip(4.0 * (volts - 0.175), -0.2, 0.2)

    high, low = 0.215, 0.135
    target = blocks.output_response(static(blocks.held_input(volts_in, high, low, 40e-12, 1e-12)),
                                    12e-12, 9e-12, 0.0, 1.0, 1e-12)
    (delay, tau, _, _, error), hold_tau = blocks.fit_held(time, volts_in, target, static, high,
                                                          low, taus=(0.0, 20e-12, 40e-12, 80e-12))
    assert hold_tau == pytest.approx(40e-12)
    assert delay == pytest.approx(12e-12, abs=0.6e-12)
    assert error < 2e-3


def test_tail_overshoots_then_settles():
    static = np.where(np.arange(2000) > 100, 0.2, -0.2)
    out = blocks.output_response(static, 0.0, 5e-12, 0.25, 200e-12, 1e-12)
    assert out[150] > 0.24
    assert out[-1] == pytest.approx(0.2, abs=1e-3)


def test_fall_skew_known_answer_and_sign():
    time = np.arange(0, 3e-9, 1e-12)
    bits = np.array([0, 1, 0, 0, 1, 1, 0, 1, 0, 0, 1, 0, 1, 1, 0, 0, 1, 0, 1, 0])
    volts_in = np.repeat(bits, 125)[:time.size] * 0.3
    volts_in = np.concatenate([volts_in, np.zeros(time.size - volts_in.size)])
    static = np.where(volts_in > 0.15, 0.2, -0.2)
    late_fall = blocks.output_response(static, 10e-12, 5e-12, 0.0, 1.0, 1e-12, 8e-12)
    skew, delays = blocks.fall_skew(time, volts_in, late_fall, 0.15)
    assert skew == pytest.approx(8e-12, abs=0.3e-12)
    assert delays["rise"] == pytest.approx(10e-12 + 5e-12 * np.log(2), abs=1.5e-12)
    late_rise = blocks.output_response(static, 10e-12, 5e-12, 0.0, 1.0, 1e-12, -8e-12)
    assert blocks.fall_skew(time, volts_in, late_rise, 0.15)[0] == pytest.approx(-8e-12, abs=0.3e-12)


def test_comparator_output_interpolates_vref():
    inputs = np.linspace(0, 0.45, 10)
    grid = np.array([0.1, 0.2])
    transfer = np.array([inputs - 0.1, inputs - 0.2])
    assert blocks.comparator_output(transfer, inputs, grid, 0.3, 0.15) == pytest.approx(0.15)
    assert blocks.comparator_output(transfer, inputs, grid, 0.3, 0.10) == pytest.approx(0.20)


@pytest.mark.parametrize("order", [1, -1])
def test_decision_boundary_in_either_order(order):
    rows = [(offset * 1e-12, offset < 14.5, 1) for offset in range(0, 30, 2)][::order]
    assert blocks._boundary(rows) == pytest.approx(15e-12)


def test_decision_boundary_refuses_a_wide_mix():
    rows = [(0.0, True, 1), (2e-12, False, 1), (8e-12, True, 1), (12e-12, False, 1)]
    with pytest.raises(SpiceError):
        blocks._boundary(rows)
    with pytest.raises(SpiceError):
        blocks._boundary([(0.0, True, 1), (5e-12, True, 0)])


# -----------------------------------------------------------------------------
# Sampler trim
# -----------------------------------------------------------------------------

PERIOD = 2 * UI


def servo_wave(flips, dither=0.05e-3, settle=True):
    """Servo and q of a run whose servo dithers about each code's flip, one
    reversal a period, after a linear walk from the code before."""
    starts, lengths = blocks.trim_segments(PERIOD)
    time = np.arange(0.0, starts[-1] + lengths[-1] + 1e-12, 0.5e-12)
    servo = np.zeros(time.size)
    q = np.zeros(time.size)
    previous = 0.0
    for index, (start, length) in enumerate(zip(starts, lengths)):
        inside = (time >= start) & (time <= start + length)
        cycle = np.floor((time[inside] - start) / PERIOD)
        walk = np.clip(cycle / 3, 0, 1)
        sign = np.where(cycle % 2 == 0, 1.0, -1.0)
        servo[inside] = previous + walk * (flips[index] - previous) + walk * sign * dither
        q[inside] = np.where(sign > 0, VDD, 0.0)
        if not settle and index == len(flips) - 1:
            q[inside] = VDD
        previous = flips[index]
    return time, servo, q


def test_trim_order_and_patterns():
    order = blocks.trim_order()
    assert order[0] == -16 and order[-1] == 15 and len(order) == 32
    table = blocks.by_pattern(np.array(order, dtype=float) * 1e-3)
    assert table[0] == 0.0
    assert table[15] == pytest.approx(15e-3)
    assert table[16] == pytest.approx(-16e-3)
    assert table[31] == pytest.approx(-1e-3)


def test_servo_gear_decays_within_each_segment():
    points = blocks.servo_gear(PERIOD)
    starts, lengths = blocks.trim_segments(PERIOD)
    first, decay = blocks.SERVO_GEAR_FIRST
    assert max(value for when, value in points if when < starts[0] + PERIOD) == 0.0
    assert [value for when, value in points if when == starts[0] + PERIOD] == [pytest.approx(first)]
    end_first = [value for when, value in points if abs(when - starts[1]) < 1e-15]
    assert end_first[0] == pytest.approx(first * np.exp(-(blocks.SERVO_FIRST - 1) / decay))
    step, decay = blocks.SERVO_GEAR_STEP
    held = [value for when, value in points if starts[1] < when < starts[1] + PERIOD]
    assert held == [pytest.approx(end_first[0])]
    after = [value for when, value in points if abs(when - (starts[1] + PERIOD)) < 1e-15]
    assert after == [pytest.approx(step)]
    times = [when for when, _ in points]
    assert all(later >= earlier for earlier, later in zip(times, times[1:]))


@pytest.mark.parametrize("slope", [1.3e-3, -0.7e-3])
def test_servo_flips_known_answer(slope):
    flips = 0.4e-3 + slope * np.array(blocks.trim_order())
    time, servo, q = servo_wave(flips)
    found = blocks.servo_flips(time, servo, q, PERIOD, VDD)
    assert found == pytest.approx(flips, abs=2e-6)


def test_servo_flips_refuse_an_unsettled_code():
    time, servo, q = servo_wave(np.zeros(32), settle=False)
    with pytest.raises(SpiceError, match="did not settle"):
        blocks.servo_flips(time, servo, q, PERIOD, VDD)


def test_servo_flips_refuse_a_short_run():
    time, servo, q = servo_wave(np.zeros(32))
    keep = time < time[-1] - PERIOD
    with pytest.raises(SpiceError, match="ends before"):
        blocks.servo_flips(time[keep], servo[keep], q[keep], PERIOD, VDD)


# -----------------------------------------------------------------------------
# Strobe path
# -----------------------------------------------------------------------------

def test_delay_line_levels():
    assert all(blocks.delay_line_level(0, bit) for bit in range(11))
    assert not any(blocks.delay_line_level(127, bit) for bit in range(11))
    levels = [blocks.delay_line_level(0b0100101, bit) for bit in range(11)]
    assert levels == [False, True, False, True, False, False, True, True, True, True, True]


def strobe_wave(delays, segments, inv=0, edge=10e-12, lost=0):
    """clk and clkb of a strobe path whose delay follows each segment's value,
    losing its first `lost` strobe periods."""
    end = blocks.START + blocks.STROBE_LEAD + segments * blocks.STROBE_SEGMENT + UI
    time = np.arange(0, end, 1e-12)
    clk = np.zeros_like(time)
    level = 1.0 if inv else 0.0
    clk[:] = level
    for n in range(2 * lost, int((end - blocks.START) / UI) + 1):
        launch = blocks.START + n * UI
        into = (launch - blocks.START - blocks.STROBE_LEAD) / blocks.STROBE_SEGMENT
        segment = int(np.clip(np.floor(into + 1e-6), 0, segments - 1))
        when = launch + delays[segment]
        target = 1.0 - level
        clk = np.where(time >= when, level + (target - level) * np.clip((time - when) / edge, 0, 1),
                       clk)
        level = target
    data = np.stack([VDD * clk, VDD * (1 - clk)], axis=1)
    return time, data


class FakeBench:
    vdd = VDD


def test_strobe_delays_known_answer():
    delays = [780e-12, 812e-12, 905e-12]
    wave = strobe_wave(delays, 3)
    result, spread = blocks.strobe_delays(FakeBench(), 0, [(0, 0.0)] * 3, wave)
    # The crossing sits half the 10 ps edge after the start of each edge.
    for sampler in range(2):
        assert result[:, sampler] == pytest.approx(np.array(delays) + 5e-12, abs=0.1e-12)
    assert np.max(spread) < 0.1e-12


def test_strobe_delays_catch_a_swapped_clock():
    time, data = strobe_wave([780e-12] * 2, 2)
    with pytest.raises(SpiceError):
        blocks.strobe_delays(FakeBench(), 0, [(0, 0.0)] * 2, (time, data[:, ::-1]))


def test_strobe_delays_refuse_a_path_longer_than_a_segment():
    wave = strobe_wave([blocks.STROBE_SEGMENT + UI] * 2, 2)
    with pytest.raises(SpiceError):
        blocks.strobe_delays(FakeBench(), 0, [(0, 0.0)] * 2, wave)


def test_strobe_fit_recovers_a_linear_line():
    def truth(inv, code):
        return 700e-12 + 1.5e-12 * (code & 15) + 26e-12 * (code >> 4) + inv * 2e-12

    measured = {(inv, code): [truth(inv, code)] * 2 for inv in (0, 1)
                for code in blocks.CLOCK_CODES}
    table, error = blocks.strobe_fit(measured)
    assert error < 1e-15
    assert table[1, 0, 100] == pytest.approx(truth(1, 100))
    assert table[0, 1, 37] == pytest.approx(truth(0, 37))


def test_strobe_fit_reports_a_line_that_is_not_linear():
    measured = {(inv, code): [700e-12 + 2e-12 * code] * 2 for inv in (0, 1)
                for code in blocks.CLOCK_CODES}
    measured[(0, blocks.CHECK_CODE)] = [700e-12 + 2e-12 * blocks.CHECK_CODE + 6e-12] * 2
    _, error = blocks.strobe_fit(measured)
    assert error > 4e-12


# -----------------------------------------------------------------------------
# Missing inputs
# -----------------------------------------------------------------------------

def test_missing_channel_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks, "CHANNEL", tmp_path / "nokit_channel.spice")
    with pytest.raises(SpiceError):
        blocks.Bench(spice.header("tt"), "", tmp_path)


def test_missing_cells_fail(tmp_path):
    if not blocks.CHANNEL.exists():
        pytest.skip("channel netlist not built")
    bench = blocks.Bench(spice.header("tt"), "", tmp_path)
    with pytest.raises(SpiceError):
        blocks.vref_table(bench)


def test_vref_table_on_transistors(tmp_path):
    """Short ngspice run: vref_dac at tt spans 17 to 36 % of VDDQ, vcal at VDDQ/4."""
    if not blocks.CHANNEL.exists():
        pytest.skip("channel netlist not built")
    bench = blocks.Bench(spice.header("tt"), spice.cells_netlist(["vref_dac"]), tmp_path)
    table = blocks.vref_table(bench)
    assert table["vref"][0] == pytest.approx(0.17 * VDD, abs=3e-3)
    assert table["vref"][63] == pytest.approx(0.36 * VDD, abs=3e-3)
    assert np.all(np.diff(table["vref"]) > 1e-3)
    assert table["vcal"] == pytest.approx(VDD / 4, abs=1e-3)


def test_vref_table_refuses_a_string_off_its_span(tmp_path):
    """The top resistor a decade low moves every tap up, and the table stops."""
    if not blocks.CHANNEL.exists():
        pytest.skip("channel netlist not built")
    netlist = spice.cells_netlist(["vref_dac"])
    assert "2559.68" in netlist
    bench = blocks.Bench(spice.header("tt"), netlist.replace("2559.68", "255.968"), tmp_path)
    with pytest.raises(SpiceError, match="spans"):
        blocks.vref_table(bench)


def test_inverted_anchor_crosses_the_samplers():
    anchor = blocks.ANCHOR_CODE
    clock = {(0, anchor): np.array([470e-12, 480e-12]), (1, anchor): np.array([475e-12, 472e-12])}
    inverted = blocks.inverted_anchor(np.array([900e-12, 950e-12]), clock)
    assert inverted == pytest.approx([945e-12, 902e-12], abs=1e-16)


def test_composite_delays_add_the_clock_half_change_to_the_anchor():
    clock = {(inv, code): np.array([300e-12 + 0.5e-12 * code + 4e-12 * inv,
                                    310e-12 + 0.5e-12 * code]) for inv in (0, 1)
             for code in blocks.CLOCK_CODES}
    path = {(0, 71): np.array([900e-12, 950e-12]), (1, 71): np.array([1020e-12, 960e-12]),
            (0, 127): np.array([928e-12, 978e-12])}
    measured, error = blocks.composite_delays(path, clock)
    assert measured[(0, 0)] == pytest.approx([900e-12 - 35.5e-12, 950e-12 - 35.5e-12])
    assert measured[(1, 112)] == pytest.approx([1020e-12 + 20.5e-12, 960e-12 + 20.5e-12])
    assert error == pytest.approx(0.0, abs=1e-15)


def test_composite_delays_report_a_path_that_disagrees_at_the_check_code():
    clock = {(inv, code): np.array([300e-12 + 0.5e-12 * code] * 2) for inv in (0, 1)
             for code in blocks.CLOCK_CODES}
    path = {(0, 71): np.array([900e-12] * 2), (1, 71): np.array([1000e-12] * 2),
            (0, 127): np.array([928e-12, 933e-12])}
    _, error = blocks.composite_delays(path, clock)
    assert error == pytest.approx(5e-12)


def test_lost_periods_count_the_edges_that_never_arrived():
    clock = [560e-12, 470e-12]
    channel = 333e-12
    true_path = np.array([560e-12, 470e-12]) + channel + 70e-12
    assert blocks.lost_periods(true_path, clock, channel) == 0
    assert blocks.lost_periods(true_path + 2 * 2 * UI, clock, channel) == 2


def test_lost_periods_refuse_a_front_end_across_two_periods():
    with pytest.raises(SpiceError):
        blocks.lost_periods([1000e-12, 1200e-12], [560e-12, 470e-12], 333e-12)


def test_channel_delay_reads_the_first_pad_crossing():
    time = np.arange(0, 3e-9, 1e-12)
    true = np.where(time > blocks.START + 333e-12, 0.2, -0.2)
    wave = (time, np.stack([time * 0, time * 0, true / 2, -true / 2], axis=1))
    assert blocks.channel_delay(FakeBench(), wave) == pytest.approx(333e-12, abs=2e-12)


def test_strobe_delays_take_edges_whose_pad_crossing_follows_the_code_change():
    # A path half a UI shorter than a segment leaves clkb no edge launched after
    # the change, but with 3 UI of channel ahead of the code its edges count.
    late = blocks.STROBE_SEGMENT - 0.5 * UI
    wave = strobe_wave([late] * 2, 2)
    with pytest.raises(SpiceError):
        blocks.strobe_delays(FakeBench(), 0, [(0, 0.0)] * 2, wave)
    result, _ = blocks.strobe_delays(FakeBench(), 0, [(0, 0.0)] * 2, wave, channel=3 * UI)
    assert result[:, 1] == pytest.approx([late + 5e-12] * 2, abs=0.1e-12)


def test_first_periods_pair_the_first_edge_with_its_own_launch():
    delays = [780e-12, 812e-12]
    channel = 333e-12
    clock = [delays[0] + 5e-12 - channel - 70e-12] * 2
    for lost in (0, 2):
        wave = strobe_wave(delays, 2, lost=lost)
        skipped = blocks.first_periods(FakeBench(), 0, wave, channel, clock)
        assert skipped == (lost, lost)
        result, _ = blocks.strobe_delays(FakeBench(), 0, [(0, 0.0)] * 2, wave, skipped=skipped)
        assert result[:, 0] == pytest.approx(np.array(delays) + 5e-12, abs=0.1e-12)
    # Paired by count alone, two lost periods read four UI long
    wave = strobe_wave(delays, 2, lost=2)
    result, _ = blocks.strobe_delays(FakeBench(), 0, [(0, 0.0)] * 2, wave)
    assert result[1, 0] == pytest.approx(delays[1] + 5e-12 + 4 * UI, abs=0.1e-12)


def test_first_periods_refuse_an_edge_ahead_of_its_launch():
    wave = strobe_wave([780e-12] * 2, 2)
    with pytest.raises(SpiceError):
        blocks.first_periods(FakeBench(), 0, wave, 333e-12, [600e-12, 600e-12])


def test_strobe_delays_skip_edges_that_meet_the_next_code_change():
    late = blocks.STROBE_SEGMENT - 1.5 * UI
    wave = strobe_wave([late] * 2, 2)
    result, _ = blocks.strobe_delays(FakeBench(), 0, [(0, 0.0)] * 2, wave)
    assert result[0, 0] == pytest.approx(late + 5e-12, abs=0.1e-12)
    with pytest.raises(SpiceError):
        blocks.strobe_delays(FakeBench(), 0, [(0, 0.0)] * 2, wave, advance=2 * UI)


# -----------------------------------------------------------------------------
# Duty trim table
# -----------------------------------------------------------------------------

def clock_wave(time, rises, high, vdd=0.7, edge=10e-12):
    """Square wave with the given rising mid-edge times, each high for `high`."""
    volts = np.zeros_like(time)
    for rise in rises:
        up = np.clip((time - rise + edge / 2) / edge, 0.0, 1.0)
        down = np.clip((time - rise - high + edge / 2) / edge, 0.0, 1.0)
        volts += up - down
    return vdd * volts


def duty_waves(shifts, ui=125e-12, delay=610e-12):
    """clk and clkb of a clock half whose clkb moves by shifts[code] under each
    code of a schedule that holds every code DUTY_HOLD_UI; the first clkb edge
    after a change has moved only half way."""
    period = 2 * ui
    hold = blocks.DUTY_HOLD_UI * ui
    first = blocks.START + 10 * period + period / 4
    changes = [(first + index * hold, code) for index, code in enumerate(shifts)]
    end = first + len(shifts) * hold
    launches = blocks.START + period * np.arange(int((end - blocks.START) / period) + 4)
    clk = launches + delay
    clkb = []
    for launch in launches:
        edge = launch + ui + delay
        active = [index for index, (when, code) in enumerate(changes) if when <= edge]
        if not active:
            clkb.append(edge)
            continue
        index = active[-1]
        shift = shifts[changes[index][1]]
        if edge - changes[index][0] < period:
            previous = shifts[changes[index - 1][1]] if index else 0.0
            shift = (shift + previous) / 2
        clkb.append(edge + shift)
    time = np.arange(0.0, end + 2e-9, 0.5e-12)
    data = np.stack([clock_wave(time, clk, ui), clock_wave(time, np.array(clkb), ui)], axis=1)
    return time, data, changes, end


def test_duty_shifts_known_answer():
    shifts = {-64: 27e-12, -1: 0.6e-12, 0: 0.0, 1: -0.9e-12, 63: -22e-12}
    time, data, changes, end = duty_waves(shifts)
    measured = blocks.duty_shifts(time, data, 0.7, changes, end, 125e-12)
    for code, shift in shifts.items():
        assert measured[code][1] - measured[0][1] == pytest.approx(shift, abs=0.05e-12)
        assert measured[code][0] == pytest.approx(measured[0][0], abs=0.05e-12)
    table = blocks.duty_table(measured)
    assert table[1, 0] == pytest.approx(27e-12, abs=0.05e-12)
    assert table[1, 127] == pytest.approx(-22e-12, abs=0.05e-12)


def test_duty_shifts_keep_the_clocks_apart():
    shifts = {-64: 70e-12, 0: 0.0, 63: -75e-12}
    time, data, changes, end = duty_waves(shifts)
    swapped = data[:, ::-1]
    measured = blocks.duty_shifts(time, swapped, 0.7, changes, end, 125e-12)
    assert measured[63][0] - measured[0][0] == pytest.approx(-75e-12, abs=0.05e-12)
    assert measured[63][1] == pytest.approx(measured[0][1], abs=0.05e-12)


def test_duty_shifts_refuse_a_missing_clock_or_code_zero():
    shifts = {-64: 70e-12, 0: 0.0, 63: -75e-12}
    time, data, changes, end = duty_waves(shifts)
    dead = data.copy()
    dead[:, 1] = 0.0
    with pytest.raises(SpiceError):
        blocks.duty_shifts(time, dead, 0.7, changes, end, 125e-12)
    with pytest.raises(SpiceError):
        blocks.duty_shifts(time, data, 0.7, [change for change in changes if change[1] != 0],
                           end, 125e-12)
