import argparse
import csv
import json
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "signoff"
WINDOW = (0.2, 0.8)  # vctrl window, share of VDD
ACQUISITION = (0.25, 0.55)  # where the stuck check accepts a lock, share of VDD
FIGURE_SIZE = (6.0, 3.6)
DPI = 100


def bench_folder(bench, corner):
    """The folder of the last whole run of a bench, else that of its last signoff sim."""
    for name in (f"gelid_quad/spec/{bench}/{corner}", f"gelid_quad.sim.{bench}/spec/{bench}/{corner}"):
        folder = RUNS / name
        if folder.is_dir():
            return folder
    raise FileNotFoundError(f"no {bench} run at {corner} under {RUNS}")


def read_csv(path):
    if not path.is_file():
        raise FileNotFoundError(path)
    with open(path) as handle:
        return [{key: float(value) for key, value in row.items()} for row in csv.DictReader(handle)]


# TUNING CURVES
def parameter_set(corner):
    path = bench_folder("model", corner) / "parameters.json"
    if not path.is_file():
        raise FileNotFoundError(path)
    return json.loads(path.read_text())


def tuning_plot(corners, out, key="4.0"):
    """Every band's measured 1/D over the whole window, from the model bench's parameter sets."""
    fig, axis = plt.subplots(figsize=FIGURE_SIZE)
    styles = {"tt": "-", "ss": "--", "ff": ":"}
    for corner in corners:
        parameters = parameter_set(corner)
        shares = [volts / parameters["vdd"] for volts in parameters["vctrl"]]
        for band, row in enumerate(parameters["delay"][key]):
            # a point where no clock passes is stored as null and leaves a gap
            rates = [1e-9 / delay if delay else math.nan for delay in row]
            axis.plot(shares, rates, styles[corner], marker=".", markersize=3, color=f"C{band}",
                      label=f"band {band}" if corner == corners[0] else None)
    axis.axvspan(*ACQUISITION, color="0.85", zorder=0)
    axis.axhspan(3.2, 5.0, color="0.93", zorder=0)
    axis.set_xlim(*WINDOW)
    axis.set_xlabel("vctrl / VDD (acquisition window shaded)")
    axis.set_ylabel(f"1/D at {key} GHz input (GHz)")
    names = {"tt": "tt solid", "ss": "ss dashed", "ff": "ff dotted"}
    axis.set_title("Line tuning, " + ", ".join(names[corner] for corner in corners) + " (schematic, model bench)")
    axis.legend(fontsize=6, ncol=3)
    fig.tight_layout()
    fig.savefig(out, dpi=DPI)
    plt.close(fig)


# LOCK TRANSIENT
def lock_plot(out):
    rows = read_csv(bench_folder("loop", "tt") / "loop_transient.csv")
    time = [row["time_s"] * 1e9 for row in rows]
    fig, (upper, lower) = plt.subplots(2, 1, figsize=FIGURE_SIZE, sharex=True)
    upper.plot(time, [row["vctrl_v"] for row in rows])
    upper.set_ylabel("vctrl (V)")
    lower.plot(time, [row["phase_error_s"] * 1e12 for row in rows])
    lower.axhline(0, color="0.6", linewidth=0.5)
    lower.set_ylabel("tap4 - tap0 (ps)")
    lower.set_xlabel("time (ns)")
    upper.set_title("Closed loop at 4 GHz, tt (schematic)")
    fig.tight_layout()
    fig.savefig(out, dpi=DPI)
    plt.close(fig)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corners", nargs="+", default=["tt"])
    args = parser.parse_args()
    tuning_plot(args.corners, ROOT / "doc" / "tuning.png")
    lock_plot(ROOT / "doc" / "lock.png")


if __name__ == "__main__":
    try:
        main()
    except (FileNotFoundError, KeyError) as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
