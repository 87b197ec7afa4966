# =============================================================================
# test_spice.py : ngspice runner
# =============================================================================

import pytest

from argent_dq import spice
from argent_dq.spice import SpiceError

DIVIDER = """divider
v1 a 0 0.7
r1 a b 1k
r2 b 0 3k
.control
op
print v(b)
.endc
.end
"""


def test_header_carries_the_corner():
    text = spice.header("ss_cold")
    assert "7nm_SS.pm" in text
    assert spice.corner_value(text, "vdd") == pytest.approx(0.665)
    assert spice.corner_value(text, "rscale") == pytest.approx(1.2)
    assert ".temp -40" in text


def test_header_rejects_an_unknown_corner():
    with pytest.raises(KeyError):
        spice.header("nokit_tt")


def test_run_reads_a_value(tmp_path):
    log = spice.run(DIVIDER, tmp_path)
    assert spice.measures(log, ["v(b)"])["v(b)"] == pytest.approx(0.525, rel=1e-4)


def test_missing_measure_fails(tmp_path):
    log = spice.run(DIVIDER, tmp_path)
    with pytest.raises(SpiceError):
        spice.measures(log, ["v(c)"])


def test_error_in_the_log_fails_even_with_exit_zero(tmp_path):
    deck = DIVIDER.replace("r2 b 0 3k", "x1 b 0 no_such_cell")
    with pytest.raises(SpiceError):
        spice.run(deck, tmp_path)


def test_failed_measure_fails(tmp_path):
    deck = DIVIDER.replace("op\n", "tran 1n 10n\nmeas tran late when v(b)=2\n")
    with pytest.raises(SpiceError):
        spice.run(deck, tmp_path)


def test_garbled_waveform_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 1 0 2\n1e-12 1\n")
    with pytest.raises(SpiceError):
        spice.read_wrdata(path, 2)
    with pytest.raises(SpiceError):
        spice.read_wrdata(tmp_path / "none.txt", 1)


def test_transient_keeps_only_its_written_vectors():
    text = spice.control(["option klu", "tran 1p 1n 0 2p uic", "wrdata w.txt v(a) i(vvddq)"])
    lines = text.splitlines()
    assert lines.index("save v(a) i(vvddq)") == lines.index("tran 1p 1n 0 2p uic") - 1


def test_transient_with_other_steps_keeps_every_vector():
    for steps in (["tran 1p 1n", "wrdata w.txt v(a)", "let d = v(a) - v(b)"],
                  ["tran 1p 1n", "wrdata w.txt v(a)", "wrdata x.txt v(b)"],
                  ["op", "wrdata w.txt v(a)"]):
        assert "save" not in spice.control(steps)


def test_saved_transient_writes_the_same_wave(tmp_path):
    deck = "rc\nv1 a 0 PWL(0 0 1n 0.7)\nr1 a b 1k\nc1 b 0 1p\nr2 b c 1k\nc2 c 0 1p\n"
    waves = []
    for name, steps in (("kept", ["tran 10p 3n", f"wrdata {tmp_path}/kept.txt v(c)"]),
                        ("all", ["tran 10p 3n", f"wrdata {tmp_path}/all.txt v(c)",
                                 "let spare = v(b)"])):
        spice.run(deck + spice.control(steps) + ".end\n", tmp_path, name)
        waves.append(spice.read_wrdata(tmp_path / f"{name}.txt", 1))
    assert waves[0][0].size == waves[1][0].size
    assert waves[0][1] == pytest.approx(waves[1][1], abs=1e-12)
