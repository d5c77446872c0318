import numpy as np
from scipy.interpolate import CubicSpline

from toddle_rail.checks import MeasurementError, sweep_arrays


def spectrum(time, value, frequency, periods=4, samples_per_period=512):
    """Power spectrum of the last whole periods of a tone, from a coherent FFT.

    Returns the bin frequencies and powers; bin periods holds the fundamental
    and bin h * periods its harmonic h. The record is resampled onto a uniform
    grid, since ngspice's transient steps are uneven. A cubic spline does the
    resampling: with steps near T/200 that follow the signal, linear
    interpolation alone sets a floor near -88 dB.
    """
    time, value = sweep_arrays("time", time, value=value)
    period = 1.0 / frequency
    start = time[-1] - periods * period
    if start < time[0] - 1e-9 * period:
        raise MeasurementError(
            f"record spans {(time[-1] - time[0]) / period:.3g} periods, {periods} asked for"
        )

    count = periods * samples_per_period
    grid = start + np.arange(count) * (periods * period / count)
    power = np.abs(np.fft.rfft(CubicSpline(time, value)(grid))) ** 2
    return np.arange(power.size) * frequency / periods, power


def thd_db(time, value, frequency, periods=4, harmonics=range(2, 10), samples_per_period=512):
    """Total harmonic distortion of a tone, in dB, from the spectrum above.

        THD = 10 log10(sum of harmonic powers / fundamental power)
    """
    _, power = spectrum(time, value, frequency, periods, samples_per_period)

    bins = [h * periods for h in harmonics]
    if max(bins) >= power.size - 1:
        raise MeasurementError(
            f"harmonic {max(harmonics)} is above half of {samples_per_period} samples a period"
        )

    # a tone holds most of its AC power in the fundamental
    fundamental, alternating = power[periods], power[1:].sum()
    if fundamental <= 0.5 * alternating:
        share = 100 * fundamental / alternating if alternating > 0 else 0.0
        raise MeasurementError(f"no fundamental at {frequency:g} Hz: it holds {share:.3g} % of the AC power")
    return float(10 * np.log10(power[bins].sum() / fundamental))
