# =============================================================================
# test_ibis.py : IBIS tables, file and behavioural SPICE view
# =============================================================================

import numpy as np
import pytest

from argent_dq import ibis, spice

VCC = 0.7
OHM = 40.0
C_COMP = 200e-15
KNEE, SPAN = 20e-12, 50e-12       # s, start and length of the linear Ku ramp


# -----------------------------------------------------------------------------
# A linear 40 ohm driver with known switching
# -----------------------------------------------------------------------------

def linear_sweeps(scale=1.0):
    """Currents into the pin of a linear driver: 40 ohm to VDDQ or to ground, leakage off."""
    pin = np.arange(-0.85, 1.5001, 0.005)
    off = pin * 1e-9
    return pin, {"high": -(VCC - pin) / OHM * scale + off, "low": pin / OHM * scale + off,
                 "off": off, "odt": pin / OHM + off}


def ramp_k(time, rising):
    up = np.clip((time - KNEE) / SPAN, 0.0, 1.0)
    return (up, 1 - up) if rising else (1 - up, up)


def fixture_wave(rising, fixture, scale=1.0):
    """Pad voltage of the linear driver into 50 ohm, integrated finely and sampled on the grid."""
    step = 0.02e-12
    time = np.arange(0.0, ibis.WAVE_SPAN + step, step)
    ku, kd = ramp_k(time, rising)
    volts = np.empty(time.size)
    volts[0] = fixture_level(0.0 if rising else 1.0, fixture, scale)
    for n in range(time.size - 1):
        into_pin = (-ku[n] * (VCC - volts[n]) + kd[n] * volts[n]) * scale / OHM
        current = (fixture - volts[n]) / ibis.FIXTURE_OHM - into_pin
        volts[n + 1] = volts[n] + step * current / C_COMP
    return np.interp(ibis.wave_grid(), time, volts)


def fixture_level(ku, fixture, scale=1.0):
    """Steady pad voltage with Ku = ku, Kd = 1 - ku, into 50 ohm to `fixture`."""
    conductance = 1 / ibis.FIXTURE_OHM + scale / OHM
    return (fixture / ibis.FIXTURE_OHM + ku * VCC * scale / OHM) / conductance


def linear_corners(scale=1.0):
    pin, currents = linear_sweeps(scale)
    tables = ibis.iv_tables(pin, currents, VCC)
    waves = {edge: {name: fixture_wave(edge == "rise", fixture, scale)
                    for name, fixture in (("gnd", 0.0), ("vcc", VCC))}
             for edge in ("rise", "fall")}
    corner = {"vcc": VCC, "temp": 25.0, "c_comp_driver": C_COMP, "c_comp_odt": C_COMP,
              "tables": tables, "waves": waves}
    return {column: corner for column in ibis.COLUMNS}


@pytest.fixture(scope="module")
def linear_text():
    return ibis.render(linear_corners(), 0.113, 0.265)


@pytest.fixture(scope="module")
def linear_models(linear_text):
    return ibis.parse(linear_text)


# -----------------------------------------------------------------------------
# Tables
# -----------------------------------------------------------------------------

def test_iv_tables_of_a_linear_driver():
    pin, currents = linear_sweeps()
    tables = ibis.iv_tables(pin, currents, VCC)
    grid = ibis.iv_grid()
    assert tables["pulldown"] == pytest.approx(grid / OHM, abs=1e-9)
    # Pull-up voltages are VDDQ less the pin, and its current leaves the pin
    assert tables["pullup"] == pytest.approx(-grid / OHM, abs=1e-9)
    # The ground clamp stops at VDDQ and the power clamp carries the leakage above it
    assert tables["gnd_clamp"] == pytest.approx(np.minimum(grid, VCC) * 1e-9, abs=1e-13)
    above = VCC - grid
    assert tables["power_clamp"] == pytest.approx((above - np.minimum(above, VCC)) * 1e-9,
                                                  abs=1e-13)
    assert tables["odt_gnd_clamp"][grid <= VCC] == pytest.approx(grid[grid <= VCC] / OHM,
                                                                 abs=1e-9)


def test_iv_tables_refuse_a_short_or_garbled_sweep():
    pin, currents = linear_sweeps()
    with pytest.raises(ibis.IbisError):
        ibis.iv_tables(pin[20:], {k: v[20:] for k, v in currents.items()}, VCC)
    broken = dict(currents, low=currents["low"][:-1])
    with pytest.raises(ibis.IbisError):
        ibis.iv_tables(pin, broken, VCC)
    with pytest.raises(ibis.IbisError):
        ibis.iv_tables(pin, {k: v for k, v in currents.items() if k != "odt"}, VCC)


def test_edge_wave_from_its_launch():
    time = np.arange(0, 2e-9, 1e-12)
    volts = np.clip((time - 1.0e-9) / 40e-12, 0, 1) * 0.35
    wave = ibis.edge_wave(time, volts, 0.95e-9)
    assert wave[0] == pytest.approx(0.0)
    assert wave[-1] == pytest.approx(0.35)
    assert np.interp(70e-12, ibis.wave_grid(), wave) == pytest.approx(0.175, abs=1e-6)
    # Launched after the edge began, or too late to settle, or off the end
    for launch in (1.01e-9, 0.75e-9, 1.9e-9):
        with pytest.raises(ibis.IbisError):
            ibis.edge_wave(time, volts, launch)


def test_ramp_of_a_linear_edge_both_ways():
    grid = ibis.wave_grid()
    rising = np.clip((grid - 50e-12) / 100e-12, 0, 1) * 0.4
    swing, span = ibis.ramp(grid, rising)
    assert swing == pytest.approx(0.24)
    assert span == pytest.approx(60e-12, abs=1e-15)
    swing, span = ibis.ramp(grid, 0.4 - rising * 0.5)
    assert swing == pytest.approx(0.12)
    assert span == pytest.approx(60e-12, abs=1e-15)
    with pytest.raises(ibis.IbisError):
        ibis.ramp(grid, np.zeros(grid.size))


def test_numbers_are_rounded_to_four_digits():
    assert ibis.number(0.123456) == "0.1235"
    assert ibis.number(-1.23456e-13) == "-1.235e-13"
    assert ibis.number(-0.0) == "0"
    with pytest.raises(ibis.IbisError):
        ibis.number(float("nan"))


def test_two_renders_are_identical(linear_text):
    assert ibis.render(linear_corners(), 0.113, 0.265) == linear_text


# -----------------------------------------------------------------------------
# Reading
# -----------------------------------------------------------------------------

def test_parse_reads_both_models(linear_models):
    driver = ibis.Column(linear_models, ibis.DRIVER, "typ")
    assert driver.model_type == "I/O"
    assert driver.c_comp == pytest.approx(C_COMP)
    assert driver.vcc == pytest.approx(VCC)
    assert set(driver.waves) == {("rising", "gnd"), ("rising", "vcc"), ("falling", "gnd"),
                                 ("falling", "vcc")}
    odt = ibis.Column(linear_models, ibis.ODT, "max")
    assert odt.model_type == "Input"
    assert odt.clamp_current(np.array([0.2]))[0] == pytest.approx(0.2 / OHM, rel=1e-3)


def test_parse_refuses_a_garbled_row(linear_text):
    lines = linear_text.splitlines()
    index = lines.index("[Pulldown]") + 5
    lines[index] = lines[index].replace(lines[index].split()[1], "x1")
    with pytest.raises(ibis.IbisError):
        ibis.parse("\n".join(lines))
    lines = linear_text.splitlines()
    lines[index] = " ".join(lines[index].split()[:3])
    with pytest.raises(ibis.IbisError):
        ibis.parse("\n".join(lines))


def test_parse_refuses_a_file_without_end(linear_text):
    with pytest.raises(ibis.IbisError):
        ibis.parse(linear_text.replace("[End]", ""))


def test_missing_pulldown_fails_the_driver(linear_text):
    start = linear_text.index("[Pulldown]")
    stop = linear_text.index("[Pullup]")
    models = ibis.parse(linear_text[:start] + linear_text[stop:])
    view = ibis.Column(models, ibis.DRIVER, "typ")
    with pytest.raises(ibis.IbisError):
        ibis.switching(view)
    with pytest.raises(ibis.IbisError):
        ibis.Column(models, "nokit_model", "typ")


def test_independent_parser_reads_the_file(linear_text):
    errors, names = ibis.independent_check(linear_text)
    assert errors == 0
    assert names == sorted([ibis.DRIVER, ibis.ODT])


def test_independent_parser_counts_faults(linear_text):
    garbled = linear_text.replace("[Pulldown]", "[Pulldown]\n0.1  x1  0.2  0.3", 1)
    assert ibis.independent_check(garbled)[0] >= 1
    renamed = linear_text.replace(f"{ibis.ODT:<16} Driver off", "nokit_odt        Driver off")
    assert ibis.independent_check(renamed)[0] == 1
    assert ibis.independent_check("[IBIS Ver] 5.1\n[End]\n")[0] >= 1


# -----------------------------------------------------------------------------
# Switching coefficients
# -----------------------------------------------------------------------------

def test_switching_recovers_the_ramps(linear_models):
    view = ibis.Column(linear_models, ibis.DRIVER, "typ")
    found = ibis.switching(view)
    for edge in ("rising", "falling"):
        time = found[edge]["time"]
        ku, kd = ramp_k(time, edge == "rising")
        assert np.max(np.abs(found[edge]["ku"] - ku)) < 0.03
        assert np.max(np.abs(found[edge]["kd"] - kd)) < 0.03


def test_coefficient_waves_overlap_without_drift(linear_models):
    found = ibis.switching(ibis.Column(linear_models, ibis.DRIVER, "typ"))
    grid = np.arange(0, 3e-9, 1e-12)
    changes = [(0.2e-9 + k * 60e-12, (k + 1) % 2) for k in range(30)]
    waves = ibis.coefficient_waves(found, changes, grid)
    # 30 edges, an even count, bring the driver back low
    assert waves["ku"][-1] == pytest.approx(waves["ku"][0], abs=1e-9)
    assert waves["kd"][-1] == pytest.approx(waves["kd"][0], abs=1e-9)
    with pytest.raises(ibis.IbisError):
        flat = {edge: dict(found[edge], ku=found[edge]["ku"] * 0) for edge in found}
        ibis.coefficient_waves(flat, changes, grid)


# -----------------------------------------------------------------------------
# SPICE view in ngspice
# -----------------------------------------------------------------------------

def run_driver(models, tmp_path, changes, end, load, name, column="typ"):
    view = ibis.Column(models, ibis.DRIVER, column)
    wave = tmp_path / f"{name}.txt"
    body = ["* IBIS driver test", f"Vcc vcc 0 {VCC}"] + ibis.driver_lines(view, "dq", "pad",
                                                                           changes, end)
    body += load
    steps = ["tran 1p {:.6g} 0 1p".format(end), f"wrdata {wave} v(pad)"]
    spice.run("\n".join(body) + "\n" + spice.control(steps) + ".end\n", tmp_path, name)
    time, data = spice.read_wrdata(wave, 1)
    return time, data[:, 0]


def test_driver_levels_into_40_ohm(linear_models, tmp_path):
    changes = [(0.5e-9, 1), (1.5e-9, 0)]
    time, volts = run_driver(linear_models, tmp_path, changes, 2.5e-9,
                             [f"Rload pad 0 {OHM:g}"], "levels")
    high = volts[(time > 1.2e-9) & (time < 1.5e-9)]
    low = volts[time > 2.2e-9]
    assert high == pytest.approx(VCC / 2, abs=2e-3)
    assert low == pytest.approx(0.0, abs=2e-3)


def test_doubled_driver_is_caught(tmp_path):
    doubled = ibis.parse(ibis.render(linear_corners(scale=2.0), 0.113, 0.265))
    changes = [(0.5e-9, 1)]
    time, volts = run_driver(doubled, tmp_path, changes, 1.5e-9, [f"Rload pad 0 {OHM:g}"],
                             "doubled")
    # 20 ohm into 40 ohm gives two thirds of VDDQ, not half
    assert volts[-1] == pytest.approx(VCC * 2 / 3, abs=5e-3)
    assert abs(volts[-1] - VCC / 2) > 0.05


@pytest.mark.parametrize("edge, fixture", [("rise", 0.0), ("rise", VCC), ("fall", 0.0),
                                           ("fall", VCC)])
def test_waveform_comes_back_at_the_fixture(linear_models, tmp_path, edge, fixture):
    launch = 0.5e-9
    changes = [(0.1e-9, 1)] + ([(launch, 0)] if edge == "fall" else [])
    if edge == "rise":
        changes = [(launch, 1)]
    end = launch + ibis.WAVE_SPAN
    load = ["Rfix pad fix 50", f"Vfix fix 0 {fixture}"]
    time, volts = run_driver(linear_models, tmp_path, changes, end, load,
                             f"fixture_{edge}_{int(fixture * 1000)}")
    table = fixture_wave(edge == "rise", fixture)
    got = np.interp(launch + ibis.wave_grid(), time, volts)
    assert np.max(np.abs(got - table)) < 5e-3
    # The other edge's table is far off, so a swapped edge is caught
    other = fixture_wave(edge != "rise", fixture)
    assert np.max(np.abs(got - other)) > 0.1


def test_receiver_is_the_odt_and_c_comp(linear_models, tmp_path):
    view = ibis.Column(linear_models, ibis.ODT, "typ")
    wave = tmp_path / "rx.txt"
    body = ["* IBIS receiver test", "Vs src 0 PWL(0 0 0.1n 0.7)", "Rs src pad 40"]
    body += ibis.receiver_lines(view, "rx", "pad")
    steps = ["tran 1p 1n 0 1p", f"wrdata {wave} v(pad)"]
    spice.run("\n".join(body) + "\n" + spice.control(steps) + ".end\n", tmp_path, "rx")
    time, data = spice.read_wrdata(wave, 1)
    assert data[-1, 0] == pytest.approx(0.35, abs=2e-3)
    # 20 ohm and 200 fF: 4 ps, so the pad is within 1 % well before 0.2 ns after the source
    assert np.interp(0.13e-9, time, data[:, 0]) > 0.3
    with pytest.raises(ibis.IbisError):
        ibis.driver_lines(view, "rx", "pad", [(0.1e-9, 1)], 1e-9)
