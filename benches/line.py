import os
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from gelid_quad import line_measure, spice  # noqa: E402
from gelid_quad.measure import MeasurementError  # noqa: E402
from gelid_quad.spice import (  # noqa: E402
    ROOT, SimulationError, corner_includes, corner_value, kit_cells, read_wrdata, run, run_folder,
)

DECK = ROOT / "benches" / "line.sp"
PARENTS = ("gq_delay_stage", "gq_clock_dummy")  # the dummy is left out once signoff lists it as a cell
KIT_BUFFER = "BUFx2_ASAP7_75t_R"
FREQUENCIES = (3.2e9, 5.0e9)
BANDS = 8
SEARCH_VCTRL = 0.8  # share of VDD while the band search runs
TUNE_LEVELS = (0.2, 0.5)  # shares of VDD tuned in the bands the lock may use, beside the search's
SLOTS = 4  # most line copies in one run of benches/line.sp
WORKERS = 2
TAPS = line_measure.TAPS
TUNE_START = 2.6e-9  # vbn is within 5 mV of its level at ss by then, enough to aim the cases
CASE_START = 2.8e-9  # bias and its decoupling settled before the warm step ends
TUNE_STEP = 2e-12
FINE_STEPS = (1e-12, 0.5e-12)  # largest steps for a deck that stalls on its time step
STALLS = []  # names of the decks that stalled in this run
STALLS_BEFORE_FINE = 2
STALLS_LOCK = threading.Lock()
CASE_STEP = 2e-12  # 100 steps a cycle at 5 GHz
TUNE_PERIOD = 4e-9  # one lone pulse, so a slow line pairs its edges without doubt
TUNE_WIDTH = 0.6e-9
TUNE_TAIL = 1.8e-9  # tap4 of band 4 at 0.2 VDD and ss rises 0.85 ns after the pulse and falls a width later
CASE_TAIL = 0.25e-9  # beyond one period, for the head stage and the last fall at tap4
WIDE_TARGETS = (0.40, 0.44, 0.48, 0.52, 0.56, 0.60)  # tap0 duty of the steps for D up to T
NARROW_TARGETS = (0.44, 0.48, 0.52, 0.56)  # and beyond T, where 44 to 56% is required
WALK_TARGETS = (0.48, 0.52)
D_LIMITS = (0.7, 1.3)  # D as a share of the period
D_AIMS = (0.74, 1.25)  # near both ends of the D limits, where the cases are hardest; a clocked line runs a little slower than a lone pulse
STEP_CYCLES = 3  # a step's middle cycle is judged, so the pulses on either side of it carry the same duty


class LineError(RuntimeError):
    pass


def parent_includes():
    listed = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    return [f".include {ROOT / 'spice' / f'{parent}.sp'}" for parent in PARENTS if f"/{parent}.sp" not in listed]


def parameter_file(slots, stop, step, largest=None):
    """The .param lines of the slots and the transient.

    ngspice evaluates the parameters of every instance line before it drops those under a
    false .if, so the slots beyond the run's own repeat its last case.
    """
    lines = [f".param slots={len(slots)}"]
    for number, slot in enumerate(list(slots) + [slots[-1]] * (SLOTS - len(slots)), start=1):
        duties = list(slot["duties"]) + [0.5] * (8 - len(slot["duties"]))
        values = {"per": slot["period"], "st": slot["start"], "vc": slot["vctrl"]}
        values.update({f"d{step}": duty for step, duty in enumerate(duties)})
        values.update({f"b{bit}": slot["band"] >> bit & 1 for bit in (2, 1, 0)})
        lines.append(".param " + " ".join(f"{name}_{number}={value:.6g}" for name, value in values.items()))
    limit = f" 0 {largest:.3g}" if largest else ""
    lines.append(f".tran {step:.3g} {stop:.6g}{limit} uic")
    return "\n".join(lines)


def simulate(folder, name, slots, stop, step):
    """Runs benches/line.sp on up to SLOTS slots and returns (time, tap waveforms) of each."""
    if not 0 < len(slots) <= SLOTS:
        raise LineError(f"{name}: {len(slots)} slots for a deck of {SLOTS}")
    includes = [corner_includes(), *parent_includes()]
    if not DECK.is_file():
        raise FileNotFoundError(DECK)
    deck = "\n".join([
        f"* gelid-quad line bench, {name}",
        *includes,
        ".include kit_cells.sp",
        parameter_file(slots, stop, step),
        f".include {DECK}",
        "",
    ])
    waves = [Path(folder) / f"line_case{slot}.txt" for slot in range(1, len(slots) + 1)]
    for path in waves:
        path.unlink(missing_ok=True)
    # Decks stop with a time step too small at the kit buffer's input, at ff during power-up,
    # and run through with a largest step of 1 ps, or 0.5 ps. Once two decks have stalled,
    # the later ones start at 1 ps.
    attempts = [(name, deck)]
    for largest in FINE_STEPS:
        fine = deck.replace(parameter_file(slots, stop, step), parameter_file(slots, stop, step, largest))
        if fine == deck:
            raise LineError(f"{name}: no transient line to rerun with a finer step")
        attempts.append((f"{name}_fine{largest * 1e15:.0f}fs", fine))
    if len(STALLS) >= STALLS_BEFORE_FINE:
        attempts = attempts[1:]
    for attempt, text in attempts:
        try:
            run(folder, attempt, text)
            break
        except SimulationError:
            if not spice.stalled(folder, attempt) or attempt == attempts[-1][0]:
                raise
            with STALLS_LOCK:
                STALLS.append(attempt)
    out = []
    for path in waves:
        time, values = read_wrdata(path, [f"tap{tap}" for tap in range(TAPS)])
        out.append((time, [values[f"tap{tap}"] for tap in range(TAPS)]))
    return out


def batches_of(jobs):
    """Job indices split into decks of at most SLOTS, an equal number for each worker.

    Jobs are sorted by their stop time and cut into runs of neighbours, so that a deck holds
    cases of one period, whose clock edges share the time steps.
    """
    order = sorted(range(len(jobs)), key=lambda index: jobs[index]["stop"])
    decks = -(-len(jobs) // SLOTS)
    decks = min(-(-decks // WORKERS) * WORKERS, len(jobs))
    bounds = [round(k * len(jobs) / decks) for k in range(decks + 1)]
    return [order[bounds[k]:bounds[k + 1]] for k in range(decks)]


def in_batches(jobs, folder, name, step):
    """Runs the jobs in decks, WORKERS decks at a time, and returns each job's waveforms."""
    batches = batches_of(jobs)

    def one(index):
        worker = folder / f"worker{index % WORKERS}"
        worker.mkdir(parents=True, exist_ok=True)
        kit_cells(worker, [KIT_BUFFER])
        batch = [jobs[k] for k in batches[index]]
        return simulate(worker, f"{name}{index}", batch, max(job["stop"] for job in batch), step)

    results = []
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        # Each worker folder takes every other deck, so that no two runs share a folder.
        for first in range(0, len(batches), WORKERS):
            results += list(pool.map(one, range(first, min(first + WORKERS, len(batches)))))
    out = [None] * len(jobs)
    for batch, waves in zip(batches, results):
        for index, wave in zip(batch, waves):
            out[index] = wave
    return out


def tune(folder, vdd, points, name):
    """D and the head stage's duty shift at each (band, vctrl) point, from one lone pulse."""
    jobs = [{"band": band, "vctrl": vctrl, "period": TUNE_PERIOD, "start": TUNE_START,
             "duties": [TUNE_WIDTH / TUNE_PERIOD], "stop": TUNE_START + TUNE_TAIL} for band, vctrl in points]
    results = in_batches(jobs, folder, name, TUNE_STEP)
    table = {}
    for (band, vctrl), (time, taps) in zip(points, results):
        rises, falls = zip(*(line_measure.tap_edges(time, wave, vdd) for wave in taps))
        if any(rise.size == 0 for rise in rises):
            raise LineError(f"tuning, band {band}, vctrl {vctrl} VDD: the pulse did not reach tap4 within the run")
        pulse = line_measure.matched_pulses(rises, falls, [TUNE_START])
        head_shift = (pulse[0, 0, 1] - pulse[0, 0, 0]) - TUNE_WIDTH
        table[band, vctrl] = {"delay": float(line_measure.line_delays(pulse)[0]), "head_shift": float(head_shift)}
    return table


def lock_bands(search_delays, period):
    """Bands the search can visit: it takes the first band k slower than a period at the
    search vctrl, locks in k - 1 and may move to either neighbour."""
    slower = [band for band in range(BANDS) if search_delays[band] > period]
    if not slower:
        return [BANDS - 2, BANDS - 1]
    found = slower[0]
    lock = max(found - 1, 0)
    return sorted({band for band in (lock - 1, lock, lock + 1) if 0 <= band < BANDS})


def aimed_vctrl(curve, period):
    """(vctrl, aimed D share) of one band at D_AIMS within the tuned span of vctrl.

    1/D, the starving current, is bent over the window, so it is fitted with a parabola
    through the tuned points; an aim beyond the window is left out.
    """
    levels = np.array(sorted(curve))
    inverse = np.array([1 / curve[level] for level in levels])
    if np.any(np.diff(inverse) <= 0):
        raise LineError("D does not fall as vctrl rises")
    fine = np.linspace(levels[0], levels[-1], 601)
    fitted = np.polyval(np.polyfit(levels, inverse, min(2, levels.size - 1)), fine)
    if np.any(np.diff(fitted) <= 0):
        fitted = np.interp(fine, levels, inverse)
    points = []
    for aim in D_AIMS:
        target = 1 / (aim * period)
        if fitted[0] <= target <= fitted[-1]:
            points.append((round(float(np.interp(target, fitted, fine)), 4), aim))
    return points


def case_duties(head_shift, period, targets):
    """Source duty of every step so that tap0 lands on its target; step 0 warms the line."""
    shift = head_shift / period
    return [0.5 - shift] + [target - shift for target in targets]


def case_job(frequency, band, vctrl, table, expected):
    period = 1 / frequency
    targets = WIDE_TARGETS if expected <= 1.0 else NARROW_TARGETS
    nearest = min(table, key=lambda key: (key[0] != band, abs(key[1] - vctrl)))
    cycles = STEP_CYCLES * (len(targets) + 1)
    return {"frequency": frequency, "period": period, "band": band, "vctrl": vctrl, "start": CASE_START,
            "targets": targets, "cycles": cycles,
            "duties": case_duties(table[nearest]["head_shift"], period, targets),
            "stop": CASE_START + (cycles + 1) * period + CASE_TAIL}


def judge(case, time, taps, vdd):
    period = case["period"]
    start = case["start"]
    launches = [start + (STEP_CYCLES * step + 1) * period for step in range(1, len(case["targets"]) + 1)]
    rises, falls = zip(*(line_measure.tap_edges(time, wave, vdd) for wave in taps))
    window = (start + 2 * period, start + (case["cycles"] - 1) * period)
    case["stopped"] = sum(line_measure.stopped(rise, period, *window) for rise in rises)
    if case["stopped"]:
        return case
    pulses = line_measure.matched_pulses(rises, falls, launches)
    case["duty"] = line_measure.duties(pulses, period)
    case["delay"] = float(np.median(line_measure.line_delays(pulses)))
    case["swing"] = min(line_measure.swing_pct(time, wave, vdd, period, *window) for wave in taps)
    return case


def main():
    folder = run_folder()
    vdd = corner_value("vdd")

    # BAND SEARCH
    search = tune(folder, vdd, [(band, SEARCH_VCTRL) for band in range(BANDS)], "search")
    search_delays = [search[band, SEARCH_VCTRL]["delay"] for band in range(BANDS)]
    visits = {frequency: lock_bands(search_delays, 1 / frequency) for frequency in FREQUENCIES}

    # WINDOW OF THE VISITED BANDS
    window_bands = sorted({band for bands in visits.values() for band in bands})
    table = dict(search)
    table.update(tune(folder, vdd, [(band, level) for band in window_bands for level in TUNE_LEVELS], "window"))

    # CASES
    # The search's own point, vctrl at 0.8 VDD, and points aimed at both ends of the D limits,
    # in every band the search can visit.
    jobs = []
    for frequency in FREQUENCIES:
        period = 1 / frequency
        for band in visits[frequency]:
            curve = {level: table[band, level]["delay"] for level in (*TUNE_LEVELS, SEARCH_VCTRL)}
            points = dict(aimed_vctrl(curve, period))
            share = search_delays[band] / period
            if D_LIMITS[0] <= share <= D_LIMITS[1] and min(points.values(), default=2) > 1:
                # the fast aim lies beyond the window, so the window's fast end stands in for it
                points[SEARCH_VCTRL] = share
            jobs += [case_job(frequency, band, level, table, expected) for level, expected in sorted(points.items())]
    if not jobs:
        raise LineError("no vctrl point puts D between 0.7 T and 1.3 T in a band the search can visit")

    results = in_batches(jobs, folder, "case", CASE_STEP)
    cases = [judge(job, time, taps, vdd) for job, (time, taps) in zip(jobs, results)]
    report(cases)


def report(cases):
    stopped = sum(case["stopped"] for case in cases)
    running = [case for case in cases if not case["stopped"]]
    walk_rows, growth_rows, swing_rows, skipped = [], [], [], []
    for case in running:
        share = case["delay"] * case["frequency"]
        if not D_LIMITS[0] <= share <= D_LIMITS[1]:
            skipped.append(case)
            continue
        swing_rows.append(case)
        for step, target in enumerate(case["targets"], start=1):
            duty = case["duty"][step - 1]
            label = dict(case, target=target, tap_duty=duty, share=share)
            if target in WALK_TARGETS:
                walk_rows.append(dict(label, walk=line_measure.walk_pct(duty)))
            elif share <= 1.0 or target in NARROW_TARGETS:
                growth_rows.append(dict(label, growth=line_measure.growth_ratio(duty)))

    if stopped == 0 and not (walk_rows and growth_rows and swing_rows):
        raise LineError("a figure has no case inside the D limits")
    print(f"cases = {len(cases)}")
    print(f"stopped_taps = {stopped}")
    if stopped:
        for case in cases:
            if case["stopped"]:
                print(f"stopped: {describe(case)}, {case['stopped']} taps")
        if not swing_rows:
            return
    swing = line_measure.worst(swing_rows, "swing", largest=False)
    walk = line_measure.worst(walk_rows, "walk")
    growth = line_measure.worst(growth_rows, "growth")
    print(f"swing_min_pct = {swing['swing']:.3f}")
    print(f"walk_pct = {walk['walk']:.4f}")
    print(f"growth_ratio = {growth['growth']:.4f}")
    print(f"worst swing: {describe(swing)}")
    print(f"worst walk: {describe(walk)}, tap duties {percent(walk['tap_duty'])}")
    print(f"worst growth: {describe(growth)}, tap duties {percent(growth['tap_duty'])}")
    for case in running:
        print(f"case: {describe(case)}")
    for case in skipped:
        print(f"outside the D limits, not judged: {describe(case)}")


def describe(case):
    text = (f"{case['frequency'] / 1e9:.1f} GHz, band {case['band']}, vctrl {case['vctrl']:.3f} VDD")
    if "delay" in case:
        text += f", D {case['delay'] * case['frequency']:.3f} T"
    if "target" in case:
        text += f", tap0 aimed at {100 * case['target']:.0f}%"
    return text


def percent(duty):
    return " ".join(f"{100 * value:.2f}" for value in duty)


if __name__ == "__main__":
    spice.run_bench(main, "line", LineError, MeasurementError)
