# =============================================================================
# rates.py : data rates of the lane and their bench timing
# =============================================================================

import math
from dataclasses import dataclass

# Gb/s and unit interval in s
RATES = {
    8:  125e-12,
    10: 100e-12,
}
DEFAULT = 8


class RateError(ValueError):
    pass


@dataclass(frozen=True)
class Rate:
    gbps: int
    ui: float

    @property
    def strobe_period(self):
        return 2 * self.ui

    @property
    def quarter_period(self):
        """Period of ser4's quarter-rate clocks and of the demultiplexer's words."""
        return 4 * self.ui

    @property
    def scale(self):
        """This rate's UI against the default rate's, exactly 1 at the default."""
        return self.ui / RATES[DEFAULT]

    def units(self, default_units, whole=1):
        """UI count at this rate, a multiple of `whole`, that lasts at least
        `default_units` UI of the default rate.

        Settling spans of the benches (supply ramp, bias, a load that switches)
        are times, so at a faster rate they take more UI. The default rate
        returns `default_units` unchanged.
        """
        ratio = RATES[DEFAULT] / self.ui
        return whole * math.ceil(default_units * ratio / whole - 1e-9)


def rate(gbps=DEFAULT):
    """The Rate of a data rate in Gb/s; a rate without bench timing is refused."""
    try:
        ui = RATES[gbps]
    except (KeyError, TypeError):
        known = ", ".join(str(value) for value in RATES)
        raise RateError(f"no lane timing for {gbps} Gb/s; known rates are {known}") from None
    return Rate(gbps, ui)
