#pragma once

#include "result.hpp"
#include "trace.hpp"

namespace pllmeas {

struct StairSettings {
    double end = 0.0;
    double window = 0.0;
    double level = 0.0;
    // a change below this share of the frequency between the last two windows counts as settled
    double settled = 1e-4;
    // largest ratio of successive changes that still counts as an exponential approach
    double ratio_limit = 0.9;
};

Results measure_stair(const Trace& trace, const StairSettings& settings);

}  // namespace pllmeas
