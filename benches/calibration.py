import concurrent.futures
import dataclasses
import re
from pathlib import Path

import numpy as np

import dcorun
import measure
import spice
from dcorun import CEILING, next_stage_loads, replica_periods, split, static_dco
from drive import COARSE, FINE, bits, driver, level_points

ROOT = Path(__file__).resolve().parents[1]
STEP_MARGIN = 1
REF_PERIOD = 4e-9
RELEASE = 0.6e-9
DIVIDER_LEAD = 0.4e-9
READ_AFTER = 2 * REF_PERIOD
TRIAL_LIMIT = 8

# trials run at the step of the period tables, so that a decision and the periods it is read against carry the
# same step error
TRIAL_STEP = CEILING

# a period on the straight line between a band's fine codes 0 and 31 is a bound with this margin, over the fine
# bank's departure from that line
BOUND_MARGIN = 1.03

# a bench without a table bounds its periods by the plan's estimate, which lies at or a little above the dco's
# periods; the margin only lengthens the windows
BENCH_BOUND = 1.1

# the detector settles within 120 ps of the compared edge at every corner, and its decision is read 0.3 ns after
SETTLE = 0.35e-9


class CalibrationError(RuntimeError):
    pass


def replica_band(path=ROOT / "rtl/adpll_logic.sv"):
    """K, the band below the replica's: the logic's REPLICA_BAND, which the replica netlist must hold."""
    found = re.findall(r"REPLICA_BAND\s*=\s*5'd(\d+)", Path(path).read_text())
    if len(found) != 1:
        raise CalibrationError("REPLICA_BAND is not set once in the logic")
    return int(found[0])


def trial_deck(main, replica_fine, stop, vdd_probe="early.txt"):
    """One calibration trial on transistors: dividers leave reset, both oscillators start together on one edge,
    bbpd in calibration mode is clocked by fb and samples rep_div."""
    # with 2 fF on the ring's taps a trial at ff stopped on a time step too small at the compared edges, at every
    # integration method tried; a tighter charge tolerance lets the step control see the detector's small charges
    lines = [".options method=trap chgtol=1e-16", "vsup vdd 0 {vdd}"]
    for name, high in bits(*main).items():
        lines.append(driver(name, name, level_points([(0.0, high)])))
    for i in range(5):
        lines.append(driver(f"rep_fine{i}", f"rep_fine{i}", level_points([(0.0, bool(replica_fine >> i & 1))])))
    start = [(0.0, False), (RELEASE, True)]
    lines.append(driver("dco_en", "dco_en", level_points(start)))
    lines.append(driver("rep_en", "rep_en", level_points(start)))
    lines.append(driver("div_rst", "div_rst", level_points([(0.0, True), (RELEASE - DIVIDER_LEAD, False)])))
    lines.append(driver("pd_clear", "pd_clear", level_points([(0.0, True), (RELEASE, False)])))
    lines.append(driver("cal_mode", "cal_mode", level_points([(0.0, True)])))
    lines += ["vref_src ref_src 0 pwl(0 0 {0} 0 {1} {{vdd}})".format(RELEASE - 40e-12, RELEASE),
              "rref ref_src ref_in {1k*rscale}", "cref_in ref_in 0 {0.15f*cscale*wscale}",
              "xrx ref_in ref vdd 0 refrx", "cref ref 0 {2f*cscale*wscale}"]
    lines += static_dco()
    lines += next_stage_loads(divider=True)
    lines += ["xrep rep_en rep_fine0 rep_fine1 rep_fine2 rep_fine3 rep_fine4 rep_clk vdd 0 dco_replica",
              "xdiv rep_clk div_rst rep_div vdd 0 div16",
              "crep_div rep_div 0 {0.5f*cscale*wscale}",
              "xpd ref fb rep_div cal_mode pd_clear early early_b vdd 0 bbpd",
              "cearly early 0 {0.5f*cscale*wscale}", "cearly_b early_b 0 {0.5f*cscale*wscale}",
              # no operating point converges on this deck at ff, so it starts from every node at zero; the held
              # blocks reach their rest state within 0.1 ns, before the dividers leave reset at 0.2 ns
              f".tran {TRIAL_STEP:.3g} {stop:.6g} uic",
              f".control\nrun\nwrdata {vdd_probe} v(fb) v(rep_div) v(early) v(early_b)\n.endc"]
    return "\n".join(lines)


def read_decision(time, fb, rep_div, early, early_b, vdd):
    """The detector's decision after the first compared edges, with the edge times; fails on an unresolved output."""
    half = vdd / 2
    # from every node at zero the dividers' outputs rise as the supply comes up: only edges after release count
    fb_rises = measure.crossings(time, fb, half, "rise")
    rep_rises = measure.crossings(time, rep_div, half, "rise")
    fb_rises, rep_rises = fb_rises[fb_rises > RELEASE], rep_rises[rep_rises > RELEASE]
    if fb_rises.size == 0 or rep_rises.size == 0:
        raise CalibrationError("a divider gave no edge after release in the trial")
    compared = max(fb_rises[0], rep_rises[0])
    if compared > RELEASE + READ_AFTER - 0.5e-9:
        raise CalibrationError(f"the compared edge came {(compared - RELEASE) * 1e9:.2f} ns after release, "
                               "too late for the logic's read on the second reference edge")
    if time[-1] < compared + 0.3e-9:
        raise CalibrationError("the trial ended before the decision settled")
    final = early[-1], early_b[-1]
    high, low = 0.8 * vdd, 0.2 * vdd
    if final[0] > high and final[1] < low:
        leads = True
    elif final[0] < low and final[1] > high:
        leads = False
    else:
        raise CalibrationError(f"the detector did not resolve: early {final[0]:.3f} V, early_b {final[1]:.3f} V")
    return leads, fb_rises[0] - RELEASE, rep_rises[0] - RELEASE


def boundary(decide, predicted, wanted, limit=TRIAL_LIMIT):
    """Smallest code in 0..31 whose decision is wanted, for a decision that changes once with the code.
    decide(codes) returns {code: decision}. Trials start at the prediction and its neighbour below and
    walk toward the change. None means no change in 0..31: wanted already at 0, or never by 31."""
    known = {}
    high = max(1, min(31, predicted))
    low = high - 1
    while True:
        asked = [code for code in (low, high) if code not in known]
        if len(known) + len(asked) > limit:
            raise CalibrationError(f"no boundary within {limit} trials: {known}")
        if asked:
            known |= decide(asked)
        codes = sorted(known)
        if any(known[a] == wanted and known[b] != wanted for a, b in zip(codes, codes[1:])):
            raise CalibrationError(f"the decisions are not monotone in the code: {known}")
        if known[low] != wanted and known[high] == wanted:
            return high, known
        if known[low] == wanted:
            if low == 0:
                return None, known
            low, high = low - 1, low
        else:
            if high == 31:
                return None, known
            low, high = high, high + 1


def predict(periods, target):
    """First fine code whose period is below the target, as the search from 0 in the logic would find it;
    32 where none is. The table need not be monotone: the binary bank's major carries can step back."""
    periods = np.asarray(periods, dtype=float)
    if periods.shape != (32,) or not np.all(np.isfinite(periods)) or periods[31] >= periods[0]:
        raise CalibrationError("a fine table must have 32 periods, shorter at code 31 than at 0")
    below = np.nonzero(periods < target)[0]
    return int(below[0]) if below.size else 32


def crossing_step(main_top, main_next, replica, margin=STEP_MARGIN):
    """Step at every crossing as the logic's two passes find it on noiseless periods, which carry two quantisations.
    main_top: T(K, 31); main_next and replica: T(K+1, f) and T_rep(K+1, f), f = 0..31. Pass 1 raises x from 0 until
    the replica is faster than T(K, 31), pass 2 raises y from 0 until band K+1 of the main DCO is no slower than
    the replica at x, and Step is y plus the margin, held at 31. Returns (x, y, Step); fails where calibration
    fails."""
    tables = []
    for name, periods in (("band K+1", main_next), ("the replica", replica)):
        try:
            periods = np.asarray(periods, dtype=float)
        except (TypeError, ValueError):
            raise CalibrationError(f"the table of {name} is not a list of periods") from None
        if periods.shape != (32,) or not np.all(np.isfinite(periods)) or np.any(periods <= 0):
            raise CalibrationError(f"the table of {name} must have 32 positive periods")
        tables.append(periods)
    main_next, replica = tables
    if not (np.isfinite(main_top) and main_top > 0):
        raise CalibrationError("T(K, 31) is not a positive period")
    if not 0 <= margin <= 31:
        raise CalibrationError(f"a step margin of {margin} is outside the fine code")

    leads = np.nonzero(replica < main_top)[0]
    if leads.size == 0:
        raise CalibrationError("the replica never comes down to T(K, 31)")
    x = int(leads[0])
    if x == 0:
        raise CalibrationError("the replica is faster than T(K, 31) at code 0, so the bands do not overlap")
    caught = np.nonzero(main_next <= replica[x])[0]
    if caught.size == 0:
        raise CalibrationError(f"band K+1 never comes down to the replica at code {x}")
    y = int(caught[0])
    if y == 0:
        raise CalibrationError(f"band K+1 is no slower than the replica at code {x} from code 0")
    return x, y, min(y + margin, 31)


def weighted_table(bottom, top, weights):
    """32 periods from a band's ends, each fine bit taking its share of the range by its weight."""
    weights = np.asarray(weights, dtype=float)
    if weights.shape != (5,) or not np.all(np.isfinite(weights)) or np.any(weights <= 0):
        raise CalibrationError("a fine bank needs five positive weights")
    on = np.array([sum(weights[bit] for bit in range(5) if fine >> bit & 1) for fine in range(32)])
    return bottom - (bottom - top) * on / weights.sum()


def bench_step(ctx, band=None):
    """x, y and Step by the calibration's rule for a bench that has no calibration tables of its own: T(K, 31), band
    K+1 at its ends and at the codes that set one fine bit alone, and the replica's ends, each in one short deck at
    the bench's step. The other fine codes of band K+1 and of the replica take band K+1's bit weights."""
    band = replica_band() if band is None else band
    singles = [0, 1, 2, 4, 8, 16, 31]
    codes = [(band, 31)] + [(band + 1, fine) for fine in singles]
    bounds = [BENCH_BOUND * dcorun.estimate_period(c, f, ctx.corner) for c, f in codes]
    replica_bounds = [BENCH_BOUND * dcorun.estimate_period(band + 1, f, ctx.corner) for f in (0, 31)]
    with concurrent.futures.ThreadPoolExecutor(max_workers=2 if ctx.workers > 1 else 1) as pool:
        main = pool.submit(dcorun.periods, ctx, "step_main", codes, light=True, bounds=bounds, step=CEILING)
        replica = pool.submit(replica_periods, ctx, "step_replica", [0, 31], band + 1, replica_bounds, CEILING)
        main, replica = dict(zip(codes, main.result())), replica.result()
    bottom, top = main[(band + 1, 0)], main[(band + 1, 31)]
    weights = [bottom - main[(band + 1, 1 << bit)] for bit in range(5)]
    return crossing_step(main[(band, 31)], weighted_table(bottom, top, weights),
                         weighted_table(replica[0], replica[1], weights))


def check_fine_table(periods):
    periods = np.asarray(periods, dtype=float)
    if periods.shape != (32,) or not np.all(np.isfinite(periods)) or np.any(periods <= 0):
        raise CalibrationError("a fine table must have 32 positive periods")
    if periods[31] >= periods[0]:
        raise CalibrationError("fine code 31 is not faster than code 0")
    return periods


def fine_weights(periods):
    """Each bit's period decrease from code 0, in LSB of the band's fine range over 31."""
    periods = check_fine_table(periods)
    lsb = (periods[0] - periods[31]) / 31
    return [(periods[0] - periods[1 << i]) / lsb for i in range(5)]


def step_back(periods):
    """Largest period increase from one fine code to the next; negative where the table falls throughout."""
    periods = check_fine_table(periods)
    return float(np.max(np.diff(periods)))


def crossings(band_tops, step_periods):
    """T(c, 31) - T(c + 1, Step) for c = 0..30: the period decrease at each coarse crossing."""
    band_tops, step_periods = np.asarray(band_tops, dtype=float), np.asarray(step_periods, dtype=float)
    if band_tops.shape != (32,) or step_periods.shape != (32,):
        raise CalibrationError("crossings need T(c, 31) and T(c, Step) for all 32 bands")
    return band_tops[:-1] - step_periods[1:]


def neighbour_codes(decrease, step):
    """The codes that show the crossings at a Step one code either way: the band above the largest crossing at
    Step + 1, which makes it larger still, and the band above the smallest at Step - 1. Returns {"up": (c + 1,
    Step + 1), "down": (c + 1, Step - 1)}, leaving out a side whose code lies outside 0..31."""
    decrease = np.asarray(decrease, dtype=float)
    if decrease.shape != (31,) or not np.all(np.isfinite(decrease)):
        raise CalibrationError("the neighbouring Steps need all 31 crossings")
    if not 0 <= step <= 31:
        raise CalibrationError(f"Step {step} is outside the fine code")
    out = {}
    if step < 31:
        out["up"] = (int(np.argmax(decrease)) + 1, step + 1)
    if step > 0:
        out["down"] = (int(np.argmin(decrease)) + 1, step - 1)
    return out


def bound(table, band, fine):
    return BOUND_MARGIN * (table[(band, 0)] + (table[(band, 31)] - table[(band, 0)]) * fine / 31)


def trial_stop(periods_in_play):
    return RELEASE + 16 * BOUND_MARGIN * max(periods_in_play) + SETTLE


def run_trials(ctx, label, trials, stop):
    """trials: {code: (main (c, f), replica fine)}; returns {code: (leads, fb after release, rep_div after release)}."""
    jobs = [(f"{label}_{code:02d}", trial_deck(main, fine, stop)) for code, (main, fine) in trials.items()]
    spice.run_many(ctx, jobs)
    out = {}
    for code, (name, _) in zip(trials, jobs):
        time, (fb, rep_div, early, early_b) = spice.read_wrdata(ctx.dir / name / "early.txt", 4)
        out[code] = read_decision(time, fb, rep_div, early, early_b, ctx.vdd)
    return out


def calibrate(ctx, band, main_top, main_next, replica):
    """Both passes on transistors. main_top: T(K, 31); main_next: T(K+1, f) and replica: T_rep(K+1, f), f = 0..31.
    Returns (x, y, Step, record), with x or y None where the pass found no change."""
    record = []

    def first_pass(codes):
        stop = trial_stop([main_top] + [replica[x] for x in codes])
        found = run_trials(ctx, "pass1", {x: ((band, 31), x) for x in codes}, stop)
        record.extend((1, x, *found[x]) for x in codes)
        return {x: found[x][0] for x in codes}

    x, _ = boundary(first_pass, predict(replica, main_top), True)
    if x is None:
        return None, None, None, record

    def second_pass(codes):
        stop = trial_stop([main_next[y] for y in codes] + [replica[x]])
        found = run_trials(ctx, "pass2", {y: ((band + 1, y), x) for y in codes}, stop)
        record.extend((2, y, *found[y]) for y in codes)
        return {y: found[y][0] for y in codes}

    y, _ = boundary(second_pass, predict(main_next, replica[x]), False)
    if y is None or y + STEP_MARGIN > 31:
        return x, None, None, record
    return x, y, y + STEP_MARGIN, record


def fine_tables(ctx, table, band):
    """T(K + 1, f) on the dco and on the replica for f = 0..31, as the calibration's predictions need them.
    table holds (K + 1, 0) and (K + 1, 31), which ran at the same step and load."""
    inner = [(band + 1, f) for f in range(1, 31)]
    inner_bounds = [bound(table, band + 1, f) for _, f in inner]
    replica_bounds = [bound(table, band + 1, f) for f in range(32)]
    if ctx.workers > 1:
        # the replica's run takes one of the bench's workers, so the main table shares the others
        with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
            main_next = pool.submit(split, dataclasses.replace(ctx, workers=ctx.workers - 1), "main_next", inner,
                                    light=True, bounds=inner_bounds, step=CEILING)
            replica = pool.submit(replica_periods, ctx, "replica_table", list(range(32)), band + 1, replica_bounds,
                                  CEILING)
            main_next, replica = main_next.result(), replica.result()
    else:
        main_next = split(ctx, "main_next", inner, light=True, bounds=inner_bounds, step=CEILING)
        replica = replica_periods(ctx, "replica_table", list(range(32)), band + 1, replica_bounds, CEILING)
    return np.concatenate(([table[(band + 1, 0)]], main_next, [table[(band + 1, 31)]])), replica


def crossing_figures(ctx, table):
    """Calibrate on transistors, then simulate T(c + 1, Step) at every crossing. table: {(band, fine): period}
    with fine 0 and 31 of every band, at the bench's step. Prints the trial record and the crossing figures, and
    returns the crossings and Step; a failed calibration is printed and fails the rows."""
    band = replica_band()
    band_tops = np.array([table[(c, 31)] for c in range(32)])
    main_next, replica = fine_tables(ctx, table, band)
    delta = replica - main_next
    print(f"replica_band = {band}")
    print(f"replica_delta_ps = {delta[0] * 1e12:.3f}")
    print("replica_delta_f0_f15_f31_ps = " + " ".join(f"{delta[f] * 1e12:.3f}" for f in (0, 15, 31)))
    print("fine_weights_lsb = " + " ".join(f"{weight:.3f}" for weight in fine_weights(main_next)))
    print(f"fine_step_back_ps = {step_back(main_next) * 1e12:.3f}")

    x, y, step, record = calibrate(ctx, band, band_tops[band], main_next, replica)
    for passed, code, leads, fb_after, rep_after in record:
        print(f"trial pass {passed} code {code:2d}: replica {'leads' if leads else 'lags'}, "
              f"fb {fb_after * 1e9:.3f} ns, rep_div {rep_after * 1e9:.3f} ns after release")
    print(f"calibration_trials = {len(record)}")
    if step is None:
        print(f"calibration_failed = 1\ncal_x = {x if x is not None else 'none'}")
        return None, None
    print(f"calibration_failed = 0\ncal_x = {x}\ncal_y = {y}\ncal_step = {step}")

    # T(K + 1, Step) is in main_next already
    codes = [(c, step) for c in range(31, 0, -1) if c != band + 1]
    found = split(ctx, "at_step", codes, light=True, bounds=[bound(table, c, step) for c, _ in codes],
                  step=CEILING)
    at_step = dict(zip(codes, found)) | {(band + 1, step): main_next[step]}
    decrease = crossings(band_tops, np.array([np.nan] + [at_step[(c, step)] for c in range(1, 32)]))
    print("crossings_ps = " + " ".join(f"{value * 1e12:.2f}" for value in decrease))
    print(f"crossing_max_ps = {np.max(decrease) * 1e12:.3f}")
    print(f"crossing_min_ps = {np.min(decrease) * 1e12:.3f}")

    # a decision at the boundary code can give Step one code either way
    picks = neighbour_codes(decrease, step)
    simulated = [code for code in picks.values() if code[0] != band + 1]
    found = split(ctx, "step_neighbours", simulated, light=True,
                  bounds=[bound(table, c, f) for c, f in simulated], step=CEILING) if simulated else []
    neighbours = dict(zip(simulated, found))
    for side, name in (("up", "crossing_max_step_up_ps"), ("down", "crossing_min_step_down_ps")):
        if side not in picks:
            print(f"{name} = none")
            continue
        above, fine = picks[side]
        period = main_next[fine] if above == band + 1 else neighbours[(above, fine)]
        print(f"crossing_step_{side}_codes = {above - 1} 31 {above} {fine}")
        print(f"{name} = {(band_tops[above - 1] - period) * 1e12:.3f}")
    return decrease, step
