import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
from gelid_quad import model  # noqa: E402
from gelid_quad.parameters import Parameters  # noqa: E402
from gelid_quad.spice import SimulationError  # noqa: E402

FREQUENCY = 4e9


@pytest.fixture(scope="module")
def synthetic():
    return Parameters.from_json(ROOT / "tests" / "cases" / "model_synthetic.json")


@pytest.mark.parametrize("share", [0.85, loop.START_FRACTION, 1.15])
def test_the_line_starts_at_the_asked_share_of_the_period(synthetic, share):
    state = loop.start_state(synthetic, model, FREQUENCY, share)
    assert state["start_share"] == pytest.approx(share, rel=1e-3)
    assert state["start_error"] == pytest.approx((1 - share) / FREQUENCY, rel=1e-2)
    assert (state["v_start"] > state["v_lock"]) == (share < 1)


def test_a_start_beyond_the_band_fails(synthetic):
    with pytest.raises(SimulationError, match="does not reach D = 3 T"):
        loop.start_state(synthetic, model, FREQUENCY, 3.0)


@pytest.mark.parametrize("share", [0.85, 1.15])
def test_the_model_settles_from_either_side_of_lock(synthetic, share):
    state = loop.start_state(synthetic, model, FREQUENCY, share)
    settle = loop.model_settle_time(synthetic, model, state, FREQUENCY)
    assert state["tau"] < settle < loop.SETTLE_CYCLE_LIMIT / FREQUENCY
