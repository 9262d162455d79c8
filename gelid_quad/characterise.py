import math
import os
import re
import resource
import threading
import time as clock
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import characterise_measure as cm
from . import curves, decks, duty_measure, measure
from .measure import MeasurementError
from .parameters import BANDS, FREQUENCIES, NoiseSource, Parameters
from .pump import SHUNT
from .spice import FAILURE_PATTERNS, ROOT, SimulationError, corner_value, run

DECKS = ROOT / "benches" / "model"
PS = 1e-12
NS = 1e-9

# Every band is taken on VCTRL_SHARES of vdd and at the preset level, where the band
# search reads the line. The pump and bias are swept on SWEEP_SHARES and read there.
# At 0.15 VDD apart the curve's slope at lock came out 9% under the closed loop's at tt and
# 24% under at ff, so the points lie half as far apart.
VCTRL_SHARES = (0.2, 0.275, 0.35, 0.425, 0.5, 0.575, 0.65, 0.725, 0.8)
SWEEP_SHARES = tuple(0.2 + 0.05 * k for k in range(13))
PRESET_APART = 0.01  # share of vdd within which the preset level takes the place of a point
# A preset level just under the window's top would leave two points whose delays differ
# by less than the run's accuracy, so the top point then moves this far above the preset.
TOP_GAP = 0.03  # share of vdd
LOCK_MARGIN = 0.03  # the point below the lock point must be slower than the period by this share
LOOP_ROUNDS = 4
LOCK_FREQUENCY = 4e9
PURPOSES = ("model", "loop")
# At 4 ps trap rings on the line input and the run stops. At ff a cold line deck at 0.5 VDD
# in band 0 stalled at the kit buffer during power-up at 2 and 1.25 ps under every option
# set, and ran through at 0.5 ps.
STEPS = (2e-12, 1.25e-12, 0.5e-12)
# Source stepping alone finds the operating points fastest; the other sets are fallbacks
# for the scattered points where it fails, and change how the solver gets there only.
# At ff and -40 C the preset's divider between its two off switches, and the band plates,
# are islands held only by femtoampere leakage, and the operating point failed at one
# point after another (13 minutes for the bias deck). The pump's 10 Gohm shunt on every
# node finds them in seconds and adds under 0.1 nA to any current.
SOLVER_OPTIONS = (f"noopiter gminsteps=0 {SHUNT}", "noopiter gminsteps=0", "itl1=500 itl2=200",
                  "itl1=500 itl2=200 gmin=1e-15", "noopiter")
EDGE = decks.EDGE_S
FIRST_RISE = 50e-12
# A deck holding the line whose operating point fails even so starts from zero under uic
# instead. Its supplies and levels
# ramp over RAMP, and every waveform of its setup is held back by COLD_SETTLE while the
# bias and the band plates settle; the measurements drop that time.
COLD_DECKS = ("line", "dca", "pfd", "noise_line", "noise_head")
# Under uic, noopiter drops the .ic level of a node that only a device's charge holds (vctrl
# went from 0.37 V to 3 mV with a gate loop capacitor), so a cold deck with .ic states runs
# without it.
HELD_COLD_OPTIONS = f"gminsteps=0 {SHUNT}"
RAMP = 100e-12
LOCK_POINT_SHARE = 0.04  # the impulse deck's line must run within this share of T
COLD_SETTLE = 2.5e-9
# A cold deck whose time step stalls at the kit buffer of its clock runs once more with
# this charge tolerance.
TIGHT = "chgtol=1e-16"
# At ff every line deck stalled at 2 and at 1.25 ps before it ran at 0.5 ps, and the two
# stalls cost a quarter of its CPU time, so a deck that has stalled this often at a step
# starts its later runs at the next one.
STALLS_BEFORE_FINER = 2

# LINE
# The line starts from its operating point, so the first segment gets a cycle more to
# settle, and 4.0 GHz comes last, where the bias has had longest, for the loop's lock point.
SEGMENTS = ((5.0e9, 3), (3.2e9, 2), (4.0e9, 2))  # clock frequency and cycles, in this order
MEASURED_EDGES = 2  # last edges of each segment
# The clock runs on after the last segment for its edges to cross the line. A point is
# run after the next faster point of its band, whose D sets the tail, and a tail found
# short is doubled and run again. A flat 0.5 ns tail cost 11% more steps than 0.25 ns.
LINE_TAIL = 0.25e-9
LONGEST_TAIL = 2e-9
TAIL_GROWTH = 1.35  # D at a point over D at the next faster point, at most
HEAD_SHARE = 1.25  # ck_in to tap4 is D and the head stage's D/4
TAIL_MARGIN = 60e-12
TAP_NODES = tuple(f"tap{k}" for k in range(5))
STAGES_IN_D = 4
REACH = 0.9  # a stage output later than this share of the period is not the same edge
PAIRING_LIMIT = 0.2  # share of D by which two measured edges may differ before their pairing is in doubt

# PUMP AND BIAS
PROBE_FREQUENCY = 100e6  # well above the loop bandwidth, far below the servo poles

# DUTY ADJUST
DCA_CODES = (0, 64, 128, 192, 255)
MID_CODE = 128
DCA_SETTLE_CYCLES = 4
DCA_CYCLES_PER_CODE = 2
CODE_CHANGE = 0.3  # share of the period after a rising input edge, while the input is high
SAMPLER_CLOCK = "clock"  # the phase sampler's internal clock node

# PHASE DETECTOR
PFD_SETTLE_CYCLES = 2
PFD_OFFSETS = (0.0, 5 * PS, -5 * PS, 15 * PS, -15 * PS)
PFD_CYCLES_PER_OFFSET = 2
GAIN_SPAN = 16 * PS  # fits the gain over the offsets up to 15 ps as measured at the detector
OFFSET_SPAN = 6 * PS  # and the offset over those up to 5 ps
BLIND_ZONE_SHARE = 0.1  # fb behind ref by this share of the period, where only up should pulse

# DETECTOR AND MUX
DETECTOR_STEP_AT = 2.125 * NS  # midway between clock edges, so the first changed cycle is plain
DETECTOR_AFTER = 8 * NS
DETECTOR_DUTY = 0.53  # out0 and out180 after the step
LEVEL_WINDOW = 1 * NS
MUX_CLOCK_DIVIDE = 8  # the comparator runs on ck_div
MUX_SELECTS = (0b00, 0b11, 0b00)  # to the window's high edge through its divider, and back to duty A
MUX_CYCLES_PER_SELECT = 5
MUX_CHANGE_DELAY = 100e-12  # the logic changes mon_sel this long after its clock edge
DECISION_LEAD = 5e-12  # inputs are read this long before the comparator's clock crosses mid-rail

# COMPARATOR
SEEDS = tuple(range(1, 31))
# Seeds that share a deck ran slower than apart here (four seeds took 75 s against about
# 5 s each alone, and their operating point needed the transient fallback), so each seed
# keeps its own deck.
SEEDS_PER_DECK = 1
SEARCH_SPAN = 160e-3  # first row of inputs either side of zero, narrowed each round
SEARCH_LEVELS = 9
SEARCH_ROUNDS = 3
# Each seed is read over a row about the balance without mismatch, wide enough for several
# sigma and close enough that the kickback leaves the latch near linear between neighbours.
OFFSET_LEVELS = 4
OFFSET_SPACING = 1.5e-3
OFFSET_MOVES = 4
# The clock rises at 50 ps, and the run lasts ck_div's high phase at 3.2 GHz, so that a
# level near the balance, whose latch regenerates slowest, has decided by the end.
COMPARATOR_STOP = 1.35e-9
LATCH_NODES = ("latch_p", "latch_n")
READING_LEVEL = 0.05  # latch difference, share of vdd, at which both chains are read
DECIDED_LEVEL = 0.5  # latch difference, share of vdd, past which the output latch has switched
DECISION_WINDOW = 4 / 5.0e9  # ck_div's high phase at 5.0 GHz, within which a decision counts in use
OVERDRIVE = 1e-3  # least distance from the balance of the levels whose decision time is reported

# NOISE
KICKS = 20  # phases a source, spread evenly over the period
# A line node's kicks take a cycle each, so that each phase's response is read on its
# own. A kick into vbn, vbp or vctrl is felt over several cycles, so their kicks share
# one cycle and give the cycle average alone.
LINE_KICK_CYCLES = KICKS
KICK_CYCLES = 1
KICK_WIDTH = 8e-12
LINE_CHARGE = 0.05e-15
BIAS_CHARGE = 0.2e-15
VCTRL_CHARGE = 0.05e-15
NOISE_SETTLE_CYCLES = 2
# Each impulse deck is split into this many runs side by side, with half the line nodes
# each. As one run it was the last job of the model bench at ff, about 20 minutes alone
# after the line curves.
NOISE_PARTS = 2
RECOVER_TAUS = 2  # bias pole time constants after bias or vctrl kicks, the rest taken as geometric
# A kick into vbn, vbp or vctrl moves every edge still in the line, and the last edge of a line
# block reaches tap5 about 1.5 T after its clock edge. A vbn kick right after a line block moved
# that edge at tap5 by 0.9 ps, as much as the block's own kicks, and it was read as the line
# node's, so a quiet cycle lies between.
LINE_CLEAR_CYCLES = 1
TAPS = 5

RAILS = {"vdd", "vss", "0"}


# RECORDS
@dataclass
class Costs:
    runs: list = field(default_factory=list)
    cold: bool = False  # a deck of the line needed the cold start in this run
    started: float = field(default_factory=clock.monotonic)
    children: float = field(default_factory=lambda: child_seconds())
    stalls: dict = field(default_factory=dict)  # (deck, step): runs whose time step collapsed there
    lock: threading.Lock = field(default_factory=threading.Lock, repr=False, compare=False)

    def stalled(self, deck, step):
        with self.lock:
            self.stalls[deck, step] = self.stalls.get((deck, step), 0) + 1

    def steps(self, deck):
        """STEPS from the first at which the deck has not yet stalled STALLS_BEFORE_FINER times."""
        with self.lock:
            first = next((index for index, step in enumerate(STEPS[:-1])
                          if self.stalls.get((deck, step), 0) < STALLS_BEFORE_FINER), len(STEPS) - 1)
        return STEPS[first:]

    def cpu(self):
        """CPU seconds of the child processes that ended since the start."""
        return child_seconds() - self.children

    def wall(self):
        return clock.monotonic() - self.started

    def add(self, name, seconds):
        self.runs.append((name, seconds))

    def table(self):
        parts = {}
        for name, seconds in self.runs:
            part = name.split("_")[0]
            parts[part] = parts.get(part, 0.0) + seconds
        return parts


def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# NETLISTS
@dataclass
class Device:
    name: str
    kind: str  # "n", "p" or "r"
    drain: str
    gate: str
    source: str
    bulk: str
    line: str


def subckt_text(name):
    """The text of a subcircuit from the corner's cell list or from spice/."""
    paths = []
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if netlist and Path(netlist).is_file():
        text = Path(netlist).read_text()
        paths += [Path(match) for match in re.findall(r'(?im)^\.include\s+"?([^"\s]+)"?', text)]
    paths.append(ROOT / "spice" / f"{name}.sp")
    for path in paths:
        if not path.is_file():
            continue
        block = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\b.*?^\.ends", path.read_text())
        if block:
            return re.sub(r"\n\s*\+", " ", block.group(0))
    raise SimulationError(f"subcircuit {name} not found in the cell list or spice/")


def subckt_ports(text):
    return text.splitlines()[0].split()[2:]


def subckt_elements(text):
    """Transistors and resistors of a subcircuit, and the nodes of its own level."""
    elements, nodes = [], set()
    for raw in text.splitlines()[1:]:
        line = raw.split("$")[0].strip()
        words = line.split()
        if not words or words[0].startswith((".", "*")):
            continue
        kind = words[0][0].lower()
        if kind == "n":
            drain, gate, source, bulk, model = (word.lower() for word in words[1:6])
            polarity = "p" if model.startswith("pmos") else "n"
            elements.append(Device(words[0].lower(), polarity, drain, gate, source, bulk, line))
            nodes.update((drain, gate, source, bulk))
        elif kind == "r":
            elements.append(Device(words[0].lower(), "r", words[1].lower(), "", words[2].lower(), "", line))
            nodes.update((words[1].lower(), words[2].lower()))
        elif kind == "c":
            nodes.update((words[1].lower(), words[2].lower()))
        elif kind == "x":
            nodes.update(word.lower() for word in [word for word in words[1:] if "=" not in word][:-1])
    return elements, nodes


def inner_nodes(text):
    _, nodes = subckt_elements(text)
    ports = {port.lower() for port in subckt_ports(text)}
    return sorted(nodes - ports - RAILS)


def subckt_loads(text, node, skip):
    """Subcircuit names of the instances on a node, except those named in skip."""
    loads = []
    for raw in text.splitlines()[1:]:
        words = raw.split("$")[0].split()
        if words and words[0][0].lower() == "x" and node in (w.lower() for w in words[1:-1]):
            cell = next(word for word in reversed(words[1:]) if "=" not in word).lower()
            if cell not in skip:
                loads.append(cell)
    return sorted(loads)


def check_tap_load():
    """The decks' tap load must hold what a tap of the core carries besides its next stage."""
    core = subckt_text("gq_core")
    deck = (DECKS / "line.sp").read_text()
    block = re.search(r"(?ims)^\.subckt\s+tap_load\b.*?^\.ends", deck)
    if not block:
        raise SimulationError("benches/model/line.sp has no tap_load subcircuit")
    own = subckt_loads(block.group(0), "tap", ())
    wanted = subckt_loads(core, "tap1", ("gq_delay_stage",))
    if own != wanted:
        raise SimulationError(f"the decks' tap load {own} differs from a core tap's {wanted}")


def rising_path(elements, crossings, level, rails):
    """Nodes to kick and devices that conduct on the way to a rising output.

    crossings maps each node that crossed mid-rail before the output did to its direction
    (True for rising) and moment; the output is "out". The walk goes back from the output:
    a rising node is pulled by p devices whose gate is low and a falling one by n devices
    whose gate is high, level(node, moment) giving a voltage as a share of vdd, and by any
    resistor. The far channel terminal of each, unless a rail, is a node of the same stack,
    and its gate, if it crossed mid-rail first, is a node of the path in its own direction.
    Each node keeps the moment of the crossing that it serves, and so does each device.
    """
    nodes = {"out": crossings["out"]}
    devices = []
    pending = ["out"]
    while pending:
        node = pending.pop(0)
        rising, moment = nodes[node]
        for element in elements:
            if node not in (element.drain, element.source):
                continue
            if element.kind != "r":
                if element.kind != ("p" if rising else "n"):
                    continue
                gate = level(element.gate, moment)
                if (gate >= 0.5) if rising else (gate <= 0.5):
                    continue
            if element.name not in [device.name for device, _ in devices]:
                devices.append((element, moment))
            other = element.source if element.drain == node else element.drain
            if other not in rails and other not in nodes:
                nodes[other] = (rising, moment)
                pending.append(other)
            gate = element.gate
            if gate in crossings and gate not in nodes and crossings[gate][1] <= moment:
                nodes[gate] = crossings[gate]
                pending.append(gate)
    return nodes, sorted(devices, key=lambda pair: pair[0].name)


# DECK PLUMBING
def pwl(name, node, points):
    """A PWL source whose levels are shares of vdd."""
    text = " ".join(f"{t:.6e} {{{level:g}*vdd}}" for t, level in points)
    return f"v{name} {node} 0 pwl({text})"


def clock_points(rises, duties, edge=EDGE):
    points = [(0.0, 0)]
    for index, rise in enumerate(rises[:-1]):
        fall = rise + duties[index] * (rises[index + 1] - rise)
        points += [(rise, 0), (rise + edge, 1), (fall, 1), (fall + edge, 0)]
    return points


def level_points(changes, start_level, edge=EDGE):
    points = [(0.0, start_level)]
    level = start_level
    for when, new in changes:
        if new != level:
            points += [(when, level), (when + edge, new)]
            level = new
    return points


def setup_text(folder, parents, params, lines=()):
    text = [decks.includes(folder, parents)]
    text += [f".param {name}={value:.6g}" if isinstance(value, float) else f".param {name}={value}"
             for name, value in params.items()]
    return "\n".join(text + list(lines)) + "\n"


def run_deck(folder, deck, name, setup, costs):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{deck}_setup.inc").write_text(setup(folder))
    text = (DECKS / f"{deck}.sp").read_text()
    started = clock.monotonic()
    try:
        run(folder, name, text)
    except SimulationError:
        if not stepped_through_singular(folder / f"{name}.log"):
            raise
    finally:
        costs.add(name, clock.monotonic() - started)


def stepped_through_singular(path):
    """Whether the only fault in a log is a singular matrix that an operating point stepped past.

    The clock load's devices have drain, source and bulk on one node, and while source
    stepping starts from zero supply their inner nodes can leave the matrix singular for a
    step. In a DC sweep the preset's off gates do the same at a point's first try, and source
    stepping then solves it. That is accepted when every such warning is followed by completed
    stepping, before any transient starts after it, and the log holds no other fault.
    """
    text = path.read_text(errors="replace") if path.is_file() else ""
    lines = [line for line in text.splitlines() if not line.startswith("Circuit:")]
    singular = [k for k, line in enumerate(lines) if re.search(r"(?i)singular matrix", line)]
    completed = [k for k, line in enumerate(lines) if re.search(r"(?i)stepping completed", line)]
    started = [k for k, line in enumerate(lines) if line.strip() == "Initial Transient Solution"]
    if not singular:
        return False
    for warning in singular:
        after = [k for k in completed if k > warning]
        if not after or any(warning < k < after[0] for k in started):
            return False
    rest = "\n".join(line for k, line in enumerate(lines) if k not in singular)
    return not any(re.search(pattern, rest) for pattern in FAILURE_PATTERNS)


def run_transient(folder, deck, name, setup, costs, cold_lines=()):
    """Runs a transient deck; setup takes folder and step. Returns the cold start's delay, or zero.

    A run whose operating point fails is tried with the next solver option set, and one
    whose time step collapses with the next, shorter step; once a deck has collapsed
    STALLS_BEFORE_FINER times at a step, its later runs start below it. A deck of COLD_DECKS whose
    operating point fails starts cold at once, with cold_lines added to its setup and
    TIGHT as a last resort, and every later run of those decks does too: a failed operating point there costs more
    than the cold start's settling, which moves D by less than 0.05 ps at tt.
    """
    attempts = [(options, 0.0) for options in SOLVER_OPTIONS]
    if deck in COLD_DECKS:
        start = HELD_COLD_OPTIONS if cold_lines else SOLVER_OPTIONS[0]
        cold = [(start, COLD_SETTLE), (f"{start} {TIGHT}", COLD_SETTLE)]
        attempts = cold if costs.cold else [attempts[0], *cold]
    failures = []
    for options, delay in attempts:
        for step in costs.steps(deck):
            def text(path, step=step, options=options, delay=delay):
                lines = setup(path, step)
                if deck in COLD_DECKS:
                    lines = cold_start(lines, delay) + "".join(f"{line}\n" for line in cold_lines if delay)
                return lines + f".options {options}\n"

            try:
                run_deck(folder, deck, name, text, costs)
                if delay:
                    costs.cold = True
                return delay
            except SimulationError as error:
                failures.append(f"[{options}{', cold' if delay else ''}, {step / PS:g} ps] {error}")
                message = str(error).lower()
                if "op failed" in message or "operating point" in message or "timestep too small" not in message:
                    break
                costs.stalled(deck, step)
    raise SimulationError(f"{name}: no run completes: " + "; ".join(failures))


def cold_start(text, delay):
    """Setup text with the start parameters, its PWL waveforms held back by delay when cold.

    A voltage source takes the delay as td; a current source does not accept td, so the
    times of its points move instead, its first level held from zero.
    """
    if delay:
        text = re.sub(r"(?im)^(v\S*\s+\S+\s+\S+\s+pwl\(.*\))[ \t]*$", rf"\1 td={delay:.6e}", text)
        text = re.sub(r"(?im)^(i\S*\s+\S+\s+\S+\s+pwl\()([^)]*)(\))[ \t]*$",
                      lambda match: match.group(1) + held_points(match.group(2), delay) + match.group(3), text)
    return text + f".param cold_start={int(delay > 0)} start_delay={delay:.6e} ramp={RAMP:.6e}\n"


def held_points(points, delay):
    """PWL points of plain numbers moved later by delay, the first level held from zero."""
    words = points.split()
    if len(words) < 2 or len(words) % 2:
        raise SimulationError(f"PWL points come in pairs: {points[:60]}")
    pairs = [(float(words[k]) + delay, words[k + 1]) for k in range(0, len(words), 2)]
    return " ".join([f"0 {pairs[0][1]}"] + [f"{time:.6e} {level}" for time, level in pairs])


def read_run(path, columns, delay):
    """A run's table with the cold start's settling dropped and the time moved back by delay."""
    time, waves = cm.read_table(path, columns)
    kept = time >= delay
    if np.count_nonzero(kept) < 2:
        raise MeasurementError(f"{path}: the run ends before its waveforms start")
    return time[kept] - delay, {name: wave[kept] for name, wave in waves.items()}


def run_solved(folder, deck, name, setup, costs):
    """Runs a DC, AC or noise deck with each solver option set until one converges.

    The deck echoes its figures into DECK.txt, away from the solver's notes in the log,
    and the text of that file is returned.
    """
    failures = []
    echoed = folder / f"{deck}.txt"
    for options in SOLVER_OPTIONS:
        echoed.unlink(missing_ok=True)
        try:
            run_deck(folder, deck, name, lambda path: setup(path, options), costs)
        except SimulationError as error:
            failures.append(f"[{options}] {error}")
            continue
        if not echoed.is_file():
            raise SimulationError(f"{name}: {echoed.name} was not written")
        return echoed.read_text(errors="replace")
    raise SimulationError(f"{name}: no operating point with any solver option: " + "; ".join(failures))


def band_params(band):
    return {f"band{bit}": band >> bit & 1 for bit in (2, 1, 0)}


def saves(instance, nodes):
    return ".save " + " ".join(f"v({instance}.{node})" for node in nodes)


# BIAS
def sweep_params(vdd):
    sweep = [share * vdd for share in SWEEP_SHARES]
    return sweep, {"vctrl_low": sweep[0], "vctrl_step": sweep[1] - sweep[0], "vctrl_points": len(sweep)}


def bias_job(folder, vdd, points, costs):
    sweep, params = sweep_params(vdd)

    def setup(path, options):
        return setup_text(path, ("gq_delay_stage", "gq_charge_pump"), params, [f".options {options}"])

    text = run_solved(folder / "bias", "bias", "bias", setup, costs)
    rows = cm.tagged_rows(text, "bias_ac", 8)
    poles, capacitance = [], []
    for k in range(len(sweep)):
        ac = rows[rows[:, 0] == k]
        if ac.shape[0] < 3:
            raise MeasurementError(f"bias: no AC sweep at vctrl point {k}")
        poles.append((cm.pole(ac[:, 1], ac[:, 2] + 1j * ac[:, 3]), cm.pole(ac[:, 1], ac[:, 4] + 1j * ac[:, 5])))
        probe = int(np.argmin(np.abs(np.log(ac[:, 1] / PROBE_FREQUENCY))))
        capacitance.append(cm.capacitance(ac[probe, 6], ac[probe, 7], ac[probe, 1]))
    return {"poles": poles, "sweep": sweep, "capacitance": np.interp(points, sweep, capacitance).tolist()}


def preset_job(folder, costs):
    def setup(path, options):
        return setup_text(path, ("gq_charge_pump",), {}, [f".options {options}"])

    text = run_solved(folder / "preset", "preset", "preset", setup, costs)
    return float(cm.tagged_rows(text, "preset_level", 1)[0, 0])


# PUMP
def pump_job(folder, vdd, points, band, costs):
    sweep, params = sweep_params(vdd)
    params.update(band_params(band))

    def setup(path, options):
        return setup_text(path, ("gq_charge_pump",), params, [f".options {options}"])

    text = run_solved(folder / f"pump_b{band}", "pump", f"pump_b{band}", setup, costs)
    up = cm.tagged_rows(text, "pump_up", 3)
    down = cm.tagged_rows(text, "pump_down", 3)
    for rows, label in ((up, "up"), (down, "down")):
        if rows.shape[0] != len(sweep) or not np.allclose(rows[:, 1], sweep, atol=1e-4):
            raise MeasurementError(f"pump band {band}: {label} rows do not sit at the sweep points")
    currents_up, currents_down = np.interp(points, sweep, up[:, 2]), -np.interp(points, sweep, down[:, 2])
    if np.any(currents_up <= 0) or np.any(currents_down <= 0):
        raise MeasurementError(f"pump band {band}: currents have the wrong sign: up {currents_up}, "
                               f"down {currents_down}")
    return {"up": currents_up.tolist(), "down": currents_down.tolist()}


# LINE
def frequency_key(frequency):
    return f"{frequency / 1e9:.1f}"


def line_segments(keys):
    """Segments for the given frequency keys, the first with a cycle more to settle.

    Keys of SEGMENTS keep its order, and any other frequency goes ahead of them.
    """
    known = {frequency_key(frequency) for frequency, _ in SEGMENTS}
    chosen = [(float(key) * 1e9, SEGMENTS[-1][1]) for key in sorted(keys, key=float) if key not in known]
    chosen += [(frequency, cycles) for frequency, cycles in SEGMENTS if frequency_key(frequency) in keys]
    if not chosen:
        raise SimulationError(f"no line segment at {sorted(keys)} GHz")
    first, cycles = chosen[0]
    return ((first, max(cycles, SEGMENTS[0][1])),) + tuple(chosen[1:])


def line_schedule(tail, segments=None):
    """Rising edges of the line's clock, the segment of each, and the stop time.

    After the last segment the clock goes on at its frequency for tail, so that the
    segment's edges can cross the line.
    """
    segments = SEGMENTS if segments is None else segments
    rises, segment_of = [], []
    time = FIRST_RISE
    for index, (frequency, cycles) in enumerate(segments):
        extra = math.ceil(tail * frequency) if index == len(segments) - 1 else 0
        for cycle in range(cycles + extra):
            rises.append(time)
            segment_of.append(index if cycle < cycles else len(segments))
            time += 1 / frequency
    return np.array(rises), np.array(segment_of), time


def line_job(folder, vdd, name, band, vctrl, keys, costs, tail=LINE_TAIL):
    """D and the duty walk a stage at one vctrl in one band, at the frequencies of keys."""
    segments = line_segments(keys)
    rises, segment_of, stop = line_schedule(tail, segments)

    def setup(path, step):
        return setup_text(path, ("gq_delay_stage", "gq_charge_pump"),
                          {**band_params(band), "vctrl": vctrl, "stop": float(stop), "step": step},
                          [pwl("clock", "clock", clock_points(list(rises) + [stop], [0.5] * len(rises)))])

    delay = run_transient(folder / name, "line", name, setup, costs)
    time, waves = read_run(folder / name / "line.dat", ("ck_in",) + TAP_NODES, delay)
    result = line_delays(time, waves, rises, segment_of, vdd, segments)
    if result is None:
        if tail >= LONGEST_TAIL:
            raise SimulationError(f"{name}: the line's last edges do not reach tap4 within the run")
        return line_job(folder, vdd, name, band, vctrl, keys, costs, min(2 * tail, LONGEST_TAIL))
    ordered = [frequency_key(frequency) for frequency, _ in segments]
    return {"delay": dict(zip(ordered, result["delay"].tolist())),
            "walk": dict(zip(ordered, result["walk"].tolist())), "settle": result["settle"]}


def line_delays(time, waves, rises, segment_of, vdd, segments=None):
    """D and the duty walk a stage at each frequency; None if the run ended too early.

    D is followed from tap0 to tap4 on the last MEASURED_EDGES edges of each segment and
    taken from the last of them. Their largest difference, a share of D, is returned as
    the settling, and a difference beyond PAIRING_LIMIT means edges were paired wrongly.
    A line that loses an edge on the way, or whose taps do not swing rail to rail, gets NaN.
    """
    segments = SEGMENTS if segments is None else segments
    half = vdd / 2
    tap_edges = [measure.edges(time, waves[node], half) for node in TAP_NODES]
    inputs = measure.edges(time, waves["ck_in"], half)
    delays = np.full(len(segments), np.nan)
    walks = np.full(len(segments), np.nan)
    settle = 0.0
    for index, (frequency, _) in enumerate(segments):
        period = 1 / frequency
        followed = []
        for source in rises[np.nonzero(segment_of == index)[0][-MEASURED_EDGES:]]:
            found = inputs[(inputs > source) & (inputs < source + period / 2)]
            if found.size == 0:
                raise MeasurementError(f"no clock edge at the line input near {source:.4e} s")
            path = cm.follow_edge(found[0], tap_edges, REACH * period)
            if len(path) < len(TAP_NODES) and (path[-1] if path else found[0]) + REACH * period > time[-1]:
                return None
            followed.append(path)
        if any(len(path) < len(TAP_NODES) for path in followed):
            continue
        first, last = followed[0], followed[-1]
        passed = True
        for tap, node in enumerate(TAP_NODES):
            window = (time > first[tap] - period) & (time < last[tap])
            count = np.count_nonzero((tap_edges[tap] > first[tap] - period / 2)
                                     & (tap_edges[tap] < last[tap] + period / 2))
            passed &= count == len(followed) and cm.full_swing(waves[node][window], vdd)
        if not passed:
            continue
        lengths = [path[-1] - path[0] for path in followed]
        settle = max(settle, (max(lengths) - min(lengths)) / np.mean(lengths))
        if settle > PAIRING_LIMIT:
            raise MeasurementError(f"D at {frequency / 1e9:.1f} GHz differs between edges by more than a stage "
                                   f"would drift: {[round(d / PS, 2) for d in lengths]} ps")
        delays[index] = float(lengths[-1])
        # The first measured edge's cycle lies wholly in the segment.
        walks[index] = (cm.high_share(time, waves[TAP_NODES[-1]], half, first[-1])
                        - cm.high_share(time, waves[TAP_NODES[0]], half, first[0])) / STAGES_IN_D
    return {"delay": delays, "walk": walks, "settle": settle}


def curve_points(vdd, preset):
    """The vctrl points of the band curves and the index of the preset level among them."""
    points = [share * vdd for share in VCTRL_SHARES]
    if preset > points[-1] - TOP_GAP * vdd:
        points[-1] = max(points[-1], preset + TOP_GAP * vdd)
    near = [k for k, volts in enumerate(points) if abs(volts - preset) <= PRESET_APART * vdd]
    # The window's ends stay points of their own.
    if near and 0 < near[0] < len(points) - 1:
        points[near[0]] = preset
        return points, near[0]
    points = sorted(points + [preset])
    return points, points.index(preset)


def search_start(curves, top, period):
    """Band in which the logic's search starts the lock: below the first band slower than the period at the preset.

    A band where the line does not pass the clock at the preset counts as slower, and
    with no slower band the search ends in the last band.
    """
    slower = [band for band in range(BANDS) if not curves[band][top] < period]
    return max(slower[0] - 1, 0) if slower else BANDS - 1


def bracket(points, delays, period):
    """vctrl where the curve gives the period and Kdl there, or None when its finite points do not span it.

    The curve is the model's, a monotone cubic in 1/D over one unbroken run of points.
    """
    points, delays = np.asarray(points, dtype=float), np.asarray(delays, dtype=float)
    usable = np.nonzero(np.isfinite(delays))[0]
    rates = 1 / delays[usable]
    if (rates.size >= 2 and np.all(np.diff(usable) == 1) and np.all(np.diff(rates) > 0)
            and rates[0] < 1 / period < rates[-1]):
        vctrl = curves.control(points, delays, period)
        return vctrl, curves.gain(points, delays, vctrl)
    return None


def lock_point(points, curves, period, top=-1):
    """Band and vctrl where D equals the period, and Kdl there, as the logic would lock.

    The search reads each band at the point top and starts in the band below the first
    one slower than the period; should that band not reach the period, the nearest band
    that does is taken, as the stuck check would move there. A point where the line does
    not pass the clock counts as too slow.
    """
    start = search_start([np.asarray(curve, dtype=float) for curve in curves], top, period)
    for band in sorted(range(BANDS), key=lambda other: (abs(other - start), other)):
        found = bracket(points, curves[band], period)
        if found:
            return band, found[0], found[1]
    raise SimulationError(f"no band reaches {period / PS:.1f} ps within the vctrl window")


def line_tail(neighbour, segments):
    """Tail after the last segment for a point whose next faster point gave neighbour (or None)."""
    frequency = segments[-1][0]
    delay = (neighbour or {}).get("delay", {}).get(frequency_key(frequency), math.nan)
    if not math.isfinite(delay):
        return LINE_TAIL
    return max(LINE_TAIL, HEAD_SHARE * TAIL_GROWTH * delay + TAIL_MARGIN - 1 / frequency)


def window_jobs(folder, vdd, points, bands, keys, measured, costs):
    """Line jobs for every point of the given bands not yet in measured, with one that merges them.

    Each band is run from its fastest point down, every point after the one above it.
    Below a point where no clock passes at any of the frequencies, a slower point
    cannot pass one either, so it is not run and its delays stay NaN.
    """
    jobs = {}
    segments = line_segments(keys)
    for band in bands:
        for k in range(len(points) - 1, -1, -1):
            if (band, k) in measured:
                continue
            name = f"line_b{band}_p{k}"
            above = f"line_b{band}_p{k + 1}"
            waits = (above,) if above in jobs else ()

            def job(results, band=band, k=k, name=name, above=above):
                neighbour = results.get(above, measured.get((band, k + 1)))
                if stopped(neighbour, keys):
                    return {"delay": {}, "walk": {}, "settle": 0.0, "stopped_above": True}
                return line_job(folder, vdd, name, band, points[k], keys, costs, line_tail(neighbour, segments))

            jobs[name] = (waits, job)
    names = tuple(jobs)

    def merge(results):
        for name in names:
            band, k = (int(part[1:]) for part in name.split("_")[1:3])
            merge_line(measured, band, k, results[name])
        return dict(measured)

    return jobs, merge


def stopped(result, keys):
    """Whether a line result passes no clock at any of the keys, or was left out below such a point."""
    if not result:
        return False
    if result.get("stopped_above"):
        return True
    delays = result.get("delay", {})
    return all(key in delays and not math.isfinite(delays[key]) for key in keys)


def loop_bands(parameters, frequency):
    """Bands in which the model's sequence runs the loop at one frequency and a 50% input.

    The sequence's stuck check moves the lock through bands until it lies inside the
    acquisition window, and every band it enables the pump in is taken.
    """
    from . import model

    used = set()
    plant = model.Plant(parameters, frequency=frequency)
    sequence = model.Sequence()
    controls = sequence.outputs
    for _ in range(model.LOCK_CYCLE_LIMIT):
        if controls.cp_en and not controls.preset:
            used.add(int(controls.band))
        controls = sequence.step(plant.cycle(controls))
        if controls.locked:
            break
    return used


def line_table(points, measured, key):
    return [[measured.get((band, k), {}).get("delay", {}).get(key, math.nan) for k in range(len(points))]
            for band in range(BANDS)]


# DUTY ADJUST, HEAD STAGE AND SAMPLER
def dca_schedule(period):
    cycles = DCA_SETTLE_CYCLES + DCA_CYCLES_PER_CODE * len(DCA_CODES)
    rises = FIRST_RISE + period * np.arange(cycles + 2)
    changes, windows = [], {}
    for index, code in enumerate(DCA_CODES):
        first = DCA_SETTLE_CYCLES + index * DCA_CYCLES_PER_CODE
        changes.append((rises[first] + CODE_CHANGE * period, code))
        last = first + DCA_CYCLES_PER_CODE - 1
        windows[code] = (rises[last] - period / 4, rises[last + 1] - period / 4)
    return rises, changes, windows, float(rises[-1])


def port_map(text, connections, levels):
    """Parent node or fixed level of each port of an instance."""
    ports = [port.lower() for port in subckt_ports(text)]
    if len(ports) != len(connections):
        raise SimulationError(f"{text.split()[1]} has {len(ports)} ports, the decks connect {len(connections)}")
    mapped = {}
    for port, node in zip(ports, connections):
        mapped[port] = levels[node] if node in levels else node
    return mapped


def dca_job(folder, vdd, band, vctrl, costs, frequency=LOCK_FREQUENCY, missing_ends=False):
    """Duty adjust delays over DCA_CODES, head stage delay, sampler lead and rising paths.

    With missing_ends, an end code whose output edge does not come reads NaN instead
    of stopping the run (duty_measure.code_delays).
    """
    period = 1 / frequency
    rises, changes, windows, stop = dca_schedule(period)
    adjust, stage = subckt_text("gq_duty_adjust"), subckt_text("gq_delay_stage")
    sampler = subckt_text("gq_phase_sampler")
    _, sampler_nodes = subckt_elements(sampler)
    if SAMPLER_CLOCK not in sampler_nodes:
        raise SimulationError(f"gq_phase_sampler has no node {SAMPLER_CLOCK} to time its clock")
    adjust_nodes, stage_nodes = inner_nodes(adjust), inner_nodes(stage)
    bits = []
    for bit in range(8):
        start = MID_CODE >> bit & 1
        bits.append(pwl(f"trim{bit}", f"trim{bit}",
                        level_points([(when, code >> bit & 1) for when, code in changes], start)))

    def setup(path, step):
        return setup_text(path, ("gq_delay_stage", "gq_charge_pump", "gq_divider", "gq_phase_sampler"),
                          {**band_params(band), "vctrl": vctrl, "stop": stop, "step": step},
                          [pwl("clock", "clock", clock_points(list(rises), [0.5] * (len(rises) - 1))),
                           *bits, saves("xdca", adjust_nodes), saves("xs1", stage_nodes)])

    delay = run_transient(folder / "dca", "dca", "dca", setup, costs)
    columns = ("ck_in", "dca", "tap0", "tap1", f"xsmp.{SAMPLER_CLOCK}", "vbn", "vbp")
    time, waves = read_run(folder / "dca" / "dca.dat", columns, delay)
    half = vdd / 2
    reach = 0.8 * period
    fall = duty_measure.code_delays(time, waves["ck_in"], waves["dca"], half, windows, reach, False, missing_ends)
    rise = duty_measure.code_delays(time, waves["ck_in"], waves["dca"], half, windows, reach, True, missing_ends)
    start, end = windows[MID_CODE]
    head = duty_measure.window_delay(time, waves["dca"], waves["tap0"], half, start, end, reach, True)
    lead = duty_measure.window_delay(time, waves["dca"], waves[f"xsmp.{SAMPLER_CLOCK}"], half, start, end,
                                     reach, True)

    # rising paths of the duty adjust and S1, last cycle at mid code
    t_in = measure.edges_between(time, waves["ck_in"], half, start, end)[-1]
    t_dca = cm.follow_edge(t_in, [measure.edges(time, waves[name], half) for name in ("dca", "tap0", "tap1")],
                           reach)
    if len(t_dca) != 3:
        raise MeasurementError("the mid-code edge does not reach tap1")
    levels = {"vdd": vdd, "vss": 0.0, "high": vdd}
    code_levels = {f"dtrim{bit}": vdd * (MID_CODE >> bit & 1) for bit in range(8)}
    band_levels = {f"band{bit}": vdd * (band >> bit & 1) for bit in range(3)}
    paths = {
        "dca": rising_nodes(time, waves, "xdca", adjust, half, t_in, t_dca[0], vdd,
                            port_map(adjust, ["ck_in", "dca"] + [f"dtrim{b}" for b in range(7, -1, -1)]
                                     + ["vdd", "vss"], {**levels, **code_levels})),
        "stage": rising_nodes(time, waves, "xs1", stage, half, t_dca[1], t_dca[2], vdd,
                              port_map(stage, ["tap0", "tap1", "vbn", "vbp", "band2", "band1", "band0", "vdd",
                                               "vss"], {**levels, **band_levels})),
    }
    return {"fall": fall, "rise": rise, "head": head, "lead": lead, "paths": paths}


def rising_nodes(time, waves, instance, text, half, start, stop, vdd, ports):
    """Kick nodes, conducting devices and their bias points on an instance's rising path."""
    elements, _ = subckt_elements(text)
    crossings = {}
    for node in inner_nodes(text) + ["out"]:
        wave = node_wave(waves, instance, node, ports)
        if wave is None:
            continue
        up = measure.edges_between(time, wave, half, start, stop, rising=True)
        down = measure.edges_between(time, wave, half, start, stop, rising=False)
        if up.size + down.size:
            last_up = up[-1] if up.size else -math.inf
            last_down = down[-1] if down.size else -math.inf
            crossings[node] = (bool(last_up > last_down), float(max(last_up, last_down)))
    if "out" not in crossings or not crossings["out"][0]:
        raise MeasurementError(f"{instance}: the output does not rise in the window")

    def voltage(node, moment):
        wave = node_wave(waves, instance, node, ports)
        if wave is not None:
            return float(np.interp(moment, time, wave))
        if node in ports and not isinstance(ports[node], str):
            return float(ports[node])
        if node == "vdd":
            return vdd
        if node in ("vss", "0"):
            return 0.0
        raise MeasurementError(f"{instance}: no waveform or level for {node}")

    rails = {port for port, parent in ports.items() if not isinstance(parent, str)} | RAILS
    nodes, devices = rising_path(elements, crossings, lambda node, moment: voltage(node, moment) / vdd, rails)
    bias = [(device, {terminal: voltage(getattr(device, terminal), moment)
                      for terminal in ("drain", "gate", "source", "bulk") if getattr(device, terminal)})
            for device, moment in devices]
    kicks = {node: ports.get(node, f"{instance}.{node}") for node in nodes}
    return {"kicks": kicks, "devices": bias, "instance": instance}


def node_wave(waves, instance, node, ports):
    if node in ports:
        parent = ports[node]
        return waves.get(parent) if isinstance(parent, str) else None
    return waves.get(f"{instance}.{node}")


# PHASE DETECTOR
def pfd_schedule(period):
    offsets = [0.0] * PFD_SETTLE_CYCLES
    segments = []
    blind = BLIND_ZONE_SHARE * period
    for offset in PFD_OFFSETS + (blind,):
        first = len(offsets)
        offsets += [offset] * PFD_CYCLES_PER_OFFSET
        segments.append((offset, list(range(first + 1, len(offsets)))))
    rises = FIRST_RISE + period * np.arange(len(offsets) + 2)
    return rises, np.array(offsets + [0.0, 0.0]), segments, float(rises[-1])


def pfd_job(folder, vdd, band, vctrl, costs, frequency=LOCK_FREQUENCY):
    period = 1 / frequency
    rises, offsets, segments, stop = pfd_schedule(period)

    def setup(path, step):
        return setup_text(path, ("gq_delay_stage", "gq_pfd", "gq_charge_pump"),
                          {**band_params(band), "vctrl": vctrl, "stop": stop, "step": step},
                          [pwl("ref_clock", "ref_clock", clock_points(list(rises), [0.5] * (len(rises) - 1))),
                           pwl("fb_clock", "fb_clock", clock_points(list(rises + offsets),
                                                                    [0.5] * (len(rises) - 1)))])

    delay = run_transient(folder / "pfd", "pfd", "pfd", setup, costs)
    time, waves = read_run(folder / "pfd" / "pfd.dat", ("ref", "fb", "up", "upb", "dn", "dnb"), delay)
    return pfd_figures(time, waves, rises, offsets, segments, period, vdd)


def pfd_figures(time, waves, rises, offsets, segments, period, vdd):
    half = vdd / 2
    ref_edges = measure.edges(time, waves["ref"], half)
    fb_edges = measure.edges(time, waves["fb"], half)
    up = cm.steering_intervals(time, waves["up"], waves["upb"])
    dn = cm.steering_intervals(time, waves["dn"], waves["dnb"])
    seen, nets, overlaps, blinds = [], [], [], []
    for offset, cycles in segments:
        for cycle in cycles:
            ref = ref_edges[(ref_edges > rises[cycle]) & (ref_edges < rises[cycle] + period)]
            fb = fb_edges[(fb_edges > rises[cycle] + offsets[cycle])
                          & (fb_edges < rises[cycle] + offsets[cycle] + period)]
            if ref.size == 0 or fb.size == 0:
                raise MeasurementError(f"ref or fb misses its edge in cycle {cycle}")
            start, stop = ref[0] - period / 2, ref[0] + period / 2
            net = cm.width_within(up, start, stop) - cm.width_within(dn, start, stop)
            if offset == segments[-1][0]:
                blinds.append(cm.width_within(dn, start, stop))
                continue
            seen.append(fb[0] - ref[0])
            nets.append(net)
            if offset == 0.0:
                overlaps.append(cm.overlap_within(up, dn, start, stop))
    seen, nets = np.array(seen), np.array(nets)
    span = np.abs(seen) <= GAIN_SPAN
    near = np.abs(seen) <= OFFSET_SPAN
    gain, _ = cm.gain_and_offset(seen[span], nets[span])
    _, offset = cm.gain_and_offset(seen[near], nets[near])
    if not overlaps or not blinds:
        raise MeasurementError("no reset or blind-zone cycles measured")
    return {"gain": gain, "offset": offset, "reset": float(np.mean(overlaps)), "blind": float(np.mean(blinds))}


# DUTY DETECTOR
def phase_points(delay, period, duty, stop, edge=EDGE):
    """PWL points of a clock delayed by delay, already running at time zero.

    duty gives the duty of the cycle that starts at each rising edge. Starting mid-run
    puts the detector's operating point where its inputs average out, so it needs no
    settling.
    """
    rise = delay - period * math.ceil(delay / period)
    level = 1 if -rise < duty(rise) * period else 0
    points = [(0.0, level)]
    while rise < stop:
        fall = rise + duty(rise) * period
        for when, new in ((rise, 1), (fall, 0)):
            if when > 0 and new != level:
                points += [(when, level), (when + edge, new)]
                level = new
        rise += period
    return points


def detector_job(folder, vdd, costs):
    period = 1 / LOCK_FREQUENCY
    stop = DETECTOR_STEP_AT + DETECTOR_AFTER
    waveforms = []
    for phase, name in enumerate(("phase0", "phase90", "phase180", "phase270")):
        def duty(rise, phase=phase):
            return DETECTOR_DUTY if phase % 2 == 0 and rise > DETECTOR_STEP_AT else 0.5
        waveforms.append(pwl(name, name, phase_points(phase * period / 4, period, duty, stop)))

    def setup(path, step):
        return setup_text(path, (), {"stop": stop, "step": step}, waveforms)

    run_transient(folder / "detector", "detector", "detector", setup, costs)
    time, waves = cm.read_table(folder / "detector" / "detector.dat", ("out0", "out180", "dd_a", "dd_ref"))
    return detector_figures(time, waves, DETECTOR_STEP_AT, period, vdd)


def detector_figures(time, waves, step_after, period, vdd):
    """Gain and time constant of the detector from a duty step of out0 and out180 after step_after."""
    half = vdd / 2
    # The first longer high time of out0 starts the step in the detector's input.
    rises = measure.edges(time, waves["out0"], half)
    falls = measure.edges(time, waves["out0"], half, rising=False)
    rises = rises[rises > step_after]
    if rises.size == 0 or not np.any(falls > rises[0]):
        raise MeasurementError("out0 has no whole cycle after the duty step")
    step_at = float(falls[falls > rises[0]][0])
    before, after = step_at - period, time[-1] - period
    levels, sums = [], []
    for end in (before, after):
        difference = waves["dd_a"] - waves["dd_ref"]
        levels.append(measure.average(time, difference, end - LEVEL_WINDOW, end))
        duties = [np.mean(measure.duty_cycles(time, waves[name], half, end - LEVEL_WINDOW, end))
                  for name in ("out0", "out180")]
        sums.append(sum(duties) - 1)
    gain = cm.detector_gain(levels, sums)
    # The running mean over one period lags a smooth response by half a period.
    smooth_time, smooth = duty_measure.running_mean(time, waves["dd_a"], period)
    initial = measure.average(time, waves["dd_a"], before - LEVEL_WINDOW, before)
    final = measure.average(time, waves["dd_a"], after - LEVEL_WINDOW, after)
    tau = duty_measure.step_time_constant(smooth_time, smooth, step_at, initial, final) - period / 2
    if tau <= 0:
        raise MeasurementError(f"detector time constant {tau:.3e} s is not positive")
    return {"gain": gain, "tau": tau}


# MONITOR MUX
def mux_job(folder, vdd, vctrl, costs):
    period = MUX_CLOCK_DIVIDE / LOCK_FREQUENCY
    cycles = MUX_CYCLES_PER_SELECT * len(MUX_SELECTS) + 1
    rises = FIRST_RISE + period * np.arange(cycles + 1)
    changes = [(rises[index * MUX_CYCLES_PER_SELECT] + MUX_CHANGE_DELAY, select)
               for index, select in enumerate(MUX_SELECTS)][1:]
    stop = float(rises[-1])
    selects = [pwl(f"select{bit}", f"select{bit}",
                   level_points([(when, select >> bit & 1) for when, select in changes], MUX_SELECTS[0] >> bit & 1))
               for bit in (1, 0)]

    def setup(path, step):
        return setup_text(path, ("gq_charge_pump",), {"vctrl": vctrl, "stop": stop, "step": step},
                          [pwl("comparator_clock", "comparator_clock",
                               clock_points(list(rises), [0.5] * (len(rises) - 1))),
                           *selects])

    run_transient(folder / "mux", "mux", "mux", setup, costs)
    time, waves = cm.read_table(folder / "mux" / "mux.dat", ("inp", "inn", "comp_clk", "mon_sel1", "mon_sel0"))
    taus = mux_taus(time, waves, [when for when, _ in changes], period, vdd)
    return {"tau": max(taus), "taus": taus}


def mux_taus(time, waves, changes, period, vdd):
    """Time constant of inp - inn as the comparator sees it after each mon_sel change near changes.

    The decisions come at even steps, so the differences between successive readings
    fall by one ratio a step for a single pole, and no settled level is needed. A change
    that is over by the first decision gives an upper bound instead.
    """
    half = vdd / 2
    difference = waves["inp"] - waves["inn"]
    decisions = measure.edges(time, waves["comp_clk"], half) - DECISION_LEAD
    selected = [measure.edges(time, waves[f"mon_sel{bit}"], half, rising=rising)
                for bit in (1, 0) for rising in (True, False)]
    taus = []
    for index, when in enumerate(changes):
        moved = np.concatenate([edge[(edge > when) & (edge < when + period / 2)] for edge in selected])
        if moved.size == 0:
            raise MeasurementError(f"mon_sel does not change near {when:.4e} s")
        change = float(moved.min())
        end = changes[index + 1] if index + 1 < len(changes) else time[-1]
        instants = decisions[(decisions > change) & (decisions < end)]
        if instants.size < 3:
            raise MeasurementError(f"fewer than three decisions after the mon_sel change at {change:.4e} s")
        values = np.interp(instants, time, difference)
        initial = float(np.interp(change, time, difference))
        try:
            taus.append(cm.stepped_time_constant(instants, values, change, initial))
        except MeasurementError as error:
            # A mux that settles within one comparator cycle leaves only the comparator's
            # alternating kickback in the readings, so its bound is taken instead.
            if "single pole" not in str(error):
                raise
            try:
                taus.append(cm.settled_bound(instants, values, change, initial))
            except MeasurementError:
                taus.append(cm.first_reading_time_constant(instants, values, change, initial))
    return taus


# COMPARATOR
def mismatched_comparator(text, name, shifts):
    """A copy of the comparator with a threshold shift on every device.

    delvtrand lowers the threshold's magnitude (checked on one n and one p device at
    tt), so each drawn shift is applied with its sign reversed.
    """
    lines = []
    for raw in text.splitlines():
        words = raw.split("$")[0].split()
        if words and words[0].lower() == ".subckt":
            lines.append(f".subckt {name} " + " ".join(words[2:]))
        elif words and words[0][0].lower() == "n":
            lines.append(" ".join(words) + f" delvtrand={-shifts[words[0].lower()]:.6e}")
        else:
            lines.append(raw)
    return "\n".join(lines)


def comparator_shifts(text, seed):
    """Threshold shift of every comparator device for one seed, sigma from its area."""
    generator = np.random.default_rng(seed)
    elements, _ = subckt_elements(text)
    shifts = {}
    for device in elements:
        if device.kind == "r":
            continue
        params = dict(word.lower().split("=", 1) for word in device.line.split()[6:] if "=" in word)
        sigma = cm.device_sigma(int(params.get("nfin", 1)), int(params.get("nf", 1)), si_value(params.get("l", "20n")))
        shifts[device.name] = sigma * float(generator.standard_normal())
    return shifts


def comparator_decisions(folder, vdd, name, groups, costs):
    """Input, latch difference and clock edge of the comparator at each input level, for each group.

    groups holds (shifts, levels): every group gets its own mismatched copy of the
    comparator and one chain a level, all in one deck. The latch difference is latch_n
    less latch_p; its sign at the end is the decision.
    """
    text = subckt_text("gq_comparator")
    lines, probes, chains = [], [], []
    for group, (shifts, levels) in enumerate(groups):
        lines.append(mismatched_comparator(text, f"gq_comparator_copy{group}", shifts))
        for level in levels:
            index = len(chains)
            chains.append(index)
            lines += [f"xchain{index} clock vdd vss vdd_bench inp{index} inn{index} clk{index} offset_chain "
                      f"level={level:.6e}",
                      f"xcmp{index} inp{index} inn{index} clk{index} q{index} vdd vss gq_comparator_copy{group}",
                      f"xload{index} q{index} vdd vss decision_load"]
            probes += [f"inp{index}", f"inn{index}", f"clk{index}"] + [f"xcmp{index}.{latch}" for latch in LATCH_NODES]

    def setup(path, step):
        return setup_text(path, (), {"stop": COMPARATOR_STOP, "step": step},
                          [*lines, ".save " + " ".join(f"v({probe})" for probe in probes)])

    run_transient(folder / name, "comparator", name, setup, costs)
    time, waves = cm.read_table(folder / name / "comparator.dat", probes)
    inputs, differences, clocks = [], [], []
    for index in chains:
        rising = measure.edges(time, waves[f"clk{index}"], vdd / 2)
        if rising.size == 0:
            raise MeasurementError(f"{name}: chain {index} gets no clock edge")
        clocks.append(float(rising[0]))
        differences.append(waves[f"xcmp{index}.{LATCH_NODES[1]}"] - waves[f"xcmp{index}.{LATCH_NODES[0]}"])
        inputs.append(float(np.interp(clocks[-1], time, waves[f"inp{index}"] - waves[f"inn{index}"])))
    results, first = [], 0
    for _, levels in groups:
        last = first + len(levels)
        results.append((time, np.array(inputs[first:last]), differences[first:last], min(clocks)))
        first = last
    return results


def read_balance(time, inputs, differences, start, vdd):
    """Input difference at which the decision flips over a rising row of levels.

    Between the two levels where the decision flips, the latch differences are read when
    the larger first reaches READING_LEVEL, while both are still near linear, and the
    balance is interpolated there. The kickback moves the inputs through the first few
    hundred picoseconds of the decision, so an earlier reading would not find the flip.
    The decisions bound the balance, which the kickback can push the reading past.
    """
    signs, _ = cm.latch_decisions(time, inputs, differences, start, DECIDED_LEVEL * vdd)
    k = cm.decision_flip(inputs, signs)
    when = cm.reading_time(time, differences[k:k + 2], start, READING_LEVEL * vdd)
    read = [float(np.interp(when, time, difference)) for difference in differences[k:k + 2]]
    return float(np.clip(cm.balance_input(inputs[k:k + 2], read), inputs[k], inputs[k + 1]))


def comparator_centre(folder, vdd, costs):
    """Balance of the comparator without mismatch, found over narrowing rows of levels.

    The kickback into the detector and mux is not the same on both inputs, so the
    balance can lie tens of millivolts from zero; each seed is then read about it.
    The slowest decision of the last row at least OVERDRIVE from the balance, and its
    input less the balance, go with it.
    """
    text = subckt_text("gq_comparator")
    _, nodes = subckt_elements(text)
    if not all(node in nodes for node in LATCH_NODES):
        raise SimulationError(f"gq_comparator has no latch nodes {LATCH_NODES}")
    shifts = {name: 0.0 for name in comparator_shifts(text, 0)}
    centre, span = 0.0, SEARCH_SPAN
    for index in range(SEARCH_ROUNDS - 1):
        levels = centre + np.linspace(-span, span, SEARCH_LEVELS)
        time, inputs, differences, start = comparator_decisions(folder, vdd, f"comparator_search{index}",
                                                                [(shifts, levels)], costs)[0]
        signs, _ = cm.latch_decisions(time, inputs, differences, start, DECIDED_LEVEL * vdd)
        k = cm.decision_flip(inputs, signs)
        centre, span = float((levels[k] + levels[k + 1]) / 2), float(levels[1] - levels[0])
    levels = centre + np.linspace(-span, span, SEARCH_LEVELS)
    time, inputs, differences, start = comparator_decisions(folder, vdd, f"comparator_search{SEARCH_ROUNDS - 1}",
                                                            [(shifts, levels)], costs)[0]
    balance = read_balance(time, inputs, differences, start, vdd)
    _, delays = cm.latch_decisions(time, inputs, differences, start, DECIDED_LEVEL * vdd)
    delays = np.where(np.abs(inputs - balance) >= OVERDRIVE, delays, -np.inf)
    slowest = int(np.argmax(delays))
    return {"balance": balance, "slowest": float(delays[slowest]), "slowest_input": float(inputs[slowest] - balance)}


def comparator_batch(folder, vdd, seeds, centre, costs, label):
    """Input offsets of several seeds, with comp_q high when inp + offset > inn, from shared decks.

    Each seed's row of inputs starts about the balance without mismatch; a seed whose
    balance lies outside it moves its row towards the flip, keeping two levels in common
    so that the flip falls inside one row, a few times at most. The seeds still moving
    share the next deck.
    """
    text = subckt_text("gq_comparator")
    shifts = {seed: comparator_shifts(text, seed) for seed in seeds}
    centres = {seed: centre["balance"] for seed in seeds}
    row = OFFSET_SPACING * (np.arange(OFFSET_LEVELS) - (OFFSET_LEVELS - 1) / 2)
    offsets, pending = {}, list(seeds)
    for attempt in range(OFFSET_MOVES + 1):
        name = f"comparator_{label}" + (f"_{attempt}" if attempt else "")
        decisions = comparator_decisions(folder, vdd, name, [(shifts[seed], centres[seed] + row) for seed in pending],
                                         costs)
        moving = []
        for seed, (time, inputs, differences, start) in zip(pending, decisions):
            finals, _ = cm.latch_decisions(time, inputs, differences, start, DECIDED_LEVEL * vdd)
            if np.all(finals > 0):
                centres[seed] -= (OFFSET_LEVELS - 2) * OFFSET_SPACING
                moving.append(seed)
            elif np.all(finals < 0):
                centres[seed] += (OFFSET_LEVELS - 2) * OFFSET_SPACING
                moving.append(seed)
            else:
                offsets[seed] = -read_balance(time, inputs, differences, start, vdd)
        if not moving:
            return offsets
        pending = moving
    raise MeasurementError(f"comparator seeds {pending}: no flip within {OFFSET_MOVES} moves of the row")


# IMPULSE SENSITIVITY
def kick_points(cycle_starts, period, charge):
    """Triangular kicks of one charge at KICKS phases spread over one period.

    The phases take the cycles of cycle_starts in turn, so that together they cover the
    period once; with a cycle a kick, the phase ascends from cycle to cycle.
    """
    peak = 2 * charge / KICK_WIDTH
    starts = sorted(cycle_starts[phase % len(cycle_starts)] + (phase + 0.5) * period / KICKS - KICK_WIDTH / 2
                    for phase in range(KICKS))
    points = [(0.0, 0.0)]
    for start in starts:
        points += [(start, 0.0), (start + KICK_WIDTH / 2, peak), (start + KICK_WIDTH, 0.0)]
    return points


def current_pwl(name, node, points):
    text = " ".join(f"{t:.6e} {value:.6e}" for t, value in points)
    return f"i{name} 0 {node} pwl({text})"


@dataclass
class Block:
    name: str
    node: str
    copy: str
    charge: float
    kind: str
    first: int      # first kick cycle
    length: int     # cycles whose edges the kicks may move


def noise_blocks(sources, recover):
    """Cycle blocks of the kick schedule after the settling cycles.

    sources holds (name, node, copy, charge, kind). In each copy the blocks follow one
    another: the kick cycles and the recovery, one cycle for a line node and recover
    cycles for a bias node or vctrl, and LINE_CLEAR_CYCLES more where a bias or vctrl block
    follows a line block. The number of cycles is returned too.
    """
    blocks, next_cycle, last_kind = [], {}, {}
    for name, node, copy, charge, kind in sources:
        first = next_cycle.get(copy, NOISE_SETTLE_CYCLES)
        if kind != "line" and last_kind.get(copy) == "line":
            first += LINE_CLEAR_CYCLES
        last_kind[copy] = kind
        length = kick_cycles(kind) + (1 if kind == "line" else recover)
        blocks.append(Block(name, node, copy, charge, kind, first, length))
        next_cycle[copy] = first + length
    return blocks, max(next_cycle.values()) + 1


def kick_cycles(kind):
    return LINE_KICK_CYCLES if kind == "line" else KICK_CYCLES


def kick_sources(blocks, rises, period):
    lines = []
    for index, block in enumerate(blocks):
        starts = tuple(rises[block.first:block.first + kick_cycles(block.kind)])
        lines.append(current_pwl(f"kick{index}", f"{block.copy}.{block.node}",
                                 kick_points(starts, period, block.charge)))
    return lines


def followed_edges(time, waves, names, rises, period, vdd):
    """Rising edge of each node for each clock cycle, NaN where it does not follow."""
    half = vdd / 2
    node_edges = [measure.edges(time, waves[name], half) for name in names]
    table = np.full((len(rises), len(names)), np.nan)
    for cycle, rise in enumerate(rises):
        path = cm.follow_edge(rise, node_edges, period)
        table[cycle, :len(path)] = path
    return table


def copy_shifts(time, waves, copy, names, rises, period, vdd):
    """Edge of each named node in a kicked copy less the same edge in copy xref, per cycle."""
    kicked = followed_edges(time, waves, [f"{copy}.{name}" for name in names], rises, period, vdd)
    reference = followed_edges(time, waves, [f"xref.{name}" for name in names], rises, period, vdd)
    return kicked - reference, reference


def block_sensitivity(shifts, block, period, ratio):
    """Edge shift of each column per ampere held over a cycle, from one block of kicks.

    The shifts are taken from the cycle before the block, since the copies' operating
    points agree only to the solver's tolerance. A line or bias source's kicks add up
    over the cycles that follow them, and what a bias node's slow return leaves beyond
    the block is added as a geometric tail at the bias pole's ratio a cycle. A kick on
    vctrl stays, so that source's shift is the settled one, reached at the same ratio;
    a current held over one cycle leaves the same charge.
    """
    total = KICKS * block.charge
    window = shifts[block.first - 1:block.first + block.length]
    if block.first < 1 or not np.all(np.isfinite(window)):
        raise MeasurementError(f"{block.name}: an edge is missing in the kick block")
    window = window[1:] - window[0]
    if block.kind == "vctrl":
        settled = window[-1] + cm.geometric_tail(window[-1] - window[-2], ratio)
        return period * settled / total
    tail = cm.geometric_tail(window[-1], ratio) if block.kind == "bias" else 0.0
    return period * (np.sum(window, axis=0) + tail) / total


def phase_rows(shifts, block, period):
    """Edge shift of each column per ampere held over a cycle, at each kick phase of a line block.

    The kicks ascend in phase from cycle to cycle, so while they come before the node's
    passage each moves the edge of its own cycle, and once they come after it the edge of
    the next. The edge between the two takes neither kick and is the smallest; what it
    holds goes with the phase after it, so that the rows keep the block's sum.
    """
    window = shifts[block.first - 1:block.first + block.length]
    if block.kind != "line" or block.length != LINE_KICK_CYCLES + 1:
        raise MeasurementError(f"{block.name}: a block of {block.length} cycles gives no sensitivity against phase")
    if block.first < 1 or not np.all(np.isfinite(window)):
        raise MeasurementError(f"{block.name}: an edge is missing in the kick block")
    edges = window[1:] - window[0]
    gap = int(np.argmin(np.max(np.abs(edges), axis=1)))
    rows = np.delete(edges, gap, axis=0)
    rows[min(gap, KICKS - 1)] += edges[gap]
    return period * rows / block.charge


def kick_split(line_nodes, recover):
    """Line nodes kicked in xkick_bias ahead of its bias blocks.

    The two kicked copies are made to end as close together as they can, so that the
    run is shortest. A line node's kick is over within its block, while a bias kick
    leaves a slow tail, so line blocks always come before the bias blocks of a copy. vctrl,
    whose kick stays, comes last in xkick, since after vbp's block it read the end of
    vbp's return as its own.
    """
    line, bias = LINE_KICK_CYCLES + 1, KICK_CYCLES + recover

    def clear(nodes):
        return LINE_CLEAR_CYCLES if nodes else 0

    return min(range(line_nodes + 1),
               key=lambda shared: max((line_nodes - shared) * line + clear(line_nodes - shared) + bias,
                                      shared * line + clear(shared) + 2 * bias))


def part_nodes(nodes, part, parts):
    """The line nodes of one of parts runs, in runs of nearly equal size."""
    if not 0 <= part < parts or len(nodes) < parts:
        raise SimulationError(f"{len(nodes)} kick nodes cannot fill part {part} of {parts}")
    size, extra = divmod(len(nodes), parts)
    first = part * size + min(part, extra)
    return nodes[first:first + size + (part < extra)]


def noise_line_job(folder, vdd, band, vctrl, stage_path, pole, part, parts, costs):
    """Impulse sensitivities of one part of the line's nodes; the last part also kicks vbn, vbp and vctrl."""
    period = 1 / LOCK_FREQUENCY
    ratio = math.exp(-2 * math.pi * pole * period)
    recover = math.ceil(RECOVER_TAUS / (2 * math.pi * pole) / period)
    nodes = part_nodes(sorted(stage_path["kicks"].items()), part, parts)
    last = part == parts - 1
    shared = kick_split(len(nodes), recover) if last else len(nodes) // 2
    sources = [(f"xs1.{node}", parent, "xkick_bias" if index < shared else "xkick", LINE_CHARGE, "line")
               for index, (node, parent) in enumerate(nodes)]
    if last:
        sources += [("vbn", "vbn", "xkick_bias", BIAS_CHARGE, "bias"),
                    ("vbp", "vbp", "xkick_bias", BIAS_CHARGE, "bias"),
                    ("vctrl", "vctrl", "xkick", VCTRL_CHARGE, "vctrl")]
    blocks, cycles = noise_blocks(sources, recover)
    rises = FIRST_RISE + period * np.arange(cycles + 1)
    stop = float(rises[-1] + period)

    def setup(path, step):
        return setup_text(path, ("gq_delay_stage", "gq_charge_pump"),
                          {**band_params(band), "vctrl": vctrl, "stop": stop, "step": step},
                          [pwl("clock", "clock", clock_points(list(rises) + [stop], [0.5] * len(rises))),
                           *kick_sources(blocks, rises, period)])

    # A cold start leaves the loop node on its capacitor at the lock point.
    held = ".ic " + " ".join(f"v({copy}.vctrl)={vctrl:.6f}" for copy in ("xkick", "xkick_bias", "xref"))
    name = f"noise_line_{part}"
    delay = run_transient(folder / name, "noise_line", name, setup, costs, [held])
    names = tuple(f"tap{k}" for k in range(TAPS + 1))
    copies = ("xkick", "xkick_bias", "xref")
    time, waves = read_run(folder / name / "noise_line.dat",
                           [f"{copy}.{name}" for copy in copies for name in names], delay)
    shifts = {copy: copy_shifts(time, waves, copy, names, rises[:-1], period, vdd)[0] for copy in copies[:-1]}
    results = {block.name: block_sensitivity(shifts[block.copy], block, period, ratio) for block in blocks}
    phases = {block.name: phase_rows(shifts[block.copy], block, period) for block in blocks if block.kind == "line"}
    reference = followed_edges(time, waves, [f"xref.{name}" for name in names], rises[:-1], period, vdd)
    full = reference[NOISE_SETTLE_CYCLES:cycles - 1, 4] - reference[NOISE_SETTLE_CYCLES:cycles - 1, 0]
    floor = max(np.abs(shift[:NOISE_SETTLE_CYCLES]).max(initial=0.0) for shift in shifts.values())
    full_delay = at_lock_point(full, period)
    return {"sensitivity": results, "phases": phases, "full_line_delay": full_delay, "floor": floor}


def merged_noise(parts):
    """One impulse result from the results of its parts."""
    merged = {"sensitivity": {}, "phases": {}}
    for result in parts:
        for key in ("sensitivity", "phases"):
            clash = set(merged[key]) & set(result[key])
            if clash:
                raise MeasurementError(f"impulse parts kick the same sources: {sorted(clash)}")
            merged[key].update(result[key])
    if "full_line_delay" in parts[0]:
        merged["full_line_delay"] = float(np.mean([result["full_line_delay"] for result in parts]))
        merged["floor"] = max(result["floor"] for result in parts)
    return merged


def at_lock_point(full, period):
    """Mean tap0 to tap4 delay of the reference copy, which must lie within LOCK_POINT_SHARE of T.

    Sensitivities taken away from the lock point describe another bias, so such a run fails.
    """
    delay = float(np.nanmean(full)) if np.size(full) and np.any(np.isfinite(full)) else math.nan
    if not math.isfinite(delay):
        raise MeasurementError("noise_line: the reference copy gives no tap0 to tap4 delay")
    if abs(delay - period) > LOCK_POINT_SHARE * period:
        raise MeasurementError(f"noise_line: the line runs at {delay / PS:.1f} ps against a period of "
                               f"{period / PS:.1f} ps, away from the lock point")
    return delay


def noise_head_job(folder, vdd, band, vctrl, dca_path, part, parts, costs):
    """Impulse sensitivities of one part of the duty adjust's nodes."""
    period = 1 / LOCK_FREQUENCY
    copies = ("xkick", "xkick_second")
    sources = [(f"xdca.{node}", parent, copies[index % 2], LINE_CHARGE, "line")
               for index, (node, parent) in enumerate(part_nodes(sorted(dca_path["kicks"].items()), part, parts))]
    blocks, cycles = noise_blocks(sources, 0)
    rises = FIRST_RISE + period * np.arange(cycles + 1)
    stop = float(rises[-1] + period)

    def setup(path, step):
        return setup_text(path, ("gq_delay_stage", "gq_charge_pump", "gq_divider", "gq_phase_sampler"),
                          {**band_params(band), "vctrl": vctrl, "stop": stop, "step": step},
                          [pwl("clock", "clock", clock_points(list(rises) + [stop], [0.5] * len(rises))),
                           *kick_sources(blocks, rises, period)])

    name = f"noise_head_{part}"
    delay = run_transient(folder / name, "noise_head", name, setup, costs)
    names = ("dca", "tap0", "tap1")
    time, waves = read_run(folder / name / "noise_head.dat",
                           [f"{copy}.{name}" for copy in (*copies, "xref") for name in names], delay)
    shifts = {copy: copy_shifts(time, waves, copy, names, rises[:-1], period, vdd)[0] for copy in copies}
    return {"sensitivity": {block.name: block_sensitivity(shifts[block.copy], block, period, 0.0)
                            for block in blocks},
            "phases": {block.name: phase_rows(shifts[block.copy], block, period) for block in blocks}}


# NOISE DENSITIES
def si_value(text):
    """A SPICE number such as 40n or 2e-08."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumk])?", text.lower())
    if not match:
        raise SimulationError(f"cannot read the value {text}")
    scale = {None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    return float(match.group(1)) * scale[match.group(2)]


def fixture_lines(index, device, terminals):
    """A copy of one device at its bias point, its drain held through an inductor."""
    words = device.line.split()
    lines = [f"vsource{index} source{index} 0 {terminals['source']:.6f}",
             f"vfeed{index} feed{index} 0 {terminals['drain']:.6f}",
             f"lfeed{index} feed{index} drain{index} 1",
             f"iprobe{index} 0 drain{index} dc 0 ac 1"]
    if device.kind == "r":
        lines.append(f"rfixture{index} drain{index} source{index} {words[3]}")
        return lines
    params = [word for word in words[6:] if "=" in word]
    if any("{" in word for word in params):
        raise SimulationError(f"{device.name}: a size given by an expression cannot be copied to a fixture")
    lines += [f"vgate{index} gate{index} 0 {terminals['gate']:.6f}",
              f"vbulk{index} bulk{index} 0 {terminals['bulk']:.6f}",
              f"nfixture{index} drain{index} gate{index} source{index} bulk{index} {words[5]} " + " ".join(params)]
    return lines


def density_rows(text, names):
    """Densities echoed as density NAME HZ ROOT, as (frequencies, {name: density})."""
    rows = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 4 and words[0] == "density":
            try:
                rows.setdefault(words[1], []).append((float(words[2]), float(words[3])))
            except ValueError as error:
                raise MeasurementError(f"density row is not numeric: {line.strip()}") from error
    missing = [name for name in names if name not in rows]
    if missing:
        raise MeasurementError(f"noise densities missing: {missing}")
    frequencies = np.array([row[0] for row in rows[names[0]]])
    result = {}
    for name in names:
        table = np.array(rows[name])
        if table.shape[0] != frequencies.size or not np.allclose(table[:, 0], frequencies, rtol=1e-4):
            raise MeasurementError(f"{name}: densities at other frequencies")
        result[name] = cm.density(table[:, 1])
    return frequencies, result


def loop_density_job(folder, vctrl, costs):
    def setup(path, options):
        return setup_text(path, ("gq_charge_pump",), {"vctrl": vctrl}, [f".options {options}"])

    text = run_solved(folder / "noise_density", "noise_density", "noise_density", setup, costs)
    frequencies, densities = density_rows(text, ["vbp", "vbn", "vctrl_idle", "vctrl_on"])
    return {"frequency": frequencies, "density": densities}


def fixture_job(folder, devices, costs):
    fixtures = []
    for index, (device, terminals) in enumerate(devices, start=1):
        fixtures += fixture_lines(index, device, terminals)

    def setup(path, options):
        return setup_text(path, (), {"fixtures": len(devices)}, [f".options {options}", *fixtures])

    text = run_solved(folder / "noise_fixture", "noise_fixture", "noise_fixture", setup, costs)
    frequencies, densities = density_rows(text, [f"fixture{k}" for k in range(1, len(devices) + 1)])
    return {"frequency": frequencies, "density": densities}


# SCHEDULE
@dataclass
class Spawn:
    """A job's result that adds jobs to the schedule, ahead of those waiting."""
    value: object
    jobs: dict


def run_graph(jobs, order, workers):
    """Runs jobs (name -> (dependencies, function of the results so far)) at most workers at a time.

    Ready jobs start in the given order of priority, and the first failure stops the rest.
    A job may depend on one that a Spawn adds later.
    """
    jobs, order = dict(jobs), list(order)
    results, running = {}, {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        while len(results) < len(jobs):
            ready = [name for name in order if name not in results and name not in running.values()
                     and all(dependency in results for dependency in jobs[name][0])]
            while ready and len(running) < workers:
                name = ready.pop(0)
                running[pool.submit(jobs[name][1], dict(results))] = name
            if not running:
                raise SimulationError("characterisation jobs wait on each other")
            done, _ = wait(list(running), return_when=FIRST_COMPLETED)
            for future in done:
                name = running.pop(future)
                try:
                    result = future.result()
                except (SimulationError, MeasurementError) as error:
                    for other in running:
                        other.cancel()
                    raise type(error)(f"characterisation stopped at {name}: {error}") from error
                except Exception:
                    for other in running:
                        other.cancel()
                    raise
                if isinstance(result, Spawn):
                    clash = [new for new in result.jobs if new in jobs]
                    if clash:
                        raise SimulationError(f"{name} adds jobs that exist already: {clash}")
                    jobs.update(result.jobs)
                    order[:0] = list(result.jobs)
                    result = result.value
                results[name] = result
    return results


# ASSEMBLY
def device_sensitivity(isf, device):
    """Edge shift per ampere of a device's noise current, which leaves its drain and enters its source."""
    zero = np.zeros_like(next(iter(isf.values())))
    return isf.get(device.drain, zero) - isf.get(device.source, zero)


def stage_vector(values, stage):
    """Tap0 to tap4 shifts for a device in stage S<stage>, from the same device kicked in S1."""
    return [float(values[tap - stage + 1]) if tap >= stage else 0.0 for tap in range(TAPS)]


def kicked_rows(noise, names):
    """Sensitivity rows against phase of the named line nodes, refused where a kick block gave none."""
    missing = [name for name in names if name not in noise.get("phases", {})]
    if missing:
        raise MeasurementError(f"no sensitivity against phase for {missing}")
    return {name.split(".", 1)[1]: np.asarray(noise["phases"][name], dtype=float) for name in names}


def noise_sources(paths, line_noise, head_noise, loop_densities, fixture_densities, reset_pulse):
    if not np.allclose(loop_densities["frequency"], fixture_densities["frequency"], rtol=1e-4):
        raise MeasurementError("the loop and device densities are at different frequencies")
    frequency = loop_densities["frequency"].tolist()
    density = {**loop_densities["density"], **fixture_densities["density"]}
    period = 1 / LOCK_FREQUENCY
    stage_isf = {node: line_noise["sensitivity"][f"xs1.{node}"] for node in paths["stage"]["kicks"]}
    dca_isf = {node: head_noise["sensitivity"][f"xdca.{node}"] for node in paths["dca"]["kicks"]}
    stage_rows = kicked_rows(line_noise, [f"xs1.{node}" for node in paths["stage"]["kicks"]])
    dca_rows = kicked_rows(head_noise, [f"xdca.{node}" for node in paths["dca"]["kicks"]])
    # A shift at tap1 carries on to the later taps as the strongest kick in S1 shows.
    strongest = max(stage_isf.values(), key=lambda values: abs(values[1]))
    if abs(strongest[1]) <= 0:
        raise MeasurementError("the kicks in S1 moved tap1 by nothing, so no propagation gain exists")
    gains = strongest / strongest[1]

    def head_vector(values):
        return [float(values[1]), float(values[2])] + [float(values[2] * gains[tap]) for tap in (2, 3, 4)]

    sources = []
    devices = paths["stage"]["devices"] + paths["dca"]["devices"]
    for index, (device, _) in enumerate(devices, start=1):
        psd = density[f"fixture{index}"].tolist()
        if index <= len(paths["stage"]["devices"]):
            values = device_sensitivity(stage_isf, device)
            rows = device_sensitivity(stage_rows, device)
            for stage in range(TAPS):
                label = "head" if stage == 0 else "line"
                sources.append(NoiseSource(f"{label}_s{stage}_{device.name}", f"xs{stage}.{device.drain}", "line",
                                           frequency, psd, stage_vector(values, stage),
                                           [stage_vector(row, stage) for row in rows]))
        else:
            values = device_sensitivity(dca_isf, device)
            rows = device_sensitivity(dca_rows, device)
            sources.append(NoiseSource(f"dca_{device.name}", f"xdca.{device.drain}", "line", frequency, psd,
                                       head_vector(values), [head_vector(row) for row in rows]))
    # The control nodes' kicks give their cycle average alone, which their slow return
    # leaves much the same at every phase, so they count as flat.
    for name in ("vbn", "vbp"):
        vector = [float(value) for value in line_noise["sensitivity"][name][:TAPS]]
        sources.append(NoiseSource(f"bias_{name}", name, "control", frequency, density[name].tolist(), vector,
                                   [vector]))
    duty = reset_pulse / period
    loop = (1 - duty) * density["vctrl_idle"] + duty * density["vctrl_on"]
    vector = [float(value) for value in line_noise["sensitivity"]["vctrl"][:TAPS]]
    sources.append(NoiseSource("loop_vctrl", "vctrl", "control", frequency, loop.tolist(), vector, [vector]))
    return sources


def merge_line(measured, band, k, result):
    entry = measured.setdefault((band, k), {"delay": {}, "walk": {}, "settle": 0.0})
    if result.get("stopped_above"):
        entry["stopped_above"] = True
    entry["delay"].update(result["delay"])
    entry["walk"].update(result["walk"])
    entry["settle"] = max(entry["settle"], result["settle"])


def loop_frequency():
    """The loop bench's input frequency, SIGNOFF_FIN_GHZ or 4.0 GHz."""
    text = os.environ.get("SIGNOFF_FIN_GHZ") or f"{LOCK_FREQUENCY / 1e9:g}"
    try:
        frequency = float(text) * 1e9
    except ValueError as error:
        raise SimulationError(f"SIGNOFF_FIN_GHZ={text!r} is not a frequency") from error
    if not frequency > 0:
        raise SimulationError(f"SIGNOFF_FIN_GHZ={text!r} is not a frequency")
    return frequency


def characterise(folder, workers=None, purpose="model"):
    """The model's parameter set at the corner of $SIGNOFF_HEADER, from runs made here.

    For the model every band is run over the whole vctrl window at 3.2, 4.0 and 5.0 GHz,
    and the blocks at the 4.0 GHz lock point. The noise sources are an estimate from
    simulated impulse sensitivities and device noise densities, since ngspice's devices
    are silent in a transient.

    For the loop bench only what its run and its comparison use is run, at the loop's
    frequency: every band at the preset level, where the search reads the line, the whole
    window of the bands that the model's sequence runs the loop in, and the blocks at
    that lock point. The noise sources and the comparator's mismatch seeds are left out
    and named in the set's unmeasured list; the comparator's balance without mismatch
    serves the sequence's decisions.
    """
    # Every ngspice run waits for a slot of the machine-wide pool, one a core, so a worker
    # a core keeps a bench's own runs from queueing behind its thread count when cores are idle.
    workers = workers or os.cpu_count() or 1

    if purpose not in PURPOSES:
        raise SimulationError(f"purpose {purpose!r} is not one of {PURPOSES}")
    folder = Path(folder) / "model"
    vdd = corner_value("vdd")
    frequency = LOCK_FREQUENCY if purpose == "model" else loop_frequency()
    keys = set(FREQUENCIES) if purpose == "model" else {frequency_key(frequency)}
    lock_key = frequency_key(frequency)
    check_tap_load()
    costs = Costs()
    measured = {}

    def grid(results):
        points, top = curve_points(vdd, results["preset"])
        if purpose == "model":
            jobs, merge = window_jobs(folder, vdd, points, range(BANDS), keys, measured, costs)
            return Spawn({"points": points, "top": top}, {**jobs, "curves": (tuple(jobs), merge)})
        jobs = {f"line_b{band}_p{top}": ((), lambda r, band=band: line_job(
            folder, vdd, f"line_b{band}_p{top}", band, points[top], keys, costs)) for band in range(BANDS)}

        def around_start(r):
            for band in range(BANDS):
                merge_line(measured, band, top, r[f"line_b{band}_p{top}"])
            start = search_start(line_table(points, measured, lock_key), top, 1 / frequency)
            bands = [band for band in (start - 1, start, start + 1) if 0 <= band < BANDS]
            window, merge = window_jobs(folder, vdd, points, bands, keys, measured, costs)
            return Spawn(None, {**window, "curves": (tuple(window), merge)})

        jobs["line_top"] = (tuple(jobs), around_start)
        return Spawn({"points": points, "top": top}, jobs)

    def lock(results):
        points, top = results["grid"]["points"], results["grid"]["top"]
        table = line_table(points, results["curves"], lock_key)
        band, vctrl, kdl = lock_point(points, table, 1 / frequency, top)
        return {"band": band, "vctrl": vctrl, "kdl": kdl}

    def at_lock(job, *extra):
        return lambda r: job(folder, vdd, r["lock"]["band"], r["lock"]["vctrl"], *(e(r) for e in extra), costs)

    def fixtures(results):
        paths = results["dca"]["paths"]
        return fixture_job(folder, paths["stage"]["devices"] + paths["dca"]["devices"], costs)

    def lock_pole(results):
        poles = [min(pair) for pair in results["bias"]["poles"]]
        return float(np.interp(results["lock"]["vctrl"], results["bias"]["sweep"], poles))

    jobs = {
        "preset": ((), lambda r: preset_job(folder, costs)),
        "grid": (("preset",), grid),
        "bias": (("grid",), lambda r: bias_job(folder, vdd, r["grid"]["points"], costs)),
        "lock": (("curves", "grid"), lock),
        "dca": (("lock",), lambda r: dca_job(folder, vdd, r["lock"]["band"], r["lock"]["vctrl"], costs, frequency,
                                             missing_ends=purpose == "loop")),
        "pfd": (("lock",), lambda r: pfd_job(folder, vdd, r["lock"]["band"], r["lock"]["vctrl"], costs, frequency)),
        "mux": ((), lambda r: mux_job(folder, vdd, 0.5 * vdd, costs)),
        "detector": ((), lambda r: detector_job(folder, vdd, costs)),
        "comparator_centre": ((), lambda r: comparator_centre(folder, vdd, costs)),
    }
    for band in range(BANDS):
        jobs[f"pump_b{band}"] = (("grid",), lambda r, band=band: pump_job(folder, vdd, r["grid"]["points"], band,
                                                                           costs))
    first = ["preset", "grid", "lock", "dca", "pfd"]
    last = [f"pump_b{band}" for band in range(BANDS)] + ["bias", "comparator_centre", "mux", "detector"]
    if purpose == "model":
        batches = {f"comparator_b{first}": SEEDS[first:first + SEEDS_PER_DECK]
                   for first in range(0, len(SEEDS), SEEDS_PER_DECK)}
        line_parts = [f"noise_line_{part}" for part in range(NOISE_PARTS)]
        head_parts = [f"noise_head_{part}" for part in range(NOISE_PARTS)]
        for part in range(NOISE_PARTS):
            jobs[line_parts[part]] = (("dca", "bias"), at_lock(
                noise_line_job, lambda r: r["dca"]["paths"]["stage"], lock_pole,
                lambda r, part=part: part, lambda r: NOISE_PARTS))
            jobs[head_parts[part]] = (("dca",), at_lock(
                noise_head_job, lambda r: r["dca"]["paths"]["dca"], lambda r, part=part: part, lambda r: NOISE_PARTS))
        jobs.update({
            "noise_line": (tuple(line_parts), lambda r: merged_noise([r[name] for name in line_parts])),
            "noise_head": (tuple(head_parts), lambda r: merged_noise([r[name] for name in head_parts])),
            "noise_density": (("lock",), lambda r: loop_density_job(folder, r["lock"]["vctrl"], costs)),
            "noise_fixture": (("dca",), fixtures),
            "comparator": (tuple(batches), lambda r: {"offsets": {seed: value for name in batches
                                                                  for seed, value in r[name].items()}}),
        })
        for name, seeds in batches.items():
            jobs[name] = (("comparator_centre",), lambda r, name=name, seeds=seeds: comparator_batch(
                folder, vdd, seeds, r["comparator_centre"], costs, name.split("_")[1]))
        first = ["preset", "grid", "lock", "dca", *line_parts, *head_parts, "noise_line", "noise_head",
                 "noise_fixture", "pfd", "noise_density"]
        last = ["bias", "comparator_centre", *batches, "comparator"] + last[:BANDS] + ["mux", "detector"]
    results = run_graph(jobs, first + last, workers)
    points = results["grid"]["points"]
    # The model's sequence may run the loop in a band beyond the three about the search's
    # start, and such a band is run over the window as well.
    for _ in range(LOOP_ROUNDS if purpose == "loop" else 0):
        results["curves"] = dict(measured)
        used = loop_bands(assemble(results, vdd, purpose, frequency), frequency)
        bands = sorted(band for band in used if any((band, k) not in measured for k in range(len(points))))
        if not bands:
            break
        window, merge = window_jobs(folder, vdd, points, bands, keys, measured, costs)
        merge(run_graph(window, list(window), workers))
    else:
        if purpose == "loop":
            raise SimulationError(f"the model still runs the loop in bands not run after {LOOP_ROUNDS} rounds")
    results["curves"] = dict(measured)
    parameters = assemble(results, vdd, purpose, frequency)
    report(parameters, results, points, costs)
    return parameters


def assemble(results, vdd, purpose="model", frequency=LOCK_FREQUENCY):
    lock, dca, pfd = results["lock"], results["dca"], results["pfd"]
    points, measured = results["grid"]["points"], results["curves"]
    keys = FREQUENCIES if purpose == "model" else (frequency_key(frequency),)
    delay = {key: line_table(points, measured, key) for key in keys}
    walk_curve = [measured.get((lock["band"], k), {}).get("walk", {}).get(frequency_key(frequency), math.nan)
                  for k in range(len(points))]
    walk = float(np.interp(lock["vctrl"], points, walk_curve))
    pump_up = [results[f"pump_b{band}"]["up"] for band in range(BANDS)]
    pump_down = [results[f"pump_b{band}"]["down"] for band in range(BANDS)]
    capacitance = [float(value) for value in results["bias"]["capacitance"]]
    poles = results["bias"]["poles"]
    fall = dca["fall"]
    if purpose == "model":
        sources = noise_sources(dca["paths"], results["noise_line"], results["noise_head"], results["noise_density"],
                                results["noise_fixture"], pfd["reset"])
        offsets = [results["comparator"]["offsets"][seed] for seed in SEEDS]
        unmeasured = []
    else:
        sources, offsets = [], []
        unmeasured = ["band_curves", "noise", "comparator_offsets"]
    parameters = Parameters(
        corner=os.environ.get("SIGNOFF_CORNER", ""),
        vdd=vdd,
        temperature=corner_value("temp"),
        source={"command": "gelid_quad.characterise", "corner": os.environ.get("SIGNOFF_CORNER", ""),
                "purpose": purpose},
        vctrl=list(points),
        delay=delay,
        head_delay=float(dca["head"]),
        walk_per_stage=walk,
        vbp_pole=float(min(min(pair) for pair in poles)),
        pump_up=pump_up,
        pump_down=pump_down,
        vctrl_capacitance=capacitance,
        preset_level=results["preset"],
        pfd_gain=pfd["gain"],
        pfd_offset=pfd["offset"],
        pfd_blind_zone=pfd["blind"],
        pfd_reset_pulse=pfd["reset"],
        dca_codes=list(DCA_CODES),
        dca_fall_shift=[float(fall[code] - fall[MID_CODE]) for code in DCA_CODES],
        dca_mid_duty_shift=float(fall[MID_CODE] - dca["rise"][MID_CODE]),
        detector_gain=results["detector"]["gain"],
        detector_tau=results["detector"]["tau"],
        mux_tau=results["mux"]["tau"],
        comparator_offsets=offsets,
        sampler_lead=float(dca["lead"]),
        noise=sources,
        lock_frequency=frequency,
        comparator_balance=float(results["comparator_centre"]["balance"]),
        unmeasured=unmeasured,
    ).check()
    return parameters


# LOG
def report(parameters, results, points, costs):
    """A short table of the measured figures for the log; no line looks like a bench figure."""
    lock, centre = results["lock"], results["comparator_centre"]
    period = 1 / parameters.lock_frequency
    measured = results["curves"]
    lines = [f"Characterisation at corner {parameters.corner or '?'} for the "
             f"{parameters.source.get('purpose', 'model')} (schematic, simulations of this run)"]
    if parameters.unmeasured:
        lines.append("Not measured, so the model gives nothing that needs them: " + ", ".join(parameters.unmeasured))
    for key in sorted(parameters.delay, key=float):
        lines.append(f"Line delay D at {key} GHz (ps), bands down, vctrl across "
                     "(stop: no clock passes, dot: not run, below a stop at every frequency): " + " ".join(f"{volts:.3f}" for volts in points))
        for band, row in enumerate(parameters.delay[key]):
            cells = []
            for k, value in enumerate(row):
                if math.isfinite(value):
                    cells.append(f"{value / PS:6.1f}")
                else:
                    cells.append("  stop" if key in measured.get((band, k), {}).get("delay", {}) else "     .")
            lines.append(f"  band {band}: " + " ".join(cells))
    up = float(np.interp(lock["vctrl"], points, parameters.pump_up[lock["band"]]))
    down = float(np.interp(lock["vctrl"], points, parameters.pump_down[lock["band"]]))
    settle = max(entry["settle"] for entry in measured.values())
    lines += [
        f"Largest change of D between the last two edges of a segment: {settle * 100:.2f} % of D",
        f"Lock at {parameters.lock_frequency / 1e9:.1f} GHz: band {lock['band']}, vctrl {lock['vctrl']:.4f} V, "
        f"Kdl {lock['kdl'] / PS:.0f} ps/V",
    ]
    if "noise_line" in results:
        lines.append(f"Full line S0 to S5 at that point: D {results['noise_line']['full_line_delay'] / PS:.2f} ps "
                     f"against a period of {period / PS:.2f} ps")
    lines += [
        f"Pump at lock: up {up * 1e6:.3f} uA, down {down * 1e6:.3f} uA; vctrl capacitance "
        f"{np.interp(lock['vctrl'], points, parameters.vctrl_capacitance) * 1e12:.4f} pF; preset level {parameters.preset_level:.4f} V",
        "vctrl capacitance (fF) at the points: " + " ".join(f"{value * 1e15:.1f}"
                                                           for value in parameters.vctrl_capacitance),
        f"Bias pole, lowest over the window: {parameters.vbp_pole / 1e6:.0f} MHz",
        f"PFD: gain {parameters.pfd_gain:.4f}, offset {parameters.pfd_offset / PS:.3f} ps, reset pulse "
        f"{parameters.pfd_reset_pulse / PS:.2f} ps, blind zone {parameters.pfd_blind_zone / PS:.2f} ps",
        f"Duty adjust: fall shift {parameters.dca_fall_shift[0] / PS:.2f} ps at code 0 and "
        f"{parameters.dca_fall_shift[-1] / PS:.2f} ps at 255, fall less rise {parameters.dca_mid_duty_shift / PS:.2f}"
        f" ps at 128; head stage {parameters.head_delay / PS:.2f} ps; sampler clock {parameters.sampler_lead / PS:.2f}"
        f" ps after the duty adjust; walk {parameters.walk_per_stage * 100:.3f} % a stage",
        f"Detector: {parameters.detector_gain * 1e3:.1f} mV per unit of d0 + d180 - 1, tau "
        f"{parameters.detector_tau / NS:.3f} ns; monitor mux tau " +
        ", ".join(f"{tau / NS:.3f}" for tau in results["mux"]["taus"]) + " ns after each mon_sel change",
        f"Comparator balance without mismatch: {parameters.comparator_balance * 1e3:.3f} mV; slowest decision of the"
        f" search's last row beyond {OVERDRIVE * 1e3:g} mV of it {centre['slowest'] / PS:.0f} ps after the clock edge,"
        f" at {centre['slowest_input'] * 1e3:.3f} mV from the balance, against ck_div's high phase of"
        f" {DECISION_WINDOW / PS:.0f} ps at 5.0 GHz",
    ]
    edgeless = duty_measure.edgeless_codes(results["dca"]["fall"])
    if edgeless:
        lines.append(f"Duty adjust at {parameters.lock_frequency / 1e9:.2f} GHz and a 50% input: no falling edge "
                     f"within 0.8 T at codes {edgeless}, so the model refuses the codes beyond the last one with an edge")
    if parameters.comparator_offsets:
        offsets = np.array(parameters.comparator_offsets)
        lines.append(f"Comparator offsets over {offsets.size} seeds: sigma {np.std(offsets) * 1e3:.3f} mV, worst "
                     f"{offsets[np.argmax(np.abs(offsets))] * 1e3:.3f} mV")
    if parameters.noise:
        lines.append("Noise sources, an estimate from simulated impulse sensitivities and device noise: root density"
                     " at 10 MHz, edge shift of tap0 to tap4 per current held over a cycle (ps/uA), and at the"
                     " largest tap the rms over the kick phases against the mean (1 where flat)")
        for source in parameters.noise:
            if source.name.startswith("line_s") and not source.name.startswith("line_s1_"):
                continue
            root = math.sqrt(float(np.interp(math.log(1e7), np.log(source.psd_frequency), source.psd)))
            rows = np.asarray(source.phase_sensitivity)
            tap = int(np.argmax(np.abs(source.sensitivity)))
            mean = abs(source.sensitivity[tap])
            fold = math.sqrt(float(np.mean(rows[:, tap] ** 2))) / mean if mean > 0 else math.nan
            lines.append(f"  {source.name:28s} {root * 1e12:9.4f} pA/rtHz  "
                         + " ".join(f"{value * 1e6:9.4f}" for value in source.sensitivity) + f"  {fold:7.2f}")
        lines.append("  (line sources of S2 to S4 are S1's, moved along the taps; copies differ by up to "
                     f"{results['noise_line']['floor'] / PS:.2f} ps before any kick)")
    lines.append("Run seconds by part, wall time of each ngspice run: " + ", ".join(
        f"{part} {seconds:.0f}" for part, seconds in sorted(costs.table().items())))
    lines.append(f"Run seconds in all: {sum(costs.table().values()):.0f}; CPU seconds of every ngspice run: "
                 f"{costs.cpu():.0f}; wall time {costs.wall():.0f} s")
    print("\n".join(lines), flush=True)
