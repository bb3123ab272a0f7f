import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))

import crossings  # noqa: E402

LIMITS = """
[[spec]]
name = "pd_offset"
figure = "pd.offset_ps"
max = 4.0
[[spec]]
name = "leaf_duty_low"
figure = "spine.duty_min_pct"
min = 47.0
[[spec]]
name = "relock"
figure = "model.relock_ns"
max = 1500
[[spec]]
name = "lock"
figure = "loop.lock_ns"
max = 1000
"""


def write_all(folder, values, failed=()):
    folder.mkdir(exist_ok=True)
    for bench in crossings.BENCHES:
        for case in crossings.CASES:
            if (bench, case) in failed:
                (folder / f"{bench}.{case}.failed").write_text("exit 1\n")
                continue
            lines = ["row,where,value,unit,netlist"] + [f"{name},x,{value},ps,schematic"
                                                         for name, value in values.get((bench, case), [])]
            (folder / f"{bench}.{case}.csv").write_text("\n".join(lines) + "\n")


def test_rows_of_the_short_benches_only():
    rows = crossings.bench_rows(LIMITS)
    assert [row["name"] for row in rows["pd"]] == ["pd_offset"]
    assert [row["name"] for row in rows["model"]] == ["relock"]
    assert all(row["name"] != "lock" for bench_rows in rows.values() for row in bench_rows)


@pytest.mark.parametrize("value, verdict", [(3.9, "met"), (4.1, "missed (at most 4)")])
def test_max_row_both_sides(value, verdict):
    assert crossings.judge({"name": "pd_offset", "max": 4.0}, value) == verdict


@pytest.mark.parametrize("value, verdict", [(47.5, "met"), (46.5, "missed (at least 47)")])
def test_min_row_both_sides(value, verdict):
    assert crossings.judge({"name": "leaf_duty_low", "min": 47.0}, value) == verdict


def test_failed_run_and_missing_value_are_lines_of_their_own(tmp_path):
    rows = crossings.bench_rows(LIMITS)
    values = {(bench, case): [(rows[bench][0]["name"], 1.0 if bench != "spine" else 50.0)]
              for bench in crossings.BENCHES for case in crossings.CASES}
    values["model", "slow_cold"] = []
    write_all(tmp_path / "run", values, failed={("pd", "fast_hot_low")})
    found = {(bench, case): verdict for bench, case, _, _, verdict in crossings.lines(tmp_path / "run", rows)}
    assert found["pd", "fast_hot_low"] == "the bench failed"
    assert found["model", "slow_cold"] == "no value"
    assert found["spine", "slow_cold"] == "met"


def test_missing_or_garbled_result_fails(tmp_path):
    rows = crossings.bench_rows(LIMITS)
    with pytest.raises(crossings.ReportError, match="no result"):
        crossings.lines(tmp_path, rows)
    write_all(tmp_path / "run", {})
    (tmp_path / "run" / "pd.slow_cold.csv").write_text("row,where,value,unit,netlist\npd_offset,x,small,ps,s\n")
    with pytest.raises(crossings.ReportError, match="unreadable"):
        crossings.lines(tmp_path / "run", rows)
