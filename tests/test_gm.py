import math

import numpy as np
import pytest

from toddle_rail.checks import MeasurementError
from toddle_rail.gm import CodeSweep, choose_code, flatness, gain_drop, handover, slope, transconductance


def sweep_grid(vdd, fine_from, fine_to):
    """50 mV steps from 0 to vdd, 10 mV steps from fine_from to fine_to, in volts."""
    millivolts = np.union1d(
        np.arange(0, round(vdd * 1000) + 1, 50),
        np.arange(round(fine_from * 1000), round(fine_to * 1000) + 1, 10),
    )
    return millivolts / 1000


def triangle(vcm, centre, half_width, depth):
    return depth * np.clip(1 - np.abs(vcm - centre) / half_width, 0, None)


# transconductance

def test_transconductance_from_antiphase_drive_with_common_mode_current():
    g = 40e-6
    phase = np.exp(-1j * np.linspace(0, 1.2, 5))
    v_p, v_n = 0.5 * phase, -0.5 * phase
    common = (3e-6 + 1e-6j) * phase

    i_p = 0.5 * g * phase + common
    i_n = -0.5 * g * phase + common

    assert transconductance(i_p, i_n, v_p, v_n) == pytest.approx(np.full(5, g), rel=1e-12)


def test_transconductance_from_one_input_driven():
    assert transconductance(-20e-6j, 20e-6j, 1.0, 0.0) == pytest.approx(40e-6)


def test_transconductance_needs_a_differential_input():
    with pytest.raises(MeasurementError, match="no differential input"):
        transconductance(1e-6, -1e-6, 0.5, 0.5)


# flatness

def test_flatness_of_a_step_dip_uses_the_trapezoidal_mean():
    vcm = sweep_grid(3.0, 0.7, 1.5)
    gm = np.where((vcm >= 0.9) & (vcm <= 1.3), 0.905, 1.0)

    # 125 points, 41 of them in the dip from 0.90 V to 1.30 V.
    # plain mean of the points: 1 - 41 * 0.095 / 125 = 0.96884, deviation
    #   (0.96884 - 0.905) / 0.96884 = 6.589 %
    # trapezoidal mean: the dip loses 0.095 over its 0.40 V and half of that
    #   over a 10 mV ramp each side, 0.095 * 0.41 = 0.03895 V in all, so
    #   1 - 0.03895 / 3.0 = 0.987017, deviation 0.082017 / 0.987017 = 8.310 %
    assert vcm.size == 125 and np.count_nonzero(gm < 1) == 41
    assert 100 * (gm.mean() - 0.905) / gm.mean() == pytest.approx(6.589, abs=1e-3)

    flat = flatness(vcm, gm, vdd=3.0)
    assert flat.mean == pytest.approx(1 - 0.03895 / 3.0, rel=1e-12)
    assert flat.percent == pytest.approx(8.3096, abs=1e-4)
    assert flat.vcm == pytest.approx(0.90)


def test_flatness_of_a_ramp_with_a_triangular_dip():
    vcm = sweep_grid(3.3, 0.9, 1.7)
    gm = 0.98 + 0.04 * vcm / 3.3 - triangle(vcm, 1.3, 0.1, 0.1)

    # mean: 0.98 + 0.02 - (0.1 * 0.1) / 3.3 = 0.996970
    # at 1.30 V: gm = 0.98 + 0.04 * 1.3 / 3.3 - 0.1 = 0.895758,
    #   deviation (0.996970 - 0.895758) / 0.996970 = 10.152 %
    flat = flatness(vcm, gm, vdd=3.3)
    assert flat.mean == pytest.approx(1 - 0.01 / 3.3, rel=1e-12)
    assert flat.percent == pytest.approx(10.152, abs=1e-3)
    assert flat.vcm == pytest.approx(1.30)


def test_flatness_counts_a_bump_as_well_as_a_dip():
    vcm = sweep_grid(3.3, 0.9, 1.7)
    gm = 1.0 + triangle(vcm, 2.0, 0.2, 0.08)

    flat = flatness(vcm, gm, vdd=3.3)
    assert flat.vcm == pytest.approx(2.0)
    assert flat.percent == pytest.approx(100 * (1.08 / (1 + 0.016 / 3.3) - 1), rel=1e-9)


@pytest.mark.parametrize(
    "last, match",
    [(2.9, r"sweep runs from 0 V to 2\.9 V, not from 0 V to 3 V"), (3.1, r"runs from 0 V to 3\.1 V")],
)
def test_flatness_needs_the_sweep_to_span_the_supply(last, match):
    vcm = np.linspace(0, last, 30)
    with pytest.raises(MeasurementError, match=match):
        flatness(vcm, np.ones(30), vdd=3.0)


def test_flatness_needs_an_increasing_sweep():
    vcm = sweep_grid(3.0, 0.7, 1.5)
    vcm[[20, 21]] = vcm[[21, 20]]
    with pytest.raises(MeasurementError, match=r"vcm is not increasing: 0\.77 then 0\.76"):
        flatness(vcm, np.ones(vcm.size), vdd=3.0)


def test_flatness_refuses_nan():
    vcm = sweep_grid(3.0, 0.7, 1.5)
    gm = np.ones(vcm.size)
    gm[30] = np.nan
    with pytest.raises(MeasurementError, match=r"gm holds NaN or infinity at vcm = 0\.86"):
        flatness(vcm, gm, vdd=3.0)

    vcm[3] = np.nan
    with pytest.raises(MeasurementError, match="vcm holds NaN"):
        flatness(vcm, np.ones(vcm.size), vdd=3.0)


# handover and gain drop

def test_handover_middle_and_end_are_interpolated():
    vcm = sweep_grid(3.0, 0.7, 1.5)
    share = np.clip((1.3 - vcm) / 0.4, 0, 1)

    # share = 1 % at 1.3 - 0.01 * 0.4 = 1.296 V
    crossings = handover(vcm, share)
    assert crossings.middle == pytest.approx(1.1, abs=1e-12)
    assert crossings.end == pytest.approx(1.296, abs=1e-12)


def test_handover_that_never_ends_is_infinitely_late():
    vcm = sweep_grid(3.0, 0.7, 1.5)
    share = np.clip((1.3 - vcm) / 0.4, 0.02, 1)

    crossings = handover(vcm, share)
    assert crossings.middle == pytest.approx(1.1)
    assert crossings.end == math.inf


def test_gain_drop_from_a_complex_gain():
    vcm = sweep_grid(3.3, 0.9, 1.7)
    gain = (0.98 - 0.1 * np.clip(vcm - 2.5, 0, None)) * np.exp(-0.01j)

    # 1 % below 0.98 is 0.9702, reached at 2.5 + 0.0098 / 0.1 = 2.598 V
    assert gain_drop(vcm, gain) == pytest.approx(2.598, abs=1e-12)
    assert gain_drop(vcm, np.full(vcm.size, 0.98)) == math.inf


def test_gain_drop_is_relative_to_the_gain_at_low_common_mode():
    vcm = sweep_grid(3.3, 0.9, 1.7)
    gain = 0.97 + 0.0033 * vcm - 0.1 * np.clip(vcm - 2.5, 0, None)

    # 0.99 * 0.97 = 0.9603 = 0.97 + 0.25 - 0.0967 * vcm at 0.2597 / 0.0967 = 2.6856 V
    assert gain_drop(vcm, gain) == pytest.approx(0.2597 / 0.0967, abs=1e-12)


# follower gain by slope

def test_slope_of_a_follower_curve():
    vcm = sweep_grid(3.3, 0.9, 1.7)
    out = 0.95 + 0.98 * vcm - 0.05 * np.clip(vcm - 2.5, 0, None) ** 2

    gain = slope(vcm, out)
    assert gain[vcm < 2.45] == pytest.approx(np.full(np.count_nonzero(vcm < 2.45), 0.98), abs=1e-12)
    # central difference of the parabola is exact: 0.98 - 0.1 * (3.0 - 2.5) at 3.0 V
    assert gain[np.isclose(vcm, 3.0)] == pytest.approx(0.93, abs=1e-12)


def test_slope_needs_matching_curves():
    with pytest.raises(MeasurementError, match="y has 3 points, x has 4"):
        slope([0, 1, 2, 3], [0, 1, 2])


# code choice

VDD = 3.3
VCM = sweep_grid(VDD, 0.7, 2.3)
GAIN = 0.98 - 0.098 * np.clip(VCM - 2.1, 0, None)


def code_sweep(code, middle, never_ends=False):
    share = np.clip((middle + 0.2 - VCM) / 0.4, 0.05 if never_ends else 0, 1)
    return CodeSweep(code, VCM, share, GAIN)


def test_choose_code_skips_codes_that_hand_over_too_late():
    # the follower gain is 1 % down at 2.2 V; each handover ends 0.196 V past its middle
    sweeps = [
        code_sweep(0, middle=0.8),
        code_sweep(1, middle=1.3),
        code_sweep(2, middle=1.7),
        code_sweep(3, middle=1.1, never_ends=True),
    ]
    code, rows = choose_code(sweeps, margin=0.4)

    assert code == 1
    assert [row.code for row in rows] == [0, 1, 2, 3]
    assert [row.qualifies for row in rows] == [True, True, False, False]

    by_code = {row.code: row for row in rows}
    assert by_code[1].gain_drop_vcm == pytest.approx(2.2)
    assert by_code[1].handover_end == pytest.approx(1.496)
    assert by_code[2].room == pytest.approx(2.2 - 1.896)
    assert by_code[3].handover_middle == pytest.approx(1.1)
    assert by_code[3].handover_end == math.inf and by_code[3].room == -math.inf


def test_choose_code_fails_when_no_code_qualifies():
    sweeps = [code_sweep(0, middle=1.0), code_sweep(1, middle=1.3)]
    match = r"no code ends its handover 1\.2 V below .*code 0: 1\.004 V, code 1: 0\.704 V"
    with pytest.raises(MeasurementError, match=match):
        choose_code(sweeps, margin=1.2)


def test_choose_code_takes_the_handover_nearest_the_centre_in_either_order():
    # middles at 0.9, 1.15 and 1.3 V
    sweeps = [code_sweep(code, middle=middle) for code, middle in ((0, 1.3), (1, 1.15), (2, 0.9))]
    assert choose_code(sweeps, margin=0.4)[0] == 1
    assert choose_code(list(reversed(sweeps)), margin=0.4)[0] == 1
    assert choose_code(sweeps, margin=0.4, centre=0.8)[0] == 2
    assert choose_code(sweeps, margin=0.4, centre=1.5)[0] == 0
