import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))

import results  # noqa: E402


@pytest.mark.parametrize("order", [(1, 3), (3, 1)])
def test_worst_by_sense_in_both_orders(order):
    found = [{"value": str(v), "unit": "ps", "where": w} for v, w in zip(order, ("tt", "ss"))]
    assert results.worst({"name": "a", "max": 4}, found)["value"] == "3"
    assert results.worst({"name": "b", "min": 0}, found)["value"] == "1"


def test_garbled_value_fails():
    with pytest.raises(SystemExit):
        results.worst({"name": "a", "max": 4}, [{"value": "nan?", "unit": "", "where": "tt"}])


def test_loop_rows_name_their_run():
    assert "settling run" in results.source({"figure": "loop.lock_ns"})
    assert "ten-cycle transistor run" in results.source({"figure": "loop.count_errors"})
    assert "settling" not in results.source({"figure": "loop.period_pp_ps"})
    assert results.source({"figure": "pd.offset_ps"}) == "schematic, 20 seeds"


RUN = Path(__file__).resolve().parent / "cases" / "results_run"


def test_prose_takes_each_span_from_the_run():
    text = results.prose(RUN, "run X")
    assert text.startswith("Figures of run X (schematic).")
    assert "128 ns at tt, 228 ns at ss and 132 ns at ff" in text
    assert "miscount 1 cycles at most, remove 47 to 69.5 ps" in text
    assert "within 2.25 to 3 ps peak to peak" in text
    assert "within 7.5% of the step" in text
    assert "reaches 1.7 GHz or lower and 4.5 GHz or higher" in text
    assert "at least 1.4 coarse steps, and the calibrated crossings are 1.2 to 3.5 ps" in text
    assert "no period under 245.5 ps and no change of a period over 3.25 ps" in text
    assert "17.01 and 26.08 ps of slack at ss and 11.60 and 16.71 ps at ff" in text
    assert "within 1008.5 ns with seeded noise and gives no period under 244.5 ps" in text


def test_prose_names_what_the_run_did_not_measure(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text((RUN / "spec" / "values.csv").read_text())
    text = results.prose(tmp_path, "run Y")
    assert "slack" not in text.split("Not measured")[0]
    assert "`capture_slack_band31`" in text
    assert "`crossing_mismatch_max`" in text and "`random_jitter`" in text
    assert "`lock`" not in text


def test_prose_fails_on_a_missing_or_garbled_run(tmp_path):
    with pytest.raises(SystemExit):
        results.prose(tmp_path, "run Z")
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text("row,where,value,unit,netlist\nrelock,tt,fast,ns,model\n")
    with pytest.raises(SystemExit):
        results.prose(tmp_path, "run Z")
