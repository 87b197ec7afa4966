# =============================================================================
# duty.py : duty loop of read training, as the logic runs it
# =============================================================================

from dataclasses import dataclass

DELAY_CODES = 128
DUTY_LOWEST = -64
DUTY_HIGHEST = 63


class DutyError(ValueError):
    pass


@dataclass(frozen=True)
class DutyResult:
    lowest: int | None      # lowest passing duty code, None when that edge was not found
    highest: int | None     # highest passing duty code, None when that edge was not found
    duty: int               # code the logic leaves, 0 after a failed search
    flag: bool              # the logic's duty edge error flag


def _passes(values, count, name):
    values = list(values)
    if len(values) != count:
        raise DutyError(f"{name}: {len(values)} decisions, {count} expected")
    result = []
    for value in values:
        if isinstance(value, bool) or value in (0, 1):
            result.append(bool(value))
        else:
            raise DutyError(f"{name}: decision {value!r} is not pass (1) or fail (0)")
    return result


def window(passes):
    """Widest whole passing window of one delay scan as (width, centre).

    A run from code 0 or through code 127 never counts, the first of equal
    runs is kept, and the centre is floor((first + last) / 2). No window
    gives (0, None).
    """
    passes = _passes(passes, DELAY_CODES, "delay scan")
    width, centre = 0, None
    run, counts, previous = 0, False, False
    for code, passing in enumerate(passes):
        if passing:
            if code == 0:
                counts, run = False, 1
            elif not previous:
                counts, run = True, 1
            else:
                run += 1
        else:
            if previous and counts and run > width:
                width, centre = run, code - run + (run - 1) // 2
            counts, run = False, 0
        previous = passing and code != DELAY_CODES - 1
    return width, centre


def delay_centre(rising_passes, eye_centre):
    """Delay code D of the rising samplers' run that holds the eye's centre.

    The run is clipped to the scan, and D is floor((first + last) / 2). None
    when the rising samplers fail at the eye's centre. The final rescan at
    the trained duty code applies the same rule to both samplers' passes.
    """
    passes = _passes(rising_passes, DELAY_CODES, "delay scan")
    if not 0 <= eye_centre < DELAY_CODES:
        raise DutyError(f"eye centre {eye_centre} outside the delay codes")
    if not passes[eye_centre]:
        return None
    first = last = eye_centre
    while first > 0 and passes[first - 1]:
        first -= 1
    while last < DELAY_CODES - 1 and passes[last + 1]:
        last += 1
    return (first + last) // 2


def duty_search(falling_passes):
    """Duty search at delay D on the falling sampler's passes, indexed by code + 64.

    The code steps up from 0 while the sampler passes and then down from -1.
    A fail at code 0, or a pass at +63 or at -64, sets the flag and leaves 0.
    """
    passes = _passes(falling_passes, DUTY_HIGHEST - DUTY_LOWEST + 1, "duty scan")

    def passing(code):
        return passes[code - DUTY_LOWEST]

    if not passing(0):
        return DutyResult(None, None, 0, True)
    highest = 0
    while highest < DUTY_HIGHEST and passing(highest + 1):
        highest += 1
    if highest == DUTY_HIGHEST:
        return DutyResult(None, None, 0, True)
    lowest = 0
    while lowest > DUTY_LOWEST and passing(lowest - 1):
        lowest -= 1
    if lowest == DUTY_LOWEST:
        return DutyResult(None, highest, 0, True)
    return DutyResult(lowest, highest, (lowest + highest) >> 1, False)


def duty_loop(rising_passes, eye_centre, falling_passes_at):
    """D from the rising scan at duty code 0, then the duty search at D.

    eye_centre is the delay code the eye search chose, and
    falling_passes_at(D) gives the falling samplers' passes by duty code at
    delay D. Returns (D, DutyResult); D is None and the flag set when the
    rising samplers fail at the eye's centre.
    """
    centre = delay_centre(rising_passes, eye_centre)
    if centre is None:
        return None, DutyResult(None, None, 0, True)
    return centre, duty_search(falling_passes_at(centre))
