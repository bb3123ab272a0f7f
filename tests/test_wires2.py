import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))

import wires2  # noqa: E402

NOMINAL = """
[[spec]]
name = "dco_low"
figure = "dco.fmin_ghz"
max = 2.0
[[spec]]
name = "crossing_monotone"
figure = "dco.crossing_min_ps"
min = 0.0
[[spec]]
name = "lock"
figure = "loop.lock_ns"
max = 1000
"""
DOUBLED = """
[[spec]]
name = "dco_low_wires2"
figure = "dco.fmin_ghz"
max = 2.0
[[spec]]
name = "crossing_monotone_wires2"
figure = "dco.crossing_min_ps"
min = 0.0
"""


def write_run(folder, rows, inputs=None):
    (folder / "spec").mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"] + [f"{name},{corner},{value},,schematic" for name, corner, value in rows]
    (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    if inputs is not None:
        (folder / "report.json").write_text(json.dumps({"inputs": inputs}))
    return folder


def every_corner(name, value):
    return [(name, corner, value) for corner in wires2.CORNERS]


def test_rows_pair_by_figure_and_skip_other_benches():
    pairs = wires2.dco_rows(NOMINAL, DOUBLED)
    assert [(a["name"], b["name"]) for a, b in pairs] == [("dco_low", "dco_low_wires2"),
                                                         ("crossing_monotone", "crossing_monotone_wires2")]


def test_margin_by_sense_and_move_in_both_directions(tmp_path):
    pairs = wires2.dco_rows(NOMINAL, DOUBLED)
    nominal = write_run(tmp_path / "n", every_corner("dco_low", 1.6) + every_corner("crossing_monotone", 1.5))
    doubled = write_run(tmp_path / "d", every_corner("dco_low_wires2", 1.4) + every_corner("crossing_monotone_wires2", -0.25))
    lines = {(name, corner): rest for name, corner, *rest in wires2.table(pairs, wires2.values(nominal),
                                                                           wires2.values(doubled))}
    plain, before, double, after, move, verdict = lines["dco_low_wires2", "ss"]
    assert (before, after, verdict) == (pytest.approx(0.4), pytest.approx(0.6), "met")
    assert move == pytest.approx(0.2)
    plain, before, double, after, move, verdict = lines["crossing_monotone_wires2", "ff"]
    assert (before, after, move) == (pytest.approx(1.5), pytest.approx(-0.25), pytest.approx(-1.75))
    assert verdict == "missed by 0.25"


def test_missing_corner_or_garbled_value_fails(tmp_path):
    pairs = wires2.dco_rows(NOMINAL, DOUBLED)
    nominal = write_run(tmp_path / "n", every_corner("dco_low", 1.6) + every_corner("crossing_monotone", 1.5))
    doubled = write_run(tmp_path / "d", every_corner("dco_low_wires2", 1.4)
                        + [("crossing_monotone_wires2", "tt", 1.0)])
    with pytest.raises(wires2.ReportError, match="no crossing_monotone_wires2 at ss"):
        wires2.table(pairs, wires2.values(nominal), wires2.values(doubled))
    garbled = write_run(tmp_path / "g", [("dco_low", "tt", "fast")])
    with pytest.raises(wires2.ReportError, match="unreadable"):
        wires2.values(garbled)
    with pytest.raises(wires2.ReportError, match="missing"):
        wires2.values(tmp_path / "none")


def test_a_doubled_row_without_a_nominal_twin_fails():
    with pytest.raises(wires2.ReportError, match="no nominal row"):
        wires2.dco_rows(NOMINAL, DOUBLED.replace("dco.fmin_ghz", "dco.fmax_ghz"))


def test_netlists_compared_by_hash(tmp_path):
    same = {"circuits/dco.sp": "a", "benches/mode_dco.py": "b", "rtl/x.sv": "c"}
    nominal = write_run(tmp_path / "n", [], same)
    assert wires2.same_netlists(nominal, write_run(tmp_path / "d", [], same | {"rtl/x.sv": "z"})) == []
    assert wires2.same_netlists(nominal, write_run(tmp_path / "e", [], same | {"circuits/dco.sp": "z"})) == \
        ["circuits/dco.sp"]
    assert wires2.same_netlists(nominal, write_run(tmp_path / "f", [], {"benches/mode_dco.py": "b"})) == \
        ["circuits/dco.sp"]
    with pytest.raises(wires2.ReportError, match="missing"):
        wires2.same_netlists(tmp_path / "n", write_run(tmp_path / "h", []))
