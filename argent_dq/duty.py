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
    early: int | None       # falling sampler's edge duty code at the rising run's first code
    late: int | None        # the same at the rising run's last code
    duty: int               # code the logic leaves, 0 after a flag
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


def rising_run(rising_passes, eye_centre):
    """First and last code of the rising samplers' run that holds eye_centre.

    None when the rising samplers fail at eye_centre. The run may reach code
    0 or 127, which the loop flags.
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
    return first, last


def edge_search(falling_passes, towards):
    """Duty code of the falling samplers' window edge, stepping one code at a time.

    falling_passes is indexed by duty code + 64. towards is +1 for the early
    edge (codes up move the falling instant earlier) and -1 for the late one.
    A pass at code 0 steps towards the edge while the samplers pass and gives
    the last passing code; a fail steps back until they pass and gives the
    first passing code. None when the step reaches the end of the range with
    no change, a pass at the far end or a fail at the near one.
    """
    passes = _passes(falling_passes, DUTY_HIGHEST - DUTY_LOWEST + 1, "duty scan")
    if towards not in (1, -1):
        raise DutyError(f"edge direction {towards!r} is not +1 or -1")
    start = passes[-DUTY_LOWEST]
    step = towards if start else -towards
    end = DUTY_HIGHEST if step > 0 else DUTY_LOWEST
    code = 0
    while True:
        if code == end:
            return None
        following = passes[code + step - DUTY_LOWEST]
        if start and not following:
            return code
        if not start and following:
            return code + step
        code += step


def duty_loop(rising_passes, eye_centre, falling_passes_at):
    """Delay and duty code of read training after the eye search at duty code 0.

    rising_passes holds the rising samplers' passes by delay code at duty
    code 0, eye_centre is the delay code the eye search chose, and
    falling_passes_at(D) gives the falling samplers' passes by duty code at
    delay D. Returns (delay, DutyResult). On a flag the duty code is 0 and
    the delay is the rising run's centre, or None when the rising samplers
    fail at eye_centre.
    """
    run = rising_run(rising_passes, eye_centre)
    if run is None:
        return None, DutyResult(None, None, 0, True)
    first, last = run
    centre = (first + last) // 2
    if first == 0 or last == DELAY_CODES - 1:
        return centre, DutyResult(None, None, 0, True)
    early = edge_search(falling_passes_at(first), 1)
    if early is None:
        return centre, DutyResult(None, None, 0, True)
    late = edge_search(falling_passes_at(last), -1)
    if late is None:
        return centre, DutyResult(early, None, 0, True)
    return centre, DutyResult(early, late, (early + late) >> 1, False)
