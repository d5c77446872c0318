import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import residual_spread  # noqa: E402


def test_fit_finds_known_sensitivities():
    rng = np.random.default_rng(3)
    deltas = rng.normal(0, 0.3, (30, 2))
    residuals = -2.0 - 11.5 * deltas[:, 0] - 4.0 * deltas[:, 1] + rng.normal(0, 0.01, 30)
    fit, rest = residual_spread.spread_fit(residuals, deltas)
    assert fit == pytest.approx([-2.0, -11.5, -4.0], abs=0.05)
    assert rest == pytest.approx(0.01, rel=0.5)

    # the pairs given in the other order come back exchanged
    swapped, _ = residual_spread.spread_fit(residuals, deltas[:, ::-1])
    assert swapped[1:] == pytest.approx([-4.0, -11.5], abs=0.05)


def test_fit_refuses_too_few_samples():
    with pytest.raises(SystemExit):
        residual_spread.spread_fit([1.0, 2.0, 3.0, 4.0], np.zeros((4, 2)))
    with pytest.raises(SystemExit):
        residual_spread.spread_fit([1.0] * 8, np.zeros((7, 2)))


def test_residual_needs_both_trim_points(tmp_path):
    (tmp_path / "command.log").write_text("level 0.300 V: residual +1.000 uV, settled 55.0 us\n"
                                          "level 3.000 V: residual +3.000 uV, settled 55.0 us\n")
    assert residual_spread.residual(tmp_path) == pytest.approx(2.0)
    (tmp_path / "command.log").write_text("level 0.300 V: residual +1.000 uV, settled 55.0 us\nresidual_uv = 1\n")
    with pytest.raises(SystemExit):
        residual_spread.residual(tmp_path)
