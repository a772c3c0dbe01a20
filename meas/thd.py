"""Harmonic distortion by FFT"""

import numpy as np

from meas.errors import MeasError


def coherent_window(time, value, frequency, cycles, points_per_cycle=64):
    """Resample the last `cycles` periods of a transient onto a uniform grid."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 4:
        raise MeasError("transient needs matching time and value vectors")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasError("transient holds a non-finite value")
    if np.any(np.diff(time) < 0):
        raise MeasError("time is not increasing")
    if frequency <= 0 or cycles < 1:
        raise MeasError("window needs a positive frequency and at least one cycle")
    length = cycles / frequency
    start = time[-1] - length
    if start < time[0]:
        raise MeasError(f"transient is shorter than {cycles} cycles at {frequency:.4g} Hz")
    count = cycles * points_per_cycle
    grid = start + np.arange(count) * (length / count)
    return grid, np.interp(grid, time, value)


def tone(time, value, frequency, cycles):
    """Return the complex amplitude of the tone at `frequency` over the last `cycles` periods."""
    grid, samples = coherent_window(time, value, frequency, cycles)
    phase = np.exp(-2j * np.pi * frequency * (grid - grid[0]))
    return 2 * np.mean(samples * phase)


def thd_pct(time, value, frequency, cycles, harmonics=9):
    """THD in percent of the fundamental, from harmonics 2 to `harmonics`."""
    points = 64
    if harmonics >= points * cycles // 2 or harmonics < 2:
        raise MeasError("harmonic count does not fit the window")
    _, samples = coherent_window(time, value, frequency, cycles, points)
    spectrum = np.abs(np.fft.rfft(samples - samples.mean())) / samples.size
    fundamental = spectrum[cycles]
    if fundamental <= 0:
        raise MeasError("no fundamental in the window")
    distortion = spectrum[[cycles * order for order in range(2, harmonics + 1)]]
    return float(100 * np.sqrt(np.sum(distortion ** 2)) / fundamental)
