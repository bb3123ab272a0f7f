import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import dcorun  # noqa: E402
import spice  # noqa: E402

VDD = 0.7


def clock_file(path, edges, ramp=4e-12):
    """A clock that toggles at each edge time (rising first), crossing VDD / 2 exactly there."""
    points, level = [(0.0, 0.0)], 0.0
    for edge in edges:
        new = VDD - level
        points += [(edge - ramp / 2, level), (edge + ramp / 2, new)]
        level = new
    points.append((edges[-1] + 50e-12, level))
    path.write_text("".join(f"{t:.15e} {v:.6e}\n" for t, v in points))


def edges_of(periods, windows, start, phase):
    """Edge times of a ring whose period changes to periods[k] when window k begins."""
    edges, time, begin = [], start - 40e-12 + phase, start
    for period, window in zip(periods, windows):
        while time < begin + window:
            if time > begin - 100e-12:
                edges.append(time)
            time += period / 2
        begin += window
    return edges


@pytest.fixture
def bench(monkeypatch, tmp_path):
    ctx = spice.Context(Path("header.spice"), Path("cells.spice"), tmp_path, "tt", VDD, 25.0, 1, {})
    made = {}

    def fake_run(ctx, name, body):
        (ctx.dir / name).mkdir(parents=True, exist_ok=True)
        made["body"] = body
        clock_file(ctx.dir / name / "clock.txt", made["edges"])
        return ""

    monkeypatch.setattr(spice, "run", fake_run)
    return ctx, made


@pytest.mark.parametrize("phase", [0.0, 37e-12, 121e-12])
def test_held_codes_give_their_own_periods(bench, phase):
    ctx, made = bench
    codes, truth = [(0, 0), (1, 0), (2, 0)], [300e-12, 260e-12, 330e-12]
    bounds = [310e-12, 270e-12, 335e-12]
    windows = [dcorun.HOLD_SETTLE + dcorun.HOLD_PERIODS * bound for bound in bounds]
    windows[0] += bounds[0]
    made["edges"] = edges_of(truth, windows, dcorun.HOLD_START, phase)
    got = dcorun.periods(ctx, "table", codes, light=True, bounds=bounds, step=3e-12)
    assert np.all(np.abs(got - np.array(truth)) < 5e-15)
    assert ".tran 3e-12 " in made["body"]


def test_a_fine_change_is_held_longer(bench):
    ctx, made = bench
    codes, truth = [(31, 0), (31, 1), (31, 1), (31, 2)], [181e-12, 180e-12, 180e-12, 179e-12]
    bounds = [190e-12] * 4
    settles = [dcorun.HOLD_SETTLE, dcorun.FINE_SETTLE, dcorun.HOLD_SETTLE, dcorun.FINE_SETTLE]
    windows = [settle + dcorun.HOLD_PERIODS * bound for settle, bound in zip(settles, bounds)]
    windows[0] += bounds[0]
    made["edges"] = edges_of(truth, windows, dcorun.HOLD_START, 0.0)
    got = dcorun.periods(ctx, "main_next", codes, light=True, bounds=bounds)
    assert np.all(np.abs(got - np.array(truth)) < 5e-15)
    # fine0 rises as code 1 begins and falls as code 2 begins
    pwl = next(line for line in made["body"].splitlines() if line.startswith("vfine0 "))
    times = [float(word) for word in pwl[pwl.index("(") + 1:pwl.index(")")].split()[0::2]]
    begins = dcorun.HOLD_START + np.cumsum(windows)
    assert abs(times[1] - begins[0]) < 1e-17 and abs(times[3] - begins[2]) < 1e-17


def test_a_code_held_too_short_fails(bench):
    ctx, made = bench
    codes, truth = [(0, 0), (1, 0)], [300e-12, 400e-12]
    bounds = [310e-12, 200e-12]
    windows = [dcorun.HOLD_SETTLE + dcorun.HOLD_PERIODS * bound for bound in bounds]
    windows[0] += bounds[0]
    made["edges"] = edges_of(truth, windows, dcorun.HOLD_START, 0.0)
    with pytest.raises(dcorun.RunError, match=r"code \(1, 0\)"):
        dcorun.periods(ctx, "table", codes, light=True, bounds=bounds)


def test_split_keeps_each_code_with_its_bound(monkeypatch):
    seen = []

    def fake_periods(ctx, name, codes, replica=False, band=None, light=False, bounds=None, step=None):
        seen.extend(zip(codes, bounds))
        return np.array([bound for bound in bounds])

    monkeypatch.setattr(dcorun, "periods", fake_periods)
    ctx = spice.Context(Path("header.spice"), Path("cells.spice"), Path("run"), "tt", VDD, 25.0, 2, {})
    codes = [(c, 31) for c in range(5)]
    bounds = [100e-12 * (c + 1) for c in range(5)]
    out = dcorun.split(ctx, "table", codes, bounds=bounds, step=3e-12)
    assert sorted(seen) == list(zip(codes, bounds))
    assert list(out) == bounds


def test_a_static_dco_takes_its_fine_bits_through_the_capture_drivers_and_loads_its_taps():
    lines = dcorun.static_dco("dco_en_n", [f"c{i}" for i in range(31)], [f"f{i}" for i in range(5)], "vdd_dco")
    drive = [line for line in lines if line.endswith("capture_fine_drive")]
    assert drive == ["xfine_drive f0 f1 f2 f3 f4 fine_b0 fine_b1 fine_b2 fine_b3 fine_b4 vdd_dco 0 capture_fine_drive"]
    dco = [line.split() for line in lines if line.endswith(" dco")]
    assert len(dco) == 1
    assert dco[0][1] == "dco_en_n" and dco[0][2:33] == [f"c{i}" for i in range(31)]
    assert dco[0][33:38] == [f"fine_b{i}" for i in range(5)] and dco[0][38:41] == ["dco_clk", "tap_fine", "tap_return"]
    window = [line.split() for line in lines if line.endswith("capture_window")]
    # the window stage sees the taps, with no load request, held low through a bit driver
    assert window[0][1:5] == ["dco_en_n", "window_load", "tap_fine", "tap_return"]
    text = "\n".join(lines)
    assert "vwindow_load window_load_src 0 pwl(0 0)" in text and "rwindow_load window_load_src window_load" in text
    loaded = {line.split()[1] for line in text.splitlines() if line.startswith("c")}
    assert {"tap_fine", "tap_return", "fine_b0", "fine_b4", "window_load"} <= loaded
    # the taps carry the plan's 2 fF, the window stage's own outputs the local wire
    caps = {line.split()[1]: line.split()[3] for line in text.splitlines() if line.startswith("c")}
    assert caps["tap_fine"] == caps["tap_return"] == "{2f*cscale*wscale}"
    assert caps["fine_open"] == "{0.15f*cscale*wscale}"


def test_a_captured_dco_loads_the_taps_with_their_wire():
    lines = dcorun.captured_dco()
    caps = {line.split()[1]: line.split()[3] for line in lines if line.startswith("c")}
    assert caps["tap_fine"] == caps["tap_return"] == "{2f*cscale*wscale}"
    assert caps["cap_t30"] == "{0.15f*cscale*wscale}"


# codes (20, 0) and (24, 16) at tt are held for 1101.24 and 853.72 ps from 1 ns, and the ring is still
# settling in each
SETTLING_RISES = [1055e-12, 1220e-12, 1620e-12, 2000e-12, 2150e-12, 2260e-12, 2580e-12, 2880e-12]
SETTLING_FALLS = [1100e-12, 1420e-12, 1810e-12, 2090e-12, 2200e-12, 2420e-12, 2730e-12, 2930e-12]


def test_estimated_windows_take_the_last_two_rising_edges(bench):
    ctx, made = bench
    made["edges"] = sorted(SETTLING_RISES + SETTLING_FALLS)
    got = dcorun.periods(ctx, "table", [(20, 0), (24, 16)])
    assert np.all(np.abs(got - np.array([380e-12, 300e-12])) < 1e-15)
    assert ".tran 2e-12 2.95496e-09" in made["body"]


def test_an_estimated_window_with_one_rising_edge_fails(bench):
    ctx, made = bench
    made["edges"] = sorted(SETTLING_RISES[:6] + SETTLING_FALLS[:5])
    with pytest.raises(dcorun.RunError, match=r"code \(24, 16\) gave 1 edges"):
        dcorun.periods(ctx, "table", [(20, 0), (24, 16)])


@pytest.mark.parametrize("edges, want", [
    ([262e-12, 350e-12, 452e-12, 546e-12, 640e-12, 738e-12], 192e-12),
    ([262e-12, 352e-12, 450e-12, 548e-12, 644e-12, 780e-12], 194e-12),
])
def test_a_held_code_reads_the_pair_that_ends_later(bench, edges, want):
    # one code held from 0.2 ns for 50 ps and 1.6 bounds of 200 ps, plus one bound for the first code;
    # the falls end later in the first case and the rises in the second
    ctx, made = bench
    made["edges"] = edges
    got = dcorun.periods(ctx, "table", [(31, 0)], light=True, bounds=[200e-12])
    assert abs(got[0] - want) < 1e-15


def test_stepped_deck_takes_the_options_of_a_compared_run():
    body, _ = dcorun.stepped_deck([(27, 12)], [1e-9], 1e-9, "clock.txt", light=True, options="chgtol=1e-15 trtol=1")
    assert ".options method=trap chgtol=1e-15 trtol=1\n" in body
    body, _ = dcorun.stepped_deck([(27, 12)], [1e-9], 1e-9, "clock.txt", light=True)
    assert ".options method=trap\n" in body


CORNER_TABLE = """
[[corner]]
name = "ss"
process = "ss"
vdd = 0.665
temp = 125
params = { rscale = 1.2, cscale = 1.2, wscale = 1.0 }
"""
HEADER = """* ss temp=-40.0
.include /models/7nm_SS.pm
.temp -40.0
.param vdd=0.665
.param rscale=0.8
.param cscale=0.8
.param wscale=1.0
"""


def ring_wave(period, stop, ramp=4e-12, vdd=VDD):
    """A square wave that rises through vdd / 2 at every whole period from one period on."""
    t, v = [0.0], [0.0]
    for k in range(1, int(stop / period)):
        rise = k * period
        t += [rise - ramp / 2, rise + ramp / 2, rise + period / 2 - ramp / 2, rise + period / 2 + ramp / 2]
        v += [0.0, vdd, vdd, 0.0]
    return np.array(t), np.array(v)


def test_the_estimate_scales_with_its_stretch():
    plain = dcorun.estimate_period(10, 31, "ff")
    assert plain == dcorun.estimate_period(10, 31, "ff", 1.0)
    assert abs(dcorun.estimate_period(10, 31, "ff", 1.5) - 1.5 * plain) < 1e-18
    assert abs(plain - (160.6e-12 + 21 * 18.9e-12) * 0.75) < 1e-18


def test_a_corner_is_read_from_the_table():
    assert dcorun.own_corner("ss", CORNER_TABLE) == (0.665, 125.0, {"rscale": 1.2, "cscale": 1.2, "wscale": 1.0})
    with pytest.raises(dcorun.RunError, match="0 corners named 'nokit'"):
        dcorun.own_corner("nokit", CORNER_TABLE)
    with pytest.raises(dcorun.RunError, match="lacks a number"):
        dcorun.own_corner("ss", CORNER_TABLE.replace("vdd = 0.665\n", ""))


def test_the_own_corner_header_changes_only_supply_temperature_and_parameters():
    text = dcorun.corner_header(HEADER, 0.665, 125.0, {"rscale": 1.2, "cscale": 1.2, "wscale": 1.0})
    assert text.splitlines() == ["* ss temp=-40.0", ".include /models/7nm_SS.pm", ".temp 125", ".param vdd=0.665",
                                 ".param rscale=1.2", ".param cscale=1.2", ".param wscale=1"]
    with pytest.raises(dcorun.RunError, match="temperature 0 times"):
        dcorun.corner_header(HEADER.replace(".temp -40.0\n", ""), 0.665, 125.0, {})
    with pytest.raises(dcorun.RunError, match="cscale 2 times"):
        dcorun.corner_header(HEADER + ".param cscale=1\n", 0.665, 125.0, {"cscale": 1.2})


def test_the_ring_period_is_the_mean_after_settling():
    t, v = ring_wave(57e-12, 2e-9)
    assert abs(dcorun.ring_period(t, v, VDD / 2, 1e-9) - 57e-12) < 1e-15
    # a wave that stops before settling has no period
    t, v = ring_wave(57e-12, 1.05e-9)
    with pytest.raises(dcorun.RunError, match="edges after"):
        dcorun.ring_period(t, v, VDD / 2, 1e-9)


def test_the_stretch_only_lengthens():
    assert abs(dcorun.stretch_of(57.6e-12, 45.3e-12) - 57.6 / 45.3) < 1e-12
    assert dcorun.stretch_of(45.3e-12, 57.6e-12) == 1.0
    for bad in ((0.0, 45e-12), (45e-12, float("nan")), (-1e-12, 45e-12)):
        with pytest.raises(dcorun.RunError, match="positive"):
            dcorun.stretch_of(*bad)


def test_a_case_away_from_its_corner_runs_the_ring_at_both(monkeypatch, tmp_path):
    (tmp_path / "corners.toml").write_text(CORNER_TABLE)
    (tmp_path / "header.spice").write_text(HEADER)
    monkeypatch.setattr(dcorun, "CORNERS", tmp_path / "corners.toml")
    runs, periods = {}, {"stage_ring": 80e-12, "stage_ring_own": 100e-12}

    def fake_run(ctx, name, body):
        runs[name] = (ctx.header.read_text(), body)
        t, v = ring_wave(periods[name], 2e-9, vdd=0.665)
        (ctx.dir / name).mkdir(parents=True, exist_ok=True)
        (ctx.dir / name / "ring.txt").write_text("".join(f"{a:.15e} {b:.6e}\n" for a, b in zip(t, v)))
        return ""

    monkeypatch.setattr(spice, "run", fake_run)
    params = {"vdd": 0.665, "rscale": 0.8, "cscale": 0.8, "wscale": 1.0}
    ctx = spice.Context(tmp_path / "header.spice", Path("cells.spice"), tmp_path, "ss", 0.665, -40.0, 1, params)
    # the faster case keeps its corner's estimate
    assert dcorun.case_stretch(ctx) == 1.0
    assert ".temp -40.0" in runs["stage_ring"][0] and ".temp 125" in runs["stage_ring_own"][0]
    assert ".param rscale=1.2" in runs["stage_ring_own"][0] and ".ic v(ring0)=0.665" in runs["stage_ring"][1]

    periods = {"stage_ring": 100e-12, "stage_ring_own": 80e-12}
    assert abs(dcorun.case_stretch(ctx) - 1.25) < 1e-9


def test_a_case_at_its_own_corner_runs_nothing(monkeypatch, tmp_path):
    (tmp_path / "corners.toml").write_text(CORNER_TABLE)
    monkeypatch.setattr(dcorun, "CORNERS", tmp_path / "corners.toml")
    monkeypatch.setattr(spice, "run", lambda *args: pytest.fail("the stage ring ran at the corner itself"))
    params = {"vdd": 0.665, "rscale": 1.2, "cscale": 1.2, "wscale": 1.0}
    ctx = spice.Context(Path("header.spice"), Path("cells.spice"), tmp_path, "ss", 0.665, 125.0, 1, params)
    assert dcorun.case_stretch(ctx) == 1.0
