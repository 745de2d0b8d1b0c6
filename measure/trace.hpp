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

std::vector<double> crossings(const Trace& trace, double level, Edge edge);

// Longest gap without a crossing, in periods
struct Switching {
    double periods = 1.0;
};

// Fails unless the trace crosses the level at least twice in every period of the window, with
// the period taken as the median interval between its rising crossings. The window's bounds
// count as crossings' neighbours, so a clock that stops before the end fails.
void require_switching(const Trace& trace, double level, const Switching& switching = {});

}  // namespace pllmeas
