"""Phase margin from loop gain"""

import numpy as np

from meas.errors import MeasError


def phase_margin(freq, loop_gain):
    """Return (unity-gain frequency, phase margin in degrees) of a loop gain T(f).

    The loop gain is the return ratio with negative feedback taken out, so T is large and
    positive at low frequency and the margin is 180 deg plus its phase at |T| = 1.
    """
    freq = np.asarray(freq, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if freq.shape != loop_gain.shape or freq.size < 3:
        raise MeasError("loop gain needs matching frequency and response vectors")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(loop_gain))):
        raise MeasError("loop gain holds a non-finite value")
    if np.any(np.diff(freq) <= 0):
        raise MeasError("frequency is not strictly increasing")
    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1:
        raise MeasError("loop gain is below unity at the lowest frequency")
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise MeasError("loop gain does not cross unity inside the sweep")
    index = below[0]

    # interpolate the crossing in log f and log |T|
    x = np.log(freq[index - 1:index + 1])
    y = np.log(magnitude[index - 1:index + 1])
    share = y[0] / (y[0] - y[1])
    crossing = float(np.exp(x[0] + share * (x[1] - x[0])))
    phase = np.unwrap(np.angle(loop_gain))
    if abs(phase[0]) > np.pi / 4:
        raise MeasError("loop gain is not positive at the lowest frequency (sign of the return ratio)")
    phase_at = phase[index - 1] + share * (phase[index] - phase[index - 1])
    return crossing, float(180 + np.degrees(phase_at))
