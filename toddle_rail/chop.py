import numpy as np

from toddle_rail.checks import MeasurementError


def _record(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise MeasurementError(f"{time.size} times for {values.size} values")
    if time.size < 2 or not np.all(np.isfinite(time)) or not np.all(np.isfinite(values)):
        raise MeasurementError("the record is too short or holds NaN or infinity")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("the record's time does not rise at every point")
    return time, values


def _window(time, start, stop):
    # the simulator's last point can fall a rounding error short of the stop time it was given
    slack = 1e-9 * (time[-1] - time[0])
    if not (time[0] - slack <= start < stop <= time[-1] + slack):
        raise MeasurementError(f"window {start:g} s to {stop:g} s lies outside the record, "
                               f"{time[0]:g} s to {time[-1]:g} s")
    return max(start, time[0]), min(stop, time[-1])


def window_mean(time, values, start, stop):
    """Mean of a piecewise-linear record from start to stop, with both ends interpolated."""
    time, values = _record(time, values)
    start, stop = _window(time, start, stop)
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    levels = np.interp(points, time, values)
    return float(np.sum((levels[1:] + levels[:-1]) * np.diff(points)) / 2 / (stop - start))


def period_means(time, values, starts, period):
    """Mean over each whole period that begins at one of starts."""
    return np.array([window_mean(time, values, start, start + period) for start in starts])


def settle_time(ends, means, final, tolerance, since):
    """Time from since to the end of the first period after which every period mean stays within tolerance of final.

    ends are the ends of the periods whose means are given, in rising order.
    """
    ends = np.asarray(ends, dtype=float)
    means = np.asarray(means, dtype=float)
    if ends.size == 0 or ends.shape != means.shape or np.any(np.diff(ends) <= 0):
        raise MeasurementError("period ends must rise and match their means")
    outside = np.flatnonzero(np.abs(means - final) > tolerance)
    if outside.size == 0:
        return float(ends[0] - since)
    if outside[-1] == ends.size - 1:
        raise MeasurementError(f"the last period mean is still {abs(means[-1] - final):.3g} from its final value")
    return float(ends[outside[-1] + 1] - since)


def peak_to_peak(time, values, start, stop):
    time, values = _record(time, values)
    start, stop = _window(time, start, stop)
    inside = (time >= start) & (time <= stop)
    levels = np.concatenate((values[inside], np.interp([start, stop], time, values)))
    return float(levels.max() - levels.min())


def folded_floor(frequency, density, chop_hz, highest_hz):
    """Baseband density of noise that a square-wave chopper moves from the odd harmonics of chop_hz.

    A square wave's odd harmonic k carries a power weight of 8/(pi k)^2, and the weights add to one.
    Harmonics above highest_hz are taken at the density of the last one inside it.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("a noise spectrum needs rising frequencies, one density each")
    if not frequency[0] <= chop_hz <= highest_hz <= frequency[-1]:
        raise MeasurementError(f"chopping at {chop_hz:g} Hz up to {highest_hz:g} Hz needs a spectrum "
                               f"over that range, not {frequency[0]:g} Hz to {frequency[-1]:g} Hz")
    harmonics = np.arange(1, int(highest_hz // chop_hz) + 1, 2)
    weights = 8 / (np.pi * harmonics) ** 2
    if np.any(density < 0):
        raise MeasurementError("a noise density below zero")

    # log-log interpolation follows flicker between the points; a part with no noise stays at zero
    power = np.exp(np.interp(np.log(harmonics * chop_hz), np.log(frequency), np.log(np.maximum(density, 1e-30) ** 2)))
    return float(np.sqrt(np.sum(weights * power) + (1 - weights.sum()) * power[-1]))
