#!/usr/bin/env python3
# =============================================================================
# generate.py : duty loop cases from closed-form windows
# =============================================================================

from pathlib import Path

FOLDER = Path(__file__).resolve().parent


def runs(count, spans, offset=0):
    """1 inside each inclusive (first, last) span of codes, indexed from offset."""
    return [int(any(first <= code + offset <= last for first, last in spans)) for code in range(count)]


# Name, rising spans by delay code, the eye search's centre, falling spans by
# duty code, and the results that follow from the spans by the loop's rules
CASES = [
    ("centred", [(40, 79)], 59, [(-20, 20)], 59, 0, 0),
    ("half_rounds_down", [(40, 79)], 55, [(-20, 19)], 59, -1, 0),
    ("falling_late", [(30, 95)], 60, [(-3, 30)], 62, 13, 0),
    ("negative_floor", [(41, 80)], 70, [(-7, 2)], 60, -3, 0),
    ("odd_positive", [(10, 20)], 12, [(-1, 4)], 15, 1, 0),
    ("cut_at_start_clipped", [(0, 60), (90, 110)], 30, [(-5, 5)], 30, 0, 0),
    ("cut_at_end_clipped", [(20, 29), (70, 127)], 100, [(-10, 10)], 98, 0, 0),
    ("run_about_centre_not_widest", [(10, 29), (60, 109)], 20, [(-4, 10)], 19, 3, 0),
    ("falling_stops_at_first_fail", [(40, 79)], 59, [(-6, 9), (12, 40), (-40, -9)], 59, 1, 0),
    ("top_edge_beyond_range", [(40, 79)], 50, [(-10, 63)], 59, 0, 1),
    ("bottom_edge_beyond_range", [(40, 79)], 59, [(-64, 10)], 59, 0, 1),
    ("falling_fails_at_zero", [(40, 79)], 59, [(3, 30)], 59, 0, 1),
    ("rising_fails_at_centre", [(0, 50), (100, 127)], 70, [(-10, 10)], -1, 0, 1),
]


def main():
    for name, rising, centre, falling, delay, duty, error in CASES:
        lines = [f"centre {centre} delay {delay} duty {duty} error {error}"]
        lines += [str(value) for value in runs(128, rising)]
        lines += [str(value) for value in runs(128, falling, -64)]
        (FOLDER / f"{name}.txt").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
