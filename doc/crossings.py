#!/usr/bin/env python3
"""The short benches at the crossed corners, row by row: doc/crossings.py FOLDER, where FOLDER holds one
BENCH.CASE.csv (values.csv of a signoff sim) or BENCH.CASE.failed (its log) for each run"""
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# the crossed corners: the corner's devices with the supply, temperature or passives of another
CASES = {
    "slow_cold": ("ss", {"temp": -40}),
    "fast_hot_low": ("ff", {"vdd": 0.665, "temp": 125}),
    "slow_small_rc": ("ss", {"rscale": 0.8, "cscale": 0.8}),
    "fast_large_rc": ("ff", {"rscale": 1.2, "cscale": 1.2}),
}
BENCHES = ("pd", "spine", "model")


class ReportError(Exception):
    pass


def bench_rows(limits_text):
    """{bench: [rows]} of the benches run at the crossed corners."""
    found = {bench: [] for bench in BENCHES}
    for row in tomllib.loads(limits_text)["spec"]:
        bench = row["figure"].split(".")[0]
        if bench in found:
            found[bench].append(row)
    return found


def judge(row, value):
    if "max" in row and value > row["max"]:
        return f"missed (at most {row['max']:g})"
    if "min" in row and value < row["min"]:
        return f"missed (at least {row['min']:g})"
    return "met"


def read_values(path):
    found = {}
    with open(path, newline="") as handle:
        for entry in csv.DictReader(handle):
            try:
                found[entry["row"]] = (float(entry["value"]), entry["unit"])
            except (KeyError, TypeError, ValueError):
                raise ReportError(f"{path}: unreadable line {entry}") from None
    return found


def lines(folder, rows):
    """(bench, case, row, figure, verdict) for every run; a run that failed or left a row without a value is
    a line of its own."""
    out = []
    for bench in BENCHES:
        for case in CASES:
            values_path, failed = Path(folder) / f"{bench}.{case}.csv", Path(folder) / f"{bench}.{case}.failed"
            if failed.is_file():
                out.append((bench, case, "-", "-", "the bench failed"))
                continue
            if not values_path.is_file():
                raise ReportError(f"no result of {bench} at {case} in {folder}")
            values = read_values(values_path)
            for row in rows[bench]:
                if row["name"] not in values:
                    out.append((bench, case, row["name"], "-", "no value"))
                    continue
                value, unit = values[row["name"]]
                out.append((bench, case, row["name"], f"{value:g} {unit}".strip(), judge(row, value)))
    return out


def report(folder):
    rows = bench_rows((ROOT / "signoff/adpll.limits.toml").read_text())
    found = lines(folder, rows)
    text = ["| bench | case | corner | row | figure | verdict |", "|---|---|---|---|---|---|"]
    for bench, case, name, figure, verdict in found:
        corner, changes = CASES[case]
        where = corner + " " + " ".join(f"{key}={value:g}" for key, value in changes.items())
        text.append(f"| {bench} | {case} | {where} | {name} | {figure} | {verdict} |")
    return "\n".join(text) + "\n", all(line[4] == "met" for line in found)


def main(argv):
    if len(argv) == 2 and argv[1] == "--cases":
        for case, (corner, changes) in CASES.items():
            print(case, corner, " ".join(f"--at {key}={value:g}" for key, value in changes.items()))
        return 0
    if len(argv) != 2:
        print(__doc__.splitlines()[1], file=sys.stderr)
        return 2
    try:
        text, clean = report(argv[1])
    except ReportError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    return 0 if clean else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
