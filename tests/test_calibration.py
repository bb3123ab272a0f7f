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
    assert np.allclose(calibration.crossings(tops, steps), 2e-12)
    assert np.allclose(calibration.crossings(tops, tops + 20e-12), -2e-12)
    with pytest.raises(calibration.CalibrationError):
        calibration.crossings(tops[:31], steps)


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


def test_trial_deck_starts_from_a_settled_transient():
    deck = calibration.trial_deck((30, 31), 7, 5e-9).splitlines()
    control = deck[deck.index(".control"):]
    start = control.index(calibration.REST_START)
    assert start < control.index("run")
    words = calibration.REST_START.split()
    assert words[:4] == ["optran", "0", "0", "0"]
    # ngspice 45 reads the step before the length, and refuses a step longer than the length
    assert float(words[4].rstrip("p")) * 1e-12 < float(words[5].rstrip("n")) * 1e-9


class Stop(Exception):
    pass


@pytest.mark.parametrize("workers", [1, 2, 3])
def test_tables_before_calibration_keep_to_the_workers(monkeypatch, workers):
    lock, running, peak = threading.Lock(), [0], [0]

    def fake_periods(ctx, name, codes, replica=False, band=None, light=False):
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
                        lambda ctx, name, fines, band: fake_periods(ctx, name, fines, True, band))
    monkeypatch.setattr(calibration, "calibrate", stop)
    ctx = spice.Context(Path("header.spice"), Path("cells.spice"), Path("run"), "tt", 0.7, 25.0, workers, {})
    with pytest.raises(Stop):
        calibration.crossing_figures(ctx, np.full(32, 250e-12))
    assert peak[0] == workers
