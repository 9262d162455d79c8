import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "signoff"
WINDOW = (0.2, 0.8)  # vctrl window, share of VDD
FIGURE_SIZE = (6.0, 3.6)
DPI = 100


def bench_folder(bench, corner):
    """The folder of the last whole run of a bench, else that of its last signoff sim."""
    for name in (f"gelid_quad/spec/{bench}/{corner}", f"gelid_quad.sim.{bench}/spec/{bench}/{corner}"):
        folder = RUNS / name
        if folder.is_dir():
            return folder
    raise FileNotFoundError(f"no {bench} run at {corner} under {RUNS}")


def printed_figures(folder):
    log = folder / "command.log"
    if not log.is_file():
        raise FileNotFoundError(log)
    figures = {}
    for line in log.read_text().splitlines():
        match = re.match(r"^(\w+) = ([-+0-9.eE]+)$", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def read_csv(path):
    if not path.is_file():
        raise FileNotFoundError(path)
    with open(path) as handle:
        return [{key: float(value) for key, value in row.items()} for row in csv.DictReader(handle)]


# TUNING CURVES
def tuning_plot(corners, vdd, out):
    fig, axis = plt.subplots(figsize=FIGURE_SIZE)
    styles = {"tt": "-", "ss": "--", "ff": ":"}
    for corner in corners:
        figures = printed_figures(bench_folder("range", corner))
        for band in range(8):
            # fmin at the slow end (0.2 VDD), fmax at the fast end (0.8 VDD)
            ends = [figures[f"band{band}_fmin_ghz"], figures[f"band{band}_fmax_ghz"]]
            axis.plot(WINDOW, ends, styles[corner], color=f"C{band}",
                      label=f"band {band}" if corner == corners[0] else None)
    loop = read_csv(bench_folder("loop", "tt") / "loop_tuning.csv")
    axis.plot([row["vctrl_v"] / vdd for row in loop], [1e-9 / row["delay_s"] for row in loop], "ko",
              markersize=3, label=f"band {int(loop[0]['band'])}, loop bench")
    axis.axhspan(3.2, 5.0, color="0.9", zorder=0)
    axis.set_xlabel("vctrl / VDD")
    axis.set_ylabel("lock frequency 1/D (GHz)")
    names = {"tt": "tt solid", "ss": "ss dashed", "ff": "ff dotted"}
    axis.set_title("Line tuning, " + ", ".join(names[corner] for corner in corners) + " (schematic)")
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
    parser.add_argument("--vdd", type=float, default=0.7)
    args = parser.parse_args()
    tuning_plot(args.corners, args.vdd, ROOT / "doc" / "tuning.png")
    lock_plot(ROOT / "doc" / "lock.png")


if __name__ == "__main__":
    try:
        main()
    except (FileNotFoundError, KeyError) as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
