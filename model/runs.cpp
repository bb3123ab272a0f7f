#include "runs.h"

#include <algorithm>
#include <cmath>
#include <random>
#include <stdexcept>
#include <string>

#include "analysis.h"
#include "registers.h"

namespace {

double last_change(const std::vector<Change> &changes, int value, double before) {
    double time = std::nan("");
    for (const Change &change : changes)
        if (change.value == value && change.time_ps <= before)
            time = change.time_ps;
    return time;
}

// lock at N = 16 from the start, then at `from`; on a failure `stage` names the step
bool lock_at(Loop &loop, int from, std::string &stage) {
    stage = "no lock at N = 16 from reset";
    if (!loop.run_until_locked(20e6))
        return false;
    if (from != 16) {
        stage = "no lock at N = " + std::to_string(from) + " before the change";
        loop.write_register(reg::n_ratio, from);
        if (!loop.run_until_locked(20e6))
            return false;
    }
    return true;
}

} // namespace

std::vector<double> locked_errors(Loop &loop, int cycles) {
    double from = loop.now();
    loop.run_cycles(cycles);
    return loop.phase_errors(from, loop.now() - loop.config().ref_period_ps);
}

bool holds_lock(const std::vector<double> &errors, double limit_ps) {
    if (errors.empty())
        return false;
    for (double error : errors)
        if (std::isnan(error) || std::fabs(error) > limit_ps)
            return false;
    return true;
}

ColdStart cold_start(Loop &loop, double timeout_ns) {
    ColdStart result;
    loop.start();
    double origin = loop.now();
    result.locked = loop.run_until_locked(timeout_ns * 1000);
    if (!result.locked)
        return result;
    double lock = loop.now();
    result.lock_ns = (lock - origin) / 1000;
    result.calibration_ns = (last_change(loop.cal_mode_changes(), 0, lock) - origin) / 1000;
    result.last_trial_ns = (last_change(loop.dco_en_changes(), 1, lock) - origin) / 1000;

    result.status = loop.read_register(reg::status);
    result.x = loop.read_register(reg::cal_x);
    result.y = loop.read_register(reg::cal_y);
    result.step = loop.read_register(reg::step);
    result.phase_rms_ps = rms(locked_errors(loop, 64));
    return result;
}

std::vector<SeededStep> seeded_steps(const LoopConfig &config, int seeds) {
    std::vector<SeededStep> out;
    for (int seed = 1; seed <= seeds; ++seed) {
        LoopConfig varied = config;
        varied.seed = static_cast<uint64_t>(seed);
        Loop loop(varied);
        ColdStart start = cold_start(loop);
        SeededStep result;
        result.seed = varied.seed;
        result.locked = start.locked;
        if (start.locked) {
            result.step = start.step;
            result.calibration_failed = (start.status & reg::status_cal_failed) != 0;
        }
        out.push_back(result);
    }
    return out;
}

Relock relock(const LoopConfig &config, int from, int to, int phase, int phases) {
    if (config.captured && !config.capture.switching_measured)
        throw std::runtime_error("a relock run needs the capture's switching periods");
    LoopConfig varied = config;
    varied.seed = config.seed + static_cast<uint64_t>(phase) + 1000 * static_cast<uint64_t>(from * 32 + to);
    Loop loop(varied);
    Relock result;
    result.from = from;
    result.to = to;
    result.phase = phase;
    std::mt19937_64 random(varied.seed ^ 0x5bd1e995u);

    // vary the reference phase against reset and the dither state at the write
    loop.start(4, config.ref_period_ps * phase / std::max(phases, 1));
    // a loop that does not lock on the way to the write is a failed run too
    if (!lock_at(loop, from, result.stage))
        return result;
    loop.run_cycles(32);
    result.stage = "lock lost at N = " + std::to_string(from) + " before the start kick";
    if (!loop.applied().locked || !loop.applied().dco_en)
        return result;

    // a delay of the ring's phase by up to four decision slews moves the phase and the code away from where
    // the lock left them; the kick only delays, because an edge cannot be moved before the present
    double slew = from * config.fine_step(loop.band());
    result.start_kick_ps = std::uniform_real_distribution<double>(0, 4 * slew)(random);
    loop.dco_phase_shift(result.start_kick_ps);
    loop.run_cycles(std::uniform_int_distribution<int>(16, 79)(random));
    result.stage = "no lock at N = " + std::to_string(from) + " after the start kick";
    if (!loop.applied().locked && !loop.run_until_locked(20e6))
        return result;
    result.stage = "no lock that holds after the write";
    result.start_code = loop.band() * 32 + loop.applied().fine;

    loop.clear_ungated();
    long lost = loop.lost_start_edges();
    double write = loop.write_register(reg::n_ratio, to);
    result.locked = loop.run_until_locked(10e6);
    if (!result.locked)
        return result;
    result.relock_ns = relock_time(loop.locked_changes(), write) / 1000;
    if (std::isnan(result.relock_ns)) {
        result.locked = false;
        return result;
    }
    std::vector<double> errors = locked_errors(loop, 64);
    result.phase_rms_ps = holds_lock(errors, config.ref_period_ps / 4) ? rms(errors) : std::nan("");
    result.ungated_min_ps = loop.ungated().min;
    result.switching_min_ps = loop.switching().min;
    result.min_period_ps = shortest_period({result.ungated_min_ps, result.switching_min_ps});
    result.lost_start_edges = loop.lost_start_edges() - lost;
    result.step = loop.read_register(reg::step);
    return result;
}

namespace {

// locked at `from` with the calibration requested; false where the loop does not get there
bool cal_write_setup(Loop &loop, int from, CalWrite &result, double &origin) {
    loop.start();
    origin = loop.now();
    if (result.start_up)
        return true;
    if (!lock_at(loop, from, result.stage))
        return false;
    loop.run_cycles(32);
    result.status_before = loop.read_register(reg::status);
    result.x_before = loop.read_register(reg::cal_x);
    result.y_before = loop.read_register(reg::cal_y);
    result.step_before = loop.read_register(reg::step);
    origin = loop.write_register(reg::control, reg::control_calibrate);
    return true;
}

} // namespace

CalWrite cal_write(const LoopConfig &config, int from, int to, double fraction, bool start_up) {
    if (config.captured && !config.capture.switching_measured)
        throw std::runtime_error("a calibration write run needs the capture's switching periods");
    if (!(fraction > 0 && fraction < 1))
        throw std::invalid_argument("the write must fall inside the calibration");
    CalWrite result;
    result.from = start_up ? 16 : from;
    result.to = to;
    result.fraction = fraction;
    result.start_up = start_up;
    double period = config.ref_period_ps;

    // the calibration's length, from a run with the same seed and no write
    double origin = 0, end = 0;
    {
        Loop loop(config);
        if (!cal_write_setup(loop, from, result, origin))
            return result;
        result.stage = "the calibration does not end";
        double limit = origin + 20e6;
        for (;;) {
            const std::vector<Change> &modes = loop.cal_mode_changes();
            if (!modes.empty() && modes.back().time_ps > origin && !modes.back().value)
                break;
            if (loop.now() > limit)
                return result;
            loop.run_cycles(1);
        }
        end = loop.cal_mode_changes().back().time_ps;
        result.calibration_ns = (end - origin) / 1000;
        if (start_up) {
            result.status_before = loop.read_register(reg::status);
            result.x_before = loop.read_register(reg::cal_x);
            result.y_before = loop.read_register(reg::cal_y);
            result.step_before = loop.read_register(reg::step);
        }
    }

    Loop loop(config);
    if (!cal_write_setup(loop, from, result, origin))
        return result;
    loop.run_until(origin + fraction * (end - origin) - period / 2);
    result.inside = loop.applied().cal_mode;
    loop.clear_ungated();
    double write = loop.write_register(reg::n_ratio, to);
    result.write_ns = (write - origin) / 1000;
    result.stage = "no lock after the write";
    if (!loop.run_until_locked(10e6))
        return result;
    result.relock_ns = relock_time(loop.locked_changes(), write) / 1000;
    if (std::isnan(result.relock_ns))
        return result;
    result.locked = true;
    if (start_up) {
        double calibrated = NAN;
        for (const Change &change : loop.cal_mode_changes())
            if (change.time_ps > write && !change.value)
                calibrated = change.time_ps;
        result.after_calibration_ns = (loop.now() - calibrated) / 1000;
    }
    result.ratio = loop.applied().n_sel;
    std::vector<double> errors = locked_errors(loop, 128);
    result.phase_rms_ps = holds_lock(errors, period / 4) ? rms(errors) : std::nan("");
    result.ungated_min_ps = loop.ungated().min;
    result.switching_min_ps = loop.switching().min;
    result.min_period_ps = std::min(result.ungated_min_ps, result.switching_min_ps);
    result.status_after = loop.read_register(reg::status);
    result.x_after = loop.read_register(reg::cal_x);
    result.y_after = loop.read_register(reg::cal_y);
    result.step_after = loop.read_register(reg::step);
    bool dropped = false;
    for (const Change &change : loop.locked_changes())
        dropped |= change.time_ps > write + result.relock_ns * 1000 && !change.value;
    result.loss_seen = dropped || (result.status_after & reg::status_loss_seen);

    // a further request that completes
    if (!start_up) {
        result.stage = "no lock after a further request";
        loop.write_register(reg::control, reg::control_calibrate);
        if (!loop.run_until_unlocked(3 * period) || !loop.run_until_locked(10e6))
            return result;
        result.status_again = loop.read_register(reg::status);
    }
    result.stage.clear();
    return result;
}

double crossing_switch_min(const LoopConfig &config, double period_ps, int step) {
    int band = -1;
    for (int c = 0; c < kBands - 1; ++c)
        if (config.period(c, kFineMax) >= period_ps)
            band = c;
    if (band < 0)
        throw std::runtime_error("no band reaches " + std::to_string(period_ps) + " ps at its top code");
    return config.switching_period(band, kFineMax, band + 1, step);
}

double shortest_period(std::initializer_list<double> minima) {
    if (minima.size() == 0)
        throw std::invalid_argument("no minimum to take the shortest period from");
    double shortest = INFINITY;
    for (double minimum : minima) {
        if (std::isnan(minimum))
            throw std::invalid_argument("a minimum period is not a number");
        shortest = std::min(shortest, minimum);
    }
    return shortest;
}

StepResponse step_response(const LoopConfig &config, double step_ps, int cycles, int settle_cycles) {
    Loop loop(config);
    StepResponse result;
    result.step_ps = step_ps;
    ColdStart start = cold_start(loop);
    if (!start.locked)
        throw std::runtime_error("no lock at N = 16 before the phase step");
    if (loop.applied().n_sel != 16)
        throw std::runtime_error("phase step expects N = 16");
    loop.run_cycles(settle_cycles);

    // the step lands on the next reference edge
    double period = config.ref_period_ps;
    loop.ref_phase_step(step_ps);
    double from = loop.now();
    loop.run_cycles(cycles + 1);
    result.errors_ps = loop.phase_errors(from, loop.now() - period);
    result.errors_ps.resize(std::min<size_t>(result.errors_ps.size(), cycles));
    for (const Change &decision : loop.decisions())
        if (decision.time_ps >= from && decision.value < 2 &&
            result.decisions.size() < result.errors_ps.size())
            result.decisions.push_back(decision.value);
    result.reversal = first_reversal(result.decisions);
    result.slew_ps = slew_before(result.errors_ps, result.reversal);

    for (const Change &change : loop.locked_changes())
        result.lost_lock |= change.time_ps > from && !change.value;

    // linearise about the locked state that follows
    if (!loop.run_until_locked(10e6))
        throw std::runtime_error("no lock after the phase step");
    loop.run_cycles(64);
    std::vector<double> settled = locked_errors(loop, 512);
    if (!holds_lock(settled, period / 4))
        throw std::runtime_error("lock does not hold after the phase step");
    double mean = 0;
    for (double error : settled)
        mean += error / settled.size();
    std::vector<double> centred;
    for (double error : settled)
        centred.push_back(error - mean);
    result.sigma_ps = rms(centred);
    result.fine_step_ps = config.fine_step(loop.band());
    result.kp = loop.read_register(reg::kp);
    result.ki = reg::ki_lsb(loop.read_register(reg::ki));
    LinearLoop linear{16.0, result.fine_step_ps, result.kp, result.ki, result.sigma_ps, period};
    result.loop_gain = linear.gain() * result.kp;
    result.bandwidth_mhz = linear.bandwidth_hz() / 1e6;
    return result;
}

void preset_code(int word, int step, int &band, int &fine) {
    int span = 32 - step;
    band = 0;
    while (word - band * span > kFineMax && band < kBands - 1)
        ++band;
    fine = std::min(word - band * span, kFineMax);
}

PresetResponse preset_response(const LoopConfig &config, int word, double initial_ps, int cycles) {
    Loop loop(config);
    PresetResponse result;
    result.initial_ps = initial_ps;
    loop.start();
    loop.run_cycles(4);
    int step = loop.read_register(reg::default_step);
    double period = config.ref_period_ps;

    if (word < 0) {
        double best = INFINITY;
        for (int candidate = 0; candidate < 1024; ++candidate) {
            int band, fine;
            preset_code(candidate, step, band, fine);
            double error = std::fabs(config.period(band, fine) - period / 16);
            if (error < best) {
                best = error;
                word = candidate;
            }
        }
    }
    result.word = word;
    int preset_band, preset_fine;
    preset_code(word, step, preset_band, preset_fine);
    loop.write_register(reg::preset, reg::preset_value(preset_band, preset_fine, 8));
    loop.write_register(reg::control, reg::control_preset);

    // wait for the release of the DCO at the preset code
    double limit = loop.now() + 64 * period;
    while (!loop.applied().dco_en || loop.applied().cal_mode) {
        if (loop.now() > limit)
            throw std::runtime_error("no DCO release in preset mode");
        loop.run_until(loop.now() + 10);
    }
    double release = loop.dco_en_changes().back().time_ps;
    result.band = loop.band();
    result.fine = loop.applied().fine;
    if (loop.applied().n_sel != 16)
        throw std::runtime_error("preset run expects N = 16");

    // move the reference so that the first fb edge lands initial_ps after its ref edge
    double code_period = config.period(result.band, result.fine);
    double first_fb = release + config.dco_start_ps + (15 + config.mmd.start_extra) * code_period + config.mmd.delay_ps;
    // the paired edge is the latest whose moved time stays ahead of the present
    double next = loop.next_ref_edge();
    double ahead = std::floor((first_fb - initial_ps - loop.now()) / period);
    if (ahead < 0)
        throw std::runtime_error("first fb edge before the next reference edge");
    double paired = next + ahead * period;
    loop.ref_phase_step(first_fb - initial_ps - paired);
    double from = loop.next_ref_edge() - period / 4;

    loop.run_cycles(cycles + 1);
    result.errors_ps = loop.phase_errors(from, loop.now() - period);
    result.errors_ps.resize(std::min<size_t>(result.errors_ps.size(), cycles));
    for (const Change &decision : loop.decisions())
        if (decision.time_ps >= from && decision.value < 2 && result.decisions.size() < result.errors_ps.size())
            result.decisions.push_back(decision.value);
    result.reversal = first_reversal(result.decisions);
    result.slew_ps = slew_before(result.errors_ps, result.reversal);

    result.locked = loop.applied().locked || loop.run_until_locked(10e6);
    if (result.locked)
        result.lock_ns = (loop.locked_changes().back().time_ps - release) / 1000;
    return result;
}
