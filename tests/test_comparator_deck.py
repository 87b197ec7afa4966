# =============================================================================
# test_comparator_deck.py : levels and sweeps of bench/comparator.sp
# =============================================================================

import re

import numpy as np

from argent_dq import crossed, spice

DECK = (spice.ROOT / "bench/comparator.sp").read_text()


def param(name):
    match = re.search(rf"^\.param\s+{name}\s*=\s*(\S+)", DECK, re.M)
    assert match, f"no .param {name}"
    return float(match.group(1))


def control():
    return DECK[DECK.index(".control"):DECK.index(".endc")]


def sweep_map():
    match = re.search(r"^Bsweep\s+pattern\s+wave\s+V = pwl\(v\(sweep\), ([^)]*)\)", DECK, re.M)
    assert match, "no Bsweep"
    values = [float(value) for value in match.group(1).split(",")]
    return list(zip(values[0::2], values[1::2]))


def test_window_ends_are_the_training_window():
    assert (param("vbottom"), param("vtop")) == crossed.VREF_WINDOW


def test_each_transient_level_has_its_own_reference_and_input():
    for suffix, level in (("a", "vtrained"), ("b", "vbottom"), ("d", "vtop")):
        assert re.search(rf"^Vref_{suffix}\s+vref_{suffix}_src\s+0\s+\{{{level}\}}", DECK, re.M)
        assert re.search(rf"^Vlvl_{suffix}\s+in_{suffix}\s+pattern\s+\{{{level}\}}", DECK, re.M)
        assert re.search(rf"^Xcomp_{suffix}\s+inp_{suffix}\s+vref_{suffix}\s", DECK, re.M)
    assert len(re.findall(r"^Xcomp_", DECK, re.M)) == 3


def devices():
    return {line.split()[0].lower() for line in DECK[:DECK.index(".control")].splitlines()
            if line and line[0].isalpha()}


def test_vcal_is_swept_on_the_trained_comparator_and_restored():
    text = control()
    assert "let vcal_level = v(vcal_src)[0]" in text
    assert "let trained = v(vref_a_src)[0]" in text
    assert re.search(r"^Vcal_src\s+vcal_src\s+0\s+\{vdd/4\}", DECK, re.M)
    moved = text.index("alter vref_a dc = $vcal_level")
    assert text.index("alter vlvl_a dc = $vcal_level") > moved
    up, down = text.index("meas dc up_c"), text.index("meas dc down_c")
    restored = text.index("alter vref_a dc = $trained")
    assert moved < up < down < restored < text.index("alter vlvl_a dc = $trained")
    assert restored < text.index("tran ")


def test_every_altered_source_exists():
    # ngspice only warns about an alter of a missing device
    targets = re.findall(r"^alter (\w+) ", control(), re.M)
    assert len(targets) == 4
    assert set(targets) <= devices()


def test_figures_are_withdrawn_unless_both_moves_are_read_back():
    text = control()
    assert re.search(r"^let at_vcal = abs\(v\(vref_a_src\)\[0\] - \$vcal_level\) lt 1e-6$",
                     text, re.M)
    assert re.search(r"^let at_trained = abs\(v\(vref_a_src\)\[0\] - \$trained\) lt 1e-6$",
                     text, re.M)
    assert text.index("let at_vcal") > text.index("alter vlvl_a dc = $vcal_level")
    assert text.index("let at_trained") > text.index("tran ")
    guard = text.index("if dc3.at_vcal and at_trained")
    printed = text.index("print rise_ps hysteresis_mv")
    assert guard < printed < text.index("else", guard) < text.index("let paired = 0", printed)
    assert text.count("print rise_ps") == 1 and text.count("hysteresis_mv") == 2


def test_hysteresis_is_the_worst_of_every_level():
    entries = re.findall(r"^let hysteresis\[(\d)\] = abs\((dc\d)\.up_(\w) - (dc\d)\.down_(\w)\)",
                         DECK, re.M)
    assert entries == [("0", "dc1", "a", "dc2", "a"), ("1", "dc1", "b", "dc2", "b"),
                       ("2", "dc3", "c", "dc4", "c"), ("3", "dc1", "d", "dc2", "d")]
    for suffix, comparator in (("a", "a"), ("b", "b"), ("c", "a"), ("d", "d")):
        for direction in ("up", "down"):
            assert re.search(rf"^meas dc {direction}_{suffix} find dv_{suffix} when "
                             rf"v\(outp_{comparator}\)=v\(outn_{comparator}\) cross=1",
                             DECK, re.M)
    assert "let hysteresis = vector(4)" in DECK
    assert re.search(r"^let hysteresis_mv\s+= vecmax\(dc4\.hysteresis\)", DECK, re.M)


def test_sweeps_reach_past_the_old_hysteresis():
    # 6.1 mV of hysteresis at ff_cold with rscale 1.2 put a switching point
    # 3.7 mV from the centre, so each sweep must reach well past it.
    points = sweep_map()
    sweeps = re.findall(r"^dc vsweep (\S+) (\S+) (\S+)$", DECK, re.M)
    assert len(sweeps) == 4
    for first, last, step in sweeps:
        first, last, step = float(first), float(last), float(step)
        assert {first, last} == {points[0][0], points[-1][0]}
        assert step == (1 if last > first else -1)
    assert points[0][1] <= -10e-3 and points[-1][1] >= 10e-3


def test_sweep_keeps_fine_steps_near_the_centre():
    points = sweep_map()
    positions = [position for position, _ in points]
    assert positions == sorted(positions)
    for (left, low), (right, high) in zip(points, points[1:]):
        step = (high - low) / (right - left)
        assert step > 0
        limit = 20e-6 if -2e-3 <= low and high <= 2e-3 else 100e-6
        assert step <= limit * (1 + 1e-9)
    assert points[1][1] <= -2e-3 and points[-2][1] >= 2e-3


def test_transient_sees_the_pattern_alone():
    assert re.search(r"^Vsweep\s+sweep\s+0\s+0$", DECK, re.M)
    positions, offsets = zip(*sweep_map())
    assert abs(np.interp(0.0, positions, offsets)) < 1e-12


def test_transient_windows_follow_the_pattern():
    wave = re.search(r"^Vpattern\s+wave\s+0\s+DC 0 PWL\((.*?)\)", DECK, re.M | re.S)
    assert wave
    tokens = wave.group(1).replace("+", " ").split()
    times = [float(token[:-1]) * 1e-12 for token in tokens[0::2]]
    levels = [float(token[:-1]) * 1e-3 for token in tokens[1::2]]
    assert levels[0] == -20e-3
    starts = [time for time, previous, level in zip(times, levels, levels[1:])
              if level != previous]
    assert len(starts) == 20

    # low window before the step, high window after it, last edge well inside the run
    assert re.search(r"^meas tran low_a\s+avg d_a from=0\.5n to=1\.0n$", DECK, re.M)
    assert re.search(r"^meas tran high_a avg d_a from=1\.5n to=2\.0n$", DECK, re.M)
    assert abs(starts[0] - 1.0e-9) < 1e-15 and abs(starts[1] - 2.0e-9) < 1e-15
    stop = float(re.search(r"^tran 1p (\S+)n ", DECK, re.M).group(1)) * 1e-9
    assert starts[-1] + 250e-12 < stop


def test_missing_crossings_fail_their_rows():
    # ngspice goes on after a let that names a missing measure, so each entry
    # starts far beyond its limit
    text = control()
    assert re.search(r"^let hysteresis = vector\(4\) \* 0 \+ 1000$", text, re.M)
    assert re.search(r"^let rise = vector\(3\) \* 0 \+ 1000$", text, re.M)
    assert re.search(r"^let fall = vector\(3\) \* 0 \+ 1000$", text, re.M)
    first = text.index("let hysteresis = vector(4)")
    assert all(text.index(f"let hysteresis[{entry}]") > first for entry in range(4))
    first = text.index("let rise = vector(3)")
    assert all(text.index(f"let rise[{entry}]") > first for entry in range(3))
