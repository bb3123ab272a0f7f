import concurrent.futures
import dataclasses
import shutil
import subprocess
from pathlib import Path

import numpy as np

import calibration
import logic_power
import measure
import mode_model
import mode_pd
import spice
from dcorun import CEILING, captured_dco, dco_periods, split
from drive import COARSE, DEFAULT_STEP, FINE, NSEL, bits, driver, level_points, word

ROOT = Path(__file__).resolve().parents[1]
COSIM = ROOT / "build" / "cosim"

REF_PERIOD = 4e-9
N_RATIO = 16
PHASE_ERROR = 60e-12
TRAN_CYCLES = 10
LOCK_SLEWS = 3
LOCK_HOLD = 200e-9
# the settling run lasts the lock row's limit and the hold, so that a lock at the limit is still seen to hold
LOCK_LIMIT = 1000e-9
SETTLE_CYCLES = int(np.ceil((LOCK_LIMIT + LOCK_HOLD) / REF_PERIOD)) + 4
# the settling run stops once the lock flag has been up for the hold and two cycles more
HOLD_CYCLES = int(np.ceil(LOCK_HOLD / REF_PERIOD)) + 2


class LoopError(RuntimeError):
    pass


# ngspice lowers trtol to 1 in any deck with XSPICE A devices, so the cosimulated runs step under a tighter
# truncation-error control than decks without them. Every deck whose periods the settling run, the twin or the start
# code's drift take runs at the transistor run's trtol and charge tolerance, so that the ring takes the same steps in
# all of them. With 1e-16 C the transistor run's ring stepped at 0.9 ps at tt and ran 1.36 ps a period short of the
# start runs (0.41 ps at ss), and with the default the transistor run at ff stopped on a time step too small at 7 ns.
LOOP_OPTIONS = "chgtol=1e-15 trtol=1"


# the lock band is 26 at tt, and near 30 at ss and 22 at ff from the dco's corner slowness; each window lasts 2.8
# periods, so the slow bands are left out
SURVEY_BANDS = (16, 22, 26, 31)


def lock_band_guess(bands, tops, target):
    """The first band whose T(c, 31) reaches the target, interpolated from a few simulated bands."""
    bands, tops = np.asarray(bands, dtype=float), np.asarray(tops, dtype=float)
    if np.any(np.diff(tops) >= 0):
        raise LoopError("T(c, 31) does not fall with the band")
    if tops[0] < target or tops[-1] > target:
        raise LoopError(f"bands {bands[0]:.0f} to {bands[-1]:.0f} do not span {target * 1e12:.0f} ps at this corner")
    crossing = np.interp(-target, -tops, bands)
    return int(max(1, min(30, np.ceil(crossing))))


def near_lock(ctx):
    """Band and fine code nearest N x T = 4 ns, with T(c, 0) and T(c, 31) of that band and its neighbours, and the
    survey's T(31, 31), the DCO's top."""
    target = REF_PERIOD / N_RATIO
    survey = dco_periods(ctx, "band_survey", [(band, 31) for band in SURVEY_BANDS], light=True)
    print("survey_periods_ps = " + " ".join(f"{p * 1e12:.1f}" for p in survey))
    band = lock_band_guess(SURVEY_BANDS, survey, target)
    for _ in range(3):
        bands = [band - 1, band, band + 1]
        periods = split(ctx, f"bands_{band}", [(b, f) for b in bands for f in (0, 31)], light=True)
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
    step = crossing_step(fit, bands)
    band, fine, period = preset_code(fit, bands, step, target)
    if abs(period - target) > 2e-12:
        raise LoopError(f"no code near lock in bands {bands}: best ({band}, {fine}) at {period * 1e12:.2f} ps")
    print("fit_ps = " + " ".join(f"{b}:{fit[b][0] * 1e12:.1f}/{fit[b][1] * 1e12:.1f}" for b in bands))
    return band, fine, fit, step, float(survey[-1])


# the register's step_margin, added to the first fine code past the crossing as calibration adds it
STEP_MARGIN = 1


def crossing_step(fit, bands):
    """The Step that calibration gives these crossings: the first fine code of the upper band whose period is below
    the lower band's top, plus the margin, and the larger of the crossings. The loop runs on the calibrated Step,
    which the logic's default (for a failed calibration) need not equal."""
    steps = []
    for lower, upper in zip(bands, bands[1:]):
        bottom, top = fit[upper]
        faster = [f for f in range(32) if bottom + (top - bottom) * f / 31 < fit[lower][1]]
        if not faster or faster[0] + STEP_MARGIN > 31:
            raise LoopError(f"band {upper} does not overlap band {lower} by a margin")
        steps.append(faster[0] + STEP_MARGIN)
    return max(steps)


def preset_code(fit, bands, step, target):
    """The code nearest the target, in the band whose range holds it farthest from both ends, so that neither run
    crosses a band in its first cycles. Returns band, fine and the line's period."""
    choices = []
    for b in bands:
        low = 0 if b == 0 else step
        bottom, top = fit[b]
        lsb = (bottom - top) / 31
        f = min(range(low, 32), key=lambda code: abs(bottom - lsb * code - target))
        period = bottom - lsb * f
        inside = abs(period - target) <= lsb / 2
        choices.append((inside, min(f - low, 31 - f) if inside else 0, -abs(period - target), b, f, period))
    *_, band, fine, period = max(choices)
    return band, fine, period


PRESET_SPAN = 2
PRESET_ROUNDS = 4


def nearest_code(periods, target, lowest=0):
    """The simulated code nearest the target, if its neighbours on both sides were simulated too; else None.
    The lowest code of the band (Step, below which the word lies in the band beneath) needs only the code above,
    because a target beyond it lies in the crossing's gap, where it is the nearest word that this band holds.
    periods: {(band, fine): period}, one band."""
    best = min(periods, key=lambda code: abs(periods[code] - target))
    band, fine = best
    above = periods.get((band, fine + 1))
    if fine == lowest and above is not None and above <= target:
        return best
    if (band, fine - 1) not in periods or above is None:
        return None
    return best


def preset_error_bound(periods, code):
    """Half the larger of the steps next to the code that were simulated: the error of the nearest code in a bank
    that bows."""
    band, fine = code
    steps = [abs(periods[(band, fine + side)] - periods[code]) for side in (-1, 1) if (band, fine + side) in periods]
    return max(steps) / 2


def preset_search(ctx, band, fine, lowest, target, beneath=None):
    """Move the fine code by the simulated error until the code nearest the target is found, at the step of
    the transistor run. beneath is the period of the band beneath at fine code 31; a target in the crossing's
    gap nearer the lowest code than that takes the lowest code. Returns the code and every simulated period."""
    periods = {}
    for round_index in range(PRESET_ROUNDS):
        # five codes a round, shifted inside the band at its ends, because the model twin fits the band on them
        first = min(max(lowest, fine - PRESET_SPAN), 31 - 2 * PRESET_SPAN)
        codes = [(band, f) for f in range(first, first + 2 * PRESET_SPAN + 1)
                 if lowest <= f <= 31 and (band, f) not in periods]
        periods |= dict(zip(codes, split(ctx, f"preset_{round_index}", codes, light=True)))
        best = nearest_code(periods, target, lowest)
        if best is not None:
            error = periods[best] - target
            gap = best[1] == lowest and error < 0
            if gap and (beneath is None or beneath - target < -error):
                raise LoopError(f"the target lies beyond fine code {lowest} of band {band}, nearer the band beneath")
            if not gap and abs(error) > preset_error_bound(periods, best):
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


# the settling run's locked tail sat up to five codes from the preset (ss in the last sign-off run); a preset this
# near a crossing takes codes on both sides of it as well
SETTLE_SPAN = 5
CROSSING_NEAR = 6
CROSSING_TOP = 4
CROSSING_STEP = 3


def settle_codes(band, fine, step, bands):
    """Codes to simulate before the settling run: the preset's band within SETTLE_SPAN of the preset, and, where
    the preset lies within CROSSING_NEAR codes of a crossing, the top codes of the lower band and the codes about
    Step in the upper one, whose codes below Step the map's hysteresis holds."""
    codes = {(band, f) for f in range(max(0, fine - SETTLE_SPAN), min(31, fine + SETTLE_SPAN) + 1)}
    if fine - step < CROSSING_NEAR and band - 1 in bands:
        lower = band - 1
    elif 31 - fine < CROSSING_NEAR and band + 1 in bands:
        lower = band
    else:
        return codes
    codes |= {(lower, f) for f in range(32 - CROSSING_TOP, 32)}
    codes |= {(lower + 1, f) for f in range(max(0, step - CROSSING_STEP), step + CROSSING_STEP + 1)}
    return codes


def missing_codes(codes, table):
    """Codes without a simulated period, with their neighbours in the band."""
    missing = {code for code in codes if code not in table}
    near = {(band, fine + side) for band, fine in missing for side in (-1, 0, 1) if 0 <= fine + side <= 31}
    return sorted(near - set(table))


def open_loads():
    """What dco_clk drives in the transistor run: the counting divider and the spine open with its leaves. With the
    spine's input stages alone as the load, the ring at tt ran 0.06 to 0.10 ps a period shorter than with the open
    spine, whose switching tree loads those stages."""
    lines = ["cdco_clk dco_clk 0 {1f*cscale*wscale}",
             "xmmd dco_clk " + " ".join(f"nsel{i}" for i in range(5)) + " div_rst fb vdd 0 mmd",
             "cfb fb 0 {0.5f*cscale*wscale}",
             "xspine dco_clk out_en leaf0 leaf1 leaf2 leaf3 vdd 0 spine",
             driver("out_en", "out_en", level_points([(0.0, True)]))]
    lines += [driver(f"nsel{i}", f"nsel{i}", level_points([(0.0, bool(N_RATIO >> i & 1))])) for i in range(5)]
    lines += [f"cleaf{i} leaf{i} 0 {{10f*cscale*wscale}}" for i in range(4)]
    return lines


def latencies(ctx, band, fine, expected=None, ceiling=None, run="start"):
    """DCO start delay after dco_en and divider delay after the N-th dco_clk edge, on transistors."""
    # the ring sits at its step ceiling even while stopped, so the oscillator starts soon after the release
    release, enable = 0.5e-9, 1e-9
    lines = [f".options method=trap {LOOP_OPTIONS}", "vsup vdd 0 {vdd}"]
    for name, high in bits(band, fine).items():
        lines.append(driver(name, name, level_points([(0.0, high)])))
    stop = enable + (N_RATIO + 3) * REF_PERIOD / N_RATIO * 1.1 + 0.3e-9
    if expected is not None:
        # a code away from lock runs longer than the 250 ps of lock
        stop = enable + (N_RATIO + 3) * max(expected, REF_PERIOD / N_RATIO) * 1.1 + 0.3e-9
    # the run ends on a whole 0.1 ns: at tt the same deck stopped on a time step too small at its last point,
    # 6.525 ns, and ran clean to 6.6 ns and 6.625 ns
    stop = np.ceil(stop / 0.1e-9 - 1e-6) * 0.1e-9
    lines.append(driver("dco_en", "dco_en", level_points([(0.0, False), (enable, True)])))
    lines.append(driver("div_rst", "div_rst", level_points([(0.0, True), (release, False)])))
    lines.append(driver("code_load", "code_load", level_points([(0.0, False)])))
    lines += captured_dco()
    lines += open_loads()
    # no operating point converges on the capture's held nodes at ff, so the run starts from every node at zero; the
    # held blocks come to rest long before the release
    lines.append(f".tran 1p {stop:.6g}" + (f" 0 {ceiling:.6g}" if ceiling else "") + " uic")
    lines.append(".control\nrun\nwrdata start.txt v(dco_en) v(dco_clk) v(fb)\n.endc")
    spice.run(ctx, run, "\n".join(lines))
    time, (en, clock, fb) = spice.read_wrdata(ctx.dir / run / "start.txt", 3)
    return start_figures(time, en, clock, fb, ctx.vdd)


def start_figures(time, en, clock, fb, vdd):
    """First dco_clk rise after dco_en rises, first fb rise after the N-th dco_clk rise, and the median period."""
    half = vdd / 2
    t_en = measure.crossings(time, en, half, "rise")
    if t_en.size != 1:
        raise LoopError("the start run gave too few edges")
    # the nodes rise from zero at the start, which can give fb an edge long before the release
    clock_rises = measure.crossings(time, clock, half, "rise")
    clock_rises = clock_rises[clock_rises > t_en[0]]
    fb_rises = measure.crossings(time, fb, half, "rise")
    fb_rises = fb_rises[fb_rises > t_en[0]]
    if clock_rises.size < N_RATIO + 1 or fb_rises.size < 1:
        raise LoopError("the start run gave too few edges")
    start = clock_rises[0] - t_en[0]
    divider = fb_rises[0] - clock_rises[N_RATIO - 1]
    if not (0 < start < 200e-12 and 0 < divider < 200e-12):
        raise LoopError(f"start delay {start} or divider delay {divider} out of range")
    period = float(np.median(np.diff(clock_rises[2:N_RATIO + 1])))
    return start, divider, period


# The tail codes are timed in one deck beside the transistor run, each over a whole divider cycle, the first after a
# lead-in that skips the ring's first periods. The periods alternate by 0.16 ps and every sixteenth is longer where
# the divider reloads, so a median of single periods missed the mean by 0.014 ps at (27, 15) at tt.
TAIL_LEAD = 6e-9
TAIL_ENABLE = 1e-9
TAIL_SETTLE = 1.5e-9


def tail_schedule(guesses):
    """Requests and timing windows of the tail deck from the expected periods: the first code runs through the
    lead-in and is timed at its end, each later code is requested and timed after the settling time. Returns the
    request times, the windows and the stop."""
    end = TAIL_ENABLE + TAIL_LEAD
    windows, requests = [(end - (N_RATIO + 1.5) * guesses[0], end)], []
    for guess in guesses[1:]:
        requests.append(end)
        end += TAIL_SETTLE + (N_RATIO + 1.5) * guess
        windows.append((end - (N_RATIO + 1.5) * guess, end))
    return requests, windows, end + 0.1e-9


def tail_deck(codes, requests, stop):
    """The ring with its capture and its loads as in the transistor run, stepped through the codes by load
    requests; each code's bus bits move 100 ps before its request."""
    schedule = {name: [(0.0, high)] for name, high in bits(*codes[0]).items()}
    load = [(0.0, False)]
    for k, (code, request) in enumerate(zip(codes[1:], requests)):
        for name, high in bits(*code).items():
            schedule[name].append((request - 100e-12, high))
        load.append((request, k % 2 == 0))
    lines = [f".options method=trap {LOOP_OPTIONS}", "vsup vdd 0 {vdd}"]
    lines += [driver(name, name, level_points(schedule[name])) for name in COARSE + FINE]
    lines.append(driver("code_load", "code_load", level_points(load)))
    lines.append(driver("dco_en", "dco_en", level_points([(0.0, False), (TAIL_ENABLE, True)])))
    lines.append(driver("div_rst", "div_rst", level_points([(0.0, True), (TAIL_ENABLE / 2, False)])))
    lines += captured_dco()
    lines += open_loads()
    lines.append(f".tran 1p {stop:.6g} 0 {CEILING:g} uic")
    lines.append(f".control\nrun\nwrdata tail.txt {' '.join(tail_probes(codes))}\n.endc")
    return "\n".join(lines)


def tail_probes(codes):
    """dco_clk, the load request and the captured bits that the tail codes can move: every fine bit and the coarse
    bits of three bands each side of the codes' bands."""
    bands = [band for band, _ in codes]
    coarse = [f"cap_t{i}" for i in range(max(0, min(bands) - 3), min(31, max(bands) + 3))]
    return ["v(dco_clk)", "v(code_load)"] + [f"v({net})" for net in coarse + [f"cap_fine_b{i}" for i in range(5)]]


def cycle_mean(rises, begin, end):
    """Mean period over the last whole divider cycle (N periods) of rising edges inside the window. The phase that
    the loop sees is the sum of the periods, so the longer period where the divider reloads counts."""
    rises = np.asarray(rises, dtype=float)
    inside = rises[(rises >= begin) & (rises <= end)]
    if inside.size < N_RATIO + 1:
        raise LoopError(f"only {inside.size} rising edges from {begin * 1e9:.3f} to {end * 1e9:.3f} ns")
    return float(inside[-1] - inside[-1 - N_RATIO]) / N_RATIO


def captured_periods(ctx, codes, guesses):
    """Mean period at each code, and the capture's latency of each load request in periods (request_latencies, as
    the transistor run's are counted), from the tail deck."""
    requests, windows, stop = tail_schedule(guesses)
    spice.run(ctx, "tail", tail_deck(codes, requests, stop))
    probes = tail_probes(codes)
    time, (clock, request, *captured) = spice.read_wrdata(ctx.dir / "tail" / "tail.txt", len(probes))
    half = ctx.vdd / 2
    rises = measure.crossings(time, clock, half, "rise")
    falls = measure.crossings(time, clock, half, "fall")
    toggles = measure.transitions(time, request, half)
    if toggles.size != len(requests):
        raise LoopError(f"the tail deck's request toggled {toggles.size} times, not {len(requests)}")
    latency = request_latencies(toggles, [measure.transitions(time, values, half) for values in captured], rises, falls,
                                rises[0] + 4 * REF_PERIOD / N_RATIO)
    return {code: cycle_mean(rises, *window) for code, window in zip(codes, windows)}, latency


def refit(fit, band, fine, period):
    """Move the band's straight line through the period simulated at the preset code. The fine bank is not
    linear (its major carry steps back by about 1 ps), and N periods multiply any error at the start."""
    bottom, top = fit[band]
    delta = period - (bottom + (top - bottom) * fine / 31)
    return fit | {band: (bottom + delta, top + delta)}, delta


REFERENCE_FIRST_RISE = 1.02e-9


def reference(points_shift, shift_after):
    """The 250 MHz reference from outside the tile: 40 ps edges, shifted by points_shift after shift_after."""
    edges, time, high = [(0.0, 0)], REFERENCE_FIRST_RISE - 20e-12, False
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


def logic_bounds():
    """The logic's output delays after the rising edge of ref and after its falling edge (the code bus), in s: the
    latest settling that the flow's constraints allow, the one figure that the settling run, the transistor run,
    the twin and the model bench all take."""
    try:
        rise, fall = mode_model.sdc_logic_delays(mode_model.SDC.read_text())
    except (OSError, mode_model.ModelError) as error:
        raise LoopError(f"the constraints give no output delay: {error}") from None
    return rise * 1e-12, fall * 1e-12


def write_bus(folder):
    """bus.par of a transistor run: the code bus's delay in ps, which its Verilog wrapper adds."""
    Path(folder, "bus.par").write_text(f"{logic_bounds()[1] * 1e12:.6g}\n")


# the replica is off and its divider held in reset, whose output stage holds rep_div low
REPLICA_DIVIDER_OFF = driver("rep_div", "rep_div", level_points([(0.0, False)]))


# the kit's devices hold attocoulombs, far below the default chgtol of 1e-14 C, so the truncation-error control never
# cut a step and the detector's regenerative edges ran at the ceiling; at 4 to 10 ps, and at 2 ps at ff, the run
# stopped on a time step too small about 50 ps after a reference edge. At 1e-18 C the control refines each edge.
# This deck keeps its own tolerance, because its oscillator and dividers are behavioural and no compared period
# comes from it.
SETTLE_CHGTOL = 1e-18
SETTLE_CEILING = 20e-12
# the logic's outputs land this long after their Verilog time, longer than the ceiling, so d_cosim never cuts back a
# step that the logic has run past; the behavioural divider sends fb as much earlier, so fb lands on its own time
SETTLE_COSIM_DELAY = 22e-12


def settle_divider_delay(divider):
    """The behavioural divider's delay that lands fb one divider delay after its dco edge, through the cosimulation."""
    early = divider - SETTLE_COSIM_DELAY
    if early <= 0:
        raise LoopError(f"the divider delay {divider * 1e12:.2f} ps is shorter than the cosimulation delay")
    return early


def settle_deck(shift, shift_after, stop, vdd):
    lines = [f".options method=trap chgtol={SETTLE_CHGTOL:g}", "vsup vdd 0 {vdd}", reference(shift, shift_after),
             BRIDGES,
             ".model settle d_cosim simulation=\"ivlng\" sim_args=[\"./loop_settle.vvp\"] "
             f"delay={SETTLE_COSIM_DELAY:g}",
             "xrx ref_in ref vdd 0 refrx",
             "cref ref 0 {2f*cscale*wscale}",
             "xpd ref fb_n rep_div cal_n clr_n early early_b vdd 0 bbpd",
             REPLICA_DIVIDER_OFF,
             "cearly early 0 {0.5f*cscale*wscale}",
             "cearly_b early_b 0 {0.5f*cscale*wscale}",
             "aadc [ref early] [ref_d early_d] adcb",
             "acosim [ref_d early_d] [fb_d cal_d clr_d locked_d divrst_d dcoen_d held_d] settle",
             "adac [fb_d cal_d clr_d locked_d held_d] [fb_s cal_s clr_s locked_a held_a] dacb",
             "rfb fb_s fb_n {1k*rscale}", "cfb fb_n 0 {0.5f*cscale*wscale}",
             "rcal cal_s cal_n {2k*rscale}", "ccal cal_n 0 {0.5f*cscale*wscale}",
             "rclr clr_s clr_n {2k*rscale}", "cclr clr_n 0 {0.5f*cscale*wscale}",
             "rlocked locked_a 0 1meg",
             "rheld held_a 0 1meg",
             f".tran 1p {stop:.6g} 0 {SETTLE_CEILING:g}",
             # the run ends once the lock flag has held, and quit ends the log after the stop
             f".control\nstop when v(held_a) > {vdd / 2:.4g}\nrun\n"
             "wrdata settle.txt v(ref) v(fb_n) v(locked_a) v(early) v(held_a)\nquit\n.endc"]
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


def lock_window(fit):
    """Three decision slews at this corner: one LSB moves the phase by N x Tf a cycle."""
    fine_step = np.mean([(bottom - top) / 31 for bottom, top in fit.values()])
    return LOCK_SLEWS * N_RATIO * fine_step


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


# both runs track at Kp = 1 and Ki = 2^-4 (the register's value 4); the settling run's preset start runs the
# gear shift of an acquisition first, and the transistor run none, because at Kp = 4 one decision at ss moves the
# phase by more than the 60 ps step
TRACK_KP = 1
TRACK_KI = 4
SETTLE_GEAR = 16


# a loaded word sits mid-way between its integral steps
MID_FRACTION = 8
LOG_FIELDS = 8


def preset_lines(preset, gear, step):
    """The register set-up of a run; preset is (band, fine code, the integral's fraction in 16ths)."""
    band, fine, fraction = preset
    return [("n", N_RATIO, 0), ("kp", TRACK_KP, 0), ("ki", TRACK_KI, 0), ("gear", gear, 0), ("step", step, 0),
            ("band", band, 0), ("fine", fine, 0), ("fraction", fraction, 0)]


def settle(ctx, fit, table, start, divider, preset, step, shift, first_compare, run=None):
    run = run or ("settle" if shift is not None else "settle_probe")
    link_cosim(ctx, run, "loop_settle")
    folder = ctx.dir / run
    par = [("start", 0, start * 1e12), ("div", 0, settle_divider_delay(divider) * 1e12),
           ("bus", 0, logic_bounds()[1] * 1e12)]
    for band, (bottom, top) in fit.items():
        par += [("t0", band, bottom * 1e12), ("t31", band, top * 1e12)]
    par += [("t", band * 32 + fine, period * 1e12) for (band, fine), period in sorted(table.items())]
    write_par(folder / "loop_settle.par", par + [("hold", 0, HOLD_CYCLES)])
    write_par(folder / "preset.par", preset_lines(preset, SETTLE_GEAR, step))
    # the probe needs only the first compare, four cycles in: the setup, the release and N periods
    stop = (SETTLE_CYCLES if shift is not None else 4) * REF_PERIOD
    spice.run(ctx, run, settle_deck(shift or 0.0, first_compare - REF_PERIOD / 2, stop, ctx.vdd))
    check_cosim_log(folder)
    time, (ref, fb, locked, early, held) = spice.read_wrdata(folder / "settle.txt", 5)
    if time[-1] < stop - REF_PERIOD and held[-1] < ctx.vdd / 2:
        raise LoopError(f"the settling run ended at {time[-1] * 1e9:.1f} ns, before its stop and the hold")
    times, errors = phase_errors(time, ref, fb, ctx.vdd)
    keep = times >= first_compare - REF_PERIOD / 4
    return time, times[keep], errors[keep], locked, (ref, early)


def detector_delay(time, ref, early, vdd):
    """Longest time from a ref rise at the detector to a change of its decision, over the edges that changed it.
    Raising and lowering decisions settle about 17 ps apart, so a median would flip between them with the count,
    and the model bench takes the slower too."""
    ref_rises = measure.crossings(time, ref, vdd / 2, "rise")
    changes = np.sort(np.concatenate([measure.crossings(time, early, vdd / 2, edge) for edge in ("rise", "fall")]))
    delays = []
    for rise in ref_rises:
        after = changes[(changes > rise) & (changes < rise + REF_PERIOD / 8)]
        if after.size:
            delays.append(after[0] - rise)
    if len(delays) < 3:
        raise LoopError(f"the decision changed after only {len(delays)} reference edges")
    return float(np.max(delays))


def detector_offset(errors, up):
    """The offset that separates the decisions: fb later than it raises the code. Returns the middle of the gap
    between the latest lowering and the earliest raising error, and half the gap."""
    errors, up = np.asarray(errors, dtype=float), np.asarray(up)
    if not np.any(up == 1) or not np.any(up == 0):
        raise LoopError("the decisions all go one way, so they bound no offset")
    lowest_raise, highest_lower = errors[up == 1].min(), errors[up == 0].max()
    if highest_lower >= lowest_raise:
        raise LoopError(f"a lowering decision at {highest_lower * 1e12:.2f} ps lies above a raising one at "
                        f"{lowest_raise * 1e12:.2f} ps")
    return (highest_lower + lowest_raise) / 2, (lowest_raise - highest_lower) / 2


LOCKED_CYCLES = 32


def read_logic_log(path):
    """The logic's line for each reference cycle: time, decision, band, fine code, lock flag, dco_en, the integral
    in 16ths of an LSB and the gear-shift flag."""
    path = Path(path)
    if not path.is_file():
        raise LoopError(f"{path} does not exist")
    rows = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) != LOG_FIELDS or not all(field.lstrip("-").isdigit() for field in fields):
            raise LoopError(f"{path}: unparsed line {line!r}")
        rows.append([int(field) for field in fields])
    if not rows:
        raise LoopError(f"{path} is empty")
    return np.array(rows)


def integral_code(row, step):
    """Fine code of the integral's whole part in the row's band: the code that the loop holds between its
    proportional kicks."""
    band, integral = int(row[2]), int(row[6])
    fine = (integral >> 4) - band * (32 - step)
    if not 0 <= fine <= 31:
        raise LoopError(f"the integral {integral} lies outside band {band} at Step {step}")
    return band, fine


def settled_state(rows, step):
    """The loop's state at the last logged cycle: band, the integral's whole code in that band and its fraction.
    That cycle must have the lock flag up, the oscillator running and the gear shift over."""
    row = np.asarray(rows)[-1]
    if row[4] != 1 or row[5] != 1:
        raise LoopError("the settling run's last cycle has the lock flag down or the oscillator stopped")
    if row[7] != 0:
        raise LoopError("the settling run's last cycle is still in the gear shift")
    band, fine = integral_code(row, step)
    return band, fine, int(row[6]) & 15


def tail_codes(rows, step, cycles=LOCKED_CYCLES):
    """Every code of the last cycles: the code applied and the integral's whole code."""
    tail = np.asarray(rows)[-cycles:]
    if len(tail) < cycles or not np.all(tail[:, 5] == 1):
        raise LoopError(f"the oscillator did not run over the last {cycles} cycles of the settling run")
    codes = {(int(row[2]), int(row[3])) for row in tail}
    return codes | {integral_code(row, step) for row in tail}


def logged_state(row):
    """Band, fine code and integral of a log line."""
    return int(row[2]), int(row[3]), int(row[6])


def handed_integral(state, step):
    band, fine, fraction = state
    return (band * (32 - step) + fine) * 16 + fraction


LOGIC_OUT = COARSE + FINE + ["code_load", "dco_en", "cal_mode", "pd_clear"] + NSEL + ["div_rst", "out_en"]
SUPPLIES = ("rx", "pd", "dco", "mmd", "spine")


# The logic's outputs leave it longer after its inputs than the step ceiling, so d_cosim never cuts back a
# step that the logic has run past. At 1 ps, the least that ngspice takes, the cut step at the first
# falling-edge code update went back behind the logic's time (a time reversal), which can drop an output change.
TRAN_COSIM_DELAY = 3e-12


def captured_probes(band):
    """The request and the captured bits that a run near the band can move: every fine bit, and the coarse bits of
    three bands each side."""
    coarse = [f"cap_t{i}" for i in range(max(0, band - 3), min(31, band + 3))]
    return ["v(code_load_n)"] + [f"v({net})" for net in coarse + [f"cap_fine_b{i}" for i in range(5)]]


def tran_deck(shift, shift_after, stop, band):
    pins = {name: f"{name}_n" for name in LOGIC_OUT}
    lines = [f".options method=trap {LOOP_OPTIONS}"]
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
              *captured_dco("dco_en_n", [pins[name] for name in COARSE], [pins[name] for name in FINE],
                            pins["code_load"], "vdd_dco"),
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
    # the ceiling of every compared transistor period, with the truncation-error control refining the edges.
    # The run starts from every node at zero (uic), and the logic holds the oscillator and the divider for the
    # first nanoseconds: at ff no operating point converges on this deck, and a transient operating point
    # (optran) converges once but fails when the cosimulation asks for the second.
    lines.append(f".tran 1p {stop:.6g} 0 {CEILING:g} uic")
    probes = " ".join(["v(ref)", "v(fb)", "v(dco_clk)", "v(dco_en_n)"] + [f"i(vdd_{block})" for block in SUPPLIES])
    lines.append(f".control\nrun\nwrdata tran.txt {probes}\nwrdata capture.txt {' '.join(captured_probes(band))}\n.endc")
    return "\n".join(lines)


def cycle_counts(clock_rises, fb_rises):
    """dco_clk rising edges in each fb period (after one fb edge, up to and including the next)."""
    if fb_rises.size < 2:
        raise LoopError("fewer than two fb edges")
    return np.array([measure.edges_between(clock_rises, a, b) for a, b in zip(fb_rises[:-1], fb_rises[1:])])


# beyond the detector offset's limit of 4 ps a decision must go against the error
DECISION_DEAD_ZONE = 5e-12


def decisions_at(times, rows, step=DEFAULT_STEP):
    """The logic's decision (1 raises the code), the code word and the code (band, fine) that it moves from, at
    each compare. Rows come one a falling edge, half a reference period after the compare that they decide on."""
    rows = np.asarray(rows)
    row_times = rows[:, 0] * 1e-15
    up, codes = [], []
    for time in times:
        inside = np.nonzero((row_times > time) & (row_times < time + 0.75 * REF_PERIOD))[0]
        if inside.size != 1:
            raise LoopError(f"{inside.size} logic lines for the compare at {time * 1e9:.3f} ns")
        row = rows[inside[0]]
        if row[5] != 1:
            raise LoopError(f"the oscillator is off at the compare at {time * 1e9:.3f} ns")
        up.append(1 - int(row[1]))
        codes.append((int(row[2]), int(row[3])))
    return np.array(up), np.array([word(band, fine, step) for band, fine in codes]), codes


def wrong_moves(errors, up, words):
    """Compares whose decision or code move goes with the error: a late fb (positive error) must raise the code,
    and no decision may move the code against itself. Within the dead zone the decision may go either way."""
    if not (len(errors) == len(up) == len(words)) or len(errors) < 2:
        raise LoopError("errors, decisions and words differ in length or are too few")
    wrong = []
    for k in range(len(errors) - 1):
        sense = 1 if up[k] else -1
        move = words[k + 1] - words[k]
        against = abs(errors[k]) > DECISION_DEAD_ZONE and sense != np.sign(errors[k])
        if against or move * sense < 0:
            wrong.append(k)
    return wrong


def first_reversal(up):
    """Index of the first decision that differs from the first one, or the count of decisions."""
    changed = np.nonzero(np.asarray(up) != up[0])[0]
    return int(changed[0]) if changed.size else len(up)


# the transistor run and the model's agreement go this many compares past the first decision reversal
PAST_REVERSAL = 2


def correction(errors, up, drift):
    """Phase error that the loop removed by its first decision reversal, against the error that the start code's
    own drift (N T - 4 ns a cycle) predicts there. Positive when the loop moved against the start error. A run with
    no reversal, or with fewer than two compares after it, fails."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < 3 or abs(errors[0]) <= DECISION_DEAD_ZONE:
        raise LoopError("too few compares, or a start error inside the dead zone")
    reversal = first_reversal(up)
    if reversal >= len(up):
        raise LoopError(f"no decision reversal in {len(up)} decisions")
    if errors.size <= reversal + PAST_REVERSAL:
        raise LoopError(f"the run ends {errors.size - 1 - reversal} compares after its first reversal at compare "
                        f"{reversal}")
    predicted = errors[0] + reversal * drift
    return np.sign(errors[0]) * (predicted - errors[reversal]), reversal


def first_error(times, errors, first_time):
    """The phase error at the compare nearest the expected first compare."""
    if times.size == 0:
        raise LoopError("no compared edges")
    index = int(np.argmin(np.abs(times - first_time)))
    if abs(times[index] - first_time) > REF_PERIOD / 4:
        raise LoopError(f"no compare within a quarter period of {first_time * 1e9:.3f} ns")
    return times[index], errors[index]


def transistor_probe(ctx, preset, step, first_time):
    """The transistor loop with no shift, to the first compare: the reference shift that gives the step."""
    run = "tran_probe"
    link_cosim(ctx, run, "loop_tran")
    folder = ctx.dir / run
    write_par(folder / "preset.par", preset_lines(preset, 0, step))
    write_bus(folder)
    # the first fb edge lies within the reference's shift of its edge, and a later one leaves no compare, which fails
    stop = first_time + REF_PERIOD / 8
    spice.run(ctx, run, tran_deck(0.0, first_time - REF_PERIOD / 2, stop, preset[0]))
    check_cosim_log(folder)
    time, (ref, fb, *_) = spice.read_wrdata(folder / "tran.txt", 4 + len(SUPPLIES))
    times, errors = phase_errors(time, ref, fb, ctx.vdd)
    return first_error(times, errors, first_time)


@dataclasses.dataclass
class TransistorRun:
    time: np.ndarray
    ref: np.ndarray
    clock: np.ndarray
    currents: list
    times: np.ndarray
    errors: np.ndarray
    clock_rises: np.ndarray
    counts: np.ndarray
    shortest: float


def transistor_cycles(ctx, run, preset, step, shift, first_time, cycles):
    """Every block on transistors from the preset state, to the compare that many cycles after the first."""
    link_cosim(ctx, run, "loop_tran")
    folder = ctx.dir / run
    write_par(folder / "preset.par", preset_lines(preset, 0, step))
    write_bus(folder)
    # the last compare's fb edge lies within the 60 ps step of its ref edge
    stop = first_time + (cycles + 0.1) * REF_PERIOD
    spice.run(ctx, run, tran_deck(shift, first_time - REF_PERIOD / 2, stop, preset[0]))
    check_cosim_log(folder)
    time, (ref, fb, clock, enable, *currents) = spice.read_wrdata(folder / "tran.txt", 4 + len(SUPPLIES))
    times, errors = phase_errors(time, ref, fb, ctx.vdd)
    # fb can rise as the divider leaves reset, before the oscillator runs; compares start with the first
    keep = times >= first_time - REF_PERIOD / 4
    times, errors = times[keep], errors[keep]
    if times.size < cycles:
        raise LoopError(f"only {times.size} compared edges in the {run} run")
    half = ctx.vdd / 2
    clock_rises = measure.crossings(time, clock, half, "rise")
    # the nodes rise from zero at the start, so only the compared fb edges bound a count
    fb_rises = measure.crossings(time, fb, half, "rise")
    compared = fb_rises[fb_rises >= times[0] - REF_PERIOD / 4]
    counts = cycle_counts(clock_rises, compared)
    counted = clock_rises[(clock_rises >= compared[0]) & (clock_rises <= compared[-1])]
    shortest = float(np.min(np.diff(counted)))
    return TransistorRun(time, ref, clock, currents, times, errors, clock_rises, counts, shortest)


def transistor_run(ctx, preset, step, shift, first_time):
    result = transistor_cycles(ctx, "tran", preset, step, shift, first_time, TRAN_CYCLES)
    time, clock, clock_rises, times = result.time, result.clock, result.clock_rises, result.times
    count_errors = int(np.count_nonzero(result.counts != N_RATIO))
    period_pp = locked_period_pp(clock_rises, times[0])
    # the last five reference cycles that the run wrote
    window = (time[-1] - 5 * REF_PERIOD, time[-1])
    power = {block: measure.supply_power(time, current, ctx.vdd, *window)
             for block, current in zip(SUPPLIES, result.currents)}

    # the synchroniser settles within four periods of the ring's start
    half = ctx.vdd / 2
    probes = captured_probes(preset[0])
    capture_time, (request, *captured_bits) = spice.read_wrdata(ctx.dir / "tran" / "capture.txt", len(probes))
    clock_falls = measure.crossings(time, clock, half, "fall")
    requests = measure.transitions(capture_time, request, half)
    delays = request_latencies(requests, [measure.transitions(capture_time, values, half) for values in captured_bits],
                               clock_rises, clock_falls, clock_rises[0] + 4 * REF_PERIOD / N_RATIO)
    logic = logic_delay(measure.crossings(time, result.ref, half, "fall"), requests[requests >= times[0]])
    return (times, result.errors, result.counts, count_errors, period_pp, result.shortest, power, delays, logic)


def locked_period_pp(clock_rises, first_compare):
    """Peak-to-peak dco_clk period from one reference period before the first compare to the end of the run."""
    rises = np.asarray(clock_rises, dtype=float)
    periods = np.diff(rises[rises >= first_compare - REF_PERIOD])
    if periods.size < N_RATIO:
        raise LoopError(f"only {periods.size} dco_clk periods from the first compare")
    return float(np.ptp(periods))


def logic_delay(ref_falls, requests):
    """Latest time from a falling edge of ref to the next change of the load request, which leaves the logic on
    the same edge as the code bus."""
    ref_falls = np.asarray(ref_falls, dtype=float)
    if len(requests) == 0:
        raise LoopError("no load request to time the logic by")
    delays = []
    for request in requests:
        before = ref_falls[ref_falls < request]
        if before.size == 0 or not 0 < request - before[-1] < REF_PERIOD / 4:
            raise LoopError(f"the load request at {request * 1e9:.3f} ns follows no falling edge of ref closely")
        delays.append(request - before[-1])
    return float(np.max(delays))


def request_latencies(requests, captured, rises, falls, running):
    """Latency of each load request made while the ring runs, in periods of the word before it: from the request
    to the first rising edge of dco_clk in a round on the new word. That round starts at the first edge of either
    kind after the earliest change of a captured bit, which must come before the next request. A request with
    fewer than four periods of run after it is left out."""
    requests, rises = np.asarray(requests, dtype=float), np.asarray(rises, dtype=float)
    if rises.size < 3 or np.any(np.diff(rises) <= 0) or np.any(np.diff(requests) <= 0):
        raise LoopError("the edges or the requests do not rise")
    edges = np.sort(np.concatenate([rises, np.asarray(falls, dtype=float)]))
    changes = np.sort(np.concatenate([np.asarray(net, dtype=float) for net in captured])) if captured else np.array([])
    out = []
    for request, end in zip(requests, np.append(requests[1:], np.inf)):
        before = rises[rises <= request]
        if request < running or before.size < 2:
            continue
        period = before[-1] - before[-2]
        if rises[-1] < request + 4 * period:
            continue
        moved = changes[(changes > request) & (changes < end)]
        if moved.size == 0:
            raise LoopError(f"the capture took no bit of the request at {request * 1e9:.3f} ns")
        start = edges[edges > moved[0]]
        first = rises[rises >= start[0]] if start.size else start
        if first.size == 0:
            raise LoopError(f"no dco_clk edge after the capture of the request at {request * 1e9:.3f} ns")
        out.append((first[0] - request) / period)
    if not out:
        raise LoopError("no load request while the ring ran")
    return np.array(out)


MODEL = ROOT / "build" / "model" / "adpll_model"
# pulls the fitted fine weights towards a binary bank where the simulated codes leave a weight free
WEIGHT_PRIOR = 1e-3


def fine_fit(table, bottom):
    """Delays of the five fine bits that carry T(c, 0) to the simulated periods of one band, by least squares.
    Returns the delays and the largest residual."""
    codes = sorted(table)
    bands = {band for band, _ in codes}
    if len(bands) != 1 or len(codes) < 5:
        raise LoopError("the fine fit takes at least five codes of one band")
    bits_on = np.array([[fine >> bit & 1 for bit in range(5)] for _, fine in codes], dtype=float)
    drops = np.array([bottom - table[code] for code in codes])
    lsb = drops.max() / max(fine for _, fine in codes)
    prior = lsb * 2.0 ** np.arange(5)
    weight = WEIGHT_PRIOR * np.sqrt(len(codes))
    system = np.vstack([bits_on, weight * np.eye(5)])
    target = np.concatenate([drops, weight * prior])
    delays = np.linalg.lstsq(system, target, rcond=None)[0]
    if np.any(delays <= 0):
        raise LoopError(f"a fitted fine-bit delay is not positive: {delays * 1e12}")
    return delays, float(np.max(np.abs(bits_on @ delays - drops)))


def band_lines(fit, bands=32):
    """T(c, 0) and T(c, 31) for every band: the fitted bands as they are, the others along the fitted bands' line."""
    fitted = sorted(fit)
    slope = [np.polyfit(fitted, [fit[b][side] for b in fitted], 1) for side in (0, 1)]
    lines = {}
    for band in range(bands):
        if band in fit:
            lines[band] = fit[band]
        else:
            lines[band] = tuple(float(np.polyval(slope[side], band)) for side in (0, 1))
        if not lines[band][0] > lines[band][1] > 0:
            raise LoopError(f"band {band} has no valid line: {lines[band]}")
    return lines


@dataclasses.dataclass
class TwinBlocks:
    """Every figure that the twin takes, each from a deck of this bench at its corner. None comes from the
    transistor run that the twin is compared with: its periods, latencies, delays and decisions are only printed
    beside the twin's values."""
    # T(c, 0) and T(c, 31) of the bands about lock: band decks moved by the start run's shift
    ends: dict
    # simulated periods near lock: the preset, settle-code and tail decks
    table: dict
    # the handed band, whose codes fit the fine weights
    band: int
    # the ring's start delay after dco_en and the divider's delay after its N-th edge: the start run
    start: float
    divider_delay: float
    # refrx's slower edge and the detector's clock-to-output: the delay deck
    refrx: float
    pd_delay: float
    # the detector's offset, fb minus ref: the offset deck at the transistor run's step and tolerances
    offset: float
    # the divider trials: the clock they counted at, fb's high times at N = 8 and 16, the release window and fb's
    # level under reset
    divider: dict
    # the capture's latency in periods of the old word, from the load request: the tail deck's requests
    latency: float
    # the logic's output delays after the rising and the falling edge of ref: the constraints' bounds
    logic: tuple
    replica_band: int


def twin_parameters(blocks):
    """The twin's parameter file from its block decks: the simulated periods (ends of the simulated bands and every
    inner code of the table), fine weights fitted on the handed band's codes for the codes that have none, the
    latencies and delays, the offset, the divider's figures and the logic's bounds, no noise. Returns the values and
    the fine fit's largest residual."""
    ends, table, band = blocks.ends, blocks.table, blocks.band
    delays, residual = fine_fit({code: value for code, value in table.items() if code[0] == band}, ends[band][0])
    lines = band_lines(ends)
    values = {"ref_period_ps": REF_PERIOD * 1e12, "refrx_delay_ps": blocks.refrx * 1e12, "ref_jitter_ps": 0.0}
    for c, (bottom, top) in lines.items():
        values[f"dco_c{c:02d}_f00_ps"] = bottom * 1e12
        values[f"dco_c{c:02d}_f31_ps"] = top * 1e12
    values |= {f"dco_c{c:02d}_f{f:02d}_ps": period * 1e12 for (c, f), period in sorted(table.items())
               if 0 < f < 31}
    values |= {f"fine_weight{bit}": delay * 1e12 for bit, delay in enumerate(delays)}
    replica = lines[blocks.replica_band + 1]
    values |= {"dco_start_ps": blocks.start * 1e12, "dco_jitter_ps": 0.0, "replica_band": blocks.replica_band,
               "replica_f00_ps": replica[0] * 1e12, "replica_f31_ps": replica[1] * 1e12,
               "replica_start_ps": blocks.start * 1e12}
    divider = blocks.divider
    for name in ("mmd", "div16"):
        values |= {f"{name}_delay_ps": blocks.divider_delay * 1e12, f"{name}_start_extra": 0,
                   f"{name}_high_cycles": int(divider["high"] if name == "mmd" else divider["high_16"]),
                   f"{name}_high_cycles_16": int(divider["high_16"]), f"{name}_fmax_ghz": float(divider["fmax_ghz"]),
                   f"{name}_release_ps": float(divider["release"][1]) * 1e12,
                   f"{name}_reset_high": int(divider["reset_high"])}
    rise, fall = blocks.logic
    values |= {"pd_delay_ps": blocks.pd_delay * 1e12, "pd_offset_normal_ps": blocks.offset * 1e12,
               "pd_offset_cal_ps": blocks.offset * 1e12, "pd_noise_ps": 0.0, "logic_delay_ps": rise * 1e12,
               "logic_fall_delay_ps": fall * 1e12, "seed": 1, "capture_latency_periods": float(blocks.latency)}
    return values, residual


# The detector as the transistor run has it, for the twin's offset deck: the reference through its wire into
# refrx, fb from the divider's own output stage (mmd_out at N = 16, its selected input driven by the data source
# through an ideal inversion, since the source's pulses are inverted for the detector bench's stand-in stage),
# the replica's divider held low, and the run's wire loads. The detector bench's stand-ins (a 2-fin inverter for
# fb, 1 fF on fb and early) put the offset at -0.62 ps at ff, where the transistor run's decisions bound it from
# 0.24 to 3.56 ps.
OFFSET_SURROUNDINGS = "\n".join([
    driver("clear", "clear", level_points([(0.0, True), (mode_pd.CLEAR_END, False)])),
    "vblk vblk 0 {vdd}", "vrx vrx 0 {vdd}", "vdrv vdrv 0 {vdd}",
    "rin ref_src ref_in {1k*rscale}", "cin ref_in 0 {0.15f*cscale*wscale}",
    "xrefrx ref_in ref vrx 0 refrx", "cref ref 0 {2f*cscale*wscale}",
    "xbbpd ref fb rep_div cal_mode clear early early_b vblk 0 bbpd",
    "efb fb_long vdrv fb_src 0 -1", "cfb_long fb_long 0 {0.15f*cscale*wscale}",
    "xfb_out 0 fb_long vdrv fb vdrv 0 mmd_out", "cfb fb 0 {0.5f*cscale*wscale}",
    REPLICA_DIVIDER_OFF,
    "cearly early 0 {0.5f*cscale*wscale}", "cearly_b early_b 0 {0.5f*cscale*wscale}"])


def twin_decks(ctx, top, start, divider):
    """The twin's block decks, one after another on one worker: refrx's and the detector's delays, the detector's
    offset in one paused trace at the transistor run's step and tolerances (a settling run at its own step put the
    offset 0.6 ps away, and the twin decided a compare the other way at ff), and the divider trials at a fifth
    above the DCO's top, which count at every period the twin can reach."""
    try:
        delays = mode_model.delay_run(ctx)
        detector = mode_pd.Detector(ctx, "normal", label="twin_offset", options=f"method=trap {LOOP_OPTIONS}",
                                    steps=(1e-12, CEILING), loads=OFFSET_SURROUNDINGS)
        offset, low, high = detector.traced_offset(-mode_pd.SPAN, mode_pd.SPAN, reach=mode_pd.SPAN)
        counted = mode_model.divider_run(ctx, top, start, divider)
    except (mode_model.ModelError, measure.MeasureError, spice.SimError) as error:
        raise LoopError(f"a twin block deck failed: {error}") from None
    return {"refrx": delays["refrx"], "pd": delays["pd"], "offset": offset, "offset_bound": (high - low) / 2,
            "divider": counted}


def parameter_text(values):
    return "".join(f"{name} = {value:.6g}\n" if isinstance(value, float) else f"{name} = {value}\n"
                   for name, value in values.items())


def read_model_step(text, cycles):
    """Phase errors in s, raising decisions and states (band, fine, integral) of the model's step run; every cycle
    must be printed once."""
    found = {}
    for line in text.splitlines():
        fields = line.split(" = ")
        if len(fields) == 2 and fields[0].split("_")[0] in ("phase", "up", "state"):
            if fields[0] in found:
                raise LoopError(f"the model printed {fields[0]} twice")
            try:
                found[fields[0]] = [float(value) for value in fields[1].split()]
            except ValueError:
                raise LoopError(f"the model printed {line!r}") from None
    try:
        errors = np.array([found[f"phase_{k:02d}_ps"] for k in range(cycles)]) * 1e-12
        up = np.array([found[f"up_{k:02d}"] for k in range(cycles)])
        states = np.array([found[f"state_{k:02d}"] for k in range(cycles)])
    except KeyError as missing:
        raise LoopError(f"the model printed no {missing.args[0]}") from None
    except ValueError:
        raise LoopError("the model printed a line with the wrong count of values") from None
    if errors.shape != (cycles, 1) or up.shape != (cycles, 1) or states.shape != (cycles, 3):
        raise LoopError("the model printed a line with the wrong count of values")
    errors, up = errors[:, 0], up[:, 0]
    if not np.all(np.isfinite(errors)) or not np.all((up == 0) | (up == 1)) or np.any(states != np.rint(states)):
        raise LoopError("the model printed a phase error that is not a number, a decision that is not 0 or 1 or a "
                        "state that is not whole")
    return errors, up.astype(int), [tuple(int(v) for v in state) for state in states]


def model_error(tran_errors, tran_up, model_errors, step=PHASE_ERROR):
    """Largest difference of the two phase errors from the first compare to two past the transistor run's first
    decision reversal, in % of the step's size."""
    reversal = first_reversal(tran_up)
    if reversal >= len(tran_up):
        raise LoopError("the transistor run has no decision reversal")
    cycles = reversal + PAST_REVERSAL + 1
    if len(tran_errors) < cycles or len(model_errors) < cycles:
        raise LoopError(f"fewer than {cycles} compares to compare")
    difference = np.abs(np.asarray(model_errors[:cycles]) - np.asarray(tran_errors[:cycles]))
    return 100 * float(difference.max()) / abs(step), cycles


def beside(tran_errors, tran_up, blocks, request_delays, logic_delay, shortest):
    """The transistor run's own figures beside the twin's, each with the difference (the run's less the twin's):
    the shortest capture latency, the code bus's delay after the falling edge of ref, the shortest counted period
    against the divider trials' clock, and the offset that the run's decisions bound (none where they all go one
    way)."""
    tran_latency = float(np.min(request_delays))
    print(f"tran_capture_latency_periods = {tran_latency:.3f}\nmodel_capture_latency_periods = {blocks.latency:.3f}\n"
          f"capture_latency_difference_periods = {tran_latency - blocks.latency:.3f}")
    print(f"model_logic_fall_delay_ps = {blocks.logic[1] * 1e12:.2f}\n"
          f"logic_delay_difference_ps = {(logic_delay - blocks.logic[1]) * 1e12:.2f}")
    limit = 1e-9 / blocks.divider["fmax_ghz"]
    print(f"model_divider_limit_ps = {limit * 1e12:.2f}\ndivider_limit_margin_ps = {(shortest - limit) * 1e12:.2f}")
    try:
        offset, bound = detector_offset(tran_errors, tran_up)
    except LoopError:
        print("tran_pd_offset_ps = none")
    else:
        print(f"tran_pd_offset_ps = {offset * 1e12:.3f}\ntran_pd_offset_bound_ps = {bound * 1e12:.3f}\n"
              f"pd_offset_difference_ps = {(offset - blocks.offset) * 1e12:.3f}")


def model_step(ctx, values, state, start_error, cycles, step):
    if not MODEL.is_file():
        raise LoopError(f"{MODEL} is missing: run make first")
    path = ctx.dir / "model_step.txt"
    path.write_text(parameter_text(values))
    command = [str(MODEL), "twin", str(path), *(str(value) for value in state), f"{start_error * 1e12:.4f}",
               str(cycles), str(step)]
    done = subprocess.run(command, capture_output=True, text=True)
    (ctx.dir / "model_step.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise LoopError(f"the model's step run exited with {done.returncode}: {done.stderr.strip()[:200]}")
    return read_model_step(done.stdout, cycles)


def start_drift(table, code):
    """Phase that the start code gains a reference cycle with no decision, N T - 4 ns, from its simulated period."""
    if code not in table:
        raise LoopError(f"no simulated period for the start code {code}")
    return N_RATIO * table[code] - REF_PERIOD


def refrx_delay(time, ref, vdd):
    """The receiver's delay at the first reference edge, whose source crosses half the supply 20 ps after 1 ns."""
    rises = measure.crossings(time, ref, vdd / 2, "rise")
    if rises.size == 0 or not 0 < rises[0] - REFERENCE_FIRST_RISE < 200e-12:
        raise LoopError("no ref edge within 200 ps of the first reference edge")
    return float(rises[0] - REFERENCE_FIRST_RISE)


def simulate(ctx, name, codes, shift):
    """Light preset decks at the codes, moved by the start run's shift."""
    return {code: value + shift for code, value in zip(codes, split(ctx, name, codes, light=True))}


def print_state(name, state):
    print(f"{name} = " + " ".join(str(value) for value in state))


# At tt the settled loop sits a few words above band 27's crossing word, so the ten cycles no longer cross it. A short
# case of its own starts on the crossing word with fb early: the first decision takes the word below the crossing,
# which the map's hysteresis holds in the upper band, and the start code's drift raises it again.
DITHER_CORNER = "tt"
DITHER_ERROR = -20e-12
DITHER_CYCLES = 3


def crossing_band(handed, step):
    """The band whose crossing word (band x (32 - Step) + Step) lies nearest the handed state's word: its own band's
    or the next band's."""
    here = word(handed[0], handed[1], step)
    return min((handed[0], handed[0] + 1), key=lambda band: abs(here - (band * (32 - step) + step)))


def dither_shift(first_error, table, handed, start):
    """The reference shift that puts a run's first compare at DITHER_ERROR when it starts from the start code, from
    the transistor probe's first error at the handed code: N periods of the start code lie before the compare."""
    for code in (handed, start):
        if code not in table:
            raise LoopError(f"no simulated period at {code}")
    return first_error + N_RATIO * (table[start] - table[handed]) - DITHER_ERROR


def dither_case(ctx, start, step, shift, first_time):
    """The short transistor case from the crossing word: the run, its decisions and the words it moves from."""
    result = transistor_cycles(ctx, "dither", start, step, shift, first_time, DITHER_CYCLES)
    rows = read_logic_log(ctx.dir / "dither" / "loop_tran.log")
    decided = result.times < rows[-1, 0] * 1e-15
    if np.count_nonzero(decided) < 2:
        raise LoopError("the dither case has fewer than two decided compares")
    up, words, _ = decisions_at(result.times[decided], rows, step)
    first_row = rows[np.nonzero(rows[:, 0] * 1e-15 > result.times[0])[0][0]]
    if logged_state(first_row) != (start[0], start[1], handed_integral(start, step)):
        raise LoopError("the dither case's first compare is not at the crossing word")
    return result, up, words


def crossing_sides(words, band, step):
    """Words below band's crossing word (band x (32 - Step) + Step) and at or above it."""
    crossing = band * (32 - step) + step
    words = np.asarray(words)
    return int(np.count_nonzero(words < crossing)), int(np.count_nonzero(words >= crossing))


def run(ctx):
    # at ff a preset deck found no operating point with 2 fF on the ring's taps, so the static decks start from every
    # node at zero; the code is held a nanosecond before enable, far longer than the 0.1 ns the held nodes need
    ctx = dataclasses.replace(ctx, from_zero=True, options=LOOP_OPTIONS)
    target = REF_PERIOD / N_RATIO
    band, fine, fit, step, top = near_lock(ctx)
    print(f"crossing_step = {step}")
    lowest = 0 if band == 0 else step
    beneath = fit[band - 1][1] if band - 1 in fit else None
    (band, fine), table = preset_search(ctx, band, fine, lowest, target, beneath)
    preset = (band, fine, MID_FRACTION)
    print(f"preset_band = {band}\npreset_fine = {fine}\npreset_word = {word(band, fine, step)}")
    print(f"preset_period_ps = {table[(band, fine)] * 1e12:.3f}")
    print(f"preset_error_ps = {(table[(band, fine)] - target) * 1e12:.3f}")
    print("preset_table_ps = " + " ".join(f"{f}:{p * 1e12:.2f}" for (_, f), p in sorted(table.items())))
    start, divider, period = latencies(ctx, band, fine, ceiling=CEILING)
    # the preset decks take one period a code with dco_clk loaded by its next stage, and the start run the median of
    # fifteen with the counting divider and the capture attached. The settling run and the twin take every
    # simulated period near lock moved by their difference at the preset code, 0.1 ps at tt
    start_shift = period - table[(band, fine)]
    table = {code: value + start_shift for code, value in table.items()}
    ends = {c: (bottom + start_shift, top + start_shift) for c, (bottom, top) in fit.items()}
    table |= {(c, f): value for c, pair in ends.items() for f, value in zip((0, 31), pair)}
    fit, delta = refit(ends, band, fine, table[(band, fine)])
    print(f"dco_start_ps = {start * 1e12:.2f}\ndiv_delay_ps = {divider * 1e12:.2f}")
    print(f"start_run_period_ps = {period * 1e12:.3f}\nstart_run_shift_ps = {start_shift * 1e12:.3f}")
    print(f"fit_shift_ps = {delta * 1e12:.3f}")

    # the codes about the preset and across a crossing next to it
    codes = sorted(settle_codes(band, fine, step, ends) - set(table))
    table |= simulate(ctx, "settle_codes", codes, start_shift)
    print("settle_codes = " + " ".join(f"{c}:{f}" for c, f in codes))

    # the twin's block decks run on the second worker beside the settling runs, which take one each; the bench waits
    # for them before any step that runs two decks of its own
    side = concurrent.futures.ThreadPoolExecutor(max_workers=1)
    twin_job = side.submit(twin_decks, ctx, top, start, divider)

    # probe: where the first compare falls with no shift, so that the shift gives the 60 ps error
    probe_time, times, errors, _, (probe_ref, _) = settle(ctx, fit, table, start, divider, preset, step, None, 0.0)
    first_time, first = times[0], errors[0]
    shift = first - PHASE_ERROR
    print(f"settle_first_error_ps = {first * 1e12:.2f}\nref_shift_ps = {shift * 1e12:.2f}")
    refrx = refrx_delay(probe_time, probe_ref, ctx.vdd)
    print(f"refrx_delay_ps = {refrx * 1e12:.2f}")

    # settling run: behavioural dco and divider, transistor refrx and bbpd. Every code of its locked tail must have
    # a simulated period; the missing ones are simulated and the run made once more
    for attempt, folder in enumerate(("settle", "settle_again")):
        time, times, errors, locked, (ref, early) = settle(ctx, fit, table, start, divider, preset, step, shift,
                                                           first_time, folder)
        rows = read_logic_log(ctx.dir / folder / "loop_settle.log")
        tail = tail_codes(rows, step)
        missing = missing_codes(tail, table)
        if not missing:
            break
        print(f"settle_missing_codes_{attempt} = " + " ".join(f"{c}:{f}" for c, f in missing))
        if attempt:
            raise LoopError("the settling run's locked tail still runs on codes without a simulated period")
        concurrent.futures.wait([twin_job])
        table |= simulate(ctx, "settle_missing", missing, start_shift)
    print("settle_tail_codes = " + " ".join(f"{c}:{f}" for c, f in sorted(tail)))
    if abs(errors[0] - PHASE_ERROR) > 5e-12:
        raise LoopError(f"the settling run started at {errors[0] * 1e12:.1f} ps, not 60 ps")
    window = lock_window(fit)
    print(f"lock_window_ps = {window * 1e12:.2f}")
    write_errors(ctx.dir / "settle_errors.csv", times, errors)
    print(f"settle_start_error_ps = {errors[0] * 1e12:.2f}")
    print("settle_errors_ps = " + " ".join(f"{e * 1e12:.1f}" for e in errors[:20]))
    # the transistor run starts from the settled state whether or not the settling run met the lock row
    try:
        print(f"lock_ns = {lock_time(times, errors, time, locked, ctx.vdd, window) * 1e9:.2f}")
    except LoopError as error:
        print(f"lock_failure = {error}\nlock_ns = failed")
    tail_words = [word(c, f, step) for c, f in rows[-LOCKED_CYCLES:, 2:4]]
    print(f"settle_tail_words = {min(tail_words)} {max(tail_words)}")

    # the offset that the settling run's decisions bound, at its own step; printed only, beside the twin's
    decided = times < rows[-1, 0] * 1e-15
    try:
        offset, bound = detector_offset(errors[decided], decisions_at(times[decided], rows, step)[0])
        print(f"settle_pd_offset_ps = {offset * 1e12:.3f}\nsettle_pd_offset_bound_ps = {bound * 1e12:.3f}")
    except LoopError:
        print("settle_pd_offset_ps = none")

    # the logic's share, synthesised at the corner's library with the settling run's activity
    logic = logic_power.logic_power(ctx, ctx.dir / folder / "logic.vcd", ctx.dir / "logic_power")
    print(f"logic library: {logic['library_corner']} at {logic['library_vdd']:g} V and {logic['library_temp']:g} C, "
          f"{logic['annotated_sources']} sources annotated from {logic['vcd_ref_cycles']} reference cycles")
    print(f"logic_power_mw = {logic['logic_power_mw']:.4f}")

    # ten reference cycles with every block on transistors, from the settled state and the same error
    handed = settled_state(rows, step)
    handed_state = (handed[0], handed[1], handed_integral(handed, step))
    print_state("handed_state", handed_state)
    tran_first_time, tran_first = transistor_probe(ctx, handed, step, first_time)
    tran_shift = tran_first - PHASE_ERROR
    print(f"tran_first_error_ps = {tran_first * 1e12:.2f}\ntran_shift_ps = {tran_shift * 1e12:.2f}")
    crossed = crossing_band(handed, step)
    dither_start = (crossed, step, MID_FRACTION)
    concurrent.futures.wait([twin_job])
    side.shutdown()
    with concurrent.futures.ThreadPoolExecutor(max_workers=min(2, max(1, ctx.workers))) as pool:
        main = pool.submit(transistor_run, ctx, handed, step, tran_shift, tran_first_time)
        dither = None
        if ctx.corner == DITHER_CORNER:
            try:
                shift = dither_shift(tran_first, table, handed[:2], dither_start[:2])
            except LoopError as error:
                dither = error
            else:
                print_state("dither_start_state", (crossed, step, handed_integral(dither_start, step)))
                print(f"dither_shift_ps = {shift * 1e12:.2f}")
                dither = pool.submit(dither_case, ctx, dither_start, step, shift, tran_first_time)

        # The light decks missed the ring with its capture by up to 0.3 ps at codes with bit 0 set at ff, against
        # 0.17 ps at the preset code, and the twin reversed a compare early. The twin and the start code's drift take
        # the codes of the locked tail from the tail deck instead, which the transistor run does not need.
        tail_list = sorted(tail | {(band, fine)})
        tail_job = pool.submit(captured_periods, ctx, tail_list, [table[code] for code in tail_list])
        times, errors, counts, count_errors, period_pp, shortest, power, request_delays, logic_delay_s = \
            main.result()
        try:
            (captured, tail_latencies), tail_error = tail_job.result(), None
        except (LoopError, spice.SimError, measure.MeasureError) as error:
            captured, tail_error = {}, LoopError(f"the tail deck failed: {error}")
    if tail_error is None:
        print("captured_periods_ps = " + " ".join(f"{c}:{f}:{p * 1e12:.3f}" for (c, f), p in sorted(captured.items())))
        print("tail_request_latency_periods = " + " ".join(f"{value:.3f}" for value in tail_latencies))
    twin_table = table | captured
    if abs(errors[0] - PHASE_ERROR) > 5e-12:
        raise LoopError(f"the transistor run started at {errors[0] * 1e12:.1f} ps, not 60 ps")
    write_errors(ctx.dir / "tran_errors.csv", times, errors)
    print(f"tran_start_error_ps = {errors[0] * 1e12:.2f}")
    print("tran_errors_ps = " + " ".join(f"{e * 1e12:.1f}" for e in errors))
    print("tran_counts = " + " ".join(str(c) for c in counts))
    print(f"period_pp_ps = {period_pp * 1e12:.2f}")
    print(f"tran_shortest_period_ps = {shortest * 1e12:.2f}")
    print("tran_request_latency_periods = " + " ".join(f"{value:.3f}" for value in request_delays))
    print(f"tran_logic_delay_ps = {logic_delay_s * 1e12:.2f}")

    # each decision against the error, and the correction against the start code's own drift; the run ends
    # before the falling edge that takes the last compare's decision
    tran_rows = read_logic_log(ctx.dir / "tran" / "loop_tran.log")
    decided = times < tran_rows[-1, 0] * 1e-15
    up, words, codes = decisions_at(times[decided], tran_rows, step)
    first_row = tran_rows[np.nonzero(tran_rows[:, 0] * 1e-15 > times[0])[0][0]]
    print_state("tran_first_state", logged_state(first_row))
    print_state("tran_last_state", logged_state(tran_rows[-1]))
    print("tran_decisions = " + " ".join(str(u) for u in up))
    print("tran_words = " + " ".join(str(w) for w in words))
    print(f"tran_first_reversal = {first_reversal(up)}")
    if logged_state(first_row) != handed_state:
        raise LoopError("the transistor run's first compare is not at the handed state")
    wrong = wrong_moves(errors[decided], up, words)
    print(f"wrong_moves = {len(wrong)}")
    below, above = crossing_sides(words, crossed, step)
    print(f"crossing_words = {crossed * (32 - step) + step}\ncrossing_below = {below}\ncrossing_above = {above}")
    if dither is None:
        print(f"count_errors = {count_errors}")
    else:
        try:
            if isinstance(dither, LoopError):
                raise dither
            result, dither_up, dither_words = dither.result()
            print(f"dither_start_error_ps = {result.errors[0] * 1e12:.2f}")
            print("dither_errors_ps = " + " ".join(f"{e * 1e12:.1f}" for e in result.errors))
            print("dither_counts = " + " ".join(str(c) for c in result.counts))
            print(f"dither_shortest_period_ps = {result.shortest * 1e12:.2f}")
            print("dither_decisions = " + " ".join(str(u) for u in dither_up))
            print("dither_words = " + " ".join(str(w) for w in dither_words))
            below, above = crossing_sides(dither_words, crossed, step)
            print(f"dither_crossing_below = {below}\ndither_crossing_above = {above}")
            if not (below and above):
                raise LoopError(f"the words do not fall on both sides of band {crossed}'s crossing")
        except (LoopError, spice.SimError, measure.MeasureError) as error:
            print(f"dither_failure = {error}\ncount_errors = failed")
        else:
            print(f"count_errors = {count_errors + int(np.count_nonzero(result.counts != N_RATIO))}")
    try:
        if tail_error is not None:
            raise tail_error
        drift = start_drift(twin_table, codes[0])
        print(f"tran_start_code = {codes[0][0]} {codes[0][1]}\ntran_start_drift_ps = {drift * 1e12:.2f}")
        removed, at = correction(errors, up, drift)
    except LoopError as error:
        print(f"correction_failure = {error}\ncorrection_ps = failed")
    else:
        print(f"correction_cycle = {at}")
        if wrong:
            print("wrong_move_cycles = " + " ".join(str(k) for k in wrong))
            print("correction_ps = failed")
        else:
            print(f"correction_ps = {removed * 1e12:.2f}")

    for block, value in power.items():
        print(f"{block}_power_mw = {value * 1e3:.4f}")
    analog = sum(power[block] for block in ("rx", "pd", "dco", "mmd"))
    print(f"analog_power_mw = {analog * 1e3:.4f}")
    print(f"power_mw = {analog * 1e3 + logic['logic_power_mw']:.4f}")

    # the twin on the same step from the same state, every parameter from its block decks (TwinBlocks); the
    # transistor run's own latencies, delays and offset are printed beside, with the difference. The twin's table
    # is finer near lock than the model bench's band ends and fine weights, which missed the captured periods at the
    # handed codes by 0.46 to 0.90 ps, 7 to 15 ps a cycle at N = 16: it takes the simulated periods of the preset,
    # settle-code and tail decks. A model that cannot run fails its row alone.
    try:
        if tail_error is not None:
            raise tail_error
        decks = twin_job.result()
        try:
            latency = mode_model.capture_latency(tail_latencies)[1]
        except mode_model.ModelError as error:
            raise LoopError(str(error)) from None
        blocks = TwinBlocks(ends, twin_table, handed[0], start, divider, decks["refrx"], decks["pd"], decks["offset"],
                            decks["divider"], latency, logic_bounds(), calibration.replica_band())
        values, residual = twin_parameters(blocks)
        print(f"model_refrx_delay_ps = {blocks.refrx * 1e12:.2f}\nmodel_pd_delay_ps = {blocks.pd_delay * 1e12:.2f}")
        print(f"model_pd_offset_ps = {blocks.offset * 1e12:.3f}\n"
              f"model_pd_offset_bound_ps = {decks['offset_bound'] * 1e12:.3f}")
        beside(errors[decided], up, blocks, request_delays, logic_delay_s, shortest)
        print(f"model_fine_fit_ps = {residual * 1e12:.3f}")
        model_errors, model_up, model_states = model_step(ctx, values, handed, PHASE_ERROR, len(errors), step)
        print_state("model_first_state", model_states[0])
        print_state("model_last_state", model_states[len(up) - 1])
        print("model_errors_ps = " + " ".join(f"{e * 1e12:.1f}" for e in model_errors))
        print("model_decisions = " + " ".join(str(u) for u in model_up))
        visited = sorted({state[0] for state in model_states} - set(ends))
        if visited:
            raise LoopError(f"the twin visited bands {visited}, which have no simulated periods")
        percent, cycles = model_error(errors, up, model_errors)
    except LoopError as error:
        print(f"model_failure = {error}\nmodel_error_pct = failed")
    else:
        print(f"model_compared_cycles = {cycles}")
        print(f"model_error_pct = {percent:.2f}")
