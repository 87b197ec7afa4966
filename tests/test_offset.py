# =============================================================================
# test_offset.py : mismatch draws, decisions and offset figures
# =============================================================================

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from argent_dq import logic, offset
from argent_dq.offset import OffsetError

NAMED_SEED = 1234
CASES = Path(__file__).resolve().parent / "cases" / "offset_search"
RTL = Path(__file__).resolve().parent.parent / "logic" / "rtl" / "argent_dq_search.sv"

CELL = """\
.subckt pair a b vdd vss
N1 a b vss vss nmos_lvt l=20e-9 nfin=1
N2 b a vdd vdd pmos_lvt l=20e-9
+ nfin=4
R1 a b 1k
.ends
.subckt divider a b vss
R1 a b 1k
R2 b vss 1k
.ends
"""

LEVEL = """\
.subckt twice a b vdd vss
Xleft a b vdd vss pair
Xright b a vdd vss pair
Xload a b vss divider
Nsw a b vss vss nmos_lvt l=20e-9 nfin=2
.ends twice
"""


def shifts(text):
    return [float(part.split("=")[1]) for part in text.split() if part.startswith("delvtrand=")]


# -----------------------------------------------------------------------------
# Mismatch
# -----------------------------------------------------------------------------

def test_sigma_falls_with_the_square_root_of_fins():
    assert offset.device_sigma(1) == pytest.approx(15e-3)
    assert offset.device_sigma(4) == pytest.approx(7.5e-3)
    assert offset.device_sigma(64) == pytest.approx(1.875e-3)
    with pytest.raises(OffsetError):
        offset.device_sigma(0)


def test_named_seed_gives_known_shifts():
    # seed 1234 draws -1.60383681 and 0.06409991 standard normal
    text, count = offset.mismatch_copy(CELL, "pair", "pair_a", np.random.default_rng(NAMED_SEED))
    assert count == 2
    assert shifts(text) == pytest.approx([-0.0240575521, 0.000480749355], abs=1e-8)
    assert text.startswith(".subckt pair_a a b vdd vss")
    assert "R1 a b 1k" in text


def test_same_seed_repeats_and_another_differs():
    first, _ = offset.mismatch_copy(CELL, "pair", "p", np.random.default_rng(NAMED_SEED))
    again, _ = offset.mismatch_copy(CELL, "pair", "p", np.random.default_rng(NAMED_SEED))
    other, _ = offset.mismatch_copy(CELL, "pair", "p", np.random.default_rng(NAMED_SEED + 1))
    assert first == again
    assert shifts(first) != shifts(other)


def test_spread_of_four_fin_devices_is_half_of_one_fin():
    lines = [".subckt many a vss"]
    lines += [f"N{k} a a vss vss nmos_lvt l=20e-9 nfin=4" for k in range(4000)]
    lines.append(".ends")
    text, count = offset.mismatch_copy("\n".join(lines), "many", "many_a",
                                       np.random.default_rng(NAMED_SEED))
    assert count == 4000
    sigma = np.std(shifts(text))
    assert sigma == pytest.approx(7.5e-3, rel=0.05)


def test_level_gives_each_instance_its_own_draws():
    text, count = offset.mismatch_level(LEVEL, "twice", CELL, np.random.default_rng(NAMED_SEED),
                                        "twice_mc")
    assert count == 5
    assert ".subckt pair_Xleft a b vdd vss" in text
    assert ".subckt pair_Xright a b vdd vss" in text
    assert "Xleft a b vdd vss pair_Xleft" in text
    assert "Xload a b vss divider" in text
    assert ".subckt twice_mc a b vdd vss" in text
    values = shifts(text)
    assert len(values) == 5
    assert values[0] != values[2] and values[1] != values[3]


def test_missing_or_garbled_netlists_fail():
    rng = np.random.default_rng(NAMED_SEED)
    with pytest.raises(OffsetError):
        offset.mismatch_copy(CELL, "nokit_cell", "copy", rng)
    with pytest.raises(OffsetError):
        offset.mismatch_copy(".subckt pair a\nN1 a a 0 0 nmos_lvt l=20e-9\n.ends\n", "pair",
                             "copy", rng)
    with pytest.raises(OffsetError):
        offset.mismatch_copy(".subckt pair a\nN1 a a 0 0 nmos_lvt nfin=2\n", "pair", "copy", rng)
    with pytest.raises(OffsetError):
        offset.mismatch_copy(".subckt pair a\nN1 a a 0 0 nmos_lvt nfin=2 delvtrand=0.01\n.ends\n",
                             "pair", "copy", rng)
    with pytest.raises(OffsetError):
        offset.mismatch_copy(".subckt pair a\nM1 a a 0 0 nmos_lvt nfin=2\n.ends\n", "pair",
                             "copy", rng)
    with pytest.raises(OffsetError):
        offset.mismatch_copy("", "pair", "copy", rng)
    with pytest.raises(OffsetError):
        offset.mismatch_level(LEVEL, "nokit_level", CELL, rng, "copy")


# -----------------------------------------------------------------------------
# Trim codes
# -----------------------------------------------------------------------------

def test_trim_patterns_are_twos_complement():
    assert offset.signed(63) == -1
    assert offset.signed(32) == -32
    assert offset.signed(31) == 31
    assert offset.pattern(-1) == 63
    assert offset.signed(16, 5) == -16 and offset.signed(15, 5) == 15
    assert offset.pattern(-16, 5) == 16
    with pytest.raises(OffsetError):
        offset.signed(64)
    with pytest.raises(OffsetError):
        offset.pattern(32)
    with pytest.raises(OffsetError):
        offset.pattern(16, 5)


# -----------------------------------------------------------------------------
# Searches against the logic
# -----------------------------------------------------------------------------

def read_case(path):
    lines = path.read_text().split("\n")
    words = lines[0].split()
    setting = {words[k]: int(words[k + 1]) for k in range(0, len(words), 2)}
    decisions = [int(line) for line in lines[1:] if line.strip()]
    assert len(decisions) == 1 << setting["width"]
    return setting, decisions


CASE_FILES = sorted(CASES.glob("*.txt"))


def needs_icarus():
    if not shutil.which("iverilog") or not shutil.which("vvp"):
        pytest.fail("Icarus Verilog (iverilog, vvp) is not on PATH")


def rtl_search(setting, decisions, folder):
    """Code, end flag and trials of argent_dq_search at the case's width."""
    needs_icarus()
    program = folder / "search.vvp"
    command = ["iverilog", "-g2012", "-o", str(program),
               f"-Psearch_tb.WIDTH={setting['width']}",
               f"-Psearch_tb.SIGNED={setting['signed']}",
               f"-Psearch_tb.INVERT={setting['invert']}",
               str(CASES / "search_tb.sv"), str(RTL)]
    subprocess.run(command, check=True, capture_output=True, text=True)
    table = folder / "decisions.mem"
    table.write_text("\n".join(str(value) for value in decisions) + "\n")
    done = subprocess.run(["vvp", "-n", str(program), f"+decisions={table}"],
                          capture_output=True, text=True, check=True)
    assert "search end" in done.stdout and "bench error" not in done.stdout
    values = logic.parse_values(done.stdout, "code")
    trials = [int(line.split("=")[1]) for line in done.stdout.splitlines()
              if line.startswith("trial = ")]
    return values["search"], values["search_error"], trials


def test_cases_include_non_monotonic_decisions():
    names = [path.stem for path in CASE_FILES]
    assert any("nonmonotonic" in name for name in names)
    assert {5, 6, 7} <= {read_case(path)[0]["width"] for path in CASE_FILES}


@pytest.mark.parametrize("path", CASE_FILES, ids=lambda path: path.stem)
def test_python_search_matches_the_logic(path, tmp_path):
    setting, decisions = read_case(path)
    found = offset.search(decisions, setting["width"], signed_code=bool(setting["signed"]),
                          invert=bool(setting["invert"]))
    assert (found.code, int(found.error)) == (setting["code"], setting["error"])
    code, error, trials = rtl_search(setting, decisions, tmp_path)
    assert (code, error) == (found.code, int(found.error))
    assert trials == found.trials


@pytest.mark.parametrize("path", [path for path in CASE_FILES if path.stem.startswith("signed6")],
                         ids=lambda path: path.stem)
def test_python_search_matches_the_trim_testbench(path, tmp_path):
    setting, decisions = read_case(path)
    found = offset.search(decisions, 6, signed_code=True)
    assert logic.trim_search(decisions, tmp_path) == found.code


def crossing_table(width, code, signed=True):
    """1 below the signed code, 0 from it on, by pattern."""
    return [int((offset.signed(p, width) if signed else p) < code) for p in range(1 << width)]


def test_comparator_code_is_the_floor_of_the_mean():
    pattern, rise, fall = offset.comparator_trim(crossing_table(6, -3), crossing_table(6, 0))
    assert (offset.signed(rise.code), offset.signed(fall.code)) == (-3, 0)
    assert offset.signed(pattern) == -2
    pattern, _, _ = offset.comparator_trim(crossing_table(6, 0), crossing_table(6, -3))
    assert offset.signed(pattern) == -2
    pattern, _, _ = offset.comparator_trim(crossing_table(6, 4), crossing_table(6, 9))
    assert offset.signed(pattern) == 6
    assert offset.mean_code(-1, 0) == -1 and offset.mean_code(5, 8) == 6


def test_chopped_code_cancels_the_comparator_offset():
    # straight reads high from code 50, chopped (before inversion) low from 44
    straight = [int(code >= 50) for code in range(128)]
    chopped = [int(code < 44) for code in range(128)]
    code, first, second = offset.chopped_search(straight, chopped, 7, invert=True)
    assert (first.code, second.code, code) == (50, 44, 47)
    # with no offset, the chopped reading is the straight one inverted
    code, first, second = offset.chopped_search(straight, [1 - v for v in straight], 7,
                                                invert=True)
    assert first.code == second.code == code == 50


# -----------------------------------------------------------------------------
# Sampler flip
# -----------------------------------------------------------------------------

def test_flip_by_approximation_lands_on_a_known_threshold():
    for threshold in (3.3e-3, -7.1e-3):
        flip, reads = offset.approximate(lambda x: int(x > threshold), 48e-3, 8)
        assert len(reads) == 8
        assert abs(flip - threshold) <= 48e-3 / 2 ** 8
    near, _ = offset.approximate(lambda x: int(x > 3.3e-3), 1.5e-3, 3, centre=3.0e-3)
    assert abs(near - 3.3e-3) <= 1.5e-3 / 4


def test_flip_fails_beyond_its_span_or_with_a_reversed_sampler():
    with pytest.raises(OffsetError):
        offset.approximate(lambda x: int(x > 60e-3), 48e-3, 8)
    with pytest.raises(OffsetError):
        offset.approximate(lambda x: int(x < 3.3e-3), 48e-3, 8)
    with pytest.raises(OffsetError):
        offset.approximate(lambda x: int(x > 5e-3), 1.5e-3, 3, centre=0.0)


def test_flip_from_reads_refuses_reads_without_one_threshold():
    assert offset.flip_from_reads([0.0, 2.0, 1.0], [0, 1, 0]) == pytest.approx(1.5)
    assert offset.flip_from_reads([1.0, -2.0, 0.0], [1, 0, 0]) == pytest.approx(0.5)
    with pytest.raises(OffsetError):
        offset.flip_from_reads([0.0, 2.0], [1, 1])
    with pytest.raises(OffsetError):
        offset.flip_from_reads([0.0, 1.0, 2.0], [0, 1, 0])
    with pytest.raises(OffsetError):
        offset.flip_from_reads([0.0, 1.0], [1])


def test_logic_levels_refuse_an_undecided_level():
    assert list(offset.logic_levels([0.0, 0.7, 0.05], 0.7)) == [0, 1, 0]
    for bad in ([0.35], [float("nan")], []):
        with pytest.raises(OffsetError):
            offset.logic_levels(bad, 0.7)


# -----------------------------------------------------------------------------
# Residual with hysteresis
# -----------------------------------------------------------------------------

def hysteresis_sweeps(offset_volts, hysteresis, gain=5.0, span=25e-3, step=0.5e-3):
    """Up and down sweeps of a comparator with a hysteresis band about its offset."""
    up = np.arange(-span, span + step / 2, step)
    down = up[::-1]
    rising = offset_volts + hysteresis / 2
    falling = offset_volts - hysteresis / 2
    return (up, gain * (up - rising)), (down, gain * (down - falling))


def test_residual_takes_the_worse_edge_of_the_band():
    up, down = hysteresis_sweeps(2e-3, 1e-3)
    assert offset.residual(up, down, 0.0) == (pytest.approx(2.5e-3), False)
    up, down = hysteresis_sweeps(-2e-3, 1e-3)
    assert offset.residual(up, down, 0.0) == (pytest.approx(-2.5e-3), False)
    # a sampler flip of 10 mV through a gain of 5 moves the threshold 2 mV up
    up, down = hysteresis_sweeps(0.0, 0.0)
    assert offset.residual(up, down, 10e-3) == (pytest.approx(2e-3), False)
    assert offset.residual(up, down, -10e-3) == (pytest.approx(-2e-3), False)


def test_threshold_beyond_the_sweep_is_its_end_and_flagged():
    up, down = hysteresis_sweeps(30e-3, 0.0)
    assert offset.residual(up, down, 0.0) == (pytest.approx(25e-3), True)
    # a latched comparator that never falls back within the downward sweep
    up, down = hysteresis_sweeps(0.0, 0.0)
    latched = (down[0], np.full(down[0].size, 0.2))
    assert offset.residual(up, latched, 0.0) == (pytest.approx(-25e-3), True)
    assert offset.sweep_threshold(*up, 0.0) == (pytest.approx(0.0, abs=1e-12), False)
    with pytest.raises(OffsetError):
        offset.residual((up[0], up[1][:5]), down, 0.0)


def test_common_mode_is_read_where_the_output_is_balanced():
    inputs = np.array([-1.0, 0.0, 1.0, 2.0])
    assert offset.common_mode_at(inputs, [-0.2, -0.05, 0.1, 0.3], [1.0, 2.0, 3.0, 4.0]) == 2.0


def test_crossing_interpolates_and_fails_without_one():
    x = np.linspace(0.0, 1.0, 11)
    assert offset.crossing(x, 2.0 * x - 0.5) == pytest.approx(0.25)
    assert offset.crossing(x, 1.5 - 2.0 * x) == pytest.approx(0.75)
    assert offset.crossing(x, x, level=0.35) == pytest.approx(0.35)
    with pytest.raises(OffsetError):
        offset.crossing(x, x + 1.0)
    with pytest.raises(OffsetError):
        offset.crossing(x, x[:5])


def test_path_starts_each_group_in_cal_and_moves_between_segments():
    points, ranges, starts = offset.path(
        [[("raw", 0.175, -0.03, 0.03, 120)], [("low_up", 0.13, -0.025, 0.025, 100)]],
        (0.175, 0.0), 0.01)
    assert points[0] == (0.0, 0.175, 0.0, 1.0, 0.0)
    assert points[1] == pytest.approx((0.4, 0.175, 0.0, 1.0, 1.0))
    assert points[2] == pytest.approx((0.5, 0.175, 0.0, 0.0, 1.0))
    assert points[3] == pytest.approx((0.6, 0.175, -0.03, 0.0, 1.0))
    assert ranges["raw"] == pytest.approx((0.6, 1.8))
    assert starts == pytest.approx([0.0, 1.9])
    assert ranges["low_up"] == pytest.approx((2.5, 3.5))
    positions = np.arange(0.0, 3.505, 0.01)
    inputs, = offset.segment(positions, [positions * 2], ranges["low_up"], 0.01)
    assert inputs[0] == pytest.approx(5.0) and inputs.size == 101
    with pytest.raises(OffsetError):
        offset.segment(positions, [positions], (5.0, 6.0), 0.01)
    assert offset.pwl_expression(points, 3, "p").startswith("pwl(v(p), 0, 1, 0.4, 1, 0.5, 0")


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def test_worst_is_the_largest_magnitude_in_either_order():
    assert offset.worst_magnitude([1.0, -3.0, 2.0]) == -3.0
    assert offset.worst_magnitude([2.0, -3.0, 1.0]) == -3.0
    assert offset.worst_magnitude([0.5, 2.0]) == 2.0
    assert offset.worst_magnitude([2.0, 0.5]) == 2.0
    for bad in ([], [float("nan"), 1.0]):
        with pytest.raises(OffsetError):
            offset.worst_magnitude(bad)


def test_sample_sigma_known_answer():
    assert offset.sample_sigma([1.0, 2.0, 3.0, 4.0]) == pytest.approx(1.2909944)
    assert offset.sample_sigma([2.0, 4.0, 6.0, 8.0]) == pytest.approx(2.5819889)
    with pytest.raises(OffsetError):
        offset.sample_sigma([1.0])


def test_impedance_error_in_both_orders():
    assert offset.impedance_error_pct([44.0, 38.0]) == pytest.approx(10.0)
    assert offset.impedance_error_pct([38.0, 44.0]) == pytest.approx(10.0)
    assert offset.impedance_error_pct([36.0, 41.0]) == pytest.approx(-10.0)
    assert offset.impedance_error_pct([20.0, 40.0]) == pytest.approx(-50.0)
    for bad in ([], [0.0, 40.0], [-40.0]):
        with pytest.raises(OffsetError):
            offset.impedance_error_pct(bad)


# -----------------------------------------------------------------------------
# Decks and logs
# -----------------------------------------------------------------------------

PREDRV_PORTS = (["din", "oe", "odt"] + [f"pu[{k}]" for k in range(6, -1, -1)]
                + [f"pd[{k}]" for k in range(5, -1, -1)] + [f"pug[{k}]" for k in range(7, -1, -1)]
                + [f"pdg[{k}]" for k in range(6, -1, -1)] + ["vdd", "vss"])


def test_static_predriver_follows_the_documented_gates():
    text = offset.predrv_static(PREDRV_PORTS)
    assert text.startswith(".subckt predrv_dc din oe odt pu6 ")
    assert "Bpug0 pug0 vss V = v(vdd,vss)*(v(din,vss)/v(vdd,vss))*(v(oe,vss)/v(vdd,vss))\n" in text
    assert "*(v(pu2,vss)/v(vdd,vss))" in text.split("Bpug3 ")[1].split("\n")[0]
    assert "(v(odt,vss)/v(vdd,vss))" in text.split("Bpdg0 ")[1].split("\n")[0]
    with pytest.raises(OffsetError):
        offset.predrv_static(["din", "oe", "vdd", "vss"])


LEVEL_WITH_PREDRV = """\
.subckt predrv_Xpre a b vdd vss
N1 a b vss vss nmos_lvt l=20e-9 nfin=1
.ends
.subckt top_mc a b vdd vss
Xpre a b vdd vss predrv_Xpre
Xcomp a b vdd vss pair_Xcomp
R1 a b 1k
.ends
"""


def test_static_level_swaps_predrivers_and_drops_named_instances():
    text = offset.static_level(LEVEL_WITH_PREDRV, "top_mc", "top_dc", drop=("Xcomp",))
    assert text.startswith(".subckt top_dc a b vdd vss")
    assert "Xpre a b vdd vss predrv_dc" in text
    assert "Xcomp" not in text and "R1 a b 1k" in text
    with pytest.raises(OffsetError):
        offset.static_level(LEVEL_WITH_PREDRV, "top_mc", "top_dc", drop=("Xnokit",))
    with pytest.raises(OffsetError):
        offset.static_level(LEVEL_WITH_PREDRV, "nokit_mc", "top_dc")


def test_front_end_leaves_out_the_drivers_of_its_outputs():
    cell = (".subckt buf a c m vdd vss\nN1 c a vss vss nmos_lvt nfin=1\n"
            "N2 m c vdd vdd pmos_lvt nfin=1\n.ends\n")
    text = offset.front_end(cell, "buf", "buf_front", ("m",))
    assert "N1 c a" in text and "N2" not in text and text.startswith(".subckt buf_front")
    with pytest.raises(OffsetError):
        offset.front_end(cell, "buf", "buf_front", ("nokit",))


def test_printed_values_fail_when_missing_repeated_or_garbled():
    text = "ngspice 3 -> print out_diff\nout_diff = -1.25e-03\nop2.out_mode = 1.0e-01\n"
    assert offset.printed(text, ["out_diff", "out_mode"]) == pytest.approx(
        {"out_diff": -1.25e-3, "out_mode": 0.1})
    with pytest.raises(OffsetError):
        offset.printed(text, ["q_end"])
    with pytest.raises(OffsetError):
        offset.printed(text + "out_diff = 2e-3\n", ["out_diff"])
    with pytest.raises(OffsetError):
        offset.printed("out_diff = nan\n", ["out_diff"])
    with pytest.raises(OffsetError):
        offset.printed("out_diff = 1.2.3\n", ["out_diff"])


def test_nodesets_skip_device_nodes_and_refuse_an_empty_print():
    lines = offset.nodesets("vdd = 7.0e-01\nn.xc.n1#t = 1.0e-01\nvdd#branch = 1e-3\n"
                            "xc.sa = 4.2e-01\n")
    assert lines == [".nodeset v(vdd)=7.000000e-01", ".nodeset v(xc.sa)=4.200000e-01"]
    with pytest.raises(OffsetError):
        offset.nodesets("ngspice 2 -> print all\n")
    with pytest.raises(OffsetError):
        offset.nodesets("vdd = x\n")


def test_read_sweep_takes_either_direction_and_refuses_a_bad_file(tmp_path):
    wave = tmp_path / "sweep.txt"
    wave.write_text("0.02 0.1 0.02 0.3\n0.01 0.2 0.01 0.4\n")
    inputs, data = offset.read_sweep(wave, 2)
    assert list(inputs) == [0.02, 0.01] and list(data[:, 1]) == [0.3, 0.4]
    with pytest.raises(OffsetError):
        offset.read_sweep(tmp_path / "nowhere.txt", 2)
    wave.write_text("0.02 0.1 0.02 0.3\n0.03 0.2 0.03 0.4\n0.01 0.2 0.01 0.4\n")
    with pytest.raises(OffsetError):
        offset.read_sweep(wave, 2)
    wave.write_text("0.02 0.1 0.02\n0.01 0.2 0.01\n")
    with pytest.raises(OffsetError):
        offset.read_sweep(wave, 2)
    wave.write_text("0.02 0.1 0.02 nan\n0.01 0.2 0.01 0.4\n")
    with pytest.raises(OffsetError):
        offset.read_sweep(wave, 2)


def test_session_fails_on_an_ngspice_error(tmp_path):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    deck = "* divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 3k\n.end\n"
    with offset.Session(deck, tmp_path, "divider") as session:
        assert session.values(["op", "let half = v(b)"], ["half"])["half"] == pytest.approx(0.75)
        with pytest.raises(OffsetError):
            session.values(["print nokit_vector"], ["nokit_vector"])


# -----------------------------------------------------------------------------
# Bench figures over seeds
# -----------------------------------------------------------------------------

def load_bench():
    import importlib.util
    path = Path(__file__).resolve().parent.parent / "bench" / "offset.py"
    spec = importlib.util.spec_from_file_location("offset_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def seed_result(raw, dq, dqs, pull_up, pull_down, beyond=False):
    residuals = {("vcal", "rise"): (dq[0], False), ("bottom", "fall"): (dq[1], beyond)}
    return {"dq": {"raw": raw, "residuals": residuals},
            "dqs": {"residual": dqs, "beyond": False},
            "zq": {"ohms": {"pu": pull_up, "pd": pull_down}}}


def test_bench_figures_take_the_worst_seed_in_either_order():
    bench = load_bench()
    first = seed_result(1e-3, (2e-3, -6e-3), 1e-3, 38.0, 41.0)
    second = seed_result(-3e-3, (4e-3, 1e-3), -2.5e-3, 40.0, 44.8)
    for results in ([first, second], [second, first]):
        values = bench.figures(results)
        assert values["worst_mv"] == pytest.approx(6.0)
        assert values["strobe_worst_mv"] == pytest.approx(2.5)
        assert values["zq_error_pct"] == pytest.approx(12.0)
        assert values["raw_sigma_mv"] == pytest.approx(2.8284271)
        assert values["seeds"] == 2
    assert bench.beyond_sweep(seed_result(0.0, (1e-3, -25e-3), 0.0, 40.0, 40.0, True)) == 1


def test_bench_figures_fail_on_a_missing_value():
    bench = load_bench()
    broken = seed_result(1e-3, (2e-3, float("nan")), 1e-3, 38.0, 41.0)
    with pytest.raises(OffsetError):
        bench.figures([broken, seed_result(0.0, (1e-3, 1e-3), 0.0, 40.0, 40.0)])
    with pytest.raises(OffsetError):
        bench.figures([seed_result(0.0, (1e-3, 1e-3), 0.0, 40.0, 40.0)])


def test_session_names_a_failed_operating_point(tmp_path):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    # two ideal sources in parallel at different levels have no solution
    deck = "* clash\nV1 a 0 1\nV2 a 0 2\nR1 a 0 1k\n.end\n"
    with offset.Session(deck, tmp_path, "clash") as session:
        with pytest.raises(offset.OperatingPointError):
            session.run(["op"])


def test_bench_refuses_node_voltages_outside_the_rails():
    bench = load_bench()
    assert list(bench.physical([0.1, 0.7], 0.7, "sweep")) == [0.1, 0.7]
    for bad in ([0.1, 1.46e24], [0.1, float("nan")], [-1.5]):
        with pytest.raises(OffsetError):
            bench.physical(bad, 0.7, "sweep")


# -----------------------------------------------------------------------------
# dqs_buf sweep from the other end
# -----------------------------------------------------------------------------

def offset_bench():
    import importlib.util
    path = Path(__file__).resolve().parent.parent / "bench/offset.py"
    spec = importlib.util.spec_from_file_location("offset_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


class SweepSession:
    """Writes a wrdata file for each dc sweep, with c - cb = x - trip, or
    rails-breaking values on the directions listed as bad."""

    def __init__(self, trip, bad):
        self.trip, self.bad, self.directions = trip, bad, []

    def run(self, lines):
        start, stop, step = (float(word) for word in lines[1].split()[2:5])
        wave = lines[2].split()[1]
        direction = 1 if step > 0 else -1
        self.directions.append(direction)
        inputs = np.arange(start, stop + step / 2, step)
        c = inputs - self.trip
        if direction in self.bad:
            c = c - 30.0
        np.savetxt(wave, np.column_stack([inputs, c, inputs, np.zeros_like(inputs)]))


def buffer_with(tmp_path, trip, bad):
    module = offset_bench()
    buffer = object.__new__(module.Buffer)
    buffer.vdd, buffer.folder, buffer.name, buffer.sweeps = 0.7, tmp_path, "buffer", 0
    buffer.session = SweepSession(trip, bad)
    return buffer


def test_buffer_trip_from_either_end(tmp_path):
    buffer = buffer_with(tmp_path, 3e-3, bad=())
    assert buffer.trip(0.1) == pytest.approx(3e-3, abs=1e-5)
    assert buffer.session.directions == [1]

    buffer = buffer_with(tmp_path, -7e-3, bad=(1,))
    assert buffer.trip(0.1) == pytest.approx(-7e-3, abs=1e-5)
    assert buffer.session.directions == [1, -1]


def test_buffer_off_the_rails_both_ways_fails(tmp_path):
    buffer = buffer_with(tmp_path, 3e-3, bad=(1, -1))
    with pytest.raises(OffsetError):
        buffer.trip(0.1)
