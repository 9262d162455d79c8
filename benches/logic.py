import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from gelid_quad import spice  # noqa: E402
from gelid_quad.spice import ROOT  # noqa: E402

TOP = "gq_logic"
TEST_MODULE = "logic_cases"
CORNERS = ("tt", "ss", "ff")
PARAMETER_FILE = "model_parameters_{corner}.json"
LATCH_CELLS = "t:$dlatch t:$adlatch t:$dlatchsr t:$_DLATCH_* t:$_DLATCHSR_* t:$_SR_*"
SLANG_SUMMARY = re.compile(r"Build succeeded: (\d+) errors?, (\d+) warnings?")


class LogicBenchError(RuntimeError):
    pass


def rtl_sources():
    files = sorted((ROOT / "rtl").glob("*.sv"))
    if not files:
        raise LogicBenchError("no RTL under rtl/")
    return files


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise LogicBenchError(f"{name} is not on the PATH")
    return path


def parameter_files(folder=None):
    """The three corner parameter sets, each loaded once here so that a broken file stops the bench."""
    from gelid_quad.parameters import Parameters, ParameterError

    folder = Path(folder or ROOT / "tests" / "cases")
    files = {}
    for corner in CORNERS:
        path = folder / PARAMETER_FILE.format(corner=corner)
        try:
            Parameters.from_json(path)
        except ParameterError as error:
            raise LogicBenchError(str(error)) from error
        files[corner] = path
    return files


# SYNTHESIS
def synthesis_script(sources, netlist):
    files = " ".join(str(path) for path in sources)
    return "\n".join([
        f"read_slang {files} --top {TOP}",
        f"synth -top {TOP}",
        "check -assert",
        f"select -assert-none {LATCH_CELLS}",
        "stat",
        f"write_verilog -noattr {netlist}",
    ]) + "\n"


def synthesis_problems(log):
    """Errors, warnings and latches in a Yosys log; an empty list is a clean synthesis.

    ABC's own notes (lines starting 'ABC:') are not Yosys warnings and are left out.
    """
    problems = []
    summaries = SLANG_SUMMARY.findall(log)
    if not summaries:
        problems.append("no slang build summary, so the RTL was not read")
    for errors, warnings in summaries:
        if int(errors) or int(warnings):
            problems.append(f"slang reported {errors} errors and {warnings} warnings")
    for line in log.splitlines():
        text = line.strip()
        if text.startswith("ABC:"):
            continue
        if re.match(r"(Warning|ERROR|Error)\b", text) or text.startswith("Latch inferred"):
            problems.append(text)
    if "End of script" not in log:
        problems.append("Yosys did not reach the end of its script")
    return problems


def synthesise(folder):
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / "synth.ys"
    script.write_text(synthesis_script(rtl_sources(), folder / "gq_logic_synth.v"))
    environment = dict(os.environ, TMPDIR="/tmp")
    ran = subprocess.run([tool("yosys"), "-q", "-l", str(folder / "yosys.log"), "-s", str(script)],
                         capture_output=True, text=True, env=environment)
    log = (folder / "yosys.log").read_text() if (folder / "yosys.log").is_file() else ""
    problems = synthesis_problems(log)
    if ran.returncode != 0:
        problems.insert(0, f"yosys exited with {ran.returncode}: {ran.stderr.strip()[-500:]}")
    if problems:
        raise LogicBenchError("synthesis failed:\n  " + "\n  ".join(problems))
    cells = re.findall(r"^\s+(\d+) cells$", log, re.MULTILINE)
    return int(cells[-1]) if cells else None


# SIMULATION
def simulate(folder, parameters, results, testcase=None):
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise LogicBenchError(f"cocotb is not installed: {error}") from error
    tool("iverilog")
    tool("vvp")

    runner = get_runner("icarus")
    build = folder / "sim_build"
    runner.build(sources=rtl_sources(), hdl_toplevel=TOP, build_dir=build, timescale=("1ns", "1ps"),
                 build_args=["-g2012"], always=True, log_file=folder / "build.log")
    environment = {
        "LOGIC_RESULTS": str(results),
        "PYTHONPATH": os.pathsep.join([str(ROOT), str(ROOT / "benches"), os.environ.get("PYTHONPATH", "")]),
    }
    environment.update({f"LOGIC_PARAMETERS_{corner.upper()}": str(path) for corner, path in parameters.items()})
    runner.test(test_module=TEST_MODULE, hdl_toplevel=TOP, build_dir=build, test_dir=folder,
                extra_env=environment, results_xml=str(folder / "results.xml"), testcase=testcase,
                log_file=folder / "test.log")


def tally(records, expected):
    """failures and cases from the records that the cocotb cases wrote.

    Every failed check counts. A case that started and never ended (an exception, a
    simulator stop) counts one failure more, and an expected case that never started counts
    one failure and is not among the cases run.
    """
    started, ended, failed = [], set(), []
    checks = {}
    for record in records:
        case = record.get("case")
        event = record.get("event")
        if not isinstance(case, str) or event not in ("start", "check", "end"):
            raise LogicBenchError(f"garbled record: {record}")
        if event == "start":
            if case in started:
                raise LogicBenchError(f"case {case} started twice")
            started.append(case)
        elif case not in started:
            raise LogicBenchError(f"record of case {case} before its start")
        elif event == "end":
            ended.add(case)
        elif not isinstance(record.get("passed"), bool) or not isinstance(record.get("check"), str):
            raise LogicBenchError(f"garbled check: {record}")
        else:
            checks.setdefault(case, []).append(record["passed"])
            if not record["passed"]:
                failed.append(f"{case}: {record['check']} ({record.get('detail', '')})")
    for case in started:
        if case not in ended:
            failed.append(f"{case}: ended early")
    for case in expected:
        if case not in started:
            failed.append(f"{case}: not run")
    summary = [f"{case}: {checks.get(case, []).count(True)} of {len(checks.get(case, []))} checks passed"
               + ("" if case in ended else ", ended early") for case in started]
    return {"failures": len(failed), "cases": len(started)}, failed, summary


def read_records(path):
    if not Path(path).is_file():
        raise LogicBenchError(f"the cases wrote no results ({path})")
    records = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            records.append(json.loads(line))
        except json.JSONDecodeError as error:
            raise LogicBenchError(f"{path}:{number}: unparsed line ({error})") from error
        if not isinstance(records[-1], dict):
            raise LogicBenchError(f"{path}:{number}: not a record")
    return records


def main():
    folder = spice.run_folder().resolve()
    try:
        from gelid_quad import model  # noqa: F401
    except ImportError as error:
        raise LogicBenchError(f"the model cannot be imported: {error}") from error
    sys.path.insert(0, str(ROOT / "benches"))
    from logic_cases import CASES

    parameters = parameter_files()
    cells = synthesise(folder / "synthesis")
    print(f"synthesis: {cells} generic cells, no latches, no warnings")

    results = folder / "results.jsonl"
    results.unlink(missing_ok=True)
    simulate(folder, parameters, results)
    figures, failed, summary = tally(read_records(results), CASES)
    for line in summary:
        print(line)
    for line in failed:
        print(f"failed: {line}")
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    spice.run_bench(main, "logic", LogicBenchError)
