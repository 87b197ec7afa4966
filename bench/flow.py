#!/usr/bin/env python3
# =============================================================================
# flow.py : stock OpenROAD flow of the logic, slack and violations
# =============================================================================

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from argent_dq import flow  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="Stock ORFS flow of the logic, once for each set "
                                     "of inputs")
    parser.add_argument("--work", type=Path, default=Path("build/flow"),
                        help="work folder, relative to the current directory")
    arguments = parser.parse_args()

    try:
        result = flow.run_once(arguments.work)
    except (flow.FlowError, OSError) as exc:
        print(f"flow failed: {exc}", file=sys.stderr)
        return 1

    # Steps and corners
    print(f"work folder: {result['work']}")
    if result["reused"]:
        print(f"a flow run of the same inputs (digest {result['digest'][:16]}) had finished in"
              " this folder, so its reports are read again; its CPU and wall minutes are"
              " that run's")
    else:
        print(f"flow run from clean on inputs of digest {result['digest'][:16]}")
    for step, (cpu, wall) in result["steps"].items():
        print(f"  step {step:<28} {cpu / 60.0:7.2f} CPU min {wall / 60.0:7.2f} wall min")
    for corner, figures in result["slack"].items():
        print(f"  corner {corner:<5} setup {figures['setup_ps']:9.2f} ps   "
              f"hold {figures['hold_ps']:9.2f} ps")
    setup, setup_corner = result["worst"]["setup_ps"]
    hold, hold_corner = result["worst"]["hold_ps"]
    print(f"worst setup at {setup_corner}, worst hold at {hold_corner}")

    print(f"setup_slack_ps = {setup:.2f}")
    print(f"hold_slack_ps = {hold:.2f}")
    print(f"route_violations = {result['route_violations']}")
    print(f"instances = {result['instances']}")
    print(f"cpu_minutes = {result['cpu_minutes']:.1f}")
    print(f"wall_minutes = {result['wall_minutes']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
