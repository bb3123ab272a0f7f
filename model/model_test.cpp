#include <cmath>
#include <cstdio>
#include <fstream>
#include <algorithm>
#include <functional>
#include <set>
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

// a missing string is a failed check of its own, because a throw here would pass the refusal tests
std::string replaced(std::string text, const std::string &old, const std::string &with) {
    size_t at = text.find(old);
    expect(at != std::string::npos, "test text holds " + old);
    if (at == std::string::npos)
        return text;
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
    expect(throws([&] { LoopConfig::from(Params::parse(replaced(text, "dco_c05_f31_ps = 643.40", "dco_c05_f31_ps = 800"), "t")); }),
           "T(c,31) above T(c,0) refused");
    expect(!throws([&] { LoopConfig::from(Params::parse(replaced(text, "dco_c05_f31_ps = 643.40", "dco_c05_f31_ps = 668.20"), "t")); }),
           "T(c,31) equal to T(c,0) accepted");

    // keys that older files lack
    LoopConfig old = plan();
    expect(old.mmd.release_ps == 0 && old.mmd.high_cycles_16 == old.mmd.high_cycles &&
               old.logic_fall_delay_ps == old.logic_delay_ps,
           "later keys fall back to the earlier behaviour");
    LoopConfig added = LoopConfig::from(Params::parse(
        text + "mmd_release_ps = 30\nmmd_high_cycles_16 = 8\nlogic_fall_delay_ps = 500\n", "t"));
    expect(added.mmd.release_ps == 30 && added.mmd.high_cycles_16 == 8 && added.logic_fall_delay_ps == 500 &&
               added.div16.release_ps == 0,
           "later keys read");
    expect(throws([&] { LoopConfig::from(Params::parse(text + "mmd_release_ps = -1\n", "t")); }), "negative release refused");
    expect(throws([&] { LoopConfig::from(Params::parse(text + "mmd_high_cycles_16 = 16\n", "t")); }),
           "high time of a whole period refused");
    expect(throws([&] { LoopConfig::from(Params::parse(text + "logic_fall_delay_ps = -2000\n", "t")); }),
           "falling-edge outputs before the rising-edge ones refused");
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

    std::string text = plan_text();
    LoopConfig simulated = LoopConfig::from(Params::parse(text + "dco_c10_f16_ps = 431.25\n", "t"));
    expect(near(simulated.period(10, 16), 431.25, 1e-9), "a simulated code takes the place of the weights");
    expect(near(simulated.period(10, 15), plan().period(10, 15), 1e-9), "its neighbour keeps the weights");
    expect(throws([&] { LoopConfig::from(Params::parse(text + "dco_c10_f16_ps = -1\n", "t")); }),
           "a negative simulated period refused");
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

// the slew from the first error to the last before the reversal, per cycle, with its sign
void slew() {
    std::vector<double> rising = {5, 17, 29, 41, 40, 38};
    expect(near(slew_before(rising, 4), 12, 1e-12), "slew over the cycles before the reversal");
    std::vector<double> falling = {-5, -17, -29, -41, -40, -38};
    expect(near(slew_before(falling, 4), -12, 1e-12), "a falling error slews negative");
    std::vector<double> uneven = {0, 10, 30, 31};
    expect(near(slew_before(uneven, 3), 15, 1e-12), "mean over the slew, not its last cycle");
    expect(slew_before(rising, 1) == 0 && slew_before(rising, -1) == 0, "no slew without two cycles before a reversal");
    expect(throws([&] { slew_before({1, 2}, 3); }), "a reversal beyond the errors refused");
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

LoopConfig captured(double latency, double carry, double crossing) {
    char keys[160];
    std::snprintf(keys, sizeof keys,
                  "capture_latency_periods = %g\ncapture_carry_shortening_ps = %g\ncapture_crossing_shortening_ps = %g\n",
                  latency, carry, crossing);
    return LoopConfig::from(Params::parse(plan_text() + keys, "captured"));
}

// T(c,31) = 165 + 18.4 (31 - c) and T(c,0) = T(c,31) + 24.8: T(26,31) = 257.0, T(27,9) = 256.2, T(27,31) = 238.6,
// T(27,15) = 251.4, T(27,16) = 250.6, T(25,31) = 275.4, T(26,9) = 274.6
void crossing_switch() {
    LoopConfig split = plan();
    expect(!split.captured, "a file without capture keys takes words at any ring phase");
    expect(near(crossing_switch_min(split, 250, 9), (238.6 + 256.2) / 2, 1e-9), "one traversal split across (26,31)");
    expect(near(split.switching_period(27, 9, 26, 31), (238.6 + 256.2) / 2, 1e-9), "the split the other way");

    LoopConfig config = captured(3, 0.3, 1.2);
    expect(config.captured, "capture keys read");
    expect(near(crossing_switch_min(config, 250, 9), 255.0, 1e-9), "captured crossing below the shorter word");
    expect(near(crossing_switch_min(config, 245, 9), 255.0, 1e-9), "the crossing below the period, not the nearest");
    expect(near(crossing_switch_min(config, 257.0, 9), 255.0, 1e-9), "a top code at the period is at or above it");
    expect(near(crossing_switch_min(config, 257.01, 9), 274.6 - 1.2, 1e-9), "a top code just short of the period");
    expect(near(crossing_switch_min(config, 100, 9), config.period(31, 9) - 1.2, 1e-9), "the highest crossing");
    expect(throws([&] { crossing_switch_min(config, 800, 9); }), "no band at the period refused");

    // both orders of each switch, the crossing's and the carry's shortening kept apart
    for (bool up : {true, false}) {
        int a = up ? 26 : 27, fa = up ? 31 : 9, b = up ? 27 : 26, fb = up ? 9 : 31;
        expect(near(config.switching_period(a, fa, b, fb), 255.0, 1e-9), "crossing either way");
        int from = up ? 15 : 16, to = up ? 16 : 15;
        expect(near(config.switching_period(27, from, 27, to), 250.3, 1e-9), "carry either way");
    }
    expect(near(captured(3, -0.4, 1.2).switching_period(27, 15, 27, 16), 251.0, 1e-9),
           "a switch that runs longer than the shorter word");

    LoopConfig twin = LoopConfig::from(Params::parse(plan_text() + "capture_latency_periods = 3\n", "t"));
    expect(twin.captured && !twin.capture.switching_measured, "a twin's latency without the shortenings");
    expect(config.capture.switching_measured, "both shortenings read");
    expect(throws([&] { relock(twin, 8, 16, 0, 1); }), "relock runs refuse a capture without its shortenings");
    expect(throws([&] {
               LoopConfig::from(Params::parse(
                   plan_text() + "capture_latency_periods = 3\ncapture_carry_shortening_ps = 0.3\n", "t"));
           }),
           "one shortening without the other refused");
    expect(throws([&] { LoopConfig::from(Params::parse(plan_text() + "capture_carry_shortening_ps = 0.3\n", "t")); }),
           "a shortening without its latency refused");
    expect(throws([&] { captured(-1, 0.3, 1.2); }), "a negative latency refused");
    expect(throws([&] { captured(3, 0.3, 60); }), "a shortening of a quarter period refused");
}

// a word applies from the first ring edge at least the latency after its request, and its switch is recorded by
// the capture's rule
void capture_latency() {
    for (double latency : {-1.0, 0.0, 3.0}) {
        LoopConfig config = latency < 0 ? plan() : captured(latency, 0.3, 1.2);
        config.dco_jitter_ps = 0;
        config.pd_noise_ps = 0;
        Loop loop(config);
        loop.start();
        bool locked = loop.run_until_locked(5e6);
        expect(locked, "lock for the capture latency");
        if (!locked)
            continue;
        loop.clear_ungated();
        double from = loop.now();
        loop.run_cycles(64);
        int checked = 0, wrong = 0;
        double shortest = INFINITY;
        const std::vector<Change> &bus = loop.code_changes(), &ring = loop.ring_changes();
        for (size_t k = 1; k < ring.size(); ++k) {
            if (ring[k].time_ps <= from)
                continue;
            const Change *request = nullptr;
            for (const Change &change : bus)
                if (change.time_ps <= ring[k].time_ps)
                    request = &change;
            if (!request || request->value != ring[k].value) {
                ++wrong;
                continue;
            }
            double period = config.period(ring[k - 1].value / 32, ring[k - 1].value % 32);
            double after = ring[k].time_ps - request->time_ps;
            ++checked;
            if (latency < 0)
                wrong += after != 0;
            else
                wrong += after < latency * period - 1e-6 || after >= (latency + 1) * period;
            shortest = std::min(shortest, config.switching_period(ring[k - 1].value / 32, ring[k - 1].value % 32,
                                                                  ring[k].value / 32, ring[k].value % 32));
        }
        std::string name = latency < 0 ? "no capture" : "latency " + std::to_string(latency);
        expect(checked > 4 && wrong == 0, "words taken at their ring edge, " + name);
        expect(near(loop.switching().min, shortest, 1e-9), "switch recorded by the capture's rule, " + name);
    }
}

// the switching record keeps its shortest switch, wherever it comes in the run: the runs must hold switches of
// unequal periods with the shortest both after and before a longer one
void switching_record() {
    bool shortest_later = false, shortest_sooner = false;
    for (uint64_t seed : {1, 2, 3, 4}) {
        LoopConfig config = captured(3, 0.3, 1.2);
        config.seed = seed;
        Loop loop(config);
        loop.start();
        bool locked = loop.run_until_locked(5e6);
        expect(locked, "lock for the switching record");
        if (!locked)
            continue;
        loop.run_cycles(64);
        loop.clear_ungated();
        double from = loop.now();
        // a small delay of the ring moves the code through a few words
        loop.dco_phase_shift(20);
        loop.run_cycles(128);

        std::vector<double> switches;
        const std::vector<Change> &ring = loop.ring_changes();
        for (size_t k = 1; k < ring.size(); ++k)
            if (ring[k].time_ps > from)
                switches.push_back(config.switching_period(ring[k - 1].value / 32, ring[k - 1].value % 32,
                                                           ring[k].value / 32, ring[k].value % 32));
        expect(loop.out_en_changes().back().time_ps < from && loop.applied().out_en, "output ungated throughout");
        if (switches.empty()) {
            expect(false, "switches after the kick");
            continue;
        }
        size_t at = std::min_element(switches.begin(), switches.end()) - switches.begin();
        shortest_later |= std::any_of(switches.begin(), switches.begin() + at, [&](double s) { return s > switches[at]; });
        shortest_sooner |= std::any_of(switches.begin() + at, switches.end(), [&](double s) { return s > switches[at]; });
        expect(near(loop.switching().min, switches[at], 1e-9), "shortest switch kept, seed " + std::to_string(seed));
        expect(loop.switching().count == static_cast<long>(switches.size()), "every switch recorded");
    }
    expect(shortest_later && shortest_sooner, "the shortest switch comes both after and before a longer one");
}

// with no noise every seed calibrates to the same Step: pass 1 stops at x = 9 (190.10 - 0.8 x below T(30, 31) =
// 183.4), pass 2 at y = 9 (189.8 - 0.8 y at or below 182.9), and Step = y + 1
void seeded_calibration() {
    LoopConfig quiet = plan();
    quiet.dco_jitter_ps = 0;
    quiet.pd_noise_ps = 0;
    std::vector<SeededStep> steps = seeded_steps(quiet, 4);
    expect(steps.size() == 4, "a Step for each seed");
    for (const SeededStep &result : steps)
        expect(result.locked && !result.calibration_failed && result.step == 10,
               "noiseless Step 10 at seed " + std::to_string(result.seed));
    expect(steps.size() == 4 && steps[0].seed == 1 && steps[3].seed == 4, "seeds counted from 1");

    // a replica 0.45 ps slower puts (K+1, 9) 0.05 ps from T(30, 31), 0.8 ps at the detector, so the noise
    // moves the pass-1 boundary with the seed even through the vote of two in three
    LoopConfig noisy = plan();
    noisy.pd_noise_ps = 6;
    noisy.replica_fine0_ps += 0.45;
    noisy.replica_fine31_ps += 0.45;
    std::set<int> found;
    for (const SeededStep &result : seeded_steps(noisy, 12))
        if (result.locked && !result.calibration_failed)
            found.insert(result.step);
    expect(found.size() > 1, "the seed sets the detector noise in calibration");
}

// the logic releases the dividers a reference cycle before the oscillators; a divider released with its
// oscillator loses an edge that comes sooner than its release time
void divider_release() {
    for (double lag : {0.0, 4000.0}) {
        LoopConfig config = plan();
        config.mmd.release_ps = config.dco_start_ps + 20;
        config.div16.release_ps = config.dco_start_ps + 20;
        Loop loop(config);
        loop.set_divider_release_lag(lag);
        loop.start();
        loop.run_cycles(200);
        if (lag == 0)
            expect(loop.lost_start_edges() == 0, "no edge lost in the logic's order");
        else
            expect(loop.lost_start_edges() > 0, "an edge lost when the dividers leave reset with the oscillators");
    }
}

// the code bus is launched on the falling edge of ref
void output_delays() {
    for (double fall : {60.0, 500.0}) {
        LoopConfig config = plan();
        config.logic_fall_delay_ps = fall;
        Loop loop(config);
        loop.start();
        bool locked = loop.run_until_locked(5e6);
        expect(locked, "lock for the output delay");
        double from = loop.now();
        loop.run_cycles(32);
        int checked = 0, wrong = 0;
        for (const Change &change : loop.code_changes()) {
            if (change.time_ps <= from)
                continue;
            auto rise = std::upper_bound(loop.ref_rises().begin(), loop.ref_rises().end(), change.time_ps);
            double after = change.time_ps - *(rise - 1);
            ++checked;
            wrong += !near(after, config.ref_period_ps / 2 + fall, 1e-6);
        }
        expect(checked > 0 && wrong == 0, "code changes " + std::to_string(fall) + " ps after the falling edge");
    }
}

// a delay of the ring's phase reaches fb at the next compare with its sign
void phase_kick() {
    LoopConfig config = plan();
    config.dco_jitter_ps = 0;
    config.pd_noise_ps = 0;
    Loop loop(config);
    loop.start();
    expect(loop.run_until_locked(5e6), "lock for the phase kick");
    loop.run_cycles(40);
    std::vector<double> before = locked_errors(loop, 4);
    loop.dco_phase_shift(100);
    std::vector<double> after = locked_errors(loop, 2);
    expect(!before.empty() && !after.empty() && near(after[0] - before.back(), 100, 2 * 16 * config.fine_step(loop.band())),
           "a 100 ps kick moves fb 100 ps later");
    expect(throws([&] { loop.dco_phase_shift(-1e6); }), "a kick into the past refused");
}

// the relock row's period is the shortest of the ungated, switching and crossing minima, in any order
void shortest_period_figure() {
    expect(near(shortest_period({248.19, 249.02}), 248.19, 1e-12), "ungated shorter than switching");
    expect(near(shortest_period({249.02, 248.19}), 248.19, 1e-12), "switching shorter than ungated");
    expect(near(shortest_period({248.19, 249.02, 246.5}), 246.5, 1e-12), "crossing the shortest, last");
    expect(near(shortest_period({246.5, 249.02, 248.19}), 246.5, 1e-12), "shortest first");
    expect(near(shortest_period({251.4, INFINITY, 252.7}), 251.4, 1e-12), "no switch leaves the other minima");
    expect(throws([] { shortest_period({}); }), "no minimum refused");
    expect(throws([] { shortest_period({248.19, NAN}); }), "a garbled minimum refused");
}

// seeded noise and start kicks give different start states at the write, each run locking
void relock_states() {
    LoopConfig config = plan();
    std::set<int> codes;
    std::set<double> kicks;
    for (int phase = 0; phase < 4; ++phase) {
        Relock result = relock(config, 16, 9, phase, 4);
        expect(result.locked && std::isfinite(result.min_period_ps) && result.lost_start_edges == 0,
               "relock 16 to 9 locks");
        expect(result.min_period_ps <= result.ungated_min_ps && result.min_period_ps <= result.switching_min_ps,
               "relock keeps the shorter of its ungated and switching minima");
        codes.insert(result.start_code);
        kicks.insert(result.start_kick_ps);
    }
    expect(kicks.size() == 4, "each run its own kick");
    Relock again = relock(config, 16, 9, 2, 4);
    Relock first = relock(config, 16, 9, 2, 4);
    expect(again.relock_ns == first.relock_ns && again.start_kick_ps == first.start_kick_ps, "a seed repeats its run");
}

// a write of N during a requested calibration ends it and relocks from the write; during the start-up one the
// calibration runs on and the acquisition after it takes the new N
void calibration_writes() {
    LoopConfig config = plan();
    double period = config.ref_period_ps;
    CalWrite requested = cal_write(config, 12, 9, 0.5, false);
    expect(requested.stage.empty() && requested.locked && requested.inside && requested.ratio == 9,
           "a write during a requested calibration locks at the new N");
    expect(requested.calibration_ns > 400 && requested.calibration_ns < 2000 &&
               near(requested.write_ns, 0.5 * requested.calibration_ns, period / 1000),
           "the write lands half-way through the calibration");
    // the acquisition's ten trials, the gear shift and the lock count, far short of the calibration's rest
    expect(requested.relock_ns > 500 && requested.relock_ns < 800, "relock from the write, not from the calibration's end");
    expect((requested.status_after & reg::status_cal_due) && (requested.status_after & reg::status_cal_done) &&
               requested.step_after == requested.step_before && requested.x_after == requested.x_before &&
               requested.y_after == requested.y_before,
           "the last calibration's result kept and a calibration asked for");
    expect(requested.status_again >= 0 && !(requested.status_again & reg::status_cal_due),
           "a completed calibration clears the request for one");

    CalWrite start = cal_write(config, 16, 9, 0.25, true);
    expect(start.stage.empty() && start.locked && start.inside && start.ratio == 9,
           "a write during the start-up calibration locks at the new N");
    // lock after the write is the calibration's rest and the acquisition after it
    double rest = start.calibration_ns - start.write_ns;
    expect(near(start.relock_ns, rest + start.after_calibration_ns, period / 1000),
           "the start-up lock counted from the end of the calibration");
    expect(start.after_calibration_ns > 500 && start.after_calibration_ns < 800 && rest > 400,
           "the start-up calibration runs on after the write");
    expect(!(start.status_after & reg::status_cal_due) && start.x_after == start.x_before &&
               start.y_after == start.y_before && start.step_after == start.step_before,
           "the start-up calibration's result as without the write, and nothing asked for");

    expect(throws([&] { cal_write(config, 12, 9, 0, false); }), "a write at the request refused");
    expect(throws([&] { cal_write(config, 12, 9, 1, false); }), "a write at the calibration's end refused");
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
    slew();
    switching_record();
    seeded_calibration();
    crossing_switch();
    capture_latency();
    divider_release();
    output_delays();
    phase_kick();
    shortest_period_figure();
    relock_states();
    calibration_writes();
    std::printf("checks = %d\nfailures = %d\n%s\n", checks, failures, failures ? "TEST FAIL" : "TEST PASS");
    return failures ? 1 : 0;
}
