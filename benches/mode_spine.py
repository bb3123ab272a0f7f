import numpy as np

import measure
import mismatch
import spice
from mismatch import offsets

PERIOD = 250e-12
STEP = 1e-12
OPEN_AT = 1.337e-9
OPEN_CYCLES = 14
MEASURED_CYCLES = 8
TOGGLE_CYCLES = 6
TOGGLES = 16
SETTLE_CYCLES = 3.5
SEEDS = range(1, 11)


def leaf_duty(t, leaves, level, start, end):
    """Mean duty cycle in percent of each leaf over the whole cycles inside [start, end]."""
    if not leaves:
        raise measure.MeasureError("no leaf waveform")
    t = np.asarray(t, dtype=float)
    inside = (t >= start) & (t <= end)
    out = []
    for v in leaves:
        v = np.asarray(v, dtype=float)
        if v.shape != t.shape:
            raise measure.MeasureError("a leaf waveform differs in length from time")
        out.append(100.0 * float(np.mean(measure.duty(t[inside], v[inside], level))))
    return out


def duty_range(duties):
    return measure.worst(duties, "min"), measure.worst(duties, "max")


def leaf_skew(t, leaves, level, start, end, period):
    """Largest spread of rising-edge times across the leaves in any one cycle inside [start, end]."""
    if len(leaves) < 2:
        raise measure.MeasureError("skew needs two leaves or more")
    rises = [measure.crossings(t, v, level, "rise") for v in leaves]
    reference = rises[0][(rises[0] >= start) & (rises[0] <= end)]
    if reference.size < 2:
        raise measure.MeasureError("fewer than two rising edges in the window")
    offsets = [np.zeros(reference.size)]
    for times in rises[1:]:
        offset = measure.nearest_offsets(reference, times)
        if np.any(np.abs(offset) > period / 4):
            raise measure.MeasureError("a leaf has no rising edge near the reference edge")
        offsets.append(offset)
    offsets = np.array(offsets)
    return measure.worst(offsets.max(axis=0) - offsets.min(axis=0), "max")


def seed_figures(seeds, level, period):
    """Lowest and highest leaf duty in percent and largest skew over the seeds, each seed given as
    (t, leaves, start, end)."""
    lows, highs, skews = [], [], []
    for t, leaves, start, end in seeds:
        low, high = duty_range(leaf_duty(t, leaves, level, start, end))
        lows.append(low)
        highs.append(high)
        skews.append(leaf_skew(t, leaves, level, start, end, period))
    return measure.worst(lows, "min"), measure.worst(highs, "max"), measure.worst(skews, "max")


def min_pulse(t, v, vdd, start, end):
    """Shortest high or low pulse at half supply inside [start, end]. A runt that passes 20% (or 80%)
    of the supply and turns back before half supply counts as zero."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    inside = (t >= start) & (t <= end)
    t, v = t[inside], v[inside]
    mid = 0.5 * vdd
    rises, falls = measure.crossings(t, v, mid, "rise"), measure.crossings(t, v, mid, "fall")
    edges = sorted([(x, 1) for x in rises] + [(x, -1) for x in falls])
    if len(edges) < 3:
        raise measure.MeasureError("no whole pulse in the window")
    widths = [b[0] - a[0] for a, b in zip(edges[:-1], edges[1:])]
    if any(a[1] == b[1] for a, b in zip(edges[:-1], edges[1:])):
        raise measure.MeasureError("edges do not alternate")
    for level, sense in ((0.2 * vdd, 1), (0.8 * vdd, -1)):
        up = measure.crossings(t, v, level, "rise" if sense > 0 else "fall")
        down = measure.crossings(t, v, level, "fall" if sense > 0 else "rise")
        through = rises if sense > 0 else falls
        for begin in up:
            after = down[down > begin]
            if after.size and not np.any((through > begin) & (through < after[0])):
                widths.append(0.0)
    return measure.worst(widths, "min")


def gate_pulses(t, v, level, toggles, period, settle):
    """Rising edges in each open interval (toggles alternate open, close, ...) up to settle after the
    close, and stray rising edges while closed, from settle after a close to the next open."""
    if len(toggles) < 2 or len(toggles) % 2:
        raise measure.MeasureError("toggles must come in open and close pairs")
    if np.any(np.diff(toggles) <= settle):
        raise measure.MeasureError("toggles are closer than the settling time")
    rises = measure.crossings(t, v, level, "rise")
    t = np.asarray(t, dtype=float)
    if t[-1] < toggles[-1] + settle:
        raise measure.MeasureError("the run ends before the last close has settled")
    counts, stray = [], 0
    closes = [t[0] - period] + list(toggles[1::2])
    opens = list(toggles[0::2]) + [t[-1]]
    for close, following in zip(closes, opens):
        stray += measure.edges_between(rises, close + settle, following)
    for start, close in zip(toggles[0::2], toggles[1::2]):
        counts.append(measure.edges_between(rises, start, close + settle))
    return counts, stray


def spine_devices(log):
    """(name, nfin, l) of every transistor inside the spine instance, from a runnable listing."""
    return mismatch.devices(log, ("n.xdut.",))


def testbench(ctx, out_en, stop, control="", listing=False):
    vdd = ctx.vdd
    half = PERIOD / 2
    return f"""
vsrc vdd_src 0 {vdd}
vspine vdd_spine 0 {vdd}
vpulse clk_in 0 pulse(0 {vdd} 0 20p 20p {half - 20e-12:.4g} {PERIOD:.4g})
nsrc1_n clk_mid clk_in 0 0 nmos_lvt nfin=2 l=20n
nsrc1_p clk_mid clk_in vdd_src vdd_src pmos_lvt nfin=2 l=20n
nsrc2_n dco_clk clk_mid 0 0 nmos_lvt nfin=4 l=20n
nsrc2_p dco_clk clk_mid vdd_src vdd_src pmos_lvt nfin=4 l=20n
cdco_clk dco_clk 0 {{1.0f*cscale*wscale}}
ven en_in 0 {out_en}
nen1_n en_mid en_in 0 0 nmos_lvt nfin=1 l=20n
nen1_p en_mid en_in vdd_src vdd_src pmos_lvt nfin=1 l=20n
nen2_n out_en en_mid 0 0 nmos_lvt nfin=1 l=20n
nen2_p out_en en_mid vdd_src vdd_src pmos_lvt nfin=1 l=20n
cout_en out_en 0 {{0.5f*cscale*wscale}}
xdut dco_clk out_en leaf0 leaf1 leaf2 leaf3 vdd_spine 0 spine
cload0 leaf0 0 {{10f*cscale}}
cload1 leaf1 0 {{10f*cscale}}
cload2 leaf2 0 {{10f*cscale}}
cload3 leaf3 0 {{10f*cscale}}
* klu left every node at nan in the operating point of two seeds at ss and -40 C, where the sparse solver converges
.options method=trap sparse
.control
{"listing runnable" if listing else ""}
{control}
tran {STEP:.4g} {stop:.6g} 0 {STEP:.4g}
wrdata waves.txt v(dco_clk) v(leaf0) v(leaf1) v(leaf2) v(leaf3) i(vspine)
.endc
"""


def step_pwl(times, vdd, edge=20e-12):
    points, level = ["0 0"], 0.0
    for time in times:
        points.append(f"{time:.6g} {level:.4g}")
        level = vdd - level
        points.append(f"{time + edge:.6g} {level:.4g}")
    return "pwl(" + " ".join(points) + ")"


def open_run(ctx, name, control="", listing=False):
    stop = OPEN_AT + OPEN_CYCLES * PERIOD
    return name, testbench(ctx, step_pwl([OPEN_AT], ctx.vdd), stop, control, listing)


def toggle_times():
    first = 1.0e-9
    return [first + k * TOGGLE_CYCLES * PERIOD + k * PERIOD / TOGGLES for k in range(TOGGLES)]


def read_open(ctx, name):
    t, (clk, *rest) = spice.read_wrdata(ctx.dir / name / "waves.txt", 6)
    leaves, current = rest[:4], rest[4]
    stop = OPEN_AT + OPEN_CYCLES * PERIOD
    start = stop - (MEASURED_CYCLES + 0.5) * PERIOD
    return t, clk, leaves, current, start, stop


def run(ctx):
    level = ctx.vdd / 2
    nominal = open_run(ctx, "nominal", listing=True)
    times = toggle_times()
    toggled = ("gate", testbench(ctx, step_pwl(times, ctx.vdd), times[-1] + TOGGLE_CYCLES * PERIOD))
    logs = spice.run_many(ctx, [nominal, toggled])

    t, clk, leaves, current, start, stop = read_open(ctx, "nominal")
    duties = leaf_duty(t, leaves, level, start, stop)
    src_duty = leaf_duty(t, [clk], level, start, stop)[0]
    low, high = duty_range(duties)
    skew = leaf_skew(t, leaves, level, start, stop, PERIOD)
    cycles_end = start + MEASURED_CYCLES * PERIOD
    power = measure.supply_power(t, current, ctx.vdd, start, cycles_end)
    print(f"src_duty_pct = {src_duty:.3f}")
    print(f"nominal_duty_min_pct = {low:.3f}")
    print(f"nominal_duty_max_pct = {high:.3f}")
    print(f"nominal_skew_ps = {skew * 1e12:.3f}")
    print(f"spine_power_mw = {power * 1e3:.4f}")

    t, (clk, *rest) = spice.read_wrdata(ctx.dir / "gate" / "waves.txt", 6)
    pulses = [min_pulse(t, v, ctx.vdd, times[0] - PERIOD, t[-1]) for v in rest[:4]]
    counts, stray = [], 0
    for v in rest[:4]:
        opened, extra = gate_pulses(t, v, level, times, PERIOD, SETTLE_CYCLES * PERIOD)
        counts += opened
        stray += extra
    print(f"gate_min_pulse_ps = {measure.worst(pulses, 'min') * 1e12:.3f}")
    print(f"gate_open_pulses_min = {int(measure.worst(counts, 'min'))}")
    print(f"gate_open_pulses_max = {int(measure.worst(counts, 'max'))}")
    print(f"gate_stray_pulses = {stray}")

    devices = spine_devices(logs[0])
    print(f"spine_transistors = {len(devices)}")
    # offsets go on the spine's own transistors only, by alter because the netlist is read
    # unchanged, and every one is read back
    jobs = [open_run(ctx, f"seed{seed}", mismatch.control(offsets(devices, seed))) for seed in SEEDS]
    logs = spice.run_many(ctx, jobs)

    seeds = []
    for seed, log in zip(SEEDS, logs):
        mismatch.check(log, offsets(devices, seed), f"seed {seed}")
        t, clk, leaves, current, start, stop = read_open(ctx, f"seed{seed}")
        seeds.append((t, leaves, start, stop))
    low, high, skew = seed_figures(seeds, level, PERIOD)
    print(f"duty_min_pct = {low:.3f}")
    print(f"duty_max_pct = {high:.3f}")
    print(f"skew_ps = {skew * 1e12:.3f}")
