#!/usr/bin/env python3
# =============================================================================
# logic.py : self-checking logic bench on this run's model tables
# =============================================================================

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from argent_dq import logic, spice  # noqa: E402

# Four Icarus runs at once: the fault check runs this bench twice side by
# side at its end, when the other cores are mostly idle. LOGIC_JOBS in the
# environment sets fewer on a shared machine.
LOGIC_JOBS = int(os.environ.get("LOGIC_JOBS") or 4)


def model_tables(folder):
    """Block measurements at tt, the model and its tables, all made in this run."""
    from argent_dq import blocks, model, tables

    header_text = spice.header("tt")
    netlist_text = spice.cells_netlist()
    block_tables = blocks.measure(header_text, netlist_text, folder / "blocks")
    state = model.build(block_tables)
    return tables.write(state, folder / "tables")


def cpu_seconds():
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


def main():
    parser = argparse.ArgumentParser(description="Logic bench on this run's model tables")
    parser.add_argument("--folder", type=Path, default=None)
    parser.add_argument("--tables", type=Path, default=None,
                        help="existing tables folder, for work on the logic alone")
    arguments = parser.parse_args()
    folder = (arguments.folder or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/logic"))
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)

    started = cpu_seconds()
    try:
        tables_folder = arguments.tables.resolve() if arguments.tables else model_tables(folder)
        measured = cpu_seconds()
        results, reset, texts = logic.run_all(tables_folder, folder / "icarus", jobs=LOGIC_JOBS)
        codes = logic.codes_from(texts["normal"])
        simulated = cpu_seconds()
        cells = logic.synthesise(folder / "synth")
    except Exception as exc:  # every failure of a stage must fail the bench
        print(f"logic bench failed: {type(exc).__name__}: {exc}", file=sys.stderr)
        return 1

    # Scenarios
    failures = 0
    for result in results:
        failures += result["failures"]
        print(f"scenario {result['name']}: {result['checks']} checks, "
              f"{result['failures']} missed")
        for check, reason in result["misses"]:
            print(f"  miss {result['name']}.{check}: {reason}")

    # Codes of the normal run
    print("codes of the normal run: " + ", ".join(
        f"{name} {value}" for name, value in codes.items()))
    print(f"tables: {tables_folder}")
    print(f"CPU: {measured - started:.0f} s for the tables, {simulated - measured:.0f} s "
          f"for Icarus in {folder / 'icarus'}, {cpu_seconds() - simulated:.0f} s for Yosys")

    print(f"failures = {failures}")
    print(f"scenarios = {len(results)}")
    print(f"reset_unknown_bits = {reset['reset_unknown_bits']}")
    print(f"reset_checked_bits = {reset['reset_checked_bits']}")
    print(f"cells = {cells}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
