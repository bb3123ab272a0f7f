#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <exception>
#include <functional>
#include <random>
#include <stdexcept>
#include <string>
#include <utility>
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

// logic registers and status bits beyond those the model names
constexpr int kRegBand = 12;
constexpr int kRegFine = 13;
constexpr int kRegGear = 14;
constexpr int kRegFineStep = 15;
constexpr int kControlHold = 1 << 2;
constexpr int kStatusTrack = 3 << 4;
constexpr int kStatusAtLimit = 1 << 6;
constexpr int kStatusLossRun = 1 << 7;
constexpr int kStatusLossLimit = 1 << 8;
constexpr int kStatusLossCount = 1 << 9;

// loss-of-lock run rule of the logic, phase in 1/64 ps
constexpr int kLossRunMin = 16;
constexpr int kLossRunPhase = 150 * 64;

int loss_run(int ratio, int kp, int fine_step) {
    if (kp <= 0 || fine_step <= 0)
        throw std::runtime_error("the run rule needs Kp and Tf above zero");
    int run = kLossRunMin + 1;
    while (run * ratio * kp * fine_step <= kLossRunPhase)
        ++run;
    return run;
}

std::string loss_causes(int status) {
    std::string text;
    for (auto [bit, name] : {std::pair{kStatusLossRun, "run"}, {kStatusLossLimit, "limit"}, {kStatusLossCount, "count"}})
        if (status & bit)
            text += text.empty() ? name : std::string("+") + name;
    return text.empty() ? "none" : text;
}

int longest_run(const std::vector<Change> &decisions, double from_ps) {
    int longest = 0, run = 0, last = -1;
    for (const Change &decision : decisions) {
        if (decision.time_ps < from_ps)
            continue;
        run = decision.value == last ? run + 1 : 1;
        last = decision.value;
        longest = std::max(longest, run);
    }
    return longest;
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

// the calibration decision after the reference edge that releases the trial
double compared_arrival(const LoopConfig &config) {
    double main_period = config.period(config.replica_band, kFineMax);
    return config.logic_delay_ps + config.dco_start_ps + (15 + config.mmd.start_extra) * main_period +
           config.mmd.delay_ps + config.pd_delay_ps;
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
    double arrival = compared_arrival(config);
    bench.check(name + " setup", expected.ok && arrival > config.ref_period_ps,
                format("decision %.0f ps after the reference edge that releases the trial", arrival));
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

// lock at N from a cold start
bool lock_at(Loop &loop, int ratio) {
    loop.start();
    loop.run_cycles(4);
    if (ratio != 16)
        loop.write_register(reg::n_ratio, ratio);
    return loop.run_until_locked(5e6);
}

// reference phase steps at 32 points of the locked limit cycle, with the detector's noise on
void phase_step_case(Bench &bench, const LoopConfig &base, int ratio, double step_ps, const std::string &prefix = "") {
    std::string name = prefix + format("step_n%d_%s%.0f", ratio, step_ps < 0 ? "minus" : "plus", std::fabs(step_ps));
    int held = 0, longest = 0, phases = 32, kp = 0, fine_step = 0;
    double worst = 0;
    std::string lost;
    for (int phase = 0; phase < phases; ++phase) {
        LoopConfig config = base;
        config.seed = base.seed + 1000 * ratio + 100 * (step_ps < 0) + phase;
        Loop loop(config);
        if (!lock_at(loop, ratio)) {
            lost += format(" %d (no first lock)", phase);
            continue;
        }
        kp = loop.read_register(reg::kp);
        fine_step = loop.read_register(kRegFineStep);
        loop.run_cycles(32 + phase);
        loop.run_until(loop.next_ref_edge() + config.ref_period_ps / 2);
        double from = loop.next_ref_edge();
        size_t changes = loop.locked_changes().size();
        loop.ref_phase_step(step_ps);
        std::vector<double> errors = locked_errors(loop, 192);
        int status = loop.read_register(reg::status);
        bool kept = loop.locked_changes().size() == changes && !(status & reg::status_loss_seen);
        longest = std::max(longest, longest_run(loop.decisions(), from));
        for (double error : errors)
            worst = std::isnan(error) ? INFINITY : std::max(worst, std::fabs(error));
        if (kept)
            ++held;
        else
            lost += format(" %d (%s)", phase, loss_causes(status).c_str());
    }
    int threshold = loss_run(ratio, kp, fine_step);
    bench.check(name + " no loss", held == phases,
                format("%d of %d phases held lock, longest run after the step %d against %d, largest error %.1f ps%s%s",
                       held, phases, longest, threshold, worst, lost.empty() ? "" : ", lost at", lost.c_str()));
}

// a change the loop cannot follow, made after lock by scaling every DCO period
void sudden_loss_case(Bench &bench, const std::string &name, const LoopConfig &base, int ratio, double scale,
                      int cause) {
    LoopConfig config = quiet(base);
    Loop loop(config);
    if (!lock_at(loop, ratio)) {
        bench.check(name + " first lock", false, "no lock before the change");
        return;
    }
    loop.run_cycles(32);
    double change = loop.now();
    loop.set_period_scale(scale);
    bool lost = loop.run_until_unlocked(64 * config.ref_period_ps);
    double cycles = (loop.now() - change) / config.ref_period_ps;
    bench.check(name + " detected", lost, format("N %d, periods scaled by %.4f, loss of lock %.1f cycles later", ratio, scale, cycles));
    if (!lost)
        return;
    int status = loop.read_register(reg::status);
    bench.check(name + " status", (status & reg::status_loss_seen) && (cause == 0 || (status & cause)),
                format("status 0x%03x, loss by %s", status, loss_causes(status).c_str()));
}

// a DCO that drifts slowly until the word sits at one end, locked three LSB inside it
void limit_case(Bench &bench, const LoopConfig &base, int ratio, bool top) {
    std::string name = top ? "limit_top" : "limit_bottom";
    LoopConfig config = quiet(base);
    int band = top ? kBands - 1 : 0;
    double target = config.ref_period_ps / ratio;
    config = scaled(config, target / config.period(band, top ? kFineMax - 3 : 3));
    config.mmd.fmax_ghz = config.div16.fmax_ghz = 1000;
    Loop loop(config);
    if (!lock_at(loop, ratio)) {
        bench.check(name + " first lock", false, "no lock near the end of the word");
        return;
    }
    loop.run_cycles(32);

    // a 64th of a fine step a cycle, slower than the integral path follows
    double rate = config.fine_step(band) / target / 64 * (top ? 1 : -1);
    int cycles = 0;
    while (loop.applied().locked && cycles < 4096) {
        loop.set_period_scale(1 + rate * ++cycles);
        loop.run_cycles(1);
    }
    bool lost = !loop.applied().locked;
    bench.check(name + " detected", lost, format("N %d, loss of lock after %d cycles of drift", ratio, cycles));
    if (!lost)
        return;
    int status = loop.read_register(reg::status);
    bench.check(name + " loss", (status & reg::status_loss_seen) && (status & kStatusLossLimit),
                format("status 0x%03x, loss by %s", status, loss_causes(status).c_str()));

    // two LSB further out, the next acquisition ends at the same end and stays there
    loop.set_period_scale(1 + rate * (cycles + 128));
    int waited = 0;
    status = 0;
    while (!(status & kStatusAtLimit) && waited < 512) {
        status = loop.read_register(reg::status);
        ++waited;
    }
    bench.check(name + " status", (status & kStatusAtLimit) && (status & kStatusTrack) == kStatusTrack &&
                                      !(status & reg::status_locked),
                format("status 0x%03x after %d reads, word %d", status, waited, loop.read_register(reg::code)));
}

struct Pins {
    bool div_rst;
    bool dco_en;
    bool cal_mode;
};

// releases whose divider left reset on the same reference edge as the DCO or later; one sample a cycle
int early_releases(const std::vector<Pins> &samples, int &releases) {
    int early = 0;
    releases = 0;
    for (size_t index = 0; index < samples.size(); ++index) {
        if (!samples[index].dco_en || (index > 0 && samples[index - 1].dco_en))
            continue;
        ++releases;
        if (index == 0 || samples[index - 1].div_rst || samples[index].div_rst)
            ++early;
    }
    return early;
}

// the pins between reference edges, until locked
bool sample_pins(Loop &loop, std::vector<Pins> &samples, int cycles) {
    for (int cycle = 0; cycle < cycles; ++cycle) {
        loop.run_until(loop.next_ref_edge() + loop.config().ref_period_ps / 2);
        const LogicOutputs &pins = loop.applied();
        samples.push_back(Pins{pins.div_rst, pins.dco_en, pins.cal_mode});
        if (pins.locked)
            return true;
    }
    return false;
}

void release_check_case(Bench &bench) {
    int releases = 0;
    std::vector<Pins> good = {{true, false, false}, {false, false, false}, {false, true, false}, {true, false, false},
                              {false, false, false}, {false, true, false}};
    std::vector<Pins> same_edge = {{true, false, false}, {false, true, false}};
    std::vector<Pins> swapped = {{true, false, false}, {true, true, false}, {false, true, false}};
    bool ok = early_releases(good, releases) == 0 && releases == 2 && early_releases(same_edge, releases) == 1 &&
              early_releases(swapped, releases) == 1 && early_releases({{false, true, false}}, releases) == 1;
    bench.check("release check", ok, "known sequences: two good releases, one on the same edge, one before the divider");
}

void release_case(Bench &bench, const LoopConfig &base) {
    std::string name = "release";
    Loop loop(quiet(base));
    loop.start();
    std::vector<Pins> start, relock, preset;
    bool locked = sample_pins(loop, start, 2000);
    loop.write_register(reg::n_ratio, 12);
    locked = locked && sample_pins(loop, relock, 2000);
    // the code that the loop holds, with the integral's fraction at its middle
    int band = loop.read_register(kRegBand), fine = loop.read_register(kRegFine);
    loop.write_register(reg::preset, reg::preset_value(band, fine, 8));
    loop.write_register(reg::control, reg::control_preset);
    locked = locked && sample_pins(loop, preset, 2000);
    bench.check(name + " lock", locked, "cold start, a write of N and a preset start each lock");

    int calibration = 0;
    for (size_t index = 1; index < start.size(); ++index)
        calibration += start[index].dco_en && !start[index - 1].dco_en && start[index].cal_mode;
    int start_releases = 0, relock_releases = 0, preset_releases = 0;
    int early = early_releases(start, start_releases) + early_releases(relock, relock_releases) +
                early_releases(preset, preset_releases);
    // a noiseless calibration takes two agreeing trials at every code of both passes
    Expected expected = expected_calibration(quiet(base));
    int trials = 2 * (expected.x + 1 + expected.y + 1);
    bench.check(name + " divider first", early == 0 && calibration == trials && start_releases - calibration == 10 &&
                                             relock_releases == 10 && preset_releases == 1,
                format("%d releases with the divider not out of reset a cycle before; %d calibration (expected %d), "
                       "%d + %d acquisition and %d preset trials",
                       early, calibration, trials, start_releases - calibration, relock_releases, preset_releases));
}

// the preset start runs the gear shift for the length in its register
void gear_case(Bench &bench, const LoopConfig &base, int gear) {
    std::string name = "gear" + std::to_string(gear);
    LoopConfig config = quiet(base);
    Loop loop(config);
    if (!lock_at(loop, 16)) {
        bench.check(name + " first lock", false, "no lock before the preset start");
        return;
    }
    loop.run_cycles(32);
    int word = loop.read_register(reg::code);
    int step = loop.read_register(reg::default_step);
    if (gear != 16)
        loop.write_register(kRegGear, gear);
    int length = loop.read_register(kRegGear);
    int band, fine;
    preset_code(word - 4, step, band, fine);
    loop.write_register(reg::preset, reg::preset_value(band, fine, 8));
    loop.write_register(reg::control, reg::control_preset);
    bool locked = loop.run_until_locked(5e6);
    bench.check(name + " lock", locked && length == gear, format("gear length %d, preset four LSB below lock", length));
    if (!locked)
        return;

    // the largest word change in the first 16 updates and after them
    double release = loop.dco_en_changes().back().time_ps;
    double gear_end = release + 16.75 * config.ref_period_ps;
    int first = 0, later = 0, last = -1;
    for (const Change &change : loop.code_changes()) {
        if (change.time_ps < release)
            continue;
        int now = change.value / 32 * (32 - step) + change.value % 32;
        int &largest = change.time_ps < gear_end ? first : later;
        if (last >= 0)
            largest = std::max(largest, std::abs(now - last));
        last = now;
    }
    bool ok = gear ? first >= 4 && later <= 3 : first <= 3 && later <= 3;
    bench.check(name + " gains", ok, format("largest word change %d in the first 16 updates, %d after", first, later));
}

// a write of N that leaves it as it is: no restart, and the loop stays locked and ungated
void same_n_case(Bench &bench, const LoopConfig &base, int ratio, int clamped) {
    std::string name = "same_n" + std::to_string(ratio);
    LoopConfig config = quiet(base);
    Loop loop(config);
    if (!lock_at(loop, ratio)) {
        bench.check(name + " first lock", false, "no lock before the writes");
        return;
    }
    loop.run_cycles(34);
    size_t enables = loop.dco_en_changes().size(), locks = loop.locked_changes().size();
    size_t gates = loop.out_en_changes().size();
    for (int value : {ratio, clamped}) {
        loop.write_register(reg::n_ratio, value);
        loop.run_cycles(64);
    }
    int status = loop.read_register(reg::status);
    int stored = loop.read_register(reg::n_ratio);
    bool kept = loop.dco_en_changes().size() == enables && loop.locked_changes().size() == locks &&
                loop.out_en_changes().size() == gates && loop.applied().locked && loop.applied().out_en;
    bench.check(name + " kept", kept && stored == ratio && !(status & reg::status_loss_seen),
                format("writes of %d and %d at N %d: %zu dco_en, %zu locked and %zu out_en changes, N reads %d, "
                       "status 0x%03x",
                       ratio, clamped, ratio, loop.dco_en_changes().size() - enables,
                       loop.locked_changes().size() - locks, loop.out_en_changes().size() - gates, stored, status));

    // another N still restarts
    int other = 12;
    loop.write_register(reg::n_ratio, other);
    bool unlocked = loop.run_until_unlocked(3 * config.ref_period_ps);
    bench.check(name + " other", unlocked && !loop.applied().out_en, format("a write of %d gates the output", other));
    bool locked = loop.run_until_locked(5e6);
    bench.check(name + " relock", locked, format("lock at N %d", other));
    if (locked)
        check_locked(bench, name, loop, other);
}

// a write of the N in use during acquisition leaves the search running, and in preset mode leaves the loop
void same_n_start_case(Bench &bench, const LoopConfig &base) {
    std::string name = "same_n_start";
    LoopConfig config = quiet(base);
    Loop loop(config);
    loop.start();
    loop.run_cycles(4);
    loop.write_register(reg::n_ratio, 12);
    while (loop.applied().cal_mode || loop.dco_en_changes().size() < 3)
        loop.run_cycles(1);
    size_t from = loop.dco_en_changes().size();
    // three acquisition trials in
    loop.run_cycles(33);
    loop.write_register(reg::n_ratio, 12);
    bool locked = loop.run_until_locked(5e6);
    int releases = 0;
    for (size_t index = from; index < loop.dco_en_changes().size(); ++index)
        releases += loop.dco_en_changes()[index].value;
    bench.check(name + " acquisition", locked && releases == 10,
                format("%d acquisition trials after the last calibration trial, write of N = 12 in the fourth",
                       releases));
    if (!locked)
        return;

    loop.run_cycles(32);
    int band = loop.read_register(kRegBand), fine = loop.read_register(kRegFine);
    loop.write_register(reg::preset, reg::preset_value(band, fine, 8));
    loop.write_register(reg::control, reg::control_preset);
    if (!loop.run_until_locked(5e6)) {
        bench.check(name + " preset lock", false, "no lock in preset mode");
        return;
    }
    loop.run_cycles(2);
    size_t enables = loop.dco_en_changes().size(), locks = loop.locked_changes().size();
    loop.write_register(reg::n_ratio, 12);
    loop.run_cycles(64);
    bool kept = loop.dco_en_changes().size() == enables && loop.locked_changes().size() == locks &&
                loop.applied().out_en;
    bench.check(name + " preset", kept, "a write of the N in use in preset mode leaves the loop locked");
    loop.write_register(reg::n_ratio, 16);
    bool unlocked = loop.run_until_unlocked(3 * config.ref_period_ps);
    locked = unlocked && loop.run_until_locked(5e6);
    bench.check(name + " preset other", locked && loop.dco_en_changes().size() - enables == 2,
                "a write of another N restarts from the preset with one trial");
}

// calibration with the first trials at one code disturbed towards "the replica leads"
struct Disturbance {
    bool second_pass;
    int code;
    int trials;
};

void majority_case(Bench &bench, const LoopConfig &base, const std::string &name, Disturbance disturbance,
                   int want_x, int want_y) {
    LoopConfig config = quiet(base);
    Loop loop(config);
    loop.start();
    int releases = 0, at_code = 0;
    size_t seen = loop.dco_en_changes().size();
    double limit = loop.now() + 5e6;
    while (!(loop.read_register(reg::status) & reg::status_cal_done) && loop.now() < limit) {
        for (int part = 0; part < 8; ++part) {
            loop.run_until(loop.now() + config.ref_period_ps / 16);
            for (; seen < loop.dco_en_changes().size(); ++seen) {
                if (!loop.dco_en_changes()[seen].value || !loop.applied().cal_mode)
                    continue;
                ++releases;
                bool second = loop.band() == config.replica_band + 1;
                int code = second ? loop.applied().fine : loop.applied().rep_fine;
                if (second != disturbance.second_pass || code != disturbance.code)
                    continue;
                // a late main edge makes the replica lead by far more than a fine step at the detector
                if (at_code++ < disturbance.trials)
                    loop.dco_phase_shift(40);
            }
        }
    }
    int x = loop.read_register(reg::cal_x), y = loop.read_register(reg::cal_y);
    int status = loop.read_register(reg::status);
    bool ok = (status & reg::status_cal_done) && !(status & reg::status_cal_failed) && x == want_x && y == want_y;
    bench.check(name, ok, format("%d of the trials at %s %d disturbed: x %d, y %d, expected %d and %d; %d trials at "
                                 "that code, %d in all",
                                 disturbance.trials, disturbance.second_pass ? "y" : "x", disturbance.code, x, y,
                                 want_x, want_y, at_code, releases));
}

void majority_cases(Bench &bench, const LoopConfig &base) {
    Expected expected = expected_calibration(quiet(base));
    bench.check("majority setup", expected.ok && expected.x >= 1, format("x %d, y %d", expected.x, expected.y));
    if (!expected.ok || expected.x < 1)
        return;
    // one flipped trial is outvoted; two decide, and pass 2 then starts from the lower x
    majority_case(bench, base, "majority x one", {false, expected.x - 1, 1}, expected.x, expected.y);
    majority_case(bench, base, "majority y one", {true, expected.y, 1}, expected.x, expected.y);
    majority_case(bench, base, "majority y two", {true, expected.y, 2}, expected.x, expected.y + 1);
}

// the preset register read back, and a preset start that takes band, fine code and fraction
void preset_readback_case(Bench &bench, const LoopConfig &base) {
    std::string name = "preset_readback";
    Loop readback(quiet(base));
    readback.start();
    readback.run_cycles(4);
    std::string misread;
    for (int value : {0x3fff, 0x2aaa, 0x1555, 0xffff, 0}) {
        readback.write_register(reg::preset, value);
        int read = readback.read_register(reg::preset);
        if (read != (value & 0x3fff))
            misread += format(" 0x%04x read 0x%04x", value, read);
    }
    bench.check(name + " bits", misread.empty(),
                misread.empty() ? "14 bits read back, bits 15:14 read 0" : misread.c_str());

    // lock two LSB above a code of band c+1 whose fine code is below Step, so the start raises the code
    LoopConfig config = quiet(base);
    int step = readback.read_register(reg::default_step), band = 27, fine = 4;
    double target = config.ref_period_ps / 16;
    config = scaled(config, target / config.period(band, fine + 2));
    int word = band * (32 - step) + fine;
    int codes[2] = {-1, -1};
    for (int fraction : {15, 0}) {
        std::string label = name + format(" f%d", fraction);
        Loop loop(config);
        loop.start();
        loop.run_cycles(4);
        loop.write_register(kRegGear, 0);
        loop.write_register(reg::ki, 4);
        int value = reg::preset_value(band, fine, fraction);
        loop.write_register(reg::preset, value);
        int read = loop.read_register(reg::preset);
        loop.write_register(reg::control, reg::control_preset | kControlHold);
        loop.run_cycles(6);
        int status = loop.read_register(reg::status);
        int got_band = loop.read_register(kRegBand), got_fine = loop.read_register(kRegFine);
        int got_word = loop.read_register(reg::code), got_step = loop.read_register(reg::step);
        bench.check(label + " load", read == value && (status & kStatusTrack) == kStatusTrack && got_band == band &&
                                         got_fine == fine && got_word == word && got_step == step,
                    format("PRESET 0x%04x read 0x%04x; band %d, fine %d, word %d, Step %d after the load", value, read,
                           got_band, got_fine, got_word, got_step));

        // the word after each of the first two updates once the hold is released, both raising
        double release = loop.write_register(reg::control, reg::control_preset);
        int first = loop.read_register(reg::code);
        int second = loop.read_register(reg::code);
        int raises = 0, decisions = 0;
        for (const Change &decision : loop.decisions())
            if (decision.value < 2 && decision.time_ps > release - config.ref_period_ps &&
                decision.time_ps < loop.now()) {
                ++decisions;
                raises += !decision.value;
            }
        bool raised = decisions >= 2 && raises == decisions && first == word + 1;
        bench.check(label + " raise", raised, format("words %d and %d after the first two updates from %d, %d of %d "
                                                     "decisions raising", first, second, word, raises, decisions));
        if (raised)
            codes[fraction ? 0 : 1] = second;
    }
    // with Ki = 1/16 the first raise carries a fraction of 15 into the whole part, and the second update shows it
    bench.check(name + " fraction", codes[0] == word + 2 && codes[1] == word + 1,
                format("second update to %d with fraction 15 and %d with 0, expected %d and %d", codes[0], codes[1],
                       word + 2, word + 1));
}

// the lock band's fine step set to a corner's, every period scaled about 250 ps so that lock stays at the
// same code of the table
LoopConfig corner_config(const LoopConfig &base, double fine_step_ps, double &scale) {
    double target = base.ref_period_ps / 16;
    int band = 0;
    while (band < kBands - 1 && base.period(band, kFineMax) > target)
        ++band;
    scale = fine_step_ps / base.fine_step(band);
    return scaled(base, scale, target * (1 - scale));
}

// the locked limit cycle with noise over a long run
void limit_cycle_case(Bench &bench, const std::string &prefix, const LoopConfig &config, int ratio) {
    std::string name = prefix + "hold_n" + std::to_string(ratio);
    Loop loop(config);
    if (!lock_at(loop, ratio)) {
        bench.check(name, false, "no first lock");
        return;
    }
    size_t locks = loop.locked_changes().size();
    double from = loop.now();
    loop.run_cycles(2048);
    int status = loop.read_register(reg::status);
    int fine_step = loop.read_register(kRegFineStep);
    bench.check(name, loop.locked_changes().size() == locks && !(status & reg::status_loss_seen),
                format("2048 locked cycles, FINE_STEP %d, longest run %d against %d, status 0x%03x", fine_step,
                       longest_run(loop.decisions(), from), loss_run(ratio, 1, fine_step), status));
}

// a frequency step beyond pull-in: lost, and locked again, within the relock budget of the step
void frequency_step_case(Bench &bench, const std::string &prefix, const LoopConfig &base, int ratio, double scale) {
    std::string name = prefix + format("freq_n%d_%s", ratio, scale > 1 ? "slow" : "fast");
    LoopConfig config = quiet(base);
    Loop loop(config);
    if (!lock_at(loop, ratio)) {
        bench.check(name + " first lock", false, "no lock before the step");
        return;
    }
    loop.run_cycles(32);
    double change = loop.now();
    loop.set_period_scale(scale);
    bool lost = loop.run_until_unlocked(64 * config.ref_period_ps);
    double detected = loop.now() - change;
    int status = loop.read_register(reg::status);
    bench.check(name + " detected", lost && (status & reg::status_loss_seen),
                format("periods scaled by %.2f, loss %.0f ns after the step by %s", scale, detected / 1000,
                       loss_causes(status).c_str()));
    if (!lost)
        return;
    bool locked = loop.run_until_locked(change + 1.5e6 - loop.now());
    bench.check(name + " relock", locked, format("relock %.0f ns after the step", (loop.now() - change) / 1000));
    if (locked)
        check_locked(bench, name, loop, ratio);
}

void corner_cases(Bench &bench, const LoopConfig &base, const std::string &corner, double fine_step_ps) {
    double scale = 0;
    LoopConfig config = corner_config(base, fine_step_ps, scale);
    std::string prefix = corner + "_";
    int band = 0;
    while (band < kBands - 1 && config.period(band, kFineMax) > config.ref_period_ps / 16)
        ++band;
    bench.check(prefix + "table", std::fabs(config.fine_step(band) - fine_step_ps) < 1e-9,
                format("periods scaled by %.4f about 250 ps, fine step %.3f ps in band %d", scale,
                       config.fine_step(band), band));
    for (int ratio : {8, 16}) {
        limit_cycle_case(bench, prefix, config, ratio);
        for (double step : {30.0, 60.0, -30.0, -60.0})
            phase_step_case(bench, config, ratio, step, prefix);
        for (double jump : {1.03, 0.97})
            frequency_step_case(bench, prefix, config, ratio, jump);
    }
}

// writes of N at seeded points of a requested calibration and of the start-up calibration, at a corner's fine step
void cal_write_case(Bench &bench, const LoopConfig &base, const std::string &corner, double fine_step_ps) {
    double scale = 0;
    LoopConfig config = corner_config(base, fine_step_ps, scale);
    // a replica eight of its fine steps slower raises x by eight, so that the calibration takes about 1.1 us and a
    // relock that waited for its end would miss 1.5 us
    double replica_step = (config.replica_fine0_ps - config.replica_fine31_ps) / kFineMax;
    config.replica_fine0_ps += 8 * replica_step;
    config.replica_fine31_ps += 8 * replica_step;
    std::mt19937_64 random(0xca1 + static_cast<uint64_t>(fine_step_ps * 1000));
    std::uniform_int_distribution<int> ratios(8, 16);
    for (int index = 0; index < 8; ++index) {
        bool start_up = index >= 6;
        std::string name = corner + format("_cal_write_%d", index);
        LoopConfig varied = config;
        varied.seed = base.seed + 5000 + index;
        int from = ratios(random), to = ratios(random);
        while (to == (start_up ? 16 : from))
            to = ratios(random);
        double fraction = std::uniform_real_distribution<double>(start_up ? 0.1 : 0.02, start_up ? 0.95 : 0.98)(random);
        CalWrite result = cal_write(varied, from, to, fraction, start_up);
        std::string where = format("%s calibration, N %d to %d at %.0f of %.0f ns", start_up ? "start-up" : "requested",
                                   result.from, to, result.write_ns, result.calibration_ns);
        bench.check(name + " inside", result.inside, where);
        if (!result.locked) {
            bench.check(name + " lock", false, where + ", " + result.stage);
            continue;
        }
        if (start_up)
            bench.check(name + " lock", result.ratio == to && result.after_calibration_ns <= 1500,
                        where + format(": lock at N %d %.1f ns after the calibration, %.1f ns after the write",
                                       result.ratio, result.after_calibration_ns, result.relock_ns));
        else
            bench.check(name + " relock", result.ratio == to && result.relock_ns <= 1500,
                        where + format(": lock at N %d %.1f ns after the write", result.ratio, result.relock_ns));
        bench.check(name + " periods", result.min_period_ps >= 238,
                    format("shortest ungated period %.2f ps, switching %.2f ps", result.ungated_min_ps,
                           result.switching_min_ps));
        bench.check(name + " no loss", !result.loss_seen && std::isfinite(result.phase_rms_ps),
                    format("status 0x%03x, phase %.1f ps rms over 128 cycles", result.status_after, result.phase_rms_ps));

        // a requested calibration ends with the last result and asks to be run again; the start-up one completes
        int after = result.status_after, before = result.status_before;
        bool due = after & reg::status_cal_due;
        bool kept = (after & reg::status_cal_done) &&
                    (after & reg::status_cal_failed) == (before & reg::status_cal_failed) &&
                    result.x_after == result.x_before && result.y_after == result.y_before &&
                    result.step_after == result.step_before;
        bench.check(name + " status", kept && due != start_up,
                    format("status 0x%03x, x %d, y %d, Step %d; %s 0x%03x, x %d, y %d, Step %d", after, result.x_after,
                           result.y_after, result.step_after, start_up ? "without the write" : "before the request",
                           before, result.x_before, result.y_before, result.step_before));
        if (!start_up)
            bench.check(name + " cleared", result.status_again >= 0 && !(result.status_again & reg::status_cal_due) &&
                                               (result.status_again & reg::status_cal_done),
                        format("status 0x%03x after a further request completes", result.status_again));
    }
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
        double transits = (15 + config.mmd.start_extra) * main;
        double scale = (4100 - (compared_arrival(config) - transits)) / transits;
        slow_trial_case(bench, "slow_trial_4ns", scaled(config, scale));
    });
    bench.run("slow_trial_ss", [&] { slow_trial_case(bench, "slow_trial_ss", scaled(quiet(base), 6.9 / 5.0)); });

    for (int decision : {1, 0})
        bench.run("request_after_early" + std::to_string(decision),
                  [&] { request_while_locked_case(bench, base, decision); });

    bench.run("dither", [&] { band_edge_dither_case(bench, base); });
    bench.run("edge", [&] { band_edge_acquisition_case(bench, base); });
    bench.run("jump", [&] { frequency_jump_case(bench, base); });

    for (int ratio : {8, 12, 16})
        for (double step : {30.0, 60.0, -30.0, -60.0})
            bench.run(format("step_n%d", ratio), [&] { phase_step_case(bench, base, ratio, step); });

    // the ratio that the DCO must hold moves by one step of N
    for (int ratio : {8, 12, 16}) {
        int other = ratio == 16 ? 15 : ratio + 1;
        std::string name = "ratio_n" + std::to_string(ratio);
        bench.run(name, [&] { sudden_loss_case(bench, name, base, ratio, double(ratio) / other, 0); });
    }
    // 5% at N = 8 beats the decisions in runs shorter than the run rule
    bench.run("jump_n8", [&] { sudden_loss_case(bench, "jump_n8", base, 8, 1.05, kStatusLossCount); });

    bench.run("limit_bottom", [&] { limit_case(bench, base, 8, false); });
    bench.run("limit_top", [&] { limit_case(bench, base, 16, true); });

    bench.run("release check", [&] { release_check_case(bench); });
    bench.run("release", [&] { release_case(bench, base); });

    for (int gear : {16, 0})
        bench.run("gear" + std::to_string(gear), [&] { gear_case(bench, base, gear); });

    bench.run("same_n16", [&] { same_n_case(bench, base, 16, 20); });
    bench.run("same_n8", [&] { same_n_case(bench, base, 8, 3); });
    bench.run("same_n_start", [&] { same_n_start_case(bench, base); });
    bench.run("majority", [&] { majority_cases(bench, base); });
    bench.run("preset_readback", [&] { preset_readback_case(bench, base); });

    // fine steps of the lock band measured at ss and ff
    bench.run("ss", [&] { corner_cases(bench, base, "ss", 1.146); });
    bench.run("ff", [&] { corner_cases(bench, base, "ff", 0.778); });

    // fine steps of the lock band measured at tt, ss and ff
    for (auto [corner, fine_step] : {std::pair{"tt", 0.919}, {"ss", 1.146}, {"ff", 0.778}})
        bench.run(std::string(corner) + "_cal_write", [&] { cal_write_case(bench, base, corner, fine_step); });

    return bench.finish();
}
