import pytest

from toddle_rail.checks import MeasurementError
from toddle_rail.worst import highest, largest_magnitude, lowest, worst


@pytest.mark.parametrize(
    "values, labels, index",
    [([0.4e-3, -0.7e-3], ["tt", "slow_cold"], 1), ([-0.7e-3, 0.4e-3], ["slow_cold", "tt"], 0)],
)
def test_largest_magnitude_keeps_the_negative_value(values, labels, index):
    assert largest_magnitude(values, labels) == (-0.7e-3, index, "slow_cold")
    assert worst(values, "magnitude", labels) == (-0.7e-3, index, "slow_cold")


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_common_mode_point_in_both_orders(reverse):
    vcm = [0.0, 0.5, 1.1, 1.8, 3.3]
    noise = [41.0, 43.5, 52.0, 47.0, 44.0]
    if reverse:
        vcm, noise = vcm[::-1], noise[::-1]

    assert highest(noise, vcm).value == 52.0
    assert highest(noise, vcm).label == 1.1
    assert lowest(noise, vcm)[::2] == (41.0, 0.0)


@pytest.mark.parametrize("reverse", [False, True])
def test_picks_from_a_mapping_in_both_orders(reverse):
    margins = {"tt": 62.0, "slow_cold": 57.5, "fast_hot": 66.0}
    if reverse:
        margins = dict(reversed(margins.items()))

    assert worst(margins, "lowest").label == "slow_cold"
    assert worst(margins, "highest")[::2] == (66.0, "fast_hot")


def test_first_of_equal_values_wins():
    assert largest_magnitude([0.5, -0.5, 0.5]).index == 0
    assert largest_magnitude([0.5, -0.5, 0.5]).label is None


@pytest.mark.parametrize(
    "values, labels, match",
    [
        ([1.0, float("nan")], None, "NaN or infinity at index 1"),
        ([], None, "no values"),
        ([1.0, 2.0], ["a"], "1 labels for 2 values"),
    ],
)
def test_bad_values_fail(values, labels, match):
    with pytest.raises(MeasurementError, match=match):
        largest_magnitude(values, labels)


def test_unknown_pick_fails():
    match = "no worst-case pick 'largest', only magnitude, lowest, highest"
    with pytest.raises(MeasurementError, match=match):
        worst([1.0], "largest")
