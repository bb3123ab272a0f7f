#include "analysis.h"

#include <cmath>
#include <complex>
#include <stdexcept>

double LinearLoop::gain() const {
    if (!(sigma_ps > 0))
        throw std::invalid_argument("detector jitter must be above zero to linearise the loop");
    if (!(ratio > 0 && fine_step_ps > 0 && ref_period_ps > 0))
        throw std::invalid_argument("ratio, fine step and reference period must be above zero");
    return ratio * fine_step_ps * std::sqrt(2.0 / M_PI) / sigma_ps;
}

double LinearLoop::magnitude(double frequency_hz) const {
    // the code set at edge k moves the fb edge at k+1, so the loop has one cycle of latency
    const std::complex<double> j(0, 1);
    std::complex<double> z = std::exp(j * 2.0 * M_PI * frequency_hz * ref_period_ps * 1e-12);
    std::complex<double> open = gain() * (kp + ki * z / (z - 1.0)) / (z * (z - 1.0));
    return std::abs(open / (1.0 + open));
}

double LinearLoop::bandwidth_hz() const {
    double nyquist = 0.5e12 / ref_period_ps;
    double target = 1.0 / std::sqrt(2.0);
    double low = nyquist * 1e-6;
    if (magnitude(low) < target)
        throw std::runtime_error("closed loop below -3 dB at the lowest frequency");

    // walk up on a log grid to the first fall below -3 dB, then bisect
    double step = std::pow(10.0, 0.01);
    double high = low;
    while (magnitude(high) >= target) {
        low = high;
        high *= step;
        if (high > nyquist)
            throw std::runtime_error("closed loop stays above -3 dB up to Nyquist");
    }
    for (int i = 0; i < 60; ++i) {
        double middle = std::sqrt(low * high);
        (magnitude(middle) >= target ? low : high) = middle;
    }
    return std::sqrt(low * high);
}

double relock_time(const std::vector<Change> &locked, double write_ps) {
    bool low = true;
    for (const Change &change : locked) {
        if (change.time_ps <= write_ps) {
            low = !change.value;
            continue;
        }
        if (!change.value)
            low = true;
        else if (low)
            return change.time_ps - write_ps;
    }
    return std::nan("");
}

int first_reversal(const std::vector<int> &decisions) {
    for (size_t i = 1; i < decisions.size(); ++i)
        if (decisions[i] != decisions[0])
            return static_cast<int>(i);
    return -1;
}

double slew_before(const std::vector<double> &errors, int reversal) {
    if (reversal < 2)
        return 0;
    if (static_cast<size_t>(reversal) > errors.size())
        throw std::invalid_argument("reversal beyond the recorded errors");
    return (errors[reversal - 1] - errors[0]) / (reversal - 1);
}

double rms(const std::vector<double> &values) {
    if (values.empty())
        throw std::invalid_argument("rms of no values");
    double sum = 0;
    for (double value : values) {
        if (std::isnan(value))
            throw std::invalid_argument("rms over a missing value");
        sum += value * value;
    }
    return std::sqrt(sum / values.size());
}
