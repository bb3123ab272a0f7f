import csv

import numpy as np

import calibration
import dcorun
import measure
import spice
import switching
from drive import DEFAULT_STEP
from mode_model import SDC, sdc_logic_delays

BANDS = 32
FINE_TOP = 31

# the longest period over the estimate: the sign-off tables came to 1.00, 0.93 and 1.05 of it at tt, ss and ff,
# and doubled wires lengthened the periods by 7 to 12% at tt
TABLE_BOUND = {"tt": 1.03, "ss": 0.96, "ff": 1.08}
WIRE_BOUND = 0.15


class TableError(ValueError):
    pass


def table_codes():
    return [(band, fine) for band in range(BANDS) for fine in (0, FINE_TOP)]


def check_table(table):
    """table: {(band, fine): period in s}; every band at fine 0 and 31, finite and positive."""
    missing = [code for code in table_codes() if code not in table]
    if missing:
        raise TableError(f"the table lacks {missing[:4]}")
    values = np.array([table[code] for code in table_codes()], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise TableError("a period is not a positive number")


def coarse_steps(table):
    check_table(table)
    steps = np.array([table[(c, FINE_TOP)] - table[(c + 1, FINE_TOP)] for c in range(BANDS - 1)])
    if np.any(steps <= 0):
        raise TableError(f"band {int(np.argmin(steps))} is not slower than the band above it")
    return steps


def fine_ranges(table):
    check_table(table)
    ranges = np.array([table[(c, 0)] - table[(c, FINE_TOP)] for c in range(BANDS)])
    if np.any(ranges <= 0):
        raise TableError(f"fine code 31 is not faster than 0 in band {int(np.argmin(ranges))}")
    return ranges


def fine_ratio(table):
    """Smallest fine range over the coarse step to the next band, over bands 0 to 30."""
    return float(np.min(fine_ranges(table)[:-1] / coarse_steps(table)))


def figures(table):
    steps, ranges = coarse_steps(table), fine_ranges(table)
    return {
        "fmin_ghz": 1e-9 / table[(0, 0)],
        "fmax_ghz": 1e-9 / table[(BANDS - 1, FINE_TOP)],
        "fine_ratio": fine_ratio(table),
        "coarse_step_ps": float(np.mean(steps)) * 1e12,
        "coarse_step_spread_ps": float(np.ptp(steps)) * 1e12,
        "fine_step_ps": float(np.mean(ranges)) / FINE_TOP * 1e12,
    }


def write_table(path, table):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "fine", "period_ps"])
        for band, fine in sorted(table):
            writer.writerow([band, fine, f"{table[(band, fine)] * 1e12:.4f}"])


def read_table(path):
    table = {}
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            try:
                table[(int(row["band"]), int(row["fine"]))] = float(row["period_ps"]) * 1e-12
            except (KeyError, TypeError, ValueError) as error:
                raise TableError(f"{path}: bad row {row}") from error
    check_table(table)
    return table


def table_bounds(ctx, codes):
    wires = 1 + WIRE_BOUND * max(0.0, ctx.params.get("wscale", 1.0) - 1)
    return [dcorun.estimate_period(band, fine, ctx.corner) * TABLE_BOUND.get(ctx.corner, 1.1) * wires
            for band, fine in codes]


def simulate(ctx, name, codes):
    """Periods of the dco at a list of (band, fine) codes, shared over the workers, the fastest band first so that
    the longer window after enable is short."""
    codes = sorted(codes, key=lambda code: -code[0])
    return dict(zip(codes, dcorun.split(ctx, name, codes, light=True, bounds=table_bounds(ctx, codes),
                                        step=dcorun.CEILING)))


def single_edge(ctx, name="enable"):
    """From enable, the longest ring must run with one edge in flight: every period equal, none short."""
    window = 4 * dcorun.estimate_period(0, 0, ctx.corner)
    start = dcorun.HOLD_START
    body, _ = dcorun.stepped_deck([(0, 0)], [window], start, "clock.txt", light=True, step=dcorun.CEILING)
    spice.run(ctx, name, body)
    time, (clock,) = spice.read_wrdata(ctx.dir / name / "clock.txt", 1)
    rises = measure.crossings(time, clock, ctx.vdd / 2, "rise")
    rises = rises[rises > start - 50e-12]
    if rises.size < 3:
        raise TableError(f"{name}: {rises.size} rising edges after enable")
    periods = np.diff(rises)
    if periods.min() < 0.95 * periods[-1]:
        raise TableError(f"{name}: a period of {periods.min() * 1e12:.1f} ps after enable, "
                         f"against {periods[-1] * 1e12:.1f} ps settled")
    return periods


def run(ctx):
    table = simulate(ctx, "table", table_codes())
    write_table(ctx.dir / "dco_table.csv", table)
    for name, value in figures(table).items():
        print(f"{name} = {value:.4g}")

    periods = single_edge(ctx)
    print(f"enable_first_period_ps = {periods[0] * 1e12:.2f}")

    _, step = calibration.crossing_figures(ctx, table)

    # a failed calibration leaves the logic's default Step, and the crossing rows fail on their own
    _, bus_bound = sdc_logic_delays(SDC.read_text())
    print(f"switch_bus_bound_ps = {bus_bound:.0f}")
    switching.run(ctx, table, DEFAULT_STEP if step is None else step, bus_bound * 1e-12)
