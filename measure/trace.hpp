#pragma once

#include "wrdata.hpp"

#include <cmath>
#include <string>
#include <vector>

namespace pllmeas {

struct Trace {
    std::string name;
    bool differential = false;
    std::vector<double> time;
    std::vector<double> value;
};

struct Window {
    double from = -HUGE_VAL;
    double to = HUGE_VAL;
};

enum class Edge { rising, falling };

// A signal is a column name, or POS:NEG for the difference of two columns.
Trace select_trace(const Waveform& waveform, const std::string& signal);

// Restricts a trace to the window, with interpolated samples placed on its bounds.
Trace clip(const Trace& trace, const Window& window);

double value_at(const Trace& trace, double time);
double minimum(const Trace& trace);
double maximum(const Trace& trace);
double integral(const Trace& trace);

// Zero for a differential trace, the midpoint of its range otherwise.
double default_level(const Trace& trace);

std::vector<double> crossings(const Trace& trace, double level, Edge edge);

}  // namespace pllmeas
