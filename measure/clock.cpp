#include "clock.hpp"

#include "failure.hpp"
#include "text.hpp"

#include <algorithm>
#include <cmath>

namespace pllmeas {

namespace {

constexpr double pi = 3.14159265358979323846;

void require_edges(const std::vector<double>& edges, std::size_t needed, const std::string& what)
{
    if (edges.size() < needed)
        throw unmeasurable("too few edges: " + std::to_string(edges.size()) + " " + what + " in the window, " +
                           std::to_string(needed) + " needed");
}

// Walks the edge lists in turn from start, each step taking the first edge of the next list after
// the previous edge, and gives the worst |interval - step|. A list of the wrong sense then shows
// up as intervals near three steps instead of passing as a clean one.
double worst_step(const std::vector<const std::vector<double>*>& order, double start, double step,
                  long& intervals)
{
    double now = start;
    double worst = 0.0;
    intervals = 0;
    for (std::size_t k = 1;; ++k) {
        const std::vector<double>& edges = *order[k % order.size()];
        auto next = std::upper_bound(edges.begin(), edges.end(), now);
        if (next == edges.end())
            break;
        worst = std::max(worst, std::fabs(*next - now - step));
        now = *next;
        ++intervals;
    }
    return worst;
}

}  // namespace

Frequency frequency(const std::vector<double>& rising, const std::string& name)
{
    require_edges(rising, 2, "rising edges of " + name);
    Frequency result;
    result.cycles = static_cast<long>(rising.size()) - 1;
    result.period = (rising.back() - rising.front()) / static_cast<double>(result.cycles);
    result.hz = 1.0 / result.period;
    return result;
}

Results measure_frequency(const Trace& trace, double level)
{
    require_switching(trace, level);
    Frequency measured = frequency(crossings(trace, level, Edge::rising), trace.name);
    return {{"freq_hz", measured.hz}, {"period_s", measured.period}, {"cycles", double(measured.cycles)}};
}

// The cycle frequencies are fitted by least squares to f + b exp(-(t - t0) / tau), with tau given,
// so the frequency that an exponential tail is still settling to can be read from a short window.
Results measure_settled_frequency(const Trace& trace, double level, double tau)
{
    if (!(tau > 0.0))
        throw bad_input("--tau must be a positive time");
    require_switching(trace, level);
    std::vector<double> rising = crossings(trace, level, Edge::rising);
    require_edges(rising, 5, "rising edges of " + trace.name);
    Frequency measured = frequency(rising, trace.name);

    double start = rising.front();
    double n = 0.0, sum_e = 0.0, sum_ee = 0.0, sum_f = 0.0, sum_ef = 0.0;
    for (std::size_t i = 0; i + 1 < rising.size(); ++i) {
        double middle = 0.5 * (rising[i] + rising[i + 1]);
        double cycle = 1.0 / (rising[i + 1] - rising[i]);
        double e = std::exp(-(middle - start) / tau);
        n += 1.0;
        sum_e += e;
        sum_ee += e * e;
        sum_f += cycle;
        sum_ef += e * cycle;
    }
    double determinant = n * sum_ee - sum_e * sum_e;
    if (!(determinant > 1e-12 * n * n))
        throw unmeasurable("the window of " + trace.name + " is too short against --tau to fit a tail");
    double settled = (sum_ee * sum_f - sum_e * sum_ef) / determinant;
    double tail = (n * sum_ef - sum_e * sum_f) / determinant;
    double last = std::exp(-(rising.back() - start) / tau);
    return {{"freq_hz", settled},
            {"window_hz", measured.hz},
            {"tail_end_hz", tail * last},
            {"cycles", double(measured.cycles)}};
}

double duty_percent(const std::vector<double>& rising, const std::vector<double>& falling,
                    const std::string& name)
{
    double high = 0.0;
    double total = 0.0;
    for (std::size_t i = 0; i + 1 < rising.size(); ++i) {
        auto fall = std::upper_bound(falling.begin(), falling.end(), rising[i]);
        if (fall == falling.end() || *fall >= rising[i + 1])
            continue;
        high += *fall - rising[i];
        total += rising[i + 1] - rising[i];
    }
    if (!(total > 0.0))
        throw unmeasurable("too few edges: no whole cycle of " + name + " in the window");
    return 100.0 * high / total;
}

Results measure_quadrature(const Trace& in_phase, double i_level, const Trace& quadrature, double q_level)
{
    require_switching(in_phase, i_level);
    require_switching(quadrature, q_level);
    std::vector<double> i_rise = crossings(in_phase, i_level, Edge::rising);
    std::vector<double> i_fall = crossings(in_phase, i_level, Edge::falling);
    std::vector<double> q_rise = crossings(quadrature, q_level, Edge::rising);
    std::vector<double> q_fall = crossings(quadrature, q_level, Edge::falling);

    Frequency measured = frequency(i_rise, in_phase.name);
    double quarter = measured.period / 4.0;

    // quarter intervals
    long intervals = 0;
    double worst = worst_step({&i_rise, &q_rise, &i_fall, &q_fall}, i_rise.front(), quarter, intervals);
    if (intervals < 4)
        throw unmeasurable("too few edges: " + std::to_string(intervals) +
                           " quarter intervals in the window, 4 needed");

    double duty_i = duty_percent(i_rise, i_fall, in_phase.name);
    double duty_q = duty_percent(q_rise, q_fall, quadrature.name);
    return {{"period_ps", measured.period * 1e12},
            {"spacing_error_ps", worst * 1e12},
            {"duty_i_pct", duty_i},
            {"duty_q_pct", duty_q},
            {"duty_pct", duty_i},
            {"duty_pct", duty_q}};
}

Results measure_pulse(const Trace& trace, double level)
{
    require_switching(trace, level);
    std::vector<double> rise = crossings(trace, level, Edge::rising);
    std::vector<double> fall = crossings(trace, level, Edge::falling);

    double width = 0.0;
    long count = 0;
    for (double start : rise) {
        auto end = std::upper_bound(fall.begin(), fall.end(), start);
        if (end == fall.end())
            break;
        width += *end - start;
        ++count;
    }
    if (count == 0)
        throw unmeasurable("too few edges: no whole pulse of " + trace.name + " in the window");
    return {{"width_ps", width / double(count) * 1e12},
            {"count", double(count)},
            {"duty_pct", duty_percent(rise, fall, trace.name)}};
}

Results measure_ratio(const Trace& input, double in_level, const Trace& output, double out_level)
{
    require_switching(input, in_level);
    require_switching(output, out_level);
    Frequency in = frequency(crossings(input, in_level, Edge::rising), input.name);
    Frequency out = frequency(crossings(output, out_level, Edge::rising), output.name);
    return {{"fin_hz", in.hz},
            {"fout_hz", out.hz},
            {"ratio", in.hz / out.hz},
            {"swing_v", maximum(output) - minimum(output)}};
}

// rising edges of each phase in turn
Results measure_spacing(const std::vector<Trace>& phases, const std::vector<double>& levels)
{
    std::vector<std::vector<double>> rising;
    for (std::size_t k = 0; k < phases.size(); ++k) {
        require_switching(phases[k], levels[k]);
        rising.push_back(crossings(phases[k], levels[k], Edge::rising));
    }
    Frequency measured = frequency(rising.front(), phases.front().name);
    double quarter = measured.period / double(phases.size());

    std::vector<const std::vector<double>*> order;
    for (const std::vector<double>& edges : rising)
        order.push_back(&edges);
    long intervals = 0;
    double worst = worst_step(order, rising.front().front(), quarter, intervals);
    long needed = 2 * static_cast<long>(phases.size());
    if (intervals < needed)
        throw unmeasurable("too few edges: " + std::to_string(intervals) + " intervals in the window, " +
                           std::to_string(needed) + " needed");
    return {{"period_ps", measured.period * 1e12}, {"spacing_error_ps", worst * 1e12}};
}

// whole rising edges of FAST from each rising edge of SLOW up to the next one
// The slow clock is read between successive edges of the same kind, rising and then falling, so a
// window that holds only one rising edge of a divider's output still counts a whole cycle.
Results measure_cycles(const Trace& fast, double fast_level, const Trace& slow, double slow_level)
{
    require_switching(fast, fast_level);
    std::vector<double> fast_rise = crossings(fast, fast_level, Edge::rising);
    std::vector<double> slow_rise = crossings(slow, slow_level, Edge::rising);
    std::vector<double> slow_fall = crossings(slow, slow_level, Edge::falling);
    std::string where = slow.name + " does not switch at " + format_number(slow_level) + " V in the window";
    if (slow_rise.size() < 2 && slow_fall.size() < 2)
        throw unmeasurable(where + ": no two crossings of the same direction");

    // slow clock stopping
    double period = 0.0;
    for (const std::vector<double>* edges : {&slow_rise, &slow_fall})
        for (std::size_t k = 1; k < edges->size(); ++k)
            period = std::max(period, (*edges)[k] - (*edges)[k - 1]);
    std::vector<double> both = slow_rise;
    both.insert(both.end(), slow_fall.begin(), slow_fall.end());
    std::sort(both.begin(), both.end());
    both.insert(both.begin(), slow.time.front());
    both.push_back(slow.time.back());
    for (std::size_t k = 1; k < both.size(); ++k)
        if (!(both[k] - both[k - 1] < period))
            throw unmeasurable(where + ": no crossing from " + format_number(both[k - 1]) + " to " +
                               format_number(both[k]) + " s, against its period of " + format_number(period) + " s");

    Results results;
    for (const std::vector<double>* edges : {&slow_rise, &slow_fall}) {
        for (std::size_t k = 0; k + 1 < edges->size(); ++k) {
            auto first = std::lower_bound(fast_rise.begin(), fast_rise.end(), (*edges)[k]);
            auto last = std::lower_bound(fast_rise.begin(), fast_rise.end(), (*edges)[k + 1]);
            results.push_back({"cycles", double(last - first)});
        }
    }
    return results;
}

// REF cycles without exactly one rising edge of SIG, in windows of one REF period centred on the
// circular mean phase of SIG's rising edges. A window aligned with the REF edges would count 0 and
// 2 in turn for a SIG whose edges straddle them, so the windows follow SIG.
Results measure_slips(const Trace& signal, double signal_level, const Trace& reference, double reference_level)
{
    require_switching(reference, reference_level);
    std::vector<double> anchors = crossings(reference, reference_level, Edge::rising);
    require_edges(anchors, 3, "rising edges of " + reference.name);
    std::vector<double> rising = crossings(signal, signal_level, Edge::rising);
    double start = reference.time.front();
    double stop = reference.time.back();

    // The REF edges are carried past both ends of the window at the period of the end cycles, so
    // that the windows cover the whole trace whatever the phase of SIG.
    double first_period = anchors[1] - anchors[0];
    double last_period = anchors.back() - anchors[anchors.size() - 2];
    while (anchors.front() > start)
        anchors.insert(anchors.begin(), anchors.front() - first_period);
    while (anchors.back() <= stop)
        anchors.push_back(anchors.back() + last_period);

    // mean phase of the rising edges
    double sum_cos = 0.0;
    double sum_sin = 0.0;
    for (double edge : rising) {
        auto next = std::upper_bound(anchors.begin(), anchors.end(), edge);
        double phase = (edge - *(next - 1)) / (*next - *(next - 1));
        sum_cos += std::cos(2 * pi * phase);
        sum_sin += std::sin(2 * pi * phase);
    }

    // A SIG without edges has no phase, and then its windows are the REF cycles.
    double boundary_phase = 0.0;
    if (!rising.empty()) {
        double mean = std::atan2(sum_sin, sum_cos) / (2 * pi);
        boundary_phase = mean + 0.5 - std::floor(mean + 0.5);
    }

    // windows between boundaries half a period from the mean, wholly inside the trace
    std::vector<double> boundaries;
    for (std::size_t k = 0; k + 1 < anchors.size(); ++k) {
        double boundary = anchors[k] + boundary_phase * (anchors[k + 1] - anchors[k]);
        if (boundary >= start && boundary <= stop)
            boundaries.push_back(boundary);
    }
    long missed = 0;
    for (std::size_t k = 0; k + 1 < boundaries.size(); ++k) {
        auto first = std::lower_bound(rising.begin(), rising.end(), boundaries[k]);
        auto last = std::lower_bound(rising.begin(), rising.end(), boundaries[k + 1]);
        if (last - first != 1)
            ++missed;
    }
    return {{"cycles", double(boundaries.size()) - 1.0}, {"missed_cycles", double(missed)}};
}

Results measure_swing(const Trace& trace, double vdd)
{
    if (!(vdd > 0.0))
        throw bad_input("--vdd must be positive");
    return {{"swing_pct", 100.0 * (maximum(trace) - minimum(trace)) / vdd}};
}

}  // namespace pllmeas
