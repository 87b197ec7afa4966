# =============================================================================
# lane_10g.py : transistor read at 10 Gb/s, recorded under runs
# =============================================================================

import argparse
import os
import re
import shlex
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from argent_dq import rates, spice

BENCH   = "lane_10g"
FIGURE  = "read_errors"
RATE    = 10            # Gb/s
COMMAND = ["bench/lane.py", "--rate", str(RATE), "--read-only"]

# Figures copied from the bench into the record, with their units
SHOWN = (
    ("read_errors",            "bits"),
    ("read_bits",              "bits"),
    ("read_eye_mv",            "mV"),
    ("read_eye_ui",            "UI"),
    ("read_pad_eye_ui",        "UI"),
    ("read_pad_eye_mv",        "mV"),
    ("sample_offset_ps",       "ps"),
    ("sample_offset_rise_ps",  "ps"),
    ("sample_offset_fall_ps",  "ps"),
    ("read_capture_margin_ps", "ps"),
    ("model_read_eye_mv",      "mV"),
    ("model_read_eye_ui",      "UI"),
    ("model_read_height_error_pct", "%"),
    ("model_read_width_error_pct",  "%"),
    ("code_pu",                ""),
    ("code_pd",                ""),
    ("code_vref",              ""),
    ("vref_mv",                "mV"),
    ("code_delay",             ""),
    ("code_inv",               ""),
    ("code_trim_dq0",          ""),
    ("code_trim_dqs",          ""),
    ("code_error",             ""),
    ("ui_ps",                  "ps"),
)

FIGURE_LINE = re.compile(r"^([a-z_][a-z0-9_]*) = (\S+)$", re.M)


class RecordError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Locked row
# -----------------------------------------------------------------------------

def locked_row(limits=spice.LIMITS):
    """Corners and limit of the stretch row on lane_10g.read_errors."""
    with open(limits, "rb") as handle:
        table = tomllib.load(handle)
    rows = [row for row in table.get("spec", []) if row.get("figure") == f"{BENCH}.{FIGURE}"]
    if len(rows) != 1:
        raise RecordError(f"{limits} holds {len(rows)} rows on {BENCH}.{FIGURE}, not one")
    row = rows[0]
    if "max" not in row or not row.get("corners"):
        raise RecordError(f"row {row['name']} gives no max or no corners")
    return {"name": row["name"], "max": row["max"], "corners": list(row["corners"]),
            "stretch": bool(row.get("stretch"))}


# -----------------------------------------------------------------------------
# One corner
# -----------------------------------------------------------------------------

def environment(corner_name, folder):
    """What signoff hands a command bench: its header and cells files, the corner
    and its parameters, and the run folder."""
    corner = spice.corners()[corner_name]
    header = folder / "header.spice"
    cells = folder / "cells.spice"
    header.write_text(spice.header(corner_name))
    cells.write_text(spice.cells_netlist())
    told = {"corner": corner_name, "process": corner["process"], "vdd": corner["vdd"],
            "temp": corner["temp"], "seed": "", "dir": folder, "header": header,
            "netlist": cells}
    told.update(corner["params"])
    values = {f"SIGNOFF_{name.upper()}": str(value) for name, value in told.items()}
    return dict(os.environ, OPENBLAS_NUM_THREADS="1", **values)


def figures_of(text):
    found = {}
    for name, value in FIGURE_LINE.findall(text):
        try:
            found[name] = float(value)
        except ValueError as exc:
            raise RecordError(f"figure {name} = '{value}' is not a number") from exc
    return found


def run_corner(corner_name, work):
    """The bench at one corner, with its output, figures and CPU time."""
    folder = (Path(work) / corner_name).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    result = {"corner": corner_name, "folder": folder, "status": None, "cpu_minutes": 0.0,
              "stdout": "", "stderr": "", "figures": {}, "error": ""}
    try:
        env = environment(corner_name, folder)
        line = [sys.executable, *COMMAND, "--corner", corner_name, "--folder", str(folder)]
        with open(folder / "bench.out", "w") as out, open(folder / "bench.err", "w") as err:
            process = subprocess.Popen(line, cwd=spice.ROOT, env=env, stdout=out, stderr=err)
            _, status, usage = os.wait4(process.pid, 0)
        result["status"] = os.waitstatus_to_exitcode(status)
        result["cpu_minutes"] = (usage.ru_utime + usage.ru_stime) / 60
        result["stdout"] = (folder / "bench.out").read_text(errors="replace")
        result["stderr"] = (folder / "bench.err").read_text(errors="replace")
        result["figures"] = figures_of(result["stdout"])
    except (OSError, KeyError, RecordError, spice.SpiceError) as exc:
        result["error"] = f"{type(exc).__name__}: {exc}"
    return result


# -----------------------------------------------------------------------------
# Record
# -----------------------------------------------------------------------------

def commit():
    def git(*words):
        done = subprocess.run(["git", *words], cwd=spice.ROOT, capture_output=True, text=True)
        return done.stdout if done.returncode == 0 else ""

    head = git("rev-parse", "HEAD").strip() or "unknown"
    # Porcelain lines open with two status columns, the first often a space.
    changed = [line[3:] for line in git("status", "--porcelain").splitlines() if len(line) > 3]
    return head, [name for name in changed if not name.startswith("runs/")]


def verdict(result, row):
    """meets, MISSES or FAILED, and what happened."""
    figures = result["figures"]
    if result["error"]:
        return "FAILED", result["error"]
    if FIGURE not in figures:
        reason = (result["stderr"].strip().splitlines() or ["no message"])[-1]
        return "FAILED", f"bench exit {result['status']} before it printed {FIGURE}: {reason}"
    errors = figures[FIGURE]
    if result["status"] != 0:
        reason = (result["stderr"].strip().splitlines() or ["no message"])[-1]
        return "FAILED", f"bench exit {result['status']} after {FIGURE} = {errors:g}: {reason}"
    if errors <= row["max"]:
        return "meets", f"{errors:g} errors in {figures.get('read_bits', 0):g} compared bits"
    return "MISSES", f"{errors:g} errors in {figures.get('read_bits', 0):g} compared bits"


def render(result, row, invocation, head, changed):
    corner = spice.corners()[result["corner"]]
    params = " ".join(f"{key} {value}" for key, value in corner["params"].items())
    state, reason = verdict(result, row)
    rate = rates.rate(RATE)
    bench_line = " ".join(["build/venv/bin/python", *COMMAND, "--corner", result["corner"],
                           "--folder", str(result["folder"].relative_to(spice.ROOT))
                           if result["folder"].is_relative_to(spice.ROOT) else str(result["folder"])])
    text = [f"{BENCH} at {result['corner']}: PRBS7 read at {RATE} Gb/s on transistors",
            "",
            f"Command, from the project root: {invocation}",
            f"Commit: {head}" + (" with uncommitted changes to " + ", ".join(changed)
                                 if changed else ""),
            f"Bench: {bench_line}, with the SIGNOFF_ variables, header and cells files that "
            "signoff gives a command bench",
            f"Corner: {corner['process']} {corner['vdd']} V {corner['temp']} C {params}",
            f"Timing: UI {rate.ui * 1e12:g} ps, strobe {1e-9 / rate.strobe_period:g} GHz, "
            f"quarter-rate clocks {1e-9 / rate.quarter_period:g} GHz",
            "Netlists: schematic leaf cells with estimated wire loads (build/netlist), "
            "hierarchy from hier/",
            f"CPU minutes: {result['cpu_minutes']:.1f}, bench and its simulators",
            "",
            f"Row {row['name']} ({'stretch, ' if row['stretch'] else ''}{BENCH}.{FIGURE} "
            f"at most {row['max']:g}): {state}, {reason}",
            "",
            f"{'figure':<34} {'value':>10} unit"]
    for name, unit in SHOWN:
        if name in result["figures"]:
            text.append(f"{BENCH + '.' + name:<34} {result['figures'][name]:>10.4g} {unit}".rstrip())
        else:
            text.append(f"{BENCH + '.' + name:<34} {'not printed':>10}")
    text += ["", "Bench output:", ""] + [f"    {line}" for line in result["stdout"].splitlines()]
    text += ["", "Bench messages:", ""] + [f"    {line}" for line in result["stderr"].splitlines()]
    return "\n".join(text) + "\n", state


def main(argv=None):
    parser = argparse.ArgumentParser(description="Transistor read at 10 Gb/s, recorded")
    parser.add_argument("--corner", action="append", help="corners of the locked row by default")
    parser.add_argument("--out", default="runs/lane_10g")
    parser.add_argument("--work", default="build/lane_10g")
    parser.add_argument("--jobs", type=int, default=1, help="corners run side by side")
    argv = sys.argv[1:] if argv is None else argv
    args = parser.parse_args(argv)
    invocation = " ".join(["build/venv/bin/python -m argent_dq.lane_10g"]
                          + [shlex.quote(word) for word in argv])

    try:
        row = locked_row()
        corners = args.corner or row["corners"]
        unknown = [name for name in corners if name not in spice.corners()]
        if unknown:
            raise RecordError(f"unknown corners {', '.join(unknown)}")
    except (OSError, RecordError, tomllib.TOMLDecodeError) as exc:
        print(f"{BENCH}: {exc}", file=sys.stderr)
        return 1

    head, changed = commit()
    out = spice.ROOT / args.out
    out.mkdir(parents=True, exist_ok=True)
    work = spice.ROOT / args.work
    for name in corners:
        print(f"{BENCH} {name}: started", flush=True)

    failed = 0
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        for result in pool.map(lambda name: run_corner(name, work), corners):
            text, state = render(result, row, invocation, head, changed)
            (out / f"{result['corner']}.txt").write_text(text)
            failed += state == "FAILED"
            print(f"{BENCH} {result['corner']}: {state}, {verdict(result, row)[1]}, "
                  f"{result['cpu_minutes']:.1f} CPU minutes", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
