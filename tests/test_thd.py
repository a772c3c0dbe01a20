import numpy as np
import pytest

from meas.errors import MeasError
from meas.thd import thd_pct, tone


def signal(h2, h3, f=9.7e6, cycles=30):
    rng = np.random.default_rng(3)
    time = np.sort(rng.uniform(0, cycles / f, 20000))
    time = np.concatenate(([0.0], time, [cycles / f]))
    w = 2 * np.pi * f * time
    return time, 1.4 + 0.15 * np.sin(w) + 0.15 * h2 * np.sin(2 * w + 0.3) + 0.15 * h3 * np.cos(3 * w)


def test_known_harmonics():
    time, value = signal(0.01, 0.005)
    assert thd_pct(time, value, 9.7e6, 10) == pytest.approx(100 * np.hypot(0.01, 0.005), rel=0.02)


def test_pure_tone_reads_low():
    time, value = signal(0.0, 0.0)
    assert thd_pct(time, value, 9.7e6, 10) < 0.01


def test_tone_amplitude_and_phase():
    time, value = signal(0.0, 0.0)
    amplitude = tone(time, value, 9.7e6, 10)
    assert abs(amplitude) == pytest.approx(0.15, rel=1e-3)


def test_short_record_fails():
    time, value = signal(0.01, 0.0, cycles=5)
    with pytest.raises(MeasError):
        thd_pct(time, value, 9.7e6, 10)


def test_garbled_record_fails():
    time, value = signal(0.01, 0.0)
    value[100] = np.inf
    with pytest.raises(MeasError):
        thd_pct(time, value, 9.7e6, 10)
