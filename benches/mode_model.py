import concurrent.futures
import re
import subprocess
from pathlib import Path

import numpy as np

import calibration
import dcorun
import measure
import mode_div
import mode_pd
import spice
import switching
from dcorun import FINE_SETTLE, HOLD_SETTLE, HOLD_START, REPLICA_FINE, estimate_period, static_dco
from drive import COARSE, FINE, NSEL, bits, driver, level_points

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "build" / "model" / "adpll_model"
SDC = ROOT / "flow" / "adpll_logic.sdc"

REF_PERIOD = 4e-9
BOLTZMANN = 1.380649e-23
CEILING = 2e-12
WINDOW_PERIODS = 2.8
DCO_RATIO = 8
RELEASE = 0.05e-9
ENABLE = 0.2e-9
RELOCK_PHASES = 16
PRESET_ERROR_PS = 60.0

# The ring deck runs with the loop's loads and gives T(c, 31) at the lock band of N = 8 and the calibration
# codes (K, 31), (K+1, 31) and (K+1, 0). A line through its tops picks the band in which each N locks, and the
# table decks then give T(c, 0) and T(c, 31) of every lock band. The other bands take both ends interpolated
# between simulated bands, and outside them the least-squares line through them. The loop meets those bands
# only in acquisition trials, which count fb edges, in the first cycles of tracking, and across a crossing next
# to its lock band. The lock bands of neighbouring N lie at most four bands apart, and at tt and ff the
# interpolated ends came within 0.31 ps of the dco bench's periods there, as close as the simulated ends (0.36 ps).
RATIOS = range(8, 17)
TABLE_BOUND = 1.03

# The fine weights come from the codes that set one bit alone in the lock band of N = 16, each period the mean
# of two of both edges. At tt a 1 ps step moved the weights by at most 0.09 LSB (bit 0, of 1.13 LSB), a mean of
# four periods by at most 0.06 LSB, and the same codes in another deck by up to 0.12 LSB (0.11 ps). The five bits
# alone add up to 32.2 to 33.0 LSB at tt, ss and ff, so the model scales them to the band's whole range.
WEIGHT_PERIODS = 2
WEIGHT_CODES = (0, 1, 2, 4, 8, 16, 31)

# The detector offset is searched to a picosecond, because the normal offset only moves the locked phase
# and the calibration offset cancels between the two passes. At tt the offsets of this search (-0.70 and
# 0.41 ps) and of a 0.05 ps search (-0.32 and 0.07 ps) give relock times 4 ns apart and the same
# shortest period. The delays come from a 1 ns cycle, within 0.31 ps of a run at the 4 ns reference cycle.
OFFSET_SPAN = 10e-12
OFFSET_RESOLUTION = 1e-12
DELAY_CYCLE = 1e-9
DELAY_CYCLES = 3

# Divider trials: the first two are released well before their clock starts and count at N = 16 and 8; the
# others start their clock about the DCO's start delay after the release of div_rst, as an oscillator enabled
# with the divider would, at these offsets.
EARLY_LEAD = 200e-12
START_OFFSETS = (-6e-12, -4e-12, -2e-12, 0.0, 2e-12, 4e-12, 6e-12)
TRIAL_EDGES = (26, 18) + (10,) * len(START_OFFSETS)
TRIAL_RATIOS = (16, 8) + (8,) * len(START_OFFSETS)
TRIAL_GAP = 150e-12
# At tt, 2 ps and 1 ps steps lose the same edges, and their leads agree within 0.02 ps and delays within
# 0.4 ps, but at ff the 2 ps run stopped on a time step too small at the clock's first inverter.
DIVIDER_STEP = 1e-12

# The transistors are silent in transient, so the model's noise is estimated. The ring's period jitter is the
# thermal figure of a CMOS ring, sigma^2 = (8/3) (kT / P) (Vdd / Vchar) T with Vchar = (Vdd / 2 - Vt) / gamma,
# gamma = 1 and Vt = 0.25 V, from the ring's own power at each table band, the larger of the two. The
# detector's noise is the kT/C of the fb wire over the slope of fb at the sampling instant. The reference
# comes from outside the tile and carries no jitter in the model.
RING_NOISE_FACTOR = 8 / 3
NOISE_GAMMA = 1.0
THRESHOLD_V = 0.25
FB_WIRE = 0.5e-15

# capture deck: the first requests of the dco bench's sweep, two each way, for each case
CAPTURE_REQUESTS = 4

STEP_SEEDS = 32
NOISE_PARAMETERS = ("ref_jitter_ps", "dco_jitter_ps", "pd_noise_ps")


class ModelError(RuntimeError):
    pass


def lock_band(period, corner, stretch=1.0):
    """The first band whose estimated T(c, 31) is at or below the period."""
    for band in range(32):
        if estimate_period(band, 31, corner, stretch) <= period:
            return min(band, 30)
    return 30


def line_fit(bands, periods):
    """Slope and intercept of the least-squares line of period against band."""
    bands, periods = np.asarray(bands, dtype=float), np.asarray(periods, dtype=float)
    if bands.shape != periods.shape or np.unique(bands).size < 2:
        raise ModelError("a line needs periods at two different bands")
    if not np.all(np.isfinite(periods)) or np.any(periods <= 0):
        raise ModelError("a period is not a positive number")
    slope, intercept = np.polyfit(bands, periods, 1)
    if slope >= 0:
        raise ModelError("the period does not fall with the band")
    return float(slope), float(intercept)


def band_ends(measured):
    """One end (fine 0 or 31) of all 32 bands from {band: period} at the simulated bands: linear between them, and
    on the least-squares line through them outside."""
    bands = np.array(sorted(measured))
    periods = np.array([measured[band] for band in bands], dtype=float)
    slope, intercept = line_fit(bands, periods)
    every = np.arange(32)
    out = np.interp(every, bands, periods)
    outside = (every < bands[0]) | (every > bands[-1])
    out[outside] = intercept + slope * every[outside]
    if np.any(out <= 0) or np.any(np.diff(out) >= 0):
        raise ModelError("the periods do not fall through the bands to a positive T(31)")
    return out


def lock_bands(tops, periods):
    """The band in which the loop locks at each period: the first whose T(c, 31) is at or below it."""
    tops = np.asarray(tops, dtype=float)
    if tops.shape != (32,) or np.any(np.diff(tops) >= 0):
        raise ModelError("the band tops must fall through 32 bands")
    locks = {}
    for period in periods:
        below = np.nonzero(tops <= period)[0]
        if below.size == 0:
            raise ModelError(f"no band reaches {period * 1e12:.1f} ps")
        locks[period] = int(below[0])
    return locks


def fine_weights(periods):
    """Weights in LSB (a 31st of the band's fine range) of the five fine bits, each from the code that sets it
    alone, and how far the five steps together fall short of the whole range, in s."""
    missing = [code for code in WEIGHT_CODES if code not in periods]
    if missing:
        raise ModelError(f"the fine weights need the periods at codes {missing}")
    bottom, top = periods[0], periods[31]
    if bottom <= top:
        raise ModelError("the fine range is not positive")
    lsb = (bottom - top) / 31
    steps = [bottom - periods[1 << bit] for bit in range(5)]
    for bit, step in enumerate(steps):
        if step <= 0:
            raise ModelError(f"fine bit {bit} does not shorten the period")
    return [step / lsb for step in steps], (bottom - top) - sum(steps)


def table_plan(bands, weight_band, bound, decks):
    """Codes of the table decks as (code, bound, periods): both ends of each band, and the weight codes in the
    weight band. Bands are shared out by their length and run in rising order, each starting on the fine code that
    the band before it ended on."""
    groups = {band: [(band, 0), (band, 31)] for band in bands}
    groups[weight_band] = [(weight_band, fine) for fine in WEIGHT_CODES]
    count = {band: WEIGHT_PERIODS if band == weight_band else 1 for band in groups}
    cost = {band: sum((count[band] + 0.6) * bound(code) for code in codes) for band, codes in groups.items()}
    shares = [[] for _ in range(max(1, decks))]
    for band in sorted(groups, key=lambda band: -cost[band]):
        min(shares, key=lambda share: sum(cost[b] for b in share)).append(band)
    plans = []
    for share in shares:
        plan, fine = [], 0
        for band in sorted(share):
            codes = groups[band] if groups[band][0][1] == fine else groups[band][::-1]
            plan += [(code, bound(code), count[band]) for code in codes]
            fine = codes[-1][1]
        if plan:
            plans.append(plan)
    return plans


def window_periods(rises, begins, windows):
    """The last whole period inside each code window (the code changes at each begin)."""
    out = []
    for begin, window in zip(begins, windows):
        inside = rises[(rises > begin + 0.15 * window) & (rises <= begin + window)]
        if inside.size < 2:
            raise ModelError(f"the window at {begin * 1e9:.3f} ns holds {inside.size} edges")
        out.append(inside[-1] - inside[-2])
    return np.array(out)


def edge_slope(t, v, times, level):
    """dv/dt at each time, from the waveform points on either side."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    slopes = []
    for time in times:
        index = int(np.searchsorted(t, time))
        if index < 1 or index >= t.size:
            raise ModelError(f"no waveform around {time:g} s")
        slopes.append((v[index] - v[index - 1]) / (t[index] - t[index - 1]))
    if not slopes or min(slopes) <= 0:
        raise ModelError("an edge does not rise through the level")
    return np.array(slopes)


def ring_jitter(power, period, vdd, temp_c):
    """Thermal period jitter of the ring in s."""
    if power <= 0 or period <= 0:
        raise ModelError("ring power and period must be positive")
    characteristic = (vdd / 2 - THRESHOLD_V) / NOISE_GAMMA
    if characteristic <= 0:
        raise ModelError("the supply leaves no overdrive above the threshold")
    kt = BOLTZMANN * (temp_c + 273.15)
    return float(np.sqrt(RING_NOISE_FACTOR * kt / power * vdd / characteristic * period))


def sampling_noise(slope, capacitance, temp_c):
    """kT/C noise of the sampled net over its slope, in s."""
    if slope <= 0 or capacitance <= 0:
        raise ModelError("slope and capacitance must be positive")
    return float(np.sqrt(BOLTZMANN * (temp_c + 273.15) / capacitance) / slope)


def release_window(leads, lost, period):
    """Bracket of the divider's release time from trials whose first clock edge came lead after the release
    and lost that many edges: an edge is lost when it comes sooner than the release time. A trial that counted
    fewer edges than its ratio raced its first edge against the release, so that edge must lie in the bracket
    of the other trials."""
    low, high, races = 0.0, np.inf, []
    for lead, count in zip(leads, lost):
        if count < 0:
            races.append((lead, -count))
        elif count == 0:
            high = min(high, lead)
        else:
            low = max(low, lead + (count - 1) * period)
            high = min(high, lead + count * period)
    if not low < high:
        raise ModelError(f"the trials disagree on the release time: ({low * 1e12:.1f}, {high * 1e12:.1f}) ps")
    for lead, count in races:
        if not low <= lead <= high:
            raise ModelError(f"a trial whose first edge came {lead * 1e12:.1f} ps after the release counted {count} "
                             f"edges more than its ratio, outside the release bracket")
    return low, high


def sdc_logic_delays(text):
    """Latest settling of the loop's outputs after the rising edge of ref (every output but the code bus)
    and after its falling edge (the code bus), in ps, from the flow's constraints: the capture edge less
    the maximum output delay and the setup uncertainty."""
    variables = dict(re.findall(r"^set\s+(\w+)\s+(\S+)\s*$", text, re.M))

    def number(token, what):
        token = variables.get(token[1:]) if token.startswith("$") else token
        try:
            return float(token)
        except (TypeError, ValueError):
            raise ModelError(f"{what} is not a number in the constraints") from None

    def single(pattern, what):
        found = re.findall(pattern, text, re.M)
        if len(found) != 1:
            raise ModelError(f"the constraints give {what} {len(found)} times")
        return found[0]

    period = number(single(r"^create_clock -name ref_clk -period (\S+) \[get_ports ref_clk\]\s*$",
                           "ref_clk's period"), "ref_clk's period")
    uncertainty = number(single(r"^set_clock_uncertainty -setup (\S+) \[all_clocks\]\s*$",
                                "the setup uncertainty"), "the setup uncertainty")
    rise = period - uncertainty - number(single(
        r"^set_output_delay -clock ref_clk -max (\S+) \[get_ports \$edge_outputs\]\s*$",
        "a maximum output delay on the rising-edge outputs"), "an output delay")
    fall = period - uncertainty - number(single(
        r"^set_output_delay -clock ref_clk -clock_fall -max (\S+) \[get_ports \$code_outputs\]\s*$",
        "a maximum output delay on the code bus from the falling edge"), "an output delay")
    if rise <= 0 or fall <= 0:
        raise ModelError("the constraints leave the logic's outputs no time")
    return rise, fall


def table_period(bottom, top, weights, fine):
    """The model's period at a fine code from its band's ends and the fine bits' weights."""
    on = sum(weight for bit, weight in enumerate(weights) if fine >> bit & 1)
    return bottom - (bottom - top) * on / sum(weights)


def crossing_step(bottoms, tops, weights, replica, band):
    """x, y and Step by the calibration's rule on the model's own table at the replica's band: T(band, 31), and every
    fine code of band + 1 and of the replica from its ends (replica: (T(0), T(31))) and the fine weights."""
    main_next = [table_period(bottoms[band + 1], tops[band + 1], weights, fine) for fine in range(32)]
    replica_next = [table_period(*replica, weights, fine) for fine in range(32)]
    try:
        return calibration.crossing_step(tops[band], main_next, replica_next)
    except calibration.CalibrationError as error:
        raise ModelError(str(error)) from None


def capture_cases(bottoms, tops, step, target):
    """The sweep's two cases on the model's table: the crossing nearest the target from below in frequency at the
    calibrated Step, and the fine carry 15 to 16 in the band of lock."""
    table = {(c, 0): bottoms[c] for c in range(32)} | {(c, 31): tops[c] for c in range(32)}
    try:
        crossing = switching.crossing_near(table, target)
        band = switching.lock_band(table, target)
    except switching.SwitchError as error:
        raise ModelError(str(error)) from None
    return {"crossing": ((crossing, 31), (crossing + 1, step)), "carry": ((band, 15), (band, 16))}


def capture_starts(requests, changes, rises, falls):
    """For each request, the dco_clk edge of either kind that starts the first round on the new word: the first
    edge after the earliest change of a captured fine bit. Every captured fine bit that the word moves must change
    once between its request and the next, and before that edge."""
    requests = np.asarray(requests, dtype=float)
    if requests.size == 0 or np.any(np.diff(requests) <= 0):
        raise ModelError("the requests are missing or do not rise")
    if not changes:
        raise ModelError("no captured fine bit moves")
    edges = np.sort(np.concatenate([np.asarray(rises, dtype=float), np.asarray(falls, dtype=float)]))
    ends = np.append(requests[1:], np.inf)
    starts = []
    for request, end in zip(requests, ends):
        moved = []
        for net in changes:
            net = np.asarray(net, dtype=float)
            inside = net[(net > request) & (net < end)]
            if inside.size != 1:
                raise ModelError(f"a captured bit changed {inside.size} times after the request at "
                                 f"{request * 1e9:.3f} ns")
            moved.append(inside[0])
        later = edges[edges > min(moved)]
        if later.size == 0:
            raise ModelError(f"no dco_clk edge after the capture of the request at {request * 1e9:.3f} ns")
        if max(moved) >= later[0]:
            raise ModelError(f"a captured fine bit of the request at {request * 1e9:.3f} ns changed "
                             f"{(max(moved) - later[0]) * 1e12:.1f} ps after its round started")
        starts.append(later[0])
    return np.array(starts)


def capture_figures(requests, starts, rises, falls):
    """Latency of each request to the first whole period between rising edges on its word, in periods of the old
    word, and how far each switch's shortest period falls below the shorter whole word. Words alternate from the
    first, and a whole period lies between two round starts, the first request standing in for the first start.
    A switch's periods are those of either edge kind that end at or after its round start and begin no later
    than the first edge of both kinds on the new word."""
    requests, starts = np.asarray(requests, dtype=float), np.asarray(starts, dtype=float)
    if requests.size < 2:
        raise ModelError("two requests are needed, one each way")
    if starts.size != requests.size or np.any(starts <= requests):
        raise ModelError("each request needs a round start after it")
    kinds = []
    for edges in (rises, falls):
        edges = np.asarray(edges, dtype=float)
        if edges.ndim != 1 or edges.size < 2 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
            raise ModelError("edge times must be numbers that rise")
        kinds.append(edges)
    bounds = np.concatenate(([requests[0]], starts, [np.inf]))
    whole = [[], []]
    for k in range(bounds.size - 1):
        for edges in kinds:
            begin, end = edges[:-1], edges[1:]
            inside = (begin >= bounds[k]) & (end <= bounds[k + 1])
            whole[k % 2] += list(end[inside] - begin[inside])
    if not whole[0] or not whole[1]:
        raise ModelError("a word has no whole period between its round starts")
    words = [float(np.median(periods)) for periods in whole]

    latency, shortening = [], []
    for k, (request, start) in enumerate(zip(requests, starts)):
        old, new = words[k % 2], words[(k + 1) % 2]
        firsts = [edges[edges >= start] for edges in kinds]
        if any(first.size < 2 for first in firsts):
            raise ModelError(f"no whole period after the round start at {start * 1e9:.3f} ns")
        latency.append((firsts[0][0] - request) / old)
        last = max(first[0] for first in firsts)
        switch = np.concatenate([np.diff(edges)[(edges[1:] >= start) & (edges[:-1] <= last)] for edges in kinds])
        shortening.append(min(old, new) - float(switch.min()))
    return np.array(latency), np.array(shortening), words


def capture_latency(latencies):
    """Bracket of the latency that the model takes: a word applies from the first rising edge at least this many
    periods after its request, so each request's latency lies in [L, L + 1) periods."""
    latencies = np.asarray(latencies, dtype=float)
    if latencies.size == 0 or not np.all(np.isfinite(latencies)) or np.any(latencies <= 0):
        raise ModelError("no latency, or one that is not a positive number")
    low, high = float(latencies.max()) - 1, float(latencies.min())
    if not low < high:
        raise ModelError(f"the latencies span a period or more: {latencies.min():.3f} to {latencies.max():.3f}")
    return low, high


def capture_plan(cases, periods, bound):
    """Requests of one capture deck for every case: each case's first CAPTURE_REQUESTS requests of the sweep, then one
    request to the next case's first word a spacing later, which is given one period more to settle. The cases run
    in rising order of their first word, so that no case starts by putting cells back into the ring. Returns the
    plan and each case's first request's index in it."""
    order = sorted(cases, key=lambda case: cases[case][0])
    plan, firsts = [], {}
    time = HOLD_START + switching.LEAD_PERIODS * periods[order[0]]
    for case in order:
        first, second = cases[case]
        if plan:
            last, before = plan[-1][1], periods[order[order.index(case) - 1]]
            move = plan[-1][0] + switching.SPACING_PERIODS * before
            plan += switching.events(last, first, before, bound, move)[:1]
            time = move + (switching.SPACING_PERIODS + 1) * max(before, periods[case])
        firsts[case] = len(plan)
        try:
            plan += switching.events(first, second, periods[case], bound, time)[:CAPTURE_REQUESTS]
        except switching.SwitchError as error:
            raise ModelError(f"{case}: {error}") from None
    return plan, firsts


def capture_run(ctx, cases, periods, bound):
    """One run of dco_capture with dco through every case's requests; for each case its latencies, shortenings and
    words, from its own requests, captured fine bits and the edges up to the round start of the next case's word."""
    plan, firsts = capture_plan(cases, periods, bound)
    order = sorted(firsts, key=firsts.get)
    last = order[-1]
    stop = plan[-1][0] + (switching.SPACING_PERIODS + 2) * periods[last]
    probes = ["v(dco_clk)", "v(code_load)"] + [f"v(cap_fine_b{i})" for i in range(5)]
    # klu stopped the crossing's deck on a time step too small at ss with passives at 0.8, where the sparse
    # solver runs
    body = switching.sweep_deck(cases[order[0]][0], plan, stop, "capture.txt", probes) + "\n.options sparse"
    spice.run(ctx, "capture", body)
    time, columns = spice.read_wrdata(ctx.dir / "capture" / "capture.txt", len(probes))
    level = ctx.vdd / 2

    def both(values):
        return measure.transitions(time, values, level)

    rises = measure.crossings(time, columns[0], level, "rise")
    falls = measure.crossings(time, columns[0], level, "fall")
    requests = both(columns[1])
    if requests.size != len(plan):
        raise ModelError(f"capture: code_load toggled {requests.size} times, not {len(plan)}")
    bits = [both(values) for values in columns[2:]]

    def moved(before, after, begin, end):
        changed = switching.changed(before, after)
        return [edges[(edges > begin) & (edges < end)] for bit, edges in enumerate(bits) if f"fine{bit}" in changed]

    out = {}
    for case in order:
        first, second = cases[case]
        begin = firsts[case]
        mine = requests[begin:begin + CAPTURE_REQUESTS]
        end, cut = np.inf, np.inf
        if case != last:
            # the move to the next case's word ends this case at the round that starts on it
            end = requests[begin + CAPTURE_REQUESTS]
            following = requests[begin + CAPTURE_REQUESTS + 1]
            cut = capture_starts([end], moved(plan[begin + CAPTURE_REQUESTS - 1][1],
                                              plan[begin + CAPTURE_REQUESTS][1], end, following), rises, falls)[0]
        starts = capture_starts(mine, moved(first, second, mine[0], end), rises, falls)
        out[case] = capture_figures(mine, starts, rises[rises <= cut], falls[falls <= cut])
    return out


def dco_deck(codes, windows, ratio):
    """The dco with its loop loads, divider and oscillator released in the logic's order, stepped through codes."""
    schedule = {name: [] for name in COARSE + FINE}
    time = ENABLE
    for code, window in zip(codes, windows):
        for name, high in bits(*code).items():
            schedule[name].append((ENABLE - 100e-12 if time == ENABLE else time, high))
        time += window
    lines = [".options method=trap", "vsup vdd 0 {vdd}", "vring vdd_ring 0 {vdd}"]
    for name in COARSE + FINE:
        lines.append(driver(name, name, level_points([(0.0, schedule[name][0][1])] + schedule[name])))
    lines.append(driver("dco_en", "dco_en", level_points([(0.0, False), (ENABLE, True)])))
    lines.append(driver("div_rst", "div_rst", level_points([(0.0, True), (RELEASE, False)])))
    lines += [driver(f"nsel{i}", f"nsel{i}", level_points([(0.0, bool(ratio >> i & 1))])) for i in range(5)]
    lines += static_dco(supply="vdd_ring")
    lines += ["cdco_clk dco_clk 0 {1f*cscale*wscale}",
              "xmmd dco_clk " + " ".join(f"nsel{i}" for i in range(5)) + " div_rst fb vdd 0 mmd",
              "cfb fb 0 {0.5f*cscale*wscale}",
              "xspine dco_clk out_en leaf0 leaf1 leaf2 leaf3 vdd 0 spine",
              driver("out_en", "out_en", level_points([(0.0, False)]))]
    lines += [f"cleaf{i} leaf{i} 0 {{10f*cscale*wscale}}" for i in range(4)]
    lines.append(f".tran {CEILING:g} {time:.6g}")
    lines.append(".control\nrun\nwrdata ring.txt v(dco_en) v(div_rst) v(dco_clk) v(fb) i(vring)\n.endc")
    return "\n".join(lines), time


def dco_run(ctx, codes, stretch=1.0):
    guess = [estimate_period(band, fine, ctx.corner, stretch) for band, fine in codes]
    windows = [WINDOW_PERIODS * period for period in guess]
    body, _ = dco_deck(codes, windows, DCO_RATIO)
    spice.run(ctx, "ring", body)
    t, (enable, reset, clock, fb, current) = spice.read_wrdata(ctx.dir / "ring" / "ring.txt", 5)
    half = ctx.vdd / 2
    enabled = measure.crossings(t, enable, half, "rise")
    released = measure.crossings(t, reset, half, "fall")
    if enabled.size != 1 or released.size != 1:
        raise ModelError("dco_en or div_rst did not switch once")
    rises = measure.crossings(t, clock, half, "rise")
    if rises.size == 0:
        raise ModelError("the dco gave no edge")
    begins = ENABLE + np.concatenate(([0.0], np.cumsum(windows)[:-1]))
    periods = window_periods(rises, begins, windows)
    powers = []
    for begin, window in zip(begins, windows):
        inside = rises[(rises > begin + 0.15 * window) & (rises <= begin + window)]
        powers.append(measure.supply_power(t, current, ctx.vdd, inside[-3] if inside.size > 2 else inside[-2],
                                           inside[-1]))

    fb_rises = measure.crossings(t, fb, half, "rise")
    start, counts, delays = mode_div.divider_counts(rises, fb_rises, released[0])
    if np.any(counts != DCO_RATIO):
        raise ModelError(f"the divider counted {list(counts)} at N = {DCO_RATIO}")
    slope = edge_slope(t, fb, fb_rises, half)
    return {"periods": periods, "powers": np.array(powers), "start": rises[0] - enabled[0],
            "start_extra": start - DCO_RATIO, "divider_delay": float(np.mean(delays)), "fb_slope": float(np.min(slope))}


def table_run(ctx, name, plan, step=CEILING):
    """Periods of the dco with its loads cut at their next stage, each code of the plan held for its settling time
    and its periods + 0.6 bounds."""
    codes = [code for code, _, _ in plan]
    settles = [HOLD_SETTLE] + [FINE_SETTLE if after[1] != before[1] else HOLD_SETTLE
                               for before, after in zip(codes, codes[1:])]
    windows = [settle + (count + 0.6) * bound for settle, (_, bound, count) in zip(settles, plan)]
    # the first code follows enable, whose first period runs long
    windows[0] += plan[0][1]
    body, _ = dcorun.stepped_deck(codes, windows, HOLD_START, "clock.txt", light=True, step=step)
    # klu found no operating point of a table deck at ss and -40 C, where the sparse solver converges
    body += "\n.options sparse"
    spice.run(ctx, name, body)
    time, (clock,) = spice.read_wrdata(ctx.dir / name / "clock.txt", 1)
    rises = measure.crossings(time, clock, ctx.vdd / 2, "rise")
    falls = measure.crossings(time, clock, ctx.vdd / 2, "fall")
    out, begin = {}, HOLD_START
    for settle, window, (code, _, count) in zip(settles, windows, plan):
        out[code] = measure.mean_period(rises, falls, begin + settle, begin + window, count)
        begin += window
    return out


def replica_run(ctx, band, stretch=1.0):
    """T_rep(K+1, 31) and T_rep(K+1, 0), and the replica's start after rep_en; div16 held in reset as its load."""
    fines = (31, 0)
    windows = [WINDOW_PERIODS * estimate_period(band, fine, ctx.corner, stretch) for fine in fines]
    lines = [".options method=trap", "vsup vdd 0 {vdd}"]
    for i, name in enumerate(REPLICA_FINE):
        points = [(0.0, bool(fines[0] >> i & 1)), (ENABLE + windows[0], bool(fines[1] >> i & 1))]
        lines.append(driver(name, name, level_points(points)))
    lines.append(driver("rep_en", "rep_en", level_points([(0.0, False), (ENABLE, True)])))
    lines.append(driver("div_rst", "div_rst", level_points([(0.0, True)])))
    lines += ["xrep rep_en " + " ".join(REPLICA_FINE) + " clock vdd 0 dco_replica",
              "xdiv clock div_rst rep_div vdd 0 div16", "crep_div rep_div 0 {0.5f*cscale*wscale}",
              f".tran {CEILING:g} {ENABLE + sum(windows):.6g}",
              ".control\nrun\nwrdata replica.txt v(rep_en) v(clock)\n.endc"]
    spice.run(ctx, "replica", "\n".join(lines))
    t, (enable, clock) = spice.read_wrdata(ctx.dir / "replica" / "replica.txt", 2)
    half = ctx.vdd / 2
    enabled = measure.crossings(t, enable, half, "rise")
    rises = measure.crossings(t, clock, half, "rise")
    if enabled.size != 1 or rises.size == 0:
        raise ModelError("the replica did not start once")
    begins = ENABLE + np.array([0.0, windows[0]])
    top, bottom = window_periods(rises, begins, windows)
    return {"f31": top, "f00": bottom, "start": rises[0] - enabled[0]}


def divider_deck(ctx, period, leads):
    """mmd alone from a kit inverter pair, with trials that release div_rst and then start the clock."""
    vdd = ctx.vdd
    clock, reset, ratio = [(0.0, 0.0)], [(0.0, True)], [(0.0, 16)]
    time, releases, firsts = 100e-12, [], []
    for lead, edges, n in zip(leads, TRIAL_EDGES, TRIAL_RATIOS):
        ratio.append((time - 60e-12, n))
        reset.append((time, False))
        releases.append(time)
        first = time + lead
        firsts.append(first)
        for k in range(edges):
            rise = first + k * period
            clock += [(rise - mode_div.EDGE / 2, 0.0), (rise + mode_div.EDGE / 2, vdd),
                      (rise + period / 2 - mode_div.EDGE / 2, vdd), (rise + period / 2 + mode_div.EDGE / 2, 0.0)]
        time = first + edges * period + TRIAL_GAP / 2
        reset.append((time, True))
        time += TRIAL_GAP / 2
    pwl = " ".join(f"{when:.6e} {value:.4g}" for when, value in clock)
    lines = [f"vsrc vdd_src 0 {vdd}", f"vdut vdd_dut 0 {vdd}", f"vclk clk_in 0 pwl({pwl})",
             mode_div.clock_chain("clk", "clk_in", "dco_clk"),
             driver("div_rst", "div_rst", level_points(reset))]
    for bit in range(5):
        lines.append(driver(f"n_sel{bit}", f"n_sel{bit}", level_points([(when, bool(n >> bit & 1)) for when, n in ratio])))
    lines += ["xdut dco_clk " + " ".join(NSEL) + " div_rst fb vdd_dut 0 mmd", mode_div.fb_load("fbload", "fb"),
              ".options method=trap rshunt=1e10", ".control",
              f"tran {DIVIDER_STEP:.3g} {time:.6e} 0 {DIVIDER_STEP:.3g}", "wrdata waves.txt v(dco_clk) v(fb) v(div_rst)",
              ".endc"]
    return "\n".join(lines), releases, firsts


def divider_trials(t, clock, fb, reset, level, releases, period):
    """Per trial: edges lost at the start, whole fb periods' counts, fb's high time in clock edges and the delay.
    Each trial runs from the release of div_rst to the next."""
    clock_rises = measure.crossings(t, clock, level, "rise")
    fb_rises = measure.crossings(t, fb, level, "rise")
    fb_falls = measure.crossings(t, fb, level, "fall")
    released = measure.crossings(t, reset, level, "fall")
    held = measure.crossings(t, reset, level, "rise")
    if released.size != len(releases) or held.size != len(releases):
        raise ModelError(f"div_rst fell {released.size} and rose {held.size} times, not {len(releases)}")
    # fb can rise as div_rst holds the divider, so a trial ends where div_rst rises
    ends = held
    out = []
    for begin, end, ratio in zip(released, ends, TRIAL_RATIOS):
        # the trial's clock edges end before div_rst rises again, so a fall after the last edge is the reset's
        clocks = clock_rises[(clock_rises > begin) & (clock_rises < end)]
        rises = fb_rises[(fb_rises > begin) & (fb_rises < end)]
        if clocks.size < ratio or rises.size == 0:
            raise ModelError(f"the trial released at {begin * 1e9:.3f} ns gave no fb edge")
        start, counts, delays = mode_div.divider_counts(clocks, rises, begin)
        index, delay = mode_div.causing_edges(clocks, rises)
        falls = fb_falls[fb_falls > rises[0]]
        high = None
        if falls.size and falls[0] < clocks[-1]:
            # half a clock period of slack, because fb's fall can come a little sooner after its edge than its rise
            half = np.median(np.diff(clocks)) / 2
            high = measure.edges_between(clocks, rises[0] - delay + half, falls[0] - delay + half)
        out.append({"lost": start - ratio, "lead": clocks[0] - begin, "counts": [int(c) for c in counts],
                    "high": high, "delay": float(delays[0]), "reset_high": bool(np.interp(begin, t, fb) > level)})
    return out


def divider_run(ctx, top_period, start, delay):
    """Divider trials on a clock faster than the DCO's top: the limit proved there, the high times at N = 8
    and 16, and the window after the release of div_rst in which an edge is lost."""
    # a clock a fifth faster than the DCO's top, so that every count proves the divider at the top frequency
    period = 0.8 * top_period
    if period < 1.2 * delay:
        raise ModelError(f"a {period * 1e12:.1f} ps clock is too close to the divider's {delay * 1e12:.1f} ps delay "
                         "to tell which edge gave fb")
    leads = [EARLY_LEAD, EARLY_LEAD] + [max(0.0, start + offset) for offset in START_OFFSETS]
    body, releases, _ = divider_deck(ctx, period, leads)
    spice.run(ctx, "divider", body)
    t, (clock, fb, reset) = spice.read_wrdata(ctx.dir / "divider" / "waves.txt", 3)
    trials = divider_trials(t, clock, fb, reset, ctx.vdd / 2, releases, period)
    sixteen, eight = trials[0], trials[1]
    if sixteen["high"] is None or eight["high"] is None or eight["counts"] != [8]:
        raise ModelError(f"the divider's first trials counted {sixteen['counts']} and {eight['counts']} with high "
                         f"times of {sixteen['high']} and {eight['high']}")
    if sixteen["lost"] or eight["lost"]:
        raise ModelError(f"the divider released {EARLY_LEAD * 1e12:.0f} ps before its clock lost an edge")
    low, high = release_window([trial["lead"] for trial in trials[1:]], [trial["lost"] for trial in trials[1:]],
                               period)
    levels = {trial["reset_high"] for trial in trials}
    if len(levels) != 1:
        raise ModelError("fb's level under div_rst differs between trials")
    return {"period": period, "fmax_ghz": 1e-9 / period, "high_16": sixteen["high"], "high": eight["high"],
            "reset_high": levels.pop(),
            "release": (low, high), "lost": [trial["lost"] for trial in trials],
            "leads": [trial["lead"] for trial in trials]}


def delay_run(ctx):
    """refrx and detector delays in normal mode, decisions alternating, a short cycle."""
    vdd = ctx.vdd
    clocks = [mode_pd.CLOCK_START + k * DELAY_CYCLE for k in range(DELAY_CYCLES + 1)]
    data = [c + (-40e-12 if k % 2 == 0 else 40e-12) for k, c in enumerate(clocks)]
    stop = clocks[-1] + DELAY_CYCLE
    body = "\n".join([mode_pd.stimulus("normal", clocks, data, DELAY_CYCLE / 2, vdd), mode_pd.LOADS,
                      ".options method=trap", ".control", f"tran 0.5p {stop:.6e} 0 1p",
                      "wrdata wave.txt v(ref_in) v(ref) v(early) v(early_b)", ".endc"])
    spice.run(ctx, "delay", body)
    t, (ref_in, ref, early, early_b) = spice.read_wrdata(ctx.dir / "delay" / "wave.txt", 4)
    return detector_delays(t, ref_in, ref, early, early_b, vdd, len(clocks), DELAY_CYCLE)


def detector_delays(t, ref_in, ref, early, early_b, vdd, count, cycle):
    """Slower edge of refrx, and the detector's clock-to-output, over cycles 1.. whose decisions alternate
    from late at cycle 1; each decision is read half a cycle after its clock."""
    level = vdd / 2
    edges = {name: measure.crossings(t, wave, level, edge) for name, wave, edge in
             (("in_rise", ref_in, "rise"), ("in_fall", ref_in, "fall"), ("out_rise", ref, "rise"), ("out_fall", ref, "fall"))}
    for name, found in edges.items():
        if found.size != count:
            raise ModelError(f"{found.size} {name} edges, expected {count}")
    refrx = max(np.max(edges["out_rise"] - edges["in_rise"]), np.max(edges["out_fall"] - edges["in_fall"]))
    delays = []
    for k in range(1, count):
        want = 1 if k % 2 == 0 else 0
        got = mode_pd.decision(t, early, early_b, edges["out_rise"][k] + cycle / 2, vdd)
        if got != want:
            raise ModelError(f"cycle {k} decided {got}, expected {want}")
        settle = measure.crossings(t, early if want else early_b, level, "rise")
        after = settle[(settle > edges["out_rise"][k]) & (settle < edges["out_rise"][k] + cycle / 2)]
        if after.size != 1:
            raise ModelError(f"cycle {k} has {after.size} output edges")
        delays.append(after[0] - edges["out_rise"][k])
    return {"refrx": float(refrx), "pd": float(max(delays))}


def offset_run(ctx, mode):
    offset, _, _ = mode_pd.Detector(ctx, mode).offset(-OFFSET_SPAN, OFFSET_SPAN, first=8, points=4,
                                                      resolution=OFFSET_RESOLUTION, reach=mode_pd.SPAN)
    return offset


def parameter_text(values):
    return "".join(f"{name} = {value:.6g}\n" if isinstance(value, float) else f"{name} = {value}\n"
                   for name, value in values.items())


RELOCK_FIGURES = ("relock_ns", "relock_fastest_ns", "relock_start_states", "relock_lost_start_edges",
                  "ungated_min_period_ps", "switching_min_period_ps", "crossing_min_period_ps", "min_period_ps",
                  "cal_write_relock_ns", "cal_write_fastest_ns", "cal_write_min_period_ps",
                  "cal_write_calibration_ns")
RELOCK_COUNTS = ("relock_runs", "relock_failures", "cal_write_runs", "cal_write_failures")


def model_figures(text, names=RELOCK_FIGURES, counts=RELOCK_COUNTS):
    """The named figures, each printed once as a number, and the counts as whole numbers; the relock runs
    must include writes of N during a requested calibration."""
    found = {}
    for name in names + counts:
        values = re.findall(rf"(?m)^{name} = (\S+)\s*$", text)
        if len(values) != 1:
            raise ModelError(f"the model printed {len(values)} lines '{name} = ...'")
        try:
            found[name] = float(values[0])
        except ValueError:
            raise ModelError(f"{name} is not a number: {values[0]}") from None
        if name in counts and (found[name] < 0 or found[name] != int(found[name])):
            raise ModelError(f"{name} is not a count: {values[0]}")
    if "cal_write_runs" in found:
        if found["cal_write_runs"] == 0:
            raise ModelError("the relock runs hold no write of N during a calibration")
        if found["cal_write_runs"] > found.get("relock_runs", found["cal_write_runs"]):
            raise ModelError("more calibration writes than relock runs")
    return found


def seed_steps(text, seeds):
    """Step of each seed from 1 to seeds as the model printed it, and the seeds whose calibration failed."""
    steps, failed = {}, []
    for seed in range(1, seeds + 1):
        values = re.findall(rf"(?m)^step_seed_{seed:02d} = (\S+)\s*$", text)
        if len(values) != 1:
            raise ModelError(f"the model printed {len(values)} Steps for seed {seed}")
        if values[0] == "failed":
            failed.append(seed)
            continue
        try:
            step = float(values[0])
        except ValueError:
            raise ModelError(f"the Step of seed {seed} is not a number: {values[0]}") from None
        if step != int(step) or not 0 <= step <= 31:
            raise ModelError(f"the Step of seed {seed} is not a fine code: {values[0]}")
        steps[seed] = int(step)
    return steps, failed


def step_spread(steps):
    """Seeds at each Step as 'step:count' in rising order of Step, and the largest Step less the smallest."""
    if not steps:
        raise ModelError("no seed calibrated")
    values = list(steps.values())
    counts = " ".join(f"{step}:{values.count(step)}" for step in sorted(set(values)))
    return counts, max(values) - min(values)


def quiet_calibration(ctx, values):
    """x, y and Step of the model's own calibration in a cold start with no noise; None where the loop did not lock
    or the calibration failed."""
    path = ctx.dir / "model_params_quiet.txt"
    path.write_text(parameter_text(values | {name: 0.0 for name in NOISE_PARAMETERS}))
    text = run_model(ctx, ["cold", str(path)], "model_quiet.log", accept_failure=True)
    if not re.search(r"(?m)^cal_step = ", text):
        return None
    found = model_figures(text, ("cal_x", "cal_y", "cal_step"), ("cal_failed",))
    if found["cal_failed"]:
        return None
    return tuple(int(found[name]) for name in ("cal_x", "cal_y", "cal_step"))


def run_model(ctx, arguments, log, accept_failure=False):
    if not MODEL.is_file():
        raise ModelError(f"{MODEL} is missing: run make first")
    done = subprocess.run([str(MODEL)] + arguments, capture_output=True, text=True)
    (ctx.dir / log).write_text(done.stdout + done.stderr)
    # exit 2 is a loop that did not lock, a result; anything else is a fault
    if done.returncode != 0 and not (accept_failure and done.returncode == 2):
        raise ModelError(f"the model exited with {done.returncode}: {done.stderr[-300:]}")
    return done.stdout


def run(ctx):
    replica = calibration.replica_band()
    periods = [REF_PERIOD / ratio for ratio in RATIOS]
    stretch = dcorun.case_stretch(ctx)
    # the band only steps up: cells inserted into a running ring can leave several edges in it
    ring_codes = [(lock_band(periods[0], ctx.corner, stretch), 31), (replica, 31), (replica + 1, 31),
                  (replica + 1, 0)]
    if ring_codes[0][0] >= replica:
        raise ModelError(f"the lock band of N = 8 ({ring_codes[0][0]}) is not below the calibration bands")

    logic_rise, logic_fall = sdc_logic_delays(SDC.read_text())

    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, ctx.workers)) as pool:
        ring = pool.submit(dco_run, ctx, ring_codes, stretch)
        side = [pool.submit(replica_run, ctx, replica + 1, stretch), pool.submit(delay_run, ctx),
                pool.submit(offset_run, ctx, "normal"), pool.submit(offset_run, ctx, "cal")]
        ring = ring.result()
        ring_periods = dict(zip(ring_codes, ring["periods"]))
        top_period = ring_periods[(replica + 1, 31)]
        divider = pool.submit(divider_run, ctx, top_period, ring["start"], ring["divider_delay"])

        # the lock bands from the line through the ring deck's tops, and their table decks
        slope, intercept = line_fit([band for band, _ in ring_codes[:3]], [ring_periods[code] for code in ring_codes[:3]])
        guess = intercept + slope * np.arange(32)
        fine_range = ring_periods[(replica + 1, 0)] - top_period
        locks = lock_bands(guess, periods)
        weight_band = locks[periods[-1]]

        def bound(code):
            return TABLE_BOUND * (guess[code[0]] + fine_range * (31 - code[1]) / 31)

        plans = table_plan(sorted(set(locks.values())), weight_band, bound, ctx.workers)
        tables = [pool.submit(table_run, ctx, f"table_{k}", plan) for k, plan in enumerate(plans)]
        simulated = {}
        for job in tables:
            simulated |= job.result()

        tops = {band: period for (band, fine), period in ring_periods.items() if fine == 31}
        bottoms = {band: period for (band, fine), period in ring_periods.items() if fine == 0}
        tops |= {band: period for (band, fine), period in simulated.items() if fine == 31}
        bottoms |= {band: period for (band, fine), period in simulated.items() if fine == 0}
        tops, bottoms = band_ends(tops), band_ends(bottoms)
        weights, superposition = fine_weights({fine: simulated[(weight_band, fine)] for fine in WEIGHT_CODES})

        # the capture's timing at the sweep's two cases, with the bits spread over the bus bound, at the Step that
        # calibration finds on this table
        replica_figures = side[0].result()
        x, y, step = crossing_step(bottoms, tops, weights, (replica_figures["f00"], replica_figures["f31"]), replica)
        cases = capture_cases(bottoms, tops, step, REF_PERIOD / 16)
        word_periods = {case: table_period(bottoms[first[0]], tops[first[0]], weights, first[1])
                        for case, (first, _) in cases.items()}
        capture = pool.submit(capture_run, ctx, cases, word_periods, logic_fall * 1e-12)
        delays, normal, cal = (job.result() for job in side[1:])
        divider = divider.result()
        capture = capture.result()

    latency = capture_latency(np.concatenate([capture[case][0] for case in cases]))
    shortening = {case: float(capture[case][1].max()) for case in cases}
    # an edge inside the bracket may go either way, so the model loses it
    release = divider["release"][1]
    if divider["release"][1] >= ENABLE - RELEASE + ring["start"]:
        raise ModelError("the ring deck releases the divider too close to the oscillator to count as the logic's order")
    jitter = max(ring_jitter(power, period, ctx.vdd, ctx.temp) for power, period in zip(ring["powers"], ring["periods"]))
    noise = sampling_noise(ring["fb_slope"], FB_WIRE * ctx.params.get("cscale", 1.0) * ctx.params.get("wscale", 1.0),
                           ctx.temp)

    values = {"ref_period_ps": REF_PERIOD * 1e12, "refrx_delay_ps": delays["refrx"] * 1e12, "ref_jitter_ps": 0.0}
    for c in range(32):
        values[f"dco_c{c:02d}_f00_ps"] = float(bottoms[c] * 1e12)
        values[f"dco_c{c:02d}_f31_ps"] = float(tops[c] * 1e12)
    for bit, weight in enumerate(weights):
        values[f"fine_weight{bit}"] = float(weight)
    values |= {"dco_start_ps": ring["start"] * 1e12, "dco_jitter_ps": jitter * 1e12, "replica_band": replica,
               "replica_f00_ps": replica_figures["f00"] * 1e12, "replica_f31_ps": replica_figures["f31"] * 1e12,
               "replica_start_ps": replica_figures["start"] * 1e12}
    # div16 is mmd's cells at a ratio of 16, so it takes the figures of mmd at 16. The limit is the clock at which
    # the divider trials counted, a fifth faster than T(31, 31), so the model loses no edge that the dco can give.
    for name in ("mmd", "div16"):
        values |= {f"{name}_delay_ps": ring["divider_delay"] * 1e12, f"{name}_start_extra": int(ring["start_extra"]),
                   f"{name}_high_cycles": int(divider["high"] if name == "mmd" else divider["high_16"]),
                   f"{name}_high_cycles_16": int(divider["high_16"]), f"{name}_fmax_ghz": divider["fmax_ghz"],
                   f"{name}_release_ps": release * 1e12, f"{name}_reset_high": int(divider["reset_high"])}
    # the logic's delays are the latest settling that the flow's output delays allow, which the slack rows sign off
    values |= {"pd_delay_ps": delays["pd"] * 1e12, "pd_offset_normal_ps": normal * 1e12, "pd_offset_cal_ps": cal * 1e12,
               "pd_noise_ps": noise * 1e12, "logic_delay_ps": logic_rise, "logic_fall_delay_ps": logic_fall, "seed": 1}
    # the latency's upper end, at which the model takes no word sooner than the capture does
    values |= {"capture_latency_periods": latency[1], "capture_carry_shortening_ps": shortening["carry"] * 1e12,
               "capture_crossing_shortening_ps": shortening["crossing"] * 1e12}
    path = ctx.dir / "model_params.txt"
    path.write_text(parameter_text(values))

    simulated_bands = sorted({band for band, _ in simulated})
    print(f"estimate_stretch = {stretch:.3f}")
    print("ring_codes = " + " ".join(f"{band}:{fine}" for band, fine in ring_codes))
    print("ring_periods_ps = " + " ".join(f"{period * 1e12:.2f}" for period in ring["periods"]))
    print("lock_bands = " + " ".join(f"{ratio}:{locks[period]}" for ratio, period in zip(RATIOS, periods)))
    print("table_bands = " + " ".join(str(band) for band in simulated_bands))
    # a lock band that the line's pick missed runs on interpolated ends
    missed = [ratio for ratio, band in zip(RATIOS, lock_bands(tops, periods).values()) if band not in simulated_bands]
    print("lock_bands_not_simulated = " + (" ".join(str(ratio) for ratio in missed) if missed else "none"))
    print("table_f00_ps = " + " ".join(f"{simulated[(band, 0)] * 1e12:.2f}" for band in simulated_bands))
    print("table_f31_ps = " + " ".join(f"{simulated[(band, 31)] * 1e12:.2f}" for band in simulated_bands))
    print("fine_range_ps = " + " ".join(f"{(simulated[(band, 0)] - simulated[(band, 31)]) * 1e12:.3f}"
                                        for band in simulated_bands))
    print(f"coarse_step_ps = {(tops[0] - tops[31]) / 31 * 1e12:.3f}")
    print(f"weight_band = {weight_band}")
    print("weight_periods_ps = " + " ".join(f"{simulated[(weight_band, fine)] * 1e12:.3f}" for fine in WEIGHT_CODES))
    print(f"fine_weights = {' '.join(f'{w:.3f}' for w in weights)}")
    print(f"fine_superposition_ps = {superposition * 1e12:.3f}")
    print(f"top_period_ps = {top_period * 1e12:.2f}")
    print(f"dco_start_ps = {ring['start'] * 1e12:.2f}")
    print(f"divider_delay_ps = {ring['divider_delay'] * 1e12:.2f}")
    print(f"divider_start_extra = {ring['start_extra']}")
    print(f"divider_high_cycles = {divider['high']}")
    print(f"divider_high_cycles_16 = {divider['high_16']}")
    print(f"divider_fmax_ghz = {divider['fmax_ghz']:.2f}")
    print(f"divider_reset_high = {int(divider['reset_high'])}")
    print("divider_lost_edges = " + " ".join(str(n) for n in divider["lost"]))
    print("divider_leads_ps = " + " ".join(f"{lead * 1e12:.1f}" for lead in divider["leads"]))
    print(f"divider_release_ps = {divider['release'][0] * 1e12:.1f} {divider['release'][1] * 1e12:.1f}")
    # what the model does with a divider released together with its oscillator
    print(f"start_edge_lost_with_oscillator = {int(release > ring['start'])}")
    print(f"replica_periods_ps = {replica_figures['f31'] * 1e12:.2f} {replica_figures['f00'] * 1e12:.2f}")
    print(f"replica_start_ps = {replica_figures['start'] * 1e12:.2f}")
    print(f"refrx_delay_ps = {delays['refrx'] * 1e12:.2f}")
    print(f"pd_delay_ps = {delays['pd'] * 1e12:.2f}")
    print(f"pd_offset_normal_ps = {normal * 1e12:.3f}")
    print(f"pd_offset_cal_ps = {cal * 1e12:.3f}")
    print(f"ring_power_mw = {' '.join(f'{p * 1e3:.4f}' for p in ring['powers'])}")
    print(f"dco_jitter_ps = {jitter * 1e12:.4f}")
    print(f"pd_noise_ps = {noise * 1e12:.4f}")
    print(f"logic_delay_ps = {logic_rise:.1f} {logic_fall:.1f}")
    for case, (first, second) in cases.items():
        latencies, shortenings, words = capture[case]
        print(f"capture_{case}_codes = {first[0]} {first[1]} {second[0]} {second[1]}")
        print(f"capture_{case}_periods_ps = {words[0] * 1e12:.2f} {words[1] * 1e12:.2f}")
        print(f"capture_{case}_latency_periods = {' '.join(f'{value:.3f}' for value in latencies)}")
        print(f"capture_{case}_shortening_ps = {' '.join(f'{value * 1e12:.3f}' for value in shortenings)}")
    print(f"capture_latency_periods = {latency[0]:.3f} {latency[1]:.3f}")
    print(f"capture_latency_ps = {latency[1] * capture['carry'][2][0] * 1e12:.1f}")
    print(f"capture_carry_shortening_ps = {shortening['carry'] * 1e12:.3f}")
    print(f"capture_crossing_shortening_ps = {shortening['crossing'] * 1e12:.3f}")

    # the crossing deck stands for the chip only at the Step that the model's own calibration gives
    quiet = quiet_calibration(ctx, values)
    agrees = quiet is not None and quiet[2] == step
    print(f"crossing_step = {step}\ncrossing_step_passes = {x} {y}")
    print("model_quiet_step = failed" if quiet is None else f"model_quiet_step = {quiet[2]}\n"
          f"model_quiet_passes = {quiet[0]} {quiet[1]}")
    print(f"crossing_step_agrees = {int(agrees)}")

    text = run_model(ctx, ["steps", str(path), str(STEP_SEEDS)], "model_steps.log", accept_failure=True)
    steps, failed = seed_steps(text, STEP_SEEDS)
    print(f"step_seed_failures = {len(failed)}")
    # a seed whose calibration failed has no Step of its own, so the spread must not pass on the others
    if failed:
        print("step_seeds = failed\nstep_spread = failed")
    else:
        counts, spread = step_spread(steps)
        print(f"step_seeds = {counts}\nstep_spread = {spread}")

    text = run_model(ctx, ["preset", str(path), "-1", f"{PRESET_ERROR_PS:g}"], "model_preset.log", accept_failure=True)
    preset = model_figures(text, ("preset_word", "preset_band", "preset_fine", "initial_ps"), ())
    print(f"preset_word = {preset['preset_word']:.0f}")
    print(f"preset_initial_ps = {preset['initial_ps']:.1f}")
    locked = re.findall(r"(?m)^preset_lock_ns = (\S+)\s*$", text)
    print(f"preset_lock_ns = {float(locked[0]):.2f}" if len(locked) == 1 else "preset_lock_ns = failed")

    text = run_model(ctx, ["relock", str(path), str(RELOCK_PHASES)], "model_relock.log", accept_failure=True)
    counts = model_figures(text, ())
    if counts["relock_failures"] == counts["relock_runs"] or counts["cal_write_failures"] == counts["cal_write_runs"]:
        for name in RELOCK_COUNTS:
            print(f"{name} = {counts[name]:.0f}")
        print("relock_ns = failed\nmin_period_ps = failed")
        return
    figures = model_figures(text)
    for name in RELOCK_FIGURES[1:]:
        # the shortest period takes the crossing deck's shortening, which holds at the calibrated Step alone
        if name == "min_period_ps" and not agrees:
            print(f"{name} = failed")
            continue
        print(f"{name} = {figures[name]:g}")
    for name in RELOCK_COUNTS:
        print(f"{name} = {figures[name]:.0f}")
    # a relock that failed has no time, so the row must not pass on the others
    print(f"relock_ns = {figures['relock_ns']:.2f}" if figures["relock_failures"] == 0 else "relock_ns = failed")
