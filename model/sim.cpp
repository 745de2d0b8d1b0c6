#include "sim.hpp"

#include "failure.hpp"

#include <algorithm>
#include <cmath>
#include <limits>

namespace pllmodel {

namespace {

const double infinity = std::numeric_limits<double>::infinity();

// (1 - exp(-beta t)) / beta, which is t when beta is zero
double relax(double beta, double t)
{
    double x = beta * t;
    if (std::fabs(x) < 1e-9)
        return t * (1.0 - 0.5 * x);
    return -std::expm1(-x) / beta;
}

// Time for dv/dt = alpha - beta v to carry v0 to level, or infinity
double time_to(double v0, double alpha, double beta, double level)
{
    double rate = alpha - beta * v0;
    if (rate == 0.0 || !std::isfinite(level) || (level - v0) / rate <= 0.0)
        return infinity;
    if (beta == 0.0)
        return (level - v0) / rate;
    double vinf = alpha / beta;
    double ratio = (level - vinf) / (v0 - vinf);
    if (ratio <= 0.0)
        return infinity;
    double t = -std::log(ratio) / beta;
    return t > 0.0 && std::isfinite(t) ? t : infinity;
}

}  // namespace

Simulator::Simulator(const Params& params, Logic* logic)
    : params_(params), logic_(logic), period_(1.0 / params.fref)
{
}

void Simulator::schedule(double time, Kind kind, long tag)
{
    queue_.push({time, order_++, kind, tag});
}

void Simulator::at(double time, std::function<void()> action)
{
    actions_.push_back(std::move(action));
    schedule(time, Kind::action, static_cast<long>(actions_.size()) - 1);
}

void Simulator::drift(double temp, double share_start, double share_end, double from, double duration)
{
    if (params_.vco_temp.empty())
        throw pllmeas::unmeasurable("the parameter file has no vco_temp records");
    drift_temp_ = temp;
    drift_start_ = share_start;
    drift_end_ = share_end;
    drift_from_ = from;
    drift_length_ = duration;
    drifting_ = true;
}

void Simulator::start(const Controls& controls, double vtune_i, double vtune_p, double phase_cycles)
{
    controls_ = controls;
    if (logic_)
        controls_ = logic_->controls();
    vi_ = vtune_i;
    vp_ = vtune_p;
    phase_ = phase_cycles;
    fb_count_ = static_cast<long>(std::floor(phase_ / params_.ndiv));
    fb4_count_ = static_cast<long>(std::floor(phase_ / (2.0 * params_.ndiv)));
    ref_first_ = period_ + params_.div_delay + std::fabs(params_.pfd_offset);
    ref_scheduled_ = 0;
    schedule(reference_time(0), Kind::reference, 0);
    schedule(reference_time(0) + params_.pfd_offset, Kind::pfd_reference, 0);
}

// Starts so that the first feedback edge meets the first reference edge at the detector
void Simulator::start_aligned(const Controls& controls, double vtune_i)
{
    start(controls, vtune_i, params_.filter.vrest, 0.0);
    double crossing = ref_first_ + params_.pfd_offset - params_.div_delay;
    double f0 = params_.vco.frequency(controls_.band, vtune_i, vp_);
    phase_ = params_.ndiv - f0 * crossing;
    fb_count_ = 0;
    fb4_count_ = 0;
}

double Simulator::frequency_at(double vi, double vp, double t) const
{
    double f = params_.vco.frequency(controls_.band, vi, vp);
    if (drifting_) {
        double progress = std::min(1.0, std::max(0.0, (t - drift_from_) / drift_length_));
        double share = drift_start_ + (drift_end_ - drift_start_) * progress;
        if (share != 0.0)
            f += share * temperature_shift(controls_.band, vi);
    }
    return f;
}

// The shift of the other temperature's table at vtune_p = vdd/2. A band that vco_temp does not
// list takes the mean relative shift of the bands that it does, which serves the band search.
double Simulator::temperature_shift(int band, double vi) const
{
    const double mid = 0.5 * params_.vdd;
    if (params_.vco_temp.has(drift_temp_, band))
        return params_.vco_temp.frequency(drift_temp_, band, vi) - params_.vco.frequency(band, vi, mid);
    double sum = 0.0;
    int count = 0;
    for (int other = 0; other < 8; ++other)
        if (params_.vco_temp.has(drift_temp_, other)) {
            sum += params_.vco_temp.frequency(drift_temp_, other, vi) / params_.vco.frequency(other, vi, mid) - 1.0;
            ++count;
        }
    if (count == 0)
        throw pllmeas::unmeasurable("vco_temp has no record at " + std::to_string(drift_temp_) + " C");
    return sum / count * params_.vco.frequency(band, vi, mid);
}

// pump and filter nodes

Simulator::Node Simulator::proportional_node(double v) const
{
    double offset = 0.0;
    double slope = 0.0;
    Node node;
    node.low = -infinity;
    node.high = infinity;
    auto add = [&](const PumpTable& table, bool up, double sign) {
        Piece piece = table.piece(controls_.ip_code, v, up);
        offset += sign * piece.offset;
        slope += sign * piece.slope;
        node.low = std::max(node.low, piece.low);
        node.high = std::min(node.high, piece.high);
    };
    if (controls_.cp_en && up_)
        add(params_.cpp, true, 1.0);
    if (controls_.cp_en && dn_)
        add(params_.cpp, false, -1.0);
    if (controls_.cal_up)
        add(params_.cal, true, 1.0);
    if (controls_.cal_dn)
        add(params_.cal, false, -1.0);

    const Filter& f = params_.filter;
    node.alpha = (f.vrest / f.rp + offset) / f.cp;
    node.beta = (1.0 / f.rp - slope) / f.cp;
    return node;
}

Simulator::Node Simulator::integral_node(double v) const
{
    double offset = 0.0;
    double slope = 0.0;
    Node node;
    node.low = -infinity;
    node.high = infinity;
    auto add = [&](bool up, double sign) {
        Piece piece = params_.cpi.piece(controls_.ip_code, v, up);
        offset += sign * piece.offset;
        slope += sign * piece.slope;
        node.low = std::max(node.low, piece.low);
        node.high = std::min(node.high, piece.high);
    };
    if (controls_.cp_en && up_)
        add(true, 1.0);
    if (controls_.cp_en && dn_)
        add(false, -1.0);

    const Filter& f = params_.filter;
    double hold = controls_.vi_hold ? 1.0 / f.rhold : 0.0;
    node.alpha = (hold * f.vmid + offset) / f.ci;
    node.beta = (hold - slope) / f.ci;
    return node;
}

// A node that sits on a table point and falls takes the piece below; if that piece pushes it
// back up, the node rests on the point until the pumps change.
Simulator::Node Simulator::settle_node(double v, bool proportional) const
{
    Node node = proportional ? proportional_node(v) : integral_node(v);
    if (node.alpha - node.beta * v < 0.0 && v <= node.low) {
        Node below = proportional ? proportional_node(v - 1e-9) : integral_node(v - 1e-9);
        if (below.alpha - below.beta * v > 0.0) {
            node.alpha = 0.0;
            node.beta = 0.0;
            node.low = -infinity;
            node.high = infinity;
            return node;
        }
        below.high = v;
        return below;
    }
    return node;
}

// Oscillator cycles over tau from t0, composite Simpson on the closed-form node voltages
double Simulator::phase_gain(double vi0, double vp0, const Node& ni, const Node& np, double t0, double tau) const
{
    if (tau <= 0.0)
        return 0.0;
    int pairs = std::max(1, static_cast<int>(std::ceil(tau / 0.25e-9)));
    double h = tau / (2 * pairs);
    double sum = 0.0;
    for (int k = 0; k <= 2 * pairs; ++k) {
        double s = k * h;
        double vi = vi0 + (ni.alpha - ni.beta * vi0) * relax(ni.beta, s);
        double vp = vp0 + (np.alpha - np.beta * vp0) * relax(np.beta, s);
        double weight = (k == 0 || k == 2 * pairs) ? 1.0 : (k % 2 ? 4.0 : 2.0);
        sum += weight * frequency_at(vi, vp, t0 + s);
    }
    return sum * h / 3.0;
}

// Moves the analog state to target in closed-form segments. Returns false when a divider edge
// was scheduled before target, so that the caller takes it first.
bool Simulator::advance(double target)
{
    const double ndiv = params_.ndiv;
    int guard = 0;
    while (time_ < target) {
        if (++guard > 100000)
            throw pllmeas::unmeasurable("the analog segments do not advance at t = " + std::to_string(time_));
        Node np = settle_node(vp_, true);
        Node ni = settle_node(vi_, false);

        double rate_p = np.alpha - np.beta * vp_;
        double rate_i = ni.alpha - ni.beta * vi_;
        double level_p = rate_p > 0 ? np.high : np.low;
        double level_i = rate_i > 0 ? ni.high : ni.low;
        double reach_p = time_to(vp_, np.alpha, np.beta, level_p);
        double reach_i = time_to(vi_, ni.alpha, ni.beta, level_i);
        double dt = std::min(target - time_, std::min(reach_p, reach_i));

        double gain = phase_gain(vi_, vp_, ni, np, time_, dt);
        double next_fb = (fb_count_ + 1) * ndiv;
        double next_fb4 = (fb4_count_ + 1) * 2.0 * ndiv;
        double threshold = std::min(next_fb, next_fb4);

        if (phase_ + gain >= threshold) {
            double needed = threshold - phase_;
            double tau = dt * needed / gain;
            for (int k = 0; k < 8; ++k) {
                double vi = vi_ + rate_i * relax(ni.beta, tau);
                double vp = vp_ + rate_p * relax(np.beta, tau);
                double miss = phase_gain(vi_, vp_, ni, np, time_, tau) - needed;
                tau -= miss / frequency_at(vi, vp, time_ + tau);
                tau = std::min(std::max(tau, 0.0), dt);
                if (std::fabs(miss) < 1e-10)
                    break;
            }
            vi_ += rate_i * relax(ni.beta, tau);
            vp_ += rate_p * relax(np.beta, tau);
            time_ += tau;
            phase_ = threshold;

            bool early = false;
            double edge = time_ + params_.div_delay;
            if (next_fb <= threshold) {
                ++fb_count_;
                schedule(edge, Kind::feedback);
                early = true;
            }
            if (next_fb4 <= threshold) {
                ++fb4_count_;
                if (fb4_enabled_) {
                    schedule(edge, Kind::fb4_toggle);
                    early = true;
                }
            }
            if (early && edge < target)
                return false;
            continue;
        }

        // a node that reached a table point is put exactly on it, so the next piece is the right one
        vi_ = dt == reach_i ? level_i : vi_ + rate_i * relax(ni.beta, dt);
        vp_ = dt == reach_p ? level_p : vp_ + rate_p * relax(np.beta, dt);
        phase_ += gain;
        time_ += dt;
    }
    return true;
}

double Simulator::reference_time(long edge) const
{
    double t = ref_first_ + edge * period_;
    for (const auto& shift : shifts_)
        if (edge >= shift.first)
            t += shift.second;
    return t;
}

void Simulator::apply_logic()
{
    controls_ = logic_->controls();
    if (controls_.lockwin_clr && lockwin_) {
        lockwin_ = false;
        logic_->lockwin(false);
    }
}

void Simulator::handle(const Event& event)
{
    const double t = event.time;
    switch (event.kind) {
    case Kind::reference: {
        clock_level_ = !clock_level_;
        ++clock_edges_;
        if (logic_) {
            logic_->clock(clock_level_);
            apply_logic();
        }
        ref_scheduled_ = event.tag + 1;
        double next = reference_time(ref_scheduled_);
        schedule(next, Kind::reference, ref_scheduled_);
        schedule(next + params_.pfd_offset, Kind::pfd_reference, event.tag + 1);
        break;
    }
    case Kind::pfd_reference:
        ref_edges_.push_back(t);
        if (up_ || reset_pending_ || detector_held_)
            break;
        up_ = true;
        up_rise_ = t;
        if (dn_) {
            reset_pending_ = true;
            schedule(t + params_.pfd_reset, Kind::pfd_reset);
        } else {
            schedule(t + params_.pfd_window, Kind::window, ++pulse_);
        }
        break;
    case Kind::feedback:
        fb_edges_.push_back(t);
        if (dn_ || reset_pending_ || detector_held_)
            break;
        dn_ = true;
        dn_rise_ = t;
        if (up_) {
            reset_pending_ = true;
            schedule(t + params_.pfd_reset, Kind::pfd_reset);
        } else {
            schedule(t + params_.pfd_window, Kind::window, ++pulse_);
        }
        break;
    case Kind::pfd_reset:
        up_ = false;
        dn_ = false;
        reset_pending_ = false;
        break;
    case Kind::window:
        if (event.tag == pulse_ && up_ != dn_ && !reset_pending_ && !controls_.lockwin_clr) {
            lockwin_ = true;
            if (logic_)
                logic_->lockwin(true);
        }
        break;
    case Kind::fb4_toggle:
        fb4_level_ = !fb4_level_;
        ++fb4_edges_;
        if (logic_) {
            logic_->fb4(fb4_level_);
            apply_logic();
        }
        break;
    case Kind::action:
        actions_[static_cast<std::size_t>(event.tag)]();
        if (logic_)
            apply_logic();
        break;
    }
}

void Simulator::run(double t_end, const std::function<bool()>& stop)
{
    while (true) {
        double next = queue_.empty() ? t_end : std::min(queue_.top().time, t_end);
        if (!advance(next))
            continue;
        if (queue_.empty() || queue_.top().time > t_end)
            return;
        Event event = queue_.top();
        queue_.pop();
        handle(event);
        if (stop && event.kind == Kind::reference && stop())
            return;
    }
}

}  // namespace pllmodel
