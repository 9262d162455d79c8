import json
import math
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

FREQUENCIES = ("3.2", "4.0", "5.0")  # GHz, the keys of the band curves
BANDS = 8
# Parts that a characterisation for the loop bench leaves out. A set that names one in
# unmeasured holds no stand-in for it, and the model refuses what needs it.
PARTS = ("band_curves", "noise", "comparator_offsets")


class ParameterError(ValueError):
    pass


@dataclass
class NoiseSource:
    """One device noise source and the edge-time sensitivity of the taps to it.

    psd is the one-sided power spectral density of the source at each frequency
    of psd_frequency: A^2/Hz for a current into node, V^2/Hz for a voltage. The
    densities come from .noise at the bias point where the source acts.

    sensitivity holds the rising-edge shift of tap0 to tap4 per unit of the
    source held over one reference cycle: s/A for a current (the impulse
    sensitivity integrated over the window in which the source's device
    conducts), s/V for a voltage. Flicker in the band of interest (1 to 100 MHz)
    lies far below the reference, so it acts as a source constant over a cycle.

    path is "line" for a source that moves the edges directly and "control" for
    one that acts through vctrl, vbn or vbp on every stage.

    phase_sensitivity holds one row of five tap shifts for each kick phase, spread
    evenly over the cycle: the period times the impulse sensitivity at that phase,
    so that the rows average to sensitivity. White noise folds down from the
    reference's harmonics through the mean square of the rows, flicker through
    sensitivity alone. A single row stands for a sensitivity that is flat over the
    cycle. Both are taken at lock_frequency and serve every frequency. Sets made
    before the rows were measured hold none; they read, but give no jitter estimate.
    """

    name: str
    node: str
    path: str
    psd_frequency: list
    psd: list
    sensitivity: list
    phase_sensitivity: list = field(default_factory=list)


def check_phase_rows(source):
    try:
        rows = np.asarray(source.phase_sensitivity, dtype=float)
    except (TypeError, ValueError) as error:
        raise ParameterError(f"noise source {source.name}: the phase rows are not a table") from error
    if rows.ndim != 2 or rows.shape[1] != 5 or not np.all(np.isfinite(rows)):
        raise ParameterError(f"noise source {source.name}: each phase needs five finite tap sensitivities")
    scale = max(float(np.max(np.abs(rows))), 1e-300)
    if np.max(np.abs(rows.mean(axis=0) - np.asarray(source.sensitivity))) > 1e-6 * scale:
        raise ParameterError(f"noise source {source.name}: the phase rows do not average to the sensitivity")


@dataclass
class Parameters:
    """Block figures at one corner, from the characterisation runs, in SI units."""

    corner: str
    vdd: float
    temperature: float
    source: dict                     # commit and command that made the set

    # LINE
    vctrl: list                      # V, ascending, the points of every curve below
    delay: dict                      # FREQUENCIES key -> [band][point], tap0 to tap4 (s), NaN where no clock passes or the point was not run
    head_delay: float                # duty adjust output to tap0 (s)
    walk_per_stage: float            # duty change a stage, as a fraction of the period
    vbp_pole: float                  # Hz

    # PUMP AND LOOP NODE
    pump_up: list                    # [band][point] A, at the vctrl points
    pump_down: list                  # [band][point] A, positive
    vctrl_capacitance: list          # F at the vctrl points, loop capacitor with every gate and junction on vctrl
    preset_level: float              # V on vctrl while preset is high

    # PHASE DETECTOR
    pfd_gain: float                  # net pump-on time per second of phase offset
    pfd_offset: float                # s, offset at which the net pump-on time is zero
    pfd_blind_zone: float            # s
    pfd_reset_pulse: float           # s, up and dn overlap in lock

    # DUTY PATH
    dca_codes: list                  # codes at which the duty adjust was run
    dca_fall_shift: list             # s, falling-edge delay at each code less that at code 128, NaN without an edge
    dca_mid_duty_shift: float        # s, falling less rising delay through the duty adjust at code 128
    detector_gain: float             # V of dd_a - dd_ref per unit of (d0 + d180 - 1)
    detector_tau: float              # s
    mux_tau: float                   # s, settling of the comparator inputs after a mon_sel change
    comparator_offsets: list         # V, one per mismatch seed
    sampler_lead: float              # s, sampler clock edge after the duty adjust output edge

    noise: list = field(default_factory=list)   # NoiseSource entries
    lock_frequency: float = 4e9      # Hz, where the duty adjust, head stage and PFD were run at lock
    comparator_balance: float = math.nan  # V, inp - inn at which the comparator without mismatch flips
    unmeasured: list = field(default_factory=list)  # PARTS not measured

    # CHECKS
    def check(self):
        points = np.asarray(self.vctrl, dtype=float)
        if points.ndim != 1 or points.size < 3 or np.any(np.diff(points) <= 0):
            raise ParameterError("vctrl must hold at least three ascending points")
        if not (points[0] <= 0.2 * self.vdd + 1e-9 and points[-1] >= 0.8 * self.vdd - 1e-9):
            raise ParameterError("the vctrl points must span the window 0.2 to 0.8 VDD")
        unknown = [part for part in self.unmeasured if part not in PARTS]
        if unknown:
            raise ParameterError(f"unmeasured names parts that do not exist: {unknown}")
        if not self.delay:
            raise ParameterError("no band curve at any frequency")
        for key in self.delay:
            try:
                float(key)
            except (TypeError, ValueError) as error:
                raise ParameterError(f"band curve key {key!r} is not a frequency in GHz") from error
        if sorted(self.delay) != sorted(FREQUENCIES) and not self.lacks("band_curves"):
            raise ParameterError(f"band curves are needed at {FREQUENCIES} GHz, got {sorted(self.delay)}")
        for key, table in self.delay.items():
            self._table(table, f"delay at {key} GHz", allow_missing=True)
        for name in ("pump_up", "pump_down"):
            table = self._table(getattr(self, name), name)
            if np.any(table <= 0):
                raise ParameterError(f"{name} holds a current that is not positive")
        capacitance = np.asarray(self.vctrl_capacitance, dtype=float)
        if capacitance.shape != points.shape or not np.all(np.isfinite(capacitance)) or np.any(capacitance <= 0):
            raise ParameterError("vctrl_capacitance needs one positive, finite value at each vctrl point")
        positive = ("vdd", "pfd_gain", "detector_gain", "detector_tau", "mux_tau",
                    "vbp_pole", "head_delay")
        for name in positive:
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise ParameterError(f"{name} must be positive and finite, got {value!r}")
        finite = ("temperature", "walk_per_stage", "preset_level", "pfd_offset", "pfd_blind_zone",
                  "pfd_reset_pulse", "dca_mid_duty_shift", "sampler_lead")
        for name in finite:
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value)):
                raise ParameterError(f"{name} must be finite, got {value!r}")
        codes = np.asarray(self.dca_codes, dtype=float)
        shifts = np.asarray(self.dca_fall_shift, dtype=float)
        if codes.shape != shifts.shape or codes.size < 2 or np.any(np.diff(codes) <= 0):
            raise ParameterError("the duty adjust curve needs ascending codes, one shift each")
        if codes[0] != 0 or codes[-1] != 255 or np.any(np.isinf(shifts)):
            raise ParameterError("the duty adjust curve must run from code 0 to 255 with finite shifts")
        # NaN marks an end code that gave no output edge, never the mid code or one between codes with edges
        measured = np.flatnonzero(np.isfinite(shifts))
        if 128 not in codes[measured] or measured.size != measured[-1] - measured[0] + 1:
            raise ParameterError("the duty adjust curve lacks a shift at code 128 or between measured codes")
        offsets = np.asarray(self.comparator_offsets, dtype=float)
        if self.lacks("comparator_offsets"):
            if offsets.size or not math.isfinite(self.comparator_balance):
                raise ParameterError("a set without comparator offsets holds none and gives the balance")
        elif offsets.ndim != 1 or offsets.size < 2 or not np.all(np.isfinite(offsets)):
            raise ParameterError("at least two finite comparator offsets are needed")
        if self.lacks("noise") and self.noise:
            raise ParameterError("a set without noise sources holds none")
        if not (math.isfinite(self.lock_frequency) and self.lock_frequency > 0):
            raise ParameterError(f"lock_frequency must be positive, got {self.lock_frequency!r}")
        for source in self.noise:
            if source.path not in ("line", "control"):
                raise ParameterError(f"noise source {source.name}: path must be line or control")
            if len(source.psd) != len(source.psd_frequency) or not source.psd:
                raise ParameterError(f"noise source {source.name}: one density per frequency")
            if not all(math.isfinite(value) and value >= 0 for value in source.psd):
                raise ParameterError(f"noise source {source.name}: a density is negative or not finite")
            if len(source.sensitivity) != 5 or not all(math.isfinite(value) for value in source.sensitivity):
                raise ParameterError(f"noise source {source.name}: five finite tap sensitivities are needed")
            if source.phase_sensitivity:
                check_phase_rows(source)
        return self

    def lacks(self, part):
        """Whether the characterisation left a part out."""
        return part in self.unmeasured

    def _table(self, table, name, allow_missing=False):
        array = np.asarray(table, dtype=float)
        if array.shape != (BANDS, len(self.vctrl)):
            raise ParameterError(f"{name} must be {BANDS} bands by {len(self.vctrl)} points, got {array.shape}")
        finite = np.isfinite(array)
        if not allow_missing and not np.all(finite):
            raise ParameterError(f"{name} holds a missing value")
        if np.any(np.isinf(array)):
            raise ParameterError(f"{name} holds an infinite value")
        return array

    # FILES
    def to_json(self, path):
        data = asdict(self)
        data["delay"] = {key: [[None if not math.isfinite(v) else v for v in row] for row in table]
                         for key, table in self.delay.items()}
        data["dca_fall_shift"] = [None if not math.isfinite(v) else v for v in self.dca_fall_shift]
        Path(path).write_text(json.dumps(data, indent=1) + "\n")

    @classmethod
    def from_json(cls, path):
        path = Path(path)
        if not path.is_file():
            raise ParameterError(f"parameter file not found: {path}")
        try:
            data = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise ParameterError(f"{path}: not JSON ({error})") from error
        try:
            data["delay"] = {key: [[math.nan if v is None else v for v in row] for row in table]
                             for key, table in data["delay"].items()}
            data["dca_fall_shift"] = [math.nan if v is None else v for v in data["dca_fall_shift"]]
            data["noise"] = [NoiseSource(**source) for source in data.get("noise", [])]
            return cls(**data).check()
        except (KeyError, TypeError, AttributeError) as error:
            raise ParameterError(f"{path}: {error}") from error
