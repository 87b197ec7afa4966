# =============================================================================
# crossed.py : block benches at the crossed corners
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

import numpy as np

from argent_dq import legs, spice

# -----------------------------------------------------------------------------
# Crossings
# -----------------------------------------------------------------------------
# Each crossing starts from a locked corner and moves the supply or the passive
# spread to the other end of its range.

CROSSINGS = {
    "ss_cold_hv": ("ss_cold", {"vdd": 0.735}),
    "ss_hot_hv":  ("ss_hot",  {"vdd": 0.735}),
    "ff_hot_lv":  ("ff_hot",  {"vdd": 0.665}),
    "ff_cold_lv": ("ff_cold", {"vdd": 0.665}),
    "ss_cold_rc": ("ss_cold", {"rscale": 0.8, "cscale": 0.8}),
    "ss_hot_rc":  ("ss_hot",  {"rscale": 0.8, "cscale": 0.8}),
    "ff_hot_rc":  ("ff_hot",  {"rscale": 1.2, "cscale": 1.2}),
    "ff_cold_rc": ("ff_cold", {"rscale": 1.2, "cscale": 1.2}),
}

HYSTERESIS_DECK = spice.ROOT / "runs/rx_comp_hysteresis_tt/rx_comp_hysteresis_tt.spice"

# Driver limits: the specification's 40 ohm +-10 % after calibration, and the
# R6 span for six segments (full code at most 36 ohm, base alone at least 44).
DRIVER_OHM = (36.0, 44.0)
FULL_MAX_SIX = legs.FULL_MAX_OHM / legs.SEGMENTS
BASE_MIN_SIX = legs.BASE_MIN_OHM / legs.SEGMENTS

# Comparator full-gain window that read training searches (R1, R12)
VREF_WINDOW = (0.13, 0.22)
VREF_STEP_RATIO = 0.00303     # of vddq, the 0.302 % tap step of vref_dac
HYSTERESIS_MAX_MV = 1.0


def corner_of(crossing):
    base, changes = CROSSINGS[crossing]
    corner = dict(spice.corners()[base])
    corner["params"] = dict(corner["params"])
    for key, value in changes.items():
        if key == "vdd":
            corner["vdd"] = value
        else:
            corner["params"][key] = value
    return corner


def header(crossing):
    corner = corner_of(crossing)
    model = spice.PDK_ROOT / f"asap7/models/ngspice/7nm_{corner['process'].upper()}.pm"
    lines = [f"* {crossing}: {corner['process']}, {corner['vdd']} V, {corner['temp']} C",
             f".include {model}", f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    lines += [f".param {key}={value}" for key, value in corner["params"].items()]
    return "\n".join(lines) + "\n"


def describe(crossing):
    corner = corner_of(crossing)
    params = corner["params"]
    return (f"{corner['process']} {corner['temp']:g} C {corner['vdd']:.3f} V "
            f"rscale {params['rscale']:g} cscale {params['cscale']:g}")


class Row:
    def __init__(self, crossing, bench, figure, value, unit, low=None, high=None, source=""):
        self.crossing, self.bench, self.figure = crossing, bench, figure
        self.value, self.unit, self.low, self.high, self.source = value, unit, low, high, source

    @property
    def meets(self):
        if self.value is None or not np.isfinite(self.value):
            return False
        return ((self.low is None or self.value >= self.low)
                and (self.high is None or self.value <= self.high))

    def limit(self):
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g}"
        return f">= {self.low:g}" if self.low is not None else f"<= {self.high:g}"


# -----------------------------------------------------------------------------
# Benches
# -----------------------------------------------------------------------------

def bench_legs(crossing, folder):
    table = legs.leg_impedance(header(crossing), spice.cells_netlist(["predrv", "drv_leg"]),
                               folder, range(1 << legs.PU_BITS), range(1 << legs.PD_BITS))
    rows = []
    for leg, name, full in (("pu", "pullup", (1 << legs.PU_BITS) - 1),
                            ("pd", "pulldown", (1 << legs.PD_BITS) - 1)):
        code = legs.nearest_code(table[leg])
        rows += [Row(crossing, "legs", f"{name}_ohm (code {code})", table[f"{leg}_six"][code], "ohm",
                     *DRIVER_OHM, "specification"),
                 Row(crossing, "legs", f"{name}_full_ohm", table[f"{leg}_six"][full], "ohm",
                     None, FULL_MAX_SIX, "R6"),
                 Row(crossing, "legs", f"{name}_base_ohm", table[f"{leg}_six"][0], "ohm",
                     BASE_MIN_SIX, None, "R6")]
    return rows


def bench_vref(crossing, folder):
    head = header(crossing)
    vdd = spice.corner_value(head, "vdd")
    lines = ["* vref_dac against code", head, spice.cells_netlist(["vref_dac"]),
             f"Vvddq vddq 0 {vdd}", "Vvss vss 0 0"]
    lines += [f"Rc{bit} cs{bit} c{bit} 100" for bit in range(6)]
    lines += [f"Vc{bit} cs{bit} 0 0" for bit in range(6)]
    lines.append("Xvref " + " ".join(f"c{bit}" for bit in reversed(range(6)))
                 + " vref vcal vddq vss vref_dac")
    steps = []
    for code in range(64):
        steps += [f"alter vc{bit} dc={vdd if code >> bit & 1 else 0}" for bit in range(6)]
        steps += ["op", f"let vref_{code} = v(vref)", f"print vref_{code}"]
    steps += ["let vcal_dc = v(vcal)", "print vcal_dc"]
    log = spice.run("\n".join(lines) + "\n" + spice.control(steps) + ".end\n", folder, "vref")
    found = spice.measures(log, [f"vref_{code}" for code in range(64)] + ["vcal_dc"])
    table = np.array([found[f"vref_{code}"] for code in range(64)])
    steps_v = np.diff(table)
    return [Row(crossing, "vref", "vref_code0_v", table[0], "V", None, VREF_WINDOW[0], "R12"),
            Row(crossing, "vref", "vref_code63_v", table[-1], "V", VREF_WINDOW[1], None, "R12"),
            Row(crossing, "vref", "vref_step_min_mv", 1e3 * steps_v.min(), "mV", 0.0, None, "monotonic"),
            Row(crossing, "vref", "vref_step_max_mv", 1e3 * steps_v.max(), "mV", None,
                1e3 * VREF_STEP_RATIO * vdd, "tap step"),
            Row(crossing, "vref", "vcal_error_mv", 1e3 * (found["vcal_dc"] - vdd / 4), "mV",
                -1.0, 1.0, "vddq/4")]


def hysteresis_deck(crossing):
    """The recorded tt deck with the crossing's corner lines in place of its own."""
    text = HYSTERESIS_DECK.read_text()
    corner = re.compile(r"^(\.include\s+\S*7nm_\w+\.pm|\.temp\s.*|\.param\s+vdd=.*)$", re.M)
    if len(corner.findall(text)) != 3:
        raise spice.SpiceError(f"{HYSTERESIS_DECK}: corner lines not found")
    text = corner.sub("", text)
    text = text.replace("* corner\n", "* corner\n" + header(crossing), 1)
    netlist = spice.ROOT / "build/netlist/rx_comp.spice"
    if not netlist.is_file():
        raise spice.SpiceError(f"missing netlist {netlist}; run make netlist")
    return re.sub(r"^\.include\s+\S*build/netlist/rx_comp\.spice$", f".include {netlist}", text,
                  flags=re.M)


def bench_hysteresis(crossing, folder):
    log = spice.run(hysteresis_deck(crossing), folder, "hysteresis", timeout=3600)
    found = spice.measures(log, ["up_mv", "down_mv", "hysteresis_mv"])
    return [Row(crossing, "hysteresis", "up_mv", found["up_mv"], "mV", -10.0, 10.0, "inside ramp"),
            Row(crossing, "hysteresis", "hysteresis_mv", found["hysteresis_mv"], "mV", None,
                HYSTERESIS_MAX_MV, "specification")]


ROW_LINE = re.compile(r"^row (\w+), ([\w ]+): ([-+0-9.eE]+) (\S+) \(([^)]*)\)", re.M)


def signoff_rows(text, crossing, name):
    """Rows that signoff sim judged, with their limits, from its printout."""
    rows = []
    for row, _, value, unit, limit in ROW_LINE.findall(text):
        low = re.search(r"at least ([-+0-9.eE]+)", limit)
        high = re.search(r"at most ([-+0-9.eE]+)", limit)
        if not (low or high):
            raise spice.SpiceError(f"row {row}: no limit in '{limit}'")
        rows.append(Row(crossing, name, row, float(value), unit,
                        float(low.group(1)) if low else None,
                        float(high.group(1)) if high else None, "specification"))
    if not rows:
        raise spice.SpiceError(f"signoff sim {name} at {crossing} judged no row")
    return rows


def limit_rows(name):
    """(row, figure, unit, min, max) of every locked row on a figure of this bench."""
    with open(spice.LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    rows = [(row["name"], row["figure"].split(".", 1)[1], row.get("unit", ""), row.get("min"),
             row.get("max"))
            for row in table.get("spec", []) if row.get("figure", "").startswith(f"{name}.")
            and not row.get("stretch")]
    if not rows:
        raise spice.SpiceError(f"no locked row on bench {name}")
    return rows


def _signoff_sim(name, corner, folder, at=()):
    command = ["signoff", "sim", "-j", "1", "signoff/argent_dq.toml", name, "--corner", corner,
               "--out", str(folder)]
    command += [f"--at={key}={value}" for key, value in at]
    done = subprocess.run(command, cwd=spice.ROOT, capture_output=True, text=True)
    Path(folder).mkdir(parents=True, exist_ok=True)
    (Path(folder) / "signoff.txt").write_text(done.stdout + done.stderr)
    return done.stdout + done.stderr


def _deck_at_passives(name, crossing, folder):
    """A deck bench whose text never names rscale or cscale, which signoff then
    refuses to sweep. signoff writes its deck at the locked corner, the
    crossing's passive spread replaces that corner's in every .param line,
    and ngspice runs the deck where signoff left it."""
    base, changes = CROSSINGS[crossing]
    text = _signoff_sim(name, base, Path(folder) / "locked")
    decks = sorted((Path(folder) / "locked" / "spec" / name).glob("*/run.sp"))
    if len(decks) != 1:
        raise spice.SpiceError(f"signoff sim {name} at {base} left no deck: {text.strip()[-200:]}")
    deck = decks[0].read_text()
    for key, value in changes.items():
        deck, count = re.subn(rf"^(\.param\s+{key}\s*=\s*)\S+", rf"\g<1>{value}", deck,
                              flags=re.M | re.I)
        if count == 0:
            raise spice.SpiceError(f"{decks[0]}: no .param {key} line")
    # signoff loads the device models through its own .spiceinit, which
    # ngspice reads from the folder where it starts.
    init = Path(folder) / "locked" / "spice" / ".spiceinit"
    if not init.is_file():
        raise spice.SpiceError(f"signoff left no {init}")
    (decks[0].parent / ".spiceinit").write_text(init.read_text())
    log = spice.run(deck, decks[0].parent, "crossed", timeout=3600)
    rows = []
    for row, figure, unit, low, high in limit_rows(name):
        value = spice.measures(log, [figure])[figure]
        rows.append(Row(crossing, name, row, value, unit, low, high, "specification"))
    return rows


def bench_signoff(name):
    """A bench of the sign-off configuration, run by signoff sim with --at."""
    def run(crossing, folder):
        base, changes = CROSSINGS[crossing]
        text = _signoff_sim(name, base, folder, changes.items())
        if re.search(r"never uses \{(rscale|cscale)\}", text):
            return _deck_at_passives(name, crossing, folder)
        return signoff_rows(text, crossing, name)
    return run


def bench_offset_seeds(count):
    """bench/offset.py on the first `count` mismatch seeds, outside signoff,
    with the crossed header handed over as signoff would hand it."""
    def run(crossing, folder):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        base, _ = CROSSINGS[crossing]
        given = folder / "header.spice"
        given.write_text(header(crossing))
        env = dict(os.environ, SIGNOFF_HEADER=str(given), SIGNOFF_CORNER=base,
                   SIGNOFF_DIR=str(folder))
        env.pop("SIGNOFF_NETLIST", None)
        done = subprocess.run([sys.executable, "bench/offset.py", "--corner", base, "--folder",
                               str(folder), "--seeds", str(count)],
                              cwd=spice.ROOT, env=env, capture_output=True, text=True)
        (folder / "offset.txt").write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            reason = (done.stderr.strip().splitlines() or ["no message"])[-1]
            raise spice.SpiceError(f"bench/offset.py exit {done.returncode}: {reason}")
        rows = []
        for row, figure, unit, low, high in limit_rows("offset"):
            if figure == "seeds":
                continue
            value = spice.measures(done.stdout, [figure])[figure]
            rows.append(Row(crossing, "offset", row, value, unit, low, high,
                            f"spec, {count} seeds"))
        return rows
    return run


BENCHES = {
    "legs": bench_legs,
    "vref": bench_vref,
    "hysteresis": bench_hysteresis,
}


# -----------------------------------------------------------------------------
# Record
# -----------------------------------------------------------------------------

def record(name, rows, failures, folder, command):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = [f"Bench {name} at the crossed corners", "",
            f"Command, from the project root: {command}", ""]
    for crossing in CROSSINGS:
        text.append(f"{crossing:<11} {describe(crossing)}")
    text += ["", f"{'crossing':<11} {'figure':<28} {'value':>9} {'unit':<4} {'limit':<14} "
             f"{'from':<13} verdict"]
    for row in rows:
        value = "none" if row.value is None else f"{row.value:9.4g}"
        text.append(f"{row.crossing:<11} {row.figure:<28} {value:>9} {row.unit:<4} "
                    f"{row.limit():<14} {row.source:<13} {'meets' if row.meets else 'MISSES'}")
    text.append("")
    for crossing, reason in failures:
        text.append(f"{crossing:<11} did not run: {reason}")
    missed = [row for row in rows if not row.meets]
    text.append(f"{len(rows)} figures, {len(missed)} missed, {len(failures)} runs failed")
    (folder / f"{name}.txt").write_text("\n".join(text) + "\n")
    return len(missed) + len(failures)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Block benches at the crossed corners")
    parser.add_argument("--out", default=str(spice.ROOT / "runs/crossed"))
    parser.add_argument("--work", default=str(spice.ROOT / "build/crossed"))
    parser.add_argument("--bench", action="append",
                        choices=sorted(BENCHES) + ["comparator", "offset", "strobe"])
    parser.add_argument("--crossing", action="append", choices=sorted(CROSSINGS))
    parser.add_argument("--offset-seeds", type=int,
                        help="run bench/offset.py directly on this many seeds")
    parser.add_argument("--jobs", type=int, default=1, help="crossings run side by side")
    argv = sys.argv[1:] if argv is None else argv
    args = parser.parse_args(argv)

    crossings = args.crossing or list(CROSSINGS)
    problems = 0
    for name in args.bench or sorted(BENCHES):
        if name == "offset" and args.offset_seeds:
            run = bench_offset_seeds(args.offset_seeds)
        else:
            run = BENCHES.get(name) or bench_signoff(name)

        def one(crossing):
            try:
                return crossing, run(crossing, Path(args.work).resolve() / name / crossing), None
            except (spice.SpiceError, OSError, ValueError) as exc:
                return crossing, [], str(exc).splitlines()[0]

        # The strobe bench runs two ngspice of its own.
        workers = 1 if name == "strobe" else max(1, args.jobs)
        rows, failures = [], []
        with ThreadPoolExecutor(max_workers=workers) as pool:
            for crossing, found, error in pool.map(one, crossings):
                if error:
                    failures.append((crossing, error))
                    print(f"{name} {crossing}: failed, {error}", flush=True)
                rows += found
                for row in found:
                    print(f"{name} {crossing} {row.figure} = {row.value:.4g} "
                          f"{'meets' if row.meets else 'MISSES'} {row.limit()}", flush=True)
        problems += record(name, rows, failures, args.out, " ".join(
            ["build/venv/bin/python -m argent_dq.crossed"] + [shlex.quote(a) for a in argv]))
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
