import numpy as np
import pytest

from meas.errors import MeasError
from meas.tune import figures, nearest_code, step_max_pct


def test_geometric_curve():
    f0 = 2.4e6 * 1.06 ** np.arange(32)
    result = figures(f0)
    assert result["code_3mhz"] == 4 and result["code_10mhz"] == 24
    assert result["err_3mhz_pct"] == pytest.approx(100 * abs(2.4 * 1.06 ** 4 / 3 - 1))
    assert result["step_max_pct"] == pytest.approx(6.0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_step_in_both_orders(order):
    steps = np.array([1.05, 1.12, 1.04, 1.03])[::order]
    f0 = 3e6 * np.concatenate(([1.0], np.cumprod(steps)))
    assert step_max_pct(f0, 0, 4) == pytest.approx(12.0)


def test_falling_step_counts():
    f0 = np.array([3e6, 3.3e6, 2.9e6, 3.4e6])
    assert step_max_pct(f0, 0, 3) == pytest.approx(100 * (3.4 / 2.9 - 1))


def test_codes_out_of_order():
    f0 = np.array([10.1e6, 8e6, 5e6, 3.05e6])
    assert nearest_code(f0, 3e6)[0] == 3
    assert figures(f0)["step_max_pct"] == pytest.approx(100 * (5 / 3.05 - 1))


def test_bad_curve_fails():
    with pytest.raises(MeasError):
        figures([3e6, float("nan"), 9e6])
    with pytest.raises(MeasError):
        figures([3e6])
