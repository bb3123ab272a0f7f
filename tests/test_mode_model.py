import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import mode_model  # noqa: E402

FS = 1e-15
VDD = 0.7
CASES = Path(__file__).resolve().parent / "cases"


def square(edges, t_end, step=0.5e-12, ramp=4e-12, start_high=False):
    """A wave that toggles at each time in edges, with linear ramps centred on each time."""
    t = np.arange(0, t_end, step)
    v = np.full_like(t, VDD if start_high else 0.0)
    level = VDD if start_high else 0.0
    for time in edges:
        target = VDD - level
        part = np.clip((t - time + ramp / 2) / ramp, 0, 1)
        v = np.where(t >= time - ramp / 2, level + (target - level) * part, v)
        level = target
    return t, v


def test_line_fit_known_answer():
    slope, intercept = mode_model.line_fit([13, 27, 31], [500e-12, 250e-12, 250e-12 - 4 * 250e-12 / 14])
    assert abs(slope + 250e-12 / 14) < 0.001 * FS
    assert abs(intercept - (500e-12 + 13 * 250e-12 / 14)) < 0.001 * FS
    # the bands in either order give the same line
    assert mode_model.line_fit([27, 13], [250e-12, 500e-12]) == pytest.approx((slope, intercept), abs=0.001 * FS)
    with pytest.raises(mode_model.ModelError):
        mode_model.line_fit([13, 27], [250e-12, 500e-12])
    with pytest.raises(mode_model.ModelError):
        mode_model.line_fit([13, 13], [500e-12, 490e-12])
    with pytest.raises(mode_model.ModelError):
        mode_model.line_fit([13, 27], [500e-12, np.nan])


def test_band_ends_interpolates_and_extends():
    measured = {13: 500e-12, 16: 443e-12, 27: 250e-12}
    ends = mode_model.band_ends(measured)
    assert ends.shape == (32,)
    for band, period in measured.items():
        assert abs(ends[band] - period) < 0.001 * FS
    assert abs(ends[14] - 481e-12) < 0.001 * FS
    assert abs(ends[20] - (443e-12 - 4 / 11 * 193e-12)) < 0.001 * FS
    slope, intercept = mode_model.line_fit(list(measured), list(measured.values()))
    assert abs(ends[0] - intercept) < 0.001 * FS
    assert abs(ends[31] - (intercept + 31 * slope)) < 0.001 * FS
    with pytest.raises(mode_model.ModelError):
        mode_model.band_ends({13: 500e-12})
    with pytest.raises(mode_model.ModelError):
        mode_model.band_ends({13: 500e-12, 16: 443e-12, 20: 450e-12, 27: 250e-12})
    with pytest.raises(mode_model.ModelError):
        mode_model.band_ends({0: 100e-12, 1: 90e-12})


def test_lock_bands_known_answer():
    # T(c, 31) = 165 + 18.4 (31 - c) ps: T(26, 31) = 257.0 and T(27, 31) = 238.6 ps
    tops = (165 + 18.4 * (31 - np.arange(32))) * 1e-12
    assert mode_model.lock_bands(tops, [250e-12, 257e-12, 256.9e-12, 800e-12]) == {
        250e-12: 27, 257e-12: 26, 256.9e-12: 27, 800e-12: 0}
    with pytest.raises(mode_model.ModelError):
        mode_model.lock_bands(tops, [100e-12])
    with pytest.raises(mode_model.ModelError):
        mode_model.lock_bands(tops[::-1], [250e-12])
    with pytest.raises(mode_model.ModelError):
        mode_model.lock_bands(tops[:31], [250e-12])


def test_fine_weights_known_answer():
    lsb = 0.9e-12
    steps = {0: 0.95, 1: 2.1, 2: 3.9, 3: 7.6, 4: 16.2}
    periods = {0: 270e-12, 31: 270e-12 - 31 * lsb}
    periods |= {1 << bit: 270e-12 - steps[bit] * lsb for bit in range(5)}
    weights, short = mode_model.fine_weights(periods)
    assert weights == pytest.approx([steps[bit] for bit in range(5)], abs=1e-9)
    assert abs(short - (31 - sum(steps.values())) * lsb) < 0.001 * FS
    # the codes of bits 0 and 1 swapped give swapped weights
    swapped = periods | {1: periods[2], 2: periods[1]}
    assert mode_model.fine_weights(swapped)[0][:2] == pytest.approx([2.1, 0.95], abs=1e-9)
    with pytest.raises(mode_model.ModelError):
        mode_model.fine_weights({code: value for code, value in periods.items() if code != 8})
    with pytest.raises(mode_model.ModelError):
        mode_model.fine_weights(periods | {4: 270.1e-12})
    with pytest.raises(mode_model.ModelError):
        mode_model.fine_weights(periods | {31: 271e-12})


def test_table_plan_orders_bands_and_keeps_fine_codes():
    def bound(code):
        return (165 + 18.4 * (31 - code[0]) + 0.8 * (31 - code[1])) * 1e-12

    plans = mode_model.table_plan([13, 16, 27], 27, bound, 2)
    assert len(plans) == 2
    codes = [code for plan in plans for code, _, _ in plan]
    assert sorted(codes) == sorted([(13, 0), (13, 31), (16, 0), (16, 31)] + [(27, f) for f in mode_model.WEIGHT_CODES])
    for plan in plans:
        bands = [code[0] for code, _, _ in plan]
        assert bands == sorted(bands)
        for (before, _, _), (after, _, _) in zip(plan, plan[1:]):
            assert before[0] == after[0] or before[1] == after[1]
        for code, bound_value, count in plan:
            assert bound_value == bound(code)
            assert count == (mode_model.WEIGHT_PERIODS if code[0] == 27 else 1)
    # the weight band alone outweighs the other two
    assert {code[0] for code, _, _ in plans[0]} == {27} or {code[0] for code, _, _ in plans[1]} == {27}
    assert len(mode_model.table_plan([13, 27], 27, bound, 1)) == 1


def test_seed_steps_and_spread():
    text = "step_seed_01 = 13\nstep_seed_02 = 12\nstep_seed_03 = 13\nstep_seed_failures = 0\n"
    steps, failed = mode_model.seed_steps(text, 3)
    assert steps == {1: 13, 2: 12, 3: 13} and failed == []
    assert mode_model.step_spread(steps) == ("12:1 13:2", 1)
    # the same Steps in the other order
    assert mode_model.step_spread({1: 12, 2: 13, 3: 13}) == ("12:1 13:2", 1)
    assert mode_model.step_spread({1: 11, 2: 14}) == ("11:1 14:1", 3)
    assert mode_model.step_spread({k: 12 for k in range(1, 33)}) == ("12:32", 0)
    steps, failed = mode_model.seed_steps(text.replace("= 12", "= failed"), 3)
    assert steps == {1: 13, 3: 13} and failed == [2]
    for bad in (text.replace("step_seed_03 = 13\n", ""), text + "step_seed_02 = 12\n",
                text.replace("= 12", "= 12.5"), text.replace("= 12", "= 12ps"), text.replace("= 12", "= 40")):
        with pytest.raises(mode_model.ModelError):
            mode_model.seed_steps(bad, 3)
    with pytest.raises(mode_model.ModelError):
        mode_model.step_spread({})


def test_window_periods_takes_each_windows_last_period():
    first = 1e-9 + 250e-12 * np.arange(8)
    second = first[-1] + 260e-12 * np.arange(1, 8)
    rises = np.concatenate((first, second))
    begins, windows = [0.9e-9, first[-1] + 10e-12], [first[-1] + 10e-12 - 0.9e-9, 2e-9]
    periods = mode_model.window_periods(rises, begins, windows)
    assert abs(periods[0] - 250e-12) < FS
    assert abs(periods[1] - 260e-12) < FS
    with pytest.raises(mode_model.ModelError):
        mode_model.window_periods(rises, [5e-9], [0.2e-9])


def test_edge_slope_and_sampling_noise():
    t, v = square([100e-12], 300e-12, step=0.25e-12, ramp=20e-12)
    slope = mode_model.edge_slope(t, v, [100e-12], VDD / 2)
    assert slope[0] == pytest.approx(VDD / 20e-12, rel=1e-6)
    with pytest.raises(mode_model.ModelError):
        mode_model.edge_slope(t, VDD - v, [100e-12], VDD / 2)
    # kT/C at 27 C on 0.5 fF is 2.878 mV; over 35 mV/ps that is 82.2 fs
    noise = mode_model.sampling_noise(35e-3 / 1e-12, 0.5e-15, 26.85)
    assert abs(noise - 2.8776e-3 / 35e-3 * 1e-12) < 0.05 * FS
    with pytest.raises(mode_model.ModelError):
        mode_model.sampling_noise(0, 0.5e-15, 25)


def test_ring_jitter_known_answer():
    # 8/3 x kT/P x Vdd/Vchar x T at 300 K, 1 mW, 0.7 V (Vchar 0.1 V) and 250 ps: 0.1390 ps
    jitter = mode_model.ring_jitter(1e-3, 250e-12, 0.7, 26.85)
    kt = 1.380649e-23 * 300
    want = np.sqrt(8 / 3 * kt / 1e-3 * 0.7 / 0.1 * 250e-12)
    assert abs(jitter - want) < 0.01 * FS
    assert abs(want - 0.13903e-12) < 1 * FS
    # four times the power halves it
    assert abs(mode_model.ring_jitter(4e-3, 250e-12, 0.7, 26.85) - want / 2) < 0.01 * FS
    with pytest.raises(mode_model.ModelError):
        mode_model.ring_jitter(0, 250e-12, 0.7, 25)
    with pytest.raises(mode_model.ModelError):
        mode_model.ring_jitter(1e-3, 250e-12, 0.45, 25)


def test_release_window_known_answer():
    period = 100e-12
    # leads of 60 and 30 ps counted their first edge, 10 ps lost it, 0 ps lost one
    low, high = mode_model.release_window([60e-12, 30e-12, 10e-12, 0.0], [0, 0, 1, 1], period)
    assert abs(low - 10e-12) < FS and abs(high - 30e-12) < FS
    # the same trials in the other order
    low2, high2 = mode_model.release_window([0.0, 10e-12, 30e-12, 60e-12], [1, 1, 0, 0], period)
    assert (low2, high2) == (low, high)
    # two lost edges put the release beyond a whole period
    low, high = mode_model.release_window([20e-12], [2], period)
    assert abs(low - 120e-12) < FS and abs(high - 220e-12) < FS
    with pytest.raises(mode_model.ModelError):
        mode_model.release_window([60e-12, 10e-12], [1, 0], period)
    # a trial that counted short raced its first edge, which lies in the bracket of the others
    assert mode_model.release_window([60e-12, 30e-12, 20e-12, 10e-12, 0.0], [0, 0, -3, 1, 1], period) == (low2, high2)
    for race in (40e-12, 5e-12):
        with pytest.raises(mode_model.ModelError):
            mode_model.release_window([60e-12, 30e-12, race, 10e-12, 0.0], [0, 0, -3, 1, 1], period)


def test_sdc_logic_delays():
    text = (CASES / "model_logic.sdc").read_text()
    rise, fall = mode_model.sdc_logic_delays(text)
    assert abs(rise - 500) < 1e-9
    assert abs(fall - 300) < 1e-9
    # the two groups swapped give swapped figures
    swapped = text.replace("-max 3480 [get_ports $edge", "-max X [get_ports $edge").replace(
        "-max 3680 [get_ports $code", "-max 3480 [get_ports $code").replace("-max X [get_ports $edge", "-max 3680 [get_ports $edge")
    assert mode_model.sdc_logic_delays(swapped) == (300, 500)
    with pytest.raises(mode_model.ModelError):
        mode_model.sdc_logic_delays(text.replace("-clock_fall ", ""))
    with pytest.raises(mode_model.ModelError):
        mode_model.sdc_logic_delays(text.replace("set_output_delay -clock ref_clk -max 3480 [get_ports $edge_outputs]\n", ""))
    with pytest.raises(mode_model.ModelError):
        mode_model.sdc_logic_delays(text.replace("-max 3480 [get_ports $edge", "-max 3.48ns [get_ports $edge"))
    with pytest.raises(mode_model.ModelError):
        mode_model.sdc_logic_delays(text.replace("-max 3480 [get_ports $edge", "-max 4000 [get_ports $edge"))
    with pytest.raises(mode_model.ModelError):
        mode_model.sdc_logic_delays(text + "set_output_delay -clock ref_clk -max 200 [get_ports $edge_outputs]\n")


def divider_waves(period, releases, leads, ratios, edges, lost, delay=90e-12, high=(8, 4)):
    """Clock, fb and div_rst of trials: each releases, starts its clock lead later and loses some edges."""
    clock_edges, fb_edges, reset_edges = [], [], []
    for release, lead, ratio, count, missing in zip(releases, leads, ratios, edges, lost):
        reset_edges.append(release)
        first = release + lead
        rises = first + period * np.arange(count)
        for rise in rises:
            clock_edges += [rise, rise + period / 2]
        counted = rises[missing:]
        cycles = high[0] if ratio == 16 else high[1]
        for k in range(ratio - 1, counted.size, ratio):
            fb_edges.append(counted[k] + delay)
            if k + cycles < counted.size:
                fb_edges.append(counted[k + cycles] + delay - 3e-12)
        if len(fb_edges) % 2:
            fb_edges.append(rises[-1] + period / 2 + 20e-12)
        reset_edges.append(rises[-1] + period)
    end = reset_edges[-1] + 200e-12
    t, clock = square(clock_edges, end, step=1e-12, ramp=8e-12)
    _, fb = square(fb_edges, end, step=1e-12, ramp=8e-12)
    _, reset = square(reset_edges, end, step=1e-12, ramp=8e-12, start_high=True)
    return t, clock, fb, reset


def test_divider_trials_known_answer(monkeypatch):
    monkeypatch.setattr(mode_model, "TRIAL_RATIOS", (16, 8, 8))
    period = 128e-12
    releases = [0.1e-9, 4.0e-9, 6.6e-9]
    t, clock, fb, reset = divider_waves(period, releases, [200e-12, 200e-12, 10e-12], (16, 8, 8), (26, 18, 10),
                                        (0, 0, 1))
    trials = mode_model.divider_trials(t, clock, fb, reset, VDD / 2, releases, period)
    assert [trial["lost"] for trial in trials] == [0, 0, 1]
    assert trials[0]["high"] == 8 and trials[1]["high"] == 4
    assert trials[1]["counts"] == [8]
    assert abs(trials[0]["delay"] - 90e-12) < 50 * FS
    assert abs(trials[2]["lead"] - 10e-12) < 50 * FS
    assert not any(trial["reset_high"] for trial in trials)
    with pytest.raises(mode_model.ModelError):
        mode_model.divider_trials(t, clock, fb, reset, VDD / 2, releases[:2], period)


def test_divider_trials_output_high_under_reset(monkeypatch):
    # fb held high by div_rst falls after four edges and rises at the eighth; the rise as div_rst holds it
    # again belongs to no trial
    monkeypatch.setattr(mode_model, "TRIAL_RATIOS", (8, 8))
    period, delay = 128e-12, 90e-12
    releases = [0.1e-9, 3.0e-9]
    fb_edges, clock_edges, reset_edges = [], [], []
    for release in releases:
        rises = release + 60e-12 + period * np.arange(18)
        clock_edges += [edge for rise in rises for edge in (rise, rise + period / 2)]
        fb_edges += [rises[3] + delay, rises[7] + delay, rises[11] + delay, rises[15] + delay]
        reset_edges += [release, rises[-1] + period]
    fb_edges = fb_edges[:-1]
    end = reset_edges[-1] + 300e-12
    t, clock = square(clock_edges, end, step=1e-12, ramp=8e-12)
    _, fb = square(fb_edges, end, step=1e-12, ramp=8e-12, start_high=True)
    _, reset = square(reset_edges, end, step=1e-12, ramp=8e-12, start_high=True)
    trials = mode_model.divider_trials(t, clock, fb, reset, VDD / 2, releases, period)
    assert [trial["reset_high"] for trial in trials] == [True, True]
    assert [trial["lost"] for trial in trials] == [0, 0]
    assert trials[0]["counts"] == [8] and trials[0]["high"] == 4


def test_detector_delays_known_answer():
    cycle, count = 1e-9, 4
    clocks = 150e-12 + cycle * np.arange(count)
    ref_in = [edge for c in clocks for edge in (c, c + cycle / 2)]
    ref = [edge for c in clocks for edge in (c + 30e-12, c + cycle / 2 + 34e-12)]
    early, early_b = [], []
    # cycle 0 is the spare; 1 late, 2 early, 3 late, each output 70 ps after ref and back low at mid-cycle
    for k, c in enumerate(clocks):
        outputs = early if k % 2 == 0 else early_b
        outputs += [c + 30e-12 + (70e-12 if k != 3 else 72e-12), c + cycle * 0.9]
    end = clocks[-1] + cycle
    t, v_in = square(ref_in, end)
    _, v_ref = square(ref, end)
    _, v_early = square(early, end)
    _, v_early_b = square(early_b, end)
    delays = mode_model.detector_delays(t, v_in, v_ref, v_early, v_early_b, VDD, count, cycle)
    assert abs(delays["refrx"] - 34e-12) < 5 * FS
    assert abs(delays["pd"] - 72e-12) < 5 * FS
    # a decision of the wrong sign fails
    with pytest.raises(mode_model.ModelError):
        mode_model.detector_delays(t, v_in, v_ref, v_early_b, v_early, VDD, count, cycle)
    with pytest.raises(mode_model.ModelError):
        mode_model.detector_delays(t, v_in, v_ref, v_early, v_early_b, VDD, count + 1, cycle)


def receiver_waves(rise_delays, fall_delays, cycle=1e-9):
    """ref_in, ref and the decisions, one cycle for each pair of receiver delays; the decisions alternate from
    late at cycle 1, each 70 ps after its ref edge."""
    clocks = 150e-12 + cycle * np.arange(len(rise_delays))
    ref_in = [edge for c in clocks for edge in (c, c + cycle / 2)]
    ref = [edge for c, rise, fall in zip(clocks, rise_delays, fall_delays) for edge in (c + rise, c + cycle / 2 + fall)]
    early, early_b = [], []
    for k, (c, rise) in enumerate(zip(clocks, rise_delays)):
        (early if k % 2 == 0 else early_b).extend([c + rise + 70e-12, c + cycle * 0.9])
    end = clocks[-1] + cycle
    t, v_in = square(ref_in, end)
    return (t, v_in) + tuple(square(edges, end)[1] for edges in (ref, early, early_b))


@pytest.mark.parametrize("rise_delays, fall_delays, want", [
    ([30e-12, 38e-12, 30e-12, 30e-12], [34e-12] * 4, 38e-12),
    ([31e-12] * 4, [33e-12, 33e-12, 33e-12, 37e-12], 37e-12),
    ([36e-12, 30e-12, 30e-12, 30e-12], [33e-12, 31e-12, 31e-12, 31e-12], 36e-12),
    ([30e-12, 30e-12, 30e-12, 35e-12], [31e-12, 33e-12, 31e-12, 31e-12], 35e-12),
])
def test_detector_delays_take_the_slowest_receiver_edge(rise_delays, fall_delays, want):
    # a rise or a fall, early or late in the run, well above the mean of its own edges
    delays = mode_model.detector_delays(*receiver_waves(rise_delays, fall_delays), VDD, 4, 1e-9)
    assert abs(delays["refrx"] - want) < 5 * FS
    assert abs(delays["pd"] - 70e-12) < 5 * FS


def test_model_figures():
    text = (CASES / "model_relock_output.txt").read_text()
    figures = mode_model.model_figures(text)
    assert figures["relock_ns"] == 776.06 and figures["min_period_ps"] == 246.5
    assert figures["relock_failures"] == 0 and figures["relock_runs"] == 1296
    assert figures["cal_write_runs"] == 144 and figures["cal_write_relock_ns"] == 716.06
    assert figures["cal_write_fastest_ns"] == 580.06 and figures["cal_write_failures"] == 0
    assert figures["cal_write_min_period_ps"] == 247.81 and figures["cal_write_calibration_ns"] == 1108
    # relock runs without the writes during a calibration, or with none of them, cover nothing of those writes
    with pytest.raises(mode_model.ModelError):
        mode_model.model_figures(text.replace("cal_write_runs = 144\n", ""))
    with pytest.raises(mode_model.ModelError):
        mode_model.model_figures(text.replace("cal_write_runs = 144", "cal_write_runs = 0"))
    with pytest.raises(mode_model.ModelError):
        mode_model.model_figures(text.replace("relock_runs = 1296", "relock_runs = 100"))
    with pytest.raises(mode_model.ModelError):
        mode_model.model_figures(text.replace("cal_write_relock_ns = 716.06", "cal_write_relock_ns = nan ns"))
    with pytest.raises(mode_model.ModelError):
        mode_model.model_figures(text.replace("relock_ns = 776.06\n", ""))
    with pytest.raises(mode_model.ModelError):
        mode_model.model_figures(text.replace("min_period_ps = 246.5", "min_period_ps = x"))
    with pytest.raises(mode_model.ModelError):
        mode_model.model_figures(text + "relock_ns = 800\n")
    with pytest.raises(mode_model.ModelError):
        mode_model.model_figures(text.replace("relock_failures = 0", "relock_failures = 1.5"))


PS = 1e-12


def binary_table(top=153e-12, coarse=19e-12, fine_range=27e-12):
    tops = top + coarse * (31 - np.arange(32))
    return tops + fine_range, tops


def test_relock_prints_the_shortest_of_its_minima(tmp_path):
    # at tt from one phase the crossing's switch is the shortest, below the ungated and the switching minima
    ctx = type("Context", (), {"dir": tmp_path})()
    text = mode_model.run_model(ctx, ["relock", str(CASES / "model_tt_plan.txt"), "1"], "relock.log")
    figures = mode_model.model_figures(text)
    minima = [figures[f"{name}_min_period_ps"] for name in ("ungated", "switching", "crossing")]
    assert len(set(minima)) == 3 and minima[2] < min(minima[:2])
    assert figures["min_period_ps"] == min(minima)


def test_crossing_step_and_cases_known_answer():
    weights = [1, 2, 4, 8, 16]
    assert mode_model.table_period(263.4 * PS, 238.6 * PS, weights, 9) == pytest.approx(256.2 * PS, abs=FS)
    assert mode_model.table_period(263.4 * PS, 238.6 * PS, [1, 2, 4, 8, 17], 16) == pytest.approx(
        (263.4 - 24.8 * 17 / 32) * PS, abs=FS)
    bottoms, tops = binary_table(fine_range=24.8e-12)
    # T(30, 31) = 172 ps and band 31 runs 177.8 - 0.8 f ps; the replica, 0.04 ps faster, passes it at x = 8
    # (171.36 ps), which band 31 reaches at y = 9 (170.6 ps; 171.4 ps at 8), so Step is 10. The first code of band
    # 31 no slower than T(30, 31) is 8, one below y.
    replica = (177.76 * PS, 152.96 * PS)
    assert mode_model.crossing_step(bottoms, tops, weights, replica, 30) == (8, 9, 10)
    # a replica equal to band 31 gives y = x = 8
    assert mode_model.crossing_step(bottoms, tops, weights, (bottoms[31], tops[31]), 30) == (8, 8, 9)
    cases = mode_model.capture_cases(bottoms, tops, 10, 250 * PS)
    assert cases == {"crossing": ((25, 31), (26, 10)), "carry": ((27, 15), (27, 16))}
    # no Step where the replica never comes down to T(30, 31), or is below it from code 0
    for far in ((200 * PS, 180 * PS), (170 * PS, 150 * PS)):
        with pytest.raises(mode_model.ModelError):
            mode_model.crossing_step(bottoms, tops, weights, far, 30)
    with pytest.raises(mode_model.ModelError):
        mode_model.capture_cases(bottoms * 0.3, tops * 0.3, 10, 250 * PS)


def plan_values(path):
    values = {}
    for line in path.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            name, value = (part.strip() for part in line.split("="))
            values[name] = value
    return values


def test_quiet_calibration_runs_the_model_without_noise(tmp_path):
    # the plan's T(30, 31) = 183.4 ps, band 31 runs 189.8 - 0.8 f ps and the replica 0.3 ps slower: x = 9
    # (182.9 ps), y = 9 (182.6 ps), Step 10
    ctx = type("Context", (), {"dir": tmp_path})()
    values = plan_values(CASES / "model_tt_plan.txt")
    assert float(values["dco_jitter_ps"]) > 0 and float(values["pd_noise_ps"]) > 0
    assert mode_model.quiet_calibration(ctx, values) == (9, 9, 10)
    written = plan_values(tmp_path / "model_params_quiet.txt")
    assert all(float(written[name]) == 0 for name in mode_model.NOISE_PARAMETERS)
    # a replica faster than T(30, 31) at code 0 fails the calibration
    failing = values | {"replica_f00_ps": "183.0", "replica_f31_ps": "160.0"}
    assert mode_model.quiet_calibration(ctx, failing) is None


def test_capture_plan_runs_the_cases_in_one_deck():
    cases = {"carry": ((27, 15), (27, 16)), "crossing": ((26, 31), (27, 14))}
    periods = {"carry": 249 * PS, "crossing": 254 * PS}
    plan, firsts = mode_model.capture_plan(cases, periods, 500 * PS)
    # band 26 comes first, so the ring only loses cells on the move between the cases
    assert firsts == {"crossing": 0, "carry": 5}
    assert [code for _, code, _ in plan] == [(27, 14), (26, 31)] * 2 + [(27, 15)] + [(27, 16), (27, 15)] * 2
    spacing = mode_model.switching.SPACING_PERIODS
    times = [time for time, _, _ in plan]
    first = mode_model.HOLD_START + mode_model.switching.LEAD_PERIODS * 254 * PS
    assert abs(times[0] - first) < FS
    assert np.allclose(np.diff(times[:5]), spacing * 254 * PS, rtol=0, atol=FS)
    # the next case's first request waits a period more on the word it moved to
    assert abs(times[5] - times[4] - (spacing + 1) * 254 * PS) < FS
    assert np.allclose(np.diff(times[5:]), spacing * 249 * PS, rtol=0, atol=FS)
    # the move from (26, 31) to (27, 15) switches one coarse bit and fine bit 4, within the bus bound
    moving = plan[4][2]
    assert set(moving) == {"coarse_t26", "fine4"}
    assert 0 <= min(moving.values()) and max(moving.values()) <= 500 * PS

    # a carry in the band of the crossing's lower word comes first
    low = cases | {"carry": ((26, 15), (26, 16))}
    plan, firsts = mode_model.capture_plan(low, periods, 500 * PS)
    assert firsts == {"carry": 0, "crossing": 5}
    assert plan[4][1] == (26, 31)
    with pytest.raises(mode_model.ModelError):
        mode_model.capture_plan(cases | {"carry": ((27, 15), (27, 15))}, periods, 500 * PS)


def merged_ring(plan, words, latency=3.0, dip=0.4 * PS, t_end=12.5e-9):
    """dco_clk's edges for a capture plan: each word's half period, each request's word taking over at the first edge
    latency old periods after it with its first half period dip short; and the time of each takeover."""
    edges, starts, due = [0.1e-9], [], list(plan)
    period, index = words["first"], 0
    while edges[-1] < t_end:
        half = period / 2
        if index < len(due) and edges[-1] >= due[index][0] + latency * period:
            period = words[due[index][1]]
            starts.append(edges[-1])
            half = period / 2 - dip
            index += 1
        edges.append(edges[-1] + half)
    return np.array(edges), np.array(starts)


def test_capture_run_splits_one_deck_into_its_cases(monkeypatch, tmp_path):
    cases = {"carry": ((27, 15), (27, 16)), "crossing": ((26, 31), (27, 14))}
    guesses = {"carry": 249 * PS, "crossing": 254 * PS}
    plan, _ = mode_model.capture_plan(cases, guesses, 500 * PS)
    words = {"first": 254 * PS, (26, 31): 254 * PS, (27, 14): 250 * PS, (27, 15): 249 * PS, (27, 16): 248.5 * PS}
    edges, starts = merged_ring(plan, words)
    assert starts.size == len(plan)
    t_end = edges[-1]
    _, clock = square(edges, t_end)
    time, load = square([request for request, _, _ in plan], t_end)
    # each fine bit that a word moves changes 60 ps before the round that starts on it
    columns = [clock, load]
    for bit in range(5):
        moves = [start - 60 * PS for start, (_, code, _), previous in zip(starts, plan, [cases["crossing"][0]] +
                 [code for _, code, _ in plan]) if (code[1] >> bit & 1) != (previous[1] >> bit & 1)]
        columns.append(square(moves, t_end)[1])
    monkeypatch.setattr(mode_model.spice, "run", lambda ctx, name, body: "")
    monkeypatch.setattr(mode_model.spice, "read_wrdata", lambda path, count: (time, columns))
    ctx = type("Context", (), {"dir": tmp_path, "vdd": VDD})()
    found = mode_model.capture_run(ctx, cases, guesses, 500 * PS)

    rises = edges[0::2]
    for case, (begin, old_words) in {"crossing": (0, (254, 250)), "carry": (5, (249, 248.5))}.items():
        latency, shortening, measured = found[case]
        assert measured == pytest.approx([value * PS for value in old_words], abs=FS)
        requests = np.array([request for request, _, _ in plan[begin:begin + 4]])
        olds = [old_words[k % 2] * PS for k in range(4)]
        want = [(rises[rises >= start][0] - request) / old
                for request, start, old in zip(requests, starts[begin:begin + 4], olds)]
        assert latency == pytest.approx(want, abs=1e-6)
        # the switch's shortest period is the old one that ends on the round start, the one of the other edge kind
        # across it (half of each word, less the dip) or the new one less the dip: 0.4 ps below a shorter new word,
        # 0.15 ps below 248.5 ps on the way up to 249 ps, and nothing on the way up from 250 ps to 254 ps
        want = [min(old, new) - min(old, (old + new) / 2 - 0.4 * PS, new - 0.4 * PS)
                for old, new in zip(olds, olds[1:] + olds[:1])]
        assert shortening == pytest.approx(want, abs=FS)
    assert found["crossing"][1] == pytest.approx([0.4 * PS, 0.0, 0.4 * PS, 0.0], abs=FS)
    assert found["carry"][1] == pytest.approx([0.4 * PS, 0.15 * PS, 0.4 * PS, 0.15 * PS], abs=FS)


def ring_edges(first, switches, old=125 * PS, new=124.5 * PS, dip=0.5 * PS, count=80):
    """Rising and falling dco_clk edges from first on, each half period of the word in force; at each edge index in
    switches the other word takes over, and its first half period is dip short."""
    halves, words, word = [], (old, new), 0
    for index in range(count):
        if index in switches:
            word = 1 - word
            halves.append(words[word] - dip)
        else:
            halves.append(words[word])
    edges = first + np.concatenate(([0.0], np.cumsum(halves)))
    return edges, edges[0::2], edges[1::2]


def test_capture_starts_and_figures_known_answer():
    # switches at falling edges 11 and 31 (the first edge is a rise); requests 3.1 and 3.4 periods before
    # the rise that follows, captured fine bits 60 ps before each round start
    edges, rises, falls = ring_edges(1e-9, (11, 31))
    starts = edges[[11, 31]]
    requests = np.array([edges[12] - 3.1 * 250 * PS, edges[32] - 3.4 * 249 * PS])
    changes = [starts - 60 * PS, starts - 55 * PS]
    found = mode_model.capture_starts(requests, changes, rises, falls)
    assert np.allclose(found, starts, atol=FS / 10)
    latency, shortening, words = mode_model.capture_figures(requests, found, rises, falls)
    assert words == pytest.approx([250 * PS, 249 * PS], abs=FS)
    assert latency == pytest.approx([3.1, 3.4], abs=1e-9)
    # going to the shorter word the falling period from the start holds the short half and a whole one,
    # 124 + 124.5 ps, 0.5 ps under 249 ps; going back the shortest is the rising period of 124.5 + 124.5 ps
    assert shortening == pytest.approx([0.5 * PS, 0.0], abs=FS)
    # the same at rising starts, the other way round
    edges, rises, falls = ring_edges(1e-9, (10, 30), old=124.5 * PS, new=125 * PS, dip=1 * PS)
    requests = edges[[10, 30]] - 3.0 * 249 * PS
    found = mode_model.capture_starts(requests, [edges[[10, 30]] - 60 * PS], rises, falls)
    latency, shortening, words = mode_model.capture_figures(requests, found, rises, falls)
    assert words == pytest.approx([249 * PS, 250 * PS], abs=FS)
    assert latency == pytest.approx([3.0, 3.0 * 249 / 250], abs=1e-9)
    assert shortening == pytest.approx([0.5 * PS, 1.0 * PS], abs=FS)


def test_capture_starts_refuses_a_bit_that_does_not_move_once():
    edges, rises, falls = ring_edges(1e-9, (11, 31))
    starts = edges[[11, 31]]
    requests = starts - 800 * PS
    for changes in ([starts - 60 * PS, [starts[0] - 60 * PS]], [np.sort(np.append(starts - 60 * PS, starts[0]))], []):
        with pytest.raises(mode_model.ModelError):
            mode_model.capture_starts(requests, changes, rises, falls)
    with pytest.raises(mode_model.ModelError):
        mode_model.capture_starts(requests[::-1], [starts - 60 * PS], rises, falls)
    with pytest.raises(mode_model.ModelError):
        mode_model.capture_starts(requests, [[starts[0] - 60 * PS, edges[-1] + 10 * PS]], rises, falls)
    # a bit that settles after the round start leaves a mixed round
    with pytest.raises(mode_model.ModelError):
        mode_model.capture_starts(requests, [starts - 60 * PS, starts + [-60 * PS, 10 * PS]], rises, falls)


def test_capture_figures_refuses():
    edges, rises, falls = ring_edges(1e-9, (11, 31))
    starts = edges[[11, 31]]
    requests = starts - 800 * PS
    with pytest.raises(mode_model.ModelError):
        mode_model.capture_figures(requests[:1], starts[:1], rises, falls)
    with pytest.raises(mode_model.ModelError):
        mode_model.capture_figures(requests, starts - 900 * PS, rises, falls)
    garbled = rises.copy()
    garbled[5] = np.nan
    with pytest.raises(mode_model.ModelError):
        mode_model.capture_figures(requests, starts, garbled, falls)
    with pytest.raises(mode_model.ModelError):
        mode_model.capture_figures(requests, edges[[11, 79]], rises, falls)


def test_capture_latency_bracket():
    low, high = mode_model.capture_latency([2.86, 3.55, 3.24, 2.93])
    assert (low, high) == pytest.approx((2.55, 2.86), abs=1e-12)
    assert mode_model.capture_latency([3.55, 2.86]) == pytest.approx((2.55, 2.86), abs=1e-12)
    for latencies in ([2.8, 3.9], [], [3.0, np.nan], [-0.5, 0.2]):
        with pytest.raises(mode_model.ModelError):
            mode_model.capture_latency(latencies)


def ring_rises(first, periods, begins, end):
    """Rising edges of a ring whose period in flight is that of the window in which it began."""
    rises, time = [], first
    while time < end:
        rises.append(time)
        time += periods[int(np.searchsorted(begins, time, side="right")) - 1]
    return np.array(rises)


def ring_wave(rises, highs, end):
    """The ring's clock, high for highs[k % len(highs)] after rise k, so the falls are spaced otherwise."""
    edges = sorted(list(rises) + [rise + highs[k % len(highs)] for k, rise in enumerate(rises)])
    return square(edges, end, step=1e-12)


def test_dco_run_reads_the_rising_edges_after_enable(monkeypatch, tmp_path):
    # at tt the windows of (27, 31), (27, 0) and (28, 31) are 661.36, 730.8 and 608.44 ps; twice over for two
    # divided periods at N = 8
    codes = [(27, 31), (27, 0), (28, 31)] * 2
    truth = [230e-12, 255e-12, 212e-12] * 2
    windows = [mode_model.WINDOW_PERIODS * mode_model.estimate_period(*code, "tt") for code in codes]
    begins = mode_model.ENABLE + np.concatenate(([0.0], np.cumsum(windows)[:-1]))
    end = mode_model.ENABLE + sum(windows)
    rises = ring_rises(mode_model.ENABLE + 60e-12, truth, begins, end)
    t, clock = ring_wave(rises, [100e-12, 130e-12], end)
    _, enable = square([mode_model.ENABLE], end, step=1e-12)
    _, reset = square([mode_model.RELEASE], end, step=1e-12, start_high=True)
    _, fb = square([rises[7] + 90e-12, rises[7] + 160e-12, rises[15] + 96e-12, rises[15] + 166e-12], end, step=1e-12)
    current = np.full(t.size, -1e-3)
    monkeypatch.setattr(mode_model.spice, "run", lambda ctx, name, body: "")
    monkeypatch.setattr(mode_model.spice, "read_wrdata", lambda path, columns: (t, [enable, reset, clock, fb, current]))
    ctx = mode_model.spice.Context(tmp_path / "h", tmp_path / "n", tmp_path, "tt", VDD, 25.0, 1, {})
    found = mode_model.dco_run(ctx, codes)
    assert np.all(np.abs(found["periods"] - np.array(truth)) < FS)
    assert abs(found["start"] - 60e-12) < FS
    assert found["start_extra"] == 0
    assert abs(found["divider_delay"] - 93e-12) < FS
    assert np.all(np.abs(found["powers"] - 0.7e-3) < 1e-12)
    assert abs(found["fb_slope"] - VDD / 4e-12) < 1e-3 * VDD / 4e-12
    # a divider that counts nine fails
    _, fb = square([rises[7] + 90e-12, rises[7] + 160e-12, rises[16] + 96e-12, rises[16] + 166e-12], end, step=1e-12)
    with pytest.raises(mode_model.ModelError, match="counted"):
        mode_model.dco_run(ctx, codes)


def test_replica_run_reads_the_rising_edges_after_enable(monkeypatch, tmp_path):
    # band 27 at tt: windows of 661.36 ps at fine 31 and 730.8 ps at fine 0
    windows = [mode_model.WINDOW_PERIODS * mode_model.estimate_period(27, fine, "tt") for fine in (31, 0)]
    begins = mode_model.ENABLE + np.array([0.0, windows[0]])
    end = mode_model.ENABLE + sum(windows)
    rises = ring_rises(mode_model.ENABLE + 45e-12, [230e-12, 255e-12], begins, end)
    t, clock = ring_wave(rises, [100e-12, 125e-12, 110e-12], end)
    _, enable = square([mode_model.ENABLE], end, step=1e-12)
    waves = [enable, clock]
    monkeypatch.setattr(mode_model.spice, "run", lambda ctx, name, body: "")
    monkeypatch.setattr(mode_model.spice, "read_wrdata", lambda path, columns: (t, waves))
    ctx = mode_model.spice.Context(tmp_path / "h", tmp_path / "n", tmp_path, "tt", VDD, 25.0, 1, {})
    found = mode_model.replica_run(ctx, 27)
    assert abs(found["f31"] - 230e-12) < FS and abs(found["f00"] - 255e-12) < FS
    assert abs(found["start"] - 45e-12) < FS
    # a replica that never starts fails
    waves[1] = np.zeros_like(t)
    with pytest.raises(mode_model.ModelError, match="did not start"):
        mode_model.replica_run(ctx, 27)


def test_replica_run_takes_the_stretch_of_a_slow_case(monkeypatch, tmp_path):
    # band 27 at ff is estimated at 177.15 and 195.75 ps, so a case that runs at 300 and 330 ps needs a stretch
    stretch = 1.9
    windows = [mode_model.WINDOW_PERIODS * mode_model.estimate_period(27, fine, "ff", stretch) for fine in (31, 0)]
    begins = mode_model.ENABLE + np.array([0.0, windows[0]])
    end = mode_model.ENABLE + sum(windows)
    rises = ring_rises(mode_model.ENABLE + 45e-12, [300e-12, 330e-12], begins, end)
    t, clock = ring_wave(rises, [150e-12, 165e-12], end)
    _, enable = square([mode_model.ENABLE], end, step=1e-12)
    monkeypatch.setattr(mode_model.spice, "run", lambda ctx, name, body: "")
    monkeypatch.setattr(mode_model.spice, "read_wrdata", lambda path, columns: (t, [enable, clock]))
    ctx = mode_model.spice.Context(tmp_path / "h", tmp_path / "n", tmp_path, "ff", VDD, 125.0, 1, {})
    found = mode_model.replica_run(ctx, 27, stretch)
    assert abs(found["f31"] - 300e-12) < FS and abs(found["f00"] - 330e-12) < FS
    # the corner's own windows are too short for it
    with pytest.raises(mode_model.ModelError, match="holds 1 edges"):
        mode_model.replica_run(ctx, 27)


def test_lock_band_takes_the_stretch():
    # 500 ps against T(c, 31) = 160.6 + (31 - c) 18.9 ps at tt and three quarters of it at ff
    assert mode_model.lock_band(500e-12, "tt") == 14
    assert mode_model.lock_band(500e-12, "ff") == 5
    assert mode_model.lock_band(500e-12, "ff", 1 / 0.75) == 14
