import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gelid_quad import measure, pump_measure, spice  # noqa: E402

PS = 1e-12
PERIOD = 250 * PS
RAMP = 20 * PS
OVERLAP = 40 * PS  # reset pulse of the PFD in lock
CYCLES = 8
SETTLE = 0.5e-9
STEP = 0.01  # vctrl step for the settling check, share of VDD
STEP_AT = 20e-9
STEP_RAMP = 1e-9  # near the fastest vctrl slew in acquisition
STEP_STOP = 1e-6  # the servo is slowest at ss and 0.2 VDD
STEP_FINAL = 50e-9  # averaged at the end for the final level
SETTLED = 0.1  # settling band, share of the step

LEVELS = {"02": 0.2, "05": 0.5, "08": 0.8}
MISMATCH_BAND = 3
SWEEP_LOW = 0.15
SWEEP_HIGH = 0.85
SWEEP_POINTS = 71

KIT = ["BUFx2_ASAP7_75t_R"]
WORKERS = 2


def header(title, vdd, vctrl_source, force="0"):
    return f"""{title}
{spice.corner_includes()}
.include {ROOT / "spice" / "gq_charge_pump.sp"}
.include kit_cells.sp

* The servo loop needs more Newton iterations than the default to find its
* operating point at ff and -40 C.
.options itl1=500 itl2=200

* SUPPLIES
Vdd vdd 0 {vdd}
Vpump vdd_pump 0 {vdd}
Vforce vctrl {force} {vctrl_source}

* REPLICA BIAS
Xbias vctrl vdd vbn vbp cp_bias vdd 0 gq_replica_bias

* PUMP
Xpump up upb dn dnb en band2 band1 band0 vctrl vbuf cp_bias vdd_pump 0 gq_charge_pump
"""


def drivers(sources):
    """Kit buffers between each source and its pump input, where the PFD would be."""
    lines = ["* SWITCH DRIVERS"]
    for name, source in sources.items():
        lines.append(f"V{name}_source {name}_source 0 {source}")
        lines.append(f"X{name}_buffer 0 vdd {name}_source {name} BUFx2_ASAP7_75t_R")
    return "\n".join(lines)


def band_sources(band, vdd):
    return "\n".join(f"Vband{bit} band{bit} 0 {vdd * ((band >> bit) & 1)}" for bit in (2, 1, 0))


def pwl(points):
    return "PWL(" + " ".join(f"{time:.6e} {value:.6g}" for time, value in points) + ")"


# STATIC CURRENTS AND VBUF

# Every static state is a point of one DC sweep, and the inputs ramp between
# neighbouring points. Each point then starts from the last solution, because
# separate operating points of the pump fail to converge now and then at ff.
STATES = [(band, key, label) for key in LEVELS for band in range(8) for label in ("up", "dn", "idle")]
DISABLED = len(STATES) + 1
SWEEP_START = DISABLED + 1
SWEEP_STOP = SWEEP_START + SWEEP_POINTS - 1
SWEEP_STEP = 0.1
HOLD = 0.3  # each level holds this far either side of its point, then ramps


def sweep_pwl(levels):
    """Table of the sweep variable: levels[k] held around point k, ramped between."""
    points = []
    for k, level in enumerate(levels):
        points += [(k - HOLD, level), (k + HOLD, level)]
    return "V = pwl(v(sweep), " + ", ".join(f"{x:g}, {y:.6g}" for x, y in points) + ")"


def static_deck(vdd):
    # Point 0 repeats the first state, then the states, the pump off, and the vbuf sweep.
    rows = [STATES[0]] + STATES
    state = {"up": [], "dn": [], "en": [], "vctrl": [], 2: [], 1: [], 0: []}
    for band, key, label in rows:
        state["up"].append(vdd if label == "up" else 0.0)
        state["dn"].append(vdd if label == "dn" else 0.0)
        state["en"].append(vdd)
        state["vctrl"].append(LEVELS[key] * vdd)
        for bit in (2, 1, 0):
            state[bit].append(vdd * ((band >> bit) & 1))

    # Pump off with up held high.
    for name, value in (("up", vdd), ("dn", 0.0), ("en", 0.0), ("vctrl", 0.5 * vdd)):
        state[name].append(value)
    for bit in (2, 1, 0):
        state[bit].append(vdd * ((MISMATCH_BAND >> bit) & 1))

    # vbuf sweep with both currents parked on vbuf.
    for point in range(SWEEP_POINTS):
        fraction = SWEEP_LOW + (SWEEP_HIGH - SWEEP_LOW) * point / (SWEEP_POINTS - 1)
        for name, value in (("up", 0.0), ("dn", 0.0), ("en", vdd), ("vctrl", fraction * vdd)):
            state[name].append(value)
        for bit in (2, 1, 0):
            state[bit].append(vdd * ((MISMATCH_BAND >> bit) & 1))

    complement = {name: [vdd - level for level in state[name]] for name in ("up", "dn")}
    # At DC a kit buffer only passes its rail, and in the ramps its gain stalls the
    # solver, so this sweep drives the gates directly. The pulsed decks use the buffers.
    inputs = {
        "up": state["up"], "upb": complement["up"], "dn": state["dn"], "dnb": complement["dn"],
        "en": state["en"], "band2": state[2], "band1": state[1], "band0": state[0],
    }
    lines = [
        "* SWEEP",
        "Vsweep sweep 0 dc 0",
        f"Bforce force 0 {sweep_pwl(state['vctrl'])}",
        *(f"B{name} {name} 0 {sweep_pwl(levels)}" for name, levels in inputs.items()),
        ".control",
        f"dc vsweep 0 {SWEEP_STOP} {SWEEP_STEP}",
    ]
    for point, (band, key, label) in enumerate(STATES, start=1):
        lines.append(f"meas dc {label}_{band}_{key} find i(vforce) at={point}")
    lines += [
        f"meas dc disabled find i(vforce) at={DISABLED}",
        "let vbuf_offset = abs(v(vbuf) - v(vctrl))",
        f"meas dc vbuf_error max vbuf_offset from={SWEEP_START} to={SWEEP_STOP}",
        ".endc",
    ]
    return "\n".join([
        header("* pump static currents and vbuf tracking", vdd, "0", force="force"),
        *lines,
        ".end",
    ]) + "\n"


STATIC_NAMES = [f"{label}_{band}_{key}" for band, key, label in STATES]


def static_figures(values):
    figures = {}
    worst_band = 0.0
    for band in range(8):
        for key in LEVELS:
            up = values[f"up_{band}_{key}"]
            down = -values[f"dn_{band}_{key}"]
            if up <= 0 or down <= 0:
                raise spice.SimulationError(f"band {band} at {key}: up {up:.3e} A, down {down:.3e} A")
            mismatch = abs(up - down) / ((up + down) / 2) * 100
            worst_band = max(worst_band, mismatch)
            if band == MISMATCH_BAND:
                figures[f"mismatch_pct_at_{key}"] = mismatch
                figures[f"iup_ua_at_{key}"] = up / 1e-6
                figures[f"idn_ua_at_{key}"] = down / 1e-6
            if key == "05":
                figures[f"icp_band{band}_ua"] = (up + down) / 2 / 1e-6
    figures["mismatch_pct"] = max(figures[f"mismatch_pct_at_{key}"] for key in LEVELS)
    figures["mismatch_all_bands_pct"] = worst_band
    figures["icp_ua"] = figures[f"icp_band{MISMATCH_BAND}_ua"]
    figures["band_ratio"] = figures["icp_band0_ua"] / figures["icp_band7_ua"]
    figures["idle_na"] = max(abs(values[f"idle_{band}_{key}"]) for band in range(8) for key in LEVELS) / 1e-9
    figures["disabled_na"] = abs(values["disabled"]) / 1e-9
    figures["vbuf_error_mv"] = values["vbuf_error"] / 1e-3
    return figures


# PULSES AND STEP

def pulse_train(starts, vdd, invert=False):
    """CYCLES pulses of width OVERLAP from each start, one every PERIOD."""
    low, high = (vdd, 0.0) if invert else (0.0, vdd)
    points = [(0.0, low)]
    for start in starts:
        for cycle in range(CYCLES):
            rise = start + cycle * PERIOD
            points += [(rise, low), (rise + RAMP, high), (rise + RAMP + OVERLAP, high),
                       (rise + 2 * RAMP + OVERLAP, low)]
    return pwl(points)


def pulsed_deck(vdd, level):
    # Three windows of CYCLES each: up and dn together as in lock, up alone, dn alone.
    windows = {"both": SETTLE, "up": SETTLE + CYCLES * PERIOD, "dn": SETTLE + 2 * CYCLES * PERIOD}
    stop = SETTLE + 3 * CYCLES * PERIOD
    sources = {
        "up": pulse_train([windows["both"], windows["up"]], vdd),
        "upb": pulse_train([windows["both"], windows["up"]], vdd, invert=True),
        "dn": pulse_train([windows["both"], windows["dn"]], vdd),
        "dnb": pulse_train([windows["both"], windows["dn"]], vdd, invert=True),
        "en": f"dc {vdd}",
    }
    lines = [".options method=trap", f".tran 0.5p {stop:.6e} 0 1p", ".control", "run"]
    for name, start in windows.items():
        # The first cycle of each window is left out, where the servo sees the new pattern.
        lines.append(f"meas tran charge_{name} integ i(vforce) from={start + PERIOD:.6e} "
                     f"to={start + CYCLES * PERIOD:.6e}")
    lines.append(f"meas tran supply_current avg i(vpump) from={windows['both'] + PERIOD:.6e} "
                 f"to={windows['up']:.6e}")
    lines += [".endc", ".end"]
    return "\n".join([
        header(f"* pump pulsed at 4 GHz, vctrl at {level} VDD", vdd, level * vdd),
        drivers(sources),
        band_sources(MISMATCH_BAND, vdd),
        *lines,
    ]) + "\n"


PULSED_NAMES = ["charge_both", "charge_up", "charge_dn", "supply_current"]


def pulsed_figures(values, vdd, key, icp):
    cycles = CYCLES - 1
    charge = {name: values[f"charge_{name}"] / cycles for name in ("both", "up", "dn")}
    if charge["up"] <= 0 or charge["dn"] >= 0:
        raise spice.SimulationError(f"pulsed charges at {key} have the wrong sign: {charge}")
    figures = {
        f"pulse_up_fc_at_{key}": charge["up"] / 1e-15,
        f"pulse_dn_fc_at_{key}": -charge["dn"] / 1e-15,
        # Net charge per cycle with equal up and dn pulses, in picoseconds of Icp.
        f"pulse_offset_ps_at_{key}": charge["both"] / icp / PS,
    }
    if key == "05":
        figures["power_uw"] = -values["supply_current"] * vdd / 1e-6
    return figures


# VCTRL STEP

STEP_WAVES = ["vctrl", "vbuf", "replica"]


def step_deck(vdd, level):
    low, high = level * vdd, (level + STEP) * vdd
    vctrl = pwl([(0.0, low), (STEP_AT, low), (STEP_AT + STEP_RAMP, high)])
    sources = {"up": "dc 0", "upb": f"dc {vdd}", "dn": "dc 0", "dnb": f"dc {vdd}", "en": f"dc {vdd}"}
    return "\n".join([
        header(f"* pump servo and follower after a vctrl step at {level} VDD", vdd, vctrl),
        drivers(sources),
        band_sources(MISMATCH_BAND, vdd),
        ".options method=trap",
        f".tran 10p {STEP_STOP:.6e} 0 200p",
        ".control",
        "run",
        "wrdata step.txt v(vctrl) v(vbuf) v(xpump.replica)",
        ".endc",
        ".end",
    ]) + "\n"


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


def simulate(folder, name, text, measures=(), waves=None):
    folder.mkdir(parents=True, exist_ok=True)
    spice.kit_cells(folder, KIT)
    values = spice.run(folder, name, text, measures)
    if waves is None:
        return values
    return spice.read_wrdata(folder / "step.txt", waves)


def main():
    folder = spice.run_folder()
    vdd = spice.corner_value("vdd")

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        static = pool.submit(simulate, folder / "static", "static", static_deck(vdd),
                             STATIC_NAMES + ["disabled", "vbuf_error"])
        pulsed = {key: pool.submit(simulate, folder / f"pulsed_{key}", "pulsed", pulsed_deck(vdd, level),
                                   PULSED_NAMES)
                  for key, level in LEVELS.items()}
        steps = {key: pool.submit(simulate, folder / f"step_{key}", "step", step_deck(vdd, level),
                                  waves=STEP_WAVES)
                 for key, level in LEVELS.items()}
        figures = static_figures(static.result())
        for key, job in pulsed.items():
            icp = (figures[f"iup_ua_at_{key}"] + figures[f"idn_ua_at_{key}"]) / 2 * 1e-6
            figures.update(pulsed_figures(job.result(), vdd, key, icp))
        for key, job in steps.items():
            time, waves = job.result()
            figures.update(step_figures(time, waves, vdd, key))

    figures["pulse_offset_ps"] = max((figures[f"pulse_offset_ps_at_{key}"] for key in LEVELS), key=abs)
    for label in ("vbuf", "servo"):
        figures[f"{label}_overshoot_pct"] = max(figures[f"{label}_overshoot_pct_at_{key}"] for key in LEVELS)
        figures[f"{label}_settle_ns"] = max(figures[f"{label}_settle_ns_at_{key}"] for key in LEVELS)
    spice.print_figures(figures)


if __name__ == "__main__":
    spice.run_bench(main, "pump")
