#include "step.h"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <stdexcept>
#include <string>

#include "loop.h"
#include "registers.h"

namespace {

// the gear-shift length; 0 skips the shift
constexpr int gear_register = 14;

double number(const char *text) {
    char *end = nullptr;
    double value = std::strtod(text, &end);
    if (end == text || *end != '\0' || !std::isfinite(value))
        throw std::invalid_argument(std::string("not a number: ") + text);
    return value;
}

int whole(const char *text, int low, int high) {
    double value = number(text);
    if (value != std::floor(value) || value < low || value > high)
        throw std::invalid_argument(std::string("not a whole number from ") + std::to_string(low) + " to " +
                                    std::to_string(high) + ": " + text);
    return static_cast<int>(value);
}

} // namespace

LoopStep loop_step(const LoopConfig &config, int band, int fine, int fraction, double start_ps, int cycles,
                   int default_step) {
    Loop loop(config);
    LoopStep result;
    loop.start();
    loop.run_cycles(4);
    double period = config.ref_period_ps;

    // the register set-up of the transistor run
    loop.write_register(reg::kp, 1);
    loop.write_register(reg::ki, 4);
    loop.write_register(gear_register, 0);
    loop.write_register(reg::default_step, default_step);
    loop.write_register(reg::preset, reg::preset_value(band, fine, fraction));
    loop.write_register(reg::control, reg::control_preset);

    double limit = loop.now() + 64 * period;
    while (!loop.applied().dco_en || loop.applied().cal_mode) {
        if (loop.now() > limit)
            throw std::runtime_error("no DCO release in preset mode");
        loop.run_until(loop.now() + 10);
    }
    double release = loop.dco_en_changes().back().time_ps;
    long miscounts = loop.miscounts();
    if (loop.band() != band || loop.applied().fine != fine)
        throw std::runtime_error("the preset did not load the handed band and fine code");
    if (loop.applied().n_sel != 16)
        throw std::runtime_error("the step run expects N = 16");

    // the reference moves so that the first fb edge lands start_ps after its ref edge
    double code_period = config.period(band, fine);
    double first_fb =
        release + config.dco_start_ps + (15 + config.mmd.start_extra) * code_period + config.mmd.delay_ps;
    double next = loop.next_ref_edge();
    double paired = next + std::round((first_fb - next) / period) * period;
    if (paired < next)
        throw std::runtime_error("first fb edge before the next reference edge");
    loop.ref_phase_step(first_fb - start_ps - paired);
    double first = loop.next_ref_edge();
    double from = first - period / 4;

    // the code at each compare, which the falling edge after it moves
    for (int k = 0; k < cycles; ++k) {
        loop.run_until(first + k * period);
        result.states.push_back({loop.band(), loop.applied().fine, 0});
    }

    // the last compare's fb edge comes within half a period of its ref edge
    loop.run_until(first + cycles * period);
    if (loop.miscounts() != miscounts)
        throw std::runtime_error("the DCO ran faster than the divider's limit");
    result.errors_ps = loop.phase_errors(from, first + (cycles - 1) * period + period / 4);
    if (static_cast<int>(result.errors_ps.size()) < cycles)
        throw std::runtime_error("fewer compares than cycles");
    result.errors_ps.resize(cycles);
    for (double error : result.errors_ps)
        if (std::isnan(error))
            throw std::runtime_error("a compare without its fb edge");
    for (const Change &decision : loop.decisions())
        if (decision.time_ps >= from && decision.value < 2 && static_cast<int>(result.up.size()) < cycles)
            result.up.push_back(1 - decision.value);
    if (static_cast<int>(result.up.size()) < cycles)
        throw std::runtime_error("fewer decisions than cycles");

    // the model reads no integral out of the logic, so the logic's rule (one 16th a decision at Ki = 2^-4) is
    // replayed on the decisions from the preset's integral
    int integral = ((32 - default_step) * band + fine) * 16 + fraction;
    for (int k = 0; k < cycles; ++k) {
        result.states[k].integral = integral;
        integral += result.up[k] ? 1 : -1;
    }
    return result;
}

int run_loop_step(const LoopConfig &config, const char *band, const char *fine, const char *fraction,
                  const char *start_ps, const char *cycles, const char *default_step) {
    LoopStep result = loop_step(config, whole(band, 0, 31), whole(fine, 0, 31), whole(fraction, 0, 15),
                                number(start_ps), whole(cycles, 2, 100), whole(default_step, 1, 31));
    for (size_t k = 0; k < result.errors_ps.size(); ++k) {
        const LoopState &state = result.states[k];
        std::printf("phase_%02zu_ps = %.4f\nup_%02zu = %d\n", k, result.errors_ps[k], k, result.up[k]);
        std::printf("state_%02zu = %d %d %d\n", k, state.band, state.fine, state.integral);
    }
    return 0;
}
