import json
import shutil
import sys

import pytest

from gelid_quad.spice import ROOT

sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402


# SYNTHESIS LOG
def test_clean_log_passes(cases):
    assert logic.synthesis_problems((cases / "logic_yosys_clean.log").read_text()) == []


@pytest.mark.parametrize("edit, found", [
    (lambda log: log + "No latch inferred for signal `\\q'.\nLatch inferred for signal `\\q' from process\n",
     "Latch inferred"),
    (lambda log: log.replace("0 errors, 0 warnings", "0 errors, 2 warnings"), "2 warnings"),
    (lambda log: log.replace("Build succeeded: 0 errors, 0 warnings\n", ""), "no slang build summary"),
    (lambda log: log + "Warning: Resizing cell port gq_logic.sync.in from 2 bits to 1 bits.\n", "Resizing"),
    (lambda log: log + "ERROR: Module `gq_sync' referenced in module `gq_logic' is not part of the design.\n",
     "not part of the design"),
    (lambda log: log.replace("End of script", "Interrupted"), "did not reach the end"),
])
def test_log_problems_are_found(cases, edit, found):
    problems = logic.synthesis_problems(edit((cases / "logic_yosys_clean.log").read_text()))
    assert len(problems) == 1 and found in problems[0]


@pytest.mark.skipif(shutil.which("yosys") is None, reason="needs yosys")
def test_latch_fails_synthesis(cases, tmp_path, monkeypatch):
    monkeypatch.setattr(logic, "rtl_sources", lambda: [cases / "logic_latch.sv"])
    with pytest.raises(logic.LogicBenchError, match="synthesis failed"):
        logic.synthesise(tmp_path)


@pytest.mark.skipif(shutil.which("yosys") is None, reason="needs yosys")
def test_missing_source_fails_synthesis(cases, tmp_path, monkeypatch):
    monkeypatch.setattr(logic, "rtl_sources", lambda: [cases / "absent.sv"])
    with pytest.raises(logic.LogicBenchError, match="synthesis failed"):
        logic.synthesise(tmp_path)


# TALLY
def test_tally_counts_failed_checks_and_unfinished_cases(cases):
    records = logic.read_records(cases / "logic_results.jsonl")
    figures, failed, summary = logic.tally(records, ["lock_tt_4.0", "harmonic", "stuck", "gap_long"])
    # one failed check, one case that never ended, one case never started
    assert figures == {"failures": 3, "cases": 3}
    assert failed == ["lock_tt_4.0: duty (47.1 %)", "stuck: ended early", "gap_long: not run"]
    assert summary == ["lock_tt_4.0: 1 of 2 checks passed", "harmonic: 1 of 1 checks passed",
                       "stuck: 1 of 1 checks passed, ended early"]


def test_tally_of_clean_cases(cases):
    records = [record for record in logic.read_records(cases / "logic_results.jsonl")
               if record["case"] == "harmonic"]
    assert logic.tally(records, ["harmonic"])[0] == {"failures": 0, "cases": 1}


@pytest.mark.parametrize("record", [
    {"case": "harmonic", "event": "check", "check": "locked", "passed": "yes"},
    {"case": "harmonic", "event": "check", "passed": True},
    {"case": "harmonic", "event": "finish"},
    {"event": "start"},
    {"case": "unknown", "event": "check", "check": "locked", "passed": True},
    {"case": "harmonic", "event": "start"},
])
def test_garbled_record_fails(cases, record):
    records = [record for record in logic.read_records(cases / "logic_results.jsonl")
               if record["case"] == "harmonic"]
    with pytest.raises(logic.LogicBenchError):
        logic.tally(records[:1] + [record] + records[1:], ["harmonic"])


def test_unparsed_or_missing_results_fail(cases, tmp_path):
    broken = tmp_path / "results.jsonl"
    broken.write_text((cases / "logic_results.jsonl").read_text() + "{\"case\": \"stuck\", \"event\"\n")
    with pytest.raises(logic.LogicBenchError, match="unparsed"):
        logic.read_records(broken)
    broken.write_text(json.dumps(["stuck", "start"]) + "\n")
    with pytest.raises(logic.LogicBenchError, match="not a record"):
        logic.read_records(broken)
    with pytest.raises(logic.LogicBenchError, match="no results"):
        logic.read_records(tmp_path / "absent.jsonl")


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(logic.LogicBenchError, match="not found"):
        logic.parameter_files(tmp_path)
