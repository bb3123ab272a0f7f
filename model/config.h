#pragma once

#include <array>
#include <cstdint>

#include "params.h"

constexpr int kBands = 32;
constexpr int kFineBits = 5;
constexpr int kFineMax = 31;

struct DividerConfig {
    double delay_ps;      // input rising edge to output edge
    int start_extra;      // first output after ratio + start_extra counted edges from release
    int high_cycles;      // counted edges for which the output stays high
    int high_cycles_16;   // the same at a ratio of 16
    double fmax_ghz;      // an edge closer than 1/fmax to the last counted one is lost
    double release_ps;    // an edge sooner than this after the release of div_rst is lost
    bool reset_high;      // the output is high while div_rst holds the divider, and falls after high_cycles
};

// dco_capture takes a word at a ring instant once its request has passed the synchroniser
struct CaptureConfig {
    double latency_periods;          // a word applies from the first DCO edge this many periods after its request
    double carry_shortening_ps;      // shortest switching period of an update inside a band, below the shorter word
    double crossing_shortening_ps;   // the same across a band crossing
    bool switching_measured;         // a twin of a run without a crossing deck has the latency alone
};

struct LoopConfig {
    double ref_period_ps;
    double refrx_delay_ps;
    double ref_jitter_ps;

    std::array<double, kBands> period_fine0_ps;
    std::array<double, kBands> period_fine31_ps;
    std::array<double, kFineBits> fine_weight;
    // periods simulated at codes between the band's ends, zero where none was; they take the place of the weights
    std::array<std::array<double, kFineMax + 1>, kBands> simulated_ps;
    double dco_start_ps;
    double dco_jitter_ps;

    int replica_band;
    double replica_fine0_ps;
    double replica_fine31_ps;
    double replica_start_ps;

    DividerConfig mmd;
    DividerConfig div16;

    double pd_delay_ps;
    double pd_offset_normal_ps;
    double pd_offset_cal_ps;
    double pd_noise_ps;

    // without a capture a word lands at any ring phase, as on static code pins
    bool captured;
    CaptureConfig capture;

    double logic_delay_ps;        // outputs launched on the rising edge of ref
    double logic_fall_delay_ps;   // outputs launched on the falling edge
    uint64_t seed;

    static LoopConfig from(const Params &params);
    void validate() const;

    double period(int band, int fine) const;
    double replica_period(int fine) const;
    // shortest period that a switch between two words can give
    double switching_period(int band_before, int fine_before, int band_after, int fine_after) const;
    double fine_step(int band) const { return (period_fine0_ps[band] - period_fine31_ps[band]) / kFineMax; }
};
