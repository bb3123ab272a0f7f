import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import adpll_bench  # noqa: E402
import measure  # noqa: E402
import mode_mismatch  # noqa: E402
import spice  # noqa: E402
from mode_mismatch import SeedResult  # noqa: E402

FS = 1e-15


def test_arguments():
    assert mode_mismatch.parse_arguments(["--seeds", "1,2,3,4", "--workers", "4"]) == ([1, 2, 3, 4], 4)
    assert mode_mismatch.parse_arguments(["--workers", "2", "--seeds", "7"]) == ([7], 2)
    assert mode_mismatch.parse_arguments(["--seeds", "3,1"]) == ([3, 1], None)


@pytest.mark.parametrize("words", [
    [], ["--workers", "4"], ["--seeds"], ["--seeds", "1,,2"], ["--seeds", "1,2,"], ["--seeds", "1,x"],
    ["--seeds", "-1"], ["--seeds", "1,1"], ["--seeds", "1", "--workers", "0"], ["--seeds", "1", "--workers", "two"],
    ["--seeds", "1", "--seeds", "2"], ["--seeds", "1", "--corner", "tt"], ["1,2,3,4"],
])
def test_garbled_arguments_fail(words):
    with pytest.raises(ValueError):
        mode_mismatch.parse_arguments(words)


@pytest.mark.parametrize("argv", [
    ["adpll_bench.py", "mismatch", "--seeds", "1,x"],
    ["adpll_bench.py", "mismatch"],
    ["adpll_bench.py", "dco", "--seeds", "1"],
])
def test_bench_refuses_a_bad_command(argv, capsys):
    assert adpll_bench.main(argv) == 2
    assert "usage" in capsys.readouterr().err


def crossings(base, band=None, value=None):
    values = np.full(31, base)
    if band is not None:
        values[band] = value
    return values


def test_worst_crossings_in_both_orders():
    first = SeedResult(1, 10, 11, 12, 4, crossings(1.5e-12, 24, 3.1e-12))
    second = SeedResult(2, 9, 10, 11, 4, crossings(1.6e-12, 3, 0.4e-12))
    for results in ([first, second], [second, first]):
        (high, high_seed, high_band), (low, low_seed, low_band) = mode_mismatch.worst_crossings(results)
        assert abs(high - 3.1e-12) < FS and (high_seed, high_band) == (1, 24)
        assert abs(low - 0.4e-12) < FS and (low_seed, low_band) == (2, 3)


def test_worst_crossings_keep_the_sign():
    results = [SeedResult(1, crossings=crossings(1.0e-12, 5, -0.3e-12)),
               SeedResult(2, crossings=crossings(1.0e-12, 7, 0.2e-12))]
    _, (low, seed, band) = mode_mismatch.worst_crossings(results)
    assert abs(low + 0.3e-12) < FS and (seed, band) == (1, 5)


@pytest.mark.parametrize("results", [
    [],
    [SeedResult(1, crossings=crossings(1e-12)), SeedResult(2, 12, None, failure="no change of decision")],
    [SeedResult(1, crossings=crossings(1e-12)[:30])],
    [SeedResult(1, crossings=crossings(1e-12, 4, np.nan))],
])
def test_worst_crossings_fail_on_a_failed_or_garbled_seed(results):
    with pytest.raises(measure.MeasureError):
        mode_mismatch.worst_crossings(results)


def test_failed_seed_prints_no_figure_for_the_rows(capsys):
    mode_mismatch.print_seed(SeedResult(3, 11, None, trials=7, failure="no change of decision in 0..31"))
    out = capsys.readouterr().out
    assert "seed3_calibration_failed = 1" in out
    assert "crossing_max_ps" not in out and "crossing_min_ps" not in out


def test_seed_prints_its_worst_and_smallest_crossing(capsys):
    record = [(1, 10, True, 2.9e-9, 2.8e-9), (2, 11, False, 2.85e-9, 2.86e-9)]
    mode_mismatch.print_seed(SeedResult(4, 10, 11, 12, 4, crossings(1.5e-12, 24, 3.1e-12), record=record))
    out = capsys.readouterr().out
    assert "seed4 trial pass 1 code 10: replica leads, fb 2.900 ns, rep_div 2.800 ns" in out
    assert "seed4 trial pass 2 code 11: replica lags" in out
    assert "seed4_cal_step = 12" in out
    assert "seed4_crossing_max_ps = 3.100" in out and "seed4_crossing_max_band = 24" in out
    assert "seed4_crossing_min_ps = 1.500" in out and "seed4_crossing_min_band = 0" in out


def test_listing_replaces_the_control_block():
    body = "xdco a b dco\n.tran 2p 3n\n.control\nrun\nwrdata clock.txt v(dco_clk)\n.endc"
    deck = mode_mismatch.listing(body)
    assert "listing runnable" in deck and "wrdata" not in deck and "xdco a b dco" in deck
    with pytest.raises(spice.SimError):
        mode_mismatch.listing("xdco a b dco\n.tran 2p 3n\n")


def fake_bench(monkeypatch, outcomes):
    monkeypatch.setattr(mode_mismatch, "listed_devices", lambda ctx, band: [("n.xdco.nn", 1.0, 20e-9)])
    monkeypatch.setattr(mode_mismatch.calibration, "replica_band", lambda: 30)

    def seed_run(ctx, seed, devices):
        if isinstance(outcomes[seed], Exception):
            raise outcomes[seed]
        return outcomes[seed]

    monkeypatch.setattr(mode_mismatch, "seed_run", seed_run)
    return spice.Context(Path("h"), Path("n"), Path("d"), "tt", 0.7, 25.0, 4, {})


def test_bench_prints_the_worst_over_seeds(monkeypatch, capsys):
    ctx = fake_bench(monkeypatch, {1: SeedResult(1, 10, 11, 12, 4, crossings(1.5e-12, 24, 3.1e-12)),
                                   2: SeedResult(2, 9, 10, 11, 4, crossings(1.6e-12, 3, 0.4e-12))})
    mode_mismatch.run(ctx, [1, 2])
    out = capsys.readouterr().out
    assert "crossing_max_ps = 3.100\ncrossing_max_seed = 1\ncrossing_max_band = 24" in out
    assert "crossing_min_ps = 0.400\ncrossing_min_seed = 2\ncrossing_min_band = 3" in out


def test_bench_with_a_failed_seed_prints_no_row_figure(monkeypatch, capsys):
    ctx = fake_bench(monkeypatch, {1: SeedResult(1, 10, 11, 12, 4, crossings(1.5e-12)),
                                   2: SeedResult(2, 31, None, trials=6, failure="no change of decision in 0..31")})
    mode_mismatch.run(ctx, [1, 2])
    out = capsys.readouterr().out
    assert "seed2_calibration_failed = 1" in out and "mismatch_failed_seeds = 1" in out
    assert "\ncrossing_max_ps" not in out and "\ncrossing_min_ps" not in out


def test_bench_with_a_broken_seed_fails_after_printing_the_others(monkeypatch, capsys):
    ctx = fake_bench(monkeypatch, {1: SeedResult(1, 10, 11, 12, 4, crossings(1.5e-12)),
                                   2: spice.SimError("at_step_0: timestep too small")})
    with pytest.raises(spice.SimError):
        mode_mismatch.run(ctx, [1, 2])
    out = capsys.readouterr().out
    assert "seed1_crossing_max_ps = 1.500" in out and "seed2 stopped" in out
    assert "\ncrossing_max_ps" not in out
