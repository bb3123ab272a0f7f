import concurrent.futures

import numpy as np

import measure
import spice
from drive import COARSE, FINE, bits, driver, level_points

N_RATIO = 16


class RunError(RuntimeError):
    pass


REPLICA_FINE = [f"rep_fine{i}" for i in range(5)]

# the DCO's delay against tt: the kit inverter's ratio from the plan, for window sizes only
CORNER_SLOWNESS = {"tt": 1.0, "ss": 1.45, "ff": 0.75}
WINDOW_PERIODS = 2.8


def loads():
    """What dco_clk drives in the loop: mmd at N = 16, the spine's input with its leaves, and the wire."""
    lines = ["cdco_clk dco_clk 0 {1f*cscale*wscale}",
             "xmmd dco_clk " + " ".join(f"nsel{i}" for i in range(5)) + " div_rst fb vdd 0 mmd",
             "cfb fb 0 {0.5f*cscale*wscale}",
             "xspine dco_clk out_en leaf0 leaf1 leaf2 leaf3 vdd 0 spine",
             driver("out_en", "out_en", level_points([(0.0, False)]))]
    # the ratio bits come through the logic's bit driver too: an ideal source straight on the held divider's
    # gates stopped the table on a time step too small at its branch
    lines += [driver(f"nsel{i}", f"nsel{i}", level_points([(0.0, bool(N_RATIO >> i & 1))])) for i in range(5)]
    lines += [f"cleaf{i} leaf{i} 0 {{10f*cscale*wscale}}" for i in range(4)]
    return lines


def next_stage_loads(divider=False):
    """What dco_clk drives, cut at its next stage: the divider's first cell held in reset (or the whole divider
    where it must count), the spine's two clock inverters, and the wire."""
    lines = ["cdco_clk dco_clk 0 {1f*cscale*wscale}",
             "xclock_in dco_clk clk_b vdd 0 spine_clk_in", "cclk_b clk_b 0 {0.15f*cscale*wscale}",
             "xsync_clock dco_clk sync_cp vdd 0 spine_inv1", "csync_cp sync_cp 0 {0.15f*cscale*wscale}"]
    if divider:
        lines += ["xmmd dco_clk " + " ".join(f"nsel{i}" for i in range(5)) + " div_rst fb vdd 0 mmd",
                  "cfb fb 0 {0.5f*cscale*wscale}"]
        lines += [driver(f"nsel{i}", f"nsel{i}", level_points([(0.0, bool(N_RATIO >> i & 1))])) for i in range(5)]
    else:
        # mod2_b and rst_b at their reset levels, as the rest of the held divider leaves them
        lines += ["xcell1 dco_clk nsel0 mod2_b div_rst rst_b a1 mod1_b vdd 0 mmd_cell",
                  "ca1 a1 0 {0.15f*cscale*wscale}", "cmod1_b mod1_b 0 {0.15f*cscale*wscale}",
                  driver("nsel0", "nsel0", level_points([(0.0, bool(N_RATIO & 1))])),
                  driver("mod2_b", "mod2_b", level_points([(0.0, True)])),
                  driver("rst_b", "rst_b", level_points([(0.0, False)]))]
    return lines


def stepped_deck(codes, windows, start, record, replica=False, light=False):
    """The dco (codes (c, f)) or the replica (codes f), stepped through codes, one window each; light cuts
    dco_clk's load at its next stage."""
    names = REPLICA_FINE if replica else COARSE + FINE
    schedule = {name: [] for name in names}
    time = start
    for code, window in zip(codes, windows):
        levels = {name: bool(code >> i & 1) for i, name in enumerate(REPLICA_FINE)} if replica else bits(*code)
        for name, high in levels.items():
            schedule[name].append((start - 100e-12 if time == start else time, high))
        time += window
    lines = [".options method=trap", "vsup vdd 0 {vdd}"]
    for name in names:
        lines.append(driver(name, name, level_points([(0.0, schedule[name][0][1])] + schedule[name])))
    enable = "rep_en" if replica else "dco_en"
    lines.append(driver(enable, enable, level_points([(0.0, False), (start - 50e-12, True)])))
    lines.append(driver("div_rst", "div_rst", level_points([(0.0, True)])))
    if replica:
        lines += ["xrep rep_en " + " ".join(REPLICA_FINE) + " clock vdd 0 dco_replica",
                  "xdiv clock div_rst rep_div vdd 0 div16", "crep_div rep_div 0 {0.5f*cscale*wscale}"]
    else:
        lines.append("xdco dco_en " + " ".join(COARSE + FINE) + " dco_clk vdd 0 dco")
        lines += next_stage_loads() if light else loads()
    probe = "v(clock)" if replica else "v(dco_clk)"
    lines.append(f".tran 2p {time:.6g}")
    lines.append(f".control\nrun\nwrdata {record} {probe}\n.endc")
    return "\n".join(lines), time


def estimate_period(band, fine, corner):
    # at or a little above the dco's table at tt (T(31, 31) = 153.3 ps, 19.0 ps a band, 0.92 ps a fine step),
    # by corner; a window too short for the real period fails the measurement
    return (160.6e-12 + (31 - band) * 18.9e-12 + (31 - fine) * 0.8e-12) * CORNER_SLOWNESS.get(corner, 1.45)


def periods(ctx, name, codes, replica=False, band=None, light=False):
    """The period at each code, from the last whole period of its window (the code changes every window)."""
    guess = [estimate_period(band if replica else code[0], code if replica else code[1], ctx.corner) for code in codes]
    windows = [max(WINDOW_PERIODS * period, 0.45e-9) for period in guess]
    start = 1e-9
    body, stop = stepped_deck(codes, windows, start, "clock.txt", replica, light)
    spice.run(ctx, name, body)
    time, (clock,) = spice.read_wrdata(ctx.dir / name / "clock.txt", 1)
    rises = measure.crossings(time, clock, ctx.vdd / 2, "rise")
    out, begin = [], start
    for code, window in zip(codes, windows):
        inside = rises[(rises > begin + 0.15 * window) & (rises <= begin + window)]
        if inside.size < 2:
            raise RunError(f"{name}: code {code} gave {inside.size} edges in its window")
        out.append(inside[-1] - inside[-2])
        begin += window
    return np.array(out)


def dco_periods(ctx, name, codes, light=False):
    return periods(ctx, name, codes, light=light)


def replica_periods(ctx, name, fines, band):
    return periods(ctx, name, fines, replica=True, band=band)


def split(ctx, name, codes, replica=False, band=None, light=False):
    """The same as periods, with the codes shared over the bench's workers."""
    parts = [codes[i::max(1, ctx.workers)] for i in range(max(1, ctx.workers))]
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(parts)) as pool:
        futures = [pool.submit(periods, ctx, f"{name}_{i}", part, replica, band, light)
                   for i, part in enumerate(parts) if part]
        results = [future.result() for future in futures]
    out = np.empty(len(codes))
    for i, result in enumerate(results):
        out[i::len(parts)] = result
    return out
