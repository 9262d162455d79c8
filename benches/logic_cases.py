import dataclasses
import json
import logging
import math
import os
from pathlib import Path

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.handle import HierarchyObject
from cocotb.triggers import FallingEdge, ReadWrite, RisingEdge, Timer
from cocotb.utils import get_sim_time

from gelid_quad import model
from gelid_quad.parameters import BANDS, Parameters
from gelid_quad.spice import ROOT

CORNERS = ("tt", "ss", "ff")
FREQUENCIES = (3.2e9, 4.0e9, 5.0e9)
SYNTHETIC = ROOT / "tests" / "cases" / "model_synthetic.json"
LOCK_CASES = [f"lock_{corner}_{frequency / 1e9:.1f}" for corner in CORNERS for frequency in FREQUENCIES]
# Host clocks at both ends of the 25 to 200 MHz range, each with ck_div at 400 and 625 MHz
HOST_CLOCKS = (25e6, 200e6)
MONITOR_FREQUENCIES = (3.2e9, 5.0e9)
MONITOR_PAIRS = [(reg_clk, frequency) for reg_clk in HOST_CLOCKS for frequency in MONITOR_FREQUENCIES]


def monitor_case(name, reg_clk, frequency):
    return f"{name}_{reg_clk / 1e6:.0f}mhz_{frequency / 1e9:.1f}ghz"


MONITOR_CASES = [monitor_case(name, reg_clk, frequency)
                 for name in ("gap_long", "gap_short", "steady_clock") for reg_clk, frequency in MONITOR_PAIRS]
CASES = LOCK_CASES + [
    "harmonic_start", "harmonic_forced", "harmonic_jump", "stuck_band", "high_lock", "out_of_range", "duty_beyond_trim",
    "jump_40", "jump_60", "pretrim_ripple", "tracking", "reset_midway", "forced_codes", "restart_flags",
    "harmonic_search", "jump_far_code", "tracking_past_trim", "forced_write_sweep", "pin_lock_ss_3.2_25mhz",
] + MONITOR_CASES

# SEQUENCE (doc/logic.rst)
BLANK = 8
VOTES = 7
READ = BLANK + VOTES
LOCK_WAIT = 60
PRESET_WAIT = 16
RETRY_WAIT = 1024
TOGGLE_CYCLES = 16
STOP_LIMIT = 16
MID_CODE = 128
BIAS, PRETRIM, SEARCH, LOCK, STUCK, TRIM, LOCKED, RETRY, CAL_FAIL = range(1, 10)
CONTROL, FORCED_BAND, FORCED_DTRIM, STATUS, BAND, DTRIM, STATE, LOSSES = range(8)
FORCE_BAND, FORCE_DTRIM, SKIP_CALIBRATION, RESTART = 1, 2, 4, 8
STOPPED_BIT = 4
CHECKS = ("window low", "window high", "phase", "tracking")

# BENCH
# ck_div starts 370 ps off a reg_clk edge, so that the two clocks share no edge at the start
# of a case.
REG_CLK = 100e6
CK_DIV_DELAY_PS = 5370
RESET_CYCLES = 4
LOCK_LIMIT = 2e-6            # the specification's lock time
ATTEMPT_CYCLES = 2000        # count limit for one lock attempt, above the retry wait
HOLD_CYCLES = 300            # held after lock, longer than the status handshake at 25 MHz
DUTY_RANGE = (0.48, 0.52)
PRETRIM_RANGE = 0.04         # duty error that the search tolerates after pre-trim
WINDOW = (0.2, 0.8)          # vctrl as a share of VDD, the checks in lock
ACQUISITION = (0.25, 0.55)   # vctrl as a share of VDD, the stuck check
SETUP_MARGIN = 0.02          # share of VDD kept from a window edge by a case's lock points
S90_MARGIN = 0.03            # preset delay kept this share of T from the s90 flip
HIGH_LOCK_STEP = 0.05e9      # frequency step of the high lock's search on the synthetic curves
PHASE_LIMIT = 0.05           # |D - T| / T once locked, far from any harmonic
CYCLE_TOLERANCE = 0          # lock time of the RTL against the model's sequence
CODE_TOLERANCE = 0           # dtrim of the RTL against the model's sequence
EVENT_CYCLES = 400           # count limit for a flag to follow an event
STUCK_MARGIN = 8e-12         # stuck band: preset delay of the first band tried above T
OUT_OF_RANGE_SHARE = 1.15    # band 0 at the preset against the period of the out-of-range case
TRACK_UPDATES = 24
TRACK_DRIFT = 0.01           # input duty drift over the tracking case
LONG_GAP_SHARE = 3           # long gap against the monitor's limit
SHORT_GAP_SHARE = 0.6        # short gap against the silence the monitor still takes as running
STEADY_CYCLES = 2000         # ck_div running without a gap, after lock
HARMONIC_FREQUENCIES = (5.0e9, 4.0e9, 3.2e9)
HARMONIC_MARGIN = 0.05       # vctrl at 2 T this share of VDD inside the window
HARMONIC_HOLD = 600          # cycles watched with the band forced onto the harmonic
JUMP_PAIRS = ((5.0e9, 3.2e9), (3.2e9, 5.0e9), (4.0e9, 5.0e9), (4.0e9, 3.2e9), (5.0e9, 4.0e9), (3.2e9, 4.0e9))
TRIM_HALF_SPAN = 64          # codes either side of the pre-trim code that the trim in lock reaches
FAR_CODE_MARGIN = 8          # codes beyond TRIM_HALF_SPAN that the far jump's new code needs
HARMONIC_SEARCH_SHARE = 1.95 # band 0's delay at the preset against T in the harmonic search case
RAIL_READINGS = 4            # tracking readings in a row past a rail before cal_fail
RAIL_DRIFT_CYCLES = 1500     # cycles over which the input duty drifts past the trim's reach
RAIL_MARGIN = 0.02           # duty still missing at the trim's rail when the drift ends
PIN_EDGES = 3                # reg_clk edges from the sequence's flag to its pin, at most
PIN_REG_CLK = 25e6           # slowest host clock
APERTURE_PS = 40             # a synchroniser's input that moves this close before its clock edge resolves at random
SWEEP_WRITES = 48            # forced code writes across the ck_div period
SWEEP_PHASES = 16            # parts of the ck_div period that the writes must each land in
SWEEP_REG_CLK_PS = 10124     # reg_clk period, 124 ps past five ck_div periods at 4 GHz, so writes walk in phase

LOG = logging.getLogger("logic_cases")


def parameters_for(corner):
    path = os.environ.get(f"LOGIC_PARAMETERS_{corner.upper()}")
    if not path:
        raise RuntimeError(f"LOGIC_PARAMETERS_{corner.upper()} is not set")
    return Parameters.from_json(Path(path))


class Results:
    """Records of one case, appended to the bench's results file."""

    def __init__(self, case):
        self.case = case
        self.path = Path(os.environ["LOGIC_RESULTS"])
        self.failed = []
        self._write(event="start")

    def _write(self, **record):
        with self.path.open("a") as stream:
            stream.write(json.dumps({"case": self.case, **record}) + "\n")

    def check(self, name, passed, detail=""):
        passed = bool(passed)
        self._write(event="check", check=name, passed=passed, detail=str(detail))
        if not passed:
            self.failed.append(f"{name}: {detail}")
            LOG.warning("%s: %s failed (%s)", self.case, name, detail)

    def end(self):
        self._write(event="end")
        assert not self.failed, f"{self.case}: " + "; ".join(self.failed)


class Cycle(dict):
    """Outputs of one ck_div cycle, with the plant's truth beside them."""

    __getattr__ = dict.__getitem__


class Driver:
    """What a case does to the loop, common to the RTL and to the model's sequence."""

    def __init__(self, parameters, frequency, duty, offset_index, seed, reg_clk):
        self.parameters = parameters
        self.frequency = frequency
        self.reg_clk = reg_clk
        self.plant = model.Plant(parameters, frequency=frequency, duty=duty, offset_index=offset_index, seed=seed)
        self.trace = []          # one Cycle a ck_div cycle since the last reset release
        self.elapsed = 0.0       # seconds since the last reset release

    @property
    def last(self):
        return self.trace[-1]

    @property
    def now(self):
        return len(self.trace)

    def set_frequency(self, hertz):
        self.frequency = hertz
        self.plant.set_frequency(hertz)

    def set_duty(self, fraction):
        self.plant.set_duty(fraction)

    def record(self, controls, state, sequence_locked, flags, check):
        """check names the check of step 7 that failed, and is read only at a loss of lock."""
        self.trace.append(Cycle(
            band=controls.band, dtrim=controls.dtrim, preset=bool(controls.preset), cp_en=bool(controls.cp_en),
            mon_sel=controls.mon_sel, state=int(state), sequence_locked=bool(sequence_locked), **flags,
            check=check, vctrl=self.plant.vctrl, delay=self.plant.delay, elapsed=self.elapsed))

    def first(self, condition, start=0):
        """Index of the first cycle from start that meets condition, or None."""
        for index in range(start, len(self.trace)):
            if condition(self.trace[index]):
                return index
        return None

    def rise(self, name, start=0):
        """Index of the first cycle from start where a flag rises, or None."""
        for index in range(max(start, 1), len(self.trace)):
            if self.trace[index][name] and not self.trace[index - 1][name]:
                return index
        return None

    async def until(self, condition, limit):
        for _ in range(limit):
            await self.cycles(1)
            if condition(self.last):
                return True
        return False

    async def until_rise(self, name, start, limit):
        for _ in range(limit):
            await self.cycles(1)
            if self.rise(name, max(start, self.now - 1)) is not None:
                return True
        return False


class Rtl(Driver):
    def __init__(self, dut, parameters, frequency, duty=0.5, offset_index=None, seed=1, reg_clk=REG_CLK):
        super().__init__(parameters, frequency, duty, offset_index, seed, reg_clk)
        self.dut = dut
        self.gap_seconds = None
        self.last_rise_ps = None     # simulation time of ck_div's last rising edge

    async def start(self):
        dut = self.dut
        dut.rst_n.value = 0
        dut.clk.value = 0
        for name in ("comp_q", "s0", "s90", "s180", "s270", "reg_we", "reg_addr", "reg_wdata"):
            getattr(dut, name).value = 0
        cocotb.start_soon(Clock(dut.reg_clk, round(1e12 / self.reg_clk), unit="ps").start())
        await Timer(CK_DIV_DELAY_PS, unit="ps")
        cocotb.start_soon(self._drive())
        await self.cycles(RESET_CYCLES)
        self.release()

    def release(self):
        self.dut.rst_n.value = 1
        self.trace = []
        self.elapsed = 0.0

    async def reset(self, cycles):
        self.dut.rst_n.value = 0
        await self.cycles(cycles)
        self.in_reset = self.last
        self.release()

    def _controls(self):
        dut = self.dut
        return model.Controls(band=int(dut.band.value), dtrim=int(dut.dtrim.value), cp_en=int(dut.cp_en.value),
                              preset=int(dut.preset.value), comp_en=int(dut.comp_en.value),
                              mon_sel=int(dut.mon_sel.value))

    async def _drive(self):
        """ck_div and the plant, one cycle at a time; the case waits on falling edges."""
        dut = self.dut
        while True:
            if self.gap_seconds is not None:
                seconds, self.gap_seconds = self.gap_seconds, None
                self.plant.gap(seconds)
                self.elapsed += seconds
                await Timer(round(seconds * 1e12), unit="ps")
            period = round(8e12 / self.frequency)
            dut.clk.value = 1
            self.last_rise_ps = get_sim_time("ps")
            await Timer(period // 2, unit="ps")
            controls = self._controls()
            observed = self.plant.cycle(controls)
            self.elapsed += period * 1e-12
            self.record(controls, dut.sequencer.step.value, dut.sequencer.locked.value,
                        {name: bool(getattr(dut, name).value) for name in ("locked", "lol", "cal_fail", "search_fail")},
                        CHECKS[int(dut.sequencer.check.value)])
            for name in ("comp_q", "s0", "s90", "s180", "s270"):
                getattr(dut, name).value = int(getattr(observed, name))
            dut.clk.value = 0
            await Timer(period - period // 2, unit="ps")

    async def cycles(self, count):
        for _ in range(count):
            await FallingEdge(self.dut.clk)

    async def gap(self, seconds, probe=None):
        """Stops ck_div for a time; probe, if given, is awaited with ck_div stopped."""
        self.gap_seconds = seconds
        if probe is not None:
            await Timer(round(seconds * 0.75e12), unit="ps")
            await probe()
        await FallingEdge(self.dut.clk)

    async def _registers_ready(self):
        """Waits out the reset synchroniser of the reg_clk domain, two reg_clk edges after release."""
        while int(self.dut.reg_rst_n.value) != 1:
            await FallingEdge(self.dut.reg_clk)

    async def write(self, address, value):
        """Writes a register; returns the simulation time (ps) of the reg_clk edge that takes it."""
        dut = self.dut
        await self._registers_ready()
        await FallingEdge(dut.reg_clk)
        dut.reg_addr.value = address
        dut.reg_wdata.value = value
        dut.reg_we.value = 1
        await RisingEdge(dut.reg_clk)
        edge = get_sim_time("ps")
        await FallingEdge(dut.reg_clk)
        dut.reg_we.value = 0
        return edge

    async def read(self, address):
        dut = self.dut
        await self._registers_ready()
        await FallingEdge(dut.reg_clk)
        dut.reg_addr.value = address
        await FallingEdge(dut.reg_clk)
        return int(dut.reg_rdata.value)


class Twin(Driver):
    """The model's own copy of the sequence on its own plant, run through the same case."""

    def __init__(self, parameters, frequency, duty=0.5, offset_index=None, seed=1, reg_clk=REG_CLK):
        super().__init__(parameters, frequency, duty, offset_index, seed, reg_clk)
        self.observed = model.Observations()
        self._new_sequence()

    def _new_sequence(self):
        self.registers = model.Registers()
        self.sequence = model.Sequence(registers=self.registers, reg_clk_period=1 / self.reg_clk)

    async def start(self):
        self.release()

    def release(self):
        self.trace = []
        self.elapsed = 0.0

    async def reset(self, cycles):
        for _ in range(cycles):
            self.observed = self.plant.cycle(model.Controls())
        self._new_sequence()
        self.release()

    async def cycles(self, count):
        for _ in range(count):
            controls = self.sequence.step(self.observed)
            self.observed = self.plant.cycle(controls)
            self.elapsed += 8 / self.frequency
            self.record(controls, controls.state, controls.locked,
                        {name: bool(getattr(controls, name)) for name in ("locked", "lol", "cal_fail", "search_fail")},
                        self.sequence.last_failure)

    async def gap(self, seconds, probe=None):
        self.plant.gap(seconds)
        self.sequence.gap(seconds, model.DIVIDE / self.frequency)
        self.elapsed += seconds

    async def write(self, address, value):
        if address == CONTROL:
            self.registers.force_band = bool(value & FORCE_BAND)
            self.registers.force_dtrim = bool(value & FORCE_DTRIM)
            self.registers.skip_calibration = bool(value & SKIP_CALIBRATION)
            if value & RESTART:
                self.registers.restart = True
        elif address == FORCED_BAND:
            self.registers.forced_band = value & 7
        elif address == FORCED_DTRIM:
            self.registers.forced_dtrim = value & 255


# CHECKS
def percent(duties):
    return ", ".join(f"{100 * duty:.2f}" for duty in duties) + " %"


def flags(cycle):
    return " ".join(f"{name}={int(cycle[name])}" for name in ("locked", "lol", "cal_fail", "search_fail"))


def state_flags(cycle):
    return bool(cycle.sequence_locked), cycle.state == CAL_FAIL, cycle.state == RETRY


def in_window(parameters, vctrl, window=WINDOW, margin=0.0):
    """Whether vctrl lies inside a window, given as shares of VDD, widened by margin volts at each end."""
    return window[0] * parameters.vdd - margin <= vctrl <= window[1] * parameters.vdd + margin


def in_acquisition(plant, vctrl):
    """Whether vctrl lies inside the acquisition window as the plant's comparator reads it.

    (vbuf + VDD)/2 is compared, so an offset moves each edge by twice the offset in vctrl.
    """
    return in_window(plant.parameters, vctrl, ACQUISITION, 2 * abs(plant.offset))


def lock_index(driver, start=0):
    return driver.rise("sequence_locked", start)


def since(driver, start, index):
    return driver.trace[index].elapsed - (driver.trace[start - 1].elapsed if start else 0.0)


async def settle(driver, start=0):
    """Runs to the sequence's lock after start and holds; returns the index where the sequence locked, or None.

    The hold is counted from the sequence's own lock, so that whatever a case does next lands
    at the same point of the checks in lock in the RTL and in the model.
    """
    if lock_index(driver, start) is None and not await driver.until_rise("sequence_locked", start, ATTEMPT_CYCLES):
        return None
    index = lock_index(driver, start)
    await driver.cycles(max(index + HOLD_CYCLES - driver.now, 0))
    return index


async def lock_and_check(results, rtl, twin, label="", start=0, twin_start=None, gap=0.0):
    """Both copies to lock, the RTL's lock checked against the specification and the model.

    start is the trace index from which a relock is counted, and the lock time leaves out a
    clock gap of gap seconds just before it.
    """
    twin_start = start if twin_start is None else twin_start
    parameters = rtl.parameters
    index = await settle(rtl, start)
    results.check(f"{label}locked", index is not None,
                  f"sequence locked {index - start} cycles from the start" if index is not None
                  else f"not within {ATTEMPT_CYCLES} cycles")
    if index is not None:
        shown = rtl.rise("locked", start)
        lock_time = since(rtl, start, shown) - gap if shown is not None else None
        results.check(f"{label}lock time", shown is not None and lock_time <= LOCK_LIMIT,
                      f"{lock_time * 1e9:.0f} ns" if shown is not None else "locked output never rose")
        at_lock = rtl.trace[index]
        results.check(f"{label}lock vctrl in the acquisition window", in_acquisition(rtl.plant, at_lock.vctrl),
                      f"{at_lock.vctrl / parameters.vdd:.3f} VDD ({at_lock.vctrl:.3f} V) in band {at_lock.band}")
        period = 1 / rtl.frequency
        error = abs(rtl.plant.delay - period) / period
        results.check(f"{label}delay at the period", error <= PHASE_LIMIT and rtl.plant.pairing == 1,
                      f"D = {rtl.plant.delay * 1e12:.1f} ps, T = {period * 1e12:.1f} ps, "
                      f"pairing {rtl.plant.pairing}")
        duties = rtl.plant.output_duties()
        results.check(f"{label}duties", all(DUTY_RANGE[0] <= duty <= DUTY_RANGE[1] for duty in duties),
                      percent(duties))
        last = rtl.last
        results.check(f"{label}flags", last.locked and not (last.lol or last.cal_fail or last.search_fail),
                      flags(last))
    await settle(twin, twin_start)
    compare(results, rtl, twin, label, start, twin_start)
    return index


def compare(results, rtl, twin, label="", start=0, twin_start=None):
    """The RTL against the model's sequence: lock time, codes at lock and the flags now."""
    twin_start = start if twin_start is None else twin_start
    ours, theirs = lock_index(rtl, start), lock_index(twin, twin_start)
    if ours is None or theirs is None:
        results.check(f"{label}model lock", ours is None and theirs is None, f"RTL at {ours}, model at {theirs}")
    else:
        ours_cycles, theirs_cycles = ours - start, theirs - twin_start
        results.check(f"{label}model lock time", abs(ours_cycles - theirs_cycles) <= CYCLE_TOLERANCE,
                      f"RTL {ours_cycles} cycles, model {theirs_cycles}")
        mine, reference = rtl.trace[ours], twin.trace[theirs]
        results.check(f"{label}model codes at lock",
                      mine.band == reference.band and abs(mine.dtrim - reference.dtrim) <= CODE_TOLERANCE,
                      f"RTL band {mine.band} dtrim {mine.dtrim}, model band {reference.band} dtrim {reference.dtrim}")
    results.check(f"{label}model flags", state_flags(rtl.last) == state_flags(twin.last),
                  f"RTL {flags(rtl.last)}, model {flags(twin.last)}")


async def begin(dut, case, corner, frequency, duty=0.5, offset_index=None, seed=1, parameters=None, reg_clk=REG_CLK):
    parameters = parameters or parameters_for(corner)
    results = Results(case)
    rtl = Rtl(dut, parameters, frequency, duty, offset_index, seed, reg_clk)
    twin = Twin(parameters, frequency, duty, offset_index, seed, reg_clk)
    await rtl.start()
    await twin.start()
    return results, rtl, twin


async def on_both(rtl, twin, steps):
    """Runs the same steps on the RTL and on the model; returns what each gave."""
    return await steps(rtl), await steps(twin)


async def restart_both(rtl, twin, control):
    """Writes the control register with restart on both; returns where each restarted from step 1."""
    async def steps(driver):
        start = driver.now
        await driver.write(CONTROL, control | RESTART)
        await driver.until(lambda cycle: cycle.state == BIAS, EVENT_CYCLES)
        return driver.first(lambda cycle: cycle.state == BIAS, start)

    return await on_both(rtl, twin, steps)


async def relock_at_half_duty(results, rtl, twin):
    """Both back at 50% input duty, restarted, and checked through the lock."""
    for driver in (rtl, twin):
        driver.set_duty(0.5)
    start, twin_start = await restart_both(rtl, twin, 0)
    await lock_and_check(results, rtl, twin, "after restart: ", start, twin_start)


def preset_delay(parameters, frequency, band):
    points = np.asarray(parameters.vctrl, dtype=float)
    return model.line_delay(points, model.delay_table(parameters, frequency)[band], parameters.preset_level)


def reachable(parameters, frequency, band):
    """Whether a band reaches the period inside the vctrl window."""
    points = np.asarray(parameters.vctrl, dtype=float)
    vctrl = model.solve_control(points, model.delay_table(parameters, frequency)[band], 1 / frequency)
    return vctrl is not None and in_window(parameters, vctrl)


def lock_share(parameters, frequency, band):
    """The band's lock point as a share of VDD, or None where its curve does not reach the period."""
    try:
        return model.lock_point(parameters, frequency, band) / parameters.vdd
    except model.ModelError:
        return None


def edge_margin(parameters):
    """SETUP_MARGIN and the worst comparator offset's shift of a window edge, as a share of VDD."""
    return SETUP_MARGIN + 2 * max(abs(offset) for offset in parameters.comparator_offsets) / parameters.vdd


def descent(parameters, frequency, band):
    """Bands that the stuck check tries from band downward, each too slow until one locks inside
    the acquisition window by edge_margin; None if a band's curve cannot tell or a lock falls
    within edge_margin of the top."""
    margin = edge_margin(parameters)
    bands = [band]
    for lower in range(band - 1, -1, -1):
        share = lock_share(parameters, frequency, lower)
        if share is None:
            return None
        bands.append(lower)
        if ACQUISITION[0] + margin <= share <= ACQUISITION[1] - margin:
            return bands
        if share < ACQUISITION[1] + margin:
            return None
    return None


def pin_follows_loss(results, rtl, start):
    """The locked pin falls within PIN_EDGES reg_clk cycles of the sequence's own loss after start."""
    own = rtl.first(lambda cycle: not cycle.sequence_locked, start)
    pin = rtl.first(lambda cycle: not cycle.locked, start)
    lag = None if own is None or pin is None else rtl.trace[pin].elapsed - rtl.trace[own].elapsed
    results.check("locked pin follows the loss", lag is not None and 0 < lag <= PIN_EDGES / rtl.reg_clk + 8 / rtl.frequency,
                  f"{lag * 1e9:.1f} ns behind the sequence" if lag is not None else f"sequence at {own}, pin at {pin}")


def attempts(driver, start=0):
    """Band and index of every entry into step 4 from start."""
    return [(driver.trace[index].band, index) for index in range(max(start, 1), driver.now)
            if driver.trace[index].state == LOCK and driver.trace[index - 1].state != LOCK]


# CASES
@cocotb.test()
@cocotb.parametrize(corner=CORNERS, frequency=FREQUENCIES)
async def lock(dut, corner, frequency):
    results, rtl, twin = await begin(dut, f"lock_{corner}_{frequency / 1e9:.1f}", corner, frequency)
    await lock_and_check(results, rtl, twin)
    results.end()


@cocotb.test()
async def harmonic_start(dut):
    """The line starts at D = 2 T (design review R3), and the loop must lock at D = T."""
    name, parameters, frequency, band, vctrl, note = harmonic_setup()
    results, rtl, twin = await begin(dut, "harmonic_start", name, frequency or 5.0e9, parameters=parameters)
    if not harmonic_checked(results, frequency, band, vctrl, note):
        results.end()
        return
    for driver in (rtl, twin):
        driver.plant.start(band=band, vctrl=vctrl)
    results.check("start at 2T", abs(rtl.plant.delay * frequency - 2) < 0.01 and rtl.plant.pairing == 2,
                  f"D = {rtl.plant.delay * 1e12:.1f} ps in band {rtl.plant.band}, pairing {rtl.plant.pairing}")
    await lock_and_check(results, rtl, twin)
    never = rtl.first(lambda cycle: cycle.locked and abs(cycle.delay * frequency - 2) < 0.5)
    results.check("never locked near 2T", never is None, f"first such cycle {never}")
    results.end()


def longest_delay(parameters):
    """Largest D / T over the measured points inside the vctrl window, with the frequency and band."""
    points = np.asarray(parameters.vctrl, dtype=float)
    inside = [k for k, volts in enumerate(points) if in_window(parameters, volts)]
    found = [(row[k] * frequency, frequency, band)
             for frequency in FREQUENCIES for band, row in enumerate(model.delay_table(parameters, frequency))
             for k in inside if np.isfinite(row[k])]
    return max(found)


def harmonic_setup():
    """The parameter set, frequency, band and vctrl at which the harmonic cases hold the line at 2 T.

    The measured sets come first. Where none of them reaches 2 T with the clock passing, a
    harmonic cannot occur on the measured line, and the synthetic curves serve so that the
    logic's answer to one is still tested. Returns (name, parameters, frequency, band, vctrl,
    note), with frequency None if no set fits.
    """
    longest = []
    for corner in CORNERS:
        parameters = parameters_for(corner)
        frequency, band, vctrl = harmonic_point(parameters)
        if frequency is not None:
            return corner, parameters, frequency, band, vctrl, f"{corner} set"
        longest.append(longest_delay(parameters) + (corner,))
    ratio, frequency, band, corner = max(longest)
    note = (f"no measured set reaches 2 T with the clock passing (at most {ratio:.2f} T, {corner} at "
            f"{frequency / 1e9:.1f} GHz in band {band}), so the synthetic set serves")
    synthetic = Parameters.from_json(SYNTHETIC)
    return ("synthetic", synthetic) + harmonic_point(synthetic) + (note,)


def harmonic_checked(results, frequency, band, vctrl, note):
    """Records the harmonic setup; returns whether there is one."""
    results.check("harmonic setup", frequency is not None,
                  f"band {band} reaches 2 T at {vctrl:.3f} V, {frequency / 1e9:.1f} GHz; {note}" if frequency
                  else f"no band reaches 2 T inside the window; {note}")
    return frequency is not None


def harmonic_point(parameters):
    """The first frequency with a band that reaches 2 T well inside the vctrl window, the band
    whose vctrl there lies nearest the middle, and that vctrl; (None, None, None) if none does."""
    points = np.asarray(parameters.vctrl, dtype=float)
    low = (WINDOW[0] + HARMONIC_MARGIN) * parameters.vdd
    high = (WINDOW[1] - HARMONIC_MARGIN) * parameters.vdd
    for frequency in HARMONIC_FREQUENCIES:
        found = []
        for band, row in enumerate(model.delay_table(parameters, frequency)):
            vctrl = model.solve_control(points, row, 2 / frequency)
            if vctrl is not None and low <= vctrl <= high:
                found.append((abs(vctrl - (low + high) / 2), band, vctrl))
        if found:
            _, band, vctrl = min(found)
            return frequency, band, vctrl
    return None, None, None


def phase_samples(plant, cycle):
    """s0 and s180 that the plant's samplers give with the line's delay and dtrim of one cycle."""
    lags = [rise - plant.parameters.sampler_lead for rise in plant.rises(cycle.delay)]
    levels = model.sample_levels(lags, plant.output_duties(dtrim=cycle.dtrim), plant.period)
    return levels[0], levels[2]


def on_harmonic(driver, cycle):
    return abs(cycle.delay * driver.frequency - 2) < 0.5


def losses(driver, start=0):
    """Indices where step 7 is left for anything but a restart."""
    return [index for index in range(max(start, 1), driver.now)
            if driver.trace[index - 1].state == LOCKED and driver.trace[index].state not in (LOCKED, BIAS)]


def first_loss(driver, start):
    return next(iter(losses(driver, start)), None)


def jump_to_harmonic(results, driver, band):
    """Puts the plant at D = 2 T in a band, the PFD pairing edges two periods apart."""
    frequency = driver.frequency
    try:
        driver.plant.start(band=band, delay=2 / frequency)
    except model.ModelError as error:
        results.check("start at 2T", False, error)
        return
    if driver.plant.pairing != 2 or abs(driver.plant.delay * frequency - 2) > 0.01:
        results.check("start at 2T", False, f"D = {driver.plant.delay * 1e12:.1f} ps, pairing {driver.plant.pairing}")


def check_harmonic_loss(results, rtl, twin, loss, twin_loss, start, twin_start):
    """The loss on the harmonic comes from the phase check in both copies, and from start on
    neither copy shows locked there. The register copy of locked may lag start by one handshake."""
    for driver, index, begin_at in ((rtl, loss, start), (twin, twin_loss, twin_start)):
        copy = "RTL" if driver is rtl else "model"
        if index is None:
            results.check(f"{copy} lol from the phase check", False, f"no loss within {driver.now - begin_at} cycles")
        else:
            before = driver.trace[index - 1]
            samples = phase_samples(driver.plant, before)
            results.check(f"{copy} lol from the phase check",
                          driver.trace[index].check == "phase" and on_harmonic(driver, before) and samples != (0, 1),
                          f"loss at {index} from the {driver.trace[index].check} check, D = "
                          f"{before.delay * driver.frequency:.3f} T, s0 {samples[0]}, s180 {samples[1]}")
        settled = driver.first(lambda cycle: not cycle.locked, begin_at)
        shown = driver.first(lambda cycle: cycle.sequence_locked and on_harmonic(driver, cycle), begin_at)
        if settled is not None and shown is None:
            shown = driver.first(lambda cycle: cycle.locked and on_harmonic(driver, cycle), settled)
        results.check(f"{copy} never locked on the harmonic", settled is not None and shown is None,
                      f"locked at {shown} with D = {driver.trace[shown].delay * driver.frequency:.2f} T"
                      if shown is not None else f"locked low from {settled}")
    raised = rtl.first(lambda cycle: cycle.lol, loss or start)
    results.check("lol raised", raised is not None, f"lol at {raised}, loss at {loss}")


@cocotb.test()
async def harmonic_forced(dut):
    """A forced band held on the harmonic through the lock wait never shows as locked: the phase check raises lol."""
    name, parameters, frequency, band, vctrl, note = harmonic_setup()
    results, rtl, twin = await begin(dut, "harmonic_forced", name, frequency or 5.0e9, parameters=parameters)
    if not harmonic_checked(results, frequency, band, vctrl, note):
        results.end()
        return

    # Forced band and skipped calibration go from the bias wait straight to the lock, where the
    # plant is moved onto the harmonic with the pump already enabled.
    async def steps(driver):
        await driver.until(lambda cycle: cycle.state != BIAS, EVENT_CYCLES)
        start = driver.now
        await driver.write(FORCED_BAND, band)
        await driver.write(CONTROL, FORCE_BAND | SKIP_CALIBRATION | RESTART)
        await driver.until(lambda cycle: cycle.state == BIAS, EVENT_CYCLES)
        restart = driver.first(lambda cycle: cycle.state == BIAS, start)
        reached = await driver.until(lambda cycle: cycle.state == LOCK and cycle.cp_en and not cycle.preset,
                                     EVENT_CYCLES)
        jump_to_harmonic(results, driver, band)
        entry = driver.now
        await driver.cycles(HARMONIC_HOLD)
        return restart, entry, reached

    (restart, entry, reached), (twin_restart, twin_entry, _) = await on_both(rtl, twin, steps)
    results.check("lock in the forced band", reached and rtl.trace[entry - 1].band == band,
                  f"step 4 at {entry}, band {rtl.trace[entry - 1].band}")
    locked_step = rtl.first(lambda cycle: cycle.state == LOCKED, entry)
    if locked_step is None:
        results.check("held on the harmonic into step 7", False, "step 7 never reached")
    else:
        cycle = rtl.trace[locked_step]
        results.check("held on the harmonic into step 7", abs(cycle.delay * frequency - 2) < 0.05,
                      f"D = {cycle.delay * frequency:.3f} T, vctrl {cycle.vctrl:.3f} V at step 7")
    loss, twin_loss = first_loss(rtl, entry), first_loss(twin, twin_entry)
    check_harmonic_loss(results, rtl, twin, loss, twin_loss, entry, twin_entry)
    if loss is not None and twin_loss is not None and restart is not None and twin_restart is not None:
        results.check("model loss time", abs((loss - restart) - (twin_loss - twin_restart)) <= CYCLE_TOLERANCE,
                      f"RTL {loss - restart} cycles from the restart, model {twin_loss - twin_restart}")

        # Forced band and skipped calibration: a preset wait, then the lock again
        def wait(driver, index):
            return next((offset for offset, cycle in enumerate(driver.trace[index:]) if not cycle.preset), None)

        waits = wait(rtl, loss), wait(twin, twin_loss)
        states = rtl.trace[loss].state, twin.trace[twin_loss].state
        results.check("preset wait after the loss", waits[0] == waits[1] == PRESET_WAIT and states == (STUCK, STUCK),
                      f"preset for {waits[0]} and {waits[1]} cycles, step {states[0]} and {states[1]} (RTL, model)")

    start, twin_start = await restart_both(rtl, twin, 0)
    await lock_and_check(results, rtl, twin, "released: ", start or rtl.now, twin_start or twin.now)
    results.end()


@cocotb.test()
async def harmonic_jump(dut):
    """The plant jumps onto the harmonic in lock, in a band forced to hold it there: the phase check raises lol."""
    name, parameters, frequency, band, vctrl, note = harmonic_setup()
    results, rtl, twin = await begin(dut, "harmonic_jump", name, frequency or 5.0e9, parameters=parameters)
    if not harmonic_checked(results, frequency, band, vctrl, note):
        results.end()
        return
    await lock_and_check(results, rtl, twin, "before: ")

    async def steps(driver):
        await driver.write(FORCED_BAND, band)
        await driver.write(CONTROL, FORCE_BAND)
        moved = await driver.until(lambda cycle: cycle.band == band, EVENT_CYCLES)
        jump_to_harmonic(results, driver, band)
        jump = driver.now
        await driver.until(lambda cycle: cycle.state != LOCKED, EVENT_CYCLES)
        await driver.cycles(HARMONIC_HOLD)
        return moved, jump

    (moved, jump), (_, twin_jump) = await on_both(rtl, twin, steps)
    results.check("band forced in lock", moved and rtl.trace[jump - 1].sequence_locked,
                  f"band {rtl.trace[jump - 1].band}, {flags(rtl.trace[jump - 1])}")
    loss, twin_loss = first_loss(rtl, jump), first_loss(twin, twin_jump)
    check_harmonic_loss(results, rtl, twin, loss, twin_loss, loss or jump, twin_loss or twin_jump)

    start, twin_start = await restart_both(rtl, twin, 0)
    await lock_and_check(results, rtl, twin, "released: ", start or rtl.now, twin_start or twin.now)
    results.end()


def stuck_setup(parameters):
    """A frequency and a band whose fast end lies at least STUCK_MARGIN above T while the bands
    below lead to a lock inside the acquisition window, and a sampler clock moved so that s90
    flips halfway between that band and the next at 50% duty, so that the search starts in the
    band that cannot reach T.

    Only the curve frequencies serve, since the measured curves run over the window in the lock
    bands alone. The band with the widest margin is taken. Returns the skewed parameters, the
    frequency and the bands that the stuck check tries, or (parameters, None, None).
    """
    found = []
    for frequency in FREQUENCIES:
        period = 1 / frequency
        for band in range(1, BANDS - 1):
            slow, slower = (preset_delay(parameters, frequency, other) for other in (band, band + 1))
            if slow - period >= STUCK_MARGIN and slower > slow:
                bands = descent(parameters, frequency, band)
                if bands is not None:
                    found.append((slow - period, frequency, bands, (slow + slower) / 2))
    if not found:
        return parameters, None, None
    _, frequency, bands, flip = max(found)
    # s90 reads high once out90, rising at rises[1] after the duty adjust edge, rose more than
    # half a period before the sampler clock's edge, which lags that edge by sampler_lead.
    lead = model.Plant(parameters, frequency=frequency).rises(flip)[1] - 0.5 / frequency
    return dataclasses.replace(parameters, sampler_lead=lead), frequency, bands


def stuck_choice():
    """The tt set's stuck setup, or the synthetic set's where tt's curves cannot show the bands below
    locking; returns (name, parameters, frequency, bands, note)."""
    skewed, frequency, bands = stuck_setup(parameters_for("tt"))
    if frequency is not None:
        return "tt", skewed, frequency, bands, "tt set"
    note = "the tt set has no curve of a band below the stuck one inside the acquisition window, so the synthetic set serves"
    return ("synthetic",) + stuck_setup(Parameters.from_json(SYNTHETIC)) + (note,)


def moved_as_expected(results, driver, bands, label="stuck check moved the band"):
    """The bands of the lock attempts are exactly bands, and the lock is in the last of them."""
    tried = [band for band, _ in attempts(driver)]
    final = driver.first(lambda cycle: cycle.sequence_locked)
    locked_band = driver.trace[final].band if final is not None else None
    results.check(label, tried == bands and locked_band == bands[-1],
                  f"lock attempts in bands {tried}, locked in band {locked_band}, expected {bands}")


@cocotb.test()
async def stuck_band(dut):
    """The band that the search starts in cannot reach T, and the stuck check moves down a band at a
    time to the first that locks inside the acquisition window."""
    name, skewed, frequency, bands, note = stuck_choice()
    results, rtl, twin = await begin(dut, "stuck_band", name, frequency or 4.0e9, parameters=skewed)
    results.check("stuck setup", frequency is not None,
                  f"{frequency / 1e9:.3f} GHz, bands {bands}, sampler lead {skewed.sampler_lead * 1e12:.1f} ps; {note}"
                  if frequency else f"no band fits; {note}")
    await lock_and_check(results, rtl, twin)
    if frequency is not None:
        moved_as_expected(results, rtl, bands)
    results.end()


def s90_high(parameters, frequency, delay):
    """Whether the samplers read s90 high for a line delay at 50% duty, their clock's lag included."""
    plant = model.Plant(parameters, frequency=frequency)
    lags = [rise - parameters.sampler_lead for rise in plant.rises(delay)]
    return model.sample_levels(lags, [0.5] * 4, 1 / frequency)[1] == 1


def search_band(parameters, frequency):
    """The band that the search starts the lock in, or None where a preset delay lies within
    S90_MARGIN of the s90 flip or the band is 0."""
    for band in range(BANDS):
        delay = preset_delay(parameters, frequency, band)
        if not math.isfinite(delay):
            return None
        reads = {s90_high(parameters, frequency, delay * (1 + sign * S90_MARGIN)) for sign in (-1, 1)}
        if len(reads) > 1:
            return None
        if reads.pop():
            return band - 1 if band > 1 else None
    return BANDS - 1


def high_lock_point(parameters, frequencies):
    """A frequency at which the search's own band locks between the acquisition window's top and
    the loss window's, and the bands that the stuck check then tries; (None, None) if none fits.

    A single move to the faster band is preferred, then the widest margin of the lock points from
    the window edges.
    """
    found = []
    margin = edge_margin(parameters)
    for frequency in frequencies:
        band = search_band(parameters, frequency)
        share = lock_share(parameters, frequency, band) if band is not None else None
        if share is None or not ACQUISITION[1] + margin <= share <= WINDOW[1] - margin:
            continue
        bands = descent(parameters, frequency, band)
        if bands is not None:
            final = lock_share(parameters, frequency, bands[-1])
            room = min(share - ACQUISITION[1], WINDOW[1] - share, final - ACQUISITION[0], ACQUISITION[1] - final)
            found.append((len(bands), -room, frequency, bands))
    if not found:
        return None, None
    _, _, frequency, bands = min(found)
    return frequency, bands


def high_lock_setup():
    """The measured sets at the curve frequencies first, then the synthetic curves over the range;
    returns (name, parameters, frequency, bands, note), with frequency None if no set fits."""
    for corner in CORNERS:
        parameters = parameters_for(corner)
        frequency, bands = high_lock_point(parameters, FREQUENCIES)
        if frequency is not None:
            return corner, parameters, frequency, bands, f"{corner} set"
    note = ("no measured set has a curve of the band below a high lock inside the acquisition window, "
            "so the synthetic set serves")
    synthetic = Parameters.from_json(SYNTHETIC)
    frequencies = np.arange(FREQUENCIES[0], FREQUENCIES[-1] + HIGH_LOCK_STEP / 2, HIGH_LOCK_STEP)
    return ("synthetic", synthetic) + high_lock_point(synthetic, frequencies) + (note,)


@cocotb.test()
async def high_lock(dut):
    """The search's band locks above the acquisition window and inside the loss window (design
    review T1): the stuck check moves to the faster band, which locks inside the acquisition window."""
    name, parameters, frequency, bands, note = high_lock_setup()
    results, rtl, twin = await begin(dut, "high_lock", name, frequency or 4.0e9, parameters=parameters)
    results.check("high lock setup", frequency is not None,
                  f"{frequency / 1e9:.2f} GHz, bands {bands}; {note}" if frequency else f"no set fits; {note}")
    if frequency is None:
        results.end()
        return
    index = await lock_and_check(results, rtl, twin)
    vdd = parameters.vdd
    tried = attempts(rtl)
    checked = rtl.first(lambda cycle: cycle.state == STUCK, tried[0][1]) if tried else None
    if checked is None:
        results.check("first lock high in the window", False, f"lock attempts {tried}, no stuck check after the first")
    else:
        vctrl = rtl.trace[checked].vctrl
        results.check("first lock high in the window",
                      tried[0][0] == bands[0] and ACQUISITION[1] * vdd < vctrl < WINDOW[1] * vdd,
                      f"band {tried[0][0]} at {vctrl / vdd:.3f} VDD when the stuck check starts")
    moved_as_expected(results, rtl, bands, "moved to the faster band")
    final = rtl.trace[index] if index is not None else None
    results.check("locked inside the acquisition window",
                  final is not None and final.band == bands[-1] and in_acquisition(rtl.plant, final.vctrl),
                  f"band {final.band} at {final.vctrl / vdd:.3f} VDD" if final is not None else "no lock")
    results.end()


def above_range(parameters):
    """A frequency whose period is shorter than band 0 reaches at the fast end of the window.

    The measured curves hold the slow bands at the preset level alone, so a period beyond the
    slowest band's reach at the slow end of the window cannot be set up from them.
    """
    return OUT_OF_RANGE_SHARE / preset_delay(parameters, FREQUENCIES[-1], 0)


def beyond_trim(parameters, frequency):
    """An input duty 4% beyond what the trim can correct."""
    reach = (max(parameters.dca_fall_shift) + parameters.dca_mid_duty_shift) * frequency
    return 0.5 - reach - 0.04


@cocotb.test()
async def out_of_range(dut):
    """A period shorter than the fastest band reaches: search_fail, the retry, and a lock once the frequency is back."""
    results, rtl, twin = await begin(dut, "out_of_range", "tt", above_range(parameters_for("tt")))

    async def steps(driver):
        failed = await driver.until(lambda cycle: cycle.search_fail, ATTEMPT_CYCLES)
        failure = driver.first(lambda cycle: cycle.state == RETRY)
        retried = await driver.until(lambda cycle: cycle.state == BIAS, RETRY_WAIT + EVENT_CYCLES)
        retry = driver.now - 1
        return failed, failure, retried, retry

    (failed, failure, retried, retry), (_, model_failure, _, _) = await on_both(rtl, twin, steps)
    results.check("search_fail", failed, f"step 8 at {failure} cycles")
    results.check("locked stays low", rtl.first(lambda cycle: cycle.locked) is None, flags(rtl.last))
    results.check("retry after RETRY_WAIT", retried and failure is not None and retry - failure == RETRY_WAIT,
                  f"step 1 again {retry - (failure or 0)} cycles after step 8")
    results.check("model search_fail", failure is not None and model_failure is not None
                  and abs(failure - model_failure) <= CYCLE_TOLERANCE, f"RTL at {failure}, model at {model_failure}")

    # Back in range during the second attempt's bias wait, so the retry locks
    for driver in (rtl, twin):
        driver.set_frequency(4.0e9)
    await lock_and_check(results, rtl, twin, "after retry: ", rtl.now, twin.now)
    results.end()


@cocotb.test()
async def duty_beyond_trim(dut):
    """An input duty that the trim cannot reach: cal_fail, locked low, and a restart once the duty is back."""
    frequency = 4.0e9
    duty = beyond_trim(parameters_for("tt"), frequency)
    results, rtl, twin = await begin(dut, "duty_beyond_trim", "tt", frequency, duty)

    async def steps(driver):
        failed = await driver.until(lambda cycle: cycle.cal_fail, ATTEMPT_CYCLES)
        await driver.cycles(EVENT_CYCLES)
        return failed, driver.first(lambda cycle: cycle.state == CAL_FAIL)

    (failed, failure), (_, model_failure) = await on_both(rtl, twin, steps)
    results.check("cal_fail", failed and failure is not None, f"input duty {100 * duty:.1f} %, step 9 at {failure}")
    results.check("locked stays low", rtl.first(lambda cycle: cycle.locked) is None,
                  f"{flags(rtl.last)}, held {EVENT_CYCLES} cycles")
    if failure is None or model_failure is None:
        results.check("model cal_fail", failure == model_failure, f"RTL at {failure}, model at {model_failure}")
    else:
        mine, reference = rtl.trace[failure], twin.trace[model_failure]
        results.check("model cal_fail", abs(failure - model_failure) <= CYCLE_TOLERANCE,
                      f"RTL at {failure}, model at {model_failure}")
        results.check("model codes at cal_fail",
                      mine.band == reference.band and abs(mine.dtrim - reference.dtrim) <= CODE_TOLERANCE,
                      f"RTL band {mine.band} dtrim {mine.dtrim}, model band {reference.band} dtrim {reference.dtrim}")
    results.check("cal_fail holds with the loop locked", rtl.last.cal_fail and rtl.last.cp_en and not rtl.last.preset,
                  f"{flags(rtl.last)}, cp_en {int(rtl.last.cp_en)}, preset {int(rtl.last.preset)}")

    await relock_at_half_duty(results, rtl, twin)
    results.end()


def jump_pair(parameters):
    """The first pair of frequencies whose lock band at the first cannot reach the second, leaving
    out a first frequency at which the model does not lock."""
    for first, second in JUMP_PAIRS:
        try:
            band, _ = model.lock_band(parameters, first)
        except model.ModelError:
            continue
        if not reachable(parameters, second, band):
            return first, second
    return None


async def jump(dut, case, duty):
    """A frequency jump that leaves the band: lol, back to the pre-trim, relock with a new trim (design review Q2)."""
    parameters = parameters_for("tt")
    pair = jump_pair(parameters)
    first, second = pair or JUMP_PAIRS[0]
    results, rtl, twin = await begin(dut, case, "tt", first, duty)
    results.check("jump leaves the band", pair is not None, f"{first / 1e9:.1f} to {second / 1e9:.1f} GHz")
    await lock_and_check(results, rtl, twin, "before: ")
    before = rtl.last.dtrim

    async def steps(driver):
        driver.set_frequency(second)
        start = driver.now
        lost = await driver.until(lambda cycle: cycle.lol, EVENT_CYCLES)
        return start, lost

    (start, lost), (twin_start, _) = await on_both(rtl, twin, steps)
    loss = rtl.now - 1
    results.check("lol", lost, f"{loss - start} cycles after the jump")
    pin_follows_loss(results, rtl, start)
    pretrim = rtl.first(lambda cycle: cycle.state == PRETRIM, start)
    search = rtl.first(lambda cycle: cycle.state == SEARCH, start)
    first = rtl.trace[pretrim] if pretrim is not None else None
    results.check("pre-trim after the loss",
                  first is not None and (search is None or pretrim < search)
                  and first.dtrim == MID_CODE and first.preset and first.band == 0,
                  f"pre-trim at {pretrim}, search at {search}, jump at {start}")
    await lock_and_check(results, rtl, twin, "after: ", start, twin_start)
    LOG.info("%s: dtrim %d before the jump, %d after", case, before, rtl.last.dtrim)
    results.end()


@cocotb.test()
async def jump_40(dut):
    await jump(dut, "jump_40", 0.4)


@cocotb.test()
async def jump_60(dut):
    await jump(dut, "jump_60", 0.6)


@cocotb.test()
async def pretrim_ripple(dut):
    """ff at 3.2 GHz: pre-trim sees one ripple phase (design review Q1), and the trim in lock still ends at 48 to 52%."""
    results, rtl, twin = await begin(dut, "pretrim_ripple", "ff", 3.2e9)
    index = await lock_and_check(results, rtl, twin)
    search = rtl.first(lambda cycle: cycle.state == SEARCH)
    if search is not None:
        code = rtl.trace[search].dtrim
        duties = rtl.plant.output_duties(dtrim=code)
        error = max(abs(duty - 0.5) for duty in duties)
        results.check("pre-trim within 4%", error <= PRETRIM_RANGE,
                      f"pre-trim code {code} gives {percent(duties)}; "
                      f"final code {rtl.trace[index].dtrim if index is not None else None}")
    else:
        results.check("pre-trim within 4%", False, "no band search after the pre-trim")
    results.end()


# CLOCK MONITOR
def long_gap(reg_clk):
    return LONG_GAP_SHARE * STOP_LIMIT / reg_clk


def short_gap(reg_clk, frequency):
    """A gap that keeps the monitor's silence, one toggle interval and the gap, well under its limit."""
    return SHORT_GAP_SHARE * (STOP_LIMIT / reg_clk - TOGGLE_CYCLES * model.DIVIDE / frequency)


@cocotb.test()
@cocotb.parametrize(reg_clk=HOST_CLOCKS, frequency=MONITOR_FREQUENCIES)
async def gap_long(dut, reg_clk, frequency):
    """ck_div stops for far longer than the monitor's limit (R11): locked clears, lol sets, the sequence restarts."""
    results, rtl, twin = await begin(dut, monitor_case("gap_long", reg_clk, frequency), "tt", frequency,
                                     reg_clk=reg_clk)
    await lock_and_check(results, rtl, twin, "before: ")
    seconds = long_gap(reg_clk)
    seen = {}

    async def probe():
        seen["locked"], seen["lol"] = int(rtl.dut.locked.value), int(rtl.dut.lol.value)
        seen["status"] = await rtl.read(STATUS)
        seen["losses"] = await rtl.read(LOSSES)

    async def steps(driver):
        start = driver.now
        await driver.gap(seconds, probe if driver is rtl else None)
        await driver.until(lambda cycle: cycle.state == BIAS, EVENT_CYCLES)
        return start, driver.first(lambda cycle: cycle.state == BIAS, start)

    (start, restart), (twin_start, model_restart) = await on_both(rtl, twin, steps)
    results.check("during the gap", seen.get("locked") == 0 and seen.get("lol") == 1
                  and seen.get("status", 0) >> STOPPED_BIT & 1 and seen.get("losses") == 1,
                  f"{seconds * 1e9:.0f} ns gap: {seen}")
    results.check("restart from step 1", restart is not None, f"step 1 {None if restart is None else restart - start} "
                  "cycles after the clock returned")
    results.check("model restart", model_restart is not None, f"step 1 at {model_restart}")
    await settle_restart(results, rtl, twin, restart, model_restart, start, twin_start, seconds)
    status = await rtl.read(STATUS)
    results.check("status after relock", status & 0b11111 == 0b00001, f"status {status:08b}")
    results.end()


async def settle_restart(results, rtl, twin, restart, model_restart, start, twin_start, gap):
    """Relock after a restart, counted from the restart in each copy; the specification's time from
    the clock's return, which is gap seconds after start."""
    restart = start if restart is None else restart
    model_restart = twin_start if model_restart is None else model_restart
    index = await lock_and_check(results, rtl, twin, "after: ", restart, model_restart)
    if index is not None:
        shown = rtl.first(lambda cycle: cycle.locked, start)
        lock_time = since(rtl, start, shown) - gap if shown is not None else None
        results.check("relock time from the clock's return", shown is not None and lock_time <= LOCK_LIMIT,
                      f"{lock_time * 1e9:.0f} ns" if shown is not None else "locked output never rose")


@cocotb.test()
@cocotb.parametrize(reg_clk=HOST_CLOCKS, frequency=MONITOR_FREQUENCIES)
async def gap_short(dut, reg_clk, frequency):
    """A gap too short for the monitor still moves vctrl, and the checks in lock must catch it.

    Where the pump brings vctrl back into the window before a window reading ends, only the
    phase watch can see the gap, and only if the line stops passing edges while vctrl is low.
    """
    results, rtl, twin = await begin(dut, monitor_case("gap_short", reg_clk, frequency), "tt", frequency,
                                     reg_clk=reg_clk)
    await lock_and_check(results, rtl, twin, "before: ")
    seconds = short_gap(reg_clk, frequency)

    async def steps(driver):
        start = driver.now
        await driver.gap(seconds)
        vctrl = driver.plant.vctrl
        lost = await driver.until(lambda cycle: cycle.lol, EVENT_CYCLES)
        return start, vctrl, lost

    (start, vctrl, lost), (twin_start, _, _) = await on_both(rtl, twin, steps)
    results.check("gap moves vctrl out of the window", vctrl < WINDOW[0] * rtl.parameters.vdd,
                  f"{seconds * 1e9:.1f} ns gap, vctrl {vctrl:.3f} V after it")
    for driver, begin_at in ((rtl, start), (twin, twin_start)):
        loss = first_loss(driver, begin_at)
        check = driver.trace[loss].check if loss is not None else None
        results.check(f"{'RTL' if driver is rtl else 'model'} lol from the window or phase check",
                      lost and check in ("window low", "window high", "phase"),
                      f"loss {None if loss is None else loss - begin_at} cycles after the gap, {check} check")
    pretrim = rtl.first(lambda cycle: cycle.state == PRETRIM, start)
    bias = rtl.first(lambda cycle: cycle.state == BIAS, start)
    results.check("back to the pre-trim", pretrim is not None and bias is None, f"pre-trim at {pretrim}, step 1 at {bias}")
    await lock_and_check(results, rtl, twin, "after: ", start, twin_start, seconds)
    count = await rtl.read(LOSSES)
    results.check("one loss, none from the monitor", count == 1, f"loss-of-lock count {count}")
    results.end()


@cocotb.test()
@cocotb.parametrize(reg_clk=HOST_CLOCKS, frequency=MONITOR_FREQUENCIES)
async def steady_clock(dut, reg_clk, frequency):
    """ck_div runs without a gap at the slowest and the fastest host clock, and the monitor never reports a stop."""
    results, rtl, twin = await begin(dut, monitor_case("steady_clock", reg_clk, frequency), "tt", frequency,
                                     reg_clk=reg_clk)
    await lock_and_check(results, rtl, twin)
    start = rtl.now

    async def steps(driver):
        await driver.cycles(STEADY_CYCLES)

    await on_both(rtl, twin, steps)
    results.check("no lol from reset release", rtl.first(lambda cycle: cycle.lol) is None,
                  f"first lol at {rtl.first(lambda cycle: cycle.lol)} of {rtl.now} cycles")
    results.check("lock held", all(cycle.locked for cycle in rtl.trace[start:]),
                  f"{rtl.now - start} cycles after lock, {flags(rtl.last)}")
    status, count = await rtl.read(STATUS), await rtl.read(LOSSES)
    results.check("monitor running", not status >> STOPPED_BIT & 1 and count == 0,
                  f"status {status:08b}, loss-of-lock count {count}")
    results.check("model flags", state_flags(rtl.last) == state_flags(twin.last),
                  f"RTL {flags(rtl.last)}, model {flags(twin.last)}")
    results.end()


@cocotb.test()
async def restart_flags(dut):
    """Every restart, from the host or from the clock monitor, clears search_fail and cal_fail."""
    parameters = parameters_for("tt")
    high = above_range(parameters)
    results, rtl, twin = await begin(dut, "restart_flags", "tt", high)
    stages = (("search_fail", high, 0.5), ("cal_fail", 4.0e9, beyond_trim(parameters, 4.0e9)))
    for flag, frequency, duty in stages:
        for driver in (rtl, twin):
            driver.set_frequency(frequency)
            driver.set_duty(duty)
        for source in ("host", "monitor"):
            async def steps(driver):
                raised = await driver.until(lambda cycle: cycle[flag], ATTEMPT_CYCLES)
                start = driver.now
                if source == "host":
                    await driver.write(CONTROL, RESTART)
                else:
                    await driver.gap(long_gap(driver.reg_clk))
                await driver.until(lambda cycle: cycle.state == BIAS, EVENT_CYCLES)
                return raised, driver.first(lambda cycle: cycle.state == BIAS, start)

            for driver, (raised, restart) in zip((rtl, twin), await on_both(rtl, twin, steps)):
                copy = "RTL" if driver is rtl else "model"
                cleared = restart is not None and not (driver.trace[restart].search_fail
                                                       or driver.trace[restart].cal_fail)
                results.check(f"{copy} {flag} cleared by the {source}", raised and cleared,
                              f"raised {raised}, step 1 at {restart}, "
                              f"{flags(driver.trace[restart]) if restart is not None else flags(driver.last)}")
    results.end()


@cocotb.test()
async def tracking(dut):
    """Duty tracking in lock with the mux stepping and the detector settling (P4), the input duty drifting."""
    results, rtl, twin = await begin(dut, "tracking", "tt", 4.0e9)
    await lock_and_check(results, rtl, twin, "lock: ")

    async def steps(driver):
        start = driver.now
        updates = []
        for update in range(TRACK_UPDATES):
            driver.set_duty(0.5 + TRACK_DRIFT * (update + 1) / TRACK_UPDATES)
            before = driver.last.dtrim
            moved = await driver.until(lambda cycle: cycle.dtrim != before, 4 * READ + 8)
            updates.append((driver.now - 1, driver.last.dtrim - before, moved, driver.plant.output_duties()))
        return start, updates

    (start, updates), (_, model_updates) = await on_both(rtl, twin, steps)
    moved = [update for update in updates if update[2]]
    results.check("updates", len(moved) >= 20, f"{len(moved)} of {TRACK_UPDATES}")
    steps_seen = sorted({update[1] for update in moved})
    results.check("one code an update", steps_seen and set(steps_seen) <= {-1, 1}, f"steps {steps_seen}")
    spacing = [later[0] - earlier[0] for earlier, later in zip(moved, moved[1:])]
    results.check("updates a reading apart", spacing and min(spacing) >= READ, f"least spacing {min(spacing or [0])}")
    worst = max((abs(duty - 0.5) for update in moved for duty in update[3]), default=1.0)
    results.check("duties while tracking", 0.5 - worst >= DUTY_RANGE[0], f"worst {100 * (0.5 + worst):.2f} %")
    segment = rtl.trace[start:]
    results.check("lock held", all(cycle.locked and not cycle.lol for cycle in segment), flags(rtl.last))
    model_code = twin.last.dtrim
    results.check("model dtrim after tracking", abs(rtl.last.dtrim - model_code) <= CODE_TOLERANCE,
                  f"RTL {rtl.last.dtrim}, model {model_code}")
    results.end()


@cocotb.test()
async def reset_midway(dut):
    """Reset during the band search and during the trim in lock: defined outputs at once, then a normal lock."""
    results, rtl, twin = await begin(dut, "reset_midway", "tt", 4.0e9)
    await rtl.write(FORCED_DTRIM, 77)
    for step in (SEARCH, TRIM):
        async def steps(driver):
            reached = await driver.until(lambda cycle: cycle.state == step, ATTEMPT_CYCLES)
            await driver.cycles(5)
            await driver.reset(RESET_CYCLES)
            return reached

        reached, _ = await on_both(rtl, twin, steps)
        results.check(f"reset in step {step}", reached, f"step {step} reached")
        held = rtl.in_reset
        results.check(f"outputs in reset from step {step}",
                      held.preset and not held.cp_en and held.band == 0 and held.dtrim == MID_CODE
                      and held.mon_sel == 0 and not held.locked and held.state == BIAS,
                      {name: held[name] for name in ("preset", "cp_en", "band", "dtrim", "mon_sel", "locked", "state")})
    await rtl.cycles(RESET_CYCLES)
    forced = await rtl.read(FORCED_DTRIM)
    results.check("registers reset", forced == MID_CODE, f"forced dtrim {forced}")
    await lock_and_check(results, rtl, twin)
    results.end()


@cocotb.test()
async def forced_codes(dut):
    """Forced band and dtrim through the registers, then skipped calibration, then back to the full sequence."""
    results, rtl, twin = await begin(dut, "forced_codes", "tt", 4.0e9)
    await lock_and_check(results, rtl, twin, "normal: ")
    band, code = rtl.last.band, min(rtl.last.dtrim + 3, 255)

    async def force(driver, control):
        await driver.write(FORCED_BAND, band)
        await driver.write(FORCED_DTRIM, code)
        await driver.write(CONTROL, control | RESTART)

    async def steps(driver):
        start = driver.now
        await force(driver, FORCE_BAND | FORCE_DTRIM)
        readback = [await driver.read(address) for address in (CONTROL, FORCED_BAND, FORCED_DTRIM)] \
            if driver is rtl else None
        await driver.until(lambda cycle: cycle.state == BIAS, EVENT_CYCLES)
        return driver.first(lambda cycle: cycle.state == BIAS, start), readback

    (restart, readback), (model_restart, _) = await on_both(rtl, twin, steps)
    results.check("register readback", readback[0] & 0b0111 == 0b0011 and readback[1:] == [band, code],
                  f"control {readback[0]:04b}, band {readback[1]}, dtrim {readback[2]}")
    results.check("restart", restart is not None, f"step 1 at {restart}")
    restart = restart or rtl.now
    model_restart = model_restart or twin.now
    index = await settle(rtl, restart)
    results.check("forced: locked", index is not None, flags(rtl.last))
    segment = rtl.trace[restart:]
    results.check("forced codes held", all(cycle.band == band and cycle.dtrim == code for cycle in segment),
                  f"bands {sorted({cycle.band for cycle in segment})}, codes {sorted({cycle.dtrim for cycle in segment})}")
    results.check("no search or trim", not {PRETRIM, SEARCH, TRIM} & {cycle.state for cycle in segment},
                  f"steps {sorted({cycle.state for cycle in segment})}")
    registers = [await rtl.read(address) for address in (CONTROL, BAND, DTRIM, STATE, STATUS)]
    results.check("registers in forced lock", registers[0] == 0b0011 and registers[1:4] == [band, code, LOCKED]
                  and registers[4] & 0b1111 == 0b0001, f"control, band, dtrim, state, status: {registers}")
    await settle(twin, model_restart)
    compare(results, rtl, twin, "forced: ", restart, model_restart)

    # SKIPPED CALIBRATION
    start, twin_start = await restart_both(rtl, twin, SKIP_CALIBRATION)
    start, twin_start = start or rtl.now, twin_start or twin.now
    index = await settle(rtl, start)
    segment = rtl.trace[start:]
    results.check("skipped: locked at mid code", index is not None and all(cycle.dtrim == MID_CODE for cycle in segment),
                  f"codes {sorted({cycle.dtrim for cycle in segment})}")
    await settle(twin, twin_start)
    compare(results, rtl, twin, "skipped: ", start, twin_start)

    # BACK TO THE FULL SEQUENCE
    start, twin_start = await restart_both(rtl, twin, 0)
    start, twin_start = start or rtl.now, twin_start or twin.now
    await lock_and_check(results, rtl, twin, "released: ", start, twin_start)
    results.end()


# HARMONIC AT THE SEARCH
def slowed_line(parameters, frequency, share=HARMONIC_SEARCH_SHARE):
    """The set with every band curve slowed by one factor, so that band 0 at the preset sits at share·T."""
    scale = share / frequency / preset_delay(parameters, frequency, 0)
    slowed = dataclasses.replace(parameters, delay={key: (np.asarray(table, dtype=float) * scale).tolist()
                                                    for key, table in parameters.delay.items()})
    return slowed.check()


def harmonic_search_setup():
    """The first set whose band 0, slowed to HARMONIC_SEARCH_SHARE·T at the preset at 5 GHz, reaches
    2 T inside the loss window, so that the loop can hold the harmonic; the synthetic set serves
    where no measured set does. Returns (name, parameters, vctrl of the 2 T point or None)."""
    frequency = FREQUENCIES[-1]
    for corner in CORNERS + ("synthetic",):
        base = parameters_for(corner) if corner != "synthetic" else Parameters.from_json(SYNTHETIC)
        if not math.isfinite(preset_delay(base, frequency, 0)):
            continue
        slowed = slowed_line(base, frequency)
        points = np.asarray(slowed.vctrl, dtype=float)
        vctrl = model.solve_control(points, model.delay_table(slowed, frequency)[0], 2 / frequency)
        if vctrl is not None and in_window(slowed, vctrl):
            return corner, slowed, vctrl
    return "synthetic", slowed_line(Parameters.from_json(SYNTHETIC), frequency), None


@cocotb.test()
async def harmonic_search(dut):
    """The search reads the samples with D near 2 T (design review R3, S13): band curves slowed so that
    band 0's fast end lies at 1.95 T, so T is out of reach and the loop can only pull onto the harmonic.
    The logic must never show locked, and ends in search_fail."""
    name, parameters, vctrl = harmonic_search_setup()
    frequency = FREQUENCIES[-1]
    results, rtl, twin = await begin(dut, "harmonic_search", name, frequency, parameters=parameters)
    results.check("harmonic search setup", vctrl is not None,
                  f"{name} set slowed, band 0 reaches 2 T at {vctrl / parameters.vdd:.3f} VDD" if vctrl is not None
                  else "no slowed set reaches 2 T inside the loss window")

    async def steps(driver):
        await driver.until(lambda cycle: cycle.search_fail, ATTEMPT_CYCLES)
        await driver.cycles(EVENT_CYCLES)

    await on_both(rtl, twin, steps)
    read = [cycle.delay * frequency for cycle in rtl.trace if cycle.state == SEARCH and cycle.band == 0]
    results.check("search reads near 2T", read and all(abs(ratio - 2) <= 0.1 for ratio in read),
                  f"D from {min(read or [0]):.3f} T to {max(read or [0]):.3f} T while the search reads band 0")
    pulled = rtl.first(lambda cycle: cycle.cp_en and not cycle.preset and on_harmonic(rtl, cycle)
                       and abs(cycle.delay * frequency - 2) < 0.02)
    results.check("loop pulled onto the harmonic", pulled is not None,
                  f"D within 1% of 2 T from cycle {pulled}")
    shown = rtl.first(lambda cycle: cycle.locked or cycle.sequence_locked)
    results.check("never locked", shown is None,
                  f"locked at {shown} with D = {rtl.trace[shown].delay * frequency:.3f} T" if shown is not None
                  else flags(rtl.last))
    failed = rtl.first(lambda cycle: cycle.state == RETRY)
    model_failed = twin.first(lambda cycle: cycle.state == RETRY)
    results.check("search_fail", failed is not None and rtl.first(lambda cycle: cycle.search_fail) is not None,
                  f"step 8 at {failed}, search_fail at {rtl.first(lambda cycle: cycle.search_fail)}")
    results.check("model search_fail", failed is not None and model_failed is not None
                  and abs(failed - model_failed) <= CYCLE_TOLERANCE, f"RTL at {failed}, model at {model_failed}")
    results.check("model flags", state_flags(rtl.last) == state_flags(twin.last),
                  f"RTL {flags(rtl.last)}, model {flags(twin.last)}")
    results.end()


# FAR JUMP
def needed_code(parameters, frequency, duty):
    """The duty adjust code that brings an input duty to 50%, from the model's curve."""
    need = (0.5 - duty) / frequency - parameters.dca_mid_duty_shift
    return float(np.interp(need, np.asarray(parameters.dca_fall_shift, dtype=float),
                           np.asarray(parameters.dca_codes, dtype=float)))


def far_jump(parameters):
    """The first frequency pair, with the input duty moving from 40 to 60% or back, whose first lock
    band cannot reach the second frequency and whose new code lies more than TRIM_HALF_SPAN +
    FAR_CODE_MARGIN codes from the model's pre-trim code at the first; None if none does.
    Returns (first, duty, second, new duty, pre-trim code, needed code)."""
    for first, second in JUMP_PAIRS:
        for duty in model.FIGURE_DUTIES:
            try:
                _, plant, sequence = model.run_to_lock(parameters, first, duty)
            except model.ModelError:
                continue
            if reachable(parameters, second, plant.band):
                continue
            code = needed_code(parameters, second, 1 - duty)
            if abs(code - sequence.pretrim_code) > TRIM_HALF_SPAN + FAR_CODE_MARGIN:
                return first, duty, second, 1 - duty, sequence.pretrim_code, code
    return None


@cocotb.test()
async def jump_far_code(dut):
    """A frequency jump with the input duty moving from one end of its range to the other, so that the
    new code lies beyond the trim's reach from the old pre-trim code (S13): the pre-trim must run
    again, and the duties after the relock show it."""
    parameters = parameters_for("tt")
    found = far_jump(parameters)
    first, duty, second, new_duty, pretrim, code = found or (JUMP_PAIRS[0][0], 0.4, JUMP_PAIRS[0][1], 0.6, None, 0)
    results, rtl, twin = await begin(dut, "jump_far_code", "tt", first, duty)
    results.check("jump needs a far code", found is not None,
                  f"{first / 1e9:.1f} GHz at {100 * duty:.0f}% to {second / 1e9:.1f} GHz at {100 * new_duty:.0f}%, "
                  f"pre-trim code {pretrim}, code {code:.0f} needed" if found else "no pair fits")
    await lock_and_check(results, rtl, twin, "before: ")

    async def steps(driver):
        driver.set_frequency(second)
        driver.set_duty(new_duty)
        start = driver.now
        lost = await driver.until(lambda cycle: cycle.lol, EVENT_CYCLES)
        return start, lost

    (start, lost), (twin_start, _) = await on_both(rtl, twin, steps)
    results.check("lol", lost, f"{rtl.now - 1 - start} cycles after the jump")
    pin_follows_loss(results, rtl, start)
    await lock_and_check(results, rtl, twin, "after: ", start, twin_start)

    # The search reads s0 and s180, so its first code must already carry the new input's duty
    search = rtl.first(lambda cycle: cycle.state == SEARCH, start)
    at_search = rtl.plant.output_duties(rtl.trace[search].dtrim) if search is not None else []
    results.check("duties as the search starts", bool(at_search)
                  and all(abs(value - 0.5) <= PRETRIM_RANGE for value in at_search),
                  f"{percent(at_search)} at dtrim {rtl.trace[search].dtrim}" if at_search else "no search after the jump")
    duties = rtl.plant.output_duties()
    results.check("duties after the jump", all(DUTY_RANGE[0] <= value <= DUTY_RANGE[1] for value in duties),
                  f"{percent(duties)} at dtrim {rtl.last.dtrim}, {flags(rtl.last)}")
    results.end()


# TRACKING PAST THE TRIM
@cocotb.test()
async def tracking_past_trim(dut):
    """The input duty drifts in lock beyond what the trim's 128 codes reach (S12): the tracker follows
    one code a reading up to the rail, and continued demand there raises cal_fail and leaves lock."""
    frequency = 4.0e9
    results, rtl, twin = await begin(dut, "tracking_past_trim", "tt", frequency)
    await lock_and_check(results, rtl, twin, "lock: ")
    parameters = rtl.parameters
    base = int(rtl.dut.sequencer.base.value)
    rail = base + 2 * TRIM_HALF_SPAN - 1
    shift = float(np.interp(rail, parameters.dca_codes, parameters.dca_fall_shift)) + parameters.dca_mid_duty_shift
    target = 0.5 - RAIL_MARGIN - shift * frequency
    results.check("drift reaches past the rail", target > 0, f"rail code {rail}, input duty {100 * target:.1f}%")

    async def steps(driver):
        start = driver.now
        for cycle in range(RAIL_DRIFT_CYCLES):
            driver.set_duty(0.5 + (target - 0.5) * (cycle + 1) / RAIL_DRIFT_CYCLES)
            await driver.cycles(1)
        await driver.until(lambda cycle: cycle.cal_fail, 2 * TRIM_HALF_SPAN * 4 * READ)
        await driver.cycles(EVENT_CYCLES)
        return start

    start, twin_start = await on_both(rtl, twin, steps)
    codes = [cycle.dtrim for cycle in rtl.trace[start:]]
    moves = {later - earlier for earlier, later in zip(codes, codes[1:])} - {0}
    results.check("one code a reading", moves <= {-1, 1}, f"moves {sorted(moves)}")
    failure = rtl.first(lambda cycle: cycle.state == CAL_FAIL, start)
    model_failure = twin.first(lambda cycle: cycle.state == CAL_FAIL, twin_start)
    at = rtl.trace[failure] if failure is not None else rtl.last
    results.check("cal_fail at the rail", failure is not None and at.dtrim == rail and max(codes) == rail,
                  f"step 9 at {failure}, dtrim {at.dtrim}, rail {rail}, highest code {max(codes)}")
    results.check("pins leave lock", rtl.last.cal_fail and not rtl.last.locked and not rtl.last.lol, flags(rtl.last))
    results.check("model cal_fail", failure is not None and model_failure is not None
                  and abs((failure - start) - (model_failure - twin_start)) <= CYCLE_TOLERANCE
                  and at.dtrim == twin.trace[model_failure].dtrim,
                  f"RTL at {None if failure is None else failure - start}, model at "
                  f"{None if model_failure is None else model_failure - twin_start} cycles from the drift's start")

    await relock_at_half_duty(results, rtl, twin)
    results.end()


# FORCED CODES WRITTEN ACROSS THE CK_DIV PHASE
def synchronisers(handle):
    """Every gq_sync instance below a handle."""
    found = []
    for child in handle:
        if isinstance(child, HierarchyObject):
            found += [child] if child._def_name == "gq_sync" else synchronisers(child)
    return found


class Aperture:
    """A synchroniser's first flop, whose input moved less than APERTURE_PS before its clock edge,
    takes each changed bit at random, old or new, as a flop in its metastable window may."""

    def __init__(self, dut, seed=1):
        self.random = np.random.default_rng(seed)
        self.resolved = 0
        self.flops = synchronisers(dut)
        for sync in self.flops:
            cocotb.start_soon(self._resolve(sync, Input(getattr(sync, "in"))))

    async def _resolve(self, sync, source):
        while True:
            await RisingEdge(sync.clk)
            edge = get_sim_time("ps")
            await ReadWrite()
            changed = source.before ^ source.now
            if source.moved is None or not 0 <= edge - source.moved <= APERTURE_PS or not changed:
                continue
            picked = int(self.random.integers(0, 1 << source.width))
            sync.first.value = (source.now & ~(changed & picked)) | (source.before & changed & picked)
            self.resolved += 1


class Input:
    """A signal's value before its last change, its value now and the time of that change (ps)."""

    def __init__(self, handle):
        self.handle = handle
        self.width = len(handle)
        self.before = self.now = int(handle.value)
        self.moved = None
        cocotb.start_soon(self._follow())

    async def _follow(self):
        while True:
            await self.handle.value_change
            self.before, self.now = self.now, int(self.handle.value)
            self.moved = get_sim_time("ps")


async def aim(rtl, period, low, high, limit=4 * SWEEP_PHASES * APERTURE_PS):
    """Waits until a write started now would be taken at a reg_clk edge whose phase after the last
    ck_div rising edge lies in [low, high) ps. rtl.write takes the rising edge one and a half reg_clk
    periods after the falling edge that ends this wait."""
    for _ in range(limit):
        await FallingEdge(rtl.dut.reg_clk)
        edge = get_sim_time("ps") + 3 * SWEEP_REG_CLK_PS // 2
        if low <= (edge - rtl.last_rise_ps) % period < high:
            return


@cocotb.test()
async def forced_write_sweep(dut):
    """Forced band and dtrim codes written while forced, at reg_clk edges that walk across the ck_div
    period, with every synchroniser resolving at random near its edge (S10): every cycle's code is
    the old one or the new one."""
    frequency = 4.0e9
    results, rtl, twin = await begin(dut, "forced_write_sweep", "tt", frequency, reg_clk=1e12 / SWEEP_REG_CLK_PS)
    aperture = Aperture(dut)
    pairs = {FORCED_DTRIM: (127, 128), FORCED_BAND: (3, 4)}
    await rtl.write(FORCED_DTRIM, pairs[FORCED_DTRIM][0])
    await rtl.write(FORCED_BAND, pairs[FORCED_BAND][0])
    await rtl.write(CONTROL, FORCE_BAND | FORCE_DTRIM)
    held = await rtl.until(lambda cycle: cycle.band == 3 and cycle.dtrim == 127, EVENT_CYCLES)
    results.check("forced codes reach the line", held, f"band {rtl.last.band}, dtrim {rtl.last.dtrim}")
    start = rtl.now
    period = round(8e12 / frequency)
    phases, inside, arrived, torn = set(), 0, 0, []
    for write in range(SWEEP_WRITES):
        address = FORCED_DTRIM if write % 2 else FORCED_BAND
        old, new = pairs[address][(write // 2) % 2], pairs[address][(write // 2 + 1) % 2]
        # Every fourth write aims inside the synchronisers' aperture before a ck_div edge, the
        # others at each part of the period in turn.
        if write % 4 == 3:
            low, high = period - APERTURE_PS, period
        else:
            part = (write - write // 4) % SWEEP_PHASES
            low, high = part * period // SWEEP_PHASES, (part + 1) * period // SWEEP_PHASES
        await aim(rtl, period, low, high)
        before = rtl.now
        edge = await rtl.write(address, new)
        phase = (edge - rtl.last_rise_ps) % period
        phases.add(phase * SWEEP_PHASES // period)
        inside += phase >= period - APERTURE_PS
        name = "dtrim" if address == FORCED_DTRIM else "band"
        arrived += await rtl.until(lambda cycle: cycle[name] == new, EVENT_CYCLES)
        await rtl.cycles(4)
        torn += [(index, rtl.trace[index][name]) for index in range(before, rtl.now)
                 if rtl.trace[index][name] not in (old, new)]
    codes = {(cycle.band, cycle.dtrim) for cycle in rtl.trace[start:]}
    results.check("every cycle's code old or new", not torn
                  and {band for band, _ in codes} <= set(pairs[FORCED_BAND])
                  and {code for _, code in codes} <= set(pairs[FORCED_DTRIM]),
                  f"{len(torn)} cycles with another code, first {torn[:3]}; bands and codes seen {sorted(codes)}")
    results.check("every write reached the line", arrived == SWEEP_WRITES, f"{arrived} of {SWEEP_WRITES}")
    results.check("writes across the ck_div period", len(phases) == SWEEP_PHASES and inside >= SWEEP_WRITES // 4,
                  f"write edges in {len(phases)} of {SWEEP_PHASES} parts of the period, {inside} within "
                  f"{APERTURE_PS} ps before a ck_div edge")
    results.check("synchronisers resolved at random", aperture.resolved > 0 and len(aperture.flops) > 0,
                  f"{aperture.resolved} resolutions on {len(aperture.flops)} synchronisers")
    results.end()


# PIN LOCK TIME
@cocotb.test()
async def pin_lock_ss_3_2_25mhz(dut):
    """The locked pin at the slowest host clock and the slowest logic clock on ss parameters (S11): it
    follows the sequence's own lock by at most PIN_EDGES reg_clk cycles, and within the
    specification's 2 us of reset release, as the model's lock time says."""
    frequency = 3.2e9
    results, rtl, twin = await begin(dut, "pin_lock_ss_3.2_25mhz", "ss", frequency, reg_clk=PIN_REG_CLK)
    await lock_and_check(results, rtl, twin)
    index, shown = lock_index(rtl), rtl.rise("locked")
    if index is None or shown is None:
        results.check("pin lock time", False, f"sequence locked at {index}, pin at {shown}")
        results.end()
        return
    pin, own = rtl.trace[shown].elapsed, rtl.trace[index].elapsed
    cycle = 8 / frequency
    results.check("pin lock time", pin <= LOCK_LIMIT, f"{pin * 1e9:.0f} ns from reset release")
    results.check("pin follows the sequence", 0 < pin - own <= PIN_EDGES / PIN_REG_CLK + cycle,
                  f"{(pin - own) * 1e9:.1f} ns behind the sequence's lock")
    try:
        figure = model.lock_time(rtl.parameters, frequency, 0.5, reg_clk=PIN_REG_CLK)
    except model.ModelError as error:
        results.check("model pin lock time", False, error)
    else:
        results.check("model pin lock time", 0 <= figure - pin <= 1 / PIN_REG_CLK + cycle,
                      f"model {figure * 1e9:.0f} ns, RTL {pin * 1e9:.0f} ns")
    lol = rtl.first(lambda cycle: cycle.lol)
    results.check("no lol on the way", lol is None, f"lol at {lol}")
    results.end()
