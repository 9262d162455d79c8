import numpy as np

from .measure import MeasurementError, checked, _edge_times, _positive, duty_cycles, edges


def _levels(time, value, times, vdd):
    """Logic level of value at each of times; a level between 10 and 90% of vdd raises."""
    time, value = checked(time, value)
    _positive(vdd, "vdd")
    sampled = np.interp(np.asarray(times, dtype=float), time, value)
    high = sampled > 0.9 * vdd
    if not np.all(high | (sampled < 0.1 * vdd)):
        raise MeasurementError("an output is not at a logic level when sampled")
    return high


def _all_edges(time, value, threshold):
    return np.sort(np.concatenate([edges(time, value, threshold, True), edges(time, value, threshold, False)]))


# DIVIDER

def divider_cycles(time, clock, out, vdd, settle, count):
    """Clock rising edges in each of count output periods after settle, and the duty of each in percent.

    The output must swing past 10% and 90% of vdd in that stretch.
    """
    _positive(vdd, "vdd")
    clock_rises = edges(time, clock, vdd / 2)
    out_rises = edges(time, out, vdd / 2)
    window = out_rises[settle:settle + count + 1]
    if window.size < count + 1:
        raise MeasurementError(f"divider gave {out_rises.size} output rises, {settle + count + 1} needed")
    counts = np.array([np.sum((clock_rises > start) & (clock_rises <= stop))
                       for start, stop in zip(window[:-1], window[1:])])
    inside = (np.asarray(time) >= window[0]) & (np.asarray(time) <= window[-1])
    swing = np.asarray(out)[inside]
    if swing.max() < 0.9 * vdd or swing.min() > 0.1 * vdd:
        raise MeasurementError("divider output does not swing rail to rail")
    duties = duty_cycles(time, out, vdd / 2, window[0], window[-1]) * 100
    return counts, duties


# COMPARATOR

def decisions(time, clock, q, vdd, delay):
    """Rising clock edges and the level of q delay after each, for edges with a sample inside the run."""
    clock_rises = edges(time, clock, vdd / 2)
    clock_rises = clock_rises[clock_rises + delay <= time[-1]]
    if clock_rises.size == 0:
        raise MeasurementError("no clock edge with a decision after it")
    return clock_rises, _levels(time, q, clock_rises + delay, vdd)


def trip_point(difference, high):
    """Input difference at which the decisions along one monotonic ramp flip.

    q must go high for a positive difference and flip exactly once; the trip is
    the mid-point of the two decisions around the flip.
    """
    difference = np.asarray(difference, dtype=float)
    high = np.asarray(high, dtype=bool)
    if difference.ndim != 1 or difference.shape != high.shape or difference.size < 2:
        raise MeasurementError("one decision per input difference, at least two")
    if not np.all(np.isfinite(difference)):
        raise MeasurementError("input difference holds a NaN or infinity")
    steps = np.diff(difference)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise MeasurementError("the ramp is not monotonic")
    flips = np.nonzero(high[1:] != high[:-1])[0]
    if flips.size != 1:
        raise MeasurementError(f"the decision flipped {flips.size} times on one ramp")
    k = flips[0]
    if high[k + 1] != (steps[0] > 0):
        raise MeasurementError("the decision has the wrong sign")
    return float((difference[k] + difference[k + 1]) / 2)


def offset_sensitivity(reference, shifted, start, level, input_step, shift):
    """Latch response to a threshold shift of one device over its response to an input step.

    reference and shifted are (time, latch difference) pairs from two runs: one
    with input_step at the input, one with a device shifted by shift and no
    input. Both are read when the reference difference first reaches level
    after start, while the latch is still linear. A result of 1 means the shift
    acts exactly like the same voltage at the input.
    """
    time, value = checked(*reference)
    shifted_time, shifted_value = checked(*shifted)
    _positive(level, "level")
    if input_step == 0 or shift == 0:
        raise MeasurementError("input step and shift must be non-zero")
    after = np.nonzero((time > start) & (np.abs(value) >= level))[0]
    if after.size == 0:
        raise MeasurementError("the reference latch difference never reaches the level")
    when = time[after[0]]
    if not shifted_time[0] <= when <= shifted_time[-1]:
        raise MeasurementError("the shifted run does not cover the reading time")
    response = np.interp(when, shifted_time, shifted_value)
    return float(response / value[after[0]] * input_step / shift)


def device_sigma(sensitivity, units, sigma_minimum):
    """Input-referred offset sigma of one matched pair with the given device area in minimum devices."""
    _positive(units, "units")
    return float(np.sqrt(2) * abs(sensitivity) * sigma_minimum / np.sqrt(units))


def resolutions(time, clock, q, vdd, planned, early, late):
    """Decisions at each planned clock edge against the expected sign, and the slowest change of q.

    planned holds (edge time, sign) pairs. q is read early and late after each
    edge; both must show the sign. The delay counts only edges where q must change.
    """
    _positive(vdd, "vdd")
    if len(planned) == 0:
        raise MeasurementError("no planned decisions")
    clock_rises = edges(time, clock, vdd / 2)
    if clock_rises.size == 0:
        raise MeasurementError("no clock edge")
    changes = _all_edges(time, q, vdd / 2)
    wrong, slowest, previous = 0, 0.0, None
    for when, sign in planned:
        edge = clock_rises[np.argmin(np.abs(clock_rises - when))]
        if abs(edge - when) > early:
            raise MeasurementError("a planned clock edge is missing")
        want = sign > 0
        seen = _levels(time, q, [edge + early, edge + late], vdd)
        wrong += int(np.any(seen != want))
        if previous is not None and previous != want:
            after = changes[(changes > edge) & (changes < edge + late)]
            if after.size == 0:
                wrong += 1
            else:
                slowest = max(slowest, float(after[0] - edge))
        previous = want
    return wrong, slowest


# SAMPLER

def nearest_offsets(clock_rises, data_edges):
    """Time from each clock edge to the nearest data edge."""
    clock_rises = _edge_times(clock_rises)
    data_edges = _edge_times(data_edges)
    index = np.searchsorted(data_edges, clock_rises)
    before = data_edges[np.clip(index - 1, 0, data_edges.size - 1)]
    after = data_edges[np.clip(index, 0, data_edges.size - 1)]
    return np.where(np.abs(before - clock_rises) <= np.abs(after - clock_rises), before, after) - clock_rises


def captured(time, data, sample, vdd, clock_rises, start, stop):
    """Whether the sample held the data level seen at each clock edge from start to stop after it."""
    _positive(vdd, "vdd")
    time, sample = checked(time, sample)
    wanted = np.interp(clock_rises, time, np.asarray(data, dtype=float)) > vdd / 2
    right = []
    for edge, high in zip(clock_rises, wanted):
        held = sample[(time > edge + start) & (time < edge + stop)]
        if held.size == 0:
            raise MeasurementError("no sample points after a clock edge")
        right.append(bool(np.all(held > 0.9 * vdd) if high else np.all(held < 0.1 * vdd)))
    return np.array(right)


def aperture(offsets, took_new, kept_old):
    """Setup and hold from a sweep of data edges across the clock edge.

    offsets are data edge minus clock edge. took_new marks samples that show the
    data after the edge, kept_old those that show the data before it. Setup is
    the latest offset (negated) up to which the new value is always taken, hold
    the earliest offset from which the old value is always kept.
    """
    offsets = np.asarray(offsets, dtype=float)
    took_new = np.asarray(took_new, dtype=bool)
    kept_old = np.asarray(kept_old, dtype=bool)
    if offsets.ndim != 1 or offsets.size < 4 or took_new.shape != offsets.shape or kept_old.shape != offsets.shape:
        raise MeasurementError("one new and one old flag per offset, at least four")
    if not np.all(np.isfinite(offsets)):
        raise MeasurementError("offsets hold a NaN or infinity")
    order = np.argsort(offsets)
    offsets, took_new, kept_old = offsets[order], took_new[order], kept_old[order]
    if not took_new[0] or not kept_old[-1]:
        raise MeasurementError("the sweep does not reach both sides of the clock edge")
    last_new = np.argmin(took_new) - 1 if not np.all(took_new) else offsets.size - 1
    first_old = offsets.size - np.argmin(kept_old[::-1]) if not np.all(kept_old) else 0
    return float(-offsets[last_new]), float(offsets[first_old])
