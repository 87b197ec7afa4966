#!/usr/bin/env python3
# =============================================================================
# generate.py : duty loop cases from closed-form windows
# =============================================================================

from pathlib import Path

FOLDER = Path(__file__).resolve().parent


def runs(count, spans, offset=0):
    """1 inside each inclusive (first, last) span of codes, indexed from offset."""
    return [int(any(first <= code + offset <= last for first, last in spans)) for code in range(count)]


# Name, rising spans by delay code, the eye search's centre, the falling
# spans by duty code at the rising run's first and last code, and the delay,
# duty code and flag that follow from the spans by the loop's rules
CASES = [
    ("centred", [(40, 79)], 59, [(-30, 0)], [(0, 30)], 59, 0, 0),
    ("falling_late", [(30, 95)], 60, [(-20, 10)], [(9, 40)], 62, 9, 0),
    ("falling_early", [(41, 80)], 70, [(-40, -7)], [(-8, 20)], 60, -8, 0),
    ("negative_even", [(20, 51)], 30, [(-30, -4)], [(-6, 12)], 35, -5, 0),
    ("early_first_step_after_a_fail", [(10, 20)], 12, [(-30, -1)], [(-3, 30)], 15, -2, 0),
    ("bottom_code_passes", [(50, 90)], 70, [(-64, -64)], [(-60, 4)], 70, -62, 0),
    ("single_code_run", [(64, 64)], 64, [(-3, 5)], [(-3, 5)], 64, 1, 0),
    ("run_about_centre_not_widest", [(10, 29), (60, 109)], 20, [(-4, 10)], [(4, 20)], 19, 7, 0),
    ("falling_stops_at_first_fail", [(40, 79)], 59, [(-6, 3), (6, 40)], [(-40, -9), (-5, 8)], 59, -1, 0),
    ("early_beyond_top", [(40, 79)], 50, [(-10, 63)], [(-10, 10)], 59, 0, 1),
    ("early_beyond_bottom", [(40, 79)], 59, [(3, 30)], [(-10, 10)], 59, 0, 1),
    ("late_beyond_bottom", [(40, 79)], 59, [(-10, 10)], [(-64, 10)], 59, 0, 1),
    ("late_beyond_top", [(40, 79)], 59, [(-10, 10)], [(-30, -3)], 59, 0, 1),
    ("rising_fails_at_centre", [(0, 50), (100, 127)], 70, [(-10, 10)], [(-10, 10)], -1, 0, 1),
    ("rising_run_from_code_0", [(0, 60), (90, 110)], 30, [(-5, 5)], [(-5, 5)], 30, 0, 1),
    ("rising_run_to_code_127", [(20, 29), (70, 127)], 100, [(-5, 5)], [(-5, 5)], 98, 0, 1),
]


def main():
    for name, rising, centre, early, late, delay, duty, error in CASES:
        lines = [f"centre {centre} delay {delay} duty {duty} error {error}"]
        lines += [str(value) for value in runs(128, rising)]
        lines += [str(value) for value in runs(128, early, -64)]
        lines += [str(value) for value in runs(128, late, -64)]
        (FOLDER / f"{name}.txt").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
