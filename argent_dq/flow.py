# =============================================================================
# flow.py : stock ORFS run of the logic and its reports
# =============================================================================

import fcntl
import hashlib
import json
import math
import os
import re
import resource
import shutil
import subprocess
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "logic/flow/config.mk"
SLACK_SCRIPT = ROOT / "logic/flow/final_slack.tcl"
DESIGN = "argent_dq_logic"
VARIANT = "base"
CORNERS = ("slow", "fast")
STAGES = ("synth", "floorplan", "place", "cts", "grt")

# Detailed routing runs on eight threads. Its database came out the same on
# four and eight (runs/flow), while global placement's can depend on the
# count, so the stages before it keep config.mk's four.
ROUTE_THREADS = 8

# Inputs of the flow in the project, and the record of a finished run
FLOW_INPUTS = ("logic/rtl", "logic/flow")
STAMP = "inputs.json"

SLACK_LINE = re.compile(r"^slack (?P<name>[a-z_]+) = (?P<value>\S+)\s*$", re.MULTILINE)
VIOLATION_LINE = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (?P<count>\d+)\.?\s*$",
                            re.MULTILINE)
CPU_LINE = re.compile(r"^Elapsed time: (?P<elapsed>[0-9:.]+)\[h:\]min:sec\. "
                      r"CPU time: user (?P<user>[0-9.]+) sys (?P<system>[0-9.]+)", re.MULTILINE)

# A slack beyond this means OpenSTA found no constrained path.
SLACK_BOUND_PS = 1.0e6


class FlowError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Report parsing
# -----------------------------------------------------------------------------

def parse_slack(text, corner):
    """Figures of final_slack.tcl at one corner, slacks in ps."""
    values = {match["name"]: match["value"] for match in SLACK_LINE.finditer(text)}
    if values.get("corner") != corner:
        raise FlowError(f"slack report of corner {corner} names corner {values.get('corner')}")

    figures = {}
    for name in ("setup_ps", "hold_ps"):
        if name not in values:
            raise FlowError(f"slack report of corner {corner} has no {name}")
        try:
            value = float(values[name])
        except ValueError:
            raise FlowError(f"slack report of corner {corner}: {name} = {values[name]}") from None
        if not math.isfinite(value) or abs(value) >= SLACK_BOUND_PS:
            raise FlowError(f"slack report of corner {corner}: {name} = {values[name]}, "
                            "no constrained path")
        figures[name] = value

    for name in ("clocks", "instances"):
        if not re.fullmatch(r"\d+", values.get(name, "")):
            raise FlowError(f"slack report of corner {corner}: {name} = {values.get(name)}")
        figures[name] = int(values[name])
    if figures["clocks"] == 0:
        raise FlowError(f"slack report of corner {corner} has no clock")
    return figures


def read_slack(path, corner):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"no slack report {path}")
    return parse_slack(path.read_text(errors="replace"), corner)


def worst_slack(by_corner):
    """Worst setup and hold slack over every corner, with the corner of each."""
    missing = [corner for corner in CORNERS if corner not in by_corner]
    if missing:
        raise FlowError(f"no slack at corner {', '.join(missing)}")
    worst = {}
    for name in ("setup_ps", "hold_ps"):
        corner = min(CORNERS, key=lambda key: by_corner[key][name])
        worst[name] = (by_corner[corner][name], corner)
    return worst


def parse_route_violations(text):
    """Violations left after the last detailed-routing pass."""
    counts = VIOLATION_LINE.findall(text)
    if not counts:
        raise FlowError("detailed-routing log reports no violation count")
    return int(counts[-1])


def read_route_violations(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"no detailed-routing log {path}")
    return parse_route_violations(path.read_text(errors="replace"))


def parse_step_cpu(text):
    """CPU and wall seconds of one flow step from its log."""
    match = CPU_LINE.search(text)
    if match is None:
        raise FlowError("step log has no CPU time line")
    wall = 0.0
    for field in match["elapsed"].split(":"):
        wall = wall * 60.0 + float(field)
    return float(match["user"]) + float(match["system"]), wall


# -----------------------------------------------------------------------------
# Running
# -----------------------------------------------------------------------------

def folders(work):
    work = Path(work)
    return {name: work / name / "asap7" / DESIGN / VARIANT
            for name in ("logs", "reports", "results")}


def make_command(work, *targets):
    return ["make", "-C", os.environ.get("FLOW_HOME", "/opt/orfs/flow"),
            f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={Path(work).resolve()}",
            f"FLOW_VARIANT={VARIANT}", *targets]


def run_make(command, log_path, environment=None):
    with open(log_path, "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT,
                                env=environment, check=False)
    if result.returncode != 0:
        raise FlowError(f"{' '.join(command[3:])} failed with exit code {result.returncode}, "
                        f"see {log_path}")


def children_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(work):
    """Whole flow from clean in work, then slack at each corner on the final database."""
    work = Path(work).resolve()
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    paths = folders(work)

    started_cpu = children_cpu_seconds()
    started_wall = time.monotonic()

    # Flow to global routing, then detailed routing to the final database
    run_make(make_command(work, *STAGES), work / "make.log")
    final_targets = (paths["logs"] / "6_report.log", paths["results"] / "6_final.sdc")
    run_make(make_command(work, f"NUM_CORES={ROUTE_THREADS}", "route", *map(str, final_targets)),
             work / "make_route.log")

    # Slack at each corner
    by_corner = {}
    for corner in CORNERS:
        environment = dict(os.environ, SLACK_CORNER=corner)
        log_path = work / f"slack_{corner}.log"
        run_make(make_command(work, "run", f"RUN_SCRIPT={SLACK_SCRIPT}",
                              f"RUN_LOG_NAME_STEM=slack_{corner}"), log_path, environment)
        by_corner[corner] = read_slack(log_path, corner)

    cpu_seconds = children_cpu_seconds() - started_cpu
    wall_seconds = time.monotonic() - started_wall
    result = collect(work, by_corner)
    result.update(cpu_minutes=cpu_seconds / 60.0, wall_minutes=wall_seconds / 60.0)
    return result


def collect(work, by_corner=None):
    """Slack, violations and step times of a finished run in work."""
    work = Path(work).resolve()
    paths = folders(work)
    if by_corner is None:
        by_corner = {corner: read_slack(work / f"slack_{corner}.log", corner)
                     for corner in CORNERS}

    steps = {}
    for log_path in sorted(paths["logs"].glob("[1-6]_*.log")):
        if log_path.name.endswith(".tmp.log"):
            continue
        try:
            steps[log_path.stem] = parse_step_cpu(log_path.read_text(errors="replace"))
        except FlowError:
            continue

    return {
        "slack": by_corner,
        "worst": worst_slack(by_corner),
        "route_violations": read_route_violations(paths["logs"] / "5_2_route.log"),
        "instances": by_corner["slow"]["instances"],
        "steps": steps,
        "work": work,
    }


# -----------------------------------------------------------------------------
# One run for each set of inputs
# -----------------------------------------------------------------------------

def inputs_digest(root=ROOT, flow_home=None):
    """SHA-256 over every file of the flow's inputs in the project, the flow's own
    code and the ORFS installation it runs."""
    flow_home = flow_home or os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    root = Path(root)
    files = [path for folder in FLOW_INPUTS for path in sorted((root / folder).rglob("*"))
             if path.is_file()]
    if not files:
        raise FlowError(f"no flow inputs under {root}")
    digest = hashlib.sha256()
    for path in files + [root / "argent_dq/flow.py"]:
        digest.update(str(path.relative_to(root)).encode() + b"\0")
        digest.update(path.read_bytes())
    digest.update(f"{Path(flow_home).resolve()} {ROUTE_THREADS}".encode())
    return digest.hexdigest()


def recorded_run(work, digest):
    """CPU and wall minutes of a finished run of these inputs in work, or None."""
    stamp = Path(work) / STAMP
    try:
        record = json.loads(stamp.read_text())
    except (OSError, ValueError):
        return None
    if not isinstance(record, dict) or record.get("digest") != digest:
        return None
    try:
        return float(record["cpu_minutes"]), float(record["wall_minutes"])
    except (KeyError, TypeError, ValueError):
        return None


def run_once(work, root=ROOT, runner=None):
    """The flow's figures for the present inputs.

    A run of the same inputs that finished in work is read again; otherwise the
    flow runs from clean. A lock beside work makes a second caller wait for a
    run in progress, so CI can start the flow while the benches start.
    """
    runner = runner or run
    work = Path(work).resolve()
    work.parent.mkdir(parents=True, exist_ok=True)
    with open(work.parent / f"{work.name}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        digest = inputs_digest(root)
        recorded = recorded_run(work, digest)
        if recorded is not None:
            result = collect(work)
            result.update(cpu_minutes=recorded[0], wall_minutes=recorded[1], reused=True,
                          digest=digest)
            return result
        result = runner(work)
        (Path(work) / STAMP).write_text(json.dumps(
            {"digest": digest, "cpu_minutes": result["cpu_minutes"],
             "wall_minutes": result["wall_minutes"]}))
        result.update(reused=False, digest=digest)
        return result
