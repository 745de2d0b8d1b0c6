#pragma once

#include "params.hpp"

#include <cstdint>
#include <functional>
#include <queue>
#include <utility>
#include <vector>

namespace pllmodel {

// What the logic drives into the analog part
struct Controls {
    int band = 4;
    int ip_code = 19;
    bool cp_en = false;
    bool vi_hold = false;
    bool cal_up = false;
    bool cal_dn = false;
    bool lockwin_clr = false;
};

// The logic as the simulator sees it; the Verilated pll_logic implements it
class Logic {
public:
    virtual ~Logic() = default;
    virtual void clock(bool level) = 0;
    virtual void fb4(bool level) = 0;
    virtual void lockwin(bool level) = 0;
    virtual Controls controls() const = 0;
};

// Event-driven loop: reference, detector, pumps, filter, oscillator and dividers
class Simulator {
public:
    Simulator(const Params& params, Logic* logic);

    // start state, before run
    void start(const Controls& controls, double vtune_i, double vtune_p, double phase_cycles);
    void start_aligned(const Controls& controls, double vtune_i);

    // stimulus
    void shift_reference(double seconds) { shifts_.push_back({ref_scheduled_ + 1, seconds}); }
    void step_reference(long from_edge, double seconds) { shifts_.push_back({from_edge, seconds}); }
    void at(double time, std::function<void()> action);
    void set_fb4_enabled(bool enabled) { fb4_enabled_ = enabled; }
    // moves the oscillator's table between the corner's own (share 0) and that of temp (share 1)
    void drift(double temp, double share_start, double share_end, double from, double duration);
    void hold_detector(bool up, bool dn)
    {
        up_ = up;
        dn_ = dn;
        detector_held_ = true;
    }

    // runs to t_end or until stop() returns true after a clock edge
    void run(double t_end, const std::function<bool()>& stop = {});

    double time() const { return time_; }
    double vtune_p() const { return vp_; }
    double vtune_i() const { return vi_; }
    double frequency() const { return frequency_at(vi_, vp_, time_); }
    double reference_period() const { return period_; }
    bool lockwin() const { return lockwin_; }
    const Controls& controls() const { return controls_; }
    long clock_edges() const { return clock_edges_; }
    long fb4_edges() const { return fb4_edges_; }

    // detector arrivals of every reference and feedback edge
    const std::vector<double>& reference_edges() const { return ref_edges_; }
    const std::vector<double>& feedback_edges() const { return fb_edges_; }

private:
    enum Kind { reference, pfd_reference, feedback, fb4_toggle, pfd_reset, window, action };
    struct Event {
        double time;
        long order;
        Kind kind;
        long tag;
        bool operator>(const Event& other) const
        {
            return time != other.time ? time > other.time : order > other.order;
        }
    };
    struct Node {
        double alpha = 0.0;
        double beta = 0.0;
        double low = 0.0;
        double high = 0.0;
    };

    void schedule(double time, Kind kind, long tag = 0);
    bool advance(double target);
    void handle(const Event& event);
    void apply_logic();
    double reference_time(long edge) const;

    Node proportional_node(double v) const;
    Node integral_node(double v) const;
    Node settle_node(double v, bool proportional) const;
    double frequency_at(double vi, double vp, double t) const;
    double temperature_shift(int band, double vi) const;
    double phase_gain(double vi0, double vp0, const Node& pi, const Node& pp, double t0, double tau) const;

    const Params& params_;
    Logic* logic_;
    double period_;

    // analog state
    double time_ = 0.0;
    double vp_ = 0.0;
    double vi_ = 0.0;
    double phase_ = 0.0;
    long fb_count_ = 0;
    long fb4_count_ = 0;

    // digital state
    Controls controls_;
    bool up_ = false;
    bool dn_ = false;
    double up_rise_ = 0.0;
    double dn_rise_ = 0.0;
    long pulse_ = 0;
    bool reset_pending_ = false;
    bool detector_held_ = false;
    bool lockwin_ = false;
    bool clock_level_ = false;
    bool fb4_level_ = false;
    bool fb4_enabled_ = true;
    double ref_first_ = 0.0;
    long ref_scheduled_ = 0;
    std::vector<std::pair<long, double>> shifts_;
    long clock_edges_ = 0;
    long fb4_edges_ = 0;

    // oscillator drift toward another temperature's table
    double drift_temp_ = 0.0;
    double drift_start_ = 0.0;
    double drift_end_ = 0.0;
    double drift_from_ = 0.0;
    double drift_length_ = 0.0;
    bool drifting_ = false;

    std::priority_queue<Event, std::vector<Event>, std::greater<Event>> queue_;
    long order_ = 0;
    std::vector<std::function<void()>> actions_;
    std::vector<double> ref_edges_;
    std::vector<double> fb_edges_;
    bool clocked_ = false;
};

}  // namespace pllmodel
