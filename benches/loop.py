import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from gelid_quad import decks, lock, measure, pump, spice  # noqa: E402
from gelid_quad.spice import SimulationError, corner_value, read_wrdata, run, run_folder  # noqa: E402

FREQUENCY = 4e9
PERIOD = 1 / FREQUENCY
START_FRACTION = 0.9
DTRIM_MID = 128
DTRIM_LOW = 32
SETTLE_TARGET = 0.1e-12
HOLD_CYCLES = 100
ENABLE_AT = 3e-9
LOCK_LIMIT = 5e-12
TUNE_STOP = 2.5e-9
TUNE_CYCLES = 4
MODEL_FIGURES = ("bandwidth_min_mhz", "bandwidth_max_mhz", "rj_rms_ps", "lock_time_ns")
PROBES = ("xcore.tap0", "xcore.tap4", "out0", "out90", "out180", "out270", "xcore.vctrl")


# OPEN-LOOP LINE TUNING
def line_run(folder, band, vctrl, vdd, dtrim, delay=True):
    """Delay tap0 to tap4 and the duty of out0, with the pump off and vctrl held.

    D is summed stage by stage, since each stage is shorter than a period while
    the whole line may be longer.
    """
    name = f"tune_b{band}_{vctrl * 1e3:.0f}mv_d{dtrim}"
    stop = TUNE_STOP
    taps = [f"xcore.tap{k}" for k in range(5)]
    probes = taps + ["out0", "xcore.vctrl"]
    deck = "\n".join([
        f"* gelid-quad line tuning, band {band}",
        decks.includes(folder),
        decks.supplies(),
        decks.buffered_source("ck", "ck_in", decks.clock_pwl(PERIOD, int(stop / PERIOD) + 1, 50e-12)),
        "ven cp_en 0 0",
        "vpre preset 0 0",
        "vcomp comp_clk 0 0",
        decks.core_instance(band, dtrim),
        decks.output_loads(),
        f".ic v(xcore.vctrl)={vctrl:.6f}",
        ".control",
        "save " + " ".join(f"v({probe})" for probe in probes),
        f"tran 1p {stop:.4e} 0 1p uic",
        f"wrdata {name}.dat " + " ".join(f"v({probe})" for probe in probes),
        ".endc",
        ".end",
    ])
    run(folder, name, deck)
    time, waves = read_wrdata(Path(folder) / f"{name}.dat", taps + ["out0", "vctrl"])
    start = stop - TUNE_CYCLES * PERIOD
    result = {
        "duty": float(np.mean(measure.duty_cycles(time, waves["out0"], vdd / 2, start - PERIOD, stop))),
        "held": measure.average(time, waves["vctrl"], start, stop),
    }
    if delay:
        result["delay"] = 0.0
        for first, second in zip(taps[:-1], taps[1:]):
            rise = measure.edges_between(time, waves[first], vdd / 2, start, stop - PERIOD)
            after = measure.edges(time, waves[second], vdd / 2)
            result["delay"] += float(np.mean(measure.following(rise, after)))
    return result


def duty_pretrim(folder, band, vctrl, vdd):
    """dtrim that sets out0 to 50% duty, from two codes on the open line.

    This stands in for the logic's pre-trim at band 0, which the loop run starts
    from. The duty adjust moves only the falling edge, so duty is close to linear
    in the code.
    """
    low, high = DTRIM_LOW, DTRIM_MID
    duty_low = line_run(folder, band, vctrl, vdd, low, delay=False)["duty"]
    duty_high = line_run(folder, band, vctrl, vdd, high, delay=False)["duty"]
    if not duty_high > duty_low:
        raise SimulationError(f"out0 duty does not rise with dtrim: {duty_low:.3f} at {low}, {duty_high:.3f} at {high}")
    code = low + (0.5 - duty_low) * (high - low) / (duty_high - duty_low)
    return int(np.clip(round(code), 0, 255)), duty_low, duty_high


def tune(folder, vdd):
    """Duty code, band and vctrl for lock at 4 GHz, the start vctrl and Kdl, from the line."""
    low, high = 0.2 * vdd, 0.8 * vdd
    mid = 0.5 * vdd
    dtrim, duty_low, duty_high = duty_pretrim(folder, 0, mid, vdd)
    band = 3
    visited = {}
    while band not in visited:
        # A line too slow to pass the clock counts as too slow for the period.
        try:
            delay = line_run(folder, band, mid, vdd, dtrim)["delay"]
        except measure.MeasurementError:
            delay = math.inf
        visited[band] = delay
        if delay > 1.15 * PERIOD and band > 0:
            band -= 1
        elif delay < 0.95 * PERIOD and band < 7:
            band += 1
        else:
            break
    # Near the slow end of a band the line can swallow 4 GHz pulses, so such
    # points are left out as long as the rest bracket one period.
    points = []
    for vctrl in np.linspace(low, high, 7):
        try:
            result = line_run(folder, band, float(vctrl), vdd, dtrim)
        except measure.MeasurementError:
            continue
        points.append((result["held"], result["delay"]))
    if len(points) < 3:
        raise SimulationError(f"fewer than three usable tuning points in band {band}")
    points.sort()
    volts = np.array([p[0] for p in points])
    delays = np.array([p[1] for p in points])
    if np.any(np.diff(delays) >= 0):
        raise SimulationError(f"line delay does not fall with vctrl in band {band}: {delays}")
    if not delays[-1] < PERIOD < delays[0]:
        raise SimulationError(f"band {band} does not reach {PERIOD * 1e12:.0f} ps in the window: {delays}")
    if not delays[-1] < START_FRACTION * PERIOD:
        raise SimulationError(f"band {band} cannot start at {START_FRACTION} T")
    v_lock = float(np.interp(PERIOD, delays[::-1], volts[::-1]))
    v_start = float(np.interp(START_FRACTION * PERIOD, delays[::-1], volts[::-1]))
    k = int(np.clip(np.searchsorted(volts, v_lock), 1, len(volts) - 1))
    kdl = -(delays[k] - delays[k - 1]) / (volts[k] - volts[k - 1])
    return {"band": band, "v_lock": v_lock, "v_start": v_start, "kdl": kdl, "curve": points,
            "dtrim": dtrim, "duty_low": duty_low, "duty_high": duty_high}


# PUMP CURRENT AND LOOP CAPACITANCE
def pump_current(folder, band, vctrl):
    up, down = pump.pump_currents(folder, band, vctrl, "loop_pump")
    return (up + down) / 2


def initial_conditions(folder, band, vctrl):
    """.ic lines for the pump and bias nodes at their operating point.

    The whole core finds no operating point, so the loop starts from uic. The
    servo's compensation needs tens of nanoseconds to charge from zero, so its
    nodes start from a DC run of the pump and bias alone at the start vctrl.
    """
    nodes, _ = pump.operating_point(folder, band, vctrl, "idle", "loop_op")
    return "\n".join(f".ic v(xcore.{node})={value:.6f}" for node, value in sorted(nodes.items()))


# CLOSED LOOP
def closed_loop(folder, band, dtrim, v_start, stop, vdd):
    cycles = int(stop / PERIOD) + 2
    deck = "\n".join([
        "* gelid-quad closed loop at 4 GHz",
        decks.includes(folder),
        decks.supplies(),
        decks.buffered_source("ck", "ck_in", decks.clock_pwl(PERIOD, cycles, 50e-12)),
        decks.buffered_source("en", "cp_en", decks.step_pwl(ENABLE_AT)),
        "vpre preset 0 0",
        "vcomp comp_clk 0 0",
        decks.core_instance(band, dtrim),
        decks.output_loads(),
        f".ic v(xcore.vctrl)={v_start:.6f}",
        initial_conditions(folder, band, v_start),
        ".control",
        "save " + " ".join(f"v({p})" for p in PROBES) + " i(vdd)",
        f"tran 1p {stop:.4e} 0 1.25p uic",
        "wrdata loop.dat " + " ".join(f"v({p})" for p in PROBES) + " i(vdd)",
        ".endc",
        ".end",
    ])
    run(folder, "loop", deck)
    return read_wrdata(Path(folder) / "loop.dat", list(PROBES) + ["ivdd"])


def figures(time, waves, stop, vdd):
    threshold = vdd / 2
    hold_start = stop - (HOLD_CYCLES + 1.5) * PERIOD
    ref = measure.edges_between(time, waves["xcore.tap0"], threshold, hold_start, stop)
    fb = measure.edges_between(time, waves["xcore.tap4"], threshold, hold_start, stop + PERIOD)
    ref = ref[-(HOLD_CYCLES + 1):]
    if ref.size < HOLD_CYCLES + 1:
        raise SimulationError(f"only {ref.size} ref edges in the hold")
    start = ref[0]
    outputs = [measure.edges_between(time, waves[name], threshold, start, stop)
               for name in ("out0", "out90", "out180", "out270")]
    inside = (time >= start) & (time <= stop)
    vctrl = waves["xcore.vctrl"][inside]
    result = lock.lock_figures(ref, fb, outputs, PERIOD, (float(vctrl.min()), float(vctrl.max())),
                               (0.2 * vdd, 0.8 * vdd), LOCK_LIMIT)
    result["power"] = measure.supply_power(time, waves["ivdd"], vdd, start, stop)
    return result


def transient_record(folder, time, waves, vdd):
    """Phase error and vctrl per reference cycle, for the lock plot."""
    ref = measure.edges(time, waves["xcore.tap0"], vdd / 2)
    fb = measure.edges(time, waves["xcore.tap4"], vdd / 2)
    rows = []
    for first, second in zip(ref[:-1], ref[1:]):
        nearest = fb[np.argmin(np.abs(fb - second))]
        if abs(nearest - second) < (second - first) / 2:
            rows.append((second, nearest - second, float(np.interp(second, time, waves["xcore.vctrl"]))))
    path = Path(folder) / "loop_transient.csv"
    with open(path, "w") as out:
        out.write("time_s,phase_error_s,vctrl_v\n")
        for row in rows:
            out.write(",".join(f"{value:.6e}" for value in row) + "\n")


# MODEL BENCH
def model_main():
    from gelid_quad import characterise, model

    folder = run_folder()
    parameters = characterise.characterise(folder)
    parameters.source = {"command": "benches/loop.py model", "corner": os.environ.get("SIGNOFF_CORNER", "")}
    parameters.to_json(folder / "parameters.json")
    figures = model.figures(parameters)
    spice.print_figures({name: figures[name] for name in MODEL_FIGURES})


def main():
    folder = run_folder()
    vdd = corner_value("vdd")

    tuning = tune(folder, vdd)
    band, kdl = tuning["band"], tuning["kdl"]
    icp = pump_current(folder, band, tuning["v_lock"])
    cloop = pump.vctrl_capacitance(folder, band, tuning["v_lock"], "loop_cap")
    gain = icp * kdl / cloop
    tau = PERIOD / gain
    phase_start = (1 - START_FRACTION) * PERIOD
    settle = math.log(phase_start / SETTLE_TARGET) * tau
    # rounded as the deck writes it, so the last sample is the stop time
    stop = float(f"{ENABLE_AT + settle + (HOLD_CYCLES + 2) * PERIOD:.4e}")

    print(f"dtrim = {tuning['dtrim']}")
    print(f"out0_duty_pct_at_dtrim_{DTRIM_LOW} = {tuning['duty_low'] * 100:.2f}")
    print(f"out0_duty_pct_at_dtrim_{DTRIM_MID} = {tuning['duty_high'] * 100:.2f}")
    print(f"band = {band}")
    print(f"vctrl_lock_v = {tuning['v_lock']:.4f}")
    print(f"vctrl_start_v = {tuning['v_start']:.4f}")
    print(f"kdl_ps_per_v = {kdl * 1e12:.1f}")
    print(f"icp_ua = {icp * 1e6:.3f}")
    print(f"vctrl_capacitance_pf = {cloop * 1e12:.4f}")
    print(f"gain_per_cycle = {gain:.4f}")
    print(f"tau_ns = {tau * 1e9:.3f}")
    print(f"settle_ns = {settle * 1e9:.2f}")

    with open(Path(folder) / "loop_tuning.csv", "w") as out:
        out.write("band,vctrl_v,delay_s\n")
        for held, delay in tuning["curve"]:
            out.write(f"{band},{held:.6e},{delay:.6e}\n")

    time, waves = closed_loop(folder, band, tuning["dtrim"], tuning["v_start"], stop, vdd)
    transient_record(folder, time, waves, vdd)
    result = figures(time, waves, stop, vdd)
    print(f"transistors = {decks.deck_transistors(Path(folder) / 'loop.sp')}")

    print(f"locked = {result['locked']}")
    print(f"static_phase_error_ps = {result['static_phase_error'] * 1e12:.4f}")
    print(f"worst_phase_error_ps = {result['worst_error'] * 1e12:.4f}")
    print(f"ripple_jitter_ps = {result['ripple_jitter'] * 1e12:.4f}")
    print(f"power_mw = {result['power'] * 1e3:.4f}")


if __name__ == "__main__":
    mode = sys.argv[1] if len(sys.argv) > 1 else "loop"
    if mode not in ("model", "loop"):
        sys.exit(f"unknown mode {mode}: model or loop")
    spice.run_bench(model_main if mode == "model" else main, mode)
