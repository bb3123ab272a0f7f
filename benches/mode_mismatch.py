import concurrent.futures
import dataclasses
import re

import numpy as np

import calibration
import dcorun
import measure
import mismatch
import mode_dco
import spice

# the period decks load dco_clk with these first stages of the divider and the spine, which take the offsets of
# the devices they stand for
STAND_INS = {"xcell1": "xmmd.xcell1", "xclock_in": "xspine.xclk_in", "xsync_clock": "xspine.xsync_clk"}


@dataclasses.dataclass
class SeedResult:
    seed: int
    x: object = None
    y: object = None
    step: object = None
    trials: int = 0
    # T(c, 31) - T(c + 1, Step) for c = 0..30
    crossings: object = None
    failure: str = ""
    # (pass, code, replica leads, fb after release, rep_div after release) of every trial
    record: list = dataclasses.field(default_factory=list)


def parse_arguments(words):
    """--seeds 1,2,3,4 [--workers 4]: the seeds in their order and the worker count (None where not given)."""
    options, words = {}, list(words)
    while words:
        flag = words.pop(0)
        if flag not in ("--seeds", "--workers") or flag in options or not words:
            raise ValueError(f"bad argument {flag}")
        options[flag] = words.pop(0)
    if "--seeds" not in options:
        raise ValueError("no --seeds")
    texts = options["--seeds"].split(",")
    if not all(re.fullmatch(r"\d+", text) for text in texts):
        raise ValueError(f"bad seeds {options['--seeds']}")
    seeds = [int(text) for text in texts]
    if len(set(seeds)) != len(seeds):
        raise ValueError(f"a seed is named twice in {options['--seeds']}")
    workers = None
    if "--workers" in options:
        if not re.fullmatch(r"[1-9]\d*", options["--workers"]):
            raise ValueError(f"bad worker count {options['--workers']}")
        workers = int(options["--workers"])
    return seeds, workers


def listing(body):
    deck, count = re.subn(r"(?ms)^\.control\s*$.*?^\.endc\s*$", ".control\nlisting runnable\ntran 1p 10p uic\n.endc",
                          body)
    if count != 1:
        raise spice.SimError("a deck to list needs exactly one control block")
    return deck


def listed_devices(ctx, band):
    """(name, nfin, l) of every transistor of a calibration trial and of a period deck, which between them hold
    every instance of the seeded decks."""
    trial = calibration.trial_deck((band, 31), 0, 1e-9)
    period, _ = dcorun.stepped_deck([(band, 31)], [1e-9], dcorun.HOLD_START, "clock.txt", light=True)
    bodies = {"listing_trial": trial, "listing_period": period}
    logs = spice.run_many(ctx, [(name, listing(body)) for name, body in bodies.items()])
    found = set()
    for log, body in zip(logs, bodies.values()):
        found.update(mismatch.devices(log, tuple(f"n.{instance}." for instance in mismatch.instances(body))))
    return sorted(found)


def seed_run(ctx, seed, devices):
    """Table, both calibration passes and T(c + 1, Step) at every crossing, all with the seed's offsets."""
    ctx = dataclasses.replace(ctx, dir=ctx.dir / f"seed{seed}",
                              alter=mismatch.SeedOffsets(seed, devices, STAND_INS))
    band = calibration.replica_band()
    table = mode_dco.simulate(ctx, "table", [(c, 31) for c in range(32)] + [(band + 1, 0)])
    main_next, replica = calibration.fine_tables(ctx, table, band)
    try:
        x, y, step, record = calibration.calibrate(ctx, band, table[(band, 31)], main_next, replica)
    except calibration.CalibrationError as error:
        return SeedResult(seed, failure=str(error))
    if step is None:
        return SeedResult(seed, x, y, trials=len(record), failure="no change of decision in 0..31", record=record)

    # T(K + 1, Step) is in main_next already
    codes = [(c, step) for c in range(31, 0, -1) if c != band + 1]
    found = dcorun.split(ctx, "at_step", codes, light=True, bounds=mode_dco.table_bounds(ctx, codes),
                         step=dcorun.CEILING)
    at_step = dict(zip(codes, found)) | {(band + 1, step): main_next[step]}
    tops = [table[(c, 31)] for c in range(32)]
    decrease = calibration.crossings(tops, [np.nan] + [at_step[(c, step)] for c in range(1, 32)])
    return SeedResult(seed, x, y, step, len(record), decrease, record=record)


def worst_crossings(results):
    """The largest and the smallest crossing over the seeds, each as (value, seed, c) with c the band below the
    crossing. Fails on a seed without crossings."""
    if not results:
        raise measure.MeasureError("no seed ran")
    failed = [result.seed for result in results if result.crossings is None]
    if failed:
        raise measure.MeasureError(f"seeds {failed} have no crossings")
    largest = smallest = None
    for result in results:
        values = np.asarray(result.crossings, dtype=float)
        if values.shape != (31,) or not np.all(np.isfinite(values)):
            raise measure.MeasureError(f"seed {result.seed} lacks a crossing")
        high = (float(np.max(values)), result.seed, int(np.argmax(values)))
        low = (float(np.min(values)), result.seed, int(np.argmin(values)))
        largest = high if largest is None or high[0] > largest[0] else largest
        smallest = low if smallest is None or low[0] < smallest[0] else smallest
    return largest, smallest


def print_seed(result):
    name = f"seed{result.seed}"
    for passed, code, leads, fb_after, rep_after in result.record:
        print(f"{name} trial pass {passed} code {code:2d}: replica {'leads' if leads else 'lags'}, "
              f"fb {fb_after * 1e9:.3f} ns, rep_div {rep_after * 1e9:.3f} ns after release")
    if result.crossings is None:
        print(f"{name}_calibration_failed = 1")
        print(f"{name} calibration: {result.failure}, x {result.x}, y {result.y}, {result.trials} trials")
        return
    values = np.asarray(result.crossings)
    print(f"{name}_calibration_failed = 0")
    print(f"{name}_cal_x = {result.x}\n{name}_cal_y = {result.y}\n{name}_cal_step = {result.step}")
    print(f"{name}_calibration_trials = {result.trials}")
    print(f"{name}_crossings_ps = " + " ".join(f"{value * 1e12:.2f}" for value in values))
    print(f"{name}_crossing_max_ps = {np.max(values) * 1e12:.3f}\n{name}_crossing_max_band = {np.argmax(values)}")
    print(f"{name}_crossing_min_ps = {np.min(values) * 1e12:.3f}\n{name}_crossing_min_band = {np.argmin(values)}")


def run(ctx, seeds):
    print(f"sigma_min_device_mv = {mismatch.SIGMA_MIN_DEVICE * 1e3:.1f}")
    print(f"step_ceiling_ps = {dcorun.CEILING * 1e12:.1f}")
    devices = listed_devices(ctx, calibration.replica_band())
    named = mismatch.SeedOffsets(0, devices, STAND_INS)
    print(f"mismatch_transistors = {len({named.physical(name) for name in named.devices})}")

    # the seeds share the workers, and no more ngspice processes run than the command names
    running = min(len(seeds), max(1, ctx.workers))
    share = dataclasses.replace(ctx, workers=max(1, ctx.workers // running))
    with concurrent.futures.ThreadPoolExecutor(max_workers=running) as pool:
        futures = {seed: pool.submit(seed_run, share, seed, devices) for seed in seeds}
        concurrent.futures.wait(futures.values())

    results, errors = [], []
    for seed, future in futures.items():
        if future.exception() is not None:
            errors.append(future.exception())
            print(f"seed{seed} stopped: {future.exception()}")
            continue
        results.append(future.result())
        print_seed(results[-1])
    if errors:
        raise errors[0]

    failed = [result.seed for result in results if result.crossings is None]
    if failed:
        # with no figure over the seeds printed, both crossing rows fail
        print(f"mismatch_failed_seeds = {len(failed)}")
        return
    (high, high_seed, high_band), (low, low_seed, low_band) = worst_crossings(results)
    print(f"crossing_max_ps = {high * 1e12:.3f}\ncrossing_max_seed = {high_seed}\ncrossing_max_band = {high_band}")
    print(f"crossing_min_ps = {low * 1e12:.3f}\ncrossing_min_seed = {low_seed}\ncrossing_min_band = {low_band}")
