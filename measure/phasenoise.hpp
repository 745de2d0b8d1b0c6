#pragma once

#include "result.hpp"

#include <map>
#include <string>
#include <vector>

namespace pllmeas {

struct Kick {
    double phase;        // cycles after the rising crossing
    double sensitivity;  // rad/C
    double charge;       // C
};

struct NoiseTable {
    std::vector<Kick> kicks;
    std::vector<double> white;                             // A^2/Hz near the carrier, by frozen point
    std::vector<std::map<double, double>> low;              // A^2/Hz by offset, by frozen point
};

// Reads lines "kick PHASE SENSITIVITY CHARGE", "white POINT VALUE" and "low POINT FREQ VALUE".
NoiseTable read_noise_table(const std::string& path);

// Free-running phase noise in rad^2/Hz at every offset of the table. Prints
// harmonic_residual_pct, dc_share, even_share, then offset_hz and phase_noise for each offset.
Results measure_phase_noise(const NoiseTable& table);

}  // namespace pllmeas
