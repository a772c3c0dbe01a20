"""Tuning curve figures"""

import numpy as np

from meas.errors import MeasError


def _check(f0):
    f0 = np.asarray(f0, dtype=float)
    if f0.ndim != 1 or f0.size < 2:
        raise MeasError("tuning curve needs two codes or more")
    if not np.all(np.isfinite(f0)) or np.any(f0 <= 0):
        raise MeasError("tuning curve holds a non-positive or non-finite f0")
    return f0


def nearest_code(f0, target):
    """Return the code whose f0 lies nearest `target` in ratio, and its error in percent."""
    f0 = _check(f0)
    error = np.abs(f0 / target - 1)
    code = int(np.argmin(error))
    return code, float(100 * error[code])


def step_max_pct(f0, first, last):
    """Largest ratio of adjacent codes' f0, less one, in percent, over codes first..last."""
    f0 = _check(f0)
    low, high = sorted((first, last))
    if low < 0 or high >= f0.size:
        raise MeasError(f"codes {first} and {last} lie outside the curve")
    if low == high:
        return 0.0
    span = f0[low:high + 1]
    ratio = np.maximum(span[1:] / span[:-1], span[:-1] / span[1:])
    return float(100 * (ratio.max() - 1))


def figures(f0, low=3.0e6, high=10.0e6):
    """Return the tune bench's figures from f0 per code."""
    code_low, error_low = nearest_code(f0, low)
    code_high, error_high = nearest_code(f0, high)
    return {
        "err_3mhz_pct": error_low,
        "err_10mhz_pct": error_high,
        "step_max_pct": step_max_pct(f0, code_low, code_high),
        "code_3mhz": code_low,
        "code_10mhz": code_high,
    }


def search_code(measure, target, codes=32, known=None):
    """Code nearest `target` in ratio, found by bisection of an f0 that rises with the code.

    `measure(code)` returns f0 of one code; `known` holds the f0 already measured by code and
    is filled in, so a second target can reuse the first search's runs.
    """
    known = {} if known is None else known

    def f0(code):
        if code not in known:
            value = float(measure(code))
            if not np.isfinite(value) or value <= 0:
                raise MeasError(f"code {code}: f0 of {value} is not a positive number")
            known[code] = value
        return known[code]

    low, high = 0, codes - 1
    if f0(high) <= f0(low):
        raise MeasError(f"f0 does not rise from code {low} to code {high}")
    if target <= f0(low):
        return low, 100 * abs(f0(low) / target - 1)
    if target >= f0(high):
        return high, 100 * abs(f0(high) / target - 1)
    while high - low > 1:
        middle = (low + high) // 2
        if f0(middle) < target:
            low = middle
        else:
            high = middle
    if f0(high) <= f0(low):
        raise MeasError(f"f0 does not rise from code {low} to code {high}")
    errors = {code: abs(f0(code) / target - 1) for code in (low, high)}
    code = min(errors, key=errors.get)
    return code, 100 * errors[code]
