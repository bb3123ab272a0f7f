import concurrent.futures

import numpy as np

import measure
import spice
from dcorun import CEILING, HOLD_START, captured_dco, next_stage_loads
from drive import COARSE, FINE, bits, driver, level_points

BUS = [f"bus_{name}" for name in COARSE + FINE]

# sixteen ring phases each way: a request every 4.25 periods and 1/32 of a period more, so that the requests of
# one way step through the ring by 9/16 of a period and meet every sixteenth. The load period ends at most 4
# periods after its request, before the next request's bits move
PHASES = 16
SPACING_PERIODS = 4.25 + 1 / 32
LEAD_PERIODS = 4

# a loaded window closes up to four periods and a line delay after its request, and at 4.28 periods the next word
# was already on the bus, so the band-31 deck spaces its requests six periods apart. The logic sends at most one
# word a reference period, so no deck spaces them further
TOP_SPACING_PERIODS = 6
PRODUCT_SPACING = 4e-9
# far ends of the coarse window lines
WINDOW_ENDS = ["coarse_open_8", "coarse_open_b_8"]


class SwitchError(RuntimeError):
    pass


def interpolated(table, band, fine):
    return table[(band, 0)] + (table[(band, 31)] - table[(band, 0)]) * fine / 31


def crossing_near(table, target):
    """The crossing (c, 31) to (c + 1, Step) nearest the target period from below in frequency: the highest band c
    whose top code is still at or above the target. The loop, locked at or below the top output frequency, meets
    this crossing as it rises, and where the target lies in the crossing's gap it dithers across it."""
    found = [c for c in range(31) if table[(c, 31)] >= target]
    if not found:
        raise SwitchError(f"no band reaches {target * 1e12:.1f} ps at its top code")
    return max(found)


def lock_band(table, target):
    """The band whose middle code lies nearest the target period, as the loop sits at lock."""
    return min(range(32), key=lambda c: abs((table[(c, 0)] + table[(c, 31)]) / 2 - target))


def changed(first, second):
    a, b = bits(*first), bits(*second)
    return [name for name in COARSE + FINE if a[name] != b[name]]


def events(first, second, period, bound, start, spacing=SPACING_PERIODS):
    """Requests from first to second and back, PHASES each way, spacing periods apart. The bits that change move
    within the bus bound after their request, spread evenly over it in an order that turns with each request, so
    that every bit is sometimes the last. Returns [(request time, code, {bit: delay})]."""
    if spacing * period > PRODUCT_SPACING:
        raise SwitchError(f"requests {spacing * period * 1e9:.2f} ns apart, further than the logic's "
                          f"{PRODUCT_SPACING * 1e9:g} ns")
    moving = changed(first, second)
    if not moving:
        raise SwitchError(f"{first} and {second} are the same code")
    out = []
    for k in range(2 * PHASES):
        order = moving[k % len(moving):] + moving[:k % len(moving)]
        slots = np.linspace(0.0, bound, len(order)) if len(order) > 1 else [bound]
        out.append((start + k * spacing * period, second if k % 2 == 0 else first,
                    dict(zip(order, slots))))
    return out


def sweep_deck(first, plan, stop, record, probes=("v(dco_clk)",)):
    """dco_capture and dco with the next stage as load, enabled at the first code, then the planned requests."""
    levels = bits(*first)
    schedule = {name: [(0.0, levels[name])] for name in COARSE + FINE}
    request, toggle = [(0.0, False)], False
    for time, code, delays in plan:
        toggle = not toggle
        request.append((time, toggle))
        target = bits(*code)
        for name, delay in delays.items():
            schedule[name].append((time + delay, target[name]))
    # KLU took 11% less CPU time than the sparse solver on the dco's table deck, with the same periods
    lines = [".options method=trap klu", "vsup vdd 0 {vdd}"]
    lines += [driver(bus, bus, level_points(sorted(schedule[name]))) for name, bus in zip(COARSE + FINE, BUS)]
    lines.append(driver("code_load", "code_load", level_points(request)))
    lines.append(driver("dco_en", "dco_en", level_points([(0.0, False), (HOLD_START - 50e-12, True)])))
    lines += captured_dco(coarse=BUS[:len(COARSE)], fine=BUS[len(COARSE):])
    lines += next_stage_loads()
    # no operating point converges on the register's held nodes at ff, so the run starts from every node at zero;
    # the held blocks reach their rest state within 0.1 ns, before the oscillator starts
    lines.append(f".tran {CEILING:.3g} {stop:.6g} uic")
    lines.append(f".control\nrun\nwrdata {record} {' '.join(probes)}\n.endc")
    return "\n".join(lines)


def switching_figures(rises, falls, begin):
    """Shortest period and largest change between successive periods, over rising and over falling edges from
    begin on. Each edge kind is its own series, because the two half rounds of the ring differ."""
    shortest, largest = np.inf, 0.0
    for edges in (rises, falls):
        edges = np.asarray(edges, dtype=float)
        if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
            raise SwitchError("edge times must be numbers that rise")
        edges = edges[edges >= begin]
        if edges.size < 3:
            raise SwitchError(f"{edges.size} edges of one kind after {begin:g} s")
        periods = np.diff(edges)
        shortest = min(shortest, float(periods.min()))
        largest = max(largest, float(np.max(np.abs(np.diff(periods)))))
    return shortest, largest


def sweep(ctx, name, first, second, period, bound):
    """One continuous run of the requests between two codes; returns (shortest period, largest change)."""
    start = HOLD_START + LEAD_PERIODS * period
    plan = events(first, second, period, bound, start)
    stop = plan[-1][0] + (SPACING_PERIODS + 2) * period
    spice.run(ctx, name, sweep_deck(first, plan, stop, "clock.txt"))
    time, (clock,) = spice.read_wrdata(ctx.dir / name / "clock.txt", 1)
    rises = measure.crossings(time, clock, ctx.vdd / 2, "rise")
    falls = measure.crossings(time, clock, ctx.vdd / 2, "fall")
    # the first request's capture comes at least two periods after it, so periods from one period before it on
    # hold the old code in full
    return switching_figures(rises, falls, start - period)


def passing(opens, settles, horizon):
    """The window openings after which a bit moved within horizon."""
    return [opened for opened in np.asarray(opens, dtype=float)
            if any(opened < edge <= opened + horizon for edges in settles for edge in np.asarray(edges, dtype=float))]


def window_slack(opens, settles, deadlines, horizon):
    """For each window opening, the time from the last edge of the bits it passes (within horizon after it) to the
    first deadline edge after the opening; the smallest over the openings that passed a bit."""
    deadlines = np.asarray(deadlines, dtype=float)
    found = []
    for opened in passing(opens, settles, horizon):
        later = deadlines[deadlines > opened]
        moved = [edge for edges in settles for edge in np.asarray(edges, dtype=float)
                 if opened < edge <= opened + horizon]
        if later.size == 0:
            raise SwitchError(f"no deadline edge after the window that opened at {opened:g} s")
        found.append(later[0] - max(moved))
    if not found:
        raise SwitchError("no window passed a bit")
    return min(found)


def steady_margin(opens, closes, changes):
    """For each window opening, the time from its close (the latest of the first edge after the opening on each
    closing line: the window's far ends close last) to the first change of the bus after the opening; the smallest
    over the openings that a later change follows. A negative margin means the latch took the next word."""
    changes = np.asarray(changes, dtype=float)
    closes = [np.asarray(edges, dtype=float) for edges in closes]
    if not closes:
        raise SwitchError("no closing line")
    found = []
    for opened in np.asarray(opens, dtype=float):
        later = changes[changes > opened]
        if later.size == 0:
            continue
        shut = [edges[edges > opened] for edges in closes]
        if any(edges.size == 0 for edges in shut):
            raise SwitchError(f"the window that opened at {opened:g} s never closed")
        found.append(later[0] - max(edges[0] for edges in shut))
    if not found:
        raise SwitchError("no bus change after a window")
    return min(found)


def top_band_slack(ctx, step, table):
    """Timing slack of the capture at the crossing into band 31, where the ring leaves it least time: the fine bits
    against the next start edge after the fine window opens, coarse_t30 against the edge's arrival at the head cell
    after the coarse window opens. One request each way, with every bit settled at its request, because at band 31
    two and a half ring periods are shorter than the bus bound; the requests TOP_SPACING_PERIODS apart. Returns
    (fine slack, coarse slack, the bus's steady margin after the latest close of a window that passed a bit)."""
    first, second = (30, 31), (31, step)
    period = table[first]
    start = HOLD_START + LEAD_PERIODS * period
    plan = events(first, second, period, 0.0, start, TOP_SPACING_PERIODS)[:2]
    stop = plan[-1][0] + (TOP_SPACING_PERIODS + 2) * period
    probes = ["v(xdco.start)", "v(xdco.a_head)", "v(xcapture.fine_open)", "v(xcapture.coarse_open)", "v(cap_t30)"]
    probes += [f"v(cap_fine_b{i})" for i in range(5)]
    probes += [f"v(xcapture.{net})" for net in WINDOW_ENDS]
    spice.run(ctx, "switch_top", sweep_deck(first, plan, stop, "top.txt", probes))
    time, columns = spice.read_wrdata(ctx.dir / "switch_top" / "top.txt", len(probes))
    level = ctx.vdd / 2

    def both(values):
        return measure.transitions(time, values, level)

    start_edges, head_edges, fine_open, coarse_open, top_bit = (both(v) for v in columns[:5])
    fine_bits = [both(v) for v in columns[5:10]]
    opens = lambda edges: edges[edges > plan[0][0]]
    fine_opens = opens(measure.crossings(time, columns[2], level, "rise"))
    coarse_opens = opens(measure.crossings(time, columns[3], level, "rise"))
    # the window is shut once the fine pair and both far ends of the coarse lines are
    closes = [measure.crossings(time, columns[2], level, "fall")]
    closes += [measure.crossings(time, values, level, "rise" if net.endswith("_b") else "fall")
               for net, values in zip(WINDOW_ENDS, columns[10:])]
    passed = passing(coarse_opens, [top_bit], period) + passing(fine_opens, fine_bits, period)
    steady = steady_margin(passed, closes, [time for time, _, _ in plan])
    if steady <= 0:
        raise SwitchError(f"the bus took the next word {-steady * 1e12:.2f} ps before the window closed")
    return (window_slack(fine_opens, fine_bits, start_edges, period),
            window_slack(coarse_opens, [top_bit], head_edges, period), steady)


def cases(table, step, target):
    """The one-LSB steps that the sweep runs: across the crossing nearest the target period, and the fine carry 15
    to 16 inside the band where the loop locks."""
    crossing = crossing_near(table, target)
    band = lock_band(table, target)
    return {"crossing": ((crossing, 31), (crossing + 1, step)), "carry": ((band, 15), (band, 16))}


def run(ctx, table, step, bound, target=250e-12):
    chosen = cases(table, step, target)
    for case, (first, second) in chosen.items():
        print(f"switch_{case}_codes = {first[0]} {first[1]} {second[0]} {second[1]}")
    period = {case: interpolated(table, *first) for case, (first, _) in chosen.items()}
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, min(ctx.workers, len(chosen)))) as pool:
        futures = {case: pool.submit(sweep, ctx, f"switch_{case}", first, second, period[case], bound)
                   for case, (first, second) in chosen.items()}
        # band 31 leaves the capture least time at the slow and fast corners; tt lies between them
        top = pool.submit(top_band_slack, ctx, step, table) if ctx.corner != "tt" else None
        results = {case: future.result() for case, future in futures.items()}
        if top is not None:
            fine_slack, coarse_slack, steady = top.result()
            print(f"capture_fine_slack_band31_ps = {fine_slack * 1e12:.2f}")
            print(f"capture_coarse_slack_band31_ps = {coarse_slack * 1e12:.2f}")
            print(f"capture_bus_steady_band31_ps = {steady * 1e12:.2f}")
    for case, (shortest, largest) in results.items():
        print(f"switch_{case}_min_period_ps = {shortest * 1e12:.3f}")
        print(f"switch_{case}_step_ps = {largest * 1e12:.3f}")
    print(f"switch_min_period_ps = {min(r[0] for r in results.values()) * 1e12:.3f}")
    print(f"switch_step_ps = {max(r[1] for r in results.values()) * 1e12:.3f}")
    return results
