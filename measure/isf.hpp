#pragma once

#include "result.hpp"
#include "trace.hpp"

namespace pllmeas {

struct IsfSettings {
    double first = 0.0;    // time of the first kick
    double spacing = 0.0;  // time between kicks
    long kicks = 0;
    double charge = 0.0;   // charge of each kick, C
    double guard = 0.2e-9; // crossings this soon after a kick are left out
    bool alternate = false; // every second kick has the opposite charge
    double level = 0.0;
};

// Impulse sensitivity from one run of an oscillator kicked at many phases. Prints period_s,
// fit_residual_ps, then kick_phase (cycles after the rising crossing), kick_sensitivity
// (phase advance per coulomb, rad/C) and kick_charge for every kick.
Results measure_isf(const Trace& trace, const IsfSettings& settings);

}  // namespace pllmeas
