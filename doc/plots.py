#!/usr/bin/env python3
"""Writes the datasheet's plots from a sign-off run: doc/plots.py build/signoff/adpll/spec RUN_LABEL"""
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HERE = Path(__file__).resolve().parent
CORNERS = ("tt", "ss", "ff", "ss_wscale_2.0", "ff_wscale_2.0")


def read_csv(path):
    with open(path, newline="") as handle:
        return list(csv.DictReader(handle))


def tuning(spec, label):
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    drawn = 0
    for corner in CORNERS:
        path = spec / "dco" / corner / "dco_table.csv"
        if not path.is_file():
            continue
        rows = read_csv(path)
        for fine, style in (("0", "-"), ("31", "--")):
            points = sorted((int(r["band"]), 1e3 / float(r["period_ps"])) for r in rows if r["fine"] == fine)
            name = corner.replace("_wscale_2.0", ", wires x2")
            axis.plot([b for b, _ in points], [f for _, f in points], style, label=f"{name}, f = {fine}")
        drawn += 1
    if not drawn:
        raise SystemExit(f"no dco_table.csv under {spec / 'dco'}")
    axis.axhspan(2.0, 4.0, color="0.9", zorder=0)
    axis.set_xlabel("band c")
    axis.set_ylabel("frequency (GHz)")
    axis.set_title(f"DCO tuning, schematic, bench dco\n{label}", fontsize=9)
    axis.legend(fontsize=7, ncol=3)
    figure.tight_layout()
    figure.savefig(HERE / "tuning.png")


def lock(spec, label):
    found = [corner for corner in CORNERS[:3] if (spec / "loop" / corner / "settle_errors.csv").is_file()]
    if not found:
        raise SystemExit(f"no settle_errors.csv under {spec / 'loop'}")
    corner = found[0]
    path = spec / "loop" / corner / "settle_errors.csv"
    rows = read_csv(path)
    start = float(rows[0]["time_ns"])
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.plot([float(r["time_ns"]) - start for r in rows], [float(r["error_ps"]) for r in rows], ".-", ms=3,
              label="settling run")
    tran = spec / "loop" / corner / "tran_errors.csv"
    if tran.is_file():
        rows = read_csv(tran)
        first = float(rows[0]["time_ns"])
        axis.plot([float(r["time_ns"]) - first for r in rows], [float(r["error_ps"]) for r in rows], "o-", ms=3,
                  label="every block on transistors")
    axis.set_xlim(left=0)
    axis.axhline(0, color="0.6", lw=0.8)
    axis.set_xlabel("time from the first compare (ns)")
    axis.set_ylabel("fb - ref (ps)")
    axis.set_title(f"Settling from a 60 ps error at N = 16, {corner}, bench loop\n{label}", fontsize=9)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(HERE / "lock.png")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: doc/plots.py SPEC_FOLDER RUN_LABEL")
    folder = Path(sys.argv[1])
    tuning(folder, sys.argv[2])
    lock(folder, sys.argv[2])
