import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gelid_quad import measure, mismatch, model, pfd_measure, pump, spice  # noqa: E402
from gelid_quad import quadrature_measure as qm  # noqa: E402
from gelid_quad.measure import MeasurementError  # noqa: E402
from gelid_quad.parameters import ParameterError, Parameters  # noqa: E402
from gelid_quad.spice import SimulationError  # noqa: E402

DECK = ROOT / "benches" / "quadrature.sp"
OP_DECK = ROOT / "benches" / "quadrature_op.sp"
PARENTS = ("gq_delay_stage", "gq_pfd", "gq_charge_pump")
KIT_BUFFER = "BUFx2_ASAP7_75t_R"
NOMINAL = 0  # the seed without mismatch
SEEDS = range(1, 31)
FULL_FREQUENCY = 3.2e9  # every seed
REPEAT_FREQUENCY = 5.0e9  # the worst seeds again
REPEATED = 5
BRACKET = 3e-12  # D either side of the nominal zero-charge point; five stages of 0.5 ps sigma give a seed's D 1.1 ps
NOMINAL_POINTS = (-1, 0, 1)  # brackets from the model's lock point, for the circuit without mismatch
SEED_POINTS = (-1, 1)  # brackets from the nominal zero-charge point
EXTRA_RUNS = 2  # runs a seed may add while its charges keep one sign
REACH = 4  # brackets, the farthest an added run may lie beyond the runs so far
FIRST = 0.5e-9  # first clock edge
SETTLE = 3e-9  # the line and bias settle after the first edge before the measured cycles
CYCLES = 9  # three blocks for the pump's charge tail
SETTLED_CHARGE = 0.5e-18  # C, about 0.03 ps of phi; the cycles' integrals scatter by up to 0.25 aC at 5 GHz
LARGEST_TAIL = 10e-18  # C, about 0.5 ps of phi, the most the charge's tail may add to its mean
STEPS_PER_CYCLE = 160
FINE_STEPS = (1e-12, 0.5e-12)  # largest steps for a deck that stalls on its time step
DRIFT_LIMIT = 0.1e-12  # change of phi or a spacing from the first half of the cycles to the second
WORKERS = 6
WAVES = ("tap0", "tap4", "out0", "out90", "out180", "out270", "up", "upb", "dn", "dnb", "ictrl", "vbuf")
START_NODES = ("vbn", "vbp", "cp_bias", "vbuf", "mux_p", "mux_n")
START_PREFIXES = ("xcp.", "xbias.", "xmux.")
PS = 1e-12


class QuadratureError(RuntimeError):
    pass


# SET-UP
def lock_band(corner, frequency, vdd):
    """Band, lock vctrl and Kdl of the model's sequence on the committed parameter set of the corner."""
    path = ROOT / "tests" / "cases" / f"model_parameters_{corner}.json"
    try:
        parameters = Parameters.from_json(path)
        if abs(parameters.vdd - vdd) > 1e-6:
            raise QuadratureError(f"{path.name} was taken at {parameters.vdd} V, the corner is at {vdd} V")
        band, vctrl = model.lock_band(parameters, frequency)
        points = np.asarray(parameters.vctrl, dtype=float)
        kdl = model.line_gain(points, model.delay_table(parameters, frequency)[band], vctrl)
    except (ParameterError, model.ModelError) as error:
        raise QuadratureError(f"no lock band at {frequency / 1e9:.1f} GHz: {error}") from error
    return band, vctrl, kdl


def parent_includes():
    listed = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    return [f".include {ROOT / 'spice' / f'{parent}.sp'}" for parent in PARENTS if f"/{parent}.sp" not in listed]


def write_copies(folder):
    """One file of cell copies a seed, and a line on the draws."""
    library = mismatch.library_texts(os.environ["SIGNOFF_NETLIST"], PARENTS, ROOT)
    deck = DECK.read_text()
    (folder / "cells").mkdir(parents=True, exist_ok=True)
    files, normalised, devices = {}, [], set()
    for seed in (NOMINAL, *SEEDS):
        files[seed] = folder / "cells" / f"seed{seed:02d}.sp"
        draws = mismatch.write(files[seed], deck, library, seed)
        devices.add(len(draws))
        if seed != NOMINAL:
            normalised += [shift / spread for _, _, spread, shift in draws]
    if len(devices) != 1:
        raise QuadratureError(f"the seeds' copies hold different device counts: {sorted(devices)}")
    normalised = np.array(normalised)
    print(f"cell copies: {devices.pop()} devices a seed, each with its own delvtrand; over seeds "
          f"{SEEDS[0]} to {SEEDS[-1]} the draws over their sigma have mean {normalised.mean():+.4f} "
          f"and rms {np.sqrt(np.mean(normalised ** 2)):.4f}")
    return files


def top_deck(title, copies, params, body, options="", start=""):
    return "\n".join([
        f"* {title}",
        spice.corner_includes(),
        *parent_includes(),
        ".include kit_cells.sp",
        f".include {copies}",
        f".options {options}" if options else "",
        ".param " + " ".join(f"{name}={value:.6g}" if isinstance(value, float) else f"{name}={value}"
                             for name, value in params.items()),
        start,
        f".include {body}",
        ".end",
    ]) + "\n"


def band_bits(band):
    return {f"b{bit}": band >> bit & 1 for bit in (2, 1, 0)}


# ONE RUN
def start_values(point, copies, band, level):
    """.ic lines of the pump, bias and mux nodes at their operating point with the seed's mismatch.

    The pump's servo needs tens of nanoseconds to settle from zero, and it settles to
    a level set by the seed's own offsets, so it starts there.
    """
    params = {"level": level, **band_bits(band)}
    failures = []
    for solver in (pump.SHUNT,) + pump.SOLVER_OPTIONS:
        try:
            values = spice.run(point, "op", top_deck("quadrature bench, pump and bias operating point", copies,
                                                    params, OP_DECK, f"itl1=500 itl2=200 {solver}"), ["iforce"])
            break
        except SimulationError as error:
            failures.append(f"[{solver}] {error}")
    else:
        raise SimulationError("no operating point of the pump and bias with any solver option: " + "; ".join(failures))
    nodes = {name: value for name, value in values.items()
             if name.startswith(START_PREFIXES) or name in START_NODES}
    if "xcp.up_gate" not in nodes:
        raise SimulationError(f"{point}: no pump node voltages printed")
    return "\n".join(f".ic v({name})={value:.6f}" for name, value in sorted(nodes.items()))


def simulate(point, copies, band, level, period):
    start = start_values(point, copies, band, level)
    stop = FIRST + SETTLE + (CYCLES + 2.5) * period
    largest = period / STEPS_PER_CYCLE
    steps = [largest] + [step for step in FINE_STEPS if step < largest]
    for attempt, step in enumerate(steps):
        name = "quadrature" if attempt == 0 else f"quadrature_fine{step / 1e-15:.0f}fs"
        params = {"period": period, "first": FIRST, "level": level, **band_bits(band), "stop": stop, "largest": step}
        (point / "quadrature.txt").unlink(missing_ok=True)
        try:
            spice.run(point, name, top_deck(f"quadrature bench at {level:.5f} V", copies, params, DECK, start=start))
        except SimulationError:
            if not spice.stalled(point, name) or attempt == len(steps) - 1:
                raise
            continue
        return spice.read_wrdata(point / "quadrature.txt", WAVES, stop, step)
    raise SimulationError(f"{point}: no run")


def run_point(folder, copies, seed, frequency, band, level, vdd):
    point = folder / f"{frequency / 1e9:.1f}GHz" / f"seed{seed:02d}" / f"v{level:.5f}"
    point.mkdir(parents=True, exist_ok=True)
    spice.kit_cells(point, [KIT_BUFFER])
    time, waves = simulate(point, copies, band, level, 1 / frequency)
    try:
        return measured(time, waves, 1 / frequency, vdd, level)
    except MeasurementError as error:
        kind = qm.Unsettled if isinstance(error, qm.Unsettled) else MeasurementError
        raise kind(f"seed {seed} at {frequency / 1e9:.1f} GHz and {level:.5f} V: {error}") from error


def measured(time, waves, period, vdd, level):
    """The run's figures over CYCLES cycles from the first tap0 rise after the settling time."""
    half = vdd / 2
    ref = measure.edges(time, waves["tap0"], half)
    ref = ref[ref >= FIRST + SETTLE][:CYCLES + 1]
    if ref.size < CYCLES + 1:
        raise MeasurementError(f"tap0 rises {ref.size} times after the settling time, {CYCLES + 1} are needed")
    errors = qm.static_errors(ref[:CYCLES], measure.edges(time, waves["tap4"], half), period)
    # The pump's mirror nodes still settle, with a time constant near 1.7 ns at tt, when the line's
    # edges have long done so, and their tail would move the zero-charge point by a few tenths
    # of a picosecond. The charge a cycle is therefore taken where its geometric tail ends.
    windows = ref - period / 2
    vbuf = [measure.average(time, waves["vbuf"], start, stop) for start, stop in zip(windows[:-1], windows[1:])]
    swing = f"vbuf's cycle means span {(max(vbuf) - min(vbuf)) / 1e-3:.2f} mV"
    try:
        charge, tail = qm.settled_charge(pfd_measure.charge_per_cycle(time, waves["ictrl"], windows),
                                         SETTLED_CHARGE, LARGEST_TAIL)
    except qm.Unsettled as error:
        raise qm.Unsettled(f"{error}, {swing}") from error
    up = pfd_measure.steering_intervals(time, waves["up"], waves["upb"])
    dn = pfd_measure.steering_intervals(time, waves["dn"], waves["dnb"])
    nets = pfd_measure.cycle_net_widths(up, dn, ref[:CYCLES])
    rises = [measure.edges(time, waves[name], half) for name in qm.OUTPUTS]
    falls = [measure.edges(time, waves[name], half, rising=False) for name in qm.OUTPUTS]
    rises = [edges[edges >= ref[0]] for edges in rises]
    spacings = qm.cycle_spacings(rises, period, CYCLES)
    drift = max(qm.halves_drift(errors), qm.halves_drift(spacings))
    if drift > DRIFT_LIMIT:
        raise MeasurementError(f"phi or a spacing moves {drift / PS:.3f} ps from the first half of the cycles "
                               f"to the second, more than {DRIFT_LIMIT / PS:.2f} ps")
    return {"level": level, "charge": charge, "tail": tail, "vbuf_span": max(vbuf) - min(vbuf),
            "phi": float(np.mean(errors)),
            "net": float(np.mean(nets)), "spacing_errors": qm.spacing_errors(spacings, period),
            "duties": np.array([qm.duty(rise, fall, CYCLES) for rise, fall in zip(rises, falls)]), "drift": drift}


# SEEDS
def runs_to_zero(pool, run, levels_of):
    """Runs at each key's levels, with a run added for a key while its charges keep one sign.

    A key is a (frequency, seed) pair. All runs of a round go to the pool together. A key
    whose pump does not settle in a run takes no more runs, and its reason is returned.
    """
    runs = {key: [] for key in levels_of}
    unsettled = {}
    pending = dict(levels_of)
    for round_number in range(EXTRA_RUNS + 1):
        jobs = {(key, level): pool.submit(run, key, level) for key, levels in pending.items() for level in levels}
        for (key, _), job in jobs.items():
            try:
                runs[key].append(job.result())
            except qm.Unsettled as error:
                print(f"unsettled: {error}", flush=True)
                unsettled.setdefault(key, str(error))
        pending = {}
        for key in levels_of:
            if key in unsettled:
                continue
            runs[key].sort(key=lambda result: result["level"])
            levels = [result["level"] for result in runs[key]]
            charges = [result["charge"] for result in runs[key]]
            try:
                qm.zero_charge(levels, charges)
            except MeasurementError as error:
                if round_number == EXTRA_RUNS:
                    raise MeasurementError(f"seed {key[1]} at {key[0] / 1e9:.1f} GHz: {error} after "
                                           f"{len(levels)} runs") from error
                reach = REACH * float(np.min(np.diff(levels)))
                pending[key] = [qm.next_level(levels, charges, reach)]
        if pending:
            print(f"charges keep one sign, one more run: "
                  f"{', '.join(f'seed {seed} at {frequency / 1e9:.1f} GHz' for frequency, seed in pending)}", flush=True)
        else:
            break
    return {key: value for key, value in runs.items() if key not in unsettled}, unsettled


FIELDS = ("level", "charge", "phi", "net", "spacing_errors", "duties")


def at_zero(seed, frequency, runs):
    """A seed's figures at the vctrl where the pump's net charge is zero, between its bracketing runs."""
    levels = [result["level"] for result in runs]
    index, weight = qm.zero_charge(levels, [result["charge"] for result in runs])
    figures = qm.interpolated({name: runs[index][name] for name in FIELDS},
                              {name: runs[index + 1][name] for name in FIELDS}, weight)
    offset, gain = qm.pfd_offset([result["phi"] for result in runs], [result["net"] for result in runs])
    return {"seed": seed, "frequency": frequency, "vctrl": float(figures["level"]), "phi": float(figures["phi"]),
            "spacing_errors": figures["spacing_errors"], "duties": figures["duties"], "pfd_offset": offset,
            "pfd_gain": gain, "runs": len(runs), "drift": max(result["drift"] for result in runs)}


def describe(result):
    errors = " ".join(f"{value / PS:+.3f}" for value in result["spacing_errors"])
    duties = " ".join(f"{100 * value:.2f}" for value in result["duties"])
    return (f"seed {result['seed']:02d}, {result['frequency'] / 1e9:.1f} GHz: vctrl {result['vctrl']:.5f} V "
            f"({result['runs']} runs), spacing errors {errors} ps, phi {result['phi'] / PS:+.3f} ps, "
            f"PFD offset {result['pfd_offset'] / PS:+.3f} ps, duties {duties} %")


def nominal_bracket(frequency, band, vctrl, kdl, runs):
    """The nominal figures and the seeds' bracket in volts, from the runs without mismatch."""
    result = at_zero(NOMINAL, frequency, runs)
    levels = [run["level"] for run in runs]
    slope = (runs[-1]["phi"] - runs[0]["phi"]) / (levels[-1] - levels[0])
    if not slope < 0:
        raise MeasurementError(f"D does not fall as vctrl rises at {frequency / 1e9:.1f} GHz (slope {slope:.3g} s/V)")
    # The seeds' figures come from the straight line between their two bracketing runs, and
    # the nominal runs show how far the inner ones lie off that line.
    bend = qm.linearity(levels, [np.concatenate(([run["phi"]], run["spacing_errors"])) for run in runs])
    bend_duty = qm.linearity(levels, [run["duties"] for run in runs])
    charges = " ".join(f"{run['charge'] / 1e-18:+.2f}" for run in runs)
    volts = " ".join(f"{level:.5f}" for level in levels)
    print(f"nominal at {frequency / 1e9:.1f} GHz: band {band}, model lock point {vctrl:.5f} V with Kdl "
          f"{kdl / PS * 1e-3:.3f} ps/mV, zero charge at {result['vctrl']:.5f} V with Kdl "
          f"{-slope / PS * 1e-3:.3f} ps/mV; charges {charges} aC a cycle at {volts} V; the inner runs lie "
          f"{bend / PS:.4f} ps (phi, spacings) and {100 * bend_duty:.4f}% (duties) off the straight line "
          "through the outer two")
    return result, BRACKET / -slope


def main():
    folder = spice.run_folder()
    vdd = spice.corner_value("vdd")
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise QuadratureError("SIGNOFF_CORNER is not set")
    if not DECK.is_file() or not OP_DECK.is_file():
        raise FileNotFoundError(DECK if not DECK.is_file() else OP_DECK)
    copies = write_copies(folder)
    frequencies = (FULL_FREQUENCY, REPEAT_FREQUENCY)
    bands = {}
    for frequency in frequencies:
        bands[frequency] = lock_band(corner, frequency, vdd)
        band, vctrl, _ = bands[frequency]
        print(f"band {band} at {frequency / 1e9:.1f} GHz, where the model's sequence locks on the {corner} "
              f"parameter set (lock point {vctrl:.5f} V)")

    print("Each seed runs at vctrl levels on either side of the point where the pump's net charge a cycle is "
          "zero, and its figures are read on the straight line between the two runs that bracket that point. "
          "phi is tap4's rise less tap0's less T at the PFD inputs. The PFD offset is the static error at which "
          "up and dn steer the pump for equal times, on the straight line through the seed's runs; phi less the "
          "PFD offset is the pump's part (its current mismatch over the reset overlap and its switches' charge).")
    count = {"transients": 0}

    def run(key, level):
        frequency, seed = key
        count["transients"] += 1
        result = run_point(folder, copies[seed], seed, frequency, bands[frequency][0], level, vdd)
        print(f"run: seed {seed:02d}, {frequency / 1e9:.1f} GHz, {level:.5f} V: charge {result['charge'] / 1e-18:+.3f} aC "
              f"a cycle ({result['tail'] / 1e-18:+.3f} aC beyond the mean of the cycles), phi "
              f"{result['phi'] / PS:+.3f} ps, up less dn {result['net'] / PS:+.3f} ps, vbuf's cycle means span "
              f"{result['vbuf_span'] / 1e-3:.2f} mV", flush=True)
        return result

    pool = ThreadPoolExecutor(max_workers=WORKERS)
    try:
        # NOMINAL ZERO-CHARGE POINTS
        levels = {(frequency, NOMINAL): [bands[frequency][1] + k * BRACKET / bands[frequency][2]
                                         for k in NOMINAL_POINTS] for frequency in frequencies}
        runs, unsettled = runs_to_zero(pool, run, levels)
        if unsettled:
            raise QuadratureError("the circuit without mismatch does not settle: " + "; ".join(unsettled.values()))
        nominals = {frequency: nominal_bracket(frequency, *bands[frequency], runs[frequency, NOMINAL])
                    for frequency in frequencies}

        # SEEDS
        # Every seed at 3.2 GHz, then the worst of them again at 5.0 GHz.
        # A seed whose pump does not settle has no zero-charge point, and it is listed, never left out
        # silently; the worst seeds at 5.0 GHz are taken from those that settled.
        results, failed = {}, {}
        for frequency in frequencies:
            if frequency == FULL_FREQUENCY:
                seeds = list(SEEDS)
            else:
                seeds = qm.worst_seeds(results[FULL_FREQUENCY], REPEATED)
            centre, step = nominals[frequency][0]["vctrl"], nominals[frequency][1]
            runs, unsettled = runs_to_zero(pool, run, {(frequency, seed): [centre + k * step for k in SEED_POINTS]
                                                       for seed in seeds})
            failed.update(unsettled)
            results[frequency] = [at_zero(seed, frequency, runs[frequency, seed]) for seed in seeds
                                  if (frequency, seed) in runs]
    finally:
        pool.shutdown(wait=True, cancel_futures=True)
    report({frequency: nominal[0] for frequency, nominal in nominals.items()}, results, failed, count["transients"])


def report(nominals, results, failed, transients):
    for result in nominals.values():
        print(f"nominal: {describe(result)}")
    for frequency in results:
        for result in sorted(results[frequency], key=lambda result: result["seed"]):
            print(describe(result))

    every = [result for frequency in results for result in results[frequency]]
    worst, index = qm.worst_spacing(every)
    share, rest = qm.phi_split(worst["spacing_errors"], worst["phi"])
    print(f"worst spacing: seed {worst['seed']:02d} at {worst['frequency'] / 1e9:.1f} GHz, {qm.SPACINGS[index]} "
          f"{worst['spacing_errors'][index] / PS:+.3f} ps, of which phi gives {share[index] / PS:+.3f} ps "
          f"(phi {worst['phi'] / PS:+.3f} ps, PFD offset {worst['pfd_offset'] / PS:+.3f} ps) and the line and "
          f"buffers {rest[index] / PS:+.3f} ps")
    spreads = [qm.duty_spread(result["duties"]) for result in every]
    widest = every[int(np.argmax(spreads))]
    print(f"widest duty spread: seed {widest['seed']:02d} at {widest['frequency'] / 1e9:.1f} GHz")
    ranked = qm.worst_seeds(results[FULL_FREQUENCY], REPEATED)
    print(f"worst seeds at {FULL_FREQUENCY / 1e9:.1f} GHz: {' '.join(f'{seed:02d}' for seed in ranked)}")

    if failed:
        for frequency, seed in sorted(failed):
            print(f"seed {seed:02d}, {frequency / 1e9:.1f} GHz: the pump does not settle")
        print(f"over the {len(every)} seed runs whose pump settled, not a figure: worst spacing error "
              f"{max(np.max(np.abs(result['spacing_errors'])) for result in every) / PS:.3f} ps, widest duty "
              f"spread {100 * max(spreads):.3f}%, after {transients} transients")
        raise QuadratureError(f"{len(failed)} seed runs have no zero-charge point, since the pump's charge a cycle "
                              f"does not settle: {', '.join(f'seed {seed} at {frequency / 1e9:.1f} GHz' for frequency, seed in sorted(failed))}")
    figures = {
        "spacing_error_ps": max(np.max(np.abs(result["spacing_errors"])) for result in every) / PS,
        "duty_spread_pct": 100 * max(spreads),
        "systematic_spacing_error_ps": max(np.max(np.abs(result["spacing_errors"])) for result in nominals.values())
        / PS,
        "phi_worst_ps": max((result["phi"] for result in every), key=abs) / PS,
        "pfd_offset_worst_ps": max((result["pfd_offset"] for result in every), key=abs) / PS,
        "seeds": len(results[FULL_FREQUENCY]),
        "transients": transients,
    }
    spice.print_figures(figures)


if __name__ == "__main__":
    spice.run_bench(main, "quadrature", QuadratureError, mismatch.MismatchError)
