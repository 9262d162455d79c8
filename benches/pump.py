import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gelid_quad import measure, pump, pump_measure, spice  # noqa: E402
from gelid_quad.measure import MeasurementError  # noqa: E402
from gelid_quad.spice import SimulationError  # noqa: E402

PS = 1e-12
BANDS = range(8)
LEVELS = {"02": 0.2, "05": 0.5, "08": 0.8}
IDLE_LEVELS = ("015", "02", "035", "05", "065", "08", "085")
IDLE_BANDS = (0, 7)  # largest and smallest parked currents
PULSE_BAND = 3
# The switches' charge is much the same in every band, so the offset in time is largest where
# the current is least, in band 7.
OFFSET_BANDS = (3, 7)
PULSE_CYCLES = 8
STEP = 0.01  # share of vdd
STEP_AT = 20e-9
STEP_FINAL = 50e-9  # averaged at the end for the final level
SETTLED = 0.1  # settling band, share of the step
WORKERS = 2
WINDOW_LEVELS = {"loss_low": 0.2, "loss_high": 0.8, "acquire_low": 0.25, "acquire_high": 0.55}  # vctrl, share of vdd
WINDOW_SPREAD = 0.05  # share of vdd either side of each level

# The idle and disabled currents are leakage figures of a fraction of a nanoampere at
# ff, so their runs use a 100 Gohm shunt, which adds at most 0.02 nA through the nodes on
# vctrl. The plain solver takes minutes there, and fails for some bands.
SHUNTED = (pump.SHUNT,) + pump.SOLVER_OPTIONS
LIGHTLY_SHUNTED = ("rshunt=1e11",) + pump.SOLVER_OPTIONS


def top_deck(title, deck, params, solver="", start=""):
    return "\n".join([
        f"* {title}",
        spice.corner_includes(),
        f".include {ROOT / 'spice' / 'gq_charge_pump.sp'}",
        ".include kit_cells.sp",
        f".options itl1=500 itl2=200 {solver}",
        f".include {ROOT / 'benches' / deck}",
        ".param " + " ".join(f"{name}={value}" for name, value in params.items()),
        start,
        ".end",
    ]) + "\n"


def simulate(folder, name, title, deck, params, measures=(), solvers=("",), start=""):
    """Runs one deck, trying each solver option set until one converges."""
    folder.mkdir(parents=True, exist_ok=True)
    spice.kit_cells(folder, pump.KIT)
    failures = []
    for solver in solvers:
        try:
            return spice.run(folder, name, top_deck(title, deck, params, solver, start), measures)
        except SimulationError as error:
            failures.append(f"[{solver}] {error}")
    raise SimulationError(f"{name}: failed with every solver option set: " + "; ".join(failures))


# STATIC CURRENTS AND VBUF

def currents(folder, band):
    names = [f"{kind}_{level}" for kind in ("up", "dn") for level in LEVELS]
    values = simulate(folder / f"band{band}", "static", f"pump currents, band {band}", "pump_static.sp",
                      {"band": band, "currents": 1, "idle": 0}, names, SHUNTED)
    return pump_measure.band_currents(values, LEVELS)


def idle(folder, band):
    names = [f"{kind}_{level}" for kind in ("idle", "vbuf") for level in IDLE_LEVELS] + ["disabled"]
    return simulate(folder / f"idle{band}", "static", f"pump idle and vbuf, band {band}", "pump_static.sp",
                    {"band": band, "currents": 0, "idle": 1}, names, LIGHTLY_SHUNTED)


def static_figures(by_band, idle_by_band):
    figures = {}
    for key in LEVELS:
        figures[f"mismatch_pct_at_{key}"] = pump_measure.worst_magnitude(
            pump_measure.mismatch_pct(*by_band[band][key]) for band in BANDS)
    figures["mismatch_pct"] = max(abs(figures[f"mismatch_pct_at_{key}"]) for key in LEVELS)
    for band in BANDS:
        up, down = by_band[band]["05"]
        figures[f"icp_band{band}_ua"] = (up + down) / 2 / 1e-6
    for key in LEVELS:
        up, down = by_band[PULSE_BAND][key]
        figures[f"iup_ua_at_{key}"] = up / 1e-6
        figures[f"idn_ua_at_{key}"] = down / 1e-6
    figures["icp_ua"] = figures[f"icp_band{PULSE_BAND}_ua"]
    figures["band_ratio"] = figures["icp_band0_ua"] / figures[f"icp_band{BANDS[-1]}_ua"]
    values = list(idle_by_band.values())
    for value in values:
        for name, reading in value.items():
            if not math.isfinite(reading):
                raise MeasurementError(f"pump idle run: {name} is not a number")
    figures["idle_na"] = max(abs(v[f"idle_{key}"]) for v in values for key in IDLE_LEVELS) / 1e-9
    figures["disabled_na"] = max(abs(v["disabled"]) for v in values) / 1e-9
    figures["vbuf_error_mv"] = max(abs(v[f"vbuf_{key}"]) for v in values for key in IDLE_LEVELS) / 1e-3
    return figures


# WINDOW LEVELS

def window(folder):
    names = [f"{key}_{side}" for key in WINDOW_LEVELS for side in ("below", "above")]
    return simulate(folder / "window", "window", "monitor mux window levels", "pump_window.sp",
                    {"band": PULSE_BAND, "spread": WINDOW_SPREAD}, names, SHUNTED)


def window_crossing(below, above, low, high):
    """vctrl at which inp - inn, read at vctrl = low and high, crosses zero on the line through them.

    inp rises with vctrl, so inp - inn must be negative at low and positive at high.
    """
    if not below < 0 < above:
        raise MeasurementError(f"inp - inn is {below:.4g} V at {low:.4f} V and {above:.4g} V at {high:.4f} V, "
                               "not rising through zero")
    return low + (high - low) * -below / (above - below)


def window_figures(values, vdd):
    figures = {}
    for key, share in WINDOW_LEVELS.items():
        crossing = window_crossing(values[f"{key}_below"], values[f"{key}_above"],
                                   (share - WINDOW_SPREAD) * vdd, (share + WINDOW_SPREAD) * vdd)
        figures[f"window_{key}_error_pct"] = 100 * (crossing - share * vdd) / vdd
    figures["window_level_error_pct"] = max(abs(figures[f"window_{key}_error_pct"]) for key in WINDOW_LEVELS)
    return figures


# PULSES

def start_values(folder, vctrl, band=PULSE_BAND):
    """.ic lines of every node at the operating point, for the transients, which start from uic.

    The transients' own operating point fails at ff in the input buffers, and from
    zero the buffers stall the time step and the servo needs hundreds of nanoseconds.
    """
    nodes, _ = pump.operating_point(folder, band, vctrl, "idle", "start", every_node=True)
    return "\n".join(f".ic v({node})={value:.6f}" for node, value in sorted(nodes.items()))


def pulsed(folder, key, vdd, band):
    params = {"band": band, "level": f"{LEVELS[key] * vdd:.6f}", "cycles": PULSE_CYCLES}
    run_folder = folder / f"pulsed_{key}_band{band}"
    run_folder.mkdir(parents=True, exist_ok=True)
    return simulate(run_folder, "pulsed", f"pump pulsed at {LEVELS[key]} VDD, band {band}", "pump_pulsed.sp",
                    params, ["charge", "supply_current"], start=start_values(run_folder, LEVELS[key] * vdd, band))


def pulsed_figures(values, vdd, key, band, icp):
    figures = {f"pulse_offset_ps_band{band}_at_{key}": values["charge"] / (PULSE_CYCLES - 1) / icp / PS}
    if key == "05" and band == PULSE_BAND:
        figures["power_uw"] = -values["supply_current"] * vdd / 1e-6
    return figures


# VCTRL STEP

STEP_WAVES = ["vctrl", "vbuf", "replica"]


def step(folder, key, vdd):
    params = {"band": PULSE_BAND, "level": f"{LEVELS[key] * vdd:.6f}", "step": STEP, "at": STEP_AT}
    run_folder = folder / f"step_{key}"
    run_folder.mkdir(parents=True, exist_ok=True)
    simulate(run_folder, "step", f"pump servo after a step at {LEVELS[key]} VDD", "pump_step.sp", params,
             start=start_values(run_folder, LEVELS[key] * vdd))
    return spice.read_wrdata(run_folder / "step.txt", STEP_WAVES)


def step_figures(time, waves, vdd, key):
    size = STEP * vdd
    figures = {}
    for name in ("vbuf", "replica"):
        initial = measure.average(time, waves[name], STEP_AT / 2, STEP_AT)
        final = measure.average(time, waves[name], time[-1] - STEP_FINAL, time[-1])
        label = "servo" if name == "replica" else name
        figures[f"{label}_overshoot_pct_at_{key}"] = 100 * pump_measure.overshoot(
            time, waves[name], STEP_AT, initial, final)
        figures[f"{label}_settle_ns_at_{key}"] = pump_measure.settling_time(
            time, waves[name], STEP_AT, final, SETTLED * size) / 1e-9
    return figures


# PRESET

PRESET_AT = 1e-9
PRESET_WAIT = 40e-9  # the logic's 16-cycle bias wait at 3.2 GHz
PRESET_SETTLED = 0.01  # share of the final level


def preset(folder):
    run_folder = folder / "preset"
    params = {"band": PULSE_BAND, "preset_at": f"{PRESET_AT:.4e}", "wait": f"{PRESET_WAIT:.4e}"}
    run_folder.mkdir(parents=True, exist_ok=True)
    values = simulate(run_folder, "preset", "vctrl preset from power-up", "pump_preset.sp", params,
                      ["level_at_wait", "level_final"], start=start_values(run_folder, 0.0))
    time, waves = spice.read_wrdata(run_folder / "preset.txt", ["vctrl"])
    return values, time, waves["vctrl"]


def preset_figures(values, time, vctrl, vdd):
    final = values["level_final"]
    settle = pump_measure.settling_time(time, vctrl, PRESET_AT, final, PRESET_SETTLED * final)
    return {"preset_level_pct": 100 * final / vdd,
            "preset_error_at_wait_mv": (values["level_at_wait"] - final) / 1e-3,
            "preset_settle_ns": settle / 1e-9}


def main():
    folder = spice.run_folder()
    vdd = spice.corner_value("vdd")

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        by_band = {band: pool.submit(currents, folder, band) for band in BANDS}
        idle_by_band = {band: pool.submit(idle, folder, band) for band in IDLE_BANDS}
        pulses = {(key, band): pool.submit(pulsed, folder, key, vdd, band) for key in LEVELS for band in OFFSET_BANDS}
        steps = {key: pool.submit(step, folder, key, vdd) for key in LEVELS}
        presetting = pool.submit(preset, folder)
        windows = pool.submit(window, folder)

        by_band = {band: job.result() for band, job in by_band.items()}
        figures = static_figures(by_band, {band: job.result() for band, job in idle_by_band.items()})
        for (key, band), job in pulses.items():
            up, down = by_band[band][key]
            figures.update(pulsed_figures(job.result(), vdd, key, band, (up + down) / 2))
        for key, job in steps.items():
            time, waves = job.result()
            figures.update(step_figures(time, waves, vdd, key))
        figures.update(preset_figures(*presetting.result(), vdd))
        figures.update(window_figures(windows.result(), vdd))

    for key in LEVELS:
        figures[f"pulse_offset_ps_at_{key}"] = pump_measure.worst_magnitude(
            figures[f"pulse_offset_ps_band{band}_at_{key}"] for band in OFFSET_BANDS)
    figures["pulse_offset_ps"] = pump_measure.worst_magnitude(figures[f"pulse_offset_ps_at_{key}"] for key in LEVELS)
    for label in ("vbuf", "servo"):
        figures[f"{label}_overshoot_pct"] = max(figures[f"{label}_overshoot_pct_at_{key}"] for key in LEVELS)
        figures[f"{label}_settle_ns"] = max(figures[f"{label}_settle_ns_at_{key}"] for key in LEVELS)
    spice.print_figures(figures)


if __name__ == "__main__":
    spice.run_bench(main, "pump")
