# =============================================================================
# test_crossed.py : crossed-corner headers, limits and row parsing
# =============================================================================

import math

import pytest

from argent_dq import crossed, spice


def test_header_moves_only_the_crossed_values():
    text = crossed.header("ss_cold_hv")
    assert spice.corner_value(text, "vdd") == 0.735
    assert spice.corner_value(text, "rscale") == 1.2
    assert "7nm_SS.pm" in text and ".temp -40" in text
    assert text.count(".param vdd=") == 1

    text = crossed.header("ff_hot_rc")
    assert spice.corner_value(text, "vdd") == 0.735
    assert spice.corner_value(text, "rscale") == 1.2
    assert spice.corner_value(text, "cscale") == 1.2
    assert "7nm_FF.pm" in text and ".temp 125" in text


def test_every_crossing_leaves_its_locked_corner():
    locked = spice.corners()
    for name in crossed.CROSSINGS:
        corner = crossed.corner_of(name)
        base = locked[crossed.CROSSINGS[name][0]]
        moved = (corner["vdd"] != base["vdd"]) + (corner["params"] != base["params"])
        assert moved == 1, name


def test_row_limits_in_both_senses():
    assert crossed.Row("x", "b", "f", 40.0, "ohm", 36, 44).meets
    assert not crossed.Row("x", "b", "f", 35.9, "ohm", 36, 44).meets
    assert not crossed.Row("x", "b", "f", 44.1, "ohm", 36, 44).meets
    assert crossed.Row("x", "b", "f", 0.5, "mV", None, 1).meets
    assert not crossed.Row("x", "b", "f", 1.5, "mV", None, 1).meets
    assert crossed.Row("x", "b", "f", 1.5, "mV", 1, None).meets
    assert not crossed.Row("x", "b", "f", 0.5, "mV", 1, None).meets
    assert not crossed.Row("x", "b", "f", math.nan, "mV", None, 1).meets
    assert not crossed.Row("x", "b", "f", None, "mV", None, 1).meets


def test_signoff_rows_read_value_and_limit():
    text = ("comparator ss_cold vdd=0.735: rise_ps=21.441\n"
            "row comparator_rise, met on the schematic: 21.441 ps (at most 35) at ss_cold vdd=0.735\n"
            "row strobe_delay_range, missed on the schematic: 0.91 UI (at least 1) at ff_hot\n"
            "row channel_loss, met: 5.105 dB (at least 5, at most 5.3) at tt\n")
    rows = crossed.signoff_rows(text, "ss_cold_hv", "comparator")
    assert [(r.figure, r.value, r.unit, r.low, r.high, r.meets) for r in rows] == [
        ("comparator_rise", 21.441, "ps", None, 35.0, True),
        ("strobe_delay_range", 0.91, "UI", 1.0, None, False),
        ("channel_loss", 5.105, "dB", 5.0, 5.3, True)]


def test_signoff_rows_refuse_a_run_without_rows():
    with pytest.raises(spice.SpiceError):
        crossed.signoff_rows("comparator ss_cold: 1 of 1 runs failed: ngspice\n", "x", "comparator")
    with pytest.raises(spice.SpiceError):
        crossed.signoff_rows("row comparator_rise, met: 21.4 ps (see log) at tt\n", "x", "comparator")


def test_hysteresis_deck_takes_the_crossed_corner():
    text = crossed.hysteresis_deck("ff_cold_lv")
    assert "7nm_TT.pm" not in text and "7nm_FF.pm" in text
    assert text.count(".param vdd=") == 1
    assert spice.corner_value(text, "vdd") == 0.665
    assert str(spice.ROOT / "build/netlist/rx_comp.spice") in text


def test_limit_rows_of_a_bench():
    rows = crossed.limit_rows("comparator")
    assert ("comparator_rise", "rise_ps", "ps", None, 35) in rows
    assert ("comparator_hysteresis", "hysteresis_mv", "mV", None, 1.0) in rows
    with pytest.raises(spice.SpiceError):
        crossed.limit_rows("nokit")
