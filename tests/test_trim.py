# =============================================================================
# test_trim.py : trim table thresholds, steps and deck
# =============================================================================

import numpy as np
import pytest

from argent_dq import trim


# -----------------------------------------------------------------------------
# Thresholds
# -----------------------------------------------------------------------------

def test_threshold_of_a_known_line():
    inputs = np.linspace(-0.01, 0.01, 41)
    assert trim.threshold(inputs, 5.0 * (inputs - 0.0031)) == pytest.approx(0.0031, abs=1e-9)


def test_threshold_takes_the_rising_crossing_only():
    inputs = np.linspace(-0.01, 0.01, 41)
    with pytest.raises(trim.TrimError):
        trim.threshold(inputs, -5.0 * (inputs - 0.002))


@pytest.mark.parametrize("diff", [np.full(41, 0.1), np.sin(np.linspace(0, 20, 41))])
def test_threshold_refuses_none_or_several(diff):
    with pytest.raises(trim.TrimError):
        trim.threshold(np.linspace(-0.01, 0.01, 41), diff)


@pytest.mark.parametrize("diff", [np.array([-1.0, np.nan, 1.0]), np.array([-1.0, 1.0])])
def test_threshold_refuses_garbled_input(diff):
    with pytest.raises(trim.TrimError):
        trim.threshold(np.array([0.0, 1.0, 2.0]), diff)


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def test_figures_of_an_ideal_table():
    found = trim.figures(0.7 * trim.CODES + 0.2)
    assert found["lsb"] == pytest.approx(0.7)
    assert found["step_min"] == pytest.approx(1.0)
    assert found["step_max"] == pytest.approx(1.0)
    assert found["low"] == pytest.approx(-22.2)
    assert found["high"] == pytest.approx(21.9)
    assert found["code0"] == pytest.approx(0.2)


@pytest.mark.parametrize("code, shift", [(-1, 2.0), (16, -2.0)])
def test_figures_find_a_gap_and_a_reversal(code, shift):
    table = 1.0 * trim.CODES.astype(float)
    table[trim.CODES >= code] += shift
    found = trim.figures(table)
    lsb = (table[-1] - table[0]) / 63
    if shift > 0:
        assert found["step_max"] == pytest.approx(3.0 / lsb)
        assert found["step_min"] == pytest.approx(1.0 / lsb)
    else:
        assert found["step_min"] == pytest.approx(-1.0 / lsb)
        assert found["worst_code"] == code


def test_figures_keep_the_worst_steps_in_both_orders():
    table = 1.0 * trim.CODES.astype(float)
    table[trim.CODES >= -20] += 0.5
    table[trim.CODES >= 10] -= 0.4
    found = trim.figures(table)
    reverse = trim.figures(-table[::-1])
    lsb = (table[-1] - table[0]) / 63
    assert found["step_max"] == pytest.approx(1.5 / lsb)
    assert found["step_min"] == pytest.approx(0.6 / lsb)
    assert reverse["step_max"] == pytest.approx(found["step_max"])
    assert reverse["step_min"] == pytest.approx(found["step_min"])


@pytest.mark.parametrize("table", [np.zeros(63), -1.0 * trim.CODES,
                                   np.where(trim.CODES == 3, np.nan, trim.CODES)])
def test_figures_refuse_a_short_falling_or_garbled_table(table):
    with pytest.raises(trim.TrimError):
        trim.figures(table)


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

def test_deck_walks_the_codes_in_twos_complement():
    text = trim.deck(".subckt rx_comp\n.ends\n", "* corner\n", 0.7)
    assert text.count("\ndc vin ") == 64
    assert "Vcal vcal 0 0.175" in text
    first = text.index("wrdata trim_32.txt")
    last = text.index("wrdata trim_31.txt")
    minus_one = text.index("wrdata trim_63.txt")
    assert first < minus_one < text.index("wrdata trim_0.txt") < last
    block = text[text.rindex("wrdata trim_62.txt"):minus_one]
    assert all(f"alter vt{bit} dc=0.7" in block for bit in range(6))
