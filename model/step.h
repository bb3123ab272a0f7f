#pragma once

#include <vector>

#include "config.h"

struct LoopStep {
    int band = 0, fine = 0;
    std::vector<double> errors_ps;     // from the first compared fb edge
    std::vector<int> up;               // 1 where the decision raises the code
};

// tracking from a code word at N = 16 with Kp = 1, Ki = 2^-4 and no gear shift, the first compared fb edge
// start_ps after its ref edge
LoopStep loop_step(const LoopConfig &config, int word, double start_ps, int cycles, int default_step);

// the command's twin mode: word, start error in ps, compares and Step from text; prints one line a compare
int run_loop_step(const LoopConfig &config, const char *word, const char *start_ps, const char *cycles,
                  const char *default_step);
