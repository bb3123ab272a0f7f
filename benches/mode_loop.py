import shutil
from pathlib import Path

import numpy as np

import logic_power
import measure
import spice
from dcorun import dco_periods, loads, split
from drive import COARSE, DEFAULT_STEP, FINE, NSEL, bits, driver, level_points, word

ROOT = Path(__file__).resolve().parents[1]
COSIM = ROOT / "build" / "cosim"

REF_PERIOD = 4e-9
N_RATIO = 16
PHASE_ERROR = 60e-12
SETTLE_CYCLES = 150
TRAN_CYCLES = 10
LOCK_SLEWS = 3
LOCK_HOLD = 200e-9
# every transistor period that the loop is compared with runs at this step ceiling
CEILING = 2e-12


class LoopError(RuntimeError):
    pass


SURVEY_BANDS = (0, 10, 20, 26, 31)


def lock_band_guess(bands, tops, target):
    """The first band whose T(c, 31) reaches the target, interpolated from a few simulated bands."""
    bands, tops = np.asarray(bands, dtype=float), np.asarray(tops, dtype=float)
    if np.any(np.diff(tops) >= 0):
        raise LoopError("T(c, 31) does not fall with the band")
    if tops[0] < target or tops[-1] > target:
        raise LoopError(f"the dco does not span {target * 1e12:.0f} ps at this corner")
    crossing = np.interp(-target, -tops, bands)
    return int(max(1, min(30, np.ceil(crossing))))


def near_lock(ctx):
    """Band and fine code nearest N x T = 4 ns, with T(c, 0) and T(c, 31) of that band and its neighbours."""
    target = REF_PERIOD / N_RATIO
    survey = dco_periods(ctx, "band_survey", [(band, 31) for band in SURVEY_BANDS])
    print("survey_periods_ps = " + " ".join(f"{p * 1e12:.1f}" for p in survey))
    band = lock_band_guess(SURVEY_BANDS, survey, target)
    for _ in range(3):
        bands = [band - 1, band, band + 1]
        periods = split(ctx, f"bands_{band}", [(b, f) for b in bands for f in (0, 31)])
        fit = {b: (periods[2 * i], periods[2 * i + 1]) for i, b in enumerate(bands)}
        # the lock band is the first whose top reaches the target; move once if the guess was off
        if fit[band - 1][1] <= target and band > 1:
            band -= 1
        elif fit[band][1] > target and band < 30:
            band += 1
        else:
            break
    else:
        raise LoopError("the lock band moved three times")
    best = None
    for b in bands:
        low, high = (0, 31) if b == 0 else (DEFAULT_STEP, 31)
        for f in range(low, high + 1):
            period = fit[b][0] + (fit[b][1] - fit[b][0]) * f / 31
            if best is None or abs(period - target) < abs(best[2] - target):
                best = (b, f, period)
    if abs(best[2] - target) > 2e-12:
        raise LoopError(f"no code near lock in bands {bands}: best {best}")
    print("fit_ps = " + " ".join(f"{b}:{fit[b][0] * 1e12:.1f}/{fit[b][1] * 1e12:.1f}" for b in bands))
    return best[0], best[1], fit


PRESET_SPAN = 2
PRESET_ROUNDS = 4


def nearest_code(periods, target):
    """The simulated code nearest the target, if its neighbours on both sides were simulated too; else None.
    periods: {(band, fine): period}, one band."""
    best = min(periods, key=lambda code: abs(periods[code] - target))
    band, fine = best
    if (band, fine - 1) not in periods or (band, fine + 1) not in periods:
        return None
    return best


def preset_error_bound(periods, code):
    """Half the larger of the two steps next to the code: the error of the nearest code in a bank that bows."""
    band, fine = code
    steps = [abs(periods[(band, fine + side)] - periods[code]) for side in (-1, 1)]
    return max(steps) / 2


def preset_search(ctx, band, fine, lowest, target):
    """Move the fine code by the simulated error until the code nearest the target is found, at the step of
    the transistor run. Returns the code and every simulated period."""
    periods = {}
    for round_index in range(PRESET_ROUNDS):
        codes = [(band, f) for f in range(fine - PRESET_SPAN, fine + PRESET_SPAN + 1)
                 if lowest <= f <= 31 and (band, f) not in periods]
        periods |= dict(zip(codes, split(ctx, f"preset_{round_index}", codes)))
        best = nearest_code(periods, target)
        if best is not None:
            error = periods[best] - target
            if abs(error) > preset_error_bound(periods, best):
                raise LoopError(f"code {best} is {error * 1e12:.2f} ps off and no neighbour is nearer")
            return best, periods
        nearest = min(periods, key=lambda code: abs(periods[code] - target))
        if nearest[1] in (lowest, 31):
            raise LoopError(f"the target lies beyond fine code {nearest[1]} of band {band}")
        low, high = min(periods), max(periods)
        slope = (periods[low] - periods[high]) / (high[1] - low[1])
        if slope <= 0:
            raise LoopError(f"the period does not fall with the fine code in band {band}")
        jump = int(np.rint((periods[nearest] - target) / slope))
        fine = min(31, max(lowest, nearest[1] + jump))
    raise LoopError(f"no preset code within half an LSB after {PRESET_ROUNDS} rounds")


def latencies(ctx, band, fine, expected=None, ceiling=None):
    """DCO start delay after dco_en and divider delay after the N-th dco_clk edge, on transistors."""
    release, enable = 1e-9, 5e-9
    lines = [".options method=trap", "vsup vdd 0 {vdd}"]
    for name, high in bits(band, fine).items():
        lines.append(driver(name, name, level_points([(0.0, high)])))
    lines.append(driver("dco_en", "dco_en", level_points([(0.0, False), (enable, True)])))
    lines.append(driver("div_rst", "div_rst", level_points([(0.0, True), (release, False)])))
    lines.append("xdco dco_en " + " ".join(COARSE + FINE) + " dco_clk vdd 0 dco")
    lines += loads()
    stop = enable + (N_RATIO + 3) * REF_PERIOD / N_RATIO * 1.1 + 0.3e-9
    if expected is not None:
        # a code away from lock runs longer than the 250 ps of lock
        stop = enable + (N_RATIO + 3) * max(expected, REF_PERIOD / N_RATIO) * 1.1 + 0.3e-9
    lines.append(f".tran 1p {stop:.6g}" + (f" 0 {ceiling:.6g}" if ceiling else ""))
    lines.append(".control\nrun\nwrdata start.txt v(dco_en) v(dco_clk) v(fb)\n.endc")
    spice.run(ctx, "start", "\n".join(lines))
    time, (en, clock, fb) = spice.read_wrdata(ctx.dir / "start" / "start.txt", 3)
    half = ctx.vdd / 2
    t_en = measure.crossings(time, en, half, "rise")
    clock_rises = measure.crossings(time, clock, half, "rise")
    fb_rises = measure.crossings(time, fb, half, "rise")
    if t_en.size != 1 or clock_rises.size < N_RATIO + 1 or fb_rises.size < 1:
        raise LoopError("the start run gave too few edges")
    start = clock_rises[0] - t_en[0]
    divider = fb_rises[0] - clock_rises[N_RATIO - 1]
    if not (0 < start < 200e-12 and 0 < divider < 200e-12):
        raise LoopError(f"start delay {start} or divider delay {divider} out of range")
    period = float(np.median(np.diff(clock_rises[2:N_RATIO + 1])))
    return start, divider, period


def refit(fit, band, fine, period):
    """Move the band's straight line through the period simulated at the preset code. The fine bank is not
    linear (its major carry steps back by about 1 ps), and N periods multiply any error at the start."""
    bottom, top = fit[band]
    delta = period - (bottom + (top - bottom) * fine / 31)
    return fit | {band: (bottom + delta, top + delta)}, delta


def reference(points_shift, shift_after):
    """The 250 MHz reference from outside the tile: 40 ps edges, shifted by points_shift after shift_after."""
    edges, time, high = [(0.0, 0)], 1e-9, False
    stop = 2e-6
    while time < stop:
        at = time + (points_shift if time > shift_after else 0.0)
        edges += [(at, 0), (at + 40e-12, "{vdd}")]
        edges += [(at + REF_PERIOD / 2, "{vdd}"), (at + REF_PERIOD / 2 + 40e-12, 0)]
        time += REF_PERIOD
    return "vref_src ref_src 0 pwl(" + " ".join(f"{t:.9g} {v}" for t, v in edges) + ")\n" \
           "rref ref_src ref_in {1k*rscale}\ncref_in ref_in 0 {0.15f*cscale*wscale}\n"


BRIDGES = """.model adcb adc_bridge(in_low={vdd/2-50m} in_high={vdd/2+50m} rise_delay=1f fall_delay=1f)
.model dacb dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)
"""


def link_cosim(ctx, run, name):
    built = COSIM / f"{name}.vvp"
    if not built.is_file():
        raise LoopError(f"{built} is missing: run make first")
    folder = ctx.dir / run
    folder.mkdir(parents=True, exist_ok=True)
    local = folder / f"{name}.vvp"
    local.unlink(missing_ok=True)
    shutil.copy(built, local)


def write_par(path, lines):
    Path(path).write_text("".join(f"{key} {index} {value:.6g}\n" for key, index, value in lines))


# the replica is off and its divider held in reset, whose output stage holds rep_div low
REPLICA_DIVIDER_OFF = driver("rep_div", "rep_div", level_points([(0.0, False)]))


def settle_deck(shift, shift_after, stop):
    lines = [".options method=trap", "vsup vdd 0 {vdd}", reference(shift, shift_after), BRIDGES,
             ".model settle d_cosim simulation=\"ivlng\" sim_args=[\"./loop_settle.vvp\"] delay=1e-15",
             "xrx ref_in ref vdd 0 refrx",
             "cref ref 0 {2f*cscale*wscale}",
             "xpd ref fb_n rep_div cal_n clr_n early early_b vdd 0 bbpd",
             REPLICA_DIVIDER_OFF,
             "cearly early 0 {0.5f*cscale*wscale}",
             "cearly_b early_b 0 {0.5f*cscale*wscale}",
             "aadc [ref early] [ref_d early_d] adcb",
             "acosim [ref_d early_d] [fb_d cal_d clr_d locked_d divrst_d dcoen_d] settle",
             "adac [fb_d cal_d clr_d locked_d] [fb_s cal_s clr_s locked_a] dacb",
             "rfb fb_s fb_n {1k*rscale}", "cfb fb_n 0 {0.5f*cscale*wscale}",
             "rcal cal_s cal_n {2k*rscale}", "ccal cal_n 0 {0.5f*cscale*wscale}",
             "rclr clr_s clr_n {2k*rscale}", "cclr clr_n 0 {0.5f*cscale*wscale}",
             "rlocked locked_a 0 1meg",
             # at ff a 2 ps ceiling stopped on a time step too small 53 ps after a reference edge
             f".tran 1p {stop:.6g} 0 1p",
             ".control\nrun\nwrdata settle.txt v(ref) v(fb_n) v(locked_a)\n.endc"]
    return "\n".join(lines)


def phase_errors(time, ref, fb, vdd):
    """fb's rising edge minus ref's, at each ref edge that has an fb edge within half a period."""
    ref_rises = measure.crossings(time, ref, vdd / 2, "rise")
    fb_rises = measure.crossings(time, fb, vdd / 2, "rise")
    if fb_rises.size == 0:
        raise LoopError("fb never rose")
    offsets = measure.nearest_offsets(ref_rises, fb_rises)
    keep = np.abs(offsets) < REF_PERIOD / 2
    return ref_rises[keep], offsets[keep]


def lock_time(times, errors, locked_times, locked, vdd, window, hold=LOCK_HOLD):
    """Time from the first compare to lock: the error stays within the window and the lock flag high to the end."""
    if times.size < 3:
        raise LoopError("too few compared edges")
    outside = np.nonzero(np.abs(errors) > window)[0]
    if outside.size and outside[-1] + 1 >= times.size:
        raise LoopError("the phase error is outside the window at the end of the run")
    settled = times[outside[-1] + 1] if outside.size else times[0]
    flag = locked >= vdd / 2
    if not flag[-1]:
        raise LoopError("the lock flag is low at the end of the run")
    low = np.nonzero(~flag)[0]
    flagged = locked_times[low[-1] + 1] if low.size else locked_times[0]
    lock = max(settled, flagged)
    if times[-1] - lock < hold:
        raise LoopError(f"lock held only {(times[-1] - lock) * 1e9:.0f} ns to the end of the run")
    return lock - times[0]


def write_errors(path, times, errors):
    lines = ["time_ns,error_ps"] + [f"{t * 1e9:.4f},{e * 1e12:.3f}" for t, e in zip(times, errors)]
    Path(path).write_text("\n".join(lines) + "\n")


def check_cosim_log(folder):
    log = (folder / "run.log").read_text()
    for bad in ("loop_settle:", "preset_writer:"):
        if bad in log:
            raise LoopError(log[log.index(bad):].split("\n")[0])


def settle(ctx, fit, table, start, divider, preset, shift, first_compare):
    run = "settle" if shift is not None else "settle_probe"
    link_cosim(ctx, run, "loop_settle")
    folder = ctx.dir / run
    par = [("start", 0, start * 1e12), ("div", 0, divider * 1e12)]
    for band, (bottom, top) in fit.items():
        par += [("t0", band, bottom * 1e12), ("t31", band, top * 1e12)]
    par += [("t", band * 32 + fine, period * 1e12) for (band, fine), period in sorted(table.items())]
    write_par(folder / "loop_settle.par", par)
    write_par(folder / "preset.par", [("n", N_RATIO, 0), ("preset", preset, 0)])
    stop = (SETTLE_CYCLES if shift is not None else 14) * REF_PERIOD
    spice.run(ctx, run, settle_deck(shift or 0.0, first_compare - REF_PERIOD / 2, stop))
    check_cosim_log(folder)
    time, (ref, fb, locked) = spice.read_wrdata(folder / "settle.txt", 3)
    times, errors = phase_errors(time, ref, fb, ctx.vdd)
    keep = times >= first_compare - REF_PERIOD / 4
    return time, times[keep], errors[keep], locked


LOCKED_CYCLES = 32


def read_logic_log(path):
    """The logic's line for each reference cycle: time, decision, band, fine code, lock flag, dco_en."""
    path = Path(path)
    if not path.is_file():
        raise LoopError(f"{path} does not exist")
    rows = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) != 6 or not all(field.lstrip("-").isdigit() for field in fields):
            raise LoopError(f"{path}: unparsed line {line!r}")
        rows.append([int(field) for field in fields])
    if not rows:
        raise LoopError(f"{path} is empty")
    return np.array(rows)


def locked_word(rows, step=DEFAULT_STEP, cycles=LOCKED_CYCLES):
    """The code word that the loop holds: the mean word, rounded, over the last cycles, all with the lock flag up."""
    tail = rows[-cycles:]
    if len(tail) < cycles or not np.all(tail[:, 4] == 1):
        raise LoopError(f"the lock flag is not up over the last {cycles} cycles of the settling run")
    words = [word(band, fine, step) for band, fine in tail[:, 2:4]]
    return int(np.rint(np.mean(words))), float(np.ptp(words))


LOGIC_OUT = COARSE + FINE + ["dco_en", "cal_mode", "pd_clear"] + NSEL + ["div_rst", "out_en"]
SUPPLIES = ("rx", "pd", "dco", "mmd", "spine")


# The logic's outputs leave it longer after its inputs than the step ceiling, so d_cosim never cuts back a
# step that the logic has run past. At 1 ps, the least that ngspice takes, the cut step at the first
# falling-edge code update went back behind the logic's time (a time reversal), which can drop an output change.
TRAN_COSIM_DELAY = 3e-12


def tran_deck(shift, shift_after, stop):
    pins = {name: f"{name}_n" for name in LOGIC_OUT}
    lines = [".options method=trap"]
    lines += [f"vdd_{block} vdd_{block} 0 {{vdd}}" for block in SUPPLIES]
    lines += [reference(shift, shift_after), BRIDGES,
              ".model tran d_cosim simulation=\"ivlng\" sim_args=[\"./loop_tran.vvp\"] "
              f"delay={TRAN_COSIM_DELAY:g}",
              "xrx ref_in ref vdd_rx 0 refrx",
              "cref ref 0 {2f*cscale*wscale}",
              "xpd ref fb rep_div cal_mode_n pd_clear_n early early_b vdd_pd 0 bbpd",
              REPLICA_DIVIDER_OFF,
              "cearly early 0 {0.5f*cscale*wscale}",
              "cearly_b early_b 0 {0.5f*cscale*wscale}",
              "xdco dco_en_n " + " ".join(pins[name] for name in COARSE + FINE) + " dco_clk vdd_dco 0 dco",
              "cdco_clk dco_clk 0 {1f*cscale*wscale}",
              "xmmd dco_clk " + " ".join(pins[name] for name in NSEL) + " div_rst_n fb vdd_mmd 0 mmd",
              "cfb fb 0 {0.5f*cscale*wscale}",
              "xspine dco_clk out_en_n leaf0 leaf1 leaf2 leaf3 vdd_spine 0 spine"]
    lines += [f"cleaf{i} leaf{i} 0 {{10f*cscale*wscale}}" for i in range(4)]
    lines.append("aadc [ref early fb] [ref_d early_d fb_d] adcb")
    digital = [f"{name}_d" for name in LOGIC_OUT]
    lines.append(f"acosim [ref_d early_d fb_d] [{' '.join(digital)} locked_d] tran")
    lines.append(f"adac [{' '.join(digital)} locked_d] [{' '.join(f'{name}_s' for name in LOGIC_OUT)} locked_a] dacb")
    for name in LOGIC_OUT:
        lines.append(f"r{name} {name}_s {pins[name]} {{2k*rscale}}")
        lines.append(f"c{name} {pins[name]} 0 {{0.5f*cscale*wscale}}")
    lines.append("rlocked locked_a 0 1meg")
    # the ceiling of every compared transistor period, with the truncation-error control refining the edges
    lines.append(f".tran 1p {stop:.6g} 0 {CEILING:g}")
    probes = " ".join(["v(ref)", "v(fb)", "v(dco_clk)", "v(dco_en_n)"] + [f"i(vdd_{block})" for block in SUPPLIES])
    lines.append(f".control\nrun\nwrdata tran.txt {probes}\n.endc")
    return "\n".join(lines)


def cycle_counts(clock_rises, fb_rises):
    """dco_clk rising edges in each fb period (after one fb edge, up to and including the next)."""
    if fb_rises.size < 2:
        raise LoopError("fewer than two fb edges")
    return np.array([measure.edges_between(clock_rises, a, b) for a, b in zip(fb_rises[:-1], fb_rises[1:])])


def correction(errors):
    """Phase error removed: the first error's size less the largest of the last three."""
    if errors.size < 4:
        raise LoopError("too few compared edges for a correction")
    return abs(errors[0]) - np.max(np.abs(errors[-3:]))


def first_error(times, errors, first_time):
    """The phase error at the compare nearest the expected first compare."""
    if times.size == 0:
        raise LoopError("no compared edges")
    index = int(np.argmin(np.abs(times - first_time)))
    if abs(times[index] - first_time) > REF_PERIOD / 4:
        raise LoopError(f"no compare within a quarter period of {first_time * 1e9:.3f} ns")
    return times[index], errors[index]


def transistor_probe(ctx, preset, first_time):
    """The transistor loop with no shift, to the first compare: the reference shift that gives the step."""
    run = "tran_probe"
    link_cosim(ctx, run, "loop_tran")
    folder = ctx.dir / run
    write_par(folder / "preset.par", [("n", N_RATIO, 0), ("preset", preset, 0)])
    stop = first_time + REF_PERIOD / 4
    spice.run(ctx, run, tran_deck(0.0, first_time - REF_PERIOD / 2, stop), minutes=15)
    check_cosim_log(folder)
    time, (ref, fb, *_) = spice.read_wrdata(folder / "tran.txt", 4 + len(SUPPLIES))
    times, errors = phase_errors(time, ref, fb, ctx.vdd)
    return first_error(times, errors, first_time)


def transistor_run(ctx, preset, shift, first_time):
    run = "tran"
    link_cosim(ctx, run, "loop_tran")
    folder = ctx.dir / run
    write_par(folder / "preset.par", [("n", N_RATIO, 0), ("preset", preset, 0)])
    stop = first_time + (TRAN_CYCLES + 0.5) * REF_PERIOD
    spice.run(ctx, run, tran_deck(shift, first_time - REF_PERIOD / 2, stop), minutes=35)
    check_cosim_log(folder)
    time, (ref, fb, clock, enable, *currents) = spice.read_wrdata(folder / "tran.txt", 4 + len(SUPPLIES))
    times, errors = phase_errors(time, ref, fb, ctx.vdd)
    # fb can rise as the divider leaves reset, before the oscillator runs; compares start with the first
    keep = times >= first_time - REF_PERIOD / 4
    times, errors = times[keep], errors[keep]
    if times.size < TRAN_CYCLES:
        raise LoopError(f"only {times.size} compared edges in the transistor run")
    half = ctx.vdd / 2
    clock_rises = measure.crossings(time, clock, half, "rise")
    fb_rises = measure.crossings(time, fb, half, "rise")
    counts = cycle_counts(clock_rises, fb_rises)
    count_errors = int(np.count_nonzero(counts != N_RATIO))
    locked_periods = np.diff(clock_rises[clock_rises >= times[0] - REF_PERIOD])
    period_pp = np.ptp(locked_periods)
    # the last five reference cycles that the run wrote
    window = (time[-1] - 5 * REF_PERIOD, time[-1])
    power = {block: measure.supply_power(time, current, ctx.vdd, *window)
             for block, current in zip(SUPPLIES, currents)}
    return times, errors, counts, count_errors, period_pp, power


def run(ctx):
    target = REF_PERIOD / N_RATIO
    band, fine, fit = near_lock(ctx)
    lowest = 0 if band == 0 else DEFAULT_STEP
    (band, fine), table = preset_search(ctx, band, fine, lowest, target)
    preset = word(band, fine)
    print(f"preset_band = {band}\npreset_fine = {fine}\npreset_word = {preset}")
    print(f"preset_period_ps = {table[(band, fine)] * 1e12:.3f}")
    print(f"preset_error_ps = {(table[(band, fine)] - target) * 1e12:.3f}")
    print("preset_table_ps = " + " ".join(f"{f}:{p * 1e12:.2f}" for (_, f), p in sorted(table.items())))
    start, divider, period = latencies(ctx, band, fine, ceiling=CEILING)
    fit, delta = refit(fit, band, fine, table[(band, fine)])
    print(f"dco_start_ps = {start * 1e12:.2f}\ndiv_delay_ps = {divider * 1e12:.2f}")
    print(f"start_run_period_ps = {period * 1e12:.3f}\nfit_shift_ps = {delta * 1e12:.3f}")

    # probe: where the first compare falls with no shift, so that the shift gives the 60 ps error
    _, times, errors, _ = settle(ctx, fit, table, start, divider, preset, None, 0.0)
    first_time, first = times[0], errors[0]
    shift = first - PHASE_ERROR
    print(f"settle_first_error_ps = {first * 1e12:.2f}\nref_shift_ps = {shift * 1e12:.2f}")

    # settling run: behavioural dco and divider, transistor refrx and bbpd
    time, times, errors, locked = settle(ctx, fit, table, start, divider, preset, shift, first_time)
    if abs(errors[0] - PHASE_ERROR) > 5e-12:
        raise LoopError(f"the settling run started at {errors[0] * 1e12:.1f} ps, not 60 ps")
    # the band is three decision slews at this corner: one LSB moves the phase by N x Tf a cycle
    fine_step = np.mean([(bottom - top) / 31 for bottom, top in fit.values()])
    window = LOCK_SLEWS * N_RATIO * fine_step
    print(f"lock_window_ps = {window * 1e12:.2f}")
    lock = lock_time(times, errors, time, locked, ctx.vdd, window)
    write_errors(ctx.dir / "settle_errors.csv", times, errors)
    print(f"settle_start_error_ps = {errors[0] * 1e12:.2f}")
    print("settle_errors_ps = " + " ".join(f"{e * 1e12:.1f}" for e in errors[:20]))
    print(f"lock_ns = {lock * 1e9:.2f}")
    locked_code, swing = locked_word(read_logic_log(ctx.dir / "settle" / "loop_settle.log"))
    print(f"settle_locked_word = {locked_code}\nsettle_locked_swing = {swing:.0f}")

    # the logic's share, synthesised at the corner's library with the settling run's activity
    logic = logic_power.logic_power(ctx, ctx.dir / "settle" / "logic.vcd", ctx.dir / "logic_power")
    print(f"logic library: {logic['library_corner']} at {logic['library_vdd']:g} V and {logic['library_temp']:g} C, "
          f"{logic['annotated_sources']} sources annotated from {logic['vcd_ref_cycles']} reference cycles")
    print(f"logic_power_mw = {logic['logic_power_mw']:.4f}")

    # ten reference cycles with every block on transistors, from the locked code and the same error
    tran_first_time, tran_first = transistor_probe(ctx, locked_code, first_time)
    tran_shift = tran_first - PHASE_ERROR
    print(f"tran_first_error_ps = {tran_first * 1e12:.2f}\ntran_shift_ps = {tran_shift * 1e12:.2f}")
    times, errors, counts, count_errors, period_pp, power = transistor_run(ctx, locked_code, tran_shift,
                                                                           tran_first_time)
    if abs(errors[0] - PHASE_ERROR) > 5e-12:
        raise LoopError(f"the transistor run started at {errors[0] * 1e12:.1f} ps, not 60 ps")
    write_errors(ctx.dir / "tran_errors.csv", times, errors)
    print(f"tran_start_error_ps = {errors[0] * 1e12:.2f}")
    print("tran_errors_ps = " + " ".join(f"{e * 1e12:.1f}" for e in errors))
    print("tran_counts = " + " ".join(str(c) for c in counts))
    print(f"count_errors = {count_errors}")
    print(f"correction_ps = {correction(errors) * 1e12:.2f}")
    print(f"period_pp_ps = {period_pp * 1e12:.2f}")
    for block, value in power.items():
        print(f"{block}_power_mw = {value * 1e3:.4f}")
    analog = sum(power[block] for block in ("rx", "pd", "dco", "mmd"))
    print(f"analog_power_mw = {analog * 1e3:.4f}")
    print(f"power_mw = {analog * 1e3 + logic['logic_power_mw']:.4f}")
