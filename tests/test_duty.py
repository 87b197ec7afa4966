# =============================================================================
# test_duty.py : duty loop emulation against the logic's window and search
# =============================================================================

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from argent_dq import duty  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/duty_loop"
CASE_FILES = sorted(CASES.glob("*.txt"))
RTL = [ROOT / "logic/rtl/argent_dq_window.sv", ROOT / "logic/rtl/argent_dq_duty.sv"]
HEADER = re.compile(r"^centre (\d+) delay (-?\d+) duty (-?\d+) error ([01])$")


def read_case(path):
    lines = path.read_text().splitlines()
    match = HEADER.match(lines[0])
    assert match, f"{path.name}: garbled header"
    values = [int(line) for line in lines[1:]]
    assert len(values) == 384
    centre, delay, code, error = (int(value) for value in match.groups())
    return {"centre": centre, "delay": delay, "duty": code, "error": error,
            "rising": values[:128], "early": values[128:256], "late": values[256:]}


def span(count, first, last, offset=0):
    return [int(first <= code + offset <= last) for code in range(count)]


def duty_span(first, last):
    return span(128, first, last, -64)


def emulate(case):
    """The twin on a case, with the falling scans handed out in the loop's order."""
    calls = []
    run = duty.rising_run(case["rising"], case["centre"])

    def falling(delay):
        calls.append(delay)
        return case["early"] if len(calls) == 1 else case["late"]

    centre, result = duty.duty_loop(case["rising"], case["centre"], falling)
    if run is not None and calls:
        assert calls == list(run)[:len(calls)]
    return centre, result


# -----------------------------------------------------------------------------
# Emulation on known windows
# -----------------------------------------------------------------------------

def test_centre_of_a_known_window():
    assert duty.window(span(128, 40, 79)) == (40, 59)
    assert duty.rising_run(span(128, 41, 80), 45) == (41, 80)
    assert duty.rising_run(span(128, 41, 80), 80) == (41, 80)


def test_runs_cut_by_the_scan_never_count_as_widest():
    assert duty.window(span(128, 0, 60)) == (0, None)
    assert duty.window(span(128, 70, 127)) == (0, None)


def test_rising_run_is_the_one_about_the_eye_centre():
    passes = [a | b for a, b in zip(span(128, 10, 19), span(128, 60, 89))]
    assert duty.rising_run(passes, 15) == (10, 19)
    assert duty.rising_run(passes, 70) == (60, 89)
    assert duty.rising_run(passes, 40) is None


def test_widest_window_wins_in_either_order():
    narrow, wide = span(128, 10, 19), span(128, 60, 89)
    both = [a | b for a, b in zip(narrow, wide)]
    assert duty.window(both) == (30, 74)
    narrow, wide = span(128, 90, 99), span(128, 20, 49)
    both = [a | b for a, b in zip(narrow, wide)]
    assert duty.window(both) == (30, 34)


@pytest.mark.parametrize("first, last, towards, edge", [
    (-20, 10, 1, 10), (-10, 20, -1, -10),       # pass at 0, step towards the edge
    (-40, -7, 1, -7), (9, 40, -1, 9),           # fail at 0, step back to the first pass
    (-30, 0, 1, 0), (0, 30, -1, 0),             # edge at the first step
    (-30, -1, 1, -1), (1, 30, -1, 1),
    (-64, -64, 1, -64), (63, 63, -1, 63),       # the far end code itself passes
])
def test_edge_search_finds_the_edge(first, last, towards, edge):
    assert duty.edge_search(duty_span(first, last), towards) == edge


@pytest.mark.parametrize("first, last, towards", [
    (-10, 63, 1), (3, 30, 1), (-64, 10, -1), (-30, -3, -1), (-64, 63, 1), (-64, 63, -1)])
def test_edge_search_at_a_range_end_gives_none(first, last, towards):
    assert duty.edge_search(duty_span(first, last), towards) is None


def test_loop_sets_early_and_late_at_the_rising_run_ends():
    seen = []

    def falling(delay):
        seen.append(delay)
        return duty_span(-20, 10) if delay == 30 else duty_span(9, 40)

    delay, result = duty.duty_loop(span(128, 30, 95), 50, falling)
    assert seen == [30, 95] and delay == 62
    assert (result.early, result.late, result.duty, result.flag) == (10, 9, 9, False)


def test_duty_code_is_the_floor_of_the_mean_for_either_sign():
    rising = span(128, 20, 51)
    _, result = duty.duty_loop(rising, 30, lambda d: duty_span(-40, -7) if d == 20 else duty_span(-8, 20))
    assert (result.early, result.late, result.duty) == (-7, -8, -8)
    _, result = duty.duty_loop(rising, 30, lambda d: duty_span(-20, 8) if d == 20 else duty_span(7, 20))
    assert (result.early, result.late, result.duty) == (8, 7, 7)


def test_loop_without_a_rising_pass_at_the_centre_flags():
    delay, result = duty.duty_loop([0] * 128, 64, lambda d: pytest.fail("no search expected"))
    assert delay is None and result.flag and result.duty == 0


@pytest.mark.parametrize("rising, centre, delay", [((0, 60), 30, 30), ((70, 127), 100, 98)])
def test_rising_run_at_a_scan_end_flags(rising, centre, delay):
    got, result = duty.duty_loop(span(128, *rising), centre, lambda d: pytest.fail("no search"))
    assert got == delay and result.flag and result.duty == 0


def test_late_edge_flag_keeps_the_early_edge():
    delay, result = duty.duty_loop(span(128, 40, 79), 59,
                                   lambda d: duty_span(-10, 10) if d == 40 else duty_span(-64, 10))
    assert delay == 59 and (result.early, result.late, result.duty, result.flag) == (10, None, 0, True)


@pytest.mark.parametrize("passes", [[1] * 127, [1] * 129, [1] * 127 + [2], [1] * 127 + [None]])
def test_bad_delay_scan_fails(passes):
    with pytest.raises(duty.DutyError):
        duty.window(passes)
    with pytest.raises(duty.DutyError):
        duty.rising_run(passes, 5)


@pytest.mark.parametrize("centre", [-1, 128])
def test_eye_centre_outside_the_scan_fails(centre):
    with pytest.raises(duty.DutyError):
        duty.rising_run([1] * 128, centre)


@pytest.mark.parametrize("passes", [[1] * 127, [1] * 127 + ["1"]])
def test_bad_duty_scan_fails(passes):
    with pytest.raises(duty.DutyError):
        duty.edge_search(passes, 1)


def test_bad_edge_direction_fails():
    with pytest.raises(duty.DutyError):
        duty.edge_search([1] * 128, 0)


# -----------------------------------------------------------------------------
# Emulation and logic on the shared cases
# -----------------------------------------------------------------------------

def test_cases_cover_every_branch():
    cases = {path.stem: read_case(path) for path in CASE_FILES}
    assert len(cases) >= 12
    assert any(case["error"] for case in cases.values())
    assert any(not case["error"] for case in cases.values())
    assert any(case["duty"] > 0 for case in cases.values())
    assert any(case["duty"] < 0 for case in cases.values())
    assert any(case["delay"] < 0 for case in cases.values())
    for name in ("falling_early", "falling_late", "centred", "early_beyond_top", "early_beyond_bottom",
                 "late_beyond_top", "late_beyond_bottom", "rising_fails_at_centre",
                 "rising_run_from_code_0", "rising_run_to_code_127"):
        assert name in cases
    results = {name: emulate(case)[1] for name, case in cases.items()}
    assert (results["centred"].early, results["centred"].late) == (0, 0)
    sums = [result.early + result.late for result in results.values() if not result.flag]
    assert any(total % 2 and total < 0 for total in sums) and any(total % 2 and total > 0 for total in sums)


@pytest.mark.parametrize("path", CASE_FILES, ids=lambda path: path.stem)
def test_emulation_matches_case(path):
    case = read_case(path)
    centre, result = emulate(case)
    assert (-1 if centre is None else centre, result.duty, int(result.flag)) == (
        case["delay"], case["duty"], case["error"])


@pytest.fixture(scope="module")
def program(tmp_path_factory):
    if not shutil.which("iverilog") or not shutil.which("vvp"):
        pytest.fail("Icarus Verilog (iverilog, vvp) is not on PATH")
    output = tmp_path_factory.mktemp("duty") / "duty.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(output), str(CASES / "duty_tb.sv")]
                          + [str(path) for path in RTL], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return output


def rtl_loop(program, path):
    done = subprocess.run(["vvp", "-n", str(program), f"+case={path}"],
                          capture_output=True, text=True)
    text = done.stdout + done.stderr
    assert done.returncode == 0 and "bench error" not in text and "duty end" in text, text
    return {name: int(value) for name, value in re.findall(r"^code (\w+) = (-?\d+)$", text, re.M)}


@pytest.mark.parametrize("path", CASE_FILES, ids=lambda path: path.stem)
def test_logic_matches_emulation(program, path):
    case = read_case(path)
    centre, result = emulate(case)
    values = rtl_loop(program, path)
    assert (values["delay"], values["duty"], values["error"]) == (
        -1 if centre is None else centre, result.duty, int(result.flag))
    if result.early is not None:
        assert values["early"] == result.early


def test_garbled_case_fails_in_the_logic_bench(program, tmp_path):
    path = tmp_path / "short.txt"
    path.write_text("centre 5 delay 1 duty 0 error 0\n" + "1\n" * 300)
    with pytest.raises(AssertionError, match="bench error"):
        rtl_loop(program, path)
    path.write_text("delay 1 duty 0 error 0\n" + "1\n" * 384)
    with pytest.raises(AssertionError, match="bench error"):
        rtl_loop(program, path)
    path.write_text("centre 5 delay 1 duty 0 error 0\n" + "1\n" * 385)
    with pytest.raises(AssertionError, match="bench error"):
        rtl_loop(program, path)
