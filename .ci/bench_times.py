# =============================================================================
# bench_times.py : time table of the sign-off bench runs
# =============================================================================

import json
import sys
from pathlib import Path


def wall_from_folders(spec):
    """Seconds from the first to the last file written in each run folder.

    Every bench runs one thread per ngspice, so for a bench that starts one
    ngspice at a time this is close to its processor time."""
    found = {}
    for folder in sorted(path for path in spec.glob("*/*") if path.is_dir()):
        stamps = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file()]
        if stamps:
            found[(folder.parent.name, folder.name)] = max(stamps) - min(stamps)
    return found


def main(out, table):
    out, table = Path(out), Path(table)
    report_path = out / "report.json"
    if not report_path.is_file():
        print(f"no {report_path}", file=sys.stderr)
        return 1
    report = json.loads(report_path.read_text())

    # signoff's report.json gives wall seconds per check and no processor time.
    times = wall_from_folders(out / "spec")
    lines = [f"Bench run times of {report.get('name', out.name)}, from file times in the run folders",
             f"{'bench':<14} {'point':<24} {'wall s':>8}"]
    for (bench, point), seconds in sorted(times.items()):
        lines.append(f"{bench:<14} {point:<24} {seconds:8.0f}")
    total = sum(times.values())
    lines.append(f"{'total':<14} {'':<24} {total:8.0f}")
    lines += ["", f"{'check':<14} {'wall s':>8}"]
    for name, check in report.get("checks", {}).items():
        if "seconds" in check:
            lines.append(f"{name:<14} {check['seconds']:8.0f}")
    table.write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: bench_times.py SIGNOFF_OUT TABLE", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(*sys.argv[1:]))
