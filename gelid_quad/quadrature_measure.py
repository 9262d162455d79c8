import numpy as np

from .measure import MeasurementError, _edge_times

OUTPUTS = ("out0", "out90", "out180", "out270")
SPACINGS = ("0-90", "90-180", "180-270", "270-0")
# A static error phi (D - T at the PFD inputs) adds phi/4 to the first three spacings and
# takes 3 phi/4 from the last.
PHI_SHARES = np.array([0.25, 0.25, 0.25, -0.75])


class Unsettled(MeasurementError):
    """The pump's charge a cycle reaches no steady value within the run."""


def _period(period):
    if not np.isfinite(period) or period <= 0:
        raise MeasurementError("period must be positive and finite")
    return float(period)


def cycle_spacings(rises, period, cycles):
    """Spacings out0 to out90, out90 to out180, out180 to out270 and out270 to the next out0.

    rises holds the rising edges of the four outputs in order. Each of the first cycles
    out0 edges starts a cycle, the other outputs' edges are the first after the one before,
    and the cycle ends at the next out0 edge, which must follow within the cycle. Every
    spacing must lie within T/8 of T/4. The result has the shape (cycles, 4).
    """
    period = _period(period)
    if len(rises) != len(OUTPUTS):
        raise MeasurementError(f"{len(OUTPUTS)} outputs are needed, not {len(rises)}")
    if cycles < 1:
        raise MeasurementError("at least one cycle is needed")
    rises = [_edge_times(edges) for edges in rises]
    if rises[0].size < cycles + 1:
        raise MeasurementError(f"out0 has {rises[0].size} rising edges, {cycles + 1} are needed")
    spacings = np.empty((cycles, len(OUTPUTS)))
    for cycle in range(cycles):
        edge = rises[0][cycle]
        chain = [edge]
        for output, edges in zip(OUTPUTS[1:], rises[1:]):
            later = edges[edges > chain[-1]]
            if later.size == 0:
                raise MeasurementError(f"{output} has no rising edge after {chain[-1]:.4e} s")
            chain.append(later[0])
        following = rises[0][cycle + 1]
        if following <= chain[-1]:
            raise MeasurementError(f"out0 rises again at {following:.4e} s, before out270 at {chain[-1]:.4e} s")
        chain.append(following)
        spacings[cycle] = np.diff(chain)
    wrong = np.abs(spacings - period / 4) > period / 8
    if np.any(wrong):
        cycle, index = np.argwhere(wrong)[0]
        raise MeasurementError(f"spacing {SPACINGS[index]} of cycle {cycle} is {spacings[cycle, index] * 1e12:.2f} ps, "
                               f"more than T/8 from T/4")
    return spacings


def spacing_errors(spacings, period):
    """Mean of each spacing over the cycles, less T/4."""
    spacings = np.asarray(spacings, dtype=float)
    if spacings.ndim != 2 or spacings.shape[1] != len(OUTPUTS) or spacings.shape[0] == 0:
        raise MeasurementError("spacings must have the shape (cycles, 4)")
    return spacings.mean(axis=0) - _period(period) / 4


def duty(rises, falls, cycles):
    """Mean high time over the rise-to-rise time of the first cycles pulses of one output."""
    rises = _edge_times(rises)
    falls = _edge_times(falls)
    if cycles < 1 or rises.size < cycles + 1:
        raise MeasurementError(f"{rises.size} rising edges for {cycles} cycles")
    values = []
    for start, stop in zip(rises[:cycles], rises[1:cycles + 1]):
        inside = falls[(falls > start) & (falls < stop)]
        if inside.size != 1:
            raise MeasurementError(f"{inside.size} falling edges between the rises at {start:.4e} and {stop:.4e} s")
        values.append((inside[0] - start) / (stop - start))
    return float(np.mean(values))


def static_errors(ref, fb, period):
    """tap4's rise less tap0's less one period, for each ref edge, from the fb edge nearest ref + T."""
    period = _period(period)
    ref = _edge_times(ref)
    fb = _edge_times(fb)
    errors = []
    for edge in ref:
        nearest = fb[np.argmin(np.abs(fb - edge - period))]
        if abs(nearest - edge - period) > period / 4:
            raise MeasurementError(f"no fb edge within T/4 of one period after the ref edge at {edge:.4e} s")
        errors.append(nearest - edge - period)
    return np.array(errors)


def halves_drift(values):
    """Largest change of the mean from the first half of the rows to the second."""
    values = np.asarray(values, dtype=float)
    if values.ndim == 1:
        values = values[:, None]
    if values.shape[0] < 2 or not np.all(np.isfinite(values)):
        raise MeasurementError("two finite rows at least are needed to judge a drift")
    half = values.shape[0] // 2
    return float(np.max(np.abs(values[-half:].mean(axis=0) - values[:half].mean(axis=0))))


def settled_charge(charges, floor, largest_tail, largest_ratio=0.9):
    """The charge a cycle that a geometric tail settles to, and how far that lies from the mean.

    The cycles are cut into three equal blocks. Block means that change by less than floor
    from the second block to the third count as settled, and the third block's mean serves.
    Otherwise the change must shrink from block to block by a ratio r below largest_ratio,
    and the tail beyond the third block, (c - b) r / (1 - r), is added to its mean c. A tail
    beyond largest_tail from the mean of the cycles, or a change that does not shrink, is
    a charge that has not settled.
    """
    charges = np.asarray(charges, dtype=float)
    if charges.ndim != 1 or charges.size < 3 or charges.size % 3:
        raise MeasurementError("a whole number of cycles in three blocks is needed")
    if not np.all(np.isfinite(charges)):
        raise MeasurementError("a charge is not finite")
    first, second, third = charges.reshape(3, -1).mean(axis=1)
    means = f"block means {first / 1e-18:+.2f}, {second / 1e-18:+.2f} and {third / 1e-18:+.2f} aC"
    if abs(third - second) <= floor:
        value = third
    else:
        ratio = (third - second) / (second - first) if second != first else np.inf
        if not 0 < ratio < largest_ratio:
            raise Unsettled(f"the charge a cycle is not settling ({means}, a ratio of {ratio:.3g})")
        value = third + (third - second) * ratio / (1 - ratio)
    tail = value - charges.mean()
    if abs(tail) > largest_tail:
        raise Unsettled(f"the charge a cycle would settle {tail / 1e-18:+.1f} aC from its mean over the cycles, "
                        f"more than {largest_tail / 1e-18:.0f} aC ({means})")
    return float(value), float(tail)


# ZERO CHARGE
def zero_charge(levels, charges):
    """(index, weight) of the first pair of neighbouring levels whose charges change sign.

    The zero lies at levels[index] + weight * (levels[index + 1] - levels[index]) on the
    straight line between them. Levels must increase.
    """
    levels = np.asarray(levels, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if levels.ndim != 1 or levels.shape != charges.shape or levels.size < 2:
        raise MeasurementError("one charge per level and two levels at least are needed")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(charges))):
        raise MeasurementError("a level or charge is not finite")
    if np.any(np.diff(levels) <= 0):
        raise MeasurementError("levels must increase")
    for index in range(levels.size - 1):
        first, second = charges[index], charges[index + 1]
        if first == 0:
            return index, 0.0
        if first * second < 0 or second == 0:
            return index, float(first / (first - second))
    raise MeasurementError(f"the charge keeps one sign over {levels[0]:.5f} to {levels[-1]:.5f} V")


def next_level(levels, charges, reach):
    """vctrl for one more run when the charges keep one sign: the straight-line zero of the
    two levels nearest it, carried on by half the levels' spacing, and at most reach
    beyond the nearest level."""
    levels = np.asarray(levels, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if levels.size < 2 or np.any(np.diff(levels) <= 0):
        raise MeasurementError("two increasing levels at least are needed")
    slope = (charges[-1] - charges[0]) / (levels[-1] - levels[0])
    if not np.isfinite(slope) or slope == 0:
        raise MeasurementError("the charge does not change with vctrl")
    spacing = float(np.min(np.diff(levels)))
    # the charge falls as vctrl rises in a working loop, so the zero lies on the side the sign says
    ends = (levels[-1], charges[-1]) if abs(charges[-1]) < abs(charges[0]) else (levels[0], charges[0])
    zero = ends[0] - ends[1] / slope
    step = zero - ends[0]
    step += np.sign(step) * spacing / 2
    if abs(step) > reach:
        raise MeasurementError(f"the zero charge lies about {abs(zero - ends[0]) * 1e3:.1f} mV beyond "
                               f"{ends[0]:.5f} V, more than the {reach * 1e3:.1f} mV allowed")
    return float(ends[0] + step)


def interpolated(first, second, weight):
    """Each figure of two runs taken at weight of the way from the first to the second."""
    if not 0 <= weight <= 1:
        raise MeasurementError(f"weight {weight} lies outside the two runs")
    if set(first) != set(second):
        raise MeasurementError("the two runs hold different figures")
    return {name: (1 - weight) * np.asarray(first[name], dtype=float) + weight * np.asarray(second[name], dtype=float)
            for name in first}


def pfd_offset(errors, nets):
    """Input error at which the PFD's up and dn are high for equal times, on the straight line
    through the runs' (static error, up width less dn width)."""
    errors = np.asarray(errors, dtype=float)
    nets = np.asarray(nets, dtype=float)
    if errors.ndim != 1 or errors.shape != nets.shape or np.unique(errors).size < 2:
        raise MeasurementError("two runs at least with distinct static errors are needed")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(nets))):
        raise MeasurementError("a static error or net width is not finite")
    slope, intercept = np.polyfit(errors, nets, 1)
    if slope <= 0:
        raise MeasurementError(f"the PFD's net width falls as the static error grows (slope {slope:.3g})")
    return float(-intercept / slope), float(slope)


def linearity(levels, values):
    """Largest distance of the inner runs' values from the straight line through the outer two."""
    levels = np.asarray(levels, dtype=float)
    values = np.asarray(values, dtype=float)
    if values.ndim == 1:
        values = values[:, None]
    if levels.size < 3 or values.shape[0] != levels.size:
        raise MeasurementError("three runs at least are needed to judge linearity")
    weights = (levels[1:-1] - levels[0]) / (levels[-1] - levels[0])
    chord = values[0] + weights[:, None] * (values[-1] - values[0])
    return float(np.max(np.abs(values[1:-1] - chord)))


# SUMMARY
def phi_split(errors, phi):
    """The static error's part of each spacing error, and the rest, from the line and buffers."""
    errors = np.asarray(errors, dtype=float)
    if errors.shape != (len(OUTPUTS),) or not np.isfinite(phi):
        raise MeasurementError("four spacing errors and a finite phi are needed")
    share = PHI_SHARES * phi
    return share, errors - share


def worst_spacing(results):
    """(result, spacing index) of the largest spacing error in size over the results."""
    if not results:
        raise MeasurementError("no results to judge")
    sizes = [np.max(np.abs(result["spacing_errors"])) for result in results]
    if not np.all(np.isfinite(sizes)):
        raise MeasurementError("a result has no finite spacing errors")
    worst = results[int(np.argmax(sizes))]
    return worst, int(np.argmax(np.abs(worst["spacing_errors"])))


def duty_spread(duties):
    """Largest less smallest duty of the four phases."""
    duties = np.asarray(duties, dtype=float)
    if duties.shape != (len(OUTPUTS),) or not np.all(np.isfinite(duties)):
        raise MeasurementError("four finite duties are needed")
    return float(duties.max() - duties.min())


def worst_seeds(results, count):
    """Seeds of the count results with the largest spacing errors in size, worst first."""
    if len(results) < count:
        raise MeasurementError(f"{len(results)} results for the {count} worst")
    order = sorted(results, key=lambda result: -np.max(np.abs(result["spacing_errors"])))
    return [result["seed"] for result in order[:count]]
