import pytest

from gelid_quad import spice
from gelid_quad.spice import SimulationError

DECK = "* typed log run\n.end\n"
MEASURES = ["fall_delay", "rise_delay", "supply_current"]


def logged(typed_ngspice, cases, log, code=0):
    typed_ngspice["run"] = ((cases / log).read_text(), code)


# CLEAN RUNS

def test_a_clean_log_with_error_in_its_title_passes(typed_ngspice, cases, tmp_path):
    logged(typed_ngspice, cases, "ngspice_clean_title.log")
    values = spice.run(tmp_path, "run", DECK, MEASURES)
    assert values == {"fall_delay": 6.774228e-12, "rise_delay": 7.547051e-12, "supply_current": -4.031389e-06}
    assert (tmp_path / "run.log").read_text() == (cases / "ngspice_clean_title.log").read_text()


# ABORTED RUNS
# Every log below still prints the measures asked for and exits 0, so only its failure line can stop it.

@pytest.mark.parametrize("log, reported", [
    ("ngspice_aborted.log", "simulation(s) aborted"),
    ("ngspice_iteration_limit.log", "doAnalyses: iteration limit reached"),
    ("ngspice_singular.log", "singular matrix:  check node xs1.mid1"),
    ("ngspice_timestep.log", "Timestep too small; time = 2.70331e-10"),
    ("ngspice_failed_measure.log", "late_fall           =   failed"),
    ("ngspice_error_line.log", "Error: no such vector v(xcp.vbuf)"),
])
def test_a_failure_line_stops_a_run_that_exited_0(typed_ngspice, cases, tmp_path, log, reported):
    logged(typed_ngspice, cases, log)
    with pytest.raises(SimulationError) as failure:
        spice.run(tmp_path, "run", DECK, MEASURES)
    assert reported in str(failure.value)


def test_only_the_title_line_is_exempt(typed_ngspice, cases, tmp_path):
    text = (cases / "ngspice_clean_title.log").read_text()
    moved = text.replace("Circuit: * static phase error check", "Note: static phase error check")
    assert moved != text
    typed_ngspice["run"] = moved
    with pytest.raises(SimulationError, match="error check"):
        spice.run(tmp_path, "run", DECK, MEASURES)


def test_a_failure_in_any_case_is_found(typed_ngspice, cases, tmp_path):
    text = (cases / "ngspice_clean_title.log").read_text()
    typed_ngspice["run"] = text + "\nTRAN SIMULATION(S) ABORTED\n"
    with pytest.raises(SimulationError, match="ABORTED"):
        spice.run(tmp_path, "run", DECK, MEASURES)


def test_a_nonzero_exit_fails_with_a_clean_log(typed_ngspice, cases, tmp_path):
    logged(typed_ngspice, cases, "ngspice_clean_title.log", code=1)
    with pytest.raises(SimulationError, match="exited 1"):
        spice.run(tmp_path, "run", DECK, MEASURES)


@pytest.mark.parametrize("text", ["", "\nNote: No compatibility mode selected!\n\nCircuit: * cut short\n"])
def test_an_empty_or_cut_log_fails_on_its_missing_measures(typed_ngspice, tmp_path, text):
    typed_ngspice["run"] = text
    with pytest.raises(SimulationError, match="missing or failed"):
        spice.run(tmp_path, "run", DECK, MEASURES)
