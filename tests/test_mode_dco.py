import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import dcorun  # noqa: E402
import mode_dco  # noqa: E402
import spice  # noqa: E402
import test_circuits  # noqa: E402
from test_dcorun import bench  # noqa: E402, F401


def linear_table(step=18e-12, fine_range=25e-12, top=160e-12):
    return {(c, f): top + (31 - c) * step + (31 - f) / 31 * fine_range
            for c in range(32) for f in (0, 31)}


def test_figures_of_a_known_table():
    out = mode_dco.figures(linear_table())
    assert out["coarse_step_ps"] == pytest.approx(18.0)
    assert out["coarse_step_spread_ps"] == pytest.approx(0.0, abs=1e-9)
    assert out["fine_step_ps"] == pytest.approx(25 / 31)
    assert out["fine_ratio"] == pytest.approx(25 / 18)
    assert out["fmax_ghz"] == pytest.approx(1 / 0.160)
    assert out["fmin_ghz"] == pytest.approx(1 / (0.160 + 31 * 0.018 + 0.025))


@pytest.mark.parametrize("narrow, wide", [(3, 20), (20, 3)])
def test_fine_ratio_takes_the_worst_band(narrow, wide):
    table = linear_table()
    # a shorter fine range in one band and a longer coarse step below another, in both orders
    table[(narrow, 0)] -= 5e-12
    for c in range(wide + 1):
        for f in (0, 31):
            table[(c, f)] += 2e-12
    ratios = {narrow: 20 / 18, wide: 25 / 20}
    assert mode_dco.fine_ratio(table) == pytest.approx(min(ratios.values()))


def test_spread_sees_one_odd_step():
    table = linear_table()
    for c in range(10):
        for f in (0, 31):
            table[(c, f)] += 0.3e-12
    assert mode_dco.figures(table)["coarse_step_spread_ps"] == pytest.approx(0.3)


def test_missing_code_fails():
    table = linear_table()
    del table[(7, 31)]
    with pytest.raises(mode_dco.TableError):
        mode_dco.figures(table)


def test_garbled_period_fails():
    table = linear_table()
    table[(4, 0)] = float("nan")
    with pytest.raises(mode_dco.TableError):
        mode_dco.figures(table)


def test_non_monotone_band_fails():
    table = linear_table()
    table[(12, 31)], table[(13, 31)] = table[(13, 31)], table[(12, 31)]
    with pytest.raises(mode_dco.TableError):
        mode_dco.figures(table)


def test_table_file_round_trip_and_garbled_file(tmp_path):
    path = tmp_path / "dco_table.csv"
    mode_dco.write_table(path, linear_table())
    assert abs(mode_dco.read_table(path)[(0, 0)] - linear_table()[(0, 0)]) < 0.1e-15
    path.write_text("band,fine,period_ps\n0,0,abc\n")
    with pytest.raises(mode_dco.TableError):
        mode_dco.read_table(path)


def test_fine_bank_spreads_the_large_bits_over_the_nodes():
    _, devices = test_circuits.circuit_library()["dco_fine_bank"]
    loads = [nets for _, nets, cell in devices if cell == "dco_fine_load"]
    per_node = {f"node{n}": [enable for node, enable, *_ in loads if node == f"node{n}"] for n in range(4)}
    assert all(len(enables) == 8 for enables in per_node.values())
    for bit in (2, 3, 4):
        assert [enables.count(f"enable{bit}") for enables in per_node.values()] == [2 ** bit // 4] * 4
    assert sorted(enable for enables in per_node.values() for enable in enables
                  if enable not in ("enable2", "enable3", "enable4")) == ["enable0", "enable1", "enable1", "vss"]


@pytest.mark.parametrize("corner, wscale, factor", [("tt", 1.0, 1.03), ("ss", 1.0, 0.96), ("ff", 1.0, 1.08),
                                                     ("tt", 2.0, 1.03 * 1.15), ("ss", 2.0, 0.96 * 1.15)])
def test_table_bounds_by_corner_and_wires(corner, wscale, factor):
    ctx = spice.Context(Path("header.spice"), Path("cells.spice"), Path("run"), corner, 0.7, 25.0, 2,
                        {"wscale": wscale})
    codes = [(0, 0), (31, 31)]
    bounds = mode_dco.table_bounds(ctx, codes)
    for code, bound in zip(codes, bounds):
        assert abs(bound - factor * dcorun.estimate_period(*code, corner)) < 1e-18
    assert bounds[0] > 3 * bounds[1]


# the ring's edges after enable at 0.15 ns; the high time varies, so the falls give other periods than the rises
ENABLE_RISES = [0.260e-9, 1.039e-9, 1.811e-9, 2.582e-9]
ENABLE_FALLS = [0.655e-9, 1.419e-9, 2.201e-9, 2.968e-9]


def test_single_edge_reads_the_periods_between_rising_edges(bench):
    ctx, made = bench
    made["edges"] = sorted(ENABLE_RISES + ENABLE_FALLS)
    periods = mode_dco.single_edge(ctx)
    assert np.all(np.abs(periods - np.array([779e-12, 772e-12, 771e-12])) < 1e-15)


@pytest.mark.parametrize("early", [1, 2])
def test_single_edge_fails_on_a_short_period_between_rising_edges(bench, early):
    # the second or third rise comes 150 ps early, so the first or second period is short; the falls stay put
    ctx, made = bench
    rises = list(ENABLE_RISES)
    rises[early] -= 150e-12
    made["edges"] = sorted(rises + ENABLE_FALLS)
    with pytest.raises(mode_dco.TableError, match="after enable"):
        mode_dco.single_edge(ctx)


def test_single_edge_fails_with_two_rising_edges(bench):
    ctx, made = bench
    made["edges"] = sorted(ENABLE_RISES[:2] + ENABLE_FALLS[:2])
    with pytest.raises(mode_dco.TableError, match="2 rising edges"):
        mode_dco.single_edge(ctx)
