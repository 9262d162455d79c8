import math
import os
import re
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from gelid_quad import line, line_measure, spice  # noqa: E402
from gelid_quad.spice import (  # noqa: E402
    ROOT, SimulationError, corner_includes, corner_value, kit_cells, read_wrdata, run, run_folder,
)

BANDS = range(8)
WINDOW = {"slow": 0.25, "fast": 0.55}  # acquisition window, vctrl as a share of VDD, where the band edges are taken
LOSS = {"loss_slow": 0.2, "loss_fast": 0.8}  # loss window, where no band may span a delay ratio of 2
LEVELS = {**WINDOW, **LOSS}
PARENTS = ("gq_delay_stage", "gq_clock_dummy")  # the dummy is left out once signoff lists it as a cell
KIT_BUFFER = "BUFx2_ASAP7_75t_R"
RAMP = 100e-12  # supplies ramp from zero under uic, since the operating point of this deck fails
EDGE = 15e-12
STEP = 2e-12  # 100 steps a cycle at 5 GHz; D agrees with 1 ps steps within 0.3%
ESTIMATE_EDGE = 2.6e-9  # vbn is within 5 mV of its level at ss by then, enough for an estimate
ESTIMATE_WAIT = {"slow": 1.8e-9, "fast": 1.0e-9, "loss_slow": 1.8e-9, "loss_fast": 0.8e-9}  # above D plus the head stage at ss, wires doubled
SETTLE = 3.2e-9  # bias, its decoupling and the band plates settle, and the power-up pulse leaves the line
QUIET = 0.3e-9
SETTLED_AFTER = 2.0e-9  # the bias takes up the running clock's load within this
JUDGED = 4  # edges judged, after which one more edge follows, as in lock
SETTLED = 1e-3  # largest change of D from the first to the second half of the judged edges, as a share of D
TAPS = 5
PAIRING = 0.25  # D in the clocked run may differ from its estimate by this share
FINE_STEPS = (1e-12, 0.5e-12)  # largest steps for a deck that stalls on its time step
DECK_COPIES = 2  # every copy adds its own edges to the time steps of the others
WORKERS = 2
STALLS = []  # names of the decks that stalled in this run
STALLS_BEFORE_FINE = 2
STALLS_LOCK = threading.Lock()


def parent_includes():
    listed = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    return [f".include {ROOT / 'spice' / f'{parent}.sp'}" for parent in PARENTS if f"/{parent}.sp" not in listed]


def copy_lines(name, vctrl_share, band, points):
    """One line on its own bias, with every tap loaded as in the core, fed from a PWL clock."""
    levels = " ".join(f"{t:.4e} {{{level}*vdd}}" for t, level in points)
    bits = ["vdd" if band >> bit & 1 else "vss" for bit in (2, 1, 0)]
    lines = [
        f"* {name}: band {band}, vctrl {vctrl_share:.2f} VDD",
        f"v{name}_source {name}_source 0 pwl({levels})",
        f"x{name}_driver vss vdd {name}_source {name}_in {KIT_BUFFER}",
        f"v{name}_vctrl {name}_vctrl 0 pwl(0 0 {RAMP:.3e} {{{vctrl_share}*vdd}})",
        f"x{name}_bias {name}_vctrl en {name}_vbn {name}_vbp {name}_cp_bias vdd vss gq_replica_bias",
        f"N{name}_pump_diode {name}_cp_bias {name}_cp_bias vss vss nmos_rvt l=40n nfin=8",
    ]
    taps = [f"{name}_in"] + [f"{name}_tap{k}" for k in range(6)]
    for k in range(6):
        lines.append(f"x{name}_stage{k} {taps[k]} {taps[k + 1]} {name}_vbn {name}_vbp {' '.join(bits)} vdd vss gq_delay_stage")
    for k in range(5):
        lines += [
            f"x{name}_buffer{k} {name}_tap{k} {name}_out{k} {name}_outb{k} vdd vss gq_out_buffer",
            f"c{name}_out{k} {name}_out{k} vss 10f",
            f"x{name}_pulse{k} {name}_tap{k} {name}_pulse{k} vdd vss gq_edge_pulse",
            f"x{name}_dummy{k} {name}_tap{k} vdd vss gq_clock_dummy",
        ]
    return lines


def lone_edge(start):
    return [(0.0, 0), (start, 0), (start + EDGE, 1)]


def clock(start, period, edges):
    points = [(0.0, 0)]
    for cycle in range(edges):
        rise = start + cycle * period
        points += [(rise, 0), (rise + EDGE, 1), (rise + period / 2, 1), (rise + period / 2 + EDGE, 0)]
    return points


def run_deck(folder, name, text, names=()):
    """Runs a deck, and again with a smaller largest step each time ngspice stalls.

    Decks stop with a time step too small at the kit buffer or the line's input, at ff in
    every deck, at power-up or at the first clock edge, and at tt now and then. A tighter
    charge tolerance, gear and an operating point start did not help there, and the same
    deck runs through with a largest step of 1 ps, or 0.5 ps. Once two decks have stalled,
    the later ones start at 1 ps.
    """
    attempts = [(name, text)]
    for step in FINE_STEPS:
        fine = re.sub(r"^tran (\S+) (\S+) uic$", rf"tran \1 \2 0 {step:.3g} uic", text, flags=re.MULTILINE)
        if fine == text:
            raise SimulationError(f"{name}: no tran line to rerun with a finer step")
        attempts.append((f"{name}_fine{step * 1e15:.0f}fs", fine))
    if len(STALLS) >= STALLS_BEFORE_FINE:
        attempts = attempts[1:]
    for attempt, deck_text in attempts[:-1]:
        try:
            return run(folder, attempt, deck_text, names)
        except SimulationError:
            if not spice.stalled(folder, attempt):
                raise
            with STALLS_LOCK:
                STALLS.append(attempt)
    attempt, deck_text = attempts[-1]
    return run(folder, attempt, deck_text, names)


def deck(title, copies, stop, measures):
    lines = [
        f"* gelid-quad range, {title}",
        corner_includes(),
        *parent_includes(),
        ".include kit_cells.sp",
        ".options method=trap",
        "",
        "* SUPPLIES",
        f"vdd vdd 0 pwl(0 0 {RAMP:.3e} {{vdd}})",
        "vss vss 0 0",
        f"ven en 0 pwl(0 0 {RAMP:.3e} {{vdd}})",
        "",
        "* LINES",
    ]
    for copy in copies:
        lines += copy_lines(*copy)
    lines += [".control", f"tran {STEP:.3g} {stop:.4e} uic", *measures, ".endc", ".end", ""]
    return "\n".join(lines)


def estimates(folder, vdd, jobs):
    """D of each (end, band) from one edge sent down the line.

    The edge is sent before the line is quiet at ss, because the power-up leaves a pulse
    running down a slow line for about 2 ns. That pulse runs ahead of the edge, so the last
    rise of tap0 and of tap4 belong to the edge.
    """
    half = vdd / 2
    out = {}
    for end in LEVELS:
        chosen = [(end, band) for end_, band in jobs if end_ == end]
        if not chosen:
            continue
        copies, measures = [], []
        for _, band in chosen:
            name = f"{end}{band}"
            copies.append((name, LEVELS[end], band, lone_edge(ESTIMATE_EDGE)))
            measures.append(f"meas tran {name}_launch when v({name}_in)={half:.5f} rise=1 td={ESTIMATE_EDGE - EDGE:.4e}")
            measures += [f"meas tran {name}_{node}_last when v({name}_{node})={half:.5f} rise=last"
                         for node in ("tap0", "tap4")]
        stop = ESTIMATE_EDGE + ESTIMATE_WAIT[end]
        names = [m.split()[2] for m in measures]
        values = run_deck(folder, f"range_{end}_estimate_{chosen[0][1]}", deck(f"{end} end, one edge", copies, stop, measures), names)
        for _, band in chosen:
            name = f"{end}{band}"
            launch, first, last = (values[f"{name}_{node}"] for node in ("launch", "tap0_last", "tap4_last"))
            if not launch < first < last:
                raise SimulationError(f"{end} end, band {band}: the edge did not reach tap4 within {stop:.3e} s")
            out[end, band] = (last - first, first - launch)
    return out


def first_judged_edge(period):
    return max(2, 1 + math.ceil(SETTLED_AFTER / period))


def clocked(folder, vdd, jobs, estimate):
    """D of each (end, band) with the line clocked at its estimated D, as in lock.

    Every tap is quiet when the clock starts, so each tap must pass exactly one rise per
    clock edge. An edge is followed down the line stage by stage, because a stage delays
    by well under a period. The last edge is not judged, because the edge behind it is
    what a locked line sees.
    """
    copies, columns, stops = [], [], []
    for end, band in jobs:
        name = f"{end}{band}"
        period, head = estimate[end, band]
        count = first_judged_edge(period) + JUDGED
        copies.append((name, WINDOW[end], band, clock(SETTLE, period, count)))
        columns += [f"{name}_{node}" for node in ("in", *(f"tap{k}" for k in range(TAPS)))]
        stops.append(SETTLE + (count - 0.5) * period + head + 1.3 * period)
    waves = Path(folder) / "range_waves.txt"
    waves.unlink(missing_ok=True)
    measures = [f"wrdata {waves.name} " + " ".join(f"v({column})" for column in columns)]
    title = f"clocked at D, bands {' '.join(f'{end} {band}' for end, band in jobs)}"
    run_deck(folder, f"range_clocked_{jobs[0][0]}{jobs[0][1]}", deck(title, copies, max(stops), measures))
    time, values = read_wrdata(waves, columns)
    out = {}
    for end, band in jobs:
        name = f"{end}{band}"
        period = estimate[end, band][0]
        first = first_judged_edge(period)
        count = first + JUDGED
        quiet = (time >= SETTLE - QUIET) & (time <= SETTLE)
        if max(values[f"{name}_tap{k}"][quiet].max() for k in range(TAPS)) > vdd / 2:
            raise SimulationError(f"{end} end, band {band}: a tap still moves when the clock starts")
        launches = line_measure.tap_edges(time, values[f"{name}_in"], vdd)[0]
        launches = launches[launches > SETTLE - QUIET]
        rises, falls = zip(*(line_measure.tap_edges(time, values[f"{name}_tap{k}"], vdd) for k in range(TAPS)))
        passed = [int(np.count_nonzero(rise > SETTLE - QUIET)) for rise in rises]
        if launches.size != count or passed != [count] * TAPS:
            raise SimulationError(f"{end} end, band {band}: {launches.size} clock edges gave {passed} rises at taps 0 to 4")
        pulses = line_measure.matched_pulses(rises, falls, launches)
        delays = line_measure.line_delays(pulses)
        print(f"{name}: D over the clock edges {' '.join(f'{1e12 * d:.2f}' for d in delays)} ps", file=sys.stderr)
        halves = delays[first - 1:first - 1 + JUDGED].reshape(2, -1).mean(axis=1)
        delay = float(halves.mean())
        if abs(halves[1] - halves[0]) > SETTLED * delay:
            raise SimulationError(f"{end} end, band {band}: D moved from {halves[0]:.4e} to {halves[1]:.4e} s")
        if abs(delay / period - 1) > PAIRING:
            raise SimulationError(f"{end} end, band {band}: D = {delay:.4e} s is far from its estimate")
        out[end, band] = delay
    return out


def in_parallel(task, groups):
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(task, index, group) for index, group in enumerate(groups)]
        return [future.result() for future in futures]


def worker_folder(root, index):
    folder = root / f"worker{index}"
    folder.mkdir(parents=True, exist_ok=True)
    kit_cells(folder, [KIT_BUFFER])
    return folder


def main():
    root = run_folder()
    vdd = corner_value("vdd")
    jobs = [(end, band) for end in WINDOW for band in BANDS]

    # ESTIMATES
    # The loss window's ends are taken from the one-edge runs alone. They bound the span of a
    # band, which needs no clocked accuracy, and clocking them too would double the bench's time.
    groups = [[(end, band) for band in BANDS][k:k + DECK_COPIES] for end in LEVELS
              for k in range(0, len(BANDS), DECK_COPIES)]
    estimate = {}
    for part in in_parallel(lambda index, group: estimates(worker_folder(root, index), vdd, group), groups):
        estimate.update(part)

    # CLOCKED RUNS
    # Decks hold lines of similar period, so that the short ones do not wait on the long ones.
    ordered = sorted(jobs, key=lambda job: estimate[job][0])
    groups = [ordered[k:k + DECK_COPIES] for k in range(0, len(ordered), DECK_COPIES)]
    delays = {}
    for part in in_parallel(lambda index, group: clocked(worker_folder(root, index), vdd, group, estimate), groups):
        delays.update(part)

    slow = [delays["slow", band] for band in BANDS]
    fast = [delays["fast", band] for band in BANDS]
    low = line.line_frequencies(slow) / 1e9
    high = line.line_frequencies(fast) / 1e9
    figures = line.range_figures(low, high)
    ratios = line_measure.window_ratios(slow, fast)
    spans = line_measure.window_ratios([estimate["loss_slow", band][0] for band in BANDS],
                                       [estimate["loss_fast", band][0] for band in BANDS])

    print(f"fmin_ghz = {figures['fmin']:.4f}")
    print(f"fmax_ghz = {figures['fmax']:.4f}")
    print(f"overlap_min_pct = {figures['overlap_min_pct']:.2f}")
    print(f"window_ratio_max = {max(ratios):.4f}")
    print(f"span_ratio_max = {max(spans):.4f}")
    for band in BANDS:
        print(f"band{band}_fmin_ghz = {low[band]:.4f}")
        print(f"band{band}_fmax_ghz = {high[band]:.4f}")
        print(f"band{band}_window_ratio = {ratios[band]:.4f}")
        print(f"band{band}_span_ratio = {spans[band]:.4f}")


if __name__ == "__main__":
    spice.run_bench(main, "range", line.RangeError)
