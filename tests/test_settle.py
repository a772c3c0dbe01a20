import numpy as np
import pytest

from meas.errors import MeasError
from meas.settle import mean, peak_excursion, settle_time


def test_exponential_settling():
    time = np.linspace(0, 3e-6, 30001)
    start = 1e-6
    value = np.where(time < start, 0.1, 0.1 * np.exp(-(time - start) / 100e-9))
    assert settle_time(time, value, start, 0.0, 5e-3) == pytest.approx(100e-9 * np.log(20), rel=1e-3)


def test_late_excursion_counts():
    time = np.linspace(0, 3e-6, 3001)
    value = np.zeros(time.shape)
    value[(time > 1.9e-6) & (time < 2.0e-6)] = 0.01
    assert settle_time(time, value, 0.5e-6, 0.0, 5e-3) == pytest.approx(1.5e-6, abs=2e-9)


def test_unsettled_record_fails():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasError):
        settle_time(time, np.ones(time.shape), 0.0, 0.0, 5e-3)


def test_mean_and_excursion():
    time = np.linspace(0, 2e-6, 2001)
    value = np.where(time < 1e-6, 1.0, 3.0)
    assert mean(time, value, 1e-6, 2e-6) == pytest.approx(3.0, rel=2e-3)
    assert peak_excursion(time, value - 2.0, 0.5e-6, 0.0) == pytest.approx(1.0)
    with pytest.raises(MeasError):
        mean(time, value, 1e-6, 3e-6)
