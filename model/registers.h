#pragma once

namespace reg {

constexpr int n_ratio = 0;
constexpr int kp = 1;
constexpr int ki = 2;
constexpr int step_margin = 3;
constexpr int default_step = 4;
constexpr int preset = 5;
constexpr int control = 6;
constexpr int status = 7;
constexpr int cal_x = 8;
constexpr int cal_y = 9;
constexpr int step = 10;
constexpr int code = 11;

constexpr int control_calibrate = 1 << 0;
constexpr int control_preset = 1 << 1;

constexpr int status_cal_done = 1 << 0;
constexpr int status_cal_failed = 1 << 1;
constexpr int status_locked = 1 << 2;
constexpr int status_loss_seen = 1 << 3;
constexpr int status_cal_due = 1 << 10;

// the preset register: fine code in bits 4:0, band in 9:5 and the integral's fraction in 13:10
inline int preset_value(int band, int fine, int fraction) { return fraction << 10 | band << 5 | fine; }

// integral gain in LSB per decision from the register value
inline double ki_lsb(int value) { return 1.0 / (1 << value); }

} // namespace reg
