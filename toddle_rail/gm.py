import math
from dataclasses import dataclass

import numpy as np

from toddle_rail.checks import MeasurementError, sweep_arrays
from toddle_rail.worst import largest_magnitude

SPAN_TOLERANCE = 1e-6
HANDOVER_END = 0.01
HANDOVER_MIDDLE = 0.5


def transconductance(i_p, i_n, v_p, v_n):
    """Magnitude of the differential transconductance from AC phasors.

    i_p and i_n are the AC currents at the two outputs, both taken the same
    way (both as ngspice's i() of the sources that hold the outputs, for
    example); v_p and v_n are the AC voltages at the non-inverting and the
    inverting input against the same ground. Then

        Gm = |(i_p - i_n) / (v_p - v_n)|

    The magnitude drops the overall sign, but a current taken the other way
    round turns the difference into the common-mode sum.
    """
    v_d = np.asarray(v_p) - np.asarray(v_n)
    if np.any(v_d == 0):
        raise MeasurementError("no differential input: v_p equals v_n")
    return np.abs((np.asarray(i_p) - np.asarray(i_n)) / v_d)


@dataclass(frozen=True)
class Flatness:
    percent: float
    vcm: float
    mean: float


def flatness(vcm, gm, vdd, vss=0.0):
    """Largest deviation of gm from its mean over VSS to VDD, in percent of the mean.

    The mean is the trapezoidal integral of gm over common mode divided by
    the span, not the mean of the points: the sweep is finer through the
    handover, and a plain mean would weight the handover by its point count.
    """
    vcm, gm = sweep_arrays("vcm", vcm, gm=gm)
    if abs(vcm[0] - vss) > SPAN_TOLERANCE or abs(vcm[-1] - vdd) > SPAN_TOLERANCE:
        raise MeasurementError(
            f"sweep runs from {vcm[0]:.6g} V to {vcm[-1]:.6g} V, not from {vss:g} V to {vdd:g} V"
        )

    mean = np.trapezoid(gm, vcm) / (vdd - vss)
    if mean <= 0:
        raise MeasurementError(f"mean gm is {mean:.6g}, not positive")

    worst = largest_magnitude((gm - mean) / mean, labels=vcm)
    return Flatness(100 * abs(worst.value), float(worst.label), float(mean))


@dataclass(frozen=True)
class Handover:
    middle: float
    end: float


def handover(vcm, share):
    """Common modes where the shifted pair's share of the tail crosses 50 % and first falls below 1 %.

    share runs from 1 (the shifted pair has the whole tail) to 0. Crossings
    are interpolated linearly between the points; one beyond the sweep is inf.
    """
    vcm, share = sweep_arrays("vcm", vcm, share=share)
    return Handover(falls_below(vcm, share, HANDOVER_MIDDLE), falls_below(vcm, share, HANDOVER_END))


def gain_drop(vcm, gain, drop=0.01):
    """Lowest common mode where the follower gain has fallen by drop from its value at the sweep's start.

    gain may be complex; its magnitude counts. inf when the gain holds within
    drop over the whole sweep.
    """
    vcm, gain = sweep_arrays("vcm", vcm, gain=np.abs(gain))
    return falls_below(vcm, gain, (1 - drop) * gain[0])


def falls_below(x, y, level):
    """First x where y is below level, interpolated linearly; inf if y never is."""
    below = np.flatnonzero(y < level)
    if below.size == 0:
        return math.inf

    i = below[0]
    if i == 0:
        return float(x[0])
    return float(np.interp(level, [y[i], y[i - 1]], [x[i], x[i - 1]]))


def slope(x, y):
    """dy/dx of a sampled curve, by central differences inside and one-sided ones at the ends."""
    x, y = sweep_arrays("x", x, y=y)
    return np.gradient(y, x)


@dataclass(frozen=True)
class CodeSweep:
    """One crossover code's dc common-mode sweep: shifted pair's share of the tail and follower gain."""

    code: int
    vcm: np.ndarray
    share: np.ndarray
    gain: np.ndarray


@dataclass(frozen=True)
class CodeRow:
    code: int
    handover_middle: float
    handover_end: float
    gain_drop_vcm: float
    room: float
    qualifies: bool


def choose_code(sweeps, margin=0.4, centre=1.1):
    """The code whose handover middle lies nearest centre, among those that end it margin volts below the follower's 1 % gain drop.

    Flatness does not enter: the code moves the handover along the
    common mode without changing its shape, so every code gives nearly the
    same flatness, and the centre of the low-supply, cold window leaves the
    most headroom on both sides. Returns the code and one CodeRow a sweep, in
    the order given.
    """
    rows = [_judge(sweep, margin) for sweep in sweeps]
    qualified = [row for row in rows if row.qualifies]

    if not qualified:
        rooms = ", ".join(f"code {row.code}: {row.room:.3f} V" for row in rows)
        raise MeasurementError(
            f"no code ends its handover {margin} V below the follower's gain drop ({rooms})"
        )
    return min(qualified, key=lambda row: abs(row.handover_middle - centre)).code, rows


def _judge(sweep, margin):
    crossings = handover(sweep.vcm, sweep.share)
    drop = gain_drop(sweep.vcm, sweep.gain)

    # inf - inf is nan, which fails the margin as it should
    room = drop - crossings.end
    return CodeRow(sweep.code, crossings.middle, crossings.end, drop, room, room >= margin)
