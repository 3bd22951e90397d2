# Model boundaries under offset draws
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import model_draws  # noqa: E402

# V_int = 0.1 V/pF * C_t against taps at 0.05, 0.15, 0.25 and 0.40 V
ROWS = [(ct / 10, ct / 100, [0.05, 0.15, 0.25, 0.40], "") for ct in range(61)]


def test_crossing_known_answer_and_sign():
    assert model_draws.model.crossing(ROWS, 0, 0.0) == pytest.approx(0.5)
    assert model_draws.model.crossing(ROWS, 3, 0.0) == pytest.approx(4.0)
    # a positive offset reads V_int higher, so the boundary comes earlier
    assert model_draws.model.crossing(ROWS, 1, 0.01) == pytest.approx(1.4)
    assert model_draws.model.crossing(ROWS, 1, -0.01) == pytest.approx(1.6)


def test_tap_not_crossed_fails():
    with pytest.raises(model_draws.model.ModelError):
        model_draws.model.crossing(ROWS[:20], 3, 0.0)


def test_draws_spread_with_sigma():
    found = model_draws.draw_boundaries(ROWS, 0.002, 300, 1)
    spread = [b[0] for b in found]
    sigma = (sum((x - 0.5) ** 2 for x in spread) / len(spread)) ** 0.5
    assert sigma == pytest.approx(0.02, rel=0.2)
    assert model_draws.draw_boundaries(ROWS, 0.002, 5, 1) == found[:5]


def test_missing_parameter_file_fails(tmp_path):
    assert model_draws.main([str(tmp_path / "none.svh")]) == 1
