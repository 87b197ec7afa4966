# =============================================================================
# test_legs.py : leg impedance against code
# =============================================================================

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
