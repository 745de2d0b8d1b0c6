#pragma once

#include "result.hpp"

#include <vector>

namespace pllmeas {

struct LockSettings {
    double window_ps = 20.0;
    long last = 20;
};

// Edge times are in seconds, and end is the last time inside the window.
Results measure_lock(const std::vector<double>& reference, const std::vector<double>& feedback, double end,
                     const LockSettings& settings);

}  // namespace pllmeas
