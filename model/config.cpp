#include "config.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <stdexcept>
#include <string>

namespace {

std::string indexed(const char *prefix, int index, const char *suffix) {
    char name[64];
    std::snprintf(name, sizeof name, "%s%02d%s", prefix, index, suffix);
    return name;
}

DividerConfig divider(const Params &params, const std::string &prefix) {
    DividerConfig config;
    config.delay_ps = params.real(prefix + "_delay_ps");
    config.start_extra = params.integer(prefix + "_start_extra");
    config.high_cycles = params.integer(prefix + "_high_cycles");
    config.high_cycles_16 = params.integer_or(prefix + "_high_cycles_16", config.high_cycles);
    config.fmax_ghz = params.real(prefix + "_fmax_ghz");
    config.release_ps = params.real_or(prefix + "_release_ps", 0.0);
    int reset_high = params.integer_or(prefix + "_reset_high", 0);
    if (reset_high != 0 && reset_high != 1)
        throw ParamError(prefix + "_reset_high must be 0 or 1");
    config.reset_high = reset_high == 1;
    return config;
}

void check(bool condition, const std::string &message) {
    if (!condition)
        throw ParamError("parameter check failed: " + message);
}

} // namespace

LoopConfig LoopConfig::from(const Params &params) {
    LoopConfig config;
    config.ref_period_ps = params.real("ref_period_ps");
    config.refrx_delay_ps = params.real("refrx_delay_ps");
    config.ref_jitter_ps = params.real("ref_jitter_ps");

    for (int band = 0; band < kBands; ++band) {
        config.period_fine0_ps[band] = params.real(indexed("dco_c", band, "_f00_ps"));
        config.period_fine31_ps[band] = params.real(indexed("dco_c", band, "_f31_ps"));
    }
    for (int bit = 0; bit < kFineBits; ++bit)
        config.fine_weight[bit] = params.real("fine_weight" + std::to_string(bit));
    for (int band = 0; band < kBands; ++band)
        for (int fine = 0; fine <= kFineMax; ++fine) {
            char name[32];
            std::snprintf(name, sizeof name, "dco_c%02d_f%02d_ps", band, fine);
            bool inner = fine != 0 && fine != kFineMax;
            config.simulated_ps[band][fine] = inner && params.has(name) ? params.real(name) : 0.0;
        }
    config.dco_start_ps = params.real("dco_start_ps");
    config.dco_jitter_ps = params.real("dco_jitter_ps");

    config.replica_band = params.integer("replica_band");
    config.replica_fine0_ps = params.real("replica_f00_ps");
    config.replica_fine31_ps = params.real("replica_f31_ps");
    config.replica_start_ps = params.real("replica_start_ps");

    config.mmd = divider(params, "mmd");
    config.div16 = divider(params, "div16");

    config.pd_delay_ps = params.real("pd_delay_ps");
    config.pd_offset_normal_ps = params.real("pd_offset_normal_ps");
    config.pd_offset_cal_ps = params.real("pd_offset_cal_ps");
    config.pd_noise_ps = params.real("pd_noise_ps");

    config.captured = params.has("capture_latency_periods");
    config.capture = {};
    if (config.captured) {
        config.capture.latency_periods = params.real("capture_latency_periods");
        bool carry = params.has("capture_carry_shortening_ps");
        if (carry != params.has("capture_crossing_shortening_ps"))
            throw std::runtime_error("the capture's shortenings come as a pair");
        config.capture.switching_measured = carry;
        if (carry) {
            config.capture.carry_shortening_ps = params.real("capture_carry_shortening_ps");
            config.capture.crossing_shortening_ps = params.real("capture_crossing_shortening_ps");
        }
    }

    config.logic_delay_ps = params.real("logic_delay_ps");
    config.logic_fall_delay_ps = params.real_or("logic_fall_delay_ps", config.logic_delay_ps);
    config.seed = static_cast<uint64_t>(params.integer("seed"));

    params.require_all_used();
    config.validate();
    return config;
}

void LoopConfig::validate() const {
    check(ref_period_ps > 0, "ref_period_ps > 0");
    check(refrx_delay_ps >= 0 && refrx_delay_ps < ref_period_ps / 2, "refrx_delay_ps within half a reference period");
    check(ref_jitter_ps >= 0 && dco_jitter_ps >= 0 && pd_noise_ps >= 0, "jitter and noise not negative");
    for (int band = 0; band < kBands; ++band) {
        check(period_fine31_ps[band] > 0, "DCO periods positive");
        check(period_fine0_ps[band] >= period_fine31_ps[band], "T(c,0) >= T(c,31) in band " + std::to_string(band));
    }
    double weights = 0;
    for (double weight : fine_weight) {
        check(weight >= 0, "fine weights not negative");
        weights += weight;
    }
    check(weights > 0, "fine weights sum above zero");
    for (const auto &band : simulated_ps)
        for (double simulated : band)
            check(simulated >= 0, "simulated periods not negative");
    check(dco_start_ps >= 0 && replica_start_ps >= 0, "start delays not negative");
    check(replica_band >= 0 && replica_band < kBands - 1, "replica_band between 0 and 30");
    check(replica_fine31_ps > 0 && replica_fine0_ps >= replica_fine31_ps, "replica table ordered");
    check(mmd.high_cycles >= 1 && mmd.high_cycles < 8, "mmd_high_cycles from 1 to 7");
    check(div16.high_cycles >= 1 && div16.high_cycles < 16, "div16_high_cycles from 1 to 15");
    for (const DividerConfig *div : {&mmd, &div16}) {
        check(div->delay_ps >= 0 && div->fmax_ghz > 0, "divider delay and fmax");
        check(div->high_cycles_16 >= 1 && div->high_cycles_16 < 16, "divider high_cycles_16 from 1 to 15");
        check(div->release_ps >= 0 && div->release_ps < ref_period_ps, "divider release_ps within a reference period");
        check(div->start_extra >= -4 && div->start_extra <= 8, "divider start_extra from -4 to 8");
    }
    if (captured) {
        check(capture.latency_periods >= 0 && capture.latency_periods <= 8, "capture latency from 0 to 8 periods");
        check(std::fabs(capture.carry_shortening_ps) < period_fine31_ps[kBands - 1] / 4 &&
                  std::fabs(capture.crossing_shortening_ps) < period_fine31_ps[kBands - 1] / 4,
              "capture shortenings within a quarter of the shortest period");
    }
    check(pd_delay_ps > 0, "pd_delay_ps > 0");
    check(std::fabs(pd_offset_normal_ps) + 5 * pd_noise_ps < pd_delay_ps &&
              std::fabs(pd_offset_cal_ps) + 5 * pd_noise_ps < pd_delay_ps,
          "detector offset and noise within the clock-to-output delay");
    check(pd_delay_ps < ref_period_ps / 2, "detector delay within half a reference period");
    check(logic_delay_ps >= 0 && logic_delay_ps < ref_period_ps, "logic_delay_ps within a reference period");
    // outputs are applied in the order the logic gave them
    check(logic_fall_delay_ps >= 0 && ref_period_ps / 2 + logic_fall_delay_ps >= logic_delay_ps,
          "outputs of the falling edge settle no sooner than those of the rising edge");
}

double LoopConfig::period(int band, int fine) const {
    if (simulated_ps[band][fine] > 0)
        return simulated_ps[band][fine];
    double weights = 0, on = 0;
    for (int bit = 0; bit < kFineBits; ++bit) {
        weights += fine_weight[bit];
        if (fine >> bit & 1)
            on += fine_weight[bit];
    }
    return period_fine0_ps[band] - (period_fine0_ps[band] - period_fine31_ps[band]) * on / weights;
}

double LoopConfig::replica_period(int fine) const {
    double weights = 0, on = 0;
    for (int bit = 0; bit < kFineBits; ++bit) {
        weights += fine_weight[bit];
        if (fine >> bit & 1)
            on += fine_weight[bit];
    }
    return replica_fine0_ps - (replica_fine0_ps - replica_fine31_ps) * on / weights;
}

double LoopConfig::switching_period(int band_before, int fine_before, int band_after, int fine_after) const {
    double whole = std::min(period(band_before, fine_before), period(band_after, fine_after));
    if (captured)
        return whole - (band_after != band_before ? capture.crossing_shortening_ps : capture.carry_shortening_ps);

    // at its worst a word split across the ring puts one traversal on the new band with the old fine code,
    // or the reverse, and the other on a whole word
    double mixed = std::min(period(band_after, fine_before), period(band_before, fine_after));
    return std::min(whole, (mixed + whole) / 2);
}
