#include <cmath>
#include <cstdio>
#include <fstream>
#include <functional>
#include <sstream>
#include <string>

#include "analysis.h"
#include "config.h"
#include "registers.h"
#include "runs.h"

namespace {

int failures = 0;
int checks = 0;

void expect(bool ok, const std::string &what) {
    ++checks;
    if (!ok) {
        ++failures;
        std::printf("FAIL %s\n", what.c_str());
    }
}

bool near(double value, double want, double tolerance) { return std::fabs(value - want) <= tolerance; }

bool throws(const std::function<void()> &body) {
    try {
        body();
    } catch (const std::exception &) {
        return true;
    }
    return false;
}

std::string plan_text() {
    std::ifstream file("tests/cases/model_tt_plan.txt");
    std::stringstream text;
    text << file.rdbuf();
    return text.str();
}

LoopConfig plan() { return LoopConfig::from(Params::parse(plan_text(), "plan")); }

std::string replaced(std::string text, const std::string &old, const std::string &with) {
    size_t at = text.find(old);
    if (at == std::string::npos)
        throw std::runtime_error("test text lacks " + old);
    return text.replace(at, old.size(), with);
}

void parameter_file() {
    std::string text = plan_text();
    expect(!text.empty(), "plan parameters readable");
    expect(!throws([&] { plan(); }), "plan parameters accepted");
    expect(throws([&] { LoopConfig::from(Params::load("tests/cases/no_such_file.txt")); }), "missing file refused");
    expect(throws([&] { LoopConfig::from(Params::parse(replaced(text, "pd_delay_ps = 40\n", ""), "t")); }),
           "missing parameter refused");
    expect(throws([&] { LoopConfig::from(Params::parse(replaced(text, "pd_delay_ps = 40", "pd_delay_ps = 40ps"), "t")); }),
           "value with a unit refused");
    expect(throws([&] { LoopConfig::from(Params::parse(replaced(text, "pd_delay_ps = 40", "pd_delay_ps ="), "t")); }),
           "empty value refused");
    expect(throws([&] { LoopConfig::from(Params::parse(replaced(text, "pd_delay_ps = 40", "pd_delay_ps 40"), "t")); }),
           "line without '=' refused");
    expect(throws([&] { LoopConfig::from(Params::parse(text + "pd_delay_ps = 41\n", "t")); }), "duplicate refused");
    expect(throws([&] { LoopConfig::from(Params::parse(text + "pd_dleay_ps = 41\n", "t")); }), "unknown name refused");
    expect(throws([&] { LoopConfig::from(Params::parse(replaced(text, "mmd_high_cycles = 4", "mmd_high_cycles = 4.5"), "t")); }),
           "fractional count refused");
    expect(throws([&] { LoopConfig::from(Params::parse(replaced(text, "dco_c05_f31_ps = 628.60", "dco_c05_f31_ps = 800"), "t")); }),
           "T(c,31) above T(c,0) refused");
}

void period_table() {
    LoopConfig config = plan();
    expect(near(config.period(0, 0), 760.2, 1e-9), "T(0,0) from the table");
    expect(near(config.period(31, 31), 165.0, 1e-9), "T(31,31) from the table");
    expect(near(config.period(10, 16), config.period_fine0_ps[10] - 24.8 * 16 / 31, 1e-9), "binary weight of bit 4");
    config.fine_weight[4] = 17;
    double range = config.period_fine0_ps[10] - config.period_fine31_ps[10];
    expect(near(config.period(10, 16), config.period_fine0_ps[10] - range * 17 / 32, 1e-9), "uneven bit weight");
    expect(near(config.period(10, 31), config.period_fine31_ps[10], 1e-9), "T(c,31) kept with uneven weights");
    expect(near(config.replica_period(31), config.replica_fine31_ps, 1e-9), "replica table end");
}

void sampled_level() {
    SampledLevel level;
    level.set(100, true);
    level.set(200, false);
    expect(!level.at(50), "low before the rise");
    expect(level.at(150), "high between the edges");
    expect(!level.at(250), "a level that rose and fell reads low");
    expect(level.at(100), "an edge exactly at the sample counts");
}

void linear_loop() {
    // small gain: first-order, f3dB = G * Kp * fref / (2 pi)
    for (double sigma : {12.8 * std::sqrt(2 / M_PI) / 0.005, 12.8 * std::sqrt(2 / M_PI) / 0.01}) {
        LinearLoop loop{16, 0.8, 1, 0, sigma, 4000};
        double want = loop.gain() * 250e6 / (2 * M_PI);
        expect(near(loop.bandwidth_hz(), want, 0.03 * want), "first-order bandwidth");
    }
    LinearLoop narrow{16, 0.8, 1, 0, 2000, 4000};
    LinearLoop wide{16, 0.8, 2, 0, 2000, 4000};
    expect(near(wide.bandwidth_hz() / narrow.bandwidth_hz(), 2.0, 0.05), "bandwidth doubles with Kp");
    expect(throws([] { LinearLoop{16, 0.8, 1, 0, 0, 4000}.bandwidth_hz(); }), "zero jitter refused");
    expect(throws([] { LinearLoop{16, 0.8, 1, 0, -5, 4000}.bandwidth_hz(); }), "negative jitter refused");
}

void records() {
    std::vector<Change> locked = {{0, 0}, {100, 1}, {500, 0}, {900, 1}};
    expect(near(relock_time(locked, 400), 500, 1e-9), "relock after a fall");
    expect(near(relock_time(locked, 50), 50, 1e-9), "relock from low");
    expect(std::isnan(relock_time({{0, 0}, {100, 1}}, 400)), "no relock while locked stays high");
    expect(std::isnan(relock_time({}, 400)), "no relock without records");

    expect(first_reversal({1, 1, 1, 0}) == 3, "reversal 1 to 0");
    expect(first_reversal({0, 1, 1}) == 1, "reversal 0 to 1");
    expect(first_reversal({1, 1}) == -1, "no reversal");

    expect(near(rms({3, -4}), std::sqrt(12.5), 1e-12), "rms");
    expect(throws([] { rms({}); }), "rms of nothing refused");
    expect(throws([] { rms({1, NAN}); }), "rms over a gap refused");

    for (bool rising : {true, false}) {
        Extremes stats;
        stats.add(rising ? 240 : 250);
        stats.add(rising ? 250 : 240);
        expect(stats.min == 240 && stats.max == 250 && stats.count == 2, "extremes in either order");
    }
    expect(Extremes().count == 0 && std::isinf(Extremes().min), "no samples, no extremes");

    expect(holds_lock({10, -20, 5}, 30), "lock holds inside the limit");
    expect(!holds_lock({10, -40, 5}, 30), "lock lost past the limit");
    expect(!holds_lock({10, NAN}, 30), "a missing fb edge breaks lock");
    expect(!holds_lock({}, 30), "no cycles, no lock");
}

// the divider gives exactly N main DCO edges a fb period
void divider_count() {
    LoopConfig config = plan();
    for (int ratio : {8, 13, 16}) {
        Loop loop(config);
        loop.start();
        loop.run_cycles(4);
        loop.write_register(reg::n_ratio, ratio);
        bool locked = loop.run_until_locked(5e6);
        expect(locked, "lock for the divider count");
        if (!locked)
            continue;
        double from = loop.now();
        long edges = loop.dco_edges();
        loop.run_cycles(64);
        long fb = 0;
        for (double time : loop.fb_rises())
            fb += time > from;
        double per_fb = double(loop.dco_edges() - edges) / fb;
        expect(near(per_fb, ratio, 0.05), "DCO edges per fb edge at N = " + std::to_string(ratio));
    }
}

// a reference delayed by 60 ps lets fb lead: early = 1 first, and the code falls
void step_sign() {
    for (double step : {60.0, -60.0}) {
        StepResponse result;
        if (throws([&] { result = step_response(plan(), step, 12); })) {
            expect(false, "phase step run");
            continue;
        }
        expect(result.errors_ps.size() == 12, "twelve cycles recorded");
        expect(!result.decisions.empty() && result.decisions[0] == (step > 0 ? 1 : 0), "first decision after the step");
        double before = result.errors_ps[0] + step;
        expect(std::fabs(before) < 40, "locked before the step");
        // the loop pulls the error back toward zero
        double moved = result.errors_ps[4] - result.errors_ps[0];
        expect(step > 0 ? moved > 0 : moved < 0, "correction has the sign of the step");
    }
}

} // namespace

int main() {
    parameter_file();
    period_table();
    sampled_level();
    linear_loop();
    records();
    divider_count();
    step_sign();
    std::printf("checks = %d\nfailures = %d\n%s\n", checks, failures, failures ? "TEST FAIL" : "TEST PASS");
    return failures ? 1 : 0;
}
