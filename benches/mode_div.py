import re

import numpy as np

import measure
import spice

EDGE = 10e-12
RELEASE = 0.1e-9
COUNT_STEP = 1e-12
SWEEP_STEP = 1e-12
COUNT_PERIODS = 2
SWEEP_START_HZ = 4e9
SWEEP_HZ = (6e9, 8e9, 10e9, 12e9, 14e9, 17e9, 20e9)
SWEEP_RATIOS = (8, 16)
SWEEP_TAIL = 8
FULL_SWING = 0.9


# count runs: ratio, clock frequency, clock level while stopped, stopped time after release
COUNT_RUNS = (
    (8, 2e9, "low", 4e-9),
    (12, 3e9, "high", 1e-9),
    (16, 4e9, "running", 0.0),
)


def causing_edges(clock_rises, fb_rises):
    """Index of the clock rise that causes each fb rise, and the first delay.

    The first fb rise is taken to follow its clock edge by less than one clock period; every later fb rise
    is matched to the clock rise nearest to it less that first delay."""
    clock_rises, fb_rises = np.asarray(clock_rises, float), np.asarray(fb_rises, float)
    if clock_rises.size < 2 or fb_rises.size < 1:
        raise measure.MeasureError("too few clock or fb edges")
    if np.any(np.diff(clock_rises) <= 0) or np.any(np.diff(fb_rises) <= 0):
        raise measure.MeasureError("edge times do not rise")
    first = np.searchsorted(clock_rises, fb_rises[0]) - 1
    if first < 0:
        raise measure.MeasureError("fb rises before the first clock edge")
    delay = fb_rises[0] - clock_rises[first]
    index = [int(np.argmin(np.abs(clock_rises - (time - delay)))) for time in fb_rises]
    return np.array(index), delay


def divider_counts(clock_rises, fb_rises, release):
    """Clock rises from release to the first fb rise's own edge, then clock rises per fb period, and the
    delay of each fb rise from its own clock edge."""
    clock_rises = np.asarray(clock_rises, float)
    index, _ = causing_edges(clock_rises, fb_rises)
    after = np.nonzero(clock_rises > release)[0]
    if after.size == 0 or index[0] < after[0]:
        raise measure.MeasureError("fb rises before the first clock edge after release")
    start = int(index[0] - after[0] + 1)
    delays = np.asarray(fb_rises, float) - clock_rises[index]
    return start, np.diff(index), delays


def count_errors(start, counts, ratio):
    return int(start != ratio) + int(np.count_nonzero(np.asarray(counts) != ratio))


def device_census(log, instance, clock_node):
    """Transistor count of an instance and the fins whose gate is clock_node, from a runnable listing."""
    count, fins = 0, 0
    prefix = f"n.{instance}."
    for line in log.lower().splitlines():
        words = line.split()
        if not words or not words[0].startswith(prefix):
            continue
        if len(words) < 6 or not any(re.fullmatch(r"[np]mos_\w+", word) for word in words):
            raise measure.MeasureError(f"unexpected device line: {line.strip()[:120]}")
        nfin = re.search(r"\bnfin\s*=\s*([\d.]+)", line)
        if not nfin:
            raise measure.MeasureError(f"{words[0]} has no nfin")
        count += 1
        if words[2] == clock_node:
            fins += int(round(float(nfin[1])))
    if count == 0:
        raise measure.MeasureError(f"the listing holds no transistor of {instance}")
    return count, fins


def level_cycles(t, v, level, clock_rises, start, end):
    """Fewest clock rises seen while fb is high, and while it is low, over whole fb phases in [start, end]."""
    rises = measure.crossings(t, v, level, "rise")
    falls = measure.crossings(t, v, level, "fall")
    edges = sorted([(x, 1) for x in rises if start <= x <= end] + [(x, 0) for x in falls if start <= x <= end])
    if len(edges) < 3:
        raise measure.MeasureError("fewer than two whole fb phases in the window")
    clock_rises = np.asarray(clock_rises, float)
    high, low = [], []
    for (begin, kind), (finish, _) in zip(edges[:-1], edges[1:]):
        inside = measure.edges_between(clock_rises, begin, finish)
        (high if kind else low).append(inside)
    if not high or not low:
        raise measure.MeasureError("fb has no whole high or no whole low phase")
    return min(high), min(low)


def pin_capacitance(t, current, clock_rises, vdd, window):
    """Mean charge drawn through the clock pin around each rising edge, over the supply."""
    t, current = np.asarray(t, float), np.asarray(current, float)
    charges = []
    for edge in clock_rises:
        if edge - window < t[0] or edge + window > t[-1]:
            continue
        inside = (t >= edge - window) & (t <= edge + window)
        ts = np.concatenate(([edge - window], t[inside], [edge + window]))
        charges.append(np.trapezoid(np.interp(ts, t, current), ts))
    if not charges:
        raise measure.MeasureError("no whole clock edge in the run")
    return float(np.mean(charges)) / vdd


def sweep_limit(frequencies, counts, swings, ratio, full_swing):
    """Highest step frequency up to which every fb period holds ratio clock rises at full swing.

    frequencies[k] is the clock frequency of fb period k + 1; counts and swings are per period."""
    frequencies = np.asarray(frequencies, float)
    counts, swings = np.asarray(counts), np.asarray(swings, float)
    if frequencies.size == 0 or counts.size != frequencies.size or swings.size != frequencies.size:
        raise measure.MeasureError("the sweep has no step, or its lists differ in length")
    best, limited = None, False
    for frequency, count, swing in zip(frequencies, counts, swings):
        if swing < full_swing:
            limited = True
            break
        if count != ratio:
            break
        best = frequency
    if best is None:
        raise measure.MeasureError(f"the divider miscounts at the first sweep step, {frequencies[0] / 1e9:g} GHz")
    return best, limited


def clock_pwl(periods, level, start, vdd):
    """Clock source that rises at start plus the sum of the first k periods, steady low before start.

    A clock held high instead falls at start and rises half a period later."""
    low = level != "high"
    points = [(0.0, 0.0 if low else vdd)]
    time = start
    if not low:
        points += [(time, vdd), (time + EDGE, 0.0)]
        time += periods[0] / 2
    for period in periods:
        points += [(time, 0.0), (time + EDGE, vdd), (time + period / 2, vdd), (time + period / 2 + EDGE, 0.0)]
        time += period
    text = " ".join(f"{when:.6e} {value:.4g}" for when, value in points)
    return f"pwl({text})", time


def inverter(name, out, inp, supply, nfin_n, nfin_p):
    return (f"n{name}_n {out} {inp} 0 0 nmos_lvt nfin={nfin_n} l=20n\n"
            f"n{name}_p {out} {inp} {supply} {supply} pmos_lvt nfin={nfin_p} l=20n\n")


def clock_chain(name, source, out):
    """Kit-sized inverter pair from the pulse source onto the clock wire."""
    return (inverter(f"{name}1", f"{name}_mid", source, "vdd_src", 2, 2)
            + inverter(f"{name}2", out, f"{name}_mid", "vdd_src", 4, 4)
            + f"c{name}_wire {out} 0 {{1.0f*cscale*wscale}}\n")


def fb_load(name, net):
    """The detector's two mux inputs, the logic's pin and the wire."""
    return (inverter(f"{name}mux1", f"{name}_m1", net, "vdd_src", 4, 2)
            + inverter(f"{name}mux2", f"{name}_m2", net, "vdd_src", 4, 2)
            + inverter(f"{name}pin", f"{name}_pin", net, "vdd_src", 1, 1)
            + f"c{name}_wire {net} 0 {{1.0f*cscale*wscale}}\n")


def bench(ctx, ratio, clock, release, stop, step, with_replica=False, power=False, listing=False):
    vdd = ctx.vdd
    lines = [f"vsrc vdd_src 0 {vdd}", f"vdut vdd_dut 0 {vdd}", f"vclk clk_in 0 {clock}",
             clock_chain("clk", "clk_in", "dco_clk"),
             "vpin dco_clk dco_pin 0",
             f"vrst rst_in 0 pwl(0 0 {release:.4e} 0 {release + EDGE:.4e} {vdd})",
             inverter("rst", "div_rst", "rst_in", "vdd_src", 1, 1),
             "crst div_rst 0 {0.5f*cscale*wscale}"]
    for bit in range(5):
        level = 0.0 if (ratio >> bit) & 1 else vdd
        lines += [f"vsel{bit} sel_in{bit} 0 {level}",
                  inverter(f"sel{bit}", f"n_sel{bit}", f"sel_in{bit}", "vdd_src", 1, 1),
                  f"csel{bit} n_sel{bit} 0 {{0.5f*cscale*wscale}}"]
    lines += ["xdut dco_pin n_sel0 n_sel1 n_sel2 n_sel3 n_sel4 div_rst fb vdd_dut 0 mmd", fb_load("fbload", "fb")]
    vectors = "v(dco_clk) v(fb) v(div_rst)"
    if power:
        vectors += " i(vdut) i(vpin)"
    if with_replica:
        lines += [f"vrep vdd_rep 0 {vdd}", clock_chain("rep", "clk_in", "rep_clk"),
                  "xrep rep_clk div_rst rep_div vdd_rep 0 div16", fb_load("repload", "rep_div")]
        vectors += " v(rep_clk) v(rep_div)"
    # the shunt lets the operating point converge at -40 C, where dynamic nodes float on off devices
    lines += [".options method=trap rshunt=1e10", ".control", "listing runnable" if listing else "",
              f"tran {step:.3g} {stop:.6e} 0 {step:.3g}", f"wrdata waves.txt {vectors}", ".endc"]
    return "\n".join(lines)


def count_job(ctx, ratio, frequency, level, stopped):
    period = 1 / frequency
    edges = ratio * (COUNT_PERIODS + 1) + 2
    if level == "running":
        # released a third of a period after a clock rise, with four edges in reset before it
        start, release = RELEASE, RELEASE + 4.37 * period
        clock, end = clock_pwl([period] * (edges + 4), "low", start, ctx.vdd)
    else:
        release = RELEASE
        clock, end = clock_pwl([period] * edges, level, RELEASE + EDGE + stopped, ctx.vdd)
    replica = ratio == 16
    return f"count{ratio}", bench(ctx, ratio, clock, release, end, COUNT_STEP, with_replica=replica, power=replica,
                                  listing=replica)


def sweep_job(ctx, ratio):
    periods = [1 / SWEEP_START_HZ] * ratio
    for frequency in SWEEP_HZ:
        periods += [1 / frequency] * ratio
    periods += [1 / SWEEP_HZ[-1]] * SWEEP_TAIL
    clock, end = clock_pwl(periods, "low", RELEASE + EDGE + 0.1e-9, ctx.vdd)
    return f"sweep{ratio}", bench(ctx, ratio, clock, RELEASE, end, SWEEP_STEP)


def read_run(ctx, name, columns):
    t, vectors = spice.read_wrdata(ctx.dir / name / "waves.txt", columns)
    return t, vectors


def release_time(t, rst, level):
    falls = measure.crossings(t, rst, level, "fall")
    if falls.size != 1:
        raise measure.MeasureError(f"div_rst falls {falls.size} times, not once")
    return float(falls[0])


def sweep_result(ctx, ratio, level):
    t, (clk, fb, rst) = read_run(ctx, f"sweep{ratio}", 3)
    release = release_time(t, rst, level)
    clock_rises = measure.crossings(t, clk, level, "rise")
    fb_rises = measure.crossings(t, fb, level, "rise")
    start, counts, _ = divider_counts(clock_rises, fb_rises, release)
    if start != ratio:
        raise measure.MeasureError(f"sweep at N = {ratio}: first fb rise after {start} clock edges")
    frequencies = list(SWEEP_HZ)[:len(counts)]
    after = clock_rises[clock_rises > release]
    swings = []
    for k in range(len(frequencies)):
        first, last = after[(k + 1) * ratio - 1], after[min((k + 2) * ratio - 1, after.size - 1)]
        inside = (t >= first) & (t <= last)
        swings.append((clk[inside].max() - clk[inside].min()) / ctx.vdd)
    return sweep_limit(frequencies, counts[:len(frequencies)], swings, ratio, FULL_SWING)


def run(ctx):
    level = ctx.vdd / 2
    jobs = [count_job(ctx, ratio, frequency, mode, stopped) for ratio, frequency, mode, stopped in COUNT_RUNS]
    jobs += [sweep_job(ctx, ratio) for ratio in SWEEP_RATIOS]
    logs = spice.run_many(ctx, jobs)

    errors, delays, high_min, low_min = 0, {}, [], []
    for log, (ratio, frequency, _, _) in zip(logs, COUNT_RUNS):
        replica = ratio == 16
        t, vectors = read_run(ctx, f"count{ratio}", 7 if replica else 3)
        clk, fb, rst = vectors[:3]
        release = release_time(t, rst, level)
        clock_rises = measure.crossings(t, clk, level, "rise")
        fb_rises = measure.crossings(t, fb, level, "rise")
        start, counts, delay = divider_counts(clock_rises, fb_rises, release)
        if counts.size < COUNT_PERIODS:
            raise measure.MeasureError(f"N = {ratio}: {counts.size} whole fb periods, not {COUNT_PERIODS}")
        errors += count_errors(start, counts, ratio)
        delays[ratio] = float(np.mean(delay))
        high, low = level_cycles(t, fb, level, clock_rises, fb_rises[0], t[-1])
        high_min.append(high)
        low_min.append(low)
        print(f"div_start_n{ratio}_edges = {start}")
        if replica:
            transistors, clock_fins = device_census(log, "xdut", "dco_pin")
            rep_transistors, rep_clock_fins = device_census(log, "xrep", "rep_clk")
            current, pin = vectors[3], vectors[4]
            rep_clk, rep_div = vectors[5], vectors[6]
            power = measure.supply_power(t, current, ctx.vdd, fb_rises[0], fb_rises[COUNT_PERIODS])
            capacitance = pin_capacitance(t, pin, clock_rises[clock_rises > release], ctx.vdd, 0.25 / frequency)
            rep_rises = measure.crossings(t, rep_clk, level, "rise")
            rep_start, rep_counts, rep_delay = divider_counts(rep_rises, measure.crossings(t, rep_div, level, "rise"),
                                                              release)
            errors += count_errors(rep_start, rep_counts, 16)
            print(f"div16_start_edges = {rep_start}")

    print(f"div_count_errors = {errors}")
    print(f"div_delay_ps = {delays[16] * 1e12:.2f}")
    print(f"div_delay_n8_ps = {delays[8] * 1e12:.2f}")
    print(f"div_delay_n12_ps = {delays[12] * 1e12:.2f}")
    print(f"div16_delay_ps = {np.mean(rep_delay) * 1e12:.2f}")
    print(f"div16_mismatch_ps = {(np.mean(rep_delay) - delays[16]) * 1e12:.2f}")
    print(f"div_high_min_cycles = {min(high_min)}")
    print(f"div_low_min_cycles = {min(low_min)}")
    print(f"div_power_mw = {power * 1e3:.4f}")
    print(f"div_clk_cap_ff = {capacitance * 1e15:.3f}")
    print(f"div_clk_fins = {clock_fins}")
    print(f"div_transistors = {transistors}")
    print(f"div16_clk_fins = {rep_clock_fins}")
    print(f"div16_transistors = {rep_transistors}")

    limits = []
    for ratio in SWEEP_RATIOS:
        limit, limited = sweep_result(ctx, ratio, level)
        limits.append(limit)
        print(f"div_fmax_n{ratio}_ghz = {limit / 1e9:.2f}")
        print(f"div_fmax_n{ratio}_source_limited = {int(limited)}")
    print(f"div_fmax_ghz = {min(limits) / 1e9:.2f}")
    print(f"div_sweep_top_ghz = {SWEEP_HZ[-1] / 1e9:.2f}")
