import math
from dataclasses import dataclass, replace
from enum import IntEnum

import numpy as np

from . import curves
from .parameters import BANDS, Parameters


class ModelError(RuntimeError):
    pass


# SEQUENCE TIMING, ck_div cycles
BIAS_WAIT = 16
BLANK = 8
VOTES = 7
SETTLE = 8
SAMPLES = 3
LOCK_WAIT = 60
PRESET_WAIT = 16
RETRY_WAIT = 1024
RAIL_READINGS = 4                   # tracking readings in a row past a rail of the trim
RESET_SYNC = 2                      # ck_div edges of the reset synchroniser, also of the clock's return
TOGGLE_CYCLES = 16                  # ck_div cycles between the clock monitor's toggles
STOP_LIMIT = 16                     # reg_clk cycles
PIN_EDGES = 3                       # reg_clk edges from the sequence's flag to its pin, at most
SLOWEST_REG_CLK = 25e6
TRIM_BIT = BLANK + VOTES + 1        # a reading that follows a new dtrim code
WINDOW_READING = BLANK + VOTES      # a reading that follows a new mon_sel alone
BAND_STEP = SETTLE + SAMPLES + 1
MID_CODE = 128
TOP_CODE = 255
PRETRIM_BITS = 8
TRIM_BITS = 7
TRIM_SPAN = 1 << TRIM_BITS

# MONITOR SELECTIONS
# mon_sel[1] = 0 selects a duty (mon_sel[0] picks A or B, mon_sel[2] is ignored); otherwise
# {mon_sel[2], mon_sel[0]} picks the level that (vbuf + VDD)/2 is compared with.
DUTY_A, DUTY_B, LOSS_LOW, LOSS_HIGH, ACQUISITION_LOW, ACQUISITION_HIGH = 0, 1, 2, 3, 6, 7

# PLANT AND FIGURES
DIVIDE = 8
WINDOW = (0.2, 0.8)                 # of VDD
ACQUISITION = (0.25, 0.55)          # of VDD, read by the stuck check; WINDOW by the checks in lock
LOCK_LIMIT = 5e-12
SETTLED = 1e-9                      # V, vbp within this of vctrl is settled
FIGURE_FREQUENCIES = (3.2e9, 4.0e9, 5.0e9)
SWEEP_FREQUENCIES = tuple(round(3.2e9 + 5e6 * k) for k in range(361))   # 5 MHz steps
SWEEP_HALVINGS = 6                  # bisections of a 5 MHz step that holds a band change, to 78 kHz
FIGURE_DUTIES = (0.4, 0.6)
OUTPUTS = ("out0", "out90", "out180", "out270")
LOCK_CYCLE_LIMIT = 4096
JITTER_POINTS = 801


class Step(IntEnum):
    BIAS = 1
    PRETRIM = 2
    SEARCH = 3
    LOCK = 4
    STUCK_CHECK = 5
    TRIM = 6
    LOCKED = 7
    RETRY = 8
    CAL_FAIL = 9


@dataclass
class Controls:
    band: int = 0
    dtrim: int = MID_CODE
    cp_en: int = 0
    preset: int = 1
    comp_en: int = 0
    mon_sel: int = DUTY_A
    locked: int = 0
    lol: int = 0
    cal_fail: int = 0
    search_fail: int = 0
    state: int = Step.BIAS
    duty_b_high: int = 0            # status bit 5
    loss_count: int = 0


@dataclass
class Observations:
    comp_q: int = 0
    s0: int = 0
    s90: int = 0
    s180: int = 0
    s270: int = 0


@dataclass
class Registers:
    force_band: bool = False
    forced_band: int = 0
    force_dtrim: bool = False
    forced_dtrim: int = MID_CODE
    skip_calibration: bool = False
    restart: bool = False           # cleared by the sequence when taken


# CURVES
def delay_table(parameters, frequency):
    """Band curves at one input frequency, [band][point] in seconds.

    Curves are interpolated linearly in frequency between the measured ones (3.2, 4.0
    and 5.0 GHz), and the nearest curve serves outside that span. A NaN on either side
    stays NaN. At a curve's own frequency that curve serves alone. A set taken at one
    frequency only serves that frequency.
    """
    keys = sorted(parameters.delay, key=float)
    frequencies = [float(key) * 1e9 for key in keys]
    tables = [np.asarray(parameters.delay[key], dtype=float) for key in keys]
    for curve_frequency, table in zip(frequencies, tables):
        if abs(frequency - curve_frequency) <= 1e-9 * curve_frequency:
            return table
    if parameters.lacks("band_curves"):
        raise ModelError(f"band curves at {frequency / 1e9:.3f} GHz were not measured (the set has "
                         f"{', '.join(keys)} GHz only)")
    if frequency <= frequencies[0]:
        return tables[0]
    if frequency >= frequencies[-1]:
        return tables[-1]
    upper = int(np.searchsorted(frequencies, frequency))
    low, high = frequencies[upper - 1], frequencies[upper]
    weight = (frequency - low) / (high - low)
    return (1 - weight) * tables[upper - 1] + weight * tables[upper]


def line_delay(points, row, vctrl):
    """D at one vctrl, on the band curve of curves.delay."""
    return curves.delay(points, row, vctrl)


def line_gain(points, row, vctrl, step=1e-4):
    """Kdl = -dD/dvctrl (s/V) at one vctrl."""
    return curves.gain(points, row, vctrl, step)


def solve_control(points, row, delay):
    """vctrl at which the curve gives the delay, or None when the band cannot reach it."""
    try:
        return curves.control(points, row, delay)
    except curves.CurveError as error:
        raise ModelError(str(error)) from error


def worst_offset_index(offsets):
    """Index of the comparator offset of largest magnitude."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.size == 0 or not np.all(np.isfinite(offsets)):
        raise ModelError("comparator offsets are missing or not finite")
    return int(np.argmax(np.abs(offsets)))


# EDGES AND DETECTOR
def sample_levels(lags, duties, period):
    """Levels of out0..out270 at the sampler clock edge.

    lags[k] is how long out_k rises after the sampler clock edge of the same input
    edge, so out_k last rose (-lag) modulo T before the sampler edge.
    """
    levels = []
    for lag, duty in zip(lags, duties):
        since_rise = (-lag) % period
        levels.append(1 if since_rise < duty * period else 0)
    return levels


def square_ripple(rise, duty, period, tau, at):
    """Periodic RC response to a 0/1 wave, less its mean, at one instant.

    The wave is high from rise for duty * period in every period.
    """
    high = duty * period
    at_rise = math.exp(-(period - high) / tau) * (1 - math.exp(-high / tau)) / (1 - math.exp(-period / tau))
    at_fall = 1 - (1 - at_rise) * math.exp(-high / tau)
    since_rise = (at - rise) % period
    if since_rise < high:
        value = 1 - (1 - at_rise) * math.exp(-since_rise / tau)
    else:
        value = at_fall * math.exp(-(since_rise - high) / tau)
    return value - duty


def duty_selection(mon_sel):
    """The mux's reading of a 3-bit mon_sel: DUTY_A or DUTY_B whatever mon_sel[2], else the code itself."""
    return mon_sel & 1 if not mon_sel & 2 else mon_sel


# PLANT
class Plant:
    def __init__(self, parameters, frequency=4e9, duty=0.5, offset_index=None, seed=1, comparator_noise=0.0):
        if not isinstance(parameters, Parameters):
            raise ModelError(f"a Parameters object is needed, got {type(parameters).__name__}")
        self.parameters = parameters.check()
        self.vdd = parameters.vdd
        self._points = np.asarray(parameters.vctrl, dtype=float)
        self._up = np.asarray(parameters.pump_up, dtype=float)
        self._down = np.asarray(parameters.pump_down, dtype=float)
        self._codes = np.asarray(parameters.dca_codes, dtype=float)
        self._shifts = np.asarray(parameters.dca_fall_shift, dtype=float)

        offsets = parameters.comparator_offsets
        if parameters.lacks("comparator_offsets"):
            # A set for the loop bench has no mismatch seeds, and the comparator decides
            # at its balance without mismatch.
            if offset_index is not None:
                raise ModelError("comparator offsets were not measured, so no seed can be chosen")
            self.offset = -parameters.comparator_balance
        else:
            if offset_index is None:
                offset_index = worst_offset_index(offsets)
            elif not 0 <= offset_index < len(offsets):
                raise ModelError(f"offset index {offset_index} outside the {len(offsets)} comparator offsets")
            self.offset = float(offsets[offset_index])
        if not (math.isfinite(comparator_noise) and comparator_noise >= 0):
            raise ModelError(f"comparator noise must be a finite rms, got {comparator_noise!r}")
        self.comparator_noise = comparator_noise
        self._random = np.random.default_rng(seed)

        self.set_frequency(frequency)
        self.set_duty(duty)
        self.band = 0
        self.dtrim = MID_CODE
        self.vctrl = parameters.preset_level
        self._line_control = self.vctrl
        self._pairing = None
        self._last = Controls()
        self.comp_q = 0
        self._settle_monitor()

    # INPUT CLOCK
    def set_frequency(self, hz, curves_at=None):
        """New input frequency; curves_at keeps the band curves of another frequency."""
        if not (isinstance(hz, (int, float)) and math.isfinite(hz) and hz > 0):
            raise ModelError(f"frequency must be positive and finite, got {hz!r}")
        self.frequency = float(hz)
        self.period = 1 / self.frequency
        self._delays = delay_table(self.parameters, curves_at or self.frequency)
        self._pole_factor = math.exp(-2 * math.pi * self.parameters.vbp_pole * self.period)

    def set_duty(self, fraction):
        if not (isinstance(fraction, (int, float)) and 0 < fraction < 1):
            raise ModelError(f"input duty must lie between 0 and 1, got {fraction!r}")
        self.duty = float(fraction)

    def gap(self, seconds):
        """Input clock stopped for a time, low throughout.

        With no ref edge to reset it, dn stays set and the pump sinks vctrl for
        the whole gap. The first comparisons afterwards pair each ref edge with
        the fb edge of the one before.
        """
        if not (isinstance(seconds, (int, float)) and math.isfinite(seconds) and seconds >= 0):
            raise ModelError(f"gap must be a finite time, got {seconds!r}")
        parameters = self.parameters
        pumping = self._last.cp_en and not self._last.preset
        if self._last.preset:
            self.vctrl = parameters.preset_level
        elif pumping:
            steps = 64
            for _ in range(steps):
                down = float(np.interp(self.vctrl, self._points, self._down[self.band]))
                self.vctrl = max(0.0, self.vctrl - down * seconds / steps / capacitance(parameters, self.vctrl))
        self._follow(math.exp(-2 * math.pi * parameters.vbp_pole * seconds))
        self._pairing = 1 if pumping else None

        stopped = math.exp(-seconds / parameters.detector_tau)
        self._duty_a = -1 + (self._duty_a + 1) * stopped
        self._duty_b = -1 + (self._duty_b + 1) * stopped
        target = self._monitor_level(self._last.mon_sel)
        self._comparator_input = target + (self._comparator_input - target) * math.exp(-seconds / parameters.mux_tau)

    # STATE
    def start(self, band=None, vctrl=None, delay=None):
        """Start state of the line, optionally given by its delay (delay=2*T for a harmonic start)."""
        if band is not None:
            self._check_band(band)
            self.band = band
        if delay is not None:
            if vctrl is not None:
                raise ModelError("give the start vctrl or the start delay, not both")
            bands = [self.band] if band is not None else range(BANDS)
            for candidate in bands:
                vctrl = solve_control(self._points, self._delays[candidate], delay)
                if vctrl is not None:
                    self.band = candidate
                    break
            else:
                raise ModelError(f"no band reaches a delay of {delay * 1e12:.1f} ps at {self.frequency / 1e9:.3f} GHz")
        if vctrl is not None:
            if not (math.isfinite(vctrl) and 0 <= vctrl <= self.vdd):
                raise ModelError(f"start vctrl {vctrl!r} outside the rails")
            self.vctrl = float(vctrl)
            self._line_control = self.vctrl
        current = self.delay
        self._pairing = self._enable_pairing(current) if math.isfinite(current) else None
        self._settle_monitor()

    @property
    def delay(self):
        return line_delay(self._points, self._delays[self.band], self._line_control)

    @property
    def phase_error(self):
        """D - T, the truth against the wanted lock (a harmonic lock reads near +T)."""
        return self.delay - self.period

    @property
    def pairing(self):
        """How many periods apart the PFD's paired ref and fb edges are, None while it is off."""
        return self._pairing

    def output_duties(self, dtrim=None):
        code = self.dtrim if dtrim is None else dtrim
        shift = float(np.interp(code, self._codes, self._shifts)) + self.parameters.dca_mid_duty_shift
        if not math.isfinite(shift):
            raise ModelError(f"dtrim {code} lies beyond the last duty adjust code that gave a falling edge")
        base = self.duty + shift / self.period
        return [min(max(base + k * self.parameters.walk_per_stage, 0.0), 1.0) for k in range(4)]

    def rises(self, delay=None):
        """Rising edges of out0..out270 after the duty adjust output edge."""
        line = self.delay if delay is None else delay
        # head_delay is taken with the line locked at lock_frequency, where S0 adds T/4. S0
        # is a line stage, so away from that point it follows D/4 like the others.
        head = self.parameters.head_delay - 1 / self.parameters.lock_frequency / 4
        return [head + (k + 1) * line / 4 for k in range(4)]

    # ONE CK_DIV CYCLE
    def cycle(self, controls):
        self._check_band(controls.band)
        if not 0 <= controls.dtrim <= TOP_CODE:
            raise ModelError(f"dtrim {controls.dtrim} outside 0 to {TOP_CODE}")
        if controls.mon_sel not in range(8):
            raise ModelError(f"mon_sel {controls.mon_sel} is not a 3-bit selection")
        self.band = controls.band
        self.dtrim = controls.dtrim
        self._last = replace(controls)
        for _ in range(DIVIDE):
            self.reference_cycle(controls)

        span = DIVIDE * self.period
        targets = self._duty_targets()
        settle = math.exp(-span / self.parameters.detector_tau)
        self._duty_a = targets[0] + (self._duty_a - targets[0]) * settle
        self._duty_b = targets[1] + (self._duty_b - targets[1]) * settle
        selected = self._monitor_level(controls.mon_sel)
        follow = math.exp(-span / self.parameters.mux_tau)
        self._comparator_input = selected + (self._comparator_input - selected) * follow
        if controls.comp_en:
            level = self.comparator_level(controls.mon_sel) + self.offset
            if self.comparator_noise:
                level += self.comparator_noise * self._random.standard_normal()
            self.comp_q = 1 if level > 0 else 0
        return Observations(self.comp_q, *self._samples())

    def reference_cycle(self, controls):
        """One reference cycle of the loop, returning the PFD's phase error (NaN with the pump off)."""
        error = math.nan
        if controls.preset:
            self.vctrl = self.parameters.preset_level
            self._pairing = None
        elif not controls.cp_en:
            self._pairing = None
        else:
            charge, error = self._pump_charge(self.delay)
            self.vctrl = min(max(self.vctrl + charge / capacitance(self.parameters, self.vctrl), 0.0), self.vdd)
        self._follow(self._pole_factor)
        return error

    def _follow(self, factor):
        """The line's control (vbp) moves toward vctrl by the pole's factor.

        A band measured at the preset level alone has NaN on both sides of that point, so a
        residue of a few ulp left by the pole would read as a stopped line. The control is
        therefore taken as settled within SETTLED of vctrl.
        """
        self._line_control = self.vctrl + (self._line_control - self.vctrl) * factor
        if abs(self._line_control - self.vctrl) < SETTLED:
            self._line_control = self.vctrl

    def comparator_level(self, mon_sel):
        """inp - inn at the comparator's instant, before its offset."""
        return self._comparator_input + self._ripple(mon_sel)

    # PHASE DETECTOR AND PUMP
    def _enable_pairing(self, delay):
        """Pairing set by an enable at a falling edge of ref, where the first edge after it starts the comparison."""
        period = self.period
        ref_duty = self.output_duties()[0]
        error = (delay - ref_duty * period) % period - (1 - ref_duty) * period
        return int(round((delay - error) / period))

    def _pump_charge(self, delay):
        parameters = self.parameters
        period = self.period
        up = float(np.interp(self.vctrl, self._points, self._up[self.band]))
        down = float(np.interp(self.vctrl, self._points, self._down[self.band]))

        # missing fb edges hold up
        if not math.isfinite(delay):
            self._pairing = 1
            return up * period, math.nan

        if self._pairing is None:
            self._pairing = self._enable_pairing(delay)
        error = delay - self._pairing * period
        if error >= period:
            self._pairing += 1
            return up * period, error
        if error <= -period:
            self._pairing -= 1
            return -down * period, error

        # The blind zone lies next to a whole period of error, where the leading
        # edge falls in the reset and the comparison is lost. There is no dead
        # zone around zero.
        if abs(error) > period - parameters.pfd_blind_zone:
            return 0.0, error
        net = parameters.pfd_gain * (error - parameters.pfd_offset)
        charge = (up if net > 0 else down) * net + (up - down) * parameters.pfd_reset_pulse
        return charge, error

    # DUTY DETECTOR, MUX AND SAMPLERS
    def _duty_targets(self):
        if not math.isfinite(self.delay):
            return -1.0, -1.0
        duties = self.output_duties()
        return duties[0] + duties[2] - 1, duties[1] + duties[3] - 1

    def _monitor_level(self, mon_sel):
        """inp - inn that the mux settles to for one selection.

        The ladder level for a vctrl edge e is (1 + e)/2 of VDD, so 0.6 and 0.9 VDD for the loss
        pair and 0.625 and 0.775 VDD for the acquisition pair.
        """
        selection = duty_selection(mon_sel)
        if selection == DUTY_A:
            return self.parameters.detector_gain * self._duty_a
        if selection == DUTY_B:
            return self.parameters.detector_gain * self._duty_b
        edge = {LOSS_LOW: WINDOW[0], LOSS_HIGH: WINDOW[1],
                ACQUISITION_LOW: ACQUISITION[0], ACQUISITION_HIGH: ACQUISITION[1]}[selection]
        buffered = (self.vctrl + self.vdd) / 2
        return buffered - (1 + edge) / 2 * self.vdd

    def _ripple(self, mon_sel):
        """Detector ripple at the comparator's instant, the ck_div edge at a duty adjust output edge.

        Open loop the two averaged outputs are D/2 apart, not T/2, so the ripple
        does not cancel, and a comparator clocked at exactly f/8 sees the same
        phase of it every time.
        """
        selection = duty_selection(mon_sel)
        if selection not in (DUTY_A, DUTY_B) or not math.isfinite(self.delay):
            return 0.0
        pair = (0, 2) if selection == DUTY_A else (1, 3)
        rises, duties = self.rises(), self.output_duties()
        tau = self.parameters.detector_tau
        total = sum(square_ripple(rises[k], duties[k], self.period, tau, 0.0) for k in pair)
        return self.parameters.detector_gain * total

    def _samples(self):
        if not math.isfinite(self.delay):
            return [0, 0, 0, 0]
        lags = [rise - self.parameters.sampler_lead for rise in self.rises()]
        return sample_levels(lags, self.output_duties(), self.period)

    def _settle_monitor(self):
        self._duty_a, self._duty_b = self._duty_targets()
        self._comparator_input = self._monitor_level(self._last.mon_sel)

    def _check_band(self, band):
        if not (isinstance(band, (int, np.integer)) and 0 <= band < BANDS):
            raise ModelError(f"band {band!r} outside 0 to {BANDS - 1}")


# SEQUENCE
class Sequence:
    """The control logic's sequence, one ck_div edge a step.

    comp_q and the phase samples pass through two-flop synchronisers, so a step
    acts on what it was given two steps earlier.
    """

    def __init__(self, registers=None, reg_clk_period=10e-9):
        self.registers = registers if registers is not None else Registers()
        if not (math.isfinite(reg_clk_period) and reg_clk_period > 0):
            raise ModelError(f"reg_clk period must be positive, got {reg_clk_period!r}")
        self.reg_clk_period = reg_clk_period
        self.reset()

    def reset(self):
        self.controls = Controls()
        self._output = Controls()
        self._pipeline = [Observations(), Observations()]
        self.cycles = 0
        self.last_failure = None
        self.pretrim_code = MID_CODE
        self._releasing = RESET_SYNC
        self._restart_in = None
        self._recent = []
        self._rail = 0
        self._begin_bias()

    def gap(self, seconds, clock_period):
        """ck_div (period clock_period) stopped for a time. Returns whether the clock monitor saw it.

        The gap stretches one interval of the monitor's toggle, so reg_clk sees no change for
        TOGGLE_CYCLES ck_div cycles plus the gap. Whether a silence between STOP_LIMIT and
        STOP_LIMIT + 1 reg_clk cycles is seen depends on the phase of reg_clk, and here it counts
        as seen only from STOP_LIMIT + 1 cycles, where the monitor stops at any phase.
        """
        if not (math.isfinite(seconds) and seconds >= 0):
            raise ModelError(f"gap must be a finite time, got {seconds!r}")
        if not (math.isfinite(clock_period) and clock_period > 0):
            raise ModelError(f"ck_div period must be positive, got {clock_period!r}")
        if TOGGLE_CYCLES * clock_period + seconds < (STOP_LIMIT + 1) * self.reg_clk_period:
            return False
        self._lose("clock")
        self._restart_in = RESET_SYNC
        return True

    def step(self, observed):
        self.cycles += 1
        if self._releasing:
            # The reset synchroniser holds the sequence and the input synchronisers in reset
            # for its first edges after the release.
            self._releasing -= 1
            return replace(self._output)
        seen = self._pipeline[1]
        self._pipeline = [replace(observed), self._pipeline[0]]
        registers = self.registers
        watching = self.controls.state == Step.LOCKED
        # The stopped flag reaches the sequence through a two-flop synchroniser, so the sequence
        # runs on for RESET_SYNC edges after the clock's return before it restarts.
        returned = self._restart_in == 0
        if self._restart_in is not None:
            self._restart_in = None if returned else self._restart_in - 1
        if registers.restart or returned:
            registers.restart = False
            self.controls.cal_fail = 0
            self.controls.search_fail = 0
            self._begin_bias()
        else:
            self.count += 1
            self._phase(seen)
        if watching:
            self._watch(seen)
        else:
            self._recent = []

        # Forced codes replace the sequence's own at the outputs. A forced code that changes
        # in the middle of a reading or a wait starts its count again, as the sequence's own
        # changes do.
        output = replace(self.controls)
        if registers.force_band:
            output.band = registers.forced_band
        if registers.force_dtrim:
            output.dtrim = registers.forced_dtrim
        moved = (output.band, output.dtrim) != (self._output.band, self._output.dtrim)
        if moved and output.state not in (Step.RETRY, Step.CAL_FAIL):
            self.count = 0
            self._votes = []
        self._output = output
        return replace(output)

    @property
    def outputs(self):
        """The outputs of the last step, forced codes included."""
        return replace(self._output)

    # HELPERS
    @property
    def _calibrating(self):
        return not (self.registers.skip_calibration or self.registers.force_dtrim)

    def _enter(self, phase, state, **outputs):
        self._phase = phase
        self.count = 0
        self._votes = []
        self.controls.state = state
        for name, value in outputs.items():
            setattr(self.controls, name, value)

    def _vote(self, value, length, votes):
        if self.count > length - votes:
            self._votes.append(value)
        return self.count == length

    def _majority(self):
        return 1 if 2 * sum(self._votes) > len(self._votes) else 0

    # 1 BIAS WAIT
    def _begin_bias(self):
        self.controls.locked = 0
        self.tried = set()
        self._enter(self._bias, Step.BIAS, band=0, dtrim=MID_CODE, preset=1, cp_en=0, comp_en=0,
                    mon_sel=DUTY_A)

    def _bias(self, seen):
        if self.count == BIAS_WAIT:
            if self._calibrating:
                self._begin_pretrim()
            else:
                self._begin_search()

    # 2 PRE-TRIM AND 6 TRIM IN LOCK
    def _begin_pretrim(self):
        self.controls.locked = 0
        self.tried = set()
        self._trim_base, self._trim_bit, self._trim_offset = 0, 1 << (PRETRIM_BITS - 1), 0
        self._decisions = []
        self._enter(self._trim, Step.PRETRIM, band=0, preset=1, cp_en=0, comp_en=1, mon_sel=DUTY_A,
                    dtrim=self._trim_base + self._trim_bit)

    def _begin_trim(self):
        self._trim_base = min(max(self.pretrim_code - TRIM_SPAN // 2, 0), TOP_CODE + 1 - TRIM_SPAN)
        self._trim_bit, self._trim_offset = 1 << (TRIM_BITS - 1), 0
        self._decisions = []
        self._enter(self._trim, Step.TRIM, comp_en=1, mon_sel=DUTY_A, dtrim=self._trim_base + self._trim_bit)

    def _trim(self, seen):
        if not self._vote(seen.comp_q, TRIM_BIT, VOTES):
            return
        high = self._majority()
        self._decisions.append(high)
        if not high:
            self._trim_offset |= self._trim_bit
        self._trim_bit >>= 1
        if self._trim_bit:
            self._votes = []
            self.count = 0
            self.controls.dtrim = self._trim_base + self._trim_offset + self._trim_bit
            return
        code = self._trim_base + self._trim_offset
        self.controls.dtrim = code
        if self.controls.state == Step.PRETRIM:
            self.pretrim_code = code
            self._begin_search()
        elif len(set(self._decisions)) == 1:
            self.controls.cal_fail = 1
            self._enter(self._hold, Step.CAL_FAIL, comp_en=0)
        else:
            self._enter(self._duty_b, Step.TRIM, mon_sel=DUTY_B)

    def _duty_b(self, seen):
        if self._vote(seen.comp_q, TRIM_BIT, VOTES):
            self.controls.duty_b_high = self._majority()
            self._enter_locked()

    def _hold(self, seen):
        pass

    # 3 BAND SEARCH
    def _begin_search(self):
        self.tried = set()
        if self.registers.force_band:
            self._begin_lock(self.registers.forced_band)
            return
        self._enter(self._search, Step.SEARCH, band=0, preset=1, cp_en=0, comp_en=0)

    def _search(self, seen):
        if not self._vote(seen.s90, BAND_STEP, SAMPLES):
            return
        band = self.controls.band
        if self._majority():
            self._begin_lock(max(band - 1, 0))
        elif band == BANDS - 1:
            self._begin_lock(band)
        else:
            self._votes = []
            self.count = 0
            self.controls.band = band + 1

    # 4 LOCK AND 5 STUCK CHECK
    def _begin_lock(self, band):
        self.tried.add(band)
        self._enter(self._lock, Step.LOCK, band=band, preset=0, cp_en=1, comp_en=0)

    def _lock(self, seen):
        if self.count == LOCK_WAIT:
            self._enter(self._acquisition_low, Step.STUCK_CHECK, mon_sel=ACQUISITION_LOW, comp_en=1)

    def _acquisition_low(self, seen):
        if not self._vote(seen.comp_q, WINDOW_READING, VOTES):
            return
        if self._majority():
            self._enter(self._acquisition_high, Step.STUCK_CHECK, mon_sel=ACQUISITION_HIGH)
        else:
            self._stuck(self.controls.band + 1)

    def _acquisition_high(self, seen):
        if not self._vote(seen.comp_q, WINDOW_READING, VOTES):
            return
        if self._majority():
            self._stuck(self.controls.band - 1)
        elif self._calibrating:
            self._begin_trim()
        else:
            self._enter_locked()

    def _stuck(self, band):
        if self.registers.force_band or not 0 <= band < BANDS or band in self.tried:
            self.controls.search_fail = 1
            self._enter(self._retry, Step.RETRY, band=0, preset=1, cp_en=0, comp_en=0)
            return
        self._enter(self._preset_wait, Step.STUCK_CHECK, band=band, preset=1, cp_en=0, comp_en=0)

    def _preset_wait(self, seen):
        if self.count == PRESET_WAIT:
            self._begin_lock(self.controls.band)

    def _retry(self, seen):
        if self.count == RETRY_WAIT:
            self._begin_bias()

    # 7 LOCKED
    def _enter_locked(self):
        self._rail = 0
        self._enter(self._check_low, Step.LOCKED, mon_sel=LOSS_LOW, comp_en=1)

    def _check_low(self, seen):
        if not self._vote(seen.comp_q, WINDOW_READING, VOTES):
            return
        if self._majority():
            self._enter(self._check_high, Step.LOCKED, mon_sel=LOSS_HIGH)
        else:
            self._lose("window low")

    def _check_high(self, seen):
        if not self._vote(seen.comp_q, WINDOW_READING, VOTES):
            return
        if self._majority():
            self._lose("window high")
        else:
            self._enter(self._check_phase, Step.LOCKED)

    def _check_phase(self, seen):
        if not self._vote(1 if (seen.s0 == 0 and seen.s180 == 1) else 0, SAMPLES, SAMPLES):
            return
        if not self._majority():
            self._lose("phase")
            return
        # locked rises at the end of the first full round, so that a band held on a harmonic
        # never reads as locked
        self.controls.locked = 1
        self.controls.lol = 0
        self.controls.search_fail = 0
        if self._calibrating:
            self._enter(self._track, Step.LOCKED, mon_sel=DUTY_A)
        else:
            self._enter(self._check_low, Step.LOCKED, mon_sel=LOSS_LOW)

    def _track(self, seen):
        """One code a reading within the trim's 128 codes; RAIL_READINGS readings in a row that
        push past either end are a cal_fail, which leaves lock."""
        if not self._vote(seen.comp_q, WINDOW_READING, VOTES):
            return
        move = -1 if self._majority() else 1
        rail = self._trim_base if move < 0 else self._trim_base + TRIM_SPAN - 1
        if self.controls.dtrim == rail:
            self._rail += 1
            if self._rail == RAIL_READINGS:
                self.last_failure = "rail"
                self.controls.locked = 0
                self.controls.cal_fail = 1
                self._enter(self._hold, Step.CAL_FAIL, comp_en=0, mon_sel=LOSS_LOW)
                return
        else:
            self._rail = 0
            self.controls.dtrim += move
        self._enter(self._check_low, Step.LOCKED, mon_sel=LOSS_LOW)

    def _watch(self, seen):
        """s0 and s180 every cycle of step 7, a majority of the last SAMPLES.

        After a gap too short for the clock monitor the pump can bring vctrl back into the window
        before a window reading ends; the watch then sees the gap only if the line stops passing
        edges while vctrl is low.
        """
        self._recent = self._recent[-(SAMPLES - 1):] + [0 if (seen.s0 == 0 and seen.s180 == 1) else 1]
        if self.controls.state != Step.LOCKED:
            self._recent = []
        elif 2 * sum(self._recent) > SAMPLES:
            self._recent = []
            self._lose("phase")

    def _lose(self, reason):
        """Raises lol, counts the loss and goes back to the pre-trim, as the duty correction depends on the period."""
        self.last_failure = reason
        self.controls.lol = 1
        self.controls.locked = 0
        self.controls.loss_count = min(self.controls.loss_count + 1, 255)
        if reason == "clock":
            return
        if self._calibrating:
            self._begin_pretrim()
        elif self.registers.force_band:
            self._enter(self._preset_wait, Step.STUCK_CHECK, preset=1, cp_en=0, comp_en=0)
        else:
            self._begin_search()


# CLOSED LOOP
def run_to_lock(parameters, frequency, duty=0.5, registers=None, offset_index=None, cycle_limit=LOCK_CYCLE_LIMIT):
    """Plant and sequence from reset release until locked rises, returning the cycle count, plant and sequence."""
    plant = Plant(parameters, frequency=frequency, duty=duty, offset_index=offset_index)
    sequence = Sequence(registers=registers)
    controls = sequence.outputs
    for cycle in range(1, cycle_limit + 1):
        observed = plant.cycle(controls)
        controls = sequence.step(observed)
        if controls.locked:
            return cycle, plant, sequence
    raise ModelError(f"no lock within {cycle_limit} cycles at {frequency / 1e9:.3f} GHz and {duty * 100:.0f}% duty "
                     f"(state {controls.state}, search_fail {controls.search_fail}, cal_fail {controls.cal_fail})")


def pin_delay(reg_clk=SLOWEST_REG_CLK):
    """Longest time from the sequence's own flag to its pin, through the reg_clk synchroniser and pin flop."""
    if not (math.isfinite(reg_clk) and reg_clk > 0):
        raise ModelError(f"reg_clk must be a positive frequency, got {reg_clk!r}")
    return PIN_EDGES / reg_clk


def lock_time(parameters, frequency, duty, cycle_limit=LOCK_CYCLE_LIMIT, reg_clk=SLOWEST_REG_CLK):
    """Reset release to the locked pin (s), with the line checked against the truth when the sequence locks.

    The reset synchroniser's edges are among the sequence's cycles, and the pin's delay is taken
    at its longest for the slowest host clock.
    """
    if parameters.lacks("comparator_offsets"):
        raise ModelError("the lock time is taken with the worst comparator seed, and the seeds were not measured")
    cycles, plant, _ = run_to_lock(parameters, frequency, duty, cycle_limit=cycle_limit)
    if plant.pairing != 1 or not abs(plant.phase_error) < LOCK_LIMIT:
        raise ModelError(f"locked rose at {frequency / 1e9:.3f} GHz with D - T = {plant.phase_error * 1e12:.1f} ps "
                         f"and the PFD pairing edges {plant.pairing} periods apart")
    return cycles * DIVIDE / frequency + pin_delay(reg_clk)


def pump_currents(parameters, band, vctrl):
    points = np.asarray(parameters.vctrl, dtype=float)
    up = float(np.interp(vctrl, points, np.asarray(parameters.pump_up, dtype=float)[band]))
    down = float(np.interp(vctrl, points, np.asarray(parameters.pump_down, dtype=float)[band]))
    return up, down


def capacitance(parameters, vctrl):
    """Capacitance on vctrl (F) at its level, from the table taken over the vctrl points."""
    return float(np.interp(vctrl, parameters.vctrl, parameters.vctrl_capacitance))


def lock_point(parameters, frequency, band):
    """vctrl at which the pump's net charge a cycle is zero in one band, the static error included."""
    points = np.asarray(parameters.vctrl, dtype=float)
    row = delay_table(parameters, frequency)[band]
    period = 1 / frequency

    def net_charge(vctrl):
        error = line_delay(points, row, vctrl) - period
        up, down = pump_currents(parameters, band, vctrl)
        net = parameters.pfd_gain * (error - parameters.pfd_offset)
        return (up if net > 0 else down) * net + (up - down) * parameters.pfd_reset_pulse

    finite = points[np.isfinite(row)]
    charges = [net_charge(v) for v in finite]
    for low, high, first, second in zip(finite[:-1], finite[1:], charges[:-1], charges[1:]):
        if first > 0 >= second:
            for _ in range(60):
                middle = (low + high) / 2
                if net_charge(middle) > 0:
                    low = middle
                else:
                    high = middle
            return (low + high) / 2
    raise ModelError(f"band {band} has no lock point at {frequency / 1e9:.3f} GHz")


def lock_band(parameters, frequency):
    """Band that the sequence locks in at 50% input duty, and the lock vctrl there."""
    _, plant, _ = run_to_lock(parameters, frequency, 0.5)
    vctrl = lock_point(parameters, frequency, plant.band)
    low, high = (edge * parameters.vdd for edge in WINDOW)
    if not low <= vctrl <= high:
        raise ModelError(f"lock vctrl {vctrl:.3f} V in band {plant.band} lies outside the window")
    return plant.band, vctrl


# LOOP TRANSFER
def loop_constants(parameters, frequency, band, vctrl):
    """Per-cycle gain g = Icp Kdl pfd_gain / C, the vbp pole's factor a a cycle, Kdl and Icp."""
    points = np.asarray(parameters.vctrl, dtype=float)
    kdl = line_gain(points, delay_table(parameters, frequency)[band], vctrl)
    up, down = pump_currents(parameters, band, vctrl)
    icp = (up + down) / 2
    gain = icp * kdl * parameters.pfd_gain / capacitance(parameters, vctrl)
    pole = math.exp(-2 * math.pi * parameters.vbp_pole / frequency)
    if not (math.isfinite(gain) and gain > 0):
        raise ModelError(f"loop gain {gain!r} in band {band} at {vctrl:.3f} V is not positive")
    return gain, pole, kdl, icp


def check_stable(gain, pole):
    """Closed-loop poles, roots of (z - a)(z - 1) + g (1 - a) z, inside the unit circle."""
    roots = np.roots([1.0, -(1 + pole) + gain * (1 - pole), pole])
    if np.any(np.abs(roots) >= 1):
        raise ModelError(f"the loop is unstable with g = {gain:.4f} and a = {pole:.4f}")


def open_loop(gain, pole, z):
    return gain * (1 - pole) * z / ((z - pole) * (z - 1))


def closed_loop(gain, pole, frequencies, period):
    """Line delay over the period it is locked to, per reference cycle with the vbp pole."""
    z = np.exp(2j * np.pi * np.asarray(frequencies, dtype=float) * period)
    loop = open_loop(gain, pole, z)
    return loop / (1 + loop)


def three_db(gain, pole, period):
    """-3 dB frequency of the closed-loop transfer."""
    check_stable(gain, pole)
    grid = np.geomspace(1e-6 / period, 0.5 / period, 4000)
    level = 1 / math.sqrt(2)
    below = np.nonzero(np.abs(closed_loop(gain, pole, grid, period)) < level)[0]
    if below.size == 0 or below[0] == 0:
        raise ModelError(f"no -3 dB point found for g = {gain:.4f}")
    low, high = grid[below[0] - 1], grid[below[0]]
    for _ in range(60):
        middle = math.sqrt(low * high)
        if abs(closed_loop(gain, pole, [middle], period)[0]) < level:
            high = middle
        else:
            low = middle
    return math.sqrt(low * high)


def peaking_db(gain, pole, period):
    """Largest closed-loop gain below half the reference, in dB over its unit value at DC."""
    grid = np.geomspace(1e-6 / period, 0.5 / period, 4000)
    return 20 * math.log10(max(1.0, float(np.max(np.abs(closed_loop(gain, pole, grid, period))))))


def bandwidth(parameters, frequency):
    band, vctrl = lock_band(parameters, frequency)
    gain, pole, _, _ = loop_constants(parameters, frequency, band, vctrl)
    return three_db(gain, pole, 1 / frequency)


def step_response(parameters, band, vctrl_lock, period, step_fraction, cycles):
    """Phase error (s) each reference cycle after the period steps by step_fraction, from lock at vctrl_lock.

    The line starts settled at vctrl_lock. Where the model's own lock point lies
    elsewhere, the errors carry that difference as well as the step.
    """
    if not (isinstance(cycles, int) and cycles > 0):
        raise ModelError(f"cycles must be a positive count, got {cycles!r}")
    plant = Plant(parameters, frequency=1 / period)
    plant.start(band=band, vctrl=vctrl_lock)
    # The curves stay those of the start frequency. A step of a few percent moves them far
    # less than they differ between 3.2 and 4.0 GHz, and the 3.2 GHz curve is measured only
    # where the search reads it, so a blend of the two is NaN over most of the window.
    plant.set_frequency(1 / (period * (1 + step_fraction)), curves_at=1 / period)
    controls = Controls(band=band, preset=0, cp_en=1)
    errors = np.array([plant.reference_cycle(controls) for _ in range(cycles)])
    if not np.all(np.isfinite(errors)):
        raise ModelError("the line stopped passing the clock after the step")
    return errors


# RANDOM JITTER ESTIMATE
def source_density(source, frequencies):
    """One-sided density at the given frequencies, interpolated in log-log."""
    points = np.asarray(source.psd_frequency, dtype=float)
    values = np.asarray(source.psd, dtype=float)
    order = np.argsort(points)
    points, values = points[order], values[order]
    if np.any(points <= 0) or np.any(np.diff(points) <= 0):
        raise ModelError(f"noise source {source.name}: frequencies must be positive and distinct")
    if points[0] > frequencies[0] * (1 + 1e-9) or points[-1] < frequencies[-1] * (1 - 1e-9):
        raise ModelError(f"noise source {source.name}: densities cover {points[0]:.3g} to {points[-1]:.3g} Hz, "
                         f"not {frequencies[0]:.3g} to {frequencies[-1]:.3g} Hz")
    if np.all(values > 0):
        return np.exp(np.interp(np.log(frequencies), np.log(points), np.log(values)))
    return np.interp(np.log(frequencies), np.log(points), values)


def integrates_on_vctrl(source):
    """A control source on vctrl is a current into the loop capacitor, so its charge stays until the loop removes it."""
    return source.path == "control" and source.node.split(".")[-1] == "vctrl"


def source_transfer(source, gain, pole, frequencies, period, sensitivity=None):
    """Edge time of out0..out270 per unit of the source, [output][frequency].

    The loop sees tap4 of one edge against tap0 of the next, and corrects
    through vctrl, which moves tap k by (k + 1)/4 of the line's delay change
    (S0 included). sensitivity replaces the source's cycle average where given.
    """
    z = np.exp(2j * np.pi * frequencies * period)
    held = (1 - pole) * z / (z - pole)
    loop = open_loop(gain, pole, z)
    closed = loop / (1 + loop)
    carried = held / (z - 1) if integrates_on_vctrl(source) else np.ones_like(z)
    if sensitivity is None:
        sensitivity = source.sensitivity
    error = (sensitivity[4] - sensitivity[0] * z) * carried
    return np.array([sensitivity[k] * carried - (k + 1) / 4 * closed * error for k in range(4)])


def white_floor(source):
    """The source's white density, the lowest of its sweep; what lies above it is taken as flicker."""
    return float(np.min(np.asarray(source.psd, dtype=float)))


def jitter_parts(parameters, frequency, band, vctrl, low=1e6, high=100e6):
    """Variance (s^2) of the four outputs' edge times over low to high, by source name, as (white, flicker).

    White noise reaches an edge from every harmonic of the reference, which the edge
    samples once a cycle, so its density per edge is the white floor times the mean
    square of the sensitivity over the kick phases. Flicker lies far below the
    reference and acts through the cycle average alone.
    """
    if parameters.lacks("noise") or not parameters.noise:
        raise ModelError("the parameter set holds no noise source, so no jitter estimate can be made")
    if not 0 < low < high < frequency / 2:
        raise ModelError(f"jitter band {low:.3g} to {high:.3g} Hz does not fit below half the reference")
    gain, pole, _, _ = loop_constants(parameters, frequency, band, vctrl)
    check_stable(gain, pole)
    grid = np.geomspace(low, high, JITTER_POINTS)
    parts = {}
    for source in parameters.noise:
        if source.name in parts:
            raise ModelError(f"noise source {source.name} is listed twice")
        if not source.phase_sensitivity:
            raise ModelError(f"noise source {source.name} holds no sensitivity against the kick's phase, "
                             "so its folded white noise is unknown")
        density = source_density(source, grid)
        floor = white_floor(source)
        average = np.abs(source_transfer(source, gain, pole, grid, 1 / frequency)) ** 2
        folded = np.mean([np.abs(source_transfer(source, gain, pole, grid, 1 / frequency, row)) ** 2
                          for row in source.phase_sensitivity], axis=0)
        parts[source.name] = (np.trapezoid(folded * floor, grid, axis=1),
                              np.trapezoid(average * np.maximum(density - floor, 0.0), grid, axis=1))
    return parts


def jitter_variances(parameters, frequency, band, vctrl, low=1e6, high=100e6):
    """Variance (s^2) of the four outputs' edge times over low to high, by source name."""
    return {name: white + flicker
            for name, (white, flicker) in jitter_parts(parameters, frequency, band, vctrl, low, high).items()}


def worst_output(variances):
    totals = np.sum(list(variances.values()), axis=0)
    worst = int(np.argmax(totals))
    shares = {name: float(values[worst] / totals[worst]) if totals[worst] > 0 else 0.0
              for name, values in variances.items()}
    return worst, math.sqrt(totals[worst]), shares


def block_shares(parts, worst):
    """Share of the worst output's power by block (the source name's first word) and by source, white folded and flicker."""
    total = sum(white[worst] + flicker[worst] for white, flicker in parts.values())
    blocks = {}
    for name, (white, flicker) in parts.items():
        share = (float(white[worst] / total), float(flicker[worst] / total)) if total > 0 else (0.0, 0.0)
        entry = blocks.setdefault(name.split("_")[0], {"white": 0.0, "flicker": 0.0, "sources": {}})
        entry["white"] += share[0]
        entry["flicker"] += share[1]
        entry["sources"][name] = share
    return blocks


def random_jitter(parameters, frequency, low=1e6, high=100e6):
    """Estimate of the added random jitter (s rms) of the worst output, and each source's share of its power."""
    band, vctrl = lock_band(parameters, frequency)
    _, rms, shares = worst_output(jitter_variances(parameters, frequency, band, vctrl, low, high))
    return rms, shares


# SWEEP
def sweep_key(frequency):
    return f"{frequency / 1e9:.6f}"


def sweep_part(parameters, frequency):
    """Bandwidth, band and lock vctrl at one frequency of the sweep."""
    band, vctrl = lock_band(parameters, frequency)
    gain, pole, kdl, icp = loop_constants(parameters, frequency, band, vctrl)
    return {"band": band, "vctrl_lock_v": vctrl, "kdl_ps_per_v": kdl * 1e12, "icp_ua": icp * 1e6,
            "capacitance_ff": capacitance(parameters, vctrl) * 1e15, "gain_per_cycle": gain,
            "bandwidth_mhz": three_db(gain, pole, 1 / frequency) / 1e6}


def band_change(parameters, low, high, band_low):
    """The first frequency above low, to within a 2**SWEEP_HALVINGS part of high - low, that leaves band_low.

    A band change moves the lock from the top of one band's acquisition window to wherever the
    next band holds the same period, so the bandwidth jumps there; a grid point some MHz above
    the change would miss the frequencies between.
    """
    for _ in range(SWEEP_HALVINGS):
        middle = round((low + high) / 2)
        if lock_band(parameters, middle)[0] == band_low:
            low = middle
        else:
            high = middle
    return high


def sweep(parameters, frequencies=SWEEP_FREQUENCIES):
    """The loop over 3.2 to 5.0 GHz: each frequency's part, the failures, and the lowest and highest bandwidth.

    Each frequency runs the model's copy of the sequence, whose stuck check holds the lock
    inside the acquisition window. Where two neighbouring frequencies lock in different bands,
    the first frequency past the change is found and swept as well (its part carries
    "band_change", the band it left). A frequency where it does not lock, or the loop is
    unstable, fails both figures.
    """
    if parameters.lacks("band_curves"):
        raise ModelError("the sweep needs every band's curves at 3.2, 4.0 and 5.0 GHz, which were not measured")
    parts, failures = {}, []

    def add(frequency, **extra):
        try:
            parts[sweep_key(frequency)] = {**sweep_part(parameters, frequency), **extra}
        except (ModelError, curves.CurveError) as error:
            failures.append(f"sweep at {sweep_key(frequency)} GHz: {error}")

    for frequency in frequencies:
        add(frequency)
    for low, high in zip(frequencies[:-1], frequencies[1:]):
        first, second = parts.get(sweep_key(low)), parts.get(sweep_key(high))
        if first is None or second is None or first["band"] == second["band"]:
            continue
        try:
            change = band_change(parameters, low, high, first["band"])
        except (ModelError, curves.CurveError) as error:
            failures.append(f"sweep between {sweep_key(low)} and {sweep_key(high)} GHz: {error}")
            continue
        if sweep_key(change) not in parts:
            add(change, band_change=first["band"])
    parts = dict(sorted(parts.items(), key=lambda item: float(item[0])))
    result = {"parts": parts, "failures": failures}
    if not failures and parts:
        bandwidths = [part["bandwidth_mhz"] for part in parts.values()]
        result["sweep_bandwidth_min_mhz"] = min(bandwidths)
        result["sweep_bandwidth_max_mhz"] = max(bandwidths)
    return result


# BENCH FIGURES
def figure_part(parameters, frequency, failures):
    """What one frequency gives; a case that fails is named in failures and its entries left out."""
    key = f"{frequency / 1e9:.1f}"
    part = {"lock_time_ns": {}}
    try:
        band, vctrl = lock_band(parameters, frequency)
        gain, pole, kdl, icp = loop_constants(parameters, frequency, band, vctrl)
        loop_bandwidth = three_db(gain, pole, 1 / frequency)
        points = np.asarray(parameters.vctrl, dtype=float)
        static = line_delay(points, delay_table(parameters, frequency)[band], vctrl) - 1 / frequency
        part.update({
            "band": band,
            "vctrl_lock_v": vctrl,
            "kdl_ps_per_v": kdl * 1e12,
            "icp_ua": icp * 1e6,
            "gain_per_cycle": gain,
            "bandwidth_mhz": loop_bandwidth / 1e6,
            "vbp_pole_over_bandwidth": parameters.vbp_pole / loop_bandwidth,
            "peaking_db": peaking_db(gain, pole, 1 / frequency),
            "static_phase_error_ps": static * 1e12,
        })
        noise = jitter_parts(parameters, frequency, band, vctrl)
        worst, rms, shares = worst_output({name: white + flicker for name, (white, flicker) in noise.items()})
        part.update({"rj_rms_ps": rms * 1e12, "rj_worst_output": OUTPUTS[worst], "rj_shares": shares,
                     "rj_blocks": block_shares(noise, worst)})
    except ModelError as error:
        failures.append(f"{key} GHz, 50% input: {error}")
    for duty in FIGURE_DUTIES:
        try:
            part["lock_time_ns"][f"{duty * 100:.0f}"] = lock_time(parameters, frequency, duty) * 1e9
        except ModelError as error:
            failures.append(f"{key} GHz, {duty * 100:.0f}% input: {error}")
    return part


def figures(parameters):
    """The model bench's figures and, under "parts", what each frequency gave.

    A figure is given only when every case it is taken over was computed. The cases that
    failed are listed under "failures".
    """
    if parameters.lacks("band_curves"):
        raise ModelError("the model's figures need every band's curves at 3.2, 4.0 and 5.0 GHz, "
                         "which were not measured")
    failures = []
    parts = {f"{frequency / 1e9:.1f}": figure_part(parameters, frequency, failures)
             for frequency in FIGURE_FREQUENCIES}
    swept = sweep(parameters)
    failures += swept["failures"]
    result = {"parts": parts, "failures": failures, "sweep": swept["parts"]}
    for name in ("sweep_bandwidth_min_mhz", "sweep_bandwidth_max_mhz"):
        if name in swept:
            result[name] = swept[name]
    bandwidths = [part.get("bandwidth_mhz") for part in parts.values()]
    if None not in bandwidths:
        result["bandwidth_min_mhz"] = min(bandwidths)
        result["bandwidth_max_mhz"] = max(bandwidths)
    jitters = [part.get("rj_rms_ps") for part in parts.values()]
    if None not in jitters:
        result["rj_rms_ps"] = max(jitters)
    locks = [part["lock_time_ns"] for part in parts.values()]
    if all(len(times) == len(FIGURE_DUTIES) for times in locks):
        result["lock_time_ns"] = max(max(times.values()) for times in locks)
    return result


def summary(result):
    """Log lines for the figures' parts. The jitter is an estimate from device noise and simulated sensitivities."""
    lines = []
    for key, part in result["parts"].items():
        if "bandwidth_mhz" in part:
            lines += [
                f"{key} GHz: band {part['band']}, vctrl at lock {part['vctrl_lock_v']:.3f} V, "
                f"Kdl {part['kdl_ps_per_v']:.0f} ps/V, Icp {part['icp_ua']:.2f} uA, g {part['gain_per_cycle']:.4f}",
                f"{key} GHz: model bandwidth {part['bandwidth_mhz']:.1f} MHz, vbp pole "
                f"{part['vbp_pole_over_bandwidth']:.0f} times higher, peaking {part['peaking_db']:.2f} dB, "
                f"static error {part['static_phase_error_ps']:.2f} ps",
            ]
        if "rj_rms_ps" in part:
            largest = sorted(part["rj_shares"].items(), key=lambda item: -item[1])
            shares = ", ".join(f"{name} {share * 100:.0f}%" for name, share in largest if share >= 0.01)
            lines.append(f"{key} GHz: random jitter estimate {part['rj_rms_ps']:.3f} ps rms at "
                         f"{part['rj_worst_output']} (shares of 1% and more: {shares})")
            for block, entry in part["rj_blocks"].items():
                largest = sorted(entry["sources"].items(), key=lambda item: -sum(item[1]))
                sources = ", ".join(f"{name} {white * 100:.1f} and {flicker * 100:.1f}"
                                    for name, (white, flicker) in largest if white + flicker >= 0.005)
                lines.append(f"{key} GHz: random jitter estimate, {block} {entry['white'] * 100:.1f}% white folded "
                             f"from the reference's harmonics and {entry['flicker'] * 100:.1f}% flicker"
                             + (f" ({sources})" if sources else ""))
        if part["lock_time_ns"]:
            locks = ", ".join(f"{duty}% {time:.0f} ns" for duty, time in part["lock_time_ns"].items())
            lines.append(f"{key} GHz: model lock time at {locks} input duty")
    for key, part in result.get("sweep", {}).items():
        past = f" (first past the change from band {part['band_change']})" if "band_change" in part else ""
        lines.append(f"Sweep {key} GHz{past}: band {part['band']}, vctrl at lock {part['vctrl_lock_v']:.3f} V, "
                     f"Kdl {part['kdl_ps_per_v']:.0f} ps/V, Icp {part['icp_ua']:.2f} uA, "
                     f"C {part['capacitance_ff']:.0f} fF, g {part['gain_per_cycle']:.4f}, "
                     f"bandwidth {part['bandwidth_mhz']:.1f} MHz")
    for failure in result.get("failures", []):
        lines.append(f"Case failed, its figures are not given: {failure}")
    return lines
