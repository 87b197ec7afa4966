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
    assert len(values) == 256
    centre, delay, code, error = (int(value) for value in match.groups())
    return {"centre": centre, "delay": delay, "duty": code, "error": error,
            "rising": values[:128], "falling": values[128:]}


def span(count, first, last, offset=0):
    return [int(first <= code + offset <= last) for code in range(count)]


# -----------------------------------------------------------------------------
# Emulation on known windows
# -----------------------------------------------------------------------------

def test_centre_of_a_known_window():
    assert duty.window(span(128, 40, 79)) == (40, 59)
    assert duty.delay_centre(span(128, 41, 80), 45) == 60
    assert duty.delay_centre(span(128, 41, 80), 80) == 60


def test_runs_cut_by_the_scan_never_count_as_widest():
    assert duty.window(span(128, 0, 60)) == (0, None)
    assert duty.window(span(128, 70, 127)) == (0, None)


def test_rising_run_is_clipped_to_the_scan():
    assert duty.delay_centre(span(128, 0, 60), 10) == 30
    assert duty.delay_centre(span(128, 70, 127), 100) == 98
    assert duty.delay_centre([1] * 128, 3) == 63


def test_rising_run_is_the_one_about_the_eye_centre():
    passes = [a | b for a, b in zip(span(128, 10, 19), span(128, 60, 89))]
    assert duty.delay_centre(passes, 15) == 14
    assert duty.delay_centre(passes, 70) == 74
    assert duty.delay_centre(passes, 40) is None


def test_widest_window_wins_in_either_order():
    narrow, wide = span(128, 10, 19), span(128, 60, 89)
    both = [a | b for a, b in zip(narrow, wide)]
    assert duty.window(both) == (30, 74)
    narrow, wide = span(128, 90, 99), span(128, 20, 49)
    both = [a | b for a, b in zip(narrow, wide)]
    assert duty.window(both) == (30, 34)


def test_duty_code_is_the_floor_of_the_mean():
    result = duty.duty_search(span(128, -3, 30, -64))
    assert (result.lowest, result.highest, result.duty, result.flag) == (-3, 30, 13, False)
    result = duty.duty_search(span(128, -30, 3, -64))
    assert (result.lowest, result.highest, result.duty, result.flag) == (-30, 3, -14, False)
    assert duty.duty_search(span(128, -20, 19, -64)).duty == -1


@pytest.mark.parametrize("first, last", [(-10, 63), (-64, 10), (3, 30), (-30, -2)])
def test_edge_outside_the_range_flags(first, last):
    result = duty.duty_search(span(128, first, last, -64))
    assert result.flag and result.duty == 0


def test_loop_without_a_rising_window_flags():
    centre, result = duty.duty_loop([0] * 128, 64, lambda delay: pytest.fail("no search expected"))
    assert centre is None and result.flag


def test_loop_searches_at_the_rising_centre():
    seen = []

    def falling(delay):
        seen.append(delay)
        return span(128, -8, 20, -64)

    centre, result = duty.duty_loop(span(128, 30, 95), 50, falling)
    assert seen == [62] and centre == 62 and result.duty == 6


@pytest.mark.parametrize("passes", [[1] * 127, [1] * 129, [1] * 127 + [2], [1] * 127 + [None]])
def test_bad_delay_scan_fails(passes):
    with pytest.raises(duty.DutyError):
        duty.window(passes)
    with pytest.raises(duty.DutyError):
        duty.delay_centre(passes, 5)


@pytest.mark.parametrize("centre", [-1, 128])
def test_eye_centre_outside_the_scan_fails(centre):
    with pytest.raises(duty.DutyError):
        duty.delay_centre([1] * 128, centre)


@pytest.mark.parametrize("passes", [[1] * 127, [1] * 127 + ["1"]])
def test_bad_duty_scan_fails(passes):
    with pytest.raises(duty.DutyError):
        duty.duty_search(passes)


# -----------------------------------------------------------------------------
# Emulation and logic on the shared cases
# -----------------------------------------------------------------------------

def test_cases_cover_flags_and_both_signs():
    cases = [read_case(path) for path in CASE_FILES]
    assert len(cases) >= 10
    assert any(case["error"] for case in cases) and any(not case["error"] for case in cases)
    assert any(case["duty"] > 0 for case in cases) and any(case["duty"] < 0 for case in cases)
    assert any(case["delay"] < 0 for case in cases)


@pytest.mark.parametrize("path", CASE_FILES, ids=lambda path: path.stem)
def test_emulation_matches_case(path):
    case = read_case(path)
    centre, result = duty.duty_loop(case["rising"], case["centre"], lambda delay: case["falling"])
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
    values = dict(re.findall(r"^code (\w+) = (-?\d+)$", text, re.M))
    return int(values["delay"]), int(values["duty"]), int(values["error"])


@pytest.mark.parametrize("path", CASE_FILES, ids=lambda path: path.stem)
def test_logic_matches_emulation(program, path):
    case = read_case(path)
    centre, result = duty.duty_loop(case["rising"], case["centre"], lambda delay: case["falling"])
    expected = (-1 if centre is None else centre, result.duty, int(result.flag))
    assert rtl_loop(program, path) == expected


def test_garbled_case_fails_in_the_logic_bench(program, tmp_path):
    path = tmp_path / "short.txt"
    path.write_text("centre 5 delay 1 duty 0 error 0\n" + "1\n" * 200)
    with pytest.raises(AssertionError, match="bench error"):
        rtl_loop(program, path)
    path.write_text("delay 1 duty 0 error 0\n" + "1\n" * 256)
    with pytest.raises(AssertionError, match="bench error"):
        rtl_loop(program, path)
