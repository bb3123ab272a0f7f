#!/usr/bin/env python3
"""Writes doc/results.rst from a sign-off run: doc/results.py build/signoff/adpll RUN_LABEL"""
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# what each bench's figures come from
SOURCES = {"dco": "schematic", "loop": "schematic, two runs", "pd": "schematic, 20 seeds", "spine": "schematic, 10 seeds",
           "model": "model", "noise": "model, estimate", "mismatch": "schematic, 4 seeds", "logic": "logic bench",
           "flow": "routed logic"}
# the loop bench's figures come from two runs, named by figure
LOOP_SOURCES = {"lock_ns": "settling run (behavioural DCO and dividers, transistor refrx and bbpd)",
                "count_errors": "ten-cycle transistor run and, at tt, the three-cycle case from the crossing word",
                "correction_ps": "ten-cycle transistor run",
                "period_pp_ps": "ten-cycle transistor run", "model_error_pct": "model against the transistor run",
                "power_mw": "ten-cycle transistor run and the logic's power at the settling run's activity",
                "spine_power_mw": "ten-cycle transistor run"}


def source(row):
    bench, figure = row["figure"].split(".")
    if bench == "loop" and figure in LOOP_SOURCES:
        return f"schematic, {LOOP_SOURCES[figure]}"
    return SOURCES.get(bench, bench)


def rows():
    limits = tomllib.loads((ROOT / "signoff/adpll.limits.toml").read_text())
    return limits["spec"]


def measured(folder):
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise SystemExit(f"{path} is missing")
    found = {}
    with open(path, newline="") as handle:
        for entry in csv.DictReader(handle):
            found.setdefault(entry["row"], []).append(entry)
    return found


def worst(row, found):
    """The entry nearest to failing: the largest for a row with a max, else the smallest."""
    try:
        values = [float(entry["value"]) for entry in found]
    except ValueError:
        raise SystemExit(f"row {row['name']}: a value is not a number") from None
    pick = max if "max" in row else min
    return found[values.index(pick(values))]


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return " and ".join(parts) or "reported"


def entries(folder):
    values = measured(folder)
    for row in rows():
        bench = row["figure"].split(".")[0]
        found = values.get(row["name"], [])
        if found:
            pick = worst(row, found)
            shown = f"{pick['value']} {pick['unit']}".strip()
            where = pick["where"]
        else:
            shown, where = "not measured", "-"
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        yield name, limit_text(row), shown, where, source(row), row["figure"]


def span(values, name):
    """The smallest and largest value of a row over its corners, or None where the run gave none."""
    found = values.get(name, [])
    if not found:
        return None
    try:
        numbers = [float(entry["value"]) for entry in found]
    except ValueError:
        raise SystemExit(f"row {name}: a value is not a number") from None
    return min(numbers), max(numbers)


def by_corner(values, name):
    return {entry["where"]: entry["value"] for entry in values.get(name, [])}


def bench_figure(folder, bench, corner, figure):
    """One printed figure of a bench's log, or None where the log or the figure is missing."""
    path = Path(folder) / "spec" / bench / corner / "command.log"
    if not path.is_file():
        return None
    for line in path.read_text(errors="replace").splitlines():
        key, _, value = line.partition(" = ")
        if key.strip() == figure:
            return value.strip()
    return None


def figures(text, *parts):
    return text.format(*parts) if all(part is not None for part in parts) else None


def prose(folder, label):
    """The results paragraph, every figure from the same run as the table below it."""
    values = measured(folder)
    lock = by_corner(values, "lock")
    count = span(values, "lock_count")
    correction = span(values, "lock_correction")
    period = span(values, "locked_period_pp")
    agreement = span(values, "model_agreement")
    low, high = span(values, "dco_low"), span(values, "dco_high")
    overlap = span(values, "dco_overlap")
    smallest, largest = span(values, "crossing_monotone"), span(values, "crossing_max")
    shortest, change = span(values, "switch_period"), span(values, "switch_step")
    relock, short = span(values, "relock"), span(values, "short_period")
    slack = {corner: (bench_figure(folder, "dco", corner, "capture_fine_slack_band31_ps"),
                      bench_figure(folder, "dco", corner, "capture_coarse_slack_band31_ps")) for corner in ("ss", "ff")}
    sentences = [
        figures("From preset codes and a 60 ps phase error at N = 16, the settling run (behavioural DCO and dividers "
                "fitted at the corner, transistor `refrx` and `bbpd`, the logic in `d_cosim`) locks in {} ns at tt, "
                "{} ns at ss and {} ns at ff.", lock.get("tt"), lock.get("ss"), lock.get("ff")),
        figures("Ten reference cycles with every block on transistors, `dco_capture` taking each word on the logic's "
                "load request, then miscount {:g} cycles at most, remove {:g} to {:g} ps of the error and keep the "
                "period within {:g} to {:g} ps peak to peak.", count and count[1], *(correction or (None,) * 2),
                *(period or (None,) * 2)),
        figures("The C++ model follows that run within {:g}% of the step.", agreement and agreement[1]),
        figures("The DCO reaches {:g} GHz or lower and {:g} GHz or higher at every corner, with a fine range of at "
                "least {:g} coarse steps, and the calibrated crossings are {:g} to {:g} ps.", low and low[1],
                high and high[0], overlap and overlap[0], smallest and smallest[0], largest and largest[1]),
        figures("Stepping one LSB across the crossing nearest 4 GHz and across the fine carry 15 to 16, at 16 ring "
                "phases each way with the bus bits anywhere within their 500 ps bound, gives no period under {:g} ps "
                "and no change of a period over {:g} ps.", shortest and shortest[0], change and change[1]),
        figures("At band 31 the capture's fine and coarse bits settle with {} and {} ps of slack at ss and {} and {} "
                "ps at ff.", *slack["ss"], *slack["ff"]),
        figures("The model, which takes each word through the capture's latency measured on its own bench's "
                "`dco_capture` deck, relocks over every change of N within {:g} ns with seeded noise and gives no "
                "period under {:g} ps.", relock and relock[1], short and short[0]),
    ]
    missing = [row["name"] for row in rows() if row["name"] not in values]
    if not all(all(pair) for pair in slack.values()):
        missing.append("capture_slack_band31")
    text = f"Figures of {label} (schematic). " + " ".join(s for s in sentences if s)
    if missing:
        text += " Not measured in this run: " + ", ".join(f"`{name}`" for name in missing) + "."
    return text + " `signoff/pending` gives the cause of every open row."


def markdown(folder, label):
    lines = ["<!-- generated by doc/results.py; do not edit between these markers -->", "", prose(folder, label), "",
             "The table gives each row's worst over the corners and seeds that the row names, with the corner that gave it. A row that gave no value at one corner is not measured.", "",
             "| row | limit | worst | where | source |", "|---|---|---|---|---|"]
    lines += [f"| {name} | {limit} | {shown} | {where} | {source} |" for name, limit, shown, where, source, _ in entries(folder)]
    return "\n".join(lines) + "\n"


def table(folder, label):
    values = measured(folder)
    lines = [".. generated by doc/results.py from the sign-off run named below; do not edit", "",
             f"Figures of {label}. Each is the worst over the corners and seeds that the row names, with the corner that gave it. A row that gave no value at one corner is not measured.", "",
             ".. list-table::", "   :header-rows: 1", "   :widths: 22 12 14 10 14 28", "",
             "   * - Row", "     - Limit", "     - Worst", "     - Where", "     - Source", "     - Bench figure"]
    for row in rows():
        bench = row["figure"].split(".")[0]
        found = values.get(row["name"], [])
        if found:
            pick = worst(row, found)
            shown, where = f"{pick['value']} {pick['unit']}".strip(), pick['where']
        else:
            shown, where = "not measured", "-"
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        lines += [f"   * - {name}", f"     - {limit_text(row)}", f"     - {shown}", f"     - {where}",
                  f"     - {source(row)}", f"     - ``{row['figure']}``"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: doc/results.py SIGNOFF_FOLDER RUN_LABEL")
    (ROOT / "doc" / "results.rst").write_text(table(sys.argv[1], sys.argv[2]))
    readme = (ROOT / "README.md").read_text()
    begin, end = "<!-- results -->", "<!-- end of results -->"
    if begin not in readme or end not in readme:
        raise SystemExit("README.md lacks the results markers")
    head, rest = readme.split(begin, 1)
    tail = rest.split(end, 1)[1]
    (ROOT / "README.md").write_text(f"{head}{begin}\n{markdown(sys.argv[1], sys.argv[2])}{end}{tail}")
