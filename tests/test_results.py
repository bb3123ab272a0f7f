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
