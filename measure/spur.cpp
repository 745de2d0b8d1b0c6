#include "spur.hpp"

#include "failure.hpp"
#include "text.hpp"

#include <algorithm>
#include <cmath>

namespace pllmeas {

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr long points_per_cycle = 512;

// A ripple with no content at fref would give log of zero, so the figure is floored here.
constexpr double floor_dbc = -300.0;

}  // namespace

Results measure_spur(const Trace& proportional, const Trace& integral, const SpurSettings& settings)
{
    double period = 1.0 / settings.fref;
    double start = std::max(settings.from, proportional.time.front());
    double stop = start + double(settings.cycles) * period;

    // Allow a file that ends a rounding step short of the last whole cycle.
    double end = proportional.time.back();
    if (stop > end + 1e-9 * period)
        throw unmeasurable("window of " + std::to_string(settings.cycles) + " reference cycles from " +
                           format_number(start) + " s runs past the end of the data at " + format_number(end) +
                           " s");

    Window window;
    window.from = start;
    window.to = std::min(stop, end);
    Trace vp = clip(proportional, window);
    Trace vi = clip(integral, window);

    // fundamental of df(t)
    long samples = settings.cycles * points_per_cycle;
    double real = 0.0;
    double imaginary = 0.0;
    for (long k = 0; k < samples; ++k) {
        double time = start + (stop - start) * double(k) / double(samples);
        double deviation = settings.kvp * value_at(vp, time) + settings.kvi * value_at(vi, time);
        double phase = 2.0 * pi * double(k) * double(settings.cycles) / double(samples);
        real += deviation * std::cos(phase);
        imaginary -= deviation * std::sin(phase);
    }
    double amplitude = 2.0 * std::hypot(real, imaginary) / double(samples);

    double spur = floor_dbc;
    if (amplitude > 0.0)
        spur = std::max(floor_dbc, 20.0 * std::log10(amplitude / (2.0 * settings.fref)));

    return {{"spur_dbc", spur},
            {"ripple_p_mv", (maximum(vp) - minimum(vp)) * 1e3},
            {"ripple_i_mv", (maximum(vi) - minimum(vi)) * 1e3}};
}

}  // namespace pllmeas
