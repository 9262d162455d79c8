import numpy as np


class RangeError(ValueError):
    pass


def line_frequencies(delays):
    """1/D for line delays in seconds; every delay must be finite and positive."""
    delays = np.asarray(delays, dtype=float)
    if delays.ndim != 1 or delays.size == 0:
        raise RangeError("delays must be a non-empty 1-D array")
    if not np.all(np.isfinite(delays)) or np.any(delays <= 0):
        raise RangeError("a delay is missing, infinite or not positive")
    return 1.0 / delays


def band_spans(low, high):
    """Checked band edges: low[k] at the slow end of the window, high[k] at the fast end."""
    low = np.asarray(low, dtype=float)
    high = np.asarray(high, dtype=float)
    if low.ndim != 1 or low.shape != high.shape:
        raise RangeError("one low and one high frequency per band are needed")
    if low.size < 2:
        raise RangeError("at least two bands are needed")
    if not (np.all(np.isfinite(low)) and np.all(np.isfinite(high))):
        raise RangeError("a band edge is missing or infinite")
    if np.any(low <= 0):
        raise RangeError("a band edge is not a positive frequency")
    if np.any(high <= low):
        raise RangeError("a band reaches no higher frequency at the fast end of the window")
    return low, high


def overlaps_pct(low, high):
    """Overlap of each pair of adjacent bands, in percent of the narrower band's span.

    A gap between two bands gives a negative share.
    """
    low, high = band_spans(low, high)
    common = np.minimum(high[:-1], high[1:]) - np.maximum(low[:-1], low[1:])
    narrower = np.minimum(high[:-1] - low[:-1], high[1:] - low[1:])
    return 100.0 * common / narrower


def range_figures(low, high):
    """fmin (slowest band, slow end), fmax (fastest band, fast end) and the least overlap.

    Band 0 is the fastest band and the last band the slowest.
    """
    low, high = band_spans(low, high)
    return {
        "fmin": float(low[-1]),
        "fmax": float(high[0]),
        "overlap_min_pct": float(np.min(overlaps_pct(low, high))),
    }
