import numpy as np

from .measure import MeasurementError, grid_deviations, strongest_tones

OFFSETS = (0.0, 0.25, 0.5, 0.75)  # out0 to out270, share of the period


def next_edge_errors(ref_edges, fb_edges):
    """tap4 against the next tap0 edge, one value per reference cycle.

    For each pair of successive ref edges the fb edge nearest to the second is
    taken, and the error is fb minus that ref edge: positive when the line is
    slower than one period. Cycles whose nearest fb edge lies more than half a
    period away are an error, since the loop is then not near lock.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if ref_edges.size < 2 or fb_edges.size < 1:
        raise MeasurementError("fewer than two ref edges or no fb edge")
    errors = []
    for first, second in zip(ref_edges[:-1], ref_edges[1:]):
        nearest = fb_edges[np.argmin(np.abs(fb_edges - second))]
        if abs(nearest - second) > (second - first) / 2:
            raise MeasurementError(f"no fb edge within half a period of the ref edge at {second:.4e} s")
        errors.append(nearest - second)
    return np.array(errors)


def step_cycle_errors(clock_edges, ref_edges, fb_edges, step_at, cycles):
    """Phase error of each reference cycle from the first cycle of the new period.

    clock_edges are the rising edges at the core's ck_in and ref_edges those of
    tap0. Each tap0 edge is paired with the ck_in edge that launched it by index,
    so the lag through the input path may fall on either side of step_at. step_at
    must lie between two ck_in edges, and the first ck_in edge after it starts the
    first cycle of the new period. Fewer than cycles errors fail.
    """
    clock_edges = np.asarray(clock_edges, dtype=float)
    ref_edges = np.asarray(ref_edges, dtype=float)
    first = int(np.searchsorted(clock_edges, step_at))
    if first < 1 or first >= clock_edges.size:
        raise MeasurementError("the step does not fall between two ck_in edges")
    period = float(clock_edges[first] - clock_edges[first - 1])
    launched = int(np.searchsorted(ref_edges, clock_edges[first]))
    count = min(clock_edges.size - first, ref_edges.size - launched)
    if count < 2:
        raise MeasurementError("no tap0 edge follows the step")
    lags = ref_edges[launched:launched + count] - clock_edges[first:first + count]
    # A missed or extra tap0 edge shifts every later pairing by one period.
    if np.any(lags <= 0) or np.any(lags >= period) or np.ptp(lags) > period / 4:
        raise MeasurementError(f"tap0 does not follow ck_in edge for edge: lags {lags.min():.4e} to {lags.max():.4e} s")
    errors = next_edge_errors(ref_edges[launched:launched + count], fb_edges)
    if errors.size < cycles:
        raise MeasurementError(f"{errors.size} cycles after the step, {cycles} needed")
    return errors


def lock_figures(ref_edges, fb_edges, output_edges, period, vctrl_range, window, limit=5e-12,
                 agreement=0.1e-12):
    """locked, static phase error and ripple jitter over a hold interval.

    output_edges holds the rising edges of out0, out90, out180 and out270.
    vctrl_range is the (least, greatest) vctrl over the hold and window the
    allowed (low, high) pair. The loop counts as locked when every cycle is
    within limit, vctrl stays in the window and the means of the two halves of
    the hold agree within agreement, because a loop still settling can pass the
    first two. Times are in seconds.
    """
    if len(output_edges) != 4:
        raise MeasurementError("four output edge trains are needed")
    low, high = window
    if not low < high:
        raise MeasurementError("window is empty")
    errors = next_edge_errors(ref_edges, fb_edges)
    if errors.size < 4:
        raise MeasurementError("fewer than four cycles in the hold")
    first, second = (float(np.mean(half)) for half in np.array_split(errors, 2))
    in_window = low <= vctrl_range[0] and vctrl_range[1] <= high
    settled = abs(second - first) <= agreement
    locked = bool(np.all(np.abs(errors) < limit) and in_window and settled)
    deviations = grid_deviations(output_edges, period, [offset * period for offset in OFFSETS])
    ripple = [float(np.ptp(deviation)) for deviation in deviations]
    worst = int(np.argmax(ripple))
    return {
        "locked": 1 if locked else 0,
        "static_phase_error": abs(float(np.mean(errors))),
        "signed_phase_error": float(np.mean(errors)),
        "half_means": (first, second),
        "worst_error": float(np.max(np.abs(errors))),
        "ripple_jitter": ripple[worst],
        "ripple_output": worst,
        "tones": strongest_tones(deviations[worst], period),
        "cycles": int(errors.size),
    }


def step_error_pct(measured, predicted, step, average=8):
    """Largest difference of measured and predicted phase error after a step, in % of the step.

    Both are per reference cycle from the first cycle of the new period, with
    the static error of the hold already removed from measured. They are
    compared as means over blocks of average cycles, so that patterns at the
    logic clock (f/8) do not count as disagreement.
    """
    measured = np.asarray(measured, dtype=float)
    predicted = np.asarray(predicted, dtype=float)
    if measured.ndim != 1 or measured.shape != predicted.shape:
        raise MeasurementError("one predicted value per measured cycle is needed")
    if average < 1 or measured.size < 2 * average:
        raise MeasurementError(f"fewer than {2 * average} cycles after the step")
    if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(predicted))):
        raise MeasurementError("a phase error is missing or not finite")
    if not np.isfinite(step) or step == 0:
        raise MeasurementError("the step must be finite and not zero")
    blocks = measured.size // average
    measured_means = measured[:blocks * average].reshape(blocks, average).mean(axis=1)
    predicted_means = predicted[:blocks * average].reshape(blocks, average).mean(axis=1)
    return float(100 * np.max(np.abs(measured_means - predicted_means)) / abs(step))
