import pytest

from toddle_rail.checks import MeasurementError
from toddle_rail.offset import trim_code, worst_offset


def test_codes_of_both_signs():
    # -3.3 steps round to -3 with the sign bit set, 7.1 steps to 7 with it clear
    shifted, direct = trim_code(-3.3), trim_code(7.1)

    assert shifted == (0b10011, -3, False)
    assert direct == (0b00111, 7, False)
    assert shifted.bits() == (1, 0, 0, 1, 1)
    assert direct.bits() == (0, 0, 1, 1, 1)


def test_rounding_to_the_nearest_step():
    assert trim_code(4.0) == (4, 4, False)
    assert trim_code(-1.8) == (0b10010, -2, False)


def test_beyond_full_scale_is_clamped_and_flagged():
    assert trim_code(20.0) == (15, 15, True)
    assert trim_code(-21.4) == (0b11111, -15, True)


def test_full_scale_itself_is_not_clamped():
    assert trim_code(15.0) == (15, 15, False)
    assert trim_code(-15.0) == (31, -15, False)


def test_wider_dac():
    assert trim_code(20.0, bits=5) == (20, 20, False)


@pytest.mark.parametrize("steps", [float("nan"), float("inf")])
def test_code_needs_a_finite_step_count(steps):
    with pytest.raises(MeasurementError, match="cannot trim"):
        trim_code(steps)


def test_worst_offset_in_both_orders():
    mv = 1e-3
    vcm = [0.3, 1.65, 3.0]
    vos = [0.2 * mv, 0.5 * mv, -0.6 * mv]

    assert worst_offset(vcm, vos) == (-0.6 * mv, 2, 3.0)
    assert worst_offset(vcm[::-1], vos[::-1]) == (-0.6 * mv, 0, 3.0)
