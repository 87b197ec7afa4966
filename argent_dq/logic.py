# =============================================================================
# logic.py : Icarus runs of the SystemVerilog logic
# =============================================================================

import os
import re
import subprocess
import tempfile
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "logic/rtl"
TESTBENCHES = {
    "main": ("argent_dq_tb.sv", None),
    "trim": ("argent_dq_trim_tb.sv", ["argent_dq_search.sv"]),
    "prbs": ("argent_dq_prbs_tb.sv", ["argent_dq_prbs_gen.sv", "argent_dq_prbs_check.sv"]),
}

SCENARIOS = ("normal", "short_line", "short_line_top", "polarity_normal", "polarity_inverted",
             "offsets_positive", "offsets_negative", "sampler_split", "sampler_beyond_range",
             "zq_chop", "rzq_open", "rzq_short", "trim_beyond_range", "no_strobe", "duty_late",
             "duty_early", "duty_beyond_range")

ERROR_FLAGS = {"zq_trim_end": 0, "zq_pullup_ends": 1, "zq_pulldown_ends": 2,
               "rx_trim_end": 3, "read_timeout": 4, "no_eye": 5, "no_marker": 6, "duty_edge": 7}
TIMEOUT_FLAGS = (1 << ERROR_FLAGS["read_timeout"]) | (1 << ERROR_FLAGS["no_marker"])
TRIM_ERROR_SHIFT = 8        # trim error word above the 8-bit error word in code_error
TRIM_ERROR_BITS = 29

# Bits of the trim error word that name the duty loop's failed step, each set
# with the duty edge flag of the error word
DUTY_FLAGS = {"rising_run": 26, "early_edge": 27, "late_edge": 28}

VALUE_LINE = re.compile(r"^(?P<name>[a-z_][a-z0-9_]*) = (?P<value>-?\d+)$")

COMPILING = threading.Lock()


class LogicError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Compiling and running
# -----------------------------------------------------------------------------

def compile_bench(folder, bench="main"):
    """Compile one testbench into folder, once per folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    top, sources = TESTBENCHES[bench]
    output = folder / f"{bench}.vvp"
    with COMPILING:
        if output.exists():
            return output
        files = [ROOT / "logic/tb" / top]
        files += [RTL / name for name in sources] if sources else sorted(RTL.glob("*.sv"))
        partial = folder / f"{bench}.vvp.partial"
        command = ["iverilog", "-g2012", "-o", str(partial)] + [str(path) for path in files]
        try:
            done = subprocess.run(command, capture_output=True, text=True)
        except OSError as exc:
            raise LogicError(f"iverilog did not run: {exc}") from exc
        (folder / f"{bench}.compile.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0 or not partial.exists():
            partial.unlink(missing_ok=True)
            raise LogicError(f"iverilog failed on {bench}:\n{done.stdout}{done.stderr}")
        partial.replace(output)
    return output


def simulate(program, plusargs, folder, name):
    """Run one compiled bench; an Icarus or bench error, or no end line, raises."""
    folder = Path(folder)
    command = ["vvp", "-n", str(program)] + [f"+{key}={value}" for key, value in plusargs.items()]
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except OSError as exc:
        raise LogicError(f"vvp did not finish {name}: {exc}") from exc
    text = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(text)
    if done.returncode != 0:
        raise LogicError(f"vvp exit {done.returncode} in {name}; see {folder / name}.log")
    problem = re.search(r"^(.*(bench error|table error|VVP ERROR|VVP error|internal error).*)$",
                        text, re.M)
    if problem:
        raise LogicError(f"{name}: {problem.group(1).strip()}")
    return text


# -----------------------------------------------------------------------------
# Parsing
# -----------------------------------------------------------------------------

def parse_values(text, prefix="code"):
    """NAME = integer lines with the given prefix; a garbled one raises."""
    values = {}
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith(f"{prefix} "):
            continue
        match = VALUE_LINE.match(line[len(prefix) + 1:])
        if not match:
            raise LogicError(f"garbled line '{line}'")
        values[match.group("name")] = int(match.group("value"))
    return values


def codes_from(text):
    """The codes dict of one training run; a missing code raises."""
    values = parse_values(text, "code")
    names = (["zq_trim", "pu", "pd", "vref", "delay", "inv", "duty", "error", "trim_error"]
             + [f"trim{k}" for k in range(9)] + [f"sampler_trim{k}" for k in range(16)]
             + [f"lag{k}" for k in range(8)])
    missing = [name for name in names if name not in values]
    if missing:
        raise LogicError(f"training printed no code {', '.join(missing)}")
    ranges = {"zq_trim": 64, "pu": 128, "pd": 64, "vref": 64, "delay": 128, "inv": 2,
              "error": 256, "trim_error": 1 << TRIM_ERROR_BITS}
    if not -64 <= values["duty"] < 64:
        raise LogicError(f"code duty = {values['duty']} out of range -64..63")
    ranges.update({f"trim{k}": 64 for k in range(9)})
    ranges.update({f"sampler_trim{k}": 32 for k in range(16)})
    ranges.update({f"lag{k}": 16 for k in range(8)})
    for name, limit in ranges.items():
        if not 0 <= values[name] < limit:
            raise LogicError(f"code {name} = {values[name]} out of range 0..{limit - 1}")
    return {
        "zq_trim": values["zq_trim"], "pu": values["pu"], "pd": values["pd"],
        "trim": [values[f"trim{k}"] for k in range(9)],
        "sampler_trim": [values[f"sampler_trim{k}"] for k in range(16)],
        "vref": values["vref"], "delay": values["delay"], "inv": values["inv"],
        "duty": values["duty"],
        "lag": [values[f"lag{k}"] for k in range(8)],
        "error": values["error"],
        "trim_error": values["trim_error"],
    }


def code_error(codes):
    """Error word and trim error word of a run as one integer, 0 when every loop ended clean."""
    words = {name: codes.get(name) for name in ("error", "trim_error")}
    for name, value in words.items():
        if value is None or int(value) != value or value < 0:
            raise LogicError(f"run left no valid {name} word ({value})")
    if words["error"] >= 1 << TRIM_ERROR_SHIFT:
        raise LogicError(f"error word {words['error']} wider than {TRIM_ERROR_SHIFT} bits")
    return int(words["error"]) | int(words["trim_error"]) << TRIM_ERROR_SHIFT


def duty_flags(codes):
    """Names of the duty loop's failed steps in a run's codes; a mismatch with the error word raises."""
    names = [name for name, bit in DUTY_FLAGS.items() if codes["trim_error"] >> bit & 1]
    if bool(names) != bool(codes["error"] >> ERROR_FLAGS["duty_edge"] & 1):
        raise LogicError(f"duty edge flag {codes['error'] >> ERROR_FLAGS['duty_edge'] & 1} "
                         f"disagrees with the duty loop's steps {names or 'none'}")
    return names


def scenario_result(name, text):
    """Checks, failures and misses of one scenario; a missing total raises."""
    totals = {}
    for key in ("checks", "failures"):
        match = re.search(rf"^scenario {re.escape(name)} {key} = (\S+)$", text, re.M)
        if not match or not re.fullmatch(r"\d+", match.group(1)):
            raise LogicError(f"scenario {name} printed no {key} count")
        totals[key] = int(match.group(1))
    if not re.search(rf"^scenario {re.escape(name)} end$", text, re.M):
        raise LogicError(f"scenario {name} did not reach its end")
    misses = re.findall(r"^check (\S+) MISS (.*)$", text, re.M)
    passes = re.findall(r"^check (\S+) ok$", text, re.M)
    if len(misses) != totals["failures"] or len(misses) + len(passes) != totals["checks"]:
        raise LogicError(f"scenario {name}: check lines disagree with its totals")
    return {"name": name, "checks": totals["checks"], "failures": totals["failures"],
            "misses": misses}


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def run_scenario(name, tables_folder, work_folder):
    program = compile_bench(work_folder)
    text = simulate(program, {"tables": Path(tables_folder).resolve(), "scenario": name},
                    work_folder, f"scenario_{name}")
    return text


def training_codes(text):
    """Codes of a training run, refused after a time-out or an unfinished sequence."""
    codes = codes_from(text)
    if codes["error"] & TIMEOUT_FLAGS:
        raise LogicError(f"training timed out, error flags {codes['error']:#04x}")
    if not re.search(r"^check finished ok$", text, re.M):
        raise LogicError("training sequence did not finish")
    return codes


def train(tables_folder, work_folder):
    """Calibration and read training on the tables, as the codes the logic left."""
    return training_codes(run_scenario("train", tables_folder, work_folder))


def zq_values(text, ranges):
    """Codes of a ZQ-only run by name, each checked against its range."""
    values = parse_values(text, "code")
    missing = [name for name in ranges if name not in values]
    if missing:
        raise LogicError(f"ZQ run printed no code {', '.join(missing)}")
    for name, limit in ranges.items():
        if not 0 <= values[name] < limit:
            raise LogicError(f"code {name} = {values[name]} out of range 0..{limit - 1}")
    return values


def zq_codes(text):
    """zq_trim, pu and pd of a ZQ-only run, refused on an error flag or a missed check."""
    values = zq_values(text, {"zq_trim": 64, "pu": 128, "pd": 64, "error": 256})
    result = scenario_result("zq", text)
    if result["failures"]:
        raise LogicError("ZQ run missed " + "; ".join(f"{check}: {reason}"
                                                      for check, reason in result["misses"]))
    if values["error"]:
        raise LogicError(f"ZQ calibration ended with error flags {values['error']:#04x}")
    return {name: values[name] for name in ("zq_trim", "pu", "pd")}


def zq_flagged(text):
    """zq_trim, pu, pd and both error words of a ZQ-only run, kept when the loop flagged.

    A flagged run misses its pass check and may miss its table checks; misses
    with no flag raised, or a garbled run, still raise.
    """
    ranges = {"zq_trim": 64, "pu": 128, "pd": 64, "error": 256, "trim_error": 1 << TRIM_ERROR_BITS}
    values = zq_values(text, ranges)
    result = scenario_result("zq", text)
    codes = {name: values[name] for name in ranges}
    if result["failures"] and not code_error(codes):
        raise LogicError("ZQ run missed " + "; ".join(f"{check}: {reason}"
                                                      for check, reason in result["misses"]))
    return codes


def zq_calibrate_flagged(tables_folder, work_folder):
    return zq_flagged(run_scenario("zq", tables_folder, Path(work_folder).resolve()))


def zq_calibrate(tables_folder, work_folder):
    """The ZQ step of the sequence alone, on meta, the ZQ node tables and the trim table."""
    return zq_codes(run_scenario("zq", tables_folder, Path(work_folder).resolve()))


def trim_search(decisions, work_folder):
    """Code the logic's trim loop settles on for 64 decisions by unsigned pattern."""
    decisions = [int(value) for value in decisions]
    if len(decisions) != 64 or any(value not in (0, 1) for value in decisions):
        raise LogicError("trim_search needs 64 decisions of 0 or 1")
    folder = Path(work_folder)
    program = compile_bench(folder, "trim")

    # Calls may share a folder from several threads, so each has its own files
    handle, name = tempfile.mkstemp(prefix="decisions_", suffix=".mem", dir=folder)
    with os.fdopen(handle, "w") as stream:
        stream.write("\n".join(str(value) for value in decisions) + "\n")
    path = Path(name)
    text = simulate(program, {"decisions": path.resolve()}, folder, f"trim_{path.stem}")
    values = parse_values(text, "code")
    if "trim" not in values or "trim_error" not in values:
        raise LogicError("trim search printed no code")
    if not 0 <= values["trim"] < 64:
        raise LogicError(f"trim code {values['trim']} out of range")
    return values["trim"]


def sampler_trim_search(decisions, work_folder):
    """Code the logic's sampler loop settles on for 32 decisions by 5-bit pattern.

    The sampler loop runs on a comparator's 6-bit search, each sampler code
    spanning two search codes, so the search settles on twice the sampler code.
    """
    decisions = [int(value) for value in decisions]
    if len(decisions) != 32 or any(value not in (0, 1) for value in decisions):
        raise LogicError("sampler_trim_search needs 32 decisions of 0 or 1")
    return trim_search([decisions[pattern >> 1] for pattern in range(64)], work_folder) >> 1


def reset_figures(text):
    values = {}
    for name in ("reset_unknown_bits", "reset_checked_bits"):
        match = re.search(rf"^{name} = (\S+)$", text, re.M)
        if not match or not re.fullmatch(r"\d+", match.group(1)):
            raise LogicError(f"reset test printed no {name}")
        values[name] = int(match.group(1))
    return values


# -----------------------------------------------------------------------------
# Synthesis
# -----------------------------------------------------------------------------

CELLS_LINE = re.compile(r"^\s+(\d+) cells$", re.M)


def synth_cells(text):
    """Cell count of the top in a Yosys stat log; a log without one raises."""
    counts = CELLS_LINE.findall(text)
    if not counts or "End of script" not in text:
        raise LogicError("Yosys log holds no finished stat of the top")
    return int(counts[-1])


def synthesise(folder):
    """Generic Yosys synthesis of the RTL, as make logic-synth runs it; the cell count."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sources = " ".join(str(path) for path in sorted(RTL.glob("*.sv")))
    script = (f"read_slang -D SYNTHESIS {sources} --top argent_dq_logic; "
              "synth -top argent_dq_logic; stat")
    try:
        done = subprocess.run(["yosys", "-p", script], capture_output=True, text=True)
    except OSError as exc:
        raise LogicError(f"yosys did not run: {exc}") from exc
    text = done.stdout + done.stderr
    (folder / "synth.log").write_text(text)
    if done.returncode != 0:
        raise LogicError(f"yosys exit {done.returncode}; see {folder / 'synth.log'}")
    return synth_cells(text)


def run_all(tables_folder, work_folder, names=SCENARIOS, jobs=2):
    """Every scenario and the reset test; results in scenario order."""
    work_folder = Path(work_folder)
    compile_bench(work_folder)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        texts = list(pool.map(lambda name: run_scenario(name, tables_folder, work_folder),
                              ("reset",) + tuple(names)))
    reset = reset_figures(texts[0])
    results = [scenario_result(name, text) for name, text in zip(("reset",) + tuple(names), texts)]
    return results, reset, dict(zip(names, texts[1:]))
