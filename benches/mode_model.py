import concurrent.futures
import re
import subprocess
from pathlib import Path

import numpy as np

import calibration
import mode_loop
import mode_pd
from dcorun import dco_periods, estimate_period, replica_periods

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "build" / "model" / "adpll_model"

# bands simulated for the table; the others are interpolated, since every coarse cell is the same
TABLE_BANDS = (0, 4, 8, 12, 16, 20, 24, 28, 31)
WEIGHT_BAND = 24
# clock-to-output of the logic's flip-flops, from the plan until the flow's timing report is read here
LOGIC_DELAY_PS = 60
# the dividers count right up to at least 20 GHz at every corner (bench div sweeps to 20 GHz), far
# above the DCO's top, so the model's counting limit is set there rather than swept again here
DIVIDER_FMAX_GHZ = 20.0
# fb stays high for four dco_clk periods at N = 8..15 (eight at N = 16); relock runs cover every N
DIVIDER_HIGH_CYCLES = 4


class ModelError(RuntimeError):
    pass


def interpolate_bands(bands, periods):
    """T for all 32 bands from the simulated ones, linear in the band between them."""
    bands, periods = np.asarray(bands, dtype=float), np.asarray(periods, dtype=float)
    if bands.size < 2 or bands[0] != 0 or bands[-1] != 31 or np.any(np.diff(bands) <= 0):
        raise ModelError("the simulated bands must rise from 0 to 31")
    if periods.shape != bands.shape or np.any(np.diff(periods) >= 0):
        raise ModelError("the period must fall with the band")
    return np.interp(np.arange(32), bands, periods)


def fine_weights(bottom, top, bits):
    """Weight of each fine bit in LSBs: its period change over the mean step of the whole range."""
    step = (bottom - top) / 31
    if step <= 0:
        raise ModelError("the fine range is not positive")
    weights = [(bottom - period) / step for period in bits]
    if any(weight <= 0 for weight in weights):
        raise ModelError("a fine bit does not shorten the period")
    return weights


def parameter_text(values):
    return "".join(f"{name} = {value:.6g}\n" if isinstance(value, float) else f"{name} = {value}\n"
                   for name, value in values.items())


def model_figures(text):
    found = {}
    for name in ("relock_ns", "min_period_ps"):
        values = re.findall(rf"(?m)^{name} = (\S+)\s*$", text)
        if len(values) != 1:
            raise ModelError(f"the model printed {len(values)} lines '{name} = ...'")
        try:
            found[name] = float(values[0])
        except ValueError:
            raise ModelError(f"{name} is not a number: {values[0]}") from None
    failures = re.findall(r"(?m)^relock_failures = (\d+)\s*$", text)
    if len(failures) != 1:
        raise ModelError("the model printed no relock_failures line")
    found["relock_failures"] = float(failures[0])
    return found


def run(ctx):
    if not MODEL.is_file():
        raise ModelError(f"{MODEL} is missing: run make first")
    band = calibration.replica_band()
    # each run steps the band upward only: inserting many cells into a running ring can leave several
    # edges in it, which the logic never does (it moves one band a cycle and restarts trials from enable)
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, ctx.workers)) as pool:
        jobs = [pool.submit(dco_periods, ctx, f"table_f{fine}", [(b, fine) for b in TABLE_BANDS]) for fine in (0, 31)]
        jobs.append(pool.submit(dco_periods, ctx, "weights", [(WEIGHT_BAND, 1 << bit) for bit in range(5)]))
        jobs.append(pool.submit(replica_periods, ctx, "replica", [0, 31], band + 1))
        jobs += [pool.submit(mode_pd.Detector(ctx, mode).offset) for mode in ("normal", "cal")]
        jobs.append(pool.submit(mode_pd.power_run, ctx))
        bottom_row, top_row, bits, replica, normal, cal, detector = (job.result() for job in jobs)
    bottoms = interpolate_bands(TABLE_BANDS, bottom_row)
    tops = interpolate_bands(TABLE_BANDS, top_row)
    weight_row = TABLE_BANDS.index(WEIGHT_BAND)
    weights = fine_weights(bottom_row[weight_row], top_row[weight_row], bits)
    start, divider, _ = mode_loop.latencies(ctx, WEIGHT_BAND, 16, expected=estimate_period(WEIGHT_BAND, 16, ctx.corner))

    values = {"ref_period_ps": 4000.0, "refrx_delay_ps": float(detector["refrx_delay_ps"]), "ref_jitter_ps": 0.0}
    for c in range(32):
        values[f"dco_c{c:02d}_f00_ps"] = float(bottoms[c] * 1e12)
        values[f"dco_c{c:02d}_f31_ps"] = float(tops[c] * 1e12)
    for bit, weight in enumerate(weights):
        values[f"fine_weight{bit}"] = float(weight)
    values |= {"dco_start_ps": start * 1e12, "dco_jitter_ps": 0.0, "replica_band": band,
               "replica_f00_ps": float(replica[0] * 1e12), "replica_f31_ps": float(replica[1] * 1e12),
               "replica_start_ps": start * 1e12}
    for divider_name in ("mmd", "div16"):
        values |= {f"{divider_name}_delay_ps": divider * 1e12, f"{divider_name}_start_extra": 0,
                   f"{divider_name}_high_cycles": DIVIDER_HIGH_CYCLES, f"{divider_name}_fmax_ghz": DIVIDER_FMAX_GHZ}
    values |= {"pd_delay_ps": float(detector["pd_delay_ps"]), "pd_offset_normal_ps": normal[0] * 1e12,
               "pd_offset_cal_ps": cal[0] * 1e12, "pd_noise_ps": 0.0, "logic_delay_ps": float(LOGIC_DELAY_PS), "seed": 1}
    path = ctx.dir / "model_params.txt"
    path.write_text(parameter_text(values))
    print(f"fine_weights = {' '.join(f'{w:.3f}' for w in weights)}")

    try:
        done = subprocess.run([str(MODEL), "relock", str(path), "16"], capture_output=True, text=True, timeout=900)
    except subprocess.TimeoutExpired:
        raise ModelError("the model ran past 15 minutes") from None
    (ctx.dir / "model_relock.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise ModelError(f"the model exited with {done.returncode}: {done.stderr[-300:]}")
    figures = model_figures(done.stdout)
    print(f"relock_failures = {figures['relock_failures']:.0f}")
    # a relock that failed has no time, so the row must not pass on the others
    print(f"relock_ns = {figures['relock_ns']:.2f}" if figures["relock_failures"] == 0 else "relock_ns = failed")
    print(f"min_period_ps = {figures['min_period_ps']:.2f}")
