#pragma once

#include <cstdint>
#include <deque>
#include <limits>
#include <memory>
#include <queue>
#include <random>
#include <vector>

#include "config.h"

class VerilatedContext;
class Vadpll_logic;

struct LogicOutputs {
    uint32_t coarse_t = 0;
    int fine = 0;
    bool dco_en = false;
    bool rep_en = false;
    int rep_fine = 0;
    bool cal_mode = false;
    bool pd_clear = false;
    int n_sel = 0;
    bool div_rst = false;
    bool out_en = false;
    bool locked = false;

    bool operator==(const LogicOutputs &other) const;
    bool operator!=(const LogicOutputs &other) const { return !(*this == other); }
};

// a digital level with its recent edges, read at any time since the oldest kept edge
struct SampledLevel {
    std::deque<std::pair<double, bool>> edges;
    bool now = false;
    void set(double time, bool value);
    bool at(double time) const;
};

struct Change {
    double time_ps;
    int value;
};

struct Extremes {
    double min = std::numeric_limits<double>::infinity();
    double max = -std::numeric_limits<double>::infinity();
    long count = 0;

    void add(double value) {
        if (value < min)
            min = value;
        if (value > max)
            max = value;
        ++count;
    }
};

class Loop {
  public:
    explicit Loop(const LoopConfig &config);
    ~Loop();
    Loop(const Loop &) = delete;
    Loop &operator=(const Loop &) = delete;

    // reset held for some reference cycles, released on a falling edge of ref
    void start(int reset_cycles = 4, double ref_phase_ps = 0);

    void run_until(double time_ps);
    void run_cycles(int cycles) { run_until(now_ + cycles * config_.ref_period_ps); }
    // true once locked is high; false at the timeout
    bool run_until_locked(double timeout_ps);
    bool run_until_unlocked(double timeout_ps);

    // registers are written and read through the logic's port on ref edges
    double write_register(int address, int data);
    int read_register(int address);

    // delays every reference edge from the next one on
    void ref_phase_step(double step_ps);
    // delays the DCO's next edge and every one after it, as a kick to the ring's phase
    void dco_phase_shift(double shift_ps);
    // the dividers leave reset this long after div_rst falls; only tests move it from zero, to show what
    // a logic that released them with the oscillators would do
    void set_divider_release_lag(double lag_ps) { release_lag_ps_ = lag_ps; }
    void set_period_scale(double scale) { period_scale_ = scale; }

    double now() const { return now_; }
    // the next reference edge at the detector, as now scheduled
    double next_ref_edge() const;
    const LoopConfig &config() const { return config_; }
    const LogicOutputs &applied() const { return applied_; }
    int band() const { return band_; }
    // the word that the ring runs on, band * 32 + fine
    int ring_code() const { return ring_band_ * 32 + ring_fine_; }

    // records
    const std::vector<Change> &locked_changes() const { return locked_changes_; }
    const std::vector<Change> &out_en_changes() const { return out_en_changes_; }
    const std::vector<Change> &dco_en_changes() const { return dco_en_changes_; }
    const std::vector<Change> &cal_mode_changes() const { return cal_mode_changes_; }
    const std::vector<Change> &band_changes() const { return band_changes_; }
    const std::vector<Change> &code_changes() const { return code_changes_; }
    const std::vector<Change> &ring_changes() const { return ring_changes_; }
    const std::vector<Change> &decisions() const { return decisions_; }
    const std::vector<double> &ref_rises() const { return ref_rises_; }
    const std::vector<double> &fb_rises() const { return fb_rises_; }
    long miscounts() const { return miscounts_; }
    // DCO edges lost because they came too soon after a divider left reset
    long lost_start_edges() const { return lost_start_edges_; }
    long thermometer_errors() const { return thermometer_errors_; }
    // calibration trials whose main band is neither K nor K+1 of the parameters
    long replica_band_errors() const { return replica_band_errors_; }
    // reference edges in a calibration trial at which the logic sees early = 1 from before the trial
    long stale_early_edges() const { return stale_early_edges_; }

    // ungated periods at the spine input since the last clear
    const Extremes &ungated() const { return ungated_; }
    // shortest period that each ungated code update could give as the ring takes it
    const Extremes &switching() const { return switching_; }
    void clear_ungated() {
        ungated_ = Extremes();
        switching_ = Extremes();
    }
    // main DCO edges since the last clear, gated or not
    long dco_edges() const { return dco_edges_; }

    // fb minus ref at the detector for every ref edge in [from, to]; NaN where no fb edge is within half a period
    std::vector<double> phase_errors(double from_ps, double to_ps) const;

  private:
    enum class Kind { RefInRise, RefRise, RefFall, DcoRise, ReplicaRise, Fb, ReplicaDiv, Decision, Apply, Release };

    struct Event {
        double time;
        uint64_t order;
        Kind kind;
        uint64_t generation;
        int value;
        double stamp;
        bool operator>(const Event &other) const {
            return time != other.time ? time > other.time : order > other.order;
        }
    };

    struct Divider {
        DividerConfig config;
        bool held = true;
        int count = 0;
        int target = 0;
        bool high = false;
        double last_counted = -std::numeric_limits<double>::infinity();
        double released_at = -std::numeric_limits<double>::infinity();
        uint64_t generation = 0;
    };

    struct Oscillator {
        bool running = false;
        uint64_t generation = 0;
        double last_edge = -std::numeric_limits<double>::infinity();
        double next_edge = std::numeric_limits<double>::infinity();
        bool out_en_at_last_edge = false;
    };

    void schedule(double time, Kind kind, uint64_t generation = 0, int value = 0, double stamp = 0);
    void handle(const Event &event);
    void evaluate_logic();
    void apply(const LogicOutputs &outputs);
    void divider_edge(Divider &divider, int ratio, Kind output, double time);
    void divider_hold(Divider &divider, Kind output, bool held, int ratio, double time);
    void release_dividers(double time);
    void take_word(bool ungated);
    double gaussian(double sigma);

    LoopConfig config_;
    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vadpll_logic> logic_;
    std::priority_queue<Event, std::vector<Event>, std::greater<Event>> events_;
    uint64_t order_ = 0;
    double now_ = 0;
    std::mt19937_64 random_;
    std::normal_distribution<double> normal_{0.0, 1.0};

    long ref_cycle_ = 0;
    uint64_t ref_generation_ = 0;
    double next_ref_jitter_ = 0;
    double ref_origin_ = 0;
    double ref_step_ps_ = 0;
    double period_scale_ = 1.0;
    int reset_cycles_left_ = 0;

    bool first_evaluation_ = true;
    bool at_fall_ = false;
    bool first_apply_ = true;
    LogicOutputs seen_;
    LogicOutputs applied_;
    std::deque<LogicOutputs> pending_;
    int band_ = 0;
    int ring_band_ = 0;
    int ring_fine_ = 0;
    double request_due_ = std::numeric_limits<double>::infinity();

    Oscillator dco_, replica_;
    Divider mmd_, div16_;
    SampledLevel fb_, replica_div_;
    bool early_ = false;

    struct Access {
        bool write;
        int address;
        int data;
    };
    std::deque<Access> accesses_;
    bool write_active_ = false;
    long writes_done_ = 0;
    double last_write_edge_ = 0;

    std::vector<Change> locked_changes_, out_en_changes_, dco_en_changes_, cal_mode_changes_;
    std::vector<Change> band_changes_, code_changes_, ring_changes_, decisions_;
    std::vector<double> ref_rises_, fb_rises_;
    long miscounts_ = 0;
    long lost_start_edges_ = 0;
    double release_lag_ps_ = 0;
    uint64_t release_generation_ = 0;
    long thermometer_errors_ = 0;
    long stale_early_edges_ = 0;
    long replica_band_errors_ = 0;
    double last_decision_ = -std::numeric_limits<double>::infinity();
    double last_release_ = -std::numeric_limits<double>::infinity();
    Extremes ungated_, switching_;
    long dco_edges_ = 0;
};
