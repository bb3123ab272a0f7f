#pragma once

#include <vector>

#include "config.h"

// band, fine code and the integral in 16ths of an LSB
struct LoopState {
    int band = 0, fine = 0, integral = 0;
};

struct LoopStep {
    std::vector<LoopState> states;     // at each compare, before its update
    std::vector<double> errors_ps;     // from the first compared fb edge
    std::vector<int> up;               // 1 where the decision raises the code
};

// tracking at N = 16 with Kp = 1, Ki = 2^-4 and no gear shift from a preset of band, fine code and the integral's
// fraction, the first compared fb edge start_ps after its ref edge
LoopStep loop_step(const LoopConfig &config, int band, int fine, int fraction, double start_ps, int cycles,
                   int default_step);

// the command's twin mode: band, fine, fraction, start error in ps, compares and Step from text
int run_loop_step(const LoopConfig &config, const char *band, const char *fine, const char *fraction,
                  const char *start_ps, const char *cycles, const char *default_step);
