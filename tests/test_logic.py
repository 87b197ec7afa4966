# =============================================================================
# test_logic.py : Icarus runner, parsing and PRBS words of the logic
# =============================================================================

import math
import re
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from argent_dq import logic  # noqa: E402

TABLES = Path(__file__).resolve().parent / "cases/logic_tables"
TOP = Path(__file__).resolve().parent.parent / "logic/rtl/argent_dq_logic.sv"
SAMPLER_CODES = [3, 30, 0, 31, 16, 15, 1, 2, 4, 5, 6, 7, 8, 9, 10, 11]

CODES = """scenario train
code zq_trim = 61
code pu = 37
code pd = 17
code trim0 = 1
code trim1 = 2
code trim2 = 3
code trim3 = 4
code trim4 = 5
code trim5 = 6
code trim6 = 7
code trim7 = 8
code trim8 = 40
code sampler_trim0 = 3
code sampler_trim1 = 30
code sampler_trim2 = 0
code sampler_trim3 = 31
code sampler_trim4 = 16
code sampler_trim5 = 15
code sampler_trim6 = 1
code sampler_trim7 = 2
code sampler_trim8 = 4
code sampler_trim9 = 5
code sampler_trim10 = 6
code sampler_trim11 = 7
code sampler_trim12 = 8
code sampler_trim13 = 9
code sampler_trim14 = 10
code sampler_trim15 = 11
code vref = 23
code delay = 74
code inv = 1
code duty = -3
code lag0 = 6
code lag1 = 5
code lag2 = 6
code lag3 = 6
code lag4 = 6
code lag5 = 6
code lag6 = 6
code lag7 = 0
code error = 0
code trim_error = 0
code eye_width = 41
check finished ok
check pass ok
scenario train checks = 2
scenario train failures = 0
scenario train end
"""


def needs_icarus():
    if not shutil.which("iverilog") or not shutil.which("vvp"):
        pytest.fail("Icarus Verilog (iverilog, vvp) is not on PATH")


# -----------------------------------------------------------------------------
# Parsing
# -----------------------------------------------------------------------------

def test_codes_parsed():
    codes = logic.training_codes(CODES)
    assert codes["pu"] == 37 and codes["pd"] == 17 and codes["zq_trim"] == 61
    assert codes["trim"] == [1, 2, 3, 4, 5, 6, 7, 8, 40]
    assert codes["sampler_trim"] == SAMPLER_CODES
    assert codes["lag"] == [6, 5, 6, 6, 6, 6, 6, 0]
    assert (codes["vref"], codes["delay"], codes["inv"], codes["error"]) == (23, 74, 1, 0)
    assert codes["duty"] == -3


@pytest.mark.parametrize("value", ["-65", "64", "-3.5"])
def test_duty_code_checked(value):
    with pytest.raises(logic.LogicError, match="duty"):
        logic.codes_from(CODES.replace("code duty = -3", f"code duty = {value}"))
    with pytest.raises(logic.LogicError, match="duty"):
        logic.codes_from(CODES.replace("code duty = -3\n", ""))


def test_duty_edge_flag_in_code_error():
    codes = logic.codes_from(CODES.replace("code error = 0", "code error = 128"))
    assert logic.code_error(codes) == 1 << logic.ERROR_FLAGS["duty_edge"] == 128


@pytest.mark.parametrize("trim_error, names", [
    (1 << 26, ["rising_run"]), (1 << 27, ["early_edge"]), (1 << 28, ["late_edge"])])
def test_duty_step_flags_parsed(trim_error, names):
    text = (CODES.replace("code error = 0", "code error = 128")
            .replace("code trim_error = 0", f"code trim_error = {trim_error}"))
    codes = logic.codes_from(text)
    assert logic.duty_flags(codes) == names
    assert logic.code_error(codes) == 128 | trim_error << logic.TRIM_ERROR_SHIFT
    assert logic.duty_flags(logic.codes_from(CODES)) == []


@pytest.mark.parametrize("error, trim_error", [(128, 0), (0, 1 << 27)])
def test_duty_flags_disagreeing_fail(error, trim_error):
    codes = logic.codes_from(CODES.replace("code error = 0", f"code error = {error}")
                             .replace("code trim_error = 0", f"code trim_error = {trim_error}"))
    with pytest.raises(logic.LogicError, match="duty edge"):
        logic.duty_flags(codes)


def test_trim_error_wider_than_its_register_fails():
    with pytest.raises(logic.LogicError, match="trim_error"):
        logic.codes_from(CODES.replace("code trim_error = 0", f"code trim_error = {1 << 29}"))


def test_missing_code_fails():
    text = CODES.replace("code pd = 17\n", "")
    with pytest.raises(logic.LogicError, match="pd"):
        logic.codes_from(text)


@pytest.mark.parametrize("line", ["code pd = 1x7", "code pd =", "code pd 17", "code pd = 17.5"])
def test_garbled_code_fails(line):
    with pytest.raises(logic.LogicError):
        logic.codes_from(CODES.replace("code pd = 17", line))


def test_code_out_of_range_fails():
    with pytest.raises(logic.LogicError, match="delay"):
        logic.codes_from(CODES.replace("code delay = 74", "code delay = 128"))


def test_sampler_code_checked():
    with pytest.raises(logic.LogicError, match="sampler_trim5"):
        logic.codes_from(CODES.replace("code sampler_trim5 = 15", "code sampler_trim5 = 32"))
    with pytest.raises(logic.LogicError, match="sampler_trim15"):
        logic.codes_from(CODES.replace("code sampler_trim15 = 11\n", ""))


@pytest.mark.parametrize("flags", [16, 64, 80])
def test_timeout_flag_fails(flags):
    with pytest.raises(logic.LogicError, match="timed out"):
        logic.training_codes(CODES.replace("code error = 0", f"code error = {flags}"))


def test_other_flags_are_returned():
    assert logic.training_codes(CODES.replace("code error = 0", "code error = 2"))["error"] == 2


def test_unfinished_training_fails():
    with pytest.raises(logic.LogicError, match="finish"):
        logic.training_codes(CODES.replace("check finished ok", "check finished MISS stuck"))


def test_scenario_misses_listed():
    text = ("check a ok\ncheck b MISS 3 words wrong\ncheck c MISS no flag\n"
            "scenario x checks = 3\nscenario x failures = 2\nscenario x end\n")
    result = logic.scenario_result("x", text)
    assert result["failures"] == 2
    assert result["misses"] == [("b", "3 words wrong"), ("c", "no flag")]


@pytest.mark.parametrize("text", [
    "check a ok\nscenario x checks = 1\nscenario x end\n",
    "check a ok\nscenario x checks = 1\nscenario x failures = 0\n",
    "check a ok\nscenario x checks = 2\nscenario x failures = 0\nscenario x end\n",
    "check a MISS r\nscenario x checks = 1\nscenario x failures = 0\nscenario x end\n",
])
def test_scenario_totals_checked(text):
    with pytest.raises(logic.LogicError):
        logic.scenario_result("x", text)


def test_reset_figures():
    text = "reset_unknown_bits = 0\nreset_checked_bits = 292\n"
    assert logic.reset_figures(text) == {"reset_unknown_bits": 0, "reset_checked_bits": 292}
    with pytest.raises(logic.LogicError):
        logic.reset_figures("reset_unknown_bits = 0\n")


# -----------------------------------------------------------------------------
# PRBS words against the polynomials
# -----------------------------------------------------------------------------

def reference_words(seed, taps, count):
    """Words of s[n] = s[n-a] ^ s[n-b], seed bit k being s[k-31], bit 0 first."""
    bits = [(seed >> k) & 1 for k in range(31)]
    first, second = taps
    for _ in range(16 * count):
        bits.append(bits[-first] ^ bits[-second])
    stream = bits[31:]
    return [sum(stream[16 * word + i] << i for i in range(16)) for word in range(count)]


@pytest.fixture(scope="module")
def prbs_text(tmp_path_factory):
    needs_icarus()
    folder = tmp_path_factory.mktemp("prbs")
    program = logic.compile_bench(folder, "prbs")
    return logic.simulate(program, {}, folder, "prbs")


def words(text, name):
    values = {}
    for line in text.splitlines():
        if line.startswith(f"{name} word "):
            index, value = line[len(name) + 6:].split(" = ")
            values[int(index)] = int(value, 16)
    return [values[index] for index in sorted(values)]


def test_prbs7_words(prbs_text):
    found = words(prbs_text, "prbs7")
    assert len(found) == 40
    assert found == reference_words(0x2545F491, (6, 7), 40)
    assert found != reference_words(0x2545F491, (1, 7), 40)


def test_prbs31_words(prbs_text):
    found = words(prbs_text, "prbs31")
    assert len(found) == 40
    assert found == reference_words(0x2545F491, (28, 31), 40)
    assert found != reference_words(0x2545F491, (3, 31), 40)


def test_prbs_period():
    stream = reference_words(0x2545F491, (6, 7), 128)
    bits = [(word >> i) & 1 for word in stream for i in range(16)]
    assert bits[:127] == bits[127:254]
    assert bits[:64] != bits[1:65]


def test_one_flip_fails_words_of_its_own_sampler(prbs_text):
    text = re.sub(r"^(prbs\S+ = )", r"count \1", prbs_text, flags=re.M)
    values = logic.parse_values(text, "count")
    assert values == {"prbs7_errors": 2, "prbs31_errors": 3,
                      "prbs7_rising_words": 2, "prbs7_falling_words": 0,
                      "prbs31_rising_words": 0, "prbs31_falling_words": 3}


# -----------------------------------------------------------------------------
# Cell count
# -----------------------------------------------------------------------------

STAT = """
=== argent_dq_logic ===

        +----------Local Count, excluding submodules.
        |
     9951 wires
       39 ports
    13220 cells
      601   $_ANDNOT_
     3003   $_AND_

End of script. Logfile hash: 1cf9d17b97, time: 18.85s
"""


def test_cell_count_parsed():
    assert logic.synth_cells(STAT) == 13220
    assert logic.synth_cells(STAT.replace("    13220 cells", "    6610 cells")) == 6610


@pytest.mark.parametrize("text", ["", STAT.replace("    13220 cells\n", ""),
                                  STAT.replace("End of script", "ERROR: no top")])
def test_cell_count_missing_fails(text):
    with pytest.raises(logic.LogicError):
        logic.synth_cells(text)


# -----------------------------------------------------------------------------
# Trim loop
# -----------------------------------------------------------------------------

def decisions_crossing(signed_code):
    """Outp high below the given signed code, as the offset bench reads it."""
    return [int((pattern - 64 if pattern >= 32 else pattern) < signed_code)
            for pattern in range(64)]


@pytest.mark.parametrize("signed_code", [5, -17, 31, -31])
def test_trim_search_both_signs(tmp_path, signed_code):
    needs_icarus()
    assert logic.trim_search(decisions_crossing(signed_code), tmp_path) == signed_code % 64


def test_trim_search_end_code(tmp_path):
    needs_icarus()
    assert logic.trim_search([1] * 64, tmp_path) == 31
    assert logic.trim_search([0] * 64, tmp_path) == 32


@pytest.mark.parametrize("decisions", [[1] * 63, [1] * 63 + [2]])
def test_trim_search_bad_input(tmp_path, decisions):
    with pytest.raises(logic.LogicError):
        logic.trim_search(decisions, tmp_path)


def sampler_decisions(signed_code):
    return [int((pattern - 32 if pattern >= 16 else pattern) < signed_code) for pattern in range(32)]


@pytest.mark.parametrize("signed_code", [3, -9, 15, -15])
def test_sampler_search_both_signs(tmp_path, signed_code):
    needs_icarus()
    assert logic.sampler_trim_search(sampler_decisions(signed_code), tmp_path) == signed_code % 32


def test_sampler_search_end_codes(tmp_path):
    needs_icarus()
    assert logic.sampler_trim_search([1] * 32, tmp_path) == 15
    assert logic.sampler_trim_search([0] * 32, tmp_path) == 16


@pytest.mark.parametrize("decisions", [[1] * 31, [1] * 31 + [2], [1] * 64])
def test_sampler_search_bad_input(tmp_path, decisions):
    with pytest.raises(logic.LogicError):
        logic.sampler_trim_search(decisions, tmp_path)


# -----------------------------------------------------------------------------
# Scenarios on the synthetic tables
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["offsets_negative", "rzq_open", "sampler_split",
                                  "sampler_beyond_range", "zq_chop", "duty_beyond_range"])
def test_short_scenarios(tmp_path, name):
    needs_icarus()
    text = logic.run_scenario(name, TABLES, tmp_path)
    result = logic.scenario_result(name, text)
    assert result["checks"] >= 4
    assert result["failures"] == 0, result["misses"]


def output_bits():
    """Width of every output port of the top, read from its source."""
    ports = re.findall(r"^\s*output\s+logic\s*(?:\[(\d+):(\d+)\])?\s*(\w+)", TOP.read_text(), re.M)
    return sum(int(high) - int(low) + 1 if high else 1 for high, low, _ in ports)


def test_reset_scenario(tmp_path):
    needs_icarus()
    text = logic.run_scenario("reset", TABLES, tmp_path)
    assert logic.reset_figures(text) == {"reset_unknown_bits": 0,
                                         "reset_checked_bits": output_bits()}


def test_missing_tables_fail(tmp_path):
    needs_icarus()
    with pytest.raises(logic.LogicError, match="table error"):
        logic.run_scenario("rzq_open", tmp_path / "nowhere", tmp_path)


def test_garbled_table_fails(tmp_path):
    needs_icarus()
    tables = tmp_path / "tables"
    shutil.copytree(TABLES, tables)
    (tables / "trim_shift_uv.mem").write_text("12\nabc\n" * 32)
    with pytest.raises(logic.LogicError, match="table error"):
        logic.run_scenario("rzq_open", tables, tmp_path / "run")


# -----------------------------------------------------------------------------
# ZQ chop on a finely stepped pull-down
# -----------------------------------------------------------------------------

# Fingers of the ODT pull-down over a base of 36 fins. Near code 31 a pull-up
# code moves the pull-down's crossing by about 1.3 codes, as on the measured
# tables at tt, and the pull-up node is steeper below its crossing than above.
PULLDOWN_FINGERS = (1, 3, 5, 10, 20, 40)
ZQ_REF_UV = 175_000


def pulldown_fins(code):
    return 36 + sum(fins for bit, fins in enumerate(PULLDOWN_FINGERS) if code >> bit & 1)


def fine_pulldown_tables(folder):
    shutil.copytree(TABLES, folder)
    pullup = [round(ZQ_REF_UV + (700 if code < 44.6 else 440) * (code - 44.6)) for code in range(128)]
    pullup += [350_000] * 128 + [0] * 128
    pulldown = [round(ZQ_REF_UV + 32_700 * (0.017 * (pu - 45) + math.log(73.875 / pulldown_fins(pd))))
                for pu in range(128) for pd in range(64)]
    (folder / "zq_pu_node_uv.mem").write_text("".join(f"{value}\n" for value in pullup))
    (folder / "zq_pd_node_uv.mem").write_text("".join(f"{value}\n" for value in pulldown))
    return folder


def chop_codes(text):
    found = re.findall(r"^zq offset (-?\d+) uV: chopped pu (\d+) pd (\d+)", text, re.M)
    return {int(offset): (int(pu), int(pd)) for offset, pu, pd in found}


def test_zq_chop_follows_pullup(tmp_path):
    needs_icarus()
    tables = fine_pulldown_tables(tmp_path / "tables")
    text = logic.run_scenario("zq_chop", tables, tmp_path / "run")
    result = logic.scenario_result("zq_chop", text)
    assert chop_codes(text) == {0: (45, 30), 3000: (46, 32), -3000: (46, 32)}
    assert result["checks"] == 14
    assert result["failures"] == 0, result["misses"]


# Each slip drops the mean of one chopped search and keeps the chopped code
@pytest.mark.parametrize("kept, slip", [("pu <= pu_sum[7:1];", "pu <= pu_code;"),
                                        ("pd      <= pd_sum[6:1];", "pd      <= pd_code;")])
def test_zq_chop_catches_lost_mean(tmp_path, monkeypatch, kept, slip):
    needs_icarus()
    rtl = tmp_path / "rtl"
    shutil.copytree(logic.RTL, rtl)
    train = rtl / "argent_dq_train.sv"
    source = train.read_text()
    assert source.count(kept) == 1
    train.write_text(source.replace(kept, slip))
    monkeypatch.setattr(logic, "RTL", rtl)
    tables = fine_pulldown_tables(tmp_path / "tables")
    text = logic.run_scenario("zq_chop", tables, tmp_path / "run")
    misses = [name for name, _ in logic.scenario_result("zq_chop", text)["misses"]]
    assert "chopped_within_one_code_1" in misses
    assert "chopped_within_one_code_2" in misses
