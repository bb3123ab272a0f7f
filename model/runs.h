#pragma once

#include <cstdint>
#include <initializer_list>
#include <string>
#include <vector>

#include "config.h"
#include "loop.h"

struct ColdStart {
    bool locked = false;
    double calibration_ns = 0;
    double last_trial_ns = 0;
    double lock_ns = 0;
    int status = 0;
    int x = 0, y = 0, step = 0;
    double phase_rms_ps = 0;
};

struct Relock {
    int from = 0, to = 0, phase = 0;
    bool locked = false;
    double relock_ns = 0;
    double min_period_ps = 0;          // the shorter of the two below
    double ungated_min_ps = 0;
    double switching_min_ps = 0;       // infinite where no ungated code update came
    double phase_rms_ps = 0;
    int start_code = 0;                // band * 32 + fine at the write of N
    double start_kick_ps = 0;
    long lost_start_edges = 0;
    int step = 0;                      // Step once locked at `to`
    std::string stage;                 // where a failed run stopped
};

struct StepResponse {
    double step_ps = 0;
    std::vector<double> errors_ps;     // from the first stepped reference edge
    std::vector<int> decisions;        // early at the same edges
    int reversal = -1;
    bool lost_lock = false;
    double slew_ps = 0;
    double sigma_ps = 0;
    double fine_step_ps = 0;
    double kp = 0, ki = 0;
    double loop_gain = 0;
    double bandwidth_mhz = 0;
};

struct PresetResponse {
    int word = 0;
    int band = 0, fine = 0;
    double initial_ps = 0;
    std::vector<double> errors_ps;     // from the first compared fb edge
    std::vector<int> decisions;
    int reversal = -1;
    double slew_ps = 0;
    bool locked = false;
    double lock_ns = 0;                // from the DCO release
};

// times in ns from the release of reset
ColdStart cold_start(Loop &loop, double timeout_ns = 20000);
struct SeededStep {
    uint64_t seed = 0;
    bool locked = false;
    bool calibration_failed = false;
    int step = -1;
};

// a cold start for each seed from 1 to seeds, the seed setting the detector noise and DCO jitter; Step as the
// register holds it once the loop has locked
std::vector<SeededStep> seeded_steps(const LoopConfig &config, int seeds);

// locks at `from`, kicks the ring's phase, waits, writes `to` and follows the relock; the run's seed
// sets the noise, the kick and the wait
Relock relock(const LoopConfig &config, int from, int to, int phase, int phases);
// a write of N while a calibration runs: a requested one at N = from, or the start-up one
struct CalWrite {
    int from = 0, to = 0;
    bool start_up = false;
    double fraction = 0;               // of the calibration's length, at which the write is made
    double calibration_ns = 0;         // from the request, or from reset, to the end of the calibration without a write
    double write_ns = 0;               // from the request, or from reset
    bool inside = false;               // the calibration was still running at the write
    bool locked = false;
    double relock_ns = 0;              // from the write to lock
    double after_calibration_ns = 0;   // start-up only: from the end of the calibration to lock
    double ungated_min_ps = 0;
    double switching_min_ps = 0;       // infinite where no ungated code update came
    double min_period_ps = 0;
    double phase_rms_ps = 0;
    int ratio = 0;                     // n_sel once locked
    bool loss_seen = false;            // a loss of lock from the write to the end of the hold
    int status_before = 0, x_before = 0, y_before = 0, step_before = 0;
    int status_after = 0, x_after = 0, y_after = 0, step_after = 0;
    int status_again = -1;             // after a further request, requested runs only
    std::string stage;                 // where a failed run stopped
};

// the run's seed sets the noise; the same seed runs the calibration once without the write to find its length
CalWrite cal_write(const LoopConfig &config, int from, int to, double fraction, bool start_up);

StepResponse step_response(const LoopConfig &config, double step_ps, int cycles, int settle_cycles = 96);
// tracking from a preset code word at N = 16, the first fb edge initial_ps after its ref edge
// (a negative word picks the one nearest 250 ps)
PresetResponse preset_response(const LoopConfig &config, int word, double initial_ps, int cycles);
// band and fine of a code word in the lowest band that holds it
void preset_code(int word, int step, int &band, int &fine);

// shortest period that a one-LSB step across the crossing could give, at the crossing that the loop meets as
// it rises to the period: the highest band whose top code is still at or above it
double crossing_switch_min(const LoopConfig &config, double period_ps, int step);

// the shortest of the minima, an empty record counting as infinite; a NaN or an empty list is refused
double shortest_period(std::initializer_list<double> minima);

// locked phase error at the detector over the next cycles; NaN where fb is missing
std::vector<double> locked_errors(Loop &loop, int cycles);
// every cycle has its fb edge within limit_ps of ref
bool holds_lock(const std::vector<double> &errors, double limit_ps);
