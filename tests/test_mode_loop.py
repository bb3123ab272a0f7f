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


def bank(fines, step_ps=0.8, back_at=16, back_ps=1.0, top_ps=250.0):
    """A band's periods in s: falling by step_ps a code, stepping back by back_ps at the major carry."""
    return {(27, f): (top_ps + (31 - f) * step_ps + (back_ps if f >= back_at else 0.0)) * 1e-12 for f in fines}


def test_nearest_code_needs_both_neighbours():
    periods = bank(range(10, 15))
    assert mode_loop.nearest_code(periods, periods[(27, 12)] + 0.1e-12) == (27, 12)
    assert mode_loop.nearest_code(periods, periods[(27, 14)]) is None
    assert mode_loop.nearest_code(periods, periods[(27, 10)] + 5e-12) is None


def test_preset_error_bound_takes_the_larger_step():
    periods = bank(range(13, 19))
    # 15 to 16 steps back by 1.0 - 0.8 = 0.2 ps, 14 to 15 is 0.8 ps
    assert abs(mode_loop.preset_error_bound(periods, (27, 15)) - 0.4e-12) < 1e-15
    assert abs(mode_loop.preset_error_bound(periods, (27, 17)) - 0.4e-12) < 1e-15


def fake_split(table, calls):
    def split(ctx, name, codes):
        calls.append(list(codes))
        return np.array([table[code] for code in codes])
    return split


def test_preset_search_moves_by_the_simulated_error(monkeypatch):
    table = bank(range(9, 32))
    target = table[(27, 24)] - 0.1e-12
    calls = []
    monkeypatch.setattr(mode_loop, "split", fake_split(table, calls))
    code, periods = mode_loop.preset_search(None, 27, 18, 9, target)
    assert code == (27, 24)
    assert len(calls) == 2
    assert all(periods[c] == table[c] for c in periods)
    # the same target from above
    calls.clear()
    code, _ = mode_loop.preset_search(None, 27, 29, 9, target)
    assert code == (27, 24)


def test_preset_search_fails_beyond_the_band(monkeypatch):
    table = bank(range(9, 32))
    monkeypatch.setattr(mode_loop, "split", fake_split(table, []))
    with pytest.raises(mode_loop.LoopError):
        mode_loop.preset_search(None, 27, 28, 9, table[(27, 31)] - 3e-12)
    with pytest.raises(mode_loop.LoopError):
        mode_loop.preset_search(None, 27, 12, 9, table[(27, 9)] + 3e-12)


def logic_rows(words, locked=1, step=9):
    span = 32 - step
    rows = []
    for i, w in enumerate(words):
        band = max(0, (w - step) // span) if w >= 32 else 0
        rows.append([i * 4000, i % 2, band, w - band * span, locked, 1])
    return np.array(rows)


def test_locked_word_is_the_mean_code():
    words = [630, 632] * 16
    assert mode_loop.locked_word(logic_rows(words)) == (631, 2.0)
    assert mode_loop.locked_word(logic_rows([600] * 8 + [640, 641, 641, 642] * 8)) == (641, 2.0)
    with pytest.raises(mode_loop.LoopError):
        mode_loop.locked_word(logic_rows(words[:20]))
    unlocked = logic_rows(words)
    unlocked[-5, 4] = 0
    with pytest.raises(mode_loop.LoopError):
        mode_loop.locked_word(unlocked)


def test_read_logic_log(tmp_path):
    path = tmp_path / "loop.log"
    path.write_text("4000 1 27 14 0 1\n8000 0 27 13 1 1\n")
    rows = mode_loop.read_logic_log(path)
    assert rows.shape == (2, 6) and rows[1, 3] == 13 and rows[0, 1] == 1
    path.write_text("4000 1 27 x 0 1\n")
    with pytest.raises(mode_loop.LoopError):
        mode_loop.read_logic_log(path)
    path.write_text("")
    with pytest.raises(mode_loop.LoopError):
        mode_loop.read_logic_log(path)
    with pytest.raises(mode_loop.LoopError):
        mode_loop.read_logic_log(tmp_path / "missing.log")


def test_first_error_picks_the_expected_compare():
    times = np.array([1e-9, 5e-9, 9e-9])
    errors = np.array([-300e-12, 71e-12, 40e-12])
    assert mode_loop.first_error(times, errors, 5.02e-9) == (5e-9, 71e-12)
    with pytest.raises(mode_loop.LoopError):
        mode_loop.first_error(times, errors, 7e-9)
    with pytest.raises(mode_loop.LoopError):
        mode_loop.first_error(np.array([]), np.array([]), 5e-9)
