import numpy as np
import pytest

from gelid_quad import line
from gelid_quad.line import RangeError

# Three bands in GHz, band 0 fastest: spans 2.0, 1.5 and 1.0 GHz.
LOW = [4.0, 3.0, 2.0]
HIGH = [6.0, 4.5, 3.0]


# FREQUENCIES

def test_line_frequencies_invert_delays():
    assert line.line_frequencies([200e-12, 312.5e-12]) == pytest.approx([5e9, 3.2e9])


@pytest.mark.parametrize("delays", [[], [[200e-12]], [200e-12, np.nan], [200e-12, 0.0], [-250e-12], [np.inf]])
def test_line_frequencies_refuse_garbled_delays(delays):
    with pytest.raises(RangeError):
        line.line_frequencies(delays)


# OVERLAP

def test_overlaps_known_answer():
    # bands 0 and 1 share 4.0 to 4.5 GHz (0.5 of the narrower 1.5), bands 1 and 2 share 3.0 exactly (0 of 1.0)
    assert line.overlaps_pct(LOW, HIGH) == pytest.approx([100 * 0.5 / 1.5, 0.0])


def test_overlap_uses_the_narrower_span():
    # 0.5 GHz shared between spans of 1.0 and 2.0 GHz is 50%, not 25% or 33%
    assert line.overlaps_pct([3.0, 2.5], [5.0, 3.5]) == pytest.approx([50.0])


def test_gap_between_bands_is_negative():
    assert line.overlaps_pct([4.0, 2.0], [5.0, 3.5]) == pytest.approx([-50.0])


def test_band_order_does_not_flip_the_sign():
    forward = line.overlaps_pct(LOW, HIGH)
    backward = line.overlaps_pct(LOW[::-1], HIGH[::-1])
    assert backward == pytest.approx(forward[::-1])


# FIGURES

def test_range_figures_known_answer():
    figures = line.range_figures([5.2, 4.0, 3.1], [7.0, 5.4, 4.2])
    assert figures["fmin"] == pytest.approx(3.1)
    assert figures["fmax"] == pytest.approx(7.0)
    # overlaps: (5.4 - 5.2) / 1.4 and (4.2 - 4.0) / 1.1
    assert figures["overlap_min_pct"] == pytest.approx(100 * 0.2 / 1.4)


@pytest.mark.parametrize("order", ["worst first", "worst last"])
def test_least_overlap_is_picked_in_either_order(order):
    low, high = [5.0, 4.5, 3.0], [6.0, 6.0, 4.8]  # overlaps 100% and 20%
    if order == "worst first":
        low, high = low[::-1], high[::-1]
    assert line.range_figures(low, high)["overlap_min_pct"] == pytest.approx(20.0)


def test_fmin_and_fmax_come_from_the_end_bands():
    figures = line.range_figures([5.0, 4.0, 3.0], [6.5, 5.5, 4.5])
    assert (figures["fmin"], figures["fmax"]) == pytest.approx((3.0, 6.5))


# GARBLED BANDS

@pytest.mark.parametrize("low, high", [
    ([4.0], [5.0]),                      # one band
    ([4.0, 3.0], [5.0]),                 # lengths differ
    ([4.0, np.nan], [5.0, 4.0]),         # missing edge
    ([4.0, 3.0], [5.0, np.inf]),         # infinite edge
    ([4.0, 0.0], [5.0, 4.0]),            # zero frequency
    ([5.0, 4.0], [4.0, 3.0]),            # ends swapped
    ([4.0, 3.0], [4.0, 3.5]),            # no span
    ([[4.0, 3.0]], [[5.0, 4.0]]),        # wrong shape
])
def test_garbled_bands_raise(low, high):
    with pytest.raises(RangeError):
        line.range_figures(low, high)
    with pytest.raises(RangeError):
        line.overlaps_pct(low, high)
