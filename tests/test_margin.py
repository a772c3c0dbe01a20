import numpy as np
import pytest
from scipy.optimize import brentq

from meas.errors import MeasError
from meas.margin import phase_margin


def two_pole(freq, gain, p1, p2):
    s = 1j * freq
    return gain / ((1 + s / p1) * (1 + s / p2))


@pytest.mark.parametrize("p2", [2e6, 20e6])
def test_two_pole_loop(p2):
    freq = np.geomspace(1e2, 1e9, 701)
    gain, p1 = 1000.0, 10e3
    crossing = brentq(lambda f: abs(two_pole(f, gain, p1, p2)) - 1, 1e3, 1e9)
    expected = 180 - np.degrees(np.arctan(crossing / p1) + np.arctan(crossing / p2))
    found_crossing, margin = phase_margin(freq, two_pole(freq, gain, p1, p2))
    assert found_crossing == pytest.approx(crossing, rel=1e-2)
    assert margin == pytest.approx(expected, abs=0.5)


def test_inverted_loop_fails():
    freq = np.geomspace(1e2, 1e9, 701)
    with pytest.raises(MeasError):
        phase_margin(freq, -two_pole(freq, 1000.0, 10e3, 20e6))


def test_no_crossing_fails():
    freq = np.geomspace(1e2, 1e5, 101)
    with pytest.raises(MeasError):
        phase_margin(freq, two_pole(freq, 1000.0, 10e3, 20e6))
