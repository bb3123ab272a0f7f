import concurrent.futures
import dataclasses
import re
import tomllib
from pathlib import Path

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
CORNERS = Path(__file__).resolve().parents[1] / "signoff" / "adpll.limits.toml"

# quick ring of kit inverters that compares a case with its process's own corner
STAGE_RING = 7
STAGE_RING_STOP = 2e-9
STAGE_RING_SETTLE = 1e-9
STAGE_RING_STEP = 0.5e-12
WINDOW_PERIODS = 2.8

# the step of every period deck, and of the trials and transistor runs compared with them. Against 2 ps, 2.5 ps
# moved the fine ratio by 2.3% and 3 ps by 12%, because the coarser step scatters single periods by 0.1 and 0.35 ps
CEILING = 2e-12

# a code held against a bound on its period: the bits settle, then one whole period of either edge follows,
# which the duty cycle of 0.47 to 0.57 on dco_clk leaves inside 1.57 periods from any phase. After a coarse
# change a period is clean from 30 ps on; after a fine change one that starts within 100 ps can be 1.5 ps off
# while the fine loads' inner nodes settle
HOLD_SETTLE = 50e-12
FINE_SETTLE = 120e-12
HOLD_PERIODS = 1.6
HOLD_START = 0.2e-9

# tap wires from the ring to the capture's window stage
TAPS = ["tap_fine", "tap_return"]
TAP_WIRE = "2f"


def static_dco(enable="dco_en", coarse=COARSE, fine=FINE, supply="vdd"):
    """The dco with a static code, its pins as the capture drives them: the fine bits through the capture's own bit
    drivers, and the taps loaded by the capture's window stage, which stays shut with no load request."""
    enables = [f"fine_b{i}" for i in range(len(FINE))]
    lines = [f"xfine_drive {' '.join(fine)} {' '.join(enables)} {supply} 0 capture_fine_drive"]
    lines += [f"c{net} {net} 0 {{0.15f*cscale*wscale}}" for net in enables]
    lines.append(f"xdco {enable} {' '.join(coarse)} {' '.join(enables)} dco_clk tap_fine tap_return {supply} 0 dco")
    windows = ["window_clk", "fine_open", "fine_open_b", "coarse_open", "coarse_open_b"]
    # with the request's gates straight on ground, the table's deck at ff stopped on a time step too small at the
    # ring's start once the taps carried 2 fF
    lines.append(driver("window_load", "window_load", level_points([(0.0, False)])).rstrip("\n"))
    lines.append(f"xwindow {enable} window_load tap_fine tap_return {' '.join(windows)} {supply} 0 capture_window")
    lines += [f"c{net} {net} 0 {{0.15f*cscale*wscale}}" for net in windows]
    lines += [f"c{net} {net} 0 {{{TAP_WIRE}*cscale*wscale}}" for net in TAPS]
    return lines


def captured_dco(enable="dco_en", coarse=COARSE, fine=FINE, request="code_load", supply="vdd"):
    """dco_capture and dco, the code taken from the bus on each toggle of the load request."""
    captured = [f"cap_t{i}" for i in range(len(coarse))] + [f"cap_fine_b{i}" for i in range(len(fine))]
    lines = [f"xcapture {enable} {request} {' '.join(coarse)} {' '.join(fine)} tap_fine tap_return "
             f"{' '.join(captured)} {supply} 0 dco_capture",
             f"xdco {enable} {' '.join(captured)} dco_clk tap_fine tap_return {supply} 0 dco"]
    lines += [f"c{net} {net} 0 {{0.15f*cscale*wscale}}" for net in captured]
    lines += [f"c{net} {net} 0 {{{TAP_WIRE}*cscale*wscale}}" for net in TAPS]
    return lines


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


def stepped_deck(codes, windows, start, record, replica=False, light=False, step=CEILING, from_zero=False,
                 options=""):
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
    lines = [f".options method=trap {options}".rstrip(), "vsup vdd 0 {vdd}"]
    for name in names:
        lines.append(driver(name, name, level_points([(0.0, schedule[name][0][1])] + schedule[name])))
    enable = "rep_en" if replica else "dco_en"
    lines.append(driver(enable, enable, level_points([(0.0, False), (start - 50e-12, True)])))
    lines.append(driver("div_rst", "div_rst", level_points([(0.0, True)])))
    if replica:
        lines += ["xrep rep_en " + " ".join(REPLICA_FINE) + " clock vdd 0 dco_replica",
                  "xdiv clock div_rst rep_div vdd 0 div16", "crep_div rep_div 0 {0.5f*cscale*wscale}"]
    else:
        lines += static_dco()
        lines += next_stage_loads() if light else loads()
    probe = "v(clock)" if replica else "v(dco_clk)"
    lines.append(f".tran {step:.3g} {time:.6g}" + (" uic" if from_zero else ""))
    lines.append(f".control\nrun\nwrdata {record} {probe}\n.endc")
    return "\n".join(lines), time


def estimate_period(band, fine, corner, stretch=1.0):
    # at or a little above the dco's table at tt (T(31, 31) = 153.3 ps, 19.0 ps a band, 0.92 ps a fine step),
    # by corner; a window too short for the real period fails the measurement
    return (160.6e-12 + (31 - band) * 18.9e-12 + (31 - fine) * 0.8e-12) * CORNER_SLOWNESS.get(corner, 1.45) * stretch


def own_corner(corner, text):
    """(vdd, temp, params) of the named corner in the configuration's corner table."""
    found = [entry for entry in tomllib.loads(text).get("corner", []) if entry.get("name") == corner]
    if len(found) != 1:
        raise RunError(f"the corner table holds {len(found)} corners named {corner!r}")
    try:
        return float(found[0]["vdd"]), float(found[0]["temp"]), {k: float(v) for k, v in found[0]["params"].items()}
    except (KeyError, TypeError, ValueError):
        raise RunError(f"corner {corner!r} lacks a number for vdd, temp or a parameter") from None


def corner_header(text, vdd, temp, params):
    """The case's header with the supply, temperature and parameters of another case."""
    values = {"vdd": vdd} | params
    lines = text.splitlines()
    for name, value in values.items():
        index = [i for i, line in enumerate(lines) if re.match(rf"\.param\s+{name}\s*=", line, re.I)]
        if len(index) != 1:
            raise RunError(f"the header sets {name} {len(index)} times")
        lines[index[0]] = f".param {name}={value:g}"
    index = [i for i, line in enumerate(lines) if re.match(r"\.temp\s", line, re.I)]
    if len(index) != 1:
        raise RunError(f"the header sets the temperature {len(index)} times")
    lines[index[0]] = f".temp {temp:g}"
    return "\n".join(lines) + "\n"


def stage_ring_deck(vdd):
    lines = ["vsup vdd 0 {vdd}"]
    for stage in range(STAGE_RING):
        node, out = f"ring{stage}", f"ring{(stage + 1) % STAGE_RING}"
        lines += [f"nn{stage} {out} {node} 0 0 nmos_lvt nfin=1 l=20n $ 1 fin: the kit's smallest inverter",
                  f"np{stage} {out} {node} vdd vdd pmos_lvt nfin=1 l=20n $ 1 fin: the kit's smallest inverter",
                  f"c{out} {out} 0 {{0.15f*cscale*wscale}}"]
    # the ring starts from zero with one stage held high, so the edge runs from the first point
    lines += [f".ic v(ring0)={vdd:g}", ".options method=trap",
              f".tran {STAGE_RING_STEP:.3g} {STAGE_RING_STOP:.3g} uic",
              ".control\nrun\nwrdata ring.txt v(ring0)\n.endc"]
    return "\n".join(lines)


def ring_period(t, v, level, settle):
    """Mean period of the rising edges after settle."""
    rises = measure.crossings(t, v, level, "rise")
    rises = rises[rises > settle]
    if rises.size < 3:
        raise RunError(f"the stage ring gave {rises.size} edges after {settle:g} s")
    return float((rises[-1] - rises[0]) / (rises.size - 1))


def stretch_of(case_period, own_period):
    """How far the case's ring is slower than its process's own corner; never below 1, because a window only has
    to be long enough, and the corner's estimate already is."""
    if not (np.isfinite(case_period) and np.isfinite(own_period)) or case_period <= 0 or own_period <= 0:
        raise RunError("the stage ring's periods must be positive numbers")
    return max(1.0, case_period / own_period)


def case_stretch(ctx):
    """The estimate's stretch at a case away from its process's own corner, from the stage ring at both; 1 at the
    corner itself, with no run."""
    vdd, temp, params = own_corner(ctx.corner, CORNERS.read_text())
    if vdd == ctx.vdd and temp == ctx.temp and all(ctx.params.get(k) == v for k, v in params.items()):
        return 1.0
    header = ctx.dir / "own_corner_header.spice"
    header.write_text(corner_header(ctx.header.read_text(), vdd, temp, params))
    found = []
    for name, case, supply in (("stage_ring", ctx, ctx.vdd),
                               ("stage_ring_own", dataclasses.replace(ctx, header=header), vdd)):
        spice.run(case, name, stage_ring_deck(supply))
        t, (v,) = spice.read_wrdata(ctx.dir / name / "ring.txt", 1)
        found.append(ring_period(t, v, supply / 2, STAGE_RING_SETTLE))
    return stretch_of(*found)


def periods(ctx, name, codes, replica=False, band=None, light=False, bounds=None, step=CEILING):
    """The period at each code, from the last whole period of its window (the code changes every window).
    Without bounds each code is held for 2.8 estimated periods and measured between rising edges; with bounds
    (the longest period each code can have) it is held for a settling time and HOLD_PERIODS bounds."""
    if bounds is None:
        guess = [estimate_period(band if replica else code[0], code if replica else code[1], ctx.corner)
                 for code in codes]
        windows = [max(WINDOW_PERIODS * period, 0.45e-9) for period in guess]
    else:
        fines = [code if replica else code[1] for code in codes]
        settles = [HOLD_SETTLE] + [FINE_SETTLE if fine != before else HOLD_SETTLE
                                   for before, fine in zip(fines, fines[1:])]
        windows = [settle + HOLD_PERIODS * bound for settle, bound in zip(settles, bounds)]
        # the first code follows enable, whose first period came out 0.36 ps longer than the settled one at tt,
        # so it is held one bound more
        windows[0] += bounds[0]
    start = 1e-9 if bounds is None else HOLD_START
    body, stop = stepped_deck(codes, windows, start, "clock.txt", replica, light, step, ctx.from_zero, ctx.options)
    spice.run(ctx, name, body)
    time, (clock,) = spice.read_wrdata(ctx.dir / name / "clock.txt", 1)
    rises = measure.crossings(time, clock, ctx.vdd / 2, "rise")
    falls = measure.crossings(time, clock, ctx.vdd / 2, "fall") if bounds is not None else None
    out, begin = [], start
    for code, window in zip(codes, windows):
        if bounds is None:
            inside = rises[(rises > begin + 0.15 * window) & (rises <= begin + window)]
            if inside.size < 2:
                raise RunError(f"{name}: code {code} gave {inside.size} edges in its window")
            out.append(inside[-1] - inside[-2])
        else:
            try:
                out.append(measure.last_period(rises, falls, begin + settles[len(out)], begin + window))
            except measure.MeasureError as error:
                raise RunError(f"{name}: code {code}: {error}") from None
        begin += window
    return np.array(out)


def dco_periods(ctx, name, codes, light=False):
    return periods(ctx, name, codes, light=light)


def replica_periods(ctx, name, fines, band, bounds=None, step=CEILING):
    return periods(ctx, name, fines, replica=True, band=band, bounds=bounds, step=step)


def split(ctx, name, codes, replica=False, band=None, light=False, bounds=None, step=CEILING):
    """The same as periods, with the codes shared over the bench's workers."""
    parts = [list(range(len(codes)))[i::max(1, ctx.workers)] for i in range(max(1, ctx.workers))]
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(parts)) as pool:
        futures = [pool.submit(periods, ctx, f"{name}_{i}", [codes[k] for k in part], replica, band, light,
                               None if bounds is None else [bounds[k] for k in part], step)
                   for i, part in enumerate(parts) if part]
        results = [future.result() for future in futures]
    out = np.empty(len(codes))
    for i, result in enumerate(results):
        out[i::len(parts)] = result
    return out
