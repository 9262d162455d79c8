import random
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from gelid_quad import cells_measure, measure, spice  # noqa: E402
from gelid_quad.measure import MeasurementError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
KIT_BUFFER = "BUFx2_ASAP7_75t_R"
EDGE = 15e-12                     # PWL edge ahead of each kit buffer
WORKERS = 2

DIVIDER_RUNS = ((3.2e9, 11), (5.0e9, 12))   # input frequency and start-state seed
DIVIDER_SETTLE = 2                # output cycles skipped after start
DIVIDER_CYCLES = 8
POWER_FREQUENCY = 4.0e9
POWER_CYCLES = 5

COMPARATOR_CLOCK = 625e6
COMPARATOR_FIRST = 1e-9
COMMON_MODES = (0.5, 0.6, 0.75, 0.9, 0.95)
OVERDRIVE = 1e-3
RAMP_SPAN = 1e-3                  # ramp runs from -span to +span
RAMP_CYCLES = 20                  # 0.1 mV a decision
SHIFT = 1e-3                      # delvtrand step for offset sensitivity
INPUT_STEP = 1e-3                 # input difference of the sensitivity reference
SENSITIVITY_EDGE = 2              # clock edge read, after two for settling
LINEAR_LEVEL = 0.1                # latch difference, fraction of vdd, at which it is read
SIGMA_MIN_DEVICE = 15e-3
MATCHED_PAIRS = ("input_p", "latch_np", "latch_pp")

WINDOW_SELECTS = {  # mon_sel2, mon_sel0 and the vctrl share at which vmid meets the level
    "loss_low": (0, 0, 0.2), "loss_high": (0, 1, 0.8), "acquire_low": (1, 0, 0.25), "acquire_high": (1, 1, 0.55)}
WINDOW_SPAN = 30e-3               # vbuf ramps this far either side of the level
WINDOW_HOLD = 40e-9               # settling from uic before the ramp
WINDOW_CYCLES = 60                # decisions on each leg of the ramp, 1 mV of vbuf apart

SAMPLER_FREQUENCIES = (3.2e9, 5.0e9)
SAMPLER_LEADS = (-20e-12, 20e-12, -20e-12, 20e-12)   # data edge to clk edge, by channel
LEAD_TOLERANCE = 3e-12            # kit buffer skew allowed on the leads
SAMPLER_FIRST = 0.3e-9
SAMPLER_CYCLES = 8
VERNIER_FREQUENCY = 5.0e9
VERNIER_START = -20e-12
VERNIER_STEP = 0.5e-12
VERNIER_CYCLES = 80


# DECK PIECES

def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


def clock_points(first_rise, period, count, high, invert=False):
    """Square wave with EDGE-long ramps; first_rise is the mid-point of the first rising ramp."""
    low_level, high_level = (high, 0.0) if invert else (0.0, high)
    points = [(0.0, low_level)]
    for k in range(count):
        start = first_rise + k * period - EDGE / 2
        if start <= points[-1][0]:
            continue
        points += [(start, low_level), (start + EDGE, high_level),
                   (start + period / 2, high_level), (start + period / 2 + EDGE, low_level)]
    return points


def toggle_points(edge_times, high, start_high=False):
    level = high if start_high else 0.0
    points = [(0.0, level)]
    for t in edge_times:
        points += [(t - EDGE / 2, level)]
        level = 0.0 if level else high
        points += [(t + EDGE / 2, level)]
    return points


def deck(title, body, stop, probes, extra_control="", include_parents=()):
    lines = [f"* {title}", spice.corner_includes(), ".include kit_cells.sp"]
    lines += [f".include {ROOT / 'spice' / name}" for name in include_parents]
    # The kit cells' milliohm parasitic resistors give NaN in the operating point and stall Newton
    # at the default abstol, so every run starts from uic (the .ic states) with abstol at 100 pA.
    lines += [".options method=trap abstol=1e-10", body,
              f".tran 1p {stop:.6e} uic", ".control", extra_control, "run",
              "wrdata wave.txt " + " ".join(probes), ".endc", ".end", ""]
    return "\n".join(lines)


def simulate(name, text, columns):
    folder = spice.run_folder() / name
    folder.mkdir(parents=True, exist_ok=True)
    spice.kit_cells(folder, [KIT_BUFFER])
    spice.run(folder, name, text)
    return waveforms(folder, columns)


def waveforms(folder, columns):
    """wrdata prints 8 digits, so the tiny steps after a breakpoint repeat a time; keep the last."""
    time, waves = spice.read_wrdata(folder / "wave.txt", columns)
    keep = np.append(np.diff(time) > 0, True)
    return time[keep], {name: value[keep] for name, value in waves.items()}


# DIVIDER

def divider_deck(vdd, frequency, cycles, seed):
    period = 1 / frequency
    start = 0.2e-9
    rng = random.Random(seed)
    flop_nets = ("input_stack", "input_latch", "precharge", "precharge_stack", "output_stack")
    nets = ["xdiv.clock", "xdiv.stage1_q", "xdiv.stage1_qb", "xdiv.stage2_q", "xdiv.stage2_qb",
            "xdiv.stage3_qb", "out"] + [f"xdiv.xstage{s}.{n}" for s in (1, 2, 3) for n in flop_nets]
    states = " ".join(f"v({n})={rng.uniform(0, vdd):.3f}" for n in nets)
    body = f"""vbench vdd 0 {vdd}
vdivider vdd_divider 0 {vdd}
vclock source 0 {pwl(clock_points(start, period, cycles + 1, vdd))}
xsource 0 vdd source in {KIT_BUFFER}
xdiv in out vdd_divider 0 gq_divider
xlogic 0 vdd out logic_clock {KIT_BUFFER}
.ic {states}"""
    return deck(f"divider at {frequency / 1e9:.2f} GHz, start state {seed}", body,
                start + cycles * period, ["v(in)", "v(out)", "i(vdivider)"],
                include_parents=["gq_divider.sp"])


# COMPARATOR

def comparator_sizes():
    """Device area of each comparator device in minimum devices, read from the cell netlist."""
    pending = [Path(spice.corner_includes().splitlines()[-1].split(None, 1)[1].strip('"'))]
    seen = set()
    while pending:
        path = pending.pop()
        if path in seen or not path.is_file():
            continue
        seen.add(path)
        text = path.read_text()
        block = re.search(r"(?ims)^\.subckt\s+gq_comparator\b.*?^\.ends", text)
        if block:
            sizes = {}
            for line in block.group(0).splitlines():
                fields = line.split("$")[0].split()
                if not fields or not fields[0].upper().startswith("N"):
                    continue
                params = dict(f.lower().split("=", 1) for f in fields[6:] if "=" in f)
                length = float(params.get("l", "20n").rstrip("n")) * 1e-9
                sizes[fields[0][1:].lower()] = int(params.get("nfin", 1)) * int(params.get("nf", 1)) * length / 20e-9
            return sizes
        for match in re.finditer(r'(?im)^\.include\s+"?([^"\s]+)"?', text):
            pending.append((path.parent / match.group(1)).resolve())
    raise spice.SimulationError("gq_comparator not found in the cell netlist")


def comparator_deck(title, vdd, inputs_p, inputs_n, stop, extra_control="", probes=("v(clk)", "v(q)")):
    period = 1 / COMPARATOR_CLOCK
    body = f"""vbench vdd 0 {vdd}
vclock source 0 {pwl(clock_points(COMPARATOR_FIRST, period, int(stop / period) + 1, vdd))}
xsource 0 vdd source clk {KIT_BUFFER}
vpositive source_p 0 {pwl(inputs_p)}
vnegative source_n 0 {pwl(inputs_n)}
* monitor mux stand-in
rpositive source_p inp {{2k*res_scale}}
rnegative source_n inn {{2k*res_scale}}
cpositive inp 0 {{20f*cap_scale}}
cnegative inn 0 {{20f*cap_scale}}
xdut inp inn clk q vdd 0 gq_comparator
xlogic 0 vdd q logic_input {KIT_BUFFER}"""
    return deck(title, body, stop, list(probes), extra_control)


def ramp_inputs(vdd):
    """Input difference ramped up, held, and ramped down, at half vdd."""
    period = 1 / COMPARATOR_CLOCK
    common = vdd / 2
    first = COMPARATOR_FIRST + 2 * period
    top = first + RAMP_CYCLES * period
    points = [(0.0, -RAMP_SPAN), (first, -RAMP_SPAN), (top, RAMP_SPAN), (top + 2 * period, RAMP_SPAN),
              (top + (RAMP_CYCLES + 2) * period, -RAMP_SPAN)]
    stop = points[-1][0] + 2 * period
    return ([(t, common + v / 2) for t, v in points], [(t, common - v / 2) for t, v in points],
            np.array(points), stop)


def ramp_trips(vdd, time, waves, ramp):
    """Trip points on the rising and on the falling leg of the ramp."""
    period = 1 / COMPARATOR_CLOCK
    clock_rises, high = cells_measure.decisions(time, waves["clk"], waves["q"], vdd, 0.97 * period)
    difference = np.interp(clock_rises, ramp[:, 0], ramp[:, 1])
    trips = []
    for first, last in ((1, 2), (3, 4)):
        inside = (clock_rises > ramp[first, 0]) & (clock_rises < ramp[last, 0])
        trips.append(cells_measure.trip_point(difference[inside], high[inside]))
    return trips


def sensitivity_deck(vdd, device):
    """Constant input at half vdd, with INPUT_STEP across it or with device shifted by SHIFT."""
    period = 1 / COMPARATOR_CLOCK
    step = 0.0 if device else INPUT_STEP
    stop = COMPARATOR_FIRST + (SENSITIVITY_EDGE + 0.5) * period
    positive = [(0.0, vdd / 2 + step / 2)]
    negative = [(0.0, vdd / 2 - step / 2)]
    control = f"alter @n.xdut.n{device}[delvtrand]={SHIFT}" if device else ""
    title = f"comparator latch with {device} shifted" if device else "comparator latch with an input step"
    return comparator_deck(title, vdd, positive, negative, stop, control,
                           ("v(clk)", "v(xdut.latch_p)", "v(xdut.latch_n)"))


def latch_difference(time, waves):
    return time, waves["latch_n"] - waves["latch_p"]


def common_mode_inputs(vdd):
    """1 mV of alternating sign at each common mode, six decisions each."""
    period = 1 / COMPARATOR_CLOCK
    per_mode = 6
    planned = []
    positive, negative = [], []
    t = 0.0
    for index, fraction in enumerate(COMMON_MODES):
        for cycle in range(per_mode):
            edge = COMPARATOR_FIRST + (index * per_mode + cycle) * period
            sign = 1 if (cycle + index) % 2 == 0 else -1
            change = edge - 0.45 * period
            level = fraction * vdd
            positive += [(max(change, t), positive[-1][1] if positive else level),
                         (change + 30e-12, level + sign * OVERDRIVE / 2)]
            negative += [(max(change, t), negative[-1][1] if negative else level),
                         (change + 30e-12, level - sign * OVERDRIVE / 2)]
            t = change + 30e-12
            planned.append((edge, fraction, sign))
    stop = planned[-1][0] + 1.2 * period
    return positive, negative, planned, stop


# MONITOR MUX

def window_ramp(vdd, share):
    """vbuf held below the level, ramped up through it, held, and ramped down, at the comparator clock."""
    period = 1 / COMPARATOR_CLOCK
    level = share * vdd
    first = WINDOW_HOLD
    top = first + WINDOW_CYCLES * period
    points = [(0.0, level - WINDOW_SPAN), (first, level - WINDOW_SPAN), (top, level + WINDOW_SPAN),
              (top + 2 * period, level + WINDOW_SPAN), (top + (WINDOW_CYCLES + 2) * period, level - WINDOW_SPAN)]
    return np.array(points), points[-1][0] + 2 * period


def window_deck(vdd, key):
    """The mux on one window select with vbuf ramped across its level and the comparator clocked."""
    high_select, low_select, share = WINDOW_SELECTS[key]
    ramp, stop = window_ramp(vdd, share)
    period = 1 / COMPARATOR_CLOCK
    vmid = (share * vdd + vdd) / 2
    # Both inputs settle through 100 kohm into the comparator's gates, about 15 ns, so every mux
    # node starts at its level. At the design point vmid equals the selected level.
    taps = {"loss_low": 0.6, "loss_high": 0.9, "acquire_low": 0.625, "acquire_high": 0.775}
    pairs = {"loss": ("loss_low", "loss_high"), "acquisition": ("acquire_low", "acquire_high")}
    starts = {"inp": vmid, "inn": vmid}
    for tap, level in taps.items():
        starts[f"xmux.{tap}"] = starts[f"xmux.tap_{tap}"] = level * vdd
    for name, edges in pairs.items():
        starts[f"xmux.{name}"] = taps[edges[low_select]] * vdd
    for name in ("window", "vmid", "mid_loss", "mid_acquisition", "mid_window"):
        starts[f"xmux.{name}"] = vmid
    body = f"""vbench vdd 0 {vdd}
vclock source 0 {pwl(clock_points(COMPARATOR_FIRST, period, int(stop / period) + 1, vdd))}
xsource 0 vdd source clk {KIT_BUFFER}
vselect2 select2 0 {high_select * vdd}
xselect2 0 vdd select2 mon_sel2 {KIT_BUFFER}
vselect1 select1 0 {vdd}
xselect1 0 vdd select1 mon_sel1 {KIT_BUFFER}
vselect0 select0 0 {low_select * vdd}
xselect0 0 vdd select0 mon_sel0 {KIT_BUFFER}
* The follower holds vbuf in the core, so the ramp drives it directly.
vvbuf vbuf 0 {pwl([(t, v) for t, v in ramp])}
vduty duty 0 {vdd / 2}
xmux mon_sel2 mon_sel1 mon_sel0 duty duty duty vbuf inp inn vdd 0 gq_monitor_mux
xdut inp inn clk q vdd 0 gq_comparator
xlogic 0 vdd q logic_input {KIT_BUFFER}
cwinp inp 0 {{0.15f*wire_scale}}
cwinn inn 0 {{0.15f*wire_scale}}
.ic {" ".join(f"v({node})={value:.4f}" for node, value in starts.items())}"""
    return deck(f"monitor mux at the {key.replace('_', ' ')} window level", body, stop, ["v(clk)", "v(q)", "v(vbuf)"])


def balance(difference, high):
    """Input difference that best splits one ramp leg into low decisions below and high above.

    Decisions near the balance may alternate with the comparator's memory of its last one, so the
    split is the one with the fewest decisions on the wrong side, the middle one of a tie.
    """
    difference = np.asarray(difference, dtype=float)
    high = np.asarray(high, dtype=bool)
    if difference.ndim != 1 or difference.shape != high.shape or difference.size < 2:
        raise MeasurementError("one decision per input difference, at least two")
    if not np.all(np.isfinite(difference)):
        raise MeasurementError("input difference holds a NaN or infinity")
    order = np.argsort(difference)
    difference, high = difference[order], high[order]
    if np.any(np.diff(difference) == 0):
        raise MeasurementError("two decisions at the same input difference")
    if high[0] or not high[-1]:
        raise MeasurementError("the ramp does not reach both decisions")
    # Split k puts decisions 0 to k-1 below and k onwards above.
    wrong = np.array([np.sum(high[:k]) + np.sum(~high[k:]) for k in range(1, difference.size)])
    best = np.nonzero(wrong == wrong.min())[0] + 1
    k = best[len(best) // 2]
    return float((difference[k - 1] + difference[k]) / 2)


def window_trips(vdd, share, time, waves, ramp):
    """vbuf at which the decisions flip on the rising and on the falling leg, less the design level."""
    period = 1 / COMPARATOR_CLOCK
    clock_rises, high = cells_measure.decisions(time, waves["clk"], waves["q"], vdd, 0.97 * period)
    # The comparator samples at the clock edge, so vbuf is read there from the source's own ramp.
    difference = np.interp(clock_rises, ramp[:, 0], ramp[:, 1]) - share * vdd
    trips = []
    for first, last in ((1, 2), (3, 4)):
        inside = (clock_rises > ramp[first, 0]) & (clock_rises < ramp[last, 0])
        trips.append(balance(difference[inside], high[inside]))
    return trips


# SAMPLER

def sampler_deck(title, vdd, period, clock_first, data, stop):
    body = [f"vbench vdd 0 {vdd}",
            f"vclock clock_source 0 {pwl(clock_points(clock_first, period, int(stop / period) + 2, vdd))}",
            f"xclock 0 vdd clock_source clk {KIT_BUFFER}"]
    for k, points in enumerate(data):
        body += [f"vdata{k} data_source{k} 0 {pwl(points)}",
                 f"xdata{k} 0 vdd data_source{k} d{k} {KIT_BUFFER}",
                 f"xlogic{k} 0 vdd s{k} logic_input{k} {KIT_BUFFER}"]
    body.append("xdut d0 d1 d2 d3 clk s0 s1 s2 s3 vdd 0 gq_phase_sampler")
    probes = ["v(clk)"] + [f"v(d{k})" for k in range(4)] + [f"v(s{k})" for k in range(4)]
    return deck(title, "\n".join(body), stop, probes, include_parents=["gq_phase_sampler.sp"])


def sampler_clock_edges(vdd, period, time, waves):
    """clk edges from the first planned one on, each with a whole period after it.

    The kit buffers settle from uic with an edge of their own near time zero, which is left out.
    """
    clock_rises = measure.edges(time, waves["clk"], vdd / 2)
    return clock_rises[(clock_rises > SAMPLER_FIRST - period / 4) & (clock_rises + period < time[-1])]


def sampler_window_deck(vdd, frequency):
    """d0 and d2 toggle 20 ps before every clk edge, d1 and d3 20 ps after."""
    period = 1 / frequency
    stop = SAMPLER_FIRST + (SAMPLER_CYCLES + 1) * period
    edges = SAMPLER_FIRST + period * np.arange(SAMPLER_CYCLES + 1)
    data = [toggle_points(edges + SAMPLER_LEADS[k], vdd, start_high=k >= 2) for k in range(4)]
    return sampler_deck(f"sampler at {frequency / 1e9:.2f} GHz, data 20 ps from clk", vdd, period,
                        SAMPLER_FIRST, data, stop)


def sampler_window_errors(vdd, frequency, time, waves):
    """Wrong samples over all four flops; the data edges must land near their leads."""
    period = 1 / frequency
    clock_rises = sampler_clock_edges(vdd, period, time, waves)
    if clock_rises.size < SAMPLER_CYCLES - 1:
        raise MeasurementError("too few clk edges in the sampler run")
    wrong = 0
    for k in range(4):
        data = waves[f"d{k}"]
        data_edges = np.sort(np.concatenate([measure.edges(time, data, vdd / 2, rising)
                                             for rising in (True, False)]))
        leads = cells_measure.nearest_offsets(clock_rises, data_edges)
        if np.any(np.abs(leads - SAMPLER_LEADS[k]) > LEAD_TOLERANCE):
            raise MeasurementError(f"d{k} edges do not land near {SAMPLER_LEADS[k] * 1e12:.0f} ps from clk")
        right = cells_measure.captured(time, data, waves[f"s{k}"], vdd, clock_rises, 0.4 * period, period)
        wrong += int(np.sum(~right))
    return wrong


def vernier_deck(vdd, frequency):
    """Data one VERNIER_STEP slower than clk, so its edges sweep across the clk edge."""
    period = 1 / frequency
    stop = SAMPLER_FIRST + VERNIER_CYCLES * period
    data_first = SAMPLER_FIRST + VERNIER_START
    rising = clock_points(data_first, period + VERNIER_STEP, VERNIER_CYCLES + 1, vdd)
    falling = clock_points(data_first, period + VERNIER_STEP, VERNIER_CYCLES + 1, vdd, invert=True)
    return sampler_deck("sampler aperture sweep", vdd, period, SAMPLER_FIRST, [rising, falling, rising, falling],
                        stop)


def vernier_window(vdd, frequency, time, waves):
    """Largest setup and hold at the clk pin over rising and falling data and all four flops."""
    period = 1 / frequency
    clock_rises = sampler_clock_edges(vdd, period, time, waves)
    setups, holds = [], []
    for k in range(4):
        rising_data = k % 2 == 0
        data_edges = measure.edges(time, waves[f"d{k}"], vdd / 2, rising_data)
        offsets = cells_measure.nearest_offsets(clock_rises, data_edges)
        near = np.abs(offsets) < period / 4
        held_high = cells_measure.captured(time, np.full_like(time, vdd), waves[f"s{k}"], vdd,
                                           clock_rises[near], 0.4 * period, period)
        held_low = cells_measure.captured(time, np.zeros_like(time), waves[f"s{k}"], vdd,
                                          clock_rises[near], 0.4 * period, period)
        took_new, kept_old = (held_high, held_low) if rising_data else (held_low, held_high)
        setup, hold = cells_measure.aperture(offsets[near], took_new, kept_old)
        setups.append(setup)
        holds.append(hold)
    return max(setups), max(holds)


# RUN

def jobs(vdd):
    listed = {}
    for frequency, seed in DIVIDER_RUNS:
        cycles = 8 * (DIVIDER_SETTLE + DIVIDER_CYCLES + 2)
        listed[f"divider_{frequency / 1e9:.1f}"] = (divider_deck(vdd, frequency, cycles, seed),
                                                    ["in", "out", "i(vdivider)"])
    listed["divider_power"] = (divider_deck(vdd, POWER_FREQUENCY, 8 * (DIVIDER_SETTLE + POWER_CYCLES + 1), 13),
                               ["in", "out", "i(vdivider)"])

    positive, negative, ramp, stop = ramp_inputs(vdd)
    listed["comparator_ramp"] = (comparator_deck("comparator offset ramp", vdd, positive, negative, stop),
                                 ["clk", "q"])
    for device in ("",) + MATCHED_PAIRS:
        listed[f"comparator_linear_{device or 'input'}"] = (sensitivity_deck(vdd, device),
                                                           ["clk", "latch_p", "latch_n"])
    positive, negative, planned, stop = common_mode_inputs(vdd)
    listed["comparator_modes"] = (comparator_deck("comparator at 1 mV over the common-mode range", vdd,
                                                  positive, negative, stop), ["clk", "q"])

    for key in WINDOW_SELECTS:
        listed[f"mux_{key}"] = (window_deck(vdd, key), ["clk", "q", "vbuf"])

    sampler_columns = ["clk"] + [f"d{k}" for k in range(4)] + [f"s{k}" for k in range(4)]
    for frequency in SAMPLER_FREQUENCIES:
        listed[f"sampler_{frequency / 1e9:.1f}"] = (sampler_window_deck(vdd, frequency), sampler_columns)
    listed["sampler_vernier"] = (vernier_deck(vdd, VERNIER_FREQUENCY), sampler_columns)
    return listed, ramp, planned


def figures(vdd, results, ramp, planned):
    found = {}

    for frequency, _ in DIVIDER_RUNS:
        time, waves = results[f"divider_{frequency / 1e9:.1f}"]
        counts, duties = cells_measure.divider_cycles(time, waves["in"], waves["out"], vdd,
                                                      DIVIDER_SETTLE, DIVIDER_CYCLES)
        tag = f"{frequency / 1e9:.1f}".replace(".", "p")
        found[f"divider_wrong_cycles_{tag}ghz"] = int(np.sum(counts != 8))
        found[f"divider_duty_error_{tag}ghz_pct"] = float(np.max(np.abs(duties - 50)))
    time, waves = results["divider_power"]
    rises = measure.edges(time, waves["out"], vdd / 2)
    if rises.size < DIVIDER_SETTLE + POWER_CYCLES + 1:
        raise MeasurementError("divider gave too few output cycles for power")
    found["divider_power_4ghz_uw"] = measure.supply_power(
        time, waves["i(vdivider)"], vdd, rises[DIVIDER_SETTLE], rises[DIVIDER_SETTLE + POWER_CYCLES]) * 1e6

    time, waves = results["comparator_ramp"]
    up, down = ramp_trips(vdd, time, waves, ramp)
    found["comparator_trip_mv"] = (up + down) / 2 * 1e3
    found["comparator_hysteresis_mv"] = (up - down) * 1e3

    period = 1 / COMPARATOR_CLOCK
    time, waves = results["comparator_linear_input"]
    start = measure.edges(time, waves["clk"], vdd / 2)
    if start.size <= SENSITIVITY_EDGE:
        raise MeasurementError("too few clock edges in the sensitivity run")
    start = start[SENSITIVITY_EDGE]
    reference = latch_difference(time, waves)
    sizes = comparator_sizes()
    variance = 0.0
    for device in MATCHED_PAIRS:
        sensitivity = cells_measure.offset_sensitivity(
            reference, latch_difference(*results[f"comparator_linear_{device}"]), start,
            LINEAR_LEVEL * vdd, INPUT_STEP, SHIFT)
        if device == "input_p" and not 0.8 < sensitivity < 1.2:
            raise MeasurementError(f"input device sensitivity {sensitivity:.2f}, expected near 1")
        sigma = cells_measure.device_sigma(sensitivity, sizes[device], SIGMA_MIN_DEVICE)
        found[f"comparator_{device}_sensitivity"] = sensitivity
        found[f"comparator_{device}_sigma_mv"] = sigma * 1e3
        variance += sigma ** 2
    found["comparator_offset_sigma_mv"] = np.sqrt(variance) * 1e3

    time, waves = results["comparator_modes"]
    for fraction in COMMON_MODES:
        mine = [(edge, sign) for edge, mode, sign in planned if mode == fraction]
        wrong, slowest = cells_measure.resolutions(time, waves["clk"], waves["q"], vdd, mine,
                                                   0.35 * period, 0.97 * period)
        tag = f"{round(fraction * 100):d}"
        found[f"comparator_wrong_at_1mv_cm{tag}"] = wrong
        found[f"comparator_delay_cm{tag}_ps"] = slowest * 1e12

    errors, hysteresis = {}, []
    for key, (_, _, share) in WINDOW_SELECTS.items():
        time, waves = results[f"mux_{key}"]
        up, down = window_trips(vdd, share, time, waves, window_ramp(vdd, share)[0])
        errors[key] = 100 * (up + down) / 2 / vdd
        found[f"mux_{key}_error_pct"] = errors[key]
        hysteresis.append(abs(up - down))
    found["mux_window_level_error_pct"] = max(abs(error) for error in errors.values())
    found["mux_window_hysteresis_mv"] = max(hysteresis) * 1e3

    for frequency in SAMPLER_FREQUENCIES:
        time, waves = results[f"sampler_{frequency / 1e9:.1f}"]
        tag = f"{frequency / 1e9:.1f}".replace(".", "p")
        found[f"sampler_wrong_at_20ps_{tag}ghz"] = sampler_window_errors(vdd, frequency, time, waves)
    time, waves = results["sampler_vernier"]
    setup, hold = vernier_window(vdd, VERNIER_FREQUENCY, time, waves)
    found["sampler_setup_ps"] = setup * 1e12
    found["sampler_hold_ps"] = hold * 1e12
    found["sampler_window_ps"] = (setup + hold) * 1e12
    return found


def main():
    vdd = spice.corner_value("vdd")
    listed, ramp, planned = jobs(vdd)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {name: pool.submit(simulate, name, text, columns) for name, (text, columns) in listed.items()}
        results = {name: future.result() for name, future in futures.items()}
    spice.print_figures(figures(vdd, results, ramp, planned))
    return 0


if __name__ == "__main__":
    spice.run_bench(main, "cells")
