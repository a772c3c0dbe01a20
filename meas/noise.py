"""Output noise integration"""

import numpy as np

from meas.errors import MeasError


def integrate_rms(freq, density, f_low, f_high):
    """RMS of a noise density (V/sqrt(Hz)) integrated from f_low to f_high."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.shape != density.shape or freq.size < 2:
        raise MeasError("noise data needs matching frequency and density vectors")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(density))):
        raise MeasError("noise data holds a non-finite value")
    if np.any(np.diff(freq) <= 0):
        raise MeasError("frequency is not strictly increasing")
    if np.any(density < 0):
        raise MeasError("noise density is negative")
    if f_low >= f_high:
        raise MeasError("integration band is empty")
    tolerance = 1e-6 * f_high
    if freq[0] > f_low + tolerance or freq[-1] < f_high - tolerance:
        raise MeasError(f"noise data covers {freq[0]:.4g} to {freq[-1]:.4g} Hz, not the band")

    # integrate power density on a log grid, interpolated in log f
    grid = np.geomspace(f_low, f_high, 4001)
    power = np.interp(np.log(grid), np.log(freq), density ** 2)
    return float(np.sqrt(np.trapezoid(power, grid)))
