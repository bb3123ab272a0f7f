import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import mode_model  # noqa: E402


def test_interpolate_bands():
    periods = mode_model.interpolate_bands([0, 16, 31], [760e-12, 460e-12, 165e-12])
    assert periods.size == 32
    assert periods[8] == pytest.approx(610e-12)
    with pytest.raises(mode_model.ModelError):
        mode_model.interpolate_bands([0, 16, 31], [165e-12, 460e-12, 760e-12])
    with pytest.raises(mode_model.ModelError):
        mode_model.interpolate_bands([2, 16, 31], [760e-12, 460e-12, 165e-12])


def test_fine_weights_known_answer():
    bottom, top = 265e-12, 240e-12
    step = 25e-12 / 31
    bits = [bottom - step * (1 << bit) for bit in range(5)]
    assert np.allclose(mode_model.fine_weights(bottom, top, bits), [1, 2, 4, 8, 16])
    with pytest.raises(mode_model.ModelError):
        mode_model.fine_weights(bottom, top, [bottom + 1e-12] + bits[1:])
    with pytest.raises(mode_model.ModelError):
        mode_model.fine_weights(top, bottom, bits)


def test_model_figures():
    text = "relock_16_8_ns = 636.1\nrelock_failures = 0\nrelock_ns = 776.06\nmin_period_ps = 248.19\n"
    assert mode_model.model_figures(text) == {"relock_ns": 776.06, "min_period_ps": 248.19, "relock_failures": 0}
    with pytest.raises(mode_model.ModelError):
        mode_model.model_figures("relock_ns = 776\n")
    with pytest.raises(mode_model.ModelError):
        mode_model.model_figures("relock_failures = 0\nrelock_ns = x\nmin_period_ps = 248\n")
