import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import measure  # noqa: E402
import mode_div  # noqa: E402

PERIOD = 250e-12
VDD = 0.7


def clock_rises(count, first=1e-9, period=PERIOD):
    return first + period * np.arange(count)


def fb_after(rises, edges, delay):
    """fb rise times for fb edges caused by the given 1-based clock edges."""
    return np.array([rises[edge - 1] + delay for edge in edges])


def square(edges, t_end, step=0.5e-12, ramp=4e-12):
    """Wave that toggles at each time in edges, starting low, with linear ramps centred on each time."""
    t = np.arange(0, t_end, step)
    v = np.zeros_like(t)
    level = 0.0
    for time in edges:
        target = VDD - level
        ramp_part = np.clip((t - time + ramp / 2) / ramp, 0, 1)
        v = np.where(t >= time - ramp / 2, level + (target - level) * ramp_part, v)
        level = target
    return t, v


def test_counts_known_answer():
    rises = clock_rises(60)
    fb = fb_after(rises, [16, 32, 48], 95e-12)
    start, counts, delays = mode_div.divider_counts(rises, fb, release=0.9e-9)
    assert start == 16
    assert list(counts) == [16, 16]
    assert np.allclose(delays, 95e-12, atol=1e-15)
    assert mode_div.count_errors(start, counts, 16) == 0


def test_late_start_and_short_period_are_errors():
    rises = clock_rises(60)
    fb = fb_after(rises, [17, 33, 48], 95e-12)
    start, counts, _ = mode_div.divider_counts(rises, fb, release=0.9e-9)
    assert start == 17
    assert list(counts) == [16, 15]
    assert mode_div.count_errors(start, counts, 16) == 2
    assert mode_div.count_errors(16, [16, 17], 16) == 1


def test_start_counts_only_edges_after_release():
    rises = clock_rises(60)
    release = rises[4] + 0.3 * PERIOD
    fb = fb_after(rises, [5 + 8, 5 + 16, 5 + 24], 60e-12)
    start, counts, _ = mode_div.divider_counts(rises, fb, release)
    assert start == 8
    assert list(counts) == [8, 8]


def test_delay_longer_than_a_period_later_on_still_counts():
    rises = np.concatenate([clock_rises(16), 1e-9 + 16 * PERIOD + 50e-12 * np.arange(1, 40)])
    fb = np.array([rises[15] + 95e-12, rises[31] + 97e-12, rises[47] + 96e-12])
    start, counts, delays = mode_div.divider_counts(rises, fb, release=0.9e-9)
    assert start == 16
    assert list(counts) == [16, 16]
    assert np.allclose(delays, [95e-12, 97e-12, 96e-12], atol=1e-15)


def test_missing_or_garbled_edges_fail():
    rises = clock_rises(40)
    with pytest.raises(measure.MeasureError):
        mode_div.divider_counts(rises, np.array([]), release=0.9e-9)
    with pytest.raises(measure.MeasureError):
        mode_div.divider_counts(rises[::-1], fb_after(rises, [16, 32], 9e-11), release=0.9e-9)
    with pytest.raises(measure.MeasureError):
        mode_div.divider_counts(rises, np.array([0.5e-9, 2e-9]), release=0.4e-9)
    with pytest.raises(measure.MeasureError):
        mode_div.divider_counts(rises, fb_after(rises, [16], 9e-11), release=rises[-1] + 1e-12)


def test_counts_from_waveforms_use_rising_edges():
    rises = clock_rises(40)
    clock_edges = np.sort(np.concatenate([rises, rises + PERIOD / 2]))
    t, clk = square(clock_edges, 12e-9)
    fb_edges = [rises[7] + 80e-12, rises[11] + 80e-12, rises[15] + 80e-12, rises[19] + 80e-12,
                rises[23] + 80e-12, rises[27] + 80e-12]
    _, fb = square(fb_edges, 12e-9)
    level = VDD / 2
    start, counts, delays = mode_div.divider_counts(measure.crossings(t, clk, level, "rise"),
                                                    measure.crossings(t, fb, level, "rise"), 0.9e-9)
    assert start == 8
    assert list(counts) == [8, 8]
    assert np.allclose(delays, 80e-12, atol=0.5e-12)
    high, low = mode_div.level_cycles(t, fb, level, measure.crossings(t, clk, level, "rise"), 0, t[-1])
    assert (high, low) == (4, 4)


@pytest.mark.parametrize("high_edges,low_edges", [(4, 8), (8, 4)])
def test_level_cycles_keeps_high_and_low_apart(high_edges, low_edges):
    rises = clock_rises(60)
    clock_edges = np.sort(np.concatenate([rises, rises + PERIOD / 2]))
    t, clk = square(clock_edges, 17e-9)
    period = high_edges + low_edges
    fb_edges = []
    for k in range(1, 4):
        fb_edges += [rises[k * period - 1] + 70e-12, rises[k * period + high_edges - 1] + 70e-12]
    _, fb = square(fb_edges, 17e-9)
    level = VDD / 2
    high, low = mode_div.level_cycles(t, fb, level, measure.crossings(t, clk, level, "rise"), 0, t[-1])
    assert (high, low) == (high_edges, low_edges)


def test_level_cycles_needs_whole_phases():
    t, clk = square(clock_rises(10), 5e-9)
    _, fb = square([2e-9], 5e-9)
    with pytest.raises(measure.MeasureError):
        mode_div.level_cycles(t, fb, VDD / 2, clock_rises(10), 0, t[-1])


def test_pin_capacitance_known_answer():
    step = 0.1e-12
    t = np.arange(0, 2e-9, step)
    capacitance = 0.6e-15
    rises = 0.5e-9 + PERIOD * np.arange(4)
    v = np.zeros_like(t)
    for edge in rises:
        v += np.clip((t - edge + 5e-12) / 10e-12, 0, 1) - np.clip((t - edge - PERIOD / 2 + 5e-12) / 10e-12, 0, 1)
    current = capacitance * np.gradient(v * VDD, t)
    got = mode_div.pin_capacitance(t, current, rises, VDD, PERIOD / 4)
    assert abs(got - capacitance) < 0.001e-15
    with pytest.raises(measure.MeasureError):
        mode_div.pin_capacitance(t, current, [5e-9], VDD, PERIOD / 4)


def test_sweep_limit_stops_at_first_wrong_count():
    frequencies = [6e9, 8e9, 10e9, 12e9, 14e9]
    assert mode_div.sweep_limit(frequencies, [16, 16, 16, 15, 16], [1, 1, 1, 1, 1], 16, 0.9) == (10e9, False)
    assert mode_div.sweep_limit(frequencies, [16, 15, 16, 16, 16], [1, 1, 1, 1, 1], 16, 0.9) == (6e9, False)
    assert mode_div.sweep_limit(frequencies, [16] * 5, [1, 1, 1, 1, 1], 16, 0.9) == (14e9, False)


def test_sweep_limit_flags_a_source_that_no_longer_swings():
    frequencies = [6e9, 8e9, 10e9]
    assert mode_div.sweep_limit(frequencies, [8, 8, 8], [1.0, 0.95, 0.6], 8, 0.9) == (8e9, True)


def test_sweep_limit_fails_without_a_good_step():
    with pytest.raises(measure.MeasureError):
        mode_div.sweep_limit([6e9, 8e9], [15, 16], [1, 1], 16, 0.9)
    with pytest.raises(measure.MeasureError):
        mode_div.sweep_limit([6e9, 8e9], [16], [1, 1], 16, 0.9)
    with pytest.raises(measure.MeasureError):
        mode_div.sweep_limit([], [], [], 16, 0.9)


def test_clock_source_edges():
    text, end = mode_div.clock_pwl([250e-12, 125e-12], "low", 1e-9, VDD)
    values = [float(x) for x in re.findall(r"[-+\d.e]+", text[4:-1])]
    times, levels = values[0::2], values[1::2]
    assert levels[0] == 0.0
    mids = [t0 + mode_div.EDGE / 2 for t0, t1, a, b in zip(times, times[1:], levels, levels[1:]) if b > a]
    assert np.allclose(mids, [1e-9 + mode_div.EDGE / 2, 1.25e-9 + mode_div.EDGE / 2], atol=1e-15)
    assert abs(end - 1.375e-9) < 1e-18
    text, _ = mode_div.clock_pwl([250e-12], "high", 1e-9, VDD)
    assert float(re.findall(r"[-+\d.e]+", text[4:-1])[1]) == VDD


LISTING = """
* runnable listing
n.xdut.xcell1.nxa_clk xdut.xcell1.xa dco_pin xdut.xcell1.xa2 vdd_dut pmos_lvt nfin=1 l=20n
n.xdut.xcell1.xffa.nqclk xdut.a1 dco_pin xdut.xcell1.xffa.f 0 nmos_lvt nfin=2 l=20n
n.xdut.xcell1.nxa_na xdut.xcell1.xa xdut.a1 0 0 nmos_lvt nfin=3 l=20n
n.xrep.xcell1.nxa_clk xrep.xcell1.xa rep_clk xrep.xcell1.xa2 vdd_rep pmos_lvt nfin=4 l=20n
n.xsrc1_n clk_mid clk_in 0 0 nmos_lvt nfin=2 l=20n
"""


def test_device_census_known_answer():
    assert mode_div.device_census(LISTING, "xdut", "dco_pin") == (3, 3)
    assert mode_div.device_census(LISTING, "xrep", "rep_clk") == (1, 4)


def test_device_census_fails_on_a_missing_or_garbled_listing():
    with pytest.raises(measure.MeasureError):
        mode_div.device_census("", "xdut", "dco_pin")
    with pytest.raises(measure.MeasureError):
        mode_div.device_census("n.xdut.n1 a b c d nokit nfin=1 l=20n\n", "xdut", "dco_pin")
    with pytest.raises(measure.MeasureError):
        mode_div.device_census("n.xdut.n1 a dco_pin c d nmos_lvt l=20n\n", "xdut", "dco_pin")
