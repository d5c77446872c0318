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


def trim_codes(vos_low, vos_high, step_shifted, step_direct, bits=4):
    """Two-point trim: the codes that null the offset near each rail.

    vos_low is measured near VSS, where the shifted pair acts alone, and
    vos_high near VDD, where the direct pair acts alone. Each step is the
    measured change of input offset per code with the sign bit clear, in
    volts and signed; the sign bit reverses it. The codes solve
    vos + steps * step = 0 to the nearest step, clamped to the DAC's range.
    """
    return Trim(null_code(vos_low, step_shifted, bits), null_code(vos_high, step_direct, bits))


def null_code(vos, step, bits=4):
    if not np.isfinite(vos) or not np.isfinite(step) or step == 0:
        raise MeasurementError(f"cannot trim an offset of {vos} V with a step of {step} V")

    return trim_code(-vos / step, bits)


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
