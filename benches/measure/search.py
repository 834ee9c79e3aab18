#==============================================================================
# search.py  Tuning-current search for a target cutoff
#==============================================================================
"""Secant search in log-log for the input that gives a target output.

The cutoff of a gm-C filter goes roughly as a power of the tuning current, so
the secant is taken on log(current) against log(cutoff), starting from a
guessed exponent.
"""

import math

from benches.measure import MeasureError


def log_secant(function, start, target, exponent=0.3, tolerance=1e-4, steps=10):
    """Input x with function(x) within tolerance (relative) of target.

    function must rise with x. Returns (x, function(x)).
    """
    if start <= 0 or target <= 0 or exponent <= 0:
        raise MeasureError("start, target and exponent must be positive")

    x0 = start
    y0 = _value(function, x0)
    if abs(y0 / target - 1) <= tolerance:
        return x0, y0
    x1 = x0 * (target / y0) ** (1 / exponent)

    for _ in range(steps):
        y1 = _value(function, x1)
        if abs(y1 / target - 1) <= tolerance:
            return x1, y1
        if x1 == x0 or y1 == y0:
            raise MeasureError(f"the output stays at {y1:g} as the input moves from {x0:g} to {x1:g}")
        slope = math.log(y1 / y0) / math.log(x1 / x0)
        if slope <= 0:
            raise MeasureError(f"the output falls as the input rises (slope {slope:.3g} near {x1:g})")
        x0, y0 = x1, y1
        x1 = x1 * (target / y1) ** (1 / slope)

    raise MeasureError(f"no input within {tolerance:g} of {target:g} after {steps} steps (last {y0:g} at {x0:g})")


def _value(function, x):
    y = function(x)
    if not (isinstance(y, (int, float)) and math.isfinite(y) and y > 0):
        raise MeasureError(f"the output at {x:g} is {y!r}, not a positive number")
    return float(y)
