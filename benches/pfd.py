import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gelid_quad import measure, pfd_measure, spice  # noqa: E402
from gelid_quad.measure import MeasurementError  # noqa: E402

PS = 1e-12
PERIOD = 250 * PS
RAMP = 20 * PS
FIRST_EDGE = 100 * PS
SETTLE_CYCLES = 4

# Offsets are fb behind ref. 25 ps is 0.1 T, where only up should pulse.
SWEEP_OFFSETS_PS = [0, 1, -1, 5, -5, 10, -10, 20, -20, 25]
CYCLES_PER_OFFSET = 5
MEASURED_CYCLES = 3
GAIN_SPAN_PS = 20
OFFSET_SPAN_PS = 5
BLIND_ZONE_OFFSET_PS = 25

ENABLE_PHASES = 8
ENABLE_OFFSET = 0.1 * PERIOD
CYCLES_PER_CASE = 5
RELEASE_CYCLE = 2
DISABLE_AT = 4.6

KIT = ["BUFx2_ASAP7_75t_R", "INVx1_ASAP7_75t_R"]
WAVES = ["ref", "fb", "up", "upb", "dn", "dnb", "supply"]

STIMULUS = """
* TAP DRIVER STAND-IN
.subckt tap_driver source tap vdd vss
Xbuffer vss vdd source buffered BUFx2_ASAP7_75t_R
Xfirst vss vdd buffered middle INVx1_ASAP7_75t_R
Xsecond vss vdd middle tap INVx1_ASAP7_75t_R
.ends tap_driver

"""


def pwl(points):
    return "PWL(" + " ".join(f"{time:.6e} {value:.6g}" for time, value in points) + ")"


def clock_points(rises, vdd):
    points = [(0.0, 0.0)]
    for rise in rises:
        points += [(rise, 0.0), (rise + RAMP, vdd), (rise + PERIOD / 2, vdd), (rise + PERIOD / 2 + RAMP, 0.0)]
    return points


def level_points(changes, vdd):
    """Steps of a logic level, given as (time, high) pairs in order."""
    points = [(0.0, vdd if changes[0][1] else 0.0)]
    for time, high in changes[1:]:
        before = points[-1][1]
        points += [(time, before), (time + RAMP, vdd if high else 0.0)]
    return points


def deck(title, ref_rises, fb_rises, enable_changes, stop, vdd):
    return f"""{title}
{spice.corner_includes()}
.include {ROOT / "spice" / "gq_pfd.sp"}
.include {ROOT / "spice" / "gq_charge_pump.sp"}
.include kit_cells.sp
{STIMULUS}
* SUPPLIES
Vdd vdd 0 {vdd}
Vsupply vdd_pfd 0 {vdd}
Vvctrl vctrl 0 {vdd / 2}

* CLOCKS AND ENABLE
Vref ref_source 0 {pwl(clock_points(ref_rises, vdd))}
Vfb fb_source 0 {pwl(clock_points(fb_rises, vdd))}
Ven en_source 0 {pwl(level_points(enable_changes, vdd))}
Xref_driver ref_source ref vdd 0 tap_driver
Xfb_driver fb_source fb vdd 0 tap_driver
Xen_buffer 0 vdd en_source en BUFx2_ASAP7_75t_R

* DETECTOR AND ITS PUMP
Xpfd ref fb en up upb dn dnb vdd_pfd 0 gq_pfd
Xpump up upb dn dnb vdd vss vdd vdd vctrl vbuf cp_bias vdd 0 gq_charge_pump
Xbias vctrl vdd vbn vbp cp_bias vdd 0 gq_replica_bias
Vss vss 0 0

* The operating point does not converge at ff with the flop's floating nodes, so the
* run starts from zero and the first cycles are left out.
.options method=trap
.tran 0.5p {stop:.6e} 0 1p uic
.control
run
wrdata waves.txt v(ref) v(fb) v(up) v(upb) v(dn) v(dnb) i(vsupply)
.endc
.end
"""


def simulate(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    spice.kit_cells(folder, KIT)
    spice.run(folder, name, text)
    time, waves = spice.read_wrdata(folder / "waves.txt", WAVES)
    return time, waves


def cycle_of(edges):
    """Index of the source cycle that each tap edge belongs to."""
    lag = np.median(np.mod(edges - FIRST_EDGE, PERIOD))
    return np.round((edges - FIRST_EDGE - lag) / PERIOD).astype(int)


def window(time, waves, start, stop):
    keep = (time >= start) & (time <= stop)
    return time[keep], {name: wave[keep] for name, wave in waves.items()}


# OFFSET SWEEP

def sweep_stimulus():
    cycles = SETTLE_CYCLES + CYCLES_PER_OFFSET * len(SWEEP_OFFSETS_PS) + 1
    ref_rises = FIRST_EDGE + PERIOD * np.arange(cycles)
    offsets = np.zeros(cycles)
    for segment, offset in enumerate(SWEEP_OFFSETS_PS):
        first = SETTLE_CYCLES + segment * CYCLES_PER_OFFSET
        offsets[first:first + CYCLES_PER_OFFSET] = offset * PS
    return ref_rises, ref_rises + offsets


def sweep_figures(time, waves, vdd):
    half = vdd / 2
    ref_edges = measure.edges(time, waves["ref"], half)
    fb_edges = measure.edges(time, waves["fb"], half)
    cycles = cycle_of(ref_edges)
    up_steer = pfd_measure.steering_intervals(time, waves["up"], waves["upb"])
    dn_steer = pfd_measure.steering_intervals(time, waves["dn"], waves["dnb"])
    up_high = pfd_measure.high_intervals(time, waves["up"], half)
    dn_high = pfd_measure.high_intervals(time, waves["dn"], half)
    no_pulse = np.empty((0, 2))

    nets, segments = {}, {}
    for segment, offset in enumerate(SWEEP_OFFSETS_PS):
        last = SETTLE_CYCLES + (segment + 1) * CYCLES_PER_OFFSET - 1
        chosen = ref_edges[(cycles > last - MEASURED_CYCLES) & (cycles <= last)]
        if chosen.size != MEASURED_CYCLES:
            raise MeasurementError(f"{chosen.size} ref edges at offset {offset} ps")
        segments[offset] = chosen
        nets[offset] = np.mean(pfd_measure.cycle_net_widths(up_steer, dn_steer, chosen))

    figures = {}
    zero = segments[0]
    start, stop = zero[0] - PERIOD / 2, zero[-1] + PERIOD / 2
    overlap = pfd_measure.overlaps(up_high[(up_high[:, 0] > start) & (up_high[:, 1] < stop)],
                                   dn_high[(dn_high[:, 0] > start) & (dn_high[:, 1] < stop)])
    if overlap.size != MEASURED_CYCLES:
        raise MeasurementError(f"{overlap.size} up and dn overlaps in {MEASURED_CYCLES} cycles at zero offset")
    figures["reset_pulse_ps"] = np.mean(overlap) / PS

    blind = segments[BLIND_ZONE_OFFSET_PS]
    figures["blind_zone_ps"] = -np.mean(pfd_measure.cycle_net_widths(no_pulse, dn_high, blind)) / PS

    span = [offset for offset in SWEEP_OFFSETS_PS if abs(offset) <= GAIN_SPAN_PS]
    figures["gain_ps_per_ps"], _ = pfd_measure.gain_and_offset(span, [nets[offset] / PS for offset in span])
    near = [offset for offset in SWEEP_OFFSETS_PS if abs(offset) <= OFFSET_SPAN_PS]
    _, figures["offset_ps"] = pfd_measure.gain_and_offset(near, [nets[offset] / PS for offset in near])
    figures["small_offset_gain"] = (nets[1] - nets[-1]) / (2 * PS)

    zero_time, zero_waves = window(time, waves, start, stop)
    figures["complement_skew_ps"] = max(
        (pfd_measure.worst_complement_skew(zero_time, zero_waves[signal], zero_waves[complement], half)
         for signal, complement in (("up", "upb"), ("dn", "dnb"))), key=abs) / PS
    fb_zero = np.array([fb_edges[np.argmin(np.abs(fb_edges - edge))] for edge in zero])
    figures["input_skew_ps"] = np.mean(fb_zero - zero) / PS
    figures["power_uw"] = measure.supply_power(time, waves["supply"], vdd, zero[0], zero[-1]) / 1e-6
    return figures


# ENABLE RELEASE

def enable_cases():
    """en is released at each phase of ref with fb behind and ahead, and dropped again after the comparison."""
    cases = []
    for phase in range(ENABLE_PHASES):
        for sign in (1, -1):
            start = FIRST_EDGE + PERIOD * (SETTLE_CYCLES + CYCLES_PER_CASE * len(cases))
            release = start + PERIOD * (RELEASE_CYCLE + phase / ENABLE_PHASES)
            cases.append({"start": start, "sign": sign, "release": release, "disable": start + DISABLE_AT * PERIOD})
    return cases


def enable_stimulus(cases):
    cycles = SETTLE_CYCLES + CYCLES_PER_CASE * len(cases) + 1
    ref_rises = FIRST_EDGE + PERIOD * np.arange(cycles)
    offsets = np.full(cycles, cases[0]["sign"] * ENABLE_OFFSET)
    changes = [(0.0, False)]
    for index, case in enumerate(cases):
        first = SETTLE_CYCLES + CYCLES_PER_CASE * index
        offsets[first:first + CYCLES_PER_CASE] = case["sign"] * ENABLE_OFFSET
        changes += [(case["release"], True), (case["disable"], False)]
    return ref_rises, ref_rises + offsets, changes


def enable_figures(time, waves, vdd, cases):
    up = pfd_measure.steering_intervals(time, waves["up"], waves["upb"])
    dn = pfd_measure.steering_intervals(time, waves["dn"], waves["dnb"])
    up_high = pfd_measure.high_intervals(time, waves["up"], vdd / 2)
    dn_high = pfd_measure.high_intervals(time, waves["dn"], vdd / 2)
    wrong, held, peak = 0, 0, 0.0
    held_from = FIRST_EDGE + 2 * PERIOD
    for case in cases:
        first, net = pfd_measure.first_comparison(up, dn, case["release"], PERIOD)
        late = first > case["release"] + 2.5 * PERIOD
        if late or net * case["sign"] <= 0:
            wrong += 1
        held += pfd_measure.pulses_within(up_high, held_from, case["release"])
        held += pfd_measure.pulses_within(dn_high, held_from, case["release"])
        inside = (time > held_from) & (time < case["release"])
        peak = max(peak, np.max(waves["up"][inside]), np.max(waves["dn"][inside]))
        held_from = case["disable"] + PERIOD
    return {"enable_wrong_pairs": wrong, "enable_cases": len(cases), "held_pulses": held,
            "held_peak_pct": 100 * peak / vdd}


def main():
    folder = spice.run_folder()
    vdd = spice.corner_value("vdd")

    ref_rises, fb_rises = sweep_stimulus()
    sweep_deck = deck("* phase detector offset sweep", ref_rises, fb_rises, [(0.0, True)],
                      ref_rises[-1], vdd)
    cases = enable_cases()
    ref_case, fb_case, changes = enable_stimulus(cases)
    enable_deck = deck("* phase detector enable release", ref_case, fb_case, changes, ref_case[-1], vdd)

    with ThreadPoolExecutor(max_workers=2) as pool:
        sweep = pool.submit(simulate, folder / "sweep", "sweep", sweep_deck)
        enable = pool.submit(simulate, folder / "enable", "enable", enable_deck)
        figures = sweep_figures(*sweep.result(), vdd)
        figures.update(enable_figures(*enable.result(), vdd, cases))

    spice.print_figures(figures)
    return 0


if __name__ == "__main__":
    spice.run_bench(main, "pfd")
