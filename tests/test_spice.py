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
