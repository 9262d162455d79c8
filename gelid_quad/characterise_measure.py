import math
import re
from pathlib import Path

import numpy as np

from .measure import MeasurementError, edges

# TABLES
def read_table(path, columns=()):
    """A wrdata table written with wr_vecnames and wr_singlescale: a name header, then rows.

    The first column is the scale (time, or the swept source of a DC run), and the scale
    and the named columns are returned. Names lose their v( ) and are lower case, repeats
    of the scale column are dropped, and of samples that repeat a scale value (ngspice
    writes them at breakpoints) the last is kept.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"table not found: {path}")
    lines = path.read_text(errors="replace").splitlines()
    if len(lines) < 3:
        raise MeasurementError(f"{path}: fewer than two rows")
    names = [_vector_name(word) for word in lines[0].split()]
    if not names or re.fullmatch(r"[-+0-9.e]+", names[0]):
        raise MeasurementError(f"{path}: no header of vector names")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise MeasurementError(f"{path}: a row is not numeric ({error})") from error
    if data.ndim != 2 or data.shape[1] != len(names):
        raise MeasurementError(f"{path}: rows do not match the {len(names)} names of the header")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: the table holds a NaN or infinity")
    scale = data[:, 0]
    if np.any(np.diff(scale) < 0):
        raise MeasurementError(f"{path}: {names[0]} runs backwards")
    keep = np.append(np.diff(scale) > 0, True)
    waves = {}
    for index, name in enumerate(names[1:], start=1):
        if name == names[0]:
            continue
        if name in waves:
            raise MeasurementError(f"{path}: {name} appears twice")
        waves[name] = data[keep, index]
    missing = [name for name in columns if name.lower() not in waves]
    if missing:
        raise MeasurementError(f"{path}: columns missing: {missing}")
    return scale[keep], waves


def _vector_name(word):
    match = re.fullmatch(r"v\((.*)\)", word.lower())
    return match.group(1) if match else word.lower()


def tagged_rows(text, tag, fields):
    """Rows of numbers echoed after a tag in a log, as an array with fields columns."""
    rows = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != tag:
            continue
        try:
            row = [float(word) for word in words[1:]]
        except ValueError as error:
            raise MeasurementError(f"{tag}: a row is not numeric: {line.strip()}") from error
        if len(row) != fields:
            raise MeasurementError(f"{tag}: a row has {len(row)} numbers, not {fields}: {line.strip()}")
        rows.append(row)
    if not rows:
        raise MeasurementError(f"no {tag} rows in the log")
    array = np.array(rows)
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{tag}: a value is not finite")
    return array


# LINE
def follow_edge(start, node_edges, reach):
    """Times at which one edge reaches each node in turn, from a start time.

    Each node's edge is the first rising edge after the last node's within reach. The
    list ends early where the edge does not arrive within reach or the record ends.
    """
    if not (math.isfinite(reach) and reach > 0):
        raise MeasurementError("reach must be positive")
    times = []
    previous = start
    for found in node_edges:
        found = np.asarray(found, dtype=float)
        later = found[found > previous]
        if later.size == 0 or later[0] - previous > reach:
            break
        previous = float(later[0])
        times.append(previous)
    return times


def full_swing(values, vdd, share=0.1):
    """Whether a waveform reaches within share of both rails."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasurementError("no samples to judge the swing")
    return bool(values.max() > (1 - share) * vdd and values.min() < share * vdd)


def high_share(time, value, threshold, rise):
    """Duty of the cycle that starts at the rising edge rise: high time over the period."""
    rising = edges(time, value, threshold, rising=True)
    falling = edges(time, value, threshold, rising=False)
    later = rising[rising > rise + 1e-15]
    fall = falling[falling > rise]
    if later.size == 0 or fall.size == 0 or fall[0] > later[0]:
        raise MeasurementError(f"no whole cycle after the edge at {rise:.4e} s")
    return float((fall[0] - rise) / (later[0] - rise))


# SMALL SIGNAL
def capacitance(conductance, susceptance, frequency):
    """Capacitance of a node from its small-signal admittance, the current it draws over its voltage.

    A capacitance draws a current that leads the voltage, so its susceptance is positive;
    the other sign, or a node that is mostly resistive at this frequency, raises.
    """
    values = np.array([conductance, susceptance, frequency], dtype=float)
    if not np.all(np.isfinite(values)) or frequency <= 0:
        raise MeasurementError("admittance and frequency must be finite, the frequency positive")
    if susceptance <= 0:
        raise MeasurementError(f"the current lags the voltage ({susceptance:.3e} S), which is no capacitance")
    if abs(conductance) > 0.1 * susceptance:
        raise MeasurementError(f"the node is resistive at {frequency:.3g} Hz ({conductance:.3e} S against "
                               f"{susceptance:.3e} S)")
    return float(susceptance / (2 * math.pi * frequency))


def pole(frequencies, transfer):
    """Frequency at which |transfer| has fallen 3 dB below its value at the lowest frequency."""
    frequencies = np.asarray(frequencies, dtype=float)
    magnitude = np.abs(np.asarray(transfer))
    if frequencies.ndim != 1 or frequencies.shape != magnitude.shape or frequencies.size < 3:
        raise MeasurementError("one transfer value per frequency, three or more")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(magnitude))):
        raise MeasurementError("the transfer holds a NaN or infinity")
    if np.any(np.diff(frequencies) <= 0) or frequencies[0] <= 0:
        raise MeasurementError("frequencies must be positive and rising")
    if magnitude[0] <= 0:
        raise MeasurementError("no transfer at the lowest frequency")
    target = magnitude[0] / math.sqrt(2)
    below = np.nonzero(magnitude < target)[0]
    if below.size == 0:
        raise MeasurementError(f"the transfer does not fall 3 dB by {frequencies[-1]:.3g} Hz")
    k = below[0]
    if k == 0:
        raise MeasurementError("the transfer is already 3 dB down at the lowest frequency")
    x0, x1 = math.log(frequencies[k - 1]), math.log(frequencies[k])
    y0, y1 = math.log(magnitude[k - 1]), math.log(magnitude[k])
    return float(math.exp(x0 + (math.log(target) - y0) * (x1 - x0) / (y1 - y0)))


# PHASE DETECTOR
def high_intervals(time, value, threshold):
    """(start, stop) of each pulse above threshold that lies wholly in the record."""
    starts = edges(time, value, threshold, rising=True)
    stops = edges(time, value, threshold, rising=False)
    pairs = []
    for start in starts:
        later = stops[stops > start]
        if later.size:
            pairs.append((start, later[0]))
    return np.array(pairs, dtype=float).reshape(-1, 2)


def steering_intervals(time, signal, complement):
    """Pulses of a switch pair, taken between the crossings of its two gate voltages."""
    signal = np.asarray(signal, dtype=float)
    complement = np.asarray(complement, dtype=float)
    if signal.shape != complement.shape:
        raise MeasurementError("signal and complement differ in length")
    return high_intervals(time, signal - complement, 0.0)


def width_within(pulses, start, stop):
    """Summed width of the pulses that start from start to stop."""
    pulses = np.asarray(pulses, dtype=float).reshape(-1, 2)
    inside = (pulses[:, 0] >= start) & (pulses[:, 0] < stop)
    return float(np.sum(pulses[inside, 1] - pulses[inside, 0]))


def overlap_within(first, second, start, stop):
    """Summed overlap of two pulse trains, for pulses of first that start from start to stop."""
    first = np.asarray(first, dtype=float).reshape(-1, 2)
    second = np.asarray(second, dtype=float).reshape(-1, 2)
    total = 0.0
    for begin, end in first[(first[:, 0] >= start) & (first[:, 0] < stop)]:
        common = np.minimum(end, second[:, 1]) - np.maximum(begin, second[:, 0])
        total += float(np.sum(common[common > 0]))
    return total


def gain_and_offset(offsets, nets):
    """Slope of net pump-on time against phase offset, and the offset where the fit is zero."""
    offsets = np.asarray(offsets, dtype=float)
    nets = np.asarray(nets, dtype=float)
    if offsets.ndim != 1 or offsets.shape != nets.shape:
        raise MeasurementError("one net time per offset is needed")
    if np.unique(offsets).size < 2 or not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(nets))):
        raise MeasurementError("at least two distinct finite offsets are needed")
    slope, intercept = np.polyfit(offsets, nets, 1)
    if slope <= 0:
        raise MeasurementError(f"the net pump-on time falls as fb lags ({slope:.3g}), a sign error")
    return float(slope), float(-intercept / slope)


# DUTY PATH
def detector_gain(levels, sums):
    """Change of dd_a - dd_ref per unit change of d0 + d180 - 1, from two settled states."""
    levels = np.asarray(levels, dtype=float)
    sums = np.asarray(sums, dtype=float)
    if levels.shape != (2,) or sums.shape != (2,):
        raise MeasurementError("two levels and two duty sums are needed")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(sums))):
        raise MeasurementError("a level or duty sum is not finite")
    if abs(sums[1] - sums[0]) < 1e-3:
        raise MeasurementError("the duty sum moved by less than 0.1%")
    gain = float((levels[1] - levels[0]) / (sums[1] - sums[0]))
    if gain <= 0:
        raise MeasurementError(f"the detector moved against the duty ({gain:.3g} V)")
    return gain


def sampled_time_constant(times, values, change, initial, final):
    """Time constant of a settling seen only at sampling instants after a change.

    The error against the final value is interpolated in its logarithm between the
    samples around 1/e of the step, which is exact for an exponential. The first
    bracket starts at the change itself with the whole step.
    """
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape or times.size == 0:
        raise MeasurementError("one value per sampling instant is needed")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise MeasurementError("a sample is not finite")
    if np.any(np.diff(times) <= 0) or times[0] <= change:
        raise MeasurementError("sampling instants must rise and follow the change")
    step = float(final) - float(initial)
    if not math.isfinite(step) or step == 0:
        raise MeasurementError("initial and final levels must differ")
    error = (final - values) / step
    target = math.exp(-1)
    below = np.nonzero(error <= target)[0]
    if below.size == 0:
        raise MeasurementError("the settling never reaches 1/e of the step")
    k = below[0]
    t0, e0 = (change, 1.0) if k == 0 else (times[k - 1], error[k - 1])
    t1, e1 = times[k], error[k]
    if e1 > 0 and e0 > 0:
        crossing = t0 + (math.log(target) - math.log(e0)) * (t1 - t0) / (math.log(e1) - math.log(e0))
    else:
        crossing = t0 + (target - e0) * (t1 - t0) / (e1 - e0)
    return float(crossing - change)


def stepped_time_constant(times, values, change, initial):
    """Time constant of a settling read at evenly spaced instants after a change.

    The steps from the level at the change to each reading, and between readings, fall
    by one ratio a step for a single pole; the ratio is fitted on the logarithm of the
    steps while they exceed a hundredth of the first, so no settled level is needed.
    """
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape or times.size < 3:
        raise MeasurementError("three readings or more are needed")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))) or not math.isfinite(initial):
        raise MeasurementError("a reading is not finite")
    spacing = np.diff(times)
    if np.any(spacing <= 0) or times[0] <= change or np.ptp(spacing) > 0.05 * np.mean(spacing):
        raise MeasurementError("readings must follow the change at even steps")
    steps = np.diff(np.concatenate(([initial], values)))
    size = np.abs(steps[1:])
    keep = size > 0.01 * abs(steps[1]) if steps.size > 1 else np.array([], dtype=bool)
    if np.count_nonzero(keep) < 2 or np.any(np.sign(steps[1:][keep]) != np.sign(steps[1])):
        raise MeasurementError("the readings do not settle as a single pole")
    slope = np.polyfit(times[1:][keep], np.log(size[keep]), 1)[0]
    if slope >= 0:
        raise MeasurementError("the readings do not settle")
    return float(-1 / slope)


def settled_bound(times, values, change, initial):
    """Upper bound on the time constant of a settling that is over by the first reading.

    Later readings only wander about the settled level, by the largest step between
    them at most, so a single pole must have brought the first step down to that floor
    by the first reading.
    """
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape or times.size < 3:
        raise MeasurementError("three readings or more are needed")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))) or not math.isfinite(initial):
        raise MeasurementError("a reading is not finite")
    if times[0] <= change:
        raise MeasurementError("readings must follow the change")
    steps = np.diff(np.concatenate(([initial], values)))
    floor = float(np.max(np.abs(steps[1:])))
    if not abs(steps[0]) > 2 * floor:
        raise MeasurementError("the readings settle neither as a single pole nor by the first reading")
    return float((times[0] - change) / math.log(abs(steps[0]) / floor))


def first_reading_time_constant(times, values, change, initial):
    """Single-pole time constant from the first reading, over an alternating floor.

    The comparator carries part of its last decision into the next, so settled
    readings alternate about the final level. The final level is the mean of the last
    four readings, which cancels the alternation, and the first reading must stand
    clear of the alternation by twice its size. The kick on the first reading stays in
    the estimate, so it is good to about a third.
    """
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape or times.size < 5:
        raise MeasurementError("five readings or more are needed")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))) or not math.isfinite(initial):
        raise MeasurementError("a reading is not finite")
    if times[0] <= change:
        raise MeasurementError("readings must follow the change")
    final = float(np.mean(values[-4:]))
    floor = float(np.max(np.abs(values[2:] - final)))
    first = abs(values[0] - final)
    start = abs(initial - final)
    if not (first > 2 * floor and start > first):
        raise MeasurementError("the first reading does not stand clear of the settled readings")
    return float((times[0] - change) / math.log(start / first))


def balance_input(inputs, differences):
    """Input at which the latch difference at one instant is zero, from two inputs.

    The difference must rise with the input, so swapped latch nodes raise, and the
    balance may lie at most one span beyond the two inputs.
    """
    inputs = np.asarray(inputs, dtype=float)
    differences = np.asarray(differences, dtype=float)
    if inputs.shape != (2,) or differences.shape != (2,):
        raise MeasurementError("two inputs and two latch differences are needed")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(differences))):
        raise MeasurementError("an input or difference is not finite")
    span = inputs[1] - inputs[0]
    if span <= 0:
        raise MeasurementError("the inputs must rise")
    rise = differences[1] - differences[0]
    if rise <= 0:
        raise MeasurementError("the latch difference does not rise with the input")
    balance = float(inputs[0] - differences[0] * span / rise)
    if not inputs[0] - span <= balance <= inputs[1] + span:
        raise MeasurementError(f"the balance {balance:.4g} V lies too far outside the inputs")
    return balance


def decision_flip(inputs, finals):
    """Index k of the one pair of neighbouring inputs between which the decision flips.

    The final latch differences must go from negative to positive once along rising
    inputs; no flip, several, or the wrong sense raise.
    """
    inputs = np.asarray(inputs, dtype=float)
    finals = np.asarray(finals, dtype=float)
    if inputs.ndim != 1 or inputs.shape != finals.shape or inputs.size < 2:
        raise MeasurementError("one decision per input, two or more")
    if np.any(np.diff(inputs) <= 0) or not np.all(np.isfinite(finals)):
        raise MeasurementError("inputs must rise and decisions be finite")
    high = finals > 0
    flips = np.nonzero(high[1:] != high[:-1])[0]
    if flips.size != 1:
        raise MeasurementError(f"the decision flips {flips.size} times over the inputs")
    if not high[flips[0] + 1]:
        raise MeasurementError("the decision falls as the input rises")
    return int(flips[0])


def latch_decisions(time, inputs, differences, start, level):
    """Sign of each latch difference at the end, and how long after start it first reached level.

    Before the latch regenerates, the drains couple through the cross-coupled gates and
    move the difference against the input, so a difference that has not reached level by
    the last sample is no decision and raises, naming its input.
    """
    time = np.asarray(time, dtype=float)
    inputs = np.asarray(inputs, dtype=float)
    if len(differences) != inputs.size or inputs.size == 0:
        raise MeasurementError("one latch difference per input, one or more")
    signs, delays, undecided = [], [], []
    for value, difference in zip(inputs, differences):
        difference = np.asarray(difference, dtype=float)
        if difference.shape != time.shape or not np.all(np.isfinite(difference)):
            raise MeasurementError("a latch difference differs from time in length or is not finite")
        past = np.nonzero((time > start) & (np.abs(difference) >= level))[0]
        if past.size == 0 or abs(difference[-1]) < level:
            undecided.append(value)
            continue
        signs.append(float(np.sign(difference[-1])))
        delays.append(float(time[past[0]] - start))
    if undecided:
        listed = ", ".join(f"{value * 1e3:.3f}" for value in undecided)
        raise MeasurementError(f"the comparator has not decided {(time[-1] - start) * 1e12:.0f} ps after its clock "
                               f"edge at input {listed} mV")
    return np.array(signs), np.array(delays)


def reading_time(time, differences, start, level):
    """First instant after start at which the largest |difference| reaches level."""
    time = np.asarray(time, dtype=float)
    largest = np.max(np.abs(np.vstack([np.asarray(d, dtype=float) for d in differences])), axis=0)
    if largest.shape != time.shape:
        raise MeasurementError("differences and time differ in length")
    after = np.nonzero((time > start) & (largest >= level))[0]
    if after.size == 0:
        raise MeasurementError("no latch difference reaches the reading level")
    return float(time[after[0]])


def device_sigma(nfin, fingers, length, sigma_minimum=15e-3, minimum_length=20e-9):
    """Threshold sigma of a device, 15 mV over the root of its area in minimum devices."""
    area = nfin * fingers * length / minimum_length
    if not (math.isfinite(area) and area > 0):
        raise MeasurementError(f"device area must be positive, got {area!r}")
    return sigma_minimum / math.sqrt(area)


# NOISE
def geometric_tail(last, ratio):
    """What a response that falls by ratio each cycle adds after its last measured value."""
    if not 0 <= ratio < 1:
        raise MeasurementError(f"the decay ratio must lie in [0, 1), got {ratio!r}")
    return np.asarray(last, dtype=float) * ratio / (1 - ratio)


def density(spectrum):
    """Power spectral density from the root spectral density that ngspice prints."""
    spectrum = np.asarray(spectrum, dtype=float)
    if spectrum.size == 0 or not np.all(np.isfinite(spectrum)) or np.any(spectrum < 0):
        raise MeasurementError("a root spectral density is missing, negative or not finite")
    return spectrum ** 2
