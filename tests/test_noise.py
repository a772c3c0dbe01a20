import numpy as np
import pytest

from meas.errors import MeasError
from meas.noise import integrate_rms


def test_flat_density():
    freq = np.geomspace(0.5e6, 30e6, 200)
    density = np.full(freq.shape, 10e-9)
    assert integrate_rms(freq, density, 1e6, 20e6) == pytest.approx(10e-9 * np.sqrt(19e6), rel=1e-3)


def test_sloped_density():
    freq = np.geomspace(1e6, 20e6, 400)
    density = 1e-8 * np.sqrt(freq / 1e6)
    expected = 1e-8 * np.sqrt((20e6 ** 2 - 1e6 ** 2) / 2e6)
    assert integrate_rms(freq, density, 1e6, 20e6) == pytest.approx(expected, rel=2e-3)


def test_band_not_covered_fails():
    freq = np.geomspace(2e6, 20e6, 50)
    with pytest.raises(MeasError):
        integrate_rms(freq, np.ones(freq.shape) * 1e-8, 1e6, 20e6)


def test_negative_density_fails():
    freq = np.geomspace(1e6, 20e6, 50)
    density = np.ones(freq.shape) * 1e-8
    density[3] = -1e-9
    with pytest.raises(MeasError):
        integrate_rms(freq, density, 1e6, 20e6)
