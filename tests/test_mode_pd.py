import io
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import measure  # noqa: E402
import mode_pd  # noqa: E402

VDD = 0.7


def threshold_detector(offset, calls=None):
    """A perfect detector: early while the data leads the clock by more than the offset."""
    def decide(skews):
        if calls is not None:
            calls.append(list(skews))
        return [1 if s < offset else 0 for s in skews]
    return decide


# bisection

@pytest.mark.parametrize("offset", [-13.7e-12, -0.31e-12, 0.0, 2.9e-12, 39e-12])
def test_bisect_finds_known_offset(offset):
    (low, high), tried = mode_pd.bisect(threshold_detector(offset), -40e-12, 40e-12)
    assert low < offset <= high
    assert high - low <= 0.05e-12 * (1 + 1e-9)
    # 16 points over the span, 16 inside the bracket, then the 6 that reach 0.05 ps
    assert len(tried) == 38


def test_bisect_last_round_asks_only_what_the_resolution_needs():
    calls = []
    (low, high), _ = mode_pd.bisect(threshold_detector(0.33e-12, calls), -1.5e-12, 1.5e-12, first=4, points=4)
    assert [len(call) for call in calls] == [4, 4, 3]
    assert high - low == pytest.approx(0.05e-12, abs=1e-18)
    assert low < 0.33e-12 <= high


@pytest.mark.parametrize("offset", [3.1e-12, -7.9e-12])
def test_bisect_reaches_beyond_the_first_span(offset):
    calls = []
    (low, high), _ = mode_pd.bisect(threshold_detector(offset, calls), -1.5e-12, 1.5e-12, first=4, points=4,
                                    reach=40e-12)
    assert low < offset <= high
    assert high - low <= 0.05e-12 * (1 + 1e-9)
    outside = [s for s in calls[1] if abs(s) > 1.5e-12]
    assert outside and all(np.sign(s) == np.sign(offset) for s in outside)


def test_bisect_stops_at_its_reach():
    with pytest.raises(measure.MeasureError):
        mode_pd.bisect(threshold_detector(45e-12), -1.5e-12, 1.5e-12, first=4, points=4, reach=40e-12)


def test_bisect_sign_is_data_minus_clock():
    # data that must lead by 5 ps gives a negative offset, not a positive one
    (low, high), _ = mode_pd.bisect(threshold_detector(-5e-12), -40e-12, 40e-12)
    assert 0.5 * (low + high) == pytest.approx(-5e-12, abs=0.02e-12)


def test_bisect_first_round_holds_both_ends():
    calls = []
    mode_pd.bisect(threshold_detector(1e-12, calls), -8e-12, 8e-12)
    assert min(calls[0]) == -8e-12 and max(calls[0]) == 8e-12
    assert all(-8e-12 < s < 8e-12 for call in calls[1:] for s in call)


@pytest.mark.parametrize("offset", [-50e-12, 45e-12])
def test_bisect_fails_when_span_misses_offset(offset):
    with pytest.raises(measure.MeasureError):
        mode_pd.bisect(threshold_detector(offset), -40e-12, 40e-12)


def test_bisect_fails_on_hysteresis():
    # a detector that repeats its last decision near the threshold is not monotone in skew
    state = {"last": 1}

    def decide(skews):
        out = []
        for s in skews:
            band = 0.5e-12 if state["last"] else -0.5e-12
            state["last"] = 1 if s < band else 0
            out.append(state["last"])
        return out

    with pytest.raises(measure.MeasureError):
        mode_pd.bisect(decide, -4e-12, 4e-12, first=16, points=16)


def test_bisect_fails_on_short_answer():
    with pytest.raises(measure.MeasureError):
        mode_pd.bisect(lambda skews: [1] * (len(skews) - 1), -1e-12, 1e-12)


def test_bisect_rejects_empty_span():
    with pytest.raises(ValueError):
        mode_pd.bisect(threshold_detector(0.0), 1e-12, 1e-12)


def test_flip_is_independent_of_order():
    skews = [3.0, -1.0, 0.5, 2.0, -2.0]
    decisions = [0, 1, 1, 0, 1]
    assert mode_pd.flip(skews, decisions) == (0.5, 2.0)
    assert mode_pd.flip(skews[::-1], decisions[::-1]) == (0.5, 2.0)


@pytest.mark.parametrize("decisions", [[1, 0, 1, 0], [1, 1, 2, 0], [0, 0, 0, 0], [1, 1, 1, 1]])
def test_flip_rejects_bad_decisions(decisions):
    with pytest.raises(measure.MeasureError):
        mode_pd.flip([0.0, 1.0, 2.0, 3.0], decisions)


def test_interleave_is_a_permutation_that_splits_neighbours():
    order = mode_pd.interleave(16)
    assert sorted(order) == list(range(16))
    assert order[:2] == [0, 8]


# decision reading

def latch_waves(change, early_after):
    t = np.linspace(0, 1e-9, 1001)
    rising = np.clip((t - change) / 10e-12, 0, 1)
    early = VDD * (rising if early_after else 1 - rising)
    return t, early, VDD - early


def test_decision_reads_early():
    t, early, early_b = latch_waves(200e-12, early_after=True)
    assert mode_pd.decision(t, early, early_b, 150e-12, VDD) == 0
    assert mode_pd.decision(t, early, early_b, 400e-12, VDD) == 1


def test_decision_reads_late():
    t, early, early_b = latch_waves(200e-12, early_after=False)
    assert mode_pd.decision(t, early, early_b, 150e-12, VDD) == 1
    assert mode_pd.decision(t, early, early_b, 400e-12, VDD) == 0


def test_decision_swapped_outputs_read_the_other_way():
    t, early, early_b = latch_waves(200e-12, early_after=True)
    assert mode_pd.decision(t, early_b, early, 400e-12, VDD) == 0


def test_decision_fails_midway():
    t, early, early_b = latch_waves(200e-12, early_after=True)
    with pytest.raises(measure.MeasureError):
        mode_pd.decision(t, early, early_b, 205e-12, VDD)


def test_decision_fails_when_both_outputs_agree():
    t = np.linspace(0, 1e-9, 11)
    high = np.full(t.size, VDD)
    with pytest.raises(measure.MeasureError):
        mode_pd.decision(t, high, high, 500e-12, VDD)


def test_decision_fails_outside_the_run():
    t, early, early_b = latch_waves(200e-12, early_after=True)
    with pytest.raises(measure.MeasureError):
        mode_pd.decision(t, early, early_b, 2e-9, VDD)


def test_decision_fails_on_ragged_input():
    t, early, early_b = latch_waves(200e-12, early_after=True)
    with pytest.raises(measure.MeasureError):
        mode_pd.decision(t, early[:-1], early_b, 400e-12, VDD)


# clear

def clear_waves(stale, decided_at):
    """early and early_b of a clear run: high (stale) or low after clear falls, then the decision at
    decided_at, with 10 ps ramps."""
    t = np.linspace(0, 2e-9, 2001)
    start = float(stale)
    step = np.clip((t - decided_at) / 10e-12, 0, 1)
    early = VDD * (start + (1 - start) * step)
    return t, early, VDD - early


def test_clear_decisions_late_then_early():
    t, early, early_b = clear_waves(False, mode_pd.CLEAR_CLOCK + 60e-12)
    assert mode_pd.clear_decisions(t, early, early_b, VDD) == (0, 1)


def test_clear_decisions_catch_a_stale_decision():
    t, early, early_b = clear_waves(True, mode_pd.CLEAR_CLOCK + 60e-12)
    with pytest.raises(measure.MeasureError, match="while clear was held"):
        mode_pd.clear_decisions(t, early, early_b, VDD)


def test_clear_decisions_catch_a_lost_decision():
    t, early, early_b = clear_waves(False, 1.9e-9)
    with pytest.raises(measure.MeasureError, match="no early decision"):
        mode_pd.clear_decisions(t, early, early_b, VDD)


def test_clear_decisions_swapped_outputs_fail():
    t, early, early_b = clear_waves(False, mode_pd.CLEAR_CLOCK + 60e-12)
    with pytest.raises(measure.MeasureError):
        mode_pd.clear_decisions(t, early_b, early, VDD)


def test_clear_decisions_fail_on_a_short_run():
    t, early, early_b = clear_waves(False, mode_pd.CLEAR_CLOCK + 60e-12)
    keep = t < mode_pd.CLEAR_CLOCK
    with pytest.raises(measure.MeasureError):
        mode_pd.clear_decisions(t[keep], early[keep], early_b[keep], VDD)


def test_clear_run_reads_between_clear_and_the_clock():
    assert mode_pd.CLEAR_DATA_LEAD < mode_pd.CLEAR_EDGE < mode_pd.CLEAR_HELD_END
    assert mode_pd.CLEAR_HELD_END < mode_pd.DIVIDER_START < mode_pd.CLEAR_CLOCK - mode_pd.CLEAR_DATA_LEAD


# resolution time

@pytest.mark.parametrize("side", [0, 1])
def test_resolve_time_known_answer_either_side(side):
    t = np.linspace(0, 500e-12, 5001)
    falling = VDD * np.clip(1 - (t - 130e-12) / 20e-12, 0, 1)
    staying = np.full(t.size, 0.6)
    waves = (falling, staying) if side == 0 else (staying, falling)
    # the output reaches 10% of vdd 18 ps into its 20 ps ramp
    assert mode_pd.resolve_time(t, *waves, 100e-12, 400e-12, VDD) == pytest.approx(48e-12, abs=1e-15)


def test_resolve_time_fails_without_decision():
    t = np.linspace(0, 500e-12, 501)
    stuck = np.full(t.size, 0.4)
    with pytest.raises(measure.MeasureError):
        mode_pd.resolve_time(t, stuck, stuck, 100e-12, 400e-12, VDD)


# stimulus

def test_pulses_known_points():
    text = mode_pd.pulses([100e-12], 50e-12, 20e-12, VDD)
    values = [float(x) for x in text[4:-1].split()]
    times, levels = values[0::2], values[1::2]
    assert times == pytest.approx([0, 90e-12, 110e-12, 140e-12, 160e-12], abs=1e-18)
    assert levels == [0, 0, VDD, VDD, 0]


def test_pulses_inverted_and_overlapping():
    text = mode_pd.pulses([100e-12], 50e-12, 20e-12, VDD, invert=True)
    assert text.startswith("pwl(0.000000e+00 0.7 ")
    with pytest.raises(ValueError):
        mode_pd.pulses([100e-12, 140e-12], 50e-12, 20e-12, VDD)


@pytest.mark.parametrize("mode, level", [("normal", "0"), ("cal", "{vdd}")])
def test_mode_and_clear_come_through_the_bit_driver(mode, level):
    lines = (mode_pd.stimulus(mode, [150e-12], [150e-12], 150e-12, VDD) + mode_pd.LOADS).splitlines()
    sources = [line.split() for line in lines if line[:1].lower() == "v"]
    assert not [words for words in sources if {"cal_mode", "clear"} & set(words[1:3])]
    assert f"vcal_mode cal_mode_src 0 pwl(0 {level})" in lines
    assert "rcal_mode cal_mode_src cal_mode {2k*rscale}" in lines
    assert "vclear clear_src 0 pwl(0 {vdd} 5e-11 {vdd} 7e-11 0)" in lines
    assert "rclear clear_src clear {2k*rscale}" in lines


# mismatch statistic

def test_seed_statistics_known_answer():
    # mean 1 ps and sample sigma 2 ps, where the population sigma is 1.73 ps
    offsets = np.array([-1.0, 3.0, -1.0, 3.0]) * 1e-12
    offsets *= 2 / np.sqrt(16 / 3)
    offsets += 1e-12 - offsets.mean()
    mean, sigma, spread = mode_pd.seed_statistics(offsets)
    assert mean == pytest.approx(1e-12, abs=1e-15)
    assert sigma == pytest.approx(2e-12, abs=1e-15)
    assert spread == pytest.approx(7e-12, abs=1e-15)


def test_seed_statistics_take_the_size_of_the_mean_both_ways():
    # mean 0.75 ps, sample variance 0.27 ps^2
    offsets = np.array([0.2, 0.5, 0.9, 1.4]) * 1e-12
    want = 0.75e-12 + 3 * np.sqrt(0.27) * 1e-12
    for sign in (1, -1):
        mean, sigma, spread = mode_pd.seed_statistics(sign * offsets)
        assert mean == pytest.approx(sign * 0.75e-12, abs=1e-15)
        assert sigma == pytest.approx(np.sqrt(0.27) * 1e-12, abs=1e-15)
        assert spread == pytest.approx(want, abs=1e-15)


@pytest.mark.parametrize("offsets", [[], [1e-12], [1e-12, np.nan, 2e-12], [[1e-12, 2e-12]]])
def test_seed_statistics_fail_on_missing_or_garbled_offsets(offsets):
    with pytest.raises(measure.MeasureError):
        mode_pd.seed_statistics(offsets)


def test_worse_mode_either_order():
    assert mode_pd.worse_mode({"normal": 2.1e-12, "cal": 1.3e-12}) == ("normal", 2.1e-12)
    assert mode_pd.worse_mode({"normal": 1.3e-12, "cal": 2.1e-12}) == ("cal", 2.1e-12)


@pytest.mark.parametrize("spreads", [{"normal": 1e-12}, {"normal": 1e-12, "cal": float("nan")},
                                     {"normal": 1e-12, "cal": 2e-12, "extra": 3e-12}])
def test_worse_mode_fails_on_missing_or_garbled_mode(spreads):
    with pytest.raises(measure.MeasureError):
        mode_pd.worse_mode(spreads)


# seed search

def single(offset, calls=None):
    decide = threshold_detector(offset, calls)
    return lambda skew: decide([skew])[0]


@pytest.mark.parametrize("offset", [-1.53e-12, -0.02e-12, 0.013e-12, 0.41e-12, 1.54e-12])
def test_search_takes_six_decisions_inside_the_seed_span(offset):
    calls = []
    (low, high), tried = mode_pd.search(single(offset, calls), -mode_pd.SEED_SPREAD, mode_pd.SEED_SPREAD)
    assert len(calls) == 6
    assert low < offset <= high
    assert high - low == pytest.approx(0.05e-12, abs=1e-18)
    assert [s for s, _ in tried] == [c[0] for c in calls]


def test_search_starts_at_the_centre_and_halves():
    calls = []
    mode_pd.search(single(0.33e-12, calls), -0.8e-12, 0.8e-12)
    assert [c[0] for c in calls] == pytest.approx([0.0, 0.4e-12, 0.2e-12, 0.3e-12, 0.35e-12], abs=1e-18)


def test_search_lands_on_the_grid_of_the_resolution():
    (low, high), _ = mode_pd.search(single(-0.3374e-12), -1.1374e-12, 0.4626e-12)
    assert low == pytest.approx(-0.3874e-12, abs=1e-18)
    assert high == pytest.approx(-0.3374e-12, abs=1e-18)


@pytest.mark.parametrize("offset", [-0.79e-12, 0.8e-12])
def test_search_decides_an_end_only_when_it_closes_on_it(offset):
    calls = []
    (low, high), _ = mode_pd.search(single(offset, calls), -0.8e-12, 0.8e-12)
    assert len(calls) == 6
    assert low < offset <= high


@pytest.mark.parametrize("offset", [-1.17e-12, 1.6e-12, -2.55e-12, 37.3e-12])
def test_search_reaches_beyond_its_span(offset):
    calls = []
    (low, high), _ = mode_pd.search(single(offset, calls), -0.8e-12, 0.8e-12, reach=mode_pd.SPAN)
    assert low < offset <= high
    assert high - low == pytest.approx(0.05e-12, abs=1e-18)
    outside = [c[0] for c in calls if abs(c[0]) > 0.8e-12 + 1e-18]
    assert outside and all(np.sign(s) == np.sign(offset) for s in outside)


@pytest.mark.parametrize("offset", [-41e-12, 41.5e-12])
def test_search_stops_at_its_reach(offset):
    with pytest.raises(measure.MeasureError, match="does not bracket"):
        mode_pd.search(single(offset), -0.8e-12, 0.8e-12, reach=mode_pd.SPAN)


@pytest.mark.parametrize("offset", [-0.9e-12, 0.85e-12])
def test_search_without_reach_fails_when_the_span_misses(offset):
    with pytest.raises(measure.MeasureError, match="does not bracket"):
        mode_pd.search(single(offset), -0.8e-12, 0.8e-12)


def test_search_sign_is_data_minus_clock():
    (low, high), _ = mode_pd.search(single(-5e-12), -40e-12, 40e-12)
    assert 0.5 * (low + high) == pytest.approx(-5e-12, abs=0.03e-12)


@pytest.mark.parametrize("answer", [2, None, -1])
def test_search_fails_on_a_garbled_decision(answer):
    with pytest.raises(measure.MeasureError):
        mode_pd.search(lambda skew: answer, -0.8e-12, 0.8e-12)


@pytest.mark.parametrize("low, high", [(0.0, 0.0), (0.0, 0.07e-12), (0.0, 0.01e-12)])
def test_search_rejects_a_span_off_the_grid(low, high):
    with pytest.raises(ValueError):
        mode_pd.search(single(0.0), low, high)


# independence of the previous cycle

def hysteresis(offset, band):
    """A detector whose threshold moves by band towards its last decision."""
    state = {"last": 1}

    def decide(skew):
        threshold = offset + (band if state["last"] else -band)
        state["last"] = 1 if skew < threshold else 0
        return state["last"]
    return decide


def prove(decide, low, high, last):
    skews = [last] + mode_pd.proof_skews(low, high)
    return skews, [decide(s) for s in skews]


def test_proof_passes_a_detector_without_memory():
    low, high = -0.35e-12, -0.30e-12
    skews, decisions = prove(single(-0.32e-12), low, high, low)
    mode_pd.independent(skews, decisions, low, high)


@pytest.mark.parametrize("offset", [-0.345e-12, -0.305e-12])
def test_proof_catches_a_memory_of_a_few_femtoseconds(offset):
    low, high = -0.35e-12, -0.30e-12
    skews, decisions = prove(hysteresis(offset, 0.01e-12), low, high, high)
    with pytest.raises(measure.MeasureError, match="turned"):
        mode_pd.independent(skews, decisions, low, high)


def test_proof_decides_each_end_after_both_signs_near_and_far():
    low, high = 1.0e-12, 1.05e-12
    skews = mode_pd.proof_skews(low, high)
    before = {(b, a) for b, a in zip(skews, skews[1:]) if a in (low, high)}
    assert {(high, low), (low, low), (low, high), (high, high)} <= before
    assert (high + 3.2e-12, low) in before and (low - 30e-12, high) in before


def test_proof_fails_without_both_signs():
    low, high = 0.0, 0.05e-12
    with pytest.raises(measure.MeasureError, match="both signs"):
        mode_pd.independent([high, low, low, high], [0, 1, 1, 0], low, high)


@pytest.mark.parametrize("skews, decisions", [([0.0], [1]), ([0.0, 0.05e-12], [1])])
def test_proof_fails_on_missing_decisions(skews, decisions):
    with pytest.raises(measure.MeasureError):
        mode_pd.independent(skews, decisions, 0.0, 0.05e-12)


# nominal agreement

@pytest.mark.parametrize("traced", [-0.337e-12 + 0.099e-12, -0.337e-12 - 0.099e-12])
def test_agreement_within_two_steps(traced):
    mode_pd.agreement(traced, -0.337e-12, "normal")


@pytest.mark.parametrize("traced", [-0.337e-12 + 0.102e-12, -0.337e-12 - 0.102e-12, float("nan")])
def test_agreement_fails_beyond_two_steps_or_on_nan(traced):
    with pytest.raises(measure.MeasureError):
        mode_pd.agreement(traced, -0.337e-12, "normal")


# operating point

TRAIN_LOG = """Circuit: * seed1_normal_bisect_0 at tt
Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
cal_mode                           3.01684e-09
xbbpd.sa_p                                 0.7
xbbpd.xlatch.pq2                      0.490711
n.xbbpd.xlatch.nnset#dbody                0.25
vclear#branch                     -1.41562e-10

No. of Data Rows : 1746
"""


def test_operating_point_reads_nodes_only():
    assert mode_pd.operating_point(TRAIN_LOG) == {"cal_mode": 3.01684e-09, "xbbpd.sa_p": 0.7,
                                                  "xbbpd.xlatch.pq2": 0.490711}


@pytest.mark.parametrize("log", ["No. of Data Rows : 1746\n",
                                 TRAIN_LOG.replace("0.490711", "0.490711 V"),
                                 TRAIN_LOG.replace("0.490711", "nothing"),
                                 TRAIN_LOG.split("cal_mode")[0] + "\n"])
def test_operating_point_fails_on_missing_or_garbled_table(log):
    with pytest.raises(measure.MeasureError):
        mode_pd.operating_point(log)


def test_nodesets_known_lines():
    assert mode_pd.nodesets({"cal_mode": 0.0, "xbbpd.sa_p": 0.7}).splitlines() == [
        ".nodeset v(cal_mode)=0.000000e+00", ".nodeset v(xbbpd.sa_p)=7.000000e-01"]


class Written(Exception):
    pass


@pytest.fixture
def decks(monkeypatch, tmp_path):
    written = []

    def run(ctx, name, body):
        written.append(body)
        raise Written

    monkeypatch.setattr(mode_pd.spice, "run", run)
    ctx = mode_pd.spice.Context(tmp_path / "h", tmp_path / "n", tmp_path, "tt", VDD, 25.0, 2, {})
    return ctx, written


def test_train_sets_the_nodeset_it_is_given(decks):
    ctx, written = decks
    for start in (None, {"xbbpd.sa_p": 0.7}):
        with pytest.raises(Written):
            mode_pd.Detector(ctx, "normal", start=start).train([0.0])
    assert ".nodeset" not in written[0]
    assert written[1].index(".nodeset v(xbbpd.sa_p)=7.000000e-01") < written[1].index(".control")



# traces

class FakeSession:
    """Stands in for ngspice: records commands and writes a latch that reads early below the offset."""

    def __init__(self, ctx, name, body, offset=0.0):
        self.folder = ctx.dir / name
        self.folder.mkdir(parents=True)
        self.body, self.lines, self.offset = body, [], offset
        self.closed = self.abandoned = False

    def command(self, *lines):
        self.lines += lines
        if lines[0].startswith("wrdata decision.txt"):
            points = [float(x) for x in self.alters()[-1].split()]
            # the last pulse's rise is the middle of its first ramp
            rise = 0.5 * (points[-10] + points[-8])
            k = round((rise - mode_pd.CLOCK_START) / mode_pd.CYCLE)
            early = rise - (mode_pd.CLOCK_START + k * mode_pd.CYCLE) < self.offset
            end = mode_pd.CLOCK_START + (k + 1) * mode_pd.CYCLE
            level = VDD if early else 0.0
            (self.folder / "decision.txt").write_text(f"0 {level} 0 {VDD - level}\n{end} {level} {end} {VDD - level}\n")
        return ""

    def advance(self, until, *lines):
        self.lines += [f"stop when time > {until:.6e}", *lines]
        return ""

    def alters(self):
        return [line.split("[ ")[1].rstrip(" ]") for line in self.lines if line.startswith("alter")]

    def abandon(self):
        self.abandoned = True


@pytest.fixture
def traces(monkeypatch, tmp_path):
    made = []

    def session(ctx, name, body):
        made.append(FakeSession(ctx, name, body, offset=0.37e-12))
        return made[-1]

    monkeypatch.setattr(mode_pd, "Session", session)
    ctx = mode_pd.spice.Context(tmp_path / "h", tmp_path / "n", tmp_path, "tt", VDD, 25.0, 2, {})
    return ctx, made


@pytest.mark.parametrize("mode, source", [("normal", "vfb_src"), ("cal", "vrep_src")])
def test_trace_puts_each_pulse_behind_the_last_read(traces, mode, source):
    ctx, made = traces
    trace = mode_pd.Trace(mode_pd.Detector(ctx, mode, start={"early": 0.0}), "trace")
    assert trace.decide(0.3e-12) == 1
    assert trace.decide(0.4e-12) == 0
    session = made[0]
    alter = [line for line in session.lines if line.startswith("alter")][-1]
    assert alter.startswith(f"alter @{source}[pwl] = [ ")
    points = [float(x) for x in session.alters()[-1].split()]
    times, levels = points[0::2], points[1::2]
    cycle, start = mode_pd.CYCLE, mode_pd.CLOCK_START
    # spare, then two pulses, each with a hold at 0.82 of its cycle
    rises = [start - 30e-12, start + cycle + 0.3e-12, start + 2 * cycle + 0.4e-12]
    want = [0.0]
    for k, rise in enumerate(rises):
        want += [rise - 10e-12, rise + 10e-12, rise + cycle / 2 - 10e-12, rise + cycle / 2 + 10e-12,
                 start + k * cycle + 0.82 * cycle]
    assert times == pytest.approx(want, abs=1e-18)
    assert levels == [VDD] + [VDD, 0.0, 0.0, VDD, VDD] * 3
    stops = [line for line in session.lines if line.startswith("stop when")]
    assert stops[-1] == f"stop when time > {start + 2 * cycle + 0.8 * cycle:.6e}"
    assert stops[0] == f"stop when time > {start + 0.8 * cycle:.6e}"


def test_trace_rejects_a_pulse_before_the_last_read(traces):
    ctx, made = traces
    trace = mode_pd.Trace(mode_pd.Detector(ctx, "cal", start={"early": 0.0}), "trace")
    with pytest.raises(measure.MeasureError, match="before the last read"):
        trace.decide(-46e-12)
    assert trace.decide(-40e-12) == 1


def test_trace_stops_at_its_cycle_count(traces):
    ctx, made = traces
    trace = mode_pd.Trace(mode_pd.Detector(ctx, "cal", start={"early": 0.0}), "trace", cycles=2)
    trace.decide(0.0)
    trace.decide(0.0)
    with pytest.raises(measure.MeasureError, match="more than 2"):
        trace.decide(0.0)


def test_trace_sets_shifts_before_the_transient(traces):
    ctx, made = traces
    mode_pd.Trace(mode_pd.Detector(ctx, "normal", [("n.xbbpd.xsa.nninp", 1e-3)], start={"early": 0.0}), "t")
    lines = made[0].lines
    assert lines[0].startswith("alter @n.xbbpd.xsa.nninp[delvtrand] = 1.000000e-03")
    assert lines.index("stop when time > 3.900000e-10") < [i for i, line in enumerate(lines)
                                                              if line.startswith("tran ")][0]
    assert ".nodeset v(early)=0.000000e+00" in made[0].body


def test_pulse_points_with_holds():
    points = mode_pd.pulse_points([100e-12], 50e-12, 20e-12, VDD, invert=True, holds=[200e-12])
    assert [t for t, _ in points] == pytest.approx([0.0, 90e-12, 110e-12, 140e-12, 160e-12, 200e-12], abs=1e-18)
    assert [v for _, v in points] == [VDD, VDD, 0.0, 0.0, VDD, VDD]
    with pytest.raises(ValueError):
        mode_pd.pulse_points([100e-12], 50e-12, 20e-12, VDD, holds=[155e-12])
    with pytest.raises(ValueError):
        mode_pd.pulse_points([100e-12, 400e-12], 50e-12, 20e-12, VDD, holds=[200e-12])


def test_paused_needs_the_stop_condition():
    mode_pd.paused("1 : condition met: stop  when time > 3.9e-10\ntran simulation interrupted\n", "t")
    for text in ("No. of Data Rows : 1753\n", "condition met\n", ""):
        with pytest.raises(mode_pd.spice.SimError):
            mode_pd.paused(text, "t")


class FakeProcess:
    def __init__(self, lines):
        self.stdin = io.StringIO()
        self.stdout = iter(lines)


@pytest.mark.parametrize("lines, error", [
    (["ngspice 3 -> tran\n", "doAnalyses: TRAN:  Timestep too small; time = 6.1e-09\n", "pd_mark_1\n"],
     "too small"),
    (["ngspice 3 -> tran\n"], "stopped"),
])
def test_session_command_raises_on_errors_and_a_lost_process(monkeypatch, tmp_path, lines, error):
    monkeypatch.setattr(mode_pd.subprocess, "Popen", lambda *a, **k: FakeProcess(lines))
    ctx = mode_pd.spice.Context(tmp_path / "h", tmp_path / "n", tmp_path, "tt", VDD, 25.0, 2, {})
    session = mode_pd.Session(ctx, "t", "")
    with pytest.raises(mode_pd.spice.SimError, match=error):
        session.command("tran 0.5p 1n 0 1p")


def test_session_command_returns_what_came_before_its_mark(monkeypatch, tmp_path):
    lines = ["ngspice 2 -> print x\n", "x = 1.0\n", "ngspice 3 -> echo pd_mark_1\n", "pd_mark_1\n", "later\n"]
    monkeypatch.setattr(mode_pd.subprocess, "Popen", lambda *a, **k: FakeProcess(lines))
    ctx = mode_pd.spice.Context(tmp_path / "h", tmp_path / "n", tmp_path, "tt", VDD, 25.0, 2, {})
    session = mode_pd.Session(ctx, "t", "")
    assert session.command("print x") == "ngspice 2 -> print x\nx = 1.0\nngspice 3 -> echo pd_mark_1\n"
    assert session.process.stdin.getvalue() == "print x\necho pd_mark_1\n"


@pytest.mark.parametrize("offset", [-0.024e-12, 0.0, 0.024e-12])
def test_proof_search_takes_two_decisions_around_the_nominal_centre(offset):
    calls = []
    (low, high), _ = mode_pd.search(single(offset, calls), -mode_pd.PROOF_SPREAD, mode_pd.PROOF_SPREAD,
                                    reach=mode_pd.SPAN)
    assert len(calls) == 2
    assert low < offset <= high
    assert high - low == pytest.approx(0.05e-12, abs=1e-18)


@pytest.mark.parametrize("message, retried", [("no full decision at 1.89e-09 s", True),
                                              ("the span does not bracket the offset", False)])
def test_seed_searched_again_only_after_an_undecided_latch(monkeypatch, tmp_path, message, retried):
    asked = []

    def traced(self, low, high, reach=0.0, prove=False):
        raise measure.MeasureError(message)

    def rounds(self, low, high, **search):
        asked.append((low, high, search))
        return 0.31e-12, 0.3e-12, 0.35e-12

    monkeypatch.setattr(mode_pd.Detector, "traced_offset", traced)
    monkeypatch.setattr(mode_pd.Detector, "offset", rounds)
    ctx = mode_pd.spice.Context(tmp_path / "h", tmp_path / "n", tmp_path, "tt", VDD, 25.0, 2, {})
    devices = [("n.xbbpd.xsa.nninp", 8, 40e-9)]
    if not retried:
        with pytest.raises(measure.MeasureError, match="bracket"):
            mode_pd.seed_offset(ctx, devices, 3, "normal", 0.1e-12)
        return
    assert mode_pd.seed_offset(ctx, devices, 3, "normal", 0.1e-12) == pytest.approx(0.31e-12, abs=1e-18)
    low, high, search = asked[0]
    assert (low, high) == pytest.approx((-0.8e-12, 1.0e-12), abs=1e-18)
    assert search == {"first": 4, "points": 3, "reach": mode_pd.SPAN}


# pin skew

def pin_context(tmp_path):
    return mode_pd.spice.Context(tmp_path / "h", tmp_path / "n", tmp_path, "tt", VDD, 25.0, 2, {})


@pytest.mark.parametrize("lag", [4.2e-12, -4.2e-12])
def test_nominal_offset_is_read_at_the_pins(monkeypatch, tmp_path, lag):
    # the data reaches its pin lag after its source edge, and the detector turns at -0.37 ps at the pins
    threshold = -0.37e-12

    def train(self, skews, cycle=None, tag="train"):
        return [{"skew": skew + lag, "early": int(skew + lag < threshold), "resolve": 50e-12} for skew in skews]

    monkeypatch.setattr(mode_pd.Detector, "train", train)
    detector = mode_pd.Detector(pin_context(tmp_path), "normal")
    offset, low, high = detector.offset(first=mode_pd.NOMINAL_POINTS, points=mode_pd.NOMINAL_POINTS)
    assert low < threshold - lag <= high
    assert high - low <= mode_pd.RESOLUTION * (1 + 1e-9)
    assert offset == pytest.approx(0.5 * (low + high) + lag, abs=1e-18)
    assert abs(offset - threshold) <= 0.5 * mode_pd.RESOLUTION + 1e-18


@pytest.mark.parametrize("prove", [False, True])
@pytest.mark.parametrize("lag", [3.1e-12, -3.1e-12])
def test_traced_offset_is_read_at_the_pins(monkeypatch, tmp_path, lag, prove):
    threshold = 0.412e-12
    made = []

    class PinTrace:
        def __init__(self, detector, tag):
            self.skews = []
            made.append(self)

        def decide(self, skew):
            self.skews.append(skew)
            return int(skew + lag < threshold)

        def close(self):
            return [skew + lag for skew in self.skews]

        def abandon(self):
            raise AssertionError("a good trace was abandoned")

    monkeypatch.setattr(mode_pd, "Trace", PinTrace)
    # the nominal runs' centre in source skew, off the grid of the threshold
    centre = threshold - lag + 0.3137e-12
    detector = mode_pd.Detector(pin_context(tmp_path), "cal", start={"early": 0.0})
    offset, low, high = detector.traced_offset(centre - mode_pd.SEED_SPREAD, centre + mode_pd.SEED_SPREAD,
                                               reach=mode_pd.SPAN, prove=prove)
    assert low < threshold - lag <= high
    assert high - low == pytest.approx(mode_pd.RESOLUTION, abs=1e-18)
    assert offset == pytest.approx(0.5 * (low + high) + lag, abs=1e-18)
    assert abs(offset - threshold) <= 0.5 * mode_pd.RESOLUTION + 1e-18
    if prove:
        assert made[0].skews[-9:] == mode_pd.proof_skews(low, high)


def pin_wave(t, rises, width, ramp=4e-12):
    """Pulses that rise through half supply at each time and fall width later."""
    points = [(0.0, 0.0)]
    for rise in rises:
        points += [(rise - ramp / 2, 0.0), (rise + ramp / 2, VDD), (rise + width - ramp / 2, VDD),
                   (rise + width + ramp / 2, 0.0)]
    times, levels = zip(*points)
    return np.interp(t, times, levels)


def level_wave(t, first, changes, ramp=4e-12):
    """A level that starts at first and takes each (time, level) in changes, ramping over ramp."""
    points, level = [(0.0, first)], first
    for time, new in changes:
        points += [(time - ramp / 2, level), (time + ramp / 2, new)]
        level = new
    times, levels = zip(*points)
    return np.interp(t, times, levels)


CLOCK_PIN_DELAY = 9.5e-12
DATA_PIN_DELAY = 13.0e-12


class WaveSession(FakeSession):
    """A session that also writes the pins' waves of the trace it serves, with a data pulse left out on request."""
    trace, drop = None, None

    def command(self, *lines):
        if lines[0].startswith("wrdata wave.txt"):
            cycle = mode_pd.CYCLE
            clocks = self.trace.clocks[:len(self.trace.rises)]
            rises = [rise for k, rise in enumerate(self.trace.rises) if k != self.drop]
            t = np.arange(0.0, clocks[-1] + cycle, 0.5e-12)
            clock = pin_wave(t, [c + CLOCK_PIN_DELAY for c in clocks], cycle / 2)
            data = pin_wave(t, [r + DATA_PIN_DELAY for r in rises], cycle / 2)
            np.savetxt(self.folder / "wave.txt", np.column_stack([t, clock, t, data]))
            return ""
        return super().command(*lines)

    def close(self):
        self.closed = True
        return ""


@pytest.mark.parametrize("drop, error", [(None, None), (2, "data edges")])
def test_trace_gives_the_skew_at_the_pins(monkeypatch, tmp_path, drop, error):
    made = []

    def session(ctx, name, body):
        made.append(WaveSession(ctx, name, body, offset=0.37e-12))
        return made[-1]

    monkeypatch.setattr(mode_pd, "Session", session)
    trace = mode_pd.Trace(mode_pd.Detector(pin_context(tmp_path), "cal", start={"early": 0.0}), "trace")
    skews = [0.3e-12, 0.4e-12, -2.5e-12]
    for skew in skews:
        trace.decide(skew)
    made[0].trace, made[0].drop = trace, drop
    if error:
        with pytest.raises(measure.MeasureError, match=error):
            trace.close()
        return
    pins = trace.close()
    assert len(pins) == len(skews)
    for pin, skew in zip(pins, skews):
        assert pin == pytest.approx(skew + DATA_PIN_DELAY - CLOCK_PIN_DELAY, abs=1e-15)


@pytest.mark.parametrize("drop, error", [(None, None), (2, "data edges")])
def test_train_gives_the_skew_at_the_pins(monkeypatch, tmp_path, drop, error):
    # the latch turns 60 ps after each clock edge, and sa_p falls through 10% of vdd 36.6 ps after it
    cycle, start = mode_pd.CYCLE, mode_pd.CLOCK_START
    skews, decided = [0.3e-12, -0.45e-12, 1.2e-12], [0, 1, 0]

    def run(ctx, name, body):
        folder = ctx.dir / name
        folder.mkdir(parents=True)
        clocks = [start + k * cycle + CLOCK_PIN_DELAY for k in range(len(skews) + 1)]
        data = [start - 30e-12] + [start + (k + 1) * cycle + skew for k, skew in enumerate(skews)]
        data = [rise + DATA_PIN_DELAY for k, rise in enumerate(data) if k != drop]
        t = np.arange(0.0, start + (len(skews) + 0.85) * cycle, 0.25e-12)
        early = level_wave(t, 0.0, [(c + 60e-12, VDD * d) for c, d in zip(clocks, [1] + decided)])
        sa_p = VDD - pin_wave(t, [c + 35e-12 for c in clocks], cycle / 2)
        columns = [pin_wave(t, clocks, cycle / 2), pin_wave(t, data, cycle / 2), early, VDD - early, sa_p,
                   np.full(t.size, VDD)]
        np.savetxt(folder / "wave.txt", np.column_stack([x for column in columns for x in (t, column)]))
        return ""

    monkeypatch.setattr(mode_pd.spice, "run", run)
    detector = mode_pd.Detector(pin_context(tmp_path), "normal", start={"early": 0.0})
    if error:
        with pytest.raises(measure.MeasureError, match=error):
            detector.train(skews)
        return
    results = detector.train(skews)
    assert [result["early"] for result in results] == decided
    for result, skew in zip(results, skews):
        assert result["skew"] == pytest.approx(skew + DATA_PIN_DELAY - CLOCK_PIN_DELAY, abs=1e-15)
        assert result["resolve"] == pytest.approx(36.6e-12, abs=1e-15)


def toggles(t, edges, ramp=4e-12):
    """A wave that starts low and toggles at each time in edges, crossing half the supply exactly there."""
    points, level = [(0.0, 0.0)], 0.0
    for edge in edges:
        points += [(edge - ramp / 2, level), (edge + ramp / 2, VDD - level)]
        level = VDD - level
    times, levels = zip(*points)
    return np.interp(t, times, levels)


@pytest.mark.parametrize("rise_delays, fall_delays, want", [
    ([37e-12, 30e-12, 30e-12, 30e-12, 30e-12], [32e-12] * 5, 37e-12),
    ([30e-12] * 5, [32e-12, 32e-12, 32e-12, 32e-12, 36e-12], 36e-12),
])
def test_power_run_takes_the_slowest_receiver_edge(monkeypatch, tmp_path, rise_delays, fall_delays, want):
    # a rise or a fall, first or last in the run, well above the mean of its own edges; the detector answers
    # 70 ps after ref, 73 ps in cycle 3
    clocks = mode_pd.CLOCK_START + mode_pd.REF_PERIOD * np.arange(mode_pd.POWER_CYCLES + 1)
    half = mode_pd.REF_PERIOD / 2
    refs = clocks + np.array(rise_delays)
    answers = refs + np.where(np.arange(clocks.size) == 3, 73e-12, 70e-12)
    t = np.arange(0, clocks[-1] + half + mode_pd.POWER_TAIL, 1e-12)
    early = [edge for k in range(0, clocks.size, 2) for edge in (answers[k], clocks[k] + 0.9 * mode_pd.REF_PERIOD)]
    early_b = [edge for k in range(1, clocks.size, 2) for edge in (answers[k], clocks[k] + 0.9 * mode_pd.REF_PERIOD)]
    waves = [toggles(t, np.sort(np.concatenate([clocks, clocks + half]))),
             toggles(t, np.sort(np.concatenate([refs, clocks + half + np.array(fall_delays)]))),
             toggles(t, early), toggles(t, early_b), np.full(t.size, -1e-3), np.full(t.size, -0.5e-3)]
    monkeypatch.setattr(mode_pd.spice, "run", lambda ctx, name, body: "")
    monkeypatch.setattr(mode_pd.spice, "read_wrdata", lambda path, columns: (t, waves))
    ctx = mode_pd.spice.Context(tmp_path / "h", tmp_path / "n", tmp_path, "tt", VDD, 25.0, 2, {})
    figures = mode_pd.power_run(ctx)
    assert abs(figures["refrx_delay_ps"] - want * 1e12) < 0.001
    assert abs(figures["pd_delay_ps"] - 73.0) < 0.001
    assert abs(figures["refrx_power_mw"] - 0.35) < 1e-9 and abs(figures["pd_power_mw"] - 1.05) < 1e-9
