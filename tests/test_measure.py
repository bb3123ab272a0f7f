import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import measure  # noqa: E402
import spice  # noqa: E402

FS = 1e-15


def square(period, duty, cycles, step=1e-13, delay=0.0, vdd=0.7, edge=5e-12):
    t = np.arange(0, cycles * period, step)
    phase = np.mod(t - delay, period)
    high = duty * period
    v = np.clip(np.minimum(phase / edge, (high - phase) / edge + 1), 0, 1)
    v = np.where(phase < high + edge, v, 0.0) * vdd
    return t, v


def test_periods_known_answer():
    t, v = square(250e-12, 0.5, 10)
    p = measure.periods(t, v, 0.35)
    assert p.size == 9
    assert np.allclose(p, 250e-12, rtol=0, atol=1e-15)


def test_rise_and_fall_are_not_swapped():
    t, v = square(200e-12, 0.3, 4, delay=20e-12, edge=2e-12)
    rises, falls = measure.crossings(t, v, 0.35, "rise"), measure.crossings(t, v, 0.35, "fall")
    assert rises[0] == pytest.approx(21e-12, abs=1e-15)
    assert falls[0] == pytest.approx(20e-12 + 60e-12 + 1e-12, abs=1e-15)


def test_duty_known_answer():
    t, v = square(250e-12, 0.3, 6, edge=2e-12)
    assert np.allclose(measure.duty(t, v, 0.35), 0.3, rtol=0, atol=1e-6)


def test_worst_picks_both_orders():
    assert measure.worst([1.0, 3.0], "max") == 3.0
    assert measure.worst([3.0, 1.0], "max") == 3.0
    assert measure.worst([1.0, 3.0], "min") == 1.0
    assert measure.worst([3.0, 1.0], "min") == 1.0


def test_nearest_offsets_sign():
    assert measure.nearest_offsets([10.0], [9.0, 15.0])[0] == pytest.approx(-1.0)
    assert measure.nearest_offsets([10.0], [5.0, 12.0])[0] == pytest.approx(2.0)


def test_supply_power_known_answer():
    t = np.linspace(0, 1e-9, 101)
    i = -np.full_like(t, 1e-3)
    assert measure.supply_power(t, i, 0.7, 0, 1e-9) == pytest.approx(0.7e-3, rel=1e-9)
    with pytest.raises(measure.MeasureError):
        measure.supply_power(t, i, 0.7, 0, 2e-9)


@pytest.mark.parametrize("t, v", [([], []), ([0, 1, 2], [0, 1]), ([0, 2, 1], [0, 1, 0]), ([0, 1], [0, float("nan")])])
def test_garbled_series_fail(t, v):
    with pytest.raises(measure.MeasureError):
        measure.crossings(t, v, 0.5, "rise")


def test_no_edges_fail():
    with pytest.raises(measure.MeasureError):
        measure.periods([0, 1, 2], [0, 0, 0], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1], [0, 1], 0.5, "up")


def test_log_checks():
    good = "tpd = 1.5e-12 targ= 1\nTotal analysis time (seconds) = 1\n"
    spice.check(good, "x")
    assert spice.measures(good, ["tpd"]) == {"tpd": 1.5e-12}
    with pytest.raises(spice.SimError):
        spice.check("tpd = 1\n", "x")
    with pytest.raises(spice.SimError):
        spice.check("Error: timestep too small\nTotal analysis time\n", "x")
    with pytest.raises(spice.SimError):
        spice.measures("meas tran tpd failed!\ntpd = 1.0\n", ["tpd"])
    with pytest.raises(spice.SimError):
        spice.measures(good, ["tdel"])


def test_wrdata_garbled(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("0 1 0\n1 2 1\n")
    with pytest.raises(spice.SimError):
        spice.read_wrdata(path)
    with pytest.raises(spice.SimError):
        spice.read_wrdata(tmp_path / "missing.txt")
    path.write_text("0 1 0 3\n1 2 1 4\n")
    time, (a, b) = spice.read_wrdata(path)
    assert list(b) == [3, 4]


def test_wrdata_repeated_and_backward_time(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("0 0 0 0\n1 1 1 1\n1 1 1 2\n2 2 2 3\n")
    time, (a, b) = spice.read_wrdata(path, 2)
    assert list(time) == [0, 1, 2]
    assert list(b) == [0, 2, 3]
    path.write_text("0 0\n2 1\n1 2\n")
    with pytest.raises(spice.SimError):
        spice.read_wrdata(path)


def test_last_period_known_answer():
    # a 300 ps clock at 40% duty, 50 ps late, held from 40 ps to 1.0 ns
    t, v = square(300e-12, 0.4, 5, edge=2e-12, delay=50e-12)
    rises, falls = measure.crossings(t, v, 0.35, "rise"), measure.crossings(t, v, 0.35, "fall")
    period = measure.last_period(rises, falls, 40e-12, 1.0e-9)
    assert abs(period - 300e-12) < 5e-15


@pytest.mark.parametrize("rises, falls, want", [
    ([100e-12, 340e-12, 580e-12], [210e-12, 460e-12], 240e-12),
    ([100e-12, 350e-12], [210e-12, 455e-12, 700e-12], 245e-12),
])
def test_last_period_takes_the_pair_that_ends_later(rises, falls, want):
    # unequal rise and fall periods, the later pair once of each kind
    got = measure.last_period(np.array(rises), np.array(falls), 50e-12, 800e-12)
    assert abs(got - want) < 1e-15


def test_last_period_ignores_edges_outside_the_window():
    rises = np.array([100e-12, 400e-12, 690e-12, 990e-12])
    falls = np.array([250e-12, 545e-12, 840e-12])
    # the pair 690 to 990 ps ends past 900 ps, and 100 ps starts before the window
    assert abs(measure.last_period(rises, falls, 150e-12, 900e-12) - 295e-12) < 1e-15


@pytest.mark.parametrize("rises, falls", [
    ([100e-12], [250e-12]),
    ([], []),
    ([100e-12, float("nan")], [250e-12, 500e-12]),
    ([400e-12, 100e-12], [250e-12]),
])
def test_last_period_without_a_whole_period_fails(rises, falls):
    with pytest.raises(measure.MeasureError):
        measure.last_period(np.array(rises), np.array(falls), 0.0, 1e-9)


def test_transitions():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0]) * 1e-12
    v = np.array([0.0, 0.7, 0.7, 0.0, 0.0, 0.7])
    assert measure.transitions(t, v, 0.35) == pytest.approx([0.5e-12, 2.5e-12, 4.5e-12], abs=1e-18)
    assert measure.transitions(t, 0.7 - v, 0.35) == pytest.approx([0.5e-12, 2.5e-12, 4.5e-12], abs=1e-18)
    assert measure.transitions(t, np.zeros(6), 0.35).size == 0
    with pytest.raises(measure.MeasureError):
        measure.transitions(t[::-1], v, 0.35)


@pytest.mark.parametrize("end, want", [(900e-12, 280e-12), (800e-12, 285e-12)])
def test_last_period_reads_the_last_pair_of_a_settling_clock(end, want):
    # every period differs, so any pair but the last of the later kind gives another answer
    rises = np.array([0.0, 300e-12, 590e-12, 870e-12])
    falls = np.array([150e-12, 445e-12, 730e-12])
    assert abs(measure.last_period(rises, falls, 0.0, end) - want) < 1e-15
    assert abs(measure.last_period(rises + 1e-9, falls + 1e-9, 1e-9, end + 1e-9) - want) < 1e-15


@pytest.mark.parametrize("start, end, want", [(100e-12, 690e-12, 290e-12), (100e-12, 500e-12, 300e-12)])
def test_last_period_counts_edges_on_the_window_ends(start, end, want):
    rises = np.array([100e-12, 400e-12, 690e-12])
    falls = np.array([250e-12, 545e-12])
    assert abs(measure.last_period(rises, falls, start, end) - want) < 1e-15


def test_mean_period_known_answer():
    rises = np.concatenate((1e-9 + 250e-12 * np.arange(6), 2.25e-9 + 260e-12 * np.arange(1, 6)))
    falls = rises + 120e-12
    # the last two rising periods are 260 ps; the falls give the same
    assert abs(measure.mean_period(rises, falls, 2.3e-9, rises[-1] + 1e-12, 2) - 260e-12) < 0.001 * FS
    # one period each across the change: the rise pair 260 ps, the fall pair 250 ps before the change
    end = 2.25e-9 + 260e-12 + 1e-12
    assert abs(measure.mean_period(rises, falls, 1.9e-9, end, 1) - 255e-12) < 0.001 * FS
    # only the rises hold three periods from 1.74 ns to 2.52 ns
    assert abs(measure.mean_period(rises, falls, 1.74e-9, 2.52e-9, 3) - (2.51e-9 - 1.75e-9) / 3) < 0.001 * FS
    with pytest.raises(measure.MeasureError):
        measure.mean_period(rises, falls, 2.3e-9, 2.4e-9, 1)
    with pytest.raises(measure.MeasureError):
        measure.mean_period(rises[::-1], falls, 1e-9, 4e-9, 1)
