import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
CORNERS = ("slow", "fast")
DESIGN = "asap7/adpll_logic/base"
TIME_UNITS = {"fs": 1e-6, "ps": 1e-3, "ns": 1.0}

# the flow reports power at its own corners only, and the fast one (0.77 V) gives the higher figure
POWER_CORNER = "fast"


class FlowError(RuntimeError):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} does not exist")
    return path.read_text()


def corner_slack(text):
    """Worst setup and hold slack in ns for each corner of 6_corner_slack.rpt."""
    unit = re.findall(r"(?m)^time unit (\w+)\s*$", text)
    if len(unit) != 1 or unit[0] not in TIME_UNITS:
        raise FlowError(f"the slack report has no single known time unit: {unit}")
    scale = TIME_UNITS[unit[0]]

    slack = {}
    corner = None
    for line in text.splitlines():
        if not line.strip() or line.startswith("time unit "):
            continue
        match = re.fullmatch(r"Corner: (\w+)\s*", line)
        if match:
            corner = match[1]
            if corner in slack:
                raise FlowError(f"corner {corner} appears twice in the slack report")
            slack[corner] = {}
            continue
        match = re.fullmatch(r"worst (setup|hold) slack ([-+]?\d+\.?\d*(?:[eE][-+]?\d+)?)\s*", line)
        if not match or corner is None:
            raise FlowError(f"unparsed line in the slack report: {line!r}")
        if match[1] in slack[corner]:
            raise FlowError(f"{match[1]} slack appears twice at corner {corner}")
        slack[corner][match[1]] = float(match[2]) * scale

    if sorted(slack) != sorted(CORNERS):
        raise FlowError(f"the slack report has corners {sorted(slack)}, not {sorted(CORNERS)}")
    for corner, checks in slack.items():
        if sorted(checks) != ["hold", "setup"]:
            raise FlowError(f"corner {corner} lacks setup or hold slack")
    return slack


def worst(slack, check):
    """The smallest slack of one check over the corners, with its corner."""
    corner = min(slack, key=lambda name: slack[name][check])
    return slack[corner][check], corner


def route_violations(drc_text, metrics):
    """Violations in the router's DRC report, which must agree with the count in its metrics."""
    count = 0
    for line in drc_text.splitlines():
        if line.startswith("violation type: "):
            count += 1
        elif line.strip() and not (count and re.match(r"\s+\w+\s*[:=]", line)):
            raise FlowError(f"unparsed line in the route DRC report: {line!r}")
    key = "detailedroute__route__drc_errors"
    if not isinstance(metrics.get(key), int):
        raise FlowError(f"the route metrics have no {key}")
    if metrics[key] != count:
        raise FlowError(f"the DRC report lists {count} violations and the metrics {metrics[key]}")
    return count


def corner_power(text):
    """Total power in mW for each corner of the final report's report_power section."""
    start = text.find("finish report_power")
    if start < 0:
        raise FlowError("the final report has no report_power section")
    power = {}
    corner = None
    for line in text[start:].splitlines()[1:]:
        if line.startswith("=" * 10):
            break
        match = re.fullmatch(r"Corner: (\w+)\s*", line)
        if match:
            corner = match[1]
            continue
        if line.startswith("Total"):
            fields = line.split()
            if corner is None or corner in power or len(fields) < 5:
                raise FlowError(f"unparsed total in the power report: {line!r}")
            try:
                power[corner] = float(fields[4]) * 1e3
            except ValueError:
                raise FlowError(f"unparsed total in the power report: {line!r}") from None
    if sorted(power) != sorted(CORNERS):
        raise FlowError(f"the power report has corners {sorted(power)}, not {sorted(CORNERS)}")
    return power


def design_figures(metrics):
    figures = {}
    for name, key in (("cell_count", "finish__design__instance__count__stdcell"),
                      ("cell_area_um2", "finish__design__instance__area__stdcell")):
        value = metrics.get(key)
        if not isinstance(value, (int, float)) or value <= 0:
            raise FlowError(f"the final metrics have no {key}")
        figures[name] = value
    return figures


def read_metrics(path):
    try:
        return json.loads(read(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: {error}") from None


def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the flow's Makefile")
    work.mkdir(parents=True, exist_ok=True)
    command = ["make", "-f", str(Path(flow_home, "Makefile")), f"DESIGN_CONFIG={CONFIG}", "NUM_CORES=4"]
    env = dict(os.environ, TMPDIR="/tmp")
    with open(work / "flow.log", "w") as log:
        done = subprocess.run(command, cwd=work, env=env, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        tail = read(work / "flow.log").splitlines()[-5:]
        raise FlowError(f"the flow failed (exit {done.returncode}): " + " | ".join(tail))


def report(work):
    reports = work / "reports" / DESIGN
    logs = work / "logs" / DESIGN

    slack = corner_slack(read(reports / "6_corner_slack.rpt"))
    violations = route_violations(read(reports / "5_route_drc.rpt"), read_metrics(logs / "5_2_route.json"))
    power = corner_power(read(reports / "6_finish.rpt"))
    figures = design_figures(read_metrics(logs / "6_report.json"))

    for check in ("setup", "hold"):
        for corner in CORNERS:
            print(f"{check}_slack_{corner}_ns = {slack[corner][check]:.4f}")
        value, corner = worst(slack, check)
        print(f"{check}_slack_ns = {value:.4f}")
        print(f"worst {check} at the {corner} corner")
    print(f"route_violations = {violations}")
    print(f"cell_count = {figures['cell_count']}")
    print(f"cell_area_um2 = {figures['cell_area_um2']:.2f}")
    for corner in CORNERS:
        print(f"logic_power_{corner}_mw = {power[corner]:.4f}")
    print(f"logic_power_mw = {power[POWER_CORNER]:.4f}")
    print(f"logic power at the {POWER_CORNER} corner, ref_clk at 250 MHz and fb at 1 GHz")


def run(ctx):
    work = ctx.dir / "flow"
    start = time.monotonic()
    run_flow(work)
    print(f"flow_minutes = {(time.monotonic() - start) / 60:.2f}")
    report(work)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("usage: mode_flow.py WORK_FOLDER", file=sys.stderr)
        sys.exit(2)
    folder = Path(sys.argv[1]).resolve()
    try:
        run_flow(folder)
        report(folder)
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
