import numpy as np
import pytest

from meas.errors import MeasError
from meas import tune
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


def test_search_matches_the_full_curve():
    print("bisection against the full curve")
    curve = [2.0e6 * 1.06 ** code for code in range(32)]
    calls = []

    def measure(code):
        calls.append(code)
        return curve[code]

    for target in (3e6, 10e6, 2.1e6, 1e6, 20e6):
        assert tune.search_code(measure, target)[0] == tune.nearest_code(curve, target)[0]
    assert len(set(calls)) < 32


def test_search_reuses_known_codes():
    curve = [2.0e6 * 1.06 ** code for code in range(32)]
    known = {}
    tune.search_code(lambda code: curve[code], 3e6, known=known)
    first = dict(known)
    tune.search_code(lambda code: pytest.fail("measured again") if code in first else curve[code],
                     3e6, known=known)


def test_search_of_falling_curve_fails():
    with pytest.raises(MeasError):
        tune.search_code(lambda code: 10e6 - code * 1e5, 5e6)


def test_search_of_bad_f0_fails():
    with pytest.raises(MeasError):
        tune.search_code(lambda code: float("nan"), 5e6)
