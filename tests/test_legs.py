# =============================================================================
# test_legs.py : leg impedance against code
# =============================================================================

import re
from pathlib import Path

import pytest

from argent_dq import legs, spice


def test_nearest_code_either_side_and_in_both_orders():
    assert legs.nearest_code({3: 250.0, 4: 236.0}) == 4
    assert legs.nearest_code({4: 236.0, 3: 250.0}) == 4
    assert legs.nearest_code({3: 238.0, 4: 226.0}) == 3
    assert legs.nearest_code({4: 226.0, 3: 238.0}) == 3


def test_nearest_code_tie_takes_the_lower_code():
    assert legs.nearest_code({5: 230.0, 6: 250.0}) == 5
    assert legs.nearest_code({6: 250.0, 5: 230.0}) == 5


def test_nearest_code_refuses_an_empty_table():
    with pytest.raises(ValueError):
        legs.nearest_code({})


def test_finger_currents_add_up():
    # Base 1 mA, fingers of 0.1, 0.2 and 0.4 mA above it.
    currents = {0: 1e-3, 1: 1.1e-3, 2: 1.2e-3, 4: 1.4e-3}
    assert legs._compose(currents, 3, 0) == pytest.approx(1.0e-3)
    assert legs._compose(currents, 3, 5) == pytest.approx(1.5e-3)
    assert legs._compose(currents, 3, 7) == pytest.approx(1.7e-3)


def test_codes_out_of_range_are_refused(tmp_path):
    header = spice.header("tt")
    with pytest.raises(ValueError):
        legs.leg_impedance(header, "", tmp_path, [128], [0])
    with pytest.raises(ValueError):
        legs.leg_impedance(header, "", tmp_path, [0], [-1])


def test_missing_cells_fail(tmp_path):
    with pytest.raises(spice.SpiceError):
        legs.leg_impedance(spice.header("tt"), "", tmp_path, [0], [0])


# -----------------------------------------------------------------------------
# Known answers from resistor stand-ins
# -----------------------------------------------------------------------------

STANDIN = Path(__file__).resolve().parent / "cases/legs_standin.spice"


def standin_header(vdd):
    return f"* stand-in\n.temp 25\n.param vdd={vdd}\n"


def standin_pullup(code):
    return 4800 / (8 + code)


def standin_pulldown(code):
    return 4800 / (12 + code)


@pytest.fixture(scope="module")
def standin_table(tmp_path_factory):
    folder = tmp_path_factory.mktemp("legs")
    return legs.leg_impedance(standin_header(0.7), STANDIN.read_text(), folder,
                              [0, 1, 37, 64, 127], [0, 1, 21, 32, 63])


@pytest.mark.parametrize("code", [0, 1, 37, 64, 127])
def test_standin_pullup_ohms(standin_table, code):
    assert standin_table["pu"][code] == pytest.approx(standin_pullup(code), rel=1e-3)
    assert standin_table["pu_six"][code] == pytest.approx(standin_pullup(code) / 6, rel=1e-3)


@pytest.mark.parametrize("code", [0, 1, 21, 32, 63])
def test_standin_pulldown_ohms(standin_table, code):
    assert standin_table["pd"][code] == pytest.approx(standin_pulldown(code), rel=1e-3)
    assert standin_table["pd_six"][code] == pytest.approx(standin_pulldown(code) / 6, rel=1e-3)


def test_standin_codes_pick_the_known_nearest(tmp_path):
    # 4800 / (8 + 12) and 4800 / (12 + 8) are exactly 240 ohm.
    table = legs.leg_impedance(standin_header(0.7), STANDIN.read_text(),
                               tmp_path, range(20), range(20))
    assert legs.nearest_code(table["pu"]) == 12
    assert legs.nearest_code(table["pd"]) == 8


def test_standin_ohms_hold_at_another_supply(tmp_path):
    table = legs.leg_impedance(standin_header(0.665), STANDIN.read_text(), tmp_path, [5], [5])
    assert table["pu"][5] == pytest.approx(standin_pullup(5), rel=1e-3)
    assert table["pd"][5] == pytest.approx(standin_pulldown(5), rel=1e-3)


def test_standin_with_a_shared_resistor_is_refused(tmp_path):
    netlist = STANDIN.read_text().replace(".param rshared=1e-3", ".param rshared=20")
    with pytest.raises(spice.SpiceError, match="finger sum"):
        legs.leg_impedance(standin_header(0.7), netlist, tmp_path, [5], [5])


# -----------------------------------------------------------------------------
# Finger sizes and shared diffusions of drv_leg
# -----------------------------------------------------------------------------

DEVICE = re.compile(r"^(N(up|dn)\d)\s+(\S+)\s+\S+\s+(\S+)\s+\S+\s+nmos_lvt\s+(.*)$", re.M)
UNSHARED_AREA = 1.2e-15   # m2 a fin


def product(text):
    value = 1.0
    for factor in text.split("*"):
        value *= float(factor)
    return value


def leg_devices():
    text = spice.cells_netlist(["drv_leg"])
    devices = {}
    for match in DEVICE.finditer(text):
        name, kind, drain, source, rest = match.groups()
        values = dict(re.findall(r"(\w+)=\{?([^\s}]+)\}?", rest))
        for key in ("asej", "adej", "psej", "pdej"):
            assert key in values, f"{name} has no {key}"
        fins = int(values["nfin"])
        area = {key: product(values[key]) / UNSHARED_AREA for key in ("asej", "adej")}
        pad_side = area["asej"] if kind == "up" else area["adej"]
        supply_side = area["adej"] if kind == "up" else area["asej"]
        devices[name] = {"fins": fins, "pad": pad_side, "supply": supply_side,
                         "pad_node": source if kind == "up" else drain}
    assert len(devices) == 15, f"{len(devices)} finger devices found in drv_leg, 15 expected"
    return devices


def test_every_finger_is_stronger_than_all_below_it():
    devices = leg_devices()
    for prefix, count in (("Nup", 8), ("Ndn", 7)):
        fins = [devices[f"{prefix}{k}"]["fins"] for k in range(1, count)]
        for k in range(1, len(fins)):
            assert fins[k] > sum(fins[:k]), f"{prefix}{k + 1}: {fins[k]} <= {sum(fins[:k])}"


def test_pad_side_diffusions_are_shared():
    # A row of F fingers has F/2 strips on the pad side when F is even, (F + 1)/2 when odd.
    for name, device in leg_devices().items():
        assert device["pad_node"].startswith(("pus", "pdd")), name
        if device["fins"] >= 4:
            assert device["pad"] <= 2 / 3 * device["fins"] + 1e-9, name
        assert device["pad"] <= device["supply"] + 1e-9, name
        assert device["supply"] <= device["fins"] + 1e-9, name


RESISTOR = re.compile(r"^R(up|dn)(\d)\s+\S+\s+\S+\s+\{([0-9./]+)\*rscale\}", re.M)


def test_series_resistor_scales_inversely_with_fins():
    # One ohm-fin figure a leg keeps the finger weights and the ODT linearity equal at every code
    text = spice.cells_netlist(["drv_leg"])
    devices = leg_devices()
    found = RESISTOR.findall(text)
    assert len(found) == 15, f"{len(found)} series resistors found in drv_leg, 15 expected"
    products = {"up": set(), "dn": set()}
    for kind, index, value in found:
        parts = [float(part) for part in value.split("/")]
        ohm = parts[0] / parts[1] if len(parts) == 2 else parts[0]
        products[kind].add(round(ohm * devices[f"N{kind}{index}"]["fins"], 6))
    assert products == {"up": {1152.0}, "dn": {12000.0}}
