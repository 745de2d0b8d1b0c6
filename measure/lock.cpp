#include "lock.hpp"

#include "failure.hpp"

#include <algorithm>
#include <cmath>

namespace pllmeas {

namespace {

double nearest(const std::vector<double>& edges, double time)
{
    auto after = std::lower_bound(edges.begin(), edges.end(), time);
    if (after == edges.end())
        return edges.back();
    if (after == edges.begin())
        return *after;
    double later = *after;
    double earlier = *(after - 1);
    return (later - time) < (time - earlier) ? later : earlier;
}

}  // namespace

Results measure_lock(const std::vector<double>& reference, const std::vector<double>& feedback, double end,
                     const LockSettings& settings)
{
    if (reference.size() < 2)
        throw unmeasurable("too few edges: " + std::to_string(reference.size()) + " rising edges of REF, 2 needed");
    if (feedback.empty())
        throw unmeasurable("too few edges: no rising edge of FB");

    std::size_t count = reference.size();
    std::vector<double> error(count);
    for (std::size_t k = 0; k < count; ++k)
        error[k] = (nearest(feedback, reference[k]) - reference[k]) * 1e12;

    // slips
    // Each REF edge owns the span between the midpoints to its neighbours. Spans that start before
    // the first FB edge or run past the end of the window are not judged.
    long slips = 0;
    for (std::size_t k = 0; k < count; ++k) {
        double lower = k == 0 ? reference[0] - 0.5 * (reference[1] - reference[0])
                              : 0.5 * (reference[k - 1] + reference[k]);
        double upper = k + 1 == count ? reference[k] + 0.5 * (reference[k] - reference[k - 1])
                                      : 0.5 * (reference[k] + reference[k + 1]);
        if (lower < feedback.front() || upper > end)
            continue;
        auto first = std::lower_bound(feedback.begin(), feedback.end(), lower);
        auto last = std::lower_bound(feedback.begin(), feedback.end(), upper);
        if (last - first != 1)
            ++slips;
    }

    // last N errors
    std::size_t judged = std::min<std::size_t>(count, static_cast<std::size_t>(settings.last));
    double sum = 0.0;
    double largest = 0.0;
    for (std::size_t k = count - judged; k < count; ++k) {
        sum += error[k];
        largest = std::max(largest, std::fabs(error[k]));
    }
    double final_error = sum / double(judged);

    double settle = reference.front();
    for (std::size_t k = 0; k < count; ++k)
        if (std::fabs(error[k]) > settings.window_ps)
            settle = reference[k];

    bool locked = count >= static_cast<std::size_t>(settings.last) + 1 && slips == 0 &&
                  largest <= settings.window_ps;

    return {{"locked", locked ? 1.0 : 0.0},
            {"slips", double(slips)},
            {"ref_edges", double(count)},
            {"fb_edges", double(feedback.size())},
            {"final_error_ps", final_error},
            {"max_error_ps", largest},
            {"settle_us", settle * 1e6}};
}

}  // namespace pllmeas
