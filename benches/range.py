import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from gelid_quad import line, spice  # noqa: E402
from gelid_quad.spice import (  # noqa: E402
    ROOT, SimulationError, corner_includes, corner_value, kit_cells, run, run_folder,
)

BANDS = range(8)
WINDOW = {"slow": 0.2, "fast": 0.8}  # vctrl as a share of VDD
ESTIMATE_WAIT = {"slow": 1.2e-9, "fast": 0.6e-9}  # above D plus the head stage at ss, wires doubled
KIT_BUFFER = "BUFx2_ASAP7_75t_R"
RAMP = 100e-12  # supplies ramp from zero under uic, since the operating point of this deck fails
EDGE = 20e-12
ESTIMATE_START = 1.0e-9  # bias settled, so the estimate is close
LOCK_START = 0.3e-9
SETTLE = 1.2e-9  # bias and band plates settle after the supply ramp
FIRST_LOCK_EDGE = 3  # the line fills with edges before the clock and tap4 line up
SETTLED = 0.5e-12  # largest change of D between the two lock edges
PAIRING = 0.25  # the lock run may move D by this share of the estimate
TAPS = 6
WORKERS = 2


def band_levels(band, vdd):
    return [vdd if band >> bit & 1 else 0.0 for bit in (2, 1, 0)]


def edge_time(period):
    return min(EDGE, period / 5)


def clock(vdd, start, period):
    edge = edge_time(period)
    return f"0 {vdd} {start:.4e} {edge:.4e} {edge:.4e} {period / 2 - edge:.4e} {period:.4e}"


def netlist(vdd, vctrl):
    lines = [
        f"* gelid-quad range, vctrl at {vctrl / vdd:.1f} VDD",
        corner_includes(),
        f".include {ROOT / 'spice' / 'gq_delay_stage.sp'}",
        ".include kit_cells.sp",
        ".options method=trap",
        "",
        "* SUPPLIES AND CONTROLS",
        f"vdd vdd 0 pwl(0 0 {RAMP:.3e} {vdd})",
        "vss vss 0 0",
        f"ven en 0 pwl(0 0 {RAMP:.3e} {vdd})",
        f"vvctrl vctrl 0 pwl(0 0 {RAMP:.3e} {vctrl:.6f})",
        "vband2 band2 0 0",
        "vband1 band1 0 0",
        "vband0 band0 0 0",
        "",
        "* CLOCK",
        f"vck ck_source 0 pulse({clock(vdd, LOCK_START, 1e-9)})",
        f"xdriver vss vdd ck_source ck_in {KIT_BUFFER}",
        "",
        "* BIAS",
        "xbias vctrl en vbn vbp cp_bias vdd vss gq_replica_bias",
        "* the pump's bias diode, the only load on cp_bias",
        "Npumpdiode cp_bias cp_bias vss vss nmos_rvt l=40n nfin=8",
        "",
        "* LINE",
    ]
    taps = ["ck_in"] + [f"tap{k}" for k in range(TAPS)]
    for k in range(TAPS):
        lines.append(f"xstage{k} {taps[k]} {taps[k + 1]} vbn vbp band2 band1 band0 vdd vss gq_delay_stage")
    lines += ["", "* TAP LOADS"]
    for k in range(5):
        lines += [
            f"xbuffer{k} tap{k} out{k} outb{k} vdd vss gq_out_buffer",
            f"cout{k} out{k} vss 10f",
            f"xpulse{k} tap{k} pulse{k} vdd vss gq_edge_pulse",
        ]
    return "\n".join(lines)


def control(vdd, runs):
    """One transient a band. runs holds (band, start, period, edges, search): the clock's
    first edge and period, the edges measured, and how long after its clock edge the
    tap4 edge is looked for."""
    half = vdd / 2
    lines = [".control", "save v(ck_in) v(tap0) v(tap4)"]
    for band, start, period, edges, search in runs:
        for source, level in zip(("vband2", "vband1", "vband0"), band_levels(band, vdd)):
            lines.append(f"alter {source} dc = {level}")
        lines.append(f"alter @vck[pulse] = [ {clock(vdd, start, period)} ]")
        stop = start + edges[-1] * period + search + period
        lines.append(f"tran 1p {stop:.4e} uic")
        for edge in edges:
            at = start + edge * period
            lines.append(
                f"meas tran d_b{band}_e{edge} trig v(tap0) val={half:.5f} td={at:.4e} rise=1 "
                f"targ v(tap4) val={half:.5f} td={at + search:.4e} rise=1"
            )
            lines.append(
                f"meas tran h_b{band}_e{edge} trig v(ck_in) val={half:.5f} td={at:.4e} rise=1 "
                f"targ v(tap0) val={half:.5f} td={at:.4e} rise=1"
            )
        lines.append("destroy all")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def simulate(folder, name, vdd, vctrl, runs):
    deck = netlist(vdd, vctrl) + "\n\n" + control(vdd, runs)
    names = [f"{kind}_b{band}_e{edge}" for band, _, _, edges, _ in runs for edge in edges for kind in "dh"]
    return run(folder, name, deck, names)


def window_end(folder, end, vdd, bands):
    """D of the given bands at one end of the window, with the clock period equal to D.

    A first run sends one edge down the quiet line and pairs it without doubt, which
    gives an estimate. The second run clocks the line at that estimate, so that tap0
    and tap4 switch together and share the bias ripple as they do in lock.
    """
    vctrl = WINDOW[end] * vdd
    wait = ESTIMATE_WAIT[end]
    first = simulate(folder, f"range_{end}_estimate", vdd, vctrl,
                     [(band, ESTIMATE_START, wait, (0,), 0.0) for band in bands])
    estimate, head = {}, {}
    for band in bands:
        estimate[band] = first[f"d_b{band}_e0"]
        head[band] = first[f"h_b{band}_e0"]
        if not 0 < estimate[band] < wait - head[band]:
            raise SimulationError(f"{end} end, band {band}: estimate {estimate[band]:.3e} s does not fit the wait")

    runs, edges = [], {}
    for band in bands:
        period = estimate[band]
        first_edge = max(FIRST_LOCK_EDGE, math.ceil((SETTLE - LOCK_START) / period))
        edges[band] = (first_edge, first_edge + 1)
        runs.append((band, LOCK_START, period, edges[band], head[band] + period / 2))
    second = simulate(folder, f"range_{end}_lock", vdd, vctrl, runs)
    delays = {}
    for band in bands:
        settled = [second[f"d_b{band}_e{edge}"] for edge in edges[band]]
        if abs(settled[-1] - settled[0]) > SETTLED:
            raise SimulationError(f"{end} end, band {band}: D moved {settled} between edges")
        if abs(settled[-1] / estimate[band] - 1) > PAIRING:
            raise SimulationError(f"{end} end, band {band}: D = {settled[-1]:.3e} s is too far from its estimate")
        delays[band] = settled[-1]
    return delays


def worker(folder, vdd, bands):
    folder.mkdir(parents=True, exist_ok=True)
    kit_cells(folder, [KIT_BUFFER])
    return {end: window_end(folder, end, vdd, bands) for end in WINDOW}


def main():
    folder = run_folder()
    vdd = corner_value("vdd")
    shares = [list(BANDS)[share::WORKERS] for share in range(WORKERS)]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = [pool.submit(worker, folder / f"worker{share}", vdd, bands) for share, bands in enumerate(shares)]
        results = [job.result() for job in jobs]
    delays = {end: {} for end in WINDOW}
    for result in results:
        for end in WINDOW:
            delays[end].update(result[end])
    low = line.line_frequencies([delays["slow"][band] for band in BANDS]) / 1e9
    high = line.line_frequencies([delays["fast"][band] for band in BANDS]) / 1e9
    figures = line.range_figures(low, high)

    print(f"fmin_ghz = {figures['fmin']:.4f}")
    print(f"fmax_ghz = {figures['fmax']:.4f}")
    print(f"overlap_min_pct = {figures['overlap_min_pct']:.2f}")
    for band in BANDS:
        print(f"band{band}_fmin_ghz = {low[band]:.4f}")
        print(f"band{band}_fmax_ghz = {high[band]:.4f}")


if __name__ == "__main__":
    spice.run_bench(main, "range", line.RangeError)
