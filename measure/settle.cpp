#include "settle.hpp"

#include "clock.hpp"
#include "failure.hpp"
#include "text.hpp"

#include <algorithm>
#include <cmath>

namespace pllmeas {

Results measure_stair(const Trace& trace, const StairSettings& settings)
{
    if (!(settings.window > 0.0))
        throw bad_input("the stair window must be positive");

    // three windows ending at the stair's end, which may round a little past the last sample
    double slack = 1e-6 * settings.window;
    double hz[3];
    for (int k = 0; k < 3; ++k) {
        Window window;
        window.from = settings.end - (3 - k) * settings.window;
        window.to = std::min(window.from + settings.window, trace.time.back());
        if (window.from < trace.time.front() - slack || window.from + settings.window > trace.time.back() + slack)
            throw unmeasurable("stair window " + format_number(window.from) + " to " + format_number(window.to) +
                               " s lies outside the trace");
        Trace part = clip(trace, window);
        require_switching(part, settings.level);
        hz[k] = frequency(crossings(part, settings.level, Edge::rising), trace.name).hz;
    }

    // Aitken extrapolation of an exponential approach
    double first_change = hz[1] - hz[0];
    double last_change = hz[2] - hz[1];
    double settled = hz[2];
    double ratio = 0.0;
    if (std::fabs(last_change) > settings.settled * hz[2]) {
        ratio = last_change / first_change;
        if (!(ratio > 0.0 && ratio <= settings.ratio_limit))
            throw unmeasurable("stair ending at " + format_number(settings.end) + " s is not settling exponentially: " +
                               "window frequencies " + format_number(hz[0]) + ", " + format_number(hz[1]) + ", " +
                               format_number(hz[2]) + " Hz");
        settled = hz[2] + last_change * ratio / (1.0 - ratio);
    }
    return {{"freq_hz", settled}, {"last_hz", hz[2]}, {"ratio", ratio}, {"correction_hz", settled - hz[2]}};
}

}  // namespace pllmeas
