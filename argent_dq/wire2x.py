# =============================================================================
# wire2x.py : every bench rerun with the wire load doubled
# =============================================================================

import argparse
import csv
import math
import os
import re
import shlex
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from argent_dq import spice

CONFIG = "signoff/argent_dq.toml"
FACTOR = 2.0
COLUMNS = ["row", "where", "value", "unit", "netlist"]
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
PARAM_CWIRE = re.compile(r"^\s*\.param\b[^\n]*?\bcwire\s*=\s*([^\s]+)", re.M | re.I)
INCLUDE = re.compile(r"^\s*\.include\s+\"?([^\s\"]+)", re.M | re.I)
USES_CWIRE = re.compile(r"\{[^}\n]*\bcwire\b[^}\n]*\}", re.I)
UNMEASURED = re.compile(r"^row (\w+), not measured: (.*)$", re.M)


class StudyError(RuntimeError):
    pass


def number(text):
    """A SPICE number such as 3e-16 or 0.3f."""
    text = text.strip().lower()
    try:
        return float(text)
    except ValueError:
        pass
    match = re.fullmatch(r"([-+0-9.e]+)([fpnum])", text)
    if not match:
        raise StudyError(f"not a number: '{text}'")
    return float(match.group(1)) * SUFFIX[match.group(2)]


def same(a, b):
    return math.isclose(a, b, rel_tol=1e-6)


# -----------------------------------------------------------------------------
# Configuration and limits
# -----------------------------------------------------------------------------

@dataclass
class Row:
    name: str
    bench: str
    unit: str
    low: float | None
    high: float | None
    stretch: bool
    corners: list

    def meets(self, value):
        if value is None or not math.isfinite(value):
            return False
        return ((self.low is None or value >= self.low)
                and (self.high is None or value <= self.high))

    def limit(self):
        if self.low is None and self.high is None:
            return "none"
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g}"
        return f">= {self.low:g}" if self.low is not None else f"<= {self.high:g}"


@dataclass
class Setup:
    corners: dict      # corner name to its own cwire
    benches: dict      # bench name to True when no corner bears on it
    rows: list


def load(config):
    """Corners, benches and rows of a configuration and the files it includes."""
    config = Path(config)
    root = spice.ROOT
    try:
        with open(config, "rb") as handle:
            top = tomllib.load(handle)
        includes = top.get("include", [])
        parts = [top]
        for name in [includes] if isinstance(includes, str) else includes:
            with open(root / name, "rb") as handle:
                parts.append(tomllib.load(handle))
    except (OSError, tomllib.TOMLDecodeError) as exc:
        raise StudyError(f"configuration {config}: {exc}") from exc

    corners = {}
    for part in parts:
        for corner in part.get("corner", []):
            if "cwire" not in corner.get("params", {}):
                raise StudyError(f"corner {corner['name']} has no cwire")
            corners[corner["name"]] = number(str(corner["params"]["cwire"]))
    benches = {bench["name"]: "no_corners" in bench
               for part in parts for bench in part.get("bench", [])}
    if not corners or not benches:
        raise StudyError(f"configuration {config} names no corner or no bench")

    rows = []
    for part in parts:
        for spec in part.get("spec", []):
            bench = spec["figure"].split(".", 1)[0]
            row = Row(spec["name"], bench, spec.get("unit", ""), spec.get("min"),
                      spec.get("max"), bool(spec.get("stretch")),
                      list(spec.get("corners", corners)))
            strange = [name for name in row.corners if name not in corners]
            if strange:
                raise StudyError(f"row {row.name} names unknown corners {', '.join(strange)}")
            rows.append(row)
    return Setup(corners, benches, rows)


# -----------------------------------------------------------------------------
# Sign-off figures
# -----------------------------------------------------------------------------

def read_values(path, setup, factor):
    """Figures of a values.csv of signoff, keyed by (row, corner).

    Every entry must be at the corner's own cwire times factor, and a file
    that can't be read whole is refused."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"missing values file {path}")
    rows = {row.name: row for row in setup.rows}
    found = {}
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != COLUMNS:
        raise StudyError(f"{path}: header is not {','.join(COLUMNS)}")
    if len(lines) == 1:
        raise StudyError(f"{path}: no figures")

    for line_number, line in enumerate(lines[1:], start=2):
        where = f"{path}:{line_number}"
        if len(line) != len(COLUMNS):
            raise StudyError(f"{where}: {len(line)} fields, not {len(COLUMNS)}")
        name, place, text, unit, _ = line
        if name not in rows:
            raise StudyError(f"{where}: row {name} is not in the configuration")
        if unit != rows[name].unit:
            raise StudyError(f"{where}: unit {unit}, the row has {rows[name].unit}")
        words = place.split()
        if not words or words[0] not in setup.corners:
            raise StudyError(f"{where}: no known corner in '{place}'")
        corner, params = words[0], {}
        for word in words[1:]:
            key, _, value = word.partition("=")
            if key != "cwire" or not value:
                raise StudyError(f"{where}: '{word}' is not a cwire setting")
            params[key] = number(value)
        wanted = factor * setup.corners[corner]
        given = params.get("cwire", setup.corners[corner])
        if not same(given, wanted) or (factor != 1 and "cwire" not in params):
            raise StudyError(f"{where}: cwire {given:g}, the study wants {wanted:g}")
        try:
            value = float(text)
        except ValueError as exc:
            raise StudyError(f"{where}: value '{text}' is not a number") from exc
        if (name, corner) in found and found[(name, corner)] != value:
            raise StudyError(f"{where}: {name} at {corner} given twice")
        found[(name, corner)] = value
    return found


# -----------------------------------------------------------------------------
# Wire load in the decks
# -----------------------------------------------------------------------------

@dataclass
class Decks:
    loaded: int = 0      # decks that use {cwire} at the asked value
    higher: int = 0      # decks at more, such as a bench's own doubling step
    problems: list = field(default_factory=list)


def wire_decks(folder, asked):
    """Count the decks that ngspice ran with {cwire}, and refuse any at less
    than the asked value, because that bench ignored the corner it was given."""
    decks = Decks()
    for deck in sorted(Path(folder).rglob("*")):
        if deck.suffix not in (".cir", ".sp") or not deck.is_file():
            continue
        text = deck.read_text(errors="replace")
        for name in INCLUDE.findall(text):
            included = deck.parent / name
            if not name.startswith("/") and included.is_file():
                text += "\n" + included.read_text(errors="replace")
        if not USES_CWIRE.search(text):
            continue
        values = [number(value) for value in PARAM_CWIRE.findall(text)]
        if not values:
            decks.problems.append(f"{deck}: uses cwire but sets no value")
        elif min(values) < asked and not same(min(values), asked):
            decks.problems.append(f"{deck}: cwire {min(values):g}, asked {asked:g}")
        elif max(values) > asked and not same(max(values), asked):
            decks.higher += 1
        else:
            decks.loaded += 1
    return decks


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

@dataclass
class Job:
    bench: str
    corner: str | None     # None for a bench that no corner bears on
    factor: float
    folder: Path
    cwire: float
    cpu_minutes: float = 0.0
    values: dict = field(default_factory=dict)
    unmeasured: dict = field(default_factory=dict)
    decks: Decks = field(default_factory=Decks)
    error: str = ""

    @property
    def label(self):
        return f"{self.bench} {self.corner or 'once'} {self.factor:g}x"


def command(job, config):
    line = ["signoff", "sim", "-j", "1", str(config), job.bench, "--out", str(job.folder)]
    if job.corner:
        line += ["--corner", job.corner]
    if job.factor != 1:
        line.append(f"--at=cwire={job.cwire:.6g}")
    return line


def run(job, config, setup):
    """One signoff sim, with its own CPU time from wait4."""
    job.folder.parent.mkdir(parents=True, exist_ok=True)
    log = job.folder.parent / f"{job.folder.name}.log"
    with open(log, "w") as handle:
        process = subprocess.Popen(command(job, config), cwd=spice.ROOT, stdout=handle,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    job.cpu_minutes = (usage.ru_utime + usage.ru_stime) / 60

    # signoff sim also exits 1 when a row misses its limit, so the exit code
    # alone can't tell a missed row from a run that failed.
    text = log.read_text(errors="replace")
    job.unmeasured = dict(UNMEASURED.findall(text))
    try:
        job.values = read_values(job.folder / "spec/values.csv", setup, job.factor)
    except StudyError as exc:
        tail = (text.strip().splitlines() or ["no output"])[-1]
        job.error = f"{exc}; signoff sim exit {process.returncode}: {tail} (log {log})"
        return job
    job.decks = wire_decks(job.folder / "spec", job.cwire)
    if job.decks.problems:
        job.error = "; ".join(job.decks.problems[:3])
    return job


def plan(setup, benches, corners, work, baseline):
    jobs = []
    for bench in benches:
        rows = [row for row in setup.rows if row.bench == bench]
        wanted = [c for c in setup.corners if any(c in row.corners for row in rows)]
        if setup.benches[bench]:
            places = [None] if wanted else []
            wanted = wanted[:1]
        else:
            places = [c for c in wanted if c in corners]
        for place in places:
            cwire = setup.corners[place or wanted[0]]
            for factor in ([FACTOR] if baseline else [1.0, FACTOR]):
                folder = Path(work) / bench / f"{place or 'once'}_{factor:g}x"
                jobs.append(Job(bench, place, factor, folder, factor * cwire))
    return jobs


# -----------------------------------------------------------------------------
# Comparison
# -----------------------------------------------------------------------------

@dataclass
class Line:
    row: Row
    corner: str
    single: float | None
    double: float | None

    @property
    def change(self):
        if self.single is None or self.double is None:
            return None
        return self.double - self.single

    @property
    def change_pct(self):
        if self.change is None or self.single == 0:
            return None
        return 100 * self.change / abs(self.single)

    def verdict(self, value):
        if value is None:
            return "not printed" if self.row.stretch else "missing"
        if self.row.low is None and self.row.high is None:
            return "no limit"
        return "meets" if self.row.meets(value) else "MISSES"

    @property
    def newly_missed(self):
        return self.verdict(self.single) == "meets" and self.verdict(self.double) == "MISSES"


def compare(setup, jobs, single, double):
    """Lines of every row of the benches run, and the problems that leave
    the study incomplete: a failed run, or a gating figure missing at 1x or 2x."""
    problems = [f"{job.label}: {job.error}" for job in jobs if job.error]
    places = {}
    for job in jobs:
        places.setdefault(job.bench, set()).add(job.corner)
    failed = {(job.bench, job.corner) for job in jobs if job.error}
    lines = []
    for row in [row for bench in places for row in setup.rows if row.bench == bench]:
        for corner in row.corners:
            if corner not in places[row.bench] and None not in places[row.bench]:
                continue
            line = Line(row, corner, single.get((row.name, corner)),
                        double.get((row.name, corner)))
            lines.append(line)
            if row.stretch or (row.bench, corner) in failed or (row.bench, None) in failed:
                continue
            for scale, value in (("1x", line.single), ("2x", line.double)):
                if value is None:
                    reason = next((job.unmeasured[row.name] for job in jobs
                                   if job.bench == row.bench and job.corner in (corner, None)
                                   and f"{job.factor:g}x" == scale
                                   and row.name in job.unmeasured), "")
                    problems.append(f"{row.name} at {corner}: no figure at {scale}"
                                    + (f", {reason}" if reason else ""))
    return lines, problems


# -----------------------------------------------------------------------------
# Record
# -----------------------------------------------------------------------------

def figure(value):
    return "" if value is None else f"{value:.4g}"


def render(setup, benches, jobs, lines, problems, invocation, baseline, left_out):
    doubled = sorted({f"{job.cwire:.3g}" for job in jobs if job.factor != 1})
    own = sorted({f"{value:.3g}" for value in setup.corners.values()})
    cpu = sum(job.cpu_minutes for job in jobs)
    text = ["# Wire-load study", "",
            "Generated by argent_dq/wire2x.py, do not edit. Command, from the project root:", "",
            f"    {invocation}", ""]
    if left_out:
        text += ["This is a partial study. " + " ".join(left_out), ""]
    source = (f"the sign-off figures in {baseline}" if baseline
              else "signoff sim runs at the corner's own cwire")
    text += [f"The benches below were run by signoff sim with cwire at "
             f"{', '.join(doubled) or 'none'} F in place of the corners' {', '.join(own)} F. "
             f"The 1x figures are {source}. "
             f"The runs took {cpu:.1f} CPU minutes.", ""]

    text += ["## 1 Benches", "",
             "The table gives the corners run and the decks that ngspice ran with a {cwire} "
             "load at the doubled value. A bench with none takes no wire load.", "",
             "| Bench | Corners | Decks with cwire at 2x | Decks at a higher cwire "
             "| CPU minutes 1x | CPU minutes 2x |",
             "|---|---|---|---|---|---|"]
    for bench in benches:
        runs = [job for job in jobs if job.bench == bench]
        twice = [job for job in runs if job.factor != 1]
        corners = ", ".join(dict.fromkeys(job.corner or "once" for job in runs)) or "none, no row"
        loaded = sum(job.decks.loaded for job in twice)
        higher = sum(job.decks.higher for job in twice)
        minutes = [f"{sum(job.cpu_minutes for job in runs if (job.factor != 1) == flag):.1f}"
                   if any((job.factor != 1) == flag for job in runs) else ""
                   for flag in (False, True)]
        text.append(f"| {bench} | {corners} | {loaded if loaded else 'none'} | {higher} "
                    f"| {minutes[0]} | {minutes[1]} |")
    text.append("")

    text += ["## 2 Rows", "",
             "Each row of those benches is listed at each corner where it is judged. The change is "
             "the 2x figure less the 1x figure.", "",
             "| Row | Corner | 1x | 2x | Change | Change (%) | Unit | Limit | At 1x | At 2x |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for line in lines:
        limit = line.row.limit() + (" (stretch)" if line.row.stretch else "")
        text.append(f"| {line.row.name} | {line.corner} | {figure(line.single)} "
                    f"| {figure(line.double)} | {figure(line.change)} "
                    f"| {'' if line.change_pct is None else f'{line.change_pct:+.2f}'} "
                    f"| {line.row.unit} | {limit} | {line.verdict(line.single)} "
                    f"| {line.verdict(line.double)} |")
    text.append("")

    missed = [line for line in lines if line.verdict(line.double) == "MISSES"]
    newly = [line for line in lines if line.newly_missed]
    text += ["## 3 Result", ""]
    if not missed:
        text.append("Every row figure that has a limit meets it at 2x.")
    else:
        text.append(f"{len(missed)} of {len(lines)} row figures miss their limit at 2x, and "
                    f"{len(newly)} of those meet it at 1x"
                    + (": " + ", ".join(f"{line.row.name} at {line.corner}" for line in newly)
                       if newly else "") + ".")
    if problems:
        text += ["", "The study is incomplete. These runs failed or left figures out:", ""]
        text += [f"- {problem}" for problem in problems]
    return "\n".join(text) + "\n"


def write_values(path, lines):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["row", "corner", "value_1x", "value_2x", "unit", "limit", "at_2x"])
        for line in lines:
            writer.writerow([line.row.name, line.corner, figure(line.single),
                             figure(line.double), line.row.unit, line.row.limit(),
                             line.verdict(line.double)])


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Every bench rerun with cwire doubled")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--baseline", help="values.csv of a full signoff run for the 1x figures; "
                                           "without it the 1x runs are made too")
    parser.add_argument("--bench", action="append", help="these benches only")
    parser.add_argument("--corner", action="append", help="these corners only, commas allowed")
    parser.add_argument("--jobs", type=int, default=3, help="signoff sim runs side by side")
    parser.add_argument("--out", default="runs/wire2x")
    parser.add_argument("--work", default="build/wire2x")
    argv = sys.argv[1:] if argv is None else argv
    args = parser.parse_args(argv)
    invocation = " ".join(["build/venv/bin/python -m argent_dq.wire2x"]
                          + [shlex.quote(a) for a in argv])

    try:
        setup = load(spice.ROOT / args.config)
        benches = args.bench or list(setup.benches)
        unknown = [name for name in benches if name not in setup.benches]
        corners = [c for text in args.corner or [] for c in text.split(",") if c] or list(
            setup.corners)
        unknown += [name for name in corners if name not in setup.corners]
        if unknown:
            raise StudyError(f"not in {args.config}: {', '.join(unknown)}")
        single = read_values(spice.ROOT / args.baseline, setup, 1.0) if args.baseline else {}
    except StudyError as exc:
        print(f"wire2x: {exc}", file=sys.stderr)
        return 1

    left_out = []
    if set(benches) != set(setup.benches):
        left_out.append("Benches not run: " + ", ".join(
            name for name in setup.benches if name not in benches) + ".")
    if set(corners) != set(setup.corners):
        left_out.append("Corners not run: " + ", ".join(
            name for name in setup.corners if name not in corners) + ".")

    work = (spice.ROOT / args.work).resolve()
    jobs = plan(setup, benches, corners, work, args.baseline)
    for job in jobs:
        print(f"{job.label}: " + " ".join(command(job, args.config)), flush=True)

    def one(job):
        try:
            run(job, args.config, setup)
        except (OSError, StudyError) as exc:
            job.error = str(exc)
        print(f"{job.label}: {job.error or 'done'}, {job.cpu_minutes:.1f} CPU minutes",
              flush=True)
        return job

    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        list(pool.map(one, jobs))

    double = {}
    for job in jobs:
        (double if job.factor != 1 else single).update(job.values)
    lines, problems = compare(setup, jobs, single, double)
    out = spice.ROOT / args.out
    out.mkdir(parents=True, exist_ok=True)
    (out / "table.md").write_text(render(setup, benches, jobs, lines, problems, invocation,
                                         args.baseline, left_out))
    write_values(out / "values.csv", lines)
    for problem in problems:
        print(f"wire2x: {problem}", file=sys.stderr)
    print(f"cpu_minutes = {sum(job.cpu_minutes for job in jobs):.1f}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
