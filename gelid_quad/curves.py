import functools
import math

import numpy as np


class CurveError(ValueError):
    pass


# MONOTONE CUBIC
def _end_slope(near, far, secant, next_secant):
    slope = ((2 * near + far) * secant - near * next_secant) / (near + far)
    if np.sign(slope) != np.sign(secant):
        return 0.0
    if np.sign(secant) != np.sign(next_secant) and abs(slope) > abs(3 * secant):
        return 3 * secant
    return float(slope)


def node_slopes(x, y):
    """Slopes at the nodes of the monotone cubic through (x, y), Fritsch and Butland's weighting."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    widths = np.diff(x)
    secants = np.diff(y) / widths
    slopes = np.zeros_like(y)
    if x.size == 2:
        slopes[:] = secants[0]
        return slopes
    for k in range(1, x.size - 1):
        if secants[k - 1] * secants[k] > 0:
            left, right = 2 * widths[k] + widths[k - 1], widths[k] + 2 * widths[k - 1]
            slopes[k] = (left + right) / (left / secants[k - 1] + right / secants[k])
    slopes[0] = _end_slope(widths[0], widths[1], secants[0], secants[1])
    slopes[-1] = _end_slope(widths[-1], widths[-2], secants[-1], secants[-2])
    return slopes


def cubic(x, y, at):
    """The monotone cubic through (x, y) at one point inside x's span."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    slopes = node_slopes(x, y)
    k = int(np.clip(np.searchsorted(x, at, side="right") - 1, 0, x.size - 2))
    width = x[k + 1] - x[k]
    t = (at - x[k]) / width
    return float((2 * t ** 3 - 3 * t ** 2 + 1) * y[k] + (t ** 3 - 2 * t ** 2 + t) * width * slopes[k]
                 + (3 * t ** 2 - 2 * t ** 3) * y[k + 1] + (t ** 3 - t ** 2) * width * slopes[k + 1])


def finite_run(values, index):
    """First and last index of the unbroken run of finite values that holds index."""
    first = last = index
    while first > 0 and math.isfinite(values[first - 1]):
        first -= 1
    while last < len(values) - 1 and math.isfinite(values[last + 1]):
        last += 1
    return first, last


# BAND CURVES
@functools.lru_cache(maxsize=4096)
def _rate_cubic(points, row, index):
    """Nodes, 1/D and node slopes of the run that holds index, from the arrays' bytes."""
    points, row = np.frombuffer(points), np.frombuffer(row)
    first, last = finite_run(row, index)
    x, rates = points[first:last + 1], 1 / row[first:last + 1]
    return tuple(x.tolist()), tuple(rates.tolist()), tuple(node_slopes(x, rates).tolist())


def delay(points, row, vctrl):
    """D at one vctrl, a monotone cubic in 1/D through the measured run, held at the ends.

    1/D is close to linear in vctrl and D is not. Straight segments in D make Kdl the
    secant of one segment, a third under the loop gain that the transistors show at lock.
    Between a point and a NaN the delay is NaN.
    """
    points, row = np.asarray(points, dtype=float), np.asarray(row, dtype=float)
    held = float(np.interp(vctrl, points, row))
    if not math.isfinite(held) or vctrl <= points[0] or vctrl >= points[-1] or vctrl in points:
        return held
    x, rates, slopes = _rate_cubic(points.tobytes(), row.tobytes(), int(np.searchsorted(points, vctrl)) - 1)
    k = 0
    while x[k + 1] < vctrl:
        k += 1
    width = x[k + 1] - x[k]
    t = (vctrl - x[k]) / width
    rate = ((2 * t ** 3 - 3 * t ** 2 + 1) * rates[k] + (t ** 3 - 2 * t ** 2 + t) * width * slopes[k]
            + (3 * t ** 2 - 2 * t ** 3) * rates[k + 1] + (t ** 3 - t ** 2) * width * slopes[k + 1])
    return 1 / rate


def gain(points, row, vctrl, step=1e-4):
    """Kdl = -dD/dvctrl (s/V) at one vctrl."""
    return -(delay(points, row, vctrl + step) - delay(points, row, vctrl - step)) / (2 * step)


def control(points, row, target):
    """vctrl at which the curve gives target, or None where the band cannot reach it.

    The curve must fall with vctrl over one unbroken run of finite points.
    """
    points, row = np.asarray(points, dtype=float), np.asarray(row, dtype=float)
    finite = np.isfinite(row)
    if finite.sum() < 2:
        return None
    indices = np.nonzero(finite)[0]
    volts, delays = points[finite], row[finite]
    if np.any(np.diff(indices) != 1) or np.any(np.diff(delays) >= 0):
        raise CurveError("a band curve must fall with vctrl over one unbroken run of points")
    if not delays.min() <= target <= delays.max():
        return None
    low, high = float(volts[0]), float(volts[-1])
    for _ in range(60):
        middle = (low + high) / 2
        if delay(points, row, middle) > target:
            low = middle
        else:
            high = middle
    return (low + high) / 2
