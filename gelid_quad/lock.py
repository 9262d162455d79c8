import numpy as np

from .measure import MeasurementError, grid_deviation_pkpk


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


def lock_figures(ref_edges, fb_edges, output_edges, period, vctrl_range, window, limit=5e-12):
    """locked, static phase error and ripple jitter over a hold interval.

    output_edges holds the rising edges of out0, out90, out180 and out270.
    vctrl_range is the (least, greatest) vctrl over the hold and window the
    allowed (low, high) pair. Times are in seconds.
    """
    if len(output_edges) != 4:
        raise MeasurementError("four output edge trains are needed")
    low, high = window
    if not low < high:
        raise MeasurementError("window is empty")
    errors = next_edge_errors(ref_edges, fb_edges)
    in_window = low <= vctrl_range[0] and vctrl_range[1] <= high
    locked = bool(np.all(np.abs(errors) < limit) and in_window)
    offsets = [0.0, period / 4, period / 2, 3 * period / 4]
    return {
        "locked": 1 if locked else 0,
        "static_phase_error": abs(float(np.mean(errors))),
        "worst_error": float(np.max(np.abs(errors))),
        "ripple_jitter": grid_deviation_pkpk(output_edges, period, offsets),
        "cycles": int(errors.size),
    }
