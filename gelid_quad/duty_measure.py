import math

import numpy as np

from gelid_quad.measure import MeasurementError, checked, edges_between

MID_CODE = 128


class MissingEdge(MeasurementError):
    """The output gave no edge within reach of a reference edge."""


# TRIM CURVE

def window_delay(time, reference, output, threshold, start, stop, reach, rising):
    """Delay from the last reference edge in a window to the first output edge after it.

    Both edges are of the same direction. The output edge must come within reach
    of the reference edge, so a missing edge raises instead of pairing with a later one.
    """
    time, reference = checked(time, reference)
    _, output = checked(time, output)
    if not np.isfinite(reach) or reach <= 0:
        raise MeasurementError("reach must be positive")
    found = edges_between(time, reference, threshold, start, stop, rising)
    if found.size == 0:
        raise MeasurementError(f"no reference edge between {start:.4g} s and {stop:.4g} s")
    after = edges_between(time, output, threshold, found[-1], found[-1] + reach, rising)
    if after.size == 0:
        raise MissingEdge(f"no output edge within {reach:.4g} s of the reference edge at {found[-1]:.4g} s")
    return float(after[0] - found[-1])


def code_delays(time, reference, output, threshold, windows, reach, rising, missing_ends=False, mid=MID_CODE):
    """window_delay in each code's window, keyed by code.

    With missing_ends, a code at either end of the range whose output edge does not
    come within reach reads NaN, so that a trim ramp that ends before it crosses is
    recorded as such. A missing edge at the mid code, or at a code between two codes
    with edges, raises all the same.
    """
    if mid not in windows:
        raise MeasurementError(f"code {mid} has no window")
    delays = {}
    for code in sorted(windows):
        start, stop = windows[code]
        try:
            delays[code] = window_delay(time, reference, output, threshold, start, stop, reach, rising)
        except MissingEdge as error:
            if not missing_ends or code == mid:
                raise MissingEdge(f"code {code}: {error}") from None
            delays[code] = math.nan
    passed = [code for code, delay in delays.items() if math.isfinite(delay)]
    inside = [code for code, delay in delays.items() if passed[0] < code < passed[-1] and not math.isfinite(delay)]
    if inside:
        raise MissingEdge(f"codes {inside} give no output edge between codes that do")
    return delays


def edgeless_codes(delays):
    """Codes whose delay reads NaN, in rising order."""
    return sorted(code for code, delay in delays.items() if not math.isfinite(delay))


def trim_curve(codes, fall_delays, rise_delays, mid=MID_CODE):
    """Figures of a trim sweep over consecutive codes.

    Returns the falling-edge shift of the lowest and highest code against mid,
    the largest step between neighbouring codes (by size), whether every step
    delays the fall, and the spread of the rising-edge delay over all codes.
    """
    codes = np.asarray(codes)
    fall = np.asarray(fall_delays, dtype=float)
    rise = np.asarray(rise_delays, dtype=float)
    if codes.ndim != 1 or codes.size < 2 or fall.shape != codes.shape or rise.shape != codes.shape:
        raise MeasurementError("one fall and one rise delay a code, two codes or more")
    if not np.all(np.isfinite(fall)) or not np.all(np.isfinite(rise)):
        raise MeasurementError("a delay is not finite")
    if not np.issubdtype(codes.dtype, np.integer) or np.any(np.diff(codes) != 1):
        raise MeasurementError("codes must be consecutive integers in rising order")
    if mid not in codes:
        raise MeasurementError(f"code {mid} is not in the sweep")
    centre = fall[codes == mid][0]
    steps = np.diff(fall)
    return {
        "low": float(fall[0] - centre),
        "high": float(fall[-1] - centre),
        "step_max": float(np.max(np.abs(steps))),
        "monotonic": bool(np.all(steps > 0)),
        "rise_shift": float(np.ptp(rise)),
    }


# DETECTOR

def running_mean(time, value, span):
    """Mean over the span before each sample, so a ripple of that period drops out.

    Samples closer than one span to the start are left out.
    """
    time, value = checked(time, value)
    if not np.isfinite(span) or span <= 0:
        raise MeasurementError("span must be positive")
    if time[-1] - time[0] <= span:
        raise MeasurementError("waveform is shorter than the averaging span")
    area = np.concatenate(([0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)))
    keep = time >= time[0] + span
    before = np.interp(time[keep] - span, time, area)
    return time[keep], (area[keep] - before) / span


def step_time_constant(time, value, start, initial, final):
    """Time from start until value has moved 1 - 1/e of the way from initial to final.

    Raises if it never gets there, or if the two levels are equal.
    """
    time, value = checked(time, value)
    step = float(final) - float(initial)
    if not np.isfinite(step) or step == 0:
        raise MeasurementError("initial and final levels must differ")
    if not time[0] <= start < time[-1]:
        raise MeasurementError("step time lies outside the waveform")
    progress = (value - initial) / step
    target = 1 - np.exp(-1)
    after = np.nonzero((time >= start) & (progress >= target))[0]
    if after.size == 0:
        raise MeasurementError("the response never reaches 1 - 1/e of the step")
    index = after[0]
    if index == 0 or time[index - 1] < start:
        return float(time[index] - start)
    p0, p1 = progress[index - 1], progress[index]
    t0, t1 = time[index - 1], time[index]
    return float(t0 + (target - p0) * (t1 - t0) / (p1 - p0) - start)


def detector_gain(level_before, level_after, duty_before, duty_after):
    """Change of the detector difference per percent of duty, in volts.

    The levels are the detector output less the reference, the duties the mean
    duty of the two outputs averaged, as fractions.
    """
    values = np.array([level_before, level_after, duty_before, duty_after], dtype=float)
    if not np.all(np.isfinite(values)):
        raise MeasurementError("a level or duty is not finite")
    change = 100 * (duty_after - duty_before)
    if abs(change) < 0.1:
        raise MeasurementError("the duty moved by less than 0.1%")
    return float((level_after - level_before) / change)


def ripple(time, value, start, stop):
    """Peak-to-peak of value between start and stop."""
    time, value = checked(time, value)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError("ripple window lies outside the waveform")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError("fewer than two points in the ripple window")
    return float(np.ptp(value[inside]))


# MONITOR MUX

def worst_error(pairs):
    """Largest difference between a measured level and its intended level.

    pairs maps a name to (measured, intended); the name of the worst is returned too.
    """
    if not pairs:
        raise MeasurementError("no levels to compare")
    worst_name, worst = None, -1.0
    for name, pair in pairs.items():
        if len(pair) != 2:
            raise MeasurementError(f"{name}: a measured and an intended level are needed")
        measured, intended = (float(number) for number in pair)
        if not np.isfinite(measured) or not np.isfinite(intended):
            raise MeasurementError(f"{name}: level is not finite")
        if abs(measured - intended) > worst:
            worst_name, worst = name, abs(measured - intended)
    return worst_name, worst
