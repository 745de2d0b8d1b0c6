#pragma once

#include "result.hpp"
#include "trace.hpp"

namespace pllmeas {

struct SpurSettings {
    double kvp = 0.0;
    double kvi = 0.0;
    double fref = 0.0;
    double from = -HUGE_VAL;
    long cycles = 4;
};

Results measure_spur(const Trace& proportional, const Trace& integral, const SpurSettings& settings);

}  // namespace pllmeas
