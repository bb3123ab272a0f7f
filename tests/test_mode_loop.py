import dataclasses
import inspect
import re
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
    assert mode_loop.lock_time(times, errors, flag_time, flag, 0.7, 38e-12) == pytest.approx(51e-9, abs=1e-15)
    flag = np.array([0.7, 0.7, 0.7, 0.7])
    assert mode_loop.lock_time(times, errors, flag_time, flag, 0.7, 38e-12) == pytest.approx(40e-9, abs=1e-15)


@pytest.mark.parametrize("sign", [1, -1])
def test_lock_time_counts_an_excursion_of_either_sign(sign):
    times = np.arange(100) * 4e-9
    errors = np.full(100, 5e-12)
    errors[20] = sign * 45e-12
    errors[30] = -sign * 20e-12
    flag_time, flag = np.array([0.0, 400e-9]), np.array([0.7, 0.7])
    assert mode_loop.lock_time(times, errors, flag_time, flag, 0.7, 38e-12) == pytest.approx(84e-9, abs=1e-15)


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
    assert bottom + (top - bottom) * 13 / 31 == pytest.approx(251e-12, abs=1e-15)
    assert delta == pytest.approx(251e-12 - (261e-12 - 25e-12 * 13 / 31), abs=1e-15)
    assert new[28] == fit[28]


def bank(fines, step_ps=0.8, back_at=16, back_ps=1.0, top_ps=250.0):
    """A band's periods in s: falling by step_ps a code, stepping back by back_ps at the major carry."""
    return {(27, f): (top_ps + (31 - f) * step_ps + (back_ps if f >= back_at else 0.0)) * 1e-12 for f in fines}


def test_nearest_code_needs_both_neighbours():
    periods = bank(range(10, 15))
    assert mode_loop.nearest_code(periods, periods[(27, 12)] + 0.1e-12) == (27, 12)
    assert mode_loop.nearest_code(periods, periods[(27, 14)]) is None
    assert mode_loop.nearest_code(periods, periods[(27, 10)] + 5e-12) is None


def test_nearest_code_at_step_needs_the_target_inside_the_band():
    periods = bank(range(12, 15))
    # the period falls with the code: a target between 12 and 13 lies inside the band
    assert mode_loop.nearest_code(periods, periods[(27, 12)] - 0.1e-12, lowest=12) == (27, 12)
    # a target above the period at 12 sits in the crossing's gap, and 12 is the nearest word of this band
    assert mode_loop.nearest_code(periods, periods[(27, 12)] + 0.3e-12, lowest=12) == (27, 12)
    # away from the lowest code both neighbours are still needed
    assert mode_loop.nearest_code(periods, periods[(27, 12)] - 0.1e-12, lowest=11) is None
    assert abs(mode_loop.preset_error_bound(periods, (27, 12)) - 0.4e-12) < 1e-15


def test_preset_search_takes_the_lowest_code_when_the_target_lies_in_the_crossing_gap(monkeypatch):
    periods = bank(range(12, 20), back_ps=0.0)
    target = periods[(27, 12)] + 0.6e-12
    monkeypatch.setattr(mode_loop, "split", lambda ctx, name, codes, light: [periods[code] for code in codes])
    # the band beneath ends 2 ps above the lowest code, so the target is nearer this band
    code, simulated = mode_loop.preset_search(None, 27, 12, 12, target, periods[(27, 12)] + 2e-12)
    assert code == (27, 12) and sorted(simulated) == [(27, f) for f in range(12, 17)]
    # nearer the band beneath, or with no band beneath, the search fails
    with pytest.raises(mode_loop.LoopError):
        mode_loop.preset_search(None, 27, 12, 12, target, periods[(27, 12)] + 1e-12)
    with pytest.raises(mode_loop.LoopError):
        mode_loop.preset_search(None, 27, 12, 12, target)
    # inside the band the half-LSB rule still holds: a target between codes is met by the nearer one
    code, _ = mode_loop.preset_search(None, 27, 12, 12, periods[(27, 15)] + 0.3e-12, periods[(27, 12)] + 2e-12)
    assert code == (27, 15)


def test_preset_error_bound_takes_the_larger_step():
    periods = bank(range(13, 19))
    # 15 to 16 steps back by 1.0 - 0.8 = 0.2 ps, 14 to 15 is 0.8 ps
    assert abs(mode_loop.preset_error_bound(periods, (27, 15)) - 0.4e-12) < 1e-15
    assert abs(mode_loop.preset_error_bound(periods, (27, 17)) - 0.4e-12) < 1e-15


def fake_split(table, calls):
    def split(ctx, name, codes, light=False):
        if not light:
            raise AssertionError("the preset search runs on the next-stage load")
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


def settle_row(band, fine, integral, locked=1, running=1, gear=0, time=4000):
    return [time, 0, band, fine, locked, running, integral, gear]


def test_settled_state_takes_the_integral_of_the_last_cycle():
    # Step 12 gives 20 codes a band: whole part 551 is fine 11 of band 27, the fraction 5/16
    rows = [settle_row(27, 13, 552 * 16 + 2), settle_row(27, 10, 551 * 16 + 5)]
    assert mode_loop.settled_state(rows, 12) == (27, 11, 5)
    assert mode_loop.handed_integral((27, 11, 5), 12) == 551 * 16 + 5
    assert mode_loop.settled_state(rows[::-1], 12) == (27, 12, 2)
    # below Step, held by the map's hysteresis
    assert mode_loop.settled_state([settle_row(27, 9, 548 * 16 + 15)], 12) == (27, 8, 15)
    for bad in (settle_row(27, 10, 8821, locked=0), settle_row(27, 10, 8821, running=0),
                settle_row(27, 10, 8821, gear=1), settle_row(27, 31, 572 * 16), settle_row(27, 0, 539 * 16 + 15)):
        with pytest.raises(mode_loop.LoopError):
            mode_loop.settled_state(rows + [bad], 12)


def test_tail_codes_take_the_applied_and_the_integral_codes():
    rows = [settle_row(26, 31, 8800)] * 8 + [settle_row(27, 10, 551 * 16 + 3), settle_row(27, 12, 551 * 16 + 4)] * 2
    assert mode_loop.tail_codes(rows, 12, cycles=4) == {(27, 10), (27, 11), (27, 12)}
    assert (26, 31) in mode_loop.tail_codes(rows, 12, cycles=5)
    with pytest.raises(mode_loop.LoopError):
        mode_loop.tail_codes(rows, 12, cycles=13)
    stopped = rows[:-1] + [settle_row(27, 12, 8820, running=0)]
    with pytest.raises(mode_loop.LoopError):
        mode_loop.tail_codes(stopped, 12, cycles=4)


def test_settle_codes_cover_the_crossing_next_to_the_preset():
    bands = {26: None, 27: None, 28: None}
    lower = mode_loop.settle_codes(27, 12, 12, bands)
    assert lower == ({(27, f) for f in range(7, 18)} | {(26, f) for f in range(28, 32)}
                     | {(27, f) for f in range(9, 16)})
    upper = mode_loop.settle_codes(27, 28, 12, bands)
    assert upper == {(27, f) for f in range(23, 32)} | {(28, f) for f in range(9, 16)}
    assert mode_loop.settle_codes(27, 20, 12, bands) == {(27, f) for f in range(15, 26)}
    # no simulated band beyond the crossing
    assert mode_loop.settle_codes(27, 12, 12, {27: None}) == {(27, f) for f in range(7, 18)}


def test_missing_codes_take_the_neighbours():
    table = {(27, f): 250e-12 for f in range(9, 14)}
    assert mode_loop.missing_codes({(27, 10), (27, 13)}, table) == []
    assert mode_loop.missing_codes({(27, 10), (27, 15)}, table) == [(27, 14), (27, 15), (27, 16)]
    assert mode_loop.missing_codes({(26, 31)}, table) == [(26, 30), (26, 31)]


def test_crossing_sides():
    assert mode_loop.crossing_sides([551, 552, 553, 551], 27, 12) == (2, 2)
    assert mode_loop.crossing_sides([552, 553, 552], 27, 12) == (0, 3)
    assert mode_loop.crossing_sides([548, 551], 27, 12) == (2, 0)


def test_read_logic_log(tmp_path):
    path = tmp_path / "loop.log"
    path.write_text("4000 1 27 14 0 1 8824 1\n8000 0 27 13 1 1 8808 0\n")
    rows = mode_loop.read_logic_log(path)
    assert rows.shape == (2, 8) and rows[1, 3] == 13 and rows[0, 1] == 1 and rows[1, 6] == 8808
    path.write_text("4000 1 27 14 0 1\n")
    with pytest.raises(mode_loop.LoopError):
        mode_loop.read_logic_log(path)
    path.write_text("4000 1 27 x 0 1 8824 1\n")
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


def test_lock_window_is_three_slews():
    # 24.8 ps over 31 codes is 0.8 ps a code, 12.8 ps a cycle at N = 16
    fit = {26: (280.0e-12, 255.2e-12), 27: (261.0e-12, 236.2e-12)}
    assert abs(mode_loop.lock_window(fit) - 38.4e-12) < 1e-15
    assert abs(mode_loop.lock_window({27: (261.0e-12, 211.4e-12)}) - 76.8e-12) < 1e-15


def test_count_errors_counts_extra_and_missing_edges():
    clock = np.arange(0, 90) * 250e-12
    fb = clock[::16]
    extra = np.sort(np.append(clock, 4100e-12))
    counts = mode_loop.cycle_counts(np.delete(extra, 40), fb)
    assert list(counts) == [16, 17, 15, 16, 16]
    assert int(np.count_nonzero(counts != 16)) == 2


def edges(times, stop, step=1e-12, vdd=0.7, edge=10e-12, width=0.5e-9):
    """A waveform that crosses half the supply rising at each time and falling one width later."""
    t = np.arange(0, stop, step)
    v = np.zeros_like(t)
    for time in times:
        v = np.maximum(v, np.clip(np.minimum((t - time) / edge + 0.5, (time + width - t) / edge + 0.5), 0, 1))
    return t, v * vdd


def test_start_figures_known_answer():
    enable, start, period, divider = 1e-9, 80e-12, 250e-12, 90e-12
    rises = enable + start + period * np.arange(20)
    t, clock = edges(rises, 8e-9, edge=2e-12, width=period / 2)
    _, en = edges([enable], 8e-9)
    en[t > enable] = 0.7
    _, fb = edges([rises[15] + divider], 8e-9)
    got_start, got_divider, got_period = mode_loop.start_figures(t, en, clock, fb, 0.7)
    assert abs(got_start - start) < 5e-15
    assert abs(got_divider - divider) < 5e-15
    assert abs(got_period - period) < 5e-15
    # an fb edge before the sixteenth clock edge is not a divider delay
    _, early_fb = edges([rises[14] + divider], 8e-9)
    with pytest.raises(mode_loop.LoopError):
        mode_loop.start_figures(t, en, clock, early_fb, 0.7)
    with pytest.raises(mode_loop.LoopError):
        mode_loop.start_figures(t, en, clock * 0, fb, 0.7)
    # fb rising with the nodes from zero, long before enable, is left out
    _, power_up = edges([0.1e-9, rises[15] + divider], 8e-9)
    assert abs(mode_loop.start_figures(t, en, clock, power_up, 0.7)[1] - divider) < 5e-15


def tran_rows(times, up, codes, offset=2e-9, running=1):
    """Logic lines as loop_tran.v writes them, in fs, half a period after each compare."""
    return np.array([[int(round((t + offset) * 1e15)), 1 - u, band, fine, 0, running]
                     for t, u, (band, fine) in zip(times, up, codes)])


def test_decisions_at_aligns_the_falling_edge_lines():
    times = 9e-9 + 4e-9 * np.arange(4)
    codes = [(27, 11), (27, 12), (27, 12), (27, 10)]
    rows = tran_rows(times, [1, 1, 0, 0], codes)
    rows = np.vstack([[1_725_000, 0, 25, 31, 0, 0], rows])
    up, words, got = mode_loop.decisions_at(times, rows)
    assert list(up) == [1, 1, 0, 0]
    assert list(words) == [632, 633, 633, 631]
    assert got == codes
    with pytest.raises(mode_loop.LoopError):
        mode_loop.decisions_at(times + 4e-9, rows)
    with pytest.raises(mode_loop.LoopError):
        mode_loop.decisions_at(times, tran_rows(times, [1, 1, 0, 0], codes, running=0))


def test_wrong_moves_both_signs():
    late = np.array([60, 50, 30, 8, -6]) * 1e-12
    assert mode_loop.wrong_moves(late, [1, 1, 1, 1, 0], [632, 633, 633, 634, 634]) == []
    assert mode_loop.wrong_moves(-late, [0, 0, 0, 0, 1], [632, 631, 631, 630, 630]) == []
    # a late fb that lowers the code, and a raise that moves the code down
    assert mode_loop.wrong_moves(late, [1, 0, 1, 1, 0], [632, 633, 631, 632, 632]) == [1]
    assert mode_loop.wrong_moves(late, [1, 1, 1, 1, 0], [632, 633, 632, 633, 633]) == [1]
    assert mode_loop.wrong_moves(-late, [1, 0, 0, 0, 1], [632, 633, 632, 631, 631]) == [0]
    # inside the dead zone a decision may go either way, but never against its own move
    small = np.array([3, -2, 4]) * 1e-12
    assert mode_loop.wrong_moves(small, [0, 1, 0], [633, 631, 633]) == []
    assert mode_loop.wrong_moves(small, [1, 0, 0], [633, 634, 632]) == []
    assert mode_loop.wrong_moves(small, [0, 1, 0], [633, 632, 631]) == [1]
    with pytest.raises(mode_loop.LoopError):
        mode_loop.wrong_moves(late, [1, 1], [632, 633])


def bang_bang(start, gain=1.0, drift=0.0, cycles=11, lsb=14.7e-12):
    """Phase errors and raising decisions of a bang-bang loop at Kp = 1 and Ki = 2^-4 from a start error, the
    proportional kick on the integral before its update."""
    errors, up, error, integral = [], [], start, 0.0
    for _ in range(cycles):
        errors.append(error)
        sense = 1 if error > 0 else -1
        up.append(int(sense > 0))
        error += drift - gain * lsb * (integral + sense)
        integral += sense / 16
    return np.array(errors), up


@pytest.mark.parametrize("sign", [1, -1])
def test_correction_of_a_good_log_passes(sign):
    errors, up = bang_bang(sign * 60e-12)
    # the first reversal at compare 4: 60 ps less 14.7 ps x (1 + 17/16 + 18/16 + 19/16)
    assert mode_loop.first_reversal(up) == 4
    assert abs(errors[4] - sign * -4.3125e-12) < 1e-15
    removed, at = mode_loop.correction(errors, up, 0.0)
    assert at == 4 and abs(removed - 64.3125e-12) < 1e-15
    # the start code alone would reach 60 + 4 x 4 = 76 ps by the reversal
    removed, _ = mode_loop.correction(errors, up, sign * 4e-12)
    assert abs(removed - 80.3125e-12) < 1e-15
    # a drift towards zero is not the loop's work
    removed, _ = mode_loop.correction(errors, up, -sign * 15e-12)
    assert abs(removed - 4.3125e-12) < 1e-15


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("drift", [0.0, -12e-12])
def test_correction_of_a_stuck_detector_fails(sign, drift):
    # stuck at raise (lower for a negative start); with a drift towards zero the error falls through zero alone
    errors = sign * (60e-12 + drift * np.arange(11))
    with pytest.raises(mode_loop.LoopError):
        mode_loop.correction(errors, [int(sign > 0)] * 10, sign * drift)


def test_correction_needs_two_compares_past_the_reversal():
    errors, up = bang_bang(60e-12, cycles=7)
    assert mode_loop.correction(errors, up[:6], 0.0)[1] == 4
    with pytest.raises(mode_loop.LoopError):
        mode_loop.correction(errors[:6], up[:6], 0.0)
    with pytest.raises(mode_loop.LoopError):
        mode_loop.correction(np.array([60e-12, 50e-12]), [1, 0], 0.0)
    with pytest.raises(mode_loop.LoopError):
        mode_loop.correction(np.array([3e-12, -2e-12, 1e-12, 0.0]), [1, 0, 1], 0.0)


def test_start_drift_from_the_simulated_period():
    table = {(27, 11): 250.29e-12, (27, 12): 249.77e-12}
    assert abs(mode_loop.start_drift(table, (27, 11)) - 4.64e-12) < 1e-15
    assert abs(mode_loop.start_drift(table, (27, 12)) - (-3.68e-12)) < 1e-15
    with pytest.raises(mode_loop.LoopError):
        mode_loop.start_drift(table, (27, 14))


def test_first_reversal():
    assert mode_loop.first_reversal([1, 1, 1, 0, 1]) == 3
    assert mode_loop.first_reversal([0, 1]) == 1
    assert mode_loop.first_reversal([1, 1, 1]) == 3


def test_detector_offset_known_answer():
    errors = np.array([60, 40, 18, 2.5, -3, 1.2, 4, -1]) * 1e-12
    up = np.array([1, 1, 1, 1, 0, 0, 1, 0])
    offset, bound = mode_loop.detector_offset(errors, up)
    # the latest lowering error is 1.2 ps and the earliest raising one 2.5 ps
    assert abs(offset - 1.85e-12) < 1e-15 and abs(bound - 0.65e-12) < 1e-15
    offset, _ = mode_loop.detector_offset(-errors, 1 - up)
    assert abs(offset - (-1.85e-12)) < 1e-15
    with pytest.raises(mode_loop.LoopError):
        mode_loop.detector_offset(errors, np.array([1, 1, 1, 1, 0, 1, 1, 0]) * 0 + 1)
    with pytest.raises(mode_loop.LoopError):
        mode_loop.detector_offset(errors, np.array([1, 1, 1, 1, 0, 0, 0, 1]))


def test_detector_delay_known_answer():
    refs = 1e-9 + 4e-9 * np.arange(6)
    t, ref = edges(refs, 26e-9)
    # the decision rises 70 ps after the second edge, falls 70 ps after the fourth and rises again after the fifth
    changes = refs[[1, 3, 4]] + 70e-12
    levels = np.clip((t[:, None] - changes) / 10e-12 + 0.5, 0, 1)
    early = 0.7 * (levels[:, 0] - levels[:, 1] + levels[:, 2])
    assert abs(mode_loop.detector_delay(t, ref, early, 0.7) - 70e-12) < 5e-15
    with pytest.raises(mode_loop.LoopError):
        mode_loop.detector_delay(t, ref, np.zeros_like(t), 0.7)


def test_detector_delay_takes_the_slower_decision_whatever_the_count():
    refs = 1e-9 + 4e-9 * np.arange(8)
    t, ref = edges(refs, 34e-9)
    for count in (4, 5):
        # rises 52 ps after its edge, falls 69 ps after the next, alternately
        changes = refs[1:1 + count] + np.where(np.arange(count) % 2 == 0, 52e-12, 69e-12)
        levels = np.clip((t[:, None] - changes) / 10e-12 + 0.5, 0, 1)
        early = 0.7 * np.sum(levels * np.where(np.arange(count) % 2 == 0, 1, -1), axis=1)
        assert abs(mode_loop.detector_delay(t, ref, early, 0.7) - 69e-12) < 5e-15


def test_refrx_delay_known_answer():
    t, ref = edges([1.02e-9 + 31e-12, 5.02e-9 + 31e-12], 8e-9)
    assert abs(mode_loop.refrx_delay(t, ref, 0.7) - 31e-12) < 5e-15
    t, late = edges([1.5e-9], 8e-9)
    with pytest.raises(mode_loop.LoopError):
        mode_loop.refrx_delay(t, late, 0.7)


def binary_bank(fines, bottom=261e-12, delays=(0.81, 1.65, 3.2, 6.6, 12.9)):
    delays = np.array(delays) * 1e-12
    return {(27, f): bottom - sum(d for bit, d in enumerate(delays) if f >> bit & 1) for f in fines}, delays


def test_fine_fit_recovers_the_bit_delays():
    table, delays = binary_bank(range(9, 17))
    got, residual = mode_loop.fine_fit(table, 261e-12)
    assert np.all(np.abs(got - delays) < 5e-15) and residual < 5e-15
    # codes 20 to 26 leave one combination of bits free, which the prior settles; the periods still fit
    table, _ = binary_bank(range(20, 27))
    got, residual = mode_loop.fine_fit(table, 261e-12)
    assert residual < 5e-15 and np.all(got > 0)
    with pytest.raises(mode_loop.LoopError):
        mode_loop.fine_fit(dict(list(table.items())[:4]), 261e-12)
    with pytest.raises(mode_loop.LoopError):
        mode_loop.fine_fit(table | {(28, 3): 240e-12}, 261e-12)


def test_band_lines_extend_the_fitted_bands():
    fit = {26: (280.0e-12, 255.0e-12), 27: (261.0e-12, 236.0e-12), 28: (242.0e-12, 217.0e-12)}
    lines = mode_loop.band_lines(fit)
    assert lines[27] == fit[27]
    assert abs(lines[30][0] - 204e-12) < 1e-15 and abs(lines[0][1] - 749e-12) < 1e-15
    with pytest.raises(mode_loop.LoopError):
        mode_loop.band_lines({26: (200e-12, 255e-12), 27: (261e-12, 236e-12)})


def model_output(errors, up, states=None):
    states = states or [(27, 11, 8821 + k) for k in range(len(errors))]
    return "".join(f"phase_{k:02d}_ps = {e:.4f}\nup_{k:02d} = {u}\nstate_{k:02d} = {' '.join(map(str, state))}\n"
                   for k, (e, u, state) in enumerate(zip(errors, up, states)))


def test_read_model_step():
    text = model_output([60.0, 47.1, 30.5], [1, 1, 0], [(27, 11, 8821), (27, 12, 8822), (28, 3, 8823)])
    errors, up, states = mode_loop.read_model_step(text, 3)
    assert np.all(np.abs(errors - np.array([60.0, 47.1, 30.5]) * 1e-12) < 1e-16) and list(up) == [1, 1, 0]
    assert states == [(27, 11, 8821), (27, 12, 8822), (28, 3, 8823)]
    for bad in (text.replace("47.1", "nan"), text.replace("47.1", "4x"), text + "phase_01_ps = 3\n",
                text.replace("up_02 = 0", "up_02 = 2"), text.replace("up_02 = 0", "up_02 = 0.5"),
                text.replace("= 28 3 8823", "= 28 3"), text.replace("= 28 3 8823", "= 28 3.5 8823"),
                text.replace("phase_01_ps = 47.1000", "phase_01_ps = 47.1 2")):
        with pytest.raises(mode_loop.LoopError):
            mode_loop.read_model_step(bad, 3)
    with pytest.raises(mode_loop.LoopError):
        mode_loop.read_model_step(text, 4)


def test_model_error_to_two_past_the_reversal():
    tran = np.array([60, 50, 38, 24, 8, -6, 4, 9, 20]) * 1e-12
    model = np.array([61, 48, 33, 27, 12, 2, -3, 12, 40]) * 1e-12
    tran_up = [1, 1, 1, 1, 1, 0, 1, 1]
    # reversal at compare 5, compared to 7 and not the ninth's 20 ps; the largest difference is 8 ps at compare 5,
    # either way round
    percent, cycles = mode_loop.model_error(tran, tran_up, model)
    assert cycles == 8 and abs(percent - 8 / 60 * 100) < 1e-9
    percent, cycles = mode_loop.model_error(model, tran_up, tran)
    assert cycles == 8 and abs(percent - 8 / 60 * 100) < 1e-9
    # the first compare counts too
    percent, _ = mode_loop.model_error(tran, tran_up, model + np.array([9] + [0] * 8) * 1e-12)
    assert abs(percent - 10 / 60 * 100) < 1e-9
    assert abs(mode_loop.model_error(tran, tran_up, model, -60e-12)[0] - 8 / 60 * 100) < 1e-9
    with pytest.raises(mode_loop.LoopError):
        mode_loop.model_error(tran, [1] * 8, model)
    with pytest.raises(mode_loop.LoopError):
        mode_loop.model_error(tran, tran_up, model[:7])


@pytest.mark.parametrize("start", [60e-12, -60e-12])
@pytest.mark.parametrize("drift", [0.0, 2e-12])
def test_model_error_fails_a_twin_with_a_fifth_of_gain_error(start, drift):
    tran, tran_up = bang_bang(start, drift=drift)
    assert mode_loop.model_error(tran, tran_up, bang_bang(start, drift=drift)[0], start)[0] < 1e-9
    for gain in (0.8, 1.2):
        percent, _ = mode_loop.model_error(tran, tran_up, bang_bang(start, gain, drift)[0], start)
        assert percent > 20


DIVIDER = {"fmax_ghz": 5.1, "high": 4, "high_16": 8, "release": (10e-12, 30e-12), "reset_high": False}


def twin_blocks(table, fit, **changes):
    values = dict(ends=fit, table=table, band=27, start=81e-12, divider_delay=92e-12, refrx=31e-12, pd_delay=70e-12,
                  offset=0.4e-12, divider=DIVIDER, latency=2.6, logic=(500e-12, 480e-12), replica_band=20)
    return mode_loop.TwinBlocks(**(values | changes))


def test_twin_parameters_run_the_model_step(tmp_path):
    table, _ = binary_bank(range(9, 17), bottom=258e-12)
    fit = {26: (277e-12, 252.2e-12), 27: (258e-12, 233.5e-12), 28: (239e-12, 214.2e-12)}
    table |= {(26, 31): 252.2e-12, (27, 0): 258e-12}
    values, residual = mode_loop.twin_parameters(twin_blocks(table, fit))
    assert residual < 5e-15
    assert values["dco_c27_f00_ps"] == pytest.approx(258.0, abs=1e-9)
    assert values["dco_c27_f31_ps"] == pytest.approx(233.5, abs=1e-9)
    assert values["dco_c27_f12_ps"] == pytest.approx(table[(27, 12)] * 1e12, abs=1e-9)
    assert "dco_c27_f00_ps" in values and "dco_c26_f31_ps" in values and "dco_c27_f17_ps" not in values
    # the divider's figures from its trials, the logic's two bounds and the latency from their decks, in order
    assert values["mmd_fmax_ghz"] == pytest.approx(5.1, abs=1e-9)
    assert (values["mmd_high_cycles"], values["mmd_high_cycles_16"], values["div16_high_cycles"]) == (4, 8, 8)
    assert values["mmd_release_ps"] == pytest.approx(30.0, abs=1e-9)
    assert values["logic_delay_ps"] == pytest.approx(500.0, abs=1e-9)
    assert values["logic_fall_delay_ps"] == pytest.approx(480.0, abs=1e-9)
    assert values["capture_latency_periods"] == pytest.approx(2.6, abs=1e-12)
    assert values["pd_offset_normal_ps"] == pytest.approx(0.4, abs=1e-9)
    assert values["refrx_delay_ps"] == pytest.approx(31.0, abs=1e-9)
    assert values["pd_delay_ps"] == pytest.approx(70.0, abs=1e-9)
    ctx = type("Context", (), {"dir": tmp_path})()
    errors, up, states = mode_loop.model_step(ctx, values, (27, 11, 5), 60e-12, 6, 9)
    assert abs(errors[0] - 60e-12) < 1e-15
    assert up[0] == 1 and errors.size == 6
    assert states[0] == (27, 11, (27 * 23 + 11) * 16 + 5)
    assert states[1][2] == states[0][2] + 1
    with pytest.raises(mode_loop.LoopError):
        mode_loop.model_step(ctx, values | {"pd_delay_ps": -1.0}, (27, 11, 5), 60e-12, 6, 9)
    with pytest.raises(mode_loop.LoopError):
        mode_loop.model_step(ctx, values, (27, 11, 16), 60e-12, 6, 9)


def test_crossing_step_is_the_first_faster_code_plus_the_margin():
    # band 27 runs 257.6 - 0.92 f ps and band 26 tops out at 248.23 ps: f = 11 is the first faster code
    fit = {26: (276.6e-12, 248.23e-12), 27: (257.6e-12, 257.6e-12 - 31 * 0.92e-12)}
    assert mode_loop.crossing_step(fit, [26, 27]) == 12
    # the larger of two crossings binds, in either order of size
    below = fit | {25: (300e-12, 272.5e-12)}
    assert mode_loop.crossing_step(below, [25, 26, 27]) == 12
    above = fit | {28: (246.63e-12, 246.63e-12 - 31 * 0.9e-12)}
    assert mode_loop.crossing_step(above, [26, 27, 28]) == 21
    with pytest.raises(mode_loop.LoopError):
        mode_loop.crossing_step({26: fit[26], 27: (280e-12, 249e-12)}, [26, 27])


def test_preset_code_prefers_the_band_that_holds_the_target_centrally():
    fit = {26: (276.6e-12, 248.23e-12), 27: (257.6e-12, 257.6e-12 - 31 * 0.92e-12)}
    # 250 ps: band 26 at f = 29, two from its top; band 27 at f = 8 where Step allows it
    assert mode_loop.preset_code(fit, [26, 27], 12, 250e-12)[:2] == (26, 29)
    assert mode_loop.preset_code(fit, [26, 27], 4, 250e-12)[:2] == (27, 8)
    # 253 ps: f = 26 in band 26 is five from its top, f = 5 in band 27 one above Step 4
    band, fine, period = mode_loop.preset_code(fit, [26, 27], 4, 253e-12)
    assert (band, fine) == (26, 26) and abs(period - (276.6e-12 - 26 * 28.37e-12 / 31)) < 1e-15
    # a target outside every range takes the nearest end
    assert mode_loop.preset_code(fit, [26, 27], 12, 200e-12)[:2] == (27, 31)


def test_settle_divider_sends_fb_early_by_the_cosimulation_delay():
    assert mode_loop.SETTLE_COSIM_DELAY == 22e-12
    assert abs(mode_loop.settle_divider_delay(91.65e-12) - 69.65e-12) < 1e-15
    with pytest.raises(mode_loop.LoopError):
        mode_loop.settle_divider_delay(mode_loop.SETTLE_COSIM_DELAY)
    with pytest.raises(mode_loop.LoopError):
        mode_loop.settle_divider_delay(10e-12)


def test_settle_deck_delay_exceeds_its_ceiling():
    deck = mode_loop.settle_deck(-20e-12, 7e-9, 400e-9, 0.7)
    tran = [line for line in deck.splitlines() if line.startswith(".tran")]
    assert tran == [f".tran 1p 4e-07 0 {mode_loop.SETTLE_CEILING:g}"]
    delay = float(deck.split(" delay=")[1].split()[0])
    assert delay == mode_loop.SETTLE_COSIM_DELAY > mode_loop.SETTLE_CEILING
    assert f"chgtol={mode_loop.SETTLE_CHGTOL:g}" in deck


def request_edges():
    rises = np.arange(0, 21) * 250e-12
    return rises, rises[:-1] + 125e-12


def test_request_latencies():
    rises, falls = request_edges()
    # a bit taken before a rising edge starts the round there, one taken after it waits for the falling edge
    found = mode_loop.request_latencies([1.01e-9, 2.51e-9], [[1.71e-9], [3.26e-9]], rises, falls, 0.5e-9)
    assert found == pytest.approx([(1.75e-9 - 1.01e-9) / 250e-12, (3.5e-9 - 2.51e-9) / 250e-12], abs=1e-6)
    # the ring's start and the run's end are left out
    found = mode_loop.request_latencies([0.2e-9, 1.01e-9, 4.5e-9], [[0.3e-9, 1.71e-9]], rises, falls, 0.5e-9)
    assert found == pytest.approx([2.96], abs=1e-6)


@pytest.mark.parametrize("requests, captured", [
    ([1.01e-9, 2.51e-9], [[1.71e-9]]),
    ([1.01e-9], []),
    ([0.2e-9], [[0.3e-9]]),
    ([2.51e-9, 1.01e-9], [[1.71e-9], [3.26e-9]]),
])
def test_request_latencies_refused(requests, captured):
    rises, falls = request_edges()
    with pytest.raises(mode_loop.LoopError):
        mode_loop.request_latencies(requests, captured, rises, falls, 0.5e-9)


def test_locked_period_pp_takes_the_periods_from_a_reference_period_before_the_first_compare():
    first = 10e-9
    periods = np.full(80, 250e-12)
    rises = 2e-9 + np.concatenate([[0.0], np.cumsum(periods)])
    # a 243 ps period ends before the window, and a 260 ps one lies inside it, ahead of the first compare
    rises[rises > 5.5e-9] -= 7e-12
    rises[rises > 7.2e-9] += 10e-12
    assert mode_loop.locked_period_pp(rises, first) == pytest.approx(10e-12, abs=1e-15)
    assert mode_loop.locked_period_pp(rises, first - 2.5e-9) == pytest.approx(17e-12, abs=1e-15)
    with pytest.raises(mode_loop.LoopError):
        mode_loop.locked_period_pp(rises[:30], first)


@pytest.mark.parametrize("first_period, later_period", [(259e-12, 247e-12), (241e-12, 253e-12)])
def test_locked_period_pp_counts_the_first_period_of_the_window(first_period, later_period):
    # the window opens at 6 ns, the first rise after it at 6.01 ns; a 230 ps period ends there and stays out
    periods = np.full(40, 250e-12)
    periods[15], periods[16], periods[-1] = 230e-12, first_period, later_period
    rises = 2.03e-9 + np.concatenate([[0.0], np.cumsum(periods)])
    assert abs(mode_loop.locked_period_pp(rises, 10e-9) - 12e-12) < 1e-15
    # a window that opens after the first period sees the later one alone
    assert abs(mode_loop.locked_period_pp(rises, rises[17] + 3.9e-9) - 3e-12) < 1e-15


def test_logic_delay_is_the_latest_after_a_falling_edge():
    falls = np.array([2e-9, 6e-9, 10e-9])
    assert mode_loop.logic_delay(falls, [2.025e-9, 6.03e-9]) == pytest.approx(30e-12, abs=1e-15)
    assert mode_loop.logic_delay(falls, [2.03e-9, 6.025e-9]) == pytest.approx(30e-12, abs=1e-15)
    for bad in ([], [1.9e-9], [3.5e-9], [6.03e-9, 12e-9]):
        with pytest.raises(mode_loop.LoopError):
            mode_loop.logic_delay(falls, bad)


@pytest.mark.parametrize("handed, band", [((27, 14), 27), ((27, 12), 27), ((27, 11), 27), ((26, 31), 27),
                                          ((26, 13), 26), ((27, 31), 28)])
def test_crossing_band_takes_the_nearest_crossing_word(handed, band):
    # crossing words at Step 12: band 26 at 532, band 27 at 552, band 28 at 572; (27, 11) is word 551, held in
    # band 27 below its crossing by the hysteresis
    assert mode_loop.crossing_band(handed, 12) == band


def test_dither_shift_moves_the_probe_error_by_the_start_code_drift():
    table = {(27, 15): 249.0e-12, (27, 12): 251.5e-12}
    shift = mode_loop.dither_shift(-100e-12, table, (27, 15), (27, 12))
    # 16 periods 2.5 ps longer put fb 40 ps later, and the shift leaves it 20 ps early
    assert abs(shift - (-100e-12 + 40e-12 + 20e-12)) < 1e-15
    assert mode_loop.dither_shift(-100e-12, table, (27, 12), (27, 15)) < shift


def test_dither_shift_needs_both_periods():
    with pytest.raises(mode_loop.LoopError):
        mode_loop.dither_shift(-100e-12, {(27, 15): 249.0e-12}, (27, 15), (27, 12))


def test_cycle_mean_takes_the_last_divider_cycle_with_its_reload_period():
    # alternating 249.0 and 249.2 ps with every sixteenth period 0.8 ps longer, then a slower code after the window
    periods = np.tile([249.0e-12, 249.2e-12], 20)
    periods[15::16] += 0.8e-12
    rises = 1e-9 + np.concatenate(([0.0], np.cumsum(periods)))
    end = rises[33] + 1e-12
    expected = (rises[33] - rises[17]) / 16
    assert abs(mode_loop.cycle_mean(rises, 0.0, end) - expected) < 1e-18
    assert abs(expected - (249.1e-12 + 0.8e-12 / 16)) < 1e-18
    slower = np.append(rises, rises[-1] + 260e-12 * np.arange(1, 4))
    assert abs(mode_loop.cycle_mean(slower, 0.0, end) - expected) < 1e-18
    with pytest.raises(mode_loop.LoopError):
        mode_loop.cycle_mean(rises, rises[20], rises[30])


def test_tail_schedule_holds_each_code_for_its_settling_and_a_divider_cycle():
    requests, windows, stop = mode_loop.tail_schedule([251e-12, 250e-12, 249e-12])
    assert abs(windows[0][1] - 7e-9) < 1e-18 and abs(windows[0][0] - (7e-9 - 17.5 * 251e-12)) < 1e-18
    assert [abs(r - w[1]) < 1e-18 for r, w in zip(requests, windows)] == [True, True]
    for request, (begin, end), guess in zip(requests, windows[1:], [250e-12, 249e-12]):
        assert abs(begin - (request + 1.5e-9)) < 1e-18 and abs(end - begin - 17.5 * guess) < 1e-18
    assert stop > windows[-1][1]


def test_the_twin_takes_nothing_from_the_transistor_run():
    # the builder takes one TwinBlocks and nothing else, and no field of it is a figure of the transistor run
    assert list(inspect.signature(mode_loop.twin_parameters).parameters) == ["blocks"]
    fields = {field.name for field in dataclasses.fields(mode_loop.TwinBlocks)}
    assert fields == {"ends", "table", "band", "start", "divider_delay", "refrx", "pd_delay", "offset", "divider",
                      "latency", "logic", "replica_band"}
    tran = {field.name for field in dataclasses.fields(mode_loop.TransistorRun)}
    assert not fields & (tran | {"request_delays", "logic_delay", "shortest", "decisions", "up", "words"})
    # the run builds it from the block decks' results and its own tables, after the run's figures are printed
    source = inspect.getsource(mode_loop.run)
    call = source[source.index("blocks = TwinBlocks("):]
    call = call[:call.index(")\n") + 1]
    for name in ("request_delays", "logic_delay_s", "shortest", "errors", "up", "counts"):
        assert re.search(rf"\b{name}\b", call) is None, name


def test_beside_prints_the_run_less_the_twin(capsys):
    table, _ = binary_bank(range(9, 17), bottom=258e-12)
    fit = {27: (258e-12, 233.5e-12)}
    blocks = twin_blocks(table, fit, latency=2.5, logic=(500e-12, 500e-12), offset=-1.0e-12)
    errors = np.array([60e-12, 45e-12, 30e-12, 15e-12, 0.5e-12, -12e-12, 2e-12])
    up = np.array([1, 1, 1, 1, 0, 1, 0])
    mode_loop.beside(errors, up, blocks, np.array([3.4, 3.2, 3.9]), 517e-12, 240e-12)
    out = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert out["tran_capture_latency_periods"] == "3.200"
    assert out["capture_latency_difference_periods"] == "0.700"
    assert out["logic_delay_difference_ps"] == "17.00"
    assert out["model_divider_limit_ps"] == f"{1e3 / 5.1:.2f}"
    assert out["divider_limit_margin_ps"] == f"{240 - 1e3 / 5.1:.2f}"
    # a lowering decision at 2 ps lies above a raising one at -12 ps, so the run bounds no offset
    assert out["tran_pd_offset_ps"] == "none"
    # nor where every decision raises
    mode_loop.beside(errors, np.ones(7, dtype=int), blocks, np.array([3.4]), 517e-12, 240e-12)
    out = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert out["tran_pd_offset_ps"] == "none"
    up = np.array([1, 1, 1, 1, 0, 0, 0])
    errors = np.array([60e-12, 45e-12, 30e-12, 15e-12, -2e-12, -12e-12, -6e-12])
    mode_loop.beside(errors, up, blocks, np.array([3.4]), 517e-12, 240e-12)
    out = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    # raising down to 15 ps, lowering up to -2 ps: the gap's middle is 6.5 ps, 7.5 ps above the twin's -1 ps
    assert out["tran_pd_offset_ps"] == "6.500"
    assert out["pd_offset_difference_ps"] == "7.500"
