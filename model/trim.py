import numpy as np

from .modulator import ratio

TRIM_TEMPERATURES = (0.0, 85.0)
TRIM_CYCLES = 4096
READ_CYCLES = 1024
RANGE = (-20.0, 105.0)


class Trim:
    """Two-point trim: a straight line through the mu of the codes taken at 0 and 85 C."""

    def __init__(self, low_code, high_code, cycles=TRIM_CYCLES):
        self.codes = (low_code, high_code)
        self.low = float(ratio(low_code, cycles))
        self.high = float(ratio(high_code, cycles))

    @property
    def usable(self):
        return self.high != self.low

    def reading(self, code, cycles=READ_CYCLES):
        code = np.asarray(code, dtype=float)
        if not self.usable:
            # Equal trim codes leave no slope, so no reading can follow temperature. The best
            # constant reading sits mid-range and errs by half the range at both ends.
            return np.full(code.shape, sum(RANGE) / 2)
        low, high = TRIM_TEMPERATURES
        return low + (ratio(code, cycles) - self.low) * (high - low) / (self.high - self.low)


def worst(errors):
    """Index of the largest error magnitude; the first one on a tie."""
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0:
        raise ValueError("no errors to judge")
    if not np.all(np.isfinite(errors)):
        raise ValueError("an error is not finite")
    return np.unravel_index(int(np.argmax(np.abs(errors))), errors.shape)
