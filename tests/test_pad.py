# =============================================================================
# test_pad.py : pad impedance, return loss and C_comp
# =============================================================================

from pathlib import Path

import numpy as np
import pytest

from argent_dq import legs, logic, pad, tables

STANDIN = Path(__file__).resolve().parent / "cases/pad_standin.spice"
LOGIC_TABLES = Path(__file__).resolve().parent / "cases/logic_tables"


def parallel_rc(freq, ohm, farad):
    return 1 / ohm + 2j * np.pi * np.asarray(freq) * farad


def rc_return_loss(freq, ohm, farad, z0=40.0):
    """Closed form of -20 log10 |(1 - z0 Y) / (1 + z0 Y)| for Y = 1/R + jwC."""
    g, b = z0 / ohm, 2 * np.pi * freq * farad * z0
    return 10 * np.log10(((1 + g) ** 2 + b ** 2) / ((1 - g) ** 2 + b ** 2))


BAND = np.linspace(0.1e9, 4e9, 79)


# -----------------------------------------------------------------------------
# Return loss
# -----------------------------------------------------------------------------

def test_matched_pad_return_loss_closed_form():
    # 40 ohm with C: RL = 10 log10(1 + 4 / (w C Z0)^2), 12.0 dB at 516 fF and 4 GHz.
    loss, where = pad.return_loss(BAND, parallel_rc(BAND, 40.0, 516e-15))
    x = 2 * np.pi * 4e9 * 516e-15 * 40
    assert loss == pytest.approx(10 * np.log10(1 + 4 / x ** 2), abs=1e-6)
    assert loss == pytest.approx(12.0, abs=0.02)
    assert where == pytest.approx(4e9)


def test_mismatched_pad_return_loss_closed_form():
    loss, _ = pad.return_loss(BAND, parallel_rc(BAND, 44.0, 484e-15))
    assert loss == pytest.approx(rc_return_loss(4e9, 44.0, 484e-15), abs=1e-6)
    assert loss == pytest.approx(12.0, abs=0.05)


def test_doubled_capacitance_is_caught():
    single, _ = pad.return_loss(BAND, parallel_rc(BAND, 40.0, 250e-15))
    double, _ = pad.return_loss(BAND, parallel_rc(BAND, 40.0, 500e-15))
    assert single == pytest.approx(rc_return_loss(4e9, 40.0, 250e-15), abs=1e-6)
    assert double == pytest.approx(rc_return_loss(4e9, 40.0, 500e-15), abs=1e-6)
    assert single - double > 5.0


def test_worst_at_the_top_or_the_bottom_of_the_band():
    # A capacitor reflects most at 4 GHz, an inductor at 0.1 GHz; both in either order.
    inductive = 1 / 40.0 + 1 / (2j * np.pi * BAND * 20e-9)
    capacitive = parallel_rc(BAND, 40.0, 400e-15)
    for freq, values, edge in ((BAND, capacitive, 4e9), (BAND, inductive, 0.1e9)):
        for order in (slice(None), slice(None, None, -1)):
            loss, where = pad.return_loss(freq[order], values[order])
            assert where == pytest.approx(edge)
    loss, _ = pad.return_loss(BAND, inductive)
    expected = -20 * np.log10(abs((1 - 40 * inductive[0]) / (1 + 40 * inductive[0])))
    assert loss == pytest.approx(expected, abs=1e-6)


def test_points_outside_the_band_do_not_count():
    freq = np.concatenate([[0.05e9], BAND, [6e9, 10e9]])
    values = parallel_rc(freq, 40.0, 400e-15)
    values[0] = 1 / 400.0
    loss, where = pad.return_loss(freq, values)
    assert where == pytest.approx(4e9)
    assert loss == pytest.approx(rc_return_loss(4e9, 40.0, 400e-15), abs=1e-6)


def test_sweep_short_of_the_band_fails():
    freq = np.linspace(0.1e9, 3.5e9, 30)
    with pytest.raises(pad.PadError, match="cover"):
        pad.return_loss(freq, parallel_rc(freq, 40.0, 400e-15))


def test_negative_conductance_fails():
    with pytest.raises(pad.PadError, match="negative"):
        pad.return_loss(BAND, -parallel_rc(BAND, 40.0, 400e-15))


# -----------------------------------------------------------------------------
# C_comp
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("farad", [200e-15, 400e-15])
def test_c_comp_of_a_capacitor_beside_a_resistor(farad):
    assert pad.c_comp(BAND, parallel_rc(BAND, 40.0, farad)) == pytest.approx(farad, rel=1e-9, abs=0)


def test_c_comp_keeps_to_its_band():
    values = parallel_rc(BAND, 40.0, 300e-15)
    outside = BAND < 1e9
    values[outside] = parallel_rc(BAND[outside], 40.0, 600e-15)
    assert pad.c_comp(BAND, values) == pytest.approx(300e-15, rel=1e-9, abs=0)


def test_c_comp_is_the_least_squares_slope():
    # Im(Y) = w (C0 + k w): the fit through the origin is sum(w^2 (C0 + k w)) / sum(w^2)
    inside = BAND[(BAND >= 1e9) & (BAND <= 4e9)]
    omega = 2 * np.pi * inside
    values = 1 / 40.0 + 1j * omega * (300e-15 + 2e-24 * omega)
    expected = np.sum(omega ** 2 * (300e-15 + 2e-24 * omega)) / np.sum(omega ** 2)
    assert pad.c_comp(inside, values) == pytest.approx(expected, rel=1e-9, abs=0)
    assert abs(pad.c_comp(inside, values) / np.mean(values.imag / omega) - 1) > 0.01


def test_inductive_pad_fails_c_comp():
    with pytest.raises(pad.PadError, match="capacitive"):
        pad.c_comp(BAND, 1 / 40.0 + 1 / (2j * np.pi * BAND * 20e-9))


# -----------------------------------------------------------------------------
# Impedance from the operating point
# -----------------------------------------------------------------------------

def test_driver_ohm_at_half_supply():
    assert pad.driver_ohm("pu", 0.7, 0.35, 0.35 / 40) == pytest.approx(40.0)
    assert pad.driver_ohm("pd", 0.7, 0.35, -0.35 / 40) == pytest.approx(40.0)


def test_driver_ohm_takes_each_leg_drop():
    # Off VDDQ/2 the pull-up sees VDDQ - pad and the pull-down sees the pad.
    assert pad.driver_ohm("pu", 0.7, 0.2, 0.5 / 40) == pytest.approx(40.0)
    assert pad.driver_ohm("pd", 0.7, 0.2, -0.2 / 40) == pytest.approx(40.0)


@pytest.mark.parametrize("leg, current", [("pu", -0.01), ("pd", 0.01), ("pu", 0.0),
                                          ("pd", float("nan"))])
def test_driver_ohm_refuses_the_wrong_direction(leg, current):
    with pytest.raises(pad.PadError):
        pad.driver_ohm(leg, 0.7, 0.35, current)


# -----------------------------------------------------------------------------
# Supply drift
# -----------------------------------------------------------------------------

HEADER = "* ss_cold\n.include nokit.pm\n.temp -40\n.param vdd=0.665\n.param rscale=1.2\n"


def test_supply_header_moves_vdd_alone():
    text = pad.supply_header(HEADER, 0.655)
    assert ".param vdd=0.655\n" in text and "0.665" not in text
    assert text.replace(".param vdd=0.655", ".param vdd=0.665") == HEADER


@pytest.mark.parametrize("text", [HEADER.replace(".param vdd=0.665\n", ""),
                                  HEADER + ".param vdd=0.7\n"])
def test_supply_header_without_one_vdd_fails(text):
    with pytest.raises(pad.PadError, match="exactly once"):
        pad.supply_header(text, 0.655)


def test_drift_in_percent_of_the_calibrated_ohms():
    assert pad.drift_pct(40.0, 43.6) == pytest.approx(9.0)
    assert pad.drift_pct(43.6, 40.0) == pytest.approx(-8.2569, abs=1e-4)
    assert pad.drift_pct(40.0, 40.38) == pytest.approx(0.95)


@pytest.mark.parametrize("ohm, drooped", [(0.0, 40.0), (40.0, -1.0), (40.0, float("nan"))])
def test_drift_refuses_a_broken_measurement(ohm, drooped):
    with pytest.raises(pad.PadError):
        pad.drift_pct(ohm, drooped)


# -----------------------------------------------------------------------------
# ODT over the read swing
# -----------------------------------------------------------------------------

GRID = np.round(np.arange(0.0, 0.7 + 1e-9, 4e-3), 6)


def soft_odt(volts, ohm=40.0, sag=0.2):
    """ODT current v / R (1 - sag v): dV/dI rises with the pad, as a saturating device."""
    return volts / ohm * (1 - sag * volts)


def test_channel_dc_resistance_leaves_out_the_stub():
    # 4 mm x 0.05 + 40 mm x 0.072 + 3 mm x 0.05 + 1 mm x 0.05, the 1 mm stub open at DC
    assert pad.channel_dc_ohm() == pytest.approx(3.28)


@pytest.mark.parametrize("ohm", [40.0, 20.0])
def test_read_high_level_of_a_linear_odt(ohm):
    level = pad.read_high_level(GRID, GRID / ohm, 0.7, 43.28)
    assert level == pytest.approx(0.7 * ohm / (ohm + 43.28), rel=1e-6)


def test_read_high_level_of_a_soft_odt():
    # 0.7 - v = 43.28 v / 40 (1 - 0.2 v) is a quadratic in v
    a, b, c = 0.2 * 43.28 / 40, -(1 + 43.28 / 40), 0.7
    expected = (-b - np.sqrt(b * b - 4 * a * c)) / (2 * a)
    level = pad.read_high_level(GRID, soft_odt(GRID), 0.7, 43.28)
    assert level == pytest.approx(expected, abs=0.2e-3)
    assert level > pad.read_high_level(GRID, GRID / 40.0, 0.7, 43.28)


def test_read_high_level_refuses_a_short_or_mismatched_curve():
    with pytest.raises(pad.PadError, match="below"):
        pad.read_high_level(GRID[:50], GRID[:50] / 40.0, 0.7, 43.28)
    with pytest.raises(pad.PadError, match="match"):
        pad.read_high_level(GRID, GRID[:-1] / 40.0, 0.7, 43.28)
    with pytest.raises(pad.PadError, match="DC solution"):
        pad.read_high_level(GRID, GRID / 40.0, 0.7, 0.0)


@pytest.mark.parametrize("level", [0.1, 0.3])
def test_incremental_ohm_of_a_soft_odt(level):
    expected = 1 / (1 / 40.0 * (1 - 2 * 0.2 * level))
    assert pad.incremental_ohm(GRID, soft_odt(GRID), level) == pytest.approx(expected, rel=1e-4)
    assert pad.incremental_ohm(GRID, GRID / 20.0, level) == pytest.approx(20.0, rel=1e-9)


def test_incremental_ohm_rises_where_the_odt_saturates():
    low = pad.incremental_ohm(GRID, soft_odt(GRID, sag=1.0), 0.1)
    high = pad.incremental_ohm(GRID, soft_odt(GRID, sag=1.0), 0.3)
    assert low == pytest.approx(50.0, rel=1e-4) and high == pytest.approx(100.0, rel=1e-4)


def test_incremental_ohm_refuses_a_flat_curve_or_a_level_outside():
    with pytest.raises(pad.PadError, match="no more current"):
        pad.incremental_ohm(GRID, np.full(GRID.size, 1e-3), 0.3)
    with pytest.raises(pad.PadError, match="outside"):
        pad.incremental_ohm(GRID, GRID / 40.0, 0.8)


def test_odt_current_is_six_finger_sums():
    base = GRID / 1000.0
    curves = {"pd": np.array([base] + [base + GRID * (bit + 1) / 1e4 for bit in range(6)])}
    # code 5 turns on bits 0 and 2, adding 1 and 3 units of 1e-4 S to the base
    assert pad.odt_current(curves, 5) == pytest.approx(6 * GRID * (1e-3 + 4e-4), rel=1e-12)
    with pytest.raises(pad.PadError, match="range"):
        pad.odt_current(curves, 64)


def test_bias_points_span_the_read_swing():
    levels = pad.bias_points(0.318)
    assert levels[0] == 0.0 and levels[-1] == pytest.approx(0.318)
    assert pad.READ_LEVEL in levels and len(levels) >= 3
    assert levels == sorted(levels)
    with pytest.raises(pad.PadError, match="below the eye centre"):
        pad.bias_points(0.15)


def test_bias_points_never_share_a_millivolt():
    # 0.5252 / 3 lands within a millivolt of the eye centre, so the centre stands for it
    levels = pad.bias_points(0.5252)
    names = [round(level * 1e3) for level in levels]
    assert len(names) == len(set(names)) == 4
    assert pad.READ_LEVEL in levels and levels[-1] == pytest.approx(0.5252)


def test_worst_loss_in_either_order():
    first = {0.0: (13.3, 4e9), 0.175: (13.0, 4e9), 0.318: (11.9, 3.5e9)}
    second = dict(reversed(list(first.items())))
    for losses in (first, second):
        assert pad.worst_loss(losses) == (0.318, 11.9, 3.5e9)
    assert pad.worst_loss({0.318: (13.0, 4e9), 0.0: (12.5, 0.1e9)}) == (0.0, 12.5, 0.1e9)
    with pytest.raises(pad.PadError):
        pad.worst_loss({})


def standin_header(vdd):
    return f"* stand-in\n.temp 25\n.param vdd={vdd}\n.param cwire=0.15f\n"


@pytest.mark.parametrize("pu, pd, vdd", [(12, 8, 0.7), (40, 20, 0.7), (0, 63, 0.665)])
def test_standin_driver_impedance(tmp_path, pu, pd, vdd):
    ohms = pad.driver_impedance(standin_header(vdd), STANDIN.read_text(), tmp_path, pu, pd)
    assert ohms["pu"] == pytest.approx(800 / (8 + pu), rel=1e-4)
    assert ohms["pd"] == pytest.approx(800 / (12 + pd), rel=1e-4)


def test_driver_codes_out_of_range_fail(tmp_path):
    with pytest.raises(pad.PadError):
        pad.driver_impedance(standin_header(0.7), STANDIN.read_text(), tmp_path, 128, 0)


# -----------------------------------------------------------------------------
# Admittance in a read
# -----------------------------------------------------------------------------

def test_standin_admittance_and_return_loss(tmp_path):
    freq, admittance = pad.pad_admittance(standin_header(0.7), STANDIN.read_text(), tmp_path,
                                          0, 8, 26)
    assert freq[0] == pytest.approx(0.1e9) and freq[-1] == pytest.approx(4e9)
    assert admittance == pytest.approx(parallel_rc(freq, 40.0, 230e-15), rel=1e-4)
    loss, _ = pad.return_loss(freq, admittance)
    assert loss == pytest.approx(rc_return_loss(4e9, 40.0, 230e-15), abs=1e-3)
    assert pad.c_comp(freq, admittance) == pytest.approx(230e-15, rel=1e-4, abs=0)


AC_TEXT = """ 1.000000e+08 -2.500000e-02 -1.445133e-05
 2.000000e+09 -2.500000e-02 -2.890265e-04
 4.000000e+09 -2.500000e-02 -5.780530e-04
"""


def test_ac_file_read(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(AC_TEXT)
    freq, values = pad.read_ac(path)
    assert freq == pytest.approx([1e8, 2e9, 4e9])
    assert -values == pytest.approx(parallel_rc(freq, 40.0, 23e-15), rel=1e-6)


@pytest.mark.parametrize("text", [
    "",
    AC_TEXT.replace("-2.890265e-04", "abc"),
    AC_TEXT.replace(" -5.780530e-04", ""),
    AC_TEXT.replace("-2.890265e-04", "nan"),
    AC_TEXT.replace("4.000000e+09", "1.500000e+09"),
    AC_TEXT.splitlines()[0] + "\n",
])
def test_garbled_ac_file_fails(tmp_path, text):
    path = tmp_path / "ac.txt"
    path.write_text(text)
    with pytest.raises(pad.PadError):
        pad.read_ac(path)


def test_missing_ac_file_fails(tmp_path):
    with pytest.raises(pad.PadError, match="no AC file"):
        pad.read_ac(tmp_path / "ac.txt")


# -----------------------------------------------------------------------------
# Tables and the logic's ZQ loop
# -----------------------------------------------------------------------------

def read_mem(path):
    return [int(line) for line in Path(path).read_text().split()]


def test_zq_tables_round_trip(tmp_path):
    nodes = {"pu_240": np.linspace(0.1, 0.2, 128), "pu_open": np.full(128, 0.35),
             "pu_short": np.zeros(128), "pd_node": np.full((128, 64), 0.17)}
    trim = np.linspace(-0.03, 0.03, 64)
    values = pad.zq_contents(0.7, 0.175, nodes, 0.1749, trim)
    pad.write_zq_tables(values, tmp_path)
    assert read_mem(tmp_path / "meta.mem") == [700000, 125000, 175000, 174900]
    pu_nodes = read_mem(tmp_path / "zq_pu_node_uv.mem")
    assert len(pu_nodes) == 384 and pu_nodes[0] == 100000 and pu_nodes[128] == 350000
    assert read_mem(tmp_path / "trim_shift_uv.mem")[0] == -30000
    assert len(read_mem(tmp_path / "zq_pd_node_uv.mem")) == 128 * 64
    assert sorted(path.name for path in tmp_path.iterdir()) == sorted(
        f"{name}.mem" for name in pad.ZQ_FILES)


def test_short_zq_table_is_refused(tmp_path):
    nodes = {"pu_240": np.zeros(127), "pu_open": np.zeros(128), "pu_short": np.zeros(128),
             "pd_node": np.zeros((128, 64))}
    with pytest.raises(pad.PadError, match="zq_pu_node_uv"):
        pad.write_zq_tables(pad.zq_contents(0.7, 0.175, nodes, 0.175, np.zeros(64)), tmp_path)


def expected_zq(folder, zq_trim):
    """pu and pd by the rule of the ZQ loop: the lowest pu whose node lies above the
    reference by more than the trimmed offset, then the lowest pd whose node does not."""
    meta = read_mem(folder / "meta.mem")
    pu_nodes = read_mem(folder / "zq_pu_node_uv.mem")[:128]
    pd_nodes = read_mem(folder / "zq_pd_node_uv.mem")
    residual = read_mem(folder / "trim_shift_uv.mem")[zq_trim]
    pu = min(code for code in range(128) if pu_nodes[code] - meta[3] > residual)
    pd = min(code for code in range(64) if not pd_nodes[pu * 64 + code] - meta[3] > residual)
    return pu, pd


def test_zq_only_run_on_the_zq_tables_alone(tmp_path):
    needed = tmp_path / "tables"
    needed.mkdir()
    for name in pad.ZQ_FILES:
        (needed / f"{name}.mem").write_text((LOGIC_TABLES / f"{name}.mem").read_text())
    assert len(tables.MEM_FILES) > len(pad.ZQ_FILES)
    codes = logic.zq_calibrate(needed, tmp_path / "run")
    assert (codes["pu"], codes["pd"]) == expected_zq(needed, codes["zq_trim"])
    assert 0 < codes["pu"] < (1 << legs.PU_BITS) - 1 and 0 < codes["pd"] < (1 << legs.PD_BITS) - 1


def test_zq_only_run_without_its_tables_fails(tmp_path):
    with pytest.raises(logic.LogicError, match="table error"):
        logic.zq_calibrate(tmp_path / "nowhere", tmp_path / "run")


ZQ_TEXT = """scenario zq
code zq_trim = 3
code pu = 45
code pd = 23
code error = 0
check finished ok
check pass ok
check zq_pullup ok
check zq_pulldown ok
scenario zq checks = 4
scenario zq failures = 0
scenario zq end
"""


def test_zq_codes_parsed():
    assert logic.zq_codes(ZQ_TEXT) == {"zq_trim": 3, "pu": 45, "pd": 23}


@pytest.mark.parametrize("old, new, match", [
    ("code pd = 23\n", "", "pd"),
    ("code pu = 45", "code pu = 128", "pu"),
    ("code error = 0", "code error = 2", "error flags"),
    ("check zq_pullup ok", "check zq_pullup MISS pu 45, tables give 44", "zq_pullup"),
    ("scenario zq end\n", "", "end"),
])
def test_zq_codes_refused(old, new, match):
    text = ZQ_TEXT.replace(old, new)
    if "MISS" in new:
        text = text.replace("failures = 0", "failures = 1")
    with pytest.raises(logic.LogicError, match=match):
        logic.zq_codes(text)


# The ZQ slip: the pull-up search ends with its end-code flag (0x2), and both
# table checks miss with the pass check.
ZQ_FLAGGED = (ZQ_TEXT.replace("code pu = 45", "code pu = 0").replace("code pd = 23", "code pd = 0")
              .replace("code error = 0", "code error = 2\ncode trim_error = 0")
              .replace("check pass ok", "check pass MISS error flags 2")
              .replace("check zq_pullup ok", "check zq_pullup MISS pu 0, tables give -1")
              .replace("check zq_pulldown ok", "check zq_pulldown MISS pd 0, tables give -1")
              .replace("failures = 0", "failures = 3"))


def test_flagged_zq_run_keeps_its_codes_and_error():
    codes = logic.zq_flagged(ZQ_FLAGGED)
    assert codes == {"zq_trim": 3, "pu": 0, "pd": 0, "error": 2, "trim_error": 0}
    assert logic.code_error(codes) == 2
    with pytest.raises(logic.LogicError, match="error flags"):
        logic.zq_codes(ZQ_FLAGGED)


def test_clean_zq_run_has_no_code_error():
    text = ZQ_TEXT.replace("code error = 0", "code error = 0\ncode trim_error = 0")
    codes = logic.zq_flagged(text)
    assert (codes["pu"], codes["pd"], logic.code_error(codes)) == (45, 23, 0)


@pytest.mark.parametrize("old, new, match", [
    ("code trim_error = 0\n", "", "trim_error"),
    ("code error = 2", "code error = 0", "zq_pullup"),
    ("code pu = 0", "code pu = 128", "pu"),
    ("scenario zq end\n", "", "end"),
])
def test_flagged_zq_run_refuses_a_garbled_or_unflagged_miss(old, new, match):
    with pytest.raises(logic.LogicError, match=match):
        logic.zq_flagged(ZQ_FLAGGED.replace(old, new))


def test_flagged_zq_run_on_the_tables_matches_the_strict_one(tmp_path):
    needed = tmp_path / "tables"
    needed.mkdir()
    for name in pad.ZQ_FILES:
        (needed / f"{name}.mem").write_text((LOGIC_TABLES / f"{name}.mem").read_text())
    strict = logic.zq_calibrate(needed, tmp_path / "strict")
    flagged = logic.zq_calibrate_flagged(needed, tmp_path / "flagged")
    assert flagged == dict(strict, error=0, trim_error=0)
