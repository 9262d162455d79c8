import os
import signal
import subprocess
import sys
import threading
import time
from pathlib import Path

import pytest

from gelid_quad import spice
from gelid_quad.spice import SimulationError

ROOT = Path(__file__).resolve().parent.parent

# A stand-in for ngspice that counts the runs alive beside it and records its name
STAND_IN = """#!/bin/sh
touch "$PROBE_RUNNING/$$"
ls "$PROBE_RUNNING" | wc -l >> "$PROBE_COUNTS"
echo "$PROBE_NAME" >> "$PROBE_ORDER"
sleep "$PROBE_SECONDS"
rm "$PROBE_RUNNING/$$"
"""

CLIENT = """import sys
from pathlib import Path
sys.path.insert(0, {root!r})
from gelid_quad import spice
spice.SLOT_FOLDER = Path(sys.argv[1])
spice.run(sys.argv[2], "probe", "* probe\\n.end\\n")
"""


@pytest.fixture
def bench(tmp_path, monkeypatch):
    """A stand-in simulator on the path, a slot folder and the files the stand-in writes."""
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "ngspice").write_text(STAND_IN)
    (tools / "ngspice").chmod(0o755)
    (tmp_path / "running").mkdir()
    (tmp_path / "client.py").write_text(CLIENT.format(root=str(ROOT)))
    environment = dict(os.environ, PATH=f"{tools}:{os.environ['PATH']}", PROBE_RUNNING=str(tmp_path / "running"),
                       PROBE_COUNTS=str(tmp_path / "counts"), PROBE_ORDER=str(tmp_path / "order"),
                       PROBE_SECONDS="0.4")
    return tmp_path, environment


def start_client(place, environment, name, slots, nice=0):
    folder = place / f"run_{name}"
    folder.mkdir()
    command = ["nice", "-n", str(nice)] if nice else []
    return subprocess.Popen([*command, sys.executable, str(place / "client.py"), str(place / "slots"), str(folder)],
                            env=dict(environment, PROBE_NAME=name, GELID_QUAD_NGSPICE_SLOTS=str(slots)))


def wait_for_waiter(waiting, prefix, seconds=20):
    deadline = time.monotonic() + seconds
    while time.monotonic() < deadline:
        if waiting.is_dir() and any(path.name.startswith(prefix) for path in waiting.iterdir()):
            return
        time.sleep(0.02)
    raise AssertionError(f"no waiter {prefix}* registered")


def descendants(pid):
    children = subprocess.run(["pgrep", "-P", str(pid)], capture_output=True, text=True).stdout.split()
    return [found for child in map(int, children) for found in [child, *descendants(child)]]


def test_slots_are_never_exceeded_by_several_processes(bench):
    place, environment = bench
    clients = [start_client(place, environment, f"c{number}", 2) for number in range(6)]
    assert [client.wait(timeout=60) for client in clients] == [0] * 6
    counts = [int(line) for line in (place / "counts").read_text().split()]
    assert len(counts) == 6
    assert max(counts) <= 2


def test_a_lower_nice_value_is_served_first(bench):
    place, environment = bench
    base = os.nice(0)
    waiting = place / "slots" / "waiting"
    with spice.simulator_slot(place / "slots", 1):
        niced = start_client(place, environment, "niced", 1, nice=10)
        wait_for_waiter(waiting, f"{base + 10}_")
        plain = start_client(place, environment, "plain", 1)
        wait_for_waiter(waiting, f"{base}_")
    assert plain.wait(timeout=60) == 0 and niced.wait(timeout=60) == 0
    assert (place / "order").read_text().split() == ["plain", "niced"]


def test_a_waiter_with_fewer_slots_keeps_only_those(bench):
    place, environment = bench
    base = os.nice(0)
    waiting = place / "slots" / "waiting"
    with spice.simulator_slot(place / "slots", 1):
        plain = start_client(place, environment, "plain", 1)
        wait_for_waiter(waiting, f"{base}_c1_")
        niced = start_client(place, environment, "niced", 2, nice=10)
        assert niced.wait(timeout=20) == 0
    assert plain.wait(timeout=60) == 0
    assert (place / "order").read_text().split() == ["niced", "plain"]


def test_a_slot_held_by_a_dead_process_frees_itself(bench):
    place, environment = bench
    environment["PROBE_SECONDS"] = "60"
    holder = start_client(place, environment, "holder", 1)
    deadline = time.monotonic() + 20
    while not (place / "order").is_file() and time.monotonic() < deadline:
        time.sleep(0.02)
    assert (place / "order").is_file()
    # The client and the stand-in that inherited its slot, with the stand-in's sleep, all die.
    for pid in reversed(descendants(holder.pid)):
        os.kill(pid, signal.SIGKILL)
    holder.kill()
    holder.wait()
    taken = threading.Event()

    def take():
        with spice.simulator_slot(place / "slots", 1):
            taken.set()

    threading.Thread(target=take, daemon=True).start()
    assert taken.wait(timeout=10)


def test_a_dead_waiter_does_not_hold_back_the_queue(tmp_path):
    waiting = tmp_path / "waiting"
    waiting.mkdir()
    stale = waiting / "-20_999999_1_0"
    stale.write_text("")
    taken = threading.Event()

    def take():
        with spice.simulator_slot(tmp_path, 1):
            taken.set()

    threading.Thread(target=take, daemon=True).start()
    assert taken.wait(timeout=10)
    assert not stale.exists()


@pytest.mark.parametrize("value", ["0", "-2", "many"])
def test_slot_count_rejects_a_garbled_setting(monkeypatch, value):
    monkeypatch.setenv("GELID_QUAD_NGSPICE_SLOTS", value)
    with pytest.raises(SimulationError):
        spice.slot_count()


def test_slot_count_defaults_to_the_cores(monkeypatch):
    monkeypatch.delenv("GELID_QUAD_NGSPICE_SLOTS", raising=False)
    assert spice.slot_count() == os.cpu_count()
