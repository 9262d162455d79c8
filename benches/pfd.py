import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gelid_quad import measure, pfd_measure, pump, spice  # noqa: E402
from gelid_quad.measure import MeasurementError  # noqa: E402

PS = 1e-12
PERIOD = 250 * PS
# The line stages and the bias start from zero and pass no edge for about 0.9 ns at ss, since
# the bias's decoupling recovers slowly from their first currents, so the clocks start later.
FIRST = 1000 * PS
BAND = 0
SHARE = 0.5  # the line passes 4 GHz here with taps as sharp as in lock
KIT = ["AND2x2_ASAP7_75t_R", "BUFx2_ASAP7_75t_R"]
WAVES = ["ref", "fb", "up", "upb", "dn", "dnb", "supply", "ictrl"]
WORKERS = 2

# Offsets are fb behind ref. 25 ps is 0.1 T, where only up should pulse.
SWEEP_OFFSETS_PS = [0, 1, -1, 5, -5, 10, -10, 20, -20, 25]
SWEEP_CYCLES = 6
MEASURED_CYCLES = 3
GAIN_SPAN_PS = 20
OFFSET_SPAN_PS = 5
BLIND_ZONE_OFFSET_PS = 25

ENABLE_PHASES = 8
ENABLE_OFFSET = 0.1 * PERIOD
ENABLE_FIRST = 2.5 * PERIOD  # first release, after the clock's first rise
ENABLE_HIGH = 1.75 * PERIOD  # en high, enough for the release and one comparison
ENABLE_EVERY = 3.625 * PERIOD  # five eighths of a period on, so eight releases take every eighth
HOLD_SETTLES = 0.375 * PERIOD  # enable flop and reset after a fall of ref, before the next rise

WITHHELD_AFTER = 3.5  # cycles, fb's gate falls here
HELD_REF_EDGES = 4


def top_deck(title, params, start):
    """Corner, cells, parents, the bench deck, this run's parameters and start values."""
    parents = [ROOT / "spice" / f"{name}.sp" for name in ("gq_delay_stage", "gq_pfd", "gq_charge_pump")]
    return "\n".join([
        f"* {title}",
        spice.corner_includes(),
        *(f".include {path}" for path in parents),
        ".include kit_cells.sp",
        f".include {ROOT / 'benches' / 'pfd.sp'}",
        ".param " + " ".join(f"{name}={value}" for name, value in params.items()),
        start,
        ".end",
    ]) + "\n"


def start_values(folder, vdd):
    """.ic lines for the bias and pump nodes, from the pump and bias at their operating point.

    The deck starts from uic, since the enable flop's nodes leave its own operating
    point unsolved. The bias and the pump's servo would need hundreds of nanoseconds
    to settle from zero, so their nodes start where a DC run puts them.
    """
    nodes, _ = pump.operating_point(folder, BAND, SHARE * vdd, "idle", "pfd_op")
    return "\n".join(f".ic v({node})={value:.6f}" for node, value in sorted(nodes.items()))


def simulate(folder, name, params, start):
    folder.mkdir(parents=True, exist_ok=True)
    spice.kit_cells(folder, KIT)
    spice.run(folder, name, top_deck(f"phase detector, {name}", params, start))
    return spice.read_wrdata(folder / "waves.txt", WAVES)


def params(**values):
    base = {"band": BAND, "share": SHARE, "period": f"{PERIOD:.4e}", "first": f"{FIRST:.4e}"}
    base.update({name: f"{value:.6e}" if isinstance(value, float) else value for name, value in values.items()})
    return base


def rising(time, waves, name, vdd):
    return measure.edges(time, waves[name], vdd / 2)


# OFFSET SWEEP

def sweep_run(folder, offset_ps, start):
    stop = FIRST + SWEEP_CYCLES * PERIOD + PERIOD / 2
    return simulate(folder / f"sweep_{offset_ps:+d}", "sweep", params(shift=offset_ps * PS, stop=stop), start)


def measured_edges(time, waves, vdd):
    """The last MEASURED_CYCLES ref edges, each with a full period after it."""
    ref = rising(time, waves, "ref", vdd)
    ref = ref[ref < time[-1] - PERIOD]
    if ref.size < MEASURED_CYCLES + 2:
        raise MeasurementError(f"only {ref.size} whole ref cycles")
    return ref[-MEASURED_CYCLES:], ref


def sweep_figures(runs, vdd, icp):
    half = vdd / 2
    nets, charges, extra = {}, {}, 0
    for offset, (time, waves) in runs.items():
        chosen, ref = measured_edges(time, waves, vdd)
        up = pfd_measure.steering_intervals(time, waves["up"], waves["upb"])
        dn = pfd_measure.steering_intervals(time, waves["dn"], waves["dnb"])
        nets[offset] = np.mean(pfd_measure.cycle_net_widths(up, dn, chosen))
        # The pump's current into vctrl flows into the forcing source.
        window = np.append(chosen, chosen[-1] + PERIOD) - PERIOD / 2
        charges[offset] = np.mean(pfd_measure.charge_per_cycle(time, waves["ictrl"], window))

        # Sets counted over every comparison after the enable flop released the latches.
        fb = rising(time, waves, "fb", vdd)
        counted = ref[1:]
        extra += pfd_measure.extra_sets(pfd_measure.pulses_per_edge(up, counted))
        extra += pfd_measure.extra_sets(pfd_measure.pulses_per_edge(dn, fb[(fb >= counted[0] - PERIOD / 2)]))

    figures = {}
    time, waves = runs[0]
    zero, _ = measured_edges(time, waves, vdd)
    start, stop = zero[0] - PERIOD / 2, zero[-1] + PERIOD / 2
    up_high = pfd_measure.high_intervals(time, waves["up"], half)
    dn_high = pfd_measure.high_intervals(time, waves["dn"], half)
    inside = lambda pulses: pulses[(pulses[:, 0] > start) & (pulses[:, 1] < stop)]  # noqa: E731
    overlap = pfd_measure.overlaps(inside(up_high), inside(dn_high))
    if overlap.size != MEASURED_CYCLES:
        raise MeasurementError(f"{overlap.size} up and dn overlaps in {MEASURED_CYCLES} cycles at zero offset")
    figures["reset_pulse_ps"] = np.mean(overlap) / PS

    time, waves = runs[BLIND_ZONE_OFFSET_PS]
    blind, _ = measured_edges(time, waves, vdd)
    dn_high = pfd_measure.high_intervals(time, waves["dn"], half)
    figures["blind_zone_ps"] = -np.mean(pfd_measure.cycle_net_widths(np.empty((0, 2)), dn_high, blind)) / PS

    span = [offset for offset in SWEEP_OFFSETS_PS if abs(offset) <= GAIN_SPAN_PS]
    figures["gain_ps_per_ps"], _ = pfd_measure.gain_and_offset(span, [nets[offset] / PS for offset in span])
    near = [offset for offset in SWEEP_OFFSETS_PS if abs(offset) <= OFFSET_SPAN_PS]
    _, figures["offset_ps"] = pfd_measure.gain_and_offset(near, [nets[offset] / PS for offset in near])
    _, figures["charge_offset_ps"] = pfd_measure.gain_and_offset(
        near, [charges[offset] / icp / PS for offset in near])
    figures["small_offset_gain"] = (nets[1] - nets[-1]) / (2 * PS)
    figures["double_sets"] = extra

    time, waves = runs[0]
    inside = (time >= start) & (time <= stop)
    window = time[inside], {name: wave[inside] for name, wave in waves.items()}
    skews = [pfd_measure.worst_complement_skew(*window[:1], window[1][signal], window[1][complement], half)
             for signal, complement in (("up", "upb"), ("dn", "dnb"))]
    figures["complement_skew_ps"] = max(skews, key=abs) / PS
    fb = rising(time, waves, "fb", vdd)
    fb_zero = np.array([fb[np.argmin(np.abs(fb - edge))] for edge in zero])
    figures["input_skew_ps"] = np.mean(fb_zero - zero) / PS
    slopes = pfd_measure.slope_at(time, waves["ref"], zero)
    figures["input_slope_mv_per_ps"] = np.mean(slopes) * PS / 1e-3
    figures["power_uw"] = measure.supply_power(time, waves["supply"], vdd, zero[0], zero[-1]) / 1e-6
    return figures, np.mean(slopes)


# ENABLE RELEASE

def enable_cases(sign):
    """Release times of en, one every ENABLE_EVERY, each at a different eighth of a ref period."""
    return [{"sign": sign, "release": FIRST + ENABLE_FIRST + case * ENABLE_EVERY} for case in range(ENABLE_PHASES)]


def enable_run(folder, sign, start):
    cases = enable_cases(sign)
    stop = cases[-1]["release"] + ENABLE_HIGH + PERIOD
    run = params(shift=sign * ENABLE_OFFSET, en_at=FIRST + ENABLE_FIRST, en_high=ENABLE_HIGH,
                 en_every=ENABLE_EVERY, stop=stop)
    return cases, simulate(folder / f"enable_{'behind' if sign > 0 else 'ahead'}", "enable", run, start)


def enable_figures(runs, vdd):
    wrong, held, peak, count = 0, 0, 0.0, 0
    for cases, (time, waves) in runs:
        up = pfd_measure.steering_intervals(time, waves["up"], waves["upb"])
        dn = pfd_measure.steering_intervals(time, waves["dn"], waves["dnb"])
        up_high = pfd_measure.high_intervals(time, waves["up"], vdd / 2)
        dn_high = pfd_measure.high_intervals(time, waves["dn"], vdd / 2)
        falls = measure.edges(time, waves["ref"], vdd / 2, rising=False)
        disabled = 0.0  # en is low from the start
        for case in cases:
            count += 1
            first, net = pfd_measure.first_comparison(up, dn, case["release"], PERIOD)
            if first > case["release"] + ENABLE_HIGH or net * case["sign"] <= 0:
                wrong += 1

            # Held from the first fall of ref after en has surely fallen, where the enable flop
            # samples it low.
            later = falls[falls > disabled]
            if later.size == 0 or not later[0] + HOLD_SETTLES < case["release"]:
                raise MeasurementError("ref does not fall between en falling and its release")
            held_from = later[0] + HOLD_SETTLES
            held += pfd_measure.pulses_within(up_high, held_from, case["release"])
            held += pfd_measure.pulses_within(dn_high, held_from, case["release"])
            inside = (time > held_from) & (time < case["release"])
            peak = max(peak, np.max(waves["up"][inside]), np.max(waves["dn"][inside]))
            disabled = case["release"] + ENABLE_HIGH + PERIOD / 4
    return {"enable_wrong_pairs": wrong, "enable_cases": count, "held_pulses": held,
            "held_peak_pct": 100 * peak / vdd}


# FB WITHHELD

def withheld_run(folder, start):
    fb_stop = FIRST + WITHHELD_AFTER * PERIOD
    stop = fb_stop + (HELD_REF_EDGES + 2.5) * PERIOD
    return simulate(folder / "withheld", "withheld", params(fb_stop=fb_stop, stop=stop), start)


def withheld_figures(time, waves, vdd):
    """1 when up is asserted from the first ref edge after fb's last edge through four ref edges."""
    fb = rising(time, waves, "fb", vdd)
    ref = rising(time, waves, "ref", vdd)
    after = ref[ref > fb[-1] + PERIOD / 2]
    if after.size < HELD_REF_EDGES:
        raise MeasurementError(f"only {after.size} ref edges after fb's last edge")
    held = pfd_measure.held_high(time, waves["up"], waves["upb"], after[0] + PERIOD / 4,
                                 after[HELD_REF_EDGES - 1] + PERIOD / 4)
    return {"up_held_without_fb": int(held)}


# INPUT STAGE

def input_sigma(slope):
    """Offset sigma between ref and fb from the edge pulse's input devices at the measured slope."""
    netlist = Path(os.environ.get("SIGNOFF_NETLIST", ""))
    if not netlist.is_file():
        raise MeasurementError("SIGNOFF_NETLIST names no file")
    cells = [Path(match.group(1)) for match in
             re.finditer(r"(?im)^\s*\.include\s+['\"]?([^'\"\s]+)", netlist.read_text())
             if Path(match.group(1)).name == "gq_edge_pulse.sp"]
    if len(cells) != 1 or not cells[0].is_file():
        raise MeasurementError("the edge pulse cell is not in the netlist")
    devices = pfd_measure.gate_devices(cells[0].read_text(), "gq_edge_pulse", "in")
    return pfd_measure.input_offset_sigma(devices, slope)


def main():
    folder = spice.run_folder()
    vdd = spice.corner_value("vdd")
    start = start_values(folder, vdd)
    up, down = pump.pump_currents(folder, BAND, SHARE * vdd, "pfd_pump")
    icp = (up + down) / 2

    # The two enable runs are the longest, so they go first.
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        enables = [pool.submit(enable_run, folder, sign, start) for sign in (1, -1)]
        sweeps = {offset: pool.submit(sweep_run, folder, offset, start) for offset in SWEEP_OFFSETS_PS}
        withheld = pool.submit(withheld_run, folder, start)

        figures, slope = sweep_figures({offset: job.result() for offset, job in sweeps.items()}, vdd, icp)
        figures.update(withheld_figures(*withheld.result(), vdd))
        figures.update(enable_figures([job.result() for job in enables], vdd))

    figures["icp_ua"] = icp / 1e-6
    figures["input_offset_sigma_ps"] = input_sigma(slope) / PS
    spice.print_figures(figures)


if __name__ == "__main__":
    spice.run_bench(main, "pfd")
