import numpy as np
import pytest

from meas.acfit import band_edges, peak, quality
from meas.errors import MeasError


def bandpass(freq, f0, q, gain=1.0):
    s = 2j * np.pi * freq
    w0 = 2 * np.pi * f0
    return gain * (s * w0 / q) / (s * s + s * w0 / q + w0 * w0)


FREQ = np.geomspace(0.5e6, 50e6, 201)


@pytest.mark.parametrize("f0, q", [(4.7e6, 0.93), (9.8e6, 1.12), (2.2e6, 0.86)])
def test_known_biquad(f0, q):
    found_f0, found_q, top = quality(FREQ, bandpass(FREQ, f0, q, 0.8))
    assert found_f0 == pytest.approx(f0, rel=2e-3)
    assert found_q == pytest.approx(q, rel=5e-3)
    assert top == pytest.approx(0.8, rel=1e-3)


def test_band_edges_in_order():
    f0, q = 5e6, 1.0
    low, high = band_edges(FREQ, bandpass(FREQ, f0, q))
    root = np.sqrt(1 + 1 / (4 * q * q))
    assert low == pytest.approx(f0 * (root - 1 / (2 * q)), rel=3e-3)
    assert high == pytest.approx(f0 * (root + 1 / (2 * q)), rel=3e-3)


def test_peak_at_sweep_edge_fails():
    with pytest.raises(MeasError):
        peak(FREQ, bandpass(FREQ, 60e6, 1.0))


def test_missing_band_edge_fails():
    narrow = np.geomspace(4e6, 6e6, 51)
    with pytest.raises(MeasError):
        band_edges(narrow, bandpass(narrow, 5e6, 1.0))


def test_non_finite_input_fails():
    response = bandpass(FREQ, 5e6, 1.0)
    response[40] = np.nan
    with pytest.raises(MeasError):
        quality(FREQ, response)
