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

// Each clock figure is read at the given level and fails unless the trace switches there.
Results measure_frequency(const Trace& trace, double level);
Results measure_settled_frequency(const Trace& trace, double level, double tau);
Results measure_quadrature(const Trace& in_phase, double i_level, const Trace& quadrature, double q_level);
Results measure_pulse(const Trace& trace, double level);
Results measure_ratio(const Trace& input, double in_level, const Trace& output, double out_level);
Results measure_spacing(const std::vector<Trace>& phases, const std::vector<double>& levels);
Results measure_cycles(const Trace& fast, double fast_level, const Trace& slow, double slow_level);
Results measure_slips(const Trace& signal, double signal_level, const Trace& reference, double reference_level);

Results measure_swing(const Trace& trace, double vdd);

double duty_percent(const std::vector<double>& rising, const std::vector<double>& falling,
                    const std::string& name);

}  // namespace pllmeas
