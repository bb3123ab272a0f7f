import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import mode_flow  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
FIXTURES = Path(__file__).resolve().parent / "fixtures"


def case(name):
    return (CASES / name).read_text()


# slack per corner

def test_slack_known():
    slack = mode_flow.corner_slack(case("flow_slack.rpt"))
    assert slack["slow"]["setup"] == pytest.approx(0.4125)
    assert slack["slow"]["hold"] == pytest.approx(0.0612)
    assert slack["fast"]["setup"] == pytest.approx(1.63)
    assert slack["fast"]["hold"] == pytest.approx(0.0184)


def test_worst_in_both_orders():
    slack = mode_flow.corner_slack(case("flow_slack.rpt"))
    assert mode_flow.worst(slack, "setup") == (pytest.approx(0.4125), "slow")
    assert mode_flow.worst(slack, "hold") == (pytest.approx(0.0184), "fast")

    swapped = mode_flow.corner_slack(case("flow_slack_swapped.rpt"))
    assert mode_flow.worst(swapped, "setup") == (pytest.approx(0.38), "fast")
    assert mode_flow.worst(swapped, "hold") == (pytest.approx(0.00975), "slow")


def test_negative_slack_in_ns():
    slack = mode_flow.corner_slack(case("flow_slack_negative.rpt"))
    assert mode_flow.worst(slack, "setup") == (pytest.approx(-0.125), "slow")
    assert mode_flow.worst(slack, "hold") == (pytest.approx(-0.003), "fast")


def garbled_slack():
    text = case("flow_slack.rpt")
    yield text.replace("worst hold slack 18.40\n", "")
    yield text.replace("Corner: fast", "Corner: typ")
    yield text.replace("time unit ps\n", "")
    yield text.replace("time unit ps", "time unit nokit")
    yield text.replace("1630.00", "INF")
    yield text.replace("61.20", "")
    yield text + "worst setup slack 10.00\n"
    yield text + "Corner: slow\nworst setup slack 1.0\nworst hold slack 1.0\n"
    yield text.replace("Corner: slow\n", "")
    yield ""


@pytest.mark.parametrize("text", list(garbled_slack()))
def test_slack_garbled(text):
    with pytest.raises(mode_flow.FlowError):
        mode_flow.corner_slack(text)


# routing violations

DRC = ("violation type: Short\n"
       "\tsrcs: net:_101_ net:_202_\n"
       "\tbbox = ( 10.1, 12.0 ) - ( 10.2, 12.1 ) on Layer M2\n"
       "violation type: Metal Spacing\n"
       "\tsrcs: net:_303_ obs:\n"
       "\tcomment: within 0.018\n"
       "\tbbox = ( 4.0, 5.0 ) - ( 4.1, 5.02 ) on Layer M3\n")
KEY = "detailedroute__route__drc_errors"


def test_route_known():
    assert mode_flow.route_violations("", {KEY: 0}) == 0
    assert mode_flow.route_violations(DRC, {KEY: 2}) == 2


def test_route_router_report():
    text = (FIXTURES / "flow_route_drc_iter1.rpt").read_text()
    count = int((FIXTURES / "flow_route_drc_iter1.count").read_text())
    assert count > 0
    assert mode_flow.route_violations(text, {KEY: count}) == count


@pytest.mark.parametrize("text, metrics", [
    (DRC, {KEY: 1}),
    ("", {KEY: 3}),
    ("", {}),
    ("", {KEY: "0"}),
    ("\tsrcs: net:_101_\n", {KEY: 0}),
    ("garbled\n", {KEY: 0}),
    (DRC + "done\n", {KEY: 2}),
])
def test_route_garbled(text, metrics):
    with pytest.raises(mode_flow.FlowError):
        mode_flow.route_violations(text, metrics)


# power and size

def test_power_known():
    power = mode_flow.corner_power(case("flow_finish_power.rpt"))
    assert power["slow"] == pytest.approx(0.6)
    assert power["fast"] == pytest.approx(0.9)


@pytest.mark.parametrize("old, new", [
    ("finish report_power", "finish report_checks"),
    ("Corner: fast\nGroup", "Group"),
    ("Total                  6.30e-04   2.70e-04   1.00e-06   9.00e-04", "Total   6.30e-04   n/a"),
    ("9.00e-04 100.0%", "x 100.0%"),
])
def test_power_garbled(old, new):
    text = case("flow_finish_power.rpt")
    assert old in text
    with pytest.raises(mode_flow.FlowError):
        mode_flow.corner_power(text.replace(old, new))


def test_design_figures():
    metrics = {"finish__design__instance__count__stdcell": 2615,
               "finish__design__instance__area__stdcell": 283.9}
    assert mode_flow.design_figures(metrics) == {"cell_count": 2615, "cell_area_um2": 283.9}
    with pytest.raises(mode_flow.FlowError):
        mode_flow.design_figures({"finish__design__instance__count__stdcell": 2615})
    with pytest.raises(mode_flow.FlowError):
        mode_flow.design_figures({**metrics, "finish__design__instance__area__stdcell": 0})


def test_missing_reports(tmp_path):
    with pytest.raises(mode_flow.FlowError):
        mode_flow.report(tmp_path)
    with pytest.raises(mode_flow.FlowError):
        mode_flow.read(tmp_path / "5_route_drc.rpt")
    (tmp_path / "bad.json").write_text("{")
    with pytest.raises(mode_flow.FlowError):
        mode_flow.read_metrics(tmp_path / "bad.json")
