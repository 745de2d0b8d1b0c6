#include "trace.hpp"

#include "failure.hpp"
#include "text.hpp"

#include <algorithm>

namespace pllmeas {

Trace select_trace(const Waveform& waveform, const std::string& signal)
{
    Trace trace;
    trace.name = signal;
    trace.time = waveform.time();

    std::size_t colon = signal.find(':');
    if (waveform.find(signal) || colon == std::string::npos) {
        trace.value = waveform.column(signal);
        return trace;
    }

    std::string positive = signal.substr(0, colon);
    std::string negative = signal.substr(colon + 1);
    if (positive.empty() || negative.empty() || negative.find(':') != std::string::npos)
        throw bad_input("signal '" + signal + "' is not NAME or POS:NEG");
    const std::vector<double>& plus = waveform.column(positive);
    const std::vector<double>& minus = waveform.column(negative);
    trace.differential = true;
    trace.value.resize(plus.size());
    for (std::size_t i = 0; i < plus.size(); ++i)
        trace.value[i] = plus[i] - minus[i];
    return trace;
}

double value_at(const Trace& trace, double time)
{
    const std::vector<double>& t = trace.time;
    if (time <= t.front())
        return trace.value.front();
    if (time >= t.back())
        return trace.value.back();
    std::size_t upper = static_cast<std::size_t>(std::upper_bound(t.begin(), t.end(), time) - t.begin());
    std::size_t lower = upper - 1;
    double fraction = (time - t[lower]) / (t[upper] - t[lower]);
    return trace.value[lower] + fraction * (trace.value[upper] - trace.value[lower]);
}

Trace clip(const Trace& trace, const Window& window)
{
    double start = std::max(window.from, trace.time.front());
    double stop = std::min(window.to, trace.time.back());
    if (!(stop > start))
        throw unmeasurable(trace.name + ": empty window from " + format_number(window.from) + " to " +
                           format_number(window.to) + " s (data " + format_number(trace.time.front()) +
                           " to " + format_number(trace.time.back()) + " s)");

    Trace clipped;
    clipped.name = trace.name;
    clipped.differential = trace.differential;
    clipped.time.push_back(start);
    clipped.value.push_back(value_at(trace, start));
    for (std::size_t i = 0; i < trace.time.size(); ++i) {
        if (trace.time[i] > start && trace.time[i] < stop) {
            clipped.time.push_back(trace.time[i]);
            clipped.value.push_back(trace.value[i]);
        }
    }
    clipped.time.push_back(stop);
    clipped.value.push_back(value_at(trace, stop));
    return clipped;
}

double minimum(const Trace& trace)
{
    return *std::min_element(trace.value.begin(), trace.value.end());
}

double maximum(const Trace& trace)
{
    return *std::max_element(trace.value.begin(), trace.value.end());
}

double integral(const Trace& trace)
{
    double sum = 0.0;
    for (std::size_t i = 1; i < trace.time.size(); ++i)
        sum += 0.5 * (trace.value[i] + trace.value[i - 1]) * (trace.time[i] - trace.time[i - 1]);
    return sum;
}

std::vector<double> crossings(const Trace& trace, double level, Edge edge)
{
    std::vector<double> found;
    for (std::size_t i = 1; i < trace.time.size(); ++i) {
        bool was_high = trace.value[i - 1] >= level;
        bool is_high = trace.value[i] >= level;
        if (was_high == is_high || is_high != (edge == Edge::rising))
            continue;
        double v0 = trace.value[i - 1];
        double v1 = trace.value[i];
        double t0 = trace.time[i - 1];
        double t1 = trace.time[i];
        found.push_back(t0 + (level - v0) / (v1 - v0) * (t1 - t0));
    }
    return found;
}

}  // namespace pllmeas

namespace pllmeas {

void require_switching(const Trace& trace, double level, const Switching& switching)
{
    std::string where = trace.name + " does not switch at " + format_number(level) + " V in the window from " +
                        format_number(trace.time.front()) + " to " + format_number(trace.time.back()) + " s";
    std::vector<double> rising = crossings(trace, level, Edge::rising);
    if (rising.size() < 2)
        throw unmeasurable(where + ": " + std::to_string(rising.size()) + " rising crossings, 2 needed");

    std::vector<double> intervals;
    for (std::size_t i = 1; i < rising.size(); ++i)
        intervals.push_back(rising[i] - rising[i - 1]);
    std::nth_element(intervals.begin(), intervals.begin() + intervals.size() / 2, intervals.end());
    double period = intervals[intervals.size() / 2];
    if (intervals.size() % 2 == 0) {
        double lower = *std::max_element(intervals.begin(), intervals.begin() + intervals.size() / 2);
        period = 0.5 * (period + lower);
    }

    // every gap between crossings, and from the window's bounds to the nearest crossing
    std::vector<double> both = crossings(trace, level, Edge::rising);
    std::vector<double> falling = crossings(trace, level, Edge::falling);
    both.insert(both.end(), falling.begin(), falling.end());
    std::sort(both.begin(), both.end());
    both.insert(both.begin(), trace.time.front());
    both.push_back(trace.time.back());
    double longest = switching.periods * period;
    for (std::size_t i = 1; i < both.size(); ++i)
        if (!(both[i] - both[i - 1] < longest))
            throw unmeasurable(where + ": no crossing from " + format_number(both[i - 1]) + " to " +
                               format_number(both[i]) + " s, against " + format_number(switching.periods) +
                               " of its periods of " + format_number(period) + " s");
}

}  // namespace pllmeas
