from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from benches.model import read_block
from toddle_rail.checks import MeasurementError
from toddle_rail.model import (Follower, Model, ModelError, Pair, Steer, fit_follower, fit_pair, fit_slopes, fit_steer,
                               fit_unit, thermal_voltage)

CASES = Path(__file__).parent / "cases"
UT = thermal_voltage(27)
MV, UA = 1e-3, 1e-6

# at 5 uA a device: IC = 0.01, gm/I = 2/(1.3 UT (1 + sqrt(1.04))) = 29.46 /V, gm = 147.3 uS
PAIR = Pair(n=1.3, i_spec=500 * UA, body=0.0, ut=UT)
GM_FULL_TAIL = 147.3e-6


def known_model(follower_gain=0.9):
    steer = Steer(middle=1.1, width=0.05, tail=10 * UA, tail_slope=0.0, keeper=0.0)
    return Model(PAIR, PAIR, steer, Follower(follower_gain, 0.0), unit_shifted=0.0045, unit_direct=0.0045)


def test_thermal_voltage():
    assert thermal_voltage(27) == pytest.approx(25.86e-3, rel=1e-3)


def test_gm_at_the_rails():
    model = known_model()

    # shifted pair alone near vss, through the followers, and the direct pair alone near vdd
    assert model.transconductance(0.0) == pytest.approx(0.9 * GM_FULL_TAIL, rel=1e-3)
    assert model.transconductance(3.3) == pytest.approx(GM_FULL_TAIL, rel=1e-3)


def test_gm_through_the_handover():
    model = known_model(follower_gain=1.0)

    # each device at 2.5 uA: gm/I = 2/(1.3 UT (1 + sqrt(1.02))) = 29.61 /V, so Gm = 2 x 74.0 uS
    assert model.transconductance(1.1) == pytest.approx(148.1e-6, rel=2e-3)
    assert model.transconductance(1.1) > model.transconductance(0.0)


def test_offset_weighted_by_each_side():
    model = known_model()
    shifted, direct = 1.0 * MV, -2.0 * MV

    assert model.offset(0.0, shifted, direct) == pytest.approx(shifted, rel=1e-3)
    assert model.offset(3.3, shifted, direct) == pytest.approx(direct, rel=1e-3)

    # at the handover's middle the direct side weighs 1/0.9 as much as the shifted side
    assert model.offset(1.1, shifted, direct) == pytest.approx((0.9 * shifted + direct) / 1.9, rel=1e-2)


def test_one_dac_step():
    model = known_model(follower_gain=1.0)
    shifted_step, direct_step = model.steps(0.3)

    # u·I/Gm = 0.0045 x 10 uA / 147.3 uS
    assert shifted_step == pytest.approx(0.3055 * MV, rel=2e-3)
    assert abs(direct_step) < 1e-4 * shifted_step


def test_trim_nulls_both_rails():
    model = known_model()
    low, high = 0.3, 3.0
    trim = model.trim(1.0 * MV, -2.0 * MV, low, high)

    # -1.0 / 0.339 = -2.9 steps and 2.0 / 0.306 = 6.5 steps
    assert trim.shifted.steps == -3
    assert trim.direct.steps in (6, 7)
    residual = model.trimmed(np.array([low, high]), 1.0 * MV, -2.0 * MV, low, high, trim)
    half_steps = np.array([model.steps(low)[0], model.steps(high)[1]]) / 2
    assert np.all(np.abs(residual) <= half_steps)


def test_trim_clamps_past_full_scale():
    model = known_model()
    trim = model.trim(-8.0 * MV, 8.0 * MV, 0.3, 3.0)

    assert trim.shifted.clamped and trim.shifted.steps == 15
    assert trim.direct.clamped and trim.direct.steps == -15


def test_fit_recovers_the_pair():
    pair = Pair(n=1.35, i_spec=40 * UA, body=0.0, ut=UT)
    currents = np.array([1.25, 2.5, 5.0]) * UA
    found = fit_pair(currents, pair.gm_over_i(currents), UT)

    assert found.n == pytest.approx(1.35, rel=1e-3)
    assert found.i_spec == pytest.approx(40 * UA, rel=1e-2)


def test_fit_recovers_the_steer():
    steer = Steer(middle=1.12, width=0.055, tail=10.3 * UA, tail_slope=0.002, keeper=26e-9)
    vcm = np.round(np.arange(0, 3.3 + 0.005, 0.01), 6)
    share, tail = steer.share(vcm), steer.tail_sum(vcm)
    found = fit_steer(vcm, share * tail, (1 - share) * tail, 26e-9)

    assert found.middle == pytest.approx(1.12, abs=1e-4)
    assert found.width == pytest.approx(0.055, rel=1e-3)
    assert found.tail == pytest.approx(10.3 * UA, rel=1e-4)
    assert found.tail_slope == pytest.approx(0.002, rel=1e-2)


def test_fit_of_a_swapped_steer_fails():
    vcm = np.round(np.arange(0, 3.3 + 0.005, 0.01), 6)
    share = Steer(1.1, 0.05, 10 * UA, 0.0, 0.0).share(vcm)

    with pytest.raises(ModelError, match="does not hand the tail"):
        fit_steer(vcm, (1 - share) * 10 * UA, share * 10 * UA, 0.0)


def test_fit_recovers_the_follower_and_dac():
    vcm = np.round(np.arange(0, 3.3 + 0.005, 0.01), 6)
    share = Steer(1.1, 0.05, 10 * UA, 0.0, 0.0).share(vcm)
    follower = fit_follower(vcm, 0.95 + 0.998 * vcm - 0.001 * vcm**2, share)

    assert follower.gain == pytest.approx(0.998, abs=1e-4)
    assert follower.slope == pytest.approx(-0.002, abs=1e-4)
    tail = share * 10 * UA
    assert fit_unit(vcm, 8 * 0.0046 * tail, tail, 8) == pytest.approx(0.0046)


@pytest.mark.parametrize("values", [[1.0, float("nan"), 2.0], [1.0, 2.0]])
def test_fit_of_bad_data_fails(values):
    vcm = np.array([0.0, 0.01, 0.02])
    with pytest.raises(ModelError):
        fit_follower(vcm, np.array(values), np.ones(3))


def test_block_table_is_read():
    vcm, columns = read_block(CASES / "block_plain.txt", 0.03)

    assert vcm.tolist() == [0.0, 0.01, 0.02, 0.03]
    assert columns["follower"][3] == pytest.approx(0.99)


@pytest.mark.parametrize("name", ["block_truncated.txt", "block_garbled.txt", "block_missing.txt"])
def test_bad_block_table_fails(name):
    with pytest.raises(MeasurementError):
        read_block(CASES / name, 0.03)


def test_offset_slope_is_centred_by_the_trim():
    # the direct side's offset falls 0.4 mV a volt; nulled at 3.0 V it is still 0.6 mV at 1.5 V,
    # and one step fewer brings the worst over 1.5 V to 3.3 V down to about 0.43 mV
    model = replace(known_model(), slope_direct=-0.4e-3)
    low, high = 0.3, 3.0
    levels = np.round(np.arange(1.5, 3.3 + 0.005, 0.05), 4)
    vos_high = -2 * model.steps(high)[1]
    nulling = model.trim(0.0, vos_high, low, high)
    centred = model.trim(0.0, vos_high, low, high, levels)

    worst_nulling = np.abs(model.trimmed(levels, 0.0, vos_high, low, high, nulling)).max()
    worst_centred = np.abs(model.trimmed(levels, 0.0, vos_high, low, high, centred)).max()
    assert nulling.direct.steps == 2
    assert worst_nulling == pytest.approx(0.6 * MV, abs=0.01 * MV)
    assert centred.direct.steps == 1
    assert centred.shifted == nulling.shifted
    assert worst_centred == pytest.approx(0.43 * MV, abs=0.01 * MV)


def test_fit_recovers_the_offset_slopes():
    vcm = np.round(np.arange(0, 3.3 + 0.005, 0.01), 6)
    share = Steer(1.1, 0.05, 10 * UA, 0.0, 0.0).share(vcm)
    offset = share * (0.2 * MV - 0.3e-3 * vcm) + (1 - share) * (-0.1 * MV + 0.5e-3 * vcm)

    assert fit_slopes(vcm, offset, share) == pytest.approx((-0.3e-3, 0.5e-3), rel=1e-2)
