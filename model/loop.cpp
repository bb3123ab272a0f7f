#include "loop.h"

#include <algorithm>
#include <bitset>
#include <cmath>
#include <stdexcept>

#include "Vadpll_logic.h"
#include "verilated.h"

bool LogicOutputs::operator==(const LogicOutputs &other) const {
    return coarse_t == other.coarse_t && fine == other.fine && dco_en == other.dco_en &&
           rep_en == other.rep_en && rep_fine == other.rep_fine && cal_mode == other.cal_mode &&
           pd_clear == other.pd_clear && n_sel == other.n_sel && div_rst == other.div_rst &&
           out_en == other.out_en && locked == other.locked;
}

void SampledLevel::set(double time, bool value) {
    if (value == now)
        return;
    now = value;
    edges.emplace_back(time, value);
    while (edges.size() > 16)
        edges.pop_front();
}

bool SampledLevel::at(double time) const {
    for (auto edge = edges.rbegin(); edge != edges.rend(); ++edge)
        if (edge->first <= time)
            return edge->second;
    if (edges.empty())
        return now;
    return !edges.front().second;
}

Loop::Loop(const LoopConfig &config)
    : config_(config), context_(new VerilatedContext), random_(config.seed) {
    config_.validate();
    logic_.reset(new Vadpll_logic(context_.get(), "adpll_logic"));
    mmd_.config = config_.mmd;
    div16_.config = config_.div16;
}

Loop::~Loop() {
    if (logic_)
        logic_->final();
}

double Loop::gaussian(double sigma) { return sigma > 0 ? sigma * normal_(random_) : 0.0; }

void Loop::schedule(double time, Kind kind, uint64_t generation, int value, double stamp) {
    events_.push(Event{time, order_++, kind, generation, value, stamp});
}

void Loop::start(int reset_cycles, double ref_phase_ps) {
    logic_->rst_n = 0;
    logic_->ref_clk = 0;
    logic_->early = 0;
    logic_->fb = 0;
    logic_->reg_we = 0;
    logic_->reg_addr = 0;
    logic_->reg_wdata = 0;
    evaluate_logic();

    reset_cycles_left_ = std::max(1, reset_cycles);
    ref_origin_ = now_ + ref_phase_ps;
    ref_cycle_ = 0;
    schedule(ref_origin_, Kind::RefInRise, ref_generation_, 0);
    while (reset_cycles_left_ > 0) {
        Event event = events_.top();
        events_.pop();
        now_ = event.time;
        handle(event);
    }
}

void Loop::ref_phase_step(double step_ps) {
    ref_step_ps_ += step_ps;

    // move the edge already scheduled so that the step lands on the next reference edge
    ++ref_generation_;
    double next = ref_origin_ + ref_cycle_ * config_.ref_period_ps + ref_step_ps_ + next_ref_jitter_;
    if (next < now_)
        throw std::runtime_error("reference step larger than the time to the next edge");
    schedule(next, Kind::RefInRise, ref_generation_, 0);
}

void Loop::dco_phase_shift(double shift_ps) {
    if (!dco_.running || !std::isfinite(dco_.next_edge))
        throw std::runtime_error("no running DCO to shift");
    if (dco_.next_edge + shift_ps <= now_)
        throw std::runtime_error("DCO shift moves the next edge into the past");
    ++dco_.generation;
    dco_.next_edge += shift_ps;
    schedule(dco_.next_edge, Kind::DcoRise, dco_.generation);
}

double Loop::next_ref_edge() const {
    double edge = ref_origin_ + ref_cycle_ * config_.ref_period_ps + ref_step_ps_ + next_ref_jitter_;
    return edge + config_.refrx_delay_ps;
}

void Loop::run_until(double time_ps) {
    while (!events_.empty() && events_.top().time <= time_ps) {
        Event event = events_.top();
        events_.pop();
        now_ = event.time;
        handle(event);
    }
    now_ = time_ps;
}

bool Loop::run_until_locked(double timeout_ps) {
    double end = now_ + timeout_ps;
    while (!applied_.locked) {
        if (events_.empty() || events_.top().time > end) {
            run_until(end);
            return false;
        }
        Event event = events_.top();
        events_.pop();
        now_ = event.time;
        handle(event);
    }
    return true;
}

bool Loop::run_until_unlocked(double timeout_ps) {
    double end = now_ + timeout_ps;
    while (applied_.locked) {
        if (events_.empty() || events_.top().time > end) {
            run_until(end);
            return false;
        }
        Event event = events_.top();
        events_.pop();
        now_ = event.time;
        handle(event);
    }
    return true;
}

double Loop::write_register(int address, int data) {
    accesses_.push_back(Access{true, address, data});
    long done = writes_done_;
    double limit = now_ + 4 * config_.ref_period_ps;
    while (writes_done_ == done) {
        if (events_.empty() || events_.top().time > limit)
            throw std::runtime_error("register write not taken");
        Event event = events_.top();
        events_.pop();
        now_ = event.time;
        handle(event);
    }
    return last_write_edge_;
}

int Loop::read_register(int address) {
    logic_->reg_addr = static_cast<uint8_t>(address);
    evaluate_logic();
    size_t rises = ref_rises_.size();
    double limit = now_ + 4 * config_.ref_period_ps;
    while (ref_rises_.size() == rises) {
        if (events_.empty() || events_.top().time > limit)
            throw std::runtime_error("no reference edge for a register read");
        Event event = events_.top();
        events_.pop();
        now_ = event.time;
        handle(event);
    }
    run_until(ref_rises_.back() + config_.ref_period_ps / 4);
    return logic_->reg_rdata;
}

void Loop::evaluate_logic() {
    logic_->eval();
    LogicOutputs outputs;
    outputs.coarse_t = logic_->coarse_t;
    outputs.fine = logic_->fine;
    outputs.dco_en = logic_->dco_en;
    outputs.rep_en = logic_->rep_en;
    outputs.rep_fine = logic_->rep_fine;
    outputs.cal_mode = logic_->cal_mode;
    outputs.pd_clear = logic_->pd_clear;
    outputs.n_sel = logic_->n_sel;
    outputs.div_rst = logic_->div_rst;
    outputs.out_en = logic_->out_en;
    outputs.locked = logic_->locked;
    if (outputs == seen_ && !first_evaluation_)
        return;
    first_evaluation_ = false;
    seen_ = outputs;
    pending_.push_back(outputs);
    schedule(now_ + (at_fall_ ? config_.logic_fall_delay_ps : config_.logic_delay_ps), Kind::Apply);
}

void Loop::apply(const LogicOutputs &outputs) {
    LogicOutputs before = applied_;
    bool first = first_apply_;
    first_apply_ = false;
    applied_ = outputs;

    if (first || outputs.div_rst != before.div_rst) {
        ++release_generation_;
        if (outputs.div_rst) {
            divider_hold(mmd_, Kind::Fb, true, outputs.n_sel, now_);
            divider_hold(div16_, Kind::ReplicaDiv, true, 16, now_);
        } else if (release_lag_ps_ > 0) {
            schedule(now_ + release_lag_ps_, Kind::Release, release_generation_);
        } else {
            release_dividers(now_);
        }
    }

    if (first || outputs.coarse_t != before.coarse_t || outputs.fine != before.fine) {
        int band = static_cast<int>(std::bitset<32>(outputs.coarse_t & 0x7fffffffu).count());
        uint32_t thermometer = band == 0 ? 0u : (band >= 31 ? 0x7fffffffu : ((1u << band) - 1u));
        if (outputs.coarse_t != thermometer)
            ++thermometer_errors_;
        if (first || band != band_)
            band_changes_.push_back(Change{now_, band});
        band_ = band;
        code_changes_.push_back(Change{now_, band * 32 + outputs.fine});

        // the change stands for the load request, which leaves with the bus under the same bound; a stopped ring
        // loads the word at once
        if (config_.captured && dco_.running && outputs.dco_en) {
            double latency = config_.capture.latency_periods * config_.period(ring_band_, ring_fine_) * period_scale_;
            request_due_ = std::min(request_due_, now_ + latency);
        } else {
            take_word(before.out_en);
        }
    }

    if (first || outputs.dco_en != before.dco_en) {
        dco_en_changes_.push_back(Change{now_, outputs.dco_en});
        if (!outputs.dco_en)
            take_word(false);
        ++dco_.generation;
        dco_.running = outputs.dco_en;
        if (outputs.dco_en)
            last_release_ = now_;
        if (outputs.dco_en && outputs.cal_mode && band_ != config_.replica_band && band_ != config_.replica_band + 1)
            ++replica_band_errors_;
        dco_.last_edge = -std::numeric_limits<double>::infinity();
        dco_.next_edge = outputs.dco_en ? now_ + config_.dco_start_ps : std::numeric_limits<double>::infinity();
        if (outputs.dco_en)
            schedule(dco_.next_edge, Kind::DcoRise, dco_.generation);
    }

    if (first || outputs.rep_en != before.rep_en) {
        ++replica_.generation;
        replica_.running = outputs.rep_en;
        replica_.last_edge = -std::numeric_limits<double>::infinity();
        if (outputs.rep_en)
            schedule(now_ + config_.replica_start_ps, Kind::ReplicaRise, replica_.generation);
    }

    if (outputs.pd_clear && !before.pd_clear && early_) {
        early_ = false;
        logic_->early = 0;
        evaluate_logic();
    }

    if (first || outputs.cal_mode != before.cal_mode)
        cal_mode_changes_.push_back(Change{now_, outputs.cal_mode});
    if (first || outputs.out_en != before.out_en)
        out_en_changes_.push_back(Change{now_, outputs.out_en});
    if (first || outputs.locked != before.locked)
        locked_changes_.push_back(Change{now_, outputs.locked});
}

void Loop::release_dividers(double time) {
    divider_hold(mmd_, Kind::Fb, false, applied_.n_sel, time);
    divider_hold(div16_, Kind::ReplicaDiv, false, 16, time);
}

// the ring takes the word on the bus, which is the latest one
void Loop::take_word(bool ungated) {
    request_due_ = std::numeric_limits<double>::infinity();
    if (band_ == ring_band_ && applied_.fine == ring_fine_ && !ring_changes_.empty())
        return;
    bool measured = !config_.captured || config_.capture.switching_measured;
    if (ungated && measured && dco_.running && !ring_changes_.empty())
        switching_.add(config_.switching_period(ring_band_, ring_fine_, band_, applied_.fine) * period_scale_);
    ring_band_ = band_;
    ring_fine_ = applied_.fine;
    ring_changes_.push_back(Change{now_, ring_code()});
}

void Loop::divider_hold(Divider &divider, Kind output, bool held, int ratio, double time) {
    if (held) {
        divider.held = true;
        ++divider.generation;
        divider.high = divider.config.reset_high;
        schedule(time + divider.config.delay_ps, output, divider.generation, divider.high);
        return;
    }
    divider.held = false;
    divider.count = 0;
    int high = ratio == 16 ? divider.config.high_cycles_16 : divider.config.high_cycles;
    divider.target = std::max(ratio, high + 1) + divider.config.start_extra;
    divider.high = divider.config.reset_high;
    divider.last_counted = -std::numeric_limits<double>::infinity();
    divider.released_at = time;
}

void Loop::divider_edge(Divider &divider, int ratio, Kind output, double time) {
    if (divider.held)
        return;
    if (time - divider.released_at < divider.config.release_ps) {
        ++lost_start_edges_;
        return;
    }
    if (time - divider.last_counted < 1000.0 / divider.config.fmax_ghz) {
        ++miscounts_;
        return;
    }
    divider.last_counted = time;
    ++divider.count;
    int high = ratio == 16 ? divider.config.high_cycles_16 : divider.config.high_cycles;
    if (divider.count >= divider.target) {
        schedule(time + divider.config.delay_ps, output, divider.generation, 1);
        divider.count = 0;
        divider.target = std::max(ratio, high + 1);
        divider.high = true;
    } else if (divider.high && divider.count == high) {
        schedule(time + divider.config.delay_ps, output, divider.generation, 0);
        divider.high = false;
    }
}

void Loop::handle(const Event &event) {
    switch (event.kind) {
    case Kind::RefInRise: {
        if (event.generation != ref_generation_)
            break;
        double period = config_.ref_period_ps;
        schedule(now_ + config_.refrx_delay_ps, Kind::RefRise);
        schedule(now_ + period / 2 + config_.refrx_delay_ps, Kind::RefFall);
        ++ref_cycle_;
        next_ref_jitter_ = gaussian(config_.ref_jitter_ps);
        double next = ref_origin_ + ref_cycle_ * period + ref_step_ps_ + next_ref_jitter_;
        schedule(next, Kind::RefInRise, ref_generation_);
        break;
    }

    case Kind::RefRise: {
        ref_rises_.push_back(now_);
        if (!accesses_.empty()) {
            Access access = accesses_.front();
            accesses_.pop_front();
            logic_->reg_we = access.write;
            logic_->reg_addr = static_cast<uint8_t>(access.address);
            logic_->reg_wdata = static_cast<uint16_t>(access.data);
            logic_->eval();
            write_active_ = access.write;
            last_write_edge_ = now_;
        }
        if (applied_.cal_mode && applied_.dco_en && early_ && last_decision_ < last_release_)
            ++stale_early_edges_;
        at_fall_ = false;
        logic_->ref_clk = 1;
        evaluate_logic();
        if (!applied_.cal_mode)
            schedule(now_ + config_.pd_delay_ps, Kind::Decision, 0, 0, now_);
        break;
    }

    case Kind::RefFall:
        at_fall_ = true;
        logic_->ref_clk = 0;
        if (write_active_) {
            logic_->reg_we = 0;
            write_active_ = false;
            ++writes_done_;
        }
        evaluate_logic();
        if (reset_cycles_left_ > 0 && --reset_cycles_left_ == 0) {
            logic_->rst_n = 1;
            evaluate_logic();
        }
        break;

    case Kind::DcoRise: {
        if (event.generation != dco_.generation)
            break;
        ++dco_edges_;
        if (std::isfinite(dco_.last_edge) && dco_.out_en_at_last_edge && applied_.out_en)
            ungated_.add(now_ - dco_.last_edge);
        dco_.last_edge = now_;
        dco_.out_en_at_last_edge = applied_.out_en;
        if (now_ >= request_due_)
            take_word(applied_.out_en);
        double period = config_.period(ring_band_, ring_fine_) * period_scale_ + gaussian(config_.dco_jitter_ps);
        dco_.next_edge = now_ + period;
        schedule(dco_.next_edge, Kind::DcoRise, dco_.generation);
        divider_edge(mmd_, applied_.n_sel, Kind::Fb, now_);
        break;
    }

    case Kind::ReplicaRise: {
        if (event.generation != replica_.generation)
            break;
        double period = config_.replica_period(applied_.rep_fine) * period_scale_ + gaussian(config_.dco_jitter_ps);
        schedule(now_ + period, Kind::ReplicaRise, replica_.generation);
        divider_edge(div16_, 16, Kind::ReplicaDiv, now_);
        break;
    }

    case Kind::Fb: {
        if (event.generation != mmd_.generation)
            break;
        bool rising = event.value && !fb_.now;
        fb_.set(now_, event.value);
        logic_->fb = event.value;
        evaluate_logic();
        if (rising) {
            fb_rises_.push_back(now_);
            if (applied_.cal_mode)
                schedule(now_ + config_.pd_delay_ps, Kind::Decision, 0, 1, now_);
        }
        break;
    }

    case Kind::ReplicaDiv:
        if (event.generation != div16_.generation)
            break;
        replica_div_.set(now_, event.value);
        break;

    case Kind::Decision: {
        if (applied_.pd_clear)
            break;
        bool calibration = event.value == 1;
        const SampledLevel &data = calibration ? replica_div_ : fb_;
        double offset = calibration ? config_.pd_offset_cal_ps : config_.pd_offset_normal_ps;
        bool early = data.at(event.stamp + offset + gaussian(config_.pd_noise_ps));
        early_ = early;
        last_decision_ = now_;
        logic_->early = early;
        evaluate_logic();
        decisions_.push_back(Change{event.stamp, early + 2 * calibration});
        break;
    }

    case Kind::Release:
        if (event.generation == release_generation_)
            release_dividers(now_);
        break;

    case Kind::Apply: {
        LogicOutputs outputs = pending_.front();
        pending_.pop_front();
        apply(outputs);
        break;
    }
    }
}

std::vector<double> Loop::phase_errors(double from_ps, double to_ps) const {
    std::vector<double> errors;
    double half = config_.ref_period_ps / 2;
    for (double ref : ref_rises_) {
        if (ref < from_ps || ref > to_ps)
            continue;
        auto next = std::lower_bound(fb_rises_.begin(), fb_rises_.end(), ref);
        double best = std::numeric_limits<double>::quiet_NaN();
        if (next != fb_rises_.end() && *next - ref <= half)
            best = *next - ref;
        if (next != fb_rises_.begin() && ref - *(next - 1) <= half &&
            (std::isnan(best) || ref - *(next - 1) < best))
            best = *(next - 1) - ref;
        errors.push_back(best);
    }
    return errors;
}
