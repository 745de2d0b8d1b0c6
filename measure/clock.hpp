#pragma once

#include "result.hpp"
#include "trace.hpp"

#include <vector>

namespace pllmeas {

struct Frequency {
    double hz = 0.0;
    double period = 0.0;
    long cycles = 0;
};

Frequency frequency(const std::vector<double>& rising, const std::string& name);

Results measure_frequency(const Trace& trace, double level);
Results measure_settled_frequency(const Trace& trace, double level, double tau);
Results measure_quadrature(const Trace& in_phase, const Trace& quadrature);
Results measure_pulse(const Trace& trace, double level);
Results measure_ratio(const Trace& input, const Trace& output);

double duty_percent(const std::vector<double>& rising, const std::vector<double>& falling,
                    const std::string& name);

}  // namespace pllmeas
