#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <exception>
#include <random>
#include <set>
#include <stdexcept>
#include <string>

#include "config.h"
#include "registers.h"
#include "runs.h"
#include "step.h"

namespace {

double argument(const char *text) {
    char *end = nullptr;
    double value = std::strtod(text, &end);
    if (end == text || *end != '\0' || !std::isfinite(value))
        throw std::invalid_argument(std::string("not a number: ") + text);
    return value;
}

int count_argument(const char *text) {
    double value = argument(text);
    if (value != std::floor(value) || value < 1 || value > 1000)
        throw std::invalid_argument(std::string("not a count from 1 to 1000: ") + text);
    return static_cast<int>(value);
}

// calibration writes for each pair of N
constexpr int kCalWriteRuns = 2;

void figure(const char *name, double value) { std::printf("%s = %.6g\n", name, value); }

int run_cold(const LoopConfig &config) {
    Loop loop(config);
    ColdStart result = cold_start(loop);
    if (!result.locked) {
        std::fprintf(stderr, "cold start: no lock\n");
        return 2;
    }
    if (loop.replica_band_errors()) {
        std::fprintf(stderr, "cold start: calibration runs at a band other than replica_band = %d\n",
                     config.replica_band);
        return 2;
    }
    figure("calibration_ns", result.calibration_ns);
    figure("last_trial_ns", result.last_trial_ns);
    figure("lock_ns", result.lock_ns);
    figure("cal_x", result.x);
    figure("cal_y", result.y);
    figure("cal_step", result.step);
    figure("cal_failed", (result.status & reg::status_cal_failed) ? 1 : 0);
    figure("cold_phase_rms_ps", result.phase_rms_ps);
    figure("miscounts", loop.miscounts());
    figure("thermometer_errors", loop.thermometer_errors());
    return 0;
}

int run_relock(const LoopConfig &config, int phases) {
    Extremes times, ungated, switching, crossings;
    int failures = 0, worst_from = 0, worst_to = 0;
    long lost = 0;
    std::set<int> start_codes;
    for (int from = 8; from <= 16; ++from)
        for (int to = 8; to <= 16; ++to) {
            if (from == to)
                continue;
            Extremes pair;
            std::set<int> pair_codes;
            for (int phase = 0; phase < phases; ++phase) {
                Relock result = relock(config, from, to, phase, phases);
                if (!result.locked || std::isnan(result.phase_rms_ps)) {
                    std::fprintf(stderr, "relock %d to %d at phase %d: %s\n", from, to, phase, result.stage.c_str());
                    ++failures;
                    continue;
                }
                pair.add(result.relock_ns);
                ungated.add(result.ungated_min_ps);
                if (std::isfinite(result.switching_min_ps))
                    switching.add(result.switching_min_ps);
                crossings.add(crossing_switch_min(config, config.ref_period_ps / to, result.step));
                lost += result.lost_start_edges;
                pair_codes.insert(result.start_code);
                start_codes.insert(from * 1024 + result.start_code);
            }
            if (pair.count == 0)
                continue;
            std::printf("relock_%d_%d_ns = %.1f\n", from, to, pair.max);
            std::printf("relock_%d_%d_start_codes = %zu\n", from, to, pair_codes.size());
            if (pair.max > times.max) {
                worst_from = from;
                worst_to = to;
            }
            times.add(pair.max);
            times.add(pair.min);
        }

    // a write of N at seeded points of a calibration requested at N = from, which must end it and relock at once
    Extremes writes, write_periods, calibrations;
    int write_failures = 0;
    std::mt19937_64 random(config.seed ^ 0xca1u);
    std::uniform_real_distribution<double> fractions(0.02, 0.98);
    for (int from = 8; from <= 16; ++from)
        for (int to = 8; to <= 16; ++to) {
            if (from == to)
                continue;
            for (int run = 0; run < kCalWriteRuns; ++run) {
                LoopConfig varied = config;
                varied.seed = config.seed + 500000 + 8 * static_cast<uint64_t>(from * 32 + to) + run;
                CalWrite result = cal_write(varied, from, to, fractions(random), false);
                const char *fault = !result.stage.empty()                  ? result.stage.c_str()
                                    : !result.inside                       ? "the calibration had ended at the write"
                                    : result.ratio != to                   ? "locked at another N"
                                    : std::isnan(result.phase_rms_ps)      ? "lock does not hold"
                                    : result.loss_seen                     ? "loss of lock after the relock"
                                    : !(result.status_after & reg::status_cal_due) ? "no calibration asked for"
                                                                                   : nullptr;
                if (fault) {
                    std::fprintf(stderr, "calibration write %d to %d, run %d at %.3f: %s\n", from, to, run,
                                 result.fraction, fault);
                    ++write_failures;
                    continue;
                }
                if (result.relock_ns > times.max && result.relock_ns > writes.max) {
                    worst_from = from;
                    worst_to = to;
                }
                writes.add(result.relock_ns);
                write_periods.add(result.min_period_ps);
                calibrations.add(result.calibration_ns);
                ungated.add(result.ungated_min_ps);
                if (std::isfinite(result.switching_min_ps))
                    switching.add(result.switching_min_ps);
                crossings.add(crossing_switch_min(config, config.ref_period_ps / to, result.step_after));
            }
        }

    figure("relock_runs", 72 * phases + 72 * kCalWriteRuns);
    figure("relock_failures", failures + write_failures);
    figure("cal_write_runs", 72 * kCalWriteRuns);
    figure("cal_write_failures", write_failures);
    // the figures below cover the runs that locked
    if (times.count == 0 || writes.count == 0)
        return 2;
    figure("cal_write_relock_ns", writes.max);
    figure("cal_write_fastest_ns", writes.min);
    figure("cal_write_min_period_ps", write_periods.min);
    figure("cal_write_calibration_ns", calibrations.max);
    figure("relock_ns", std::max(times.max, writes.max));
    figure("relock_worst_from", worst_from);
    figure("relock_worst_to", worst_to);
    figure("relock_fastest_ns", std::min(times.min, writes.min));
    figure("relock_start_states", start_codes.size());
    figure("relock_lost_start_edges", lost);
    figure("ungated_min_period_ps", ungated.min);
    figure("switching_min_period_ps", switching.count ? switching.min : NAN);
    figure("crossing_min_period_ps", crossings.min);
    figure("min_period_ps", shortest_period({ungated.min, switching.min, crossings.min}));
    return failures || write_failures ? 2 : 0;
}

int run_steps(const LoopConfig &config, int seeds) {
    int failures = 0;
    for (const SeededStep &result : seeded_steps(config, seeds)) {
        char name[32];
        std::snprintf(name, sizeof name, "step_seed_%02d", static_cast<int>(result.seed));
        if (!result.locked || result.calibration_failed) {
            std::fprintf(stderr, "seed %d: %s\n", static_cast<int>(result.seed),
                         result.locked ? "calibration failed" : "no lock after the cold start");
            std::printf("%s = failed\n", name);
            ++failures;
            continue;
        }
        figure(name, result.step);
    }
    figure("step_seed_failures", failures);
    return failures ? 2 : 0;
}

int run_step(const LoopConfig &config, double step_ps) {
    StepResponse result = step_response(config, step_ps, 40);
    figure("step_ps", result.step_ps);
    for (size_t k = 0; k < result.errors_ps.size(); ++k) {
        char name[32];
        std::snprintf(name, sizeof name, "phase_%02zu_ps", k);
        figure(name, result.errors_ps[k]);
    }
    figure("step_lost_lock", result.lost_lock);
    figure("first_reversal_cycle", result.reversal);
    figure("slew_ps_per_cycle", result.slew_ps);
    figure("locked_sigma_ps", result.sigma_ps);
    figure("fine_step_ps", result.fine_step_ps);
    figure("loop_gain", result.loop_gain);
    figure("bandwidth_mhz", result.bandwidth_mhz);

    // the same step at every phase of the limit cycle, both ways
    int lost = 0, runs = 0;
    for (int delay = 0; delay < 16; ++delay)
        for (double sign : {1.0, -1.0}) {
            lost += step_response(config, sign * step_ps, 16, 96 + delay).lost_lock;
            ++runs;
        }
    figure("step_runs", runs);
    figure("step_lost_lock_runs", lost);
    return 0;
}

int run_preset(const LoopConfig &config, int word, double initial_ps) {
    PresetResponse result = preset_response(config, word, initial_ps, 40);
    figure("preset_word", result.word);
    figure("preset_band", result.band);
    figure("preset_fine", result.fine);
    figure("initial_ps", result.initial_ps);
    for (size_t k = 0; k < result.errors_ps.size(); ++k) {
        char name[32];
        std::snprintf(name, sizeof name, "phase_%02zu_ps", k);
        figure(name, result.errors_ps[k]);
    }
    figure("first_reversal_cycle", result.reversal);
    figure("slew_ps_per_cycle", result.slew_ps);
    if (!result.locked) {
        std::fprintf(stderr, "preset run: no lock\n");
        return 2;
    }
    figure("preset_lock_ns", result.lock_ns);
    return 0;
}

int usage() {
    std::fprintf(stderr, "usage: adpll_model cold|relock|steps|step|preset|twin|all PARAMS [phases | seeds | step_ps | word initial_ps | band fine fraction start_ps cycles default_step]\n");
    return 2;
}

} // namespace

int main(int argc, char **argv) {
    if (argc < 3)
        return usage();
    std::string mode = argv[1];
    try {
        LoopConfig config = LoopConfig::from(Params::load(argv[2]));
        if (mode == "cold")
            return run_cold(config);
        if (mode == "relock")
            return run_relock(config, argc > 3 ? count_argument(argv[3]) : 16);
        if (mode == "steps")
            return run_steps(config, argc > 3 ? count_argument(argv[3]) : 32);
        if (mode == "twin" && argc == 9)
            return run_loop_step(config, argv[3], argv[4], argv[5], argv[6], argv[7], argv[8]);
        if (mode == "step")
            return run_step(config, argc > 3 ? argument(argv[3]) : 60.0);
        if (mode == "preset")
            return run_preset(config, argc > 3 ? static_cast<int>(argument(argv[3])) : -1,
                              argc > 4 ? argument(argv[4]) : 60.0);
        if (mode == "all") {
            int status = run_cold(config);
            if (status == 0)
                status = run_relock(config, 16);
            if (status == 0)
                status = run_step(config, 60.0);
            return status;
        }
        return usage();
    } catch (const std::exception &error) {
        std::fprintf(stderr, "adpll_model: %s\n", error.what());
        return 1;
    }
}
