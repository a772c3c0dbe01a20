"""Centre frequency and bandwidth from AC data"""

import numpy as np

from meas.errors import MeasError


def _check(freq, response):
    freq = np.asarray(freq, dtype=float)
    magnitude = np.abs(np.asarray(response))
    if freq.ndim != 1 or freq.shape != magnitude.shape or freq.size < 5:
        raise MeasError("AC data needs matching frequency and response vectors of five points or more")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(magnitude))):
        raise MeasError("AC data holds a non-finite value")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise MeasError("frequency must be positive and strictly increasing")
    if np.any(magnitude <= 0):
        raise MeasError("response magnitude must be positive")
    return freq, magnitude


def peak(freq, response):
    """Return (f0, peak magnitude) of a bandpass response, interpolated in log frequency."""
    freq, magnitude = _check(freq, response)
    index = int(np.argmax(magnitude))
    if index == 0 or index == freq.size - 1:
        raise MeasError(f"response peaks at the sweep edge ({freq[index]:.4g} Hz)")

    # fit a parabola through the three points around the peak, in log f and dB
    x = np.log(freq[index - 1:index + 2])
    y = 20 * np.log10(magnitude[index - 1:index + 2])
    a, b, c = np.polyfit(x, y, 2)
    if a >= 0:
        raise MeasError("peak is not a maximum")
    x_peak = -b / (2 * a)
    return float(np.exp(x_peak)), float(10 ** ((c - b * b / (4 * a)) / 20))


def _crossing(freq, level, lo, hi):
    """Log-interpolated frequency where `level` (dB minus target) changes sign between lo and hi."""
    x0, x1 = np.log(freq[lo]), np.log(freq[hi])
    y0, y1 = level[lo], level[hi]
    return float(np.exp(x0 + (x1 - x0) * y0 / (y0 - y1)))


def band_edges(freq, response):
    """Return (f_low, f_high), the -3 dB points on either side of the peak."""
    freq, magnitude = _check(freq, response)
    f0, top = peak(freq, response)
    level = 20 * np.log10(magnitude / top) + 10 * np.log10(2)
    index = int(np.argmax(magnitude))

    below = np.nonzero(level[:index] < 0)[0]
    above = np.nonzero(level[index:] < 0)[0]
    if below.size == 0:
        raise MeasError("no -3 dB point below the peak inside the sweep")
    if above.size == 0:
        raise MeasError("no -3 dB point above the peak inside the sweep")
    low = below[-1]
    high = index + above[0]
    return _crossing(freq, level, low, low + 1), _crossing(freq, level, high - 1, high)


def quality(freq, response):
    """Return (f0, Q, peak magnitude) with Q = f0 over the -3 dB bandwidth."""
    f0, top = peak(freq, response)
    f_low, f_high = band_edges(freq, response)
    return f0, f0 / (f_high - f_low), top
