import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import measure  # noqa: E402
import mode_spine  # noqa: E402
import spice  # noqa: E402

PERIOD = 250e-12
STEP = 0.1e-12
VDD = 0.7


def clock(duty, delay=0.0, cycles=10, edge=4e-12):
    """Trapezoid clock whose half-supply crossings sit exactly at delay + k*period and after duty*period."""
    t = np.arange(0, cycles * PERIOD, STEP)
    phase = np.mod(t - delay + edge / 2, PERIOD)
    high = duty * PERIOD
    v = np.clip(np.minimum(phase / edge, (high - phase) / edge + 1), 0, 1)
    return t, v * VDD


def pulses(edges, t_end=2e-9, edge=4e-12):
    """Piecewise-linear wave that toggles at each time in edges, starting low."""
    t = np.arange(0, t_end, STEP)
    v = np.zeros_like(t)
    level = 0.0
    for time in edges:
        target = VDD - level
        ramp = np.clip((t - time + edge / 2) / edge, 0, 1)
        v = np.where(t >= time - edge / 2, level + (target - level) * ramp, v)
        level = target
    return t, v


def test_duty_known_answer():
    t, v = clock(0.46)
    duties = mode_spine.leaf_duty(t, [v], VDD / 2, 0.3e-9, 2.3e-9)
    assert duties[0] == pytest.approx(46.0, abs=1e-6)


def test_duty_range_both_orders():
    t, low = clock(0.47)
    _, high = clock(0.52)
    for leaves in ([low, high], [high, low]):
        duties = mode_spine.leaf_duty(t, leaves, VDD / 2, 0.3e-9, 2.3e-9)
        smallest, largest = mode_spine.duty_range(duties)
        assert smallest == pytest.approx(47.0, abs=1e-6)
        assert largest == pytest.approx(52.0, abs=1e-6)


def test_duty_is_the_mean_over_whole_cycles():
    # eight cycles of 47, 52, 50 and 54% twice: the mean is 50.75%, the worst cycles 47 and 54%
    rises = [30e-12 + k * PERIOD for k in range(9)]
    shares = [0.47, 0.52, 0.50, 0.54] * 2
    edges = [x for rise, share in zip(rises, shares) for x in (rise, rise + share * PERIOD)] + [rises[-1]]
    t, v = pulses(edges, t_end=2.2e-9)
    duties = mode_spine.leaf_duty(t, [v], VDD / 2, 0.0, 2.2e-9)
    assert duties[0] == pytest.approx(50.75, abs=1e-6)


def test_duty_garbled_input_fails():
    t, v = clock(0.5)
    with pytest.raises(measure.MeasureError):
        mode_spine.leaf_duty(t, [v[:-5]], VDD / 2, 0.3e-9, 2.3e-9)
    with pytest.raises(measure.MeasureError):
        mode_spine.leaf_duty(t, [], VDD / 2, 0.3e-9, 2.3e-9)
    with pytest.raises(measure.MeasureError):
        mode_spine.leaf_duty(t, [np.zeros_like(t)], VDD / 2, 0.3e-9, 2.3e-9)
    broken = v.copy()
    broken[1000] = np.nan
    with pytest.raises(measure.MeasureError):
        mode_spine.leaf_duty(t, [broken], VDD / 2, 0.0, 2.5e-9)


def test_skew_known_answer():
    t, a = clock(0.5, delay=20e-12)
    leaves = [a] + [clock(0.5, delay=20e-12 + d)[1] for d in (1.5e-12, -0.5e-12, 0.7e-12)]
    assert mode_spine.leaf_skew(t, leaves, VDD / 2, 0.3e-9, 2.3e-9, PERIOD) == pytest.approx(2.0e-12, abs=1e-15)


def test_skew_worst_cycle_in_both_orders():
    edges = [k * PERIOD + 30e-12 for k in range(8)]
    reference = [x for k in edges for x in (k, k + PERIOD / 2)]
    late_first = [x + (3e-12 if i == 2 else 0.0) for i, x in enumerate(reference)]
    late_last = [x + (3e-12 if i == 12 else 0.0) for i, x in enumerate(reference)]
    t, v0 = pulses(reference)
    for shifted in (late_first, late_last):
        _, v1 = pulses(shifted)
        for order in ([v0, v1], [v1, v0]):
            skew = mode_spine.leaf_skew(t, order, VDD / 2, 0.0, 2e-9, PERIOD)
            assert skew == pytest.approx(3e-12, abs=1e-15)


def test_skew_missing_edge_fails():
    t, a = clock(0.5)
    b = a.copy()
    b[(t > 1.0e-9) & (t < 1.25e-9)] = 0.0
    with pytest.raises(measure.MeasureError):
        mode_spine.leaf_skew(t, [a, b], VDD / 2, 0.3e-9, 2.3e-9, PERIOD)
    with pytest.raises(measure.MeasureError):
        mode_spine.leaf_skew(t, [a], VDD / 2, 0.3e-9, 2.3e-9, PERIOD)
    with pytest.raises(measure.MeasureError):
        mode_spine.leaf_skew(t, [a, a[:-1]], VDD / 2, 0.3e-9, 2.3e-9, PERIOD)


def test_min_pulse_known_answer_in_both_orders():
    clean = [100e-12, 225e-12, 350e-12, 475e-12, 600e-12, 725e-12]
    for short in ([1.0e-9, 1.02e-9], [1.5e-9, 1.52e-9]):
        t, v = pulses(clean + short)
        assert mode_spine.min_pulse(t, v, VDD, 0.0, 2e-9) == pytest.approx(20e-12, abs=1e-15)


def test_min_pulse_runt_counts_as_zero():
    t, v = pulses([100e-12, 225e-12, 350e-12, 475e-12])
    runt = (t > 1.0e-9) & (t < 1.03e-9)
    v[runt] = 0.25 * VDD
    assert mode_spine.min_pulse(t, v, VDD, 0.0, 2e-9) == 0.0


def test_min_pulse_without_pulses_fails():
    t = np.arange(0, 1e-9, STEP)
    with pytest.raises(measure.MeasureError):
        mode_spine.min_pulse(t, np.zeros_like(t), VDD, 0.0, 1e-9)


LISTING = """
* expanded deck of spine at ss
vsrc vdd_src 0 6.650000000000000e-01
nsrc1_n clk_mid clk_in 0 0 nmos_lvt nfin=2 l=20n
n.xdut.xleaf0.nn leaf0 xdut.branch0 0 0 nmos_lvt nfin=    1.600000000000000e+01     l=20n
n.xdut.xleaf0.np leaf0 xdut.branch0 vdd_spine vdd_spine pmos_lvt nfin=    2.000000000000000e+01     l=2.0e-08
n.xdut.xff1.nm2_n xdut.xff1.m2 xdut.xff1.m1 0 0 nmos_lvt nfin=1 l=40n
"""


def test_devices_from_listing():
    devices = mode_spine.spine_devices(LISTING)
    assert devices == [("n.xdut.xff1.nm2_n", 1.0, pytest.approx(40e-9)),
                       ("n.xdut.xleaf0.nn", 16.0, pytest.approx(20e-9)),
                       ("n.xdut.xleaf0.np", 20.0, pytest.approx(20e-9))]


def test_devices_garbled_listing_fails():
    with pytest.raises(spice.SimError):
        mode_spine.spine_devices("vsrc vdd_src 0 0.7\n")
    with pytest.raises(spice.SimError):
        mode_spine.spine_devices("n.xdut.xleaf0.nn leaf0 xdut.branch0 0 0 nmos_lvt l=20n\n")
    with pytest.raises(spice.SimError):
        mode_spine.spine_devices("n.xdut.xleaf0.nn leaf0 xdut.branch0 0 0 nmos_lvt nfin=two l=20n\n")


def test_offset_sigma_scales_with_area():
    devices = [(f"n{i}", 1.0, 20e-9) for i in range(4000)] + [(f"w{i}", 4.0, 40e-9) for i in range(4000)]
    shifts = dict(mode_spine.offsets(devices, 7))
    small = np.array([shifts[f"n{i}"] for i in range(4000)])
    large = np.array([shifts[f"w{i}"] for i in range(4000)])
    assert small.std() == pytest.approx(0.015, rel=0.05)
    assert large.std() == pytest.approx(0.015 / np.sqrt(8), rel=0.05)
    assert mode_spine.offsets(devices, 7) == mode_spine.offsets(devices, 7)
    assert mode_spine.offsets(devices, 7) != mode_spine.offsets(devices, 8)


def gated_clock(toggles, latency, t_end):
    """Leaf wave of a gate that passes whole clock cycles from latency after each open to latency after
    each close."""
    edges = []
    for start, close in zip(toggles[0::2], toggles[1::2]):
        first = np.ceil((start + latency) / PERIOD) * PERIOD
        last = np.ceil((close + latency) / PERIOD) * PERIOD
        for rise in np.arange(first, last - 1e-15, PERIOD):
            edges += [rise, rise + PERIOD / 2]
    return pulses(edges, t_end)


def test_gate_pulses_known_answer():
    toggles = [0.51e-9, 2.02e-9, 3.53e-9, 5.04e-9]
    t, v = gated_clock(toggles, 2 * PERIOD, 6.5e-9)
    counts, stray = mode_spine.gate_pulses(t, v, VDD / 2, toggles, PERIOD, 3.5 * PERIOD)
    assert counts == [6, 6]
    assert stray == 0


def test_gate_pulses_stray_and_short_open_in_both_orders():
    toggles = [0.51e-9, 2.02e-9, 3.53e-9, 5.04e-9]
    t, v = gated_clock(toggles, 2 * PERIOD, 6.5e-9)
    late = (t > 3.0e-9) & (t < 3.1e-9)
    stray_wave = np.where(late, VDD, v)
    counts, stray = mode_spine.gate_pulses(t, stray_wave, VDD / 2, toggles, PERIOD, 3.5 * PERIOD)
    assert stray == 1
    for blank in ((1.2e-9, 1.95e-9), (4.2e-9, 4.95e-9)):
        cut = np.where((t > blank[0]) & (t < blank[1]), 0.0, v)
        counts, _ = mode_spine.gate_pulses(t, cut, VDD / 2, toggles, PERIOD, 3.5 * PERIOD)
        assert min(counts) == 3 and max(counts) == 6


def test_gate_pulses_bad_toggles_fail():
    t, v = clock(0.5, cycles=30)
    with pytest.raises(measure.MeasureError):
        mode_spine.gate_pulses(t, v, VDD / 2, [1e-9, 2e-9, 3e-9], PERIOD, 3.5 * PERIOD)
    with pytest.raises(measure.MeasureError):
        mode_spine.gate_pulses(t, v, VDD / 2, [1e-9, 1.5e-9], PERIOD, 3.5 * PERIOD)
    with pytest.raises(measure.MeasureError):
        mode_spine.gate_pulses(t, v, VDD / 2, [1e-9, 7e-9], PERIOD, 3.5 * PERIOD)


def seed(shares, delays):
    t, _ = clock(0.5)
    return t, [clock(share, delay)[1] for share, delay in zip(shares, delays)], 0.3e-9, 2.3e-9


def test_seed_figures_take_the_worst_seed_in_both_orders():
    # one seed holds the highest duty, the other the lowest duty and the largest skew
    first = seed([0.49, 0.50, 0.515, 0.50], [0.0, 0.4e-12, -0.3e-12, 0.1e-12])
    second = seed([0.485, 0.50, 0.505, 0.50], [0.0, 1.1e-12, 0.2e-12, 0.0])
    for seeds in ([first, second], [second, first]):
        low, high, skew = mode_spine.seed_figures(seeds, VDD / 2, PERIOD)
        assert low == pytest.approx(48.5, abs=1e-6)
        assert high == pytest.approx(51.5, abs=1e-6)
        assert skew == pytest.approx(1.1e-12, abs=1e-15)


def test_seed_figures_fail_without_seeds_or_with_a_broken_leaf():
    with pytest.raises(measure.MeasureError):
        mode_spine.seed_figures([], VDD / 2, PERIOD)
    t, leaves, start, end = seed([0.5] * 4, [0.0] * 4)
    leaves[2] = np.zeros_like(t)
    with pytest.raises(measure.MeasureError):
        mode_spine.seed_figures([seed([0.5] * 4, [0.0] * 4), (t, leaves, start, end)], VDD / 2, PERIOD)
