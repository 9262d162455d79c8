import numpy as np

from .measure import MeasurementError, _edge_times, checked, edges

TAPS = 5
MIN_TAP0_ERROR = 0.01  # growth is undefined for a tap0 duty this close to 50%


def tap_edges(time, value, vdd):
    """Rising and falling VDD/2 crossings of one tap."""
    if not np.isfinite(vdd) or vdd <= 0:
        raise MeasurementError("vdd must be positive and finite")
    return edges(time, value, vdd / 2, True), edges(time, value, vdd / 2, False)


def matched_pulses(rises, falls, launches):
    """Follows each launch edge down the line and returns its pulse on every tap.

    rises and falls hold one array of edge times per tap, tap0 first. A launch is
    the time of a source rising edge. Its tap0 pulse starts at the first tap0 rise
    after it, and its tap k pulse at the first tap k rise after the tap k-1 one,
    because a stage delays by less than a period. The result has the shape
    (launches, taps, 2) with the rise and fall of each pulse.
    """
    if len(rises) != len(falls) or not rises:
        raise MeasurementError("one rising and one falling edge list per tap are needed")
    launches = _edge_times(launches)
    rises = [np.asarray(r, dtype=float) for r in rises]
    falls = [np.asarray(f, dtype=float) for f in falls]
    pulses = np.empty((launches.size, len(rises), 2))
    for n, launch in enumerate(launches):
        after = launch
        for tap, (rise, fall) in enumerate(zip(rises, falls)):
            later = rise[rise > after]
            if later.size == 0:
                raise MeasurementError(f"tap{tap} has no rising edge after {after:.4e} s")
            start = later[0]
            ends = fall[fall > start]
            if ends.size == 0:
                raise MeasurementError(f"tap{tap} has no falling edge after {start:.4e} s")
            pulses[n, tap] = start, ends[0]
            after = start
    return pulses


def duties(pulses, period):
    """High time of each matched pulse as a fraction of the clock period."""
    pulses = np.asarray(pulses, dtype=float)
    if pulses.ndim != 3 or pulses.shape[2] != 2 or pulses.size == 0:
        raise MeasurementError("pulses must have the shape (launches, taps, 2)")
    if not np.isfinite(period) or period <= 0:
        raise MeasurementError("period must be positive and finite")
    width = pulses[:, :, 1] - pulses[:, :, 0]
    if np.any(width <= 0) or np.any(width >= period):
        raise MeasurementError("a pulse is not shorter than the period")
    return width / period


def line_delays(pulses):
    """tap0 to last tap rising-edge delay of each launch (D)."""
    pulses = np.asarray(pulses, dtype=float)
    if pulses.ndim != 3 or pulses.shape[1] < 2:
        raise MeasurementError("pulses must hold at least two taps")
    return pulses[:, -1, 0] - pulses[:, 0, 0]


def walk_pct(duty):
    """Largest duty change from one tap to the next, in %, over the rows of duty."""
    duty = np.atleast_2d(np.asarray(duty, dtype=float))
    if duty.shape[1] < 2 or not np.all(np.isfinite(duty)):
        raise MeasurementError("duty needs at least two finite taps a row")
    return float(100 * np.max(np.abs(np.diff(duty, axis=1))))


def growth_ratio(duty):
    """Largest |duty error of the last tap| / |duty error of tap0| over the rows."""
    duty = np.atleast_2d(np.asarray(duty, dtype=float))
    if duty.shape[1] < 2 or not np.all(np.isfinite(duty)):
        raise MeasurementError("duty needs at least two finite taps a row")
    first = np.abs(duty[:, 0] - 0.5)
    if np.any(first < MIN_TAP0_ERROR):
        raise MeasurementError("tap0 is too close to 50% for a growth ratio")
    return float(np.max(np.abs(duty[:, -1] - 0.5) / first))


def swing_pct(time, value, vdd, period, start, stop):
    """100 less the worst shortfall, in % of VDD, of a cycle's peak from VDD or its trough from ground.

    Each whole period from start is judged on its own, so a single cycle that stops
    short counts. An overshoot beyond a rail is no shortfall.
    """
    time, value = checked(time, value)
    if not np.isfinite(vdd) or vdd <= 0 or not np.isfinite(period) or period <= 0:
        raise MeasurementError("vdd and period must be positive and finite")
    if not (time[0] <= start < stop <= time[-1]) or stop - start < period:
        raise MeasurementError("the swing window does not hold one period of the waveform")
    worst = 0.0
    cycles = int((stop - start) // period)
    for cycle in range(cycles):
        inside = (time >= start + cycle * period) & (time < start + (cycle + 1) * period)
        if np.count_nonzero(inside) < 4:
            raise MeasurementError("too few points in a cycle to judge the swing")
        peak, trough = value[inside].max(), value[inside].min()
        worst = max(worst, vdd - peak, trough)
    return float(100 - 100 * worst / vdd)


def stopped(rises, period, start, stop):
    """True when a tap misses a clock edge between start and stop.

    A missed edge leaves a gap of two periods between rises, and a tap that stops
    leaves none at all. An extra edge, a gap under half a period, counts too.
    """
    if not np.isfinite(period) or period <= 0 or not stop - start >= 2 * period:
        raise MeasurementError("the window must hold two periods")
    rises = np.asarray(rises, dtype=float)
    inside = np.concatenate(([start], rises[(rises >= start) & (rises <= stop)], [stop]))
    gaps = np.diff(inside)
    if inside.size < 3:
        return True
    return bool(np.any(gaps[1:-1] > 1.5 * period) or np.any(gaps[1:-1] < 0.5 * period)
                or gaps[0] > 1.5 * period or gaps[-1] > 1.5 * period)


def worst(cases, key, largest=True):
    """The case with the largest (or smallest) value under key."""
    if not cases:
        raise MeasurementError(f"no cases to judge {key}")
    values = [case[key] for case in cases]
    if not all(np.isfinite(values)):
        raise MeasurementError(f"a case has no finite {key}")
    index = int(np.argmax(values) if largest else np.argmin(values))
    return cases[index]


def window_ratios(slow, fast):
    """D at the slow end of the window over D at the fast end, band by band."""
    slow = np.asarray(slow, dtype=float)
    fast = np.asarray(fast, dtype=float)
    if slow.ndim != 1 or slow.size == 0 or slow.shape != fast.shape:
        raise MeasurementError("one slow-end and one fast-end delay per band are needed")
    if not (np.all(np.isfinite(slow)) and np.all(np.isfinite(fast))) or np.any(fast <= 0):
        raise MeasurementError("a band delay is missing, infinite or not positive")
    if np.any(slow <= fast):
        raise MeasurementError("a band is no slower at the slow end of the window")
    return slow / fast
