import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from gelid_quad import spice  # noqa: E402
from gelid_quad.spice import ROOT  # noqa: E402

TESTBENCH = ROOT / "benches" / "reset_tb.sv"
TOP = "reset_tb"
PHASES = ("clocks_still", "ck_div_still", "clocks_running", "released")
RESULT = re.compile(r"RESULT phase=(\w+) samples=(\d+) unknown=([01]+)")


class ResetTestError(RuntimeError):
    pass


def sources():
    files = sorted((ROOT / "rtl").glob("*.sv"))
    if not files:
        raise ResetTestError("no RTL under rtl/")
    return files + [TESTBENCH]


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise ResetTestError(f"{name} is not on the PATH")
    return path


def simulate(folder):
    """Compiles and runs the testbench in Icarus, returning its output."""
    folder = Path(folder).resolve()
    image = folder / "reset_tb.vvp"
    compiled = subprocess.run(
        [tool("iverilog"), "-g2012", "-s", TOP, "-o", str(image), *map(str, sources())],
        capture_output=True, text=True)
    (folder / "iverilog.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or "error" in compiled.stderr.lower():
        raise ResetTestError(f"iverilog failed:\n{compiled.stderr.strip()}")
    ran = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True, cwd=folder)
    (folder / "vvp.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise ResetTestError(f"vvp exited with {ran.returncode}:\n{ran.stderr.strip()}")
    return ran.stdout


def figures(text):
    """unknown_outputs and checked_bits from the testbench's lines.

    An output bit counts as unknown once if it is x or z at any sample of any phase.
    """
    lines = text.splitlines()
    if "END" not in lines:
        raise ResetTestError("the testbench did not reach its end")
    widths = [line.split()[1] for line in lines if line.startswith("OUTPUT_BITS ")]
    if len(widths) != 1 or not widths[0].isdigit():
        raise ResetTestError("no single OUTPUT_BITS line")
    bits = int(widths[0])

    masks = {}
    for line in lines:
        if line.startswith("RESULT"):
            match = RESULT.fullmatch(line.strip())
            if match is None:
                raise ResetTestError(f"unparsed line: {line}")
            name, samples, mask = match.group(1), int(match.group(2)), match.group(3)
            if name in masks:
                raise ResetTestError(f"phase {name} reported twice")
            if samples == 0 or len(mask) != bits:
                raise ResetTestError(f"phase {name}: {samples} samples, {len(mask)} of {bits} bits")
            masks[name] = int(mask, 2)
    missing = [name for name in PHASES if name not in masks]
    if missing or len(masks) != len(PHASES):
        raise ResetTestError(f"phases missing or unexpected: {missing or sorted(masks)}")

    unknown = 0
    for mask in masks.values():
        unknown |= mask
    return {"unknown_outputs": bin(unknown).count("1"), "checked_bits": bits}


def main():
    folder = spice.run_folder()
    text = simulate(folder)
    for line in text.splitlines():
        if line.startswith("RESULT"):
            print(line)
    for name, value in figures(text).items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    spice.run_bench(main, "reset", ResetTestError)
