import numpy as np

from .measure import MeasurementError, edges


def high_intervals(time, value, threshold):
    """(start, stop) of every pulse above threshold that lies wholly in the record."""
    starts = edges(time, value, threshold, rising=True)
    stops = edges(time, value, threshold, rising=False)
    pairs = []
    for start in starts:
        later = stops[stops > start]
        if later.size:
            pairs.append((start, later[0]))
    return np.array(pairs, dtype=float).reshape(-1, 2)


def steering_intervals(time, signal, complement):
    """Pulses of signal taken between its crossings with complement.

    A current-steering pair hands its current over where its two gate
    voltages cross, so these are the widths that a pump integrates.
    """
    signal = np.asarray(signal, dtype=float)
    complement = np.asarray(complement, dtype=float)
    if signal.shape != complement.shape:
        raise MeasurementError("signal and complement differ in length")
    return high_intervals(time, signal - complement, 0.0)


def _intervals(pulses):
    pulses = np.asarray(pulses, dtype=float)
    if pulses.ndim != 2 or pulses.shape[1] != 2:
        raise MeasurementError("pulses must be (start, stop) pairs")
    if not np.all(np.isfinite(pulses)) or np.any(pulses[:, 1] < pulses[:, 0]):
        raise MeasurementError("a pulse ends before it starts or is not finite")
    return pulses


def overlaps(first, second):
    """Length of every non-empty intersection of a pulse in first with one in second."""
    first, second = _intervals(first), _intervals(second)
    lengths = []
    for start, stop in first:
        for other_start, other_stop in second:
            length = min(stop, other_stop) - max(start, other_start)
            if length > 0:
                lengths.append(length)
    return np.array(lengths)


def _width_from(pulses, start, stop):
    inside = (pulses[:, 0] >= start) & (pulses[:, 0] < stop)
    return float(np.sum(pulses[inside, 1] - pulses[inside, 0]))


def cycle_net_widths(up, dn, ref_edges):
    """Up width less dn width for the pulses that start within half a period of each ref edge."""
    up, dn = _intervals(up), _intervals(dn)
    ref_edges = np.asarray(ref_edges, dtype=float)
    if ref_edges.size < 2:
        raise MeasurementError("fewer than two ref edges")
    half = np.median(np.diff(ref_edges)) / 2
    if half <= 0:
        raise MeasurementError("ref edges are not increasing")
    return np.array([_width_from(up, edge - half, edge + half) - _width_from(dn, edge - half, edge + half)
                     for edge in ref_edges])


def gain_and_offset(offsets, nets):
    """Slope of net width against phase offset, and the offset where the fit crosses zero."""
    offsets = np.asarray(offsets, dtype=float)
    nets = np.asarray(nets, dtype=float)
    if offsets.shape != nets.shape or offsets.ndim != 1:
        raise MeasurementError("one net width per offset is needed")
    if np.unique(offsets).size < 2 or not np.all(np.isfinite(nets)):
        raise MeasurementError("at least two distinct offsets with finite widths are needed")
    slope, intercept = np.polyfit(offsets, nets, 1)
    if slope <= 0:
        raise MeasurementError(f"net width falls with offset (slope {slope:.3g}), so no zero exists")
    return slope, -intercept / slope


def first_comparison(up, dn, after, period):
    """Start and net width (up less dn) of the first comparison after a given time.

    The comparison holds every pulse that starts within half a period of the
    first pulse after that time.
    """
    up, dn = _intervals(up), _intervals(dn)
    if period <= 0:
        raise MeasurementError("period must be positive")
    starts = np.concatenate((up[:, 0], dn[:, 0]))
    starts = starts[starts > after]
    if starts.size == 0:
        raise MeasurementError("no pulse after the given time")
    first = float(starts.min())
    stop = first + period / 2
    return first, _width_from(up, first, stop) - _width_from(dn, first, stop)


def pulses_within(pulses, start, stop):
    """Number of pulses that are high at some time between start and stop."""
    pulses = _intervals(pulses)
    if stop <= start:
        raise MeasurementError("the window is empty")
    return int(np.count_nonzero((pulses[:, 1] > start) & (pulses[:, 0] < stop)))


def worst_complement_skew(time, signal, complement, threshold):
    """Signed delay of signal's edges behind its complement's opposite edges, largest in size.

    Each edge of signal is paired with the nearest opposite edge of complement,
    which must lie within the shortest pulse of signal.
    """
    rises = edges(time, signal, threshold, rising=True)
    falls = edges(time, signal, threshold, rising=False)
    complement_rises = edges(time, complement, threshold, rising=True)
    complement_falls = edges(time, complement, threshold, rising=False)
    if rises.size == 0 or falls.size == 0:
        raise MeasurementError("signal has no rising or no falling edge")
    pulses = high_intervals(time, signal, threshold)
    if pulses.size == 0:
        raise MeasurementError("signal has no whole pulse")
    reach = np.min(np.diff(pulses, axis=1)) / 2
    skews = []
    for own, other in ((rises, complement_falls), (falls, complement_rises)):
        if other.size == 0:
            raise MeasurementError("complement lacks the opposite edge")
        for edge in own:
            nearest = other[np.argmin(np.abs(other - edge))]
            if abs(nearest - edge) > reach:
                raise MeasurementError(f"no complement edge near the edge at {edge:.4e} s")
            skews.append(edge - nearest)
    skews = np.array(skews)
    return float(skews[np.argmax(np.abs(skews))])
