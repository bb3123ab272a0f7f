#!/usr/bin/env python3
"""Writes doc/block_figures.rst and doc/cpu.rst from the bench logs of a sign-off run:
doc/figures.py SIGNOFF_FOLDER RUN_LABEL CPU_MINUTES WALL_MINUTES CORES"""
import sys
from pathlib import Path

from results import bench_figure

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss", "ff")

# label, bench, template of printed figures, corners it holds at, source
ROWS = [
    ("DCO frequency, (0, 0) and (31, 31) (GHz)", "dco", "{fmin_ghz}, {fmax_ghz}", CORNERS, ""),
    ("DCO coarse step, mean and spread over bands (ps)", "dco", "{coarse_step_ps}, {coarse_step_spread_ps}",
     CORNERS, ""),
    ("DCO fine step (ps) and fine range over coarse step (worst band)", "dco", "{fine_step_ps}, {fine_ratio}",
     CORNERS, ""),
    ("Fine-bit weights at band 31 (LSB), and the largest step back of the fine code (ps, negative where every "
     "carry shortens the period)", "dco", "{fine_weights_lsb}; {fine_step_back_ps}", CORNERS, ""),
    ("Replica minus main period at band 31, f = 0, 15, 31 (ps)", "dco", "{replica_delta_f0_f15_f31_ps}", CORNERS,
     ""),
    ("Calibration on transistors: x, y, Step", "dco", "{cal_x}, {cal_y}, {cal_step}", CORNERS, ""),
    ("Crossing after calibration, smallest and largest (ps)", "dco", "{crossing_min_ps}, {crossing_max_ps}",
     CORNERS, ""),
    ("Crossing at a Step one code either way, each simulated at its one crossing: the largest at Step + 1 and "
     "the smallest at Step - 1 (ps, with the bands)", "dco",
     "{crossing_max_step_up_ps} ({crossing_step_up_codes}), {crossing_min_step_down_ps} "
     "({crossing_step_down_codes})", CORNERS, ""),
    ("Switching sweep across the crossing nearest 4 GHz, 16 ring phases each way, bits over the bus bound: "
     "codes, shortest period (ps), largest change (ps)", "dco",
     "{switch_crossing_codes}; {switch_crossing_min_period_ps}, {switch_crossing_step_ps}", CORNERS,
     "with ``dco_capture``"),
    ("The same for the fine carry 15 to 16 in the band of lock", "dco",
     "{switch_carry_codes}; {switch_carry_min_period_ps}, {switch_carry_step_ps}", CORNERS, "with ``dco_capture``"),
    ("Capture slack at band 31 with the window lines' wire, settled bus: fine bits before the next start edge, "
     "``coarse_t30`` before the edge reaches the head cell, and the bus's steady time after the latest close (ps)",
     "dco", "{capture_fine_slack_band31_ps}, {capture_coarse_slack_band31_ps}, {capture_bus_steady_band31_ps}",
     ("ss", "ff"), "with ``dco_capture``"),
    ("Fixed-seed mismatch, seeds 1 to 4: smallest and largest crossing (ps)", "mismatch",
     "{crossing_min_ps}, {crossing_max_ps}", ("tt",), "transistor trials and crossings for every seed"),
] + [
    (f"Mismatch seed {seed}: x, y, Step, and the smallest and largest crossing (ps, with the lower band)",
     "mismatch", f"{{seed{seed}_cal_x}}, {{seed{seed}_cal_y}}, {{seed{seed}_cal_step}}; "
     f"{{seed{seed}_crossing_min_ps}} ({{seed{seed}_crossing_min_band}}), "
     f"{{seed{seed}_crossing_max_ps}} ({{seed{seed}_crossing_max_band}})", ("tt",), "") for seed in (1, 2, 3, 4)
] + [
    ("Loop's Step by its own rule from its band survey, preset code and its simulated period error (ps)", "loop",
     "{crossing_step}; {preset_band}, {preset_fine}; {preset_error_ps}", CORNERS, ""),
    ("Settling run: lock from a 60 ps error at N = 16 (ns)", "loop", "{lock_ns}", CORNERS,
     "settling run (behavioural DCO and dividers, transistor ``refrx`` and ``bbpd``)"),
    ("Ten cycles on transistors at Kp = 1, Ki = 2^-4: count errors, wrong moves, correction against the start "
     "code's drift (ps), peak-to-peak period (ps)", "loop",
     "{count_errors}, {wrong_moves}, {correction_ps}, {period_pp_ps}", CORNERS, "transistor run"),
    ("Three cycles on transistors from the crossing word: words, counts, shortest period (ps)", "loop",
     "{dither_words}; {dither_counts}; {dither_shortest_period_ps}", ("tt",), "transistor case across the crossing"),
    ("The model twin on the same step: largest difference from the transistor run, share of the step, and the "
     "cycles compared", "loop", "{model_error_pct}%, {model_compared_cycles}", CORNERS,
     "model against the transistor run"),
    ("Power at 4 GHz: DCO, divider, receiver, detector, logic (mW)", "loop",
     "{dco_power_mw}, {mmd_power_mw}, {rx_power_mw}, {pd_power_mw}, {logic_power_mw}", CORNERS,
     "transistor run; logic synthesised at the corner's library with the settling run's activity"),
    ("Loop power, replica off, spine excluded, and spine power (mW)", "loop", "{power_mw}, {spine_power_mw}",
     CORNERS, "transistor run"),
    ("Model's Step by the calibration's rule on its own table (x, y), and its noiseless calibration's Step",
     "model", "{crossing_step} ({crossing_step_passes}), {model_quiet_step}", CORNERS, "model"),
    ("Capture timing from the model bench's own deck: request to the first period on the new word (ring "
     "periods), and the shortening below the shorter word at the fine carry and at the crossing (ps)", "model",
     "{capture_latency_periods}; {capture_carry_shortening_ps}, {capture_crossing_shortening_ps}", CORNERS,
     "with ``dco_capture``"),
    ("Relock over every change of N with seeded noise and start states, and the shortest period", "model",
     "{relock_ns} ns, {min_period_ps} ps", CORNERS, "model"),
    ("Detector offset, worse mode, 20 seeds, abs(mean) + 3 sigma (ps)", "pd", "{offset_ps}", CORNERS, ""),
    ("Leaf duty cycle and skew, 10 seeds", "spine", "{duty_min_pct} to {duty_max_pct}%, {skew_ps} ps", ("ss",), ""),
    ("Logic bench failures, and unknown output bits after reset", "logic", "{failures}, {reset_unknown_bits}",
     ("tt",), "logic bench"),
    ("Routed logic: setup and hold slack with a 5% derate (ns), route violations, cells", "flow",
     "{setup_slack_ns}, {hold_slack_ns}, {route_violations}, {cell_count}", ("tt",),
     "slow and fast libraries"),
]
BENCHES = ("dco", "loop", "model", "mismatch", "pd", "spine", "logic", "flow")


class FigureError(Exception):
    pass


def fill(folder, bench, corner, template):
    """The template with every named figure of the bench's log at the corner, or None where one is missing."""
    names = [part.split("}")[0] for part in template.split("{")[1:]]
    found = {name: bench_figure(folder, bench, corner, name) for name in names}
    if any(value is None for value in found.values()):
        return None
    return template.format(**found)


def cell(text):
    return text if text else "not measured"


def block_table(folder, label):
    lines = [".. generated by doc/figures.py from the sign-off run named below; do not edit", "",
             f"Figures of {label}, schematic unless the source says model. A cell left empty is a corner that "
             "the row does not hold at; not measured means the run's log lacks one of its figures.", "",
             ".. list-table::", "   :header-rows: 1", "   :widths: 40 15 15 15 15", "",
             "   * - Figure", "     - tt", "     - ss", "     - ff", "     - Bench"]
    for text, bench, template, corners, source in ROWS:
        lines += [f"   * - {text}"]
        for corner in CORNERS:
            shown = cell(fill(folder, bench, corner, template)) if corner in corners else ""
            lines += [f"     - {shown}" if shown else "     -"]
        lines += [f"     - ``{bench}``" + (f", {source}" if source else "")]
    return "\n".join(lines) + "\n"


def cpu_table(folder, label, cpu, wall, cores):
    lines = [".. generated by doc/figures.py from the sign-off run named below; do not edit", "",
             f"Each bench's own ``cpu_minutes`` in {label}, where ``.ci/run`` took {cpu:g} CPU-minutes (user and "
             f"system time) and {wall:g} minutes on {cores} cores.", "",
             ".. list-table::", "   :header-rows: 1", "", "   * - Bench", "     - tt", "     - ss", "     - ff"]
    for bench in BENCHES:
        lines += [f"   * - ``{bench}``"]
        for corner in CORNERS:
            value = bench_figure(folder, bench, corner, "cpu_minutes")
            lines += [f"     - {value}" if value else "     -"]
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 6:
        print(__doc__.splitlines()[1], file=sys.stderr)
        return 2
    folder, label = argv[1], argv[2]
    if not (Path(folder) / "spec").is_dir():
        print(f"figures: {folder} holds no sign-off run", file=sys.stderr)
        return 1
    try:
        cpu, wall, cores = float(argv[3]), float(argv[4]), int(argv[5])
    except ValueError:
        print("figures: CPU_MINUTES and WALL_MINUTES are numbers, CORES an integer", file=sys.stderr)
        return 2
    (ROOT / "doc" / "block_figures.rst").write_text(block_table(folder, label))
    (ROOT / "doc" / "cpu.rst").write_text(cpu_table(folder, label, cpu, wall, cores))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
