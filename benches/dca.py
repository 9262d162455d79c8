import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gelid_quad import decks, duty_measure, measure, spice  # noqa: E402
from gelid_quad.measure import MeasurementError  # noqa: E402

PS = 1e-12
NS = 1e-9
PERIOD = 250 * PS
FIRST_RISE = 500 * PS
BIT_EDGE = 10 * PS

# TRIM SWEEP
BITS = 8
MID_CODE = 128
TOP_CODE = 2 ** BITS - 1
SETTLE_CYCLES = 4
POWER_CYCLES = (1, 4)  # full cycles at the mid code, after the first
CYCLES_PER_CODE = 2
# Codes change while the input is high and the ramp is held empty, at this share of the high time.
CODE_CHANGE = 0.9
REACH = 0.8  # longest delay from an input edge to its output edge, in periods
CARRIES = [(15, 16), (31, 32), (63, 64), (127, 128), (191, 192)]
SWEEPS = {
    "low": [MID_CODE] + list(range(MID_CODE)),
    "high": [MID_CODE] + list(range(MID_CODE, 2 ** BITS)),
    "carries": [MID_CODE] + [code for pair in CARRIES for code in pair],
}

# REACH CASES
# The end codes at the duty calibration's extremes, where a 40% input needs the largest delay
# and a 60% input the smallest. (name, period, input duty, code)
REACH_CASES = [
    ("high_3g2", 1 / 3.2e9, 0.4, TOP_CODE),
    ("low_3g2", 1 / 3.2e9, 0.6, 0),
    ("high_5g0", 1 / 5.0e9, 0.4, TOP_CODE),
]

# DETECTOR AND MUX
SEGMENTS = [  # (length, duty of out0 and out180, duty of out90 and out270, mon_sel)
    (12 * NS, 0.50, 0.50, 0b00),
    (12 * NS, 0.53, 0.47, 0b00),
    (4 * NS, 0.53, 0.47, 0b01),
    (8 * NS, 0.53, 0.47, 0b10),
    (8 * NS, 0.53, 0.47, 0b11),
]
LEVEL_WINDOW = 1 * NS  # levels are averaged over the end of each segment
DUTY_WINDOW = 2 * NS
VBUF_SHARE = 0.25
WINDOW_LOW = 0.6
WINDOW_HIGH = 0.9
MONITOR_WAVES = ["out0", "out90", "out180", "out270", "dd_a", "dd_b", "dd_ref", "inp", "inn"]

KIT = [decks.CLOCK_BUFFER]
WORKERS = 2


def corner_header(title, folder):
    spice.kit_cells(folder, KIT)
    lines = [title, spice.corner_includes()]
    for parent in ("gq_delay_stage", "gq_divider", "gq_phase_sampler"):
        lines.append(f".include {ROOT / 'spice' / (parent + '.sp')}")
    lines += [".include kit_cells.sp", ".options method=trap"]
    return "\n".join(lines)


# TRIM SWEEP

def change_times(codes, period=PERIOD, duty=0.5):
    """Time of each code change, the first being the settled mid code."""
    change = CODE_CHANGE * duty * period
    first = FIRST_RISE + SETTLE_CYCLES * period + change
    return [FIRST_RISE + change] + [first + index * CYCLES_PER_CODE * period for index in range(1, len(codes))]


def bit_points(codes, bit, period=PERIOD, duty=0.5):
    """PWL levels (0 and 1) of one bit's buffer input."""
    times = change_times(codes, period, duty)
    level = codes[0] >> bit & 1
    points = [(0.0, level)]
    for time, code in zip(times[1:], codes[1:]):
        new = code >> bit & 1
        if new != level:
            points += [(time, level), (time + BIT_EDGE, new)]
            level = new
    return points


def trim_deck(folder, codes, vdd, period=PERIOD, duty=0.5):
    times = change_times(codes, period, duty)
    stop = times[-1] + (CYCLES_PER_CODE + 1) * period
    cycles = int(np.ceil((stop - FIRST_RISE) / period)) + 1
    power_start = FIRST_RISE + POWER_CYCLES[0] * period
    power_stop = FIRST_RISE + POWER_CYCLES[1] * period
    trims = " ".join(f"dtrim{bit}" for bit in reversed(range(BITS)))
    lines = [
        corner_header("* duty adjust trim sweep", folder),
        "",
        "* SUPPLIES",
        decks.supplies(),
        "vdca vdd_dca 0 {vdd}",
        "vbits vdd_bits 0 pwl(0 0 40p {vdd})",
        f"vbn vbn 0 {0.6 * vdd:.4f}",
        f"vbp vbp 0 {0.4 * vdd:.4f}",
        "",
        "* CLOCK AND CODE",
        "* Each bit comes through a kit buffer, as from the logic, on a supply of its own.",
        decks.buffered_source("ck", "ck_in", decks.clock_pwl(period, cycles, FIRST_RISE, duty)),
    ]
    lines += [decks.buffered_source(f"trim{bit}", f"dtrim{bit}", bit_points(codes, bit, period, duty), "vdd_bits")
              for bit in range(BITS)]
    lines += [
        "",
        "* DUTY ADJUST AND ITS LOADS",
        f"xdca ck_in dca {trims} vdd_dca vss gq_duty_adjust",
        "xs0 dca tap0 vbn vbp vss vss vss vdd vss gq_delay_stage",
        "xdiv dca ck_div vdd vss gq_divider",
        "xsmp vss vss vss vss dca s0 s90 s180 s270 vdd vss gq_phase_sampler",
        "",
        "* The gate capacitors have drain and source joined, and Newton finds no operating",
        "* point with them, so the run starts from uic and settles at the mid code.",
        f".tran 1p {stop:.6e} 0 1p uic",
        ".control",
        "run",
        f"meas tran charge_dca integ i(vdca) from={power_start:.6e} to={power_stop:.6e}",
        f"meas tran charge_bits integ i(vbits) from={power_start:.6e} to={power_stop:.6e}",
        "wrdata trim.txt v(ck_in) v(dca)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def trim_run(folder, codes, vdd, period=PERIOD, duty=0.5):
    folder.mkdir(parents=True, exist_ok=True)
    values = spice.run(folder, "trim", trim_deck(folder, codes, vdd, period, duty), ["charge_dca", "charge_bits"])
    time, waves = spice.read_wrdata(folder / "trim.txt", ["ck_in", "dca"])
    half = vdd / 2
    times = change_times(codes, period, duty)
    fall, rise = {}, {}
    for index, code in enumerate(codes[1:], start=1):
        start, stop = times[index], times[index] + CYCLES_PER_CODE * period
        for edges, rising in ((fall, False), (rise, True)):
            edges[code] = duty_measure.window_delay(time, waves["ck_in"], waves["dca"], half, start, stop,
                                                    REACH * period, rising=rising)

    # The bit lines' charge comes through the trim buffers, so their supply counts too.
    charge = values["charge_dca"] + values["charge_bits"]
    span = (POWER_CYCLES[1] - POWER_CYCLES[0]) * period
    return fall, rise, -vdd * charge / span


def reach_run(folder, period, duty, code, vdd):
    """Fall less rise delay at one code, for an input of the given period and duty.

    The output must fall before its next rise, or the cycle has lost its low phase.
    """
    fall, rise, _ = trim_run(folder, [MID_CODE, code], vdd, period, duty)
    shift = fall[code] - rise[code]
    if shift >= (1 - duty) * period:
        raise MeasurementError(f"code {code} at {1e-9 / period:.1f} GHz and {duty:.0%} input: the fall trails "
                               f"the rise by {shift / PS:.1f} ps, which leaves the output no low phase")
    return shift


# DETECTOR AND MUX

def segment_starts():
    return np.concatenate(([0.0], np.cumsum([segment[0] for segment in SEGMENTS])))


def output_points(phase, pair):
    """PWL levels of one output: a 4 GHz clock whose duty follows the segments."""
    starts = segment_starts()
    points = [(0.0, 0.0)]
    rise = FIRST_RISE + phase * PERIOD
    edge = decks.EDGE_S
    while rise + PERIOD < starts[-1]:
        segment = int(np.searchsorted(starts, rise, side="right")) - 1
        duty = SEGMENTS[segment][1 + pair]
        points += [(rise, 0), (rise + edge, 1), (rise + duty * PERIOD, 1), (rise + duty * PERIOD + edge, 0)]
        rise += PERIOD
    return points


def select_points(bit):
    starts = segment_starts()
    level = SEGMENTS[0][3] >> bit & 1
    points = [(0.0, level)]
    for start, segment in zip(starts[1:], SEGMENTS[1:]):
        new = segment[3] >> bit & 1
        if new != level:
            points += [(start, level), (start + BIT_EDGE, new)]
            level = new
    return points


def monitor_deck(folder, vdd):
    stop = segment_starts()[-1] + PERIOD
    lines = [
        corner_header("* duty detector and monitor mux", folder),
        "",
        "* SUPPLIES",
        decks.supplies(),
        f"vvbuf vbuf 0 {VBUF_SHARE * vdd:.5f}",
        "",
        "* PHASE OUTPUTS",
    ]
    for phase, name in enumerate(("out0", "out90", "out180", "out270")):
        lines.append(decks.buffered_source(name, name, output_points(phase / 4, phase % 2)))
    # The comparator is held in reset, so the figures leave out its kickback.
    lines += [decks.output_loads(), "", "* SELECT"]
    for bit in (1, 0):
        lines.append(decks.buffered_source(f"sel{bit}", f"mon_sel{bit}", select_points(bit)))
    lines += [
        "",
        "* MONITOR",
        "xdd out0 out90 out180 out270 dd_a dd_b dd_ref vdd vss gq_duty_detector",
        "xmux vss mon_sel1 mon_sel0 dd_a dd_b dd_ref vbuf inp inn vdd vss gq_monitor_mux",
        "xcmp inp inn vss comp_q vdd vss gq_comparator",
        "",
        f".tran 1p {stop:.6e} 0 1p uic",
        ".control",
        "run",
        "wrdata monitor.txt " + " ".join(f"v({name})" for name in MONITOR_WAVES),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def level(time, wave, stop):
    return measure.average(time, wave, stop - LEVEL_WINDOW, stop)


def pair_duty(time, waves, names, stop, vdd):
    return np.mean([np.mean(measure.duty_cycles(time, waves[name], vdd / 2, stop - DUTY_WINDOW, stop))
                    for name in names])


def monitor_run(folder, vdd):
    folder.mkdir(parents=True, exist_ok=True)
    spice.run(folder, "monitor", monitor_deck(folder, vdd))
    time, waves = spice.read_wrdata(folder / "monitor.txt", MONITOR_WAVES)
    ends = segment_starts()[1:]
    step_at = ends[0]
    figures = {}

    gains, ripples = [], []
    for output, names, sign in (("dd_a", ("out0", "out180"), 1), ("dd_b", ("out90", "out270"), -1)):
        difference = waves[output] - waves["dd_ref"]
        before = level(time, difference, ends[0])
        after = level(time, difference, ends[1])
        gain = duty_measure.detector_gain(before, after, pair_duty(time, waves, names, ends[0], vdd),
                                          pair_duty(time, waves, names, ends[1], vdd))
        figures[f"detector_gain_{output[-1]}_mv_per_pct"] = gain / 1e-3
        gains.append(gain)
        if sign * (after - before) <= 0:
            raise MeasurementError(f"{output} moved against its duty step")
        for stop in ends[:2]:
            ripples.append(duty_measure.ripple(time, waves[output], stop - LEVEL_WINDOW, stop))

    smooth_time, smooth = duty_measure.running_mean(time, waves["dd_a"], PERIOD)
    tau = duty_measure.step_time_constant(smooth_time, smooth, step_at, level(time, waves["dd_a"], ends[0]),
                                          level(time, waves["dd_a"], ends[1]))
    figures["detector_gain_mv_per_pct"] = np.mean(gains) / 1e-3
    figures["detector_tau_ns"] = tau / NS
    figures["detector_ripple_mv"] = max(ripples) / 1e-3

    vmid = (VBUF_SHARE * vdd + vdd) / 2
    intended = [  # (segment end, inp, inn)
        (ends[1], level(time, waves["dd_a"], ends[1]), level(time, waves["dd_ref"], ends[1])),
        (ends[2], level(time, waves["dd_b"], ends[2]), level(time, waves["dd_ref"], ends[2])),
        (ends[3], vmid, WINDOW_LOW * vdd),
        (ends[4], vmid, WINDOW_HIGH * vdd),
    ]
    pairs = {}
    for select, (stop, inp, inn) in enumerate(intended):
        pairs[f"inp_sel{select}"] = (level(time, waves["inp"], stop), inp)
        pairs[f"inn_sel{select}"] = (level(time, waves["inn"], stop), inn)
    _, error = duty_measure.worst_error(pairs)
    figures["mux_error_mv"] = error / 1e-3
    return figures


def main():
    folder = spice.run_folder()
    vdd = spice.corner_value("vdd")
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        sweeps = {name: pool.submit(trim_run, folder / name, codes, vdd) for name, codes in SWEEPS.items()}
        reaches = {name: pool.submit(reach_run, folder / name, period, duty, code, vdd)
                   for name, period, duty, code in REACH_CASES}
        monitor = pool.submit(monitor_run, folder / "monitor", vdd)
        low_fall, low_rise, power = sweeps["low"].result()
        high_fall, high_rise, _ = sweeps["high"].result()
        carry_fall, carry_rise, _ = sweeps["carries"].result()
        shifts = {name: future.result() for name, future in reaches.items()}
        figures = monitor.result()

    fall = {**low_fall, **high_fall}
    rise = {**low_rise, **high_rise}
    codes = np.arange(2 ** BITS)
    missing = [code for code in codes if code not in fall]
    if missing:
        raise MeasurementError(f"codes not measured: {missing}")
    curve = duty_measure.trim_curve(codes, [fall[code] for code in codes], [rise[code] for code in codes])
    rises = list(rise.values()) + list(carry_rise.values())
    lsb = (curve["high"] - curve["low"]) / TOP_CODE
    if lsb <= 0:
        raise MeasurementError("the largest code does not delay the fall past the smallest")

    # The carries run steps through each carry in one run, so no run-to-run offset enters.
    carry_steps = [carry_fall[upper] - carry_fall[lower] for lower, upper in CARRIES]
    trim = {
        "dca_trim_low_ps": curve["low"] / PS,
        "dca_trim_high_ps": curve["high"] / PS,
        "dca_step_max_ps": curve["step_max"] / PS,
        "dca_step_max_lsb": curve["step_max"] / lsb,
        "dca_carry_step_min_ps": min(carry_steps) / PS,
        "dca_monotonic": int(curve["monotonic"] and min(carry_steps) > 0),
        "dca_rise_shift_ps": np.ptp(rises) / PS,
        "dca_power_mw": power / 1e-3,
        "dca_fall_delay_mid_ps": fall[MID_CODE] / PS,
        "dca_rise_delay_ps": np.mean(rises) / PS,
    }
    trim.update({f"dca_shift_{name}_ps": shift / PS for name, shift in shifts.items()})
    spice.print_figures({**trim, **figures})
    return 0


if __name__ == "__main__":
    spice.run_bench(main, "dca")
