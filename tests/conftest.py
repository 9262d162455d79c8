import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

CASES = ROOT / "tests" / "cases"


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
