import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import switching  # noqa: E402
from drive import bits  # noqa: E402

PS = 1e-12
FS = 1e-15


def edges(periods, start=1e-9):
    return start + np.concatenate(([0.0], np.cumsum(periods)))


def test_shortest_period_and_largest_change_known_answer():
    rises = edges([250 * PS] * 6 + [240 * PS] + [250 * PS] * 6)
    falls = edges([250 * PS] * 13, start=1.125e-9)
    shortest, largest = switching.switching_figures(rises, falls, 0.0)
    assert abs(shortest - 240 * PS) < 1 * FS
    assert abs(largest - 10 * PS) < 1 * FS


def test_either_edge_kind_can_hold_the_worst_in_both_orders():
    plain = edges([250 * PS] * 13)
    short = edges([250 * PS] * 6 + [243 * PS] + [250 * PS] * 6)
    shorter = edges([250 * PS] * 6 + [241 * PS] + [250 * PS] * 6)
    for rises, falls in ((short, shorter), (shorter, short), (plain, shorter), (shorter, plain)):
        shortest, largest = switching.switching_figures(rises, falls, 0.0)
        assert abs(shortest - 241 * PS) < 1 * FS
        assert abs(largest - 9 * PS) < 1 * FS


def test_a_rise_counts_as_much_as_a_fall():
    jump = edges([250 * PS] * 6 + [262 * PS] + [250 * PS] * 6)
    dip = edges([250 * PS] * 6 + [240 * PS] + [250 * PS] * 6)
    _, largest = switching.switching_figures(jump, dip, 0.0)
    assert abs(largest - 12 * PS) < 1 * FS
    _, largest = switching.switching_figures(dip, jump, 0.0)
    assert abs(largest - 12 * PS) < 1 * FS


def test_periods_before_begin_are_left_out():
    rises = edges([200 * PS] + [250 * PS] * 8)
    falls = edges([250 * PS] * 9)
    shortest, largest = switching.switching_figures(rises, falls, 1.1e-9)
    assert abs(shortest - 250 * PS) < 1 * FS
    assert largest < 1 * FS


@pytest.mark.parametrize("rises", [np.array([1e-9, 1.25e-9]), np.array([1e-9, np.nan, 1.5e-9, 1.75e-9]),
                                   np.array([1e-9, 1.5e-9, 1.25e-9, 1.75e-9])])
def test_too_few_or_garbled_edges_fail(rises):
    with pytest.raises(switching.SwitchError):
        switching.switching_figures(rises, edges([250 * PS] * 8), 0.0)


def test_requests_meet_sixteen_ring_phases_each_way():
    period, bound, start = 250 * PS, 500 * PS, 2e-9
    plan = switching.events((26, 31), (27, 12), period, bound, start)
    assert len(plan) == 2 * switching.PHASES
    assert [code for _, code, _ in plan[:4]] == [(27, 12), (26, 31), (27, 12), (26, 31)]
    for way in (0, 1):
        phases = np.sort([((time - start) / period) % 1 for time, _, _ in plan[way::2]])
        assert np.allclose(np.diff(phases), 1 / 16, atol=1e-9)
    spacing = np.diff([time for time, _, _ in plan])
    assert np.all(spacing > 4 * period + bound / 10)


def test_moving_bits_spread_over_the_bus_bound_and_take_turns_at_the_end():
    bound = 500 * PS
    plan = switching.events((26, 31), (27, 12), 250 * PS, bound, 0.0)
    moving = switching.changed((26, 31), (27, 12))
    assert sorted(moving) == sorted(["coarse_t26", "fine0", "fine1", "fine4"])
    last = set()
    for _, _, delays in plan:
        assert sorted(delays) == sorted(moving)
        assert min(delays.values()) == 0.0 and abs(max(delays.values()) - bound) < 1 * FS
        last.add(max(delays, key=delays.get))
    assert last == set(moving)


def test_the_same_code_twice_fails():
    with pytest.raises(switching.SwitchError):
        switching.events((5, 3), (5, 3), 250 * PS, 500 * PS, 0.0)


def test_deck_toggles_the_request_and_moves_each_bit_at_its_delay():
    plan = [(2e-9, (27, 12), {"coarse_t26": 0.5e-9, "fine0": 0.0, "fine1": 0.25e-9, "fine4": 0.1e-9})]
    deck = switching.sweep_deck((26, 31), plan, 3e-9, "clock.txt")
    assert "vdd 0 dco_capture" in deck and "vdd 0 dco\n" in deck
    lines = {line.split()[0]: line for line in deck.splitlines() if line}
    assert "2e-09 0 2.02e-09 {vdd}" in lines["vcode_load"]
    assert "2.5e-09 0 2.52e-09 {vdd}" in lines["vbus_coarse_t26"]
    assert "2e-09 {vdd} 2.02e-09 0" in lines["vbus_fine0"]
    assert "2.1e-09 {vdd} 2.12e-09 0" in lines["vbus_fine4"]
    assert "pwl(0 0)" in lines["vbus_fine2"] or "2e-09" not in lines["vbus_fine2"]
    for name in ["code_load", "dco_en"] + switching.BUS:
        assert f"r{name}" in lines and f"c{name}" in lines


def test_window_slack_known_answer_and_a_late_bit():
    deadlines = np.array([90, 130, 210, 260]) * PS
    slack = switching.window_slack([100 * PS], [[110 * PS], [120 * PS]], deadlines, 60 * PS)
    assert abs(slack - 10 * PS) < 1 * FS
    late = switching.window_slack([100 * PS], [[110 * PS], [136 * PS]], deadlines, 60 * PS)
    assert abs(late + 6 * PS) < 1 * FS


def test_window_slack_takes_the_worst_opening_in_both_orders():
    deadlines = np.array([130, 330]) * PS
    first, second = [[120 * PS, 325 * PS]], [[125 * PS, 320 * PS]]
    for settles in (first, second):
        slack = switching.window_slack([100 * PS, 280 * PS], settles, deadlines, 60 * PS)
        assert abs(slack - 5 * PS) < 1 * FS


def test_window_slack_needs_a_bit_and_a_deadline():
    with pytest.raises(switching.SwitchError):
        switching.window_slack([100 * PS], [[]], [130 * PS], 60 * PS)
    with pytest.raises(switching.SwitchError):
        switching.window_slack([100 * PS], [[110 * PS]], [90 * PS], 60 * PS)


def test_steady_margin_known_answer_from_the_latest_close():
    # window opened at 100 ps; the fine pair shuts at 130 ps and the coarse far ends at 150 and 160 ps; the bus next
    # changes at 200 ps, so 40 ps are left after the latest close
    closes = [[130 * PS, 330 * PS], [150 * PS, 350 * PS], [160 * PS, 360 * PS]]
    margin = switching.steady_margin([100 * PS], closes, [50 * PS, 200 * PS])
    assert abs(margin - 40 * PS) < 1 * FS


def test_steady_margin_takes_the_worst_window_in_both_orders():
    closes = [[130 * PS, 330 * PS]]
    changes = [50 * PS, 140 * PS, 400 * PS]
    for opens in ([100 * PS, 300 * PS], [300 * PS, 100 * PS]):
        assert abs(switching.steady_margin(opens, closes, changes) - 10 * PS) < 1 * FS
    # the order of the closing lines makes no difference either
    for lines in ([[130 * PS], [135 * PS]], [[135 * PS], [130 * PS]]):
        assert abs(switching.steady_margin([100 * PS], lines, changes) - 5 * PS) < 1 * FS


def test_steady_margin_is_negative_where_the_bus_moves_before_the_close():
    margin = switching.steady_margin([100 * PS], [[130 * PS], [170 * PS]], [160 * PS])
    assert abs(margin + 10 * PS) < 1 * FS


def test_steady_margin_skips_the_last_window_and_fails_on_garbled_input():
    # the window after the last change has nothing to hold against
    assert abs(switching.steady_margin([100 * PS, 300 * PS], [[130 * PS, 330 * PS]], [200 * PS])
               - 70 * PS) < 1 * FS
    with pytest.raises(switching.SwitchError):
        switching.steady_margin([100 * PS], [[130 * PS]], [90 * PS])
    with pytest.raises(switching.SwitchError):
        switching.steady_margin([100 * PS], [[130 * PS], [90 * PS]], [200 * PS])
    with pytest.raises(switching.SwitchError):
        switching.steady_margin([100 * PS], [], [200 * PS])
    with pytest.raises((switching.SwitchError, ValueError, TypeError)):
        switching.steady_margin([100 * PS], [["x"]], [200 * PS])


def test_passing_keeps_only_the_openings_that_moved_a_bit():
    settles = [[110 * PS], [420 * PS]]
    assert switching.passing([100 * PS, 250 * PS, 400 * PS], settles, 60 * PS) == [100 * PS, 400 * PS]
    assert switching.passing([400 * PS, 100 * PS], settles[::-1], 60 * PS) == [400 * PS, 100 * PS]
    assert switching.passing([100 * PS], [[100 * PS], [161 * PS]], 60 * PS) == []


def test_band_31_requests_stay_apart_through_the_close_and_within_the_product_spacing():
    period = 135 * PS
    plan = switching.events((30, 31), (31, 14), period, 0.0, 1e-9, switching.TOP_SPACING_PERIODS)[:2]
    gap = plan[1][0] - plan[0][0]
    # the load period ends at most four periods after its request; the window's far ends close after it
    assert gap >= 4 * period + 50 * PS
    assert gap <= switching.PRODUCT_SPACING
    with pytest.raises(switching.SwitchError):
        switching.events((30, 31), (31, 14), 1e-9, 0.0, 0.0, 4.5)


def test_the_sweeps_keep_sixteen_phases_at_their_own_spacing():
    assert switching.TOP_SPACING_PERIODS != switching.SPACING_PERIODS
    plan = switching.events((26, 31), (27, 12), 250 * PS, 500 * PS, 0.0)
    assert np.allclose(np.diff([time for time, _, _ in plan]), switching.SPACING_PERIODS * 250 * PS)


def linear_table(top=153e-12, coarse=19e-12, fine_range=27e-12):
    return {(c, f): top + (31 - c) * coarse + (fine_range if f == 0 else 0.0) for c in range(32) for f in (0, 31)}


def test_cases_take_the_crossing_nearest_4_ghz_from_below_and_the_band_of_lock():
    table = linear_table()
    chosen = switching.cases(table, 12, 250e-12)
    # T(c, 31) = 153 + 19 (31 - c) ps: 248 ps at c = 26, 267 ps at c = 25, so the crossing from (25, 31) is the
    # last whose top code lies at or above 250 ps
    assert chosen["crossing"] == ((25, 31), (26, 12))
    # the middle of band 26 is 261.5 ps, of band 27 242.5 ps, of band 25 280.5 ps
    assert chosen["carry"] == ((27, 15), (27, 16))
    # 1.01 times: T(26, 31) is 250.5 ps, so the crossing that straddles 250 ps is taken
    slower = {code: period * 1.01 for code, period in table.items()}
    assert switching.cases(slower, 12, 250e-12)["crossing"] == ((26, 31), (27, 12))
    with pytest.raises(switching.SwitchError):
        switching.cases({code: period * 0.3 for code, period in table.items()}, 12, 250e-12)


def test_carry_is_one_lsb_across_bit_four():
    assert switching.changed((27, 15), (27, 16)) == ["fine0", "fine1", "fine2", "fine3", "fine4"]
    assert bits(27, 16)["fine4"] and not bits(27, 15)["fine4"]


@pytest.mark.parametrize("after", [244 * PS, 256 * PS])
def test_a_change_that_only_shortens_or_only_lengthens_counts_by_its_size(after):
    moved = edges([250 * PS] * 6 + [after] * 6)
    plain = edges([250 * PS] * 12)
    for rises, falls in ((moved, plain), (plain, moved)):
        _, largest = switching.switching_figures(rises, falls, 0.0)
        assert abs(largest - 6 * PS) < 1 * FS


def test_sweep_runs_two_periods_past_the_last_capture(monkeypatch, tmp_path):
    period, asked = 250 * PS, {}

    def run(ctx, name, deck):
        asked["stop"] = float(next(line for line in deck.splitlines() if line.startswith(".tran")).split()[2])

    def read_wrdata(path, columns):
        time = np.arange(0.0, asked["stop"], period / 50)
        return time, [np.where((time % period) < period / 2, 0.7, 0.0)]

    monkeypatch.setattr(switching.spice, "run", run)
    monkeypatch.setattr(switching.spice, "read_wrdata", read_wrdata)
    ctx = switching.spice.Context(Path("header.spice"), Path("cells.spice"), tmp_path, "tt", 0.7, 25.0, 1, {})
    switching.sweep(ctx, "switch_crossing", (26, 31), (27, 12), period, 500 * PS)
    plan = switching.events((26, 31), (27, 12), period, 500 * PS,
                            switching.HOLD_START + switching.LEAD_PERIODS * period)
    # the load period ends at most four periods after its request, and two periods on the new word show the change
    assert asked["stop"] >= plan[-1][0] + 6 * period
