import sys
import threading
import time
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import calibration  # noqa: E402
import dcorun  # noqa: E402
import spice  # noqa: E402


def decider(edge, wanted=True, log=None):
    def decide(codes):
        if log is not None:
            log.extend(codes)
        return {code: (code >= edge) == wanted for code in codes}
    return decide


@pytest.mark.parametrize("predicted", [0, 5, 12, 13, 20, 31, 32])
def test_boundary_finds_the_edge_from_any_prediction(predicted):
    code, known = calibration.boundary(decider(13), predicted, True, limit=40)
    assert code == 13


def test_boundary_falling_decision():
    # pass 2 wants the first code at which the replica no longer leads
    code, _ = calibration.boundary(decider(9, wanted=False), 9, False)
    assert code == 9


def test_boundary_at_prediction_takes_two_trials():
    log = []
    calibration.boundary(decider(13, log=log), 13, True)
    assert sorted(log) == [12, 13]


def test_boundary_no_change():
    assert calibration.boundary(decider(0), 3, True, limit=40)[0] is None
    assert calibration.boundary(decider(40), 28, True, limit=40)[0] is None


def test_boundary_limits_and_monotone():
    with pytest.raises(calibration.CalibrationError):
        calibration.boundary(decider(25), 2, True, limit=6)

    def wobbly(codes):
        return {code: code in (10, 12, 13) for code in codes}
    with pytest.raises(calibration.CalibrationError):
        calibration.boundary(wobbly, 11, True, limit=40)


def test_predict():
    periods = 250e-12 - np.arange(32) * 0.8e-12
    assert calibration.predict(periods, 240.1e-12) == 13
    assert calibration.predict(periods, 300e-12) == 0
    assert calibration.predict(periods, 100e-12) == 32
    stepped_back = periods.copy()
    stepped_back[16] += 1.5e-12
    assert calibration.predict(stepped_back, 237.5e-12) == 17
    with pytest.raises(calibration.CalibrationError):
        calibration.predict(periods[::-1], 240e-12)
    with pytest.raises(calibration.CalibrationError):
        calibration.predict(periods[:31], 240e-12)


def bank(weights_ps, top=250e-12):
    """A fine table from the period decrease of each bit in ps, bits adding."""
    return np.array([top - sum(w for i, w in enumerate(weights_ps) if f >> i & 1) * 1e-12 for f in range(32)])


def test_fine_weights_of_a_known_bank():
    weights = [1.0, 2.5, 4.0, 7.0, 16.5]  # 31 ps in all, so 1 ps is one LSB
    assert calibration.fine_weights(bank(weights)) == pytest.approx(weights, abs=1e-9)
    doubled = calibration.fine_weights(bank([2 * w for w in weights]))
    assert doubled == pytest.approx(weights, abs=1e-9)


@pytest.mark.parametrize("bit4, back_fs", [(14.5, 500.0), (15.5, -500.0)])
def test_step_back_at_the_major_carry(bit4, back_fs):
    # bits 0 to 3 give 15 ps, so the carry from 15 to 16 steps back by 15 - bit4
    periods = bank([1.0, 2.0, 4.0, 8.0, bit4])
    assert calibration.step_back(periods) * 1e15 == pytest.approx(back_fs, abs=1e-3)


@pytest.mark.parametrize("carry_back, bump, back_fs", [(0.3, 0.5, 500.0), (0.5, 0.3, 500.0), (0.3, 0.0, 300.0)])
def test_step_back_takes_the_larger_of_two(carry_back, bump, back_fs):
    # bits 0 to 2 give 7.3 ps, so bit 3 at 7.3 - carry_back steps back at 7 to 8; code 25 is then
    # raised so that 24 to 25 steps back by bump
    periods = bank([1.0, 2.0, 4.3, 7.3 - carry_back, 17.0])
    periods[25] += (1.0 + bump) * 1e-12
    assert calibration.step_back(periods) * 1e15 == pytest.approx(back_fs, abs=1e-3)


def test_fine_figures_fail_on_a_bad_table():
    good = bank([1.0, 2.0, 4.0, 8.0, 16.0])
    for bad in (good[:31], np.where(np.arange(32) == 9, np.nan, good), good[::-1], -good):
        with pytest.raises(calibration.CalibrationError):
            calibration.fine_weights(bad)
        with pytest.raises(calibration.CalibrationError):
            calibration.step_back(bad)


def test_crossings_sign():
    tops = 700e-12 - np.arange(32) * 18e-12
    steps = tops + 16e-12
    assert np.allclose(calibration.crossings(tops, steps), 2e-12, rtol=0, atol=1e-15)
    assert np.allclose(calibration.crossings(tops, tops + 20e-12), -2e-12, rtol=0, atol=1e-15)
    with pytest.raises(calibration.CalibrationError):
        calibration.crossings(tops[:31], steps)


def test_crossings_pair_each_band_top_with_the_next_band_at_step():
    # coarse steps of 18.1 to 24.1 ps, and T(c, Step) 16 ps plus 0.05 ps a band above T(c, 31)
    band = np.arange(32)
    tops = 700e-12 - 18e-12 * band - 0.1e-12 * band ** 2
    steps = tops + 16e-12 + 0.05e-12 * band
    decrease = calibration.crossings(tops, steps)
    assert decrease.shape == (31,)
    assert abs(decrease[0] - 2.05e-12) < 1e-15
    assert abs(decrease[30] - 6.55e-12) < 1e-15


def test_read_decision():
    t = np.linspace(0, 5e-9, 5001)
    fb = np.where(t > calibration.RELEASE + 3.0e-9, 0.7, 0.0)
    rep = np.where(t > calibration.RELEASE + 2.9e-9, 0.7, 0.0)
    high, low = np.full_like(t, 0.7), np.zeros_like(t)
    leads, t_fb, t_rep = calibration.read_decision(t, fb, rep, high, low, 0.7)
    assert leads and t_fb > t_rep
    leads, _, _ = calibration.read_decision(t, fb, rep, low, high, 0.7)
    assert not leads
    with pytest.raises(calibration.CalibrationError):
        calibration.read_decision(t, fb, rep, np.full_like(t, 0.35), low, 0.7)
    long = np.linspace(0, 10e-9, 10001)
    late = np.where(long > calibration.RELEASE + 7.8e-9, 0.7, 0.0)
    with pytest.raises(calibration.CalibrationError):
        calibration.read_decision(long, late, late, np.full_like(long, 0.7), np.zeros_like(long), 0.7)
    with pytest.raises(calibration.CalibrationError):
        calibration.read_decision(t, np.zeros_like(t), rep, high, low, 0.7)


@pytest.mark.parametrize("first, second", [(3.0e-9, 2.9e-9), (2.9e-9, 3.0e-9)])
def test_read_decision_skips_the_power_up_edge(first, second):
    # both dividers' outputs rise from zero at 5 ps, fall in the count and rise on the compared edge
    t = np.linspace(0, 5e-9, 5001)
    release = calibration.RELEASE

    def divider(edge):
        return np.where((t > 5e-12) & (t < release + 1.5e-9), 0.7, 0.0) + np.where(t > release + edge, 0.7, 0.0)

    high, low = np.full_like(t, 0.7), np.zeros_like(t)
    leads, t_fb, t_rep = calibration.read_decision(t, divider(first), divider(second), high, low, 0.7)
    assert abs(t_fb - first) < 1.5e-12 and abs(t_rep - second) < 1.5e-12
    with pytest.raises(calibration.CalibrationError, match="after release"):
        stuck = np.where(t > 5e-12, 0.7, 0.0)
        calibration.read_decision(t, stuck, divider(second), high, low, 0.7)


def test_replica_band_is_read_from_the_logic(tmp_path):
    assert 0 <= calibration.replica_band() <= 30
    bad = tmp_path / "x.sv"
    bad.write_text("parameter logic [4:0] OTHER = 5'd3;\n")
    with pytest.raises(calibration.CalibrationError):
        calibration.replica_band(bad)


def test_calibrate_two_passes_cancel_a_detector_offset(monkeypatch):
    fine = np.arange(32) * 0.8e-12
    main_top = 262e-12
    main_next = 270e-12 - fine
    replica = 268.5e-12 - fine
    offset = 1.3e-12  # the replica reads as leading by this much more than its period says

    def fake_trials(ctx, label, trials, stop):
        out = {}
        for code, ((band, main_fine), rep_fine) in trials.items():
            main_period = main_top if band == 20 else main_next[main_fine]
            out[code] = (16 * (main_period - replica[rep_fine]) + 16 * offset > 0, 4e-9, 4e-9)
        return out

    monkeypatch.setattr(calibration, "run_trials", fake_trials)
    x, y, step, record = calibration.calibrate(None, 20, main_top, main_next, replica)
    # pass 1: the replica reads as leading once 262 - (268.5 - 0.8 x) + 1.3 > 0, from x = 7
    assert x == 7
    assert main_next[y] - replica[x] + offset <= 0 < main_next[y - 1] - replica[x] + offset
    assert step == y + 1
    assert {entry[0] for entry in record} == {1, 2}


def test_calibrate_fails_when_the_replica_leads_at_zero(monkeypatch):
    monkeypatch.setattr(calibration, "run_trials", lambda ctx, label, trials, stop: {c: (True, 4e-9, 4e-9) for c in trials})
    fine = np.arange(32) * 0.8e-12
    assert calibration.calibrate(None, 20, 262e-12, 270e-12 - fine, 250e-12 - fine)[0] is None


def test_replica_netlist_holds_band_k_plus_one():
    # the main line keeps a pre cell and a head in every band, and band c adds 31 - c cells
    text = (calibration.ROOT / "circuits/dco_replica.sp").read_text()
    cells = len([line for line in text.splitlines() if line.startswith("X") and line.split()[-1] == "dco_coarse_cell"])
    main = (calibration.ROOT / "circuits/dco.sp").read_text()
    line_cells = len([line for line in main.splitlines() if line.startswith("Xcell")])
    assert line_cells == 31
    assert cells - 2 == 31 - (calibration.replica_band() + 1)


def test_trial_deck_starts_from_zero_at_the_bench_step():
    deck = calibration.trial_deck((30, 31), 7, 5e-9).splitlines()
    tran = [line.split() for line in deck if line.startswith(".tran")]
    assert len(tran) == 1
    assert tran[0][3] == "uic"
    assert abs(float(tran[0][1]) - dcorun.CEILING) < 1e-18
    assert abs(float(tran[0][2]) - 5e-9) < 1e-18
    assert not any("optran" in line for line in deck)


@pytest.mark.parametrize("periods", [[172e-12, 170e-12, 171e-12], [170e-12, 171e-12, 172e-12]])
def test_trial_stop_follows_the_longest_period(periods):
    stop = calibration.trial_stop(periods)
    assert abs(stop - (0.6e-9 + 16 * 1.03 * 172e-12 + 0.35e-9)) < 1e-15
    # room for the decision after the sixteenth period of the slower oscillator
    assert stop - (calibration.RELEASE + 16 * 172e-12) > 0.3e-9


class Stop(Exception):
    pass


def linear_table(top=172e-12, coarse=19e-12, fine_range=28e-12):
    return {(c, f): top + (31 - c) * coarse + (31 - f) / 31 * fine_range for c in range(32) for f in (0, 31)}


@pytest.mark.parametrize("workers", [1, 2, 3])
def test_tables_before_calibration_keep_to_the_workers(monkeypatch, workers):
    lock, running, peak = threading.Lock(), [0], [0]

    def fake_periods(ctx, name, codes, replica=False, band=None, light=False, bounds=None, step=None):
        with lock:
            running[0] += 1
            peak[0] = max(peak[0], running[0])
        time.sleep(0.05)
        with lock:
            running[0] -= 1
        return 250e-12 - np.array([code if replica else code[1] for code in codes]) * 0.8e-12

    def stop(*args):
        raise Stop

    monkeypatch.setattr(dcorun, "periods", fake_periods)
    monkeypatch.setattr(calibration, "replica_periods",
                        lambda ctx, name, fines, band, bounds, step: fake_periods(ctx, name, fines, True, band))
    monkeypatch.setattr(calibration, "calibrate", stop)
    ctx = spice.Context(Path("header.spice"), Path("cells.spice"), Path("run"), "tt", 0.7, 25.0, workers, {})
    with pytest.raises(Stop):
        calibration.crossing_figures(ctx, linear_table())
    assert peak[0] == workers


def test_crossings_simulate_each_code_once_at_the_bench_step(monkeypatch, capsys):
    table, above, asked = linear_table(), calibration.replica_band() + 1, []

    def fake_periods(ctx, name, codes, replica=False, band=None, light=False, bounds=None, step=None):
        asked.append((name, replica, list(codes), list(bounds), step))
        if replica:
            return np.array([table[(above, 0)] - 0.9e-12 * f - 0.5e-12 for f in codes])
        # band K+1 a little shorter than the table's straight line, so that its own periods are read
        return np.array([table[(c, 0)] - 0.9e-12 * f - (0.25e-12 if c == above else 0.0) for c, f in codes])

    monkeypatch.setattr(dcorun, "periods", fake_periods)
    monkeypatch.setattr(calibration, "replica_periods",
                        lambda ctx, name, fines, band, bounds, step:
                        fake_periods(ctx, name, fines, True, band, bounds=bounds, step=step))
    monkeypatch.setattr(calibration, "calibrate", lambda ctx, k, top, main_next, replica: (10, 11, 12, []))
    ctx = spice.Context(Path("header.spice"), Path("cells.spice"), Path("run"), "tt", 0.7, 25.0, 2, {})
    decrease, step = calibration.crossing_figures(ctx, table)
    assert step == 12

    main = [code for name, replica, codes, _, _ in asked if name.startswith("main_next") and not replica
            for code in codes]
    at_step = [code for name, replica, codes, _, _ in asked if name.startswith("at_step") for code in codes]
    assert sorted(main) == [(above, f) for f in range(1, 31)]
    assert sorted(at_step) == [(c, 12) for c in range(1, 32) if c != above]
    assert all(abs(step - dcorun.CEILING) < 1e-18 for *_, step in asked)
    # each bound on the straight line of its band, 3% over
    for name, replica, codes, bounds, _ in asked:
        for code, bound in zip(codes, bounds):
            band, fine = (above, code) if replica else code
            line = 172e-12 + (31 - band) * 19e-12 + (31 - fine) / 31 * 28e-12
            assert abs(bound - 1.03 * line) < 1e-17

    # T(K + 1, 12) from main_next, 0.25 ps shorter, and the others from at_step
    assert abs(decrease[above - 1] - 2.05e-12) < 1e-15
    assert abs(decrease[4] - 1.80e-12) < 1e-15
    printed = capsys.readouterr().out
    assert "replica_delta_f0_f15_f31_ps = -0.500 -0.250 -0.400" in printed

    # the largest crossing is K to K + 1, whose Step + 1 comes from main_next; the smallest the first at 1.80 ps
    neighbours = [code for name, _, codes, _, _ in asked if name.startswith("step_neighbours") for code in codes]
    assert neighbours == [(1, 11)]
    assert f"crossing_step_up_codes = {above - 1} 31 {above} 13" in printed
    assert "crossing_max_step_up_ps = 2.950" in printed
    assert "crossing_step_down_codes = 0 31 1 11" in printed
    assert "crossing_min_step_down_ps = 0.900" in printed


@pytest.mark.parametrize("decrease, up, down", [
    ([2.0] * 10 + [3.5] + [2.0] * 9 + [1.1] + [2.0] * 10, (11, 13), (21, 11)),
    ([2.0] * 10 + [1.1] + [2.0] * 9 + [3.5] + [2.0] * 10, (21, 13), (11, 11)),
])
def test_neighbour_codes_take_the_largest_up_and_the_smallest_down(decrease, up, down):
    picks = calibration.neighbour_codes(np.array(decrease) * 1e-12, 12)
    assert picks == {"up": up, "down": down}


def test_neighbour_codes_leave_out_a_step_outside_the_fine_code():
    decrease = np.linspace(1e-12, 3e-12, 31)
    assert calibration.neighbour_codes(decrease, 31) == {"down": (1, 30)}
    assert calibration.neighbour_codes(decrease, 0) == {"up": (31, 1)}


@pytest.mark.parametrize("decrease, step", [
    (np.full(30, 2e-12), 12), (np.append(np.full(30, 2e-12), np.nan), 12), (np.full(31, 2e-12), 32),
    (np.full(31, 2e-12), -1),
])
def test_neighbour_codes_fail_on_a_bad_input(decrease, step):
    with pytest.raises(calibration.CalibrationError):
        calibration.neighbour_codes(decrease, step)


def divider_wave(t, rises, width=1.3e-9, ramp=4e-12):
    """A divider output that rises at each time and falls width later, crossing half of 0.7 V exactly there."""
    points = [(0.0, 0.0)]
    for rise in rises:
        points += [(rise - ramp / 2, 0.0), (rise + ramp / 2, 0.7), (rise + width - ramp / 2, 0.7),
                   (rise + width + ramp / 2, 0.0)]
    times, levels = zip(*points)
    return np.interp(t, times, levels)


def decided(t):
    return np.full_like(t, 0.7), np.zeros_like(t)


@pytest.mark.parametrize("fb, rep", [(2.953e-9, 3.021e-9), (3.021e-9, 2.953e-9)])
def test_read_decision_times_the_first_edges_after_release(fb, rep):
    # both dividers count on after the compared edge, 16 periods of about 170 ps later
    t = np.linspace(0, 10e-9, 20001)
    release = calibration.RELEASE
    fb_wave = divider_wave(t, [release + fb, release + fb + 2.72e-9, release + fb + 5.44e-9])
    rep_wave = divider_wave(t, [release + rep, release + rep + 2.75e-9, release + rep + 5.5e-9])
    leads, t_fb, t_rep = calibration.read_decision(t, fb_wave, rep_wave, *decided(t), 0.7)
    assert leads
    assert abs(t_fb - fb) < 1e-15 and abs(t_rep - rep) < 1e-15


@pytest.mark.parametrize("late", ["fb", "rep"])
def test_read_decision_fails_when_either_compared_edge_is_late(late):
    # the logic reads on the second reference edge, 8 ns after release, and needs the later edge by 7.5 ns
    t = np.linspace(0, 10e-9, 20001)
    release = calibration.RELEASE
    on_time = divider_wave(t, [release + 3.0e-9])
    waves = {"fb": on_time, "rep": on_time}
    waves[late] = divider_wave(t, [release + 7.6e-9])
    with pytest.raises(calibration.CalibrationError, match="too late"):
        calibration.read_decision(t, waves["fb"], waves["rep"], *decided(t), 0.7)
    waves[late] = divider_wave(t, [release + 7.4e-9])
    calibration.read_decision(t, waves["fb"], waves["rep"], *decided(t), 0.7)


@pytest.mark.parametrize("late", ["fb", "rep"])
def test_read_decision_waits_for_the_later_edge_to_settle(late):
    # the run stops 0.2 ns after the later compared edge, short of the 0.3 ns the detector needs
    release = calibration.RELEASE
    t = np.linspace(0, release + 4.5e-9, 10201)
    on_time = divider_wave(t, [release + 3.0e-9])
    waves = {"fb": on_time, "rep": on_time}
    waves[late] = divider_wave(t, [release + 4.3e-9])
    with pytest.raises(calibration.CalibrationError, match="ended before"):
        calibration.read_decision(t, waves["fb"], waves["rep"], *decided(t), 0.7)
    waves[late] = divider_wave(t, [release + 4.1e-9])
    calibration.read_decision(t, waves["fb"], waves["rep"], *decided(t), 0.7)


def test_crossing_step_takes_both_quantisations():
    fine = np.arange(32) * 1e-12
    # T(K, 31) = 200.2 ps, band K+1 runs 210 - f ps and the replica 0.4 ps faster: the replica passes T(K, 31) at
    # x = 10 (199.6 ps), band K+1 comes down to that at y = 11 (199.0 ps), so Step is 12. The first code of band K+1
    # no slower than T(K, 31) is 10 (200.0 ps), one Step lower.
    assert calibration.crossing_step(200.2e-12, 210e-12 - fine, 209.6e-12 - fine) == (10, 11, 12)
    # a replica 0.3 ps slower than band K+1 passes at x = 11 (199.3 ps), and y = 11 (199.0 ps)
    assert calibration.crossing_step(200.2e-12, 210e-12 - fine, 210.3e-12 - fine) == (11, 11, 12)
    # the two tables swapped: x = 10 (200.0 ps) and y = 10 (199.6 ps)
    assert calibration.crossing_step(200.2e-12, 209.6e-12 - fine, 210e-12 - fine) == (10, 10, 11)
    # a replica equal to band K+1 leaves one quantisation
    assert calibration.crossing_step(200.2e-12, 210e-12 - fine, 210e-12 - fine) == (10, 10, 11)
    assert calibration.crossing_step(200.2e-12, 210e-12 - fine, 209.6e-12 - fine, margin=2) == (10, 11, 13)


def test_crossing_step_on_a_binary_bank():
    # ends and fine weights of the model bench at tt: T(30, 31) = 178.242 ps, band 31 from 188.773 to 159.873 ps
    # and the replica from 188.170 to 159.326 ps. The replica passes at x = 11 (178.586 ps at 10, 177.539 ps at
    # 11), band 31 comes down to 177.539 ps at y = 13 (177.656 ps at 12, 176.607 ps at 13), so Step is 14. The
    # first code of band 31 no slower than T(30, 31) is 11 (178.121 ps, 179.170 ps at 10), which gives 12
    weights = np.array([1.20641, 2.50971, 4.2515, 8.53532, 16.7372])
    on = np.array([sum(weights[bit] for bit in range(5) if f >> bit & 1) for f in range(32)]) / weights.sum()
    main_next = (188.773 - (188.773 - 159.873) * on) * 1e-12
    replica = (188.170 - (188.170 - 159.326) * on) * 1e-12
    assert calibration.crossing_step(178.242e-12, main_next, replica) == (11, 13, 14)
    assert int(np.nonzero(main_next <= 178.242e-12)[0][0]) == 11


def test_crossing_step_holds_step_at_31():
    fine = np.arange(32) * 1e-12
    # x = 30 (179.6 ps) and y = 31 (179.0 ps)
    assert calibration.crossing_step(180.2e-12, 210e-12 - fine, 209.6e-12 - fine) == (30, 31, 31)


@pytest.mark.parametrize("top, main_offset, why", [
    (215e-12, 210e-12, "do not overlap"),
    (170e-12, 210e-12, "never comes down to T"),
    (200.2e-12, 195e-12, "from code 0"),
    (200.2e-12, 240e-12, "never comes down to the replica"),
])
def test_crossing_step_fails_where_calibration_fails(top, main_offset, why):
    fine = np.arange(32) * 1e-12
    with pytest.raises(calibration.CalibrationError, match=why):
        calibration.crossing_step(top, main_offset - fine, 209.6e-12 - fine)


@pytest.mark.parametrize("main, replica", [
    (None, np.full(32, 200e-12)),
    (np.full(31, 200e-12), np.full(32, 200e-12)),
    (np.full(32, 200e-12), np.append(np.full(31, 200e-12), np.nan)),
    (["200p"] * 32, np.full(32, 200e-12)),
    (np.full(32, 200e-12), -np.full(32, 200e-12)),
])
def test_crossing_step_fails_on_a_garbled_table(main, replica):
    with pytest.raises(calibration.CalibrationError):
        calibration.crossing_step(201e-12, main, replica)
    with pytest.raises(calibration.CalibrationError):
        calibration.crossing_step(201e-12, replica, main)


def test_crossing_step_fails_on_a_bad_top_or_margin():
    fine = np.arange(32) * 1e-12
    for top in (np.nan, -200e-12):
        with pytest.raises(calibration.CalibrationError):
            calibration.crossing_step(top, 210e-12 - fine, 209.6e-12 - fine)
    with pytest.raises(calibration.CalibrationError):
        calibration.crossing_step(200.2e-12, 210e-12 - fine, 209.6e-12 - fine, margin=32)


@pytest.mark.parametrize("workers", [1, 2])
def test_bench_step_from_its_own_decks(monkeypatch, workers):
    # T(30, 31) = 172 ps, band 31 runs 177.8 - 0.8 f ps and the replica 177.76 - 0.8 f ps: x = 8 (171.36 ps), y = 9
    # (170.6 ps; 171.4 ps at 8), so Step is 10
    lock, running, peak, asked = threading.Lock(), [0], [0], {}

    def fake_periods(ctx, name, codes, replica=False, band=None, light=False, bounds=None, step=None):
        with lock:
            running[0] += 1
            peak[0] = max(peak[0], running[0])
        time.sleep(0.05)
        with lock:
            running[0] -= 1
        asked[name] = (list(codes), list(bounds), step)
        if replica:
            return np.array([177.76e-12 - 0.8e-12 * fine for fine in codes])
        return np.array([172e-12 if band == 30 else 177.8e-12 - 0.8e-12 * fine for band, fine in codes])

    monkeypatch.setattr(dcorun, "periods", fake_periods)
    monkeypatch.setattr(calibration, "replica_periods",
                        lambda ctx, name, fines, band, bounds, step: fake_periods(ctx, name, fines, True, band,
                                                                                  bounds=bounds, step=step))
    ctx = spice.Context(Path("header.spice"), Path("cells.spice"), Path("run"), "tt", 0.7, 25.0, workers, {})
    assert calibration.bench_step(ctx, 30) == (8, 9, 10)
    assert peak[0] == workers
    codes, bounds, step = asked["step_main"]
    assert codes == [(30, 31)] + [(31, fine) for fine in (0, 1, 2, 4, 8, 16, 31)]
    assert step == dcorun.CEILING and asked["step_replica"][2] == dcorun.CEILING
    assert asked["step_replica"][0] == [0, 31]
    # every window holds the estimated period with its margin
    assert all(bound > dcorun.estimate_period(c, f, "tt") for (c, f), bound in zip(codes, bounds))


def test_weighted_table_known_answer_and_refusals():
    table = calibration.weighted_table(180e-12, 149e-12, [1, 2, 4, 8, 16])
    assert abs(table[9] - 171e-12) < 0.001e-15
    # a heavy top bit moves code 16 by its share and code 15 by the rest
    heavy = calibration.weighted_table(180e-12, 149e-12, [1, 2, 4, 8, 18])
    assert abs(heavy[16] - (180e-12 - 31e-12 * 18 / 33)) < 0.001e-15
    assert abs(heavy[15] - (180e-12 - 31e-12 * 15 / 33)) < 0.001e-15
    for weights in ([1, 2, 4, 8], [1, 2, 4, 8, 0], [1, 2, np.nan, 8, 16]):
        with pytest.raises(calibration.CalibrationError):
            calibration.weighted_table(180e-12, 149e-12, weights)
