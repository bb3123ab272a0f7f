#!/usr/bin/env python3
"""The dco rows with nominal and doubled wire loads, margin by margin:
doc/wires2.py NOMINAL_FOLDER DOUBLED_FOLDER, or doc/wires2.py --matches NOMINAL_FOLDER DOUBLED_FOLDER"""
import csv
import json
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss", "ff")


class ReportError(Exception):
    pass


def dco_rows(nominal_limits, doubled_limits):
    """(nominal row, doubled row) pairs of the dco bench, matched by figure."""
    nominal = {row["figure"]: row for row in tomllib.loads(nominal_limits)["spec"]}
    pairs = []
    for row in tomllib.loads(doubled_limits)["spec"]:
        if not row["figure"].startswith("dco."):
            continue
        if row["figure"] not in nominal:
            raise ReportError(f"{row['name']}: no nominal row measures {row['figure']}")
        pairs.append((nominal[row["figure"]], row))
    if not pairs:
        raise ReportError("the doubled-wire limits hold no dco row")
    return pairs


def values(folder):
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    found = {}
    with open(path, newline="") as handle:
        for entry in csv.DictReader(handle):
            try:
                found[entry["row"], entry["where"]] = float(entry["value"])
            except (KeyError, TypeError, ValueError):
                raise ReportError(f"{path}: unreadable line {entry}") from None
    return found


def margin(row, value):
    """How far a figure is inside its limit; negative where it misses."""
    if "max" in row:
        return row["max"] - value
    if "min" in row:
        return value - row["min"]
    raise ReportError(f"{row['name']} has no limit")


def inputs(folder):
    path = Path(folder) / "report.json"
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    try:
        return json.loads(path.read_text())["inputs"]
    except (ValueError, KeyError):
        raise ReportError(f"{path} has no inputs") from None


def same_netlists(nominal, doubled):
    """The circuit files that the two runs read differently; a file only one run read counts as different."""
    first, second = inputs(nominal), inputs(doubled)
    names = {name for name in first | second if name.startswith(("circuits/", "benches/"))}
    return sorted(name for name in names if first.get(name) != second.get(name))


def table(pairs, nominal, doubled):
    lines = []
    for base, stretch in pairs:
        for corner in CORNERS:
            if (base["name"], corner) not in nominal:
                raise ReportError(f"the nominal run has no {base['name']} at {corner}")
            if (stretch["name"], corner) not in doubled:
                raise ReportError(f"the doubled-wire run has no {stretch['name']} at {corner}")
            plain, double = nominal[base["name"], corner], doubled[stretch["name"], corner]
            before, after = margin(base, plain), margin(stretch, double)
            verdict = "met" if after >= 0 else f"missed by {-after:g}"
            lines.append((stretch["name"], corner, plain, before, double, after, after - before, verdict))
    return lines


def report(nominal_folder, doubled_folder):
    pairs = dco_rows((ROOT / "signoff/adpll.limits.toml").read_text(),
                     (ROOT / "signoff/adpll_wires2.limits.toml").read_text())
    lines = table(pairs, values(nominal_folder), values(doubled_folder))
    text = [f"Nominal wires: {nominal_folder}. Doubled wires: {doubled_folder}.", "",
            "| row | corner | nominal | margin | doubled | margin | move | doubled row |",
            "|---|---|---|---|---|---|---|---|"]
    text += [f"| {name} | {corner} | {plain:g} | {before:.4g} | {double:g} | {after:.4g} | {move:+.4g} | {verdict} |"
             for name, corner, plain, before, double, after, move, verdict in lines]
    return "\n".join(text) + "\n"


def main(argv):
    try:
        if len(argv) == 4 and argv[1] == "--matches":
            differ = same_netlists(argv[2], argv[3])
            for name in differ:
                print(f"{argv[2]} read another {name}", file=sys.stderr)
            return 1 if differ else 0
        if len(argv) != 3:
            print(__doc__.splitlines()[1], file=sys.stderr)
            return 2
        sys.stdout.write(report(argv[1], argv[2]))
    except ReportError as error:
        print(f"wires2: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
