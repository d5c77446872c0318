import numpy as np


class MeasurementError(ValueError):
    """The data given cannot yield the measurement asked for."""


class SpiceOutputError(MeasurementError):
    """An ngspice output file is truncated, garbled or lacks what was asked for."""


def sweep_arrays(sweep_name, sweep, **curves):
    """Return the sweep and its curves as float arrays, checked for use together.

    The sweep must be finite and strictly increasing; every curve must be
    finite and as long as the sweep.
    """
    sweep = np.asarray(sweep, dtype=float)
    if sweep.ndim != 1 or sweep.size < 2:
        raise MeasurementError(f"{sweep_name} needs at least two points in one dimension")
    if not np.all(np.isfinite(sweep)):
        raise MeasurementError(f"{sweep_name} holds NaN or infinity")
    if np.any(np.diff(sweep) <= 0):
        first = int(np.argmax(np.diff(sweep) <= 0))
        raise MeasurementError(
            f"{sweep_name} is not increasing: {sweep[first]:.9g} then {sweep[first + 1]:.9g}"
        )

    arrays = [sweep]
    for name, curve in curves.items():
        curve = np.asarray(curve, dtype=float)
        if curve.shape != sweep.shape:
            raise MeasurementError(f"{name} has {curve.size} points, {sweep_name} has {sweep.size}")
        if not np.all(np.isfinite(curve)):
            where = sweep[~np.isfinite(curve)][0]
            raise MeasurementError(f"{name} holds NaN or infinity at {sweep_name} = {where:.9g}")
        arrays.append(curve)
    return arrays
