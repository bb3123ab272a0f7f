#include <cmath>
#include <cstdio>
#include <exception>
#include <functional>
#include <string>
#include <vector>

#include "analysis.h"
#include "config.h"
#include "registers.h"
#include "runs.h"

namespace {

class Bench {
  public:
    void check(const std::string &name, bool ok, const std::string &detail) {
        ++checks_;
        std::printf("%s %s: %s\n", ok ? "pass" : "FAIL", name.c_str(), detail.c_str());
        if (!ok) {
            ++failures_;
            missed_.push_back(name);
        }
    }

    void run(const std::string &name, const std::function<void()> &body) {
        try {
            body();
        } catch (const std::exception &error) {
            check(name, false, std::string("aborted: ") + error.what());
        }
    }

    int finish() const {
        for (const std::string &name : missed_)
            std::printf("missed %s\n", name.c_str());
        std::printf("checks = %d\n", checks_);
        std::printf("failures = %d\n", failures_);
        std::printf("%s\n", failures_ ? "BENCH FAIL" : "BENCH PASS");
        return 0;
    }

  private:
    int checks_ = 0;
    int failures_ = 0;
    std::vector<std::string> missed_;
};

template <typename... Values> std::string format(const char *pattern, Values... values) {
    char text[256];
    std::snprintf(text, sizeof text, pattern, values...);
    return text;
}

// the detector's decision on the first compared edges of one calibration trial
bool replica_leads(const LoopConfig &config, double main_period, double replica_period) {
    double fb = config.dco_start_ps + (15 + config.mmd.start_extra) * main_period + config.mmd.delay_ps;
    double replica = config.replica_start_ps + (15 + config.div16.start_extra) * replica_period +
                     config.div16.delay_ps;
    double sample = fb + config.pd_offset_cal_ps;
    return replica <= sample && sample < replica + config.div16.high_cycles * replica_period;
}

struct Expected {
    bool ok = false;
    int x = -1, y = -1;
};

Expected expected_calibration(const LoopConfig &config) {
    Expected result;
    int band = config.replica_band;
    double main_period = config.period(band, kFineMax);
    for (int x = 0; x <= kFineMax; ++x)
        if (replica_leads(config, main_period, config.replica_period(x))) {
            if (x > 0)
                result.x = x;
            break;
        }
    if (result.x < 0)
        return result;
    for (int y = 0; y <= kFineMax; ++y)
        if (!replica_leads(config, config.period(band + 1, y), config.replica_period(result.x))) {
            if (y > 0)
                result.y = y;
            break;
        }
    result.ok = result.y >= 0;
    return result;
}

LoopConfig quiet(LoopConfig config) {
    config.dco_jitter_ps = 0;
    config.ref_jitter_ps = 0;
    config.pd_noise_ps = 0;
    return config;
}

// main and replica tables together
LoopConfig scaled(LoopConfig config, double scale, double shift_ps = 0) {
    for (int band = 0; band < kBands; ++band) {
        config.period_fine0_ps[band] = config.period_fine0_ps[band] * scale + shift_ps;
        config.period_fine31_ps[band] = config.period_fine31_ps[band] * scale + shift_ps;
    }
    config.replica_fine0_ps = config.replica_fine0_ps * scale + shift_ps;
    config.replica_fine31_ps = config.replica_fine31_ps * scale + shift_ps;
    return config;
}

constexpr double kLockLimitPs = 100;

// lock that holds at the ratio set, with the output ungated
void check_locked(Bench &bench, const std::string &name, Loop &loop, int ratio) {
    double period = loop.config().ref_period_ps;
    // out_en follows locked by a reference cycle
    loop.run_cycles(2);
    bench.check(name + " ratio", loop.applied().n_sel == ratio, format("n_sel %d, expected %d", loop.applied().n_sel, ratio));
    bench.check(name + " out_en", loop.applied().out_en, "output ungated after lock");
    loop.clear_ungated();
    long edges = loop.dco_edges();
    double from = loop.now();
    std::vector<double> errors = locked_errors(loop, 128);
    bool holds = holds_lock(errors, kLockLimitPs);
    double worst = 0;
    for (double error : errors)
        worst = std::isnan(error) ? INFINITY : std::max(worst, std::fabs(error));
    bench.check(name + " holds", holds, format("128 cycles, largest phase error %.1f ps", worst));
    double mean_period = (loop.now() - from) / std::max(1L, loop.dco_edges() - edges);
    double error_ppm = (mean_period * ratio / period - 1) * 1e6;
    bench.check(name + " frequency", std::fabs(error_ppm) < 2000, format("mean period %.3f ps, %.0f ppm", mean_period, error_ppm));
    bench.check(name + " code map", loop.thermometer_errors() == 0, format("%ld coarse words not a thermometer", loop.thermometer_errors()));
}

void check_calibration(Bench &bench, const std::string &name, Loop &loop, const Expected &expected) {
    int status = loop.read_register(reg::status);
    int x = loop.read_register(reg::cal_x);
    int y = loop.read_register(reg::cal_y);
    int step = loop.read_register(reg::step);
    int margin = loop.read_register(reg::step_margin);
    bench.check(name + " status", (status & reg::status_cal_done) && !(status & reg::status_cal_failed),
                format("status 0x%02x", status));
    bench.check(name + " x", x == expected.x, format("x %d, expected %d", x, expected.x));
    bench.check(name + " y", y == expected.y, format("y %d, expected %d", y, expected.y));
    int want = std::min(expected.y + margin, kFineMax);
    bench.check(name + " step", step == want, format("Step %d, expected %d", step, want));
}

void cold_start_case(Bench &bench, const LoopConfig &base, int ratio) {
    std::string name = "cold_n" + std::to_string(ratio);
    LoopConfig config = quiet(base);
    Loop loop(config);
    loop.start();
    // the logic holds reset for two more edges after rst_n rises
    loop.run_cycles(4);
    double write = loop.write_register(reg::n_ratio, ratio);
    bool locked = loop.run_until_locked(5e6);
    bench.check(name + " lock", locked, format("lock %.0f ns after the write of N", (loop.now() - write) / 1000));
    if (!locked)
        return;
    bench.check(name + " replica band", loop.replica_band_errors() == 0,
                format("calibration at bands %d and %d", config.replica_band, config.replica_band + 1));
    check_calibration(bench, name, loop, expected_calibration(config));
    check_locked(bench, name, loop, ratio);
    bench.check(name + " divider", loop.miscounts() == 0, format("%ld miscounted edges", loop.miscounts()));
}

void failed_calibration_case(Bench &bench, const std::string &name, const LoopConfig &config) {
    Expected expected = expected_calibration(config);
    bench.check(name + " setup", !expected.ok, "table chosen so that calibration cannot succeed");
    Loop loop(config);
    loop.start();
    bool locked = loop.run_until_locked(5e6);
    bench.check(name + " lock", locked, format("lock at %.0f ns", loop.now() / 1000));
    if (!locked)
        return;
    int status = loop.read_register(reg::status);
    int step = loop.read_register(reg::step);
    int fallback = loop.read_register(reg::default_step);
    bench.check(name + " status", (status & reg::status_cal_done) && (status & reg::status_cal_failed),
                format("status 0x%02x", status));
    bench.check(name + " step", step == fallback, format("Step %d, default %d", step, fallback));
    check_locked(bench, name, loop, 16);
}

void slow_trial_case(Bench &bench, const std::string &name, const LoopConfig &config) {
    Expected expected = expected_calibration(config);
    double main_period = config.period(config.replica_band, kFineMax);
    double arrival = config.dco_start_ps + (15 + config.mmd.start_extra) * main_period + config.mmd.delay_ps +
                     config.logic_delay_ps;
    bench.check(name + " setup", expected.ok && arrival > 4000,
                format("compared edge %.0f ps after the reference edge that releases the trial", arrival));
    Loop loop(config);
    loop.start();
    bool locked = loop.run_until_locked(5e6);
    bench.check(name + " lock", locked, format("lock at %.0f ns", loop.now() / 1000));
    if (locked)
        check_calibration(bench, name, loop, expected);
}

void request_while_locked_case(Bench &bench, const LoopConfig &base, int last_decision) {
    std::string name = "request_after_early" + std::to_string(last_decision);
    LoopConfig config = quiet(base);
    Loop loop(config);
    loop.start();
    if (!loop.run_until_locked(5e6)) {
        bench.check(name + " first lock", false, "no lock before the request");
        return;
    }
    loop.run_cycles(16);

    // the write lands on the reference edge after a decision of the wanted sign
    int waited = 0;
    while (loop.decisions().empty() || loop.decisions().back().value != last_decision) {
        loop.run_cycles(1);
        if (++waited > 64)
            break;
    }
    bench.check(name + " setup", waited <= 64, format("loop decision %d held at the request", last_decision));
    loop.write_register(reg::control, reg::control_calibrate);
    bool unlocked = loop.run_until_unlocked(3 * config.ref_period_ps);
    bench.check(name + " gated", unlocked, "locked falls on the request");
    bool locked = loop.run_until_locked(5e6);
    bench.check(name + " relock", locked, "lock after the new calibration");
    if (!locked)
        return;
    bench.check(name + " cleared", loop.stale_early_edges() == 0,
                format("%ld reference edges of a trial saw a decision from before its release", loop.stale_early_edges()));
    check_calibration(bench, name, loop, expected_calibration(config));
    check_locked(bench, name, loop, 16);
}

void band_edge_dither_case(Bench &bench, const LoopConfig &base) {
    std::string name = "dither";
    LoopConfig config = quiet(base);
    Expected expected = expected_calibration(config);
    bench.check(name + " setup", expected.ok, "calibration expected to pass");
    if (!expected.ok)
        return;
    int step = std::min(expected.y + 1, kFineMax);

    // place 250 ps midway between T(c, 31) and T(c+1, Step) for the crossing nearest it
    double target = config.ref_period_ps / 16;
    int crossing = 0;
    double best = INFINITY;
    for (int band = 0; band < kBands - 1; ++band) {
        double middle = (config.period(band, kFineMax) + config.period(band + 1, step)) / 2;
        if (std::fabs(middle - target) < best) {
            best = std::fabs(middle - target);
            crossing = band;
        }
    }
    double shift = target - (config.period(crossing, kFineMax) + config.period(crossing + 1, step)) / 2;
    config = scaled(config, 1.0, shift);
    bench.check(name + " window", config.period(crossing, kFineMax) > target && config.period(crossing + 1, step) < target,
                format("T(c,31) %.1f ps, T(c+1,Step) %.1f ps around %.1f ps", config.period(crossing, kFineMax),
                       config.period(crossing + 1, step), target));

    Loop loop(config);
    loop.start();
    bool locked = loop.run_until_locked(5e6);
    bench.check(name + " lock", locked, "lock at a crossing");
    if (!locked)
        return;
    loop.run_cycles(16);
    size_t before = loop.band_changes().size();
    check_locked(bench, name, loop, 16);
    loop.run_cycles(256);
    size_t changes = loop.band_changes().size() - before;
    bench.check(name + " one band", changes <= 1,
                format("%zu band changes in 384 locked cycles, at band %d fine %d with Step %d", changes, loop.band(),
                       loop.applied().fine, step));
}

void band_edge_acquisition_case(Bench &bench, const LoopConfig &base) {
    LoopConfig quiet_base = quiet(base);
    int misses = 0, runs = 0;
    for (int band = 0; band < kBands; ++band)
        for (int fine : {0, kFineMax}) {
            // the edge of the band, 0.3 of a fine step inside it
            double inside = 0.3 * quiet_base.fine_step(band) * (fine == 0 ? -1 : 1);
            double edge = quiet_base.period(band, fine) + inside;
            int ratio = 16;
            double scale = 0;
            for (int n = 8; n <= 16; ++n) {
                double candidate = quiet_base.ref_period_ps / n / edge;
                if (scale == 0 || std::fabs(std::log(candidate)) < std::fabs(std::log(scale))) {
                    scale = candidate;
                    ratio = n;
                }
            }
            LoopConfig config = scaled(quiet_base, scale);
            // the divider limit is not under test here, and scaled tables can pass it
            config.mmd.fmax_ghz = config.div16.fmax_ghz = 1000;
            std::string name = "edge_c" + std::to_string(band) + "_f" + std::to_string(fine);
            Loop loop(config);
            loop.start();
            loop.run_cycles(4);
            if (ratio != 16)
                loop.write_register(reg::n_ratio, ratio);
            bool locked = loop.run_until_locked(5e6);
            std::vector<double> errors;
            if (locked)
                errors = locked_errors(loop, 128);
            bool ok = locked && holds_lock(errors, kLockLimitPs);
            ++runs;
            if (!ok) {
                ++misses;
                bench.check(name, false, format("N %d, table scale %.3f, %s", ratio, scale, locked ? "lock does not hold" : "no lock"));
            }
        }
    bench.check("edge all", misses == 0, format("%d of %d band-edge targets locked", runs - misses, runs));
}

void frequency_jump_case(Bench &bench, const LoopConfig &base) {
    std::string name = "jump";
    LoopConfig config = quiet(base);
    Loop loop(config);
    loop.start();
    if (!loop.run_until_locked(5e6)) {
        bench.check(name + " first lock", false, "no lock before the jump");
        return;
    }
    loop.run_cycles(32);

    // 3% slower, far beyond what Kp = 1 follows
    double jump = loop.now();
    loop.set_period_scale(1.03);
    bool lost = loop.run_until_unlocked(64 * config.ref_period_ps);
    bench.check(name + " detected", lost, format("loss of lock %.0f ns after the jump", (loop.now() - jump) / 1000));
    if (!lost)
        return;
    int status = loop.read_register(reg::status);
    bench.check(name + " status", (status & reg::status_loss_seen) != 0, format("status 0x%02x", status));
    double loss = loop.now();
    bool locked = loop.run_until_locked(5e6);
    bench.check(name + " relock", locked && loop.now() - loss < 1.5e6,
                format("relock %.0f ns after the loss", (loop.now() - loss) / 1000));
    if (locked)
        check_locked(bench, name, loop, 16);
}

} // namespace

int main(int argc, char **argv) {
    if (argc != 2) {
        std::fprintf(stderr, "usage: logic_bench PARAMS\n");
        return 2;
    }
    LoopConfig base;
    try {
        base = LoopConfig::from(Params::load(argv[1]));
    } catch (const std::exception &error) {
        std::fprintf(stderr, "logic_bench: %s\n", error.what());
        return 1;
    }
    Bench bench;

    for (int ratio : {8, 12, 16})
        bench.run("cold_n" + std::to_string(ratio), [&] { cold_start_case(bench, base, ratio); });

    // replica faster than (K, 31) at x = 0
    bench.run("no_overlap_replica", [&] {
        LoopConfig config = quiet(base);
        double main = config.period(config.replica_band, kFineMax);
        config.replica_fine0_ps = main - 10;
        config.replica_fine31_ps = main - 35;
        failed_calibration_case(bench, "no_overlap_replica", config);
    });
    // replica slower than (K, 31) at x = 31
    bench.run("replica_never_leads", [&] {
        LoopConfig config = quiet(base);
        double main = config.period(config.replica_band, kFineMax);
        config.replica_fine0_ps = main + 35;
        config.replica_fine31_ps = main + 10;
        failed_calibration_case(bench, "replica_never_leads", config);
    });
    // main band K+1 faster than the replica at every code, so pass 2 fails at y = 0
    bench.run("no_overlap_main", [&] {
        LoopConfig config = quiet(base);
        int band = config.replica_band + 1;
        double gap = config.period_fine0_ps[band] - config.period_fine31_ps[band - 1] + 30;
        config.period_fine0_ps[band] -= gap;
        config.period_fine31_ps[band] -= gap;
        failed_calibration_case(bench, "no_overlap_main", config);
    });

    // compared edge past 4.0 ns, at the ss arrival of the plan and with the table scaled by the ss/tt delay ratio
    bench.run("slow_trial_4ns", [&] {
        LoopConfig config = quiet(base);
        double main = config.period(config.replica_band, kFineMax);
        double fixed = config.dco_start_ps + config.mmd.delay_ps + config.logic_delay_ps;
        double scale = (4100 - fixed) / (15 * main);
        slow_trial_case(bench, "slow_trial_4ns", scaled(config, scale));
    });
    bench.run("slow_trial_ss", [&] { slow_trial_case(bench, "slow_trial_ss", scaled(quiet(base), 6.9 / 5.0)); });

    for (int decision : {1, 0})
        bench.run("request_after_early" + std::to_string(decision),
                  [&] { request_while_locked_case(bench, base, decision); });

    bench.run("dither", [&] { band_edge_dither_case(bench, base); });
    bench.run("edge", [&] { band_edge_acquisition_case(bench, base); });
    bench.run("jump", [&] { frequency_jump_case(bench, base); });

    return bench.finish();
}
