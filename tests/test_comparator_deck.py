# =============================================================================
# test_comparator_deck.py : hysteresis levels of bench/comparator.sp
# =============================================================================

import re

from argent_dq import crossed, spice

DECK = (spice.ROOT / "bench/comparator.sp").read_text()


def param(name):
    match = re.search(rf"^\.param\s+{name}\s*=\s*(\S+)", DECK, re.M)
    assert match, f"no .param {name}"
    return float(match.group(1))


def test_window_ends_are_the_training_window():
    assert (param("vbottom"), param("vtop")) == crossed.VREF_WINDOW


def test_each_level_has_its_own_reference_and_input():
    for suffix, level in (("a", "vtrained"), ("b", "vbottom"), ("c", "vdd/4"), ("d", "vtop")):
        assert re.search(rf"^Vref_{suffix}\s+vref_{suffix}_src\s+0\s+\{{{level}\}}", DECK, re.M)
        assert re.search(rf"^Vlvl_{suffix}\s+in_{suffix}\s+pattern\s+\{{{level}\}}", DECK, re.M)
        assert re.search(rf"^Xcomp_{suffix}\s+inp_{suffix}\s+vref_{suffix}\s", DECK, re.M)


def test_hysteresis_is_the_worst_of_every_level():
    entries = dict(re.findall(r"^let hysteresis\[(\d)\] = abs\(dc1\.up_(\w) - down_\w\)", DECK, re.M))
    assert entries == {"0": "a", "1": "b", "2": "c", "3": "d"}
    for suffix in "abcd":
        assert f"meas dc up_{suffix} find dv_{suffix}" in DECK
        assert f"meas dc down_{suffix} find dv_{suffix}" in DECK
    assert "let hysteresis = vector(4)" in DECK
    assert re.search(r"^let hysteresis_mv\s+= vecmax\(dc2\.hysteresis\)", DECK, re.M)


def test_sweeps_reach_past_the_old_hysteresis():
    # 6.1 mV of hysteresis at ff_cold with rscale 1.2 put a switching point
    # 3.7 mV from the centre, so each sweep must reach well past it.
    sweeps = re.findall(r"^dc vpattern (\S+)m (\S+)m", DECK, re.M)
    assert len(sweeps) == 2
    assert all(abs(float(value)) >= 10 for pair in sweeps for value in pair)
