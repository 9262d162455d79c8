import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

CASES = ROOT / "tests" / "cases"

# Times here are in seconds, and pytest.approx's default absolute tolerance of 1e-12
# would pass any comparison of picoseconds. Without explicit tolerances it is relative only.
_approx = pytest.approx


def _relative_approx(expected, rel=None, abs=None, nan_ok=False):
    if rel is None and abs is None:
        rel, abs = 1e-6, 0.0
    return _approx(expected, rel=rel, abs=abs, nan_ok=nan_ok)


pytest.approx = _relative_approx


@pytest.fixture
def cases():
    return CASES


@pytest.fixture
def tt_folder(tmp_path):
    """A run folder holding a typical-corner header, as signoff writes one."""
    if not os.environ.get("PDK_ROOT"):
        raise RuntimeError("PDK_ROOT is not set, so the kit's models cannot be found")
    models = Path(os.environ["PDK_ROOT"]) / "asap7" / "models" / "ngspice" / "7nm_TT.pm"
    (tmp_path / "header.spice").write_text(
        f"* tt\n.include {models}\n.temp 25\n.param vdd=0.7\n"
        ".param res_scale=1.0\n.param cap_scale=1.0\n.param wire_scale=1.0\n"
    )
    return tmp_path


@pytest.fixture
def typed_ngspice(monkeypatch):
    """spice.run with ngspice replaced by typed logs, keyed by run name, and no simulator slot.

    A value is the log text, or a (text, exit code) pair. A run with no log here fails the test.
    """
    import subprocess
    from contextlib import contextmanager
    from types import SimpleNamespace

    from gelid_quad import spice

    logs = {}

    def ngspice(command, cwd, stdout, **_):
        name = Path(command[-1]).stem
        if name not in logs:
            raise AssertionError(f"no typed log for the run {name}")
        text, code = logs[name] if isinstance(logs[name], tuple) else (logs[name], 0)
        stdout.write(text)
        return subprocess.CompletedProcess(command, code)

    @contextmanager
    def slot(*_, **__):
        yield -1

    monkeypatch.setattr(spice, "subprocess", SimpleNamespace(run=ngspice, STDOUT=subprocess.STDOUT))
    monkeypatch.setattr(spice, "simulator_slot", slot)
    return logs
