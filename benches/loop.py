import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gelid_quad import decks, lock, measure, pump, spice  # noqa: E402
from gelid_quad.spice import SimulationError, corner_value, read_wrdata, run, run_folder  # noqa: E402

DEFAULT_FREQUENCY = 4e9  # CI's loop rows are at 4 GHz; make loop-range sets fin_ghz
START_FRACTION = 0.9  # D at the start, share of the period; --at start_fraction sets another
SETTLE_TARGET = 0.1e-12
SETTLE_MARGIN = 1.1  # the transistors slewed about 10% slower than the model in a first run at ss
SETTLE_CYCLE_LIMIT = 2000
HOLD_CYCLES = 100
ENABLE_AT = 3e-9
FIRST_EDGE = 50e-12
LOCK_LIMIT = 5e-12
STEP_FRACTION = 0.01
STEP_TAUS = 4
LARGEST_STEP = 1.25e-12  # 200 steps a cycle at 4 GHz
LOGIC_CYCLES_PER_SELECT = 4
# Window low, window high and duty A, as the logic reads them in lock. Each is held
# four ck_div cycles, about four times as often as the logic changes it, so that
# the hold sees several changes.
SELECTS = (0b10, 0b11, 0b00)
MODEL_FIGURES = ("bandwidth_min_mhz", "bandwidth_max_mhz", "rj_rms_ps", "lock_time_ns", "sweep_bandwidth_min_mhz",
                 "sweep_bandwidth_max_mhz")
WAVES = ("ck_in", "tap0", "tap4", "out0", "out90", "out180", "out270", "vctrl", "ivdd")


# LOOP SET-UP FROM THE MODEL
def start_state(parameters, model, frequency, start_fraction=START_FRACTION):
    """Codes, lock and start vctrl and the loop's gain from the characterisation.

    band and dtrim are the codes that the logic's sequence ends with in the
    model at this frequency and a 50% input. Kdl is the slope of the band's
    curve at the lock point, and the gain a cycle uses the PFD gain measured in
    the same run.
    """
    period = 1 / frequency
    band, dtrim = calibrated_codes(parameters, model, frequency)
    key = min(parameters.delay, key=lambda name: abs(float(name) * 1e9 - frequency))
    points = np.asarray(parameters.vctrl, dtype=float)
    row = np.asarray(parameters.delay[key][band], dtype=float)
    usable = np.isfinite(row)
    volts, delays = points[usable], row[usable]
    if volts.size < 3 or np.any(np.diff(delays) >= 0):
        raise SimulationError(f"band {band} at {key} GHz has no falling delay curve: {delays}")
    if not (delays[-1] < period < delays[0]):
        raise SimulationError(f"band {band} does not reach one period: {delays}")
    try:
        v_lock = model.solve_control(points, row, period)
        if delays[-1] < start_fraction * period < delays[0]:
            v_start = model.solve_control(points, row, start_fraction * period)
        elif start_fraction == START_FRACTION:
            # A band whose fast end is slower than START_FRACTION T starts halfway between
            # the lock point and that end, because Kdl near the end is a fraction of its
            # value at lock and the slew from there would outlast the run's time limit.
            v_start = (v_lock + volts[-1]) / 2
        else:
            raise SimulationError(f"band {band} at {key} GHz does not reach D = {start_fraction:g} T: {delays}")
    except model.ModelError as error:
        raise SimulationError(f"band {band} at {key} GHz: {error}") from error
    start_delay = model.line_delay(points, row, v_start)
    if abs(period - start_delay) < 10 * SETTLE_TARGET:
        raise SimulationError(f"band {band} starts only {(period - start_delay) * 1e12:.2f} ps from lock")
    kdl = model.line_gain(points, row, v_lock)
    up, down = model.pump_currents(parameters, band, v_lock)
    icp = (up + down) / 2
    gain = icp * kdl * parameters.pfd_gain / model.capacitance(parameters, v_lock)
    if not 0 < gain < 1:
        raise SimulationError(f"gain a cycle of {gain:.4f} leaves the first-order loop")
    return {"band": band, "dtrim": dtrim, "v_lock": v_lock, "v_start": v_start, "start_error": period - start_delay,
            "start_share": start_delay / period, "kdl": kdl, "icp": icp, "gain": gain, "tau": period / gain,
            "period": period}


def model_settle_time(parameters, model, state, frequency):
    """Time from the pump's enable until the model's line is within SETTLE_TARGET of its lock.

    The start lies on the flat fast end of the band's curve, where Kdl is a
    fraction of its value at lock, so a single time constant at the lock point
    would stop the run while the loop still slews.
    """
    band, period = state["band"], state["period"]
    points = np.asarray(parameters.vctrl, dtype=float)
    row = model.delay_table(parameters, frequency)[band]
    target = model.line_delay(points, row, model.lock_point(parameters, frequency, band))
    plant = model.Plant(parameters, frequency=frequency)
    plant.start(band=band, vctrl=state["v_start"])
    controls = model.Controls(band=band, preset=0, cp_en=1)
    for cycle in range(1, SETTLE_CYCLE_LIMIT + 1):
        plant.reference_cycle(controls)
        if abs(plant.delay - target) < SETTLE_TARGET:
            return cycle * period
    raise SimulationError(f"the model does not settle within {SETTLE_CYCLE_LIMIT} cycles from {state['v_start']:.3f} V")


def calibrated_codes(parameters, model, frequency):
    """band and dtrim at which the model's copy of the logic declares lock at a 50% input."""
    _, plant, sequence = model.run_to_lock(parameters, frequency, 0.5)
    return int(plant.band), int(sequence.controls.dtrim)


# STIMULUS
def clock_points(period, first, step_at, step_fraction, stop):
    """Rising and falling PWL points of a 50% clock whose period steps at step_at."""
    points = [(0.0, 0)]
    rise = first
    while rise < stop:
        current = period * (1 + step_fraction) if rise >= step_at else period
        fall = rise + current / 2
        points += [(rise, 0), (rise + decks.EDGE_S, 1), (fall, 1), (fall + decks.EDGE_S, 0)]
        rise += current
    return points


def select_points(bit, period, start, stop):
    """mon_sel bit stepping through SELECTS every LOGIC_CYCLES_PER_SELECT ck_div cycles."""
    hold = LOGIC_CYCLES_PER_SELECT * 8 * period
    points = [(0.0, SELECTS[0] >> bit & 1)]
    time, index = start, 0
    while time < stop:
        before, after = SELECTS[index % len(SELECTS)] >> bit & 1, SELECTS[(index + 1) % len(SELECTS)] >> bit & 1
        time += hold
        if after != before:
            points += [(time, before), (time + decks.EDGE_S, after)]
        index += 1
    return points


def setup(folder, state, stop, step_at, vdd, largest_step):
    period = state["period"]
    lines = [
        "* corner, blocks and kit buffer",
        decks.includes(folder),
        f".param stop={stop:.4e} largest_step={largest_step:.3g}",
        *(f".param band{bit}={state['band'] >> bit & 1}" for bit in (2, 1, 0)),
        *(f".param dtrim{bit}={state['dtrim'] >> bit & 1}" for bit in range(8)),
        "* clock with its period step, pump enable and monitor selects",
        # ck_in's buffer takes its input from a second kit buffer, not from the ideal source.
        # Tied to the source, the extracted RC of its input rings from step to step under trap
        # when the core kicks ck_in. At ff the time step still collapsed there at 1.34 ns, which
        # the deck's trap damping mends (Design failures, Loop bench).
        decks.buffered_source("ck", "ck_in", clock_points(period, FIRST_EDGE, step_at, STEP_FRACTION, stop),
                              stages=2),
        decks.buffered_source("en", "cp_en", decks.step_pwl(ENABLE_AT)),
        *(decks.buffered_source(f"sel{bit}", f"mon_sel{bit}", select_points(bit, period, ENABLE_AT, stop))
          for bit in (1, 0)),
        "* start state",
        f".ic v(xcore.vctrl)={state['v_start']:.6f}",
        initial_conditions(folder, state["band"], state["v_start"]),
    ]
    (Path(folder) / "loop_setup.inc").write_text("\n".join(lines) + "\n")


def initial_conditions(folder, band, vctrl):
    """.ic lines for the pump and bias nodes at their operating point.

    The servo's compensation needs tens of nanoseconds to charge from zero, so
    its nodes start from a DC run of the pump and bias alone at the start vctrl.
    """
    nodes, _ = pump.operating_point(folder, band, vctrl, "idle", "loop_op")
    return "\n".join(f".ic v(xcore.{node})={value:.6f}" for node, value in sorted(nodes.items()))


# CLOSED LOOP
def closed_loop(folder, state, stop, step_at, vdd):
    setup(folder, state, stop, step_at, vdd, LARGEST_STEP)
    run(folder, "loop", (ROOT / "benches" / "loop.sp").read_text())
    return read_wrdata(Path(folder) / "loop.dat", WAVES, stop, LARGEST_STEP)


def hold_figures(time, waves, state, hold_stop, vdd):
    period = state["period"]
    threshold = vdd / 2
    hold_start = hold_stop - (HOLD_CYCLES + 1.5) * period
    ref = measure.edges_between(time, waves["tap0"], threshold, hold_start, hold_stop)[-(HOLD_CYCLES + 1):]
    fb = measure.edges_between(time, waves["tap4"], threshold, hold_start, hold_stop + period)
    if ref.size < HOLD_CYCLES + 1:
        raise SimulationError(f"only {ref.size} ref edges in the hold")
    start, stop = ref[0], ref[-1]
    outputs = [measure.edges_between(time, waves[name], threshold, start, stop)
               for name in ("out0", "out90", "out180", "out270")]
    inside = (time >= start) & (time <= stop)
    vctrl = waves["vctrl"][inside]
    result = lock.lock_figures(ref, fb, outputs, period, (float(vctrl.min()), float(vctrl.max())),
                               (0.2 * vdd, 0.8 * vdd), LOCK_LIMIT)
    result["power"] = measure.supply_power(time, waves["ivdd"], vdd, start, stop)
    return result


def step_errors(time, waves, state, step_at, vdd):
    """Phase error a reference cycle from the first cycle of the new period, over STEP_TAUS time constants."""
    threshold = vdd / 2
    period = state["period"]
    start, end = step_at - 2 * period, time[-1]
    clock = measure.edges_between(time, waves["ck_in"], threshold, start, end)
    # The last tap0 edge whose fb edge surely lies inside the run
    ref = measure.edges_between(time, waves["tap0"], threshold, start, end - period)
    fb = measure.edges_between(time, waves["tap4"], threshold, start, end)
    cycles = math.floor(STEP_TAUS * state["tau"] / (period * (1 + STEP_FRACTION)))
    return lock.step_cycle_errors(clock, ref, fb, step_at, cycles)


def transient_record(folder, time, waves, vdd):
    """Phase error and vctrl per reference cycle, for the lock plot."""
    ref = measure.edges(time, waves["tap0"], vdd / 2)
    fb = measure.edges(time, waves["tap4"], vdd / 2)
    with open(Path(folder) / "loop_transient.csv", "w") as out:
        out.write("time_s,phase_error_s,vctrl_v\n")
        for first, second in zip(ref[:-1], ref[1:]):
            nearest = fb[np.argmin(np.abs(fb - second))]
            if abs(nearest - second) < (second - first) / 2:
                vctrl = float(np.interp(second, time, waves["vctrl"]))
                out.write(f"{second:.6e},{nearest - second:.6e},{vctrl:.6e}\n")


def characterised(folder, purpose):
    from gelid_quad import characterise, model

    parameters = characterise.characterise(folder, purpose=purpose)
    parameters.source = {"command": " ".join(["benches/loop.py", *sys.argv[1:]]),
                         "corner": os.environ.get("SIGNOFF_CORNER", "")}
    parameters.to_json(Path(folder) / "parameters.json")
    return parameters, model


# BENCHES
def model_main():
    parameters, model = characterised(run_folder(), "model")
    figures = model.figures(parameters)
    for line in model.summary(figures):
        print(line)
    given = {name: figures[name] for name in MODEL_FIGURES if name in figures}
    spice.print_figures(given)
    if not given:
        raise SimulationError("the model gave no figure: " + "; ".join(figures["failures"]))


def loop_main():
    folder = run_folder()
    vdd = corner_value("vdd")
    frequency = float(os.environ.get("SIGNOFF_FIN_GHZ") or DEFAULT_FREQUENCY / 1e9) * 1e9
    start_fraction = float(os.environ.get("SIGNOFF_START_FRACTION") or START_FRACTION)
    parameters, model = characterised(folder, "loop")
    state = start_state(parameters, model, frequency, start_fraction)
    period = state["period"]

    settle = SETTLE_MARGIN * model_settle_time(parameters, model, state, frequency)
    hold_stop = ENABLE_AT + settle + (HOLD_CYCLES + 2) * period
    # The step falls halfway between two ck_in edges, so that every ck_in edge lies
    # clearly on one side of it.
    step_at = FIRST_EDGE + (math.ceil((hold_stop - FIRST_EDGE) / period) + 0.5) * period
    # Three cycles beyond the time constants leave the last reference edge its fb edge, and
    # the rounding is the deck's, so the last sample is the stop time.
    stop = float(f"{step_at + STEP_TAUS * state['tau'] * (1 + STEP_FRACTION) + 3 * period:.4e}")

    print(f"fin_ghz = {frequency / 1e9:.3f}")
    print(f"band = {state['band']}")
    print(f"dtrim = {state['dtrim']}")
    print(f"dca_codes_without_edge = {np.count_nonzero(~np.isfinite(parameters.dca_fall_shift))}")
    print(f"vctrl_lock_v = {state['v_lock']:.4f}")
    print(f"vctrl_start_v = {state['v_start']:.4f}")
    print(f"start_delay_share = {state['start_share']:.4f}")
    print(f"start_error_ps = {state['start_error'] * 1e12:.2f}")
    print(f"kdl_ps_per_v = {state['kdl'] * 1e12:.1f}")
    print(f"icp_ua = {state['icp'] * 1e6:.3f}")
    print(f"vctrl_capacitance_pf = {model.capacitance(parameters, state['v_lock']) * 1e12:.4f}")
    print(f"pfd_gain = {parameters.pfd_gain:.4f}")
    print(f"gain_per_cycle = {state['gain']:.4f}")
    print(f"tau_ns = {state['tau'] * 1e9:.3f}")
    print(f"settle_ns = {settle * 1e9:.2f}")
    print(f"run_ns = {stop * 1e9:.2f}")

    with open(Path(folder) / "loop_tuning.csv", "w") as out:
        out.write("band,vctrl_v,delay_s\n")
        key = min(parameters.delay, key=lambda name: abs(float(name) * 1e9 - frequency))
        for volts, delay in zip(parameters.vctrl, parameters.delay[key][state["band"]]):
            if math.isfinite(delay):
                out.write(f"{state['band']},{volts:.6e},{delay:.6e}\n")

    time, waves = closed_loop(folder, state, stop, step_at, vdd)
    print(f"transistors = {decks.deck_transistors(Path(folder) / 'loop.sp')}")
    transient_record(folder, time, waves, vdd)
    hold = hold_figures(time, waves, state, hold_stop, vdd)

    measured = step_errors(time, waves, state, step_at, vdd) - hold["signed_phase_error"]
    # The model's own static error is taken out as the hold's is from the transistors,
    # so that both give the response to the step alone.
    v_model = model.lock_point(parameters, frequency, state["band"])
    static = model.line_delay(np.asarray(parameters.vctrl), model.delay_table(parameters, frequency)[state["band"]],
                              v_model) - period
    predicted = model.step_response(parameters, state["band"], v_model, period, STEP_FRACTION,
                                    measured.size) - static
    step = STEP_FRACTION * period
    step_error = lock.step_error_pct(measured, np.asarray(predicted, dtype=float), step)
    with open(Path(folder) / "loop_step.csv", "w") as out:
        out.write("cycle,measured_s,model_s\n")
        for cycle, (seen, expected) in enumerate(zip(measured, predicted)):
            out.write(f"{cycle},{seen:.6e},{expected:.6e}\n")

    first, second = hold["half_means"]
    print(f"first_half_hold_mean_ps = {first * 1e12:.4f}")
    print(f"second_half_hold_mean_ps = {second * 1e12:.4f}")
    print(f"signed_phase_error_ps = {hold['signed_phase_error'] * 1e12:.4f}")
    print(f"worst_phase_error_ps = {hold['worst_error'] * 1e12:.4f}")
    print(f"ripple_output = {hold['ripple_output']}")
    for rank, (frequency_hz, amplitude) in enumerate(hold["tones"], start=1):
        print(f"tone{rank}_mhz = {frequency_hz / 1e6:.2f}")
        print(f"tone{rank}_ps = {amplitude * 1e12:.4f}")
    print(f"locked = {hold['locked']}")
    print(f"static_phase_error_ps = {hold['static_phase_error'] * 1e12:.4f}")
    print(f"ripple_jitter_ps = {hold['ripple_jitter'] * 1e12:.4f}")
    print(f"power_mw = {hold['power'] * 1e3:.4f}")
    print(f"step_error_pct = {step_error:.3f}")


if __name__ == "__main__":
    mode = sys.argv[1] if len(sys.argv) > 1 else "loop"
    if mode not in ("model", "loop"):
        sys.exit(f"unknown mode {mode}: model or loop")
    from gelid_quad.model import ModelError

    spice.run_bench(model_main if mode == "model" else loop_main, mode, ModelError)
