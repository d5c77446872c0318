import pytest

from toddle_rail.checks import MeasurementError
from toddle_rail.offset import null_code, trim_codes, worst_offset

MV = 1e-3
STEP_SHIFTED = 0.30 * MV
STEP_DIRECT = -0.28 * MV


def residual(vos, trim_code, step):
    return vos + trim_code.steps * step


def test_trim_with_both_signs():
    # -1.0 / 0.30 = -3.3 steps, sign bit set; 2.0 / 0.28 = 7.1 steps, sign bit clear
    trim = trim_codes(1.0 * MV, 2.0 * MV, STEP_SHIFTED, STEP_DIRECT)

    assert trim.shifted == (0b10011, -3, False)
    assert trim.direct == (0b00111, 7, False)
    assert trim.shifted.bits() == (1, 0, 0, 1, 1)
    assert trim.direct.bits() == (0, 0, 1, 1, 1)
    assert residual(1.0 * MV, trim.shifted, STEP_SHIFTED) == pytest.approx(0.1 * MV)
    assert residual(2.0 * MV, trim.direct, STEP_DIRECT) == pytest.approx(0.04 * MV)


def test_trim_with_the_signs_reversed():
    # 1.2 / 0.30 = 4 steps; -0.5 / 0.28 = -1.8 steps, rounded to -2
    trim = trim_codes(-1.2 * MV, -0.5 * MV, STEP_SHIFTED, STEP_DIRECT)

    assert trim.shifted == (4, 4, False)
    assert trim.direct == (0b10010, -2, False)
    assert abs(residual(-0.5 * MV, trim.direct, STEP_DIRECT)) <= abs(STEP_DIRECT) / 2


def test_trim_beyond_full_scale_is_clamped_and_flagged():
    # 6.0 / 0.30 = 20 steps and -6.0 / 0.28 = -21.4 steps, both past 15
    trim = trim_codes(-6.0 * MV, -6.0 * MV, STEP_SHIFTED, STEP_DIRECT)

    assert trim.shifted == (15, 15, True)
    assert trim.direct == (0b11111, -15, True)


def test_full_scale_itself_is_not_clamped():
    assert null_code(4.5 * MV, -STEP_SHIFTED) == (15, 15, False)
    assert null_code(4.5 * MV, STEP_SHIFTED) == (31, -15, False)


def test_wider_dac():
    assert null_code(-6.0 * MV, STEP_SHIFTED, bits=5) == (20, 20, False)


@pytest.mark.parametrize("step", [0.0, float("nan")])
def test_trim_needs_a_step(step):
    with pytest.raises(MeasurementError, match="cannot trim"):
        null_code(1.0 * MV, step)


def test_worst_offset_in_both_orders():
    vcm = [0.3, 1.65, 3.0]
    vos = [0.2 * MV, 0.5 * MV, -0.6 * MV]

    assert worst_offset(vcm, vos) == (-0.6 * MV, 2, 3.0)
    assert worst_offset(vcm[::-1], vos[::-1]) == (-0.6 * MV, 0, 3.0)
