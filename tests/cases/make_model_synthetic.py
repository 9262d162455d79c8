import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from gelid_quad.parameters import NoiseSource, Parameters  # noqa: E402

VDD = 0.7
POINTS = np.linspace(0.1, 0.9, 9) * VDD
FAST_END = 112e-12                  # band 0 at 0.8 VDD and 4 GHz
BAND_RATIO = 1.15
WINDOW_RATIO = 1.86
FREQUENCY_SKEW = {"3.2": 1.01, "4.0": 1.0, "5.0": 0.99}
NO_CLOCK_AT_5GHZ = 480e-12          # the line swallows 5 GHz pulses above this delay

# Delay falls as 1 / (v - pole), which puts 1.86 between the window's ends.
POLE = (0.8 * VDD - WINDOW_RATIO * 0.2 * VDD) / (1 - WINDOW_RATIO)
PUMP_AT_LOCK = 28e-6                # band 5 at 4 GHz, for about 20 MHz


def shape(vctrl):
    return (0.8 * VDD - POLE) / (vctrl - POLE)


def delays(skew):
    table = []
    for band in range(8):
        row = FAST_END * BAND_RATIO ** band * skew * shape(POINTS)
        if skew < 1:
            row = np.where(row > NO_CLOCK_AT_5GHZ, math.nan, row)
        table.append(row.tolist())
    return table


def pump(mismatch):
    lock_shape = shape(0.47)
    table = []
    for band in range(8):
        scale = PUMP_AT_LOCK * lock_shape / shape(POINTS) * BAND_RATIO ** (5 - band)
        table.append((scale * (1 + mismatch * (0.5 - POINTS / VDD))).tolist())
    return table


def duty_adjust():
    codes = [0, 32, 64, 96, 128, 160, 192, 224, 255]
    shifts = [0.352e-12 * (code - 128) - 0.004e-12 * (code - 128) ** 2 / 128 for code in codes]
    return codes, shifts


def noise():
    frequencies = [1e5, 1e6, 1e7, 1e8, 1e9]
    stage = [1e-22 * (1 + 3e6 / f) for f in frequencies]
    pump_noise = [5e-24 * (1 + 1e6 / f) for f in frequencies]
    head = [4e-23 for f in frequencies]
    per_volt = -2.1e-8
    starving = [0.0, 0.8e-6, 1.6e-6, 2.4e-6, 3.2e-6]
    pump = [per_volt * (k + 1) / 4 for k in range(5)]
    return [
        NoiseSource("line_starving", "xline.starved", "line", frequencies, stage, starving,
                    pulse_rows(starving, 4)),
        NoiseSource("pump_current", "vctrl", "control", frequencies, pump_noise, pump, [pump]),
        NoiseSource("duty_adjust", "xdca.out", "line", frequencies, head, [2e-6] * 5, pulse_rows([2e-6] * 5, 5)),
    ]


def pulse_rows(mean, width, phases=20):
    """Rows of a sensitivity that is flat over width of the phases and zero elsewhere."""
    return [[value * phases / width if phase < width else 0.0 for value in mean] for phase in range(phases)]


def build():
    codes, shifts = duty_adjust()
    return Parameters(
        corner="synthetic",
        vdd=VDD,
        temperature=25.0,
        source={"command": "python3 tests/cases/make_model_synthetic.py",
                "note": ("made up by this script for the model's tests and not simulated. The curves have "
                         "the architecture's shape, a window of 1.86 to 1 and bands 15% apart")},
        vctrl=POINTS.tolist(),
        delay={key: delays(skew) for key, skew in FREQUENCY_SKEW.items()},
        head_delay=72.5e-12,
        walk_per_stage=0.001,
        vbp_pole=500e6,
        pump_up=pump(0.0),
        pump_down=pump(0.01),
        vctrl_capacitance=[0.26e-12] * len(POINTS),
        preset_level=0.8 * VDD,
        pfd_gain=0.95,
        pfd_offset=0.3e-12,
        pfd_blind_zone=20e-12,
        pfd_reset_pulse=18.5e-12,
        dca_codes=codes,
        dca_fall_shift=shifts,
        dca_mid_duty_shift=3e-12,
        detector_gain=VDD / 2,
        detector_tau=1.27e-9,
        mux_tau=1.5e-9,
        comparator_offsets=[0.2e-3, -0.4e-3, 0.9e-3, -1.1e-3, 0.5e-3],
        comparator_balance=-0.3e-3,
        sampler_lead=11e-12,
        noise=noise(),
    ).check()


if __name__ == "__main__":
    target = Path(__file__).with_name("model_synthetic.json")
    build().to_json(target)
    print(f"wrote {target}")
