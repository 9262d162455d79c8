import numpy as np

from gelid_quad.measure import MeasurementError, checked


def _after(time, value, start):
    time, value = checked(time, value)
    if not time[0] <= start < time[-1]:
        raise MeasurementError("step time lies outside the waveform")
    keep = time >= start
    if np.count_nonzero(keep) < 2:
        raise MeasurementError("fewer than two points after the step")
    return time[keep], value[keep]


def _step(initial, final):
    step = float(final) - float(initial)
    if not np.isfinite(step) or step == 0:
        raise MeasurementError("initial and final levels must differ")
    return step


def overshoot(time, value, start, initial, final):
    """Largest excursion past final after start, as a share of the step from initial.

    An excursion counts only in the direction of the step, so a response that
    creeps up to its final level has no overshoot.
    """
    step = _step(initial, final)
    _, after = _after(time, value, start)
    beyond = (after - final) / step
    return max(0.0, float(np.max(beyond)))


def settling_time(time, value, start, final, tolerance):
    """Time from start until value stays within tolerance of final.

    Raises if the waveform ends outside the band, since then it has not settled.
    """
    if not tolerance > 0:
        raise MeasurementError("tolerance must be positive")
    if not np.isfinite(final):
        raise MeasurementError("final level is not finite")
    after_time, after = _after(time, value, start)
    outside = np.nonzero(np.abs(after - final) > tolerance)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == after.size - 1:
        raise MeasurementError("waveform ends outside the settling band")
    # Interpolate where the deviation returns into the band.
    deviation = np.abs(after - final)
    t0, t1 = after_time[last], after_time[last + 1]
    d0, d1 = deviation[last], deviation[last + 1]
    crossing = t0 + (d0 - tolerance) * (t1 - t0) / (d0 - d1)
    return float(crossing - start)


def mismatch_pct(up, down):
    """Up current less down current, in percent of their mean; both must be positive."""
    up, down = float(up), float(down)
    if not (np.isfinite(up) and np.isfinite(down)) or up <= 0 or down <= 0:
        raise MeasurementError(f"currents must be positive and finite: up {up!r}, down {down!r}")
    return 100.0 * (up - down) / ((up + down) / 2)


def band_currents(values, levels):
    """(up, down) at each level of one band, both positive.

    values holds up_<level> and dn_<level>, the currents into a source that
    forces vctrl: up flows into it and dn out of it, so dn is negative.
    """
    currents = {}
    for level in levels:
        try:
            up, down = values[f"up_{level}"], -values[f"dn_{level}"]
        except KeyError as error:
            raise MeasurementError(f"no current {error} in the results") from error
        mismatch_pct(up, down)
        currents[level] = (up, down)
    return currents


def worst_magnitude(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(list(values), dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasurementError("values must be a non-empty list of finite numbers")
    return float(values[np.argmax(np.abs(values))])
