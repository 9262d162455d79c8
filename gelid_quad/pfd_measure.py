import re

import numpy as np

from .measure import MeasurementError, average, checked, edges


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


def pulses_per_edge(pulses, input_edges):
    """Pulses that start in each interval between one input edge and the next.

    A latch set by an input edge gives one pulse, so a count above one in an
    interval is a latch that set again on the same edge.
    """
    pulses = _intervals(pulses)
    input_edges = np.asarray(input_edges, dtype=float)
    if input_edges.ndim != 1 or input_edges.size < 2:
        raise MeasurementError("at least two input edges are needed")
    if not np.all(np.isfinite(input_edges)) or np.any(np.diff(input_edges) <= 0):
        raise MeasurementError("input edges must be finite and increasing")
    starts = pulses[:, 0]
    return np.array([np.count_nonzero((starts >= first) & (starts < second))
                     for first, second in zip(input_edges[:-1], input_edges[1:])])


def extra_sets(counts):
    """Pulses beyond one per input edge, summed."""
    counts = np.asarray(counts)
    if counts.ndim != 1 or counts.size == 0 or np.any(counts < 0):
        raise MeasurementError("counts must be a non-empty list of non-negative numbers")
    return int(np.sum(np.maximum(counts - 1, 0)))


def held_high(time, signal, complement, start, stop):
    """True if signal stays above its complement at every sample from start to stop."""
    time, signal = checked(time, signal)
    _, complement = checked(time, complement)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError("the hold window lies outside the record")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError("fewer than two samples in the hold window")
    return bool(np.all(signal[inside] > complement[inside]))


def charge_per_cycle(time, current, edges):
    """Charge carried by current between each edge and the next."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2 or np.any(np.diff(edges) <= 0):
        raise MeasurementError("at least two increasing edges are needed")
    return np.array([average(time, current, first, second) * (second - first)
                     for first, second in zip(edges[:-1], edges[1:])])


def slope_at(time, value, instants):
    """Slope of value at each instant, from the two samples that straddle it."""
    time, value = checked(time, value)
    instants = np.asarray(instants, dtype=float)
    if instants.size == 0 or np.any(instants <= time[0]) or np.any(instants >= time[-1]):
        raise MeasurementError("an instant lies outside the record")
    index = np.searchsorted(time, instants)
    return (value[index] - value[index - 1]) / (time[index] - time[index - 1])


# INPUT OFFSET FROM DEVICE AREA

SIGMA_AT_MINIMUM = 15e-3  # V, threshold sigma of a one-fin, 20 nm device
MINIMUM_LENGTH = 20e-9


def _number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnumk]?)", text.strip())
    if not match:
        raise MeasurementError(f"not a number: {text!r}")
    return float(match.group(1)) * scale.get(match.group(2).lower(), 1.0)


def gate_devices(netlist, subcircuit, port):
    """(kind, fins, fingers, length) of each device in subcircuit whose gate is port.

    kind is "n" or "p", from the device's model name.
    """
    body = re.search(rf"(?ims)^\.subckt\s+{re.escape(subcircuit)}\s+(.*?)$(.*?)^\.ends", netlist)
    if not body:
        raise MeasurementError(f"subcircuit {subcircuit} not found")
    if port.lower() not in body.group(1).lower().split():
        raise MeasurementError(f"{subcircuit} has no port {port}")
    devices = []
    for line in body.group(2).splitlines():
        words = line.split("$")[0].split()
        if len(words) < 6 or not words[0].lower().startswith("n"):
            continue
        if words[2].lower() != port.lower():
            continue
        model = words[5].lower()
        kind = "n" if model.startswith("nmos") else "p" if model.startswith("pmos") else None
        if kind is None:
            raise MeasurementError(f"{words[0]}: model {model} is neither n nor p")
        values = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
        if "l" not in values or "nfin" not in values:
            raise MeasurementError(f"{words[0]}: length or fins missing")
        devices.append((kind, _number(values["nfin"]), _number(values.get("nf", "1")), _number(values["l"])))
    if not devices:
        raise MeasurementError(f"no device of {subcircuit} has its gate on {port}")
    return devices


def threshold_sigma(area):
    """Threshold sigma of a device of area fins x fingers x length."""
    if not area > 0:
        raise MeasurementError("device area must be positive")
    return SIGMA_AT_MINIMUM / np.sqrt(area / MINIMUM_LENGTH)


def input_offset_sigma(devices, slope):
    """Sigma of the time offset between two inputs built from these gate devices.

    The input inverter switches where its n and p currents balance, so each
    side's threshold error moves the switching point by half of it. The two
    inputs differ by the root-sum-square of two such errors, read at the input
    slope (V/s).
    """
    if not slope > 0:
        raise MeasurementError("the input slope must be positive")
    areas = {"n": 0.0, "p": 0.0}
    for kind, fins, fingers, length in devices:
        areas[kind] += fins * fingers * length
    if not (areas["n"] > 0 and areas["p"] > 0):
        raise MeasurementError("the input needs both n and p gate devices")
    point = 0.5 * np.hypot(threshold_sigma(areas["n"]), threshold_sigma(areas["p"]))
    return np.sqrt(2) * point / slope
