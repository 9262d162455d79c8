import fcntl
import itertools
import math
import os
import re
import resource
import subprocess
import sys
import tempfile
import threading
import time
from contextlib import contextmanager
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = "asap7sc7p5t_28_R.sp"
MIN_RESISTOR = 1e-3
# Outside the project, because a fault runs in a copy of it
SLOT_FOLDER = Path(tempfile.gettempdir()) / "gelid_quad_ngspice_slots"
SLOTS_VARIABLE = "GELID_QUAD_NGSPICE_SLOTS"
SLOT_POLL_S = 0.05
_waiter_numbers = itertools.count()


class SimulationError(RuntimeError):
    pass


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SimulationError("SIGNOFF_DIR is not set: run the bench through signoff")
    path = Path(folder)
    path.mkdir(parents=True, exist_ok=True)
    return path


def corner_includes():
    """The .include lines for the corner header and the cells, from signoff."""
    lines = []
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        value = os.environ.get(name)
        if not value or not Path(value).is_file():
            raise SimulationError(f"{name} is not set or names no file")
        lines.append(f".include {value}")
    return "\n".join(lines)


def corner_value(name):
    """A corner parameter such as vdd, cap_scale or wire_scale."""
    value = os.environ.get("SIGNOFF_" + name.upper())
    if value is None or value == "":
        raise SimulationError(f"SIGNOFF_{name.upper()} is not set")
    return float(value)


def kit_root():
    """The ASAP7 kit under $PDK_ROOT; an unset PDK_ROOT fails rather than guess a path."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    return Path(root) / "asap7"


def kit_cells(folder, names):
    """Copies kit cells into the run folder, renamed for the OSDI BSIM-CMG model.

    The kit netlist names its transistors M..., which ngspice takes as its own
    MOSFET; OSDI devices must start with N.
    """
    source = kit_root() / "netlist" / KIT_CELLS
    if not source.is_file():
        raise SimulationError(f"kit cell netlist not found: {source}")
    if not names:
        raise SimulationError("no kit cells asked for")
    text = source.read_text()
    wanted = []
    for match in re.finditer(r"(?ms)^\.subckt\s+(\S+).*?^\.ends", text):
        cell = match.group(1)
        if any(cell == name or cell.startswith(f"PM_{name}%") for name in names):
            body = re.sub(r"(?m)^M", "N", match.group(0))
            body = re.sub(r" W=\S+", "", body)
            wanted.append(re.sub(r"(?m)^(r\S*[ \t]+\S+[ \t]+\S+[ \t]+)(\S+)", _floor_resistor, body))
    found = {m.group(1) for m in (re.match(r"\.subckt\s+(\S+)", b) for b in wanted)}
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"kit cells not found: {missing}")
    path = Path(folder) / "kit_cells.sp"
    path.write_text("\n".join(wanted) + "\n")
    return path


def _floor_resistor(match):
    # Raise the 10 uohm straps of the extracted cells (BUFx2 has two) to 1 mohm,
    # because with them the operating point does not converge. No delay moves.
    try:
        value = float(match.group(2))
    except ValueError:
        return match.group(0)
    if value < MIN_RESISTOR:
        return f"{match.group(1)}{MIN_RESISTOR:g}"
    return match.group(0)


def write_spiceinit(folder):
    osdi = kit_root() / "models" / "osdi" / "bsimcmg.osdi"
    if not osdi.is_file():
        raise SimulationError(f"BSIM-CMG OSDI model not found: {osdi}")
    (Path(folder) / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")


FAILURE_PATTERNS = (
    r"(?i)\berror\b",
    r"(?i)timestep too small",
    r"(?i)simulations?(\(s\))? aborted",
    r"(?i)doAnalyses:",
    r"(?i)singular matrix",
    r"(?i)is not a valid .*line",
    r"(?im)^\s*\S+\s*=\s*failed",
    r"(?i)\bfailed!",
)


# SIMULATOR SLOTS
def slot_count():
    """os.cpu_count() slots, or fewer where $GELID_QUAD_NGSPICE_SLOTS sets them on a shared machine."""
    value = os.environ.get(SLOTS_VARIABLE)
    if not value:
        return os.cpu_count() or 1
    try:
        count = int(value)
    except ValueError:
        raise SimulationError(f"{SLOTS_VARIABLE} is not a count: {value!r}") from None
    if count < 1:
        raise SimulationError(f"{SLOTS_VARIABLE} must be at least 1, not {count}")
    return count


def _locked_by_another(path):
    """Whether a live process holds path's flock; a file nobody holds is removed."""
    try:
        handle = os.open(path, os.O_RDONLY)
    except FileNotFoundError:
        return False
    try:
        fcntl.flock(handle, fcntl.LOCK_SH | fcntl.LOCK_NB)
    except BlockingIOError:
        return True
    finally:
        os.close(handle)
    path.unlink(missing_ok=True)
    return False


def _slots_kept(waiting, niceness):
    """Slots numbered below this are kept for a live waiter of lower nice value than ours.

    A waiter may only take the slots below its own count, so one with a smaller count
    keeps only those, and the rest stay open to waiters behind it.
    """
    kept = 0
    for path in waiting.iterdir():
        nice, _, rest = path.name.partition("_")
        wanted, _, _ = rest.partition("_")
        try:
            theirs = int(nice)
        except ValueError:
            continue
        # An entry without its count, from an older runner, may take any slot
        their_count = int(wanted[1:]) if wanted[:1] == "c" and wanted[1:].isdigit() else math.inf
        if theirs < niceness and their_count > kept and _locked_by_another(path):
            kept = their_count
    return kept


@contextmanager
def simulator_slot(folder=None, count=None):
    """Holds one of count machine-wide slots, as an open file with its flock, while the block runs.

    Waiters register under their nice value and count, and a waiter leaves the slots that
    one of lower nice value could take to it, so unniced benches get their cores first. A slot or a
    registration held by a process that died frees itself with its flock.
    """
    folder = Path(folder or SLOT_FOLDER)
    count = count or slot_count()
    waiting = folder / "waiting"
    waiting.mkdir(parents=True, exist_ok=True)
    niceness = os.nice(0)
    unique = f"{os.getpid()}_{threading.get_ident()}_{next(_waiter_numbers)}"

    # Locked before it takes its name, so that no reader finds it unlocked and removes it
    draft = waiting / f"draft_{unique}"
    registration = os.open(draft, os.O_CREAT | os.O_RDWR, 0o666)
    fcntl.flock(registration, fcntl.LOCK_EX)
    entry = waiting / f"{niceness}_c{count}_{unique}"
    os.rename(draft, entry)

    slot = None
    try:
        while slot is None:
            for number in range(min(_slots_kept(waiting, niceness), count), count):
                handle = os.open(folder / f"slot{number}", os.O_CREAT | os.O_RDWR, 0o666)
                try:
                    fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
                except BlockingIOError:
                    os.close(handle)
                    continue
                slot = handle
                break
            if slot is None:
                time.sleep(SLOT_POLL_S)
    finally:
        entry.unlink(missing_ok=True)
        os.close(registration)
    try:
        yield slot
    finally:
        os.close(slot)


def run(folder, name, deck, measures=()):
    """Writes and runs one deck in folder; returns the .meas and print values.

    A non-zero exit, an error line in the log or a measure that is missing or
    failed raises SimulationError, because ngspice can abort and still exit 0.
    """
    folder = Path(folder)
    write_spiceinit(folder)
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck_path.write_text(_single_run(deck))
    # The simulator inherits the slot's file, so the slot stays taken while it runs
    # even if this process dies first.
    with open(log_path, "w") as log, simulator_slot() as slot:
        result = subprocess.run(
            ["ngspice", "-b", deck_path.name],
            cwd=folder, stdout=log, stderr=subprocess.STDOUT, pass_fds=(slot,),
        )
    text = log_path.read_text(errors="replace")
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited {result.returncode}, see {log_path}")
    # The title line is echoed and may hold any word, such as error.
    scanned = "\n".join(line for line in text.splitlines() if not line.startswith("Circuit:"))
    for pattern in FAILURE_PATTERNS:
        hit = re.search(pattern + r".*", scanned)
        if hit:
            raise SimulationError(f"{name}: '{hit.group(0).strip()}' in {log_path}")
    values = parse_measures(text)
    missing = [m for m in measures if m.lower() not in values]
    if missing:
        raise SimulationError(f"{name}: measures missing or failed: {missing}, see {log_path}")
    return values


def _single_run(deck):
    """Ends a .control block that runs the analysis with quit.

    In batch mode ngspice runs the netlist's analysis again after such a block,
    which doubles the simulation time.
    """
    lines = deck.splitlines()
    starts = [k for k, line in enumerate(lines) if line.strip().lower() == ".control"]
    ends = [k for k, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        return deck
    block = [line.strip().lower() for line in lines[starts[0] + 1:ends[0]]]
    runs = any(line == "run" or line.startswith(("run ", "tran ")) for line in block)
    quits = any(line in ("quit", "exit") or line.startswith(("quit ", "exit ")) for line in block)
    if not runs or quits:
        return deck
    lines.insert(ends[0], "quit")
    return "\n".join(lines) + "\n"


def parse_measures(text):
    """name = value lines from .meas and print; failed measures are left out."""
    values = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([A-Za-z_][\w.\[\]]*)\s*=\s*([-+0-9.eE]+)(\s+\w+=\s*\S+)*\s*$", line)
        if match and "failed" not in line:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                continue
    return values


def stalled(folder, name):
    """Whether run NAME in folder stopped on a time step too small, by its log."""
    log = Path(folder) / f"{name}.log"
    return log.is_file() and "timestep too small" in log.read_text(errors="replace").lower()


def read_wrdata(path, columns, stop=None, largest_step=None):
    """Reads a wrdata file: pairs of (time, value) columns, one pair per vector.

    Given the run's stop time and largest step, a file that ends more than one
    step short of the stop time fails, since a run can end early and still exit 0.
    """
    import numpy as np

    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"waveform file not found: {path}")
    if not path.read_text(errors="replace").strip():
        raise SimulationError(f"{path}: the waveform file is empty")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{path}: not a wrdata table ({error})") from error
    if data.shape[0] < 2:
        raise SimulationError(f"{path}: fewer than two rows")
    if data.shape[1] != 2 * len(columns):
        raise SimulationError(f"{path}: {data.shape[1]} columns, expected {2 * len(columns)}")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: the waveform holds a NaN or infinity")
    time = data[:, 0]
    if not all(np.array_equal(data[:, 2 * k], time) for k in range(len(columns))):
        raise SimulationError(f"{path}: the vectors do not share one time axis")
    if stop is not None and time[-1] < stop - largest_step:
        raise SimulationError(f"{path}: the waveform ends at {time[-1]:.4e} s, short of the stop time {stop:.4e} s")
    steps = np.diff(time)
    if np.any(steps < 0):
        raise SimulationError(f"{path}: time runs backwards at row {int(np.argmax(steps < 0)) + 1}")
    # Steps below the file's printed precision, and source breakpoints, leave rows that
    # share a time; the last of them is the solution the simulator went on from.
    keep = np.append(steps > 0, True)
    return time[keep], {name: data[keep, 2 * k + 1] for k, name in enumerate(columns)}


def print_figures(figures):
    """name = value lines for signoff, counts as integers."""
    for name, value in figures.items():
        if isinstance(value, (int, np.integer)):
            print(f"{name} = {int(value)}")
        else:
            print(f"{name} = {float(value):.6g}")


def cpu_seconds():
    """User and system CPU of this process and its waited-for children."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def run_bench(main, name, *errors):
    """Runs a bench; a failed simulation or measurement prints one line and exits 1.

    The bench's CPU and wall seconds are printed last either way, for the record of CI's time.
    """
    from .measure import MeasurementError

    start = time.monotonic()
    try:
        main()
    except (SimulationError, MeasurementError, FileNotFoundError, *errors) as error:
        print(f"{name} bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    finally:
        print(f"cpu_s = {cpu_seconds():.1f}")
        print(f"wall_s = {time.monotonic() - start:.1f}", flush=True)
