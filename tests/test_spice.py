import re
import subprocess
import sys

import numpy as np
import pytest

from gelid_quad import measure, spice
from gelid_quad.spice import SimulationError

KIT_BUFFER = "BUFx2_ASAP7_75t_R"
KIT_INVERTER = "INVx1_ASAP7_75t_R"
MEASURES = ["fall_delay", "rise_delay", "supply_current"]


@pytest.fixture
def inverter(cases):
    return (cases / "inverter.sp").read_text()


def edit(deck, old, new):
    assert old in deck
    return deck.replace(old, new, 1)


# MEASURE PARSING

def test_parse_measures_reads_a_typed_log(cases):
    values = spice.parse_measures((cases / "ngspice_measures.log").read_text())
    assert values == {
        "fall_delay": 6.774228e-12,
        "rise_delay": 7.547051e-12,
        "supply_current": -4.031389e-06,
        "peak_out": 7.227509e-01,
        "delay_ratio": 1.114053e+00,
    }


def test_parse_measures_leaves_out_failed_and_garbled_lines():
    text = "\n".join([
        "late_fall           =   failed",
        "late_rise           =  failed at=  1.0e-10",
        "half                =  3.5e-01.2",
        "stuck               =  nan",
        "words               =  1.0e-12 picoseconds",
        "",
    ])
    assert spice.parse_measures(text) == {}


# CORNER ENVIRONMENT

def test_corner_values_come_from_the_environment(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_VDD", "0.665")
    monkeypatch.setenv("SIGNOFF_CAP_SCALE", "1.2")
    assert spice.corner_value("vdd") == pytest.approx(0.665)
    assert spice.corner_value("cap_scale") == pytest.approx(1.2)

    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* ss\n")
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    assert spice.corner_includes().splitlines() == [f".include {header}", f".include {netlist}"]

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert spice.run_folder().is_dir()


@pytest.mark.parametrize("name, value", [("SIGNOFF_VDD", None), ("SIGNOFF_VDD", ""), ("SIGNOFF_VDD", "high")])
def test_corner_value_rejects_missing_or_garbled(monkeypatch, name, value):
    if value is None:
        monkeypatch.delenv(name, raising=False)
    else:
        monkeypatch.setenv(name, value)
    with pytest.raises((SimulationError, ValueError)):
        spice.corner_value("vdd")


def test_corner_includes_and_folder_reject_missing(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SimulationError):
        spice.run_folder()

    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    with pytest.raises(SimulationError):
        spice.corner_includes()
    monkeypatch.delenv("SIGNOFF_NETLIST")
    with pytest.raises(SimulationError):
        spice.corner_includes()


# KIT CELLS

def test_kit_cells_copies_buffer_for_osdi(tmp_path):
    path = spice.kit_cells(tmp_path, [KIT_BUFFER])
    text = path.read_text()
    cells = re.findall(r"(?m)^\.subckt\s+(\S+)", text)
    assert KIT_BUFFER in cells
    assert sorted(cells) == sorted([KIT_BUFFER] + [f"PM_{KIT_BUFFER}%{pin}" for pin in ("4", "A", "Y")])
    assert re.search(rf"(?m)^\.subckt {KIT_BUFFER} VSS VDD A Y\s*$", text)
    assert len(re.findall(r"(?m)^N\S*\s.*\b[np]mos_rvt\b", text)) == 6
    assert not re.search(r"(?m)^M", text)
    assert " W=" not in text
    assert text.count(".subckt") == text.count(".ends")


def test_kit_cells_raises_tiny_resistors(tmp_path):
    text = spice.kit_cells(tmp_path, [KIT_BUFFER]).read_text()
    values = [float(match) for match in re.findall(r"(?m)^r\S*[ \t]+\S+[ \t]+\S+[ \t]+(\S+)", text)]
    assert len(values) > 50
    assert min(values) == pytest.approx(spice.MIN_RESISTOR)


@pytest.mark.parametrize("names", [["BUFx2_ASAP7_75t_Q"], [KIT_BUFFER, "NOSUCHCELL"], ["BUFx2"], []])
def test_kit_cells_rejects_missing_cell(tmp_path, names):
    with pytest.raises(SimulationError):
        spice.kit_cells(tmp_path, names)


def test_kit_cells_rejects_missing_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(SimulationError):
        spice.kit_cells(tmp_path, [KIT_BUFFER])


def test_kit_buffer_and_inverter_simulate(tt_folder, cases):
    spice.kit_cells(tt_folder, [KIT_BUFFER, KIT_INVERTER])
    deck = (cases / "kit_cells.sp").read_text()
    values = spice.run(tt_folder, "kit", deck, ["buffer_delay", "inverter_delay"])
    assert 5e-12 < values["buffer_delay"] < 40e-12
    assert 3e-12 < values["inverter_delay"] < 20e-12


# SIMULATION RUNS

def test_run_measures_an_inverter(tt_folder, inverter):
    values = spice.run(tt_folder, "inverter", inverter, MEASURES)
    assert "set num_threads=1" in (tt_folder / ".spiceinit").read_text()
    log = (tt_folder / "inverter.log").read_text()
    assert len(re.findall(r"Doing analysis", log)) == 1

    time, waves = spice.read_wrdata(tt_folder / "inverter.txt", ["in", "out", "supply"])
    input_rise = measure.edges(time, waves["in"], 0.35)
    input_fall = measure.edges(time, waves["in"], 0.35, rising=False)
    fall = measure.following(input_rise, measure.edges(time, waves["out"], 0.35, rising=False))
    rise = measure.following(input_fall, measure.edges(time, waves["out"], 0.35))
    assert values["fall_delay"] == pytest.approx(fall[0], abs=0.05e-12)
    assert values["rise_delay"] == pytest.approx(rise[0], abs=0.05e-12)
    assert 3e-12 < values["fall_delay"] < 15e-12
    assert 3e-12 < values["rise_delay"] < 15e-12

    # load charged once a period
    assert values["supply_current"] < 0
    power = measure.supply_power(time, waves["supply"], 0.7, 100e-12, 300e-12)
    assert power == pytest.approx(-0.7 * values["supply_current"], rel=0.02)
    assert 1e-15 * 0.7 ** 2 / 200e-12 < power < 2 * 1e-15 * 0.7 ** 2 / 200e-12


def test_run_accepts_measure_names_in_any_case(tt_folder, inverter):
    values = spice.run(tt_folder, "inverter", inverter, ["FALL_DELAY"])
    assert values["fall_delay"] > 0


def test_run_ignores_error_in_the_title(tt_folder, inverter):
    deck = edit(inverter, "* asap7 inverter for the runner tests", "* static phase error check")
    assert spice.run(tt_folder, "title", deck, MEASURES)["fall_delay"] > 0


@pytest.mark.parametrize("old, new", [
    ("nfin=3 $ as the kit INVx1", "nfin=3 fins=3"),
    ("cload out 0 {1f*cap_scale}", "cload out 0"),
    ("nmos_rvt", "nmos_xyz"),
    (".tran 1p 400p", ".tran 1p"),
    (".include header.spice", ".include absent.spice"),
    ("cload out 0 {1f*cap_scale}", "cload out 0 {1f*cap_scale}\nxstray out vdd no_such_cell"),
])
def test_run_rejects_a_broken_deck(tt_folder, inverter, old, new):
    deck = edit(inverter, old, new)
    with pytest.raises(SimulationError):
        spice.run(tt_folder, "broken", deck, MEASURES)


@pytest.mark.parametrize("line, listed", [
    (".meas tran late_fall trig v(in) val={vdd/2} rise=5 targ v(out) val={vdd/2} fall=5", True),
    (".meas tran late_fall trig v(in) val={vdd/2} rise=5 targ v(out) val={vdd/2} fall=5", False),
    (".meas tran never when v(out)=2", False),
    (".meas tran twice param='no_such_measure*2'", False),
    (".meas tran beyond find v(out) at=1n", True),
])
def test_run_rejects_a_failed_measure(tt_folder, inverter, line, listed):
    name = line.split()[2]
    deck = edit(inverter, "\n.control", f"\n{line}\n.control")
    with pytest.raises(SimulationError):
        spice.run(tt_folder, "failed", deck, MEASURES + ([name] if listed else []))


def test_run_rejects_a_measure_it_never_wrote(tt_folder, inverter):
    with pytest.raises(SimulationError):
        spice.run(tt_folder, "inverter", inverter, MEASURES + ["lock_time"])


# WAVEFORM FILES

def write_table(path, rows):
    path.write_text("\n".join(" ".join(f"{number:.8e}" for number in row) for row in rows) + "\n")


def test_read_wrdata_splits_pairs(tmp_path):
    time = np.linspace(0.0, 1e-9, 5)
    write_table(tmp_path / "wave.txt", np.column_stack([time, 2 * time, time, -time]))
    read_time, waves = spice.read_wrdata(tmp_path / "wave.txt", ["up", "down"])
    assert read_time == pytest.approx(time)
    assert waves["up"] == pytest.approx(2 * time)
    assert waves["down"] == pytest.approx(-time)


def test_read_wrdata_keeps_the_last_of_rows_sharing_a_time(tmp_path):
    time = np.array([0.0, 1e-12, 2e-12, 2e-12, 2e-12, 3e-12])
    value = np.array([0.0, 0.1, 0.2, 0.25, 0.3, 0.4])
    write_table(tmp_path / "wave.txt", np.column_stack([time, value]))
    read_time, waves = spice.read_wrdata(tmp_path / "wave.txt", ["v"])
    assert read_time == pytest.approx([0.0, 1e-12, 2e-12, 3e-12])
    assert waves["v"] == pytest.approx([0.0, 0.1, 0.3, 0.4])


def test_read_wrdata_rejects_a_run_that_ended_early(cases):
    # The file stops at 6.25 ps, four steps of 1.25 ps short of a 11.25 ps stop time.
    with pytest.raises(SimulationError, match="short of the stop time"):
        spice.read_wrdata(cases / "loop_truncated.dat", ["tap0", "vctrl"], 11.25e-12, 1.25e-12)
    with pytest.raises(SimulationError, match="short of the stop time"):
        spice.read_wrdata(cases / "loop_truncated.dat", ["tap0", "vctrl"], 7.6e-12, 1.25e-12)
    time, _ = spice.read_wrdata(cases / "loop_truncated.dat", ["tap0", "vctrl"], 7.5e-12, 1.25e-12)
    assert time[-1] == pytest.approx(6.25e-12)


@pytest.mark.parametrize("stop", [6.25e-12, 7.0e-12, 7.49e-12, 5.0e-12])
def test_read_wrdata_accepts_a_run_within_one_step_of_its_stop(cases, stop):
    # The file ends at 6.25 ps; the steps are 1.25 ps.
    time, waves = spice.read_wrdata(cases / "loop_truncated.dat", ["tap0", "vctrl"], stop, 1.25e-12)
    assert time.size == 6
    assert time[-1] == pytest.approx(6.25e-12)
    assert waves["tap0"][-1] == pytest.approx(0.698)


def test_read_wrdata_stop_check_fails_just_past_one_step(cases):
    with pytest.raises(SimulationError, match="short of the stop time"):
        spice.read_wrdata(cases / "loop_truncated.dat", ["tap0", "vctrl"], 7.51e-12, 1.25e-12)


def test_read_wrdata_needs_a_step_with_its_stop_time(cases):
    with pytest.raises((SimulationError, TypeError)):
        spice.read_wrdata(cases / "loop_truncated.dat", ["tap0", "vctrl"], 6.25e-12)


@pytest.mark.parametrize("case", ["missing", "empty", "columns", "text", "ragged", "nan", "axes", "one row",
                                  "backwards"])
def test_read_wrdata_rejects_garbled_files(tmp_path, case):
    path = tmp_path / "wave.txt"
    time = np.linspace(0.0, 1e-9, 5)
    table = np.column_stack([time, 2 * time, time, -time])
    if case == "empty":
        path.write_text("")
    elif case == "columns":
        write_table(path, table[:, :3])
    elif case == "text":
        path.write_text("time v(out)\n0 0 0 0\n1 1 1 1\n")
    elif case == "ragged":
        path.write_text("0 0 0 0\n1 1 1\n")
    elif case == "nan":
        table[2, 1] = np.nan
        write_table(path, table)
    elif case == "axes":
        table[2, 2] += 1e-12
        write_table(path, table)
    elif case == "one row":
        write_table(path, table[:1])
    elif case == "backwards":
        table[3, 0] = table[3, 2] = table[1, 0]
        write_table(path, table)
    with pytest.raises(SimulationError):
        spice.read_wrdata(path, ["up", "down"])


def test_run_bench_exits_1_on_a_failed_simulation(capsys):
    def main():
        raise spice.SimulationError("no edge")

    with pytest.raises(SystemExit) as stop:
        spice.run_bench(main, "probe")
    assert stop.value.code == 1
    assert "probe bench failed: no edge" in capsys.readouterr().err


def test_cpu_seconds_count_a_finished_child():
    before = spice.cpu_seconds()
    subprocess.run([sys.executable, "-c", "import time\nend = time.process_time() + 0.3\n"
                    "while time.process_time() < end: pass"], check=True)
    assert spice.cpu_seconds() - before >= 0.3


def test_run_bench_prints_its_cpu_and_wall_seconds_last(capsys):
    def main():
        print("figure = 1")

    spice.run_bench(main, "probe")
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "figure = 1"
    values = spice.parse_measures("\n".join(lines[1:]))
    assert list(values) == ["cpu_s", "wall_s"]
    assert values["cpu_s"] > 0
    assert 0 <= values["wall_s"] < 60

    def failing():
        raise spice.SimulationError("no edge")

    with pytest.raises(SystemExit):
        spice.run_bench(failing, "probe")
    assert list(spice.parse_measures(capsys.readouterr().out)) == ["cpu_s", "wall_s"]


def test_run_bench_lets_an_unlisted_error_through():
    def main():
        raise KeyError("figure")

    with pytest.raises(KeyError):
        spice.run_bench(main, "probe")


def test_print_figures_keeps_counts_whole(capsys):
    spice.print_figures({"locked": 1, "error_ps": 0.5562})
    assert capsys.readouterr().out.splitlines() == ["locked = 1", "error_ps = 0.5562"]


def test_kit_cells_rejects_unset_pdk_root(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SimulationError):
        spice.kit_cells(tmp_path, [KIT_BUFFER])


def test_stalled_reads_the_runs_own_log(tmp_path):
    (tmp_path / "deck.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 2.7e-10\n")
    (tmp_path / "other.log").write_text("Error: the operating point could not be simulated\n")
    assert spice.stalled(tmp_path, "deck")
    assert not spice.stalled(tmp_path, "other")
    assert not spice.stalled(tmp_path, "missing")
