#pragma once

#include <vector>

#include "loop.h"

// bang-bang loop linearised with the detector gain sqrt(2/pi)/sigma
struct LinearLoop {
    double ratio;
    double fine_step_ps;
    double kp;
    double ki;
    double sigma_ps;
    double ref_period_ps;

    double gain() const;
    // closed-loop magnitude from reference phase to fb phase
    double magnitude(double frequency_hz) const;
    // -3 dB frequency, which must lie below Nyquist
    double bandwidth_hz() const;
};

// time from a write to the next rise of locked after a fall, or NaN
double relock_time(const std::vector<Change> &locked, double write_ps);

// first index at which a decision differs from the first one, or -1
int first_reversal(const std::vector<int> &decisions);

// mean error change a cycle from the first cycle to the last one before the reversal; zero with fewer than two
double slew_before(const std::vector<double> &errors, int reversal);

double rms(const std::vector<double> &values);
