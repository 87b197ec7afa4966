# =============================================================================
# test_lane.py : code choices of the lane bench
# =============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import lane  # noqa: E402
from argent_dq.spice import SpiceError  # noqa: E402

UI = lane.UI


def test_delay_lines_binary_and_thermometer():
    levels = lane.delay_lines(37, 11)
    assert [levels[bit] for bit in range(4)] == [False, True, False, True]
    assert [levels[bit] for bit in range(4, 11)] == [False, False] + [True] * 5
    assert all(lane.delay_lines(0, 11).values())
    assert not any(lane.delay_lines(127, 11).values())


def test_delay_lines_refuse_other_widths_and_codes():
    with pytest.raises(SpiceError):
        lane.delay_lines(3, 7)
    with pytest.raises(SpiceError):
        lane.delay_lines(128, 11)


def test_choose_delay_lands_modulo_one_ui():
    codes = np.array([0, 64, 127])
    delays = np.array([400e-12, 528e-12, 654e-12])
    code, delay = lane.choose_delay(codes, delays, 30e-12)
    assert lane.measure.wrap_offset(delay - 30e-12, UI) == pytest.approx(0, abs=1.1e-12)
    assert delay == pytest.approx(530e-12, abs=1e-15)
    assert code == 65


def test_choose_delay_follows_the_sign_of_the_target():
    codes = np.array([0, 127])
    delays = np.array([400e-12, 654e-12])
    early = lane.choose_delay(codes, delays, 20e-12)[1]
    late = lane.choose_delay(codes, delays, 40e-12)[1]
    assert late - early == pytest.approx(20e-12, abs=2.1e-12)


def test_sweep_codes_span_the_line():
    codes = lane.sweep_codes()
    assert codes[0] == 0 and codes[-1] == 127
    assert np.all(np.diff(codes) > 0)
