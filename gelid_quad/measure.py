import numpy as np


class MeasurementError(ValueError):
    pass


def checked(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasurementError("time and value must be 1-D arrays of one length")
    if time.size < 2:
        raise MeasurementError("waveform has fewer than two points")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(value)):
        raise MeasurementError("waveform holds a NaN or infinity")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time is not strictly increasing")
    return time, value


def _edge_times(times):
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or times.size == 0:
        raise MeasurementError("no edges")
    if not np.all(np.isfinite(times)):
        raise MeasurementError("edge times hold a NaN or infinity")
    if np.any(np.diff(times) <= 0):
        raise MeasurementError("edge times are not strictly increasing")
    return times


def _positive(number, name):
    if not np.isfinite(number) or number <= 0:
        raise MeasurementError(f"{name} must be positive and finite")


def edges(time, value, threshold, rising=True):
    """Times at which value crosses threshold, by linear interpolation."""
    time, value = checked(time, value)
    if not np.isfinite(threshold):
        raise MeasurementError("threshold must be finite")
    above = value > threshold
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def edges_between(time, value, threshold, start, stop, rising=True):
    found = edges(time, value, threshold, rising)
    return found[(found >= start) & (found <= stop)]


def following(reference, target):
    """For each reference edge, the delay to the first target edge after it.

    Reference edges with no later target edge are dropped.
    """
    reference = _edge_times(reference)
    target = _edge_times(target)
    index = np.searchsorted(target, reference, side="right")
    keep = index < target.size
    if not np.any(keep):
        raise MeasurementError("no target edge follows a reference edge")
    return target[index[keep]] - reference[keep]


def phase_errors(ref_edges, fb_edges, period):
    """Signed lock error of a delay line locked to one period.

    For each ref edge, the fb edge nearest to one period later is taken, and the
    error is (fb - ref) - period: positive when the line is too slow.
    """
    ref_edges = _edge_times(ref_edges)
    fb_edges = _edge_times(fb_edges)
    _positive(period, "period")
    errors = []
    for edge in ref_edges:
        target = edge + period
        nearest = fb_edges[np.argmin(np.abs(fb_edges - target))]
        if abs(nearest - target) < period / 2:
            errors.append(nearest - target)
    if not errors:
        raise MeasurementError("no fb edge within half a period of its target")
    return np.array(errors)


def grid_deviations(edge_sets, period, offsets):
    """Deviation of each edge from an ideal edge grid, one array per output.

    edge_sets holds one array of rising edges per output, offsets its nominal
    place in the period (0, T/4, T/2, 3T/4). The grid's phase is the circular
    mean over all outputs, so a common shift does not count, whatever its size.
    An output more than T/8 from its nominal place raises.
    """
    if len(edge_sets) != len(offsets) or not edge_sets:
        raise MeasurementError("one offset per edge set is needed")
    _positive(period, "period")
    residuals = []
    for edge_list, offset in zip(edge_sets, offsets):
        edge_list = _edge_times(edge_list)
        if edge_list.size < 2:
            raise MeasurementError("an output has fewer than two edges")
        if not np.isfinite(offset):
            raise MeasurementError("offsets must be finite")
        residuals.append(edge_list - offset)

    # Wrap around the grid phase, not around zero, so that a grid sitting near
    # half a period does not flip between cycles.
    angle = 2 * np.pi * np.concatenate(residuals) / period
    phase = np.angle(np.mean(np.exp(1j * angle))) * period / (2 * np.pi)
    deviations = []
    for residual in residuals:
        shifted = residual - phase
        deviation = shifted - np.round(shifted / period) * period
        if abs(np.mean(deviation)) > period / 8:
            raise MeasurementError("an output is more than T/8 from its nominal place")
        deviations.append(deviation)
    return deviations


def grid_deviation_pkpk(edge_sets, period, offsets):
    """Worst peak-to-peak deviation of edge trains from an ideal edge grid.

    Each output's own static offset does not count, only its movement.
    """
    return max(float(np.ptp(deviation)) for deviation in grid_deviations(edge_sets, period, offsets))


def strongest_tones(deviations, period, count=3):
    """(frequency, amplitude) of the largest tones of a sequence sampled once a period.

    The mean is removed first. Amplitudes are peak values of each sine, from a
    plain DFT, so a tone that falls between bins reads low.
    """
    values = np.asarray(deviations, dtype=float)
    _positive(period, "period")
    if values.ndim != 1 or values.size < 4:
        raise MeasurementError("at least four samples are needed for a spectrum")
    if not np.all(np.isfinite(values)):
        raise MeasurementError("the sequence holds a NaN or infinity")
    if count < 1:
        raise MeasurementError("count must be at least one")
    spectrum = np.fft.rfft(values - np.mean(values))
    amplitude = 2 * np.abs(spectrum) / values.size
    if values.size % 2 == 0:
        amplitude[-1] /= 2
    frequency = np.fft.rfftfreq(values.size, period)
    order = np.argsort(amplitude[1:])[::-1][:count] + 1
    return [(float(frequency[k]), float(amplitude[k])) for k in order]


def duty_cycles(time, value, threshold, start, stop):
    """Duty cycle of each full period between start and stop, as a fraction."""
    rise = edges_between(time, value, threshold, start, stop, rising=True)
    fall = edges_between(time, value, threshold, start, stop, rising=False)
    if rise.size < 2 or fall.size < 1:
        raise MeasurementError("fewer than one full period between start and stop")
    duties = []
    for first, second in zip(rise[:-1], rise[1:]):
        inside = fall[(fall > first) & (fall < second)]
        if inside.size != 1:
            raise MeasurementError("not one falling edge inside a period")
        duties.append((inside[0] - first) / (second - first))
    return np.array(duties)


def average(time, value, start, stop):
    """Time average of value from start to stop, by the trapezoid rule."""
    time, value = checked(time, value)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasurementError("averaging window lies outside the waveform")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return float(np.trapezoid(v, t) / (stop - start))


def supply_power(time, current, vdd, start, stop):
    """Average power drawn from a supply source, from the current into its + node.

    ngspice reports a source's current flowing into its positive terminal, so a
    supply that delivers power shows a negative current.
    """
    _positive(vdd, "vdd")
    return -vdd * average(time, current, start, stop)
