from typing import NamedTuple

import numpy as np

from toddle_rail.checks import MeasurementError
from toddle_rail.worst import largest_magnitude


class TrimCode(NamedTuple):
    """A sign-magnitude DAC word and the signed step count it stands for."""

    code: int
    steps: int
    clamped: bool

    def bits(self, bits=4):
        """Pin levels from the sign bit down to bit 0, as 0 or 1."""
        return tuple((self.code >> bit) & 1 for bit in range(bits, -1, -1))


class Trim(NamedTuple):
    shifted: TrimCode
    direct: TrimCode


def trim_code(exact_steps, bits=4):
    """The sign-magnitude code nearest a signed step count, clamped to the DAC's range."""
    if not np.isfinite(exact_steps):
        raise MeasurementError(f"cannot trim by {exact_steps} steps")
    full_scale = 2**bits - 1
    steps = round(float(exact_steps))
    clamped = abs(steps) > full_scale
    steps = int(np.clip(steps, -full_scale, full_scale))

    sign = (1 << bits) if steps < 0 else 0
    return TrimCode(sign | abs(steps), steps, clamped)


def worst_offset(vcm, vos):
    """The offset of largest magnitude (Pick.value) and its common mode (Pick.label)."""
    return largest_magnitude(vos, labels=vcm)
