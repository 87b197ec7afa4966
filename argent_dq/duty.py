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
    early: int | None       # a_early, None when that edge was not found
    late: int | None        # a_late, None when that edge was not found
    duty: int               # code the logic leaves, 0 after a flag
    flag: bool              # the logic's duty error flag


def _passes(values, count, name):
    values = list(values)
    if len(values) != count:
        raise DutyError(f"{name}: {len(values)} decisions, {count} expected")
    for value in values:
        if not (isinstance(value, bool) or value in (0, 1)):
            raise DutyError(f"{name}: decision {value!r} is not pass (1) or fail (0)")
    return [bool(value) for value in values]


def _edge(passes, upward):
    """Duty edge from code 0: the last passing code away from 0 when code 0
    passes, else the first passing code towards the other side."""
    step = 1 if upward else -1
    if not passes[0 - DUTY_LOWEST]:
        step = -step
    end = DUTY_HIGHEST if step > 0 else DUTY_LOWEST
    start = passes[0 - DUTY_LOWEST]
    code = 0
    while code != end:
        if passes[code + step - DUTY_LOWEST] != start:
            return code if start else code + step
        code += step
    return None


def duty_loop(rising_passes, eye_centre, falling_passes_at):
    """Rising run about the eye centre at duty 0, then the falling sampler's duty
    edges at both ends of that run; returns (delay, DutyResult)."""
    rising = _passes(rising_passes, DELAY_CODES, "delay scan")
    if not 0 <= eye_centre < DELAY_CODES:
        raise DutyError(f"eye centre {eye_centre} outside the delay codes")
    if not rising[eye_centre]:
        return None, DutyResult(None, None, 0, True)
    first = last = eye_centre
    while first > 0 and rising[first - 1]:
        first -= 1
    while last < DELAY_CODES - 1 and rising[last + 1]:
        last += 1
    delay = (first + last) // 2
    if first == 0 or last == DELAY_CODES - 1:
        return delay, DutyResult(None, None, 0, True)

    count = DUTY_HIGHEST - DUTY_LOWEST + 1
    early = _edge(_passes(falling_passes_at(first), count, "duty scan"), upward=True)
    late = _edge(_passes(falling_passes_at(last), count, "duty scan"), upward=False)
    if early is None or late is None:
        return delay, DutyResult(early, late, 0, True)
    return delay, DutyResult(early, late, (early + late) // 2, False)
