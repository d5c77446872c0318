import numpy as np
import pytest

from toddle_rail.checks import MeasurementError
from toddle_rail.thd import thd_db

FREQUENCY = 10e3
PERIOD = 1 / FREQUENCY
TOLERANCE = 0.1

# harmonic 10 lies outside the range measured and must not count
AMPLITUDES = {1: 1.0, 2: 1e-3, 3: 7e-4, 9: 5e-4, 10: 1e-3}
PHASES = {1: 0.3, 2: -1.1, 3: 2.0, 9: 0.7, 10: -2.5}


def known_thd(amplitudes):
    harmonics = sum(amplitudes[h] ** 2 for h in amplitudes if 2 <= h <= 9)
    return 10 * np.log10(harmonics / amplitudes[1] ** 2)


# 10 log10((1e-6 + 4.9e-7 + 2.5e-7) / 1) = -57.594 dB
EXPECTED = known_thd(AMPLITUDES)


def uneven_time(periods, seed=11):
    """Steps between T/500 and T/100, ending on a whole period as ngspice's tstop does."""
    steps = np.random.default_rng(seed).uniform(PERIOD / 500, PERIOD / 100, 2000 * periods)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time < periods * PERIOD - PERIOD / 1000]
    return np.append(time, periods * PERIOD)


def tone(time, amplitudes, offset=1.65):
    value = np.full(time.shape, offset)
    for h, amplitude in amplitudes.items():
        value += amplitude * np.sin(2 * np.pi * h * FREQUENCY * time + PHASES[h])

    # a settling step before the last four periods must not reach the result
    return value + np.where(time < 1.5 * PERIOD, 0.3, 0.0)


@pytest.mark.parametrize("periods", [2, 4])
def test_thd_of_a_known_tone_on_an_uneven_grid(periods):
    time = uneven_time(6)
    assert EXPECTED == pytest.approx(-57.594, abs=1e-3)
    assert thd_db(time, tone(time, AMPLITUDES), FREQUENCY, periods) == pytest.approx(EXPECTED, abs=TOLERANCE)


@pytest.mark.parametrize("harmonic", [2, 3, 9])
def test_tolerance_catches_a_doubled_harmonic(harmonic):
    time = uneven_time(6)
    doubled = {**AMPLITUDES, harmonic: 2 * AMPLITUDES[harmonic]}

    measured = thd_db(time, tone(time, doubled), FREQUENCY)
    assert measured == pytest.approx(known_thd(doubled), abs=TOLERANCE)
    assert abs(measured - EXPECTED) > 10 * TOLERANCE


def test_tolerance_catches_a_swapped_sign():
    time = uneven_time(6)
    measured = thd_db(time, tone(time, AMPLITUDES), FREQUENCY)

    assert measured < 0
    assert abs(-measured - EXPECTED) > 10 * TOLERANCE


def test_pure_tone_on_an_uneven_grid_has_no_distortion():
    time = uneven_time(6)
    assert thd_db(time, tone(time, {1: 1.0}), FREQUENCY) < -140


def test_record_shorter_than_the_periods_asked_for_fails():
    time = uneven_time(6)
    short = time > 2.5 * PERIOD
    with pytest.raises(MeasurementError, match=r"record spans 3\.5 periods, 4 asked for"):
        thd_db(time[short], tone(time[short], AMPLITUDES), FREQUENCY)


def test_missing_fundamental_fails():
    time = uneven_time(6)
    match = r"no fundamental at 20000 Hz: it holds 0\.0001 % of the AC power"
    with pytest.raises(MeasurementError, match=match):
        thd_db(time, tone(time, AMPLITUDES), 2 * FREQUENCY)
    with pytest.raises(MeasurementError, match="no fundamental at 10000 Hz"):
        thd_db(time, np.full(time.size, 1.65), FREQUENCY)


def test_repeated_time_point_fails():
    time = uneven_time(6)
    time[100] = time[99]
    with pytest.raises(MeasurementError, match="time is not increasing"):
        thd_db(time, tone(time, AMPLITUDES), FREQUENCY)
