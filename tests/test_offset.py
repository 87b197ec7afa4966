# =============================================================================
# test_offset.py : mismatch draws, decisions and offset figures
# =============================================================================

import numpy as np
import pytest

from argent_dq import offset
from argent_dq.offset import OffsetError

NAMED_SEED = 1234

CELL = """\
.subckt pair a b vdd vss
N1 a b vss vss nmos_lvt l=20e-9 nfin=1
N2 b a vdd vdd pmos_lvt l=20e-9
+ nfin=4
R1 a b 1k
.ends
.subckt divider a b vss
R1 a b 1k
R2 b vss 1k
.ends
"""

LEVEL = """\
.subckt twice a b vdd vss
Xleft a b vdd vss pair
Xright b a vdd vss pair
Xload a b vss divider
Nsw a b vss vss nmos_lvt l=20e-9 nfin=2
.ends twice
"""


def shifts(text):
    return [float(part.split("=")[1]) for part in text.split() if part.startswith("delvtrand=")]


# -----------------------------------------------------------------------------
# Mismatch
# -----------------------------------------------------------------------------

def test_sigma_falls_with_the_square_root_of_fins():
    assert offset.device_sigma(1) == pytest.approx(15e-3)
    assert offset.device_sigma(4) == pytest.approx(7.5e-3)
    assert offset.device_sigma(64) == pytest.approx(1.875e-3)
    with pytest.raises(OffsetError):
        offset.device_sigma(0)


def test_named_seed_gives_known_shifts():
    # seed 1234 draws -1.60383681 and 0.06409991 standard normal
    text, count = offset.mismatch_copy(CELL, "pair", "pair_a", np.random.default_rng(NAMED_SEED))
    assert count == 2
    assert shifts(text) == pytest.approx([-0.0240575521, 0.000480749355], abs=1e-8)
    assert text.startswith(".subckt pair_a a b vdd vss")
    assert "R1 a b 1k" in text


def test_same_seed_repeats_and_another_differs():
    first, _ = offset.mismatch_copy(CELL, "pair", "p", np.random.default_rng(NAMED_SEED))
    again, _ = offset.mismatch_copy(CELL, "pair", "p", np.random.default_rng(NAMED_SEED))
    other, _ = offset.mismatch_copy(CELL, "pair", "p", np.random.default_rng(NAMED_SEED + 1))
    assert first == again
    assert shifts(first) != shifts(other)


def test_spread_of_four_fin_devices_is_half_of_one_fin():
    lines = [".subckt many a vss"]
    lines += [f"N{k} a a vss vss nmos_lvt l=20e-9 nfin=4" for k in range(4000)]
    lines.append(".ends")
    text, count = offset.mismatch_copy("\n".join(lines), "many", "many_a",
                                       np.random.default_rng(NAMED_SEED))
    assert count == 4000
    sigma = np.std(shifts(text))
    assert sigma == pytest.approx(7.5e-3, rel=0.05)


def test_level_gives_each_instance_its_own_draws():
    text, count = offset.mismatch_level(LEVEL, "twice", CELL, np.random.default_rng(NAMED_SEED),
                                        "twice_mc")
    assert count == 5
    assert ".subckt pair_Xleft a b vdd vss" in text
    assert ".subckt pair_Xright a b vdd vss" in text
    assert "Xleft a b vdd vss pair_Xleft" in text
    assert "Xload a b vss divider" in text
    assert ".subckt twice_mc a b vdd vss" in text
    values = shifts(text)
    assert len(values) == 5
    assert values[0] != values[2] and values[1] != values[3]


def test_missing_or_garbled_netlists_fail():
    rng = np.random.default_rng(NAMED_SEED)
    with pytest.raises(OffsetError):
        offset.mismatch_copy(CELL, "nokit_cell", "copy", rng)
    with pytest.raises(OffsetError):
        offset.mismatch_copy(".subckt pair a\nN1 a a 0 0 nmos_lvt l=20e-9\n.ends\n", "pair",
                             "copy", rng)
    with pytest.raises(OffsetError):
        offset.mismatch_copy(".subckt pair a\nN1 a a 0 0 nmos_lvt nfin=2\n", "pair", "copy", rng)
    with pytest.raises(OffsetError):
        offset.mismatch_copy(".subckt pair a\nN1 a a 0 0 nmos_lvt nfin=2 delvtrand=0.01\n.ends\n",
                             "pair", "copy", rng)
    with pytest.raises(OffsetError):
        offset.mismatch_copy(".subckt pair a\nM1 a a 0 0 nmos_lvt nfin=2\n.ends\n", "pair",
                             "copy", rng)
    with pytest.raises(OffsetError):
        offset.mismatch_copy("", "pair", "copy", rng)
    with pytest.raises(OffsetError):
        offset.mismatch_level(LEVEL, "nokit_level", CELL, rng, "copy")


# -----------------------------------------------------------------------------
# Trim codes and decisions
# -----------------------------------------------------------------------------

def test_trim_patterns_are_twos_complement():
    assert offset.signed(63) == -1
    assert offset.signed(32) == -32
    assert offset.signed(31) == 31
    assert offset.pattern(-1) == 63
    assert offset.signed_order()[0] == 32 and offset.signed_order()[-1] == 31
    assert len(set(offset.signed_order())) == 64
    with pytest.raises(OffsetError):
        offset.signed(64)
    with pytest.raises(OffsetError):
        offset.pattern(32)


def test_logic_levels_refuse_an_undecided_level():
    assert list(offset.logic_levels([0.0, 0.7, 0.05], 0.7)) == [0, 1, 0]
    for bad in ([0.35], [float("nan")], []):
        with pytest.raises(OffsetError):
            offset.logic_levels(bad, 0.7)


def cal_table(offset_codes):
    """Output falling 4 mV a code, zero at the given signed code."""
    return [-(offset.signed(p) - offset_codes) * 4e-3 for p in range(64)]


def test_window_covers_the_codes_near_zero():
    codes = offset.window(cal_table(3), 0.010)
    assert codes == [0, 1, 2, 3, 4, 5, 6]
    assert offset.window(cal_table(-31), 0.010)[0] == -32
    with pytest.raises(OffsetError):
        offset.window(cal_table(3)[:63], 0.010)
    with pytest.raises(OffsetError):
        offset.window([1.0] * 64, 0.010)


def test_decisions_take_the_samplers_inside_and_the_sign_outside():
    table = cal_table(3)
    codes = offset.window(table, 0.010)
    # a sampler offset moves the flip one code down against the DC sign
    reads = ([1, 1, 0, 0, 0, 0, 0], [1, 1, 1, 0, 0, 0, 0])
    result = offset.decisions(table, codes, reads, 0.010)
    assert result[offset.pattern(-32)] == 1 and result[offset.pattern(31)] == 0
    assert [result[offset.pattern(c)] for c in range(0, 7)] == [1, 1, 1, 0, 0, 0, 0]
    assert result[offset.pattern(-5)] == 1 and result[offset.pattern(10)] == 0


def test_decisions_fail_on_a_window_too_narrow_or_a_range_too_small():
    table = cal_table(3)
    codes = offset.window(table, 0.010)
    with pytest.raises(OffsetError):
        offset.decisions(table, codes, ([0, 0, 0, 0, 0, 0, 0],), 0.010)
    with pytest.raises(OffsetError):
        offset.decisions(table, codes, ([1, 1, 0],), 0.010)
    beyond = [-0.1] * 64
    with pytest.raises(OffsetError):
        offset.decisions(beyond, [-32, -31], ([0, 0],), 0.010)


# -----------------------------------------------------------------------------
# Crossings
# -----------------------------------------------------------------------------

def test_flip_point_lies_midway_in_either_direction():
    inputs = np.arange(-3.0, 4.0)
    assert offset.flip_point(inputs, [0, 0, 0, 0, 1, 1, 1]) == pytest.approx(0.5)
    assert offset.flip_point(inputs[::-1], [1, 1, 1, 1, 0, 0, 0]) == pytest.approx(-0.5)
    with pytest.raises(OffsetError):
        offset.flip_point(inputs, [0] * 7)
    with pytest.raises(OffsetError):
        offset.flip_point(inputs, [0, 1])


def test_crossing_interpolates_and_fails_without_one():
    x = np.linspace(0.0, 1.0, 11)
    assert offset.crossing(x, 2.0 * x - 0.5) == pytest.approx(0.25)
    assert offset.crossing(x, 1.5 - 2.0 * x) == pytest.approx(0.75)
    assert offset.crossing(x, x, level=0.35) == pytest.approx(0.35)
    with pytest.raises(OffsetError):
        offset.crossing(x, x + 1.0)
    with pytest.raises(OffsetError):
        offset.crossing(x, x[:5])


def test_sample_at_refuses_instants_outside_the_wave():
    time = np.array([0.0, 1.0, 2.0])
    assert offset.sample_at(time, [0.0, 1.0, 0.0], [0.5, 1.5]) == pytest.approx([0.5, 0.5])
    with pytest.raises(OffsetError):
        offset.sample_at(time, [0.0, 1.0, 0.0], [2.5])


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def test_worst_is_the_largest_magnitude_in_either_order():
    assert offset.worst_magnitude([1.0, -3.0, 2.0]) == -3.0
    assert offset.worst_magnitude([2.0, -3.0, 1.0]) == -3.0
    assert offset.worst_magnitude([0.5, 2.0]) == 2.0
    assert offset.worst_magnitude([2.0, 0.5]) == 2.0
    for bad in ([], [float("nan"), 1.0]):
        with pytest.raises(OffsetError):
            offset.worst_magnitude(bad)


def test_sample_sigma_known_answer():
    assert offset.sample_sigma([1.0, 2.0, 3.0, 4.0]) == pytest.approx(1.2909944)
    with pytest.raises(OffsetError):
        offset.sample_sigma([1.0])


def test_impedance_error_in_both_orders():
    assert offset.impedance_error_pct([44.0, 38.0]) == pytest.approx(10.0)
    assert offset.impedance_error_pct([38.0, 44.0]) == pytest.approx(10.0)
    assert offset.impedance_error_pct([36.0, 41.0]) == pytest.approx(-10.0)
    assert offset.impedance_error_pct([20.0, 40.0]) == pytest.approx(-50.0)
    for bad in ([], [0.0, 40.0], [-40.0]):
        with pytest.raises(OffsetError):
            offset.impedance_error_pct(bad)


def test_decisions_fail_when_the_output_turns_back_beyond_the_window():
    table = cal_table(3)
    table[offset.pattern(-20)] = 0.011
    codes = offset.window(table, 0.010)
    reads = ([1, 1, 1, 0, 0, 0, 0],)
    with pytest.raises(OffsetError):
        offset.decisions(table, codes, reads, 0.010)



# -----------------------------------------------------------------------------
# ZQ search log
# -----------------------------------------------------------------------------

def zq_log(pu_steps, pu, pd_steps, pd):
    lines = ["ngspice banner"]
    lines += [f"decision pu {code} {value}" for code, value in pu_steps]
    lines.append(f"code pu {pu}")
    lines += [f"decision pd {code} {value}" for code, value in pd_steps]
    lines.append(f"code pd {pd}")
    return "\n".join(lines)


def walk(bits, crossing, up_on_high):
    """Steps of a bisection on a node 1 mV a code, crossing 0 at code crossing."""
    sign = 1 if up_on_high else -1
    steps = []
    low, high = 0, 2 ** bits - 1
    while low < high:
        middle = (low + high) // 2
        value = sign * (middle - crossing + 0.5) * 1e-3
        steps.append((middle, value))
        if (value > 0) == up_on_high:
            high = middle
        else:
            low = middle + 1
    steps.append((low, sign * (low - crossing + 0.5) * 1e-3))
    return steps, low


def test_search_codes_follow_their_steps():
    pu_steps, pu = walk(7, 57, True)
    pd_steps, pd = walk(6, 23, False)
    assert (pu, pd) == (57, 23)
    assert offset.search_codes(zq_log(pu_steps, pu, pd_steps, pd), 0.0,
                               {"pu": 7, "pd": 6}) == {"pu": 57, "pd": 23}


def test_search_codes_fail_on_a_bad_log():
    pu_steps, pu = walk(7, 57, True)
    pd_steps, pd = walk(6, 23, False)
    widths = {"pu": 7, "pd": 6}
    good = zq_log(pu_steps, pu, pd_steps, pd)
    with pytest.raises(OffsetError):
        offset.search_codes(zq_log(pu_steps, pu + 1, pd_steps, pd), 0.0, widths)
    with pytest.raises(OffsetError):
        offset.search_codes(zq_log(pu_steps, pu, [], pd), 0.0, widths)
    with pytest.raises(OffsetError):
        offset.search_codes("", 0.0, widths)
    with pytest.raises(OffsetError):
        offset.search_codes(good.replace("decision pu 63", "decision pu x63"), 0.0, widths)
    # a threshold 5 mV up moves the pull-up crossing by five codes
    with pytest.raises(OffsetError):
        offset.search_codes(good, 5e-3, widths)
    never_steps, never = walk(7, 300, True)
    with pytest.raises(OffsetError):
        offset.search_codes(zq_log(never_steps, never, pd_steps, pd), 0.0, widths)


# -----------------------------------------------------------------------------
# Code scan log
# -----------------------------------------------------------------------------

def scan_log(values, failed=()):
    lines = ["ngspice banner"]
    for code, value in enumerate(values):
        lines.append(f"scan code {code}")
        if code in failed:
            lines += ["Error: Transient op failed, timestep too small",
                      "op simulation(s) aborted", 'Error: RHS "v(dq_p) - v(dq_n)" invalid']
        lines += [f"dq_v = {value}", f"zq_v = {-value}"]
    lines.append("scan code end")
    return "\n".join(lines)


def test_scan_table_reads_each_code_and_leaves_failed_ones_unknown():
    values = [0.001 * code for code in range(4)]
    table = offset.scan_table(scan_log(values), 4, ("dq", "zq"))
    assert list(table["dq"]) == pytest.approx(values)
    assert list(table["zq"]) == pytest.approx([-value for value in values])
    table = offset.scan_table(scan_log(values, failed=(2,)), 4, ("dq", "zq"))
    assert np.isnan(table["dq"][2]) and table["dq"][3] == pytest.approx(0.003)
    diverged = scan_log(values).replace("dq_v = 0.001", "DC solution failed -\ndq_v = nan")
    table = offset.scan_table(diverged, 4, ("dq", "zq"))
    assert np.isnan(table["dq"][1]) and table["dq"][0] == pytest.approx(0.0)


def test_scan_table_fails_on_a_cut_or_garbled_log():
    values = [0.001 * code for code in range(4)]
    good = scan_log(values)
    with pytest.raises(OffsetError):
        offset.scan_table(good.replace("scan code end", ""), 4, ("dq", "zq"))
    with pytest.raises(OffsetError):
        offset.scan_table(good.replace("zq_v = -0.002", ""), 4, ("dq", "zq"))
    with pytest.raises(OffsetError):
        offset.scan_table(good.replace("scan code 2", "scan code 3"), 4, ("dq", "zq"))
    strange = scan_log(values, failed=(1,)).replace("op simulation(s) aborted",
                                                    "op simulation(s) aborted\nError: nokit")
    with pytest.raises(OffsetError):
        offset.scan_table(strange, 4, ("dq", "zq"))


def test_window_takes_in_unknown_codes():
    table = cal_table(3)
    table[offset.pattern(-10)] = float("nan")
    assert offset.window(table, 0.010)[0] == -11
