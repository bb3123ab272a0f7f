import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import mode_loop  # noqa: E402
from test_measure import square  # noqa: E402


def clocks(offset, cycles=6, period=4e-9):
    t, ref = square(period, 0.5, cycles, step=1e-12, delay=1e-9)
    _, fb = square(period, 0.5, cycles, step=1e-12, delay=1e-9 + offset)
    return t, ref, fb


@pytest.mark.parametrize("offset", [60e-12, -35e-12])
def test_phase_error_sign(offset):
    t, ref, fb = clocks(offset)
    _, errors = mode_loop.phase_errors(t, ref, fb, 0.7)
    assert np.allclose(errors, offset, atol=0.5e-12)


def test_phase_error_needs_fb():
    t, ref, _ = clocks(0)
    with pytest.raises(mode_loop.LoopError):
        mode_loop.phase_errors(t, ref, np.zeros_like(ref), 0.7)


def test_lock_time_known_answer():
    times = np.arange(100) * 4e-9
    errors = np.where(np.arange(100) < 10, 60e-12, 5e-12)
    flag_time = np.array([0.0, 50e-9, 51e-9, 400e-9])
    flag = np.array([0.0, 0.0, 0.7, 0.7])
    assert mode_loop.lock_time(times, errors, flag_time, flag, 0.7, 38e-12) == pytest.approx(51e-9)
    flag = np.array([0.7, 0.7, 0.7, 0.7])
    assert mode_loop.lock_time(times, errors, flag_time, flag, 0.7, 38e-12) == pytest.approx(40e-9)


def test_lock_that_does_not_hold_fails():
    times = np.arange(100) * 4e-9
    flag_time, flag = np.array([0.0, 400e-9]), np.array([0.7, 0.7])
    late = np.where(np.arange(100) < 80, 60e-12, 5e-12)
    with pytest.raises(mode_loop.LoopError):
        mode_loop.lock_time(times, late, flag_time, flag, 0.7, 38e-12)
    slipped = np.full(100, 5e-12)
    slipped[-1] = 80e-12
    with pytest.raises(mode_loop.LoopError):
        mode_loop.lock_time(times, slipped, flag_time, flag, 0.7, 38e-12)
    with pytest.raises(mode_loop.LoopError):
        mode_loop.lock_time(times, slipped * 0, flag_time, np.array([0.7, 0.0]), 0.7, 38e-12)


def test_cycle_counts():
    clock = np.arange(0, 70) * 250e-12
    fb = clock[::16]
    assert list(mode_loop.cycle_counts(clock, fb)) == [16, 16, 16, 16]
    assert list(mode_loop.cycle_counts(np.delete(clock, 20), fb)) == [16, 15, 16, 16]
    with pytest.raises(mode_loop.LoopError):
        mode_loop.cycle_counts(clock, fb[:1])


def test_correction_both_signs():
    assert mode_loop.correction(np.array([60, 40, 20, 5, -8, 6]) * 1e-12) == pytest.approx(52e-12)
    assert mode_loop.correction(np.array([-60, -40, -20, -5, 8, -6]) * 1e-12) == pytest.approx(52e-12)
    assert mode_loop.correction(np.array([60, 70, 80, 90, 100]) * 1e-12) < 0
    with pytest.raises(mode_loop.LoopError):
        mode_loop.correction(np.array([60e-12, 1e-12]))


def test_lock_band_guess():
    bands = (0, 10, 20, 26, 31)
    tops = np.array([745, 557, 368, 255, 160]) * 1e-12
    assert mode_loop.lock_band_guess(bands, tops, 250e-12) == 27
    assert mode_loop.lock_band_guess(bands, tops, 368e-12) == 20
    with pytest.raises(mode_loop.LoopError):
        mode_loop.lock_band_guess(bands, tops[::-1], 250e-12)
    with pytest.raises(mode_loop.LoopError):
        mode_loop.lock_band_guess(bands, tops, 100e-12)


def test_refit_passes_through_the_simulated_period():
    fit = {27: (261e-12, 236e-12), 28: (242e-12, 217e-12)}
    new, delta = mode_loop.refit(fit, 27, 13, 251e-12)
    bottom, top = new[27]
    assert bottom + (top - bottom) * 13 / 31 == pytest.approx(251e-12)
    assert delta == pytest.approx(251e-12 - (261e-12 - 25e-12 * 13 / 31))
    assert new[28] == fit[28]
